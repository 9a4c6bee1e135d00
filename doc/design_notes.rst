Design notes
============

Each entry is a design failure met while building the receiver, with its cause and the fix now in the design.

Model and trim logic
--------------------

These notes come from building the receiver's model, the trim logic's bench and its OpenROAD flow on the
second revision. The model's figures below are from the whole run of 2026-12-23 at 07:57 (commit 1dde39d)
unless an entry names another run. Signoff sim of the model bench at every corner on commit a64f149 gave the
same figures.

- **Model integrator deck at slow_cold.** With a diode load on ib_lna, which no block of that deck uses, the deck
  found no operating point at slow_cold (gmin and source stepping and the transient operating point all failed,
  with trouble at node sqn). It converged with the diode taken out, and also with the wire loads taken out, so
  the failure is a matter of Newton's path rather than of the circuit. The dac bench leaves ib_lna open and
  converges at every corner, so the model's deck now does the same.
- **Core noise above the integrator's band.** The first integral of the core's input-referred current noise over
  1 kHz to 100 GHz gave 21.9 mV rms at the comparator at tt, 21.8 mV of it above 10 GHz. There the
  input-referred density is the OTA's voltage noise over a transimpedance that falls faster than 1/f, not a
  current that the windows integrate. The model now integrates it only up to the frequency at which the
  transimpedance falls 6 dB under the integrator's 1/f line (631 MHz at tt), which gives 1.17 mV rms (a .noise
  estimate). The squarer's own current noise into held outputs gives 0.88 mV of it. The OTA's noise sampled
  at the strobe and the dump's kT/C are not in this estimate.
- **The windows' ripple on a logarithmic grid.** The response of the two windows ripples with a period of
  1/D, 40 MHz, while the .noise runs step 12% a point, 12 MHz at 100 MHz. Integrated on that grid the core's
  noise read 1.09 mV rms at tt in the whole run of 06:36. The density is now interpolated onto 0.4 MHz steps
  above 1 MHz, which gives 1.17 mV, and a unit test checks white noise on a coarse grid against S T
  (g_A^2 + g_B^2)/2.
- **A DAC code lowers the reading.** The first model run read the DAC step as -1.06 mV, so its threshold came out
  negative and every zero read as an error. A higher code raises the threshold, so the step is now code 0 less
  code 31, over 31, and a step of the other sign stops the bench.
- **The model against the transistors.** At tt the transistor chain (antenna, pad, LNA, core, DAC, comparator
  and phase block, codes held by the bench) read the 20, 40, 100 and 400 mV pulses as 7.456, 29.715, 175.55 and
  460.83 mV at the comparator, and the model as 7.538, 29.792, 165.12 and 431.84 mV. The 400 mV pulse lies past
  the integrator's linear swing (0.25 V, reached at 120 mV) and is not judged, so the energy error is 0.27 dB,
  at 100 mV.
- **No amplitude reaches a bit error rate of 1e-3.** The threshold of three steps less the largest trim error
  of 1.5 mV leaves the zeros 0.7 to 1.6 sigma from it (tt: steps of 1.06 mV against 1.18 mV rms of noise;
  slow_cold: 0.74 mV and 0.98 mV rms; slow_hot: 1.08 and 1.07; fast_cold: 1.13 and 1.35; fast_hot: 1.08 and
  1.25), so the zeros alone keep the bit error rate between 2.6% (slow_hot) and 11% (slow_cold) whatever the
  amplitude, and the stretch row has no figure. With a centred trim the zeros alone give 0.06% (slow_hot) to
  0.6% (slow_cold), so slow_hot alone reaches 1e-3, from about 25 mV. This is the zero margin of the noise
  review, and the next revision sizes the step from the noise.
- **Model records outside CI.** benches/model_sweep.py, as ``make model-sweep`` runs it, on the tt folder of
  the model runs swept 999 amplitudes 1 mV apart. The linear swing ends at 122 mV. No amplitude reaches a bit
  error rate of 1e-3 at tt, with a centred trim (the zeros alone give 3.5e-3) or with the largest trim error of
  1.5 mV. Counted over 10^6 zeros and 10^6 ones a point with Gaussian noise at the model's sigma (seed
  20261223), the rates agree with the Gaussian tails: zeros 3.51e-3 against 3.50e-3 with a centred trim and
  7.72e-2 against 7.71e-2 with the 1.5 mV error, and 20 mV ones 1.0e-4 against 1.1e-4 and 7.72e-3 against
  7.73e-3. The count checks the tails' arithmetic only, since the noise is drawn from the same sigma. Before the
  finer noise grid (commit 3f8647d), the same sweep put a centred trim at 1e-3 from 20 mV.
- **Logic bench, what it cannot see.** The bench ran 272 cases in 9,110 bits with no failure, and the planted
  fault (the squarer null on DUMP's rise) gave 3,264. Slips tried on copies of the logic were caught, except a
  one-flop TRIM_EN synchronizer, whose only effect at zero delay is one bit less latency. In Icarus 13
  ``$isunknown`` of a concatenation reported known values as unknown, so the reset test uses reduction XOR.
- **Flow, one parasitic corner.** The stock flow extracts one SPEF, and both timing sessions use it, so the slow
  and fast corners differ in their Liberty but not in their wiring. The trim_en false path leaves one endpoint
  (enable_meta) unconstrained, which the session's log lists. The detailed router took four passes (95, 78, 33
  and 0 violations). The plan's blocks table gives about 70 flip-flops for the trim logic, and synthesis gives 36.

Chopped reference window
------------------------

These notes come from the revision that chops the OTA in window A, nulls the squarer after every reset,
self-times DUMP and counts the level plan in threshold steps.

- **DUMP from kit delay cells.** Six sg13g2_dlygate4sd3_1 in a chain gave a DUMP of 2.1 ns (phase bench, tt),
  about 0.35 ns a cell, so 19 cells would be needed for 6.5 ns. Two starved inverters, each loading a 41 fF
  cap_cmim through a 0.3/4 um NMOS, now set the length: 6.6 ns at tt and 3.8 (fast_cold) to 11.6 ns (slow_hot)
  in the phase bench of the whole run, which leaves 5.7 ns before window A at slow_hot.
- **DUMP swallowed at slow.** The first starved stages had starved PMOS too, so the chain recovered in 26 ns at
  tt and 43 ns at slow_hot (stage test). The next decision comes 31 ns after the previous DUMP ends, and a
  chain that has not recovered leaves the next DUMP out. The PMOS of each stage is now a plain 1/0.13 um device,
  and the chain recovers within 1 ns at every corner.
- **Window match with the hold gate.** Window B passes a three-input gate for the hold of the squarer null and
  window A a two-input one, which made window A 57 ps longer (phase bench, tt). Both windows now pass a
  sg13g2_nor3_1, and the mismatch is 0.6 ps.
- **Coarse time steps in the phase bench.** With a 0.5 ns step limit ngspice stepped 0.2 ns across the DUMP and
  CHOP edges and read the chopper 0.05 ns after DUMP. The phase bench now limits the step to 0.1 ns and reads
  0.54 ns.
- **Phase bench read past its own run.** Shortening the phase bench to 215 ns left its window-length measure
  on the third window B, at 227 ns, so in the whole run every phase row had no value and the planted chopper
  fault had nothing to catch. The bench now measures the second window of each kind, and all four phase rows
  are met at the five corners (signoff sim after the fix).
- **Trapezoidal integration.** The trapezoidal method took about a quarter fewer timepoints than gear in the
  trim bench with the same readings, but it stopped rx_weak at 1.5 us with a time step too small at the CLK
  node, and 4 of the 30 trim samples of the whole run likewise. The rx decks keep gear, and the trim bench
  repeats a failed trapezoidal run with gear; two samples still find no operating point with either.
- **First bit after reset in the drawn core's bench.** The first bit after the held DUMP settles differently
  and put slow_hot 4.1 to 5.5 dB out, so core_alone runs one bit that is not measured before the fit.
- **A decision flag from a flop.** The first self-timed comparator set a dfrbp flop on the decision. An SR latch
  of two NOR gates cleared by STROBE does the same with 10 devices instead of 34, which matters in the trim
  bench's 30 samples.
