.subckt squarer inp inn outp outn sq5 sq4 sq3 sq2 sq1 sq0 sqr vcm ib vdd vss
* The output common mode is set by the vcm replica in the bias block, so vcm is not used here.

* LEG REPLICA
* ib runs through one eighth of a leg (quad, pair and tail fingers at leg density), so each
* leg carries 8 ib and the load drop matches the vcm replica at every corner.
xmqr ib vquad rleg vss sg13_lv_nmos w=2u l=0.13u ng=4
xmpr rleg ib rtail vss sg13_lv_nmos w=2u l=0.13u ng=4
xmtr rtail ib vss vss sg13_lv_nmos w=2u l=0.25u ng=2
xcib ib vss cap_cmim w=10u l=10u

* QUAD BIAS
* The copy is gated by ib rather than vquad, which would allow a state with no current.
xmcp pmir ib ctail vss sg13_lv_nmos w=2u l=0.13u ng=4
xmct ctail ib vss vss sg13_lv_nmos w=2u l=0.25u ng=2
xmpd pmir pmir vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xmpq vquad pmir vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xmqb vquad vquad vstack vss sg13_lv_nmos w=2u l=0.13u ng=4
xmsb vstack vstack vss vss sg13_lv_nmos w=16u l=4u ng=4           ; sets the leg nodes near 0.35 V
xcquad vquad vss cap_cmim w=10u l=10u

* INPUT COUPLING
xcqp inp gqp cap_cmim w=16u l=16u
xcqn inn gqn cap_cmim w=16u l=16u
xcbp inp gbp cap_cmim w=16u l=16u
xcbn inn gbn cap_cmim w=16u l=16u
xrqp vquad gqp vss rsil w=0.5u l=286u
xrqn vquad gqn vss rsil w=0.5u l=286u
xrbp ib gbp vss rsil w=0.5u l=286u
xrbn ib gbn vss rsil w=0.5u l=286u

* TAIL AND BOTTOM PAIR
xmt tail ib vss vss sg13_lv_nmos w=32u l=0.25u ng=32
xmbp legp gbp tail vss sg13_lv_nmos w=16u l=0.13u ng=32
xmbn legn gbn tail vss sg13_lv_nmos w=16u l=0.13u ng=32

* QUAD
xmq1 outn gqp legp vss sg13_lv_nmos w=8u l=0.13u ng=16
xmq2 outp gqn legp vss sg13_lv_nmos w=8u l=0.13u ng=16
xmq3 outn gqn legn vss sg13_lv_nmos w=8u l=0.13u ng=16
xmq4 outp gqp legn vss sg13_lv_nmos w=8u l=0.13u ng=16

* LOADS
xrlp1 vdd loadp1 vss rsil w=0.5u l=78u
xrlp2 loadp1 loadp2 vss rsil w=0.5u l=78u
xrlp3 loadp2 loadp3 vss rsil w=0.5u l=78u
xrlp4 loadp3 loadp4 vss rsil w=0.5u l=78u
xrlp5 loadp4 loadp5 vss rsil w=0.5u l=78u
xrlp6 loadp5 outp vss rsil w=0.5u l=78u
xrln1 vdd loadn1 vss rsil w=0.5u l=78u
xrln2 loadn1 loadn2 vss rsil w=0.5u l=78u
xrln3 loadn2 loadn3 vss rsil w=0.5u l=78u
xrln4 loadn3 loadn4 vss rsil w=0.5u l=78u
xrln5 loadn4 loadn5 vss rsil w=0.5u l=78u
xrln6 loadn5 outn vss rsil w=0.5u l=78u

* BLEED
* Half of each branch current comes from a PMOS copy of ib, so the loads can be twice as
* large for the same drop and less of the signal current is lost in them.
xmbc pbleed ib btail vss sg13_lv_nmos w=2u l=0.13u ng=4
xmbt btail ib vss vss sg13_lv_nmos w=2u l=0.25u ng=2
xmbd pbleed pbleed vdd vdd sg13_lv_pmos w=4u l=2u ng=4
xmbp outp pbleed vdd vdd sg13_lv_pmos w=16u l=2u ng=16
xmbn outn pbleed vdd vdd sg13_lv_pmos w=16u l=2u ng=16
xcbleed pbleed vdd cap_cmim w=10u l=10u

* WIRE LOADS
xwop outp vss cparasitic c=10f
xwon outn vss cparasitic c=10f
xwlp legp vss cparasitic c=5f
xwln legn vss cparasitic c=5f
xwt tail vss cparasitic c=5f
.ends squarer
