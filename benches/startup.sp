startup: bias and shaper baseline from a dead start
.param ileak=0.4p
.param ptrim=1
.include cells/channel.spice
.include benches/fixture.spice

* every node starts at 0 V and the supply ramps in 10 us
vdda vdda 0 dc {vdd} pwl(0 0 10u {vdd})
vddd vddd 0 dc {vddd} pwl(0 0 10u {vddd})
xrefs iref vth vtp vdda tester_refs vth_level={vdd}
xidle inj inj_b vddd idle_injection
xdet anode 0 detector
xtrim ptrim0 ptrim1 trim_pins
xch anode iref vth vtp vbl shaper_out hit inj inj_b ptrim0 ptrim1 vdda 0 vddd 0 channel_analog
cload shaper_out 0 1p
chit hit 0 2f

.control
set wr_singlescale
set wr_vecnames
op
wrdata startup_op.dat v(shaper_out) v(xch.xbias.ngm)
tran 20n 300u 0 20n uic
wrdata startup.dat v(shaper_out) v(xch.xbias.ngm)

* The baseline does not show whether the amplifier has come out of its rail,
* so vcsa - anode at the end is printed beside the rows. It is positive once
* the reset conducts forward, and negative while charge is stranded at the input.
meas tran vcsa_end find v(xch.vcsa) at=299u
meas tran anode_end find v(anode) at=299u
let vcsa_anode = vcsa_end - anode_end
echo "vcsa_anode_v = $&vcsa_anode"
.endc
.end
