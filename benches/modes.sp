* ----------------------------------------------------------------------
* modes.sp    Channel response with one loop, no loop and fast
* ----------------------------------------------------------------------
* Every mode is set by alter on its line's driver, from one operating
* point found once as in the ac bench. chirlev.post modes reads the
* sweeps below, each over the band that its figure needs, on the ac
* bench's grid of 40 points a decade.
*
*   modes_normal_RANGE_gN   both loops on, fast low, every gain step,
*                           from below the range's corner to 212 kHz
*   modes_fast_RANGE_gN     the same with fast high
*   modes_loopK_RANGE_gN    only loop K on (dcocK high, the other low),
*                           0 and 36 dB, from below a twentieth of the
*                           range's corner to 212 kHz
*   modes_lowpass_gN        both loops off, every gain step, from 10 Hz
*                           to 212 kHz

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

* Each mode and select line moves by alter on its driver, which keeps
* the nodesets.
if $?nodesets

  * ----------------------------------------------------------------------
  * Fast low and high, both loops on
  * ----------------------------------------------------------------------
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

      alter efast gain = 0
      ac dec 40 $start 212k
      let gain_db = db(v(outp) - v(outn))
      wrdata modes_normal_{$label}_g{$step}.dat gain_db

      alter efast gain = 1
      ac dec 40 $start 212k
      let gain_db = db(v(outp) - v(outn))
      wrdata modes_fast_{$label}_g{$step}.dat gain_db
    end
  end
  alter efast gain = 0

  * ----------------------------------------------------------------------
  * One loop on
  * ----------------------------------------------------------------------
  foreach loop 1 2
    if $loop < 2
      alter edcoc1 gain = 1
      alter edcoc2 gain = 0
    else
      alter edcoc1 gain = 0
      alter edcoc2 gain = 1
    end

    foreach band 0 1
      if $band < 1
        set label = low
        set start = 31.622777
      else
        set label = high
        set start = 177.82794
      end
      alter erng gain = $band

      foreach step 0 6
        foreach line 0 1 2 3 4 5 6
          alter eg{$line} gain = 0
        end
        alter eg{$step} gain = 1
        ac dec 40 $start 212k
        let gain_db = db(v(outp) - v(outn))
        wrdata modes_loop{$loop}_{$label}_g{$step}.dat gain_db
      end
    end
  end

  * ----------------------------------------------------------------------
  * Both loops off
  * ----------------------------------------------------------------------
  alter edcoc1 gain = 0
  alter edcoc2 gain = 0
  alter erng gain = 0
  foreach step 0 1 2 3 4 5 6
    foreach line 0 1 2 3 4 5 6
      alter eg{$line} gain = 0
    end
    alter eg{$step} gain = 1
    ac dec 40 10 212k
    let gain_db = db(v(outp) - v(outn))
    wrdata modes_lowpass_g{$step}.dat gain_db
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
