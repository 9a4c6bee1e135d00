Design review
=============

The plan was read against the specification before any circuit was drawn, and read again later. Each case below
was worked by hand from the plan and the kit's model files. The table gives the fix that is now in the design and
the test or run that covers it. "Exists" says whether that test is in the project today.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 28 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R1
     - The squarer's DC offset from quad mismatch integrates over the whole 6 ns window while a pulse lasts about
       1.2 ns. With quad devices small enough for the LNA to drive, it reaches about 37 mV sigma at the
       comparator, and the search leaves the DAC range in about a third of the samples.
     - high
     - Two equal windows a bit. Window A integrates with the summing nodes crossed, window B straight, and the DAC
       injects in window B only, so the squarer's offset, load mismatch and common-mode current cancel.
     - trim bench rows offset_before, room_below, room_above and both span goals; ``make skew``, the trim
       bench with 5 mV in series with one quad gate, in which the null code must not move
     - yes; the skew run fails (below)
   * - R2
     - The squarer's output common mode was not tied to the integrator's, so at fast_cold about 0.7 mA a side
       flowed into the OTA and every window opened with a 0.45 V common-mode step.
     - high
     - VCM is a replica of the squarer's load and branch current, made in the bias block, and the squarer's
       current is set by a resistor so its load drop is a ratio of resistors. The summing-node switches are open
       outside the windows.
     - squarer bench prints the output common mode against VCM; ota_loop prints the OTA's output common mode
       against VCM at both operating points; core_law prints the squarer's common mode and the R_in current
     - yes, but the squarer bench has no row and runs only by hand, and ota_loop gave 83 mV of output
       common-mode error at slow_hot and 48 mV at slow_cold, over the 50 mV target (listed)
   * - R3
     - Squarer headroom was budgeted at slow_cold only; at slow_hot rsil is 1.49 times higher and the quad
       enters triode on the 50 and 80 mV bursts.
     - high
     - Every rsil-loaded stack is budgeted at slow_cold and slow_hot, and the output common mode is held (R2).
     - core_law at every corner; the squarer bench prints the least quad Vds minus Vdsat (59 to 164 mV over the
       corners and two crossings, squarer bench run by hand)
     - yes; the squarer bench has no row
   * - R4
     - The code register and the window moved on the same CLK edge, so a trial code reached the DAC late in its
       own window and a null near the MSB boundary ended 1.8 to 2.3 mV off.
     - high
     - The trim logic registers every DAC code on BITCLK, at the start of window A, 25 ns before window B.
       This includes THR_CODE in normal operation.
     - threshold_error over 30 samples
     - yes
   * - R5
     - A step of three codes against a weak worst-corner signal left a 20 mV one about 0.5 mV of margin, and no
       bench ran a trimmed part at another temperature.
     - high
     - With R1 the signal floor rises. The rx benches print the least margin of a one above the threshold and of
       a zero below it at the comparator input. A drift run keeps the 27 C code of each mismatch sample and
       decodes at the temperature and supply limits.
     - rx_weak and rx_mixed margins; drift run
     - margins yes; drift run no
   * - R6
     - TRIM_EN was asynchronous, so a rise inside the setup window could start the code register and the bit
       pointer on different edges, and the tester could read TRIM_CODE before TRIM_DONE.
     - medium
     - Two-flop synchronizer on BITCLK, rise detection after it, TRIM_DONE cleared while TRIM_EN is low, and the
       tester waits for TRIM_DONE for at most 16 bit periods.
     - logic bench raising and dropping TRIM_EN at several phases; logic_reset
     - no (logic bench comes with the model work)
   * - R7
     - core_law fitted raw outputs, so a 0.3 mV baseline read as 2.6 dB of error at 8 mV.
     - medium
     - Each burst's output has the mean of its neighbouring empty bits taken off before the fit, and core_law
       prints the baseline.
     - core_law; unit tests of the fit with a known square law plus a baseline
     - yes

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 28 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - S1
     - A shipped part keeps the code found at about 27 C and 1.2 V. The OTA offset reaches the comparator
       through 1/R_in, and rsil at -40 C is about 0.79 of its 27 C value, so a 5-sigma OTA share grows by about
       3.3 mV. A zero is then left with about 0.7 mV, and no gating row decodes with a code trimmed elsewhere.
     - high
     - A drift row: trim each mismatch sample at 27 C and 1.2 V, then decode with that code at both temperature
       limits and both supply limits, with zero errors.
     - drift row
     - no (listed in signoff/pending)
   * - S2
     - "After RST_N the phase block starts in window A" did not say which CLK low phase. A release close to a CLK
       edge could make either the shortened phase or the next full one window A, so the pulses could fall in
       the reference window and every one would read as zero, with no pin to show it.
     - high
     - RST_N is retimed by two flops on the CLK rising edge inside the phase block. Window A opens on the first
       CLK falling edge after the second rising edge that follows the release. BITCLK is a macro pin.
     - phase bench, row reset_window: releases 0.4 ns before and 0.1 ns after a rising edge
     - yes

Quad skew run
-------------

``make skew`` runs the trim bench at tt without mismatch, once as drawn and once with 5 mV in series with the
gate of one quad device. As drawn, the search found null code 15, with 0.54 mV of threshold at mid-code. With
the skew it found null code 10, with 4.77 mV at mid-code, so the two windows took out only part of the
squarer's offset. With 0.25 pF feedback caps the offset integrates to a large swing in window A, and window B
starts from that swing, so the two windows do not see the same OTA. This is open and listed in
signoff/pending.
