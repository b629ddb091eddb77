* ----------------------------------------------------------------------
* pga.sp    Switched-gain PGA stage with its DCOC integrator
* ----------------------------------------------------------------------

.subckt pga inp inn outp outn g0 g1 g2 g3 g4 g5 g6 rng dcoc2 fast pd vcm bias1 bias2 vdd vss
+ d5p d5n d6p d6n o6p o6n l5s l5g l6s l6g
* Second-stage drains and first-stage load nets are ports, tied by the level
* above as in biquad.

* ----------------------------------------------------------------------
* Network
* ----------------------------------------------------------------------
xnetwork inp inn outp outn s5p s5n s6p s6n o6p o6n g0 g1 g2 g3 g4 g5 g6 rng dcoc2 fast pd vcm vdd vss
+ pga_network

* ----------------------------------------------------------------------
* Amplifiers
* ----------------------------------------------------------------------
* small pair for under 1 pF at the summing node, NMOS loads for the DC
* gain that the 36 dB step needs, and six times the CMFB current with
* 10 kOhm mean resistors for common-mode margin on the ADC load
xota   s5p s5n d5p d5n outp outn l5s l5g vcm bias1 vdd vss ota_core
+ pair_w=120 pair_l=0.35 pair_nf=12 tail_n=30 load_w=120 load_l=2 load_nf=12 out_w=240 out_l=2 out_nf=24
+ sink_w=0.42 sink_nf=1 load_resistor_w=0.35 load_resistor_l=200.2
+ source_w=240 source_nf=24 comp_w=23.5 common_l=9.21 cmfb_n=6

* 0.40 mA, NMOS loads for DC gain, and 120 uA a side in the output stage
* because the 2.5 kOhm Ry2 branch of g0 loads it
xint2  s6p s6n d6p d6n o6p o6n l6s l6g vcm bias2 vdd vss ota_core
+ pair_w=160 pair_l=1 pair_nf=16 tail_n=6 load_w=28 load_l=4 load_nf=2 out_w=112 out_l=4 out_nf=8
+ sink_w=0.42 sink_nf=1 load_resistor_w=0.35 load_resistor_l=200.2
+ source_w=96 source_nf=8 comp_w=30 null_l=4.78 common_l=100.95

.ends pga
