* ----------------------------------------------------------------------
* biquad_network.sp    Tow-Thomas network, int1 and its range switch
* ----------------------------------------------------------------------

.subckt biquad_network inp inn outp outn s1p s1n o1p o1n s2p s2n s3p s3n o3p o3n rng dcoc1 fast vcm vdd vss

* Retune R4 through lr4 whenever OTA1 changes, because its GBW and input
* capacitance also set Q.
.param lr4 = 76.52

* ----------------------------------------------------------------------
* Side p
* ----------------------------------------------------------------------

* R1, 6.5k, making 7.5k with the mixer's 1k
xr1p inp s1p vss sky130_fd_pr__res_high_po w=1.41 l=27.02

* R4, 17.9k, for Q near 0.7 with OTA1 in place
xr4p o1n s1p vss sky130_fd_pr__res_high_po w=1.41 l={lr4}

* C1, two 1.15p units, small enough that f0 reaches 1.75 MHz with OTA1 in place
xc1p_1 s1p o1n sky130_fd_pr__cap_mim_m3_1 w=23.8 l=23.8
xc1p_2 s1p o1n sky130_fd_pr__cap_mim_m3_1 w=23.8 l=23.8

* R2, three 10k units
xr2p_1 o1p   r2p_1 vss sky130_fd_pr__res_high_po w=1.41 l=42.21
xr2p_2 r2p_1 r2p_2 vss sky130_fd_pr__res_high_po w=1.41 l=42.21
xr2p_3 r2p_2 s2p   vss sky130_fd_pr__res_high_po w=1.41 l=42.21

* C2, two 1.15p units
xc2p_1 s2p outn sky130_fd_pr__cap_mim_m3_1 w=23.8 l=23.8
xc2p_2 s2p outn sky130_fd_pr__cap_mim_m3_1 w=23.8 l=23.8

* R3 crossed, three 10k units
xr3p_1 outn  r3p_1 vss sky130_fd_pr__res_high_po w=1.41 l=42.21
xr3p_2 r3p_1 r3p_2 vss sky130_fd_pr__res_high_po w=1.41 l=42.21
xr3p_3 r3p_2 s1p   vss sky130_fd_pr__res_high_po w=1.41 l=42.21

* Ry1, four 10k units for k1 0.75
* Ry1 enters s1p from o3n like R3, so the loop gain is -k1/(s Cx1 Rx1).
xry1p_1 o3n    ry1p_1 vss sky130_fd_pr__res_high_po w=1.41 l=42.21
xry1p_2 ry1p_1 ry1p_2 vss sky130_fd_pr__res_high_po w=1.41 l=42.21
xry1p_3 ry1p_2 ry1p_3 vss sky130_fd_pr__res_high_po w=1.41 l=42.21
xry1p_4 ry1p_3 s1p    vss sky130_fd_pr__res_high_po w=1.41 l=42.21

