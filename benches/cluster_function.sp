cluster_function: two test injections into a corner pixel and an inner pixel of the cluster, the other fourteen disabled
.param ileak=0.4p
.param electrons=10000
.param cinj=12f
.param thr_code=36
.param high=6.4u
.param first=1u
.param second=14u
.csparam electrons={electrons}
.csparam thr_code={thr_code}
.include cells/pixel.spice
.include cells/injection_driver.spice
.include cells/cluster.spice
.include benches/fixture.spice
.include benches/cluster_fixture.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iiref vdda iref 1u
ciref iref 0 2p

* pixels 15 (the far corner, at the end of the injection line) and 6 (inside)
* enabled, trims at mid-code
xpins thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr7 ptrim0 ptrim1
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5
+ trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim4_5 trim5_0 trim5_1 trim5_2 trim5_3 trim5_4 trim5_5
+ trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim6_5 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4 trim7_5
+ trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim8_5 trim9_0 trim9_1 trim9_2 trim9_3 trim9_4 trim9_5
+ trim10_0 trim10_1 trim10_2 trim10_3 trim10_4 trim10_5 trim11_0 trim11_1 trim11_2 trim11_3 trim11_4 trim11_5
+ trim12_0 trim12_1 trim12_2 trim12_3 trim12_4 trim12_5 trim13_0 trim13_1 trim13_2 trim13_3 trim13_4 trim13_5
+ trim14_0 trim14_1 trim14_2 trim14_3 trim14_4 trim14_5 trim15_0 trim15_1 trim15_2 trim15_3 trim15_4 trim15_5
+ enable0 enable1 enable2 enable3 enable4 enable5 enable6 enable7
+ enable8 enable9 enable10 enable11 enable12 enable13 enable14 enable15
+ cluster_pins thr={thr_code} ptrim=1 code=32 mask=32832

* test pulse level for 10,000 e- on the drawn 12 fF, and the injection line:
* each rise puts the opposite charge in, each fall the electrons
vvtp nvtp 0 {electrons*1.602177e-19/cinj}
rvtp nvtp vtp 1k
vinject ninject 0 pulse(0 {vddd} {first} 2n 2n {high} {second-first})
rinject ninject inject 1k

* detectors, no charge
vdrive drive 0 0
xdet0 anode0 drive detector
xdet1 anode1 drive detector
xdet2 anode2 drive detector
xdet3 anode3 drive detector
xdet4 anode4 drive detector
xdet5 anode5 drive detector
xdet6 anode6 drive detector
xdet7 anode7 drive detector
xdet8 anode8 drive detector
xdet9 anode9 drive detector
xdet10 anode10 drive detector
xdet11 anode11 drive detector
xdet12 anode12 drive detector
xdet13 anode13 drive detector
xdet14 anode14 drive detector
xdet15 anode15 drive detector

xcl vdda 0 vddd 0
+ anode0 anode1 anode2 anode3 anode4 anode5 anode6 anode7
+ anode8 anode9 anode10 anode11 anode12 anode13 anode14 anode15
+ iref vtp inject
+ thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr7 ptrim0 ptrim1
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5
+ trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim4_5 trim5_0 trim5_1 trim5_2 trim5_3 trim5_4 trim5_5
+ trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim6_5 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4 trim7_5
+ trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim8_5 trim9_0 trim9_1 trim9_2 trim9_3 trim9_4 trim9_5
+ trim10_0 trim10_1 trim10_2 trim10_3 trim10_4 trim10_5 trim11_0 trim11_1 trim11_2 trim11_3 trim11_4 trim11_5
+ trim12_0 trim12_1 trim12_2 trim12_3 trim12_4 trim12_5 trim13_0 trim13_1 trim13_2 trim13_3 trim13_4 trim13_5
+ trim14_0 trim14_1 trim14_2 trim14_3 trim14_4 trim14_5 trim15_0 trim15_1 trim15_2 trim15_3 trim15_4 trim15_5
+ enable0 enable1 enable2 enable3 enable4 enable5 enable6 enable7
+ enable8 enable9 enable10 enable11 enable12 enable13 enable14 enable15
+ hit0 hit1 hit2 hit3 hit4 hit5 hit6 hit7 hit8 hit9 hit10 hit11 hit12 hit13 hit14 hit15
+ shaper_out0 shaper_out1 shaper_out2 shaper_out3 shaper_out4 shaper_out5 shaper_out6 shaper_out7
+ shaper_out8 shaper_out9 shaper_out10 shaper_out11 shaper_out12 shaper_out13 shaper_out14 shaper_out15
+ cluster

