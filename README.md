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

This revision chops the OTA, nulls the squarer and self-times DUMP, and it is not finished. The figures are
from one whole `.ci/run` on a clean clone started on 2026-12-23 at 07:57 (commit 1dde39d), on the schematic
unless a row says extracted or model; both configurations ended SIGNOFF OPEN, and every planted fault was
caught. The run of 06:36 (commit 3f8647d) gave the same figure for every row. The circuits are unchanged since
the run of 01:00 (commit 0ce401e). signoff/pending holds every row that is not met, with its reason, and doc/design_notes.rst
the attempts behind each (rows open after this revision). The datasheet, doc/datasheet.rst, gives the
electrical characteristics over the corners and the tester's trim procedure.

| Row | Limit | tt | Worst corner | Run |
|---|---|---|---|---|
| decode_20mv | 0 errors | 0 errors, least margin 3.48 mV | tt only | rx_weak, tt, schematic core, threshold trimmed in the same run |
| decode_mixed | 0 errors | 0 errors | 4 errors at fast_cold (zeros after a 400 mV one); 0 at slow_cold, slow_hot and fast_hot | rx_mixed, all corners, schematic core, threshold trimmed in the same run at each corner |
| supply_power | at most 18 mW | 9.76 mW | tt only | rx_weak, tt, schematic |
| square_law | at most 1.5 dB | 0.34 dB | 0.70 dB (slow_hot) | core_law with the carrier stepped at 20 ps, all corners, schematic |
| square_law, drawn | at most 1.5 dB | 0.45 dB | 5.33 dB (slow_cold); 0.90 dB at fast_cold | core_law on core alone, all corners, extracted |
| lna_s11 | at most -8 dB | -9.08 dB | -8.58 dB (slow_hot) | lna, all corners, schematic |
| lna_nf | at most 5 dB | 4.24 dB | 4.72 dB (fast_hot) | lna, all corners, schematic |
| pm_ota | at least 60 deg | 62.9 deg | 39.9 deg (slow_cold); 53.6 deg at fast_cold | ota_loop, all corners, schematic |
| pm_cmfb | at least 60 deg | 58.3 deg | 45.2 deg (fast_cold); 51.9 deg at fast_hot | ota_loop, all corners, schematic |
| dac_step | at most 2.5 mV | 1.26 mV | 1.56 mV (slow_hot) | dac, all corners, schematic |
| threshold_error | at most 1.5 mV, 30 samples | 0.34 mV mean | 0.88 mV (sample 28) | trim, tt, 30 samples, schematic |
| offset_before (reported) | none | 3.24 mV sigma | | trim, tt, 30 samples, schematic |
| room_below, room_above (reported) | none | 16.8 and 12.4 mV mean | 6.7 and 3.8 mV least | trim, tt, 30 samples, schematic |
| span goals | at least 0 | below +0.60 mV, above -3.76 mV over five sigma | | trim, tt, 30 samples, schematic |
| reset_window | 0 | 0 | 0 at every corner | phase, all corners, schematic |
| window_match | at most 10 ps | 0.17 ps | 1.62 ps (slow_cold) | phase, all corners, schematic |
| ota_gain | at least 60 dB | 71.1 dB | 62.9 dB (fast_hot) | ota_loop, all corners, schematic |
| ota_common_mode | at most 50 mV | 16.0 mV | 25.4 mV (slow_hot) | ota_loop, all corners, schematic |
| squarer_common_mode | at most 50 mV | 4.0 mV | 42.2 mV (fast_hot) | squarer, all corners, schematic |
| dump_clear | at least 5 ns | 11.7 ns | 6.14 ns (slow_hot) | phase, all corners, schematic |
| chop_order | at least 0.2 ns | 0.54 ns | 0.35 ns (fast_cold) | phase, all corners, schematic |
| clipped_recovery | at most 0.5 mV | 2.01 mV | 72.1 mV (slow_cold); 0.80 mV at fast_hot | ota_recovery, all corners, schematic |
| comparator_memory | 0 errors | 0 | 0 at every corner | comparator, all corners, schematic |
| comparator_speed | at most 1 ns | 0.38 ns | 0.89 ns (slow_cold) | comparator, all corners, schematic |
| weak_margins | at least 3 mV | 3.48 mV | tt only | rx_weak, tt, schematic |
| mixed_margins | at least 3 mV | 2.01 mV | -0.80 mV (fast_cold); 0.30 mV at slow_hot | rx_mixed, all corners, schematic |
| core_windows | at most 0.5% | 19.5% | 25.2% (slow_hot); 13.3% at fast_hot | core_windows, all corners, schematic |
| quad_skew | at most 1 code | 0 codes | tt only | skew, tt, schematic |
| ota_skew | at most 1 code | 0.5 codes | tt only | skew, tt, schematic |
| model_agreement | at most 1 dB | 0.27 dB (20 to 100 mV; 400 mV is past the linear swing, -0.28 dB, not judged) | tt only | model, tt, model against schematic |
| min_amplitude (stretch) | at most 5 mV | no amplitude reaches a bit error rate of 1e-3 with the 1.5 mV trim error, nor with a centred trim | none at any corner; slow_hot reaches it from about 25 mV with a centred trim | model, all corners, .noise estimate |
| logic_bench, logic_reset | 0 failures, 0 unknowns | 0 and 0 | no corners | logic_tb, Icarus |
| flow_violations | 0 | 0 | no corners | logic_flow, stock OpenROAD flow |
| flow_setup, flow_hold | at least 0 ns | 1.85 ns (slow), 0.127 ns (fast) | the flow's slow and fast corners, 5% derate | logic_flow |

