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
code and a range bit into the select lines, and drives the mode lines.

Four mode lines change what the loops do. dcoc1 and dcoc2 close or open
each stage's loop, so the channel can also run as a 20 dB/decade high-pass
with one loop or as a DC-coupled low-pass with none, for an LO-chopped
Doppler path. fast raises both corners about nine times for a few tens of
microseconds after a gain change, a chirp start or a wake-up, and pd powers
the whole channel down. Section 8 gives the modes.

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
    dcoc_sel, power_down, restart, fast_length --> chirlev_ctrl --> dcoc1, dcoc2, fast, pd

Both stages are drawn common-centroid with dummies. The biquad stage, with
OTA1, OTA2, int1 and their networks, measures 501 by 549 um, and the PGA
stage, with the PGA OTA, int2, the resistor banks, Rx2 and Cx2, measures 552
by 528 um. Each draws its mode switches too. The bias, the vcm generator and the wiring between the stages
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
   * - dcoc1, dcoc2
     - input
     - high closes the DCOC loop of the biquad and of the PGA stage
   * - fast
     - input
     - high raises both loops' corners about nine times
   * - pd
     - input
     - high turns every current off and pulls outp and outn to vss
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
   * - dcoc_sel[1:0]
     - input
     - bit 0 closes the biquad's loop, bit 1 the PGA's
   * - power_down
     - input
     - high powers the channel down
   * - restart
     - input
     - high at a rising edge of clk starts a fast hold
   * - fast_length[5:0]
     - input
     - length of a fast hold in clocks, 0 for none
   * - g[6:0]
     - output
     - select lines to g0 to g6
   * - rng
     - output
     - registered range bit to rng
   * - dcoc1, dcoc2, fast, pd
     - output
     - mode lines to the pins of the same names, each from a flip-flop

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
per side is part of the biquad's input resistance. The select and mode
lines reach their pins as 1.8 V CMOS levels through 1 kOhm. The five corners are
tt (1.8 V, 27 C), ss_hot and ss_cold (ss transistors, high R and C, 1.71 V,
125 C and -40 C) and ff_cold and ff_hot (ff transistors, low R and C,
1.89 V, -40 C and 125 C).

4. Electrical characteristics
-----------------------------

The table below gives each figure as its least value over the five corners
(min), its value at tt (typ, a range where the row holds several steps or
loops) and its greatest value over the corners (max). Every transistor
figure comes from both stages as drawn and extracted, with their parallel
fingers joined, inside the schematic of the bias, the vcm generator and the
wiring between the stages (source "extracted"). The figures come from the
whole ``signoff run signoff/chirlev.toml`` in CI of 2026-12-21, named by its
bench, except each stage alone, from ``signoff run signoff/biquad.toml`` and
``signoff run signoff/pga.toml`` in the same CI run. The rows marked with a make target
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
     - 1559 to 1570
     - 2062
     - Hz
     - extracted
     - ac
   * - corner, 12.5 kHz range
     - -6 dB point, every gain step
     - 8393
     - 11001 to 11106
     - 14558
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
     - 0.43
     - %
     - extracted
     - matching
   * - gain step in mismatch
     - tt, 30 samples
     - 5.96
     -
     - 6.09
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
     - -1.80
     -
     - 2.05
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
     - 71.8
     - 89.7
     - 112.7
     - us
     - extracted
     - dcoc
   * - start-up from either rail
     - every OTA output and both integrators at vdd or at vss
     - 56.6
     - 74.7 to 75.2
     - 98.4
     - us
     - extracted
     - rails
   * - recovery
     - 10 mV input step, 36 dB, 12.5 kHz range
     - 56.5
     - 74.7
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
     - 19.7
     - us
     - extracted
     - gain_change_mismatch
   * - jump at a gain change, 3 sigma of 30 samples at tt
     - 0 to 36 dB
     -
     - 69.9
     -
     - mV
     - extracted
     - gain_change_mismatch
   * - OTA tail source-drain voltage
     - every OTA
     - 214.4
     - 407.2 to 470.6
     - 729.1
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
     - 0.075
     - 0.088
     - 0.123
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
plots`` of 2026-12-21. Every transistor curve comes from both stages as
drawn and extracted, with their fingers joined, in the schematic of the
rest of the channel.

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

