buglerx IR-UWB receiver
=======================

buglerx is a hard-macro receiver for on-off keyed impulse radio at 20 Mb/s, in IHP SG13G2 at 1.2 V. It
decodes Gaussian-windowed 4.5 GHz pulses by their energy: a noise-cancelling balun LNA drives a Gilbert-cell
squarer, an integrate-and-dump integrator collects the squarer's current in two equal windows a bit, and a
StrongARM comparator decides each bit against a threshold charge from a 5-bit current DAC. The squarer and
the integrator form the drawn core. A small block of logic nulls the squarer after every reset and searches
the threshold code that a production tester writes into the microcontroller's trim register.

This is the second revision, and it does not meet every limit of the specification. Each figure below names
its source (model, schematic or extracted) and the run that made it, and every limit that is missed says so.
The list of open items is signoff/pending.

Block diagram
-------------

::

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

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Use
   * - RF_IN
     - in
     - antenna, through the chip's pad and ESD diodes
   * - CLK
     - in
     - 40 MHz, low for 6 ns; every low phase is a window
   * - IBIAS
     - in
     - 20 uA reference current into the macro
   * - RST_N
     - in
     - logic and phase reset, active low, retimed to CLK inside the macro; low for at least 1 us after
       power-up
   * - TRIM_EN
     - in
     - runs the threshold search while high
   * - THR_CODE[4:0]
     - in
     - threshold code from the microcontroller's trim register, used while TRIM_EN is low
   * - RX_DATA
     - out
     - decoded bit, valid from 2 ns after the strobe until the next strobe
   * - BITCLK
     - out
     - 20 MHz, rises at the start of window A; sample RX_DATA on its rising edge
   * - TRIM_CODE[4:0]
     - out
     - null code plus three codes, saturating at 31
   * - TRIM_DONE
     - out
     - the search has finished and TRIM_CODE holds its result
   * - TRIM_RANGE
     - out
     - the null is code 0 or 31, or the null plus three codes passes 31
   * - VDD, VSS
     - supply
     - 1.2 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 30

   * - Parameter
     - Min
     - Typ
     - Max
     - Note
   * - Supply VDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
     -
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
     -
   * - CLK
     -
     - 40 MHz
     -
     - low for 6 ns, from a 50 ohm driver in the benches
   * - IBIAS
     -
     - 20 uA
     -
     -
   * - Pulse amplitude, peak EMF
     - 20 mV
     -
     - 400 mV
     - A exp(-t^2/2s^2) cos(2 pi 4.5 GHz t), s = 0.7 ns, 690 MHz at -10 dB
   * - Antenna model
     -
     -
     -
     - 73 ohm radiation, 2 ohm loss, 13.26 nH, 94.3 fF (Q = 5 at 4.5 GHz)

The pulse of each one must be centred in window B. The 99% energy of a pulse spans 2.6 ns of the 6 ns window.

Timing
------

A bit is two CLK periods, 50 ns. RST_N is released through two flops on a CLK rising edge, and window A opens
on the first CLK falling edge after the second rising edge that follows the release.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Event
     - Time in the bit
     - Note
   * - BITCLK rises, window A opens
     - 0 ns
     - the logic changes the DAC code here
   * - window A closes
     - 6 ns
     - summing nodes crossed, OTA chopped
   * - window B opens and closes
     - 25 ns, 31 ns
     - pulses arrive here; the DAC acts in window B alone
   * - STROBE rises
     - about 31.3 ns
     - the comparator decides within 1 ns
   * - RX_DATA valid
     - 2 ns after STROBE
     - until the next strobe
   * - DUMP
     - self-timed from the decision
     - ends at least 5 ns before the next window A at every corner (phase bench)

After the release the logic holds window B closed for the first six bits and nulls the squarer on window A
alone. RX_DATA carries received data from the eighth bit period after the release.

Power-up
~~~~~~~~

RST_N must stay low for at least 1 us after VDD, IBIAS and CLK are all applied, so that the bias and
common-mode nodes settle before the squarer null. A reset of a part that is already powered needs two CLK
periods. The wait comes from the power-up run at slow_cold (make powerup, commit 1563395): VDD rises from zero
in 5 ns with no initial condition, the threshold code is the one trimmed at that corner, and every 400 mV one
of the first data bits is followed by a 20 mV one.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 36

   * - RST_N released after VDD
     - Errors in 12 data bits
     - Squarer null code
     - Note
   * - 50 ns
     - 2
     - 31
     - VCM at 0.23 V at the release, against 0.53 V settled; the code stays until the next reset
   * - 100 ns, 200 ns
     - 2, 1
     - 32
     - the weak ones after 400 mV ones read as low as -29.5 mV
   * - 500 ns
     - 0
     - 32
     - the squarer's outputs still 0.13 V above their settled level
   * - 1 us, 2 us
     - 0
     - 32
     - the same margins within 0.08 mV as a start from the settled operating point

Electrical characteristics
--------------------------

