model_run: the channel model for 10,000 electrons
.param ileak=0.4p
.param charge=10000
.param arrival=20u
.param step={charge*1.602177e-19/200f}
.include benches/fixture.spice
.include model_parameters.spice

vdd vdd 0 {vdd}
vvth nvth 0 {vdd}
rvth nvth vth 10k
vvtp nvtp 0 0
rvtp nvtp vtp 1k
xidle inj inj_b vdd idle_injection
vdrive drive 0 pwl(0 0 {arrival} 0 {arrival+100n} {-step})
xdet anode drive detector
nch anode vtp inj vth shaper_out hit vdd 0 icefield
cload shaper_out 0 1p
chit hit 0 2f

.control
set wr_singlescale
set wr_vecnames
save v(shaper_out)
tran 5n 30u 0 5n
wrdata model_run.dat v(shaper_out)
.endc
.end
