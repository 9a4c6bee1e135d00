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
     - trim bench rows offset_before, room_below, room_above and both span goals; the skew bench's row
       quad_skew, the trim search with 5 mV in series with one quad gate, in which the null may move one code
     - yes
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
     - logic_tb, which raises and drops TRIM_EN at nine phases of the bit and in the middle of a search
       (logic_bench), and its reset test (logic_reset)
     - yes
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

Third review: the chopped reference window
------------------------------------------

The plan after the first receiver (chopped OTA in window A, squarer null, self-timed DUMP, level plan in
threshold steps) was read once by a reviewer who had no part in it, and its fixes once more by a second
reviewer. The table keeps both readings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 28 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - V1
     - The signal and the DAC step share C_f, so a weak one counted in steps is the signal charge over
       2 I_code T whatever C_f is. With 4.8 fC and 0.1 uA a code it is 4 steps at tt and 2.5 at the corner
       floor, under the three-step threshold.
     - high
     - The level plan is counted in steps. A code moves 0.1 uA into one summing node in window B, which is
       50 nA moved between them (0.6 fC, 2 mV on 0.3 pF), from sources of 0.1 uA whose unused current goes to
       a spill node near VCM. A weak one is at least 8 steps at tt and 6 at every corner.
     - rx_weak and rx_mixed print the weak signal and its charge; rows weak_margins and mixed_margins (3 mV
       at every corner) and dac_step
     - yes
   * - V2
     - DUMP was cleared by the CLK edge that opens window A, through a flop, so the dump switch opened 0.15 to
       0.33 ns into window A and window A was 3.7% short of window B. The phase bench measured gate pulses and
       could not see it.
     - high
     - DUMP is self-timed from the decision by two starved stages and ends at least 5 ns before window A at
       every corner.
     - core_windows row (a fixed current in window A alone and in both windows, within 0.5%); phase rows
       dump_clear and chop_order; quad_skew row
     - yes
   * - V3
     - A quad device of 8/0.13 um leaves about 1 V after window A on 0.25 pF at five sigma, past the
       folded cascode's linear range at 1.08 V, so the two windows would no longer cancel.
     - high
     - A 6-bit current-steering trim of the squarer's bleed, searched by the logic on window A alone after
       every reset, with window B held open and a half-step rounding unit. The reviewer's series capacitor at
       each squarer output was not taken, because a 400 mV one leaves over half its charge on it.
     - trim bench prints the output after window A with the null in place; ota_loop prints the range over
       which A0 holds 60 dB; quad_skew row
     - yes
   * - V4
     - With the dump in the chopper's A state and the read in the B state, the floating summing nodes step
       by twice the OTA offset at the chopper edge, and a 3 mV OTA skew moves the null by 4 to 7 mV.
     - high
     - The dump happens in the B state. CHOP enters the A state after DUMP ends and leaves it after window A,
       so the two chopper steps cancel. The offset the summing nodes carry once stays in the budget.
     - ota_skew row (the null moves by the skew itself within one code); chop_order row
     - yes
   * - V5
     - The trim cap of 45 core-minutes allowed 8 bits a sample at the first receiver's rate, against the
       25 bits its figures need, and the drift and skew rows were not in the CI budget.
     - medium
     - Bit counts set from a measured sample. The trim tester moves one trial or rest code a bit, and the
       skew runs stop after the search.
     - core-minutes of each bench from the whole run, in the design notes
     - yes
   * - W1
     - A squarer trial code registered on BITCLK reaches the squarer as window A opens and loses 12 to 19% of
       each code change, so the null ends 1 to 2.5 steps off at slow.
     - high
     - Each trial code of the squarer null is registered on the falling edge of DUMP, at least 4 ns before
       window A. The threshold DAC keeps BITCLK.
     - the trim bench at tt (the null ends with 0.3 mV after window A); a run with the null placed at 9.5
       codes at tt and slow_hot
     - yes; the 9.5-code run is make offsets, outside CI (code 9 at both corners, 3.47 mV after window A
       at tt, listed)
   * - W2
     - TRIM_EN raised at the release started the threshold search while window B was still held, so four
       threshold bits were decided on window A.
     - high
     - The threshold search starts only after the null has applied its final code.
     - the trim and rx benches raise TRIM_EN at the first BITCLK after the release and print the bit of
       TRIM_DONE; logic_tb raises it at the release and after each of the first eight BITCLKs
     - yes
   * - W3
     - Without rounding, the null ends on the floor code and a reset in the field can move the threshold null
       by about 1.55 mV.
     - medium
     - Six trim bits and a half-step rounding unit during the null.
     - drift bench prints the squarer code at 27 C and at each temperature; a tt sample forced to the adjacent
       squarer code
     - yes; the forced-code run is make offsets, outside CI (1.91 mV, listed)
   * - W4
     - At the least step of 1.7 mV a weak one of 5.5 steps left a one margin of 2.75 mV.
     - medium
     - The floor is 6 steps at every corner.
     - mixed_margins row at every corner
     - yes
   * - W5
     - A delay cell is about 1.56 times its typical delay at slow and 0.70 times at fast, so an 8 ns DUMP
       ends about 4 ns before window A at slow.
     - medium
     - DUMP is about 6.5 ns at tt from starved stages, whose spread over the corners is measured.
     - phase bench prints DUMP's length, DUMP fall to window A and both chopper gaps at every corner (rows
       dump_clear and chop_order); ota_recovery dumps an integrator clipped in window B for the corner's
       self-timed DUMP length (row clipped_recovery)
     - yes

Fourth review: the model and the flow of the trim logic
-------------------------------------------------------

