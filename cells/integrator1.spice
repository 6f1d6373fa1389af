* Shaper integrator 1: CR into C1 || R1, output falls from vref

.subckt integrator1 vcr out vref ptrim0 ptrim1 vbp vbn vdd vss

* Rcr, vcr to the virtual ground
xrcra vcr rcra vss sky130_fd_pr__res_high_po w=0.35 l=63.4 $ 8 x 64 k = 512 k, x 611 fF on vcr = 0.31 us, code 0
xrcrb rcra rcrb vss sky130_fd_pr__res_high_po w=0.35 l=63.4
xrcrc rcrb rcrc vss sky130_fd_pr__res_high_po w=0.35 l=63.4
xrcrd rcrc rcrd vss sky130_fd_pr__res_high_po w=0.35 l=63.4
xrcre rcrd rcre vss sky130_fd_pr__res_high_po w=0.35 l=63.4
xrcrf rcre rcrf vss sky130_fd_pr__res_high_po w=0.35 l=63.4
xrcrg rcrf rcrg vss sky130_fd_pr__res_high_po w=0.35 l=63.4
xrcrh rcrg vg vss sky130_fd_pr__res_high_po w=0.35 l=63.4

* Trim
* ptrim0 switches one unit and ptrim1 two on vcr and in C1, so codes 0 to 3
* scale C1 R1 by 0.88, 1.00, 1.12 and 1.24. The core's wiring on vcr dilutes
* the vcr units, which scale the CR pole by 0.89 to 1.22.

* vcr units, returned to vss
* They return to vss rather than vref: vref is a filtered node and OTA1's
* non-inverting input, and a unit on it closes a second loop around OTA1 and
* moves vbl with the signal.
xcv0 vcr vtrim0 sky130_fd_pr__cap_mim_m3_1 w=6.29 l=6.29 $ 83 fF, 0.11 of the 757 fF on vcr at code 1 with the core's wiring
xcv1a vcr vtrim1 sky130_fd_pr__cap_mim_m3_1 w=6.29 l=6.29
xcv1b vcr vtrim1 sky130_fd_pr__cap_mim_m3_1 w=6.29 l=6.29
xswv0 vtrim0 ptrim0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ source on vss, 0.9 to 1.2 kOhm
xswv1 vtrim1 ptrim1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* C1 || R1, units switched at the virtual ground
xc1 vg out sky130_fd_pr__cap_mim_m3_1 w=9.88 l=9.88 $ 201 fF, code 0
xct0 ctrim0 out sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 $ 27 fF, 0.12 of C1 at code 1
xct1a ctrim1 out sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55
xct1b ctrim1 out sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55
xswc0n ctrim0 ptrim0 vg vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ transmission gate, vref spans 0.61 to 1.18 V
xswc0p ctrim0 ptrim0_b vg vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xswc1n ctrim1 ptrim1 vg vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xswc1p ctrim1 ptrim1_b vg vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* An idle unit is shorted to out, so it holds no charge to dump into vg when
* a code switches it in, and its free plate can never rise above the output.
xswc0d ctrim0 ptrim0_b out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, carries no current
xswc1d ctrim1 ptrim1_b out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr1a vg r1a vss sky130_fd_pr__res_high_po w=0.35 l=96.5 $ 16 x 97 k = 1.55 M, R1 C1 = 0.36 us at code 1
xr1b r1a r1b vss sky130_fd_pr__res_high_po w=0.35 l=96.5
xr1c r1b r1c vss sky130_fd_pr__res_high_po w=0.35 l=96.5
xr1d r1c r1d vss sky130_fd_pr__res_high_po w=0.35 l=96.5
xr1e r1d r1e vss sky130_fd_pr__res_high_po w=0.35 l=96.5
xr1f r1e r1f vss sky130_fd_pr__res_high_po w=0.35 l=96.5
xr1g r1f r1g vss sky130_fd_pr__res_high_po w=0.35 l=96.5
xr1h r1g r1h vss sky130_fd_pr__res_high_po w=0.35 l=96.5
xr1i r1h r1i vss sky130_fd_pr__res_high_po w=0.35 l=96.5
xr1j r1i r1j vss sky130_fd_pr__res_high_po w=0.35 l=96.5
xr1k r1j r1k vss sky130_fd_pr__res_high_po w=0.35 l=96.5
xr1l r1k r1l vss sky130_fd_pr__res_high_po w=0.35 l=96.5
xr1m r1l r1m vss sky130_fd_pr__res_high_po w=0.35 l=96.5
xr1n r1m r1n vss sky130_fd_pr__res_high_po w=0.35 l=96.5
xr1o r1n r1o vss sky130_fd_pr__res_high_po w=0.35 l=96.5
xr1p r1o out vss sky130_fd_pr__res_high_po w=0.35 l=96.5

* ptrim complements
xinv0n ptrim0_b ptrim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static load
xinv0p ptrim0_b ptrim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinv1n ptrim1_b ptrim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv1p ptrim1_b ptrim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Loop probe link
* The loops testbench opens the loop here by injecting current across the
* link (Tian's method), so it must stay the only path from vg to the gate.
xlink vg inn vss sky130_fd_pr__res_high_po w=2.85 l=0.5 $ 200 ohm, noise negligible

* OTA1 input stage
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 6 uA, keeps 0.24 V across it at every corner
xinn diode inn tail tail sky130_fd_pr__pfet_01v8 w=160 l=0.25 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ standard Vt, 40 um2 for matching, short for a Vsg 0.25 V below the CSA's
xinp first vref tail tail sky130_fd_pr__pfet_01v8 w=160 l=0.25 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
xmd diode diode diode_src vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ lvt, so the drop below still fits under the xcs Vgs
xmm first diode first_src vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xrsd diode_src vss vss sky130_fd_pr__res_high_po w=0.35 l=45 $ 46 k drops 0.14 V, cutting the loads' gm and flicker and setting diode level with first
xrsm first_src vss vss sky130_fd_pr__res_high_po w=0.35 l=45

* Output stage
xcs out first vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA
xsrc out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2 uA, light load

* Miller compensation
xrz first comp vss sky130_fd_pr__res_high_po w=0.35 l=60 $ 61 k, zero near the output pole, 80 degrees or more
xcc comp out sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99 $ 400 fF

.ends integrator1
