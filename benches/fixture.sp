* ----------------------------------------------------------------------
* fixture.sp    Mixer model, ADC model, bias and control lines
* ----------------------------------------------------------------------
* The deck that includes this file supplies vdd, the differential source
* voltage vind and the channel, and may override the parameters below.

.include ../cells/chirlev.sp

.param gain=6 range=0 source_noise=1

* ----------------------------------------------------------------------
* Bench current
* ----------------------------------------------------------------------
ibench   vdd   ibias  10u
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
* Control lines
* ----------------------------------------------------------------------
* Logic levels follow the supply, 1 kOhm drivers.
eg0      gd0   0      vdd 0  {gain == 0}
eg1      gd1   0      vdd 0  {gain == 1}
eg2      gd2   0      vdd 0  {gain == 2}
eg3      gd3   0      vdd 0  {gain == 3}
eg4      gd4   0      vdd 0  {gain == 4}
eg5      gd5   0      vdd 0  {gain == 5}
eg6      gd6   0      vdd 0  {gain == 6}
erng     rd    0      vdd 0  {range}
rg0      gd0   g0     1k
rg1      gd1   g1     1k
rg2      gd2   g2     1k
rg3      gd3   g3     1k
rg4      gd4   g4     1k
rg5      gd5   g5     1k
rg6      gd6   g6     1k
rrng     rd    rng    1k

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
