core_law: integrated core output against burst amplitude, 8 to 80 mV peak differential, comparator load
.include spice/core.spice
.include benches/stim/core_law_drive.inc
* breakpoints every 20 ps through each burst, so the simulator resolves the carrier
.include benches/stim/core_law_steps.inc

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

* DRIVE
* bursts through about the LNA's output resistance; gcal is set from an ac run so that v(drive) is the peak
* differential amplitude at the squarer's pins, whose input capacitance the resistance would otherwise halve
.param gcal=1
edrivep inp_source 0 drive 0 {0.5*gcal}
edriven inn_source 0 drive 0 {-0.5*gcal}
vcalp inp_drive inp_source dc 0 ac 0.5
vcaln inn_drive inn_source dc 0 ac 0.5 180
rdrivep inp_drive inp 300
rdriven inn_drive inn 300

* BALANCE
* 2 nA into sump tips the comparator off an exactly balanced input, which a circuit without mismatch gives
* in every empty bit and which ngspice cannot resolve; it adds about 0.3 mV to every reading alike.
ibalance vdd sump dc 2n

* BLOCKS
xbias ibias ib_lna ib_sq ib_int ib_dac vcm vdd 0 bias
* squarer trim at mid-code: a corner run has no mismatch, so the null is the middle code
xcore inp inn outp outn sump sumn win_a win_b dump chop vdd 0 0 0 0 0 0 vcm ib_sq ib_int vdd 0 core
xcmp outp outn strobe rst_sync rx_data done dump vdd 0 comparator
xphase clk rst_n 0 dump win_a win_b chop strobe bitclk rst_sync vdd 0 phase


.control
* CALIBRATION
ac lin 1 4.5g 4.5g
let gscale = 1/abs(v(inp) - v(inn))
print gscale
alterparam gcal = $&gscale
reset
set wr_vecnames
set wr_singlescale
save bitclk strobe rst_sync outp outn vcm xcore.sqp xcore.sqn sump sumn xcore.xint.xnet.rp xcore.xint.xnet.rn
* the fit reads up to the start of bit 13 at 727 ns
tran 0.2n 730n 0 1n
* common mode and R_in current in the first window A after reset
meas tran vcm_v find v(vcm) at=80n
let squarer_cm_err = 1e3*((v(xcore.sqp)+v(xcore.sqn))/2-v(vcm))
meas tran squarer_cm_err_mv find squarer_cm_err at=80n
let r_in_diff = 1e6*(v(xcore.xint.xnet.rp)-v(xcore.xint.xnet.rn))/2.5k
meas tran r_in_ua find r_in_diff at=80n
let r_in_cm = 1e6*((v(xcore.sqp)+v(xcore.sqn))/2-(v(sump)+v(sumn))/2)/2.5k
meas tran r_in_cm_ua find r_in_cm at=80n
let cmp_p = v(outp)
let cmp_n = v(outn)
wrdata core.txt bitclk strobe rst_sync cmp_p cmp_n
.endc
.end
