squarer bench

.param gcal=1 code=32 round_bit=0 connected=0
.func burst(amp, center) {amp*exp(-(time-center)*(time-center)/(2*0.7n*0.7n))*cos(2*pi*4.5g*(time-center))}

* SUPPLIES AND BIAS
vdds vdds 0 {vdd}
vddb vddb 0 {vdd}
iref vddb ibias 20u
xb ibias ib_lna ib_sq ib_int ib_dac vcm vddb 0 bias
xdlna ib_lna ib_lna 0 0 sg13_lv_nmos w=2u l=1u
xdint ib_int ib_int 0 0 sg13_lv_nmos w=2u l=1u
xddac ib_dac ib_dac 0 0 sg13_lv_nmos w=2u l=1u

* BURSTS
* gcal is set from the ac run, so each amplitude is peak differential at the squarer pins.
bsig sig0 0 v = {gcal}*(burst(8m, 40n) + burst(12.7m, 70n) + burst(20m, 100n) + burst(32m, 130n)
+ + burst(50m, 160n) + burst(80m, 190n) + burst(64m, 220n) + burst(600m, 250n))
vac sig sig0 dc 0 ac 1
esp srcp 0 sig 0 0.5
esn srcn 0 sig 0 -0.5
rsp srcp inp 200
rsn srcn inn 200

* TRIM CODE
vsq5 sq5 0 {vdd*floor(code/32)}
vsq4 sq4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vsq3 sq3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vsq2 sq2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vsq1 sq1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vsq0 sq0 0 {vdd*(code - 2*floor(code/2))}
vsqr sqr 0 {vdd*round_bit}

* SQUARER
xs inp inn outp outn sq5 sq4 sq3 sq2 sq1 sq0 sqr vcm ib_sq vdds 0 squarer

* INTEGRATOR INPUT
* The summing nodes are a buffered copy of vcm, so the 2.5 kohm loads draw nothing from the vcm pin.
* In the transient the loads connect at 20 ns, after the unloaded common mode has been measured.
evg vg 0 vcm 0 1
vconnect connect 0 pwl(0 {connected} 20n {connected} 20.1n 1)
swp outp loadp connect 0 window
swn outn loadn connect 0 window
.model window sw vt=0.5 ron=1 roff=1e12
xrlp loadp sump 0 rsil w=1u l=357u
xrln loadn sumn 0 rsil w=1u l=357u
vsump sump vg 0
vsumn sumn vg 0
xwp outp 0 cparasitic c=100f
xwn outn 0 cparasitic c=100f

.control
* CALIBRATION
ac lin 1 4.5g 4.5g
let gin = abs(v(inp) - v(inn))
let gscale = 1/gin
alterparam gcal = $&gscale

* TRIM CODES
* Each code is held at its operating point, unloaded for the common mode (op1, op3, op5, op7)
* and loaded for the differential current into the summing nodes (op2, op4, op6, op8).
alterparam code = 0
reset
op
let cm = (v(outp) + v(outn))/2 - v(vcm)
alterparam connected = 1
reset
op
let isum = i(vsump) - i(vsumn)
alterparam code = 32
alterparam connected = 0
reset
op
let cm = (v(outp) + v(outn))/2 - v(vcm)
alterparam connected = 1
reset
op
let isum = i(vsump) - i(vsumn)
alterparam code = 63
alterparam connected = 0
reset
op
let cm = (v(outp) + v(outn))/2 - v(vcm)
alterparam connected = 1
reset
op
let isum = i(vsump) - i(vsumn)
alterparam code = 32
alterparam round_bit = 1
alterparam connected = 0
reset
op
let cm = (v(outp) + v(outn))/2 - v(vcm)
alterparam connected = 1
reset
op
let isum = i(vsump) - i(vsumn)
alterparam round_bit = 0
alterparam connected = 0
reset

* TRANSIENT
save v(outp) v(outn) v(vcm) i(vdds) i(vddb) i(vsump) i(vsumn)
save @n.xs.xmq1.nsg13_lv_nmos[vds] @n.xs.xmq1.nsg13_lv_nmos[vdss]
save @n.xs.xmq2.nsg13_lv_nmos[vds] @n.xs.xmq2.nsg13_lv_nmos[vdss]
save @n.xs.xmq3.nsg13_lv_nmos[vds] @n.xs.xmq3.nsg13_lv_nmos[vdss]
save @n.xs.xmq4.nsg13_lv_nmos[vds] @n.xs.xmq4.nsg13_lv_nmos[vdss]
tran 5p 290n 0 5p

