* ----------------------------------------------------------------------
* power_down.sp    Supply current of the channel with pd high
* ----------------------------------------------------------------------
* The reference that feeds ibias is powered down with the channel, so
* the bench current is off. The channel's own vdd pin is fed through an
* ammeter, because rbench still draws about 180 nA from vdd into the
* pulled-down mirror, and that is the bench's current, not the IP's.
* Taken from a transient, because a failed operating point would fall
* back to a transient one without saying so.
*
* The static lines hold two words, both loops on and fast low as reset
* leaves them: the reset word (0 dB, 12.5 kHz range) and the word that
* leaks most (12 dB, 12.5 kHz range). With rng high the range inverters'
* pfets are off, and the 12 dB word turns off only the lowest pfet of a
* NOR stack in the select decode, which no stack effect holds back. A
* survey of all fourteen words, with either loop state and fast, at tt,
* ss_hot and ff_hot found no word above it (607 nA at ff_hot), and the
* loop and fast lines moved the current by under 0.2 nA.

.include fixture.sp
.include controls.sp
.param power_down=1 ibench=0 gain=0 range=1

vsupply  vdd   0      {vdd}
vchannel vdd   vip    0
vind     vind  0      dc 0

* channel and ADC load, as in channel.sp but for the ammeter
xdut     inp inn outp outn vcm ibias g0 g1 g2 g3 g4 g5 g6 rng dcoc1 dcoc2 fast pd vip 0 chirlev
xadc     outp  outn  adc_model

.options klu

.control
set num_threads=1

foreach step 0 2
  alter eg0 gain = 0
  alter eg{$step} gain = 1
  tran 50n 20u
  meas tran channel_current avg i(vchannel) from=10u to=20u
  let supply_na = channel_current * 1e9
  echo power_down: select line g$step and rng high draw $&supply_na nA
  print supply_na
end
.endc

.end
