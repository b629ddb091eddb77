* ----------------------------------------------------------------------
* ota_core.sp    Two-stage Miller OTA with second-stage CMFB
* ----------------------------------------------------------------------
* The second-stage drains (dp, dn) are ports, so a bench can break every
* loop between them and the output node that the CMFB sense resistors
* share. The mean of the first-stage drains (lsense) and the gates of the
* first-stage loads (lgate) are ports for the same reason. The stages bring
* both pairs out and chirlev ties them.

.subckt ota_core inp inn dp dn outp outn lsense lgate vcm bias vdd vss
+ pair_w=480 pair_l=1 pair_nf=48 tail_n=13
+ load_w=0.42 load_l=4 load_nf=1 sink_w=160 sink_nf=16 load_resistor_w=1.41 load_resistor_l=20.89
+ out_w=160 out_l=4 out_nf=16
+ source_w=104 source_l=1 source_nf=8 comp_w=25 null_l=1.93 common_l=32.06 common_w=26 cmfb_n=3

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------
* 10 uA from the bias block, 1.25 uA/um keeps every mirror in weak inversion
xmb    bias  bias  vdd   vdd   sky130_fd_pr__pfet_01v8 w=8   l=1 nf=1
+ ad=2.4 as=2.4 pd=17 ps=17

* ----------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------
* tail_n times 10 uA, wide so it stays saturated on 0.17 V at ss_cold
xmt    tail  bias  vdd   vdd   sky130_fd_pr__pfet_01v8 w={8*tail_n} l=1 nf={tail_n}
+ ad={2.4*tail_n} as={2.4*tail_n} pd={17*tail_n} ps={17*tail_n}

* pair in its own well at the tail, large against flicker noise and of low
* density for headroom at 0.35 V
xm1    x1    inp   tail  tail  sky130_fd_pr__pfet_01v8 w={pair_w} l={pair_l} nf={pair_nf}
+ ad={0.29*pair_w} as={0.29*pair_w} pd={2*pair_w+0.58*pair_nf} ps={2*pair_w+0.58*pair_nf}
xm2    x2    inn   tail  tail  sky130_fd_pr__pfet_01v8 w={pair_w} l={pair_l} nf={pair_nf}
+ ad={0.29*pair_w} as={0.29*pair_w} pd={2*pair_w+0.58*pair_nf} ps={2*pair_w+0.58*pair_nf}

* ----------------------------------------------------------------------
* First-stage loads
* ----------------------------------------------------------------------
* Two loads share the pair current, both gated by the mean of the drains,
* which sets the first-stage common mode. The NMOS loads m3 and m4 give
* high gain but add their flicker noise in full. The resistors rl1 and rl2
* into the common sink md give a gain of only about 8, but md's noise is
* common mode. Low-noise instances put most current through the sink,
* high-gain ones make the resistors long and md a minimum device.
xm3    x1    lgate vss   vss   sky130_fd_pr__nfet_01v8 w={load_w} l={load_l} nf={load_nf}
+ ad={0.29*load_w} as={0.29*load_w} pd={2*load_w+0.58*load_nf} ps={2*load_w+0.58*load_nf}
xm4    x2    lgate vss   vss   sky130_fd_pr__nfet_01v8 w={load_w} l={load_l} nf={load_nf}
+ ad={0.29*load_w} as={0.29*load_w} pd={2*load_w+0.58*load_nf} ps={2*load_w+0.58*load_nf}

* 5.1 kOhm each by default, 0.3 V at the sink current
xrl1   x1    sink  vss   sky130_fd_pr__res_high_po w={load_resistor_w} l={load_resistor_l}
xrl2   x2    sink  vss   sky130_fd_pr__res_high_po w={load_resistor_w} l={load_resistor_l}
xmd    sink  lgate vss   vss   sky130_fd_pr__nfet_01v8 w={sink_w} l={load_l} nf={sink_nf}
+ ad={0.29*sink_w} as={0.29*sink_w} pd={2*sink_w+0.58*sink_nf} ps={2*sink_w+0.58*sink_nf}

* 32 kOhm each by default, a compromise between first-stage gain and the
* common-mode pole that the loads' gates make with it, bypassed by lead
* capacitors that keep that local loop stable
xrc1   x1    lsense vss  sky130_fd_pr__res_high_po w=0.35 l={common_l}
xrc2   x2    lsense vss  sky130_fd_pr__res_high_po w=0.35 l={common_l}
xcl1   lsense x1   sky130_fd_pr__cap_mim_m3_1 w={common_w} l={common_w}
xcl2   lsense x2   sky130_fd_pr__cap_mim_m3_1 w={common_w} l={common_w}

* ----------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------
* mirrors of the first-stage loads, out_w/(2 load_w + sink_w) times the
* tail current, so out_l must equal load_l
xm5    dp    x1    vss   vss   sky130_fd_pr__nfet_01v8 w={out_w} l={out_l} nf={out_nf}
+ ad={0.29*out_w} as={0.29*out_w} pd={2*out_w+0.58*out_nf} ps={2*out_w+0.58*out_nf}
xm6    dn    x2    vss   vss   sky130_fd_pr__nfet_01v8 w={out_w} l={out_l} nf={out_nf}
+ ad={0.29*out_w} as={0.29*out_w} pd={2*out_w+0.58*out_nf} ps={2*out_w+0.58*out_nf}

