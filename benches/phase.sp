phase: reset release next to a CLK rising edge, first window after reset, window lengths
* two copies of the phase block; RST_N is released 0.4 ns before and 0.1 ns after the CLK rising edge at 33 ns

vdd vdd 0 {vdd}
vclk clk_drive 0 pulse({vdd} 0 2n 80p 80p 5.92n 25n)
rclk clk_drive clk 50
vrst1 rst1_drive 0 pwl(0 0 32.6n 0 32.62n {vdd})
vrst2 rst2_drive 0 pwl(0 0 33.1n 0 33.12n {vdd})
rrst1 rst1_drive rst1 1k
rrst2 rst2_drive rst2 1k
xearly clk rst1 wa1 wb1 st1 bc1 sync1 vdd 0 phase
xlate clk rst2 wa2 wb2 st2 bc2 sync2 vdd 0 phase

* LOADS OF THE RECEIVER
cla1 wa1 0 30f
clb1 wb1 0 40f
cla2 wa2 0 30f
clb2 wb2 0 40f

.tran 0.1n 260n 0 0.5n

.meas tran sync_early when v(sync1)='vdd/2' rise=1
.meas tran sync_late when v(sync2)='vdd/2' rise=1
.meas tran b_early when v(wb1)='vdd/2' rise=1
.meas tran b_late when v(wb2)='vdd/2' rise=1
.meas tran width_a trig v(wa2) val='vdd/2' rise=6 targ v(wa2) val='vdd/2' fall=6
.meas tran width_b trig v(wb2) val='vdd/2' rise=1 targ v(wb2) val='vdd/2' fall=1
* window A is the first full CLK low phase after the synchronized release, so window B opens 44 ns after it
.meas tran misplaced param='((b_early-sync_early)<40n || (b_early-sync_early)>48n) + ((b_late-sync_late)<40n || (b_late-sync_late)>48n)'
.meas tran window_mismatch_ps param='1e12*abs(width_a-width_b)'
.meas tran release_gap_ns param='1e9*(sync_late-sync_early)'
.end
