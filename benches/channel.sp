* ----------------------------------------------------------------------
* channel.sp    Channel under test with its ADC sampling load
* ----------------------------------------------------------------------

xdut     inp inn outp outn vcm ibias g0 g1 g2 g3 g4 g5 g6 rng dcoc1 dcoc2 fast pd vdd 0 chirlev

* ADC sampling network
xadc     outp  outn  adc_model

