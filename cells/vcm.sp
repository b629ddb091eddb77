* ----------------------------------------------------------------------
* vcm.sp    0.35 V common-mode reference from the supply
* ----------------------------------------------------------------------

.subckt vcm vcm vdd vss

* 7.25 k over 1.75 k gives 0.35 V at 1.8 V for 0.2 mA. The mixer bias and
* every input resistor hang on vcm, so its 1.4 kOhm source must stay far
* below the 3.75 kOhm that the channel input presents in common mode.
xrt    vdd   vcm   vss   sky130_fd_pr__res_high_po w=1.41 l=30.25
xrb    vcm   vss   vss   sky130_fd_pr__res_high_po w=1.41 l=6.40

* decoupling
xcd    vcm   vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd2   vcm   vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends vcm
