* ANTENNA AND PAD
* The dipole model is driven at node emf. Its 73 ohm radiation resistance and 2 ohm loss are kept apart so
* that a noise run can take the radiation resistance at the antenna's 290 K.
rrad emf ant1 73
rloss ant1 ant2 2
lant ant2 ant3 13.26n
cant ant3 pad 94.3f
xpad pad bondpad
xesdp vdd pad 0 diodevdd_2kv
xesdn vdd pad 0 diodevss_2kv
xpadmetal pad 0 cparasitic c=60f
