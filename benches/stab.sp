* ----------------------------------------------------------------------
* stab.sp    Loop gain of every OTA inside its own stage
* ----------------------------------------------------------------------
* Each OTA's loop is opened inside the OTA, between its second-stage
* drains and the output node that its CMFB sense resistors share, by a
* series voltage probe and a shunt current probe (Middlebrook and Tian).
* Every loop through that point is opened, the common-mode loop too. The
* local common-mode loop of the first-stage loads is opened the same way,
* between the mean of the first-stage drains and the load gates.
* The stages are the product cells biquad and pga, wired as in chirlev
* but with each OTA's drains and load nets left apart. Every OTA is
* measured in differential and common mode, and in its load loop, on both
* ranges, the PGA OTA and int2 at every gain step. The gain select does not
* reach the biquad stage, whose loops are opened at the 36 dB step only,
* which keeps the run short on the stage's extracted view.
* The sweep starts at 1 Hz, below the dynamics of every loop, so that
* chirlev.post can unwrap the phase from there.

.include fixture.sp
.include controls.sp
.param gain=6 range=0

vsupply  vdd   0      {vdd}
vind     vind  0      dc 0

* ----------------------------------------------------------------------
* Channel with opened drains
* ----------------------------------------------------------------------
xbias    ibias bias1 bias2 bias3 bias4 bias5 pd vdd 0 bias
xvcm     vcm pd vdd 0 vcm
xbiquad  inp inn ota2p ota2n rng dcoc1 fast vcm bias1 bias2 bias3 vdd 0
+ dota1p dota1n ota1p ota1n dota2p dota2n dint1p dint1n int1p int1n
+ sota1 gota1 sota2 gota2 sint1 gint1 biquad
xpga     ota2p ota2n pgap pgan g0 g1 g2 g3 g4 g5 g6 rng dcoc2 fast pd vcm bias4 bias5 vdd 0
+ dpgap dpgan dint2p dint2n int2p int2n spga gpga sint2 gint2 pga
cw1      ota2p 0      50f
cw2      ota2n 0      50f

* ADC sampling network
xadc     pgap  pgan  adc_model

* ----------------------------------------------------------------------
* Probes
* ----------------------------------------------------------------------
* series voltage from drain to output, current into the output
vprobeota1p   dota1p  ota1p   dc 0 ac 0
iprobeota1p   0       ota1p   dc 0 ac 0
vprobeota1n   dota1n  ota1n   dc 0 ac 0
iprobeota1n   0       ota1n   dc 0 ac 0
vprobeota2p   dota2p  ota2p   dc 0 ac 0
iprobeota2p   0       ota2p   dc 0 ac 0
vprobeota2n   dota2n  ota2n   dc 0 ac 0
iprobeota2n   0       ota2n   dc 0 ac 0
vprobeint1p   dint1p  int1p   dc 0 ac 0
iprobeint1p   0       int1p   dc 0 ac 0
vprobeint1n   dint1n  int1n   dc 0 ac 0
iprobeint1n   0       int1n   dc 0 ac 0
vprobepgap    dpgap   pgap    dc 0 ac 0
iprobepgap    0       pgap    dc 0 ac 0
vprobepgan    dpgan   pgan    dc 0 ac 0
iprobepgan    0       pgan    dc 0 ac 0
vprobeint2p   dint2p  int2p   dc 0 ac 0
iprobeint2p   0       int2p   dc 0 ac 0
vprobeint2n   dint2n  int2n   dc 0 ac 0
iprobeint2n   0       int2n   dc 0 ac 0

* first-stage load loops, from the mean of the drains to the load gates
vprobeota1l   sota1   gota1   dc 0 ac 0
iprobeota1l   0       gota1   dc 0 ac 0
vprobeota2l   sota2   gota2   dc 0 ac 0
iprobeota2l   0       gota2   dc 0 ac 0
vprobeint1l   sint1   gint1   dc 0 ac 0
iprobeint1l   0       gint1   dc 0 ac 0
vprobepgal    spga    gpga    dc 0 ac 0
iprobepgal    0       gpga    dc 0 ac 0
vprobeint2l   sint2   gint2   dc 0 ac 0
iprobeint2l   0       gint2   dc 0 ac 0

* ----------------------------------------------------------------------
* Loops
* ----------------------------------------------------------------------
* Operating point
* Every analysis solves its operating point again, and plain Newton never
* finds the extracted stages' from the start. A first pass solves one by
* dynamic gmin stepping and loads the deck again with it as nodesets (see
* nodeset.awk), from which the 204 sweeps converge in about 20 iterations
* each. Source stepping alone failed here at tt once both stages were
* drawn, and ngspice then takes a transient operating point without an
* error.
.options klu

* A select line moves by alter on its driver, which keeps the nodesets.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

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
      if $step < 6
        set names = ( pga int2 )
      else
        set names = ( ota1 ota2 int1 pga int2 )
      end
      foreach name $names
        foreach sign -1 1 0
          if $sign < 0
            set mode = dm
          else
            set mode = cm
          end

          * series voltage injection, single ended in the load loop
          if $sign = 0
            set mode = load
            alter vprobe{$name}l ac = 1
            ac dec 10 1 1g
            let v1 = v(g{$name})
            alter vprobe{$name}l ac = 0
          else
            alter vprobe{$name}p ac = 1
            alter vprobe{$name}n ac = $sign
            ac dec 10 1 1g
            let v1 = (v({$name}p) + $sign * v({$name}n)) / 2
            alter vprobe{$name}p ac = 0
            alter vprobe{$name}n ac = 0
          end
          set voltage_run = $curplot

          * shunt current injection
          if $sign = 0
            alter iprobe{$name}l ac = 1
            ac dec 10 1 1g
            let i2 = i(vprobe{$name}l)
            alter iprobe{$name}l ac = 0
          else
            alter iprobe{$name}p ac = 1
            alter iprobe{$name}n ac = $sign
            ac dec 10 1 1g
            let i2 = (i(vprobe{$name}p) + $sign * i(vprobe{$name}n)) / 2
            alter iprobe{$name}p ac = 0
            alter iprobe{$name}n ac = 0
          end

          let v1_re = real({$voltage_run}.v1)
          let v1_im = imag({$voltage_run}.v1)
          let i2_re = real(i2)
          let i2_im = imag(i2)
          wrdata stab_{$name}_{$mode}_{$label}_g{$step}.dat v1_re v1_im i2_re i2_im
          destroy $voltage_run
          destroy $curplot
        end
      end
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
