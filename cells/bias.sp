* ----------------------------------------------------------------------
* bias.sp    NMOS mirror of the bench current, one per OTA
* ----------------------------------------------------------------------

.subckt bias ibias out1 out2 out3 out4 out5 vss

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

.ends bias