* the sequencer's capture flop and synchroniser on each hit
chit0 hit0 0 20f
chit1 hit1 0 20f
chit2 hit2 0 20f
chit3 hit3 0 20f
chit4 hit4 0 20f
chit5 hit5 0 20f
chit6 hit6 0 20f
chit7 hit7 0 20f
chit8 hit8 0 20f
chit9 hit9 0 20f
chit10 hit10 0 20f
chit11 hit11 0 20f
chit12 hit12 0 20f
chit13 hit13 0 20f
chit14 hit14 0 20f
chit15 hit15 0 20f

* The injection's rising edge puts -10,000 e- into the enabled pixels, so its
* negative pulse gives the gain. The run stops there, thr is moved to put the
* threshold 3,000 e- above the baseline, and the lines have 4 us to settle
* before the first fall.
.control
option klu
save v(hit0) v(hit1) v(hit2) v(hit3) v(hit4) v(hit5) v(hit6) v(hit7)
+ v(hit8) v(hit9) v(hit10) v(hit11) v(hit12) v(hit13) v(hit14) v(hit15)
+ v(shaper_out6) v(shaper_out15) v(xcl.xcol2.xpix1.vth) v(xcl.vthl) v(xcl.vthh) v(inject) v(vddd)
stop when time > 3.2u
tran 20n 26u 0 50n

meas tran baseline find v(shaper_out6) at=0.9u
meas tran bottom min v(shaper_out6) from=1u to=3.2u
meas tran vth_first find v(xcl.xcol2.xpix1.vth) at=0.9u
meas tran low_line find v(xcl.vthl) at=0.9u
meas tran high_line find v(xcl.vthh) at=0.9u
meas tran logic find v(vddd) at=0.9u
let gain = (baseline - bottom)/electrons
let thr_step = (high_line - low_line)/84
let thr_new = thr_code + floor((baseline + 3000*gain - vth_first)/thr_step + 0.5)
set gain_uv = "$&gain"
set thr_new = "$&thr_new"
set logic = "$&logic"
foreach bit 0 1 2 3 4 5 6 7
  let level = $logic*(floor($thr_new/2^$bit) - 2*floor($thr_new/2^($bit+1)))
  alter v.xpins.vthr$bit dc = $&level
end
delete all
resume

meas tran baseline_set find v(shaper_out6) at=7.3u
meas tran threshold_set find v(xcl.xcol2.xpix1.vth) at=7.3u
let threshold_mv = (threshold_set - baseline_set)*1e3
let threshold_e = (threshold_set - baseline_set)/$gain_uv
let gain_uv_per_e = $gain_uv*1e6
echo "thr_code = $thr_new"
echo "gain_uv_per_e = $&gain_uv_per_e"
echo "threshold_mv = $&threshold_mv"
echo "threshold_e = $&threshold_e"
set wr_singlescale
set wr_vecnames
wrdata cluster_function.dat v(hit0) v(hit1) v(hit2) v(hit3) v(hit4) v(hit5) v(hit6) v(hit7)
+ v(hit8) v(hit9) v(hit10) v(hit11) v(hit12) v(hit13) v(hit14) v(hit15)
+ v(shaper_out6) v(shaper_out15) v(inject)
.endc
.end
