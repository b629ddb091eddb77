* ----------------------------------------------------------------------
* beat.sp    Integrator swing for the 1 m echo at 36 dB gain
* ----------------------------------------------------------------------
* The 1 m echo arrives as 36 mV peak at 333 Hz with the assumed 18 dB
* mixer conversion gain, here on 10 mV of DC. Two periods settle and the
* third is measured. Each integrator's differential peak is printed, int1
* then int2, for the 1.85 kHz and then the 12.5 kHz range.

.include fixture.sp
.include channel.sp
.param gain=6 range=0

vsupply  vdd   0      {vdd}
vind     vind  0      dc 10m sin(10m 36m 333)

.control
set num_threads=1
foreach band 0 1
  alterparam range = $band
  reset
  tran 1u 9m 0 1u
  let int1 = v(xdut.o3p) - v(xdut.o3n)
  let int2 = v(xdut.o6p) - v(xdut.o6n)

  * max(|top|, |bottom|) over the last period
  meas tran top1 max int1 from=6m to=9m
  meas tran bottom1 min int1 from=6m to=9m
  let int_peak_mv = 500 * (abs(top1 + bottom1) + abs(top1 - bottom1))
  print int_peak_mv
  meas tran top2 max int2 from=6m to=9m
  meas tran bottom2 min int2 from=6m to=9m
  let int_peak_mv = 500 * (abs(top2 + bottom2) + abs(top2 - bottom2))
  print int_peak_mv
end
.endc

.end
