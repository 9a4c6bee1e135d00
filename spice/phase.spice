* Window and strobe phasing from CLK, kit standard cells
.subckt phase clk rst_n win_a win_b strobe bitclk rst_sync vdd vss

* RESET RETIMING
* RST_N is released on a CLK rising edge through two flops, so the first CLK low phase after the second
* rising edge that follows the release is always window A.
xtie one vdd vss sg13g2_tiehi
xsync1 sync1 sync1_n clk one rst_n vdd vss sg13g2_dfrbp_1
xsync2 run run_n clk sync1 rst_n vdd vss sg13g2_dfrbp_1

* BIT PHASE
* toggles at the end of each window, so it is steady through every low phase; next_b high means the
* coming low phase is window B
xtoggle next_b next_a clk next_a run vdd vss sg13g2_dfrbp_1

* held from the start of each window to the start of the next, so STROBE never sees it move while CLK is high
xclkb clk_n clk vdd vss sg13g2_inv_1
xlast was_a was_b clk_n next_a run vdd vss sg13g2_dfrbp_1

* WINDOWS
xwa win_a_raw clk next_b vdd vss sg13g2_nor2_1
xwb win_b_raw clk next_a vdd vss sg13g2_nor2_1
xwabuf win_a win_a_raw vdd vss sg13g2_buf_4
xwbbuf win_b win_b_raw vdd vss sg13g2_buf_4

* BIT CLOCK
xbc bitclk_raw clk next_b vdd vss sg13g2_nor2_1
xbcbuf bitclk bitclk_raw vdd vss sg13g2_buf_4

* STROBE
* delayed by about 0.3 ns so the comparator samples after the window B switches are fully open
xst strobe_raw clk was_b vdd vss sg13g2_and2_1
xstdly strobe_late strobe_raw vdd vss sg13g2_dlygate4sd1_1
xstbuf strobe strobe_late vdd vss sg13g2_buf_4

xrsbuf rst_sync run vdd vss sg13g2_buf_2

* WIRE LOADS
xw1 win_a vss cparasitic c=20f
xw2 win_b vss cparasitic c=30f
xw3 strobe vss cparasitic c=15f
xw4 bitclk vss cparasitic c=10f
.ends phase
