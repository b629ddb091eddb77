Design notes
============

Each note records a design failure met while building the channel, with its
cause and its fix. Figures come from the schematic under ``signoff sim`` at
the corner named, unless a note says otherwise.

1. Common-mode reference pulled down
------------------------------------

The first vcm generator was a 360 kOhm divider with a 56 kOhm source. The
mixer model and every biquad input resistor hang on vcm, and the channel
input presents about 3.75 kOhm in common mode. The small common-mode error of
the OTA outputs was therefore multiplied onto vcm, which settled at 0.22 V
instead of 0.35 V at tt. The divider is now 9 kOhm (0.2 mA, 1.4 kOhm source),
and vcm sits at 0.347 V.

2. Second pole of the OTA too low
---------------------------------

The first OTA ran its second-stage NMOS in strong inversion (W = 30 um,
L = 0.5 um), which put the second pole near 64 MHz and gave 33 degrees of
phase margin with a 30 kOhm and 2 pF test load at tt. The first-stage loads
and the second stage were widened into moderate inversion and Cc was raised
to 5 pF.

3. Nulling resistor above 1/gm
------------------------------

With a 1.7 kOhm nulling resistor the loop gain of OTA2 stayed near gm1 Rz on
a plateau above the Miller zero and crossed unity only at 176 MHz, with 38
degrees of margin in the stab bench at tt. Rz is now about 360 Ohm, a little
under 1/gm of the second stage, and OTA2 crosses near 43 MHz with 54 degrees.

4. Common-mode pole of the first-stage loads
--------------------------------------------

The first-stage loads are gated by the mean of their drains through two
resistors. Long loads have a large gate capacitance, and with 100 kOhm
resistors this made a common-mode pole near 1 MHz. The common-mode loops then
had 27 to 44 degrees of margin at tt and 37 degrees at ss_cold (int2). The
resistors are now 32 kOhm in the biquad OTAs, 50 kOhm in int1, 100 kOhm in
int2, whose loads were halved in width, and 10 kOhm in the PGA OTA, whose
CMFB runs six times the unit current. Note 10 adds lead capacitors across
them.

5. Leaky integrator at the lowest gain
--------------------------------------

At g0 the Ry2 branch is 2.5 kOhm, and it loaded the 30 uA output stage of
int2 so far that the integrator lost most of its DC gain. The slope at g0
fell to 38.06 dB/decade at tt against a limit of 38, and it fell again to
38.08 when the mean resistors of the integrators were shortened for note 4.
The output stage of int2 now runs 120 uA a side with 100 kOhm mean
resistors, and the slope at g0 is 39.54 dB/decade at tt and at least 39.10 at
every corner, which a row of the project's own now holds.

6. Biquad low-pass point low
----------------------------

With C1 = C2 = 3.03 pF the channel -3 dB point at 36 dB was 1.36 MHz at tt,
because the finite gain of OTA1 at its noise gain of about 5 lowers f0 by a
fifth. C1 and C2 are now 2.3 pF, which gives 1.76 MHz at tt, 1.31 MHz at
ss_hot and 2.38 MHz at ff_cold.

7. Opened stage with a positive loop of its own
-----------------------------------------------

The first stab measurement refused every loop whose gain did not start near
0 degrees, as positive feedback. Opening OTA1, however, leaves the crossed R3
and R4 around OTA2 as a positive loop inside the opened stage, so the return
ratio of OTA1 starts at -180 degrees although the closed stage is stable. The
measurement now unwraps the phase from the lowest frequency taken in
(-270, 90] degrees, and counts the margin from there. A test with one pole on
the right of the plane holds it to the exact answer.

8. Noise of the first-stage loads
---------------------------------

With NMOS first-stage loads the input-referred noise at 10 kHz was
80.7 nV/rtHz at tt and 88.1 at ff_hot, against a limit of 50. A breakdown of
the .noise run by device showed the flicker noise of the loads of OTA1 at
43 nV/rtHz each, its pair at 22.5 each, and the loads of the other OTAs at 8
to 13 each. In a single OTA the loads gave 83.5 nV/rtHz at 0.5 um length, 57
at 1 um, 37 at 2 um and 26 at 4 um, but 4 um loads left about 30 degrees of
margin, and a short second stage under long loads is biased 0.4 V too high
and pulls the outputs to ground.

