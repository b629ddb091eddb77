* ----------------------------------------------------------------------
* ctrl_drive.sp    chirlev_ctrl in d_cosim driving the select lines
* ----------------------------------------------------------------------
* The including deck supplies clk, rst_n, gain2 to gain0 and range_sel.
* Both vectors are listed from their highest bit. d_cosim loads the block
* once, so the deck runs one analysis only. make cosim builds the file.

.model   tologic  adc_bridge(in_low={vdd / 2} in_high={vdd / 2})
.model   ctrl     d_cosim(simulation="ivlng" sim_args=["$ROOT/build/cosim/ctrl_cosim.vvp"])
abridge  [clk rst_n gain2 gain1 gain0 range_sel] [dclk drst_n dgain2 dgain1 dgain0 drange_sel] tologic
actrl    [dclk drst_n dgain2 dgain1 dgain0 drange_sel] [dg6 dg5 dg4 dg3 dg2 dg1 dg0_b drng_b] ctrl

* Logic levels at the supply with 2 ns edges, 1 kOhm drivers. g0 and rng
* arrive inverted, so that the operating point sees the reset state.
.model   toline   dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
.model   toinvert dac_bridge(out_low={vdd} out_high=0 t_rise=2n t_fall=2n)
adriver  [dg1 dg2 dg3 dg4 dg5 dg6] [gd1 gd2 gd3 gd4 gd5 gd6] toline
ainvert  [dg0_b drng_b] [gd0 rd] toinvert
rg0      gd0   g0     1k
rg1      gd1   g1     1k
rg2      gd2   g2     1k
rg3      gd3   g3     1k
rg4      gd4   g4     1k
rg5      gd5   g5     1k
rg6      gd6   g6     1k
rrng     rd    rng    1k

* both loops closed, fast and power-down low
vdcoc1   dd1   0      {vdd}
vdcoc2   dd2   0      {vdd}
vfast    fd    0      0
vpd      pdd   0      0
rdcoc1   dd1   dcoc1  1k
rdcoc2   dd2   dcoc2  1k
rfast    fd    fast   1k
rpd      pdd   pd     1k
