* ----------------------------------------------------------------------
* lowpass_offset.sp    Output offset of the low-pass mode, mismatch
* ----------------------------------------------------------------------
* Both loops off, so the channel is DC-coupled and passes every offset
* ahead of it with its gain. signoff draws one mismatch sample a run;
* the row takes 3 sigma of 30. The input holds no DC, because the
* low-pass mode serves the LO-chopped Doppler path, whose mixer DC is
* removed ahead of the channel.
*
* The offset is printed at every gain step as offset_gN_mv, and again as
* vout_mv at the highest step whose offset stays within 200 mV at
* 3 sigma, which the row holds. In the first 30 samples at tt on the
* schematic that step was 30 dB, at 121 mV, and 36 dB reached 233 mV.

.include fixture.sp
.include controls.sp
.include channel.sp
.param gain=0 range=0 loop1=0 loop2=0

vsupply  vdd   0      {vdd}
vind     vind  0      dc 0

* Operating point
* Each step solves its own by dynamic gmin stepping, as the offset bench
* does. Seven such solutions took 0.8 s at tt on the schematic, and a
* sample 2.8 s in all, against 4.3 s with a second pass from nodesets,
* which spends most of its time reading the deck again.
.options klu noopiter

.control
set num_threads=1

* highest usable step, 30 dB
set usable = 5

foreach step 0 1 2 3 4 5 6
  foreach line 0 1 2 3 4 5 6
    alter eg{$line} gain = 0
  end
  alter eg{$step} gain = 1
  op
  let offset_g{$step}_mv = (v(outp) - v(outn)) * 1000
  print offset_g{$step}_mv
  if $step = $usable
    let vout_mv = offset_g{$step}_mv
    print vout_mv
  end
end
.endc

.end
