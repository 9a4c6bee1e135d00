.subckt squarer inp inn outp outn sq5 sq4 sq3 sq2 sq1 sq0 sqr vcm ib vdd vss
* The output common mode is set by the vcm replica in the bias block, so vcm is not used here.

* LEG REPLICA
* ib runs through one 24th of a leg (quad, pair and tail fingers at leg density), so each
* leg carries 24 ib and the load drop matches the vcm replica at every corner.
xmqr ib vquad rleg vss sg13_lv_nmos w=2u l=0.13u ng=4            ; two quad fingers of 0.5 um
xmpr rleg ib rtail vss sg13_lv_nmos w=2u l=0.13u ng=4            ; four pair fingers of 0.5 um
xmtr rtail ib vss vss sg13_lv_nmos w=2u l=0.25u ng=2             ; two tail fingers of 1 um
xcib ib vss cap_cmim w=10u l=10u                                 ; 0.15 pF holds the pair and tail gates

* QUAD BIAS
* The copy is gated by ib rather than vquad, which would allow a state with no current.
xmcp pmir ib ctail vss sg13_lv_nmos w=2u l=0.13u ng=4            ; ib copy at replica density
xmct ctail ib vss vss sg13_lv_nmos w=2u l=0.25u ng=2
xmpd pmir pmir vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xmpq vquad pmir vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xmqb vquad vquad vstack vss sg13_lv_nmos w=2u l=0.13u ng=4        ; one quad finger pair at leg density
xmsb vstack vstack vss vss sg13_lv_nmos w=64u l=4u ng=16          ; leg nodes near 0.27 V, for quad output resistance
xcquad vquad vss cap_cmim w=10u l=10u

* INPUT COUPLING
xcqp inp gqp cap_cmim w=16u l=16u                                ; 0.38 pF, about ten times the gates behind it
xcqn inn gqn cap_cmim w=16u l=16u
xcbp inp gbp cap_cmim w=16u l=16u
xcbn inn gbn cap_cmim w=16u l=16u
* A gate bias of rsil looks like a distributed RC line at 4.5 GHz and loaded each LNA output with
* about 2 kohm and 27 fF. Small PMOS in triode carry no current, so they bias the gates with a
* fraction of a fF.
xrqp vquad vss gqp vdd sg13_lv_pmos w=0.15u l=1u                 ; hundreds of kohm at a 0.98 V gate
xrqn vquad vss gqn vdd sg13_lv_pmos w=0.15u l=1u
xrbp ib vss gbp vdd sg13_lv_pmos w=0.15u l=1u                    ; near threshold at slow_cold, still a DC path
xrbn ib vss gbn vdd sg13_lv_pmos w=0.15u l=1u

* TAIL AND BOTTOM PAIR
xmt tail ib vss vss sg13_lv_nmos w=96u l=0.25u ng=96              ; 48 ib, 1 um fingers as in the replica
xmbotp legp gbp tail vss sg13_lv_nmos w=48u l=0.13u ng=96         ; 24 ib, 0.5 um fingers as in the replica
xmbotn legn gbn tail vss sg13_lv_nmos w=48u l=0.13u ng=96

* QUAD
* The quad sets the offset, about 2.2 mV of threshold sigma a device at 24/0.13 um.
xmq1 outn gqp legp vss sg13_lv_nmos w=24u l=0.13u ng=48
xmq2 outp gqn legp vss sg13_lv_nmos w=24u l=0.13u ng=48
xmq3 outn gqn legn vss sg13_lv_nmos w=24u l=0.13u ng=48
xmq4 outp gqp legn vss sg13_lv_nmos w=24u l=0.13u ng=48

* LOADS
* 8.7 kohm a side carries the 4 ib that the bleed leaves. The bleed copies run at a lower
* drain voltage than their diode, so about 3.3 ib flows and the drop is near 0.55 V.
xrlp1 vdd loadp1 vss rsil w=0.5u l=78u
xrlp2 loadp1 loadp2 vss rsil w=0.5u l=78u
xrlp3 loadp2 loadp3 vss rsil w=0.5u l=78u
xrlp4 loadp3 loadp4 vss rsil w=0.5u l=78u
xrlp5 loadp4 loadp5 vss rsil w=0.5u l=78u
xrlp6 loadp5 loadp6 vss rsil w=0.5u l=78u
xrlp7 loadp6 loadp7 vss rsil w=0.5u l=78u
xrlp8 loadp7 outp vss rsil w=0.5u l=78u
xrln1 vdd loadn1 vss rsil w=0.5u l=78u
xrln2 loadn1 loadn2 vss rsil w=0.5u l=78u
xrln3 loadn2 loadn3 vss rsil w=0.5u l=78u
xrln4 loadn3 loadn4 vss rsil w=0.5u l=78u
xrln5 loadn4 loadn5 vss rsil w=0.5u l=78u
xrln6 loadn5 loadn6 vss rsil w=0.5u l=78u
xrln7 loadn6 loadn7 vss rsil w=0.5u l=78u
xrln8 loadn7 outn vss rsil w=0.5u l=78u

