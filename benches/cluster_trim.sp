cluster_trim: threshold trim of the cluster's 16 pixels with the shared DAC, rechecked at 0 and 70 C
.param ileak=0.4p
.include cells/pixel.spice
.include cells/injection_driver.spice
.include cells/cluster.spice
.include benches/fixture.spice
.include benches/cluster_fixture.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* periphery references, test injection idle
iiref vdda iref 1u
ciref iref 0 2p
vtp nvtp 0 0
rvtp nvtp vtp 1k
vinject ninject 0 0
rinject ninject inject 1k

* configuration pins from the tester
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
+ cluster_pins thr=20 ptrim=1 code=32 mask=0

* detectors, with the gain pulse on pixel 0
vdrive0 drive0 0 pwl(0 0 1 0)
vidle idle 0 0
xdet0 anode0 drive0 detector
xdet1 anode1 idle detector
xdet2 anode2 idle detector
xdet3 anode3 idle detector
xdet4 anode4 idle detector
xdet5 anode5 idle detector
xdet6 anode6 idle detector
xdet7 anode7 idle detector
xdet8 anode8 idle detector
xdet9 anode9 idle detector
xdet10 anode10 idle detector
xdet11 anode11 idle detector
xdet12 anode12 idle detector
xdet13 anode13 idle detector
xdet14 anode14 idle detector
xdet15 anode15 idle detector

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

* capture flop and synchroniser on each hit line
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

* tester current into each shaper_out, programmed with alter
iramp0 0 shaper_out0 pwl(0 0 1 0)
iramp1 0 shaper_out1 pwl(0 0 1 0)
iramp2 0 shaper_out2 pwl(0 0 1 0)
iramp3 0 shaper_out3 pwl(0 0 1 0)
iramp4 0 shaper_out4 pwl(0 0 1 0)
iramp5 0 shaper_out5 pwl(0 0 1 0)
iramp6 0 shaper_out6 pwl(0 0 1 0)
iramp7 0 shaper_out7 pwl(0 0 1 0)
iramp8 0 shaper_out8 pwl(0 0 1 0)
iramp9 0 shaper_out9 pwl(0 0 1 0)
iramp10 0 shaper_out10 pwl(0 0 1 0)
iramp11 0 shaper_out11 pwl(0 0 1 0)
iramp12 0 shaper_out12 pwl(0 0 1 0)
iramp13 0 shaper_out13 pwl(0 0 1 0)
iramp14 0 shaper_out14 pwl(0 0 1 0)
iramp15 0 shaper_out15 pwl(0 0 1 0)

.control
option klu noinit
save v(vddd) v(xcl.vthl) v(xcl.vthh)
foreach p 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(shaper_out{$p}) v(hit{$p})
end
foreach row 0 1 2 3
  foreach col 0 1 2 3
    save v(xcl.xcol{$col}.xpix{$row}.vth)
  end
end

* mid-code operating point
* The transient's own operating point gives the baselines and thresholds,
* and the run then continues through every phase below with stop and resume.
stop when time > 200n
tran 100n 300u 0 100n
let logic = v(vddd)[0]
set logic = "$&logic"
let half = logic/2
set half = "$&half"
let step = (v(xcl.vthh)[0] - v(xcl.vthl)[0])/64
let base = vector(16)*0
let vth = vector(16)*0
foreach row 0 1 2 3
  foreach col 0 1 2 3
    let pixel = 4*$row + $col
    set p = "$&pixel"
    let base[$p] = v(shaper_out{$p})[0]
    let vth[$p] = v(xcl.xcol{$col}.xpix{$row}.vth)[0]
  end
end
shell python3 $ROOT/icefield/run_cpu.py mid-code operating point

* codes from the operating point
let aim = mean(vth - base)
let need = 32 + (aim - vth + base)/step
let code = vector(16)*0
foreach p 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let c = floor(need[$p] + 0.5)
  if c < 0
    let c = 0
  end
  if c > 63
    let c = 63
  end
  let code[$p] = c
  set c = "$&c"
  foreach bit 0 1 2 3 4 5
    let level = $logic*(floor($c/2^$bit) - 2*floor($c/2^($bit + 1)))
    alter v.xpins.vt{$p}_{$bit} dc = $&level
  end
end

