* ----------------------------------------------------------------------
* pga_network.sp    PGA resistor banks, lead capacitors and DCOC network
* ----------------------------------------------------------------------

.subckt pga_network inp inn outp outn s5p s5n s6p s6n o6p o6n g0 g1 g2 g3 g4 g5 g6 rng dcoc2 fast pd vcm vdd vss

* ----------------------------------------------------------------------
* Side p
* ----------------------------------------------------------------------

* R5, one 20k unit U, with an always-on switch like the U branch of R6 (0.74%)
* Every R6 and Ry2 switch scales its width with its branch conductance, so the
* dummy cancels switch resistance in every gain.
xr5p inp a5p vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xm5p a5p vdd s5p vss sky130_fd_pr__nfet_01v8   w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02

* R6 bank with lead capacitors
* Resize every Cf when the capacitance at s5 is known. Each is set for
* R6 Cf = Cin (R5 || R6 || Ry2) with Cin = 0.8 pF.

* g0, R6 = U/4 from four units in parallel, Cf 246f, switch Ron 37 (0.74%)
xr6p0_1 outn b6p0 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6p0_2 outn b6p0 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6p0_3 outn b6p0 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6p0_4 outn b6p0 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xcfp0   b6p0 outn         sky130_fd_pr__cap_mim_m3_1 w=10.94 l=10.94
xm6p0   b6p0 g0   s5p vss sky130_fd_pr__nfet_01v8    w=26.88 l=0.15 ad=7.795 as=7.795 pd=54.34 ps=54.34

* g1, R6 = U/2 from two units in parallel, Cf 229f, switch Ron 74 (0.74%)
xr6p1_1 outn b6p1 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6p1_2 outn b6p1 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xcfp1   b6p1 outn         sky130_fd_pr__cap_mim_m3_1 w=10.54 l=10.54
xm6p1   b6p1 g1   s5p vss sky130_fd_pr__nfet_01v8    w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46

* g2, R6 = U from one unit, Cf 200f, switch Ron 149 (0.74%)
xr6p2_1 outn b6p2 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xcfp2   b6p2 outn         sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xm6p2   b6p2 g2   s5p vss sky130_fd_pr__nfet_01v8    w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02

* g3, R6 = 2U from two units in series, Cf 160f, switch Ron 311 (0.78%)
xr6p3_1 outn   r6p3_1 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6p3_2 r6p3_1 b6p3   vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xcfp3   b6p3   outn           sky130_fd_pr__cap_mim_m3_1 w=8.79 l=8.79
xm6p3   b6p3   g3     s5p vss sky130_fd_pr__nfet_01v8    w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* g4, R6 = 4U from four units in series, Cf 114f, switch Ron 646 (0.81%)
xr6p4_1 outn   r6p4_1 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6p4_2 r6p4_1 r6p4_2 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6p4_3 r6p4_2 r6p4_3 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6p4_4 r6p4_3 b6p4   vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xcfp4   b6p4   outn           sky130_fd_pr__cap_mim_m3_1 w=7.41 l=7.41
xm6p4   b6p4   g4     s5p vss sky130_fd_pr__nfet_01v8    w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* g5, R6 = 8U from eight units in series, Cf 73f, switch Ron 1.4k (0.88%)
xr6p5_1 outn   r6p5_1 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6p5_2 r6p5_1 r6p5_2 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6p5_3 r6p5_2 r6p5_3 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6p5_4 r6p5_3 r6p5_4 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6p5_5 r6p5_4 r6p5_5 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6p5_6 r6p5_5 r6p5_6 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6p5_7 r6p5_6 r6p5_7 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6p5_8 r6p5_7 b6p5   vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xcfp5   b6p5   outn           sky130_fd_pr__cap_mim_m3_1 w=5.88 l=5.88
xm6p5   b6p5   g5     s5p vss sky130_fd_pr__nfet_01v8    w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* g6, R6 = 16U from sixteen units in series, Cf 42f, switch Ron 3.2k (1.00%)
xr6p6_1  outn    r6p6_1  vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6p6_2  r6p6_1  r6p6_2  vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6p6_3  r6p6_2  r6p6_3  vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6p6_4  r6p6_3  r6p6_4  vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6p6_5  r6p6_4  r6p6_5  vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6p6_6  r6p6_5  r6p6_6  vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6p6_7  r6p6_6  r6p6_7  vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6p6_8  r6p6_7  r6p6_8  vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6p6_9  r6p6_8  r6p6_9  vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6p6_10 r6p6_9  r6p6_10 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6p6_11 r6p6_10 r6p6_11 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6p6_12 r6p6_11 r6p6_12 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6p6_13 r6p6_12 r6p6_13 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6p6_14 r6p6_13 r6p6_14 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6p6_15 r6p6_14 r6p6_15 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6p6_16 r6p6_15 b6p6    vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xcfp6    b6p6    outn            sky130_fd_pr__cap_mim_m3_1 w=4.44 l=4.44
xm6p6    b6p6    select6 s5p vss sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Ry2 bank, k2 2
* Ry2 enters s5p from o6n like R6, so the loop gain is -k2/(s Cx2 Rx2).

