model_csa: charge amplifier step and return, then a test injection, loaded by the shaper
.param ileak=0.4p
.param charge=10000
.param arrival=20u
.param step={charge*1.602177e-19/200f}
.param ptrim=1
.param vtp_level=0.3
.param inject_start=400u
.param inject_stop=420u
.include cells/channel.spice
.include benches/fixture.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xrefs iref vth vtp vdda tester_refs vth_level={vdd} vtp_level={vtp_level}
vdrive drive 0 pwl(0 0 {arrival} 0 {arrival+100n} {-step})
xdet anode drive detector
xtrim ptrim0 ptrim1 trim_pins
xch anode iref vth vtp vbl shaper_out hit inj inj_b ptrim0 ptrim1 vdda 0 vddd 0 channel_analog
cload shaper_out 0 1p
chit hit 0 2f

* injection switches, break before make, through 1 kOhm
vinj ninj 0 pwl(0 0 {inject_start} 0 {inject_start+2n} {vddd} {inject_stop} {vddd} {inject_stop+2n} 0)
rinj ninj inj 1k
vinjb ninjb 0 pwl(0 {vddd} {inject_start-5n} {vddd} {inject_start-3n} 0 {inject_stop+5n} 0 {inject_stop+7n} {vddd})
rinjb ninjb inj_b 1k

.control
set wr_singlescale
set wr_vecnames
save v(xch.vcsa) v(xch.vcr) v(anode) v(shaper_out)
tran 5n 440u 0 20n
wrdata model_csa.dat v(xch.vcsa) v(xch.vcr) v(shaper_out) v(anode)
.endc
.end
