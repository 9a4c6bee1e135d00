.subckt bias ibias ib_lna ib_sq ib_int ib_dac vcm vdd vss

* IBIAS MIRRORS
xmnin ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=2
xmnp pgate ibias vss vss sg13_lv_nmos w=4u l=2u ng=2
xmpd pgate pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=4
xmplna ib_lna pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=4
xmpint ib_int pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=4
xmpdac ib_dac pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=4

* SQUARER CURRENT
* ib_sq is (vdd - Vgs)/R rather than a copy of ibias, so the squarer's load drop is a
* ratio of resistors and its output common mode stays near 0.65 V over corners.
xrref1 vdd ref1 vss rsil w=0.5u l=78u
xrref2 ref1 ref2 vss rsil w=0.5u l=78u
xrref3 ref2 ref3 vss rsil w=0.5u l=78u
xrref4 ref3 ref4 vss rsil w=0.5u l=78u
xrref5 ref4 ref5 vss rsil w=0.5u l=78u
xrref6 ref5 ref6 vss rsil w=0.5u l=78u
xrref7 ref6 ref7 vss rsil w=0.5u l=78u
xrref8 ref7 ref8 vss rsil w=0.5u l=78u
xrref9 ref8 ref9 vss rsil w=0.5u l=78u
xrref10 ref9 ref10 vss rsil w=0.5u l=78u
xrref11 ref10 ref11 vss rsil w=0.5u l=78u
xrref12 ref11 ref12 vss rsil w=0.5u l=78u
xrref13 ref12 ref13 vss rsil w=0.5u l=78u
xrref14 ref13 ref14 vss rsil w=0.5u l=78u
xrref15 ref14 ref15 vss rsil w=0.5u l=78u
xrref16 ref15 ref16 vss rsil w=0.5u l=78u
xrref17 ref16 ref17 vss rsil w=0.5u l=78u
xrref18 ref17 ref18 vss rsil w=0.5u l=78u
xrref19 ref18 ref19 vss rsil w=0.5u l=78u
xrref20 ref19 ref20 vss rsil w=0.5u l=78u
xrref21 ref20 ref21 vss rsil w=0.5u l=78u
xrref22 ref21 ref22 vss rsil w=0.5u l=78u
xrref23 ref22 ref23 vss rsil w=0.5u l=78u
xrref24 ref23 ref24 vss rsil w=0.5u l=78u
xrref25 ref24 nref vss rsil w=0.5u l=78u
xmnref nref nref vss vss sg13_lv_nmos w=1u l=1u
xmnsq psq nref vss vss sg13_lv_nmos w=1u l=1u
xmpsqd psq psq vdd vdd sg13_lv_pmos w=8u l=2u ng=8
xmpsq ib_sq psq vdd vdd sg13_lv_pmos w=8u l=2u ng=8

* VCM REPLICA
* Copies of the squarer's leg replica (twelve) and bleed diode (ten), gated by ib_sq, leave half
* of a squarer load current in twice its load, so vcm follows the squarer's output and not
* ib_sq's accuracy. The bleed copies stand for the fixed bleed and the trim pool.
xrrep1 vdd rep1 vss rsil w=0.5u l=78u
xrrep2 rep1 rep2 vss rsil w=0.5u l=78u
xrrep3 rep2 rep3 vss rsil w=0.5u l=78u
xrrep4 rep3 rep4 vss rsil w=0.5u l=78u
xrrep5 rep4 rep5 vss rsil w=0.5u l=78u
xrrep6 rep5 rep6 vss rsil w=0.5u l=78u
xrrep7 rep6 rep7 vss rsil w=0.5u l=78u
xrrep8 rep7 rep8 vss rsil w=0.5u l=78u
xrrep9 rep8 rep9 vss rsil w=0.5u l=78u
xrrep10 rep9 rep10 vss rsil w=0.5u l=78u
xrrep11 rep10 rep11 vss rsil w=0.5u l=78u
xrrep12 rep11 rep12 vss rsil w=0.5u l=78u
xrrep13 rep12 rep13 vss rsil w=0.5u l=78u
xrrep14 rep13 rep14 vss rsil w=0.5u l=78u
xrrep15 rep14 rep15 vss rsil w=0.5u l=78u
xrrep16 rep15 vcm vss rsil w=0.5u l=78u
xmcas vcm vqb casc vss sg13_lv_nmos w=24u l=0.13u ng=48           ; 12 ib, the quad at replica density
xmpair casc ib_sq ctail vss sg13_lv_nmos w=24u l=0.13u ng=48
xmtail ctail ib_sq vss vss sg13_lv_nmos w=24u l=0.25u ng=24
xcvcm vcm vss cap_cmim w=28u l=28u

* BLEED COPY
xmbc pbleed ib_sq btail vss sg13_lv_nmos w=2u l=0.13u ng=4
xmbt btail ib_sq vss vss sg13_lv_nmos w=2u l=0.25u ng=2
xmbd pbleed pbleed vdd vdd sg13_lv_pmos w=4u l=2u ng=4
xmbl vcm pbleed vdd vdd sg13_lv_pmos w=40u l=2u ng=40            ; 10 ib

* CASCODE BIAS
xmpqb vqb psq vdd vdd sg13_lv_pmos w=8u l=2u ng=8
xmqb vqb vqb vstack vss sg13_lv_nmos w=2u l=0.13u ng=4
xmsb vstack vstack vss vss sg13_lv_nmos w=64u l=4u ng=16
.ends bias