The loads now share the first-stage current with two 5 kOhm resistors into a
common NMOS sink, both gated by the mean of the drains. The sink's noise is
common mode, and the biquad OTAs put almost all their current through it. The
price is a first-stage gain of about 8, which the biquad tolerates, so the PGA
OTA and the integrators keep NMOS loads for their DC gain. OTA1 also got a
pair of 960 um by 1 um, and the integrator loads and second stages grew to
4 um. The noise is now 39.8 nV/rtHz at tt and 47.4 at ff_hot, where the
resistors alone give about 37 (Rx1 about 20) and OTA1 about 26. With the
wider integrator pairs of note 11 it is 38.5 at tt and 46.1 at ff_hot. The
margin at ff_hot is thin, and Rx1 is the next place to gain.

9. Second-stage sources out of headroom
---------------------------------------

The PMOS sources of the second stage ran at 5 uA/um, 2 um long. At ss_cold
they could not carry the current of the NMOS side even with the CMFB pulling
their gates to 0.1 V, so the biquad OTA outputs sat at 0.233 V against a vcm
of 0.319 V, and the outputs of every OTA sat 20 to 25 mV low at tt. The
sources and the CMFB diode now run at 1.25 uA/um, 1 um long, as the bias
mirrors do, and every output sits within 8 mV of vcm at every corner. The
wider sources slowed the common-mode loops, which note 4 covers.

10. First-stage load loop never opened
--------------------------------------

The gates of the first-stage loads follow the mean of the first-stage drains,
which is a common-mode loop inside every OTA. The stab bench opened only the
loops through the second-stage drains, so this one stayed closed. Opened in a
copy of the netlist it had 32 to 42 degrees of margin at ss_cold and 39 to 42
at tt, and a common-mode current step into the first stage rang with 3 to
4 dB of peaking near 2 to 3.5 MHz. The mean node and the load gates are now
ports of ota_core, which the stab bench opens like the drains, and 1.4 pF
lead capacitors across the mean resistors put a zero near the crossing. Every
loop now has at least 60.4 degrees at every corner.

11. Integrator tails out of saturation
--------------------------------------

Once the outputs sat at vcm, the 40 um integrator pairs needed 1.24 V of
source-gate voltage at ss_cold, which left their tails 136 to 143 mV against
a saturation voltage of about 154 mV. The tail_headroom row passed them,
because its floor of 100 mV lay below that saturation voltage. The floor is
now 200 mV, the integrator pairs are 160 um wide and the PGA pair 120 um, and
the lowest tail sits at 214.6 mV (PGA OTA, ss_cold).

12. Capacitors larger than the kit draws
----------------------------------------

The Miller capacitors were single MIM devices of 47 to 50 um a side, while
the kit's generator draws cap_mim_m3_1 up to 30 um a side. Each is now four
units of at most 30 um. The integrators use the largest units, 7.3 pF a side,
which also lowers their unity-gain frequency after their pairs grew.


13. Resistor widths that the kit does not draw
----------------------------------------------

The OTA's load, mean, sense and nulling resistors were res_high_po of 1 um
and 2 um width, which the kit's generators do not draw, since its poly
resistors come in fixed widths of 0.35, 0.69, 1.41, 2.85 and 5.73 um. Each
is now at a kit width with its length set for the same resistance in the
kit's model, head resistance included. The load resistors of the biquad
OTAs are 1.41 um wide for matching, the mean and sense resistors 0.35 um,
because they only sense the common mode, and the nulling resistors
2.85 um. The ac bench at tt moved no gain step by more than 0.001 dB and
no corner or low-pass point by more than 0.4% against the whole sign-off run
before the change (``signoff sim signoff/chirlev.toml ac --corner tt``).
Rx1 is drawn as twenty equal segments a side, and the schematic lists the
same segments, because each adds its head resistance.

14. What a mismatch sample moves
--------------------------------