* g0, Ry2 = U/8 from eight units in parallel, switch Ron 18 (0.74%)
xry2p0_1 o6n  y2p0 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2p0_2 o6n  y2p0 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2p0_3 o6n  y2p0 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2p0_4 o6n  y2p0 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2p0_5 o6n  y2p0 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2p0_6 o6n  y2p0 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2p0_7 o6n  y2p0 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2p0_8 o6n  y2p0 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xmy2p0   y2p0 g0   s5p vss sky130_fd_pr__nfet_01v8   w=53.76 l=0.15 ad=15.59 as=15.59 pd=108.1 ps=108.1

* g1, Ry2 = U/4 from four units in parallel, switch Ron 37 (0.74%)
xry2p1_1 o6n  y2p1 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2p1_2 o6n  y2p1 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2p1_3 o6n  y2p1 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2p1_4 o6n  y2p1 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xmy2p1   y2p1 g1   s5p vss sky130_fd_pr__nfet_01v8   w=26.88 l=0.15 ad=7.795 as=7.795 pd=54.34 ps=54.34

* g2, Ry2 = U/2 from two units in parallel, switch Ron 74 (0.74%)
xry2p2_1 o6n  y2p2 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2p2_2 o6n  y2p2 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xmy2p2   y2p2 g2   s5p vss sky130_fd_pr__nfet_01v8   w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46

* g3, Ry2 = U from one unit, switch Ron 149 (0.74%)
xry2p3_1 o6n  y2p3 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xmy2p3   y2p3 g3   s5p vss sky130_fd_pr__nfet_01v8   w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02

