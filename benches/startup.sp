startup: bias and shaper baseline from a dead start
.param ileak=0.4p
.param ptrim=1
.include cells/channel.spice
.include benches/fixture.spice

* every node starts at 0 V and the supply ramps in 10 us
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xrefs iref vth vtp vdd tester_refs vth_level={vdd}
xidle inj inj_b vdd idle_injection
xdet anode 0 detector
xtrim ptrim0 ptrim1 trim_pins
xch anode iref vth vtp vbl shaper_out hit inj inj_b ptrim0 ptrim1 vdd 0 channel_analog
cload shaper_out 0 1p
chit hit 0 2f

.control
set wr_singlescale
set wr_vecnames
op
wrdata startup_op.dat v(shaper_out) v(xch.xbias.ngm)
tran 20n 300u 0 20n uic
wrdata startup.dat v(shaper_out) v(xch.xbias.ngm)
.endc
.end
