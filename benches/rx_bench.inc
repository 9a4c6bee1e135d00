* Whole receiver at 20 Mb/s: trim search with the EMF at zero, then 24 data bits
.include spice/core.spice
.include spice/rx.spice

* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
* CLK low for 6 ns between edge midpoints, through a 50 ohm driver
vclk clk_drive 0 pulse({vdd} 0 2n 80p 80p 5.92n 25n)
rclk clk_drive clk 50
vrst rst_drive 0 pwl(0 0 13n 0 13.1n {vdd})
rrst rst_drive rst_n 1k

.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/rx_logic.vvp"] delay=50p
.include benches/rx_top.inc

* ngspice runs this deck at trtol 1 because of the logic's XSPICE devices; a looser set xtrtol moved the
* weak ones by 0.5 mV, so the deck keeps that default
.control
set wr_vecnames
set wr_singlescale
save vdd bitclk rx_data xrx.strobe rst_sync null5 null4 null3 null2 null1 null0 xrx.outp xrx.outn trim_done trim_range trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 thr_code4 thr_code3 thr_code2 thr_code1 thr_code0 vdd#branch
* the checks read up to the start of bit 36 at 1877 ns
tran 0.2n 1880n 0 1n
meas tran idd_avg avg i(vdd) from=677n to=1877n
meas tran vdd_level avg v(vdd) from=677n to=1877n
let power_mw = -1e3*idd_avg*vdd_level
print power_mw
let strobe = v(xrx.strobe)
let cmp_p = v(xrx.outp)
let cmp_n = v(xrx.outn)
wrdata rx.txt bitclk rx_data strobe rst_sync null5 null4 null3 null2 null1 null0 cmp_p cmp_n trim_done trim_range trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 thr_code4 thr_code3 thr_code2 thr_code1 thr_code0
.endc
