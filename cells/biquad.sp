* ----------------------------------------------------------------------
* biquad.sp    Tow-Thomas low-pass stage with its DCOC integrator
* ----------------------------------------------------------------------

.subckt biquad inp inn outp outn rng dcoc1 fast vcm bias1 bias2 bias3 vdd vss
+ d1p d1n o1p o1n d2p d2n d3p d3n o3p o3n l1s l1g l2s l2g l3s l3g
* Each OTA's second-stage drains (dN) are ports beside its outputs, and its
* first-stage load sense (lNs) beside the load gates (lNg). The level above
* ties them, and the stab bench opens them to break a loop.

* ----------------------------------------------------------------------
* Network
* ----------------------------------------------------------------------
xnetwork inp inn outp outn s1p s1n o1p o1n s2p s2n s3p s3n o3p o3n rng dcoc1 fast vcm vdd vss
+ biquad_network

* ----------------------------------------------------------------------
* Amplifiers
* ----------------------------------------------------------------------
* 0.48 mA each, first-stage current through the quiet resistive sink
* OTA1's noise reaches the input 1.8 times, so its pair is twice the default
xota1  s1p s1n d1p d1n o1p o1n l1s l1g vcm bias1 vdd vss ota_core pair_w=960 pair_nf=96
xota2  s2p s2n d2p d2n outp outn l2s l2g vcm bias2 vdd vss ota_core

* 0.27 mA, NMOS loads for the DC gain that keeps the integrator tight
xint1  s3p s3n d3p d3n o3p o3n l3s l3g vcm bias3 vdd vss ota_core
+ pair_w=160 pair_l=1 pair_nf=16 tail_n=6 load_w=56 load_l=4 load_nf=4 out_w=112 out_l=4 out_nf=8
+ sink_w=0.42 sink_nf=1 load_resistor_w=0.35 load_resistor_l=200.2
+ source_w=48 source_nf=4 comp_w=30 null_l=9.05 common_l=50.02

.ends biquad