The gain steps and the corner tracking rest on resistor and capacitor
matching, so before the mismatch rows were written one deck printed the
values of one device of each kind of the schematic in two fixed-seed
samples at tt (``make mismatch``, recorded in ``doc/records/mismatch.md``).
The table below gives what it printed, against the run with no mismatch.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - device
     - no mismatch
     - sample 1
     - sample 2
   * - body of R1, side p (res_high_po, 1.41 by 27 um)
     - 6289.4 Ohm
     - 6296.7 Ohm
     - 6290.3 Ohm
   * - first unit of C1, side p (cap_mim_m3_1, 23.8 um square)
     - 1147.21 fF
     - 1147.44 fF
     - 1147.38 fF
   * - threshold of the pair transistor xm1 of OTA1 (960 by 1 um)
     - 1030.45 mV
     - 1030.70 mV
     - 1030.82 mV
   * - threshold of the range switch xmcx1p (3.36 by 0.15 um)
     - 784.54 mV
     - 770.70 mV
     - 785.75 mV

The kit's models, read in ``libs.tech/combined``, vary the following in a
mismatch sample, each by its own draw scaled with one over the root of the
device area. A MOSFET moves its threshold only, because the oxide term is
commented out. A res_high_po moves the sheet resistance of its body and
the resistance of its heads. A cap_mim_m3_1 moves its area capacitance,
by 0.47% for one square micron, which is under 0.02% for the units of this
design. The kit varies no mobility, no resistor parasitic capacitance, no
temperature coefficient and no MIM edge in a mismatch sample, and it draws
no process variation there, so each sample sits at its corner's process.
The mismatch rows of the project therefore see the resistor units in full,
the capacitor units almost not at all, and the OTAs through their offsets.

15. Benches slowed by the extracted stage
-----------------------------------------

Magic extracts every finger as a device of its own, so the drawn biquad
stage holds 670 transistors, 100 MIM units and 134 resistor segments against
about sixty transistors in its schematic. At tt the ac bench went from 12 s
to 52 s and the dcoc bench from 17 s to 156 s (``signoff sim`` of each bench
alone). The stab bench opened all five OTAs at every gain step on both
ranges, although the gain select does not reach the biquad stage, so it now
opens the loops of OTA1, OTA2 and int1 at the 36 dB step only, on both
ranges, and those of the PGA OTA and int2 at every step. The whole
``signoff run signoff/chirlev.toml`` then took 15.5 minutes on 8 cores.

16. PGA response with a pole pair
---------------------------------

The model first gave the PGA one closed-loop pole at each gain step, as the
plan had it. Fitted from the PGA stage alone at tt, that pole missed the
stage by 0.17 dB at 1 MHz at the 36 dB step, because the lead capacitors Cf
leave the PGA's loop a damped pole pair (Q 0.47 to 0.56, 6 to 28 MHz).
Together with a biquad fitted up to 5 MHz, which missed by 0.19 dB at 1 MHz,
the model stood 0.30 dB from the channel at 1 MHz. The PGA now carries a
pole pair, and the biquad's low-pass and its further pole are fitted up to
2 MHz. The model then stands within 0.11 dB of the channel at tt
(``signoff sim`` of bench model at tt, extracted stage). The same run with
the stages' measured responses in place of the fitted ones matched the
channel within 0.006 dB, so the loop-opening of the block runs loses nothing.

17. Operating points of the extracted stage
-------------------------------------------

Every operating point of the extracted biquad stage needs dynamic gmin
stepping, and a DC sweep repeats it at every point, about 2.7 s each at tt.
The first integrator swing measurement, a DC sweep of 201 points, took ten
minutes. The model now ramps the input over 2 ms in a transient on the
12.5 kHz range, where the loop follows the ramp with a constant lag that
leaves the slope alone, and takes 19 s. The same cost sets the channel's
offset samples in the model bench at about 15 s each, so the transistor
offset beside the model's is drawn at the typical corner only, where the
offset row is judged.

18. Gain changes that do not leave the band
-------------------------------------------

