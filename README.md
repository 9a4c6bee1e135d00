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

All figures are from schematic simulation (no block is drawn yet): the tt column from `signoff sim` runs, the
worst-corner column from one whole `signoff run` on a clean clone, both on 2026-12-21. That run ended SIGNOFF
OPEN after 50 minutes on 8 cores. The pending list, signoff/pending,
holds every row that is not met yet.

| Row | Limit | tt | Worst corner | Run |
|---|---|---|---|---|
| decode_20mv | 0 errors | 0 errors, one margin 3.5 mV, zero margin 2.4 mV, trim code 18 | tt only | rx_weak, tt |
| decode_mixed | 0 errors | 0 errors | 0 errors at slow_hot, fast_cold, fast_hot; no operating point at slow_cold (pending) | rx_mixed, all corners |
| supply_power | at most 18 mW | 8.57 mW | tt only | rx_weak, tt |
| square_law | at most 1.5 dB | 0.04 dB | 0.10 dB (fast_hot) | core_law, all corners |
| lna_s11 | at most -8 dB | -8.91 dB | -8.22 dB (slow_hot) | lna, all corners |
| lna_nf | at most 5 dB | 4.32 dB | 4.79 dB (fast_hot) | lna, all corners |
| pm_ota | at least 60 deg | 71.9 deg | 64.5 deg (slow_cold) | ota_loop, all corners |
| pm_cmfb | at least 60 deg | 73.8 deg | 66.5 deg (fast_cold) | ota_loop, all corners |
| dac_step | at most 2.5 mV | 2.42 mV | 3.40 mV (fast_hot), open | dac, all corners |
| threshold_error | at most 1.5 mV, 30 samples | 0.95 mV without mismatch | 4.53 mV, 5 of 23 samples over, 7 without an operating point; open | trim, tt, 30 samples |

The weak 20 mV one integrates to about 4.2 mV at the comparator, far below the 30 mV of the first level plan,
so the threshold step of three codes is set by a DAC LSB of about 0.9 mV. doc/design_notes.rst has the reasons
and the open items.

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
