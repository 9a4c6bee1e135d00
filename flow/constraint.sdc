# BIT TIMING
# Times in ns from the BITCLK rise, which opens window A. Each is the tighter of the 40 MHz revision (two CLK
# periods a bit) and the 80 MHz one (four periods), so both are covered.
set clk_period 50.0         ;# one bit, for BITCLK and DUMP; the flow reads this name for synthesis
set dump_rise 31.0          ;# DUMP's rise, which no register uses
set dump_to_window_a 5.0    ;# least gap from DUMP's fall to the next window A, 40 MHz
set dump_fall_early 36.0    ;# DUMP's earliest fall, 40 MHz at fast_cold
set window_b 12.5           ;# window B opens, 80 MHz
set data_valid 33.3         ;# RX_DATA valid 2 ns after STROBE at 31.3 ns, 40 MHz
set data_change 25.0        ;# RX_DATA changes only from a STROBE on, 25 ns at 80 MHz
set release_early 31.0      ;# RST_N released on a CLK rise 19 ns before BITCLK, 40 MHz
set release_late 43.5       ;# and 6.5 ns before it, 80 MHz
set register_settled 25.0   ;# THR_CODE is static between writes, half a bit budgeted
set tester_budget 25.0      ;# the tester reads TRIM_CODE, TRIM_DONE and TRIM_RANGE half a bit later

# CLOCKS
# The dump registers act on DUMP's fall, placed at its latest, 5 ns before window A.
create_clock -name bitclk -period $clk_period [get_ports bitclk]
create_clock -name dump -period $clk_period -waveform [list $dump_rise [expr {$clk_period - $dump_to_window_a}]] \
  [get_ports dump]

# DUMP falls up to 9 ns earlier at fast_cold. The uncertainty takes that time off every path from BITCLK or
# RX_DATA into the dump registers, and leaves the 5 ns of the paths out of them.
set_clock_uncertainty -setup [expr {$clk_period - $dump_to_window_a - $dump_fall_early}] \
  -from [get_clocks bitclk] -to [get_clocks dump]

# INPUTS
set_input_delay -clock bitclk -max $data_valid [get_ports rx_data]
set_input_delay -clock bitclk -min $data_change [get_ports rx_data]
set_input_delay -clock bitclk $register_settled [get_ports {thr_code[*]}]
set_input_delay -clock bitclk -max $release_late [get_ports rst_n]
set_input_delay -clock bitclk -min $release_early [get_ports rst_n]

# TRIM_EN is asynchronous and enters through the two-flop synchronizer (enable_meta, enable_sync).
set_false_path -from [get_ports trim_en]

# DUMP falls as RUN rises at the release, since no decision is pending in reset, so the dump registers see
# their reset end on their own clock edge. None of them changes there, because parity still equals
# null_parity. Recovery is checked against the next DUMP fall instead, and removal against the one before.
set_multicycle_path -setup 2 -from [get_ports rst_n] -to [get_clocks dump]
set_multicycle_path -hold 1 -from [get_ports rst_n] -to [get_clocks dump]

# OUTPUTS
# The DAC code must settle before window B, the squarer code and the window B hold before window A. Neither
# group has a hold check, because each changes at least 19 ns after the window that last read it.
set_output_delay -clock bitclk -max [expr {$clk_period - $window_b}] [get_ports {dac_code[*] dac_round}]
set_output_delay -clock dump -clock_fall -max [expr {$clk_period - $dump_to_window_a}] \
  [get_ports {sq_code[*] sq_round hold_b}]
set_output_delay -clock bitclk $tester_budget [get_ports {trim_code[*] trim_done trim_range}]

# ENVIRONMENT
# Both clocks come from sg13g2_buf_4 in the phase block and the comparator. The data inputs get sg13g2_buf_1,
# weaker than the sg13g2_buf_2 that drive RX_DATA and RST_N.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {bitclk dump}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rx_data rst_n trim_en thr_code[*]}]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
