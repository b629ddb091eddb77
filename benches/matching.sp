* ----------------------------------------------------------------------
* matching.sp    Gain steps and corners of one mismatch sample
* ----------------------------------------------------------------------
* The mismatch rows judge each 6 dB step at 200 kHz and each step's
* corner against the mean of the seven on its range. chirlev.post takes
* both from matching_RANGE_gN.dat as it takes them in the ac bench. Each
* sweep keeps the ac bench's points, 40 a decade on the same grid, from
* well below the range's corner to the point above 200 kHz, so a sample
* gives the figures that the ac bench would.

.include fixture.sp
.include controls.sp
.include channel.sp

vsupply  vdd   0      {vdd}
vind     vind  0      dc 0 ac 1

* Operating point, as in the ac bench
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
      set start = 562.34133
    else
      set label = high
      set start = 3162.2777
    end
    alter erng gain = $band

    foreach step 0 1 2 3 4 5 6
      foreach line 0 1 2 3 4 5 6
        alter eg{$line} gain = 0
      end
      alter eg{$step} gain = 1
      ac dec 40 $start 212k
      let gain_db = db(v(outp) - v(outn))
      wrdata matching_{$label}_g{$step}.dat gain_db
    end
  end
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