* g4, Ry2 = 2U from two units in series, switch Ron 311 (0.78%)
xry2p4_1 o6n     ry2p4_1 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2p4_2 ry2p4_1 y2p4    vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xmy2p4   y2p4    g4      s5p vss sky130_fd_pr__nfet_01v8   w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* g5, Ry2 = 4U from four units in series, switch Ron 646 (0.81%)
xry2p5_1 o6n     ry2p5_1 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2p5_2 ry2p5_1 ry2p5_2 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2p5_3 ry2p5_2 ry2p5_3 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2p5_4 ry2p5_3 y2p5    vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xmy2p5   y2p5    g5      s5p vss sky130_fd_pr__nfet_01v8   w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* g6, Ry2 = 8U from eight units in series, switch Ron 1.4k (0.88%)
xry2p6_1 o6n     ry2p6_1 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2p6_2 ry2p6_1 ry2p6_2 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2p6_3 ry2p6_2 ry2p6_3 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2p6_4 ry2p6_3 ry2p6_4 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2p6_5 ry2p6_4 ry2p6_5 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2p6_6 ry2p6_5 ry2p6_6 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2p6_7 ry2p6_6 ry2p6_7 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2p6_8 ry2p6_7 y2p6    vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xmy2p6   y2p6    select6 s5p vss sky130_fd_pr__nfet_01v8   w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Rx2, 8M set by noise, forty equal segments as drawn, each 200.04 um so that
* with its heads the chain keeps the 7.81M of one 8040.1 um strip
xrx2p_1    outp     rx2p_1   vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2p_2    rx2p_1   rx2p_2   vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2p_3    rx2p_2   rx2p_3   vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2p_4    rx2p_3   rx2p_4   vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2p_5    rx2p_4   rx2p_5   vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2p_6    rx2p_5   rx2p_6   vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2p_7    rx2p_6   rx2p_7   vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2p_8    rx2p_7   rx2p_8   vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2p_9    rx2p_8   rx2p_9   vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2p_10   rx2p_9   rx2p_10  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2p_11   rx2p_10  rx2p_11  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2p_12   rx2p_11  rx2p_12  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2p_13   rx2p_12  rx2p_13  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2p_14   rx2p_13  rx2p_14  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2p_15   rx2p_14  rx2p_15  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2p_16   rx2p_15  rx2p_16  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2p_17   rx2p_16  rx2p_17  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2p_18   rx2p_17  rx2p_18  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2p_19   rx2p_18  rx2p_19  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2p_20   rx2p_19  rx2p_20  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2p_21   rx2p_20  rx2p_21  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2p_22   rx2p_21  rx2p_22  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2p_23   rx2p_22  rx2p_23  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2p_24   rx2p_23  rx2p_24  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2p_25   rx2p_24  rx2p_25  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2p_26   rx2p_25  rx2p_26  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2p_27   rx2p_26  rx2p_27  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2p_28   rx2p_27  rx2p_28  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2p_29   rx2p_28  rx2p_29  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2p_30   rx2p_29  rx2p_30  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2p_31   rx2p_30  rx2p_31  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2p_32   rx2p_31  rx2p_32  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2p_33   rx2p_32  rx2p_33  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2p_34   rx2p_33  rx2p_34  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2p_35   rx2p_34  rx2p_35  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2p_36   rx2p_35  rx2p_36  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2p_37   rx2p_36  rx2p_37  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2p_38   rx2p_37  rx2p_38  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2p_39   rx2p_38  rx2p_39  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2p_40   rx2p_39  s6p      vss sky130_fd_pr__res_high_po w=0.35 l=200.04

* Cx2a, two 1.71p units
xcx2ap_1 s6p o6n sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13
xcx2ap_2 s6p o6n sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13

* Cx2b, twelve 1.71p units
xcx2bp_1  cxbp o6n sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13
xcx2bp_2  cxbp o6n sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13
xcx2bp_3  cxbp o6n sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13
xcx2bp_4  cxbp o6n sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13
xcx2bp_5  cxbp o6n sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13
xcx2bp_6  cxbp o6n sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13
xcx2bp_7  cxbp o6n sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13
xcx2bp_8  cxbp o6n sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13
xcx2bp_9  cxbp o6n sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13
xcx2bp_10 cxbp o6n sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13
xcx2bp_11 cxbp o6n sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13
xcx2bp_12 cxbp o6n sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13

* range switch, the int1 switch scaled by Cx2b/Cx1b
* While rng is high the free plate of Cx2b is held at vcm, so reconnection
* moves o6 by only Cx2b/Cx2 times the offset of int2.
xmcx2p cxbp rng_b s6p vss sky130_fd_pr__nfet_01v8 w=4.48 l=0.15 ad=1.299 as=1.299 pd=9.54 ps=9.54

* plate hold, minimum
xmhold2p cxbp rng vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* loop switch, Ron near 1.5k leaves a loop gain of 4e-4 through Rx2 with dcoc2 low
xmloop2p s6p dcoc2_b o6n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* fast switch across segments 1 to 36, 8k to 22k on against the 780k left
xmfast2p outp fast rx2p_36 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output pull-down in power-down, minimum
xmdownp outp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------
* Side n
* ----------------------------------------------------------------------

* R5, one 20k unit U, with an always-on switch like the U branch of R6 (0.74%)
xr5n inn a5n vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xm5n a5n vdd s5n vss sky130_fd_pr__nfet_01v8   w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02

* R6 bank with lead capacitors