Unless a row says otherwise, the figures are from one whole run of CI on a clean clone, started on
2026-12-23 at 07:57 (commit 1dde39d): typical is tt (1.2 V, 27 C), and the least and greatest are over the
five corners tt, slow_cold and slow_hot (ss, 1.08 V, -40 and 85 C, resistors and capacitors wcs), fast_cold and
fast_hot (ff, 1.32 V, -40 and 85 C, bcs). Noise does not appear in any transient figure, because ngspice's devices are silent in transient. Every noise figure is a .noise estimate.

The decode and margin rows use a threshold trimmed in the same run at each corner. A code trimmed at 27 C and
1.2 V does not yet hold at -40 and 85 C, and the drift run (make drift, commit e01be65) fails every one of its
ten samples.

.. list-table::
   :header-rows: 1
   :widths: 26 12 11 11 11 12 17

   * - Parameter
     - Conditions
     - Least
     - Typical
     - Greatest
     - Limit
     - Source (bench)
   * - Bit errors, 24 bits of 20 mV ones
     - tt, threshold trimmed in the same run
     -
     - 0
     -
     - 0
     - schematic core (rx_weak); with the drawn core and the code of a 1.2 V, 27 C trim the 20 mV ones are
       missed
   * - Bit errors, 24 bits mixing 20 and 400 mV ones
     - five corners, threshold trimmed in the same run at each
     - 0
     - 0
     - 4 (fast_cold)
     - 0, missed at fast_cold
     - schematic core (rx_mixed); with the drawn core and the code of a 1.2 V, 27 C trim it fails at tt,
       slow_hot and fast_cold, and was not run at fast_hot
   * - Least margin at the comparator input, 20 mV pattern
     - tt
     -
     - 3.48 mV
     -
     - at least 3 mV
     - schematic (rx_weak)
   * - Least margin at the comparator input, mixed pattern
     - five corners
     - -0.80 mV (fast_cold)
     - 2.01 mV
     - 2.39 mV
     - at least 3 mV, missed
     - schematic (rx_mixed)
   * - Supply power
     - tt, 20 Mb/s
     -
     - 9.76 mW
     -
     - at most 18 mW
     - schematic (rx_weak)
   * - Square law, 8 to 80 mV peak differential at the squarer
     - five corners
     - 0.21 dB
     - 0.34 dB
     - 0.70 dB (slow_hot)
     - at most 1.5 dB
     - schematic (core_law, core and phase)
   * - Square law, drawn core alone
     - five corners
     - 0.45 dB
     - 0.45 dB
     - 5.33 dB (slow_cold)
     - at most 1.5 dB, missed
     - extracted (core_law on the core alone, drive not calibrated at the pins)
   * - LNA S11 re 75 ohm, 4.0 to 5.0 GHz
     - five corners, with pad
     - -9.28 dB
     - -9.08 dB
     - -8.58 dB (slow_hot)
     - at most -8 dB
     - schematic (lna)
   * - LNA noise figure at 4.5 GHz
     - five corners, with pad
     - 3.83 dB
     - 4.24 dB
     - 4.72 dB (fast_hot)
     - at most 5 dB
     - schematic (lna, .noise)
   * - Gain from the antenna EMF to the squarer input, 4.5 GHz
     - five corners
     - 4.40 dB
     - 5.33 dB
     - 5.45 dB
     -
     - schematic (model bench, LNA deck)
   * - Largest DAC step at the comparator input
     - five corners
     - 0.96 mV
     - 1.26 mV
     - 1.56 mV (slow_hot)
     - at most 2.5 mV
     - schematic (dac)
   * - Threshold error at the null after trim
     - tt, 30 mismatch samples
     - 0.03 mV
     -
     - 0.88 mV (sample 28)
     - at most 1.5 mV
     - schematic (trim)
   * - Threshold error before trim, sigma
     - tt, 30 mismatch samples
     -
     - 3.24 mV
     -
     - reported
     - schematic (trim)
   * - OTA phase margin, differential loop
     - five corners
     - 39.9 deg (slow_cold)
     - 62.9 deg
     - 65.4 deg
     - at least 60 deg, missed
     - schematic (ota_loop)
   * - OTA phase margin, common-mode loop
     - five corners
     - 45.2 deg (fast_cold)
     - 58.3 deg
     - 67.1 deg
     - at least 60 deg, missed
     - schematic (ota_loop)
   * - OTA DC gain over +-0.25 V differential
     - five corners
     - 62.9 dB
     - 71.1 dB
     - 73.8 dB
     - at least 60 dB
     - schematic (ota_loop)
   * - Comparator decision, STROBE to DONE at 0.5 mV
     - five corners
     - 0.25 ns
     - 0.38 ns
     - 0.89 ns (slow_cold)
     - at most 1 ns
     - schematic (comparator)
   * - Window A against window B, gate length
     - five corners
     - 0.06 ps
     - 0.17 ps
     - 1.62 ps
     - at most 10 ps
     - schematic (phase)
   * - Window B against window A, charge of one current
     - five corners
     - 13.3%
     - 19.5%
     - 25.2% (slow_hot)
     - at most 0.5%, missed
     - schematic (core_windows)
   * - Output left after DUMP of a clipped integrator
     - five corners
     - 0.80 mV
     - 2.01 mV
     - 72.1 mV (slow_cold)
     - at most 0.5 mV, missed
     - schematic (ota_recovery)
   * - DUMP end to the next window A
     - five corners
     - 6.14 ns (slow_hot)
     - 11.7 ns
     - 14.7 ns
     - at least 5 ns
     - schematic (phase)
   * - Model against the transistors, integrated energy of 20 to 100 mV pulses
     - tt
     -
     - 0.27 dB
     -
     - at most 1 dB
     - model against schematic (model bench)
   * - Comparator input for a 20 mV one
     - five corners
     - 4.83 mV (slow_hot)
     - 7.54 mV
     - 9.13 mV
     -
     - model
   * - Noise at the comparator input, squarer, integrator, DAC, comparator and LNA
     - five corners
     - 0.98 mV rms (slow_cold)
     - 1.18 mV rms
     - 1.35 mV rms (fast_cold)
     -
     - model, .noise estimate
   * - Threshold, three codes
     - five corners
     - 2.23 mV (slow_cold)
     - 3.18 mV
     - 3.39 mV
     -
     - model (integrator deck)
   * - Zeros read as ones, 1.5 mV trim error
     - five corners
     - 5.2% (slow_hot)
     - 7.7%
     - 22.9% (slow_cold)
     -
     - model, .noise estimate
   * - Least amplitude for a bit error rate of 1e-3, 1.5 mV trim error
     - five corners
     - none
     - none
     - none
     - at most 5 mV (stretch), not reached
     - model, .noise estimate
   * - Trim logic bench, failed checks and unknown outputs after reset
     - Icarus
     -
     - 0 and 0
     -
     - 0 and 0
     - logic (logic_tb)
   * - Trim logic, routing violations
     - stock flow
     -
     - 0
     -
     - 0
     - layout (logic_flow)
   * - Trim logic, worst setup and hold slack
     - slow and fast, 5% derate
     -
     - 1.85 ns (slow), 0.127 ns (fast)
     -
     - at least 0
     - extracted routing (logic_flow)

