ota_recovery: differential output left after dumping a clipped integrator
* Window B integrates 100 uA a side for 6 ns, which drives the outputs to the rails, then DUMP is held
* for the corner's self-timed length. The figure is the output's distance from its level after a long dump.

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd ibias 20u
* 10 Gohm on every node finds the operating point at slow_cold (design notes, operating point at the cold corners)
.option rshunt=1e10
xbias ibias ib_lna ib_sq ib_int ib_dac vcm vdd 0 bias
vlna ib_lna 0 0.6
vdac ib_dac 0 0.6

* BLOCKS
xsq sqin sqin sqp sqn vdd 0 0 0 0 0 0 vcm ib_sq vdd 0 squarer
rsqin sqin 0 200
xint sqp sqn outp outn sump sumn win_a win_b dump chop vcm ib_int vdd 0 integrator
xcmp outp outn strobe 0 rx_data done dump_cmp vdd 0 comparator

* CONTROLS
* DUMP lengths from the phase bench: 10 ns at slow, 6.6 ns at tt, 3.8 ns at fast.
.param tdump = {vdd < 1.1 ? 10n : vdd > 1.3 ? 3.8n : 6.6n}
.param tclip = 40n
vdump dump 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 {tclip} 0 {tclip+0.1n} {vdd} {tclip+tdump} {vdd} {tclip+tdump+0.1n} 0)
vwb win_b 0 pwl(0 0 31n 0 31.1n {vdd} 37n {vdd} 37.1n 0)
* window A conducts through the first DUMP, as in the receiver's reset, so the operating point has R_in
vwa win_a 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vchop chop 0 0
vstrobe strobe 0 0

* CLIPPING CURRENT
iclipp sqp 0 pwl(0 0 31n 0 31.1n 100u 37n 100u 37.1n 0)
iclipn 0 sqn pwl(0 0 31n 0 31.1n 100u 37n 100u 37.1n 0)

.nodeset v(xcmp.data)=0 v(xcmp.data_n)={vdd} v(xcmp.outp)={vdd} v(xcmp.outn)={vdd}

* FIGURES
.tran 20p {tclip+tdump+1n} 0 50p
.meas tran reset_level find par('v(outp)-v(outn)') at=29.9n
.meas tran clipped find par('v(outp)-v(outn)') at=39.9n
.meas tran after_dump find par('v(outp)-v(outn)') at={tclip+tdump}
.meas tran residue_mv param='1000*abs(after_dump-reset_level)'
.meas tran clipped_mv param='1000*abs(clipped)'
.end
