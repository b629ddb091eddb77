# Chirlev

Chirlev is the FMCW baseband channel of an X-band motion and presence radar chip on SKY130. It takes the differential mixer output through a Tow-Thomas low-pass biquad and an inverting PGA to the ADC, with gain from 0 to 36 dB in 6 dB steps. A DC-offset-cancellation loop around each stage also serves as the range filter, so the response rises at 40 dB/decade below a corner of 1.85 kHz or 12.5 kHz and compensates the 1/R^4 fall of the echo power. Four mode lines open either loop, for a 20 dB/decade high-pass or a DC-coupled low-pass, raise both corners about nine times for a fast hold after a change, and power the channel down, and the control block chirlev_ctrl drives them with the gain and range lines.

```
                               chirlev
      +-----------------------------------------------------------------+
      |    +---------------+                  +----------------+        |
 inp ----->|    biquad     |----------------->|      pga       |-----------> outp
 inn ----->|  low-pass,    |----------------->|  -12 to +24 dB |-----------> outn
      |    |  12 dB        |                  |  R6, Cf, Ry2   |        |
      |    +---^-------+---+                  +---^--------+---+        |
      |     Ry1|       |Rx1                    Ry2|        |Rx2         |
      |    +---+-------v---+                  +---+--------v---+        |
      |    |  int1, Cx1    |                  |  int2, Cx2     |        |
      |    +---------------+                  +----------------+        |
      |                                                                 |
      |    ibias --> bias --> one current for each OTA                  |
      |    vcm generator --> 0.35 V for every CMFB and the vcm pin      |
      |    g0 to g6 --> R6, Cf and Ry2 switches     rng --> Cx switches |
      |    dcoc1, dcoc2 --> Cx shorts    fast --> Rx shorts             |
      |    pd --> every current off, outputs to vss                     |
      +-----------------------------------------------------------------+
```

## Results

The datasheet, with the figures over the corners, the full scale at each gain step, the typical curves, the control interface, the modes and the model, is [`doc/datasheet.rst`](doc/datasheet.rst).

The table below gives the worst figure of each row over the corners that the row names, from the whole `signoff run signoff/chirlev.toml` in the CI run of 2026-12-21, which ended in SIGNOFF OPEN with every row of the specification met and one project row open (below). Every transistor figure comes from the biquad and PGA stages as drawn and extracted (capacitance only, parallel fingers joined), inside the schematic of the bias, the vcm generator and the wiring between the stages, which carry estimated wire loads and junction areas. signoff labels these rows "met on the schematic", because the configuration still holds cells that are not drawn.

| row | limit | worst figure | at | bench | source |
|---|---|---|---|---|---|
| gain_step | 5.7 to 6.3 dB | 6.097 dB (all 5.929 to 6.097) | ff_hot | ac | extracted stages |
| corner_tracking | -5 to 5 % | -1.07 % | ff_hot | ac | extracted stages |
| corner_low | 925 to 2775 Hz | 1191 Hz (all 1191 to 2062) | ss_hot | ac | extracted stages |
| corner_high | 6250 to 18750 Hz | 8393 Hz (all 8393 to 14558) | ss_hot | ac | extracted stages |
| lowpass | 1.0 to 3.0 MHz | 2.69 MHz (all 1.39 to 2.69) | ff_cold | ac | extracted stages |
| offset | -15 to 15 mV at 3 sigma | 2.05 mV | tt, 30 samples | offset | extracted stages |
| noise | at most 50 nV/rtHz | 45.6 nV/rtHz (all 32.9 to 45.6) | ff_hot | noise | extracted stages |
| power | at most 10 mW | 5.14 mW | tt | power | extracted stages |
| slope | 38 to 42 dB/decade | 39.55 dB/decade | tt | ac | extracted stages |
| startup | at most 1000 us | 112.7 us | ss_hot | dcoc | extracted stages |
| stability | at least 45 deg | 56.4 deg | ff_hot | stab | extracted stages |
| recovery (stretch) | at most 200 us | 98.2 us | ss_hot | dcoc | extracted stages |
| beat_spread (stretch) | at most 6 dB | 2.61 dB (all 1.06 to 2.61) | ss_hot | model | model |
| model_match | at most 0.5 dB | 0.123 dB (all 0.075 to 0.123) | ss_hot | model | model against extracted stages |
| logic_failures, logic_unknown, logic_checks | 0, 0, at least 100 | 0, 0, 54700 | no corners | logic | RTL in Icarus |
| slack, violations | at least 0 ns, 0 | 0.100 ns (hold at ff), 0 | slow and fast Liberty | flow | routed logic |