The gain-change bench was first meant to measure the time for the output
to return within 15 mV after each change made by chirlev_ctrl. A change
moves the output by the DC at the PGA input times the change in gain, and
int1 holds that DC to tens of microvolts in the schematic without mismatch,
so no change moved the output by more than 1.6 mV at tt and no settling
could be timed. A DC source between the stages would have shown one, but no
source may stand between the channel's blocks. The row gain_change_settling
holds each change's largest departure from the value the output settles to
within the 15 mV band, and the bench still prints the time to settle, which
is zero while the output stays inside the band. The post-processing checks
that the select lines stepped 0 to 6 and back with a range change inside a
gain change, so a bench in which the logic did not act fails.

19. Logic outputs before the first event
----------------------------------------

d_cosim holds its outputs at 0 until Icarus first runs, which is after
ngspice's operating point, so the channel's operating point saw every select
line low and rng low although chirlev_ctrl resets to 0 dB on the 12.5 kHz
range. The cosim wrapper in ``benches/ctrl_cosim.sv`` sends g0 and rng out
inverted, and the deck's drivers invert them back, so the operating point
already sees the reset state. Only the bench changes, and the RTL that the
flow builds is the product's own.

20. Verification on two cores
-----------------------------

The whole CI run took about 150 CPU-minutes, and drawing the PGA stage would
raise every channel bench by about half again, past the budget of 180
CPU-minutes for a machine with two cores. Most of the cost was the operating
point. Every analysis in ngspice solves its operating point from the start,
plain Newton iteration never converges on the extracted biquad stage, and
dynamic gmin stepping then took about 880 iterations at tt, 2.6 s of the
3.5 s of one sweep of the ac bench. Each ``reset`` after an ``alterparam``
also parsed the whole deck again. The benches now work as follows, and no
row, corner, gain step, range, loop or sample has left CI.

The operating point is found by source stepping, with the first Newton try
and gmin stepping left out (``.options noopiter gminsteps=0``), which takes
about 370 iterations at tt. Note 24 puts dynamic gmin stepping back ahead of
source stepping, which failed silently once both stages were drawn. The ac, matching and stab benches solve it once
in a first pass, write it with ``wrnodev``, and load the deck again with it
as nodesets (``benches/nodeset.awk``), from which each later sweep converges
in about 20 iterations at any gain step and range. The nodesets come from
each run's own operating point, so they fit every corner and sample. ngspice
scans the whole matrix for each nodeset in each iteration that holds them, so
all 575 nodes cost more than they saved, and the taps and internal nodes of
the resistors are left out, which keeps 127 at tt. Nodes within 0.2 V of a
rail are left out as well, because the select lines and their logic move
between analyses, and a nodeset at the old rail kept Newton from converging
on the other range. A select line or range now moves by ``alter`` on its
driver, so no sweep parses the deck again. KLU solves every deck that runs
no ``.noise``. KLU rejects a nodeset on a node without a diagonal element,
such as the input source's node, and the rail margin leaves that node out.

The two mismatch rows took their figures from 30 runs of the whole ac bench.
They now have the matching bench, which sweeps each gain step on both
ranges from below the range's corner to 212 kHz, on the ac bench's grid of
40 points a decade, and measures the steps and the corner tracking with the
ac bench's own code in ``chirlev.post``. The transient benches keep their
windows, and take a larger largest step where the simulator still shortens
its steps at every fast edge, 1 us in the dcoc, rails and gain_change benches
and 10 us in the beat bench, which samples the 333 Hz beat 300 times a period.

