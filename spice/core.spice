* Drawn core: squarer and integrator with its switches and choppers
.subckt core inp inn outp outn sump sumn win_a win_b dump chop sq5 sq4 sq3 sq2 sq1 sq0 sqr vcm ib_sq ib_int vdd vss
xsq inp inn sqp sqn sq5 sq4 sq3 sq2 sq1 sq0 sqr vcm ib_sq vdd vss squarer
xint sqp sqn outp outn sump sumn win_a win_b dump chop vcm ib_int vdd vss integrator

* WIRE LOADS
* squarer to integrator runs, about 40 um each
xw1 sqp vss cparasitic c=8f
xw2 sqn vss cparasitic c=8f
.ends core
