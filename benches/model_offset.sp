* ----------------------------------------------------------------------
* model_offset.sp    Output offset of the channel or of int2 alone
* ----------------------------------------------------------------------
* One mismatch sample a run. The deck that includes this file places
* either the channel, with 10 mV of input DC as in the offset bench, or
* the PGA stage alone, whose output int2 holds at its own offset.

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
let offset_v = v(outp) - v(outn)
print offset_v
.endc
