linearity: shaper peak for nine charges from 0 to 36,000 electrons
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
save v(shaper_out) v(xch.vcsa) v(vdda)
set index = 0
foreach charge 0 4500 9000 13500 18000 22500 27000 31500 36000
  alterparam charge = $charge
  reset
  tran 5n 30u 0 5n
  wrdata linearity_{$index}.dat v(shaper_out)
  let next = $index + 1
  set index = $&next
end
meas tran vcsa_max max v(xch.vcsa) from=19u to=30u
meas tran shaper_max max v(shaper_out) from=19u to=30u
let vcsa_headroom = v(vdda)[0]-vcsa_max
let shaper_headroom = v(vdda)[0]-shaper_max
echo "vcsa_headroom_v = $&vcsa_headroom"
echo "shaper_headroom_v = $&shaper_headroom"
.endc
.end
