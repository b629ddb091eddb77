<!-- Written by make gain_change_mismatch_low on 2026-12-20 from signoff sim on both stages drawn and extracted, with the schematics of the bias, the vcm generator and the top wiring. Do not edit. -->

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| time after which the output stays within 15 mV of its final value after each change made by chirlev_ctrl, 36 to 30 dB and back, 0 to 36 dB and back, and a range change during a gain change, 10 mV input DC, 1.85 kHz range, in every one of 30 fixed-seed mismatch samples | at most 50 | 105.18 | us | tt range=0 sample 21 | 0 | 105.18 | missed on the schematic |

Each change in each sample:

```
tt_range_0_sample_1
change at 2.51 us, lines [0] to [6], rng 0: largest departure 19.00 mV, settled at 13.98 us
change at 302.51 us, lines [6] to [5], rng 0: largest departure 5.75 mV, settled at 0.00 us
change at 602.51 us, lines [5] to [6], rng 0: largest departure 2.80 mV, settled at 0.00 us
change at 902.51 us, lines [6] to [0], rng 0: largest departure 3.63 mV, settled at 0.00 us
change at 1202.51 us, lines [0] to [1], rng 1: largest departure 0.55 mV, settled at 0.00 us
tt_range_0_sample_10
change at 2.51 us, lines [0] to [6], rng 0: largest departure 5.73 mV, settled at 0.00 us
change at 302.51 us, lines [6] to [5], rng 0: largest departure 5.93 mV, settled at 0.00 us
change at 602.51 us, lines [5] to [6], rng 0: largest departure 5.02 mV, settled at 0.00 us
change at 902.51 us, lines [6] to [0], rng 0: largest departure 9.15 mV, settled at 0.00 us
change at 1202.51 us, lines [0] to [1], rng 1: largest departure 2.01 mV, settled at 0.00 us
tt_range_0_sample_11
change at 2.51 us, lines [0] to [6], rng 0: largest departure 2.19 mV, settled at 0.00 us
change at 302.51 us, lines [6] to [5], rng 0: largest departure 4.74 mV, settled at 0.00 us
change at 602.51 us, lines [5] to [6], rng 0: largest departure 2.85 mV, settled at 0.00 us
change at 902.51 us, lines [6] to [0], rng 0: largest departure 5.20 mV, settled at 0.00 us
change at 1202.51 us, lines [0] to [1], rng 1: largest departure 0.41 mV, settled at 0.00 us
tt_range_0_sample_12
change at 2.51 us, lines [0] to [6], rng 0: largest departure 41.01 mV, settled at 91.12 us
change at 302.51 us, lines [6] to [5], rng 0: largest departure 27.45 mV, settled at 17.97 us
change at 602.51 us, lines [5] to [6], rng 0: largest departure 20.30 mV, settled at 25.55 us
change at 902.51 us, lines [6] to [0], rng 0: largest departure 37.72 mV, settled at 86.75 us
change at 1202.51 us, lines [0] to [1], rng 1: largest departure 2.62 mV, settled at 0.00 us
tt_range_0_sample_13
change at 2.51 us, lines [0] to [6], rng 0: largest departure 3.29 mV, settled at 0.00 us
change at 302.51 us, lines [6] to [5], rng 0: largest departure 5.37 mV, settled at 0.00 us
change at 602.51 us, lines [5] to [6], rng 0: largest departure 3.35 mV, settled at 0.00 us
change at 902.51 us, lines [6] to [0], rng 0: largest departure 6.05 mV, settled at 0.00 us
change at 1202.51 us, lines [0] to [1], rng 1: largest departure 0.63 mV, settled at 0.00 us
tt_range_0_sample_14
change at 2.51 us, lines [0] to [6], rng 0: largest departure 12.83 mV, settled at 0.00 us
change at 302.51 us, lines [6] to [5], rng 0: largest departure 12.30 mV, settled at 0.00 us
change at 602.51 us, lines [5] to [6], rng 0: largest departure 9.45 mV, settled at 0.00 us
change at 902.51 us, lines [6] to [0], rng 0: largest departure 17.53 mV, settled at 15.51 us
change at 1202.51 us, lines [0] to [1], rng 1: largest departure 2.45 mV, settled at 0.00 us
tt_range_0_sample_15
change at 2.51 us, lines [0] to [6], rng 0: largest departure 21.06 mV, settled at 27.33 us
change at 302.51 us, lines [6] to [5], rng 0: largest departure 14.01 mV, settled at 0.00 us
change at 602.51 us, lines [5] to [6], rng 0: largest departure 10.07 mV, settled at 0.00 us
change at 902.51 us, lines [6] to [0], rng 0: largest departure 18.77 mV, settled at 21.26 us
change at 1202.51 us, lines [0] to [1], rng 1: largest departure 1.41 mV, settled at 0.00 us
tt_range_0_sample_16
change at 2.51 us, lines [0] to [6], rng 0: largest departure 8.56 mV, settled at 0.00 us
change at 302.51 us, lines [6] to [5], rng 0: largest departure 3.21 mV, settled at 0.00 us
change at 602.51 us, lines [5] to [6], rng 0: largest departure 3.60 mV, settled at 0.00 us
change at 902.51 us, lines [6] to [0], rng 0: largest departure 5.32 mV, settled at 0.00 us
change at 1202.51 us, lines [0] to [1], rng 1: largest departure 1.76 mV, settled at 0.00 us
tt_range_0_sample_17
change at 2.51 us, lines [0] to [6], rng 0: largest departure 2.19 mV, settled at 0.00 us
change at 302.51 us, lines [6] to [5], rng 0: largest departure 4.85 mV, settled at 0.00 us
change at 602.51 us, lines [5] to [6], rng 0: largest departure 3.43 mV, settled at 0.00 us
change at 902.51 us, lines [6] to [0], rng 0: largest departure 6.13 mV, settled at 0.00 us
change at 1202.51 us, lines [0] to [1], rng 1: largest departure 0.58 mV, settled at 0.00 us
tt_range_0_sample_18
change at 2.51 us, lines [0] to [6], rng 0: largest departure 32.52 mV, settled at 65.45 us
change at 302.51 us, lines [6] to [5], rng 0: largest departure 21.10 mV, settled at 1.07 us
change at 602.51 us, lines [5] to [6], rng 0: largest departure 15.17 mV, settled at 1.20 us
change at 902.51 us, lines [6] to [0], rng 0: largest departure 28.34 mV, settled at 60.41 us
change at 1202.51 us, lines [0] to [1], rng 1: largest departure 2.06 mV, settled at 0.00 us
tt_range_0_sample_19
change at 2.51 us, lines [0] to [6], rng 0: largest departure 17.89 mV, settled at 13.50 us
change at 302.51 us, lines [6] to [5], rng 0: largest departure 9.74 mV, settled at 0.00 us
change at 602.51 us, lines [5] to [6], rng 0: largest departure 6.88 mV, settled at 0.00 us
change at 902.51 us, lines [6] to [0], rng 0: largest departure 12.88 mV, settled at 0.00 us
change at 1202.51 us, lines [0] to [1], rng 1: largest departure 1.62 mV, settled at 0.00 us
tt_range_0_sample_2
change at 2.51 us, lines [0] to [6], rng 0: largest departure 26.07 mV, settled at 37.20 us
change at 302.51 us, lines [6] to [5], rng 0: largest departure 10.38 mV, settled at 0.00 us
change at 602.51 us, lines [5] to [6], rng 0: largest departure 6.14 mV, settled at 0.00 us
change at 902.51 us, lines [6] to [0], rng 0: largest departure 11.61 mV, settled at 0.00 us
change at 1202.51 us, lines [0] to [1], rng 1: largest departure 0.77 mV, settled at 0.00 us
tt_range_0_sample_20
change at 2.51 us, lines [0] to [6], rng 0: largest departure 25.16 mV, settled at 39.66 us
change at 302.51 us, lines [6] to [5], rng 0: largest departure 12.73 mV, settled at 0.00 us
change at 602.51 us, lines [5] to [6], rng 0: largest departure 8.98 mV, settled at 0.00 us
change at 902.51 us, lines [6] to [0], rng 0: largest departure 16.62 mV, settled at 9.53 us
change at 1202.51 us, lines [0] to [1], rng 1: largest departure 1.03 mV, settled at 0.00 us
tt_range_0_sample_21
change at 2.51 us, lines [0] to [6], rng 0: largest departure 50.59 mV, settled at 105.18 us
change at 302.51 us, lines [6] to [5], rng 0: largest departure 32.42 mV, settled at 33.80 us
change at 602.51 us, lines [5] to [6], rng 0: largest departure 23.51 mV, settled at 39.13 us
change at 902.51 us, lines [6] to [0], rng 0: largest departure 43.82 mV, settled at 100.26 us
change at 1202.51 us, lines [0] to [1], rng 1: largest departure 2.92 mV, settled at 0.00 us
tt_range_0_sample_22
change at 2.51 us, lines [0] to [6], rng 0: largest departure 11.59 mV, settled at 0.00 us
change at 302.51 us, lines [6] to [5], rng 0: largest departure 2.28 mV, settled at 0.00 us
change at 602.51 us, lines [5] to [6], rng 0: largest departure 2.62 mV, settled at 0.00 us
change at 902.51 us, lines [6] to [0], rng 0: largest departure 0.95 mV, settled at 0.00 us
change at 1202.51 us, lines [0] to [1], rng 1: largest departure 1.66 mV, settled at 0.00 us
tt_range_0_sample_23
change at 2.51 us, lines [0] to [6], rng 0: largest departure 44.37 mV, settled at 94.12 us
change at 302.51 us, lines [6] to [5], rng 0: largest departure 28.29 mV, settled at 20.51 us
change at 602.51 us, lines [5] to [6], rng 0: largest departure 20.30 mV, settled at 25.01 us
change at 902.51 us, lines [6] to [0], rng 0: largest departure 38.25 mV, settled at 88.13 us
change at 1202.51 us, lines [0] to [1], rng 1: largest departure 3.61 mV, settled at 0.00 us
tt_range_0_sample_24
change at 2.51 us, lines [0] to [6], rng 0: largest departure 18.08 mV, settled at 11.83 us
change at 302.51 us, lines [6] to [5], rng 0: largest departure 7.66 mV, settled at 0.00 us
change at 602.51 us, lines [5] to [6], rng 0: largest departure 4.91 mV, settled at 0.00 us
change at 902.51 us, lines [6] to [0], rng 0: largest departure 8.96 mV, settled at 0.00 us
change at 1202.51 us, lines [0] to [1], rng 1: largest departure 1.65 mV, settled at 0.00 us
tt_range_0_sample_25
change at 2.51 us, lines [0] to [6], rng 0: largest departure 30.98 mV, settled at 64.48 us
change at 302.51 us, lines [6] to [5], rng 0: largest departure 21.63 mV, settled at 1.03 us
change at 602.51 us, lines [5] to [6], rng 0: largest departure 15.70 mV, settled at 1.22 us
change at 902.51 us, lines [6] to [0], rng 0: largest departure 29.28 mV, settled at 63.88 us
change at 1202.51 us, lines [0] to [1], rng 1: largest departure 3.04 mV, settled at 0.00 us
tt_range_0_sample_26
change at 2.51 us, lines [0] to [6], rng 0: largest departure 29.37 mV, settled at 49.48 us
change at 302.51 us, lines [6] to [5], rng 0: largest departure 13.85 mV, settled at 0.00 us
change at 602.51 us, lines [5] to [6], rng 0: largest departure 9.45 mV, settled at 0.00 us
change at 902.51 us, lines [6] to [0], rng 0: largest departure 17.63 mV, settled at 15.06 us
change at 1202.51 us, lines [0] to [1], rng 1: largest departure 1.16 mV, settled at 0.00 us
tt_range_0_sample_27
change at 2.51 us, lines [0] to [6], rng 0: largest departure 6.23 mV, settled at 0.00 us
change at 302.51 us, lines [6] to [5], rng 0: largest departure 4.65 mV, settled at 0.00 us
change at 602.51 us, lines [5] to [6], rng 0: largest departure 3.42 mV, settled at 0.00 us
change at 902.51 us, lines [6] to [0], rng 0: largest departure 6.06 mV, settled at 0.00 us
change at 1202.51 us, lines [0] to [1], rng 1: largest departure 1.25 mV, settled at 0.00 us
tt_range_0_sample_28
change at 2.51 us, lines [0] to [6], rng 0: largest departure 9.28 mV, settled at 0.00 us
change at 302.51 us, lines [6] to [5], rng 0: largest departure 3.65 mV, settled at 0.00 us
change at 602.51 us, lines [5] to [6], rng 0: largest departure 2.91 mV, settled at 0.00 us
change at 902.51 us, lines [6] to [0], rng 0: largest departure 3.02 mV, settled at 0.00 us
change at 1202.51 us, lines [0] to [1], rng 1: largest departure 1.22 mV, settled at 0.00 us
tt_range_0_sample_29
change at 2.51 us, lines [0] to [6], rng 0: largest departure 46.96 mV, settled at 96.73 us
change at 302.51 us, lines [6] to [5], rng 0: largest departure 29.62 mV, settled at 25.45 us
change at 602.51 us, lines [5] to [6], rng 0: largest departure 21.12 mV, settled at 28.94 us
change at 902.51 us, lines [6] to [0], rng 0: largest departure 39.71 mV, settled at 91.45 us
change at 1202.51 us, lines [0] to [1], rng 1: largest departure 3.54 mV, settled at 0.00 us
tt_range_0_sample_3
change at 2.51 us, lines [0] to [6], rng 0: largest departure 24.12 mV, settled at 40.55 us
change at 302.51 us, lines [6] to [5], rng 0: largest departure 14.79 mV, settled at 0.00 us
change at 602.51 us, lines [5] to [6], rng 0: largest departure 10.47 mV, settled at 0.00 us
change at 902.51 us, lines [6] to [0], rng 0: largest departure 19.84 mV, settled at 27.43 us
change at 1202.51 us, lines [0] to [1], rng 1: largest departure 1.82 mV, settled at 0.00 us
tt_range_0_sample_30
change at 2.51 us, lines [0] to [6], rng 0: largest departure 29.98 mV, settled at 53.62 us
change at 302.51 us, lines [6] to [5], rng 0: largest departure 16.54 mV, settled at 1.03 us
change at 602.51 us, lines [5] to [6], rng 0: largest departure 11.42 mV, settled at 0.00 us
change at 902.51 us, lines [6] to [0], rng 0: largest departure 21.47 mV, settled at 34.20 us
change at 1202.51 us, lines [0] to [1], rng 1: largest departure 1.39 mV, settled at 0.00 us
tt_range_0_sample_4
change at 2.51 us, lines [0] to [6], rng 0: largest departure 6.99 mV, settled at 0.00 us
change at 302.51 us, lines [6] to [5], rng 0: largest departure 4.96 mV, settled at 0.00 us
change at 602.51 us, lines [5] to [6], rng 0: largest departure 2.74 mV, settled at 0.00 us
change at 902.51 us, lines [6] to [0], rng 0: largest departure 4.35 mV, settled at 0.00 us
change at 1202.51 us, lines [0] to [1], rng 1: largest departure 0.53 mV, settled at 0.00 us
tt_range_0_sample_5
change at 2.51 us, lines [0] to [6], rng 0: largest departure 47.15 mV, settled at 93.05 us
change at 302.51 us, lines [6] to [5], rng 0: largest departure 27.39 mV, settled at 18.43 us
change at 602.51 us, lines [5] to [6], rng 0: largest departure 19.16 mV, settled at 19.78 us
change at 902.51 us, lines [6] to [0], rng 0: largest departure 36.17 mV, settled at 83.12 us
change at 1202.51 us, lines [0] to [1], rng 1: largest departure 3.40 mV, settled at 0.00 us
tt_range_0_sample_6
change at 2.51 us, lines [0] to [6], rng 0: largest departure 32.61 mV, settled at 65.75 us
change at 302.51 us, lines [6] to [5], rng 0: largest departure 19.90 mV, settled at 1.02 us
change at 602.51 us, lines [5] to [6], rng 0: largest departure 14.14 mV, settled at 0.00 us
change at 902.51 us, lines [6] to [0], rng 0: largest departure 26.59 mV, settled at 54.92 us
change at 1202.51 us, lines [0] to [1], rng 1: largest departure 2.87 mV, settled at 0.00 us
tt_range_0_sample_7
change at 2.51 us, lines [0] to [6], rng 0: largest departure 28.03 mV, settled at 52.37 us
change at 302.51 us, lines [6] to [5], rng 0: largest departure 16.30 mV, settled at 1.03 us
change at 602.51 us, lines [5] to [6], rng 0: largest departure 11.93 mV, settled at 0.00 us
change at 902.51 us, lines [6] to [0], rng 0: largest departure 21.96 mV, settled at 36.20 us
change at 1202.51 us, lines [0] to [1], rng 1: largest departure 1.35 mV, settled at 0.00 us
tt_range_0_sample_8
change at 2.51 us, lines [0] to [6], rng 0: largest departure 8.13 mV, settled at 0.00 us
change at 302.51 us, lines [6] to [5], rng 0: largest departure 5.12 mV, settled at 0.00 us
change at 602.51 us, lines [5] to [6], rng 0: largest departure 3.52 mV, settled at 0.00 us
change at 902.51 us, lines [6] to [0], rng 0: largest departure 6.03 mV, settled at 0.00 us
change at 1202.51 us, lines [0] to [1], rng 1: largest departure 1.44 mV, settled at 0.00 us
tt_range_0_sample_9
change at 2.51 us, lines [0] to [6], rng 0: largest departure 35.95 mV, settled at 66.16 us
change at 302.51 us, lines [6] to [5], rng 0: largest departure 18.03 mV, settled at 1.04 us
change at 602.51 us, lines [5] to [6], rng 0: largest departure 12.35 mV, settled at 0.00 us
change at 902.51 us, lines [6] to [0], rng 0: largest departure 23.19 mV, settled at 41.50 us
change at 1202.51 us, lines [0] to [1], rng 1: largest departure 1.40 mV, settled at 0.00 us
```