The project adds rows of its own, which hold the fixes of the design reviews, the start-up from either rail, the matching of the gain steps and corners, the output at the changes that chirlev_ctrl makes, on the matched channel and in mismatch, and the modes. All but mode_change_settling are met, and that one stands in `signoff/pending` with its figures.

| row | limit | worst figure | at | bench | source |
|---|---|---|---|---|---|
| all_low | -0.1 to 0.1 dB | 0 dB | every corner | ac | extracted stages |
| beat_swing | at most 400 mV | 301.4 mV | ss_hot | beat | extracted stages |
| tail_headroom | at least 200 mV | 214.4 mV | ss_cold | op | extracted stages |
| output_common_mode | -20 to 20 mV | -7.6 mV | ss_cold | op | extracted stages |
| slope_every_corner | 38 to 42 dB/decade | 39.17 dB/decade | ff_hot | ac | extracted stages |
| startup_rails | at most 1000 us | 98.4 us | ss_hot | rails | extracted stages |
| gain_step_mismatch | 5.7 to 6.3 dB in every sample | 6.094 dB (all 5.955 to 6.094) | tt, 30 samples | matching | extracted stages |
| corner_tracking_mismatch | -5 to 5 % in every sample | -0.77 % (all -0.77 to 0.43) | tt, 30 samples | matching | extracted stages |
| gain_change_settling | at most 15 mV | 3.36 mV (all 0.34 to 3.36) | ff_hot | gain_change | extracted stages |
| gain_change_mismatch_settling | at most 50 us in every sample | 19.7 us (all 0 to 19.7) | tt, 30 samples | gain_change_mismatch | extracted stages |
| gain_change_hold_settling | at most 50 us in every sample | 14.1 us (all 0 to 14.1) | tt, 30 samples | gain_change_hold | extracted stages |
| mode_change_settling | at most 200 us | 340.3 us, unmet (all 0 to 340.3) | ss_hot | mode_change | extracted stages |
| one_loop_slope | 18 to 22 dB/decade | 19.45 dB/decade (all 19.45 to 19.89) | ff_hot | modes | extracted stages |
| lowpass_flatness | -0.5 to 0.5 dB | -0.039 dB (all -0.039 to -0.011) | ss_hot | modes | extracted stages |
| fast_corner | at least 6 times | 9.08 times (all 9.08 to 9.83) | ff_hot | modes | extracted stages |
| power_down_current | at most 2000 nA | 592 nA (all 0.6 to 592) | ff_hot | power_down | extracted stages |
| power_down_current_typical | at most 1000 nA | 1.89 nA | tt | power_down | extracted stages |
| lowpass_offset | -200 to 200 mV at 3 sigma | 79.7 mV at 30 dB | tt, 30 samples | lowpass_offset | extracted stages |

In the 30 samples of gain_change_mismatch the largest jump of the output at a change is 58.4 mV, from 0 to 36 dB, and the jump at 3 sigma (three times the root mean square of the 30 jumps) is 69.9 mV for that change, 65.7 mV from 36 to 0 dB, 49.5 mV from 36 to 30 dB and 36.3 mV from 30 to 36 dB. The datasheet gives every change. The mode changes with holds of 32 clocks on the 1.85 kHz range take 110 to 325 us to settle after both loops are enabled and 125 to 340 us after a wake-up from power-down, over the corners, because both loops share one corner also with fast high, and design note 29 gives the analysis and the effect of longer holds.

Each drawn stage has its own row in a configuration of its own. In `signoff/biquad.toml` it is the -3 dB point of the biquad stage alone, driven by the mixer model and loaded by the PGA, and in `signoff/pga.toml` each 6 dB step of the PGA stage alone at 200 kHz on both ranges, driven at low impedance as OTA2 drives it and loaded by the ADC model. The whole `signoff run` of each in the same CI run ends in SIGNOFF PASS, with DRC and LVS clean and the planted layout fault caught.

| row | limit | worst figure | at | bench | source |
|---|---|---|---|---|---|
| lowpass (biquad stage) | 1.0 to 3.0 MHz | 2.74 MHz (all 1.43 to 2.74, 1.97 at tt) | ff_cold | stage | extracted biquad stage |
| gain_step (PGA stage) | 5.7 to 6.3 dB | 5.927 dB (all 5.927 to 6.097) | ff_hot | steps | extracted PGA stage |

