* cluster: sixteen pixels at 250 um pitch in a 4 x 4 array of 1 x 1 mm, with
* the periphery that they share (threshold_dac and iref_mirror)
*
* Pixel p sits in row floor(p/4) and column p mod 4. Row 0 lies next to the
* periphery, which runs along that edge with the threshold DAC at its centre.
*
* Estimated wire loads. Every line that crosses the cluster is drawn here:
* - The shared lines (vthl, vthh, vtp, the injection line) run as a trunk
*   along the periphery from its centre to the four columns, then up each
*   column past its four pixels. vthl, vthh and vtp are 2 um of metal 3
*   (5.9 Ohm and 37.5 fF every 250 um), the injection line 0.5 um of metal 2
*   (62.5 Ohm and 37.5 fF every 250 um). Each segment is a pi of its
*   resistance and capacitance.
* - A pixel's own lines (its iref copy, six trim bits, enable, hit and the
*   shaper_out monitor) leave the periphery under their column and climb to
*   the pixel: 125 um plus 250 um a row, at 0.15 fF/um, lumped.
* - ptrim0 and ptrim1 reach every pixel along the shared lines' route:
*   4.25 mm at 0.15 fF/um, lumped as 112 fF on the trunk and 150 fF a column.
* No coupling between neighbouring pixels' nodes is modelled: the routes
* above run in their own column, and the anodes' bump pads sit 250 um apart.
* The supplies enter as four nets; their grid's resistance is not modelled.

.subckt cluster vdda vssa vddd vssd
+ anode0 anode1 anode2 anode3 anode4 anode5 anode6 anode7
+ anode8 anode9 anode10 anode11 anode12 anode13 anode14 anode15
+ iref vtp inject
+ thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr7 ptrim0 ptrim1
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5
+ trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim4_5 trim5_0 trim5_1 trim5_2 trim5_3 trim5_4 trim5_5
+ trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim6_5 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4 trim7_5
+ trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim8_5 trim9_0 trim9_1 trim9_2 trim9_3 trim9_4 trim9_5
+ trim10_0 trim10_1 trim10_2 trim10_3 trim10_4 trim10_5 trim11_0 trim11_1 trim11_2 trim11_3 trim11_4 trim11_5
+ trim12_0 trim12_1 trim12_2 trim12_3 trim12_4 trim12_5 trim13_0 trim13_1 trim13_2 trim13_3 trim13_4 trim13_5
+ trim14_0 trim14_1 trim14_2 trim14_3 trim14_4 trim14_5 trim15_0 trim15_1 trim15_2 trim15_3 trim15_4 trim15_5
+ enable0 enable1 enable2 enable3 enable4 enable5 enable6 enable7
+ enable8 enable9 enable10 enable11 enable12 enable13 enable14 enable15
+ hit0 hit1 hit2 hit3 hit4 hit5 hit6 hit7 hit8 hit9 hit10 hit11 hit12 hit13 hit14 hit15
+ shaper_out0 shaper_out1 shaper_out2 shaper_out3 shaper_out4 shaper_out5 shaper_out6 shaper_out7
+ shaper_out8 shaper_out9 shaper_out10 shaper_out11 shaper_out12 shaper_out13 shaper_out14 shaper_out15

* periphery
xmirror iref ir0 ir1 ir2 ir3 ir4 ir5 ir6 ir7 ir8 ir9 ir10 ir11 ir12 ir13 ir14 ir15
+ irep ibias vdda vssa iref_mirror
xdac thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr7 irep ibias vthl vthh vbl_ref vdda vssa threshold_dac

* on-chip decoupling in the periphery: 30 x 3.3 pF of MOS gate between vdda
* and vssa (about 100 pF) and 30 between vddd and vssd (100 pF), 60 x 530 um
* of the periphery's 1000 um length
* The logic's 100 pF holds down the vddd pins' ring when 15 pixels fire
* together. With 50 pF the trim lines followed vssd through their wire
* capacitance, and the trim gates moved vthl 0.26 mV against vssa (ff, 70 C,
* vdda 1.62 V, vddd 1.98 V).
xda0  vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6   $ 3.3 pF
xda1  vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xda2  vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xda3  vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xda4  vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xda5  vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xda6  vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xda7  vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xda8  vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xda9  vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xda10 vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xda11 vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xda12 vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xda13 vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xda14 vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xda15 vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xda16 vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xda17 vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xda18 vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xda19 vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xda20 vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xda21 vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xda22 vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xda23 vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xda24 vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xda25 vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xda26 vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xda27 vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xda28 vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xda29 vssa vdda vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdd0  vssd vddd vssd vssd sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6   $ 3.3 pF
xdd1  vssd vddd vssd vssd sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdd2  vssd vddd vssd vssd sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdd3  vssd vddd vssd vssd sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdd4  vssd vddd vssd vssd sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdd5  vssd vddd vssd vssd sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdd6  vssd vddd vssd vssd sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdd7  vssd vddd vssd vssd sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdd8  vssd vddd vssd vssd sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdd9  vssd vddd vssd vssd sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdd10 vssd vddd vssd vssd sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdd11 vssd vddd vssd vssd sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdd12 vssd vddd vssd vssd sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdd13 vssd vddd vssd vssd sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdd14 vssd vddd vssd vssd sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdd15 vssd vddd vssd vssd sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdd16 vssd vddd vssd vssd sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdd17 vssd vddd vssd vssd sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdd18 vssd vddd vssd vssd sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdd19 vssd vddd vssd vssd sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdd20 vssd vddd vssd vssd sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdd21 vssd vddd vssd vssd sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdd22 vssd vddd vssd vssd sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdd23 vssd vddd vssd vssd sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdd24 vssd vddd vssd vssd sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdd25 vssd vddd vssd vssd sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdd26 vssd vddd vssd vssd sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdd27 vssd vddd vssd vssd sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdd28 vssd vddd vssd vssd sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdd29 vssd vddd vssd vssd sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6

