* ----------------------------------------------------------------------
* steps.sp    Gain steps of the PGA stage alone
* ----------------------------------------------------------------------
* The stage is driven at low impedance as OTA2 drives it and loaded by
* the ADC model (pga_stage.sp). Each sweep goes to steps_RANGE_gN.dat,
* and chirlev.post takes each step between neighbouring gains at 200 kHz
* as the ac bench does.

.include fixture.sp
.include controls.sp
.include pga_stage.sp

vsupply  vdd   0      {vdd}
vind     vind  0      dc 0 ac 1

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
  alterparam range = $band

  * a short sweep about 200 kHz, since only the mid-band gain is read
  foreach step 0 1 2 3 4 5 6
    alterparam gain = $step
    reset
    ac dec 40 100k 400k
    let gain_db = db(v(outp) - v(outn))
    wrdata steps_{$label}_g{$step}.dat gain_db
  end
end
.endc

.end
