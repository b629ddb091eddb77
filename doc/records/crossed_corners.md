<!-- Written by make crossed on 2026-12-20 from signoff sim on the biquad stage drawn and extracted in the schematic of the rest of the channel. Do not edit. -->

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| each 6 dB gain step at 200 kHz, from 0 to 36 dB, on both ranges | at least 5.7, at most 6.3 | 6.1029 | dB | ss_low_rc_hot | 5.9063 | 6.1029 | met on the schematic |
| each gain step's corner against the mean corner of the seven steps on the same range | at least -5, at most 5 | -1.0841 | % | ss_low_rc_hot | -1.0841 | 0.51437 | met on the schematic |
| -6 dB point below mid-band on the 1.85 kHz range, every gain step, untrimmed | at least 925, at most 2775 | 1136.8 | Hz | ff_high_rc_hot | 1136.8 | 2255.2 | met on the schematic |
| -6 dB point below mid-band on the 12.5 kHz range, every gain step, untrimmed | at least 6250, at most 18750 | 8005.2 | Hz | ff_high_rc_hot | 8005.2 | 15822 | met on the schematic |
| low-pass -3 dB point at 36 dB gain, untrimmed | at least 1000000, at most 3000000 | 1.3262e+06 | Hz | ff_high_rc_hot | 1.3262e+06 | 2.5638e+06 | met on the schematic |
| input-referred noise at 10 kHz, 36 dB gain, 1.85 kHz range, source noise excluded, from .noise | at most 50 | 46.263 | nV/rtHz | ss_low_rc_hot | 32.689 | 46.263 | met on the schematic |
| supply power including the bias current, from a transient | at most 10 | 5.5457 | mW | ff_high_rc_hot | 4.7245 | 5.5457 | met on the schematic |
| time to return within 15 mV after a 10 mV input step, 36 dB gain, 12.5 kHz range | at most 200 | 103.3 | us | ff_high_rc_hot | 51.633 | 103.3 | met on the schematic (stretch) |
| range-compensation slope between a twentieth and a tenth of the measured corner, every gain step, both ranges | at least 38, at most 42 | 38.921 | dB/decade | ss_low_rc_hot | 38.921 | 39.765 | met on the schematic |
| from a supply ramp with 10 mV input DC, 36 dB gain, 12.5 kHz range, until the output stays within 15 mV differential and 50 mV of vcm in common mode | at most 1000 | 115.92 | us | ff_high_rc_hot | 69.548 | 115.92 | met on the schematic |
| phase margin of every differential and common-mode loop of every OTA in its own network, worst gain step | at least 45 | 57.13 | deg | ss_low_rc_hot | 57.13 | 130.3 | met on the schematic |
| mid-band gain with every select line low against the 36 dB step, so the PGA loop stays closed | at least -0.1, at most 0.1 | 0 | dB | ss_low_rc_hot | 0 | 0 | met on the schematic |
| differential peak of int1 and int2 for the 1 m echo at 36 dB on both ranges, within an integrator's 0.4 V linear swing | at most 400 | 319.94 | mV | ff_high_rc_hot | 25.696 | 319.94 | met on the schematic |
| source-drain voltage of every OTA's tail current source at the 0.35 V input common mode, about 50 mV above its saturation voltage of about 150 mV at ss_cold | at least 200 | 213.46 | mV | ss_low_rc_cold | 213.46 | 731.1 | met on the schematic |
| output common mode of every OTA against vcm, which shows a CMFB that has run out of range or gain | at least -20, at most 20 | -6.9967 | mV | ss_low_rc_cold | -6.9967 | 5.2403 | met on the schematic |
| the range-compensation slope of the locked slope row, held at every corner | at least 38, at most 42 | 38.921 | dB/decade | ss_low_rc_hot | 38.921 | 39.765 | met on the schematic |
| from every OTA output and both integrators at vdd, and again at vss, with 10 mV input DC, 36 dB gain, 12.5 kHz range, until the output stays within 15 mV differential and 50 mV of vcm in common mode | at most 1000 | 104.01 | us | ff_high_rc_hot | 51.498 | 104.01 | met on the schematic |
