<!-- Written by make bench_current on 2026-12-20 from signoff sim on the biquad stage drawn and extracted in the schematic of the rest of the channel. Do not edit. -->

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-referred noise at 10 kHz, 36 dB, 1.85 kHz range, source noise excluded, with the bench current 20% low, nominal and 20% high | at most 50 | 47.805 | nV/rtHz | ff_hot ibench=8e-06 | 44.339 | 47.805 | met on the schematic |

```
row,where,value,unit,netlist
noise_bench_current,ff_hot ibench=8e-06,47.805420096,nV/rtHz,schematic
noise_bench_current,ff_hot ibench=1e-05,45.644967328,nV/rtHz,schematic
noise_bench_current,ff_hot ibench=1.2e-05,44.338701991,nV/rtHz,schematic
```
