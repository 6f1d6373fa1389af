* threshold_dac: global threshold lines vthl and vthh around a baseline replica

.subckt threshold_dac thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr7 irep ibias vthl vthh vbl_ref vdda vssa

* baseline replica, four pixels' vref branches at 32 uA
xrd   irep irep nrd1 vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ the pixel's iref diode
xrrd1 nrd1 nrd2 vssa sky130_fd_pr__res_high_po w=0.35 l=32                                             $ 4 x 32.8 k, as in the pixel
xrrd2 nrd2 nrd3 vssa sky130_fd_pr__res_high_po w=0.35 l=32
xrrd3 nrd3 nrd4 vssa sky130_fd_pr__res_high_po w=0.35 l=32
xrrd4 nrd4 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=32
xrn1  nrep irep nrn1 vssa sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=17.16 ps=21.45          $ the pixel's 8 uA sink, four times
xrrn1 nrn1 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=16
xrn2  nrep irep nrn2 vssa sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=17.16 ps=21.45
xrrn2 nrn2 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=16
xrn3  nrep irep nrn3 vssa sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=17.16 ps=21.45
xrrn3 nrn3 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=16
xrn4  nrep irep nrn4 vssa sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=17.16 ps=21.45
xrrn4 nrn4 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=16
xrp1  nrep nrep vdda vdda sky130_fd_pr__pfet_01v8 w=9.6 l=0.25 nf=2 ad=1.39 as=2.78 pd=10.2 ps=20.4          $ the pixel's diode, four times
xrp2  nrep nrep vdda vdda sky130_fd_pr__pfet_01v8 w=9.6 l=0.25 nf=2 ad=1.39 as=2.78 pd=10.2 ps=20.4
xrp3  nrep nrep vdda vdda sky130_fd_pr__pfet_01v8 w=9.6 l=0.25 nf=2 ad=1.39 as=2.78 pd=10.2 ps=20.4
xrp4  nrep nrep vdda vdda sky130_fd_pr__pfet_01v8 w=9.6 l=0.25 nf=2 ad=1.39 as=2.78 pd=10.2 ps=20.4
xrf1  nrep nrf vssa sky130_fd_pr__res_high_po w=0.35 l=1288                                            $ 2 x 1.2 MOhm, the pixel's 2.4 MOhm
xrf2  nrf vbl_ref vssa sky130_fd_pr__res_high_po w=0.35 l=1288
xcf1  vdda vbl_ref vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6             $ 4 x 3.3 pF, as in the pixel
xcf2  vdda vbl_ref vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xcf3  vdda vbl_ref vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6
xcf4  vdda vbl_ref vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6

* amplifier bias from ibias
xbn   ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ 1 uA, unit of the n bias lines
xbpn  vbp ibias vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16          $ 2 uA
xbp   vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                  $ 2 uA, unit of the p bias lines

* reference current, vdda/5 across 9 units
xda1  vdda nda1 vssa sky130_fd_pr__res_high_po w=0.35 l=400                                            $ 4 + 1 units of 400 k
xda2  nda1 nda2 vssa sky130_fd_pr__res_high_po w=0.35 l=400
xda3  nda2 nda3 vssa sky130_fd_pr__res_high_po w=0.35 l=400
xda4  nda3 nalpha vssa sky130_fd_pr__res_high_po w=0.35 l=400
xdb   nalpha vssa vssa sky130_fd_pr__res_high_po w=0.35 l=400
xcal  vssa nalpha vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.6 ps=40.6            $ 3.3 pF, 0.5 kHz
xat   tail_r vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                $ 2 uA
xaa   diode_r nalpha tail_r tail_r sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ standard Vt, so out_r reaches the follower's gate
xab   out_r inr tail_r tail_r sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xama  diode_r diode_r vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xamb  out_r diode_r vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcr   vssa out_r vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6              $ 0.8 pF, dominant pole
xfol  pref out_r nsense vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58         $ lvt, low gate for out_r
xrr1  nsense nrr1 vssa sky130_fd_pr__res_high_po w=0.35 l=19.5                                          $ R_ref, 9 units of 20.4 k
xrr2  nrr1 nrr2 vssa sky130_fd_pr__res_high_po w=0.35 l=19.5
xrr3  nrr2 nrr3 vssa sky130_fd_pr__res_high_po w=0.35 l=19.5
xrr4  nrr3 nrr4 vssa sky130_fd_pr__res_high_po w=0.35 l=19.5
xrr5  nrr4 nrr5 vssa sky130_fd_pr__res_high_po w=0.35 l=19.5
xrr6  nrr5 nrr6 vssa sky130_fd_pr__res_high_po w=0.35 l=19.5
xrr7  nrr6 nrr7 vssa sky130_fd_pr__res_high_po w=0.35 l=19.5
xrr8  nrr7 nrr8 vssa sky130_fd_pr__res_high_po w=0.35 l=19.5
xrr9  nrr8 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=19.5
xlinkr nsense inr vssa sky130_fd_pr__res_high_po w=2.85 l=0.5                                            $ 200 ohm loop probe link

* reference mirror, 0.1 uA a 2 um finger
* Every mirror is built of identical fingers, all in one width bin of the kit's
* models. Devices of different finger width or bin miss their ratios by up to 40 %.
xpref pref pref vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=4 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38        $ 20 units
xpn   ndac pref vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=4 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06       $ 12 units, 1.2 uA into the DAC diode
xpf   nlsb pref vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74          $ 4 units, 8 LSB into the low-bit diode
xpo   nl pref vdda vdda sky130_fd_pr__pfet_01v8 w=44 l=4 nf=22 ad=6.38 as=6.96 pd=50.38 ps=54.96        $ 22 units, 44 LSB below vbl_ref at code 0

