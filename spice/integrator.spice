.subckt integrator inp inn outp outn sump sumn win_a win_b dump chop vcm ib vdd vss
xota ota_inp ota_inn ota_outp ota_outn cmfb cmfb vcm ib clear clear_n vdd vss integrator_ota
xnet inp inn outp outn sump sumn ota_inp ota_inn ota_outp ota_outn win_a win_b dump chop clear clear_n vdd vss
+ integrator_network
.ends integrator

* The CMFB control net has two ports so that ota_loop can break the common-mode loop there.
.subckt integrator_ota inp inn outp outn cmfb_out cmfb_in vcm ib clear clear_n vdd vss

* BIAS
xmref ib ib vss vss sg13_lv_nmos w=8u l=1u ng=2 $ NMOS unit, 20 uA at low overdrive
xmbp vbp ib vss vss sg13_lv_nmos w=8u l=1u ng=2 $ one unit into the PMOS reference
xmpd vbp vbp vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 $ PMOS unit, 3 um fingers like the fold sources
xmbnc vbnc vbp vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 $ one unit into the NMOS cascode bias
xmdnc vbnc vbnc vss vss sg13_lv_nmos w=0.6u l=0.5u $ narrow, leaves about 0.2 V across the sinks
xmbpc vbpc ib vss vss sg13_lv_nmos w=8u l=1u ng=2 $ one unit into the PMOS cascode bias
xmdpc vbpc vbpc vdd vdd sg13_lv_pmos w=0.8u l=0.4u $ narrow, leaves about 0.25 V across the fold sources

* INPUT PAIR
xm1 foldn inp tail vss sg13_lv_nmos w=64u l=0.5u ng=16 $ long channel, low threshold keeps the tail saturated at vcm
xm2 foldp inn tail vss sg13_lv_nmos w=64u l=0.5u ng=16 $ long channel, low threshold keeps the tail saturated at vcm
xmtail tail ib vss vss sg13_lv_nmos w=120u l=1u ng=30 $ 15 units, 0.3 mA

* FOLDED CASCODE
xmsn foldn vbp vdd vdd sg13_lv_pmos w=18u l=0.5u ng=6 $ 3 units, half the sink current so the OTA cannot latch with its inputs low
xmsp foldp vbp vdd vdd sg13_lv_pmos w=18u l=0.5u ng=6 $ 3 units, half the sink current so the OTA cannot latch with its inputs low
xmtn foldn cmfb_in vdd vdd sg13_lv_pmos w=30u l=0.3u ng=10 $ CMFB part, 10 fingers over 3 in the CMFB diode, dense for a fast control node
xmtp foldp cmfb_in vdd vdd sg13_lv_pmos w=30u l=0.3u ng=10 $ CMFB part, 10 fingers over 3 in the CMFB diode, dense for a fast control node
xmcn firstn vbpc foldn vdd sg13_lv_pmos w=36u l=0.3u ng=12 $ short, keeps the fold pole high
xmcp firstp vbpc foldp vdd sg13_lv_pmos w=36u l=0.3u ng=12 $ short, keeps the fold pole high
xmncn firstn vbnc botn vss sg13_lv_nmos w=24u l=0.5u ng=6 $ 0.5 um for output resistance
xmncp firstp vbnc botp vss sg13_lv_nmos w=24u l=0.5u ng=6 $ 0.5 um for output resistance
xmkn botn ib vss vss sg13_lv_nmos w=48u l=1u ng=12 $ 6 units, 0.12 mA
xmkp botp ib vss vss sg13_lv_nmos w=48u l=1u ng=12 $ 6 units, 0.12 mA

* OUTPUT STAGE
xmon outp firstn vdd vdd sg13_lv_pmos w=60u l=0.4u ng=20 $ PMOS for its output resistance at 0.3 V
xmop outn firstp vdd vdd sg13_lv_pmos w=60u l=0.4u ng=20 $ PMOS for its output resistance at 0.3 V
xmln outp ib vss vss sg13_lv_nmos w=80u l=1u ng=20 $ 10 units, 0.2 mA
xmlp outn ib vss vss sg13_lv_nmos w=80u l=1u ng=20 $ 10 units, 0.2 mA

