* bias: constant-gm generator, iref mirrors, vref and vgr replicas

.subckt bias iref vbn_csa vbc vbp_csa vref vgr vbn vbp vdd vss

* constant-gm core, about 1 uA a branch
xgma  vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ unit of the vbn mirrors
xgmb  vbp vbn ngm vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16            $ 4x the unit
xgrs  ngm vss vss sky130_fd_pr__res_high_po w=0.35 l=62                                                $ sets 1 uA
xgpa  vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgpb  vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                $ unit of the vbp mirrors

xdbn  vss vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6                 $ 0.8 pF, holds the lines against the blocks' start-up kicks
xdbp  vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6

* start-up, off once vbn is up
xsup1 nsup vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42          $ weak pull-up, two in series
xsup2 nstart vss nsup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsdn  nstart vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xskick vbp nstart vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* CSA sink bias from iref, filtered
xird  iref iref nird vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58                 $ one finger of the folding sink
xrird1 nird nird1 vss sky130_fd_pr__res_high_po w=0.35 l=32                                            $ 4 x 32.8 k, 46 times the sink's degeneration
xrird2 nird1 nird2 vss sky130_fd_pr__res_high_po w=0.35 l=32
xrird3 nird2 nird3 vss sky130_fd_pr__res_high_po w=0.35 l=32
xrird4 nird3 vss vss sky130_fd_pr__res_high_po w=0.35 l=32
* The mirror multiplies the diode's noise power by 46, so the line is filtered
* at 5 kHz, well below the shaper band. A larger resistor also makes less noise there.
* The filter returns to vdd, so the line starts high at power-up. The input's
* operating point then rises into place, and the reset, which can only charge
* the anode, follows it from below.
xrfn  iref vbn_csa vss sky130_fd_pr__res_high_po w=0.35 l=2577                                         $ 2.4 MOhm
xcfn1 vdd vbn_csa vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6             $ 4 x 3.3 pF
xcfn2 vdd vbn_csa vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xcfn3 vdd vbn_csa vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xcfn4 vdd vbn_csa vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6

* CSA load bias, filtered
xnp1  npl vbn_csa nnp1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ 1 uA, degenerated like the diode
xrnp1 nnp1 nnp2 vss sky130_fd_pr__res_high_po w=0.35 l=32
xrnp2 nnp2 nnp3 vss sky130_fd_pr__res_high_po w=0.35 l=32
xrnp3 nnp3 nnp4 vss sky130_fd_pr__res_high_po w=0.35 l=32
xrnp4 nnp4 vss vss sky130_fd_pr__res_high_po w=0.35 l=32
xpld  npl npl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58                  $ 1/6 of the CSA load
xrfp  npl vbp_csa vss sky130_fd_pr__res_high_po w=0.35 l=2577                                         $ 2.4 MOhm
xcfp1 vdd vbp_csa vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6             $ 2 x 3.3 pF, the load mirror gains only 6
xcfp2 vdd vbp_csa vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6

* cascode bias, 0.3 V across the folding sink
xpbc  nbcr vbp_csa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbc  nbcr nbc vss sky130_fd_pr__res_high_po w=0.35 l=376                                              $ 350 kOhm at 1 uA, room for the sink's degeneration
xnbc  nbc nbc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58            $ cascode density
xrfc  nbcr vbc vss sky130_fd_pr__res_high_po w=0.35 l=2577                                            $ 2.4 MOhm, filtered like vbn_csa
xcbc1 vss vbc vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6                 $ 2 x 3.3 pF
xcbc2 vss vbc vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6

* vref, replica of the CSA input at its current density
* The replica's mismatch sets how far each pixel's baseline drifts from the
* cluster's vbl_ref with temperature, so it runs at twice the first cut's
* width and current (0.45 to 0.25 mV rms from 27 to 70 C over 20 samples).
xnrf  nrf vbn_csa nnrf vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=17.16 ps=21.45    $ 8 uA, eight diode fingers
xrnrf nnrf vss vss sky130_fd_pr__res_high_po w=0.35 l=16                                             $ an eighth of the diode's degeneration
xprf  nrf nrf vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.25 nf=2 ad=1.39 as=2.78 pd=10.2 ps=20.4      $ 1/5 of the input device
* The filter returns to vdd, as the replica diode does, so at power-up vref
* starts near its level instead of at 0 V and the baseline settles sooner.
xrfr  nrf vref vss sky130_fd_pr__res_high_po w=0.35 l=2577                                         $ 2.4 MOhm, vref is the shaper's reference input
xcfr1 vdd vref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6                $ 4 x 3.3 pF
xcfr2 vdd vref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xcfr3 vdd vref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xcfr4 vdd vref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6

* reset gate from a wide replica reset at 100 nA, 5 nA per um as against 0.4 pA in the reset
xpos  nrep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xros  nrep nrf vss sky130_fd_pr__res_high_po w=0.35 l=826                                              $ 0.77 V offset at 1 uA
xnos  nrf vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                  $ takes the offset current back out of the replica node
xcos1 vss nrep vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6                $ 2 x 3.3 pF, the gates of the reset and copies couple vgr into the signal
xcos2 vss nrep vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xrep  vgr vgr nrep nrep sky130_fd_pr__pfet_01v8 w=20 l=15 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.2           $ the reset's length and body tie

* 1 uA divided by 10 in a mirror of one length
xpir  nir1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnir1 nir1 nir1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.2
xnio1 vgr nir1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ 100 nA

* reset hold at power-up
* vgr starts near vdd and the 100 nA sink walks it down at a few mV/us, so the
* reset brings the anode up from below with little current and never past its
* operating point. The resistor leaves vgr free at signal frequencies, so the
* amplifier keeps its speed.
xrhold vgr nhold vss sky130_fd_pr__res_high_po w=0.35 l=1075                                            $ 1 MOhm, three times the replica's own 1/gm
xchold1 vdd nhold vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6             $ 6 x 3.3 pF
xchold2 vdd nhold vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xchold3 vdd nhold vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xchold4 vdd nhold vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xchold5 vdd nhold vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xchold6 vdd nhold vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6

.ends bias
