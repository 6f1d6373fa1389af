pixel_threshold: one pixel's threshold above its baseline at trim codes 32, 0 and 63, with the shared DAC
.param ileak=0.4p
.param charge=10000
.param arrival=20u
.param step={charge*1.602177e-19/200f}
.param ptrim=1
.param thr_code=60
.include cells/pixel.spice
.include cells/injection_driver.spice
.include benches/fixture.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* cluster periphery, the other fifteen pixels as their loads
iiref vdda iref 1u
ciref iref 0 2p
xmirror iref ipix out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ irep ibias vdda 0 iref_mirror
xin1 out1 0 pixel_iref
xin2 out2 0 pixel_iref
xin3 out3 0 pixel_iref
xin4 out4 0 pixel_iref
xin5 out5 0 pixel_iref
xin6 out6 0 pixel_iref
xin7 out7 0 pixel_iref
xin8 out8 0 pixel_iref
xin9 out9 0 pixel_iref
xin10 out10 0 pixel_iref
xin11 out11 0 pixel_iref
xin12 out12 0 pixel_iref
xin13 out13 0 pixel_iref
xin14 out14 0 pixel_iref
xin15 out15 0 pixel_iref
xdac thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr7 irep ibias vthl vthh vbl_ref vdda 0 threshold_dac
xld1 vthh vthl 0 pixel_load
xld2 vthh vthl 0 pixel_load
xld3 vthh vthl 0 pixel_load
xld4 vthh vthl 0 pixel_load
xld5 vthh vthl 0 pixel_load
xld6 vthh vthl 0 pixel_load
xld7 vthh vthl 0 pixel_load
xld8 vthh vthl 0 pixel_load
xld9 vthh vthl 0 pixel_load
xld10 vthh vthl 0 pixel_load
xld11 vthh vthl 0 pixel_load
xld12 vthh vthl 0 pixel_load
xld13 vthh vthl 0 pixel_load
xld14 vthh vthl 0 pixel_load
xld15 vthh vthl 0 pixel_load
cwl vthl 0 0.3p
cwh vthh 0 0.3p

* thr from the tester, through 1 kOhm
vthr0 nthr0 0 {vddd*(floor(thr_code/1)-2*floor(thr_code/2))}
rthr0 nthr0 thr0 1k
vthr1 nthr1 0 {vddd*(floor(thr_code/2)-2*floor(thr_code/4))}
rthr1 nthr1 thr1 1k
vthr2 nthr2 0 {vddd*(floor(thr_code/4)-2*floor(thr_code/8))}
rthr2 nthr2 thr2 1k
vthr3 nthr3 0 {vddd*(floor(thr_code/8)-2*floor(thr_code/16))}
rthr3 nthr3 thr3 1k
vthr4 nthr4 0 {vddd*(floor(thr_code/16)-2*floor(thr_code/32))}
rthr4 nthr4 thr4 1k
vthr5 nthr5 0 {vddd*(floor(thr_code/32)-2*floor(thr_code/64))}
rthr5 nthr5 thr5 1k
vthr6 nthr6 0 {vddd*(floor(thr_code/64)-2*floor(thr_code/128))}
rthr6 nthr6 thr6 1k
vthr7 nthr7 0 {vddd*(floor(thr_code/128)-2*floor(thr_code/256))}
rthr7 nthr7 thr7 1k

* pixel trim from the tester, through 1 kOhm, set by alter
vtrim0 ntrim0 0 0
rtrim0 ntrim0 trim0 1k
vtrim1 ntrim1 0 0
rtrim1 ntrim1 trim1 1k
vtrim2 ntrim2 0 0
rtrim2 ntrim2 trim2 1k
vtrim3 ntrim3 0 0
rtrim3 ntrim3 trim3 1k
vtrim4 ntrim4 0 0
rtrim4 ntrim4 trim4 1k
vtrim5 ntrim5 0 {vddd}
rtrim5 ntrim5 trim5 1k