Each change was run at tt with ``signoff sim signoff/chirlev.toml BENCH
--corner tt -j 1`` on the extracted biquad stage, with the PGA's schematic
before its Rx2 was cut into segments, and held against the same run before
it, and the dcoc bench also at ss_hot. The table below gives the CPU
time (user and system) of each run, including about 17 s of extraction and
LVS that ``signoff run`` spends once for all benches. The build machine was
shared with other runs, which made every figure about 1.7 times that of the
CI run of 2026-12-20, so the ratios are the figures to read.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - bench at tt
     - before (s)
     - after (s)
     - after, CI estimate (CPU-min)
   * - ac
     - 111.0
     - 60.9
     - 2.5 for 5 corners
   * - one mismatch sample, ac then matching
     - 104.8
     - 30.5
     - 9.5 for 30 samples
   * - stab
     - 770.1
     - 273.7
     - 12.4 for 5 corners
   * - dcoc
     - 302.7
     - 41.4
     - 1.2 for 5 corners
   * - model
     - 333.5
     - 294.7
     - 11.5 for 5 corners
   * - beat
     - 294.7
     - 52.6
     - 1.5 for 5 corners
   * - gain_change
     - 139.6
     - 87.8
     - 3.8 for 5 corners
   * - rails
     - 130.7
     - 42.9
     - 1.1 for 5 corners
   * - one offset sample
     - 15.5
     - 6.5
     - 2.6 for 30 samples

A mismatch sample is the run of the whole signoff call less its extraction,
divided among its runs. The CI estimate scales each bench's CPU time in the
CI run by the ratio in the table. With the planted faults, which rerun the
ac bench at every corner (about 5 CPU-minutes), the biquad configuration,
the tests, the layout and the flow (about 7), and the other benches (about
3), the whole CI run on the biquad stage alone comes to about 62
CPU-minutes. The whole ``.ci/run`` was not run here, and ``.ci/run`` now
prints its CPU time from bash's ``times`` beside its wall time.

No figure moved by more than the plan allows, as the table below shows for
the largest move of each kind against the run before the change.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - kind
     - figures
     - largest move
   * - gain and voltage
     - step_db, slope_db_dec, all_low_db, int_peak_mv, departure_mv, vout_mv
     - 0.00001 dB (ac), 0.014 mV of 233 mV (beat), 0.0002 mV (gain_change)
   * - frequency
     - fc_low_hz, fc_high_hz, f3db_hz, corner_dev_pct
     - 0.0005% (f3db_hz), 0.001 points of corner_dev_pct (matching)
   * - phase margin
     - pm_deg
     - 0.0001 deg
   * - time
     - t_start_us, t_rec_us, t_settle_us
     - 0.008 us (dcoc at tt), 0.006 us (dcoc at ss_hot), 0.005 us (rails)

The nodesets held at the corners furthest from tt as well. The ac bench at
ff_hot and the stab bench at ss_cold each solved one operating point by
source stepping and every later sweep from the nodesets. At ff_hot the ac
bench gave the worst step, corner tracking and slope of the CI run of
2026-12-20 (6.095 dB, -0.96% and 39.13 dB/decade), and at ss_cold the worst
phase margin was 65.6 deg. Once the PGA's Rx2 had been cut into 40
segments a side, the ac, matching and stab benches were held once more
against runs of the same benches before the change, on the schematic that
the channel now simulates. The ac bench went from 96.5 s to 59.8 s with no
figure moved by more than 0.00001 dB or 0.0001%, a mismatch sample from
94.7 s to 30.4 s with the same steps and its corner tracking within 0.0002
points, and the stab bench from 831.8 s to 295.6 s with no phase margin
moved by more than 0.0001 deg.

The model bench printed the same report to the last digit, and each of two
mismatch samples of the matching bench gave the same steps as the ac
bench's sample with the same seed, and its corner tracking within 0.001
points. A change that moved a figure more would have been dropped, and none
had to be. The model bench gained least, because at tt it runs 60 offset
samples, each a deck of its own that parses the kit again, and its channel
deck does not yet take the nodesets of the ac bench, since the model writes
its decks under names of its own.

Once every channel bench simulated the drawn PGA stage as well, the ac,
matching and stab benches were held once more against runs of the same
benches before the change (extraction and LVS of both stages, about 38 s,
included). The table below gives what they cost.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - bench at tt, both stages drawn
     - before (s)
     - after (s)
     - largest move
   * - ac
     - 187.0
     - 112.9
     - 0.00001 dB
   * - one mismatch sample, ac then matching
     - 171.9
     - 40.3
     - 0.0002 points of corner_dev_pct
   * - stab
     - 1233.8
     - 505.1
     - under 0.0001 deg

