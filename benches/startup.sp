startup: bias, shaper baseline and the cluster's threshold lines from a dead start
.param ileak=0.4p
.param ptrim=1
.include cells/channel.spice
.include benches/fixture.spice

* every node starts at 0 V and the supply ramps in 10 us
vdda vdda 0 dc {vdd} pwl(0 0 10u {vdd})
vddd vddd 0 dc {vddd} pwl(0 0 10u {vddd})
xrefs iref vth vtp vdda tester_refs vth_level={vdd}
xidle inj inj_b vddd idle_injection
xdet anode 0 detector
xtrim ptrim0 ptrim1 trim_pins
xch anode iref vth vtp vbl shaper_out hit inj inj_b ptrim0 ptrim1 vdda 0 vddd 0 channel_analog
cload shaper_out 0 1p
chit hit 0 2f

* cluster periphery at its reset code, thr at the top, with sixteen pixels' loads
iiref_c vdda iref_c 1u
ciref_c iref_c 0 2p
xmirror iref_c out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ irep ibias vdda 0 iref_mirror
xin0 out0 0 pixel_iref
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
rthr0 vddd thr0 1k
rthr1 vddd thr1 1k
rthr2 vddd thr2 1k
rthr3 vddd thr3 1k
rthr4 vddd thr4 1k
rthr5 vddd thr5 1k
rthr6 vddd thr6 1k
rthr7 vddd thr7 1k
xdac thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr7 irep ibias vthl vthh vbl_ref vdda 0 threshold_dac
xld0 vthh vthl 0 pixel_load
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

.control
set wr_singlescale
set wr_vecnames
op
wrdata startup_op.dat v(shaper_out) v(xch.xbias.ngm) v(vthl) v(vthh)
tran 20n 300u 0 20n uic
wrdata startup.dat v(shaper_out) v(xch.xbias.ngm) v(vthl) v(vthh)

* The baseline does not show whether the amplifier has come out of its rail,
* so vcsa - anode at the end is printed beside the rows. It is positive once
* the reset conducts forward, and negative while charge is stranded at the input.
meas tran vcsa_end find v(xch.vcsa) at=299u
meas tran anode_end find v(anode) at=299u
let vcsa_anode = vcsa_end - anode_end
echo "vcsa_anode_v = $&vcsa_anode"
.endc
.end
