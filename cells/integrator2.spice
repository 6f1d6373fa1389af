* Shaper integrator 2: R3 into C2 || R4, output rises from vref

.subckt integrator2 in out vref ptrim0 ptrim1 vbp vbn vdd vss

* R3, from the same 57.2 k unit as R4 so that R4/R3 = 25/7 tracks
xr3a in r3a vss sky130_fd_pr__res_high_po w=0.35 l=56.5 $ 7 units, 400 k
xr3b r3a r3b vss sky130_fd_pr__res_high_po w=0.35 l=56.5
xr3c r3b r3c vss sky130_fd_pr__res_high_po w=0.35 l=56.5
xr3d r3c r3d vss sky130_fd_pr__res_high_po w=0.35 l=56.5
xr3e r3d r3e vss sky130_fd_pr__res_high_po w=0.35 l=56.5
xr3f r3e r3f vss sky130_fd_pr__res_high_po w=0.35 l=56.5
xr3g r3f vg vss sky130_fd_pr__res_high_po w=0.35 l=56.5

* C2 || R4
xc2 vg out sky130_fd_pr__cap_mim_m3_1 w=12.75 l=12.75 $ 333 fF, R4 C2 = 0.475 us
xr4a vg r4a vss sky130_fd_pr__res_high_po w=0.35 l=56.5 $ 25 units, 1.43 M
xr4b r4a r4b vss sky130_fd_pr__res_high_po w=0.35 l=56.5
xr4c r4b r4c vss sky130_fd_pr__res_high_po w=0.35 l=56.5
xr4d r4c r4d vss sky130_fd_pr__res_high_po w=0.35 l=56.5
xr4e r4d r4e vss sky130_fd_pr__res_high_po w=0.35 l=56.5
xr4f r4e r4f vss sky130_fd_pr__res_high_po w=0.35 l=56.5
xr4g r4f r4g vss sky130_fd_pr__res_high_po w=0.35 l=56.5
xr4h r4g r4h vss sky130_fd_pr__res_high_po w=0.35 l=56.5
xr4i r4h r4i vss sky130_fd_pr__res_high_po w=0.35 l=56.5
xr4j r4i r4j vss sky130_fd_pr__res_high_po w=0.35 l=56.5
xr4k r4j r4k vss sky130_fd_pr__res_high_po w=0.35 l=56.5
xr4l r4k r4l vss sky130_fd_pr__res_high_po w=0.35 l=56.5
xr4m r4l r4m vss sky130_fd_pr__res_high_po w=0.35 l=56.5
xr4n r4m r4n vss sky130_fd_pr__res_high_po w=0.35 l=56.5
xr4o r4n r4o vss sky130_fd_pr__res_high_po w=0.35 l=56.5
xr4p r4o r4p vss sky130_fd_pr__res_high_po w=0.35 l=56.5
xr4q r4p r4q vss sky130_fd_pr__res_high_po w=0.35 l=56.5
xr4r r4q r4r vss sky130_fd_pr__res_high_po w=0.35 l=56.5
xr4s r4r r4s vss sky130_fd_pr__res_high_po w=0.35 l=56.5
xr4t r4s r4t vss sky130_fd_pr__res_high_po w=0.35 l=56.5
xr4u r4t r4u vss sky130_fd_pr__res_high_po w=0.35 l=56.5
xr4v r4u r4v vss sky130_fd_pr__res_high_po w=0.35 l=56.5
xr4w r4v r4w vss sky130_fd_pr__res_high_po w=0.35 l=56.5
xr4x r4w r4x vss sky130_fd_pr__res_high_po w=0.35 l=56.5
xr4y r4x out vss sky130_fd_pr__res_high_po w=0.35 l=56.5

* Loop probe link
* The loops testbench opens the loop here by injecting current across the
* link (Tian's method), so it must stay the only path from vg to the gate.
xlink vg inn vss sky130_fd_pr__res_high_po w=2.85 l=0.5 $ 200 ohm, noise negligible

* OTA2 input stage
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 6 uA
xinn diode inn tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ near weak inversion, Vsg 0.48 V at tt
xinp first vref tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmd diode diode vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for flicker, lvt to match the xcs Vgs
xmm first diode vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Output stage
xcs out first vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 4 uA
xsrc out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 4 uA into 1 pF

* Miller compensation
xrz first comp vss sky130_fd_pr__res_high_po w=0.35 l=30 $ 31 k, zero into the left half plane
xcc comp out sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 660 fF, trades loop bandwidth for output noise

.ends integrator2
