ota_loop
* Loop gain of the integrator OTA by Tian's double injection (M. Tian et al., "Striving for
* small-signal stability", IEEE Circuits and Devices Magazine, 2001), in both chopper states with the
* dump closed and with the window of that state open. The same copy, held at a DC output offset through
* its 1 GH paths, gives the OTA's open-loop gain at 10 Hz.

* SUPPLIES
vdd vdd 0 {vdd}
vddint vdd_int 0 {vdd}
vddbrk vdd_brk 0 {vdd}

* CELL UNDER ITS OWN WIRING
iref vdd ibias 20u
xbias ibias ib_lna ib_sq ib_int ib_dac vcm vdd 0 bias
vlna ib_lna 0 0.6
* the squarer sinks ib_sq, which also sets the vcm replica
xsq sqin sqin sqp sqn vdd 0 0 0 0 0 0 vcm ib_sq vdd 0 squarer
rsqin sqin 0 200
vdac ib_dac 0 0.6
xint sqp sqn outp outn sump sumn win_a win_b dump chop vcm ib_int vdd_int 0 integrator
xcmp outp outn strobe 0 rx_data done dump_cmp vdd 0 comparator

* COPY WITH THE LOOPS BROKEN
* Same two halves as the integrator cell, with a probe at each OTA output and one in the CMFB net.
iref_brk vdd ibias_brk 20u
xbias_brk ibias_brk ib_lna_brk ib_sq_brk ib_int_brk ib_dac_brk vcm_brk vdd 0 bias
vlna_brk ib_lna_brk 0 0.6
xsq_brk sqin_brk sqin_brk sqp_brk sqn_brk vdd 0 0 0 0 0 0 vcm_brk ib_sq_brk vdd 0 squarer
rsqin_brk sqin_brk 0 200
vdac_brk ib_dac_brk 0 0.6
xota ota_inp_brk ota_inn_brk otap otan cmfb_out cmfb_in vcm_brk ib_int_brk clear_brk clear_n_brk vdd_brk 0
+ integrator_ota
xnet sqp_brk sqn_brk coutp coutn bsump bsumn ota_inp_brk ota_inn_brk boutp boutn
+ win_a win_b dump chop clear_brk clear_n_brk vdd_brk 0 integrator_network
xcmp_brk coutp coutn strobe 0 rx_data_brk done_brk dump_cmp_brk vdd 0 comparator
vinjp boutp otap dc 0 ac 0
vinjn boutn otan dc 0 ac 0 180
iinjp 0 otap dc 0 ac 0
iinjn 0 otan dc 0 ac 0 180
vinjc cmfb_in cmfb_out dc 0 ac 0
iinjc 0 cmfb_out dc 0 ac 0
* The window state has no DC feedback, so 1 GH paths hold the copy at its dump operating point.
* They are open circuits above 1 Hz. Half the output offset sits in series with each.
lholdp coutn holdp 1g
voffp bsump holdp dc 0
lholdn coutp holdn 1g
voffn holdn bsumn dc 0
igain 0 bsump dc 0 ac 0

* CONTROLS
vwa win_a 0 0
vwb win_b 0 0
vdump dump 0 {vdd}
vchop chop 0 0
vstrobe strobe 0 0

* The operating point with the comparators found no solution at slow_cold. 1 pS on every node lets source
* stepping finish and moves nothing measured here (C_f alone is 53 Gohm at 10 Hz).
.option rshunt=1e12

* The comparators' output latches hold either state at the operating point, and the OTA has a state with
* its outputs at a rail; the operating point is started from the intended one.
.nodeset v(xcmp.data)=0 v(xcmp.data_n)={vdd} v(xcmp_brk.data)=0 v(xcmp_brk.data_n)={vdd}
.nodeset v(xcmp.outp)={vdd} v(xcmp.outn)={vdd} v(xcmp_brk.outp)={vdd} v(xcmp_brk.outn)={vdd}
.nodeset v(outp)=0.65 v(outn)=0.65 v(sump)=0.65 v(sumn)=0.65 v(otap)=0.65 v(otan)=0.65
.nodeset v(bsump)=0.65 v(bsumn)=0.65 v(coutp)=0.65 v(coutn)=0.65

.control
* At fast_cold Newton, gmin and source stepping all end in NaN in the dump state, which a transient of the
* same circuit holds stably. The last fallback, a transient operating point, then steps 5 ns over 10 us,
* which settles the squarer's pseudo-resistor gates (500 ns left its outputs 84 mV off; 1 ns steps gave the
* same point, 10 ns steps failed). Corners whose operating point converges never reach it.
optran 1 1 1 5n 10u 0

