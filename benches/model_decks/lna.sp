* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias dc 20u
* 10 Gohm on every node finds the operating point at slow_cold (design notes, operating point at the cold corners)
.option rshunt=1e10
xbias ibias ib_lna ib_sq ib_int ib_dac vcm vdd 0 bias
xdint ib_int ib_int 0 0 sg13_lv_nmos w=2u l=1u
xddac ib_dac ib_dac 0 0 sg13_lv_nmos w=2u l=1u

* ANTENNA
vemf emf emf_pulses dc 0 ac 1
.include benches/antenna.inc

* LNA AND ITS LOAD
* the wire loads of the receiver's top, and the squarer with its outputs held at VCM
xlna pad lnap lnan ib_lna vdd 0 lna
xw1 lnap 0 cparasitic c=10f
xw2 lnan 0 cparasitic c=10f
xsq lnap lnan sqp sqn vdd 0 0 0 0 0 0 vcm ib_sq vdd 0 squarer
vhp sqp vcm 0
vhn sqn vcm 0

.control
set wr_vecnames
set wr_singlescale

ac lin 101 2e9 7e9
let h = v(lnap) - v(lnan)
let h_re = real(h)
let h_im = imag(h)
wrdata lna_ac.txt h_re h_im

* the radiation resistance sits at the corner temperature here, so its share is replaced by 290 K
noise v(lnap, lnan) vemf lin 181 1e9 1e10 1
setplot noise1
let out2 = onoise_spectrum^2 - onoise_rrad^2
let gain2 = (onoise_spectrum / inoise_spectrum)^2
let noise2 = out2 + 4 * 1.380649e-23 * 290 * 73 * gain2
wrdata lna_noise.txt noise2
setplot const

save lnap lnan
tran 0.2n 60n 0 0.1n
let vin = v(lnap) - v(lnan)
wrdata lna_tran.txt vin
.endc
