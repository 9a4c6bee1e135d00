.subckt dac sump sumn d4 d3 d2 d1 d0 round win_b ib vdd vss

* REFERENCE
xn0 ib ib vss vss sg13_lv_nmos w=20u l=2u ng=20 $ 1 uA a finger from the 20 uA of ib
xn1 pref ib vss vss sg13_lv_nmos w=4u l=2u ng=4 $ about 4.9 uA into the PMOS diode at its drain voltage
xp0 pref pref vdd vdd sg13_lv_pmos w=45u l=4u ng=45 $ 45 unit fingers share the copy, about 0.11 uA each

* CONTROL
* In window B a bit's source flows into sumn when its code bit is high and into the spill node otherwise.
* Outside window B every source flows into the spill node, so no DAC current enters the integrator.
xiw win_b_n win_b vdd vss sg13g2_inv_1
xd0s d0_on_n win_b d0 vdd vss sg13g2_nand2_1
xd0i d0_on d0_on_n vdd vss sg13g2_inv_1
xd1s d1_on_n win_b d1 vdd vss sg13g2_nand2_1
xd1i d1_on d1_on_n vdd vss sg13g2_inv_1
xd2s d2_on_n win_b d2 vdd vss sg13g2_nand2_1
xd2i d2_on d2_on_n vdd vss sg13g2_inv_1
xd3s d3_on_n win_b d3 vdd vss sg13g2_nand2_1
xd3i d3_on d3_on_n vdd vss sg13g2_inv_1
xd4s d4_on_n win_b d4 vdd vss sg13g2_nand2_1
xd4i d4_on d4_on_n vdd vss sg13g2_inv_1
xrs round_on_n win_b round vdd vss sg13g2_nand2_1
xri round_on round_on_n vdd vss sg13g2_inv_1

* SOURCES AND STEERING
* One 1/4 um finger carries about 0.11 uA, a code step of 2 mV on 0.3 pF over the 6 ns window. The bits differ in
* finger count only. Every destination sits near VCM, so a source node does not swing when its switch moves.
xs0 c0 pref vdd vdd sg13_lv_pmos w=1u l=4u ng=1 $ 1 unit finger
xw0n c0 d0_on_n sumn vdd sg13_lv_pmos w=0.15u l=0.13u $ to sumn
xw0s c0 d0_on spill vdd sg13_lv_pmos w=0.15u l=0.13u $ to spill
xs1 c1 pref vdd vdd sg13_lv_pmos w=2u l=4u ng=2 $ 2 unit fingers
xw1n c1 d1_on_n sumn vdd sg13_lv_pmos w=0.15u l=0.13u $ to sumn
xw1s c1 d1_on spill vdd sg13_lv_pmos w=0.15u l=0.13u $ to spill
xs2 c2 pref vdd vdd sg13_lv_pmos w=4u l=4u ng=4 $ 4 unit fingers
xw2n c2 d2_on_n sumn vdd sg13_lv_pmos w=0.3u l=0.13u $ to sumn
xw2s c2 d2_on spill vdd sg13_lv_pmos w=0.3u l=0.13u $ to spill
xs3 c3 pref vdd vdd sg13_lv_pmos w=8u l=4u ng=8 $ 8 unit fingers
xw3n c3 d3_on_n sumn vdd sg13_lv_pmos w=0.6u l=0.13u $ to sumn
xw3s c3 d3_on spill vdd sg13_lv_pmos w=0.6u l=0.13u $ to spill
xs4 c4 pref vdd vdd sg13_lv_pmos w=16u l=4u ng=16 $ 16 unit fingers
xw4n c4 d4_on_n sumn vdd sg13_lv_pmos w=1.2u l=0.13u $ to sumn
xw4s c4 d4_on spill vdd sg13_lv_pmos w=1.2u l=0.13u $ to spill
* 16 units into sump in window B put the null of the receiver at code 16
xsz cz pref vdd vdd sg13_lv_pmos w=16u l=4u ng=16 $ 16 unit fingers
xwzp cz win_b_n sump vdd sg13_lv_pmos w=1.2u l=0.13u $ to sump
xwzs cz win_b spill vdd sg13_lv_pmos w=1.2u l=0.13u $ to spill
* rounding unit: half a unit into sump in window B during the search, lowering the threshold by half a step
xsr cr pref vdd vdd sg13_lv_pmos w=1u l=8u $ twice the unit length, about half its current
xwrp cr round_on_n sump vdd sg13_lv_pmos w=0.15u l=0.13u $ to sump
xwrs cr round_on spill vdd sg13_lv_pmos w=0.15u l=0.13u $ to spill

* SPILL NODE
* held near VCM so that a source node keeps its voltage when its current moves between spill and a summing node
xspill spill spill vss vss sg13_lv_nmos w=0.5u l=8u $ near the summing nodes' 0.67 V at the 5 uA of all sources
xcspill spill vss cap_cmim w=20u l=20u $ 0.6 pF holds the spill node through window B

* WIRE LOADS
xwl1 win_b vss cparasitic c=10f
.ends dac
