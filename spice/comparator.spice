.subckt comparator inp inn strobe run rx_data done dump vdd vss

* INPUT PAIR AND TAIL
* The pair keeps 8 um2 of gate for 1.4 mV sigma offset. At 0.34 um the same area has over eight times the
* W/L of the earlier 8/1 um pair, which took about 0.2 ns off the decision at slow_hot and slow_cold.
xm1 dp inp tail vss sg13_lv_nmos w=24u l=0.34u ng=12
xm2 dn inn tail vss sg13_lv_nmos w=24u l=0.34u ng=12
xtail tail evaluate vss vss sg13_lv_nmos w=8u l=0.13u ng=4 $ twice the earlier tail, for the wider pair

* REGENERATION
* outn falls when inp is the higher input
xm3 outn outp dp vss sg13_lv_nmos w=4u l=0.13u ng=2 $ wide for regeneration at slow_cold
xm4 outp outn dn vss sg13_lv_nmos w=4u l=0.13u ng=2 $ as xm3
xm5 outn outp vdd vdd sg13_lv_pmos w=2u l=0.13u
xm6 outp outn vdd vdd sg13_lv_pmos w=2u l=0.13u

* PRECHARGE
xr1 outn evaluate vdd vdd sg13_lv_pmos w=1u l=0.13u
xr2 outp evaluate vdd vdd sg13_lv_pmos w=1u l=0.13u
xr3 dp evaluate vdd vdd sg13_lv_pmos w=1u l=0.13u
xr4 dn evaluate vdd vdd sg13_lv_pmos w=1u l=0.13u

* OUTPUT BUFFERS
* A NAND input loads its node differently in each latch state, which made the comparator repeat its last
* decision for inputs under 0.4 mV. Equal inverters take the load off outp and outn. Both stages are skewed
* for the falling output. The losing output dips to 0.53 V at slow_cold, which lifts the first stage's output
* to only 0.17 V, far below the second stage's threshold.
xsetp outn_b outn vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ strong pull-up, trips early on a falling outn
xsetn outn_b outn vss vss sg13_lv_nmos w=0.3u l=0.13u $ weak, only restores during precharge
xsetbp set_n outn_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ weak, only restores during precharge
xsetbn set_n outn_b vss vss sg13_lv_nmos w=1.5u l=0.13u $ strong pull-down for the decision
xrstp outp_b outp vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ as xsetp
xrstn outp_b outp vss vss sg13_lv_nmos w=0.3u l=0.13u $ as xsetn
xrstbp reset_n outp_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ as xsetbp
xrstbn reset_n outp_b vss vss sg13_lv_nmos w=1.5u l=0.13u $ as xsetbn

* SR NAND LATCH
* Both inputs sit high during precharge, so RX_DATA holds the last decision until the next strobe. RUN
* clears it in reset, because a latch with both inputs high has no defined state at the operating point.
xset data set_n data_n vdd vss sg13g2_nand2_1
xrst data_n reset_n data run vdd vss sg13g2_nand3_1
xout rx_data data vdd vss sg13g2_buf_2

* DECISION FLAG
* an SR latch set by the first decision of a strobe and cleared while STROBE is low or RUN is low, so the
* comparator decides once a bit
xdone done_raw set_n reset_n vdd vss sg13g2_nand2_1
xdoneout done set_n reset_n vdd vss sg13g2_nand2_2 $ own gate, one stage from the buffers to DONE
xstrobegate strobe_n strobe run vdd vss sg13g2_nand2_1
xdecset decided_n done_raw late decided vdd vss sg13g2_nor3_1
xdecrst decided strobe_n decided_n vdd vss sg13g2_nor2_1

* DECISION TIMEOUT
* An input that leaves the latch balanced would hold off DUMP for as long as it stays metastable. The flag
* is also set one starved stage (about 3 ns at tt) after STROBE rises, so DUMP always follows a strobe.
xlatep late_a strobe vdd vdd sg13_lv_pmos w=1u l=0.13u $ quick recovery while STROBE is low
xlaten late_a strobe vss vss sg13_lv_nmos w=0.3u l=4u $ starved, as a DUMP stage
xlatec late_a vss cap_cmim w=5.2u l=5.2u $ as a DUMP stage
xlatei late late_a vdd vss sg13g2_inv_1

* SELF-TIMED RESET
* The precharge kicks the input devices' drains by a full swing, which couples into the integrator outputs.
* The comparator resets about half a nanosecond after its decision, while DUMP already holds the integrator.
xdecdly decided_late decided vdd vss sg13g2_dlygate4sd1_1
* RUN holds the comparator in precharge during reset, so the StrongARM has a defined state at the
* operating point whatever CLK does.
xrunn run_n run vdd vss sg13g2_inv_1
xready ready decided_late run_n vdd vss sg13g2_nor2_1
xevaluaten evaluate_n strobe ready vdd vss sg13g2_nand2_2
xevaluate evaluate evaluate_n vdd vss sg13g2_inv_4 $ drives the tail and the four precharge gates

* SELF-TIMED DUMP
* DUMP lasts the delay of two starved stages from the decision (6.6 ns at tt, 3.8 to 11.6 ns over the corners), and is held while the phase block is in reset so that
* the summing nodes have a DC path at the operating point.
xdumpp1 dump_a decided vdd vdd sg13_lv_pmos w=1u l=0.13u $ quick recovery, ready well before the next strobe
xdumpn1 dump_a decided vss vss sg13_lv_nmos w=0.3u l=4u $ starved, about 3 ns into its capacitor at tt
xdumpc1 dump_a vss cap_cmim w=5.2u l=5.2u $ 41 fF, sets the DUMP length with the starved pair
xdumpi1 dump_b dump_a vdd vss sg13g2_inv_1
xdumpp2 dump_c dump_b vdd vdd sg13_lv_pmos w=1u l=0.13u $ as the first stage
xdumpn2 dump_c dump_b vss vss sg13_lv_nmos w=0.3u l=4u $ as the first stage
xdumpc2 dump_c vss cap_cmim w=5.2u l=5.2u $ as the first stage
xdumpi2 dump_d6 dump_c vdd vss sg13g2_inv_1
xexpired expired_n dump_d6 vdd vss sg13g2_inv_1
xpulse pulse_n decided expired_n vdd vss sg13g2_nand2_1
xdumpor dump_raw run pulse_n vdd vss sg13g2_nand2_1
xdumpbuf dump dump_raw vdd vss sg13g2_buf_4

* WIRE LOADS
xw1 outp vss cparasitic c=3f
xw2 outn vss cparasitic c=3f
xw3 dump vss cparasitic c=20f
.ends comparator
