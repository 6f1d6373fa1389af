loops: phase margins of the CSA, the shaper integrators, the pixel's trim buffer and the threshold DAC
.param ileak=0.4p
.param ptrim=1
.include cells/channel.spice
.include benches/fixture.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xrefs iref vth vtp vdda tester_refs vth_level={vdd}
xidle inj inj_b vddd idle_injection
xdet anode 0 detector
xtrim ptrim0 ptrim1 trim_pins
xch anode iref vth vtp vbl shaper_out hit inj inj_b ptrim0 ptrim1 vdda 0 vddd 0 channel_analog
cload shaper_out 0 1p
chit hit 0 2f

* the cluster periphery at thr 100, with the other fifteen pixels' loads
iiref_c vdda iref_c 1u
ciref_c iref_c 0 2p
xmirror iref_c ipix out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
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
rthr0 0 thr0 1k
rthr1 0 thr1 1k
rthr2 vddd thr2 1k
rthr3 0 thr3 1k
rthr4 0 thr4 1k
rthr5 vddd thr5 1k
rthr6 vddd thr6 1k
rthr7 0 thr7 1k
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

* one pixel's trim at code 32 into its discriminator, biased by its own bias block
xpbias ipix pvbn_csa pvbc pvbp_csa pvbl pvgr pvbn pvbp vdda 0 bias
rtrim0 0 ptr0 1k
rtrim1 0 ptr1 1k
rtrim2 0 ptr2 1k
rtrim3 0 ptr3 1k
rtrim4 0 ptr4 1k
rtrim5 vddd ptr5 1k
xptrim vthl vthh ptr0 ptr1 ptr2 ptr3 ptr4 ptr5 pvth pvbp pvbn vdda 0 pixel_trim
cwpvth pvth 0 20f
xpdisc pvbl pvth phit pvbp pvbn vdda 0 vddd 0 discriminator
cphit phit 0 5f

* Tian's method across each loop's 200 ohm link
* A current across the link equals a voltage in series with it, and a second
* current is injected on the link's far side.
itrimv pvth xptrim.fb dc 0 ac 0
itrimi 0 xptrim.fb dc 0 ac 0
idacrv xdac.nsense xdac.inr dc 0 ac 0
idacri 0 xdac.inr dc 0 ac 0
ivthlv xdac.nl xdac.inl dc 0 ac 0
ivthli 0 xdac.inl dc 0 ac 0
ivthhv xdac.nh xdac.inh dc 0 ac 0
ivthhi 0 xdac.inh dc 0 ac 0
icsav  xch.xcsa.namp xch.vcsa dc 0 ac 0
icsai  0 xch.vcsa dc 0 ac 0
iint1v xch.xint1.vg xch.xint1.inn dc 0 ac 0
iint1i 0 xch.xint1.inn dc 0 ac 0
iint2v xch.xint2.vg xch.xint2.inn dc 0 ac 0
iint2i 0 xch.xint2.inn dc 0 ac 0

.control
set loop_names = ( csa int1 int2 trim dacr vthl vthh )
set near_nodes = ( xch.xcsa.namp xch.xint1.vg xch.xint2.vg pvth xdac.nsense xdac.nl xdac.nh )
set far_nodes = ( xch.vcsa xch.xint1.inn xch.xint2.inn xptrim.fb xdac.inr xdac.inl xdac.inh )
foreach index 1 2 3 4 5 6 7
  set loop = $loop_names[$index]
  set near = $near_nodes[$index]
  set far = $far_nodes[$index]
  set worst = 180

  * every shaping code for the channel's loops, since the tester may choose
  * any of them; ptrim does not reach the cluster's amplifiers
  set codes = ( 0 1 2 3 )
  if $index > 3
    set codes = ( 1 )
  end
  foreach code $codes
    alterparam ptrim = $code
    reset
    alter i{$loop}v acmag=1
    ac dec 40 1 1g
    alter i{$loop}v acmag=0
    let link = real(v($far)[0] - v($near)[0])
    let vx = v($far)/link
    let ix = -((v($near) - v($far))/link + 1)/link
    set voltage_plot = "$curplot"

    alter i{$loop}i acmag=1
    ac dec 40 1 1g
    alter i{$loop}i acmag=0
    let link = {$voltage_plot}.link
    let d = 2*({$voltage_plot}.ix*v($far) + {$voltage_plot}.vx*(v($near) - v($far))/link) + {$voltage_plot}.vx - (v($near) - v($far))/link
    let gain = abs(-1/(1 - 1/d))
    let phase = 180/pi*cph(-1/(1 - 1/d))
    meas ac crossover when gain=1 fall=1
    meas ac crossing_phase find phase at=crossover
    * a phase that wrapped past -180 degrees must not read as a large margin
    let margin = 180 + crossing_phase
    if margin > 180
      let margin = margin - 360
    end
    if margin < $worst
      set worst = $&margin
      let crossover_mhz = crossover/1e6
      set worst_crossover = $&crossover_mhz
      set worst_code = $code
    end
  end

  echo "{$loop}_pm_deg = $worst"
  echo "{$loop}_crossover_mhz = $worst_crossover"
  if $index < 4
    echo "{$loop}_worst_code = $worst_code"
  end
end
.endc
.end
