* ----------------------------------------------------------------------
* rails.sp    Start-up from every OTA output at either rail
* ----------------------------------------------------------------------
* With the supply up, 10 mV of input DC, 36 dB and the 12.5 kHz range,
* every OTA output starts at vdd, and then again at vss, which also puts
* both integrators at a rail. The initial state is solved with those
* outputs held, so every other node is consistent with it. chirlev.post
* reads rails_high.dat and rails_low.dat for the time after which the
* output stays within 15 mV differential and 50 mV of vcm in common mode.

.include fixture.sp
.include controls.sp
.include channel.sp
.param gain=6 range=1 rail={vdd}

vsupply  vdd   0      {vdd}
vind     vind  0      dc 10m

* ----------------------------------------------------------------------
* Every OTA output at one rail
* ----------------------------------------------------------------------
.ic v(xdut.o1p)={rail}  v(xdut.o1n)={rail}
.ic v(xdut.midp)={rail} v(xdut.midn)={rail}
.ic v(xdut.o3p)={rail}  v(xdut.o3n)={rail}
.ic v(outp)={rail}      v(outn)={rail}
.ic v(xdut.o6p)={rail}  v(xdut.o6n)={rail}

* Operating point
* Plain Newton never finds the extracted stages' operating point, so it is
* skipped. Source stepping alone fails in some mismatch samples of the
* drawn PGA stage, and ngspice then takes a transient operating point
* without an error, so dynamic gmin stepping stays ahead of it.
.options klu noopiter

* A largest step of 1 us gives the start-up of a 100 ns step within
* 0.01 us at a third of the cost.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach high 1 0
  if $high > 0
    set level = high
  else
    set level = low
    alterparam rail = 0
    reset
  end
  tran 1u 200u 0 1u
  let vod = v(outp) - v(outn)
  let voc = (v(outp) + v(outn)) / 2 - v(vcm)
  wrdata rails_{$level}.dat vod voc
end
.endc

.end
