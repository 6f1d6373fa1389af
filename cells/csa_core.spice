* csa_core: charge-sensitive amplifier, reset, pole-zero copies and injection

.subckt csa_core anode vcsa vcr vgr vbn vbc vbp vtp inj inj_b vdd vss

* folded-cascode amplifier
xin   nfold anode vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.25 nf=8 ad=6.96 as=8.7 pd=2.32 ps=14.9  $ 12 um2, Cgs near Cdet/3, Vsg 0.78 V at ff_hot to 1.02 V at ss_cold
xsink nfold vbn nsink vss sky130_fd_pr__nfet_01v8 w=92 l=2 nf=46 ad=13.3 as=14.0 pd=40 ps=42     $ 46 uA, 46 fingers of the bias diode for a true x46, 184 um2 for flicker
xrs1  nsink nrs vss sky130_fd_pr__res_high_po w=1.41 l=5                                        $ 2 x 1.43 k, 0.13 V: the sink's noise current falls to about that of 2.9 kOhm
xrs2  nrs vss vss sky130_fd_pr__res_high_po w=1.41 l=5
xcas  namp vbc nfold vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58        $ 6 uA, moderate inversion keeps the folding pole high
xload namp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=4 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.7      $ 6 uA, long for output resistance, Vsd,sat near 0.15 V
xlink namp vcsa vss sky130_fd_pr__res_high_po w=2.85 l=0.51                                       $ 200 ohm, where the stability testbench opens the loop; 0.51 so the drawn body keeps 0.35 um

* feedback
xcf   anode vcsa sky130_fd_pr__cap_mim_m3_1 w=3.34 l=3.34                                         $ 24.36 fF, so that with its wiring it is a 24th of the drawn pole-zero array
xrst  anode vgr vcsa vcsa sky130_fd_pr__pfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ 15 um2, W 1 um keeps drain leakage under 0.1 pA at 70 C, body on the source like the copies and the replica

* pole-zero network, 24 unit copies of Cf and of the reset
xcpz1  vcr vcsa sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcpz2  vcr vcsa sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcpz3  vcr vcsa sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcpz4  vcr vcsa sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcpz5  vcr vcsa sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcpz6  vcr vcsa sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcpz7  vcr vcsa sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcpz8  vcr vcsa sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcpz9  vcr vcsa sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcpz10 vcr vcsa sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcpz11 vcr vcsa sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcpz12 vcr vcsa sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcpz13 vcr vcsa sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcpz14 vcr vcsa sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcpz15 vcr vcsa sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcpz16 vcr vcsa sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcpz17 vcr vcsa sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcpz18 vcr vcsa sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcpz19 vcr vcsa sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcpz20 vcr vcsa sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcpz21 vcr vcsa sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcpz22 vcr vcsa sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcpz23 vcr vcsa sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xcpz24 vcr vcsa sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xrpz1  vcr vgr vcsa vcsa sky130_fd_pr__pfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpz2  vcr vgr vcsa vcsa sky130_fd_pr__pfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpz3  vcr vgr vcsa vcsa sky130_fd_pr__pfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpz4  vcr vgr vcsa vcsa sky130_fd_pr__pfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpz5  vcr vgr vcsa vcsa sky130_fd_pr__pfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpz6  vcr vgr vcsa vcsa sky130_fd_pr__pfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpz7  vcr vgr vcsa vcsa sky130_fd_pr__pfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpz8  vcr vgr vcsa vcsa sky130_fd_pr__pfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpz9  vcr vgr vcsa vcsa sky130_fd_pr__pfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpz10 vcr vgr vcsa vcsa sky130_fd_pr__pfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpz11 vcr vgr vcsa vcsa sky130_fd_pr__pfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpz12 vcr vgr vcsa vcsa sky130_fd_pr__pfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpz13 vcr vgr vcsa vcsa sky130_fd_pr__pfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpz14 vcr vgr vcsa vcsa sky130_fd_pr__pfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpz15 vcr vgr vcsa vcsa sky130_fd_pr__pfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpz16 vcr vgr vcsa vcsa sky130_fd_pr__pfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpz17 vcr vgr vcsa vcsa sky130_fd_pr__pfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpz18 vcr vgr vcsa vcsa sky130_fd_pr__pfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpz19 vcr vgr vcsa vcsa sky130_fd_pr__pfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpz20 vcr vgr vcsa vcsa sky130_fd_pr__pfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpz21 vcr vgr vcsa vcsa sky130_fd_pr__pfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpz22 vcr vgr vcsa vcsa sky130_fd_pr__pfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpz23 vcr vgr vcsa vcsa sky130_fd_pr__pfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpz24 vcr vgr vcsa vcsa sky130_fd_pr__pfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* test injection
xcinj anode ninj sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3                                           $ 12.0 fF
xswtp ninj inj vtp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ vtp at most 0.6 V, an NMOS passes it
xswss ninj inj_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends csa_core