Against the biquad stage alone the drawn PGA raised these benches about 1.7
times after the change, more than the plan's half again. Scaled the same way,
the benches not run here on both stages, the planted faults, and the PGA's
own configuration with its layout and antenna check (about 8 CPU-minutes)
bring the whole CI run to about 104 CPU-minutes, of which the model (about
20), the stab bench (about 23) and the mismatch samples (about 12) are the
most. The gain change under 30 mismatch samples comes on top of that.

21. Gain changes judged on the matched channel
----------------------------------------------

The gain_change bench ran on the matched channel, where a change moved the
output by at most 2.40 mV, and the datasheet said that a change never
leaves 15 mV of its final value. A change moves the output at once by the
DC at the PGA input times the change in gain, within the PGA's bandwidth
and before either loop acts, and that DC is int1's offset. In the first 30
fixed-seed samples at tt, on the extracted biquad stage and the PGA's
schematic, a change from 0 to 36 dB jumped up to 65.2 mV and settled within
15 mV after 21.0 us. The worst changes now run in those 30 samples in CI
(bench gain_change_mismatch), each judged by its settling time within 50 us,
and the datasheet gives the jumps.

22. Drawing of the PGA resistor array
-------------------------------------

The resistor array of the PGA stage failed DRC or LVS in several ways
before it passed on its own. Nets routed in both channels beside the array
shared one map of track positions, so heads on the left were stubbed to
tracks on the right. Each channel now keeps its own map. The kit's nfet
generator staggers the gate contacts of multi-finger devices at 0.15 um, so
each switch is drawn one device a finger. The OTA's device row narrows its
gate stubs to 0.11 um at that length, under the metal1 minimum, so the
switch rows draw their own row with 0.3 um stubs. The Cf column first sat
too close to its metal3 jog (capm.2b and capm.11) and was moved out. A unit
pattern that was not mirrored left one side with a bridge where the other
needed a track, so every row now repeats the same p p n n pattern. The
first extracted array showed p and n couplings up to 14 fF apart, from
neighbouring track pairs, the order of the switch rows and fingers, and
drain lines beside the Cf lines. Shields, the finger order and the band
order brought every net's coupling to any third net within 2.2 fF of its
mirror's.

23. Channel of the drawn stages
-------------------------------

The biquad stage ran its channel tracks in alphabetical order, so s3p ran
beside vcm (17.86 fF) while s3n ran beside s2p and s2n. Both stages now
place every differential pair side by side, p below n. With shields only
between pairs, s3n still ran beside the wide vdd track and the pair came
out 1.83 fF apart, so every pair now has a narrow vss shield on either side,
and s3p and s3n couple 290.30 fF and 292.06 fF in all. In the Rx2 and MIM
piece, Rx2's vss strap first ran up between two dummy plates within 0.4 um
of their metal3 (met3.3c), and now runs into the bottom plate of the middle
dummy. The antenna check's reader at first refused Magic's log, because
some plane names are two words ("locali contact").

24. Lag of the drawn Rx2 and operating points by source stepping
----------------------------------------------------------------

With both stages drawn the model missed the 12.5 kHz range by 0.365 dB at
tt, against 0.13 dB before, while the 1.85 kHz range stayed within 0.08 dB.
A channel composed from the measured block responses matched the
transistors within 0.001 dB, so the fit was at fault. The integrator's
measured transfer lagged its single-pole fit by 14 deg at 80 kHz and 35 deg
at 200 kHz, from the capacitance spread along the forty drawn Rx2 segments,
and on the 12.5 kHz range the loop still has enough gain there to show it.
The integrator now carries a lag, I(s) = A0 / ((1 + s A0 Rx Cx) (1 + s Tl)),
fitted from the same transfer, and the worst difference on the stored tt
data fell to 0.090 dB.

The same run showed 9 of int2's 30 offset samples at tt read up to 143 mV
against a channel offset of 2.65 mV. Source stepping had failed in those
samples of the PGA stage alone, and ngspice had gone on with a transient
operating point, whose integrators had not settled, without an error. The
first pass of the stab bench at tt had done the same. Dynamic gmin
stepping now runs ahead of source stepping in every deck, and the sample
that read 143 mV reads -0.50 mV with it, in 4.2 s against 11.0 s.

