* ----------------------------------------------------------------------
* dcoc.sp    Start-up with input offset, then a 10 mV input step
* ----------------------------------------------------------------------
* The supply ramps in 20 us with 10 mV of DC at the input, at 36 dB on
* the 12.5 kHz range. At 400 us the input steps by 10 mV with a 100 ns
* edge. chirlev.post reads dcoc.dat for the time after which the output
* stays within 15 mV differential and 50 mV of vcm in common mode, and
* for the time the output takes to return within 15 mV after the step.
* A largest step of 1 us gives the figures of a 50 ns step within 0.01 us
* at a seventh of the cost. The simulator still shortens its steps where
* the output moves fast, as in the supply ramp.

.include fixture.sp
.include controls.sp
.include channel.sp
.param gain=6 range=1 step_at=400u settle=300u tstep=1u
.param after={settle}
.csparam stop={step_at + after}
.csparam time_step={tstep}

vsupply  vdd   0      pwl(0 0 20u {vdd})
vind     vind  0      pwl(0 10m {step_at} 10m {step_at + 100n} 20m)

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&time_step $&stop 0 $&time_step uic
let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn)) / 2 - v(vcm)
let vin = v(vind)
wrdata dcoc.dat vod voc vin
.endc

.end