* periphery wires: thr from the sequencer next to the DAC (200 um),
* ptrim's trunk, and vbl_ref, which stays inside the DAC
cw_thr0 thr0 vssd 30f
cw_thr1 thr1 vssd 30f
cw_thr2 thr2 vssd 30f
cw_thr3 thr3 vssd 30f
cw_thr4 thr4 vssd 30f
cw_thr5 thr5 vssd 30f
cw_thr6 thr6 vssd 30f
cw_thr7 thr7 vssd 30f
cw_pt0  ptrim0 vssd 112f
cw_pt1  ptrim1 vssd 112f

* trunks of the shared lines, from the periphery's centre (x = 500 um) to
* the columns at x = 125, 375, 625 and 875 um
xtl_l vthl vthl_c1 vthl_c0 vssa trunk r=2.9 c=18.8f
xtl_r vthl vthl_c2 vthl_c3 vssa trunk r=2.9 c=18.8f
xth_l vthh vthh_c1 vthh_c0 vssa trunk r=2.9 c=18.8f
xth_r vthh vthh_c2 vthh_c3 vssa trunk r=2.9 c=18.8f
xtv_l vtp vtp_c1 vtp_c0 vssa trunk r=2.9 c=18.8f
xtv_r vtp vtp_c2 vtp_c3 vssa trunk r=2.9 c=18.8f
xti_l inject inject_c1 inject_c0 vssd trunk r=31.2 c=18.8f
xti_r inject inject_c2 inject_c3 vssd trunk r=31.2 c=18.8f

* the four columns, pixels p, p + 4, p + 8 and p + 12 from the periphery up
xcol0 vthl_c0 vthh_c0 vtp_c0 inject_c0 ptrim0 ptrim1
+ anode0 ir0 enable0 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 hit0 shaper_out0
+ anode4 ir4 enable4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim4_5 hit4 shaper_out4
+ anode8 ir8 enable8 trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim8_5 hit8 shaper_out8
+ anode12 ir12 enable12 trim12_0 trim12_1 trim12_2 trim12_3 trim12_4 trim12_5 hit12 shaper_out12
+ vdda vssa vddd vssd cluster_column
xcol1 vthl_c1 vthh_c1 vtp_c1 inject_c1 ptrim0 ptrim1
+ anode1 ir1 enable1 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 hit1 shaper_out1
+ anode5 ir5 enable5 trim5_0 trim5_1 trim5_2 trim5_3 trim5_4 trim5_5 hit5 shaper_out5
+ anode9 ir9 enable9 trim9_0 trim9_1 trim9_2 trim9_3 trim9_4 trim9_5 hit9 shaper_out9
+ anode13 ir13 enable13 trim13_0 trim13_1 trim13_2 trim13_3 trim13_4 trim13_5 hit13 shaper_out13
+ vdda vssa vddd vssd cluster_column
xcol2 vthl_c2 vthh_c2 vtp_c2 inject_c2 ptrim0 ptrim1
+ anode2 ir2 enable2 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 hit2 shaper_out2
+ anode6 ir6 enable6 trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim6_5 hit6 shaper_out6
+ anode10 ir10 enable10 trim10_0 trim10_1 trim10_2 trim10_3 trim10_4 trim10_5 hit10 shaper_out10
+ anode14 ir14 enable14 trim14_0 trim14_1 trim14_2 trim14_3 trim14_4 trim14_5 hit14 shaper_out14
+ vdda vssa vddd vssd cluster_column
xcol3 vthl_c3 vthh_c3 vtp_c3 inject_c3 ptrim0 ptrim1
+ anode3 ir3 enable3 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 hit3 shaper_out3
+ anode7 ir7 enable7 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4 trim7_5 hit7 shaper_out7
+ anode11 ir11 enable11 trim11_0 trim11_1 trim11_2 trim11_3 trim11_4 trim11_5 hit11 shaper_out11
+ anode15 ir15 enable15 trim15_0 trim15_1 trim15_2 trim15_3 trim15_4 trim15_5 hit15 shaper_out15
+ vdda vssa vddd vssd cluster_column

.ends cluster


