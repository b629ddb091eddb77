* ----------------------------------------------------------------------
* model_pga.sp    PGA stage alone at every gain step
* ----------------------------------------------------------------------
* The DCOC loop is opened by arithmetic as in model_biquad.sp. Each
* sweep goes to model_pga_RANGE_gSTEP_EXCITE.dat, and with fast high to
* model_pga_fast_RANGE_gSTEP_EXCITE.dat. A .noise run at the
* 36 dB step on the 1.85 kHz range gives the stage's input-referred noise
* at 10 kHz.

.param ramp=0

vsupply  vdd   0      {vdd}
vind     vind  0      dc 0 ac {1 - excite} pwl(0 0 2m {ramp * 0.15})

.include pga_stage.sp

* Operating point
* Plain Newton never finds the extracted stages' operating point, so it is
* skipped. Source stepping alone fails in some mismatch samples of the
* drawn PGA stage, and ngspice then takes a transient operating point
* without an error, so dynamic gmin stepping stays ahead of it. KLU is
* left out, because the deck ends with a .noise run.
.options noopiter

* The range, the gain and the drive move by alter on their sources, so
* the circuit is not parsed again for each sweep.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach fast 0 1
  if $fast < 1
    set prefix = model_pga
  else
    set prefix = model_pga_fast
  end
  alter efast gain = $fast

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
      foreach drive 0 1
        if $drive < 1
          alter vind ac = 1
          alter iinjectp ac = 0
          alter iinjectn ac = 0
        else
          alter vind ac = 0
          alter iinjectp ac = 1u
          alter iinjectn ac = 1u
        end
        ac dec 20 10 10meg
        let stage_re = real(v(outp) - v(outn))
        let stage_im = imag(v(outp) - v(outn))
        let int_re = real(v(o6p) - v(o6n))
        let int_im = imag(v(o6p) - v(o6n))
        wrdata {$prefix}_{$label}_g{$step}_{$drive}.dat stage_re stage_im int_re int_im
      end
    end
  end
end
alter efast gain = 0

* linear swing of the integrator
* A DC sweep needs gmin stepping at every point on the extracted stage,
* so the input ramps instead, on the fast range, where the loop lags the
* ramp by a constant that leaves the slope alone.
alterparam range = 1
alterparam ramp = 1
alterparam gain = 6
reset
tran 5u 2m 0 5u
let input = v(vind)
let integrator = v(o6p) - v(o6n)
wrdata model_pga_swing.dat input integrator

* input-referred noise at 10 kHz
alterparam range = 0
alterparam ramp = 0
reset
noise v(outp,outn) vind lin 1 10k 10k
print inoise_spectrum
.endc
