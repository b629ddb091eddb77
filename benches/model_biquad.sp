* ----------------------------------------------------------------------
* model_biquad.sp    Biquad stage alone, for the model's fit
* ----------------------------------------------------------------------
* The stage is loaded by the PGA's input resistor R5 returned to vcm,
* where the PGA's summing node holds it. The DCOC loop is opened by
* arithmetic: a second sweep drives int1's output with a current, so the
* path through Ry1 separates from the path from the input. Each sweep
* goes to model_biquad_RANGE_EXCITE.dat, or model_biquad_fast_RANGE_EXCITE.dat
* with fast high, as the real and imaginary parts of the stage output and
* the int1 output. A .noise run on the 1.85 kHz range gives the stage's
* input-referred noise at 10 kHz.

.param excite=0 ramp=0 source_noise=0

vsupply  vdd   0      {vdd}
vind     vind  0      dc 0 ac {1 - excite} pwl(0 0 2m {ramp * 0.25})

* ----------------------------------------------------------------------
* Stage
* ----------------------------------------------------------------------
xbias    ibias bias1 bias2 bias3 bias4 bias5 pd vdd 0 bias
xvcm     vcm pd vdd 0 vcm
xbiquad  inp inn midp midn rng dcoc1 fast vcm bias1 bias2 bias3 vdd 0
+ o1p o1n o1p o1n midp midn o3p o3n o3p o3n l1 l1 l2 l2 l3 l3 biquad

* ----------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------
xloadp   midp  vcm    0 sky130_fd_pr__res_high_po w=1.41 l=85.63
xloadn   midn  vcm    0 sky130_fd_pr__res_high_po w=1.41 l=85.63
cw1      midp  0      50f
cw2      midn  0      50f

* ----------------------------------------------------------------------
* Injection at the int1 output
* ----------------------------------------------------------------------
iinjectp 0     o3p    dc 0 ac {excite * 1u}
iinjectn o3n   0      dc 0 ac {excite * 1u}

* Operating point
* Plain Newton never finds the extracted stages' operating point, so it is
* skipped. Source stepping alone fails in some mismatch samples of the
* drawn PGA stage, and ngspice then takes a transient operating point
* without an error, so dynamic gmin stepping stays ahead of it. KLU is
* left out, because the deck ends with a .noise run.
.options noopiter

* The range and the drive move by alter on their sources, so the circuit
* is not parsed again for each sweep.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach fast 0 1
  if $fast < 1
    set prefix = model_biquad
  else
    set prefix = model_biquad_fast
  end
  alter efast gain = $fast

  foreach band 0 1
    if $band < 1
      set label = low
    else
      set label = high
    end
    alter erng gain = $band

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
      let stage_re = real(v(midp) - v(midn))
      let stage_im = imag(v(midp) - v(midn))
      let int_re = real(v(o3p) - v(o3n))
      let int_im = imag(v(o3p) - v(o3n))
      wrdata {$prefix}_{$label}_{$drive}.dat stage_re stage_im int_re int_im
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
reset
tran 5u 2m 0 5u
let input = v(vind)
let integrator = v(o3p) - v(o3n)
wrdata model_biquad_swing.dat input integrator

* input-referred noise at 10 kHz
alterparam range = 0
alterparam ramp = 0
reset
noise v(midp,midn) vind lin 1 10k 10k
print inoise_spectrum
.endc
