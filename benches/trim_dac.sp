trim_dac: the pixel's threshold trim over every code, its output impedance, supply current and load shift
.include cells/pixel_trim.spice
.include cells/bias.spice
.include cells/discriminator.spice

* supplies, the trim's analog current through a sense source
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vsense vdda vdda_trim 0

* the pixel's bias block, fed with 1 uA as the tester feeds iref
iiref vdda iref 1u
ciref iref 0 2p
xbias iref vbn_csa vbc vbp_csa vbl vgr vbn vbp vdda 0 bias
cw_vbn vbn 0 20f
cw_vbp vbp vdda 20f

* shared threshold lines from the tester through 1 kOhm
* vthl = vbl - span/2 + 0.1 and vthh = vthl + span, span = 85 mV at 1.8 V and
* proportional to vdda; .control sets them from the bias block's own vbl.
.param span={85m*vdd/1.8}
vvthl nvthl 0 dc {0.88*vdd/1.8 - span/2 + 0.1}
rvthl nvthl vthl 1k
vvthh nvthh 0 dc {0.88*vdd/1.8 + span/2 + 0.1}
rvthh nvthh vthh 1k

* trim bits from the logic supply through 1 kOhm, set by alter
vb0 nb0 0 dc 0
rb0 nb0 trim0 1k
vb1 nb1 0 dc 0
rb1 nb1 trim1 1k
vb2 nb2 0 dc 0
rb2 nb2 trim2 1k
vb3 nb3 0 dc 0
rb3 nb3 trim3 1k
vb4 nb4 0 dc 0
rb4 nb4 trim4 1k
vb5 nb5 0 dc 0
rb5 nb5 trim5 1k

xtrim vthl vthh trim0 trim1 trim2 trim3 trim4 trim5 vth vbp vbn vdda_trim 0 pixel_trim
cw_vth vth 0 30f

* the discriminator whose threshold the trim drives
* Its input sits 10 mV under code 0's vth, behind 100 kOhm and 1 pF as
* shaper_out does, and its hit drives a few fF.
vin nin 0 dc {0.88*vdd/1.8 - span/2 + 0.09}
rin nin in 100k
cin in 0 1p
xdisc in vth hit vbp vbn vdda 0 vddd 0 discriminator
chit hit 0 3f

* test current into vth, AC for the output impedance and DC for the load
iload 0 vth dc 0 ac 0

.control
save vth vthl vthh vbl vddd vdda vsense#branch vvthh#branch
op
let span_v = 0.085*v(vdda)/1.8
let low = v(vbl) - span_v/2 + 0.1
let high = low + span_v
let input = low - 0.01
let logic_high = v(vddd)
set low_v = "$&low"
set high_v = "$&high"
set input_v = "$&input"
set logic_v = "$&logic_high"
alter vvthl dc = $low_v
alter vvthh dc = $high_v
alter vin dc = $input_v
echo "vbl_v = $&v(vbl)"
echo "vthl_v = $low_v"
echo "vthh_v = $high_v"

* every code, one operating point each
* The same points give the supply, the trim's current from vdda and the
* ladder's out of vthh at the heaviest code, and the ladder's load on the
* lines, its current against their difference.
echo "code level" > trim_dac.dat
set code = 0
set supply_max = 0
set supply_code = 0
set line_g_max = 0
repeat 64
  foreach bit 0 1 2 3 4 5
    let level = $logic_v*(floor($code/2^$bit) - 2*floor($code/2^($bit+1)))
    alter vb{$bit} dc = $&level
  end
  op
  echo "$code $&v(vth)" >> trim_dac.dat
  let supply = (i(vsense) - i(vvthh))*1e6
  if supply > $supply_max
    set supply_max = "$&supply"
    set supply_code = $code
  end
  let line_g = -i(vvthh)/(v(vthh) - v(vthl))
  if line_g > $line_g_max
    set line_g_max = "$&line_g"
  end
  let next = $code + 1
  set code = "$&next"
  destroy all
end

* output impedance, 1 kHz to 2 MHz, at both ends and across the MSB step
set zout_max = 0
set zout_code = 0
foreach code 0 31 32 63
  foreach bit 0 1 2 3 4 5
    let level = $logic_v*(floor($code/2^$bit) - 2*floor($code/2^($bit+1)))
    alter vb{$bit} dc = $&level
  end
  alter iload acmag = 1
  ac dec 20 1k 2meg
  alter iload acmag = 0
  let zpeak = vecmax(vm(vth))
  if zpeak > $zout_max
    set zout_max = "$&zpeak"
    set zout_code = $code
  end
  destroy all
end

* load: 1 uA sourced into vth and 1 uA sunk, against the unloaded level,
* at both ends of the range
set shift_max = 0
foreach code 0 63
  foreach bit 0 1 2 3 4 5
    let level = $logic_v*(floor($code/2^$bit) - 2*floor($code/2^($bit+1)))
    alter vb{$bit} dc = $&level
  end
  alter iload dc = 0
  op
  set unloaded = "$&v(vth)"
  foreach load 1u -1u
    alter iload dc = $load
    op
    let shift = abs(v(vth) - $unloaded)*1e3
    if shift > $shift_max
      set shift_max = "$&shift"
    end
  end
  alter iload dc = 0
  destroy all
end

echo "zout_ohm = $zout_max"
echo "zout_code = $zout_code"
echo "supply_ua = $supply_max"
echo "supply_code = $supply_code"
echo "load_shift_mv = $shift_max"
let line_load = 1e-3/$line_g_max
echo "line_load_kohm = $&line_load"
.endc
.end