* g0, R6 = U/4 from four units in parallel, Cf 246f, switch Ron 37 (0.74%)
xr6n0_1 outp b6n0 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6n0_2 outp b6n0 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6n0_3 outp b6n0 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6n0_4 outp b6n0 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xcfn0   b6n0 outp         sky130_fd_pr__cap_mim_m3_1 w=10.94 l=10.94
xm6n0   b6n0 g0   s5n vss sky130_fd_pr__nfet_01v8    w=26.88 l=0.15 ad=7.795 as=7.795 pd=54.34 ps=54.34

* g1, R6 = U/2 from two units in parallel, Cf 229f, switch Ron 74 (0.74%)
xr6n1_1 outp b6n1 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6n1_2 outp b6n1 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xcfn1   b6n1 outp         sky130_fd_pr__cap_mim_m3_1 w=10.54 l=10.54
xm6n1   b6n1 g1   s5n vss sky130_fd_pr__nfet_01v8    w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46

* g2, R6 = U from one unit, Cf 200f, switch Ron 149 (0.74%)
xr6n2_1 outp b6n2 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xcfn2   b6n2 outp         sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xm6n2   b6n2 g2   s5n vss sky130_fd_pr__nfet_01v8    w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02

* g3, R6 = 2U from two units in series, Cf 160f, switch Ron 311 (0.78%)
xr6n3_1 outp   r6n3_1 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6n3_2 r6n3_1 b6n3   vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xcfn3   b6n3   outp           sky130_fd_pr__cap_mim_m3_1 w=8.79 l=8.79
xm6n3   b6n3   g3     s5n vss sky130_fd_pr__nfet_01v8    w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* g4, R6 = 4U from four units in series, Cf 114f, switch Ron 646 (0.81%)
xr6n4_1 outp   r6n4_1 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6n4_2 r6n4_1 r6n4_2 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6n4_3 r6n4_2 r6n4_3 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6n4_4 r6n4_3 b6n4   vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xcfn4   b6n4   outp           sky130_fd_pr__cap_mim_m3_1 w=7.41 l=7.41
xm6n4   b6n4   g4     s5n vss sky130_fd_pr__nfet_01v8    w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* g5, R6 = 8U from eight units in series, Cf 73f, switch Ron 1.4k (0.88%)
xr6n5_1 outp   r6n5_1 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6n5_2 r6n5_1 r6n5_2 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6n5_3 r6n5_2 r6n5_3 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6n5_4 r6n5_3 r6n5_4 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6n5_5 r6n5_4 r6n5_5 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6n5_6 r6n5_5 r6n5_6 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6n5_7 r6n5_6 r6n5_7 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6n5_8 r6n5_7 b6n5   vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xcfn5   b6n5   outp           sky130_fd_pr__cap_mim_m3_1 w=5.88 l=5.88
xm6n5   b6n5   g5     s5n vss sky130_fd_pr__nfet_01v8    w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* g6, R6 = 16U from sixteen units in series, Cf 42f, switch Ron 3.2k (1.00%)
xr6n6_1  outp    r6n6_1  vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6n6_2  r6n6_1  r6n6_2  vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6n6_3  r6n6_2  r6n6_3  vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6n6_4  r6n6_3  r6n6_4  vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6n6_5  r6n6_4  r6n6_5  vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6n6_6  r6n6_5  r6n6_6  vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6n6_7  r6n6_6  r6n6_7  vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6n6_8  r6n6_7  r6n6_8  vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6n6_9  r6n6_8  r6n6_9  vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6n6_10 r6n6_9  r6n6_10 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6n6_11 r6n6_10 r6n6_11 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6n6_12 r6n6_11 r6n6_12 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6n6_13 r6n6_12 r6n6_13 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6n6_14 r6n6_13 r6n6_14 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6n6_15 r6n6_14 r6n6_15 vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xr6n6_16 r6n6_15 b6n6    vss     sky130_fd_pr__res_high_po  w=1.41 l=85.63
xcfn6    b6n6    outp            sky130_fd_pr__cap_mim_m3_1 w=4.44 l=4.44
xm6n6    b6n6    select6 s5n vss sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Ry2 bank, k2 2
* Ry2 enters s5n from o6p like R6, so the loop gain is -k2/(s Cx2 Rx2).

