rx_weak: whole receiver, trim then 24 bits of 20 mV ones at 20 Mb/s, typical
.include benches/stim/rx_weak_emf.inc
.include benches/rx_bench.inc
.end