- **Threshold DAC steps half their size.** With 0.12 uA sources the DAC's code step read 1.46 mV where 2.7 mV
  was expected, and the trim bench's test current likewise read 60% of its value (trim bench, tt, first
  receiver's OTA). With an ideal amplifier in place of that OTA both read within 2% of their value, so the
  loss is the OTA's finite gain and bandwidth at the summing nodes (see the two-stage OTA below).

- **OTA gain against bandwidth.** A single folded-cascode stage cannot hold 60 dB here: at 1.08 V with VCM
  near 0.66 V the two stacked PMOS keep about 0.29 V at +0.125 V a side, and NMOS gm/gds is only 25 to 45 even
  at long L (device sweeps, tt and slow). The OTA became a folded-cascode first stage with a PMOS
  common-source second stage and Miller compensation (Cc 2 pF, Rz 900 ohm), which gave A0 of 71 dB at tt and
  66.5 dB at slow_hot over +-0.25 V (ota_loop). Its loop crossover with the window open fell from 152 to
  47 MHz, so the summing nodes are a poor virtual ground: a third of the squarer's swing appears on them,
  the DAC's code step reads 1.04 mV where 2.1 mV was drawn (trim bench, tt), a fixed current reads 18.5% less
  in window B than in window A (core_windows, tt), and core_law reads 3.7 dB of law error at tt (below).
  Putting the first receiver's single-stage OTA back behind the same choppers gave 11.6% and 0.88 dB
  (uncalibrated drive) but only 40 to 45 dB of gain, so neither meets every row. The two-stage OTA is kept,
  because the drawn core holds it. The open items are listed in signoff/pending.
- **Two-stage OTA, common-mode latch.** The operating point settled with both outputs and inputs at 0 V: the
  fixed part of the fold current held the first stage high and the second stage off. The fixed fold part is
  now 3 units against 6 of the first-stage sink, the rest coming from the CMFB part.
- **Two-stage OTA, margins.** The Miller loop had 30 degrees with its output pole near 460 MHz; Cc 1.5 to 2 pF
  and Rz 500 to 900 ohm gave 66 degrees at tt. The CMFB diode drove 0.45 pF of fold gates (47 degrees);
  shorter CMFB devices gave 59.9 degrees at tt, still 0.1 degree short.
- **No operating point at the cold corners.** ota_loop finds no operating point at slow_cold and fast_cold
  with the comparators as load, while each part alone converges. Node sets on the comparators' latches and
  the integrator's nodes did not help at slow_cold. Open.
- **Exactly balanced comparator.** A bench without mismatch gives the comparator exactly zero input in every
  empty bit once the two windows cancel, and ngspice then stops with a time step too small while the latch
  stays balanced (core_windows and dac, tt). Such benches add 2 nA into one summing node, or keep the DAC's
  rounding unit on, which moves every reading alike. The comparator also got a decision timeout, so that a
  balanced input in silicon cannot hold off DUMP.
- **Square law above 32 mV.** With the drive calibrated at the squarer's pins, core_law reads each step of
  amplitude within 0.6 dB of square law up to 50 mV, and the 80 mV burst 2.1 times too high (tt). The squarer
  alone, loaded by 2.5 kohm into a held VCM, follows square law within 0.02 dB to 80 mV (squarer bench, tt),
  so the excess comes from the integrator's input at large swings. Not found yet.
- **Layout, for the drawn core.** The PCell PMOS marks its bulk pin on the substrate layer over a source or
  drain, which Magic reads as a substrate tie, so every PMOS is flattened and that marker removed. Signal
  nets routed through the trunk fields took 50 to 80 fF and cut the squarer's gain by four; the coupling
  capacitors now sit beside the pair and the quad. R_in beside the window lines took 14 fF each and gave a
  44 mV baseline; the switches now face away from them. The rest were rule fixes (contact overhang, minimum
  metal area, the 5 nm grid, latch-up tap distance).
- **Latch-up taps in a row whose halves differ.** Taps chosen from both ends of a row towards the middle
  assume a symmetric row. The squarer's bias row has two 36 um stack devices near its middle, and there the
  mirrored choice left runs of 40.7 and 53.9 um between taps, with parts of N+ active over 20 um from any tie
  (LU.b), which the kit's deck does not flag. The layout script now walks each row after the mirrored choice
  and puts a tap where a run of several devices passes 38 um; the bias row has two more taps (whole run of
  2026-12-24, 20:14: DRC, LVS and extraction clean, square_law unchanged).
- **Drawn core without the clear.** The first whole run with the clear had it in the schematic only, so the
  drawn core's LVS failed (22 devices short) and the planted layout fault had nothing to catch. The clear is
  now drawn: its three transmission gates in an NMOS and a PMOS row, each gate in two halves mirrored about
  the axis, and the four delay cells, the NOR and the inverter in a row of their own. The NOR's B input runs
  down to the band below its row, because its via and the output's upper via share a column. The drawn core
  then has zero DRC errors and an LVS match (signoff run of the drawn core).
- **Trim bench without a cell.** The faster comparator no longer uses sg13g2_buf_1, the cell lists of the trim
  and skew benches named only the project's blocks, and the tester's code drivers are sg13g2_buf_1, so in the
  whole run every trim sample stopped with "unknown subckt". Both lists, and the drift bench's, now name it.
- **Phase bench under the chopper fault.** In the whole run the copy whose chopper flop is clocked on the wrong
  DUMP edge stopped at fast_cold with a time step too small in the early copy's reset flop at a CLK edge, so
  the fault gave no figure and was not caught. A 1 Tohm shunt on every node lets that run step on (0.35 ns of
  chop margin for the design, -3.45 ns under the fault, signoff sim at fast_cold), and the four phase rows read
  as before at all five corners.
- **Operating point at the cold corners.** At slow_cold the receiver, core_law and dac benches found no
  operating point: Newton, both gmin steppings, source stepping and the transient operating point all ended
  with NaN on every node. We bisected the core_law deck at slow_cold, operating point only. The bias block
  alone converges; the integrator alone, with its inputs held at 0.65 V, the DUMP state and the bias block,
  does not; with an ideal 0.3 mA source in place of the OTA's tail it converges. In the dump state the tail
  turns the output common mode, fed back to the inputs, into fold current, which is a positive loop inside
  the CMFB (see the common-mode return ratio above), and the tail's conductance at 1.08 V and -40 C is the
  likely cause. Settings that did not help: a node set of 0.6 V on IBIAS (with it ngspice crashed on the
  bias block alone, which converges without it), gmin of 1e-10 and 1e-9, gminsteps=0 with noopiter, and node
  shunts of 100 Gohm and 1 Tohm. A 10 Gohm shunt on every node (0.1 nA at 1 V; over a 6 ns window under 1 aC against
  the 600 aC of a step) converges at slow_cold, and rx_mixed at tt moved by 0.013 mV with it (least margin
  2.113 against 2.126 mV). The receiver, trim, dac, core and chain benches now set it.
- **Time step at DUMP's falling edge.** With the operating point found, core_law at slow_cold stopped with a
  time step of 1e-21 s at 367 ns (318 ns in a copy that saved more vectors), as the comparator's second
  starved DUMP stage switched, and dac at 567 ns. On core_law to 400 ns, trtol 1 (the value ngspice forces in
  the decks with the trim logic) got through for 2.2 times the timepoints and chgtol 1e-16 for 3.4 times;
  maxord 2 did not, and reltol 1e-4 lost the operating point. core_law, core_alone and dac now set trtol 1 and give figures at slow_cold (1.63 dB and 0.96 mV) and
  core_law at fast_cold (3.93 dB). The dac bench at fast_cold still finds no operating point: with ideal
  resistors in place of every rsil it still ends in NaN, so the NaN comes from the transistor models, and
  only a 100 Mohm shunt (10 nA at 1 V, too much for the DAC's sources) converged. rx_mixed at slow_cold finds
  its operating point and stops at 1.07 us. With the shunt, core_law and core_windows also stopped at tt (at 65 ns)
  under the default trtol of 7, so core_windows sets trtol 1 too (18.4% at tt, as before). The same shunt in
  ota_loop left its tt figures unchanged but still ran past 25 minutes at fast_cold, so ota_loop keeps its
  1 Tohm shunt and fast_cold stays open.
- **Squarer null against a half-code offset and a forced code.** ``make offsets`` runs outside CI. With 90
  extra 0.5/2 um trim fingers into outp, which put the null at 9.5 codes, the search ended on code 9 at tt and
  at slow_hot (0.5 codes, as the review asks), and the output after window A was 3.47 mV at tt and 1.56 mV at
  slow_hot against one planned step of 2 mV. A tt part forced to squarer code 33 instead of its own 32 moved
  the offset before trim by 1.91 mV, against the review's 0.8 mV (signoff sim of the offsets bench at tt and
  slow_hot). One code is 1.2 uA of the +-38 uA span, so a code moves the null by about 1.9 mV at tt, and the
  rounding unit leaves up to half of that. 0.8 mV a code with six bits would leave a span of about +-16 uA,
  under two sigma of the squarer's offset; five sigma at 0.8 mV a code needs about 170 codes, eight bits.
