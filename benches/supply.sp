supply: shaper response to 10 mV steps of each supply, and the analog supply noise that adds 10 % to the ENC
.param ileak=20p
.param charge=20000
.param arrival=20u
.param step={charge*1.602177e-19/200f}
.param supply_step=10m
.param supply_at=50u
.param logic_at=90u
.param ptrim=1
.include cells/channel.spice
.include benches/fixture.spice

* supplies through 1 Ohm, vdda stepped by 10 mV in 10 ns at 50 us and vddd at 90 us
* The analog resistor is held at 27 C, so its noise density is 4kTR = 1.657e-20 V2/Hz
* at every corner and its share of the output noise gives the supply transfer.
vsupply nsupply 0 dc {vdd} pwl(0 {vdd} {supply_at} {vdd} {supply_at+10n} {vdd+supply_step})
rsupply nsupply vdda 1 temp=27
vlogic nlogic 0 dc {vddd} pwl(0 {vddd} {logic_at} {vddd} {logic_at+10n} {vddd+supply_step})
rlogic nlogic vddd 1 temp=27

xrefs iref vth vtp vdda tester_refs vth_level={vdd}
xidle inj inj_b vddd idle_injection
vdrive drive 0 dc 0 ac 1 pwl(0 0 {arrival} 0 {arrival+100n} {-step})
xdet anode drive detector
xtrim ptrim0 ptrim1 trim_pins
xch anode iref vth vtp vbl shaper_out hit inj inj_b ptrim0 ptrim1 vdda 0 vddd 0 channel_analog
cload shaper_out 0 1p
chit hit 0 2f

* detector shot noise, 2qI at the anode, as in the noise testbench
rleak nleak 0 1meg temp=27
gleak anode 0 nleak 0 {sqrt(2*1.602177e-19*ileak/1.657e-14)}

.options itl1=2000
.include benches/trim_search.spice

.control
set wr_singlescale
set wr_vecnames

* settled baseline shift, from two operating points
op
set baseline_low = $&v(shaper_out)
set supply_low = $&v(vdda)
set source_low = $&v(nsupply)
let source_high = v(nsupply) + 10m
alter vsupply dc = $&source_high
op
let baseline_shift_mv = (v(shaper_out) - $baseline_low)/(v(vdda) - $supply_low)*10
alter vsupply dc = $source_low
echo "baseline_shift_mv = $&baseline_shift_mv"

* channel noise and the supply's share, one point per summary
noise v(shaper_out) vdrive dec 20 1k 100meg 1
let supply_rms = onoise_total_rsupply
let channel_rms = sqrt(onoise_total^2 - onoise_total_rsupply^2)
set supply_rms_value = $&supply_rms
set channel_rms_value = $&channel_rms

* detector charge at 20 us for the gain, supply steps at 50 and 90 us
save v(shaper_out) v(vdda) v(vddd)
tran 5n 130u 0 5n
meas tran charge_base avg v(shaper_out) from=15u to=20u
meas tran charge_top max v(shaper_out) from=20u to=30u
meas tran step_base avg v(shaper_out) from=45u to=50u
meas tran step_top max v(shaper_out) from=50u to=90u
meas tran step_bottom min v(shaper_out) from=50u to=90u
meas tran step_end avg v(shaper_out) from=85u to=90u
meas tran supply_before avg v(vdda) from=45u to=50u
meas tran supply_after avg v(vdda) from=85u to=90u
meas tran logic_base avg v(shaper_out) from=85u to=90u
meas tran logic_top max v(shaper_out) from=90u to=130u
meas tran logic_bottom min v(shaper_out) from=90u to=130u
meas tran logic_before avg v(vddd) from=85u to=90u
meas tran logic_after avg v(vddd) from=125u to=130u
wrdata supply.dat v(shaper_out)

let gain = (charge_top - charge_base)/20000
let excursion = step_top - step_base
if step_base - step_bottom > excursion
  let excursion = step_base - step_bottom
end
let supply_step_e = excursion/gain
let supply_shift_mv = (step_end - step_base)*1e3
let vdd_step_mv = (supply_after - supply_before)*1e3
let logic_excursion = logic_top - logic_base
if logic_base - logic_bottom > logic_excursion
  let logic_excursion = logic_base - logic_bottom
end
let logic_step_e = logic_excursion/gain
let vddd_step_mv = (logic_after - logic_before)*1e3
echo "gain_v_per_e = $&gain"
echo "vdd_step_mv = $&vdd_step_mv"
echo "supply_step_e = $&supply_step_e"
echo "vddd_step_mv = $&vddd_step_mv"
echo "logic_step_e = $&logic_step_e"
echo "supply_shift_mv = $&supply_shift_mv"

* White density on the supply whose share, added in power, raises this run's
* ENC by 10 %. That share is 0.458 (the root of 1.1^2 - 1) of the ENC. This
* ENC leaves out the reset shortfall that the noise testbench adds, so it reads
* about 1 e- low at 20 pA and the density comes out slightly tight.
let enc = $channel_rms_value/gain
let supply_e_per_nv = $supply_rms_value/sqrt(1.657e-20)*1e-9/gain
let supply_noise_nv = sqrt(0.21)*enc/supply_e_per_nv
echo "enc_e = $&enc"
echo "supply_e_per_nv = $&supply_e_per_nv"
echo "supply_noise_nv = $&supply_noise_nv"
.endc
.end
