threshold_dac: shared threshold lines over every code, line impedance, iref copies and supply current
.include cells/iref_mirror.spice
.include cells/threshold_dac.spice
.include cells/pixel_trim.spice
.include cells/bias.spice
.include benches/fixture.spice

* supplies, the periphery's through a sense source
vsupply supply 0 {vdd}
vsense supply vdda 0
vddd vddd 0 {vddd}

* tester iref
iiref 0 iref 1u
ciref iref 0 2p

* thr bits through 1 kOhm, counting up one code every code_time
* An operating point of this deck takes seconds, because Newton alone does not
* converge on it and each one goes through gmin stepping, so the codes are
* stepped in one slow transient instead. Bit k toggles every 2^k codes with
* 2 ns edges, and its dc value, 0, is the one that op and ac use.
.param code_time = 4u
.csparam code_time = {code_time}
vb0 nb0 0 dc 0 pulse(0 {vddd} {code_time} 2n 2n {code_time-2n} {2*code_time})
rb0 nb0 thr0 1k
vb1 nb1 0 dc 0 pulse(0 {vddd} {2*code_time} 2n 2n {2*code_time-2n} {4*code_time})
rb1 nb1 thr1 1k
vb2 nb2 0 dc 0 pulse(0 {vddd} {4*code_time} 2n 2n {4*code_time-2n} {8*code_time})
rb2 nb2 thr2 1k
vb3 nb3 0 dc 0 pulse(0 {vddd} {8*code_time} 2n 2n {8*code_time-2n} {16*code_time})
rb3 nb3 thr3 1k
vb4 nb4 0 dc 0 pulse(0 {vddd} {16*code_time} 2n 2n {16*code_time-2n} {32*code_time})
rb4 nb4 thr4 1k
vb5 nb5 0 dc 0 pulse(0 {vddd} {32*code_time} 2n 2n {32*code_time-2n} {64*code_time})
rb5 nb5 thr5 1k
vb6 nb6 0 dc 0 pulse(0 {vddd} {64*code_time} 2n 2n {64*code_time-2n} {128*code_time})
rb6 nb6 thr6 1k
vb7 nb7 0 dc 0 pulse(0 {vddd} {128*code_time} 2n 2n {128*code_time-2n} {256*code_time})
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

* sixteen pixels' trims at code 0, biased as in a pixel
* At code 0 every leg of a ladder sits on vthl, so no current passes from vthh
* into vthl and the vthl amplifier alone carries the DAC current at the top codes.
vpixels pixels 0 {vdd}
ibias_pixels pixels iref_pixels 1u
xbias iref_pixels vbn_csa vbc vbp_csa vref vgr vbn vbp pixels 0 bias
vcode ncode 0 dc 0
rcode ncode code 1k
xtrim0 vthl vthh code code code code code code vth0 vbp vbn pixels 0 pixel_trim
cw_vth0 vth0 0 30f
xtrim1 vthl vthh code code code code code code vth1 vbp vbn pixels 0 pixel_trim
cw_vth1 vth1 0 30f
xtrim2 vthl vthh code code code code code code vth2 vbp vbn pixels 0 pixel_trim
cw_vth2 vth2 0 30f
xtrim3 vthl vthh code code code code code code vth3 vbp vbn pixels 0 pixel_trim
cw_vth3 vth3 0 30f
xtrim4 vthl vthh code code code code code code vth4 vbp vbn pixels 0 pixel_trim
cw_vth4 vth4 0 30f
xtrim5 vthl vthh code code code code code code vth5 vbp vbn pixels 0 pixel_trim
cw_vth5 vth5 0 30f
xtrim6 vthl vthh code code code code code code vth6 vbp vbn pixels 0 pixel_trim
cw_vth6 vth6 0 30f
xtrim7 vthl vthh code code code code code code vth7 vbp vbn pixels 0 pixel_trim
cw_vth7 vth7 0 30f
xtrim8 vthl vthh code code code code code code vth8 vbp vbn pixels 0 pixel_trim
cw_vth8 vth8 0 30f
xtrim9 vthl vthh code code code code code code vth9 vbp vbn pixels 0 pixel_trim
cw_vth9 vth9 0 30f
xtrim10 vthl vthh code code code code code code vth10 vbp vbn pixels 0 pixel_trim
cw_vth10 vth10 0 30f
xtrim11 vthl vthh code code code code code code vth11 vbp vbn pixels 0 pixel_trim
cw_vth11 vth11 0 30f
xtrim12 vthl vthh code code code code code code vth12 vbp vbn pixels 0 pixel_trim
cw_vth12 vth12 0 30f
xtrim13 vthl vthh code code code code code code vth13 vbp vbn pixels 0 pixel_trim
cw_vth13 vth13 0 30f
xtrim14 vthl vthh code code code code code code vth14 vbp vbn pixels 0 pixel_trim
cw_vth14 vth14 0 30f
xtrim15 vthl vthh code code code code code code vth15 vbp vbn pixels 0 pixel_trim
cw_vth15 vth15 0 30f

* 0.3 pF of wire on each line
xwireh vthh 0 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xwirel vthl 0 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25

* line impedance probes
izl 0 vthl dc 0 ac 0
izh 0 vthh dc 0 ac 0

.control
* reltol 1e-4 holds each level within 10 uV of its operating point
option klu reltol=1e-4
save vthl vthh vbl_ref vddd vsense#branch

* every code, read 20 ns before the next one starts
let stop = 256*code_time
tran 20n $&stop 0 250n
echo "code vthl vthh vbl_ref" > threshold_dac.dat
set supply_max = 0
let code = 0
repeat 256
  let read_at = (code + 1)*code_time - 20n
  meas tran vthl_level find v(vthl) at=$&read_at
  meas tran vthh_level find v(vthh) at=$&read_at
  meas tran reference_level find v(vbl_ref) at=$&read_at
  meas tran supply_current find i(vsense) at=$&read_at
  echo "$&code $&vthl_level $&vthh_level $&reference_level" >> threshold_dac.dat
  let supply = supply_current*1e6
  if supply > $supply_max
    set supply_max = "$&supply"
  end
  let code = code + 1
end
echo "periphery_ua = $supply_max"
let logic_high = v(vddd)[0]
set high = "$&logic_high"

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