* g0, Ry2 = U/8 from eight units in parallel, switch Ron 18 (0.74%)
xry2n0_1 o6p  y2n0 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2n0_2 o6p  y2n0 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2n0_3 o6p  y2n0 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2n0_4 o6p  y2n0 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2n0_5 o6p  y2n0 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2n0_6 o6p  y2n0 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2n0_7 o6p  y2n0 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2n0_8 o6p  y2n0 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xmy2n0   y2n0 g0   s5n vss sky130_fd_pr__nfet_01v8   w=53.76 l=0.15 ad=15.59 as=15.59 pd=108.1 ps=108.1

* g1, Ry2 = U/4 from four units in parallel, switch Ron 37 (0.74%)
xry2n1_1 o6p  y2n1 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2n1_2 o6p  y2n1 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2n1_3 o6p  y2n1 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2n1_4 o6p  y2n1 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xmy2n1   y2n1 g1   s5n vss sky130_fd_pr__nfet_01v8   w=26.88 l=0.15 ad=7.795 as=7.795 pd=54.34 ps=54.34

* g2, Ry2 = U/2 from two units in parallel, switch Ron 74 (0.74%)
xry2n2_1 o6p  y2n2 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2n2_2 o6p  y2n2 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xmy2n2   y2n2 g2   s5n vss sky130_fd_pr__nfet_01v8   w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46

* g3, Ry2 = U from one unit, switch Ron 149 (0.74%)
xry2n3_1 o6p  y2n3 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xmy2n3   y2n3 g3   s5n vss sky130_fd_pr__nfet_01v8   w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02

* g4, Ry2 = 2U from two units in series, switch Ron 311 (0.78%)
xry2n4_1 o6p     ry2n4_1 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2n4_2 ry2n4_1 y2n4    vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xmy2n4   y2n4    g4      s5n vss sky130_fd_pr__nfet_01v8   w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* g5, Ry2 = 4U from four units in series, switch Ron 646 (0.81%)
xry2n5_1 o6p     ry2n5_1 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2n5_2 ry2n5_1 ry2n5_2 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2n5_3 ry2n5_2 ry2n5_3 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2n5_4 ry2n5_3 y2n5    vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xmy2n5   y2n5    g5      s5n vss sky130_fd_pr__nfet_01v8   w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* g6, Ry2 = 8U from eight units in series, switch Ron 1.4k (0.88%)
xry2n6_1 o6p     ry2n6_1 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2n6_2 ry2n6_1 ry2n6_2 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2n6_3 ry2n6_2 ry2n6_3 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2n6_4 ry2n6_3 ry2n6_4 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2n6_5 ry2n6_4 ry2n6_5 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2n6_6 ry2n6_5 ry2n6_6 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2n6_7 ry2n6_6 ry2n6_7 vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xry2n6_8 ry2n6_7 y2n6    vss     sky130_fd_pr__res_high_po w=1.41 l=85.63
xmy2n6   y2n6    select6 s5n vss sky130_fd_pr__nfet_01v8   w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Rx2, 8M set by noise, forty equal segments as drawn, each 200.04 um so that
* with its heads the chain keeps the 7.81M of one 8040.1 um strip
xrx2n_1    outn     rx2n_1   vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2n_2    rx2n_1   rx2n_2   vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2n_3    rx2n_2   rx2n_3   vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2n_4    rx2n_3   rx2n_4   vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2n_5    rx2n_4   rx2n_5   vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2n_6    rx2n_5   rx2n_6   vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2n_7    rx2n_6   rx2n_7   vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2n_8    rx2n_7   rx2n_8   vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2n_9    rx2n_8   rx2n_9   vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2n_10   rx2n_9   rx2n_10  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2n_11   rx2n_10  rx2n_11  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2n_12   rx2n_11  rx2n_12  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2n_13   rx2n_12  rx2n_13  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2n_14   rx2n_13  rx2n_14  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2n_15   rx2n_14  rx2n_15  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2n_16   rx2n_15  rx2n_16  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2n_17   rx2n_16  rx2n_17  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2n_18   rx2n_17  rx2n_18  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2n_19   rx2n_18  rx2n_19  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2n_20   rx2n_19  rx2n_20  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2n_21   rx2n_20  rx2n_21  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2n_22   rx2n_21  rx2n_22  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2n_23   rx2n_22  rx2n_23  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2n_24   rx2n_23  rx2n_24  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2n_25   rx2n_24  rx2n_25  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2n_26   rx2n_25  rx2n_26  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2n_27   rx2n_26  rx2n_27  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2n_28   rx2n_27  rx2n_28  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2n_29   rx2n_28  rx2n_29  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2n_30   rx2n_29  rx2n_30  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2n_31   rx2n_30  rx2n_31  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2n_32   rx2n_31  rx2n_32  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2n_33   rx2n_32  rx2n_33  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2n_34   rx2n_33  rx2n_34  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2n_35   rx2n_34  rx2n_35  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2n_36   rx2n_35  rx2n_36  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2n_37   rx2n_36  rx2n_37  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2n_38   rx2n_37  rx2n_38  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2n_39   rx2n_38  rx2n_39  vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrx2n_40   rx2n_39  s6n      vss sky130_fd_pr__res_high_po w=0.35 l=200.04

