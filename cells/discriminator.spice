* discriminator: two-stage comparator, hit is high while in > vth

.subckt discriminator in vth hit vbp vbn vdda vssa vddd vssd

* input pair, mirror load
* in drives the diode side of the mirror and vth the high-gain side, so the
* pair's Miller capacitance lands on vth, a DC line from the tester, and
* shaper_out sees none near threshold.
xtail tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3 uA
xin mirror in tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=3 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48 $ lvt for tail headroom at vth 0.63 V (ss_cold), 180 um2 for matching
xref stage1 vth tail vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=3 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48 $ same as xin
xdiode mirror mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=14 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ lvt for pair headroom at vbl + 0.55 V (pfet_01v8 needs 0.3 V more), long for low gm
xload stage1 mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=14 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ same as xdiode

* gain stage
xgain stage2 stage1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small load on stage1, trimmed for zero offset
xsink stage2 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5 uA

* hysteresis
* While hit is high, a small current from xhsource goes into stage1. This
* lowers the falling threshold by about 2.7 mV and leaves the rising one alone.
xhsource hsource vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 90 nA
xhswitch stage1 hitb hsource vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch

* output buffer
xinv1n stage3 stage2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, low crowbar current
xinv1p stage3 stage2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ long, low crowbar current
xinv2n hitb stage3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xinv2p hitb stage3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice xinv2n for mobility
xinv3n hit hitb vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, one gate load
xinv3p hit hitb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice xinv3n for mobility

.ends discriminator