* Rx1, 4M set by noise, twenty equal segments as drawn
xrx1p_1    outp     rx1p_1   vss sky130_fd_pr__res_high_po w=0.35 l=200.05
xrx1p_2    rx1p_1   rx1p_2   vss sky130_fd_pr__res_high_po w=0.35 l=200.05
xrx1p_3    rx1p_2   rx1p_3   vss sky130_fd_pr__res_high_po w=0.35 l=200.05
xrx1p_4    rx1p_3   rx1p_4   vss sky130_fd_pr__res_high_po w=0.35 l=200.05
xrx1p_5    rx1p_4   rx1p_5   vss sky130_fd_pr__res_high_po w=0.35 l=200.05
xrx1p_6    rx1p_5   rx1p_6   vss sky130_fd_pr__res_high_po w=0.35 l=200.05
xrx1p_7    rx1p_6   rx1p_7   vss sky130_fd_pr__res_high_po w=0.35 l=200.05
xrx1p_8    rx1p_7   rx1p_8   vss sky130_fd_pr__res_high_po w=0.35 l=200.05
xrx1p_9    rx1p_8   rx1p_9   vss sky130_fd_pr__res_high_po w=0.35 l=200.05
xrx1p_10   rx1p_9   rx1p_10  vss sky130_fd_pr__res_high_po w=0.35 l=200.05
xrx1p_11   rx1p_10  rx1p_11  vss sky130_fd_pr__res_high_po w=0.35 l=200.05
xrx1p_12   rx1p_11  rx1p_12  vss sky130_fd_pr__res_high_po w=0.35 l=200.05
xrx1p_13   rx1p_12  rx1p_13  vss sky130_fd_pr__res_high_po w=0.35 l=200.05
xrx1p_14   rx1p_13  rx1p_14  vss sky130_fd_pr__res_high_po w=0.35 l=200.05
xrx1p_15   rx1p_14  rx1p_15  vss sky130_fd_pr__res_high_po w=0.35 l=200.05
xrx1p_16   rx1p_15  rx1p_16  vss sky130_fd_pr__res_high_po w=0.35 l=200.05
xrx1p_17   rx1p_16  rx1p_17  vss sky130_fd_pr__res_high_po w=0.35 l=200.05
xrx1p_18   rx1p_17  rx1p_18  vss sky130_fd_pr__res_high_po w=0.35 l=200.05
xrx1p_19   rx1p_18  rx1p_19  vss sky130_fd_pr__res_high_po w=0.35 l=200.05
xrx1p_20   rx1p_19  s3p      vss sky130_fd_pr__res_high_po w=0.35 l=200.05

* Cx1a, two 1.29p units
xcx1ap_1 s3p o3n sky130_fd_pr__cap_mim_m3_1 w=25.21 l=25.21
xcx1ap_2 s3p o3n sky130_fd_pr__cap_mim_m3_1 w=25.21 l=25.21

* Cx1b, twelve 1.29p units
xcx1bp_1  cxbp o3n sky130_fd_pr__cap_mim_m3_1 w=25.21 l=25.21
xcx1bp_2  cxbp o3n sky130_fd_pr__cap_mim_m3_1 w=25.21 l=25.21
xcx1bp_3  cxbp o3n sky130_fd_pr__cap_mim_m3_1 w=25.21 l=25.21
xcx1bp_4  cxbp o3n sky130_fd_pr__cap_mim_m3_1 w=25.21 l=25.21
xcx1bp_5  cxbp o3n sky130_fd_pr__cap_mim_m3_1 w=25.21 l=25.21
xcx1bp_6  cxbp o3n sky130_fd_pr__cap_mim_m3_1 w=25.21 l=25.21
xcx1bp_7  cxbp o3n sky130_fd_pr__cap_mim_m3_1 w=25.21 l=25.21
xcx1bp_8  cxbp o3n sky130_fd_pr__cap_mim_m3_1 w=25.21 l=25.21
xcx1bp_9  cxbp o3n sky130_fd_pr__cap_mim_m3_1 w=25.21 l=25.21
xcx1bp_10 cxbp o3n sky130_fd_pr__cap_mim_m3_1 w=25.21 l=25.21
xcx1bp_11 cxbp o3n sky130_fd_pr__cap_mim_m3_1 w=25.21 l=25.21
xcx1bp_12 cxbp o3n sky130_fd_pr__cap_mim_m3_1 w=25.21 l=25.21

* range switch, Ron 310 puts its zero near 33 MHz
* While rng is high the free plate of Cx1b is held at vcm, so reconnection
* moves o3 by only Cx1b/Cx1 times the offset of int1.
xmcx1p cxbp rng_b s3p vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* plate hold, minimum
xmhold1p cxbp rng vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* loop switch, Ron near 1.5k leaves a loop gain of 4e-4 through Rx1 with dcoc1 low
xmloop1p s3p dcoc1_b o3n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* fast switch across segments 1 to 18, 8k to 22k on against the 400k left
xmfast1p outp fast rx1p_18 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------
* Side n
* ----------------------------------------------------------------------

