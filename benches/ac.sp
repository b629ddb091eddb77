* ----------------------------------------------------------------------
* ac.sp    Channel response at every gain step on both ranges
* ----------------------------------------------------------------------
* Each sweep goes to ac_RANGE_gN.dat. chirlev.post takes the gain at
* 200 kHz as mid-band, the corner as the -6 dB point below it, each
* step's corner against the mean of the seven on the same range, and
* the slope between a twentieth and a tenth of the measured corner.
* A last sweep with every select line low goes to ac_low_none.dat, and
* its mid-band gain is printed against that of the 36 dB step.

.include fixture.sp
.include controls.sp
.include channel.sp

vsupply  vdd   0      {vdd}
vind     vind  0      dc 0 ac 1

* Operating point
* Every analysis solves its operating point again, and plain Newton never
* finds the extracted stages' from the start. A first pass solves one by
* dynamic gmin stepping and loads the deck again with it as nodesets (see
* nodeset.awk), from which each sweep converges in about 20 iterations.
* Source stepping alone failed at tt once both stages were drawn, and
* ngspice then takes a transient operating point without an error.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* A select line moves by alter on its driver, which keeps the nodesets.
if $?nodesets
  foreach band 0 1
    if $band < 1
      set label = low
    else
      set label = high
    end
    alter erng gain = $band

    foreach step 0 1 2 3 4 5 6
      foreach line 0 1 2 3 4 5 6
        alter eg{$line} gain = 0
      end
      alter eg{$step} gain = 1
      ac dec 40 10 20meg
      let gain_db = db(v(outp) - v(outn))
      wrdata ac_{$label}_g{$step}.dat gain_db
    end
  end

  * every select line low
  alter erng gain = 0
  alter eg6 gain = 0
  ac dec 40 10 20meg
  let gain_db = db(v(outp) - v(outn))
  wrdata ac_low_none.dat gain_db
else
  * first pass, on run.sp, this deck as signoff writes it
  set nodesets
  op
  wrnodev nodeset.ic
  shell awk -f $ROOT/benches/nodeset.awk nodeset.ic run.sp
  source nodeset.sp
end
.endc

.end