* Cx2a, two 1.71p units
xcx2an_1 s6n o6p sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13
xcx2an_2 s6n o6p sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13

* Cx2b, twelve 1.71p units
xcx2bn_1  cxbn o6p sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13
xcx2bn_2  cxbn o6p sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13
xcx2bn_3  cxbn o6p sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13
xcx2bn_4  cxbn o6p sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13
xcx2bn_5  cxbn o6p sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13
xcx2bn_6  cxbn o6p sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13
xcx2bn_7  cxbn o6p sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13
xcx2bn_8  cxbn o6p sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13
xcx2bn_9  cxbn o6p sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13
xcx2bn_10 cxbn o6p sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13
xcx2bn_11 cxbn o6p sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13
xcx2bn_12 cxbn o6p sky130_fd_pr__cap_mim_m3_1 w=29.13 l=29.13

* range switch, the int1 switch scaled by Cx2b/Cx1b
xmcx2n cxbn rng_b s6n vss sky130_fd_pr__nfet_01v8 w=4.48 l=0.15 ad=1.299 as=1.299 pd=9.54 ps=9.54

* plate hold, minimum
xmhold2n cxbn rng vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* loop switch, Ron near 1.5k leaves a loop gain of 4e-4 through Rx2 with dcoc2 low
xmloop2n s6n dcoc2_b o6p vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* fast switch across segments 1 to 36, 8k to 22k on against the 780k left
xmfast2n outn fast rx2n_36 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output pull-down in power-down, minimum
xmdownn outn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------
* Select and range logic
* ----------------------------------------------------------------------

* The 16U branch of R6 and Ry2 is also switched on when none of g0 to g5 is
* high, so the PGA loop stays closed for every select word.

* none of g0 to g2, p three times n
xmnora_n0 none012 g0 vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnora_n1 none012 g1 vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnora_n2 none012 g2 vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnora_p0 vdd     g0 nora_1  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmnora_p1 nora_1  g1 nora_2  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmnora_p2 nora_2  g2 none012 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* none of g3 to g5, p three times n
xmnorb_n0 none345 g3 vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnorb_n1 none345 g4 vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnorb_n2 none345 g5 vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnorb_p0 vdd     g3 norb_1  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmnorb_p1 norb_1  g4 norb_2  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmnorb_p2 norb_2  g5 none345 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* select6 is g6 or (none012 and none345), stacked pairs doubled
xmaoi_n0 select6_b none012   aoi_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmaoi_n1 aoi_1     none345   vss   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmaoi_n2 select6_b g6        vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmaoi_p0 aoi_2     none012   vdd   vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmaoi_p1 aoi_2     none345   vdd   vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmaoi_p2 select6_b g6        aoi_2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmsel_n  select6   select6_b vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsel_p  select6   select6_b vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* range inverter, p twice n
xminv_n rng_b rng vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminv_p rng_b rng vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* loop inverter, its pfet 0.5 um long because it is off in power-down with
* dcoc2 high, where a minimum pfet_01v8 leaks 175 nA at ff_hot
xmloopinv2_n dcoc2_b dcoc2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmloopinv2_p dcoc2_b dcoc2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends pga_network