* binary sinks, 50 nA a 1 um finger at vbl_ref
* The sinks all sit at the vthl amplifier's virtual ground, so their drain
* voltage never changes with the code and they need no cascode. The kit's
* corner models shift a device with its total width, so the upper bits repeat
* one 8-finger device and never use a wider one.
xdn1  ndac ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9         $ 24 units, 1.2 uA
xdn2  ndac ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xdn3  ndac ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xk3   nk3 ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9          $ 8 units
xk4a  nk4 ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9          $ 16 units
xk4b  nk4 ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xk5a  nk5 ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9          $ 32 units
xk5b  nk5 ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xk5c  nk5 ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xk5d  nk5 ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xk6a  nk6 ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9          $ 64 units
xk6b  nk6 ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xk6c  nk6 ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xk6d  nk6 ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xk6e  nk6 ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xk6f  nk6 ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xk6g  nk6 ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xk6h  nk6 ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xk7a  nk7 ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9          $ 128 units
xk7b  nk7 ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xk7c  nk7 ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xk7d  nk7 ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xk7e  nk7 ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xk7f  nk7 ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xk7g  nk7 ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xk7h  nk7 ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xk7i  nk7 ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xk7j  nk7 ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xk7k  nk7 ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xk7l  nk7 ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xk7m  nk7 ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xk7n  nk7 ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xk7o  nk7 ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xk7p  nk7 ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
* A 1 um finger alone falls in another width bin, so the three low bits repeat
* one 8 um finger from a diode of their own.
xdla  nlsb nlsb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58             $ 8 units, 0.4 uA
xdlb  nlsb nlsb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdlc  nlsb nlsb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdld  nlsb nlsb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdle  nlsb nlsb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdlf  nlsb nlsb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdlg  nlsb nlsb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdlh  nlsb nlsb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk0   nk0 nlsb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ 1 unit
xk1a  nk1 nlsb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ 2 units
xk1b  nk1 nlsb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk2a  nk2 nlsb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ 4 units
xk2b  nk2 nlsb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk2c  nk2 nlsb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xk2d  nk2 nlsb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs0   nl thr0 nk0 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ long, low leakage when off
xs1   nl thr1 nk1 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2   nl thr2 nk2 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3   nl thr3 nk3 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ width grows with the bit from here, about 5 mV across each
xs4   nl thr4 nk4 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs5   nl thr5 nk5 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs6   nl thr6 nk6 vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xs7   nl thr7 nk7 vssa sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* vthl amplifier, vbl_ref plus the DAC current through one unit
xro   vthl nl vssa sky130_fd_pr__res_high_po w=0.35 l=19.5                                             $ R_o, the unit of R_ref
xcfo  vthl nl sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6                                                  $ 0.5 pF, holds the feedback over the sinks' drain capacitance
xlinkl nl inl vssa sky130_fd_pr__res_high_po w=2.85 l=0.5                                               $ 200 ohm loop probe link
xlt   tail_l vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16        $ 4 uA
xla   diode_l inl tail_l tail_l sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ lvt, vbl_ref reaches 1.17 V at 1.98 V
xlb   first_l vbl_ref tail_l tail_l sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xlma  diode_l diode_l vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlmb  first_l diode_l vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlo   vthl first_l vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74      $ sinks the pixels' trim current, 20 uA at the mirror's density
xls   vthl vbp vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48         $ 20 uA as ten of xbp's fingers, above the 13.5 uA that thr 255 drives into R_o
xrzl  first_l compl vssa sky130_fd_pr__res_high_po w=0.35 l=10                                          $ 11 k, zero near the output pole
xccl  compl vthl sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21                                            $ 1 pF

* vthh amplifier, vthl plus the span through 84/88 of a unit
xspa  nspan ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9        $ 88 units
xspb  nspan ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xspc  nspan ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xspd  nspan ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xspe  nspan ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xspf  nspan ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xspg  nspan ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xsph  nspan ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xspi  nspan ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xspj  nspan ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xspk  nspan ndac vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xssp  nh vdda nspan vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16            $ always on, as the bit switches
xrh   vthh nh vssa sky130_fd_pr__res_high_po w=0.35 l=18.6                                              $ 84/88 of the unit, so the pixels' trim step stays under 1.5 mV at 1.98 V
xcfh  vthh nh sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6                                                  $ 0.5 pF
xlinkh nh inh vssa sky130_fd_pr__res_high_po w=2.85 l=0.5                                               $ 200 ohm loop probe link
xht   tail_h ibias vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16      $ 4 uA, saturated at 0.14 V for vthl 0.57 V
xha   diode_h inh tail_h vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ lvt and wide, vthl falls to 0.57 V
xhb   first_h vthl tail_h vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xhma  diode_h diode_h vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ lvt, leaves the pair room at vthl 1.38 V
xhmb  first_h diode_h vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xho   vthh first_h vdda vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74    $ sources the pixels' trim current, 20 uA at the mirror's density
xhs   vthh ibias vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16           $ 5 uA
xrzh  first_h comph vssa sky130_fd_pr__res_high_po w=0.35 l=10                                          $ 11 k
xcch  comph vthh sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21                                            $ 1 pF

.ends threshold_dac