* COMPENSATION
xccn firstn zn cap_cmim w=36.5u l=36.5u $ 2 pF, sets the unity-gain frequency with the input pair
xccp firstp zp cap_cmim w=36.5u l=36.5u $ 2 pF, sets the unity-gain frequency with the input pair
xrzn zn outp vss rsil w=1u l=130u $ 900 ohm, puts the Miller zero near the output pole
xrzp zp outn vss rsil w=1u l=130u $ 900 ohm, puts the Miller zero near the output pole

* COMMON-MODE FEEDBACK
xmc1 cmfb_out outp ctail1 vss sg13_lv_nmos w=24u l=2u ng=6 $ 2 um for a low threshold, linear over 175 mV
xmc2 dummy vcm ctail1 vss sg13_lv_nmos w=24u l=2u ng=6 $ matches xmc1
xmc3 cmfb_out outn ctail2 vss sg13_lv_nmos w=24u l=2u ng=6 $ matches xmc1
xmc4 dummy vcm ctail2 vss sg13_lv_nmos w=24u l=2u ng=6 $ matches xmc1
xmct1 ctail1 ib vss vss sg13_lv_nmos w=24u l=1u ng=6 $ 3 units
xmct2 ctail2 ib vss vss sg13_lv_nmos w=24u l=1u ng=6 $ 3 units
xmld dummy dummy vdd vdd sg13_lv_pmos w=9u l=0.3u ng=3 $ matches xmlr, so both halves of each pair see the same drain voltage
xmlr cmfb_out cmfb_out vdd vdd sg13_lv_pmos w=9u l=0.3u ng=3 $ 3 fingers at 60 uA, the fold CMFB parts copy it

* CLEAR
* After a clipped window the Miller capacitors hold the stage outputs near the rails, and the first stage
* slews them back at its fold current, 4 to 6 ns. Shorting the two sides of every Miller node at the start
* of DUMP empties them within a nanosecond. The short ends before DUMP, so the OTA still settles to its own
* offset in the dump loop and the summing nodes carry that offset once, as without the short.
xclf firstn firstp clear clear_n vdd vss integrator_tgate
xclz zn zp clear clear_n vdd vss integrator_tgate
xclo outp outn clear clear_n vdd vss integrator_tgate
.ends integrator_ota

.subckt integrator_tgate a b on on_n vdd vss
xmn a on b vss sg13_lv_nmos w=16u l=0.3u ng=4 $ 0.3 um lowers the threshold near vcm
xmp a on_n b vdd sg13_lv_pmos w=40u l=0.13u ng=8 $ carries the switch at 1.08 V and -40 C
.ends integrator_tgate

.subckt integrator_chop_in a b on on_n vdd vss
xmn a on b vss sg13_lv_nmos w=4u l=0.3u ng=2 $ drives only the OTA gates, small for little channel charge
xmp a on_n b vdd sg13_lv_pmos w=10u l=0.13u ng=2 $ carries the switch near vcm at 1.08 V and -40 C
.ends integrator_chop_in

.subckt integrator_chop_out a b on on_n vdd vss
xmn a on b vss sg13_lv_nmos w=16u l=0.3u ng=4 $ carries the low output swing
xmp a on_n b vdd sg13_lv_pmos w=40u l=0.13u ng=8 $ carries the high output swing at 1.08 V and -40 C
.ends integrator_chop_out

.subckt integrator_network inp inn outp outn sump sumn ota_inp ota_inn ota_outp ota_outn win_a win_b dump chop
+ clear clear_n vdd vss

* COMPLEMENTS
xina win_a_n win_a vdd vss sg13g2_inv_2 $ drives two switch PMOS gates
xinb win_b_n win_b vdd vss sg13g2_inv_2 $ drives two switch PMOS gates
xind dump_n dump vdd vss sg13g2_inv_2 $ drives two switch PMOS gates
xinc chop_n chop vdd vss sg13g2_inv_4 $ eight chopper gates
xinct chop_t chop_n vdd vss sg13g2_inv_4 $ eight chopper gates, one gate delay after chop_n

