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

The figures come from the schematic at the corners shown, except where the source names the model, the RTL or the routed logic. No sign-off run has been made yet, so every figure reads "not yet run".

| row | limit | figure | corner | run | source |
|---|---|---|---|---|---|
| gain_step | 5.7 to 6.3 dB | not yet run | every corner | ac | schematic |
| corner_tracking | -5 to 5 % | not yet run | every corner | ac | schematic |
| corner_low | 925 to 2775 Hz | not yet run | every corner | ac | schematic |
| corner_high | 6250 to 18750 Hz | not yet run | every corner | ac | schematic |
| lowpass | 1.0 to 3.0 MHz | not yet run | every corner | ac | schematic |
| offset | -15 to 15 mV at 3 sigma | not yet run | tt, 30 mismatch samples | offset | schematic |
| noise | at most 50 nV/rtHz | not yet run | every corner | noise | schematic |
| power | at most 10 mW | not yet run | tt | power | schematic |
| recovery (stretch) | at most 200 us | not yet run | every corner | dcoc | schematic |
| beat_spread (stretch) | at most 6 dB | not yet run | every corner | model | model |
| slope | 38 to 42 dB/decade | not yet run | tt | ac | schematic |
| startup | at most 1000 us | not yet run | every corner | dcoc | schematic |
| stability | at least 45 deg | not yet run | every corner | stab | schematic |
| model_match | at most 0.5 dB | not yet run | every corner | model | model against schematic |
| logic_failures | 0 | not yet run | none (logic) | logic | RTL in Icarus |
| logic_unknown | 0 | not yet run | none (logic) | logic | RTL in Icarus |
| logic_checks | at least 100 | not yet run | none (logic) | logic | RTL in Icarus |
| slack | at least 0 ns | not yet run | slow and fast Liberty corners of the flow | flow | routed logic |
| violations | 0 | not yet run | slow and fast Liberty corners of the flow | flow | routed logic |

The five corners are tt (1.8 V, 27 C), ss_hot and ss_cold (1.71 V, high R and C, 125 C and -40 C) and ff_cold and ff_hot (1.89 V, low R and C, -40 C and 125 C). A stretch row is printed and gates nothing.

## Tools

The following tools must be installed.

| tool | use |
|---|---|
| `signoff` | runs the benches at every corner and judges each row (`signoff help`) |
| ngspice | simulates every bench |
| SKY130 under `$PDK_ROOT` | device models of nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 |
| Python 3 with numpy and pytest | post-processing, the model and the tests |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, and is no sign-off.

## Use

Two commands cover daily work.

    make typical    # the channel at tt, every bench, with its results table
    make test       # the tests

The whole of CI is run by the following command from the repository root. It installs numpy and pytest in `build/venv`, runs the tests and a whole `signoff run` on every configuration, and prints the open rows and the wall time.

    bash .ci/run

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
| `cells/` | one subcircuit a file, from `ota_core.sp` and `ota.sp` up to the top `chirlev.sp` |
| `benches/` | ngspice decks `ac`, `noise`, `offset`, `power`, `stab` and `dcoc` |
| `chirlev/` | Python package, `python3 -m chirlev.post BENCH` turns a bench's raw files into figures |
| `tests/` | tests of the package, with their inputs in `tests/cases/` |
| `tests/faults/` | planted faults applied by `signoff run` |
| `signoff/` | `chirlev.toml`, the locked `chirlev.limits.toml` it includes, and `pending` |
| `doc/` | design review, design notes and later the datasheet |
| `.ci/run` | the CI script |