* the pixel, injection idle
vinject ninject 0 0
rinject ninject inject 1k
venable nenable 0 0
renable nenable enable 1k
vtp nvtp 0 0
rvtp nvtp vtp 1k
vdrive drive 0 pwl(0 0 {arrival} 0 {arrival+100n} {-step})
xdet anode drive detector
xptrim ptrim0 ptrim1 trim_pins
xpix anode ipix vtp inject enable vthl vthh trim0 trim1 trim2 trim3 trim4 trim5 ptrim0 ptrim1
+ vbl shaper_out hit vdda 0 vddd 0 pixel
cload shaper_out 0 1p
chit hit 0 20f

* The trip is found by pulling shaper_out slowly through vth with a current
* from the tester. shaper_out is a 100 kOhm source, so 1 uA moves it by
* about 0.1 V, and the current is scaled from a measured step of 0.5 uA.
iramp 0 shaper_out dc 0 pulse(0 0 4u 12u 1u 100u 200u)

.control
* Values are kept in variables, because every analysis opens a plot of its own.
* gain at ptrim code 1, the code that tt's search chooses, from the
* detector's 10,000 e- at 20 us; the trip's own figures are in millivolts
* and need no shaping code
save v(shaper_out)
tran 20n 22.6u 0 20n
meas tran gain_top max v(shaper_out) from=20u to=22.6u
meas tran gain_base find v(shaper_out) at=19.9u
let gain_uv = (gain_top - gain_base)/10000*1e6
set gain_uv = "$&gain_uv"
save v(shaper_out) v(hit) v(xpix.vth) v(vbl_ref) v(vthl) v(vthh) v(vddd)
op
let logic = v(vddd)
set logic = "$&logic"
let half_supply = v(vddd)/2
set half_supply = "$&half_supply"
foreach code 32 0 63
  foreach bit 0 1 2 3 4 5
    let level = $logic*(floor($code/2^$bit) - 2*floor($code/2^($bit+1)))
    alter vtrim$bit dc = $&level
  end
  alter @iramp[pulse] = [ 0 0 4u 12u 1u 100u 200u ]
  op
  let baseline = v(shaper_out)
  let vth_level = v(xpix.vth)
  let reference = v(vbl_ref)
  let setting = v(vthl) + $code/64*(v(vthh) - v(vthl)) - v(vbl_ref)
  set baseline = "$&baseline"
  set vth_level = "$&vth_level"
  set reference = "$&reference"
  set setting_mv_$code = "$&setting"
  alter iramp dc = 0.5u
  op
  let output_r = (v(shaper_out) - $baseline)/0.5u
  alter iramp dc = 0
  let start_i = ($vth_level - $baseline - 6m)/output_r
  let stop_i = ($vth_level - $baseline + 6m)/output_r
  alter @iramp[pulse] = [ $&start_i $&stop_i 4u 12u 1u 100u 200u ]
  tran 20n 17u 0 20n
  meas tran trip find v(shaper_out) when v(hit)=$half_supply rise=1 from=0.5u
  let threshold = (trip - $baseline)*1e3
  let vth_offset = ($vth_level - $reference)*1e3
  let baseline_offset = ($baseline - $reference)*1e3
  set threshold_mv_$code = "$&threshold"
  set vth_mv_$code = "$&vth_offset"
  set offset_mv_$code = "$&baseline_offset"
end

* The lines' own offset is common to a cluster, so the spread that each
* pixel's trim must take out is its threshold less the lines' setting.
let spread_mv = $threshold_mv_32 - $setting_mv_32*1e3
let spread_e = spread_mv/($gain_uv*1e-3)
let span_mv = $threshold_mv_63 - $threshold_mv_0
let step_mv = span_mv/63
let comparator_mv = $threshold_mv_32 - $vth_mv_32 + $offset_mv_32
echo "gain_uv_per_e = $gain_uv"
echo "baseline_offset_mv = $offset_mv_32"
echo "vth_mid_mv = $vth_mv_32"
echo "comparator_mv = $&comparator_mv"
echo "threshold_low_mv = $threshold_mv_0"
echo "threshold_mid_mv = $threshold_mv_32"
echo "threshold_high_mv = $threshold_mv_63"
echo "spread_mv = $&spread_mv"
echo "spread_e = $&spread_e"
echo "span_mv = $&span_mv"
echo "step_mv = $&step_mv"
.endc
.end
