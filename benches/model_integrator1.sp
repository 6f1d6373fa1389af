model_integrator1: first integrator, a 10 mV step at vcr, loaded by the second
.param ptrim=1
.param rest=0.9
.param level=10m
.include benches/fixture.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iiref vdda iref 1u
ciref iref 0 2p
xbias iref vbn_csa vbc vbp_csa vbl vgr vbn vbp vdda 0 bias
xtrim ptrim0 ptrim1 trim_pins

* step from vbl's rest level, through 1 kOhm
* A source floating on vbl would return the step's current into the bias
* block and move vbl itself, so the level is taken from an operating point.
vstep nstep 0 pwl(0 {rest} 5u {rest} 5.01u {rest+level} 15u {rest+level} 15.01u {rest})
rstep nstep vcr 1k
xint1 vcr int1_out vbl ptrim0 ptrim1 vbp vbn vdda 0 integrator1
xint2 int1_out shaper_out vbl ptrim0 ptrim1 vbp vbn vdda 0 integrator2
vvth nvth 0 {rest+0.1}
rvth nvth vth 10k
xdisc shaper_out vth hit vbp vbn vdda 0 vddd 0 discriminator
cload shaper_out 0 1p
chit hit 0 5f

.control
op
let rest_level = v(vbl)
alterparam rest = $&rest_level
reset
set wr_singlescale
set wr_vecnames
save v(vcr) v(int1_out)
tran 2n 25u 0 10n
wrdata model_integrator1.dat v(vcr) v(int1_out)
.endc
.end
