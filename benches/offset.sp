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
* Plain Newton never finds the extracted stages' operating point, so it is
* skipped. Source stepping alone fails in some mismatch samples of the
* drawn PGA stage, and ngspice then takes a transient operating point
* without an error, so dynamic gmin stepping stays ahead of it.
.options klu noopiter

.control
set num_threads=1
op
let vout_mv = (v(outp) - v(outn)) * 1000
print vout_mv
.endc

.end