* lines' setting
* With thr at 20 the pixels' mean threshold lay 4 to 32 mV above the
* baselines in the mismatch samples, and near the comparators' 2.7 mV
* hysteresis some of them stayed latched high. So thr, about 1 mV a step, is
* moved to bring the mean to 20 mV.
let thr = 20 + floor((20e-3 - aim)/1e-3 + 0.5)
if thr < 0
  let thr = 0
end
if thr > 255
  let thr = 255
end
set thr = "$&thr"
foreach bit 0 1 2 3 4 5 6 7
  let level = $logic*(floor($thr/2^$bit) - 2*floor($thr/2^($bit + 1)))
  alter v.xpins.vthr{$bit} dc = $&level
end

* settle and source resistance
* A small current probes each shaper_out's source resistance (100 kOhm,
* 15 % over the res corners) while the trim filters settle, so that the
* ramps below can be placed in current.
let now = time[length(time) - 1]
let probe = 10e-3/100e3
let probe_on = now + 100e-9
foreach p 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter @iramp{$p}[pwl] = [ 0 0 $&now 0 $&probe_on $&probe ]
end
let settled = now + 4e-6
set settled = "$&settled"
delete all
stop when time > $settled
resume
let last = length(time) - 1
set last = "$&last"
let step = (v(xcl.vthh)[$last] - v(xcl.vthl)[$last])/64
let source_r = vector(16)*0
let expect = vector(16)*0
foreach row 0 1 2 3
  foreach col 0 1 2 3
    let pixel = 4*$row + $col
    set p = "$&pixel"
    let source_r[$p] = (v(shaper_out{$p})[$last] - base[$p])/probe
    let expect[$p] = v(xcl.xcol{$col}.xpix{$row}.vth)[$last] - base[$p]
  end
end
shell python3 $ROOT/icefield/run_cpu.py settling

* first ramp
* Every ramp rises at 1 mV/us from 3 mV below the lowest expected trip to
* 4 mV above the highest, and a trip is read where hit crosses half the
* logic supply.
let now = time[$last]
let start = vecmin((expect - 3e-3)/source_r)
let finish = vecmax((expect + 4e-3)/source_r)
let ramp_from = now + 100e-9
let ramp_to = ramp_from + (finish - start)*mean(source_r)/1e3
let fall = ramp_to + 100e-9
foreach p 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter @iramp{$p}[pwl] = [ 0 0 $&now $&probe $&ramp_from $&start $&ramp_to $&finish $&fall 0 ]
end
set ramp_from = "$&ramp_from"
let done = fall + 200e-9
set done = "$&done"
delete all
stop when time > $done
resume
let first = vector(16)*0
foreach p 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran trip find v(shaper_out{$p}) when v(hit{$p})=$half rise=1 from=$ramp_from
  let first[$p] = trip - base[$p]
end
shell python3 $ROOT/icefield/run_cpu.py first ramp

* correction
* The first ramp's trips, moved back to code 32 by the lines' step, are the
* untrimmed thresholds, and their mean is the target.
let untrimmed = first - (code - 32)*step
let target = mean(untrimmed)
let need = code + (target - first)/step
let outside = 0
foreach p 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let c = floor(need[$p] + 0.5)
  if c < 0
    echo "pixel $p needs code $&c and is held at 0"
    let outside = outside + 1
    let c = 0
  end
  if c > 63
    echo "pixel $p needs code $&c and is held at 63"
    let outside = outside + 1
    let c = 63
  end
  let expect[$p] = first[$p] + (c - code[$p])*step
  let code[$p] = c
  set c = "$&c"
  foreach bit 0 1 2 3 4 5
    let level = $logic*(floor($c/2^$bit) - 2*floor($c/2^($bit + 1)))
    alter v.xpins.vt{$p}_{$bit} dc = $&level
  end
end

* second ramp
* The current stays off for 1.5 us while the trim filters settle after the
* change of code.
let now = time[length(time) - 1]
let ramp_from = now + 1.5e-6
let quiet = ramp_from - 100e-9
let start = vecmin((expect - 3e-3)/source_r)
let finish = vecmax((expect + 4e-3)/source_r)
let ramp_to = ramp_from + (finish - start)*mean(source_r)/1e3
let fall = ramp_to + 100e-9
foreach p 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter @iramp{$p}[pwl] = [ 0 0 $&now 0 $&quiet 0 $&ramp_from $&start $&ramp_to $&finish $&fall 0 ]
end
set ramp_from = "$&ramp_from"
let done = fall + 200e-9
set done = "$&done"
delete all
stop when time > $done
resume
let last = length(time) - 1
set last = "$&last"
let trimmed = vector(16)*0
let comparator = vector(16)*0
foreach row 0 1 2 3
  foreach col 0 1 2 3
    let pixel = 4*$row + $col
    set p = "$&pixel"
    meas tran trip find v(shaper_out{$p}) when v(hit{$p})=$half rise=1 from=$ramp_from
    let trimmed[$p] = trip - base[$p]
    let comparator[$p] = trip - v(xcl.xcol{$col}.xpix{$row}.vth)[$last]
  end
