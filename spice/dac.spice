* 5-bit current-steering threshold DAC with half-step rounding unit, active in window B only
.subckt dac sump sumn d4 d3 d2 d1 d0 round win_b ib vdd vss

* REFERENCE
xn0 ib ib vss vss sg13_lv_nmos w=10u l=2u ng=2
xn1 pref ib vss vss sg13_lv_nmos w=1.36u l=2u
* diode of 32 half cells, 2.72 uA
xp0 pref pref vdd vdd sg13_lv_pmos w=16u l=4u ng=4

* UNIT SOURCES
* one half cell (I_u/2, about 85 nA) is 0.5/4 um; each bit is one device of 2^(k+1) half cells, widths only
xh cr pref vdd vdd sg13_lv_pmos w=0.5u l=4u
xb0 c0 pref vdd vdd sg13_lv_pmos w=1u l=4u
xb1 c1 pref vdd vdd sg13_lv_pmos w=2u l=4u
xb2 c2 pref vdd vdd sg13_lv_pmos w=4u l=4u
xb3 c3 pref vdd vdd sg13_lv_pmos w=8u l=4u ng=2
xb4 c4 pref vdd vdd sg13_lv_pmos w=16u l=4u ng=4

* CODE COMPLEMENTS
xi0 d0_n d0 vdd vss sg13g2_inv_1
xi1 d1_n d1 vdd vss sg13g2_inv_1
xi2 d2_n d2 vdd vss sg13g2_inv_1
xi3 d3_n d3 vdd vss sg13g2_inv_1
xi4 d4_n d4 vdd vss sg13g2_inv_1
xir round_n round vdd vss sg13g2_inv_1
xiw win_b_n win_b vdd vss sg13g2_inv_2

* BIT STEERING
* a set bit raises the threshold, so its current goes to sumn; a clear bit goes to sump
xs0n c0 d0_n up vdd sg13_lv_pmos w=0.5u l=0.3u
xs0p c0 d0 down vdd sg13_lv_pmos w=0.5u l=0.3u
xs1n c1 d1_n up vdd sg13_lv_pmos w=0.5u l=0.3u
xs1p c1 d1 down vdd sg13_lv_pmos w=0.5u l=0.3u
xs2n c2 d2_n up vdd sg13_lv_pmos w=0.5u l=0.3u
xs2p c2 d2 down vdd sg13_lv_pmos w=0.5u l=0.3u
xs3n c3 d3_n up vdd sg13_lv_pmos w=0.5u l=0.3u
xs3p c3 d3 down vdd sg13_lv_pmos w=0.5u l=0.3u
xs4n c4 d4_n up vdd sg13_lv_pmos w=0.5u l=0.3u
xs4p c4 d4 down vdd sg13_lv_pmos w=0.5u l=0.3u
* rounding unit: to sump during the search, lowering the threshold by half a step
xsrp cr round_n down vdd sg13_lv_pmos w=0.5u l=0.3u
xsrn cr round up vdd sg13_lv_pmos w=0.5u l=0.3u

* WINDOW GATE
xgup up win_b_n sumn vdd sg13_lv_pmos w=1u l=0.13u
xgdown down win_b_n sump vdd sg13_lv_pmos w=1u l=0.13u
xdup up win_b spill vdd sg13_lv_pmos w=1u l=0.13u
xddown down win_b spill vdd sg13_lv_pmos w=1u l=0.13u

* SPILL SINK
* holds the idle collecting nodes near the summing-node level, so little charge moves when window B opens
xspill spill spill vss vss sg13_lv_nmos w=1u l=4u

* WIRE LOADS
xw1 up vss cparasitic c=10f
xw2 down vss cparasitic c=10f
.ends dac
