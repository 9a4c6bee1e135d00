.subckt lna rfin outp outn ib vdd vss

* CURRENT REFERENCE
xmref ib ib vss vss sg13_lv_nmos w=4u l=2u ng=2                 ; long channel so the copy tracks ib across corners
xmsink pbias ib vss vss sg13_lv_nmos w=4u l=2u ng=2             ; 1:1 copy of xmref
xmpref pbias pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=2          ; two 4 um units of 10 uA, the unit of every PMOS copy
xmpcg gcg pbias vdd vdd sg13_lv_pmos w=16u l=2u ng=4            ; four units, 40 uA, one 24th of the common-gate current
xmpcs gcsb pbias vdd vdd sg13_lv_pmos w=52u l=2u ng=13          ; 13 units, 130 uA, one 32nd of the common-source current

* COMMON-GATE BIAS
* The replica is one finger of xmcg over 24 times xrsrc, which puts the pad near 0.22 V at tt.
xmrcg gcg gcg srep vss sg13_lv_nmos w=2u l=0.13u ng=1           ; one finger of xmcg
xrrep srep vss vss rsil w=0.5u l=418u                           ; 5.8 kohm, 24 times xrsrc
xccg gcg vss cap_cmim w=30u l=30u                               ; 1.35 pF, gate at AC ground well below the band

* COMMON-SOURCE BIAS
xmrcs gcsb gcsb vss vss sg13_lv_nmos w=2u l=0.13u ng=1          ; one finger of xmcs
xccsb gcsb vss cap_cmim w=20u l=20u                             ; 0.6 pF shunts the noise of the replica
xrbias gcsb gcs vss rsil w=0.5u l=200u                          ; 2.8 kohm, 37 times the source, so its noise adds little
xcin rfin gcs cap_cmim w=26u l=26u                              ; 1 pF, about ten times the gate it drives

* COMMON GATE
* xmcg sets the input conductance with xrsrc (about 15 mS at tt). It is sized for the
* slow_hot corner, where rsil is 35% high and the mobility low.
xmcg outp gcg rfin vss sg13_lv_nmos w=48u l=0.13u ng=24         ; 2 um fingers, matched to the replica finger
xrsrc rfin vss vss rsil w=1u l=33.3u                            ; 240 ohm, a 0.22 V drop that leaves gate headroom at slow_cold
xrcg vdd outp vss rsil w=1u l=66.5u                             ; 470 ohm, about 0.45 V drop at tt

* COMMON SOURCE
* Every fF of this gate lands on the pad through xcin, so its width is set by S11 at slow_hot.
xmcs outn gcs vss vss sg13_lv_nmos w=64u l=0.13u ng=32          ; 2 um fingers, matched to the replica finger
xrcs vdd outn vss rsil w=2u l=40.3u                             ; 145 ohm, about 0.6 V drop at tt, 2 um wide for 4 mA

* WIRE LOADS
xwrf rfin vss cparasitic c=5f
xwcs gcs vss cparasitic c=5f
xwop outp vss cparasitic c=5f
xwon outn vss cparasitic c=5f
.ends lna