The five corners are tt (1.8 V, 27 C), ss_hot and ss_cold (1.71 V, high R and C, 125 C and -40 C) and ff_cold and ff_hot (1.89 V, low R and C, -40 C and 125 C). A stretch row is printed and gates nothing. signoff does not run antenna rules on an analog layout, so `make layout` runs Magic's antenna check on both drawn stages, as the Layout section below describes.

## Layout

Both stages are drawn from the kit's own device generators in Magic, each by one short script that places its pieces about a routing channel, and `make layout` writes them to `build/layout/biquad.gds` and `build/layout/pga.gds`. The two scripts share the assembly (`layout/stage.tcl`), the OTA, the resistor strips, the MIM array and the rectangles of `layout/geometry.tcl`. Each stage keeps the ports of its schematic, so the stab bench still opens every loop on the extracted view, and every port is labelled on metal in the top cell.

The biquad stage (OTA1, OTA2 and int1 with the Tow-Thomas network, Ry1, Rx1, Cx1, the range switch and the mode switches) measures 501 by 549 um. Its OTAs stand in a row above the channel, and the resistor array and the MIM array lie below it.

![Layout of the biquad stage](doc/biquad_layout.png)

Each input pair is interdigitated common-centroid in a well of its own tied to its tail, with a dummy finger at each end of every row. The loads, mirrors and sources are interdigitated with dummies at both ends. The resistor units of R2, R3 and Ry1, with R1 and R4, lie in one array of 1.41 um strips in one orientation, with p and n interleaved about a common centre and a dummy at each end of every column. Rx1 is twenty equal 0.35 um segments a side, interleaved p n n p with a dummy at each end. C1, C2, Cx1a and Cx1b are a 6 by 6 array of MIM units placed about a common centre inside a ring of 28 dummy units tied to vss.

The PGA stage (the PGA OTA and int2 with R5, the R6 bank with its lead capacitors Cf, the Ry2 bank, the branch switches, the select decode, Rx2, Cx2a, Cx2b, the range switches, the plate holds and the mode switches) measures 552 by 528 um.

![Layout of the PGA stage](doc/pga_layout.png)

Its two OTAs are drawn as in the biquad stage. R5, R6 and Ry2 are one column of 136 strips of the 20 kOhm unit (1.41 by 85.63 um), 67 a side with a dummy at each end. The lower half is placed from the centre outward and the upper half mirrors it with the same side, so every branch of two or more units is centred on the array, and the single units of R5 and of the U branches of R6 and Ry2 sit at the centre as mirrored p and n pairs. The branch switches stand in a column beside the array, one row a branch with both sides' fingers interleaved, the R5 dummy switch drawn like the switch of the U branch and each Cf beside its row. Rx2 is forty equal 0.35 um segments a side with dummies at both ends, and Cx2a and Cx2b are 28 MIM units of 29.13 um about a common centre inside a ring of dummy units tied to vss.

In both stages the p and n wires of every pair run side by side in the channel, p below n, equally long and with a narrow vss shield on either side, so no supply, vcm or control line splits a pair. In the extracted biquad stage int1's summing nodes s3p and s3n couple 291.2 and 292.9 fF in all, and in the PGA stage s5p and s5n couple 170.0 and 172.0 fF and s6p and s6n 355.6 and 358.2 fF.

The mode switches stand beside the devices that they serve in both stages. Each loop switch lies 4 um outside its integrator's range switch, with the loop inverter beside the range inverter, and the fast switches stand at the end of Rx1 and Rx2 where the tap after segment 18 (36 in Rx2) lies, as a mirrored pair whose lines to the taps and the output lanes are equally long. The PGA's output pull-downs lie beside its output pins. Each new control line (dcoc1 and fast in the biquad stage, dcoc2, fast and pd in the PGA stage) is labelled on metal at the stage's edge and crosses the pairs only at right angles. The pictures are written by `make picture` from the built GDS.

