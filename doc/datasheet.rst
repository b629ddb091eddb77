Chirlev datasheet
=================

FMCW radar baseband channel with 1/R^4 range compensation, SKY130, 1.8 V

1. Description
--------------

Chirlev is the baseband channel of an X-band FMCW motion and presence radar.
It takes the differential mixer output and drives the ADC through two
stages, a Tow-Thomas active-RC low-pass biquad of 12 dB and an inverting PGA
of -12 to +24 dB, so the gain steps from 0 to 36 dB in 6 dB steps. Around
each stage a DC-offset-cancellation integrator feeds the stage output back
into its summing node. Each loop is a first-order high-pass at

    fc = k / (2 pi Rx Cx),   k = Rf / Ry

and both loops share one corner, so the response rises at 40 dB/decade below
fc and compensates the R^-4 fall of the echo power over the beats of 1 to
15 m (333 Hz to 5 kHz for a 50 MHz, 1 ms chirp). The corner is the -6 dB
point below mid-band. Ry2 switches with the PGA's feedback resistor, so the
corner holds at every gain step. The pin rng moves the corner between the
1.85 kHz and the 12.5 kHz range by switching part of each Cx.

Every amplifier is a fully differential two-stage Miller OTA with a PMOS
input pair and resistive common-mode feedback on the second stage, biased
from one bench current. Every node rests at a common mode of 0.35 V. The
devices are nfet_01v8 and pfet_01v8, the resistors res_high_po and the
capacitors cap_mim_m3_1. The control block chirlev_ctrl turns a 3-bit gain
code and a range bit into the select lines.

The block diagram below shows the signal path. The mixer model and the ADC
sampling network belong to the testbenches.

::

    mixer model          +-------------+         +---------------+          ADC model
    1 kOhm, 2 pF  inp -->|  biquad     |-------->|  pga          |--> outp  100 Ohm, 2 pF
    per side      inn -->|  12 dB      |-------->|  -12..+24 dB  |--> outn  per side
                         |  low-pass   |         |  R6, Cf, Ry2  |
                         +--^-------+--+         +--^--------+---+
                        Ry1 |       | Rx1       Ry2 |        | Rx2
                         +--+-------v--+         +--+--------v---+
                         |  int1  Cx1  |         |  int2  Cx2    |
                         +-------------+         +---------------+
    ibias --> bias --> one current per OTA       g0..g6 --> R6, Cf and Ry2 switches
    vdd   --> vcm generator --> vcm              rng    --> Cx switches
    clk, rst_n, gain[2:0], range_sel --> chirlev_ctrl --> g0..g6, rng

Both stages are drawn common-centroid with dummies. The biquad stage, with
OTA1, OTA2, int1 and their networks, measures 501 by 549 um, and the PGA
stage, with the PGA OTA, int2, the resistor banks, Rx2 and Cx2, measures 547
by 528 um. The bias, the vcm generator and the wiring between the stages
are schematics with estimated wire loads.

.. image:: biquad_layout.png
   :width: 400

.. image:: pga_layout.png
   :width: 400

2. Pins
-------

The analog cell ``chirlev`` has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - pin
     - direction
     - function
   * - inp, inn
     - input
     - mixer output, at the common mode of vcm
   * - outp, outn
     - output
     - to the ADC sampling network, common mode 0.35 V
   * - vcm
     - output
     - 0.35 V common-mode reference for the mixer bias
   * - ibias
     - input
     - 10 uA bench current, sunk by the bias block
   * - g0 to g6
     - input
     - gain select lines, g0 for 0 dB to g6 for 36 dB
   * - rng
     - input
     - low selects the 1.85 kHz range, high the 12.5 kHz range
   * - vdd, vss
     - supply
     - 1.8 V supply and ground

The logic block ``chirlev_ctrl`` has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - pin
     - direction
     - function
   * - clk
     - input
     - control clock, 1 MHz at most
   * - rst_n
     - input
     - asynchronous reset, active low
   * - gain[2:0]
     - input
     - gain code, 0 to 6 for 0 to 36 dB, 7 for 36 dB
   * - range_sel
     - input
     - low selects the 1.85 kHz range, high the 12.5 kHz range
   * - g[6:0]
     - output
     - select lines to g0 to g6
   * - rng
     - output
     - registered range bit to rng

3. Operating conditions
-----------------------

