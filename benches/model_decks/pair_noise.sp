* SUPPLY AND INPUT
vdd vdd 0 {vdd}
vcm cm 0 {cm}
vin vin 0 dc 0 ac 1
einp inp cm vin 0 0.5
einn inn cm vin 0 -0.5

* INPUT PAIR AT THE START OF EVALUATION
* the comparator's input pair and tail as drawn (pair_devices.inc), drains held at VDD and the tail on
.include pair_devices.inc
vdp vdd dp 0
vdn vdd dn 0
hsensep noutp 0 vdp 1
hsensen noutn 0 vdn 1

.control
set wr_vecnames
set wr_singlescale
noise v(noutp, noutn) vin dec 20 1e3 1e11 1
setplot noise1
let pair_noise = inoise_spectrum
wrdata pair_noise.txt pair_noise
.endc
