* ----------------------------------------------------------------------
* offset.sp    Output offset with 10 mV input DC, 36 dB gain
* ----------------------------------------------------------------------
* signoff draws one mismatch sample a run; the row takes 3 sigma of 30.

.include fixture.sp
.include controls.sp
.include channel.sp
.param gain=6 range=0

vsupply  vdd   0      {vdd}
vind     vind  0      dc 10m

* Operating point
* Plain Newton never finds the extracted stage's operating point, and
* source stepping takes half the iterations of dynamic gmin stepping.
.options klu noopiter gminsteps=0

.control
set num_threads=1
op
let vout_mv = (v(outp) - v(outn)) * 1000
print vout_mv
.endc

.end
