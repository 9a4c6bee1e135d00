rx_mixed: whole receiver, trim then 24 bits mixing 20 mV and 400 mV ones
.include benches/stim/rx_mixed_emf.inc
.include benches/rx_bench.inc
.end
