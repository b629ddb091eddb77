* ----------------------------------------------------------------------
* mode_change.sp    Mode changes made by chirlev_ctrl, 1.85 kHz range
* ----------------------------------------------------------------------
* chirlev_ctrl runs in Icarus through d_cosim, at 36 dB on the 1.85 kHz
* range with 10 mV of input DC and fast holds of hold clocks. From reset
* it first takes the channel to the state before the change, which it
* holds until the change at tchange, and then makes one change:
*   change=1  both loops enabled from the low-pass mode
*   change=2  fast released at the end of a hold that a restart began
*   change=3  power-down released
* The clock runs in a burst after reset and another at the change, each
* long enough for a whole hold. chirlev.post reads mode_change.dat for the
* time after which the output stays within 15 mV of its value at the end.
* Entering power-down during the transient leaves nodes that relax for
* milliseconds at nanoampere currents, in steps of a few nanoseconds, so
* change=3 starts from the operating point with pd high, the state that
* power-down leaves. pd_hold keeps the line high until chirlev_ctrl, whose
* reset holds pd low, raises it at its first clock.

.include fixture.sp

.param change=1 hold=32
.param start=2u edge=10n
.param cycles={hold + 4}

* The loops settle the channel from reset to 36 dB on the 1.85 kHz range
* before a restart, and with both loops open the output sits at its limit
* within a few microseconds of the reset burst. A power-down needs only
* its first clocks.
.param early={change == 3 ? 4 : cycles}
.param tchange={change == 1 ? cycles * 1u + 24u : (change == 2 ? 600u : 10u)}
.csparam stop={tchange + 500u}

vsupply  vdd   0      {vdd}
vind     vind  0      dc 10m

* ----------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------
.include stages.sp

* ----------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------
* Every edge costs the transient its time points, so the 1 MHz clock runs
* in two bursts and rests low between. The two add in series.
vclk1    clk   clk2   pulse(0 {vdd} {start + 0.5u} {edge} {edge} {0.5u - edge} 1u {early})
vclk2    clk2  0      pulse(0 {vdd} {tchange + 0.5u} {edge} {edge} {0.5u - edge} 1u {cycles})
vreset   rst_n 0      pwl(0 0 1u 0 {1u + edge} {vdd})

* 36 dB on the 1.85 kHz range from the first clock
vgain2   gain2 0      {vdd}
vgain1   gain1 0      {vdd}
vgain0   gain0 0      0
vrange   range_sel 0  0

* loops open until the change, or closed throughout
vloops1  dcoc_sel1 0  pwl(0 {(change != 1) * vdd} {tchange} {(change != 1) * vdd} {tchange + edge} {vdd})
vloops0  dcoc_sel0 0  pwl(0 {(change != 1) * vdd} {tchange} {(change != 1) * vdd} {tchange + edge} {vdd})

* a restart at the change's first clock
vrestart restart 0    pwl(0 0 {tchange} 0 {tchange + edge} {(change == 2) * vdd}
+                         {tchange + 1u} {(change == 2) * vdd} {tchange + 1u + edge} 0)

* powered down from the operating point until the change
vdown    power_down 0 pwl(0 {(change == 3) * vdd} {tchange} {(change == 3) * vdd} {tchange + edge} 0)
vpdhold  pd_hold 0    pwl(0 {(change == 3) * vdd} {start + 1u} {(change == 3) * vdd} {start + 1u + edge} 0)

* ----------------------------------------------------------------------
* Control block
* ----------------------------------------------------------------------
.include ctrl_drive.sp

* Operating point
* Plain Newton never finds the extracted stages' operating point, so it is
* skipped, and dynamic gmin stepping stays ahead of source stepping. With
* pd high many nodes float, and the transient from that operating point
* stops at its first breakpoint with too small a step, so every node gets
* 1 TOhm to ground, at most 1.9 pA.
.options klu noopiter rshunt=1e12

* The simulator shortens its steps at every clock and line edge, so the
* largest step of 1 us holds only between the bursts.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1u $&stop 0 1u
let vod = v(outp) - v(outn)
let supply = v(vdd)
wrdata mode_change.dat vod supply dcoc1 dcoc2 fast pd
.endc

.end
