* iref_mirror: sixteen pixel copies of the cluster's iref, plus the DAC's two

.subckt iref_mirror iref out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 irep ibias vdda vssa

* iref input and n copies
xin   iref iref nin1 vssa sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58                $ long, with xrin for a high output resistance
xrin1 nin1 nin2 vssa sky130_fd_pr__res_high_po w=0.35 l=32                                             $ 4 x 32.8 k, as the pixel's input
xrin2 nin2 nin3 vssa sky130_fd_pr__res_high_po w=0.35 l=32
xrin3 nin3 nin4 vssa sky130_fd_pr__res_high_po w=0.35 l=32
xrin4 nin4 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=32
xnr   vpg iref nnr1 vssa sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58                 $ 1 uA into the p reference
xrnr1 nnr1 nnr2 vssa sky130_fd_pr__res_high_po w=0.35 l=32
xrnr2 nnr2 nnr3 vssa sky130_fd_pr__res_high_po w=0.35 l=32
xrnr3 nnr3 nnr4 vssa sky130_fd_pr__res_high_po w=0.35 l=32
xrnr4 nnr4 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=32
xnc   vpc iref nnc1 vssa sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58                 $ 1 uA into the cascode bias
xrnc1 nnc1 nnc2 vssa sky130_fd_pr__res_high_po w=0.35 l=32
xrnc2 nnc2 nnc3 vssa sky130_fd_pr__res_high_po w=0.35 l=32
xrnc3 nnc3 nnc4 vssa sky130_fd_pr__res_high_po w=0.35 l=32
xrnc4 nnc4 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=32

* cascode bias
* The diode matches the cascodes, so every mirror device sees the drop of
* xrc1 to xrc4 (about 0.43 V) across it, the reference's included.
xrc1  vdda nrc1 vssa sky130_fd_pr__res_high_po w=0.35 l=107                                           $ 4 x 107 k
xrc2  nrc1 nrc2 vssa sky130_fd_pr__res_high_po w=0.35 l=107
xrc3  nrc2 nrc3 vssa sky130_fd_pr__res_high_po w=0.35 l=107
xrc4  nrc3 nrc4 vssa sky130_fd_pr__res_high_po w=0.35 l=107
xpcb  vpc vpc nrc4 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ same as the cascodes
xdpc  vdda vpc vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6                 $ 0.8 pF

* p reference, diode through its own cascode
xpr   npr vpg vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58                  $ 16 um2 for matching, Vsg low enough that vpg stays 0.4 V above vssa
xprc  vpg vpc npr vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ lvt, leaves vpc room above the n sink
xdpg  vdda vpg vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6

* pixel copies, 1 uA each
xp0   np0 vpg vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58                  $ same as xpr
xpc0  out0 vpc np0 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ same as xprc
xp1   np1 vpg vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc1  out1 vpc np1 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2   np2 vpg vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc2  out2 vpc np2 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3   np3 vpg vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc3  out3 vpc np3 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp4   np4 vpg vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc4  out4 vpc np4 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp5   np5 vpg vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc5  out5 vpc np5 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp6   np6 vpg vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc6  out6 vpc np6 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp7   np7 vpg vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc7  out7 vpc np7 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp8   np8 vpg vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc8  out8 vpc np8 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp9   np9 vpg vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc9  out9 vpc np9 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp10  np10 vpg vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc10 out10 vpc np10 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp11  np11 vpg vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc11 out11 vpc np11 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp12  np12 vpg vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc12 out12 vpc np12 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp13  np13 vpg vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc13 out13 vpc np13 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp14  np14 vpg vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc14 out14 vpc np14 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp15  np15 vpg vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc15 out15 vpc np15 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* threshold DAC copies, baseline replica and bias
xprep nprep vpg vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcrep irep vpc nprep vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbias npbias vpg vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcbias ibias vpc npbias vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends iref_mirror
