* Drawn core: squarer and integrator with its switches
.subckt core inp inn outp outn sump sumn win_a win_b dump vcm ib_sq ib_int vdd vss
xsq inp inn sqp sqn vcm ib_sq vdd vss squarer
xint sqp sqn outp outn sump sumn win_a win_b dump vcm ib_int vdd vss integrator

* WIRE LOADS
* squarer to integrator runs, about 40 um each
xw1 sqp vss cparasitic c=8f
xw2 sqn vss cparasitic c=8f
.ends core