chirlev_ctrl is a synchronous block of 27 flip-flops. Its inputs are read
at every rising edge of clk and must be synchronous to it, because the block
has no synchronizer. The code maps to the select lines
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

dcoc1 and dcoc2 follow dcoc_sel and pd follows power_down one clock later.
Reset closes both loops and holds fast and pd low. A fast hold raises fast
for exactly fast_length clocks, beginning with the clock that starts it.
A hold starts at each of the clocks below.

- The clock that raises a new select line, the first of a gain change.
- A clock at which restart is high, such as the start of a chirp.
- The clock that lowers pd, which wakes the channel up.
- The clock that raises dcoc1 or dcoc2, because a loop closed on a stage
  output that has drifted starts up.
- The first clock after rst_n is released.

A hold that starts during another runs from its own start. fast_length is
read only at a start, and a start with fast_length 0 ends a hold that is
running, so 0 disables fast settling. A clock at which power_down is high
ends any hold and starts none, so fast is never high together with pd, and
the clock that lowers pd starts the hold of the wake-up. The hold of a gain
change from 0 dB to 36 dB with fast_length 32 is shown below.

::

    clk        _|~|_|~|_|~|_|~|_ ... _|~|_|~|_|~|_
    gain[2:0]  ==0==X======6=====...===============
    g6         ______|~~~~~~~~~~~...~~~~~~~~~~~~~~~
    g0         ~~~~~~~~~~~~|_____..._______________
    fast       ______|~~~~~~~~~~~...~~~~~~~|_______
                     ^                     ^
                     hold starts           32 clocks later

The self-checking Icarus bench (bench logic) holds the block to a reference
model of this behaviour in every pair of codes, code 7, resets in the middle
of a change, range changes during gain changes, every start of a fast hold,
holds restarted inside others, holds of 0, 1 and 63 clocks, power-down
during a hold, and 4000 seeded random cycles. Its reset test counts any
unknown output.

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
     - 54700
     - logic (RTL in Icarus)
   * - worst setup slack, ss at 1.60 V and 100 C, 5% derate
     - 795.7 ns
     - flow (routed sky130hd)
   * - worst hold slack, ff at 1.95 V and -40 C, 5% derate
     - 0.100 ns
     - flow (routed sky130hd)
   * - routing, antenna, slew, capacitance and fanout violations, and errors of the flow
     - 0
     - flow (routed sky130hd)

The block synthesizes to 27 flip-flops and 172 cells of sky130hd and is
routed on an 80 by 80 um die at a clock of 1 MHz.