* LOOP GAIN IN EACH STATE
* chop high is the A state; the dump is read in both, although it happens only in B
foreach k 1 2 3 4
  if $k = 2
    alter vchop dc = $hi
  end
  if $k = 3
    alter vdump dc = 0
    alter vchop dc = 0
    alter vwb dc = $hi
  end
  if $k = 4
    alter vwb dc = 0
    alter vwa dc = $hi
    alter vchop dc = $hi
  end
  if $k = 1
    set st = dump_b
  end
  if $k = 2
    set st = dump_a
  end
  if $k = 3
    set st = window_b
  end
  if $k = 4
    set st = window_a
  end

  op
  if $k = 1
    let vhigh = v(vdd)
    set hi = "$&vhigh"
  end
  let cm_err = 1000*abs((v(outp)+v(outn))/2 - v(vcm))
  set cm_err_{$st} = "$&cm_err"
  if $k = 1
    set cm_err_worst = "$&cm_err"
  else
    if cm_err > $cm_err_worst
      set cm_err_worst = "$&cm_err"
    end
  end
  let idd = -1000*i(vddint)
  set idd_{$st} = "$&idd"
  let copy_err = 1000*abs((v(coutp)+v(coutn))/2 - (v(outp)+v(outn))/2)
  set copy_err_{$st} = "$&copy_err"
  let vcm_op = v(vcm)
  set vcm_{$st} = "$&vcm_op"

  alter vinjp acmag = 1
  alter vinjn acmag = 1
  ac dec 20 10 20g
  let tv = -(v(otap)-v(otan))/(v(boutp)-v(boutn))
  set vplot = $curplot
  alter vinjp acmag = 0
  alter vinjn acmag = 0
  alter iinjp acmag = 1
  alter iinjn acmag = 1
  ac dec 20 10 20g
  alter iinjp acmag = 0
  alter iinjn acmag = 0
  let ti = (2 + i(vinjp) - i(vinjn))/(i(vinjn) - i(vinjp))
  let tv = {$vplot}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac f_dm_{$st} when tdb=0 fall=last
  meas ac ph_dm_{$st} find tph at=f_dm_{$st}
  let pm = 180 + ph_dm_{$st}
  set pm_dm_{$st} = "$&pm"
  if $k = 1
    set pm_dm_least = "$&pm"
  else
    if pm < $pm_dm_least
      set pm_dm_least = "$&pm"
    end
  end
  let fu = f_dm_{$st}/1e6
  set ugf_{$st} = "$&fu"

  alter vinjc acmag = 1
  ac dec 20 10 20g
  let tv = -v(cmfb_out)/v(cmfb_in)
  set vplot = $curplot
  alter vinjc acmag = 0
  alter iinjc acmag = 1
  ac dec 20 10 20g
  alter iinjc acmag = 0
  let ti = (1 + i(vinjc))/(-i(vinjc))
  let tv = {$vplot}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac f_cm_{$st} when tdb=0 fall=last
  meas ac ph_cm_{$st} find tph at=f_cm_{$st}
  let pm = 180 + ph_cm_{$st}
  set pm_cm_{$st} = "$&pm"
  if $k = 1
    set pm_cm_least = "$&pm"
  else
    if pm < $pm_cm_least
      set pm_cm_least = "$&pm"
    end
  end
end

