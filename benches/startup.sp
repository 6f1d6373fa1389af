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
let csa_op = v(xch.vcsa)
tran 20n 300u 0 20n uic
wrdata startup.dat v(shaper_out) v(xch.xbias.ngm)

* The baseline settles long before the amplifier does, so the amplifier's
* distance from its operating point at the end is printed beside the rows.
meas tran csa_end find v(xch.vcsa) at=299u
let csa_offset = abs(csa_end - op1.csa_op)
echo "csa_offset_v = $&csa_offset"
.endc
.end
