* ----------------------------------------------------------------------
* gain_change_mismatch.sp    Worst gain changes with mismatch, 10 mV input DC
* ----------------------------------------------------------------------
* signoff draws one mismatch sample a run. chirlev_ctrl runs in Icarus
* through d_cosim and makes the gain changes that move the output most,
* because each moves it at once by the DC at the PGA input times the
* change in gain. From reset (0 dB, 12.5 kHz range) the codes are
* 6, 5, 6, 0 and 1, one a window, and range_sel leaves its range at the
* last change. chirlev.post reads gain_change_mismatch.dat for each
* change's jump from the output's value at the end of its window, and
* for the time after which the output stays within 15 mV of that value.
* range=0 runs the same sequence on the 1.85 kHz range in longer windows,
* and hold=N starts a fast hold of N clocks at each change, through which
* the clock runs.

.include fixture.sp

.param range=1 hold=0
.param window={range ? 60u : (hold ? 150u : 300u)}
.param cycles={max(2, hold + 2)}
.param t1=2u edge=10n
.param t2={t1 + window}      t3={t1 + 2 * window}  t4={t1 + 3 * window}
.param t5={t1 + 4 * window}
.csparam stop={t5 + window / 2}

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
* in a burst at each change, two cycles or the hold and two more, and
* rests low between. The first rising edge raises the new line and the
* second drops the old. Each window's burst is a source of its own, and
* the five add in series.
vclk1    clk   clk2   pulse(0 {vdd} {t1 + 0.5u} {edge} {edge} {0.5u - edge} 1u {cycles})
vclk2    clk2  clk3   pulse(0 {vdd} {t2 + 0.5u} {edge} {edge} {0.5u - edge} 1u {cycles})
vclk3    clk3  clk4   pulse(0 {vdd} {t3 + 0.5u} {edge} {edge} {0.5u - edge} 1u {cycles})
vclk4    clk4  clk5   pulse(0 {vdd} {t4 + 0.5u} {edge} {edge} {0.5u - edge} 1u {cycles})
vclk5    clk5  0      pulse(0 {vdd} {t5 + 0.5u} {edge} {edge} {0.5u - edge} 1u {cycles})
vreset   rst_n 0      pwl(0 0 1u 0 {1u + edge} {vdd})

* gain code 6 5 6 0 1, one a window
vgain0   gain0 0      pwl(0 0 {t2} 0 {t2 + edge} {vdd} {t3} {vdd} {t3 + edge} 0
+                         {t5} 0 {t5 + edge} {vdd})
vgain1   gain1 0      pwl(0 0 {t1} 0 {t1 + edge} {vdd} {t2} {vdd} {t2 + edge} 0
+                         {t3} 0 {t3 + edge} {vdd} {t4} {vdd} {t4 + edge} 0)
vgain2   gain2 0      pwl(0 0 {t1} 0 {t1 + edge} {vdd} {t4} {vdd} {t4 + edge} 0)

* the other range from the change 0 to 1
vrange   range_sel 0  pwl(0 {range * vdd} {t5} {range * vdd} {t5 + edge} {(1 - range) * vdd})

* both loops closed, no power-down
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

* The simulator shortens its steps at every clock and select-line edge,
* so a largest step of 1 us leaves the figures as they are at 200 ns.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1u $&stop 0 1u
let vod = v(outp) - v(outn)
let supply = v(vdd)
wrdata gain_change_mismatch.dat vod supply g0 g1 g2 g3 g4 g5 g6 rng fast
.endc

.end
