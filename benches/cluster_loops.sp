cluster_loops: phase margins of the threshold lines' buffers with the sixteen pixels and their wires
.param ileak=0.4p
.include cells/pixel.spice
.include cells/injection_driver.spice
.include cells/cluster.spice
.include benches/fixture.spice
.include benches/cluster_fixture.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iiref vdda iref 1u
ciref iref 0 2p

* thr at 100, every trim at mid-code, no pixel enabled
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
+ cluster_pins thr=100 ptrim=1 code=32 mask=0

vvtp nvtp 0 0
rvtp nvtp vtp 1k
vinject ninject 0 0
rinject ninject inject 1k

vdrive drive 0 0
xdet0 anode0 drive detector
xdet1 anode1 drive detector
xdet2 anode2 drive detector
xdet3 anode3 drive detector
xdet4 anode4 drive detector
xdet5 anode5 drive detector
xdet6 anode6 drive detector
xdet7 anode7 drive detector
xdet8 anode8 drive detector
xdet9 anode9 drive detector
xdet10 anode10 drive detector
xdet11 anode11 drive detector
xdet12 anode12 drive detector
xdet13 anode13 drive detector
xdet14 anode14 drive detector
xdet15 anode15 drive detector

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

* Tian's method across each line buffer's 200 ohm link, as in the loops testbench
ivthlv xcl.xdac.nl xcl.xdac.inl dc 0 ac 0
ivthli 0 xcl.xdac.inl dc 0 ac 0
ivthhv xcl.xdac.nh xcl.xdac.inh dc 0 ac 0
ivthhi 0 xcl.xdac.inh dc 0 ac 0

.control
option klu
set loop_names = ( vthl vthh )
set near_nodes = ( xcl.xdac.nl xcl.xdac.nh )
set far_nodes = ( xcl.xdac.inl xcl.xdac.inh )
foreach index 1 2
  set loop = $loop_names[$index]
  set near = $near_nodes[$index]
  set far = $far_nodes[$index]

  alter i{$loop}v acmag=1
  ac dec 20 10k 200meg
  alter i{$loop}v acmag=0
  let link = real(v($far)[0] - v($near)[0])
  let vx = v($far)/link
  let ix = -((v($near) - v($far))/link + 1)/link
  set voltage_plot = "$curplot"

  alter i{$loop}i acmag=1
  ac dec 20 10k 200meg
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
  let crossover_mhz = crossover/1e6
  echo "{$loop}_pm_deg = $&margin"
  echo "{$loop}_crossover_mhz = $&crossover_mhz"
end
.endc
.end