Every figure of this datasheet holds under the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - condition
     - minimum
     - typical
     - maximum
   * - supply vdd (V)
     - 1.71
     - 1.80
     - 1.89
   * - temperature (C)
     - -40
     - 27
     - 125
   * - bench current into ibias (uA)
     - 8
     - 10
     - 12
   * - source resistance per side (kOhm)
     -
     - 1
     -
   * - source capacitance per side (pF)
     -
     - 2
     -
   * - ADC sampling load per side (Ohm, pF)
     -
     - 100, 2
     -
   * - control clock (MHz)
     -
     -
     - 1

Every figure was taken with a bench current of exactly 10 uA. The range of
8 to 12 uA was run for the noise at ff_hot alone, where the noise stands
closest to its limit (``make bench_current`` of 2026-12-20 with both stages
extracted, ``doc/records/bench_current.md``). There it is 47.8 nV/rtHz at
8 uA, 45.6 at 10 uA and 44.3 at 12 uA.

The gain counts from the source voltage of the mixer model, whose 1 kOhm
per side is part of the biquad's input resistance. The select lines reach
g0 to g6 and rng as 1.8 V CMOS levels through 1 kOhm. The five corners are
tt (1.8 V, 27 C), ss_hot and ss_cold (ss transistors, high R and C, 1.71 V,
125 C and -40 C) and ff_cold and ff_hot (ff transistors, low R and C,
1.89 V, -40 C and 125 C).

4. Electrical characteristics
-----------------------------