`signoff/biquad.toml` and `signoff/pga.toml` sign off each drawn stage alone, with DRC in the kit's KLayout deck and in Magic, LVS with netgen, and the stage's own row on the extracted netlist at every corner, which is the -3 dB point of the biquad stage and each 6 dB step of the PGA stage at 200 kHz. signoff runs no antenna rules on an analog layout, so `make layout` runs Magic's antenna check on each stage after `extract all` and fails on any violation. It reads the worst gate from a second pass at a thousandth of the kit's limits, because Magic prints no ratio for a gate that passes. The worst gate of the biquad stage (the fast switch xmfast1n) stands at 16.0% of its limit, and that of the PGA stage (xmnorb_n0 of the select decode) at 80.2%.

The planted layout faults below must each be caught by LVS when `signoff run` applies them to a copy and rebuilds that stage.

| configuration | fault | slip |
|---|---|---|
| biquad | `tests/faults/cx1b_unit_swapped.patch` | one unit of Cx1b drawn for side n instead of side p |
| pga | `tests/faults/cx2a_unit_as_cx2b.patch` | one unit of Cx2a side p drawn as a unit of Cx2b side p |

`signoff/chirlev.toml` simulates both extracted stages inside the whole channel in every bench. `make layout` writes each stage's netlist as `build/layout/STAGE.spice` from signoff's own extraction of its GDS, with the parallel fingers of each transistor joined into one device whose `m` and `mult` are both the finger count (`chirlev.fingers`), and every configuration names that netlist as the stage's extracted view. signoff still extracts the GDS itself for LVS, and checks that the joined netlist matches the schematic and holds the capacitance that it finds. Design note 26 gives the check of this netlist against the one of every finger. The planted faults of the channel's configuration are listed below, and each must fail its row when `signoff run` applies it to a copy. The two circuit faults change the drawing of the PGA stage and its schematic alike, so that the extracted stage carries them and LVS would still match, and each rebuilds the stages' GDS and joined netlists in the copy.

| fault | slip | caught by |
|---|---|---|
| `tests/faults/ry2_branch_short.patch` | the two units of the Ry2 branch of the 24 dB step joined in parallel instead of in series, drawn and listed alike | corner_tracking |
| `tests/faults/cx2a_one_unit.patch` | one unit of each side of Cx2a drawn and listed as a unit of Cx2b, which moves the model's fitted Rx2 Cx2 and corner on the 12.5 kHz range | corner_high |
| `tests/faults/make_before_break.patch` | chirlev_ctrl drops the old select line in the clock that raises the new one | logic_failures |
| `tests/faults/fast_hold_no_restart.patch` | a gain change starts a fast hold only when none is running, so a change inside a hold does not restart it | logic_failures |

## Tools

The following tools must be installed.

| tool | use |
|---|---|
| `signoff` | runs the benches at every corner and judges each row (`signoff help`) |
| ngspice | simulates every bench |
| Magic | draws both stages from the kit's device generators and runs their antenna check |
| netgen and KLayout | used by `signoff` for LVS and DRC |
| `$PYTHON_EXE` with the klayout module | draws the pictures of the layout |
| SKY130 under `$PDK_ROOT` | device models and generators of nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 |
| Icarus Verilog (`iverilog`, `vvp`) | runs the logic bench and, through ngspice's d_cosim, chirlev_ctrl in the gain_change bench |
| Yosys with `read_slang`, OpenROAD and the stock OpenROAD flow under `$FLOW_HOME` | take chirlev_ctrl to a routed sky130hd layout in the flow bench |
| Python 3 | post-processing of the benches, the model and the tests, with numpy, pytest and matplotlib, which the Makefile installs in `build/venv`, and the system's yaml, which the stock flow's scripts import |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, and is no sign-off.

## Use

Two commands cover daily work. Each builds what it needs first, the Python environment in `build/venv` and the layouts in `build/layout`.

    make typical    # the channel at tt, every bench, with its results table
    make test       # the tests

`make typical` runs every bench on every core and prints the table whatever it finds, and exits non-zero while a row is missed at tt. In a fresh clone with an empty HOME it took 20 minutes on 8 cores on 2026-12-21 and missed only mode_change_settling, which stands in `signoff/pending`.

The whole of CI is run by the following command from the repository root. It runs `make test` and `make layout`, then a whole `signoff run` on every configuration in `signoff/`, the three side by side, and prints the open rows, the wall time and the CPU time of all its processes.

    bash .ci/run