25. Circuit faults that no longer reached the channel
-----------------------------------------------------

The two circuit faults of the channel patched the PGA's schematic alone.
Once the channel simulated the extracted PGA stage, neither patch reached
the netlist that the benches run, and in the first clean-clone CI run with
both stages drawn neither corner_tracking nor corner_high went from pass
to fail. Each fault is now a slip made in the drawing and the schematic
alike (the two units of the 24 dB Ry2 branch joined in parallel, and one
unit of each side of Cx2a drawn as Cx2b), so LVS would still match, and
each rebuilds the stages' GDS in its copy. At one corner each, the first
moved the corner tracking at tt to 114% and the second the 12.5 kHz range
corner at ff_cold to 22.0 kHz.

26. Extracted stages with their fingers joined
----------------------------------------------

Magic extracts every finger as a device of its own, 670 transistors in the
biquad stage and 504 in the PGA stage, and ngspice expands the kit's
subcircuit with its parameters once for each of them when it reads a deck,
then evaluates each in every analysis. The fingers fall into 174 groups
with the same four nets, width and length, 72 in the biquad stage and 102
in the PGA stage. ``make layout`` now writes each stage's netlist as
``build/layout/STAGE.spice`` from signoff's extraction of the stage
(``signoff extract``, with the stage's own joined view left empty) through
``chirlev.fingers``, which joins each group into one device with ``m`` and
``mult`` both set to its count. Each junction area and perimeter is summed
on its own net and shared out again, so every net keeps its junction
capacitance. ``mult`` must equal ``m``, because the kit scales a mismatch
draw by one over the root of ``l w mult`` and the copies made by ``m``
share one draw, so the joined device draws the spread of its fingers'
mean. Every configuration names this netlist as the stage's ``extracted``
view, and signoff still extracts the GDS itself for LVS and checks that the
joined netlist matches the schematic and holds the capacitance that Magic
finds. The circuit faults of the channel rebuild it with the GDS.

The ten benches of the channel that draw no mismatch ran at tt with
``signoff sim signoff/chirlev.toml BENCH --corner tt --samples 0 -j 3``,
once with the joined netlists and once with signoff's own per-finger
extraction (``-D biquad_extracted= -D pga_extracted=``), side by side on
the 8-core build machine. Every figure that the benches print was the same
to the last digit printed in both runs, among them the 102 phase margins,
the 12 gain steps, the 14 corner deviations, the noise and every transient
time, except the start-up of the rails bench, which moved by 0.0003 us.
The model bench printed the same err_db and beat_spread_db, and only its
offsets of 30 mismatch samples differ, as they must, because the joined
devices draw other numbers. The table below gives the time of each run,
from its deck to its newest file.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - bench at tt
     - per finger (s)
     - joined (s)
   * - stab
     - 357
     - 60
   * - model
     - 536
     - 113
   * - gain_change
     - 105
     - 16
   * - ac
     - 57
     - 13
   * - beat
     - 56
     - 9
   * - dcoc
     - 35
     - 7
   * - rails
     - 31
     - 7
   * - power
     - 27
     - 5
   * - noise
     - 13
     - 4
   * - op
     - 10
     - 2

The ten benches took 1227 s in all per finger and 236 s joined, and the
whole call 19.3 and 4.3 CPU-minutes with the extraction and LVS that it
runs first. The mismatch rows draw new numbers, so they are held against
the CI run before the change as statistics, not sample by sample. The CI
run of 2026-12-21, on the joined stages with the mode switches drawn, gave
the statistics below against the CI run of 2026-12-20 per finger, each
within its spread over 30 samples.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - row, 30 samples at tt
     - per finger, 2026-12-20
     - joined, 2026-12-21
   * - gain_step_mismatch
     - 5.959 to 6.096 dB
     - 5.955 to 6.094 dB
   * - corner_tracking_mismatch
     - -0.77 to 0.44 %
     - -0.77 to 0.43 %
   * - gain_change_mismatch_settling, longest
     - 17.5 us
     - 19.7 us
   * - jump from 0 to 36 dB at 3 sigma
     - 72.1 mV
     - 69.9 mV
   * - offset, mean -3 and +3 sigma
     - -2.65 and 2.29 mV
     - -1.80 and 2.05 mV

The whole CI run took 63.2 CPU-minutes and 12.1 minutes on the 8-core build
machine, with the benches of the modes, against 209.5 and 33.0 on another
machine of the same kind before.

27. Drawing of the mode switches
--------------------------------

Both stages draw the switches of the modes beside the devices that they
serve: each loop switch 4 um outside its integrator's range switch, the loop
inverter beside the range inverter, the fast switches at the end of Rx1 and
Rx2 where the tap after segment 18 (36) lies, and the PGA's output
pull-downs beside its output pins. The first drawing failed metal3 width in
both DRC decks (m3.1 in KLayout, met3.1 in Magic) at the jog of each fast
switch's tap line, because the upright segment started at the line's centre
and left a notch whose corners stood 0.29 um apart. Each segment now
overlaps its neighbours by half a width. The fast line of the PGA runs about
250 um to its pin, and in metal2 alone it would have put the two small
gates over their antenna limit, so its lower half is metal1. The worst
gates stand at 16.0% (xmfast1n) and 80.2% (xmnorb_n0) of their limits in
``make layout``.

28. Transients through power-down
---------------------------------

The first mode-change bench entered power-down during its transient and
released it 300 us later. With every current off, the CMFB gates and tails
of the OTAs relax at nanoamperes, and ngspice held steps of about 2 ns
throughout, so the run at tt had used 5 CPU-minutes of the schematic after
40 us. The state that power-down leaves is its operating point, so the
wake-up now starts there. d_cosim holds its outputs at 0 until Icarus first
runs, and the bench's wrapper sends every line that is high in reset
inverted for that reason, but that cannot hold pd, which reset holds low,
so the channel woke at Icarus's first event. The deck now drives pd from
the higher of chirlev_ctrl's line and a bench line, pd_hold, which stays
high from the operating point until chirlev_ctrl raises pd at its first
clock. From that operating point the transient stopped at its first
breakpoint with too small a step, because many nodes float with pd high,
and 1 TOhm from every node to ground (``rshunt``, at most 1.9 pA a node)
lets it run in 5 s.

29. Mode changes that outlast a hold of 32 clocks
-------------------------------------------------

A gain change with a hold of 32 clocks settles within 14.1 us in every one
of 30 mismatch samples on the 1.85 kHz range, against 105.2 us without
holds in the record of ``make gain_change_mismatch_low``. Enabling both loops from the low-pass mode with 10 mV of input DC at
36 dB, and waking up from power-down, do not settle within 200 us. At tt on
the extracted stages the first settles at 224.2 us and the second at 241.6
us (``signoff sim signoff/chirlev.toml mode_change --corner tt``), from an
output that starts at its limit, about 585 and 685 mV from its final value.
Both loops share one corner, also with fast high, so a step that both
remove decays as (1 - t/tau) exp(-t/tau), which crosses zero and still
holds 9% of the step after 3.2 fast time constants. With tau about 10 us
at tt a hold of 32 us therefore ends with about 55 mV left (53 mV was
seen), and the slow loops take that lobe into the 15 mV band only after
about another 190 us. Holds of 48 and 63 clocks, run at tt only for this
note, brought the loops' enabling within 93.4 and 53.1 us and the wake-up
within 112.3 and 55.0 us. The fast switches are fixed at 18 of 20 and 36 of
40 segments, and no other part of the hold moves the lobe, so the row
``mode_change_settling`` stays open in ``signoff/pending`` with its
figures, and the datasheet gives the settling for each hold length that
was run.

30. A hold that begins where a window ends
------------------------------------------

The gain change with holds first failed every sample with fast still high
at the end of a window. The next change's hold rises at the clock edge that
moves the select lines, and the sample before the lines cross half the
supply can already see fast high. The check now asks for fast to rise and
then fall inside each window, and reads the hold's length from that fall.
