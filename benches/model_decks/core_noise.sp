* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias dc 20u
.option rshunt=1e10
xbias ibias ib_lna ib_sq ib_int ib_dac vcm vdd 0 bias
xdlna ib_lna ib_lna 0 0 sg13_lv_nmos w=2u l=1u

* WINDOW B HELD OPEN
* chopper in the B state, DUMP released, DAC at code 16 with its sources in the summing nodes
vwina win_a 0 0
vwinb win_b 0 {vdd}
vdump dump 0 0
vchop chop 0 0
vd4 d4 0 {vdd}

* BLOCKS
* iin is the reference for the input-referred noise: a floating current between the squarer's outputs, whose
* value I is a differential current of 2 I
rtermp inp 0 200
rtermn inn 0 200
xsq inp inn sqp sqn vdd 0 0 0 0 0 0 vcm ib_sq vdd 0 squarer
iin sqn sqp dc 0 ac 1
xint sqp sqn outp outn sump sumn win_a win_b dump chop vcm ib_int vdd 0 integrator
xdac sump sumn d4 0 0 0 0 0 win_b ib_dac vdd 0 dac
xcmpload outp outn 0 0 load_data load_done load_dump vdd 0 comparator

* WIRE LOADS
xw1 sqp 0 cparasitic c=8f
xw2 sqn 0 cparasitic c=8f
xw3 outp 0 cparasitic c=10f
xw4 outn 0 cparasitic c=10f
xw5 sump 0 cparasitic c=5f
xw6 sumn 0 cparasitic c=5f

.control
set wr_vecnames
set wr_singlescale
op
let output_cm = (v(outp) + v(outn))/2
print output_cm
noise v(outp, outn) iin dec 20 1e3 1e11 1
setplot noise1
let core_noise = inoise_spectrum
let core_output = onoise_spectrum
wrdata core_noise.txt core_noise core_output
.endc
