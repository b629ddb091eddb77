* ----------------------------------------------------------------------
* stages.sp    Channel wired from its stages at the deck's top
* ----------------------------------------------------------------------
* The same wiring as chirlev, with every stage instantiated at the top
* of the deck. signoff maps a probe into a drawn stage, such as
* v(xbiquad.xota1.tail), onto its extracted net only from this level.

xbias    ibias bias1 bias2 bias3 bias4 bias5 pd vdd 0 bias
xvcm     vcm pd vdd 0 vcm

* every OTA's drains tied to its outputs, and its load sense to its load gates
xbiquad  inp inn midp midn rng dcoc1 fast vcm bias1 bias2 bias3 vdd 0
+ o1p o1n o1p o1n midp midn o3p o3n o3p o3n l1 l1 l2 l2 l3 l3 biquad
xpga     midp midn outp outn g0 g1 g2 g3 g4 g5 g6 rng dcoc2 fast pd vcm bias4 bias5 vdd 0
+ outp outn o6p o6n o6p o6n l5 l5 l6 l6 pga

* wire between the stages
cw1      midp  0      50f
cw2      midn  0      50f

* ADC sampling network
xadc     outp  outn  adc_model
