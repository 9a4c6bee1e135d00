comparator: decision memory and decision time, through the phase block
* Each bit's input is set 40 ns into the previous bit, while DUMP holds: 20 mV of one sign, then 0.1 mV of
* the other, so a decision that remembers the last one shows as an error; the last two bits give the
* decision time at 0.5 mV.

vdd vdd 0 {vdd}
vclk clk_drive 0 pulse({vdd} 0 2n 80p 80p 5.92n 25n)
rclk clk_drive clk 50
vrst rst_drive 0 pwl(0 0 13n 0 13.1n {vdd})
rrst rst_drive rst_n 1k
xphase clk rst_n 0 dump win_a win_b chop strobe bitclk rst_sync vdd 0 phase

* INPUTS
* about the integrator's output resistance, around VCM
vhalf half 0 pwl(0 10m 117n 10m 117.5n -0.05m 167n -0.05m 167.5n -10m 217n -10m 217.5n 0.05m 267n 0.05m 267.5n 10m 317n 10m 317.5n 0.05m 367n 0.05m 367.5n -10m 417n -10m 417.5n -0.05m 467n -0.05m 467.5n 0.25m 517n 0.25m 517.5n -0.25m)
einp inp_drive vcm_src half 0 1
einn inn_drive vcm_src half 0 -1
vcm vcm_src 0 0.65
rinp inp_drive inp 2k
rinn inn_drive inn 2k
cinp inp 0 0.3p
cinn inn 0 0.3p
xcmp inp inn strobe rst_sync rx_data done dump vdd 0 comparator

* a 0.1 mV decision is below the default tolerance of the latch nodes, and fast_cold then stops at the CLK edge
.option reltol=1e-4

* At -40 C the operating point diverges with the phase block's RUN gating the precharge gates, and converges
* at -30 C. A 1 Tohm shunt on every node (1 pA at 1 V) lets it converge at slow_cold and picks no latch state.
.option rshunt=1e12
.tran 0.02n 580n 0 0.1n
.meas tran d0 find v(rx_data) at=125n
.meas tran d1 find v(rx_data) at=175n
.meas tran d2 find v(rx_data) at=225n
.meas tran d3 find v(rx_data) at=275n
.meas tran d4 find v(rx_data) at=325n
.meas tran d5 find v(rx_data) at=375n
.meas tran d6 find v(rx_data) at=425n
.meas tran d7 find v(rx_data) at=475n
.meas tran d8 find v(rx_data) at=525n
.meas tran d9 find v(rx_data) at=575n
.meas tran memory_errors param='(d1 > vdd/2) + (d3 < vdd/2) + (d5 < vdd/2) + (d7 > vdd/2)'
.meas tran sign_errors param='(d0 < vdd/2) + (d2 > vdd/2) + (d4 < vdd/2) + (d6 > vdd/2) + (d8 < vdd/2) + (d9 > vdd/2)'
.meas tran t8 trig v(strobe) val='vdd/2' rise=1 from=505n targ v(done) val='vdd/2' rise=1 from=505n
.meas tran t9 trig v(strobe) val='vdd/2' rise=1 from=555n targ v(done) val='vdd/2' rise=1 from=555n
.meas tran decision_ns param='1e9*max(t8, t9)'
.meas tran decision_errors param='memory_errors + sign_errors'
.end