- **Square law read through coarse time steps.** core_law's bursts are 4.5 GHz carriers under a 0.7 ns
  Gaussian, and ngspice's error control stepped through them at up to the 1 ns step limit. The readings then
  moved with settings that should not matter. At tt the schematic core read 3.70 dB off square law in the
  whole run before this revision's comparator, 5.35 dB with the 10 Gohm shunt and trtol 1 (whole run) and
  6.50 dB with trtol 1 alone; the drawn core read 0.23 dB with the shunt alone, 2.63 dB with trtol 1 alone
  and 10.24 dB with both (whole run; the others signoff sim at tt). A 20 ps step limit over the whole run gave
  0.29 dB, reltol 1e-4 0.79 dB and trtol 0.3 2.10 dB. A PWL source on a node of its own, with a corner every
  20 ps over three sigma either side of each burst, makes those corners breakpoints, so the carrier is
  stepped finely and the rest of the bit is not: the schematic core then reads 0.24 dB at tt in 3.4 minutes,
  and the drawn core 0.45 dB. The earlier notes of a law error at large bursts and an excess from the
  integrator (the square law above 32 mV, and the figures in the two-stage OTA note) came from the coarse
  steps. The rx and drift decks carry their pulses through the LNA, and trtol 0.5 against 1 moved their
  readings by 0.2 mV on the weak ones and 0.9 mV on the 400 mV ones (the notes on run length), so they keep
  the closed form alone.
- **Squarer null runs read past their end.** The first offsets runs stopped with "only 12 bit starts after
  reset, 13 needed": the search run ends 3 ns after TRIM_DONE's bit starts, and the bench read that bit, which
  has no end in the run. It now reads the bit before, long after the null's final code.
- **Power-up in place of an operating point.** A VDD ramp over 5 ns with ``uic`` skips the operating point,
  but core_law at slow_cold then read the squarer's outputs at VDD and VCM at 0.38 V at 80 ns: the bottom
  pair's and quad's gates charge through 0.15/1 um PMOS pseudo-resistors, which at -40 C take far longer than
  a bench can run. The AC calibration also ran at VDD = 0. It is not used.
