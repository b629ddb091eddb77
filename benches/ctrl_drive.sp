* ----------------------------------------------------------------------
* ctrl_drive.sp    chirlev_ctrl in d_cosim driving the select and mode lines
* ----------------------------------------------------------------------
* The including deck supplies clk, rst_n, gain2 to gain0, range_sel,
* dcoc_sel1, dcoc_sel0, power_down and restart, the parameter hold, the
* fast hold in clocks, and pd_hold, which a deck that starts powered down
* keeps high from the operating point until chirlev_ctrl has raised pd.
* Both vectors are listed from their highest bit. d_cosim loads the block
* once, so the deck runs one analysis only. make cosim builds the file.

* hold in six bits
elength5 length5 0    vdd 0  {floor(hold / 32) - 2 * floor(hold / 64)}
elength4 length4 0    vdd 0  {floor(hold / 16) - 2 * floor(hold / 32)}
elength3 length3 0    vdd 0  {floor(hold / 8) - 2 * floor(hold / 16)}
elength2 length2 0    vdd 0  {floor(hold / 4) - 2 * floor(hold / 8)}
elength1 length1 0    vdd 0  {floor(hold / 2) - 2 * floor(hold / 4)}
elength0 length0 0    vdd 0  {hold - 2 * floor(hold / 2)}

.model   tologic  adc_bridge(in_low={vdd / 2} in_high={vdd / 2})
.model   ctrl     d_cosim(simulation="ivlng" sim_args=["$ROOT/build/cosim/ctrl_cosim.vvp"])
abridge  [clk rst_n gain2 gain1 gain0 range_sel dcoc_sel1 dcoc_sel0 power_down restart
+         length5 length4 length3 length2 length1 length0]
+        [dclk drst_n dgain2 dgain1 dgain0 drange_sel dloops1 dloops0 ddown drestart
+         dlength5 dlength4 dlength3 dlength2 dlength1 dlength0] tologic
actrl    [dclk drst_n dgain2 dgain1 dgain0 drange_sel dloops1 dloops0 ddown drestart
+         dlength5 dlength4 dlength3 dlength2 dlength1 dlength0]
+        [dg6 dg5 dg4 dg3 dg2 dg1 dg0_b drng_b ddcoc1_b ddcoc2_b dfast dpd] ctrl

* Logic levels at the supply with 2 ns edges, 1 kOhm drivers. g0, rng,
* dcoc1 and dcoc2 arrive inverted, so that the operating point sees the
* reset state. pd is the higher of the logic's and pd_hold.
.model   toline   dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
.model   toinvert dac_bridge(out_low={vdd} out_high=0 t_rise=2n t_fall=2n)
adriver  [dg1 dg2 dg3 dg4 dg5 dg6 dfast dpd] [gd1 gd2 gd3 gd4 gd5 gd6 fd pdl] toline
ainvert  [dg0_b drng_b ddcoc1_b ddcoc2_b] [gd0 rd dd1 dd2] toinvert
bpd      pdd   0      v = max(v(pdl), v(pd_hold))
rg0      gd0   g0     1k
rg1      gd1   g1     1k
rg2      gd2   g2     1k
rg3      gd3   g3     1k
rg4      gd4   g4     1k
rg5      gd5   g5     1k
rg6      gd6   g6     1k
rrng     rd    rng    1k
rdcoc1   dd1   dcoc1  1k
rdcoc2   dd2   dcoc2  1k
rfast    fd    fast   1k
rpd      pdd   pd     1k
