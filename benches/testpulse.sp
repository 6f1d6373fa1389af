testpulse: injected against detector charge, 36,000 electrons each
.param ileak=0.4p
.param charge=36000
.param arrival=20u
.param step={charge*1.602177e-19/200f}
.param detector_on=1
.param inject_on=0
.param vtp_level=0.5
.param ptrim=1
.include cells/channel.spice
.include cells/injection_driver.spice
.include benches/fixture.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xrefs iref vth vtp vdda tester_refs vth_level={vdd} vtp_level={vtp_level}
vdrive drive 0 pwl(0 0 {arrival} 0 {arrival+100n} {-step*detector_on})
xdet anode drive detector

* 64 cycles of the 10 MHz clock, so the falling edge is at the arrival time
vinject ninject 0 pwl(0 0 13.6u 0 13.605u {vddd*inject_on} {arrival} {vddd*inject_on} {arrival+5n} 0)
rinject ninject inject 1k
xdrv inject inj inj_b vddd 0 injection_driver
xtrim ptrim0 ptrim1 trim_pins
xch anode iref vth vtp vbl shaper_out hit inj inj_b ptrim0 ptrim1 vdda 0 vddd 0 channel_analog
cload shaper_out 0 1p
chit hit 0 2f

* a lone injection capacitor, to read the kit model's value at this corner
* The drawn one adds the edge capacitance that extraction finds between its
* plates, which the post script takes from the run's netlist.
xcinj cinj_top 0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
vcinj cinj_top 0 dc 0 ac 1

.include benches/trim_search.spice

.control
set wr_singlescale
set wr_vecnames
save v(shaper_out) v(xch.vcsa) i(vcinj)
ac lin 1 1meg 1meg
let cinj = mag(i(vcinj))/(2*pi*1e6)
set cinj_value = $&cinj
let cinj_ff = cinj*1e15
echo "cinj_ff = $&cinj_ff"
echo "cinj_f = $cinj_value" > testpulse_levels.txt

tran 5n 30u 0 5n
wrdata detector.dat v(shaper_out)

let vtp_value = 36000*1.602177e-19/$cinj_value
set vtp_text = $&vtp_value
echo "vtp_v = $vtp_text"
echo "vtp_v = $vtp_text" >> testpulse_levels.txt
alterparam detector_on = 0
alterparam inject_on = 1
alterparam vtp_level = $vtp_text
reset
tran 5n 30u 0 5n
meas tran vcsa_low min v(xch.vcsa) from=13u to=20u
wrdata injected.dat v(shaper_out)
echo "vcsa_low_v = $&vcsa_low"
.endc
.end
