* ----------------------------------------------------------------------
* vcm.sp    0.35 V common-mode reference from the supply
* ----------------------------------------------------------------------

.subckt vcm vcm pd vdd vss

* 7.25 k over 1.75 k gives 0.35 V at 1.8 V for 0.2 mA. The mixer bias and
* every input resistor hang on vcm, so its 1.4 kOhm source must stay far
* below the 3.75 kOhm that the channel input presents in common mode.
* xrt is 240 Ohm short of 7.25 k for the power-down switch above it.
xrt    top   vcm   vss   sky130_fd_pr__res_high_po w=1.41 l=29.19
xrb    vcm   vss   vss   sky130_fd_pr__res_high_po w=1.41 l=6.40

* power-down switch, 47 mV at 0.2 mA with little spread over the corners,
* 0.5 um long because it is off in power-down
xmpd   top   pd    vdd   vdd   sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4
+ ad=11.6 as=11.6 pd=82.3 ps=82.3

* decoupling
xcd    vcm   vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd2   vcm   vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends vcm