The whole CI run of 2026-12-21 took 12.1 minutes of wall time and 63.2 CPU-minutes (user and system time of `.ci/run` and all its processes) on the 8-core build machine, in a fresh clone with a copy of the shared folder beside it and an empty HOME. It exited 0, with the biquad and PGA configurations in SIGNOFF PASS and the channel's in SIGNOFF OPEN for its one row in `signoff/pending`. That meets the budget of 30 minutes of wall time on 8 cores and 180 CPU-minutes, which lets the run fit the 120 minutes of a two-core machine, also on a machine half again as slow as this one. The run before the stages' fingers were joined, on 2026-12-20, took 33.0 minutes and 209.5 CPU-minutes on another machine of the same kind, without the modes. The table below gives each part's share. The bench rows are the times from `run.sp` to the newest file of each run folder, summed over the runs, with every core busy, and the last row is the rest of the printed CPU time.

| part | runs | CPU-minutes |
|---|---|---|
| gain_change_hold | 30 samples at tt | 12.1 |
| model | 5 corners | 8.3 |
| stab | 5 corners | 5.5 |
| gain_change_mismatch | 30 samples at tt | 3.8 |
| matching | 30 samples at tt | 3.7 |
| mode_change | 5 corners, 3 changes | 3.3 |
| lowpass_offset | 30 samples at tt | 2.2 |
| modes, gain_change, ac and offset | 5 corners each, and 30 samples | 5.4 |
| flow, beat, dcoc, rails, power_down, noise, op, power and logic | 32 | 4.3 |
| tests, layouts with their joined netlists and antenna checks, the biquad and PGA configurations, and the channel's four planted faults | | 14.5 |

The remaining targets are listed below. Each signoff command is given every core unless `JOBS=N` asks for fewer.

| target | action |
|---|---|
| `make bench BENCH=ac CORNER=tt` | one bench at one corner |
| `make signoff` | `signoff run signoff/chirlev.toml` |
| `make layout` | both stages as `build/layout/biquad.gds` and `build/layout/pga.gds`, each with Magic's antenna check |
| `make picture` | `doc/biquad_layout.png` and `doc/pga_layout.png` from the built layouts |
| `make cosim` | chirlev_ctrl compiled for the gain_change bench |
| `make flow` | chirlev_ctrl through the stock OpenROAD flow, with its slack and violations |
| `make plots` | the datasheet's curves in `doc/`, from runs at the five corners and the model at tt |
| `make clean` | removes `build/` |

## Longer runs

The runs below are too long for CI. Each is a make target that writes its table to `doc/records/`, whether or not every row is met, and fails if one is not.

| target | what it runs | record |
|---|---|---|
| `make crossed` | the ac, op, noise, dcoc, rails, beat, power and stab benches at eight crossings of the locked corners: ss transistors with low R and C and ff transistors with high R and C, both at -40 C and 125 C, ff transistors at 1.71 V and ss transistors at 1.89 V, both at -40 C and 125 C | `doc/records/crossed_corners.md` |
| `make ramp` | the channel over a 1 ms supply ramp at the five corners, for common-mode ringing that a supply level might sustain | `doc/records/ramp.md` |
| `make mismatch` | one resistor, one MIM capacitor and two transistor thresholds of the channel, with no mismatch and in two fixed-seed samples | `doc/records/mismatch.md` |
| `make dcoc_low` | the dcoc bench on the 1.85 kHz range at the five corners, with 2.5 ms before and after the input step | `doc/records/dcoc_low.md` |
| `make gain_change_low` | the gain_change bench on the 1.85 kHz range at the five corners, in windows of 200 us | `doc/records/gain_change_low.md` |
| `make fullscale` | the input-referred full scale at 1% THD of a 200 kHz tone at every gain step, at tt | `doc/records/fullscale.md` |
| `make beat_overload` | the beat bench with 333 Hz beats of 2 to 40 mV peak at 0 and 36 dB, at tt and ss_hot | `doc/records/beat_overload.md` |
| `make gain_change_mismatch_low` | the gain_change_mismatch bench on the 1.85 kHz range in 30 fixed-seed samples at tt, in windows of 300 us | `doc/records/gain_change_mismatch_low.md` |
| `make bench_current` | the noise bench at ff_hot with the bench current at 8, 10 and 12 uA | `doc/records/bench_current.md` |

