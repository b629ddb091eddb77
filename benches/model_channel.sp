* ----------------------------------------------------------------------
* model_channel.sp    Transistor channel against which the model is held
* ----------------------------------------------------------------------
* The channel of the ac bench, wired from its stages, swept from 500 Hz
* to 1 MHz at every gain step on both ranges into model_channel_RANGE_gN.dat,
* in each mode at 0 and 36 dB from 10 Hz to 10 MHz, for the datasheet's
* curves too, into model_channel_MODE_RANGE_gN.dat, and its
* input-referred noise at 10 kHz, 36 dB, 1.85 kHz range, with the mixer
* model's resistors noiseless.

.param source_noise=0

vsupply  vdd   0      {vdd}
vind     vind  0      dc 0 ac 1

* Operating point
* Plain Newton never finds the extracted stages' operating point, so it is
* skipped. Source stepping alone fails in some mismatch samples of the
* drawn PGA stage, and ngspice then takes a transient operating point
* without an error, so dynamic gmin stepping stays ahead of it. KLU is
* left out, because the deck ends with a .noise run.
.options noopiter

* The range and the gain move by alter on their drivers, so the circuit
* is not parsed again for each sweep.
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

  foreach step 0 1 2 3 4 5 6
    foreach line 0 1 2 3 4 5 6
      alter eg{$line} gain = 0
    end
    alter eg{$step} gain = 1
    ac dec 20 500 1meg
    let gain_db = db(v(outp) - v(outn))
    wrdata model_channel_{$label}_g{$step}.dat gain_db
  end
end

* each mode at 0 and 36 dB on both ranges
foreach mode 1 2 3 4
  alter edcoc1 gain = 1
  alter edcoc2 gain = 1
  alter efast gain = 0
  if $mode eq 1
    set prefix = model_channel_biquad_loop
    alter edcoc2 gain = 0
  end
  if $mode eq 2
    set prefix = model_channel_pga_loop
    alter edcoc1 gain = 0
  end
  if $mode eq 3
    set prefix = model_channel_lowpass
    alter edcoc1 gain = 0
    alter edcoc2 gain = 0
  end
  if $mode eq 4
    set prefix = model_channel_fast
    alter efast gain = 1
  end

  foreach band 0 1
    if $band < 1
      set label = low
    else
      set label = high
    end
    alter erng gain = $band

    foreach step 0 6
      foreach line 0 1 2 3 4 5 6
        alter eg{$line} gain = 0
      end
      alter eg{$step} gain = 1
      ac dec 20 10 10meg
      let gain_db = db(v(outp) - v(outn))
      wrdata {$prefix}_{$label}_g{$step}.dat gain_db
    end
  end
end

* input-referred noise at 10 kHz
alterparam range = 0
alterparam gain = 6
reset
noise v(outp,outn) vind lin 1 10k 10k
print inoise_spectrum
.endc