Stretch figure. The specification's stretch row asks the model for a least amplitude of 5 mV or less at a bit
error rate of 1e-3. In this revision no amplitude reaches it at any corner, because the zeros alone stay above
1e-3 against a threshold of three steps less the largest trim error of 1.5 mV (model, .noise estimates). With a
centred trim only slow_hot reaches it, from about 25 mV.

Production trim
---------------

The threshold is trimmed once per part, at test, with the part's own CLK and IBIAS. The logic nulls the
threshold with the antenna input terminated, and then adds a fixed step of three codes.

1. Terminate RF_IN in 75 ohm, so that no pulse reaches the receiver.
2. Hold the part at 27 C, the temperature at which the trim is characterised. Supply VDD at 1.2 V, run CLK
   at 40 MHz and IBIAS at 20 uA.
3. Hold RST_N low for at least 1 us after VDD, IBIAS and CLK are all applied, and for at least two CLK
   periods in a later reset, then release it.
4. Raise TRIM_EN. It may rise at any phase of BITCLK, and at the release itself.
5. Wait for TRIM_DONE, at most 16 BITCLK periods after TRIM_EN rises. If TRIM_DONE has not risen by then,
   fail the part.
6. Read TRIM_RANGE. If it is high, the null lies at code 0 or 31 or the stepped code passes 31, so the part's
   offset is outside the DAC's reach. Fail the part.
7. Read TRIM_CODE[4:0] while TRIM_DONE is high.
8. Write TRIM_CODE into the microcontroller's trim register, which drives THR_CODE[4:0].
9. Lower TRIM_EN. On the third BITCLK rise after that, TRIM_DONE clears and the DAC takes THR_CODE.

If TRIM_EN falls before TRIM_DONE, the search stops and TRIM_DONE stays low, and a new rise of TRIM_EN starts
the search again. A reset in the field repeats the squarer null, which needs only that no pulse arrives in
window A. The threshold code in the trim register is kept.

Curves
------

Each plot is made by ``make plots`` (model/plots.py) from the run folders of the whole run named above.

.. figure:: img/bit_error_rate.png

   Bit error rate against pulse amplitude, model, at every corner, with a centred trim and with the largest
   trim error of 1.5 mV. The noise behind it is a .noise estimate.

.. figure:: img/dynamic_range.png

   Integrated output at the comparator input against pulse amplitude, model, at every corner, with the
   transistor chain's readings at tt (schematic). The line at 250 mV is the end of the integrator's linear
   swing.

.. figure:: img/core_square_law.png

   Integrated output of the extracted core against the amplitude of its bench drive, with the best fit of
   K A^2, at every corner. The drive is not calibrated at the squarer's pins, which see about half of it.

.. figure:: img/core_layout.png

   Layout of the drawn core.
