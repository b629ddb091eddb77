* ----------------------------------------------------------------------
* sources.sp    Bench current, mixer model and ADC model
* ----------------------------------------------------------------------
* The deck that includes this file supplies vdd, the differential source
* voltage vind and the circuit, and may override the parameters below.

.param source_noise=1 ibench=10u

* ----------------------------------------------------------------------
* Bench current
* ----------------------------------------------------------------------
ibench   vdd   ibias  {ibench}
rbench   vdd   ibias  10meg

* ----------------------------------------------------------------------
* Mixer model
* ----------------------------------------------------------------------
* 1 kOhm and 2 pF per side, biased from the channel's own vcm pin
esourcep srcp  vcm    vind 0  0.5
esourcen srcn  vcm    vind 0 -0.5
rmixerp  srcp  inp    1k noisy={source_noise}
rmixern  srcn  inn    1k noisy={source_noise}
cmixerp  inp   0      2p
cmixern  inn   0      2p

* ----------------------------------------------------------------------
* ADC sampling network
* ----------------------------------------------------------------------
* 100 Ohm and 2 pF per side
.subckt adc_model inp inn
rsamplep inp   samplep 100
rsamplen inn   samplen 100
csamplep samplep 0     2p
csamplen samplen 0     2p
.ends adc_model
