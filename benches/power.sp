power: idle supply power of the channel
.param ileak=0.4p
.param ptrim=1
.include cells/channel.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
xrefs iref vth vtp vdd tester_refs vth_level={vdd}
xidle inj inj_b vdd idle_injection
xdet anode 0 detector
xtrim ptrim0 ptrim1 trim_pins
xch anode iref vth vtp vbl shaper_out hit inj inj_b ptrim0 ptrim1 vdd 0 channel_analog
cload shaper_out 0 1p
chit hit 0 2f

.control
save i(vdd) v(vdd)
tran 10n 20u 0 10n
meas tran supply_current avg i(vdd) from=10u to=20u
meas tran supply_voltage avg v(vdd) from=10u to=20u
let total_uw = -supply_current*supply_voltage*1e6
echo "total_uw = $&total_uw"
.endc
.end