* OPEN-LOOP GAIN AT AN OUTPUT OFFSET
* A0 is the copy's differential output over its differential summing-node voltage at 10 Hz, where C_f and
* the 1 GH paths no longer close the loop. The window of each state is open, so the summing nodes see R_in.
alter igain acmag = 1
foreach k 1 2
  if $k = 1
    set st = b
    alter vwa dc = 0
    alter vchop dc = 0
    alter vwb dc = $hi
  end
  if $k = 2
    set st = a
    alter vwb dc = 0
    alter vwa dc = $hi
    alter vchop dc = $hi
  end

  * FIXED OFFSETS
  * A setting of 0.2505 V leaves at least 0.25 V at the output while A0 is over 54 dB.
  foreach pt 1 2 3
    if $pt = 1
      set name = zero
      set half = 0
    end
    if $pt = 2
      set name = plus
      set half = 0.12525
    end
    if $pt = 3
      set name = minus
      set half = -0.12525
    end
    alter voffp dc = $half
    alter voffn dc = $half
    if $pt > 1
      op
      let vod = 1000*(v(coutp)-v(coutn))
      set vod_{$st}_{$name} = "$&vod"
    end
    ac lin 1 10 10
    let a0 = db((v(coutp)-v(coutn))/(v(bsump)-v(bsumn)))
    set a0_{$st}_{$name} = "$&a0"
    if $pt = 1
      set a0_here = "$&a0"
    end
    if $k = 1
      if $pt = 1
        set gain_least = "$&a0"
      end
    end
    if a0 < $gain_least
      set gain_least = "$&a0"
    end
  end

  * RANGE
  * The offset steps out from zero by 50 mV in each direction until A0 falls under 60 dB, and the edge is
  * interpolated in dB between the last two steps. The output offset equals the setting within 1/A0.
  foreach sgn 1 -1
    set inside = 1
    set last_off = 0
    set last_a0 = $a0_here
    set reach = 0
    foreach off 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45
      if $inside = 1
        let half = ($sgn)*$off/2
        set halfv = "$&half"
        alter voffp dc = $halfv
        alter voffn dc = $halfv
        ac lin 1 10 10
        let a0 = db((v(coutp)-v(coutn))/(v(bsump)-v(bsumn)))
        if a0 < 60
          set inside = 0
          let edge = 1000*($last_off + ($off - $last_off)*($last_a0 - 60)/($last_a0 - a0))
          set reach = "$&edge"
        else
          set last_off = $off
          set last_a0 = "$&a0"
          let edge = 1000*$off
          set reach = "$&edge"
        end
      end
    end
    if $sgn = 1
      set reach_{$st}_plus = $reach
    else
      set reach_{$st}_minus = $reach
    end
    if $k = 1
      if $sgn = 1
        set range_least = $reach
      end
    end
    if $reach < $range_least
      set range_least = $reach
    end
  end
  alter voffp dc = 0
  alter voffn dc = 0
end
alter igain acmag = 0

* FIGURES
let pm_dm_deg = $pm_dm_least
let pm_cm_deg = $pm_cm_least
let out_cm_err_mv = $cm_err_worst
let dc_gain_db = $gain_least
let gain_range_mv = $range_least

let pm_dm_dump_b_deg = $pm_dm_dump_b
let pm_dm_dump_a_deg = $pm_dm_dump_a
let pm_dm_window_b_deg = $pm_dm_window_b
let pm_dm_window_a_deg = $pm_dm_window_a
let pm_cm_dump_b_deg = $pm_cm_dump_b
let pm_cm_dump_a_deg = $pm_cm_dump_a
let pm_cm_window_b_deg = $pm_cm_window_b
let pm_cm_window_a_deg = $pm_cm_window_a
let cm_err_dump_b_mv = $cm_err_dump_b
let cm_err_dump_a_mv = $cm_err_dump_a
let cm_err_window_b_mv = $cm_err_window_b
let cm_err_window_a_mv = $cm_err_window_a
let gain_b_zero_db = $a0_b_zero
let gain_b_plus_db = $a0_b_plus
let gain_b_minus_db = $a0_b_minus
let gain_a_zero_db = $a0_a_zero
let gain_a_plus_db = $a0_a_plus
let gain_a_minus_db = $a0_a_minus
let offset_b_plus_mv = $vod_b_plus
let offset_b_minus_mv = $vod_b_minus
let offset_a_plus_mv = $vod_a_plus
let offset_a_minus_mv = $vod_a_minus
let range_b_plus_mv = $reach_b_plus
let range_b_minus_mv = $reach_b_minus
let range_a_plus_mv = $reach_a_plus
let range_a_minus_mv = $reach_a_minus
let ugf_dump_b_mhz = $ugf_dump_b
let ugf_window_b_mhz = $ugf_window_b
let copy_err_mv = $copy_err_dump_b
let idd_ma = $idd_dump_b
let vcm_v = $vcm_dump_b
print pm_dm_deg pm_cm_deg out_cm_err_mv dc_gain_db gain_range_mv
print pm_dm_dump_b_deg pm_dm_dump_a_deg pm_dm_window_b_deg pm_dm_window_a_deg
print pm_cm_dump_b_deg pm_cm_dump_a_deg pm_cm_window_b_deg pm_cm_window_a_deg
print cm_err_dump_b_mv cm_err_dump_a_mv cm_err_window_b_mv cm_err_window_a_mv
print gain_b_zero_db gain_b_plus_db gain_b_minus_db gain_a_zero_db gain_a_plus_db gain_a_minus_db
print offset_b_plus_mv offset_b_minus_mv offset_a_plus_mv offset_a_minus_mv
print range_b_plus_mv range_b_minus_mv range_a_plus_mv range_a_minus_mv
print ugf_dump_b_mhz ugf_window_b_mhz copy_err_mv idd_ma vcm_v
.endc
.end