The crossed corners of 2026-12-20 (`make crossed`, on the extracted stage) meet every row at all eight crossings. The tightest figures are a stability margin of 57.1 deg and a noise of 46.3 nV/rtHz, both with ss transistors and low R and C at 125 C, a slope of 38.92 dB/decade at the same crossing, and a 1.85 kHz range corner of 1137 Hz with ff transistors and high R and C at 125 C. The 1 ms supply ramp (`make ramp`) shows no supply level on the way up that sustains ringing of the output common mode. The mismatch run (`make mismatch`, on the schematic) shows that a sample moves a res_high_po, a cap_mim_m3_1 and two MOSFET thresholds of the channel, and the design notes say what the kit varies and what it does not. On the 1.85 kHz range (`make dcoc_low`) the start-up takes 405 to 693 us and the recovery 387 to 678 us over the corners, and the gain changes of chirlev_ctrl (`make gain_change_low`) move the output by 2.21 mV at most. The input-referred full scale at 1% THD (`make fullscale`, at tt) is 144 mV peak at 0 dB, where the biquad clips first, and 8.4 mV at 36 dB. Beats of up to 40 mV peak keep both integrators within 336 mV (`make beat_overload`, worst at 36 dB and ss_hot). These runs were made on 2026-12-20 with the biquad stage drawn and extracted and the PGA stage still a schematic, and were not run again with the PGA stage drawn.

The gain changes under mismatch on the 1.85 kHz range (`make gain_change_mismatch_low`, 30 samples at tt) settle within 105.2 us, and 19 of the 150 changes, all direct changes between 0 and 36 dB, take longer than the 50 us that the CI row holds on the 12.5 kHz range, so the target ends in a miss, which its record keeps. With fast holds of 32 clocks the same changes settle within 14.1 us, and CI now holds that (row gain_change_hold_settling). The noise at ff_hot is 47.8 nV/rtHz with the bench current 20% low and 44.3 nV/rtHz with it 20% high (`make bench_current`). Both ran on 2026-12-20 with both stages drawn and extracted, per finger.

No longer run was made again once the mode switches were drawn and the stages simulated with their fingers joined, and each record gives the netlist that it ran on.

## Layout of the repository

The repository holds the following folders.

| path | contents |
|---|---|
| `cells/` | one subcircuit a file, from `ota_core.sp` up to the top `chirlev.sp` |
| `layout/` | the drawings of the two stages, `biquad.tcl` and `pga.tcl`, with their shared assembly `stage.tcl`, their pieces `ota.tcl`, `resistors.tcl`, `capacitors.tcl`, `pga_resistors.tcl` and `pga_capacitors.tcl`, the shared `geometry.tcl`, the antenna check `antenna.tcl`, and `picture.py` |
| `benches/` | ngspice decks `ac`, `matching`, `noise`, `offset`, `power`, `stab`, `dcoc`, `beat`, `op`, `rails`, `stage`, `steps`, `gain_change`, `gain_change_mismatch` (also the gain changes with fast holds), `mode_change`, `modes`, `power_down` and `lowpass_offset`, around the sources and loads of `sources.sp` and the static select and mode lines of `controls.sp`, with the channel in `channel.sp` or its stages in `stages.sp`, the block decks of the model (`model_*.sp`, `pga_stage.sp`), the cosim wrapper `ctrl_cosim.sv` with the control block `ctrl_drive.sp` that the gain-change and mode-change decks include, `nodeset.awk`, which turns an operating point into nodesets, and the decks of the longer runs |
| `rtl/` | `chirlev_ctrl.sv`, the gain, range and mode logic |
| `flow/` | the stock OpenROAD flow's configuration, constraints and report script for chirlev_ctrl |
| `chirlev/` | Python package. `python3 -m chirlev.post BENCH` turns a bench's raw files into figures, `chirlev.model` is the channel model and `chirlev.model_bench` its bench, `chirlev.logic` runs the logic bench, `chirlev.flow` the flow, `chirlev.antenna` reads the antenna check of `make layout` and `chirlev.fingers` joins the parallel fingers of an extracted stage |
| `tests/` | tests of the package, with their inputs in `tests/cases/`, and the logic bench in `tests/logic/` |
| `tests/faults/` | planted faults applied by `signoff run` |
| `signoff/` | `chirlev.toml`, `biquad.toml` and `pga.toml`, the locked limits they include, and `pending` |
| `sweeps/` | configurations of the longer runs, which include `signoff/chirlev.toml` and stay out of CI |
| `doc/` | the datasheet with its curves and their generator `plots.py`, the design review, the design notes and the records of the longer runs |
| `.ci/run` | the CI script |
