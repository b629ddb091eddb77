* ----------------------------------------------------------------------
* pga_stage.sp    PGA stage alone, driven as the biquad drives it
* ----------------------------------------------------------------------
* The stage is driven at low impedance from the differential voltage
* vind, as the biquad's OTA2 drives it, and loaded by the ADC model.
* A current of 1 uA times excite is driven into int2's output, which
* opens the DCOC loop by arithmetic in model_pga.sp.

.param excite=0

* ----------------------------------------------------------------------
* Stage
* ----------------------------------------------------------------------
xbias    ibias bias1 bias2 bias3 bias4 bias5 pd vdd 0 bias
xvcm     vcm pd vdd 0 vcm
xpga     midp midn outp outn g0 g1 g2 g3 g4 g5 g6 rng dcoc2 fast pd vcm bias4 bias5 vdd 0
+ outp outn o6p o6n o6p o6n l5 l5 l6 l6 pga

* biquad output
edrivep  midp  vcm    vind 0  0.5
edriven  midn  vcm    vind 0 -0.5
cw1      midp  0      50f
cw2      midn  0      50f

* ADC sampling network
xadc     outp  outn   adc_model

* ----------------------------------------------------------------------
* Injection at the int2 output
* ----------------------------------------------------------------------
iinjectp 0     o6p    dc 0 ac {excite * 1u}
iinjectn o6n   0      dc 0 ac {excite * 1u}
