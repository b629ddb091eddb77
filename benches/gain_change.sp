* ----------------------------------------------------------------------
* gain_change.sp    Gain and range changes made by chirlev_ctrl
* ----------------------------------------------------------------------
* chirlev_ctrl runs in Icarus through d_cosim and drives the select lines,
* with 10 mV of input DC. It starts in reset (0 dB, 12.5 kHz range), and
* each window then brings one new gain code, 0 to 6 and back to 0, with
* range_sel leaving its range at the change from 2 to 1 and returning at
* the change from 1 to 0. rng is registered, so it flips at the same edge
* that raises the second select line. chirlev.post reads gain_change.dat
* for each change's largest departure from the output's value at the end
* of its window, and for the time after which the output stays within
* 15 mV of that value.
* range=0 runs the same sequence on the 1.85 kHz range, whose loops are
* about seven times slower, in windows of 200 us.

.include fixture.sp

.param range=1
.param window={range ? 40u : 200u}
.param start=2u edge=10n

vsupply  vdd   0      {vdd}
vind     vind  0      dc 10m

* ----------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------
.include stages.sp

* ----------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------
.param t1={start + window}      t2={start + 2 * window}  t3={start + 3 * window}
.param t4={start + 4 * window}  t5={start + 5 * window}  t6={start + 6 * window}
.param t7={start + 7 * window}  t8={start + 8 * window}  t9={start + 9 * window}
.param t10={start + 10 * window} t11={start + 11 * window} t12={start + 12 * window}
.csparam stop={start + 13 * window}

* Every edge costs the transient its time points, so the 1 MHz clock
* runs two cycles at the start of each window and rests low between.
* The first rising edge raises the new line and the second drops the old.
vclk     clk   0      pwl(0 0 0.5u 0 {0.5u + edge} {vdd} 1u {vdd} {1u + edge} 0
+                         1.5u 0 {1.5u + edge} {vdd} 2u {vdd} {2u + edge} 0 {window} 0)
+                     td={start} r=0
vreset   rst_n 0      pwl(0 0 1u 0 {1u + edge} {vdd})

* gain code 0 1 2 3 4 5 6 5 4 3 2 1 0, one a window
vgain0   gain0 0      pwl(0 0 {t1} 0 {t1 + edge} {vdd} {t2} {vdd} {t2 + edge} 0
+                         {t3} 0 {t3 + edge} {vdd} {t4} {vdd} {t4 + edge} 0
+                         {t5} 0 {t5 + edge} {vdd} {t6} {vdd} {t6 + edge} 0
+                         {t7} 0 {t7 + edge} {vdd} {t8} {vdd} {t8 + edge} 0
+                         {t9} 0 {t9 + edge} {vdd} {t10} {vdd} {t10 + edge} 0
+                         {t11} 0 {t11 + edge} {vdd} {t12} {vdd} {t12 + edge} 0)
vgain1   gain1 0      pwl(0 0 {t2} 0 {t2 + edge} {vdd} {t4} {vdd} {t4 + edge} 0
+                         {t6} 0 {t6 + edge} {vdd} {t7} {vdd} {t7 + edge} 0
+                         {t9} 0 {t9 + edge} {vdd} {t11} {vdd} {t11 + edge} 0)
vgain2   gain2 0      pwl(0 0 {t4} 0 {t4 + edge} {vdd} {t9} {vdd} {t9 + edge} 0)

* the other range from the change 2 to 1 until the change 1 to 0
vrange   range_sel 0  pwl(0 {range * vdd} {t11} {range * vdd} {t11 + edge} {(1 - range) * vdd}
+                         {t12} {(1 - range) * vdd} {t12 + edge} {range * vdd})

* both loops closed, no power-down and no fast hold
.param hold=0
vloops1  dcoc_sel1 0  {vdd}
vloops0  dcoc_sel0 0  {vdd}
vdown    power_down 0 0
vrestart restart 0    0
vpdhold  pd_hold 0    0

* ----------------------------------------------------------------------
* Control block
* ----------------------------------------------------------------------
.include ctrl_drive.sp

* Operating point
* Plain Newton never finds the extracted stages' operating point, so it is
* skipped. Source stepping alone fails in some mismatch samples of the
* drawn PGA stage, and ngspice then takes a transient operating point
* without an error, so dynamic gmin stepping stays ahead of it.
.options klu noopiter

* The simulator shortens its steps at every clock and select-line edge, so
* a largest step of 1 us moves no departure by more than 0.001 mV against
* one of 200 ns, at three quarters of the cost.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1u $&stop 0 1u
let vod = v(outp) - v(outn)
let supply = v(vdd)
wrdata gain_change.dat vod supply g0 g1 g2 g3 g4 g5 g6 rng
.endc

.end