* one column of four pixels with the lines that climb it; row 0 is next to the
* periphery
.subckt cluster_column vthl_b vthh_b vtp_b inject_b ptrim0 ptrim1
+ anode0 iref0 enable0 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 hit0 shaper_out0
+ anode1 iref1 enable1 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 hit1 shaper_out1
+ anode2 iref2 enable2 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 hit2 shaper_out2
+ anode3 iref3 enable3 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 hit3 shaper_out3
+ vdda vssa vddd vssd

xpix0 anode0 iref0 vtp0 inject0 enable0 vthl0 vthh0 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5
+ ptrim0 ptrim1 vbl0 shaper_out0 hit0 vdda vssa vddd vssd pixel
xpix1 anode1 iref1 vtp1 inject1 enable1 vthl1 vthh1 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5
+ ptrim0 ptrim1 vbl1 shaper_out1 hit1 vdda vssa vddd vssd pixel
xpix2 anode2 iref2 vtp2 inject2 enable2 vthl2 vthh2 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5
+ ptrim0 ptrim1 vbl2 shaper_out2 hit2 vdda vssa vddd vssd pixel
xpix3 anode3 iref3 vtp3 inject3 enable3 vthl3 vthh3 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5
+ ptrim0 ptrim1 vbl3 shaper_out3 hit3 vdda vssa vddd vssd pixel

* the fourth pole's 1 pF at each shaper output, on chip
xcs0 shaper_out0 vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4                 $ 1.0 pF
xcs1 shaper_out1 vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcs2 shaper_out2 vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcs3 shaper_out3 vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* risers of the shared lines: 125 um to row 0, then 250 um a row
xrl vthl_b vthl0 vthl1 vthl2 vthl3 vssa riser r=5.9 c=37.5f
xrh vthh_b vthh0 vthh1 vthh2 vthh3 vssa riser r=5.9 c=37.5f
xrv vtp_b vtp0 vtp1 vtp2 vtp3 vssa riser r=5.9 c=37.5f
xri inject_b inject0 inject1 inject2 inject3 vssd riser r=62.5 c=37.5f
cw_pt0 ptrim0 vssd 150f
cw_pt1 ptrim1 vssd 150f

* each pixel's own lines, 125 um plus 250 um a row at 0.15 fF/um
cw_ir0 iref0 vssa 19f
cw_en0 enable0 vssd 19f
cw_t00 trim0_0 vssd 19f
cw_t01 trim0_1 vssd 19f
cw_t02 trim0_2 vssd 19f
cw_t03 trim0_3 vssd 19f
cw_t04 trim0_4 vssd 19f
cw_t05 trim0_5 vssd 19f
cw_h0  hit0 vssd 19f
cw_s0  shaper_out0 vssa 19f
cw_ir1 iref1 vssa 56f
cw_en1 enable1 vssd 56f
cw_t10 trim1_0 vssd 56f
cw_t11 trim1_1 vssd 56f
cw_t12 trim1_2 vssd 56f
cw_t13 trim1_3 vssd 56f
cw_t14 trim1_4 vssd 56f
cw_t15 trim1_5 vssd 56f
cw_h1  hit1 vssd 56f
cw_s1  shaper_out1 vssa 56f
cw_ir2 iref2 vssa 94f
cw_en2 enable2 vssd 94f
cw_t20 trim2_0 vssd 94f
cw_t21 trim2_1 vssd 94f
cw_t22 trim2_2 vssd 94f
cw_t23 trim2_3 vssd 94f
cw_t24 trim2_4 vssd 94f
cw_t25 trim2_5 vssd 94f
cw_h2  hit2 vssd 94f
cw_s2  shaper_out2 vssa 94f
cw_ir3 iref3 vssa 131f
cw_en3 enable3 vssd 131f
cw_t30 trim3_0 vssd 131f
cw_t31 trim3_1 vssd 131f
cw_t32 trim3_2 vssd 131f
cw_t33 trim3_3 vssd 131f
cw_t34 trim3_4 vssd 131f
cw_t35 trim3_5 vssd 131f
cw_h3  hit3 vssd 131f
cw_s3  shaper_out3 vssa 131f

.ends cluster_column


* a line's trunk from the periphery's centre: 125 um to the inner column,
* then 250 um to the outer one, each a pi of estimated wire
.subckt trunk start inner outer vss params: r=1 c=1f
cw1 start vss {c/2}
rw1 start inner {r}
cw2 inner vss {c/2 + c}
rw2 inner outer {2*r}
cw3 outer vss {c}
.ends trunk

* a line's riser up one column: 125 um to row 0, then 250 um a row
.subckt riser base row0 row1 row2 row3 vss params: r=1 c=1f
cw0 base vss {c/4}
rw0 base row0 {r/2}
cw1 row0 vss {c/4 + c/2}
rw1 row0 row1 {r}
cw2 row1 vss {c}
rw2 row1 row2 {r}
cw3 row2 vss {c}
rw3 row2 row3 {r}
cw4 row3 vss {c/2}
.ends riser
