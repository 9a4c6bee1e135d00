# buglerx

buglerx is a hard-macro IR-UWB energy-detection receiver in IHP SG13G2 at 1.2 V. It decodes on-off keyed
Gaussian-windowed 4.5 GHz pulses at 20 Mb/s, for a microcontroller with an on-chip short-range radio. A
noise-cancelling balun LNA drives a Gilbert-cell squarer, an integrate-and-dump integrator collects the pulse
energy in a short window, and a StrongARM comparator decides each bit against a threshold that a 5-bit
current DAC sets as a charge. A small SystemVerilog block searches the threshold code that nulls the receiver
and adds a fixed step of three codes. Every bit has two equal windows cut from CLK: window A integrates with
the summing nodes crossed and the OTA chopped, window B straight, so the squarer's offset, the OTA's offset and
their drift cancel, and the DAC acts in window B only. After every reset the logic nulls the squarer's own
offset with a 6-bit trim of its bleed current, on window A alone, before it searches the threshold. DUMP is
self-timed from the comparator's decision and ends well before the next window A.

```
 antenna model (bench)   |<------------------------- buglerx macro -------------------------->|
 EMF -- 75R -- L -- C ---+-- RF_IN --[lna]==[squarer]==[integrator]==[comparator]-- RX_DATA
                          pad + ESD      balun  Gilbert, 6-bit  crossing, choppers, StrongARM, NAND latch,
                                                 bleed trim    OTA, CMFB          self-timed DUMP
                                                       ^          ^ WIN_A, WIN_B, CHOP  ^ STROBE  | DUMP
                                         [dac] =======+ (window B)                      |         |
                                         5 bits + rounding unit      [phase] <-- CLK 40 MHz, RST_N, DUMP
                                                ^                      | BITCLK, WIN_A, WIN_B, CHOP, STROBE
 IBIAS --[bias]-- every block, VCM       [trim_sar] <-- TRIM_EN, THR_CODE, RX_DATA, BITCLK, DUMP
                                             --> TRIM_CODE, TRIM_DONE, TRIM_RANGE, squarer code, window B hold
```

## Results

This revision chops the OTA, nulls the squarer and self-times DUMP, and it is not finished: several rows that
the first receiver met are missed now, mostly because the integrator's OTA is too slow for the integrator it
sits in (doc/design_notes.rst). The figures are from one whole `.ci/run` on a clean clone on 2026-12-22
(72.9 minutes and 427 core-minutes on 8 cores), schematic unless the row says extracted. signoff/pending holds every row that is not met, with its reason.

| Row | Limit | tt | Worst corner | Run |
|---|---|---|---|---|
| decode_20mv | 0 errors | 0 errors, margins 4.0 and 3.2 mV | tt only | rx_weak, tt, schematic |
| decode_mixed | 0 errors | 4 errors (zeros after a 400 mV one) | 4 errors at fast_hot, 0 at slow_hot, no operating point at slow_cold and fast_cold | rx_mixed, all corners, schematic |
| supply_power | at most 18 mW | 9.75 mW | tt only | rx_weak, tt, schematic |
| square_law | at most 1.5 dB | 3.70 dB | 8.84 dB (fast_cold), no operating point at slow_cold | core_law, all corners, schematic |
| square_law, drawn | at most 1.5 dB | no figure (the 8 mV burst reads 0.005 mV below its baseline) | 5.41 dB (slow_hot); 0.23 and 0.99 dB at the fast corners | core_law on core alone, extracted |
| lna_s11 | at most -8 dB | -9.08 dB | -8.58 dB (slow_hot) | lna, all corners, schematic |
| lna_nf | at most 5 dB | 4.24 dB | 4.72 dB (fast_hot) | lna, all corners, schematic |
| pm_ota | at least 60 deg | 66.3 deg | 41.5 deg (slow_cold), no operating point at fast_cold | ota_loop, all corners, schematic |
| pm_cmfb | at least 60 deg | 59.2 deg | 52.8 deg (fast_hot), no operating point at fast_cold | ota_loop, all corners, schematic |
| dac_step | at most 2.5 mV | 1.28 mV | 1.51 mV (slow_hot), no figure at slow_cold and fast_cold | dac, all corners, schematic |
| threshold_error | at most 1.5 mV, 30 samples | 0.03 mV without mismatch (signoff sim, tt) | 0.85 mV over 28 of 30 samples; samples 4 and 9 find no operating point | trim, tt, 30 samples, schematic |

DAC steps read about half their drawn 2.1 mV, because the summing nodes lose half of the DAC current, and the
weak one reads about 7 mV at the comparator (rx_weak, tt), so the three-code threshold still sits between a
weak one and a zero at tt.

## Set-up

```
python3 -m pip install numpy pytest
make test
```

`make test` runs the unit tests of the measurement code, draws the core (`make layout`) and then runs
`signoff run` on every configuration in signoff/: buglerx.toml for the receiver and core.toml for the drawn
core. `make sim` runs the whole receiver at tt and prints the decoded bits, the errors and the supply power.
`make bench BENCH=core_law CORNER=slow_hot` runs one bench at one corner. `make drift` and `make crossings`
run the drift samples and the crossing runs of benches/offline.toml, which are too long for CI.

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45, Icarus Verilog
and the IHP SG13G2 kit under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which
CI prints.

## Pins

| Pin | Direction | Use |
|---|---|---|
| RF_IN | in | antenna through the chip's pad and ESD diodes |
| CLK | in | 40 MHz, low for 6 ns; every low phase is a window |
| IBIAS | in | 20 uA reference current |
| RST_N | in | logic and phase reset, active low, retimed to CLK inside the macro |
| TRIM_EN | in | runs the threshold search while high |
| THR_CODE[4:0] | in | threshold code from the microcontroller's trim register |
| RX_DATA | out | decoded bit, valid from 2 ns after STROBE until the next strobe |
| BITCLK | out | rises at the start of window A; sample RX_DATA on its rising edge |
| TRIM_CODE[4:0] | out | null code plus three codes, saturating at 31 |
| TRIM_DONE, TRIM_RANGE | out | search finished; null at 0 or 31, or null plus step beyond 31 |
| VDD, VSS | supply | 1.2 V |

RST_N is released through two flops on the CLK rising edge. Window A opens on the first CLK falling edge after
the second CLK rising edge that follows the release, and window B 25 ns later. The user places pulses in
window B and reads RX_DATA on BITCLK.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block: lna, squarer, integrator, comparator, dac, phase, bias; core and rx above them |
| layout/ | core.py, which draws the core with the kit's PCells, and plot.py for its picture |
| rtl/ | trim_sar.sv, the trim search |
| benches/ | ngspice decks, the trim command bench, their measurement code and the pulse sources |
| signoff/ | buglerx.toml and core.toml, the locked limits of each, and the pending list |
| tests/ | unit tests of the measurement code; tests/faults holds the planted faults |
| doc/ | design review, design notes, img/ with the core's layout |
