* pixel_trim: the pixel's 6-bit threshold trim, an R-2R DAC between the shared
* threshold lines and a unity-gain buffer that drives the discriminator's vth

.subckt pixel_trim vthl vthh code0 code1 code2 code3 code4 code5 vth vbp vbn vdda vssa

* R-2R ladder
* vth = vthl + code/64 (vthh - vthl), code0 the LSB: code 63 stops one LSB
* below vthh. The ladder runs from dac0 (LSB) to dac5 (MSB), whose node is
* the buffer's input. Each 2R leg is two 200 kOhm units and a pair of
* transmission gates, to vthh while its bit is high and to vthl while it is
* low; the termination ends in the same gate, always on, to vthl. Each series
* R ends in an always-on gate of twice the width, so every node still sees
* equal halves of 2R plus one gate whatever the gates' resistance (1 to
* 10 kOhm over the lines' range and the corners). The ladder is monotonic by
* construction up to the matching of its units: a leg only ever moves its
* node towards vthh when its bit rises. It draws at most 0.4 uA from vthh
* (codes 21 and 43), which is 250 kOhm between the lines at the heaviest
* code. Each line sees about 0.1 pF at 100 MHz (switches and the ends of the
* legs' resistors), up to 0.28 pF at 2 MHz (the ladder's own resistors), and
* below 100 kHz the filter's 3 pF through the ladder.
* termination
xrt1  dac0 nt1 vssa sky130_fd_pr__res_high_po w=0.35 l=214                    $ 200 kOhm unit
xrt2  nt1 nt2 vssa sky130_fd_pr__res_high_po w=0.35 l=214
xtgn  nt2 vdda vthl vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ dummy of a leg's gate, always on
xtgp  nt2 vssa vthl vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 0
xr0a  dac0 n0a vssa sky130_fd_pr__res_high_po w=0.35 l=214
xr0b  n0a leg0 vssa sky130_fd_pr__res_high_po w=0.35 l=214
xh0n  leg0 trim0 vthh vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ to vthh while the bit is high
xh0p  leg0 trimb0 vthh vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl0n  leg0 trimb0 vthl vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ to vthl while it is low
xl0p  leg0 trim0 vthl vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs0   dac0 ns0 vssa sky130_fd_pr__res_high_po w=0.35 l=214                     $ series R
xs0n  ns0 vdda dac1 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ half a leg's gate, always on
xs0p  ns0 vssa dac1 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bit 1
xr1a  dac1 n1a vssa sky130_fd_pr__res_high_po w=0.35 l=214
xr1b  n1a leg1 vssa sky130_fd_pr__res_high_po w=0.35 l=214
xh1n  leg1 trim1 vthh vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh1p  leg1 trimb1 vthh vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1n  leg1 trimb1 vthl vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1p  leg1 trim1 vthl vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1   dac1 ns1 vssa sky130_fd_pr__res_high_po w=0.35 l=214
xs1n  ns1 vdda dac2 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1p  ns1 vssa dac2 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bit 2
xr2a  dac2 n2a vssa sky130_fd_pr__res_high_po w=0.35 l=214
xr2b  n2a leg2 vssa sky130_fd_pr__res_high_po w=0.35 l=214
xh2n  leg2 trim2 vthh vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh2p  leg2 trimb2 vthh vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2n  leg2 trimb2 vthl vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2p  leg2 trim2 vthl vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2   dac2 ns2 vssa sky130_fd_pr__res_high_po w=0.35 l=214
xs2n  ns2 vdda dac3 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2p  ns2 vssa dac3 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bit 3
xr3a  dac3 n3a vssa sky130_fd_pr__res_high_po w=0.35 l=214
xr3b  n3a leg3 vssa sky130_fd_pr__res_high_po w=0.35 l=214
xh3n  leg3 trim3 vthh vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh3p  leg3 trimb3 vthh vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl3n  leg3 trimb3 vthl vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl3p  leg3 trim3 vthl vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3   dac3 ns3 vssa sky130_fd_pr__res_high_po w=0.35 l=214
xs3n  ns3 vdda dac4 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3p  ns3 vssa dac4 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bit 4
xr4a  dac4 n4a vssa sky130_fd_pr__res_high_po w=0.35 l=214
xr4b  n4a leg4 vssa sky130_fd_pr__res_high_po w=0.35 l=214
xh4n  leg4 trim4 vthh vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh4p  leg4 trimb4 vthh vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl4n  leg4 trimb4 vthl vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl4p  leg4 trim4 vthl vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4   dac4 ns4 vssa sky130_fd_pr__res_high_po w=0.35 l=214
xs4n  ns4 vdda dac5 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4p  ns4 vssa dac5 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bit 5, the MSB
xr5a  dac5 n5a vssa sky130_fd_pr__res_high_po w=0.35 l=214
xr5b  n5a leg5 vssa sky130_fd_pr__res_high_po w=0.35 l=214
xh5n  leg5 trim5 vthh vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh5p  leg5 trimb5 vthh vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl5n  leg5 trimb5 vthl vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl5p  leg5 trim5 vthl vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bits in the analog domain
* The code arrives from the logic, whose ground bounces by millivolts when
* the hits switch. Each bit enters one minimum inverter on vdda and a second
* one restores it, so the ladder's gates are driven from vdda and vssa alone
* and the bounce must pass two inverters to reach them.
xi0n  trimb0 code0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, static load
xi0p  trimb0 code0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xa0n  trim0 trimb0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa0p  trim0 trimb0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi1n  trimb1 code1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi1p  trimb1 code1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xa1n  trim1 trimb1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa1p  trim1 trimb1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi2n  trimb2 code2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi2p  trimb2 code2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xa2n  trim2 trimb2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa2p  trim2 trimb2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi3n  trimb3 code3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi3p  trimb3 code3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xa3n  trim3 trimb3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa3p  trim3 trimb3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi4n  trimb4 code4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi4p  trimb4 code4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xa4n  trim4 trimb4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa4p  trim4 trimb4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi5n  trimb5 code5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi5p  trimb5 code5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xa5n  trim5 trimb5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa5p  trim5 trimb5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Filter
* The ladder's output resistance is 200 kOhm, so 3 pF to vssa sets a 0.27 MHz
* pole and leaves kT/C = 37 uV rms of the resistors' noise. MIM, over the
* ladder.
xcf1  dac5 vssa sky130_fd_pr__cap_mim_m3_1 w=27 l=27                          $ 1.5 pF
xcf2  dac5 vssa sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* Buffer
* A two-stage amplifier in unity gain: a PMOS pair into a degenerated NMOS
* mirror, and an NMOS shunt on vth fed by a PMOS source. A current into vth
* moves the shunt's gate, which the first stage holds, so the output
* impedance is 1/(gm_shunt gm_pair Zx), Zx being the first stage's output
* node nx: 265 to 390 Ohm up to 2 MHz over the corners and the lines' range.
* Every current is mirrored from vbp, which the pixel's constant-gm generator
* sets (vbn is not needed here): 2 units in the tail and 2.5 in the output,
* 3.6 to 3.7 uA at tt and at most 4.7 uA at ff_hot. The offset is about
* -2.6 mV by design and 2.6 mV rms with mismatch, and is trimmed out with the
* rest; it moves by less than 0.3 mV over the codes and by 0.3 to 0.5 mV from
* 0 to 70 C.
xtail tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16       $ 2 units of the bias block's w=4 l=1
xpa   diode fb tail vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=1.16 ps=11.48  $ inverting input, lvt for headroom at 1.52 V (ff_hot)
xpb   nx dac5 tail vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=1.16 ps=11.48
xmd   diode diode sd vssa sky130_fd_pr__nfet_01v8 w=0.7 l=2 ad=0.203 as=0.203 pd=1.98 ps=1.98          $ small gates for a fast mirror
xrsd  sd vssa vssa sky130_fd_pr__res_high_po w=0.35 l=214                     $ 200 kOhm drops 0.15 to 0.2 V, cutting the mirror's share of the offset
xmm   nx diode sm vssa sky130_fd_pr__nfet_01v8 w=0.7 l=2 ad=0.203 as=0.203 pd=1.98 ps=1.98
xrsm  sm vssa vssa sky130_fd_pr__res_high_po w=0.35 l=214
xout  vth nx vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58             $ shunt, small gate so that nx stays fast
xsrc  vth vbp vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16         $ 2.5 units, the shunt's current and at least 1 uA more into the load

* Loop probe link
* The trim testbench opens the loop here by injecting current across the link
* (Tian's method), so it must stay the only path from vth to the pair.
xlink vth fb vssa sky130_fd_pr__res_high_po w=2.85 l=0.5                      $ 200 ohm, noise negligible

* Output damper
* The discriminator's vth input is 0.4 to 5 pF, so the loop's second pole
* sits on vth. About 1.9 kOhm in series with 20 pF makes vth resistive there
* and places the zero well under the loop's crossover of 13 to 20 MHz, for
* 58 to 61 degrees of margin. lvt MOS capacitors on vssa keep more than 80 %
* of their capacitance down to vth = 0.5 V.
xrd   vth nd vssa sky130_fd_pr__res_high_po w=0.35 l=1                        $ about 1.9 kOhm
xcd1  vssa nd vssa vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58    $ about 2.9 pF each
xcd2  vssa nd vssa vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcd3  vssa nd vssa vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcd4  vssa nd vssa vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcd5  vssa nd vssa vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcd6  vssa nd vssa vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcd7  vssa nd vssa vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends pixel_trim
