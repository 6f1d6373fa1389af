power: idle power of the channel, analog and logic supplies
.param ileak=0.4p
.param ptrim=1
.include cells/channel.spice
.include benches/fixture.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xrefs iref vth vtp vdda tester_refs vth_level={vdd}
xidle inj inj_b vddd idle_injection
xdet anode 0 detector
xtrim ptrim0 ptrim1 trim_pins
xch anode iref vth vtp vbl shaper_out hit inj inj_b ptrim0 ptrim1 vdda 0 vddd 0 channel_analog
cload shaper_out 0 1p
chit hit 0 2f

.control
save i(vdda) v(vdda) i(vddd) v(vddd)
tran 10n 20u 0 10n
meas tran analog_current avg i(vdda) from=10u to=20u
meas tran analog_voltage avg v(vdda) from=10u to=20u
meas tran logic_current avg i(vddd) from=10u to=20u
meas tran logic_voltage avg v(vddd) from=10u to=20u
let analog_uw = -analog_current*analog_voltage*1e6
let logic_uw = -logic_current*logic_voltage*1e6
let total_uw = analog_uw + logic_uw
echo "analog_uw = $&analog_uw"
echo "logic_uw = $&logic_uw"
echo "total_uw = $&total_uw"
.endc
.end
