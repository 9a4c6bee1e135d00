* Window and strobe phasing from CLK, kit standard cells
.subckt phase clk rst_n hold_b dump win_a win_b chop strobe bitclk rst_sync vdd vss

* RESET RETIMING
* RST_N is released on a CLK rising edge through two flops, so the first CLK low phase after the second
* rising edge that follows the release is always window A.
xtie one vdd vss sg13g2_tiehi
xsync1 sync1 sync1_n clk one rst_n vdd vss sg13g2_dfrbp_1
xsync2 run run_n clk sync1 rst_n vdd vss sg13g2_dfrbp_1

* BIT PHASE
* toggles at the end of each window, so it is steady through every low phase; next_b high means the
* coming low phase is window B
xtoggle next_b next_a clk next_a run vdd vss sg13g2_dfrbp_1

* held from the start of each window to the start of the next, so STROBE never sees it move while CLK is high.
* was_b is the flop's Q, so it is low in reset and no strobe reaches the comparator as RUN rises with CLK
* high: that decision, on the balanced outputs of the held integrator, gave a DUMP at the release.
xclkb clk_n clk vdd vss sg13g2_inv_1
xlast was_b was_a clk_n next_b run vdd vss sg13g2_dfrbp_1

* WINDOWS
* While RST_N is low the window clock stays low, so window A conducts and the summing nodes reach the squarer
* through R_in as well as through DUMP. With DUMP alone the dump loop sets them, and at fast_cold ngspice
* found no operating point in that state. Both windows take the gated clock, so their edges stay equal.
xclkw clk_w clk rst_n vdd vss sg13g2_and2_1
* a three-input gate like window B's, so the two windows have the same edges
xtie0 zero vdd vss sg13g2_tielo
xwa win_a_raw clk_w next_b zero vdd vss sg13g2_nor3_1
* hold_b keeps window B open while the trim logic nulls the squarer on window A alone
xwb win_b_raw clk_w next_a hold_b vdd vss sg13g2_nor3_1
xwabuf win_a win_a_raw vdd vss sg13g2_buf_4
xwbbuf win_b win_b_raw vdd vss sg13g2_buf_4

* BIT CLOCK
xbc bitclk_raw clk next_b vdd vss sg13g2_nor2_1
xbcbuf bitclk bitclk_raw vdd vss sg13g2_buf_4

* STROBE
* delayed by about 0.3 ns so the comparator samples after the window B switches are fully open
xst strobe_raw clk was_b vdd vss sg13g2_and2_1
xstdly strobe_late strobe_raw vdd vss sg13g2_dlygate4sd1_1
xstbuf strobe strobe_late vdd vss sg13g2_buf_4

xrsbuf rst_sync run vdd vss sg13g2_buf_2

* CHOPPER
* CHOP enters the A state about half a nanosecond after DUMP ends and leaves it about a nanosecond after
* window A closes, so the dump happens in the B state, the two chopper steps of the summing nodes cancel, and no
* chopper edge falls inside a window or on a STROBE edge.
xdumpdly dump_late dump vdd vss sg13g2_dlygate4sd1_1
xdumpinv dump_late_n dump_late vdd vss sg13g2_inv_1
xchopdly next_a_late next_a vdd vss sg13g2_dlygate4sd1_1
xchopen chop_keep next_a_late run vdd vss sg13g2_and2_1
xchopff chop_state chop_state_n dump_late_n one chop_keep vdd vss sg13g2_dfrbp_1
xchopbuf chop chop_state vdd vss sg13g2_buf_2

* WIRE LOADS
xw1 win_a vss cparasitic c=20f
xw2 win_b vss cparasitic c=30f
xw3 strobe vss cparasitic c=15f
xw4 bitclk vss cparasitic c=10f
xw5 chop vss cparasitic c=20f
.ends phase