* R1, 6.5k, making 7.5k with the mixer's 1k
xr1n inn s1n vss sky130_fd_pr__res_high_po w=1.41 l=27.02

* R4, 17.9k, for Q near 0.7 with OTA1 in place
xr4n o1p s1n vss sky130_fd_pr__res_high_po w=1.41 l={lr4}

* C1, two 1.15p units, small enough that f0 reaches 1.75 MHz with OTA1 in place
xc1n_1 s1n o1p sky130_fd_pr__cap_mim_m3_1 w=23.8 l=23.8
xc1n_2 s1n o1p sky130_fd_pr__cap_mim_m3_1 w=23.8 l=23.8

* R2, three 10k units
xr2n_1 o1n   r2n_1 vss sky130_fd_pr__res_high_po w=1.41 l=42.21
xr2n_2 r2n_1 r2n_2 vss sky130_fd_pr__res_high_po w=1.41 l=42.21
xr2n_3 r2n_2 s2n   vss sky130_fd_pr__res_high_po w=1.41 l=42.21

* C2, two 1.15p units
xc2n_1 s2n outp sky130_fd_pr__cap_mim_m3_1 w=23.8 l=23.8
xc2n_2 s2n outp sky130_fd_pr__cap_mim_m3_1 w=23.8 l=23.8

* R3 crossed, three 10k units
xr3n_1 outp  r3n_1 vss sky130_fd_pr__res_high_po w=1.41 l=42.21
xr3n_2 r3n_1 r3n_2 vss sky130_fd_pr__res_high_po w=1.41 l=42.21
xr3n_3 r3n_2 s1n   vss sky130_fd_pr__res_high_po w=1.41 l=42.21

* Ry1, four 10k units for k1 0.75
* Ry1 enters s1n from o3p like R3, so the loop gain is -k1/(s Cx1 Rx1).
xry1n_1 o3p    ry1n_1 vss sky130_fd_pr__res_high_po w=1.41 l=42.21
xry1n_2 ry1n_1 ry1n_2 vss sky130_fd_pr__res_high_po w=1.41 l=42.21
xry1n_3 ry1n_2 ry1n_3 vss sky130_fd_pr__res_high_po w=1.41 l=42.21
xry1n_4 ry1n_3 s1n    vss sky130_fd_pr__res_high_po w=1.41 l=42.21

* Rx1, 4M set by noise, twenty equal segments as drawn
xrx1n_1    outn     rx1n_1   vss sky130_fd_pr__res_high_po w=0.35 l=200.05
xrx1n_2    rx1n_1   rx1n_2   vss sky130_fd_pr__res_high_po w=0.35 l=200.05
xrx1n_3    rx1n_2   rx1n_3   vss sky130_fd_pr__res_high_po w=0.35 l=200.05
xrx1n_4    rx1n_3   rx1n_4   vss sky130_fd_pr__res_high_po w=0.35 l=200.05
xrx1n_5    rx1n_4   rx1n_5   vss sky130_fd_pr__res_high_po w=0.35 l=200.05
xrx1n_6    rx1n_5   rx1n_6   vss sky130_fd_pr__res_high_po w=0.35 l=200.05
xrx1n_7    rx1n_6   rx1n_7   vss sky130_fd_pr__res_high_po w=0.35 l=200.05
xrx1n_8    rx1n_7   rx1n_8   vss sky130_fd_pr__res_high_po w=0.35 l=200.05
xrx1n_9    rx1n_8   rx1n_9   vss sky130_fd_pr__res_high_po w=0.35 l=200.05
xrx1n_10   rx1n_9   rx1n_10  vss sky130_fd_pr__res_high_po w=0.35 l=200.05
xrx1n_11   rx1n_10  rx1n_11  vss sky130_fd_pr__res_high_po w=0.35 l=200.05
xrx1n_12   rx1n_11  rx1n_12  vss sky130_fd_pr__res_high_po w=0.35 l=200.05
xrx1n_13   rx1n_12  rx1n_13  vss sky130_fd_pr__res_high_po w=0.35 l=200.05
xrx1n_14   rx1n_13  rx1n_14  vss sky130_fd_pr__res_high_po w=0.35 l=200.05
xrx1n_15   rx1n_14  rx1n_15  vss sky130_fd_pr__res_high_po w=0.35 l=200.05
xrx1n_16   rx1n_15  rx1n_16  vss sky130_fd_pr__res_high_po w=0.35 l=200.05
xrx1n_17   rx1n_16  rx1n_17  vss sky130_fd_pr__res_high_po w=0.35 l=200.05
xrx1n_18   rx1n_17  rx1n_18  vss sky130_fd_pr__res_high_po w=0.35 l=200.05
xrx1n_19   rx1n_18  rx1n_19  vss sky130_fd_pr__res_high_po w=0.35 l=200.05
xrx1n_20   rx1n_19  s3n      vss sky130_fd_pr__res_high_po w=0.35 l=200.05

