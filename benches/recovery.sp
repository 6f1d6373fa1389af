recovery: shaper response to twice full scale, 72,000 electrons at the detector input
.param ileak=0.4p
.param charge=36000
.param arrival=20u
.param step={charge*1.602177e-19/200f}
.param ptrim=1
.include cells/channel.spice
.include benches/fixture.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xrefs iref vth vtp vdda tester_refs vth_level={vdd}
xidle inj inj_b vddd idle_injection
vdrive drive 0 pwl(0 0 {arrival} 0 {arrival+100n} {-step})
xdet anode drive detector
xtrim ptrim0 ptrim1 trim_pins
xch anode iref vth vtp vbl shaper_out hit inj inj_b ptrim0 ptrim1 vdda 0 vddd 0 channel_analog
cload shaper_out 0 1p
chit hit 0 2f

.include benches/trim_search.spice

.control
set wr_singlescale
set wr_vecnames
save v(shaper_out) v(xch.vcsa) v(xch.int1_out)

* full scale, whose amplitude sets the 1 % band
tran 5n 30u 0 5n
wrdata recovery_full.dat v(shaper_out)

* twice full scale
alterparam charge = 72000
reset
tran 5n 60u 0 5n
wrdata recovery.dat v(shaper_out) v(xch.vcsa) v(xch.int1_out)
.endc
.end