The drawn core has zero DRC errors and an LVS match, and all four planted faults are caught (the same whole
run, which took 53.4 minutes and 340 core-minutes of user and system time on 8 cores with nothing else on the
machine, 1.7 times the 200 core-minute budget).
DAC steps read about half their drawn 2.1 mV, because the summing nodes lose half of the DAC current, and the
weak one reads about 7 mV at the comparator (rx_weak, tt), so the three-code threshold still sits between a
weak one and a zero at tt with the schematic core; with the drawn core a weak one does not reach it.

Both decode rows hold only for the schematic core with a threshold trimmed in the same run at that corner. With
the drawn core's extracted netlist in the receiver and the code of a trim at 1.2 V and 27 C, the 20 mV ones are
missed at tt, and the mixed pattern fails at tt, slow_hot and fast_cold. That case was not run at fast_hot, nor
at slow_cold from a settled start.

## Set-up

```
python3 -m pip install numpy scipy pytest
make test
```

`make test` runs the unit tests of the measurement code, draws the core (`make layout`) and then runs
`signoff run` on every configuration in signoff/: buglerx.toml for the receiver and core.toml for the drawn
core. `make sim` runs the whole receiver at tt and prints the decoded bits, the errors and the supply power.
`make bench BENCH=core_law CORNER=slow_hot` runs one bench at one corner. `make drift` and `make crossings`
run the drift samples and the crossing runs of benches/offline.toml, which are too long for CI, and
`make offsets` the squarer null against an offset at 9.5 codes and with a forced code. `make powerup` starts
the receiver from VDD at zero at slow_cold and releases RST_N after a range of waits. `make model-sweep`
runs the model bench at one corner and then a fine amplitude sweep and counted bit errors from its block runs.
`make flow` runs the trim logic through the stock OpenROAD flow alone. `make plots` draws the datasheet's
curves from the run folders of a whole run, and needs matplotlib (`python3 -m pip install matplotlib`).

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45, Icarus Verilog,
OpenROAD with Yosys and OpenROAD-flow-scripts under `$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which
CI prints.

## Pins

| Pin | Direction | Use |
|---|---|---|
| RF_IN | in | antenna through the chip's pad and ESD diodes |
| CLK | in | 40 MHz, low for 6 ns; every low phase is a window |
| IBIAS | in | 20 uA reference current |
| RST_N | in | logic and phase reset, active low, retimed to CLK inside the macro; low for at least 1 us after power-up |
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
| flow/ | the stock OpenROAD flow's configuration for the trim logic, its constraints and run script |
| model/ | the receiver's model in numpy and scipy, its block fits and the datasheet's plots |
| benches/ | ngspice decks, the command benches (trim, skew, model, logic_tb, logic_flow), their measurement code, the model's block decks and the pulse sources |
| signoff/ | buglerx.toml and core.toml, the locked limits of each, and the pending list |
| tests/ | unit tests of the measurement and model code; tests/cases holds cases cut from the project's own runs, tests/faults the planted faults |
| doc/ | datasheet, design review, design notes, img/ with the datasheet's plots |
