noise: equivalent noise charge at the shaper output
.param ileak=20p
.param charge=10000
.param arrival=20u
.param step={charge*1.602177e-19/200f}
* noise generators: 1 MOhm held at 27 C gives 4kTR = 1.657e-14 V2/Hz
.param generator_psd=1.657e-14
.param leak_gain={sqrt(2*1.602177e-19*ileak/generator_psd)}
.param ptrim=1
.include cells/channel.spice
.include benches/fixture.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xrefs iref vth vtp vdda tester_refs vth_level={vdd}
xidle inj inj_b vddd idle_injection
vdrive drive 0 dc 0 ac 1 pwl(0 0 {arrival} 0 {arrival+100n} {-step})
xdet anode drive detector
xtrim ptrim0 ptrim1 trim_pins
xch anode iref vth vtp vbl shaper_out hit inj inj_b ptrim0 ptrim1 vdda 0 vddd 0 channel_analog
cload shaper_out 0 1p
chit hit 0 2f

* detector shot noise, 2qI at the anode
rleak nleak 0 1meg temp=27
gleak anode 0 nleak 0 {leak_gain}

* reset shortfall against 2qI, set after the device check below
rreset nreset 0 1meg temp=27
greset anode 0 nreset 0 0

* single reset device at the channel's operating point
vchk_s chk_s 0 1
vchk_g chk_g 0 dc 0.5 ac 0
vchk_d chk_d 0 0.9
xchk chk_dm chk_g chk_s chk_s sky130_fd_pr__pfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vchk_m chk_dm chk_d 0
hchk chk_out 0 vchk_m 1

.options itl1=2000
.include benches/trim_search.spice

.control
op
let source_level = v(xch.vcsa)
let gate_level = v(xch.vgr)
let drain_level = v(anode)
alter vchk_s dc = $&source_level
alter vchk_g dc = $&gate_level
alter vchk_d dc = $&drain_level
op
let reset_current = abs(i(vchk_m))
set reset_current_value = $&reset_current
noise v(chk_out) vchk_g lin 1 100k 100k
let reset_psd = onoise_spectrum^2
let shot_psd = 2*1.602177e-19*$reset_current_value
let reset_ratio = reset_psd/shot_psd
echo "reset_current_a = $reset_current_value"
echo "reset_noise_ratio = $&reset_ratio"
let shortfall = shot_psd - reset_psd
if shortfall < 0
  let shortfall = 0
end
let reset_gain = sqrt(shortfall/1.657e-14)
alter greset gain = $&reset_gain
echo "reset_added_gain = $&reset_gain"

* one point per summary, so the integrated plot also holds each device's share
noise v(shaper_out) vdrive dec 20 1k 100meg 1
let output_rms = onoise_total
set output_rms_value = $&output_rms
echo "output_noise_v = $output_rms_value"
print all > noise_parts.txt

tran 5n 30u 0 5n
meas tran base avg v(shaper_out) from=15u to=20u
meas tran top max v(shaper_out) from=20u to=30u
let gain = (top-base)/10000
let enc = $output_rms_value/gain
echo "enc_e = $&enc"
echo "gain_v_per_e = $&gain" >> noise_parts.txt
.endc
.end