* BLEED
* 18 ib a side comes from PMOS copies of ib, so the loads can be large for their drop and most
* of the signal current reaches the integrator.
xmbc pbleed ib btail vss sg13_lv_nmos w=2u l=0.13u ng=4           ; ib copy at replica density
xmbt btail ib vss vss sg13_lv_nmos w=2u l=0.25u ng=2
xmbd pbleed pbleed vdd vdd sg13_lv_pmos w=4u l=2u ng=4            ; four 1 um fingers carry ib
xmblp outp pbleed vdd vdd sg13_lv_pmos w=72u l=2u ng=72           ; 18 ib
xmbln outn pbleed vdd vdd sg13_lv_pmos w=72u l=2u ng=72
xcbleed pbleed vdd cap_cmim w=10u l=10u

* TRIM POOL
* 2 ib sets a 65-finger diode, so every 0.5/2 um finger carries 2 ib / 65. One code moves two
* fingers from outn to outp. Bit k has 2^(k+1) fingers, sqr one finger, and three fingers always
* feed outn, so code 32 with sqr low leaves 65 fingers on each side and the pool adds 2 ib to
* the bleed of each output at every code.
xmtc ptrim ib ttail vss sg13_lv_nmos w=4u l=0.13u ng=8            ; 2 ib copy at replica density
xmtt ttail ib vss vss sg13_lv_nmos w=4u l=0.25u ng=4
xmtd ptrim ptrim vdd vdd sg13_lv_pmos w=32.5u l=2u ng=65
xctrim ptrim vdd cap_cmim w=10u l=10u
xmu5 src5 ptrim vdd vdd sg13_lv_pmos w=32u l=2u ng=64
xmu4 src4 ptrim vdd vdd sg13_lv_pmos w=16u l=2u ng=32
xmu3 src3 ptrim vdd vdd sg13_lv_pmos w=8u l=2u ng=16
xmu2 src2 ptrim vdd vdd sg13_lv_pmos w=4u l=2u ng=8
xmu1 src1 ptrim vdd vdd sg13_lv_pmos w=2u l=2u ng=4
xmu0 src0 ptrim vdd vdd sg13_lv_pmos w=1u l=2u ng=2
xmur srcr ptrim vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
xmuf srcf ptrim vdd vdd sg13_lv_pmos w=1.5u l=2u ng=3

* CODE DRIVERS
xinv5 sel5_n sq5 vdd vss sg13g2_inv_1
xinv4 sel4_n sq4 vdd vss sg13g2_inv_1
xinv3 sel3_n sq3 vdd vss sg13g2_inv_1
xinv2 sel2_n sq2 vdd vss sg13g2_inv_1
xinv1 sel1_n sq1 vdd vss sg13g2_inv_1
xinv0 sel0_n sq0 vdd vss sg13g2_inv_1
xinvr selr_n sqr vdd vss sg13g2_inv_1
xbuf5 sel5 sel5_n vdd vss sg13g2_inv_1
xbuf4 sel4 sel4_n vdd vss sg13g2_inv_1
xbuf3 sel3 sel3_n vdd vss sg13g2_inv_1
xbuf2 sel2 sel2_n vdd vss sg13g2_inv_1
xbuf1 sel1 sel1_n vdd vss sg13g2_inv_1
xbuf0 sel0 sel0_n vdd vss sg13g2_inv_1
xbufr selr selr_n vdd vss sg13g2_inv_1

* STEERING
* A high bit turns on its PMOS to outp. The switches scale with the bit only where the drop
* matters, and the lower bits keep the smallest size to limit their charge at a code change.
xmsp5 outp sel5_n src5 vdd sg13_lv_pmos w=2u l=0.13u ng=2           ; 41 uA
xmsn5 outn sel5 src5 vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmsp4 outp sel4_n src4 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmsn4 outn sel4 src4 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmsp3 outp sel3_n src3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmsn3 outn sel3 src3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmsp2 outp sel2_n src2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmsn2 outn sel2 src2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmsp1 outp sel1_n src1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xmsn1 outn sel1 src1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xmsp0 outp sel0_n src0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xmsn0 outn sel0 src0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xmspr outp selr srcr vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xmsnr outn selr_n srcr vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xmsnf outn vss srcf vdd sg13_lv_pmos w=0.15u l=0.13u ng=1         ; always on, matches the drop of the others

* WIRE LOADS
xwop outp vss cparasitic c=15f
xwon outn vss cparasitic c=15f
xwlp legp vss cparasitic c=10f
xwln legn vss cparasitic c=10f
xwt tail vss cparasitic c=10f
.ends squarer
