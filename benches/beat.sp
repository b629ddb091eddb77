* ----------------------------------------------------------------------
* beat.sp    Integrator swing for the 1 m echo at 36 dB gain
* ----------------------------------------------------------------------
* The 1 m echo arrives as 36 mV peak at 333 Hz with the assumed 18 dB
* mixer conversion gain, here on 10 mV of DC. Each range runs three
* periods into beat_RANGE.dat, and chirlev.post prints the largest
* differential excursion of int1 and then int2 over the last period.

.include fixture.sp
.include controls.sp
.include channel.sp
.param gain=6 range=0 beat=36m

vsupply  vdd   0      {vdd}
vind     vind  0      dc 10m sin(10m {beat} 333)

* Operating point
* Plain Newton never finds the extracted stages' operating point, so it is
* skipped. Source stepping alone fails in some mismatch samples of the
* drawn PGA stage, and ngspice then takes a transient operating point
* without an error, so dynamic gmin stepping stays ahead of it.
.options klu noopiter

* The range moves by alter on its driver, so the circuit is not parsed
* again. A largest step of 10 us, 300 a period of the beat, moves no peak
* by more than 0.02 mV against a step of 1 us.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach band 0 1
  if $band < 1
    set label = low
  else
    set label = high
  end
  alter erng gain = $band
  tran 10u 9m 0 10u
  let int1 = v(xdut.o3p) - v(xdut.o3n)
  let int2 = v(xdut.o6p) - v(xdut.o6n)
  wrdata beat_{$label}.dat int1 int2
end
.endc

.end
