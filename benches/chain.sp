chain: antenna, pad, LNA and squarer into the integrator's input resistors, weak and strong signal charge
.func pulse(amp, center) {amp*exp(-(time-center)*(time-center)/(2*0.7n*0.7n))*cos(2*pi*4.5g*(time-center))}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vlna vdd vdd_lna 0
vsq vdd vdd_sq 0
ibias vdd ibias dc 20u
* 10 Gohm on every node finds the operating point at slow_cold (design notes, operating point at the cold corners)
.option rshunt=1e10
xbias ibias ib_lna ib_sq ib_int ib_dac vcm vdd 0 bias
xdint ib_int ib_int 0 0 sg13_lv_nmos w=2u l=1u
xddac ib_dac ib_dac 0 0 sg13_lv_nmos w=2u l=1u

* ANTENNA
* A 20 mV pulse at 50 ns and a 400 mV pulse at 100 ns, each with empty windows 12 ns to either side.
bemf emf 0 v = pulse(20m, 50n) + pulse(400m, 100n)
.include benches/antenna.inc

* LNA AND SQUARER
xlna pad lnap lnan ib_lna vdd_lna 0 lna
xw1 lnap 0 cparasitic c=10f
xw2 lnan 0 cparasitic c=10f
xsq lnap lnan sqp sqn vdd 0 0 0 0 0 0 vcm ib_sq vdd_sq 0 squarer

* INTEGRATOR INPUT
* The summing nodes are a buffered copy of vcm.
evg vg 0 vcm 0 1
xrinp sqp sump 0 rsil w=1u l=357u
xrinn sqn sumn 0 rsil w=1u l=357u
vsump sump vg 0
vsumn sumn vg 0
xwp sqp 0 cparasitic c=8f
xwn sqn 0 cparasitic c=8f

.control
save v(sqp) v(sqn) v(lnap) v(lnan) i(vsump) i(vsumn) i(vlna) i(vsq)
tran 5p 140n 0 5p

* SUPPLY CURRENTS
meas tran ilna avg i(vlna) from=20n to=30n
meas tran isq avg i(vsq) from=20n to=30n
let idd_lna_ma = 1000*ilna
let idd_squarer_ma = 1000*isq

* SIGNAL CHARGE
* Windows are centred 0.4 ns after the EMF pulse, the delay to the squarer output.
let isum = i(vsump) - i(vsumn)
meas tran q_weak integ isum from=47.4n to=53.4n
meas tran q_before_weak integ isum from=35.4n to=41.4n
meas tran q_after_weak integ isum from=59.4n to=65.4n
meas tran q_strong integ isum from=97.4n to=103.4n
meas tran q_before_strong integ isum from=85.4n to=91.4n
meas tran q_after_strong integ isum from=109.4n to=115.4n
let weak_charge_fc = 1e15*(q_weak - (q_before_weak + q_after_weak)/2)
let strong_charge_fc = 1e15*(q_strong - q_before_strong)
let after_strong_fc = 1e15*(q_after_strong - q_before_strong)

* PEAK AT THE SQUARER
let vin = v(lnap) - v(lnan)
meas tran vin_hi max vin from=47n to=53n
meas tran vin_lo min vin from=47n to=53n
let weak_peak_mv = 500*(vin_hi - vin_lo)

* RECOVERY
* Counted from the centre of the strong pulse to the last exit from a 1 mV band around the
* differential output before it.
let vout = v(sqp) - v(sqn)
meas tran base avg vout from=85n to=91n
let away = abs(vout - base)
meas tran settled when away=1m fall=last from=100n
meas tran away_end find away at=138n
if away_end ge 1m
  echo "error: squarer output still away from baseline at the end of the run"
  quit 1
end
let recovery_ns = 1e9*(settled - 100n)

print weak_charge_fc strong_charge_fc after_strong_fc weak_peak_mv recovery_ns idd_lna_ma idd_squarer_ma
.endc
.end