- **No operating point at fast_cold with the windows closed.** The dac bench at fast_cold found no operating
  point (NaN on every node) with CLK high at time zero, and converged with CLK low. In reset with CLK high both
  windows are closed, so the summing nodes reach the rest of the circuit only through the dump switches and the
  OTA in unity feedback. That state exists and holds: started from the node voltages of the window-A state,
  Newton converges in it, and a transient of it kicked by 1 uA for 2 ns returns to within 0.1 uV (fast_cold,
  integrator, squarer, bias and comparator, operating point only). From ngspice's own start it ends in NaN, and
  the same happens with any load on the outputs (a 0.15/10 um diode, or the comparator's input pair), with gmin
  up to 1e-9, gmin or source stepping of 50 to 100 steps, itl1 of 1000, or 10 Mohm from each summing node to
  VCM; only a 1 Gohm shunt on every node helped in the small circuit and not in ota_loop. The phase block now
  gates the windows' clock with RST_N, so window A conducts for as long as RST_N is low and the summing nodes
  see R_in at the operating point; after the release the windows follow CLK as before, and RUN still holds
  DUMP for two more CLK edges. The dac bench at fast_cold then reads a largest step of 1.213 mV (signoff sim at
  fast_cold). The phase bench's window widths are now read after 100 ns, because window A no longer toggles in
  reset.
- **ota_loop at fast_cold.** ota_loop sets its states with ideal sources, and in the dump states the
  operating point failed as above, so each of its analyses retried Newton, gmin and source stepping and the
  run met CI's 30-minute time-out. Its control block now falls back on a transient operating point that steps
  5 ns over 10 us; 500 ns left the squarer's outputs 84 mV off, 3 us within 7 uV, and 1 ns steps over
  10 us gave the same point within 1 uV, while 10 ns steps failed. Corners whose operating point converges
  never reach it, and tt reads as before (58.2956 degrees of CMFB margin in both). At fast_cold it now reads
  53.6 degrees of differential margin, 45.2 of CMFB margin, 73.8 dB of A0 and 8.0 mV of output common-mode
  error (signoff sim at fast_cold, 1 ns steps).
- **A decision at the release.** In reset the strobe flop's was_b output was high, so STROBE followed CLK,
  and as RUN rose with CLK high the comparator decided on the held integrator's balanced outputs and started a
  DUMP that no window preceded. That DUMP also clocked the chopper flop. was_b is now the flop's Q, fed from
  next_b, so it is low in reset and the first strobe follows the first window B. The trim logic ignored that
  DUMP (its parity acts only after the first BITCLK), so the search is unchanged.
- **DUMP from a bias current, tried and taken out.** The DUMP timer's starved stages are NMOS of 0.3/4 um
  with the full supply on their gates, so DUMP lasts 3.8 ns at fast_cold and 11.6 ns at slow_hot (phase
  bench, whole run of 18:17). The clipped integrator's residue falls with the DUMP length as a tail of about
  1.2 ns: held for 30 ns at tt, ota_recovery read 545 mV after 1 ns, 98 after 2, 4.4 after 5, 0.62 after 8,
  0.11 after 10 and 0.003 mV after 15 ns (signoff sim at tt, a copy of the bench). Each stage was made to
  discharge its 41 fF through a copy of a 5 uA branch of the bias block (a new bias output and comparator
  pin), so that its delay is C times the inverter threshold over that current. DUMP then lasted 9.7 ns at tt
  and 9.2 (fast_hot) to 11.8 ns (slow_cold), 6.0 ns before window A at slow_cold, and ota_recovery, held for
  the shortest DUMP of each supply, read 0.16 mV at tt, 0.010 at fast_cold, 0.003 at fast_hot, 2.35 at
  slow_hot and 61.7 mV at slow_cold (phase and ota_recovery, signoff sim at each corner). But ngspice stopped
  with a time step too small near the end of a DUMP: rx_mixed at fast_cold at 116 ns with the switch between
  the timing node and the source, at 219 ns with the switch at the rail, at 570 ns with 5 fF wire loads on the
  nodes between them, at 419 ns with a 150 fF capacitor on the bias node as well, and at 120 to 271 ns with a
  100 kohm filter, an ideal 5 uA source, or 0.5/4 um sources; the dac bench stopped at tt and at fast_cold, and
  trim samples at tt in both methods. The same decks with the supply-starved stages ran to the end. The timer
  was taken out again, so clipped_recovery keeps the figures of the whole run; a timer that holds DUMP near
  10 ns at every corner and that ngspice steps through is left for the next revision.
- **Drift of a trimmed part.** ``make drift`` (10 mismatch samples, trimmed at 27 C and 1.2 V, then W 0 W 0
  at 1.08 V and W 0 W 0 after a step to 1.32 V, at -40 and at 85 C, signoff sim of commit e01be65) now finds
  the operating point at -40 C as well, but every sample fails: 1 to 6 errors a sample, least margins from
  -3.0 to -59.4 mV against 3 mV, trim codes 17 to 27. The squarer null reruns after each reset and lands on the
  code found at 27 C or the next one. Two failures show in the readings at the strobe. At the low
  supply a 20 mV one and a zero differ by only about 7 mV at the comparator, and the level between them moves
  by 5 to 10 mV from 27 C to -40 or 85 C (sample 2 at -40 C: ones +6.3 and +6.0, zeros -1.0 and -1.0 mV; sample 7:
  ones -8.4 and -8.3, zeros -10.2 and -10.1 mV), so the code trimmed at 27 C no longer sits between them. After
  the step to 1.32 V every bit of sample 7 at -40 C reads +24 to +59 mV, ones and zeros alike, so the supply
  step itself moves the integrator's output by tens of millivolts for several bits. A zero-to-one spacing of
  about 7 mV cannot hold a threshold trimmed at one temperature; the level plan's 8 steps at tt, and a
  common-mode path that holds the summing nodes through a supply step, are what the row needs. drift_row stays
  in signoff/pending.
- **Trim sample stopped at the end of a DUMP.** In the whole run of 23:54 trim sample 3 stopped with a time
  step too small in the trapezoidal run and then in the gear run at 315 ns, at the end of a DUMP, so
  threshold_error had no figure for it and the receiver's configuration ended SIGNOFF FAIL. It ran to its end
  in the whole run of 18:17, before window A was made to conduct in reset. Gear at a 0.5 ns step limit stopped
  at the same point; the trapezoidal method at a 0.5 ns step limit ran to the end and read a threshold error of
  0.166 mV, an offset before trim of -10.28 mV, and rooms of 28.25 mV below and 3.83 mV above (a copy of its
  deck). The trim bench now repeats a run that both methods stop with that third setting.
- **Crossing runs.** ``make crossings`` ran each block's shortest bench at the four crossings of
  benches/offline.toml (ss at 1.32 V and -40 C, ff at 1.08 V and 85 C, ff MOS with wcs passives at 1.08 V and
  85 C, ss MOS with bcs passives at 1.32 V and -40 C; signoff sim of commit e01be65, squarer, phase and
  core_windows repeated one run folder a corner because the make target keeps only the last). The lna bench
  meets both rows at all four (S11 -8.24 to -9.59 dB, noise figure 3.62 to 4.93 dB). The squarer follows square
  law within 0.07 dB with its output common mode 14 to 20 mV from VCM. The phase bench places window A first
  after every release, the windows match within 1.52 ps, DUMP lasts 4.98 to 8.47 ns and ends 9.8 to 13.3 ns
  before window A, and the chopper keeps 0.51 ns. ota_loop reads a differential margin of 60.4, 62.9 and 60.8
  degrees and 44.8 degrees with ss MOS and bcs passives, and a CMFB margin of 63.1 at ss and 1.32 V, 50.0 at ff
  and 1.08 V, 59.8 with wcs passives and 47.2 degrees with bcs passives. core_windows reads 18.1, 17.5, 17.4
  and 16.3%, as at the five corners. No block stops working at a crossing; the misses are those of pm_ota,
  pm_cmfb and core_windows at the corners, and they are listed with them in signoff/pending.

Rows open after this revision
-----------------------------

Each row below is still missed at some corner. The figures are from the whole run of 2026-12-22 at 23:54 (commit
2e0395e; the run of 2026-12-23 at 01:00 gave the same for these rows) unless they name
another run; the attempts are the notes above and in the sections that follow, in the order they were made.

- **decode_mixed and mixed_margins.** Best: no errors at tt, slow_hot and fast_hot, 4 at fast_cold (zeros
  after a 400 mV one, zero margin -0.80 mV); least margin 1.99 mV at tt; slow_cold now runs to its end with no errors (least margin 1.98 mV), and slow_hot's least margin is 0.30 mV. Attempts: the
  OTA clear (tt went from 4 errors to none, fast_cold kept 4); DUMP from a bias current (recovery within
  0.01 mV at fast_cold, but ngspice stopped in the rx decks, taken out); a gain stage in the LNA for the level
  plan (16.7 dB but a noise figure of 5.19 dB, not kept). The zeros fail because the integrator keeps 3.7 to
  4.4 mV of a clipped window after fast_cold's 3.8 ns DUMP (ota_recovery).
- **pm_ota.** Best: 62.9 degrees at tt, 39.9 at slow_cold and 53.6 at fast_cold. Attempts: shorter fold
  sources with output capacitors (53 to 62 degrees); an input chopper three times wider (slow_cold from 16 to
  26 degrees, not kept); cascode compensation into the fold node (unstable); a Miller OTA with a strong output
  stage (61 degrees at tt, 41 to 51 at fast_cold, and A0 under 60 dB at slow_hot and fast_hot). At slow_cold
  the switches near VCM lag 14 to 38 degrees at 100 MHz.
- **pm_cmfb.** Best: 58.3 degrees at tt and 45.2 at fast_cold. Attempts: the first CMFB through the NMOS
  sinks (a pole near 500 MHz); a CMFB diode onto the PMOS fold sources (47 degrees); shorter CMFB devices
  (59.9 degrees at tt). The common-mode return ratio of the dump state holds a positive loop through the
  tail's output conductance, so its reading is not a plain margin; a common-mode loop closed around each stage
  is the proposed next step.
- **core_windows.** Best: 19.5% at tt, 13.3% at fast_hot. Attempts: the single-stage OTA behind the same choppers (11.6%, but
  40 to 45 dB of gain); the two-stage Miller OTA (18.4%); a Miller OTA with a strong output stage, whose window
  loop crossed at 63 MHz instead of 36 MHz, not kept for its gain and margins. The charge of window B has not
  reached C_f at the strobe.
- **clipped_recovery.** Best: 2.01 mV at tt and 72.1 mV at slow_cold. Attempts: none (9.6 mV at tt); the clear
  of the Miller nodes without the output short (61 mV at tt) and with it (1.99 mV); DUMP from a bias current
  (0.16 mV at tt, taken out because ngspice stopped at DUMP's end).
- **square_law of the drawn core.** Best: 0.45 dB at tt and 5.33 dB at slow_cold (extracted). Attempts: the
  coupling capacitors moved beside the pair and the quad, R_in moved away from the window lines, and the bursts
  stepped at 20 ps; each cut the error at tt and the other corners, none at slow_cold, where the drawn
  squarer's gain falls to about half. No attempt aimed at slow_cold alone has been made. The readings of
  the whole run of 23:54 show where the error sits: at slow_cold the 80 mV burst reads 3.99 mV against 6.95 at
  tt (57%), the 20 mV burst 0.208 against 0.441 mV (47%) and the 8 mV burst 0.012 against 0.064 mV (19%), so
  the small bursts lose far more than the large ones, as a fixed loss of a few tens of microvolts a burst
  would, and the schematic core at slow_cold keeps the law within 0.39 dB.
- **drift_margins and drift_errors** (outside CI). See the drift of a trimmed part above.

Power-up
--------

- **A release soon after power-up.** The squarer biases the gates of its quad and bottom pair through 0.15/1 um
  PMOS in triode, hundreds of kilohms each, so they charge slowly after VDD rises, slowest at slow_cold. In make
  powerup (commit 1563395, slow_cold, VDD from zero in 5 ns, threshold code 19 trimmed at that corner, a 20 mV
  one after each 400 mV one from the first data bit) a release of RST_N 50 ns after VDD found VCM at 0.23 V
  against 0.53 V settled and the squarer's outputs at 0.49 and 0.07 V against 0.55 V. The null ended on squarer
  code 31 against 32 from a settled start, and 2 of the 4 weak ones were missed. A release after 100 ns missed 2
  and after 200 ns 1, with the squarer's outputs still near 1 V at bit 0. After 500 ns there were no errors, but
  the outputs sat 0.13 V above their settled level and the weak margin was 0.25 mV lower. After 1 us and 2 us the
  run matched the settled start (one margins 3.27 and 3.34 against 3.26 mV, zero margins 2.00 mV, code 32). The
  datasheet asks for RST_N to stay low at least 1 us after power-up, and the run stays as make powerup with its
  two rows in benches/offline.toml, outside CI.

LNA
---

- **Gain short of plan.** Loads sized for 16 dB at low frequency gave 11.5 dB at 4.5 GHz, because each output
  sees about 150 fF (the squarer's input is about 107 fF a side). A cascoded common-source stage reached
  13.1 dB at tt but starved at slow_hot. The gain of each side at 4.5 GHz is bounded by its transconductance over
  its output capacitance, and the common-gate side is held near 10 mS by the input match. We settled at about
  13 dB and carry the shortfall in the level plan.
- **Wide single-finger PMOS.** A 35 um single-finger PMOS mirror gave about a third of its expected current and
  starved the common-gate replica. Every PMOS copy is now built from 4 um fingers.
- **Replica finger width.** NMOS current per micron depends on finger width (36.6 uA/um at 2 um against 48 at
  8 um), so a narrower replica was about 20% off. Each replica is now exactly one finger of its main device.
- **Cascode at slow_hot.** A cascode with its gate at VDD left the common-source stage about 0.3 V at 1.08 V while
  the rsil load dropped 0.66 V, so the stage went into triode and lost 2.7 dB. The cascode was dropped and the
  common-source width trimmed from 80 to 64 um to pay for the Miller capacitance on the pad.
- **S11 at slow_hot.** The input conductance falls from 14.8 to 12.0 mS at slow_hot (rsil up, mobility down). It
  is now set to about 15 mS at tt.
- **Source noise temperature.** An instance ``temp=`` on a resistor makes ngspice compute its noise at 300.15 K
  plus the given value, whatever ``.temp`` is. The lna bench takes the source resistor's own noise out and adds
  4kTR at 290 K in its place. rsil was checked to make thermal noise in ``.noise``.

Integrator
----------

- **Mirror finger width.** The tail and the unit mirror device had different finger widths, so the ratio was off
  and the output common mode moved 130 mV. Every mirror family now uses one finger width (4 um NMOS, 3 um PMOS).
- **First CMFB on the NMOS sinks.** It went through two mirrors, which left a pole near 500 MHz and too little
  range (70 to 140 mV of common-mode error). The CMFB pairs now drive a diode whose gate sets part of the PMOS
  fold sources.
- **Cascode bias at slow_hot.** A diode sized with no margin set the PMOS cascode gate at 0.14 V, which pushed the
  cascodes into triode. It is now 0.8/0.4 um.
- **Differential phase margin of 53 to 62 degrees.** A fold-node pole near 0.8 GHz came from wide L = 0.5 um PMOS
  sources. They are now L = 0.3 um, with 0.22 pF from each output to ground and 0.38 pF across the outputs.
- **Window switch at slow_cold.** The transmission gate was about 1 kohm near 0.65 V, so its PMOS was widened
  to 40 um.
- **Switch phase in the OTA loop.** The loop gain of the two-stage OTA, split node by node in the dump state,
  shows the output chopper, the dump gate and the input chopper lagging 9, 6 and 17 degrees at 317 MHz at tt,
  and 60 degrees together at 700 MHz. At slow_cold they lag 14, 9 and 38 degrees already at 100 MHz, because
  every transmission gate near VCM is within tens of mV of both thresholds at 1.08 V and -40 C. Above the
  R_in corner the summing node carries about 580 fF against the 300 fF of C_f (feedback factor -9.3 dB at tt),
  so the dump loop of a Miller OTA crosses about three times higher than the window loop. A window crossover of
  300 MHz would put the dump loop near 0.9 GHz, where the switches alone take 60 to 70 degrees. An input
  chopper three times wider gained 4 degrees at tt and moved slow_cold from 16 to 26 degrees, so it was not kept.
- **Cascode (Ahuja) compensation into the fold node.** Cc of 0.6 pF from each output to the PMOS cascode's
  source, with a 0.6 mA output stage, left the dump loop unstable (-51 degrees at tt). The cascode node is not
  low in impedance at these frequencies: 1.5 mS of cascode gm against Cc plus 0.25 pF of fold node puts its
  pole near 280 MHz, under the 700 MHz unity-gain frequency the design aimed at.
- **Miller with a strong output stage.** A 0.5 to 0.6 mA PMOS output stage (gm2 5.6 mS), Cc of 1.0 to 1.5 pF
  and Rz of 500 to 700 ohm gave 61 degrees at 246 MHz in the dump state at tt and a window crossover of 63 MHz
  (106 MHz at 50 degrees), against 36 MHz today. It was not kept. Over +-0.25 V its A0 fell to 55 to 58 dB at slow_hot and
  fast_hot, since the first stage's output sits at VDD less the output device's Vsg, which put the PMOS cascode
  in triode at fast_hot (0.17 V across it against 0.24 V of saturation). The dump loop also kept 41 to 51 degrees at fast_cold, and the clipped
  recovery below got worse (16.7 against 9.6 mV at tt), because the first stage slews at its cascode current
  over the larger Cc.
- **Common-mode return ratio in the dump state.** With the dump closed the output common mode reaches the
  input pair, and the tail's output conductance (165 uS at L = 1 um, tt) turns it into fold current. That
  closes a positive common-mode loop through both stages, of about 170 from the operating-point conductances,
  inside the CMFB loop. The CMFB return ratio that ota_loop reads then starts near -180 degrees with 24 to 26
  dB, and its unwrapped phase depends on which side of -180 degrees the first point falls. The two-stage
  candidates above read about 400 degrees there. With an ideal tail source the same loop starts at 0 degrees
  with 63 dB (tt), and reads 45 degrees. pm_cm_deg of this topology is therefore no plain margin, and the
  present 59.2 degrees comes from the same mixed curve. A common-mode loop closed around each stage would remove
  the positive loop.
- **Clipped integrator after DUMP.** ota_recovery drives 100 uA into each summing node through window B for
  6 ns, then holds DUMP for 10 ns at slow, 6.6 ns at tt and 3.8 ns at fast, and reads the output's distance
  from its level after a long dump. With the present OTA it leaves far more than the 0.5 mV that the decode
  needs (fast_cold finds no operating point):

  ========= ============ ===========
  Corner    Clipped (mV) Left (mV)
  ========= ============ ===========
  tt        740          9.6
  slow_cold 635          76.8
  slow_hot  601          5.1
  fast_cold none         none
  fast_hot  720          269
  ========= ============ ===========

- **OTA clear.** CLEAR, the first 1 to 1.4 ns of DUMP (DUMP less its delay through four sg13g2_dlygate4sd3_1),
  closes a transmission gate across each pair of Miller nodes (firstn and firstp, zn and zp) and one across
  the OTA's outputs, so the compensation capacitors no longer hold the clipped state for the first stage to
  slew back. The short between zn and zp does most of it: without the output short the same bench left 61 mV
  at tt. With the clear, ota_recovery leaves 1.99 mV at tt, 2.56 at slow_hot, 0.80 at fast_hot, 3.74 at
  fast_cold and 71.8 mV at slow_cold (signoff sim, each corner), against the 0.5 mV of the clipped_recovery
  row, which stays pending. At slow_cold every transmission gate near VCM is within tens of mV of both
  thresholds, so the clear barely conducts. rx_mixed at tt now decodes with no errors, where 4 zeros after a
  400 mV one read as ones before (signoff sim rx_mixed tt: least margin 2.11 mV, the one margin).

Threshold DAC
-------------

- **Bit weights.** The first DAC made its bits from single devices of 1, 2, 4, 8 and 16 um at mixed finger
  widths. The dac bench (tt, schematic) gave an LSB of 1.31 mV, bit 1 of 2.34 mV and a 0.19 mV step at the
  midscale carry, because current per micron depends on finger width. Every source is now a count of identical
  1/4 um fingers, and the NMOS reference mirror likewise.
- **Charge lost at the source nodes.** With the bits fixed, the charge of a step still fell from 93% of its
  ideal value at the MSB to 67% at the LSB (dac charge check, tt, summing nodes held at 0.76 V). Each bit's
  source node swings between the idle level and the summing-node level when window B opens, and the fixed
  capacitance of its own steering switches takes that charge out of the bit. The steering switches now scale
  with the bit, and the spill diode (1/8 um) holds the idle level near 0.75 V. The LSB charge is then within
  7% of ideal and the MSB within 2%.

- **Nanoamp sources.** Scaled to the weak signal (about 5 nA a finger), the collecting-node DAC gave steps of
  0.025 mV instead of about 0.9 mV (dac bench, tt). The source nodes swing with the collecting node at every
  window edge and, at a few nA, cannot recharge within the window. Every source is now split in two halves
  that always flow into a summing node: one half to each side outside window B, both to the side the code
  picks in window B. The source nodes then move only by the summing nodes' difference.
- **Switch charge at the window edges.** With steering switches scaled to the bits, code 0 moved 4 fC
  (about 16 LSB) between the summing nodes (DAC alone, summing nodes held at 0.76 V, tt). The gate that leads
  is the same at both window edges, so the switches make before break at one edge and break before make at the
  other, and the charge dumped on a floating source node lands on the new side. Minimum-size switches
  (0.15/0.13 um) carry the few nA with about 15 mV of drop and leave 0.04 fC, so the same check gives the
  charge of code 0, 1 and 16 within 0.04 fC of the current times the window.

Level plan
----------

- **Weak signal charge.** The plan gave a 20 mV one 30 mV at the comparator with 1 pF feedback caps. The core
  bench (core_law, tt, schematic) gave 0.27 mV for a 20 mV peak differential burst at the squarer input, and
  K A^2 with K = 0.67 uV/mV^2, so a 20 mV one (about 41 mV at the squarer after 13.2 dB of LNA gain) brings
  only about 1.1 fC. The squarer is near its gain optimum with rsil loads (its bench, all corners, about
  11 V^-1 of conversion gain), and the LNA is capacitance-bound near 13 dB. We took the feedback caps to 0.25 pF
  and the DAC's half cell to about 8 nA, so the weak one reads about 4.5 mV and the threshold step of three
  codes sits near 60% of it. The ratio of the weak signal to the OTA's offset is unchanged by this, so the DAC
  span against mismatch stays an open item (signoff/pending).

Comparator
----------

- **Decision memory.** The SR NAND latch loaded outp and outn through NAND inputs whose capacitance depends on
  the latch state. A standalone check (phase and comparator, tt, inputs alternating between +-20 mV and a small
  test value) showed the comparator repeating its previous decision for every input up to 0.4 mV. Equal
  inverters now isolate the latch, which is a NOR latch behind them, and the same check resolves 0.05 mV in
  both directions.

- **Decision memory through the integrator.** After the feedback caps went to 0.25 pF, core_law (tt) read
  each burst up to 1.5 mV below its empty neighbours, and the dac bench read code 16, the first code with the
  other decision, 1.4 mV below the line through its neighbours. The comparator's precharge pulls the drain of
  the input device that lost back to VDD at the moment window A opens, and its gate-drain capacitance puts a
  decision-dependent charge on the integrator outputs just as the dump switches open. A decision now sets a
  DUMP flop that CLK clears, and the comparator resets itself half a nanosecond after DUMP rises, so the kick
  lands while the integrator is still dumped. core_law at tt then gave 0.04 dB with no baseline.

- **No operating point at slow_cold.** In reset CLK runs, so STROBE is high at the bench's first point, and
  the comparator's output latch had both inputs high with no defined state. With STROBE high and RUN low
  from sources, the old comparator alone found no operating point at slow_cold. RUN now holds the StrongARM
  in precharge, clears the decision flag and clears the output latch, and the comparator alone then
  converges in plain Newton iteration. Together with the phase block the comparator bench still found no
  operating point at slow_cold. Bisection showed it needs the precharge gates on the evaluate node, RUN
  from the phase block and -40 C, and it converges at -30 C. We did not find the node at fault. A
  1 Tohm shunt on every node (ngspice's rshunt, 1 pA at 1 V) lets the comparator bench converge, so that
  bench sets it. The receiver benches do not, and at every corner the operating point still needs gmin
  or source stepping.
- **Decision time at the slow corners.** STROBE to DONE at 0.5 mV took 1.19 ns at slow_hot, of which
  0.18 ns was the evaluate gate, 0.51 ns regeneration, 0.33 ns the two buffers and 0.17 ns the flag and
  DONE's buffer. The changes, each measured at slow_hot on a shortened copy of the comparator bench, were:
  a 16/0.5 um pair of the same area (1.17 to 1.01 ns), the tail doubled (0.98 ns), skewed buffers
  (0.92 ns), DONE from its own NAND (0.81 ns) and a NAND with an inv_4 on the evaluate node (0.76 ns). At
  slow_cold the regeneration pair doubled to 4 um took 0.06 ns off, and a 24/0.34 um pair gave 0.89 ns.
- **Changes that did not help.** Wider cross-coupled PMOS (3 um) and a 12 um tail gave under 10 ps at
  slow_cold, and halving the output precharge devices gave nothing. A 32/0.25 um pair reached 0.87 ns at
  slow_cold, but it quadruples the overlap capacitance that kicks back into the integrator, so the
  24/0.34 um pair was kept. An and3 cell with RUN on the evaluate node added 45 ps at slow_hot.

Benches
-------

- **Simulation run twice.** A deck with a ``.tran`` line and a ``.control`` block that calls ``run`` is
  simulated twice in batch mode, and the second run cannot reuse the Icarus co-simulation. The first rx_weak run
  took 20 minutes this way and lost its table. Every deck with a control block now calls ``tran`` there and has
  no ``.tran`` line.
- **Solver tolerance.** The dac bench at tt gave the same 32 levels within 0.05 mV with reltol 1e-3 and 1e-4,
  in half the time. The configuration keeps ngspice's default reltol with method=gear.
- **VCM without the squarer.** The vcm replica in the bias block is gated by the voltage of ib_sq, which the
  squarer's own replica sets. A bench that leaves ib_sq to a voltage source or open gets a wrong vcm (0.77 V in
  ota_loop, 0.12 V in the first dac bench, where the DAC then lost all its steps). Every bench with the bias
  block now loads ib_sq with the squarer.
- **Two rising edges a bit.** The first trim bench run stepped the search code 16, 4, 7 and ended at 7, two
  trial bits a bit period. The bridges into the trim logic had a band between their low and high thresholds in
  which they report an unknown, and Verilog takes both 0 to x and x to 1 as rising edges, so every BITCLK edge
  clocked the logic twice. A toggle flop behind such a bridge, with a 1 ns clock edge, showed the same. The
  bridges now have a single threshold at VDD/2.

Open items seen in the first-cut runs
-------------------------------------

- **DAC bit weights in the receiver.** Alone, with the summing nodes held by sources, the split DAC gives the
  charge of each code within 0.04 fC. In the dac bench (tt, schematic core) the LSB reads 0.46 mV against
  about 0.94 mV, bit 1 reads 1.44 mV, and the midscale carry steps by 2.29 mV and then back by 1.24 mV. The
  summing nodes ramp in common mode by about 1 mV/ns from the DAC's own common-mode current, and each source
  node follows, so its capacitance takes charge from its half. NMOS sinks that returned the DAC's common-mode
  current made the LSB smaller still (0.3 mV), so they were taken out again. The dac bench at all corners then
  gave a largest step of 3.29 mV at fast_hot, over the specification's 2.5 mV. The anomaly was at code 16,
  the first code with the other decision, and came from the comparator (below).

- **Operating point at slow_cold with the DAC.** The dac and rx_mixed benches stop at slow_cold because
  ngspice finds no operating point (gmin and source stepping both fail); without the DAC the same circuit
  converges. Outside window B the DAC sends about 0.6 uA of common mode into the summing nodes, which have no
  DC path unless the dump switches are closed, and the DUMP flop's state is not defined at the operating
  point. Starting CLK low did not help. The same failure stops 7 of the 30 mismatch samples of the trim bench
  at tt. This stays open with the three rows in signoff/pending.

CPU time
--------

Each figure is the wall time of each run of the whole ``.ci/run`` on a clean clone on 2026-12-22 (8 cores, every
run on one core, so these are core-minutes), summed over its corners or samples. Runs that stopped early on a
failed operating point count as they ran.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Core-minutes
   * - trim
     - 30 samples at tt
     - 191.5 (6.4 a sample, four fell back to gear)
   * - ota_loop
     - 5
     - 80.4 (operating-point retries at the cold corners)
   * - rx_mixed
     - 5
     - 54.9 (two stopped at the operating point)
   * - rx_weak
     - 1
     - 18.3
   * - dac
     - 5
     - 17.4
   * - core_law
     - 5
     - 15.5
   * - skew
     - 1 (three searches)
     - 10.1
   * - squarer, phase, core_windows, comparator, lna
     - 5 each
     - 27.1 together

The receiver's benches take about 415 core-minutes and its spec check 60 minutes of wall time. The drawn core's
configuration (DRC, LVS, extraction and core_law on the extracted core at five corners) adds 11 minutes. The
whole run took 72.9 minutes and 427 core-minutes, twice the 200 core-minute budget.

The whole run of 2026-12-22 at 16:29, after the shorter runs, the faster comparator and the clear, took 55.1
minutes and 353 core-minutes of user time. Its runs, timed from the first to the last file of each run
folder (up to four other ngspice runs shared the machine for part of it):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Core-minutes
   * - trim
     - 30 samples at tt
     - 141.6 (4.7 a sample, all 30 measured)
   * - ota_loop
     - 5
     - 59.3 (fast_cold ran into the 30-minute time-out)
   * - rx_mixed
     - 5
     - 57.7 (slow_cold stopped at 1.07 us)
   * - dac
     - 5
     - 36.0 (trtol 1)
   * - core_law
     - 5
     - 17.4 (trtol 1, before the step marks)
   * - rx_weak
     - 1
     - 12.3
   * - comparator, skew, squarer, phase
     - 5, 1, 5, 5
     - 21.4 together
   * - core_windows, ota_recovery, lna
     - 5 each
     - 3.7 together (four core_windows runs stopped early)
   * - drawn core configuration
     - DRC, LVS, extraction, 5 runs
     - 24.4 in core_law (trtol 1), about 6 minutes of wall time

The trim bench and ota_loop's time-out take more than the 200 core-minute budget between them.

The whole run of 18:17, with the core_law step marks and nothing else on the machine, took 55.8 minutes and
377 core-minutes of user time: trim 143.0, ota_loop 53.0, rx_mixed 52.2, dac 31.3, core_law 18.4, rx_weak
10.8, the other receiver benches 28.5, and core_law on the drawn core 34.9 core-minutes, timed as above.

The whole run of 2026-12-23 at 01:00 (commit 0ce401e, nothing else on the machine) took 56.0 minutes and 381
core-minutes of user time: trim 148.4 (sample 3 ran three times), rx_mixed 54.1, dac 42.9 (fast_cold now runs,
7 to 9 minutes a corner), ota_loop 40.2 (fast_cold 11 minutes through the transient operating point, in place of
the 30-minute time-out), core_law 16.2, rx_weak 10.7, the other receiver benches 32.0, and core_law on the drawn
core 34.4 core-minutes, timed as above. The run of 23:54 took 66.4 minutes and 394 core-minutes while the drift
and crossing runs shared the machine. Both are still about twice the 200 core-minute budget.

The whole run of 2026-12-23 at 06:36 (commit 3f8647d), the first with the model, the logic bench and the flow,
took 66.0 minutes and 419 core-minutes (417 of user and 2 of system time). A model run at tt (make model-sweep)
shared the machine for about 7 of those minutes. Its runs, timed from the first to the last file of each run
folder:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Core-minutes
   * - trim
     - 30 samples at tt
     - 140.2
   * - rx_mixed
     - 5
     - 65.8
   * - ota_loop
     - 5
     - 44.8 (fast_cold through the transient operating point)
   * - dac
     - 5
     - 44.0
   * - core_law on the drawn core
     - 5, with DRC, LVS and extraction
     - 32.2
   * - model
     - 5 (the transistor chain at tt alone)
     - 19.7 (tt 6.3, the other corners 2.6 to 3.3)
   * - core_law
     - 5
     - 18.3
   * - rx_weak
     - 1
     - 12.4
   * - core_windows, squarer, comparator, skew, phase
     - 5, 5, 5, 1 (three searches), 5
     - 35.6 together
   * - logic_flow, ota_recovery, lna, logic_tb
     - 1, 5, 5, 1
     - 2.8 together
   * - planted faults
     - chopper (phase, 5), core input (model, tt), null edge (logic_tb)
     - 10.2

The model, the flow and the logic bench added about 28 core-minutes with the model's fault. The trim bench
alone still takes 140 of the 200 core-minute budget.

The whole run of 07:57 (commit 1dde39d), with the model's finer noise grid and nothing else on the machine,
took 53.4 minutes and 340 core-minutes (339 of user and 1 of system time), with the same figure for every row
as the run of 06:36. The user time of a run moves with the load beside it, so this run is the budget's
reference:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Core-minutes
   * - trim
     - 30 samples at tt
     - 114.7
   * - rx_mixed
     - 5
     - 53.7
   * - dac
     - 5
     - 32.9
   * - ota_loop
     - 5
     - 32.6
   * - core_law on the drawn core
     - 5, with DRC, LVS and extraction
     - 29.0
   * - core_law
     - 5
     - 15.8
   * - model
     - 5 (the transistor chain at tt alone)
     - 14.6
   * - rx_weak
     - 1
     - 10.4
   * - core_windows, comparator, skew, squarer, phase
     - 5, 5, 1 (three searches), 5, 5
     - 26.3 together
   * - logic_flow, ota_recovery, lna, logic_tb
     - 1, 5, 5, 1
     - 2.1 together
   * - planted faults
     - chopper (phase, 5), core input (model, tt), null edge (logic_tb)
     - 8.5

The whole run of 2026-12-24 at 00:50 (commit aafbddd, a clean clone, empty HOME, nothing else on the machine)
gave every figure that the README takes from the run of 07:57. It took 56.9 minutes and 366.5 core-minutes
(365.5 of user and 1.0 of system time), each run timed from the first to the last file of its folder:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Core-minutes
   * - trim
     - 30 samples at tt
     - 132.2
   * - rx_mixed
     - 5
     - 51.8
   * - dac
     - 5
     - 36.5
   * - ota_loop
     - 5
     - 35.6
   * - core_law on the drawn core
     - 5, with DRC, LVS and extraction
     - 32.1
   * - model
     - 5 (the transistor chain at tt alone)
     - 15.8
   * - core_law
     - 5
     - 14.8
   * - rx_weak
     - 1
     - 9.8
   * - core_windows, comparator, skew, squarer, phase
     - 5, 5, 1 (three searches), 5, 5
     - 27.4 together
   * - logic_flow, ota_recovery, lna, logic_tb
     - 1, 5, 5, 1
     - 2.0 together
   * - planted faults
     - chopper (phase, 5), core input (model, tt), null edge (logic_tb), quad leg (layout)
     - 7.1

A second whole run on a clean clone, of commit 946a4a5 at 01:59 (the same benches, nothing else on the machine),
gave identical figures for every row of both configurations in 60.4 minutes and 394.4 core-minutes (393.3 of
user and 1.1 of system time). The user time of identical runs thus moves by about 8%.

The whole run of 2026-12-24 at 20:14 on a clean clone of commit e415a5c, whose drawn core has two more substrate
taps in the squarer's bias row, took 74.2 minutes and 483.4 core-minutes (481.5 of user and 1.9 of system time),
nothing else on the machine. It gave 25 of 31 rows met, all four planted faults caught, DRC, LVS and extraction
clean, and square_law on the drawn core at 0.449, 0.456, 0.447, 0.900 and 5.326 dB (tt, slow_hot, fast_hot,
fast_cold, slow_cold). Each large bench took 20 to 38% longer than at 00:50, timed as above: trim 179.0, rx_mixed
71.4, dac 45.9, ota_loop 45.7, core_law on the drawn core 38.6, core_law 21.4, model 19.6 and rx_weak 14.0
core-minutes.

Timepoints and run length
-------------------------

We then ran single benches at tt on the same 8-core machine, one thread each, while two to five other ngspice
runs shared it. The time of a timepoint moved with that load (17 ms in the trim bench beside four other runs,
23.5 ms beside about seven), so we compare a bench before and after a change by its timepoints and give
minutes as measured.

Most timepoints (83% in the trim bench) sit in five spans of about 2 ns a bit, at steps of 10 to 20 ps: window A
opening and closing, window B opening, the strobe with the decision, and the end of DUMP. The 1 ns step limit
elsewhere costs about 30 timepoints a bit. A bit costs 397 timepoints in the trim bench, 259 in the dac bench, and in rx_mixed 550 without a pulse
and about 1,190 with one.

Note that ngspice sets trtol to 1 in any deck with XSPICE devices, and says so in the log ("Reducing trtol to
1 for xspice 'A' devices"). The trim, skew, rx and drift runs therefore integrate with a truncation tolerance
seven times tighter than the benches without the logic, and ``.option trtol`` has no effect in them. Only
``set xtrtol=N`` before ``tran`` overrides it, and no bench sets it (see the list below for why).

Every run now ends 3 ns after the last bit start its checks read, and saves only the vectors it reads. Up to
the new end the waveform is the longer run's, so no figure moves.

.. list-table::
   :header-rows: 1

   * - Bench
     - End of run, ns
     - Timepoints at tt, before and after
     - Minutes at tt, before and after
     - Figures at tt, before and after alike
   * - trim, sample 2
     - 1240 to 1230
     - 9,844 and 9,766
     - 2.8 and 3.8
     - threshold error 0.430, offset before trim -9.313, room below 25.341 and above 2.322 mV, squarer code 34,
       trim code 29
   * - trim, sample 1
     - 1240 to 1230
     - 9,880 and 9,804
     - 2.9 and 3.9
     - threshold error 0.035, offset before trim -3.374, room below 20.320 and above 9.788 mV
   * - rx_mixed
     - 1977 to 1880
     - 31,379 and 30,375
     - 8.0 and 11.1
     - 4 errors, one margin 4.036 and zero margin -4.301 mV, weak signal 5.822 mV, trim code 19
   * - dac
     - 1827 to 1730
     - 9,469 and 9,022
     - 2.7 and 3.2
     - largest step 1.278, least step 0.756, span 32.551 mV
   * - core_law
     - 777 to 730
     - 3,900 and 3,713
     - 1.6 and 1.4
     - deviation 3.699 dB, weak burst 1.478 mV, baseline 0.281 mV
   * - skew (three searches)
     - 650 to 631
     - not run before, 5,028 to 5,055 a search after (2% fewer to 631 ns than to 650 in trim sample 2)
     - 5.7 for the three after
     - after only: quad skew 0 codes, OTA skew miss 0.5 codes, null code 16 without skew
   * - drift, trim and each decode
     - 727 to 631, 877 to 830
     - see below
     - see below
     - see below

The later minutes are longer only because more runs shared the machine by then. The tester's 23 bits in the
trim bench are all read: 11 of the search, 3 at the trimmed code while TRIM_EN passes the product's
synchronizer, 6 trials of the test current (the first also the null's rest bit), and the rest bits at mid-code,
code 0 and code 31, so no bit can go without a change to the logic.

- **Drawn core.** The extracted core has 1,388 MOS devices (every finger is its own device) and 1,218
  capacitors, against about 150 devices in the squarer's and integrator's schematics, so a timepoint costs
  37 ms against 17 ms in the schematic benches. core_alone already ends at the last bit start it reads
  (730 ns, 3,276 timepoints at tt). signoff sim of the drawn core's configuration took 2.1 minutes at tt,
  1.9 at slow_hot, 2.5 at slow_cold, 3.4 at fast_cold and 5.7 at fast_hot here, extraction included, against
  the 8 to 21 minutes a corner in signoff/pending. Every corner took 3,300 timepoints or so, and fast_hot's
  are slow (about 100 ms each). At tt the operating point takes 28 s of the 155 s run, because both gmin
  steppings fail before source stepping succeeds.
- **Drift, one sample.** Seed 2 of the whole receiver's schematic at tt. The trim run to 636 ns took 7,189
  timepoints and 2.1 minutes (trim code 27, squarer code 38). The decode at 85 C to 830 ns took 11,271
  timepoints and 3.6 minutes, with 1 error (one margin -17.4 mV, squarer code 39). At -40 C the run found no
  operating point and stopped after 16 s, as in signoff/pending. With both temperatures decoding, a sample is
  about 9.3 minutes here, or about 13 at the whole run's rate for rx_mixed (11.0 minutes a run against 8.0
  here), so ten samples would cost about 130 core-minutes.

Budget
------

The table estimates each row of the whole run from its core-minutes before and the cut in timepoints measured
above. ota_loop is being reworked and is carried at its old figure.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Core-minutes before
     - Core-minutes after (estimate)
   * - trim
     - 30 samples at tt
     - 191.5
     - 190
   * - ota_loop
     - 5
     - 80.4
     - 80.4
   * - rx_mixed
     - 5
     - 54.9
     - 53.1
   * - rx_weak
     - 1
     - 18.3
     - 17.7
   * - dac
     - 5
     - 17.4
     - 16.6
   * - core_law
     - 5
     - 15.5
     - 14.8
   * - skew
     - 1 (three searches)
     - 10.1
     - 9.8
   * - squarer, phase, core_windows, comparator, lna
     - 5 each
     - 27.1
     - 27.1
   * - drawn core configuration
     - DRC, LVS, extraction, 5 runs
     - about 11 minutes of wall time
     - about 11 minutes of wall time
   * - drift (not yet in CI)
     - 10 samples, 3 runs each
     - 140 (estimate)
     - 130 (estimate), about 95 with the decode below

The rows add up to 409 core-minutes after the cuts, without the drawn core's configuration. With the drift
row the run comes to about 505 to 540 core-minutes and misses the 200 core-minute budget by 305 to 340, or by
235 to 270 if ota_loop falls to 10 core-minutes. The trim bench alone takes 190 of the 200, and bit counts and
run lengths cannot close this gap. To leave room for the rest, a trim sample would have to cost about 2
core-minutes at the whole run's rate instead of 6.4, and that cost is set by the device evaluations of about
640 instances in each timepoint, of which the phase block holds 258.

For the drift row we propose one W 0 W 0 a temperature, W 0 at 1.08 V and W 0 at 1.32 V with the supply step
in one empty bit between them, decoded from bit 6 and read to the start of bit 11 (630 ns instead of 830). That
halves the pulses and cuts each decode by about a third, for about 95 core-minutes for ten samples, still half
of the whole budget.

What did not cut time
---------------------

- ``.option trtol=14`` and ``.option itl4`` of 3, 20 or 40 in the trim bench gave the same 9,844 timepoints,
  because ngspice resets trtol with XSPICE devices (above).
- ``set xtrtol=7`` in the trim bench (sample 2, trapezoidal) took 4,496 timepoints instead of 9,844, but found
  squarer code 35 instead of 34 and a threshold error of 7.75 mV instead of 0.43, and the reading after window A
  jumped between -16 and -2.8 mV from bit to bit at the same codes. Gear at the same tolerance gave 6,326
  timepoints and 1.16 mV.
- ``set xtrtol=2`` in the trim bench took 7,492 timepoints on sample 2, with threshold error 0.568 mV instead of
  0.430, offset before trim -9.217 instead of -9.313 and room below 25.455 instead of 25.341 mV. Sample 1 then
  stopped in the trapezoidal run and fell back to gear, which costs more than the cut saves. rx_mixed at tt with
  the same setting took 23% fewer timepoints, but the weak signal read 5.28 mV instead of 5.82 and the one margin
  3.53 instead of 4.04 mV. ``set xtrtol=3`` stopped the trapezoidal trim run on sample 2.
- trtol 0.5, as a check of trtol 1, moved the trim figures of sample 2 by at most 0.05 mV (threshold error
  0.382 mV) for 29% more timepoints. In rx_mixed (run to 930 ns) it read the weak ones of bits 12 and 15
  0.2 mV higher and the 400 mV ones 0.9 mV higher, so the rx margins carry about 0.2 mV of integration error.
- The dac bench at trtol 1 instead of its default of 7 gave the 32 levels within 0.15 mV and a largest step of
  1.239 mV instead of 1.278, for 2.2 times the timepoints. At trtol 14 it stopped with a time step too small at
  59 ns. The dac deck now sets trtol 1 all the same, for the cold corners (see the time step at
  DUMP's falling edge above).
- A 4 ns step limit in the trim bench saved 3% of the timepoints (9,547) and moved the figures by at most
  0.013 mV. It is not used, because a coarse step can pass a self-timed DUMP edge (see the phase bench above).
- ``.option gminsteps=0 noopiter`` found the trim bench's operating point in 626 iterations instead of 3,328,
  about 5 s of a 170 s run, with the waveform within 3 uV over the first 200 ns. In core_alone at tt it cut
  the operating point from 28 s to 6 s of a 155 s run, with the same transient iterations. It is not used,
  because core_alone at slow_hot finds its operating point by gmin stepping (at slow_cold only the transient
  operating point succeeds), and no failing trim sample was tried.
- The trapezoidal method in rx_mixed at tt ran to the end with 21,356 timepoints instead of 30,375, but read
  the weak ones 0.44 to 0.49 mV higher and the 400 mV ones 1.6 mV higher than gear (weak signal 6.27 mV
  instead of 5.82, one margin 4.51 instead of 4.04), with the zeros within 0.08 mV. Over bits 12 to 16 the
  trapezoidal method at trtol 1 and 0.5 agreed within 0.04 mV on the weak ones, while gear moved from 4.04 to
  4.24 mV between the two, so gear at trtol 1 reads a 20 mV one about 0.45 mV low. The rx decks keep gear,
  because a plain deck cannot repeat a failed trapezoidal run (it stopped rx_weak at 1.5 us) and the figures
  would move. This is open.
- chgtol, the gear order (maxord) and ``interp`` were not tried.
