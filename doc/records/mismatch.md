<!-- Written by make mismatch on 2026-12-20 from signoff sim on the schematic. Do not edit. -->

With no mismatch, at tt:

```
r1_ohm = 6.2894073811e+03
c1_ff = 1.1472050000e+03
vth_mv = 1.0304495860e+03
switch_vth_mv = 7.8454094882e+02
```

In two fixed-seed mismatch samples, at tt:

```
row,where,value,unit,netlist
mismatch_resistor,tt sample 1,6296.6693828,Ohm,schematic
mismatch_resistor,tt sample 2,6290.3202151,Ohm,schematic
mismatch_capacitor,tt sample 1,1147.4423243,fF,schematic
mismatch_capacitor,tt sample 2,1147.3829179,fF,schematic
mismatch_transistor,tt sample 1,1030.7034216,mV,schematic
mismatch_transistor,tt sample 2,1030.8163652,mV,schematic
mismatch_switch,tt sample 1,770.69896876,mV,schematic
mismatch_switch,tt sample 2,785.75088425,mV,schematic
```
