loops: phase margins of the CSA and the two shaper integrators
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

* Tian's method across each loop's 200 ohm link
* A current across the link equals a voltage in series with it, and a second
* current is injected on the link's far side.
icsav  xch.xcsa.namp xch.vcsa dc 0 ac 0
icsai  0 xch.vcsa dc 0 ac 0
iint1v xch.xint1.vg xch.xint1.inn dc 0 ac 0
iint1i 0 xch.xint1.inn dc 0 ac 0
iint2v xch.xint2.vg xch.xint2.inn dc 0 ac 0
iint2i 0 xch.xint2.inn dc 0 ac 0

.control
set loop_names = ( csa int1 int2 )
set near_nodes = ( xch.xcsa.namp xch.xint1.vg xch.xint2.vg )
set far_nodes = ( xch.vcsa xch.xint1.inn xch.xint2.inn )
foreach index 1 2 3
  set loop = $loop_names[$index]
  set near = $near_nodes[$index]
  set far = $far_nodes[$index]
  set worst = 180

  * every trim code, since the tester may choose any of them
  foreach code 0 1 2 3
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
  echo "{$loop}_worst_code = $worst_code"
end
.endc
.end
