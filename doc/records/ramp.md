<!-- Written by make ramp on 2026-12-20 from signoff sim on the biquad stage drawn and extracted in the schematic of the rest of the channel. Do not edit. -->

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest common-mode ringing of the output over a 1 ms supply ramp, against its 2 us running mean, held under the differential band of the startup row | at most 15 | 2.9419 | mV | ss_cold | 0.092125 | 2.9419 | met on the schematic |

```
tt ramp: largest common-mode ringing 1.49 mV at 441.1 us, supply 0.794 V
ss_hot ramp: largest common-mode ringing 0.12 mV at 313.1 us, supply 0.535 V
ss_cold ramp: largest common-mode ringing 2.94 mV at 599.2 us, supply 1.025 V
ff_cold ramp: largest common-mode ringing 1.71 mV at 517.5 us, supply 0.978 V
ff_hot ramp: largest common-mode ringing 0.09 mV at 271.1 us, supply 0.512 V
```
