* Shaper integrator 2: R3 into C2 || R4, output rises from vref

.subckt integrator2 in out vref ptrim0 ptrim1 vbp vbn vdd vss

* R3, from the same 57.2 k unit as R4 so that R4/R3 = 3 tracks
xr3a in r3a vss sky130_fd_pr__res_high_po w=0.35 l=54.8 $ 7 units, 388 k
xr3b r3a r3b vss sky130_fd_pr__res_high_po w=0.35 l=54.8
xr3c r3b r3c vss sky130_fd_pr__res_high_po w=0.35 l=54.8
xr3d r3c r3d vss sky130_fd_pr__res_high_po w=0.35 l=54.8
xr3e r3d r3e vss sky130_fd_pr__res_high_po w=0.35 l=54.8
xr3f r3e r3f vss sky130_fd_pr__res_high_po w=0.35 l=54.8
xr3g r3f vg vss sky130_fd_pr__res_high_po w=0.35 l=54.8

* C2 || R4, trim units switched at the virtual ground
* ptrim0 switches one unit and ptrim1 two, each 0.12 of C2 at code 1.
xc2 vg drive sky130_fd_pr__cap_mim_m3_1 w=11.43 l=11.43 $ 268 fF, code 0
xct0 ctrim0 drive sky130_fd_pr__cap_mim_m3_1 w=4.13 l=4.13 $ 37 fF, 0.12 of C2 at code 1
xct1a ctrim1 drive sky130_fd_pr__cap_mim_m3_1 w=4.13 l=4.13
xct1b ctrim1 drive sky130_fd_pr__cap_mim_m3_1 w=4.13 l=4.13
xswc0n ctrim0 ptrim0 vg vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ transmission gate, vref spans 0.61 to 1.18 V
xswc0p ctrim0 ptrim0_b vg vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xswc1n ctrim1 ptrim1 vg vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xswc1p ctrim1 ptrim1_b vg vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* An idle unit is shorted to drive, so it holds no charge to dump into vg when
* a code switches it in, and its free plate can never rise above the output.
xswc0d ctrim0 ptrim0_b drive vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, carries no current
xswc1d ctrim1 ptrim1_b drive vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr4a vg r4a vss sky130_fd_pr__res_high_po w=0.35 l=54.8 $ 21 units, 1.17 M, R4 C2 = 0.36 us at code 1
xr4b r4a r4b vss sky130_fd_pr__res_high_po w=0.35 l=54.8
xr4c r4b r4c vss sky130_fd_pr__res_high_po w=0.35 l=54.8
xr4d r4c r4d vss sky130_fd_pr__res_high_po w=0.35 l=54.8
xr4e r4d r4e vss sky130_fd_pr__res_high_po w=0.35 l=54.8
xr4f r4e r4f vss sky130_fd_pr__res_high_po w=0.35 l=54.8
xr4g r4f r4g vss sky130_fd_pr__res_high_po w=0.35 l=54.8
xr4h r4g r4h vss sky130_fd_pr__res_high_po w=0.35 l=54.8
xr4i r4h r4i vss sky130_fd_pr__res_high_po w=0.35 l=54.8
xr4j r4i r4j vss sky130_fd_pr__res_high_po w=0.35 l=54.8
xr4k r4j r4k vss sky130_fd_pr__res_high_po w=0.35 l=54.8
xr4l r4k r4l vss sky130_fd_pr__res_high_po w=0.35 l=54.8
xr4m r4l r4m vss sky130_fd_pr__res_high_po w=0.35 l=54.8
xr4n r4m r4n vss sky130_fd_pr__res_high_po w=0.35 l=54.8
xr4o r4n r4o vss sky130_fd_pr__res_high_po w=0.35 l=54.8
xr4p r4o r4p vss sky130_fd_pr__res_high_po w=0.35 l=54.8
xr4q r4p r4q vss sky130_fd_pr__res_high_po w=0.35 l=54.8
xr4r r4q r4r vss sky130_fd_pr__res_high_po w=0.35 l=54.8
xr4s r4r r4s vss sky130_fd_pr__res_high_po w=0.35 l=54.8
xr4t r4s r4t vss sky130_fd_pr__res_high_po w=0.35 l=54.8
xr4u r4t drive vss sky130_fd_pr__res_high_po w=0.35 l=54.8

* ptrim complements
xinv0n ptrim0_b ptrim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static load
xinv0p ptrim0_b ptrim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinv1n ptrim1_b ptrim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv1p ptrim1_b ptrim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Loop probe link
* The loops testbench opens the loop here by injecting current across the
* link (Tian's method), so it must stay the only path from vg to the gate.
xlink vg inn vss sky130_fd_pr__res_high_po w=2.85 l=0.5 $ 200 ohm, noise negligible

* OTA2 input stage
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 6 uA, keeps 0.24 V across it at every corner
xinn diode inn tail tail sky130_fd_pr__pfet_01v8 w=160 l=0.25 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ standard Vt, 40 um2 for matching, short for a Vsg 0.25 V below the CSA's
xinp first vref tail tail sky130_fd_pr__pfet_01v8 w=160 l=0.25 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
xmd diode diode diode_src vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ lvt, so the drop below still fits under the xcs Vgs
xmm first diode first_src vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xrsd diode_src vss vss sky130_fd_pr__res_high_po w=0.35 l=45 $ 46 k drops 0.14 V, cutting the loads' gm and flicker and setting diode level with first
xrsm first_src vss vss sky130_fd_pr__res_high_po w=0.35 l=45

* Output stage
xcs drive first vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 4 uA, same density as OTA1's, so their systematic offsets largely cancel at out
xsrc drive vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 4 uA

* Miller compensation
xrz first comp vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 k, zero near the output pole
xcc comp drive sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF, 3.5 MHz loop

* Output filter
* The loop is closed at drive, and out follows through 100 k into the 1 pF
* load. The 1.6 MHz pole cuts the noise of OTA2 and R3 above the band, and
* OTA2 never charges the load faster than that resistor lets it.
xriso drive out vss sky130_fd_pr__res_high_po w=0.35 l=99.5 $ 100 k

.ends integrator2
