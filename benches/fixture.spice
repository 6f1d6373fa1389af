* bench fixture: detector, tester references and static logic levels

* detector, 200 fF, charge through 1 kOhm and leakage {ileak}
* A fall of the drive by Q/200 fF over the 100 ns drift time delivers Q.
.subckt detector anode drive
cdet anode ndet 200f
rsrc ndet drive 1k
ileak anode 0 {ileak}
.ends detector

* tester references through their source impedance
.subckt tester_refs iref vth vtp vdd params: vth_level=1.2 vtp_level=0
iiref vdd iref 1u
ciref iref 0 2p
vvth nvth 0 {vth_level}
rvth nvth vth 10k
vvtp nvtp 0 {vtp_level}
rvtp nvtp vtp 1k
.ends tester_refs

* injection switches held idle
.subckt idle_injection inj inj_b vdd
vlow nlow 0 0
rlow nlow inj 1k
rhigh vdd inj_b 1k
.ends idle_injection

* trim code {ptrim} from the tester through 1 kOhm
.subckt trim_pins ptrim0 ptrim1
vbit0 nbit0 0 {vddd*(ptrim-2*floor(ptrim/2))}
rbit0 nbit0 ptrim0 1k
vbit1 nbit1 0 {vddd*floor(ptrim/2)}
rbit1 nbit1 ptrim1 1k
.ends trim_pins

* a pixel's iref input, as its bias block's diode
.subckt pixel_iref iref vss
xd iref iref n1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1 n1 n2 vss sky130_fd_pr__res_high_po w=0.35 l=32
xr2 n2 n3 vss sky130_fd_pr__res_high_po w=0.35 l=32
xr3 n3 n4 vss sky130_fd_pr__res_high_po w=0.35 l=32
xr4 n4 vss vss sky130_fd_pr__res_high_po w=0.35 l=32
.ends pixel_iref

* a stand-in for a pixel's trim DAC between the threshold lines: 100 kOhm,
* 0.1 pF on each line, and its 3 pF output filter reached through the ladder
* (200 kOhm or more in the cell, 50 kOhm here). The string passes about 0.9 uA
* from vthh into vthl, more than twice the real ladder at its heaviest code,
* and that current would carry part of vthl's top codes, so the threshold DAC's
* own testbench loads the lines with real pixel_trim cells instead.
.subckt pixel_load vthh vthl vss
xr1 vthh n1 vss sky130_fd_pr__res_high_po w=0.35 l=24
xr2 n1 n2 vss sky130_fd_pr__res_high_po w=0.35 l=24
xr3 n2 n3 vss sky130_fd_pr__res_high_po w=0.35 l=24
xr4 n3 vthl vss sky130_fd_pr__res_high_po w=0.35 l=24
xch vthh vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcl vthl vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcf1 n2 vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcf2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
.ends pixel_load
