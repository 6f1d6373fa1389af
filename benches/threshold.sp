threshold: discriminator threshold in electrons, baseline and comparator parts
.param ileak=0.4p
.param charge=10000
.param arrival=20u
.param step={charge*1.602177e-19/200f}
.param ptrim=1
.param vth_level=1.2
.param ramp_high=1.2
.param ramp_low=1.2
.include cells/channel.spice
.include benches/fixture.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iiref vdda iref 1u
ciref iref 0 2p
vvth nvth 0 dc {vth_level} pwl(0 {ramp_high} 5u {ramp_high} 125u {ramp_low} 245u {ramp_high})
rvth nvth vth 10k
vvtp nvtp 0 0
rvtp nvtp vtp 1k
xidle inj inj_b vddd idle_injection
vdrive drive 0 pwl(0 0 {arrival} 0 {arrival+100n} {-step})
xdet anode drive detector
xtrim ptrim0 ptrim1 trim_pins
xch anode iref vth vtp vbl shaper_out hit inj inj_b ptrim0 ptrim1 vdda 0 vddd 0 channel_analog
cload shaper_out 0 1p
chit hit 0 2f

.include benches/trim_search.spice

.control
* baseline against vbl
op
let baseline = v(shaper_out) - v(vbl)
let half_supply = v(vddd)/2
let sweep_high = v(shaper_out) + 0.012
let sweep_low = v(shaper_out) - 0.012
set input_level = "$&v(shaper_out)"
set baseline_v = "$&baseline"
set half_supply_v = "$&half_supply"

* comparator trip, vth falling past the input as a rising pulse would cross it
* A DC sweep solves every point afresh and lands on either side of the
* hysteresis, so vth is ramped instead, with no charge: held 5 us at 12 mV
* above the input, down to 12 mV below and back at 0.2 mV/us. The rising trip
* comes from the way down and the falling one from the way back.
alterparam ramp_high = $&sweep_high
alterparam ramp_low = $&sweep_low
alterparam charge = 0
reset
save v(hit) v(vth)
tran 0.2u 245u
meas tran vth_trip find v(vth) when v(hit)=$half_supply_v rise=1 from=5u
meas tran vth_fall find v(vth) when v(hit)=$half_supply_v fall=1 from=125u
let hysteresis_mv = (vth_fall - vth_trip)*1e3
echo "hysteresis_mv = $&hysteresis_mv"

* a threshold 0.1 V above vbl, referred to the input with the chosen code's gain
let gain = $trim_best_amplitude_v/10000
let comparator = $input_level - vth_trip
let threshold = (0.1 - $baseline_v + comparator)/gain
let baseline_e = $baseline_v/gain
let comparator_e = comparator/gain
let baseline_mv = $baseline_v*1e3
let comparator_mv = comparator*1e3
let gain_uv = gain*1e6
echo "gain_uv_per_e = $&gain_uv"
echo "baseline_mv = $&baseline_mv"
echo "comparator_mv = $&comparator_mv"
echo "baseline_e = $&baseline_e"
echo "comparator_e = $&comparator_e"
echo "threshold_e = $&threshold"
.endc
.end
