core_law on the drawn core alone: windows from bench drivers, comparator input pair as the load
.include spice/bias.spice
.include benches/stim/core_law_drive.inc
* breakpoints every 20 ps through each burst, so the simulator resolves the carrier
.include benches/stim/core_law_steps.inc

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias dc 20u
* 10 Gohm on every node finds the operating point at slow_cold (design notes, operating point at the cold corners)
.option rshunt=1e10
* trtol 1, as ngspice sets in the decks with the logic, steps through DUMP's slow edge (design notes, time step at DUMP's falling edge)
.option trtol=1
xbias ibias ib_lna ib_sq ib_int ib_dac vcm vdd 0 bias

* WINDOWS, DUMP AND CHOP
* Window A opens at each bit start (27 ns and every 50 ns), window B 25 ns later, both 6 ns long.
* DUMP starts 0.5 ns after the strobe at the end of window B and lasts 6.5 ns. It is also held
* from the start until 7 ns before the first window A, as the phase block does during reset.
* CHOP is high (A state) from 5 ns before window A opens to 0.5 ns after it closes.
* The bit from 27 ns is not measured: the first bit after the held DUMP settles differently.
vwina win_a_drive 0 pulse(0 {vdd} 27n 50p 50p 5.95n 50n)
vwinb win_b_drive 0 pulse(0 {vdd} 52n 50p 50p 5.95n 50n)
vdump dump_drive 0 pwl(0 {vdd} 20n {vdd} 20.05n 0 58.5n 0 58.55n {vdd} 65n {vdd} 65.05n 0 70.05n 0 r=20.05n)
vchop chop_drive 0 pwl(0 0 22n 0 22.05n {vdd} 33.5n {vdd} 33.55n 0 72n 0 r=22n)
xbufa win_a win_a_drive vdd 0 sg13g2_buf_2
xbufb win_b win_b_drive vdd 0 sg13g2_buf_2
xbufd dump dump_drive vdd 0 sg13g2_buf_2
xbufc chop chop_drive vdd 0 sg13g2_buf_2

* SQUARER TRIM AT MID-CODE
vsq5 sq5 0 {vdd}
vsq4 sq4 0 0
vsq3 sq3 0 0
vsq2 sq2 0 0
vsq1 sq1 0 0
vsq0 sq0 0 0
vsqr sqr 0 0

* BIT MARKERS FOR THE LAW FIT
* bit 0 of the fit starts at 77 ns
vrst rst_sync 0 pwl(0 0 60n 0 60.05n {vdd})
vbitclk bitclk 0 pulse(0 {vdd} 77n 50p 50p 10n 50n)
vstrobe strobe 0 pulse(0 {vdd} 108n 50p 50p 10n 50n)

* DRIVE
* bursts of peak differential amplitude v(drive), through about the LNA's output resistance
edrivep inp_drive 0 drive 0 0.5
edriven inn_drive 0 drive 0 -0.5
rdrivep inp_drive inp 300
rdriven inn_drive inn 300

* CORE
xcore inp inn outp outn sump sumn win_a win_b dump chop sq5 sq4 sq3 sq2 sq1 sq0 sqr vcm ib_sq ib_int vdd 0 core

* COMPARATOR INPUT PAIR
xloadp loadp outp loadtail 0 sg13_lv_nmos w=8u l=1u ng=4
xloadn loadn outn loadtail 0 sg13_lv_nmos w=8u l=1u ng=4
xloadt loadtail 0 0 0 sg13_lv_nmos w=4u l=0.13u
vloadp vdd loadp 0
vloadn vdd loadn 0

.control
set wr_vecnames
set wr_singlescale
save bitclk strobe rst_sync outp outn vcm
tran 0.2n 730n 0 1n
meas tran vcm_v find v(vcm) at=80n
let cmp_p = v(outp)
let cmp_n = v(outn)
wrdata core.txt bitclk strobe rst_sync cmp_p cmp_n
.endc
.end