* sources set by the CMFB, 1.25 uA/um at balance as in the bias mirrors,
* which leaves them saturated at ss_cold
xm7    dp    pc    vdd   vdd   sky130_fd_pr__pfet_01v8 w={source_w} l={source_l} nf={source_nf}
+ ad={0.29*source_w} as={0.29*source_w} pd={2*source_w+0.58*source_nf} ps={2*source_w+0.58*source_nf}
xm8    dn    pc    vdd   vdd   sky130_fd_pr__pfet_01v8 w={source_w} l={source_l} nf={source_nf}
+ ad={0.29*source_w} as={0.29*source_w} pd={2*source_w+0.58*source_nf} ps={2*source_w+0.58*source_nf}

* ----------------------------------------------------------------------
* Miller compensation
* ----------------------------------------------------------------------
* nulling resistor a little under 1/gm of the second stage, 360 Ohm by
* default, most of it in the contact heads
xrz1   x1    z1    vss   sky130_fd_pr__res_high_po w=2.85 l={null_l}
xrz2   x2    z2    vss   sky130_fd_pr__res_high_po w=2.85 l={null_l}

* four units a side, because the kit draws MIM capacitors to 30 um at most
xcc1a  z1    dp    sky130_fd_pr__cap_mim_m3_1 w={comp_w} l={comp_w}
xcc1b  z1    dp    sky130_fd_pr__cap_mim_m3_1 w={comp_w} l={comp_w}
xcc1c  z1    dp    sky130_fd_pr__cap_mim_m3_1 w={comp_w} l={comp_w}
xcc1d  z1    dp    sky130_fd_pr__cap_mim_m3_1 w={comp_w} l={comp_w}
xcc2a  z2    dn    sky130_fd_pr__cap_mim_m3_1 w={comp_w} l={comp_w}
xcc2b  z2    dn    sky130_fd_pr__cap_mim_m3_1 w={comp_w} l={comp_w}
xcc2c  z2    dn    sky130_fd_pr__cap_mim_m3_1 w={comp_w} l={comp_w}
xcc2d  z2    dn    sky130_fd_pr__cap_mim_m3_1 w={comp_w} l={comp_w}

* ----------------------------------------------------------------------
* Common-mode feedback
* ----------------------------------------------------------------------
* sense 100 kOhm a side, lead capacitors cancel the pair's gate pole
xrs1   outp  ocm   vss   sky130_fd_pr__res_high_po w=0.35 l=100.95
xrs2   outn  ocm   vss   sky130_fd_pr__res_high_po w=0.35 l=100.95
xcs1   ocm   outp  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcs2   ocm   outn  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* cmfb_n times 20 uA tail, pair in its own well at 0.35 V like the main pair
xmct   ctail bias  vdd   vdd   sky130_fd_pr__pfet_01v8 w={16*cmfb_n} l=1 nf={2*cmfb_n}
+ ad={4.6*cmfb_n} as={4.6*cmfb_n} pd={34*cmfb_n} ps={34*cmfb_n}
xmc1   c1    ocm   ctail ctail sky130_fd_pr__pfet_01v8 w={20*cmfb_n} l=0.5 nf={2*cmfb_n}
+ ad={5.8*cmfb_n} as={5.8*cmfb_n} pd={41*cmfb_n} ps={41*cmfb_n}
xmc2   c2    vcm   ctail ctail sky130_fd_pr__pfet_01v8 w={20*cmfb_n} l=0.5 nf={2*cmfb_n}
+ ad={5.8*cmfb_n} as={5.8*cmfb_n} pd={41*cmfb_n} ps={41*cmfb_n}

* a rising output mean starves c1, which lowers the pull-up current
xmc3   c1    c1    vss   vss   sky130_fd_pr__nfet_01v8 w={2*cmfb_n} l=1 nf={cmfb_n}
+ ad={0.58*cmfb_n} as={0.58*cmfb_n} pd={4.6*cmfb_n} ps={4.6*cmfb_n}
xmc4   c2    c2    vss   vss   sky130_fd_pr__nfet_01v8 w={2*cmfb_n} l=1 nf={cmfb_n}
+ ad={0.58*cmfb_n} as={0.58*cmfb_n} pd={4.6*cmfb_n} ps={4.6*cmfb_n}
xmc5   pc    c1    vss   vss   sky130_fd_pr__nfet_01v8 w={2*cmfb_n} l=1 nf={cmfb_n}
+ ad={0.58*cmfb_n} as={0.58*cmfb_n} pd={4.6*cmfb_n} ps={4.6*cmfb_n}

* source_w/(8 cmfb_n) times this diode's current goes to each output
xmc6   pc    pc    vdd   vdd   sky130_fd_pr__pfet_01v8 w={8*cmfb_n} l={source_l} nf={cmfb_n}
+ ad={2.4*cmfb_n} as={2.4*cmfb_n} pd={17*cmfb_n} ps={17*cmfb_n}

.ends ota_core
