* 5-bit current-steering threshold DAC with half-step rounding unit, differential in window B only
.subckt dac sump sumn d4 d3 d2 d1 d0 round win_b ib vdd vss

* REFERENCE
* 1 of 90 equal fingers, about 0.3 uA into a PMOS diode of 64 unit fingers
xn0 ib ib vss vss sg13_lv_nmos w=90u l=2u ng=90
xn1 pref ib vss vss sg13_lv_nmos w=1u l=2u
xp0 pref pref vdd vdd sg13_lv_pmos w=64u l=4u ng=64

* CONTROL
* Every source is split in two halves that always flow into a summing node. Outside window B one half goes
* to each side, so the DAC adds common mode only; in window B both halves follow the code. The source nodes
* then never swing by more than the summing nodes' difference, which matters because at a few nA they
* settle in tens of ns.
xiw win_b_n win_b vdd vss sg13g2_inv_1
xd0i d0_n d0 vdd vss sg13g2_inv_1
xd0a d0_a_n win_b d0 vdd vss sg13g2_nand2_1
xd0ai d0_a d0_a_n vdd vss sg13g2_inv_1
xd0b d0_b win_b d0_n vdd vss sg13g2_nand2_1
xd0bi d0_b_n d0_b vdd vss sg13g2_inv_1
xd1i d1_n d1 vdd vss sg13g2_inv_1
xd1a d1_a_n win_b d1 vdd vss sg13g2_nand2_1
xd1ai d1_a d1_a_n vdd vss sg13g2_inv_1
xd1b d1_b win_b d1_n vdd vss sg13g2_nand2_1
xd1bi d1_b_n d1_b vdd vss sg13g2_inv_1
xd2i d2_n d2 vdd vss sg13g2_inv_1
xd2a d2_a_n win_b d2 vdd vss sg13g2_nand2_1
xd2ai d2_a d2_a_n vdd vss sg13g2_inv_1
xd2b d2_b win_b d2_n vdd vss sg13g2_nand2_1
xd2bi d2_b_n d2_b vdd vss sg13g2_inv_1
xd3i d3_n d3 vdd vss sg13g2_inv_1
xd3a d3_a_n win_b d3 vdd vss sg13g2_nand2_1
xd3ai d3_a d3_a_n vdd vss sg13g2_inv_1
xd3b d3_b win_b d3_n vdd vss sg13g2_nand2_1
xd3bi d3_b_n d3_b vdd vss sg13g2_inv_1
xd4i d4_n d4 vdd vss sg13g2_inv_1
xd4a d4_a_n win_b d4 vdd vss sg13g2_nand2_1
xd4ai d4_a d4_a_n vdd vss sg13g2_inv_1
xd4b d4_b win_b d4_n vdd vss sg13g2_nand2_1
xd4bi d4_b_n d4_b vdd vss sg13g2_inv_1
* rounding unit: toward sump in window B during the search, lowering the threshold by half a step
xri round_n round vdd vss sg13g2_inv_1
xra r_a_n win_b round_n vdd vss sg13g2_nand2_1
xrai r_a r_a_n vdd vss sg13g2_inv_1
xrb r_b win_b round vdd vss sg13g2_nand2_1
xrbi r_b_n r_b vdd vss sg13g2_inv_1

* SOURCES AND STEERING
* one 1/4 um finger is a quarter of the LSB current, about 5 nA; the bits differ in finger count only.
* The steering switches are minimum size, because their channel charge lands on the source nodes.
xsra cra pref vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xwran cra r_a_n sumn vdd sg13_lv_pmos w=0.15u l=0.13u
xwrap cra r_a sump vdd sg13_lv_pmos w=0.15u l=0.13u
xsrb crb pref vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xwrbn crb r_b_n sumn vdd sg13_lv_pmos w=0.15u l=0.13u
xwrbp crb r_b sump vdd sg13_lv_pmos w=0.15u l=0.13u
xsd0a cd0a pref vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xwd0an cd0a d0_a_n sumn vdd sg13_lv_pmos w=0.15u l=0.13u
xwd0ap cd0a d0_a sump vdd sg13_lv_pmos w=0.15u l=0.13u
xsd0b cd0b pref vdd vdd sg13_lv_pmos w=2u l=4u ng=2
xwd0bn cd0b d0_b_n sumn vdd sg13_lv_pmos w=0.15u l=0.13u
xwd0bp cd0b d0_b sump vdd sg13_lv_pmos w=0.15u l=0.13u
xsd1a cd1a pref vdd vdd sg13_lv_pmos w=4u l=4u ng=4
xwd1an cd1a d1_a_n sumn vdd sg13_lv_pmos w=0.15u l=0.13u
xwd1ap cd1a d1_a sump vdd sg13_lv_pmos w=0.15u l=0.13u
xsd1b cd1b pref vdd vdd sg13_lv_pmos w=4u l=4u ng=4
xwd1bn cd1b d1_b_n sumn vdd sg13_lv_pmos w=0.15u l=0.13u
xwd1bp cd1b d1_b sump vdd sg13_lv_pmos w=0.15u l=0.13u
xsd2a cd2a pref vdd vdd sg13_lv_pmos w=8u l=4u ng=8
xwd2an cd2a d2_a_n sumn vdd sg13_lv_pmos w=0.15u l=0.13u
xwd2ap cd2a d2_a sump vdd sg13_lv_pmos w=0.15u l=0.13u
xsd2b cd2b pref vdd vdd sg13_lv_pmos w=8u l=4u ng=8
xwd2bn cd2b d2_b_n sumn vdd sg13_lv_pmos w=0.15u l=0.13u
xwd2bp cd2b d2_b sump vdd sg13_lv_pmos w=0.15u l=0.13u
xsd3a cd3a pref vdd vdd sg13_lv_pmos w=16u l=4u ng=16
xwd3an cd3a d3_a_n sumn vdd sg13_lv_pmos w=0.15u l=0.13u
xwd3ap cd3a d3_a sump vdd sg13_lv_pmos w=0.15u l=0.13u
xsd3b cd3b pref vdd vdd sg13_lv_pmos w=16u l=4u ng=16
xwd3bn cd3b d3_b_n sumn vdd sg13_lv_pmos w=0.15u l=0.13u
xwd3bp cd3b d3_b sump vdd sg13_lv_pmos w=0.15u l=0.13u
xsd4a cd4a pref vdd vdd sg13_lv_pmos w=32u l=4u ng=32
xwd4an cd4a d4_a_n sumn vdd sg13_lv_pmos w=0.15u l=0.13u
xwd4ap cd4a d4_a sump vdd sg13_lv_pmos w=0.15u l=0.13u
xsd4b cd4b pref vdd vdd sg13_lv_pmos w=32u l=4u ng=32
xwd4bn cd4b d4_b_n sumn vdd sg13_lv_pmos w=0.15u l=0.13u
xwd4bp cd4b d4_b sump vdd sg13_lv_pmos w=0.15u l=0.13u

* WIRE LOADS
xw1 win_b vss cparasitic c=10f
.ends dac