end
shell python3 $ROOT/icefield/run_cpu.py second ramp

* gain
* 10,000 e- from pixel 0's detector at ptrim code 1. The peak of
* shaper_out0 above its level before the pulse, over the charge, converts
* every threshold to electrons.
let now = time[$last]
let pulse_at = now + 500e-9
let pulse_end = pulse_at + 100e-9
let drop = -1e4*1.602177e-19/200e-15
alter @vdrive0[pwl] = [ 0 0 $&pulse_at 0 $&pulse_end $&drop ]
set pulse_at = "$&pulse_at"
let done = pulse_at + 2.5e-6
set done = "$&done"
delete all
stop when time > $done
resume
meas tran rest find v(shaper_out0) at=$pulse_at
meas tran top max v(shaper_out0) from=$pulse_at to=$done
let gain = (top - rest)/1e4
set gain = "$&gain"
shell python3 $ROOT/icefield/run_cpu.py gain pulse

* rechecks at 0 and 70 C with the codes kept
* The comparators' own offsets from the second ramp place each ramp, and
* electrons are counted with the gain measured at the trim's temperature.
foreach p 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter @iramp{$p}[pwl] = [ 0 0 1 0 ]
end
alter @vdrive0[pwl] = [ 0 0 1 0 ]
foreach temperature 0 70
  option temp=$temperature
  delete all
  stop when time > 200n
  tran 100n 300u 0 100n
  let base = vector(16)*0
  let expect = vector(16)*0
  foreach row 0 1 2 3
    foreach col 0 1 2 3
      let pixel = 4*$row + $col
      set p = "$&pixel"
      let base[$p] = v(shaper_out{$p})[0]
      let expect[$p] = v(xcl.xcol{$col}.xpix{$row}.vth)[0] - base[$p] + tran1.comparator[$p]
    end
  end
  let source_r = tran1.source_r
  let now = time[length(time) - 1]
  let start = vecmin((expect - 3e-3)/source_r)
  let finish = vecmax((expect + 4e-3)/source_r)
  let ramp_from = now + 100e-9
  let ramp_to = ramp_from + (finish - start)*mean(source_r)/1e3
  let fall = ramp_to + 100e-9
  foreach p 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alter @iramp{$p}[pwl] = [ 0 0 $&now 0 $&ramp_from $&start $&ramp_to $&finish $&fall 0 ]
  end
  set ramp_from = "$&ramp_from"
  let done = fall + 200e-9
  set done = "$&done"
  delete all
  stop when time > $done
  resume
  let level = vector(16)*0
  foreach p 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran trip find v(shaper_out{$p}) when v(hit{$p})=$half rise=1 from=$ramp_from
    let level[$p] = trip - base[$p]
  end
  let spread = sqrt(mean((level - mean(level))^2))/$gain
  set spread_$temperature = "$&spread"
  shell python3 $ROOT/icefield/run_cpu.py recheck at $temperature C
end

* figures
setplot tran1
let untrimmed_e = sqrt(mean((untrimmed - mean(untrimmed))^2))/gain
let trimmed_e = sqrt(mean((trimmed - mean(trimmed))^2))/gain
let recheck_e = $spread_0
if $spread_70 > $spread_0
  let recheck_e = $spread_70
end
let gain_uv = gain*1e6
let target_mv = target*1e3
echo "untrimmed_e = $&untrimmed_e"
echo "trimmed_e = $&trimmed_e"
echo "outside_span = $&outside"
echo "recheck_cold_e = $spread_0"
echo "recheck_hot_e = $spread_70"
echo "recheck_e = $&recheck_e"
foreach p 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let c = code[$p]
  echo "code_$p = $&c"
end
echo "gain_uv_per_e = $&gain_uv"
echo "target_mv = $&target_mv"
echo "thr_code = $thr"
shell python3 $ROOT/icefield/run_cpu.py
.endc
.end
