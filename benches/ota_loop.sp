ota_loop
* Loop gain of the integrator OTA by Tian's double injection (M. Tian et al., "Striving for
* small-signal stability", IEEE Circuits and Devices Magazine, 2001), dump closed and window B open.

* SUPPLIES
vdd vdd 0 {vdd}
vddint vdd_int 0 {vdd}
vddbrk vdd_brk 0 {vdd}

* CELL UNDER ITS OWN WIRING
iref vdd ibias 20u
xbias ibias ib_lna ib_sq ib_int ib_dac vcm vdd 0 bias
vlna ib_lna 0 0.6
* the squarer sinks ib_sq, which also sets the vcm replica
xsq sqin sqin sqp sqn vcm ib_sq vdd 0 squarer
rsqin sqin 0 200
vdac ib_dac 0 0.6
esrc src 0 vcm 0 1
xint src src outp outn sump sumn win_a win_b dump vcm ib_int vdd_int 0 integrator
xcmp outp outn strobe strobe rx_data done dump_cmp vdd 0 comparator

* COPY WITH THE LOOPS BROKEN
* Same two halves as the integrator cell, with a probe at each OTA output and one in the CMFB net.
iref_brk vdd ibias_brk 20u
xbias_brk ibias_brk ib_lna_brk ib_sq_brk ib_int_brk ib_dac_brk vcm_brk vdd 0 bias
vlna_brk ib_lna_brk 0 0.6
xsq_brk sqin_brk sqin_brk sqp_brk sqn_brk vcm_brk ib_sq_brk vdd 0 squarer
rsqin_brk sqin_brk 0 200
vdac_brk ib_dac_brk 0 0.6
esrc_brk src_brk 0 vcm_brk 0 1
xota bsump bsumn otap otan cmfb_out cmfb_in vcm_brk ib_int_brk vdd_brk 0 integrator_ota
xnet src_brk src_brk boutp boutn bsump bsumn win_a win_b dump vdd_brk 0 integrator_network
xcmp_brk boutp boutn strobe strobe rx_data_brk done_brk dump_cmp_brk vdd 0 comparator
vinjp boutp otap dc 0 ac 0
vinjn boutn otan dc 0 ac 0 180
iinjp 0 otap dc 0 ac 0
iinjn 0 otan dc 0 ac 0 180
vinjc cmfb_in cmfb_out dc 0 ac 0
iinjc 0 cmfb_out dc 0 ac 0
* The window state has no DC feedback, so 1 GH paths hold the copy at its dump operating point.
* They are open circuits above 1 Hz.
lholdp boutn bsump 1g
lholdn boutp bsumn 1g

* CONTROLS
vwa win_a 0 0
vwb win_b 0 0
vdump dump 0 {vdd}
vstrobe strobe 0 0

.control

* DUMP CLOSED
op
let cm_err_dump = 1000*abs((v(outp)+v(outn))/2 - v(vcm))
let copy_err_mv = 1000*abs((v(boutp)+v(boutn))/2 - (v(outp)+v(outn))/2)
let idd_ma = -1000*i(vddint)
let vcm_v = v(vcm)
set opdump = $curplot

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
meas ac f_dm_dump when tdb=0 fall=last
meas ac ph_dm_dump find tph at=f_dm_dump
let pm_dm_dump_deg = 180 + ph_dm_dump
let dc_gain_db = tdb[0]
let ugf_mhz = f_dm_dump/1e6
set dmdump = $curplot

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
meas ac f_cm_dump when tdb=0 fall=last
meas ac ph_cm_dump find tph at=f_cm_dump
let pm_cm_dump_deg = 180 + ph_cm_dump
set cmdump = $curplot

* WINDOW B OPEN
alter vdump dc = 0
alter vwb dc = $&vdd
op
let cm_err_window = 1000*abs((v(outp)+v(outn))/2 - v(vcm))
set opwindow = $curplot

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
meas ac f_dm_window when tdb=0 fall=last
meas ac ph_dm_window find tph at=f_dm_window
let pm_dm_window_deg = 180 + ph_dm_window
let ugf_window_mhz = f_dm_window/1e6
set dmwindow = $curplot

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
meas ac f_cm_window when tdb=0 fall=last
meas ac ph_cm_window find tph at=f_cm_window
let pm_cm_window_deg = 180 + ph_cm_window

* FIGURES
let pm_dm_dump_deg = {$dmdump}.pm_dm_dump_deg
let pm_dm_window_deg = {$dmwindow}.pm_dm_window_deg
let pm_cm_dump_deg = {$cmdump}.pm_cm_dump_deg
let dc_gain_db = {$dmdump}.dc_gain_db
let ugf_mhz = {$dmdump}.ugf_mhz
let ugf_window_mhz = {$dmwindow}.ugf_window_mhz
let idd_ma = {$opdump}.idd_ma
let vcm_v = {$opdump}.vcm_v
let pm_dm_deg = pm_dm_dump_deg
if pm_dm_window_deg < pm_dm_deg
  let pm_dm_deg = pm_dm_window_deg
end
let pm_cm_deg = pm_cm_dump_deg
if pm_cm_window_deg < pm_cm_deg
  let pm_cm_deg = pm_cm_window_deg
end
let cm_err_window = {$opwindow}.cm_err_window
let out_cm_err_mv = {$opdump}.cm_err_dump
if cm_err_window > out_cm_err_mv
  let out_cm_err_mv = cm_err_window
end
let copy_err_mv = {$opdump}.copy_err_mv
print pm_dm_deg pm_cm_deg pm_dm_dump_deg pm_dm_window_deg pm_cm_dump_deg pm_cm_window_deg
print dc_gain_db ugf_mhz ugf_window_mhz out_cm_err_mv copy_err_mv idd_ma vcm_v
.endc
.end
