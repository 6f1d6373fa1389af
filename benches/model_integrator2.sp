model_integrator2: second integrator and output pole, a small step and two overloads
.param ptrim=1
.param rest=0.9
.param level=-20m
.param overload=0.4
.include benches/fixture.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iiref vdda iref 1u
ciref iref 0 2p
xbias iref vbn_csa vbc vbp_csa vbl vgr vbn vbp vdda 0 bias
xtrim ptrim0 ptrim1 trim_pins

* steps from vbl's rest level, through 1 kOhm
* A source floating on vbl would return the steps' current into the bias
* block and move vbl itself, so the level is taken from an operating point.
vstep nstep 0 pwl(0 {rest} 5u {rest} 5.01u {rest+level} 15u {rest+level} 15.01u {rest}
+ 25u {rest} 25.01u {rest-overload} 35u {rest-overload} 35.01u {rest}
+ 45u {rest} 45.01u {rest+overload} 55u {rest+overload} 55.01u {rest})
rstep nstep int1_out 1k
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
save v(int1_out) v(xint2.drive) v(shaper_out)
tran 2n 65u 0 10n
wrdata model_integrator2.dat v(int1_out) v(xint2.drive) v(shaper_out)
.endc
.end
