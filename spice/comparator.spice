* StrongARM comparator with SR NAND latch, decision and dump gates
.subckt comparator inp inn strobe clk rx_data done dump vdd vss

* INPUT PAIR AND TAIL
* 8/1 um pair for about 1.4 mV sigma offset; the long channel also lowers its threshold at VCM
xm1 dp inp tail vss sg13_lv_nmos w=8u l=1u ng=4
xm2 dn inn tail vss sg13_lv_nmos w=8u l=1u ng=4
xtail tail evaluate vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* REGENERATION
* outn falls when inp is the higher input
xm3 outn outp dp vss sg13_lv_nmos w=2u l=0.13u
xm4 outp outn dn vss sg13_lv_nmos w=2u l=0.13u
xm5 outn outp vdd vdd sg13_lv_pmos w=2u l=0.13u
xm6 outp outn vdd vdd sg13_lv_pmos w=2u l=0.13u

* PRECHARGE
xr1 outn evaluate vdd vdd sg13_lv_pmos w=1u l=0.13u
xr2 outp evaluate vdd vdd sg13_lv_pmos w=1u l=0.13u
xr3 dp evaluate vdd vdd sg13_lv_pmos w=1u l=0.13u
xr4 dn evaluate vdd vdd sg13_lv_pmos w=1u l=0.13u

* OUTPUT INVERTERS
* The latch gates load outp and outn differently in each latch state, which made the comparator repeat its
* last decision for inputs under 0.4 mV. Equal inverters isolate the latch.
xsetinv set outn vdd vss sg13g2_inv_1
xrstinv reset outp vdd vss sg13g2_inv_1

* SR LATCH
* both inputs sit low during precharge, so RX_DATA holds the last decision until the next strobe
xset data_n set data vdd vss sg13g2_nor2_1
xrst data reset data_n vdd vss sg13g2_nor2_1
xout rx_data data vdd vss sg13g2_buf_2

* DONE, DUMP AND SELF-TIMED RESET
* The comparator's precharge kicks its input devices' drains by a full swing, which couples into the
* integrator outputs. A decision sets DUMP until CLK falls, and the comparator resets half a nanosecond after
* DUMP rises, so that kick lands while the integrator is still dumped and leaves no memory of the decision.
xdone done_raw set reset vdd vss sg13g2_or2_1
xdonebuf done done_raw vdd vss sg13g2_buf_1
xtie one vdd vss sg13g2_tiehi
xdumpff dumped dumped_n done_raw one clk vdd vss sg13g2_dfrbp_1
xdumpbuf dump dumped vdd vss sg13g2_buf_4
xdumpdly dumped_late dumped vdd vss sg13g2_dlygate4sd3_1
xdumplate dumped_late_n dumped_late vdd vss sg13g2_inv_1
xevaluate evaluate strobe dumped_late_n vdd vss sg13g2_and2_1

* WIRE LOADS
xw1 outp vss cparasitic c=3f
xw2 outn vss cparasitic c=3f
xw3 dump vss cparasitic c=20f
.ends comparator
