core_law: integrated core output against burst amplitude, 8 to 80 mV peak differential, comparator load
.include spice/core.spice
.include benches/stim/core_law_drive.inc

* SUPPLY, BIAS AND CONTROL
vdd vdd 0 {vdd}
ibias vdd ibias dc 20u
vclk clk_drive 0 pulse({vdd} 0 2n 80p 80p 5.92n 25n)
rclk clk_drive clk 50
vrst rst_drive 0 pwl(0 0 13n 0 13.1n {vdd})
rrst rst_drive rst_n 1k

* DRIVE
* bursts of peak differential amplitude v(drive), through about the LNA's output resistance
edrivep inp_drive 0 drive 0 0.5
edriven inn_drive 0 drive 0 -0.5
rdrivep inp_drive inp 300
rdriven inn_drive inn 300

* BLOCKS
xbias ibias ib_lna ib_sq ib_int ib_dac vcm vdd 0 bias
* squarer trim at mid-code: a corner run has no mismatch, so the null is the middle code
xcore inp inn outp outn sump sumn win_a win_b dump chop vdd 0 0 0 0 0 0 vcm ib_sq ib_int vdd 0 core
xcmp outp outn strobe rst_sync rx_data done dump vdd 0 comparator
xphase clk rst_n 0 dump win_a win_b chop strobe bitclk rst_sync vdd 0 phase


.control
set wr_vecnames
set wr_singlescale
save bitclk strobe rst_sync outp outn vcm xcore.sqp xcore.sqn sump sumn xcore.xint.xnet.rp xcore.xint.xnet.rn
tran 0.2n 777n 0 1n
* common mode and R_in current in the first window A after reset
meas tran vcm_v find v(vcm) at=80n
let squarer_cm_err = 1e3*((v(xcore.sqp)+v(xcore.sqn))/2-v(vcm))
meas tran squarer_cm_err_mv find squarer_cm_err at=80n
let r_in_diff = 1e6*(v(xcore.xint.xnet.rp)-v(xcore.xint.xnet.rn))/5k
meas tran r_in_ua find r_in_diff at=80n
let r_in_cm = 1e6*((v(xcore.sqp)+v(xcore.sqn))/2-(v(sump)+v(sumn))/2)/5k
meas tran r_in_cm_ua find r_in_cm at=80n
let cmp_p = v(outp)
let cmp_n = v(outn)
wrdata core.txt bitclk strobe rst_sync cmp_p cmp_n
.endc
.end
