* ----------------------------------------------------------------------
* bias.sp    NMOS mirror of the bench current, one per OTA
* ----------------------------------------------------------------------

.subckt bias ibias out1 out2 out3 out4 out5 pd vdd vss

* 10 uA in, L = 2 for matching and output resistance
xmd    ibias ibias vss   vss   sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.6 ps=8.6

* one 10 uA sink per OTA
xm1    out1  ibias vss   vss   sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.6 ps=8.6
xm2    out2  ibias vss   vss   sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.6 ps=8.6
xm3    out3  ibias vss   vss   sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.6 ps=8.6
xm4    out4  ibias vss   vss   sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.6 ps=8.6
xm5    out5  ibias vss   vss   sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.6 ps=8.6

* gate filter against supply and bench noise
xcf    ibias vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ----------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------
* mirror gate to vss, 1 um long so it leaks nothing into the bench current
xmoff   ibias pd    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* every OTA's pfet bias gate to vdd, 1 um long for the same reason
xmup1  out1  pd_b  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmup2  out2  pd_b  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmup3  out3  pd_b  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmup4  out4  pd_b  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmup5  out5  pd_b  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* inverter, its pfet 0.5 um long because it is off in power-down, where a
* minimum pfet_01v8 leaks 175 nA at ff_hot
xminv_n pd_b  pd    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminv_p pd_b  pd    vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends bias