* QUIESCENT POINT
let cmerr = (v(outp) + v(outn))/2 - v(vcm)
meas tran cm_hi max cmerr from=5n to=19n
meas tran cm_lo min cmerr from=5n to=19n
meas tran vcm_v avg v(vcm) from=5n to=19n
meas tran isquarer avg i(vdds) from=5n to=19n
meas tran ibiasblock avg i(vddb) from=5n to=19n
let cm_codes_mv = 1000*max(max(abs(op1.cm), abs(op3.cm)), max(abs(op5.cm), abs(op7.cm)))
let out_cm_err_mv = max(1000*max(abs(cm_hi), abs(cm_lo)), cm_codes_mv)
let trim_span_ua = 1e6*(op6.isum - op2.isum)
let trim_lsb_ua = trim_span_ua/63
let trim_mid_ua = 1e6*op4.isum
let trim_round_lsb = 1e6*(op8.isum - op4.isum)/trim_lsb_ua
let idd_squarer_ma = -1000*isquarer
let idd_bias_ma = -1000*ibiasblock

* SQUARE LAW
* Each burst is integrated over a 6 ns window, less the same window 12 ns earlier.
let vdiff = v(outp) - v(outn)
meas tran s1 integ vdiff from=37n to=43n
meas tran b1 integ vdiff from=25n to=31n
meas tran s2 integ vdiff from=67n to=73n
meas tran b2 integ vdiff from=55n to=61n
meas tran s3 integ vdiff from=97n to=103n
meas tran b3 integ vdiff from=85n to=91n
meas tran s4 integ vdiff from=127n to=133n
meas tran b4 integ vdiff from=115n to=121n
meas tran s5 integ vdiff from=157n to=163n
meas tran b5 integ vdiff from=145n to=151n
meas tran s6 integ vdiff from=187n to=193n
meas tran b6 integ vdiff from=175n to=181n
meas tran s7 integ vdiff from=217n to=223n
meas tran b7 integ vdiff from=205n to=211n
compose amp values 8 12.7 20 32 50 80
let energy = vector(6)
let energy[0] = 1e12*(s1 - b1)
let energy[1] = 1e12*(s2 - b2)
let energy[2] = 1e12*(s3 - b3)
let energy[3] = 1e12*(s4 - b4)
let energy[4] = 1e12*(s5 - b5)
let energy[5] = 1e12*(s6 - b6)
if vecmin(energy) le 0
  echo "error: a burst integrated to zero or below"
  quit 1
end
let ratio = energy/(amp*amp)
let law_dev_db = 10*log10(vecmax(ratio)/vecmin(ratio))
let law_fit_k = sqrt(vecmax(ratio)*vecmin(ratio))

* SIGNAL CHARGE
let isum = i(vsump) - i(vsumn)
meas tran q7 integ isum from=217n to=223n
meas tran qb7 integ isum from=205n to=211n
let charge_64mv_fc = 1e15*(q7 - qb7)

* QUAD HEADROOM
let h1 = @n.xs.xmq1.nsg13_lv_nmos[vds] - @n.xs.xmq1.nsg13_lv_nmos[vdss]
let h2 = @n.xs.xmq2.nsg13_lv_nmos[vds] - @n.xs.xmq2.nsg13_lv_nmos[vdss]
let h3 = @n.xs.xmq3.nsg13_lv_nmos[vds] - @n.xs.xmq3.nsg13_lv_nmos[vdss]
let h4 = @n.xs.xmq4.nsg13_lv_nmos[vds] - @n.xs.xmq4.nsg13_lv_nmos[vdss]
meas tran hq1 min h1 from=30n to=225n
meas tran hq2 min h2 from=30n to=225n
meas tran hq3 min h3 from=30n to=225n
meas tran hq4 min h4 from=30n to=225n
let quad_headroom_mv = 1000*min(min(hq1, hq2), min(hq3, hq4))

* RECOVERY
* Counted from the centre of the 600 mV burst to the last exit from a 1 mV band around the baseline.
meas tran base avg vdiff from=240n to=246n
let away = abs(vdiff - base)
meas tran settled when away=1m fall=last from=250n
meas tran away_end find away at=289n
if away_end ge 1m
  echo "error: output still away from baseline at the end of the run"
  quit 1
end
let recovery_ns = 1e9*(settled - 250n)

print law_dev_db law_fit_k charge_64mv_fc trim_lsb_ua trim_span_ua trim_mid_ua trim_round_lsb
print out_cm_err_mv vcm_v quad_headroom_mv recovery_ns idd_squarer_ma idd_bias_ma
.endc
.end