* Cx1a, two 1.29p units
xcx1an_1 s3n o3p sky130_fd_pr__cap_mim_m3_1 w=25.21 l=25.21
xcx1an_2 s3n o3p sky130_fd_pr__cap_mim_m3_1 w=25.21 l=25.21

* Cx1b, twelve 1.29p units
xcx1bn_1  cxbn o3p sky130_fd_pr__cap_mim_m3_1 w=25.21 l=25.21
xcx1bn_2  cxbn o3p sky130_fd_pr__cap_mim_m3_1 w=25.21 l=25.21
xcx1bn_3  cxbn o3p sky130_fd_pr__cap_mim_m3_1 w=25.21 l=25.21
xcx1bn_4  cxbn o3p sky130_fd_pr__cap_mim_m3_1 w=25.21 l=25.21
xcx1bn_5  cxbn o3p sky130_fd_pr__cap_mim_m3_1 w=25.21 l=25.21
xcx1bn_6  cxbn o3p sky130_fd_pr__cap_mim_m3_1 w=25.21 l=25.21
xcx1bn_7  cxbn o3p sky130_fd_pr__cap_mim_m3_1 w=25.21 l=25.21
xcx1bn_8  cxbn o3p sky130_fd_pr__cap_mim_m3_1 w=25.21 l=25.21
xcx1bn_9  cxbn o3p sky130_fd_pr__cap_mim_m3_1 w=25.21 l=25.21
xcx1bn_10 cxbn o3p sky130_fd_pr__cap_mim_m3_1 w=25.21 l=25.21
xcx1bn_11 cxbn o3p sky130_fd_pr__cap_mim_m3_1 w=25.21 l=25.21
xcx1bn_12 cxbn o3p sky130_fd_pr__cap_mim_m3_1 w=25.21 l=25.21

* range switch, Ron 310 puts its zero near 33 MHz
xmcx1n cxbn rng_b s3n vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* plate hold, minimum
xmhold1n cxbn rng vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* loop switch, Ron near 1.5k leaves a loop gain of 4e-4 through Rx1 with dcoc1 low
xmloop1n s3n dcoc1_b o3p vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* fast switch across segments 1 to 18, 8k to 22k on against the 400k left
xmfast1n outn fast rx1n_18 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------
* Range and loop switch drive
* ----------------------------------------------------------------------

* range inverter, p twice n
xminv_n rng_b rng vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminv_p rng_b rng vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* loop inverter, its pfet 0.5 um long because it is off in power-down with
* dcoc1 high, where a minimum pfet_01v8 leaks 175 nA at ff_hot
xmloopinv1_n dcoc1_b dcoc1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmloopinv1_p dcoc1_b dcoc1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends biquad_network
