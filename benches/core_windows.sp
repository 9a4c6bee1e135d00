core_windows: one fixed differential current integrated in window A alone and in windows A and B
* The squarer trim sets the fixed current: code 32 and then code 44, each read with window B held open
* (window A alone) and with both windows. Codes and the hold change 46 ns into a bit, after DUMP.
.include spice/core.spice

* SUPPLY, BIAS AND CONTROL
vdd vdd 0 {vdd}
ibias vdd ibias dc 20u
* 10 Gohm on every node finds the operating point at slow_cold (design notes, operating point at the cold corners)
.option rshunt=1e10
* trtol 1, as ngspice sets in the decks with the logic, steps through DUMP's slow edge (design notes, time step at DUMP's falling edge)
.option trtol=1
vclk clk_drive 0 pulse({vdd} 0 2n 80p 80p 5.92n 25n)
rclk clk_drive clk 50
vrst rst_drive 0 pwl(0 0 13n 0 13.1n {vdd})
rrst rst_drive rst_n 1k

* BENCH DRIVERS
* bits 0 and 1 hold window B at code 32, bits 2 and 3 run both windows, then the same at code 44
vhold hold_drive 0 pwl(0 {vdd} 173n {vdd} 173.05n 0 273n 0 273.05n {vdd} 373n {vdd} 373.05n 0)
vcode hi_drive 0 pwl(0 0 273n 0 273.05n {vdd})
xbhold hold_b hold_drive vdd 0 sg13g2_buf_1
xb5 sq5 vdd vdd 0 sg13g2_buf_1
xb3 sq3 hi_drive vdd 0 sg13g2_buf_1
xb2 sq2 hi_drive vdd 0 sg13g2_buf_1
xb4 sq4 0 vdd 0 sg13g2_buf_1
xb1 sq1 0 vdd 0 sg13g2_buf_1
xb0 sq0 0 vdd 0 sg13g2_buf_1
xbr sqr 0 vdd 0 sg13g2_buf_1

* BALANCE
* 2 nA into sump tips the comparator off an exactly balanced input, which a circuit without mismatch gives
* in every empty bit and which ngspice cannot resolve; it adds about 0.3 mV to every reading alike.
ibalance vdd sump dc 2n

* BLOCKS
xbias ibias ib_lna ib_sq ib_int ib_dac vcm vdd 0 bias
rtermp inp 0 200
rtermn inn 0 200
xcore inp inn outp outn sump sumn win_a win_b dump chop sq5 sq4 sq3 sq2 sq1 sq0 sqr vcm ib_sq ib_int vdd 0 core
xcmp outp outn strobe rst_sync rx_data done dump vdd 0 comparator
xphase clk rst_n hold_b dump win_a win_b chop strobe bitclk rst_sync vdd 0 phase

.control
set wr_vecnames
set wr_singlescale
save bitclk strobe rst_sync outp outn
tran 0.2n 480n 0 1n
let cmp_p = v(outp)
let cmp_n = v(outn)
wrdata windows.txt bitclk strobe rst_sync cmp_p cmp_n
.endc
.end
