phase: reset release next to a CLK edge, window lengths, self-timed DUMP and chopper edges
* two copies of the phase block, each with a comparator that decides a fixed 10 mV input; RST_N is
* released 0.4 ns before and 0.1 ns after the CLK rising edge at 33 ns

vdd vdd 0 {vdd}
vclk clk_drive 0 pulse({vdd} 0 2n 80p 80p 5.92n 25n)
rclk clk_drive clk 50
vrst1 rst1_drive 0 pwl(0 0 32.6n 0 32.62n {vdd})
vrst2 rst2_drive 0 pwl(0 0 33.1n 0 33.12n {vdd})
rrst1 rst1_drive rst1 1k
rrst2 rst2_drive rst2 1k
vhold hold 0 0
xearly clk rst1 hold dump1 wa1 wb1 ch1 st1 bc1 sync1 vdd 0 phase
xlate clk rst2 hold dump2 wa2 wb2 ch2 st2 bc2 sync2 vdd 0 phase

* COMPARATORS
vinp inp_drive 0 0.655
vinn inn_drive 0 0.645
rinp inp_drive inp 1k
rinn inn_drive inn 1k
xcmp1 inp inn st1 sync1 rx1 done1 dump1 vdd 0 comparator
xcmp2 inp inn st2 sync2 rx2 done2 dump2 vdd 0 comparator

* LOADS OF THE RECEIVER
cla1 wa1 0 30f
clb1 wb1 0 40f
cla2 wa2 0 30f
clb2 wb2 0 40f
clc1 ch1 0 40f
clc2 ch2 0 40f
cld1 dump1 0 40f
cld2 dump2 0 40f

* At fast_cold a copy whose chopper flop is clocked on the wrong DUMP edge stopped with a time step too small
* in the early copy's reset flop at a CLK edge. A 1 Tohm shunt on every node (1 pA at 1 V) lets it step on.
.option rshunt=1e12

.tran 0.02n 215n 0 0.1n

.meas tran sync_early when v(sync1)='vdd/2' rise=1
.meas tran sync_late when v(sync2)='vdd/2' rise=1
.meas tran b_early when v(wb1)='vdd/2' rise=1
.meas tran b_late when v(wb2)='vdd/2' rise=1
* window A conducts through reset, so both widths are read on the first window of each kind after 100 ns
.meas tran width_a trig v(wa2) val='vdd/2' rise=1 td=100n targ v(wa2) val='vdd/2' fall=1 td=100n
.meas tran width_b trig v(wb2) val='vdd/2' rise=1 td=100n targ v(wb2) val='vdd/2' fall=1 td=100n
* window A is the first full CLK low phase after the synchronized release, so window B opens 44 ns after it
.meas tran misplaced param='((b_early-sync_early)<40n || (b_early-sync_early)>48n) + ((b_late-sync_late)<40n || (b_late-sync_late)>48n)'
.meas tran window_mismatch_ps param='1e12*abs(width_a-width_b)'
.meas tran release_gap_ns param='1e9*(sync_late-sync_early)'

* DUMP AND CHOPPER TIMING
* bit 1 of the late copy: its strobe at about 183 ns, the DUMP of that decision, the chopper's entry, and
* window A of bit 2 at 202 ns
.meas tran strobe_rise when v(st2)='vdd/2' rise=1 from=180n
.meas tran dump_rise when v(dump2)='vdd/2' rise=1 from=180n
.meas tran dump_fall when v(dump2)='vdd/2' fall=1 from=180n
.meas tran chop_rise when v(ch2)='vdd/2' rise=1 from=180n
.meas tran next_a_rise when v(wa2)='vdd/2' rise=1 from=180n
.meas tran next_a_fall when v(wa2)='vdd/2' fall=1 from=180n
.meas tran chop_fall when v(ch2)='vdd/2' fall=1 from=204n
.meas tran dump_ns param='1e9*(dump_fall-dump_rise)'
.meas tran decision_ns param='1e9*(dump_rise-strobe_rise)'
.meas tran dump_to_window_a_ns param='1e9*(next_a_rise-dump_fall)'
.meas tran chop_after_dump_ns param='1e9*(chop_rise-dump_fall)'
.meas tran chop_after_window_a_ns param='1e9*(chop_fall-next_a_fall)'
.meas tran chop_margin_ns param='min(chop_after_dump_ns, chop_after_window_a_ns)'
.end
