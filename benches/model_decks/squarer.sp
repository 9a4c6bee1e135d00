* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias dc 20u
* 10 Gohm on every node finds the operating point at slow_cold (design notes, operating point at the cold corners)
.option rshunt=1e10
xbias ibias ib_lna ib_sq ib_int ib_dac vcm vdd 0 bias
xdlna ib_lna ib_lna 0 0 sg13_lv_nmos w=2u l=1u
xdint ib_int ib_int 0 0 sg13_lv_nmos w=2u l=1u
xddac ib_dac ib_dac 0 0 sg13_lv_nmos w=2u l=1u

* DRIVE
* bursts through about the LNA's output resistance; gcal is set from an ac run so that v(drive) is the peak
* differential amplitude at the squarer's pins
.param gcal=1
edrivep inp_source 0 drive 0 {0.5*gcal}
edriven inn_source 0 drive 0 {-0.5*gcal}
vcalp inp_drive inp_source dc 0 ac 0.5
vcaln inn_drive inn_source dc 0 ac 0.5 180
rdrivep inp_drive inp 300
rdriven inn_drive inn 300

* SQUARER
* trim at mid-code, outputs held at VCM; i(vhp) - i(vhn) is the differential output current
xsq inp inn sqp sqn vdd 0 0 0 0 0 0 vcm ib_sq vdd 0 squarer
evg vg 0 vcm 0 1
vhp sqp vg 0
vhn sqn vg 0
hsensep noutp 0 vhp 1
hsensen noutn 0 vhn 1

.control
set wr_vecnames
set wr_singlescale

ac lin 1 4.5g 4.5g
let gscale = 1/abs(v(inp) - v(inn))
alterparam gcal = $&gscale
reset

noise v(noutp, noutn) vcalp dec 10 1e3 1e10 1
setplot noise1
let squarer_noise = onoise_spectrum
wrdata squarer_noise.txt squarer_noise
setplot const

save inp inn vhp#branch vhn#branch
tran 0.2n 85n 0 0.1n
let vin = v(inp) - v(inn)
let iout = i(vhp) - i(vhn)
wrdata squarer_tran.txt vin iout
.endc
