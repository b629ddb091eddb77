* ----------------------------------------------------------------------
* chirlev.sp    Baseband channel top, biquad and PGA with bias
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------
.include ota_core.sp
.include bias.sp
.include vcm.sp
.include biquad_network.sp
.include biquad.sp
.include pga_network.sp
.include pga.sp

* ----------------------------------------------------------------------
* Top
* ----------------------------------------------------------------------
.subckt chirlev inp inn outp outn vcm ibias g0 g1 g2 g3 g4 g5 g6 rng dcoc1 dcoc2 fast pd vdd vss

xbias    ibias bias1 bias2 bias3 bias4 bias5 pd vdd vss bias
xvcm     vcm pd vdd vss vcm

* every OTA's drains tied to its outputs, and its load sense to its load gates
xbiquad  inp inn midp midn rng dcoc1 fast vcm bias1 bias2 bias3 vdd vss
+ o1p o1n o1p o1n midp midn o3p o3n o3p o3n l1 l1 l2 l2 l3 l3 biquad
xpga     midp midn outp outn g0 g1 g2 g3 g4 g5 g6 rng dcoc2 fast pd vcm bias4 bias5 vdd vss
+ outp outn o6p o6n o6p o6n l5 l5 l6 l6 pga

* wire between the stages
cw1      midp vss 50f
cw2      midn vss 50f

.ends chirlev
