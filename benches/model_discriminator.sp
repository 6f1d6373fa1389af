model_discriminator: delay at 10 mV overdrive, then trip points on a slow triangle
.param ptrim=1
.param vth_above=0.1
.include benches/fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iiref vdda iref 1u
ciref iref 0 2p
xbias iref vbn_csa vbc vbp_csa vbl vgr vbn vbp vdda 0 bias

* vth 0.1 V above vbl through the tester's 10 kOhm
vvth nvth vbl {vth_above}
rvth nvth vth 10k

* input: a step from 8 mV below vth to 10 mV above and back, then 8 mV
* below up to 8 mV above at 0.2 mV/us and back, through 1 kOhm
vin nin vbl pwl(0 {vth_above-8m} 5u {vth_above-8m} 5.002u {vth_above+10m} 10u {vth_above+10m}
+ 10.002u {vth_above-8m} 15u {vth_above-8m} 95u {vth_above+8m} 175u {vth_above-8m})
rin nin in 1k
xdisc in vth hit vbp vbn vdda 0 vddd 0 discriminator
xbuf hit 0 0 vddd vddd hit_out sky130_fd_sc_hd__buf_2
chit hit_out 0 5f

.control
set wr_singlescale
set wr_vecnames
save v(in) v(vth) v(hit)
tran 1n 10u 0 1n
wrdata model_discriminator_step.dat v(in) v(vth) v(hit)
tran 20n 175u 0 20n
wrdata model_discriminator.dat v(in) v(vth) v(hit)
.endc
.end
