* pair, extracted by Magic
.subckt pair inp inn outp tail vdd vss
X0 tail inp outp tail sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=1
X1 vss vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 outp inp tail tail sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=1
X3 net_1 outp vss sky130_fd_pr__res_high_po_0p35 l=25.01
X4 tail inp outp tail sky130_fd_pr__pfet_01v8 ad=1.1k pd=7.5 as=0.5 ps=3 w=10 l=1
X5 tail inn outp tail sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=1
X6 tail inp outp tail sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=5 l=1
X7 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=2 pd=10 as=0 ps=0 w=2 l=1
X8 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=4 ps=20 w=2 l=1
Cw0 inp inn 1.5e-16
Cw1 outp tail 2.25e-15
.ends pair
