# Chirlev

Chirlev is the FMCW baseband channel of an X-band motion and presence radar chip on SKY130. It takes the differential mixer output through a Tow-Thomas low-pass biquad and an inverting PGA to the ADC, with gain from 0 to 36 dB in 6 dB steps. A DC-offset-cancellation loop around each stage also serves as the range filter, so the response rises at 40 dB/decade below a corner of 1.85 kHz or 12.5 kHz and compensates the 1/R^4 fall of the echo power.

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
      +-----------------------------------------------------------------+
```

## Results

The table below gives the worst figure of each row over the corners that the row names, from the whole `signoff run signoff/chirlev.toml` of 2026-12-19. Every transistor figure comes from the schematic, with estimated wire loads and junction areas, and no block has a layout yet. The rows of the model and the logic have no bench yet and stand in `signoff/pending`.

| row | limit | worst figure | at | bench | source |
|---|---|---|---|---|---|
| gain_step | 5.7 to 6.3 dB | 6.096 dB (all 5.923 to 6.096) | ff_hot | ac | schematic |
| corner_tracking | -5 to 5 % | -0.97 % | ff_hot | ac | schematic |
| corner_low | 925 to 2775 Hz | 1236 Hz (all 1236 to 2165) | ss_hot | ac | schematic |
| corner_high | 6250 to 18750 Hz | 8673 Hz (all 8673 to 15133) | ss_hot | ac | schematic |
| lowpass | 1.0 to 3.0 MHz | 2.64 MHz (all 1.37 to 2.64) | ff_cold | ac | schematic |
| offset | -15 to 15 mV at 3 sigma | 1.92 mV | tt, 30 samples | offset | schematic |
| noise | at most 50 nV/rtHz | 46.1 nV/rtHz (all 33.0 to 46.1, 38.5 at tt) | ff_hot | noise | schematic |
| power | at most 10 mW | 5.14 mW | tt | power | schematic |
| slope | 38 to 42 dB/decade | 39.54 dB/decade | tt | ac | schematic |
| startup | at most 1000 us | 109.4 us | ss_hot | dcoc | schematic |
| stability | at least 45 deg | 60.4 deg (int1, differential) | ff_hot | stab | schematic |
| recovery (stretch) | at most 200 us | 95.0 us | ss_hot | dcoc | schematic |
| beat_spread (stretch) | at most 6 dB | no bench yet | | model | model |
| model_match | at most 0.5 dB | no bench yet | | model | model against schematic |
| logic_failures, logic_unknown, logic_checks | 0, 0, at least 100 | no bench yet | | logic | RTL in Icarus |
| slack, violations | at least 0 ns, 0 | no bench yet | | flow | routed logic |

The project adds five rows of its own, which hold the fixes of the design reviews.

| row | limit | worst figure | at | bench | source |
|---|---|---|---|---|---|
| all_low | -0.1 to 0.1 dB | 0 dB | every corner | ac | schematic |
| beat_swing | at most 400 mV | 291.4 mV | ss_hot | beat | schematic |
| tail_headroom | at least 200 mV | 214.6 mV | ss_cold | op | schematic |
| output_common_mode | -20 to 20 mV | -7.8 mV | ss_cold | op | schematic |
| slope_every_corner | 38 to 42 dB/decade | 39.10 dB/decade | ff_hot | ac | schematic |

The five corners are tt (1.8 V, 27 C), ss_hot and ss_cold (1.71 V, high R and C, 125 C and -40 C) and ff_cold and ff_hot (1.89 V, low R and C, -40 C and 125 C). A stretch row is printed and gates nothing.

## Tools

The following tools must be installed.

| tool | use |
|---|---|
| `signoff` | runs the benches at every corner and judges each row (`signoff help`) |
| ngspice | simulates every bench |
| SKY130 under `$PDK_ROOT` | device models of nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 |
| Python 3 with numpy and pytest | post-processing of the benches, and the tests |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, and is no sign-off.

## Use

Two commands cover daily work.

    make typical    # the channel at tt, every bench, with its results table
    make test       # the tests

The whole of CI is run by the following command from the repository root. It installs numpy and pytest in `build/venv`, runs the tests and a whole `signoff run` on every configuration, and prints the open rows and the wall time.

    bash .ci/run

The whole CI run took 2.2 minutes of wall time on the 8-core build machine on 2026-12-19, most of it in `signoff run`.

The remaining targets are listed below. Each signoff command is given two cores unless `JOBS=N` asks for more.

| target | action |
|---|---|
| `make bench BENCH=ac CORNER=tt` | one bench at one corner |
| `make signoff` | `signoff run signoff/chirlev.toml` |
| `make clean` | removes `build/` |

## Layout of the repository

The repository holds the following folders.

| path | contents |
|---|---|
| `cells/` | one subcircuit a file, from `ota_core.sp` up to the top `chirlev.sp` |
| `benches/` | ngspice decks `ac`, `noise`, `offset`, `power`, `stab`, `dcoc`, `beat` and `op`, around the fixture in `fixture.sp` and `channel.sp` |
| `chirlev/` | Python package, `python3 -m chirlev.post BENCH` turns a bench's raw files into figures |
| `tests/` | tests of the package, with their inputs in `tests/cases/` |
| `tests/faults/` | planted faults applied by `signoff run` |
| `signoff/` | `chirlev.toml`, the locked `chirlev.limits.toml` it includes, and `pending` |
| `doc/` | design review, design notes and later the datasheet |
| `.ci/run` | the CI script |