The table below gives each figure as its least value over the five corners
(min), its value at tt (typ, a range where the row holds several steps or
loops) and its greatest value over the corners (max). Every transistor
figure comes from both stages as drawn and extracted, inside the schematic
of the bias, the vcm generator and the wiring between the stages (source
"extracted"). The figures come from the whole ``signoff run
signoff/chirlev.toml`` in CI of 2026-12-20, named by its bench, except each
stage alone, from ``signoff run signoff/biquad.toml`` and ``signoff run
signoff/pga.toml`` in the same CI run. The rows marked with a make target
come from that target's record, which was run with the biquad stage drawn
and extracted and the PGA stage still a schematic (source "biquad
extracted").

.. list-table::
   :header-rows: 1
   :widths: 24 24 7 10 7 7 9 12

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - source
     - bench
   * - gain step at 200 kHz
     - each of the six steps, both ranges
     - 5.93
     - 5.97 to 6.07
     - 6.10
     - dB
     - extracted
     - ac
   * - gain with every select line low
     - against the 36 dB step
     - 0
     - 0
     - 0
     - dB
     - extracted
     - ac
   * - corner, 1.85 kHz range
     - -6 dB point, every gain step
     - 1191
     - 1560 to 1571
     - 2062
     - Hz
     - extracted
     - ac
   * - corner, 12.5 kHz range
     - -6 dB point, every gain step
     - 8396
     - 11005 to 11110
     - 14563
     - Hz
     - extracted
     - ac
   * - corner against the mean of the seven steps
     - each range
     - -1.07
     - -0.66 to 0.29
     - 0.47
     - %
     - extracted
     - ac
   * - corner against the mean, in mismatch
     - tt, 30 samples
     - -0.77
     -
     - 0.44
     - %
     - extracted
     - matching
   * - gain step in mismatch
     - tt, 30 samples
     - 5.96
     -
     - 6.10
     - dB
     - extracted
     - matching
   * - range-compensation slope
     - from a twentieth to a tenth of the corner
     - 39.17
     - 39.55 to 39.72
     - 39.76
     - dB/decade
     - extracted
     - ac
   * - low-pass -3 dB point
     - 36 dB
     - 1.39
     - 1.92
     - 2.69
     - MHz
     - extracted
     - ac
   * - low-pass -3 dB point of the biquad stage alone
     - driven by the mixer model, loaded by the PGA
     - 1.43
     - 1.97
     - 2.74
     - MHz
     - extracted
     - stage
   * - gain step of the PGA stage alone at 200 kHz
     - driven at low impedance, loaded by the ADC model, both ranges
     - 5.93
     - 5.97 to 6.07
     - 6.10
     - dB
     - extracted
     - steps
   * - output offset
     - 10 mV input DC, 36 dB, mean -3 and +3 sigma of 30 samples at tt
     - -2.65
     -
     - 2.29
     - mV
     - extracted
     - offset
   * - input-referred noise
     - 10 kHz, 36 dB, 1.85 kHz range, source noiseless
     - 32.9
     - 38.3
     - 45.6
     - nV/rtHz
     - extracted
     - noise
   * - supply power
     - idle, with the bias current
     -
     - 5.14
     -
     - mW
     - extracted
     - power
   * - start-up
     - 20 us supply ramp, 10 mV input DC, 36 dB, 12.5 kHz range
     - 72.7
     - 90.2
     - 112.6
     - us
     - extracted
     - dcoc
   * - start-up from either rail
     - every OTA output and both integrators at vdd or at vss
     - 56.5
     - 74.7 to 75.2
     - 98.4
     - us
     - extracted
     - rails
   * - recovery
     - 10 mV input step, 36 dB, 12.5 kHz range
     - 56.5
     - 74.6
     - 98.2
     - us
     - extracted
     - dcoc
   * - start-up, 1.85 kHz range
     - as above, make dcoc_low
     - 404.8
     - 530.2
     - 693.2
     - us
     - biquad extracted
     - dcoc_low
   * - recovery, 1.85 kHz range
     - as above, make dcoc_low
     - 387.5
     - 513.9
     - 678.2
     - us
     - biquad extracted
     - dcoc_low
   * - phase margin
     - every loop of every OTA, differential and common mode, worst step
     - 56.4
     - 62.3
     -
     - deg
     - extracted
     - stab
   * - integrator peak for the 1 m echo
     - 36 dB, both ranges, int1 and int2
     - 27.0
     - 36.1 to 244.2
     - 301.4
     - mV
     - extracted
     - beat
   * - integrator peak for beats of 2 to 40 mV
     - 333 Hz on 10 mV DC, 0 and 36 dB, both ranges, tt and ss_hot, make beat_overload
     - 0.05
     -
     - 335.6
     - mV
     - biquad extracted
     - beat_overload
   * - output change at a gain or range change
     - 0 to 36 dB and back, 12.5 kHz range
     - 0.34
     - 0.41 to 2.77
     - 3.36
     - mV
     - extracted
     - gain_change
   * - output change at a gain or range change, 1.85 kHz range
     - make gain_change_low
     - 0.02
     - 
     - 2.21
     - mV
     - biquad extracted
     - gain_change_low
   * - settling within 15 mV after a gain change, in mismatch
     - the worst changes, 12.5 kHz range, 30 samples at tt
     - 0
     -
     - 17.5
     - us
     - extracted
     - gain_change_mismatch
   * - jump at a gain change, 3 sigma of 30 samples at tt
     - 0 to 36 dB
     -
     - 72.1
     -
     - mV
     - extracted
     - gain_change_mismatch
   * - OTA tail source-drain voltage
     - every OTA
     - 214.3
     - 407.2 to 470.6
     - 728.6
     - mV
     - extracted
     - op
   * - OTA output common mode against vcm
     - every OTA
     - -7.6
     - -4.2 to 1.2
     - 5.2
     - mV
     - extracted
     - op
   * - model against the channel
     - 500 Hz to 1 MHz, every step, both ranges
     - 0.077
     - 0.090
     - 0.125
     - dB
     - model
     - model
   * - beat-tone output spread
     - 1 to 15 m, 12.5 kHz range
     - 1.06
     - 1.65
     - 2.61
     - dB
     - model
     - model

5. Full scale
-------------

At the low gains the biquad's 12 dB comes ahead of the PGA's loss, so the
biquad clips before the output reaches its swing. The table below gives the
input-referred full scale, the differential peak input at which a 200 kHz
tone reaches 1% THD on the 12.5 kHz range. It comes from ``make fullscale``
of 2026-12-20 at tt on the extracted biquad stage, with the PGA stage still
a schematic (``doc/records/fullscale.md``).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - gain (dB)
     - full scale at the input (mV peak, differential)
     - input times the nominal gain (mV peak, differential)
   * - 0
     - 144.3
     - 144
   * - 6
     - 143.8
     - 287
   * - 12
     - 134.0
     - 533
   * - 18
     - 87.8
     - 697
   * - 24
     - 41.6
     - 659
   * - 30
     - 18.8
     - 594
   * - 36
     - 8.4
     - 533

The biquad sets the full scale from 0 to 12 dB, and the output swing from
18 to 36 dB. The full scale was taken at tt only.

6. Typical curves
-----------------

The curves below were drawn by ``doc/plots.py`` from the runs of ``make
plots`` of 2026-12-20. Every transistor curve comes from the extracted
biquad stage in the schematic of the rest of the channel.

The channel response at every gain step on both ranges, at tt, is shown
below.

.. image:: ac_typical.png

The 0 dB and 36 dB steps at the five corners are shown below.

.. image:: ac_corners.png

The input-referred noise at 36 dB on the 1.85 kHz range, with the source
resistors noiseless, is shown below at the five corners. Far below the
corner the range filter leaves little gain, so the noise referred to the
input rises there.

.. image:: noise.png

The start-up from a 20 us supply ramp with 10 mV of input DC, and the
recovery from a 10 mV input step at 400 us, at 36 dB on the 12.5 kHz range
and tt, are shown below.

.. image:: dcoc.png

The beat-tone output of the model at 36 dB, from 1 to 15 m on both ranges at
tt, is shown below. On the 12.5 kHz range every beat lies on the 40 dB/decade
slope, so the output stays nearly flat with range.

.. image:: beat.png

7. Control interface
--------------------

chirlev_ctrl is a synchronous block of 16 flip-flops. The gain code and the
range bit are read at every rising edge of clk and must be synchronous to
it, because the block has no synchronizer. The code maps to the select lines
as the table below gives.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - gain[2:0]
     - line high
     - gain (dB)
     - PGA gain (dB)
   * - 0
     - g0
     - 0
     - -12
   * - 1
     - g1
     - 6
     - -6
   * - 2
     - g2
     - 12
     - 0
   * - 3
     - g3
     - 18
     - 6
   * - 4
     - g4
     - 24
     - 12
   * - 5
     - g5
     - 30
     - 18
   * - 6
     - g6
     - 36
     - 24
   * - 7
     - g6
     - 36
     - 24

Reset is asynchronous. While rst_n is low, g holds g0 alone (0 dB) and rng
is high (12.5 kHz range), so a strong echo at power-up clips nowhere and the
loops settle on their faster range. A new code is changed make-before-break.
At the first rising edge after it arrives the new line rises beside the old
one, and at the next edge the old line falls, so one line or two are high at
every instant. A code that arrives during that overlap is taken once the
change is done. The range bit is registered at every edge, so rng follows
range_sel one clock later, also in the middle of a gain change. The
sequence of a change from 0 dB to 36 dB is shown below.

::

    clk        _|~|_|~|_|~|_|~|_
    gain[2:0]  ==0==X=====6======
    g0         ~~~~~~~~~~~~|______
    g6         ______|~~~~~~~~~~~~
                     ^     ^
                     new   old line falls one clock later
                     line rises

The PGA's decode keeps its loop closed for any word, also with every line
low (row all_low), so a glitch or a reset in the middle of a change cannot
rail int2.

The self-checking Icarus bench (bench logic) holds the block to a reference
model of this behaviour in every pair of codes, code 7, resets in the middle
of a change, range changes during gain changes, and 4000 seeded random
cycles. Its reset test counts any unknown output.

The figures of chirlev_ctrl below come from the same CI run.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - figure
     - value
     - bench
   * - failed checks of the self-checking bench and the reset test
     - 0
     - logic (RTL in Icarus)
   * - unknown outputs after reset
     - 0
     - logic (RTL in Icarus)
   * - checks made
     - 27885
     - logic (RTL in Icarus)
   * - worst setup slack, ss at 1.60 V and 100 C, 5% derate
     - 796.3 ns
     - flow (routed sky130hd)
   * - worst hold slack, ff at 1.95 V and -40 C, 5% derate
     - 0.105 ns
     - flow (routed sky130hd)
   * - routing, antenna, slew, capacitance and fanout violations, and errors of the flow
     - 0
     - flow (routed sky130hd)

The block synthesizes to 16 flip-flops and 125 cells of sky130hd and is
routed on an 80 by 80 um die at a clock of 1 MHz.

The gain_change bench runs chirlev_ctrl in Icarus through ngspice's d_cosim
and lets it drive the transistor channel through the 1 kOhm drivers, with a
1 MHz clock that runs two cycles around each change. It steps the code from
0 to 6 and back to 0 on the 12.5 kHz range with 10 mV of input DC, and
changes the range during a gain change. On the matched channel the largest
change of the output at any change was 3.36 mV at ff_hot and 2.77 mV at tt,
against the 15 mV band of the row gain_change_settling, in the CI run of
2026-12-20. On the 1.85 kHz range (``make gain_change_low``,
``doc/records/gain_change_low.md``, with the PGA stage still a schematic)
it was 2.21 mV at ff_hot.

A gain change moves the output at once by the DC at the PGA input times the
change in gain, within the PGA's bandwidth and before either loop acts, and
the jump then decays with the loop's time constant. That DC is int1's
offset, so with mismatch a change can leave the 15 mV band. The
gain_change_mismatch bench makes the worst changes (0 to 36 dB, 36 to 30 dB,
30 to 36 dB, 36 to 0 dB, and 0 to 6 dB with a range change) in 30
fixed-seed mismatch samples at tt, with 10 mV of input DC, and the table
below gives each change's jump and the time after which the output stays
within 15 mV of its final value, from the CI run of 2026-12-20 with both
stages extracted. The jump at 3 sigma is three times the root mean square
of the 30 jumps, because the sign of a jump follows that of the offset.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - change
     - largest jump (mV)
     - jump at 3 sigma (mV)
     - longest settling (us)
     - mean settling (us)
   * - 0 to 36 dB
     - 49.1
     - 72.1
     - 17.5
     - 5.4
   * - 36 to 30 dB
     - 34.4
     - 50.9
     - 6.4
     - 1.0
   * - 30 to 36 dB
     - 25.4
     - 37.5
     - 8.4
     - 1.3
   * - 36 to 0 dB
     - 46.1
     - 67.8
     - 16.2
     - 4.7
   * - 0 to 6 dB with the range moved to 1.85 kHz
     - 3.2
     - 5.0
     - 0
     - 0

The settling time is held to at most 50 us in every sample (row
gain_change_mismatch_settling). On the 1.85 kHz range, whose loops are
about seven times slower, the same changes settle within 105.2 us, and 19
of the 150 changes take longer than 50 us, all of them direct changes
between 0 and 36 dB (``make gain_change_mismatch_low`` of 2026-12-20 with
both stages extracted, ``doc/records/gain_change_mismatch_low.md``). There
the jump at 3 sigma is 80.4 mV from 0 to 36 dB and 64.6 mV back.


8. Model
--------

The Python model in ``chirlev/model.py`` writes each stage with its DCOC
loop closed around it,

::

    H1(s) = G1 LP(s) / (1 + k1 LP(s) I1(s))
    H2(s) = G2 P(s)  / (1 + k2 P(s)  I2(s))
    I(s)  = A0 / ((1 + s A0 Rx Cx) (1 + s Tl))

and the channel as H1(s) H2(s). LP(s) is the biquad's low-pass of unit DC
gain with one further real pole, and P(s) the PGA's closed loop, a damped
pole pair. Tl is the integrator's own lag, which the capacitance spread
along the drawn Rx segments sets near 300 kHz in int2. The model is fitted at each corner from runs of the blocks alone,
never of the channel. The biquad stage runs alone, loaded by the PGA's input
resistor, and the PGA stage runs alone at every gain step, driven at low
impedance and loaded by the ADC model, each on both ranges. Each stage's
loop is opened by arithmetic. A second sweep drives a current into the
integrator's output, which separates the path through Ry from the path from
the input, and the integrator's own transfer is the ratio of its output to
the stage output. Every parameter then follows by linear least squares. int2
is fitted at every gain step, because the Ry2 branch that loads it runs from
2.5 kOhm at 0 dB to 160 kOhm at 36 dB and moves its A0 from about 80 to about
1200. Each integrator's linear swing comes from a 2 ms input ramp, each
stage's noise at 10 kHz from its own .noise run, and int2's offset from 30
fixed-seed mismatch samples of the PGA stage alone, because int2 holds the
channel's output at its own offset.

The model bench (bench model) runs these blocks through signoff's netlist
at each corner, runs the transistor channel's AC sweeps and .noise itself,
and prints the model beside the transistors. Its two figures are err_db, the
largest difference between the model and the channel from 500 Hz to 1 MHz
over every gain step on both ranges, and beat_spread_db, the spread of the
beat-tone output over 1 to 15 m on the 12.5 kHz range. It also prints every
fitted parameter, each step's gain error, the corner spread, the noise, the
offset and the beat-tone table. One bench at one corner is run by the
command below, and its full output is in ``command.log`` of its run folder.

::

    make bench BENCH=model CORNER=tt JOBS=1

The beat tone uses P_R = -37 - 40 log10(R) dBm into 50 Ohm, a mixer
conversion gain of 18 dB and a beat of 333.3 Hz a metre. The 1 m echo thus
arrives as 35.5 mV peak at 333 Hz. Where an integrator's output would pass
its linear swing, the model scales its gain by the describing function of a
hard limit.

The table below sets the model beside the transistor channel at each corner,
from the model bench of the CI run of 2026-12-20. The transistor offset is
drawn at tt only, where the offset row is judged.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - corner
     - err_db (dB)
     - noise, model (nV/rtHz)
     - noise, transistors (nV/rtHz)
     - offset, model (mV)
     - offset, transistors (mV)
     - beat spread, 12.5 kHz range (dB)
   * - tt
     - 0.090
     - 38.31
     - 38.27
     - 1.94
     - -2.65
     - 1.65
   * - ss_hot
     - 0.125
     - 43.96
     - 43.92
     - 1.99
     -
     - 2.61
   * - ss_cold
     - 0.098
     - 32.89
     - 32.87
     - 1.91
     -
     - 2.16
   * - ff_cold
     - 0.077
     - 34.34
     - 34.30
     - 1.91
     -
     - 1.06
   * - ff_hot
     - 0.115
     - 45.72
     - 45.64
     - 1.99
     -
     - 1.42

At tt the model's gain steps stand within 0.003 dB of the transistors', and
its corners within 0.6% of theirs. The integrators' linear swing is 787 to
841 mV differential peak for int1 and 969 to 1141 mV for int2 over the
corners. At 36 dB and tt the 1 m echo (35.5 mV peak at 333 Hz) leaves the
channel as 2.08 mV peak on the 12.5 kHz range and 95.7 mV on the 1.85 kHz
range, while the 15 m echo (0.16 mV at 5 kHz) leaves as 1.72 mV and 8.88 mV.
int1 then carries 189 mV peak, within its swing. The model's offset is
int2's alone, from 30 samples of the PGA stage, and the transistors' is
that of the whole channel. The two differ by 0.7 mV in size at tt, and the
offset row is judged on the transistors.


9. Not verified
---------------

The following were not run or not checked, and no figure of this datasheet
rests on them.

* The bias, the vcm generator and the wiring between the stages are not
  drawn. They are schematics with estimated wire loads and junction areas,
  and chirlev_ctrl is routed on its own, not placed with the channel.
* signoff runs no antenna rules on the drawn stages. ``make layout`` runs
  Magic's antenna check on each of them as the project's own check, which
  finds no violation, with the worst gate at 11.9% of its limit in the
  biquad stage and at 80.2% in the PGA stage. The routed logic's antennas
  are checked by the flow.
* The flow's ``make lvs`` fails as installed, so the routed logic has no LVS.
  Its Liberty corners, ss at 1.60 V and 100 C and ff at 1.95 V and -40 C,
  lie outside the operating range on the pessimistic side, and the kit has
  no Liberty at 125 C.
* The inputs of chirlev_ctrl are taken as synchronous to clk. No input is
  synchronized and no metastability is simulated.
* Mismatch is sampled at tt only, 30 fixed seeds for the offset, gain-step,
  corner and gain-change rows. The model's transistor offset stands beside the model's
  at tt only, and at the other corners the model's offset stands alone.
* The full scale at 1% THD was taken at tt only, on the 12.5 kHz range.
* The kit's res_high_po has no flicker-noise term and no voltage
  coefficient, so ``.noise`` sees only the thermal noise of the poly
  resistors and a transient only their linear part. Poly 1/f noise could
  raise the input-referred noise at 10 kHz, most through OTA1's two 5.1 kOhm
  loads, which carry 126 uA, and through R1 to R4 and Ry1 of the biquad. A
  voltage coefficient could raise the distortion of the full-scale table of
  section 5 and move the gain steps at large signals, because R5, R6 and Ry2
  set the steps and R1 to R4 the low-pass.
* ngspice's devices are silent in a transient, so no transient figure
  carries noise. The noise figures come from .noise of the continuous-time
  channel, which has no clocked part.
* The beat overload sweep (``make beat_overload``) ran at tt and ss_hot
  only, and no beat above 40 mV peak was run on the transistors. The model
  clips each integrator at its measured linear swing.
