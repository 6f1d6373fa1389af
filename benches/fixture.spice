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
