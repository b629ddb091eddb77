1. Design review
================

The plan of the channel was reviewed twice before any circuit was designed.
Each finding rests on a concrete case worked through the plan at its worst
corner, and the plan now carries every fix. Rows R1 to R8 come from the first
review and rows C1 and C2 from the second.

The table below gives each failing case with its severity, the fix and the
run that covers it. A run named as CI is part of ``signoff run`` on every
landing.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 30 23

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R1
     - Input pairs at a common mode of 0.6 V. At ss, 1.71 V and -40 C a
       pfet_01v8 needs 1.2 to 1.3 V of Vsg, which would put the pair's sources
       at or above the supply. Every tail loses its current and every row
       fails at ss_cold.
     - serious
     - The common mode is 0.35 V at every summing node and output. Each input
       pair sits in its own n-well tied to its sources. Every switch is a
       single NMOS with about 0.5 V of overdrive, and the full scale becomes
       0.8 Vpp differential.
     - CI runs the ac and stab rows at every corner, and the op bench holds
       the tail source-drain voltage of every OTA to at least 100 mV at
       every corner (row tail_headroom).
   * - R2
     - Latch at power-up. While the supply ramps, the second stages pull the
       outputs to vdd and the feedback resistors carry that level onto the
       PMOS gates, so the input pairs stay off. A CMFB acting on the first
       stage cannot pull the outputs down, and the channel never starts.
     - serious
     - The CMFB controls the PMOS current sources of the second stage, so a
       high output common mode turns off its own pull-up.
     - CI runs the dcoc bench at every corner, and the rails bench, which
       starts with all outputs and integrators at either rail (row
       startup_rails).
   * - R3
     - PGA OTA unstable at -12 dB. With Ry2 counted the noise gain is only
       1.75, and about 1.4 kOhm at the summing node against 2 to 3 pF of
       input capacitance puts a feedback pole near 35 MHz. The phase margin
       is 27 to 35 degrees.
     - serious
     - Lead capacitors Cf across the low R6 branches are switched with them,
       with R6 Cf equal to the time constant of the summing node. The PGA OTA
       gets a smaller input pair (35 nV/rtHz, under 1 pF) at 1.2 mA, and the
       channel noise stays at 41 nV/rtHz.
     - CI runs the stab bench at every gain step.
   * - R4
     - Low-pass point above 3 MHz at ff_cold. RC falls to 0.73 of nominal,
       f0 rises from 2.2 to 3.0 MHz, and the input capacitance of OTA1 lifts
       Q to about 0.8. The channel then reaches 3.0 to 3.4 MHz at 36 dB.
     - serious
     - f0 is lowered to 1.75 MHz (C about 3.0 pF), and R4 is chosen for
       Q = 0.7 with the input capacitance of OTA1 in place. The channel
       -3 dB point is then about 1.8 MHz at tt, 1.3 MHz at ss_hot and
       2.5 MHz at ff_cold. As built, C is 2.3 pF, because the finite
       gain of OTA1 lowers f0 by about a fifth.
     - CI runs ac.f3db_hz at every corner.
   * - R5
     - Wrong sign in one DCOC loop. The PGA and the low-pass output of the
       biquad both invert, so integrators wired alike in both stages make one
       loop positive feedback. int2 rails, one high-pass pole is lost and the
       slope falls to 20 dB/decade.
     - serious
     - Each loop gain must be -k/(s Cx Rx), and every netlist states the sign
       beside Ry1 and Ry2.
     - CI runs the slope row and the offset bench.
   * - R6
     - Small corner margin at ff_cold. Rx Cx falls to 0.73 of nominal, so fc
       reaches 2.54 kHz against a limit of 2.775 kHz and 17.1 kHz against
       18.75 kHz, about 8% inside.
     - moderate
     - The nominal corners are placed at 1.65 kHz and 11.3 kHz with about
       11% more Cx, which leaves at least 18% at every corner.
     - CI runs ac.fc_low_hz and ac.fc_high_hz at every corner.
   * - R7
     - int1 clips on beats below the corner. There the integrator carries G/k
       times the input, 27 times with k1 = 0.15, so a 1 m echo above about
       10 mV peak rails int1 and comes through about 30 dB too loud.
     - moderate
     - k1 is raised to 0.75 with Rx1 = 4 MOhm and Cx1 = 18 pF per side. With
       the assumed mixer conversion gain of 18 dB the 1 m beat is 36 mV peak
       and needs 0.30 V of the 0.4 V swing of int1. The model clips int1 at
       that swing.
     - CI runs the beat bench at every corner, a 1 m beat at 36 dB on both
       ranges, and holds each integrator's differential peak within its
       0.4 V swing (row beat_swing). ``make beat_overload`` runs beats of 2
       to 40 mV at 0 and 36 dB at tt and ss_hot, recorded in
       ``doc/records/beat_overload.md``, and the model bench prints the
       beat-tone table with the integrators clipped at their swing.
   * - R8
     - An all-low gain word opens the PGA loop. With one-hot lines switching
       R6 and Ry2, a reset to zero or the unused code 7 leaves the PGA OTA
       with no DC feedback. int2 rails within microseconds and needs up to
       300 us to recover on the 1.85 kHz range.
     - moderate
     - The PGA decodes the select lines so that the g6 branch is on whenever
       no other line is high, which keeps the loop closed for every state of
       g0 to g6. The logic resets to a stated gain, maps code 7 to 36 dB and
       changes gain make-before-break.
     - CI runs an ac sweep with every select line low at every corner and
       holds its gain within 0.1 dB of the 36 dB step (row all_low). The
       logic bench checks that a line is high in every cycle through reset
       and every change (rows logic_failures and logic_unknown), and the
       gain_change bench runs a 0 to 36 dB change on the transistors.
   * - C1
     - int2 clips on a 1 m echo at 36 dB. The 1 m beat (36 mV peak at 333 Hz
       with the assumed 18 dB mixer conversion gain) arrives at the PGA input
       at about 28 mV. Below the corner int2 must swing G/k2 times that,
       about 0.9 V peak with k2 = 0.5, against a swing of 0.4 V.
     - serious
     - k2 is raised to 2 (Ry2 = R6/2). R5 is raised to 20 kOhm so that the
       lowest Ry2 branch stays at 2.5 kOhm, and Rx2 = 8 MOhm with
       Cx2 = 24 pF per side keeps the corner. int2 then needs about 0.22 V
       peak.
     - CI runs the beat bench at every corner (row beat_swing).
   * - C2
     - Common-mode loop never measured. The stab bench broke the loop at the
       output pin of the OTA cell, outside the CMFB sense resistors, so the
       common-mode loop stayed closed and its margin was never seen.
     - serious
     - The second-stage drains of ota_core are ports, which the stages
       bring out and the top cell ties to the outputs. The stab bench uses
       the product stages with the drains left apart and breaks every loop
       inside the OTA, between the drains and the output node, with a series
       voltage probe and a shunt current probe (Tian's double injection), in
       differential and in common mode. A loop with no unity crossing fails
       the measurement.
     - CI runs the stab bench at every corner.

2. Review of the design changes
===============================

The built design departs from the plan in six ways: k2 = 2 with R5 = 20 kOhm,
Rx2 = 8 MOhm and Cx2 = 24 pF, a resistive first-stage sink in the OTA, the
second-stage drains brought out as ports, a 9 kOhm vcm divider, C1 and C2 of
2.3 pF, and the decode of the g6 branch. These changes were reviewed by a
reviewer who had no part in them, with the specification, the plan and the
netlists, by hand calculation and by runs on copies of the netlists at the
worst corners. The reviewer found the gain steps, corners, low-pass point,
noise, offset, power, start-up, recovery, integrator swing, all-low decode,
range switching and output linearity sound, and reported the four faults
below, which are now fixed.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 30 23

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - D1
     - The gates of the first-stage loads follow the mean of the first-stage
       drains, a common-mode loop inside every OTA that the stab bench never
       opened. Opened in a copy it had 32 to 42 degrees of margin at ss_cold
       and rang with 3 to 4 dB of peaking near 2 to 3.5 MHz.
     - serious
     - The mean node and the load gates are ports of ota_core, brought out
       by the stages and tied by the top cell, and 1.4 pF lead capacitors
       bypass the mean resistors.
     - CI runs the stab bench at every corner, which now opens the load loop
       of every OTA at every gain step on both ranges.
   * - D2
     - The integrator tails sat at 136 to 143 mV at ss_cold against a
       saturation voltage of about 154 mV, and the tail_headroom row passed
       them with its floor of 100 mV.
     - moderate
     - The floor is 200 mV, the integrator pairs are 160 um wide and the PGA
       pair 120 um.
     - CI runs the op bench at every corner (row tail_headroom).
   * - D3
     - The DC gains of the biquad OTAs and of int2 at g0 lie well under
       60 dB, and at ff_hot the slope at g0 fell to 38.59 dB/decade while
       the locked slope row holds tt only.
     - minor
     - The output stage of int2 runs 120 uA a side, and the slope is held
       at every corner by a row of the project's own.
     - CI runs the ac bench at every corner (row slope_every_corner).
   * - D4
     - The stability row judges the margin alone, so a loop with almost no
       gain passes. While the second-stage sources ran out of headroom, a
       common-mode loop had a DC gain of 1.007 at ss_cold and the biquad
       outputs sat 91 mV under vcm, and no row failed.
     - minor
     - The second-stage sources run at 1.25 uA/um, and the output common
       mode of every OTA is held within 20 mV of vcm.
     - CI runs the op bench at every corner (row output_common_mode).

3. Review of the built channel and of the later plan
====================================================

The built channel was read netlist by netlist with its waveforms at every
corner, and the plan of the layout, the model and the logic was read with
short runs on copies of the netlists. The rows below are the findings on
the channel, its layout, the model and the logic.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 30 23

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - E1
     - During the 20 us supply ramp of the dcoc bench the output common mode
       rings at about 1 us period for about 10 us, by up to 0.1 V, at every
       corner. It dies once the supply is up, but no run had shown that no
       supply level on the way up sustains it.
     - moderate
     - No change was needed. Over a 1 ms supply ramp on the extracted stage
       the common-mode ringing of the output stays under 3 mV at every
       corner (2.94 mV at ss_cold, against its 2 us running mean), so no
       supply level on the way up sustains the ringing, which the fast ramp
       alone excites.
     - The make target ``make ramp`` holds the ringing under 15 mV at the
       five corners (row ramp_ringing, recorded in
       ``doc/records/ramp.md``). CI runs the rails bench at every corner
       (row startup_rails), which starts the channel from every OTA output
       at either rail.
   * - E2
     - On a fresh clone ``make test`` stopped with "No module named
       pytest", because only the CI script built the Python environment.
     - moderate
     - The Makefile builds ``build/venv`` with the packages that the project
       imports whenever it is missing, ``make test`` and every signoff
       target use it, and the CI script calls ``make test``.
     - CI on a clean clone with an empty HOME.
   * - L1
     - Once the biquad stage is drawn, signoff maps a probe into the drawn
       stage (``xota1.tail`` as ``xota1_tail``) only where the stage sits at
       the top of the deck. The op bench probed it through chirlev, so both
       op rows would fail at every corner.
     - serious
     - The op bench and the stage bench build the channel from its stages
       at the top of the deck (``benches/stages.sp``), wired as in chirlev,
       as the stab bench does.
     - CI runs the op bench on the extracted stage at every corner (rows
       tail_headroom and output_common_mode).
   * - E3
     - At 0 dB the biquad's 12 dB comes before the PGA's -12 dB, so an input
       of 0.8 Vpp differential clips in the biquad (21% THD at 200 kHz, tt)
       although the output would be in range. At 12 and 36 dB the output
       reaches 0.8 Vpp differential with 0.27% THD.
     - moderate
     - No change of the design. The datasheet gives the input-referred full
       scale at 1% THD at each gain step.
     - ``make fullscale`` at tt on the extracted stage, recorded in
       ``doc/records/fullscale.md`` and quoted in the datasheet.
   * - L2
     - int2 drives Ry2 = R6/2, from 2.5 kOhm at g0 to 160 kOhm at g6, so its
       effective DC gain moves with the step. On the 12.5 kHz range at
       ff_hot the response at 500 Hz differs by 0.58 dB between g0 and g3,
       which a model with one A0 a corner cannot follow.
     - serious
     - The model fits int2's A0 and k2 at every gain step from the PGA stage
       alone at that step, with int2 loaded by that step's Ry2 branch.
     - CI runs the model bench at every corner (row model_match), and a
       test holds a fit of A0 = 79 (g0 at tt) apart from one of A0 = 1176
       (g6 at tt).
   * - L3
     - No CI bench had chirlev_ctrl driving g0 to g6 and rng, so the logic
       never acted on the transistors. Driven naively it costs too much, as
       a 10 MHz clock takes 0.8 s of CPU a simulated microsecond.
     - serious
     - The control clock is 1 MHz in the bench and in the flow's
       constraints, and runs in bursts of two cycles around each change.
       chirlev_ctrl acts on the channel through d_cosim in the gain_change
       bench, stepping 0 to 36 dB and back with a range change inside a
       gain change. The 1.85 kHz range version is a make target.
     - CI runs the gain_change bench at every corner (row
       gain_change_settling), and ``make gain_change_low`` runs the 1.85 kHz
       range, recorded in ``doc/records/gain_change_low.md``.

4. Review of the signed-off channel and of the plan of the PGA layout
=====================================================================

The signed-off channel was run whole on a clean clone and read netlist by
netlist, with short runs on copies. The plan of the cost budget, the PGA
layout and the modes was then read against the built netlists. The rows
below are the findings that the drawn PGA stage and the new benches cover,
and M2 to M5 those of the modes.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 30 23

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - S1
     - The gain_change bench ran without mismatch, where a change moved the
       output by under 2.5 mV. A change moves the output at once by the DC
       at the PGA input times the change in gain, and in 12 fixed-seed
       samples at tt 3 changes left the 15 mV band. The datasheet said that
       a change never leaves it.
     - serious
     - The worst changes (0 to 36 dB and back, 36 to 30 dB and back, and a
       range change during a gain change) run under 30 fixed-seed samples
       at tt on a short deck. Each change is judged by the time after which
       the output stays within 15 mV of its final value, and its jump is
       printed. The row gain_change_settling keeps its limit on the matched
       channel, and the datasheet gives the jump at 3 sigma.
     - CI runs the gain_change_mismatch bench in 30 samples at tt (row
       gain_change_mismatch_settling, at most 50 us).
       ``make gain_change_mismatch_low`` runs the same on the 1.85 kHz range,
       recorded in ``doc/records/gain_change_mismatch_low.md``.
   * - M1
     - Fast settling cannot cure S1. The jump happens within the PGA's
       bandwidth before any loop acts, and a hold only shortens its decay.
       At 3 sigma a 6 dB change at the 36 dB end jumps about 26 mV and a
       direct change from 0 to 36 dB about 52 mV.
     - serious
     - The mismatch run of S1 is judged by its settling time and prints the
       jump. In the CI run of 2026-12-20 the jump at 3 sigma was 72.1 mV for
       the direct change from 0 to 36 dB and 50.9 mV from 36 to 30 dB, and
       every change settled within 17.5 us, as section 7 of the datasheet
       gives.
     - the gain_change_mismatch bench in CI
   * - S2
     - CI on a machine with two cores. The whole run took about 150
       CPU-minutes, so two cores would have needed about 80 of the 120
       minutes, and the drawn PGA stage would have taken it past the limit.
       Every operating point of the extracted stage needed dynamic gmin
       stepping.
     - serious
     - Operating points are found once by source stepping and reused as
       nodesets, select lines move by ``alter`` without a reset, KLU solves
       every deck that runs no ``.noise``, the two mismatch rows read a short
       matching bench, and the long transients take larger steps where the
       figures do not move. Design note 20 gives each change and its check.
       With both stages drawn the clean-clone run of 2026-12-20 still took
       209.5 CPU-minutes and 33.0 minutes of wall time, over the budget of
       180 and 30. With the fingers of each drawn stage joined (P1) the run
       of 2026-12-21, modes included, took 63.2 CPU-minutes and 12.1
       minutes, within the budget.
     - ``.ci/run`` prints its CPU time, and the README gives the wall and CPU
       time of the last clean-clone run.
   * - S3
     - The drawn biquad stage ran its channel tracks in alphabetical order,
       so int1's summing node s3p ran beside vcm and coupled 17.9 fF to it
       against 1.0 fF for s3n.
     - moderate
     - Every differential pair runs side by side in the channel, p below n,
       with a vss shield on either side, in both drawn stages. s3p and s3n
       now couple 290.3 fF and 292.1 fF in all, 0.39 fF and 0.69 fF of it to
       vcm.
     - the coupling read from the extracted biquad stage, and DRC and LVS of
       both stages in CI
   * - S4
     - The kit's res_high_po has no flicker-noise term and no voltage
       coefficient, so the noise and distortion figures cannot see either,
       while OTA1 runs 126 uA through its two 5.1 kOhm poly loads.
     - moderate
     - No change of the design. The datasheet's list of what is not verified
       names both and the figures that they could move.
     - datasheet section 10
   * - S5
     - Every bench ran at a bench current of exactly 10 uA. With 8 uA at
       ff_hot the noise rose from 45.6 to 47.8 nV/rtHz.
     - moderate
     - The datasheet's operating conditions give the bench-current range
       that was run. The noise margin at ff_hot is raised in later work.
     - ``make bench_current``, the noise bench at ff_hot with 8, 10 and
       12 uA, recorded in ``doc/records/bench_current.md``
   * - M2
     - A minimum pfet_01v8 that is off across the supply leaks 175 nA at
       ff_hot, and the built range inverters and select decode already leak
       0.46 uA there, so a power-down current of 1 uA at every corner fails.
     - moderate
     - The power-down current is held to 1 uA at tt and 2 uA at every
       corner, and every new pfet that is off in power-down is at least
       0.5 um long: the two loop inverters, the pd inverter of the bias
       cell and the vcm switch. The bias cell's pull-ups are 1 um long.
     - rows power_down_current and power_down_current_typical, bench
       power_down, at every corner in CI. The CI run of 2026-12-21 gave
       592 nA at ff_hot and 1.89 nA at tt.
   * - M3
     - With one loop the offset of the other stage reaches the output with
       its noise gain, and with both loops off the Tow-Thomas passes OTA1's
       offset with a gain of 7.4, so the plan expected about 250 mV sigma
       at 36 dB, beyond the linear swing at 3 sigma from 30 dB up.
     - moderate
     - A mismatch row holds the low-pass mode's output offset at the
       highest gain that the datasheet calls usable, and the datasheet gives
       the offset at every step. The built channel gives less than the
       plan. In the CI run of 2026-12-21 the offset at 36 dB was 48.0 mV
       sigma (154 mV at 3 sigma), and on the schematic 77.5 mV sigma, so the
       mode is given as usable from 0 to 30 dB, where the row holds 79.7 mV
       at 3 sigma.
     - row lowpass_offset, bench lowpass_offset, 30 samples at tt in CI
   * - M4
     - Enabling a loop started no fast hold, and neither did a wake-up
       through reset, although both start from a drifted or saturated
       stage output.
     - moderate
     - A hold also starts at the clock that raises dcoc1 or dcoc2 and at
       the first clock after reset. Enabling both loops from the low-pass
       mode with 10 mV of input DC at 36 dB still takes longer than 200 us
       with a hold of 32 clocks, because both loops share one corner also
       with fast high (design note 29). In the CI run of 2026-12-21 it
       settled in 109.5 to 324.8 us and a wake-up in 125.2 to 340.3 us over
       the corners, and the row stays open.
     - the logic bench, and the row mode_change_settling, bench
       mode_change, at every corner in CI, which stays open in
       ``signoff/pending``
   * - M5
     - The gain_change bench clocked two cycles a window, so a hold counted
       in clocks never ended inside its window.
     - moderate
     - The gain changes with holds and the mode changes run their clock in
       a burst through each whole hold, and the post-processing checks that
       fast rose and fell inside each window. In the CI run of 2026-12-21
       the gain changes with holds settled within 14.1 us in every sample.
     - rows gain_change_hold_settling (30 samples at tt) and
       mode_change_settling in CI

5. Review of the drawn PGA stage and of the plan of the macro
=============================================================

The channel with both stages drawn was run whole on a clean clone and read
again, with runs on copies of its netlists, and the plan of the macro was
read against the built design. The row below is the finding that is
covered so far. Findings P2 to P6 and T1 to T5 belong to the macro and the
repairs of the PGA stage, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 30 23

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - P1
     - Every extracted bench spent most of its time expanding the kit's
       subcircuits, one for each of 1180 drawn fingers, which fall into
       about 175 groups with the same four nets.
     - serious
     - Each drawn stage is simulated from signoff's extraction with its
       parallel fingers joined, with ``m`` and ``mult`` both set to the
       count (design note 26). The ten benches that draw no mismatch gave
       every figure the same at tt in 236 s against 1227 s. The whole CI run
       of 2026-12-21, with the modes, took 63.2 CPU-minutes and 12.1 minutes
       on 8 cores, against 209.5 and 33.0 for the run of 2026-12-20 per
       finger and without the modes.
     - design note 26, and the CI run's figures against those of the run
       before it
