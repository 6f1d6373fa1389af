* Shaper integrator 1: CR into C1 || R1, output falls from vref

.subckt integrator1 vcr out vref ptrim0 ptrim1 vbp vbn vdd vss

* Rcr, vcr to the virtual ground
xrcr1 vcr rcr1 vss sky130_fd_pr__res_high_po w=0.35 l=97 $ 8 x 97.5 k = 780 k, Rcr x 611 fF = 0.475 us
xrcr2 rcr1 rcr2 vss sky130_fd_pr__res_high_po w=0.35 l=97
xrcr3 rcr2 rcr3 vss sky130_fd_pr__res_high_po w=0.35 l=97
xrcr4 rcr3 rcr4 vss sky130_fd_pr__res_high_po w=0.35 l=97
xrcr5 rcr4 rcr5 vss sky130_fd_pr__res_high_po w=0.35 l=97
xrcr6 rcr5 rcr6 vss sky130_fd_pr__res_high_po w=0.35 l=97
xrcr7 rcr6 rcr7 vss sky130_fd_pr__res_high_po w=0.35 l=97
xrcr8 rcr7 vg vss sky130_fd_pr__res_high_po w=0.35 l=97

* C1 || R1
xc1 vg out sky130_fd_pr__cap_mim_m3_1 w=12.04 l=12.04 $ 297 fF
xr1a vg r1a vss sky130_fd_pr__res_high_po w=0.35 l=99.5 $ 16 x 100 k = 1.6 M, R1 C1 = 0.475 us
xr1b r1a r1b vss sky130_fd_pr__res_high_po w=0.35 l=99.5
xr1c r1b r1c vss sky130_fd_pr__res_high_po w=0.35 l=99.5
xr1d r1c r1d vss sky130_fd_pr__res_high_po w=0.35 l=99.5
xr1e r1d r1e vss sky130_fd_pr__res_high_po w=0.35 l=99.5
xr1f r1e r1f vss sky130_fd_pr__res_high_po w=0.35 l=99.5
xr1g r1f r1g vss sky130_fd_pr__res_high_po w=0.35 l=99.5
xr1h r1g r1h vss sky130_fd_pr__res_high_po w=0.35 l=99.5
xr1i r1h r1i vss sky130_fd_pr__res_high_po w=0.35 l=99.5
xr1j r1i r1j vss sky130_fd_pr__res_high_po w=0.35 l=99.5
xr1k r1j r1k vss sky130_fd_pr__res_high_po w=0.35 l=99.5
xr1l r1k r1l vss sky130_fd_pr__res_high_po w=0.35 l=99.5
xr1m r1l r1m vss sky130_fd_pr__res_high_po w=0.35 l=99.5
xr1n r1m r1n vss sky130_fd_pr__res_high_po w=0.35 l=99.5
xr1o r1n r1o vss sky130_fd_pr__res_high_po w=0.35 l=99.5
xr1p r1o out vss sky130_fd_pr__res_high_po w=0.35 l=99.5

* Loop probe link
* The loops testbench opens the loop here by injecting current across the
* link (Tian's method), so it must stay the only path from vg to the gate.
xlink vg inn vss sky130_fd_pr__res_high_po w=2.85 l=0.5 $ 200 ohm, noise negligible

* OTA1 input stage
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 6 uA, most of the budget for gm
xinn diode inn tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ near weak inversion, Vsg 0.48 V at tt
xinp first vref tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmd diode diode vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for flicker, lvt to match the xcs Vgs
xmm first diode vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Output stage
xcs out first vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA
xsrc out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2 uA, light load

* Miller compensation
xrz first comp vss sky130_fd_pr__res_high_po w=0.35 l=30 $ 31 k, zero into the left half plane
xcc comp out sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 fF, 10 MHz loop

.ends integrator1