* OTA CLEAR
* CLEAR is the first part of DUMP, four delay cells long (about 1.4 ns at tt, 1 ns at fast)
xcld1 dump_d1 dump vdd vss sg13g2_dlygate4sd3_1
xcld2 dump_d2 dump_d1 vdd vss sg13g2_dlygate4sd3_1
xcld3 dump_d3 dump_d2 vdd vss sg13g2_dlygate4sd3_1
xcld4 dump_d4 dump_d3 vdd vss sg13g2_dlygate4sd3_1
xclr clear dump_n dump_d4 vdd vss sg13g2_nor2_1
xclrn clear_n clear vdd vss sg13g2_inv_2 $ drives two switch PMOS gates

* INPUT RESISTORS
xrp inp rp vss rsil w=0.5u l=181u $ 2.5 kohm
xrn inn rn vss rsil w=0.5u l=181u $ 2.5 kohm

* WINDOW SWITCHES
* Window A crosses the resistors, so the squarer's offset cancels between the two windows.
xsbp rp sump win_b win_b_n vdd vss integrator_tgate
xsbn rn sumn win_b win_b_n vdd vss integrator_tgate
xsap rp sumn win_a win_a_n vdd vss integrator_tgate
xsan rn sump win_a win_a_n vdd vss integrator_tgate

* INPUT CHOPPER
* chop high is the A state, in which both choppers cross
xcibp sump ota_inp chop_n chop_t vdd vss integrator_chop_in
xcibn sumn ota_inn chop_n chop_t vdd vss integrator_chop_in
xciap sump ota_inn chop_t chop_n vdd vss integrator_chop_in
xcian sumn ota_inp chop_t chop_n vdd vss integrator_chop_in

* OUTPUT CHOPPER
xcobp ota_outp outp chop_n chop_t vdd vss integrator_chop_out
xcobn ota_outn outn chop_n chop_t vdd vss integrator_chop_out
xcoap ota_outp outn chop_t chop_n vdd vss integrator_chop_out
xcoan ota_outn outp chop_t chop_n vdd vss integrator_chop_out

* FEEDBACK AND DUMP
* Each capacitor is four equal units, so the layout can interleave the two sides.
xcfp1 sump outn cap_cmim w=7.07u l=7.07u $ 75 fF unit, four make C_f
xcfp2 sump outn cap_cmim w=7.07u l=7.07u $ 75 fF unit, four make C_f
xcfp3 sump outn cap_cmim w=7.07u l=7.07u $ 75 fF unit, four make C_f
xcfp4 sump outn cap_cmim w=7.07u l=7.07u $ 75 fF unit, four make C_f
xcfn1 sumn outp cap_cmim w=7.07u l=7.07u $ 75 fF unit, four make C_f
xcfn2 sumn outp cap_cmim w=7.07u l=7.07u $ 75 fF unit, four make C_f
xcfn3 sumn outp cap_cmim w=7.07u l=7.07u $ 75 fF unit, four make C_f
xcfn4 sumn outp cap_cmim w=7.07u l=7.07u $ 75 fF unit, four make C_f
xsdp sump outn dump dump_n vdd vss integrator_tgate
xsdn sumn outp dump dump_n vdd vss integrator_tgate

* WIRE LOADS
xw1 sump vss cparasitic c=10f
xw2 sumn vss cparasitic c=10f
xw3 outp vss cparasitic c=10f
xw4 outn vss cparasitic c=10f
xw5 ota_inp vss cparasitic c=8f
xw6 ota_inn vss cparasitic c=8f
xw7 ota_outp vss cparasitic c=8f
xw8 ota_outn vss cparasitic c=8f
xw9 chop_n vss cparasitic c=10f
xw10 chop_t vss cparasitic c=10f
.ends integrator_network