The gain_change bench runs chirlev_ctrl in Icarus through ngspice's d_cosim
and lets it drive the transistor channel through the 1 kOhm drivers, with a
1 MHz clock that runs two cycles around each change. It steps the code from
0 to 6 and back to 0 on the 12.5 kHz range with 10 mV of input DC, and
changes the range during a gain change. On the matched channel the largest
change of the output at any change was 3.36 mV at ff_hot and 2.77 mV at tt,
against the 15 mV band of the row gain_change_settling, in the CI run of
2026-12-21. On the 1.85 kHz range (``make gain_change_low``,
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
within 15 mV of its final value, from the CI run of 2026-12-21 with both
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
     - 58.4
     - 69.9
     - 19.7
     - 4.4
   * - 36 to 30 dB
     - 41.0
     - 49.5
     - 8.8
     - 0.9
   * - 30 to 36 dB
     - 30.1
     - 36.3
     - 10.6
     - 1.1
   * - 36 to 0 dB
     - 54.8
     - 65.7
     - 18.6
     - 3.8
   * - 0 to 6 dB with the range moved to 1.85 kHz
     - 2.4
     - 4.3
     - 0
     - 0

The settling time is held to at most 50 us in every sample (row
gain_change_mismatch_settling). On the 1.85 kHz range, whose loops are
about seven times slower, the same changes settle within 105.2 us, and 19
of the 150 changes take longer than 50 us, all of them direct changes
between 0 and 36 dB (``make gain_change_mismatch_low`` of 2026-12-20 with
both stages extracted per finger, ``doc/records/gain_change_mismatch_low.md``).
There the jump at 3 sigma is 80.4 mV from 0 to 36 dB and 64.6 mV back. With
a fast hold of 32 clocks at each change (bench gain_change_hold, 30 samples
at tt in the same CI run) every change settles within 14.1 us on that range,
as the table below gives.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - change, 1.85 kHz range, hold of 32 clocks
     - largest jump (mV)
     - jump at 3 sigma (mV)
     - longest settling (us)
     - mean settling (us)
   * - 0 to 36 dB with the range moved to 1.85 kHz
     - 70.3
     - 84.4
     - 14.1
     - 4.0
   * - 36 to 30 dB
     - 42.0
     - 50.5
     - 6.3
     - 0.6
   * - 30 to 36 dB
     - 30.5
     - 36.9
     - 7.7
     - 0.8
   * - 36 to 0 dB
     - 54.7
     - 65.6
     - 13.2
     - 2.6
   * - 0 to 6 dB with the range moved to 12.5 kHz
     - 1.4
     - 2.9
     - 0
     - 0


8. Modes
--------

The mode lines set the loops of the channel as the table below gives.
chirlev_ctrl drives each of them from a flip-flop, and its reset closes both
loops with fast and pd low.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - line
     - high
     - low
   * - dcoc1
     - int1's loop is closed
     - an NMOS switch shorts int1's Cx from its summing node to its output,
       so int1 follows its own offset and the loop gain falls under 1e-3
   * - dcoc2
     - int2's loop is closed
     - the same for int2
   * - fast
     - 18 of the 20 Rx1 segments and 36 of the 40 Rx2 segments are shorted
       on each side, which raises both corners about nine times
     - Rx1 and Rx2 are whole
   * - pd
     - every current is off. The bias mirror's gate is pulled to vss, every
       OTA's bias gate to vdd, the vcm divider is opened at vdd, and outp
       and outn are pulled to vss
     - the channel operates

With both loops closed the channel is the range filter of section 1. With
one loop closed it is a 20 dB/decade high-pass whose -3 dB point falls on
the corner, and with both open it is a DC-coupled low-pass of the selected
gain, for an LO-chopped Doppler path in which the mixer's DC is removed
ahead of the channel. The picture below shows the 0 dB and 36 dB steps in
each loop state at tt on the 1.85 kHz range, from the ac bench and the
transistor sweeps of the model bench (``make plots`` of 2026-12-21, both
stages extracted).

.. image:: modes.png

The table below gives the figures of the modes in the form of section 4,
from the same CI run, with both stages extracted.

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
   * - slope with one loop
     - a twentieth to a tenth of the -3 dB point, either loop, 0 and 36 dB, both ranges
     - 19.45
     - 19.73 to 19.89
     - 19.89
     - dB/decade
     - extracted
     - modes
   * - -3 dB point with one loop, 1.85 kHz range
     - either loop, 0 and 36 dB
     - 1194
     - 1561 to 1573
     - 2067
     - Hz
     - extracted
     - modes
   * - -3 dB point with one loop, 12.5 kHz range
     - either loop, 0 and 36 dB
     - 8393
     - 11007 to 11120
     - 14600
     - Hz
     - extracted
     - modes
   * - gain at 10 Hz against 200 kHz, no loop
     - every gain step
     - -0.039
     - -0.025 to -0.021
     - -0.011
     - dB
     - extracted
     - modes
   * - corner with fast high against fast low
     - every gain step, both ranges
     - 9.08
     - 9.23 to 9.79
     - 9.83
     - times
     - extracted
     - modes
   * - corner with fast high, 1.85 kHz range
     - every gain step
     - 11552
     - 15256 to 15367
     - 20264
     - Hz
     - extracted
     - modes
   * - corner with fast high, 12.5 kHz range
     - every gain step, against the gain at 200 kHz with fast low
     - 76969
     - 102035 to 103267
     - 136081
     - Hz
     - extracted
     - modes
   * - output offset with no loop
     - 30 dB, no input DC, mean -3 and +3 sigma of 30 samples at tt
     - -69.0
     -
     - 79.7
     - mV
     - extracted
     - lowpass_offset
   * - supply current in power-down
     - bench current off, reset word and the leakiest word
     - 0.60
     - 1.68 to 1.89
     - 592
     - nA
     - extracted
     - power_down
   * - settling within 15 mV after a gain change with a hold of 32 clocks
     - the worst changes, 1.85 kHz range, 30 samples at tt
     - 0
     -
     - 14.1
     - us
     - extracted
     - gain_change_hold
   * - settling within 15 mV after a mode change, hold of 32 clocks
     - 36 dB, 10 mV input DC, 1.85 kHz range, the three changes below
     - 0
     - 0 to 241.6
     - 340.3
     - us
     - extracted
     - mode_change

With both loops open the channel passes the offsets of its OTAs at DC, most
of all OTA1's through the Tow-Thomas. The table below gives the output
offset of the low-pass mode at every gain step in 30 fixed-seed mismatch
samples at tt with no input DC, from the lowpass_offset bench of the same
CI run. On the extracted stages the offset at 3 sigma stays within 200 mV,
half the linear swing, at every step, with 154 mV at 36 dB. The same bench
on the schematic, run at tt while the bench was written, gave 77.5 mV sigma
at 36 dB, about 232 mV at 3 sigma, and 39.8 mV sigma at 30 dB, so the
low-pass mode is given as usable from 0 to 30 dB, and the row
lowpass_offset holds it at 30 dB. The mixer's DC must be removed ahead of
the channel in this mode.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - gain (dB)
     - mean (mV)
     - sigma (mV)
     - mean - 3 sigma (mV)
     - mean + 3 sigma (mV)
   * - 0
     - 0.7
     - 3.7
     - -10.3
     - 11.7
   * - 6
     - 0.9
     - 4.1
     - -11.3
     - 13.1
   * - 12
     - 1.2
     - 5.1
     - -14.1
     - 16.5
   * - 18
     - 1.8
     - 7.6
     - -21.0
     - 24.6
   * - 24
     - 3.0
     - 13.2
     - -36.6
     - 42.5
   * - 30
     - 5.3
     - 24.8
     - -69.0
     - 79.7
   * - 36
     - 10.1
     - 48.0
     - -134.0
     - 154.1

A hold of fast_length clocks begins at each gain change, restart, loop
enabling and wake-up (section 7). The gain changes of section 7 run on the
1.85 kHz range with holds of 32 clocks in 30 mismatch samples at tt, and
settle within 14.1 us, against 105.2 us without holds (section 7). The mode
changes run at 36 dB on the 1.85 kHz range with 10 mV of input DC and holds
of 32 clocks, and the table below gives the time after which the output
stays within 15 mV of its final value at each corner.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 15 15

   * - change
     - tt (us)
     - ss_hot (us)
     - ss_cold (us)
     - ff_cold (us)
     - ff_hot (us)
   * - both loops enabled from the low-pass mode
     - 224.2
     - 324.8
     - 292.6
     - 109.5
     - 150.7
   * - fast released at the end of a hold
     - 0
     - 0
     - 0
     - 0
     - 0
   * - power-down released
     - 241.6
     - 340.3
     - 309.2
     - 125.2
     - 167.5

Releasing fast moves the output by under 1 mV. Enabling both loops and
waking up start from an output at its limit, and both loops share one
corner also with fast high, so the step decays as (1 - t/tau) exp(-t/tau),
which crosses zero and holds about 9% of the step when a hold of 32 clocks
ends. The slow loops then take the rest, and neither change settles within
the 200 us of the row mode_change_settling, which stays open. Longer holds
shorten both, as the table below gives for runs at tt only (design note
29).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - change at tt
     - 32 clocks (us)
     - 48 clocks (us)
     - 63 clocks (us)
   * - both loops enabled
     - 224.2
     - 93.4
     - 53.1
   * - power-down released
     - 241.6
     - 112.3
     - 55.0

In power-down the supply current of the channel, with the bench current off
because its reference powers down with the channel, is given at every
corner in the table below, for the reset word and for the select word that
leaks most (12 dB on the 12.5 kHz range). The integrators lose their
charge, so a wake-up is a start-up from the state that power-down leaves,
with the supply already up.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - select word with pd high
     - tt (nA)
     - ss_hot (nA)
     - ss_cold (nA)
     - ff_cold (nA)
     - ff_hot (nA)
   * - 0 dB, 12.5 kHz range (the reset word)
     - 1.68
     - 23.9
     - 0.60
     - 0.85
     - 472.5
   * - 12 dB, 12.5 kHz range
     - 1.89
     - 26.5
     - 0.60
     - 0.89
     - 592.2

The rows power_down_current and power_down_current_typical hold it to 2 uA
at every corner and 1 uA at tt. Most of the 592 nA at ff_hot is the
subthreshold leakage of the minimum pfets of the range inverters and the
select decode that are off in power-down. Every pfet added for the modes
that is off in power-down is at least 0.5 um long.

9. Model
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

The model also carries the mode lines. An open loop leaves its stage as
G1 LP(s) or G2 P(s) alone, because a closed loop switch leaves k Ron/Rx
under 1e-3, and fast takes each stage from a second set of block runs with
fast high. The model bench sweeps the transistor channel in each mode at 0
and 36 dB on both ranges and prints the model's largest difference from it
between 500 Hz and 1 MHz. In the CI run of 2026-12-21 that difference was
at most 0.167 dB over every mode, step, range and corner (at ss_hot), and at
tt the model's corners with fast high stood within 0.2% of the
transistors'.

The table below sets the model beside the transistor channel at each corner,
from the model bench of the CI run of 2026-12-21. The transistor offset is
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
     - 0.088
     - 38.31
     - 38.27
     - 2.18
     - 2.05
     - 1.65
   * - ss_hot
     - 0.123
     - 43.96
     - 43.92
     - 2.22
     -
     - 2.61
   * - ss_cold
     - 0.096
     - 32.89
     - 32.87
     - 2.15
     -
     - 2.16
   * - ff_cold
     - 0.075
     - 34.34
     - 34.30
     - 2.15
     -
     - 1.06
   * - ff_hot
     - 0.113
     - 45.72
     - 45.64
     - 2.22
     -
     - 1.42

At tt the model's gain steps stand within 0.001 dB of the transistors', and
its corners within 0.4% of theirs. The integrators' linear swing is 787 to
840 mV differential peak for int1 and 969 to 1141 mV for int2 over the
corners. At 36 dB and tt the 1 m echo (35.5 mV peak at 333 Hz) leaves the
channel as 2.08 mV peak on the 12.5 kHz range and 95.7 mV on the 1.85 kHz
range, while the 15 m echo (0.16 mV at 5 kHz) leaves as 1.72 mV and 8.88 mV.
int1 then carries 189 mV peak, within its swing. The model's offset is
int2's alone, from 30 samples of the PGA stage, and the transistors' is
that of the whole channel. The two differ by 0.13 mV in size at tt, and the
offset row is judged on the transistors.


10. Not verified
----------------

The following were not run or not checked, and no figure of this datasheet
rests on them.

* The bias, the vcm generator and the wiring between the stages are not
  drawn. They are schematics with estimated wire loads and junction areas,
  and chirlev_ctrl is routed on its own, not placed with the channel.
* signoff runs no antenna rules on the drawn stages. ``make layout`` runs
  Magic's antenna check on each of them as the project's own check, which
  finds no violation, with the worst gate at 16.0% of its limit in the
  biquad stage and at 80.2% in the PGA stage. The routed logic's antennas
  are checked by the flow.
* The flow's ``make lvs`` fails as installed, so the routed logic has no LVS.
  Its Liberty corners, ss at 1.60 V and 100 C and ff at 1.95 V and -40 C,
  lie outside the operating range on the pessimistic side, and the kit has
  no Liberty at 125 C.
* The inputs of chirlev_ctrl are taken as synchronous to clk. No input is
  synchronized and no metastability is simulated.
* Mismatch is sampled at tt only, 30 fixed seeds for the offset, gain-step,
  corner, gain-change and low-pass offset rows. The model's transistor offset stands beside the model's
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
* The mode changes ran at 36 dB on the 1.85 kHz range with 10 mV of input
  DC, in CI with holds of 32 clocks, and with holds of 48 and 63 clocks at
  tt only. A wake-up starts from the operating point with pd high, as if the
  channel had been powered down long enough to settle, and every node of
  that run has 1 TOhm to ground so that the transient can leave it. A short
  power-down, from which the integrators keep part of their charge, was not
  run.
* The power-down current was taken with two select words, the reset word
  and the word that leaked most in a survey of all fourteen words at tt,
  ss_hot and ff_hot on the schematic, and with the bench current off.
* The records of the longer runs (section 4 rows marked with a make target,
  section 5 and ``doc/records/``) were not run again with the mode switches
  drawn or the fingers joined.
