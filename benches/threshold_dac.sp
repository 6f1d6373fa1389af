threshold_dac: shared threshold lines over every code, line impedance, iref copies and supply current
.include cells/iref_mirror.spice
.include cells/threshold_dac.spice
.include benches/fixture.spice

* supplies, the periphery's through a sense source
vsupply supply 0 {vdd}
vsense supply vdda 0
vddd vddd 0 {vddd}

* tester iref
iiref 0 iref 1u
ciref iref 0 2p

* thr bits through 1 kOhm, set by alter
vb0 nb0 0 dc 0
rb0 nb0 thr0 1k
vb1 nb1 0 dc 0
rb1 nb1 thr1 1k
vb2 nb2 0 dc 0
rb2 nb2 thr2 1k
vb3 nb3 0 dc 0
rb3 nb3 thr3 1k
vb4 nb4 0 dc 0
rb4 nb4 thr4 1k
vb5 nb5 0 dc 0
rb5 nb5 thr5 1k
vb6 nb6 0 dc 0
rb6 nb6 thr6 1k
vb7 nb7 0 dc 0
rb7 nb7 thr7 1k

xmirror iref out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 irep ibias vdda 0 iref_mirror
xdac thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr7 irep ibias vthl vthh vbl_ref vdda 0 threshold_dac

* sixteen pixel iref inputs, each through a sense source
vc0 out0 pin0 0
xpin0 pin0 0 pixel_iref
vc1 out1 pin1 0
xpin1 pin1 0 pixel_iref
vc2 out2 pin2 0
xpin2 pin2 0 pixel_iref
vc3 out3 pin3 0
xpin3 pin3 0 pixel_iref
vc4 out4 pin4 0
xpin4 pin4 0 pixel_iref
vc5 out5 pin5 0
xpin5 pin5 0 pixel_iref
vc6 out6 pin6 0
xpin6 pin6 0 pixel_iref
vc7 out7 pin7 0
xpin7 pin7 0 pixel_iref
vc8 out8 pin8 0
xpin8 pin8 0 pixel_iref
vc9 out9 pin9 0
xpin9 pin9 0 pixel_iref
vc10 out10 pin10 0
xpin10 pin10 0 pixel_iref
vc11 out11 pin11 0
xpin11 pin11 0 pixel_iref
vc12 out12 pin12 0
xpin12 pin12 0 pixel_iref
vc13 out13 pin13 0
xpin13 pin13 0 pixel_iref
vc14 out14 pin14 0
xpin14 pin14 0 pixel_iref
vc15 out15 pin15 0
xpin15 pin15 0 pixel_iref

* sixteen trim DACs and 0.3 pF of wire on each line
xload0 vthh vthl 0 pixel_load
xload1 vthh vthl 0 pixel_load
xload2 vthh vthl 0 pixel_load
xload3 vthh vthl 0 pixel_load
xload4 vthh vthl 0 pixel_load
xload5 vthh vthl 0 pixel_load
xload6 vthh vthl 0 pixel_load
xload7 vthh vthl 0 pixel_load
xload8 vthh vthl 0 pixel_load
xload9 vthh vthl 0 pixel_load
xload10 vthh vthl 0 pixel_load
xload11 vthh vthl 0 pixel_load
xload12 vthh vthl 0 pixel_load
xload13 vthh vthl 0 pixel_load
xload14 vthh vthl 0 pixel_load
xload15 vthh vthl 0 pixel_load
xwireh vthh 0 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xwirel vthl 0 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25

* line impedance probes
izl 0 vthl dc 0 ac 0
izh 0 vthh dc 0 ac 0

.control
save vthl vthh vbl_ref vddd vsense#branch
op
let logic_high = v(vddd)
set high = "$&logic_high"

* every code, one operating point each
echo "code vthl vthh vbl_ref" > threshold_dac.dat
set code = 0
set supply_max = 0
repeat 256
  foreach bit 0 1 2 3 4 5 6 7
    let level = $high*(floor($code/2^$bit) - 2*floor($code/2^($bit+1)))
    alter vb{$bit} dc = $&level
  end
  op
  echo "$code $&v(vthl) $&v(vthh) $&v(vbl_ref)" >> threshold_dac.dat
  let supply = i(vsense)*1e6
  if supply > $supply_max
    set supply_max = "$&supply"
  end
  let next = $code + 1
  set code = "$&next"
  destroy all
end
echo "periphery_ua = $supply_max"

* copies at the middle code
alter vb7 dc = $high
foreach bit 0 1 2 3 4 5 6
  alter vb{$bit} dc = 0
end
save all
op
set copy_worst = 0
foreach pixel 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let error = abs(i(vc{$pixel})*1e6 - 1)*100
  if error > $copy_worst
    set copy_worst = "$&error"
  end
end
echo "copy_error_pct = $copy_worst"

* line impedance at 2 MHz, code 128
save vthl vthh
alter izl acmag = 1
ac dec 20 10k 2meg
meas ac vthl_zout_ohm find vm(vthl) at=2meg
alter izl acmag = 0
alter izh acmag = 1
ac dec 20 10k 2meg
meas ac vthh_zout_ohm find vm(vthh) at=2meg
.endc
.end
