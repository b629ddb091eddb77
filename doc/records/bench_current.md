<!-- Written by make bench_current on 2026-12-20 from signoff sim on both stages drawn and extracted, with the schematics of the bias, the vcm generator and the top wiring. Do not edit. -->

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-referred noise at 10 kHz, 36 dB, 1.85 kHz range, source noise excluded, with the bench current 20% low, nominal and 20% high | at most 50 | 47.801 | nV/rtHz | ff_hot ibench=8e-06 | 44.334 | 47.801 | met on the schematic |

```
row,where,value,unit,netlist
noise_bench_current,ff_hot ibench=8e-06,47.800622732,nV/rtHz,schematic
noise_bench_current,ff_hot ibench=1e-05,45.640129848,nV/rtHz,schematic
noise_bench_current,ff_hot ibench=1.2e-05,44.333811642,nV/rtHz,schematic
```
