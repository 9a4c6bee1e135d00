LNA with pad, ESD and squarer load: S11, NF and gain

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vlna vdd vdd_lna 0
ibias vdd ibias dc 20u
xbias ibias ib_lna ib_sq ib_int ib_dac vcm vdd 0 bias

* PORT
* The 75 ohm port is AC coupled so it does not load the pad's DC level.
vsrc src 0 dc 0 ac 1
rsrc src port 75
cblock port pad 100p

* PAD
xpad pad bondpad
xesdp vdd pad 0 diodevdd_2kv
xesdn vdd pad 0 diodevss_2kv
xpadmetal pad 0 cparasitic c=60f

* LNA AND ITS LOAD
xlna pad lnap lnan ib_lna vdd_lna 0 lna
xw1 lnap 0 cparasitic c=10f
xw2 lnan 0 cparasitic c=10f
xsq lnap lnan sqp sqn vdd 0 0 0 0 0 0 vcm ib_sq vdd 0 squarer
xrinp sqp vcm 0 rsil w=1u l=357u
xrinn sqn vcm 0 rsil w=1u l=357u

.control
op
let idd_ma = i(vlna) * 1000
print idd_ma

ac lin 101 4e9 5e9
let s11db = db(2 * v(pad) / v(src) - 1)
meas ac s11_worst_db max s11db
let gaindb = db((v(lnap) - v(lnan)) / v(pad))
meas ac gain_db find gaindb at=4.5e9

* NOISE FIGURE
* rsrc sits at the corner temperature, so its own share is taken out and replaced by
* 4kTR at 290 K. An instance temp= on rsrc is not used, because ngspice 45 then computes
* its noise at 300.15 K plus the given value.
noise v(lnap, lnan) vsrc lin 1 4.5e9 4.5e9 1
setplot noise1
let gain2 = (onoise_spectrum / inoise_spectrum)^2
let rest = onoise_spectrum^2 - onoise_rsrc^2
let nf_db = 10 * log10(1 + rest / (4 * 1.380649e-23 * 290 * 75 * gain2))
print nf_db
.endc
.end
