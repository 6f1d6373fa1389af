cluster_flood: 15 pixels of the cluster hit together at full scale, then one inner pixel alone, with the supplies through a package model
.param ileak=0.4p
.param electrons=36000
.param step={electrons*1.602177e-19/200f}
.param t_first=0.5u
.param t_flood=8u
.param t_lone=17u
.include cells/pixel.spice
.include cells/injection_driver.spice
.include cells/cluster.spice
.include benches/fixture.spice
.include benches/cluster_fixture.spice

* supplies from the board (node 0) through the package
* Each pin is a bond wire and its pad, 2 nH and 0.5 Ohm, drawn as plain L and R.
vdda vdda_board 0 {vdd}
lvdda vdda_board vdda_wire 2n
rvdda vdda_wire vdda 0.5
lvssa 0 vssa_wire 2n
rvssa vssa_wire vssa 0.5
vddd vddd_board 0 {vddd}
lvddd vddd_board vddd_wire 2n
rvddd vddd_wire vddd 0.5
lvssd 0 vssd_wire 2n
rvssd vssd_wire vssd 0.5

* tester references
iiref vdda_board iref 1u
ciref iref 0 2p
vtp nvtp 0 0
rvtp nvtp vtp 1k
vinj ninj 0 0
rinj ninj inject 1k

* configuration, trims at mid-code
* thr 13 puts the threshold near 1,000 e- at tt. The control block corrects
* it after the first pulse and starts from the same code.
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
+ cluster_pins thr=13 ptrim=1 code=32 mask=0

* detector charge
* No coupling between pixels is modelled, so the flood reaches the quiet
* pixel only through the shared lines and the supplies. Pixel 12 stays quiet
* because it sits at the far end of the longest run of vthl, vthh and vtp
* (outer column, top row) with the three other pixels of its column firing.
* Pixel 9 takes the lone pulse because it lies inside the array, with
* neighbours 5, 8, 10 and 13. It also takes the first pulse, which sets the
* threshold, and fires in the flood.
vquiet dquiet 0 0
vflood dflood 0 pwl(0 0 {t_flood} 0 {t_flood+100n} {-step})
vlone dlone 0 pwl(0 0 {t_first} 0 {t_first+100n} {-step} {t_flood} {-step} {t_flood+100n} {-2*step}
+ {t_lone} {-2*step} {t_lone+100n} {-3*step})
xdet0 anode0 dflood detector
xdet1 anode1 dflood detector
xdet2 anode2 dflood detector
xdet3 anode3 dflood detector
xdet4 anode4 dflood detector
xdet5 anode5 dflood detector
xdet6 anode6 dflood detector
xdet7 anode7 dflood detector
xdet8 anode8 dflood detector
xdet9 anode9 dlone detector
xdet10 anode10 dflood detector
xdet11 anode11 dflood detector
xdet12 anode12 dquiet detector
xdet13 anode13 dflood detector
xdet14 anode14 dflood detector
xdet15 anode15 dflood detector

* the sequencer's capture flop and synchroniser on each hit
chit0 hit0 vssd 20f
chit1 hit1 vssd 20f
chit2 hit2 vssd 20f
chit3 hit3 vssd 20f
chit4 hit4 vssd 20f
chit5 hit5 vssd 20f
chit6 hit6 vssd 20f
chit7 hit7 vssd 20f
chit8 hit8 vssd 20f
chit9 hit9 vssd 20f
chit10 hit10 vssd 20f
chit11 hit11 vssd 20f
chit12 hit12 vssd 20f
chit13 hit13 vssd 20f
chit14 hit14 vssd 20f
chit15 hit15 vssd 20f

xcl vdda vssa vddd vssd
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

.control
option klu method=gear
set wr_singlescale
set wr_vecnames
save v(hit0) v(hit1) v(hit2) v(hit3) v(hit4) v(hit5) v(hit6) v(hit7)
+ v(hit8) v(hit9) v(hit10) v(hit11) v(hit12) v(hit13) v(hit14) v(hit15)
+ v(shaper_out12) v(shaper_out9) v(shaper_out5) v(shaper_out8) v(shaper_out10) v(shaper_out13)
+ v(xcl.xcol0.xpix3.vth) v(xcl.xcol1.xpix2.vth) v(xcl.xcol1.xpix1.vth) v(xcl.xcol0.xpix2.vth)
+ v(xcl.xcol2.xpix2.vth) v(xcl.xcol1.xpix3.vth)
+ v(xcl.vthl) v(xcl.vthh) v(xcl.xcol0.vthl3) v(xcl.xcol0.vthh3)
+ v(vdda) v(vssa) v(vddd) v(vssd) v(vddd_board) v(vdda_board)

* Gear integration, because trapezoidal integration leaves the package's
* inductors ringing from step to step by about 0.05 mV on every node.
* The times here and in icefield/cluster_flood.py follow the pwl sources.

* first pulse, stopped after its peak
stop when time > 2.5u
tran 20n 23u 0 20n

* thr for 1,000 e- above the quiet pixel's baseline
* The move is a few codes, so a DAC step of 1.012 mV at 1.8 V, scaled with
* vdda, is close enough. The post measures the threshold that results.
let gain = (vecmax(v(shaper_out9)) - v(shaper_out9)[0])/36000
let above = v(xcl.xcol0.xpix3.vth)[0] - v(shaper_out12)[0]
let dac_step = 1.012m*v(vdda_board)[0]/1.8
let thr = 13 + nint((1000*gain - above)/dac_step)
let high = v(vddd_board)[0]
let bit0 = high*(floor(thr/1) - 2*floor(thr/2))
let bit1 = high*(floor(thr/2) - 2*floor(thr/4))
let bit2 = high*(floor(thr/4) - 2*floor(thr/8))
let bit3 = high*(floor(thr/8) - 2*floor(thr/16))
let bit4 = high*(floor(thr/16) - 2*floor(thr/32))
let bit5 = high*(floor(thr/32) - 2*floor(thr/64))
let bit6 = high*(floor(thr/64) - 2*floor(thr/128))
let bit7 = high*(floor(thr/128) - 2*floor(thr/256))
echo "thr_code = $&thr"
alter v.xpins.vthr0 dc = $&bit0
alter v.xpins.vthr1 dc = $&bit1
alter v.xpins.vthr2 dc = $&bit2
alter v.xpins.vthr3 dc = $&bit3
alter v.xpins.vthr4 dc = $&bit4
alter v.xpins.vthr5 dc = $&bit5
alter v.xpins.vthr6 dc = $&bit6
alter v.xpins.vthr7 dc = $&bit7

* flood and lone pulse
delete all
resume

wrdata cluster_flood.dat v(hit0) v(hit1) v(hit2) v(hit3) v(hit4) v(hit5) v(hit6) v(hit7)
+ v(hit8) v(hit9) v(hit10) v(hit11) v(hit12) v(hit13) v(hit14) v(hit15)
+ v(shaper_out12) v(shaper_out9) v(shaper_out5) v(shaper_out8) v(shaper_out10) v(shaper_out13)
+ v(xcl.xcol0.xpix3.vth) v(xcl.xcol1.xpix2.vth) v(xcl.xcol1.xpix1.vth) v(xcl.xcol0.xpix2.vth)
+ v(xcl.xcol2.xpix2.vth) v(xcl.xcol1.xpix3.vth)
+ v(xcl.vthl) v(xcl.vthh) v(xcl.xcol0.vthl3) v(xcl.xcol0.vthh3)
+ v(vdda) v(vssa) v(vddd) v(vssd) v(vddd_board)
rusage everything > cluster_flood_rusage.txt
.endc
.end