The plans of the model and of the trim logic's OpenROAD flow were read, before either was written, by one
reviewer who had no part in them. The reviewer worked each case at tt with short decks and a trial flow
outside the project. Every fix below is in the model bench or the flow as built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 28 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - M1
     - The planted circuit fault first proposed, ib_lna and ib_sq swapped at the bias block, moves each
       block's current by about 3% at tt (20.76 against 21.23 uA), so the chain's energy moves by about
       0.2 dB against the 1 dB limit and model_agreement would still pass.
     - high
     - The planted fault is a misspelt net between the LNA and the core (the core's negative input on an open
       net), which the block fits cannot see because each fit deck wires its own block. It moves the chain by
       7.7 dB at tt.
     - fault core_input_open on model_agreement
     - yes
   * - M2
     - A step taken as g_B I_code T treats a DAC code as a floating source at the integrator's input. A code
       adds one unit into sumn alone, at the summing nodes, which are no virtual ground, so that step comes out
       1.5 times the circuit's and the modelled threshold 5.9 mV instead of about 3.9 mV.
     - high
     - The step is read in the model's integrator deck from DAC codes 0 and 31 at the strobe, with the DAC,
       phase block and comparator in place. Every current is defined as differential (positive output less
       negative), and a floating bench current of I counts as 2 I.
     - model bench prints dac_step_mv at every corner; a unit test of the bench current's charge
     - yes
   * - M3
     - The noise of the two windows used g_B for both, while a charge reads more in window A than in window B
       (0.677 against 0.609 mV/fC in the model's integrator deck at tt, and 19.5% apart in core_windows). White
       noise then comes out low in sigma, and slow noise, which equal windows would cancel, is left out.
     - medium
     - The window response is T^2 sinc^2(fT) times the squared magnitude of g_B e^(-j 2 pi f D) less g_A,
       with both fitted gains.
     - unit tests: white noise over two windows gives S T (g_A^2 + g_B^2)/2 in both orders, and equal windows
       cancel a slow current
     - yes
   * - M4
     - The bit error rate took the trim error with one sign for zeros and ones, which helps every one, and the
       threshold could lose the error twice.
     - medium
     - The threshold is three steps, and the error's magnitude counts against the zeros and against the ones.
     - unit test of the error rates with the error of either sign
     - yes
   * - M5
     - The run time left out the fault's rerun of the model at tt and offered no cut, in a run already over
       its budget.
     - medium
     - The transistor chain runs at tt alone, with 9 bits, and the block decks are short. Measured at tt: 6.3
       minutes, of which the transistor chain takes 3.8; the other corners 2.5 to 3.3 minutes. The 400 mV
       pulse is kept, so the strong ones are compared too, although past the linear swing they are only
       reported.
     - the core-minute table of the whole run (design notes)
     - yes
   * - M6
     - The antenna's resistance sits at the corner temperature in a noise run, so an LNA with 5 dB of noise
       figure at 290 K reads 5.67 dB at slow_cold.
     - low
     - The antenna model keeps its 73 ohm radiation resistance apart from its 2 ohm loss, and the model's LNA
       noise takes the radiation resistance's share at 290 K and the loss at the corner temperature.
     - model bench, LNA deck
     - yes
   * - F1
     - With CORNERS = slow fast the stock flow reports one worst setup and one worst hold slack over both
       corners and names neither, so a reader that needs each corner fails every run.
     - high
     - After the flow, one OpenROAD timing session a corner on the finished design, with that corner's
       Liberty alone, the final constraints and the extracted parasitics. The least of the two is the figure.
     - logic_flow bench; reader tests with cases cut from a run, in both orders
     - yes
   * - F2
     - The detailed router's DRC report is empty after a clean route, so it cannot tell a clean route from a
       missing report.
     - medium
     - The violation count is read from the router's own metrics, the flow must exit with success, and each
       run starts from an empty build/flow.
     - logic_flow bench; reader tests of a missing metric and a garbled number
     - yes
   * - F3
     - The flow on 8 threads takes 8 cores from a CI that counts core-minutes, and the platform's tracks
       doubled its routing time (4.3 minutes on one thread).
     - medium
     - One thread, with the track pitches and layer adjustment that follow the cells: about 2 core-minutes.
     - the core-minute table of the whole run
     - yes
   * - F4
     - RST_N was constrained to neither revision's release, and DUMP falls as RUN rises at the release, so the
       DUMP-clocked registers see their reset end on their own clock edge. DUMP also falls as early as 36 ns
       into the bit at fast_cold.
     - low
     - RST_N's input delay spans both releases (31 to 43.5 ns), the release on DUMP's edge is a written
       exception (no DUMP register changes there, because the parity still equals the null's), and the
       BITCLK-to-DUMP paths lose the 9 ns of DUMP's early fall.
     - logic_flow bench (flow_setup, flow_hold)
     - yes

Checked and found sound in this reading: the cross term of the LNA's noise with one-sided densities, the window
transfer for T = 6 ns and D = 25 ns, the comparator's noise bandwidth of 1/(2 T_int), the comparator's offset of
1.93 mV sigma from the pair's area, the operating point and noise run of the integrator with window B
conducting, the read_slang synthesis (247 cells, 36 flip-flops), and the budgets of the DAC code (12.5 ns) and
the squarer code (5 ns).

Fifth review: power-up
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 28 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - P1
     - RST_N released 50 ns after VDD at slow_cold: weak ones after 400 mV ones missed, squarer null one code
       off until the next reset.
     - medium
     - Datasheet wait of 1 us before the release.
     - make powerup, outside CI
     - yes
