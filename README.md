# icefield-channel

icefield-channel is a one-pixel spectroscopic readout channel in SKY130 for a
hybrid CdTe X-ray imaging spectrometer at 250 um pitch. It reads one anode of a
Schottky CdTe pixel (200 fF, 0.4 to 20 pA of leakage), turns 0 to 36,000
electrons into a semi-Gaussian pulse peaking about 1.05 us after the charge, fires a discriminator
hit above a threshold, and lets a production tester count hits from charge
injection without a radioactive source.

```
               vtp --[sw]--+
                           | Cinj 12 fF
 anode --+-----------------+--[ CSA ]--+-- vcsa --[ 24 Cf || 24 reset copies ]-- vcr --[ INT1 ]--[ INT2 ]--100k-- shaper_out --[ DISC ]-- hit
 Cdet,   |   Cf 25 fF and subthreshold |                                                 CR-RC2, tau 0.36 us, ptrim        |       vth      |
 ileak   +------- reset PMOS ----------+                                                                                vbl = vref    [ sequencer ]
                                                                                                                      clk rst_n shift sdi sdo start busy
```

The charge-sensitive amplifier is a folded cascode with a 48 um PMOS input and
a 25 fF MIM feedback capacitor. A pfet_01v8 of W = 1 um, L = 15 um in
subthreshold returns the charge and carries the detector leakage. Pole-zero
cancellation uses 24 copies of that reset device and 24 copies of Cf, so the
current into the shaper is 24 times the detector current whatever the leakage
and temperature. The folding sink is 46 fingers of its bias diode with
2.86 kOhm of source degeneration, which keeps its noise below the input
device's. Two capacitively fed-back OTA integrators with standard-Vt input
pairs make the CR-RC2 shaper, and a 100 kOhm resistor with the 1 pF load adds
a fourth pole at 1.6 MHz. A two-stage comparator makes the hit, and a
constant-gm generator with start-up biases everything except the amplifier's
input branch, which iref sets. At power-up the bias holds the reset off while
the amplifier's lines settle from above, so the reset brings the anode up to
its operating point from below and never strands charge at the input
(Design notes, "Charge stranded at the input after a dead start"). The test-mode sequencer (rtl/sequencer.sv) runs
in ngspice through d_cosim and Icarus, behind kit standard cells at every pin.

The three shaping time constants are trimmed together by ptrim[1:0], which
adds capacitance on vcr (switched to vss) and unit capacitors in C1 and C2
(switched at the virtual grounds, and shorted to the integrator's output
while idle): code 0 gives x0.88, 1 x1.00, 2 x1.12 and 3 x1.24. The core's
wiring on vcr dilutes the vcr units, so the CR pole moves by x0.89 to x1.22.
At test, and in every testbench that depends on the pulse shape, the
code whose peaking time is nearest 1.05 us is chosen (benches/trim_search.spice
runs one short transient a code and prints ptrim_code).

The charge amplifier, its reset and copies, Cf and its units and the
injection capacitor with its switches (csa_core) are drawn by
layout/csa_core.tcl from the kit's Magic generators: the reset at the centre of
a 5 x 5 array of its copies on one n-well tied to vcsa, inside a ring of
dummies, and Cf at the centre of a 5 x 5 array of MIM units. The anode's
wiring over the vcsa plate adds 2.8 fF to Cf but only 2.2 fF to each unit, so
Cf is drawn at 3.34 um (24.36 fF) against the units' 3.39 um (25.06 fF), which
makes the extracted ratio 24.07. The core is 129.4 x 57.1 um (7,382 um2).
Every testbench simulates its extraction (capacitance only), while the other
blocks stay schematic.

![csa_core layout](doc/figures/csa_core_layout.png)

## Results

The figures below come from `.ci/run` (`make test`, which runs `signoff run`
on both configurations) in a clean clone on 2026-12-22 with signoff 1.6c and
ngspice 45, on the extracted csa_core with the other blocks as schematics.
signoff labels these rows "met on the schematic" because four blocks have no
layout. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, res and
cap high) and ff_hot (ff, 1.98 V, 70 C, res and cap low), each at its own trim
code (1, 0 and 3). Where a row has mismatch samples, the worst of them is given
beside the corner figure.

| Row | Testbench figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| ENC at 20 pA | noise.enc_e | at most 120 e- rms (stretch 60 at tt) | 45.6 | 44.6 | 50.1 | met |
| INL, 0 to 36,000 e- | linearity.inl_pct | at most 1 % FS | 0.019 | 0.040 | 0.032 | met |
| Peaking time, 0.4 and 20 pA | pulse.peaking_us | 0.8 to 1.3 us | 1.068, 1.069 | 1.177, 1.178 | 1.006, 1.007 | met |
| Undershoot, 20,000 e-, 0.4 and 20 pA | pulse.undershoot_pct | at most 3 % | 0 (0.22 at worst of 20 samples) | 0.005 | 0 | met |
| Test-mode gain, 36,000 e- | testpulse.gain_error_pct | at most 5 % | 0.23 | 0.05 | 0.98 | met |
| Power at 1.8 V, 27 C | power.total_uw | at most 200 uW | 135.7 | | | met |
| Whole channel, counts | system.count_error | 0 | 0 | 0 | 0 | met |
| CSA phase margin | loops.csa_pm_deg | at least 50 deg | 88.2 | 87.8 | 88.7 | met |
| INT1 phase margin, worst code | loops.int1_pm_deg | at least 50 deg | 85.8 | 88.4 | 83.7 | met |
| INT2 phase margin, worst code | loops.int2_pm_deg | at least 50 deg | 87.8 | 89.6 | 85.7 | met |
| Bias start-up | startup.bias_settle_us | at most 20 us | 9.7 | 11.1 | 9.0 | met |
| Baseline start-up | startup.baseline_settle_us | at most 200 us | 97 | 131 | 77 | met |
| Model against transistors, 10,000 e- | model.peak_error_pct | at most 3 % | 1.38 | 1.52 | 1.23 | met |
| Threshold dispersion (stretch) | threshold.threshold_e | at most 250 e- rms | 671 (30 samples) | | | unmet, printed |
| Sequencer testbench | seq_bench.failures | 0 | 0 of 17 cases | | | met |
| Sequencer reset in Icarus | seq_reset.unknown_outputs | 0 | 0 | | | met |
| Sequencer flow, sky130_fd_sc_hd at 10 MHz | seq_flow.route_violations, setup_slack_ns, hold_slack_ns | 0, at least 0, at least 0 | 0, 36.267 ns, 0.212 ns (worst of slow and fast, 5 % derate) | | | met |

Both configurations end in SIGNOFF PASS. The channel's planted faults are all
caught: the pole-zero fault (20 copies' gates on vcsa, in the schematic and
the layout script alike) fails the undershoot row, C1 doubled in integrator1
fails the peaking row at ss_cold, and a sequencer that counts every hit fails
seq_bench. The core's own configuration (signoff/csa_core.toml) passes zero
DRC errors in Magic's rules and the kit's KLayout deck, an LVS match, its area
(7,382 um2 against 20,000), the amplifier's phase margin on its extraction,
and its planted layout fault, which LVS catches. That CI run (commit 44a4a1d)
took 699 s of wall time on 8 cores, while one core was busy with `make
seq-full`. A second clean-clone run on a0236bc, which changed only the
documents and their figures, gave the same figures in 965 s under the same
load. The only
row of signoff/pending is the later 4 x 4 cluster.

The startup testbench also prints vcsa - anode at the end of its 300 us run,
which is positive once the reset conducts forward and the amplifier has left
its rail: 0.22 V at tt, 0.29 V at ss_cold and 0.17 V at ff_hot in that run.
vcsa is then still above its operating point and returns to it with the
reset's own time constant, which the pole-zero network keeps out of the
shaper.

Beside its rows, the linearity testbench reports the headroom at 36,000
electrons: 0.58 V between vdd and the highest vcsa at tt and 0.46 V at ff_hot,
and 0.50 V and 0.41 V above the highest shaper output. The gain is 11.8 uV per
electron at tt (11.7 at ss_cold, 11.1 at ff_hot, at each corner's code), with
Cf and the anode's wiring at 27.2 fF in the extraction.

The ENC comes from .noise integrated from 1 kHz to 100 MHz at the shaper
output, divided by the transient gain, because ngspice devices are silent in
transient. The detector's shot noise is added as a 2qI noise current. The
kit's model gives the subthreshold reset only 0.33 of 2qI at 20 pA, so the
testbench measures a lone reset device at the channel's operating point and
adds the shortfall at the anode. The 24 copies have the same shortfall towards
vcr and it is not added (their budgeted share is about 3 electrons). The
testbench also prints each group's share, which add in power to the total:

| Share at 20 pA (e- rms) | tt | ss_cold | ff_hot |
|---|---|---|---|
| detector shot noise | 12.9 | 13.3 | 12.9 |
| reset shortfall, reset and copies | 9.7, 6.7 | 10.5, 6.6 | 9.3, 6.8 |
| input device | 12.8 | 12.1 | 13.8 |
| folding sink and its resistors | 8.6 | 7.5 | 10.4 |
| rest of the amplifier | 6.5 | 6.0 | 8.1 |
| shaper resistors | 34.1 | 32.7 | 38.1 |
| OTAs | 13.8 | 13.3 | 15.2 |
| bias | 11.2 | 13.0 | 12.0 |
| discriminator | 3.4 | 3.0 | 4.0 |
| rest of the testbench (references, trim pins) | 1.6 | 1.5 | 1.9 |

The bias share comes mostly from the constant-gm core, which reaches
shaper_out through the discriminator's large input pair behind the 100 kOhm
output resistor. It rose from 10.0 to 13.0 e- at ss_cold with the reset
hold, which returned the sink line's filter to vdd through PMOS capacitors.
Which device in the bias carries the rise was not traced.

The threshold testbench refers a threshold 0.1 V above vbl to the input with
the gain of the chosen code, takes the baseline against vbl from an operating
point, and finds the comparator's rising trip with a slow ramp of vth. Over 30
fixed-seed samples at tt the threshold scatters by 671 e- rms: the baseline by
660 e- (7.8 mV) and the comparator by 58 e- (0.69 mV). The 250 e- stretch stays
unmet because of the shaper baseline, which the later cluster's trim DAC is
planned to take out. The hysteresis is 2.0 to 3.0 mV. The figure was 536 e-
before the reset hold was added. Over 100 samples at tt (`signoff sim
signoff/channel.toml threshold --corner tt --samples 100`) the testbench
gives 629 e- now and 584 e- on the circuit before the change, so most of the
move comes from the 30-sample estimate itself.

![shaper_out, hit and the injection switch during the system testbench at tt](doc/figures/system_tt.png)

The plot comes from `make system` (tt, extracted core). The first four
injections are counted against a threshold 40 mV above vbl, and the last four
fall below a threshold 250 mV above it. Each injection's rising edge gives the
negative pulse and its falling edge the counted one. At 4.5 us the trim moves
from code 0, where reset leaves it, to code 1 when the update register takes
the first configuration, which no longer shows: it gave a 30 mV spike and
deepened the first pulse while idle trim units were held at vss. The small
mark at 61 us is vth stepping from 40 to 250 mV over the baseline.

### Model

model/channel.va is a Verilog-A model of the whole channel, compiled by
OpenVAF (`make model`). It follows the circuit's equations: the charge gain
1/c_f with the reset's return (tau_reset) and a slow share of the step, the
pole-zero copies into the CR node (k_cr, tau_cr), each integrator's gain with
a main and a rise pole, the output pole, a soft limit at either rail, the test
injection through c_inj, and a discriminator whose hysteresis comes from a
latch node with a tanh, so it has no cross, timer or transition. The model
testbench (`python3 -m icefield.model_bench`, a command bench in
signoff/channel.toml) runs the transistor channel's trim search, then the
amplifier, each integrator and the discriminator alone at that corner and
code, fits the model's parameters in Python (icefield/fit.py), and compares
the model's peak for 10,000 electrons with the transistors'. In the CI run
the model lay 1.38 % below the extracted channel at tt, 1.52 % at ss_cold and
1.23 % at ff_hot. The slow share (10.8 % of the step over 0.75 us at tt) is the
reset gates' bias following the well that vcsa drives (Design notes, "Slow
share of the amplifier step").
model/channel_tt.spice keeps the card fitted at tt for the sequencer
testbench (`make model-card`).

`make linewidth` runs the model fitted at tt under a 122 keV line (27,600
electrons) with 2,000 seeded Poisson arrivals at 12.5 kHz, finds each pulse
height in Python and adds the ENC of the noise testbench at tt in quadrature.
It was last run on 2026-12-22 on the extracted core's fit of this circuit:
the line is 100 e- (442 eV) FWHM at 0.4 pA and 107 e- (475 eV) at 20 pA.
Pile-up merged 39 of the 2,000 events and moved 60 heights by more than 2 %,
and it widens the line's core by only 0.2 e-. It is an estimate because the
model is noiseless.
`make scurve` steps the test charge through the model with a seeded trrandom
noise current scaled to the ENC, and gives a width of 42.6 e- against 42.4 e-
of ENC at 0.4 pA. Both are plotted in the datasheet.

### Crossings

`make crossings` runs each block's shortest testbench (loops, pulse,
testpulse, threshold, startup) once at the four crossings, on the extracted
core. It was last run on 2026-12-22 on this circuit and every row is met
there, with vcsa - anode at 0.18 to 0.25 V at the end of each start-up:

| Crossing | Code | Peaking (us) | Test gain error (%) | Lowest vcsa (V) | INT1, INT2 PM (deg) | Baseline start-up (us) | Hysteresis (mV) |
|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 70 C | 1 | 1.054 | 0.23 | 0.67 | 85.7, 86.7 | 93.7 | 2.66 |
| ff, 1.62 V, 70 C | 0 | 1.040 | 1.29 | 0.67 | 85.0, 87.1 | 86.7 | 2.75 |
| ff, 1.98 V, 70 C, res and cap high | 0 | 1.278 | 0.78 | 1.08 | 89.8, 88.4 | 94.0 | 2.68 |
| ss, 1.62 V, 0 C, res and cap low | 3 | 0.923 | 0.08 | 0.50 | 82.3, 86.7 | 102.3 | 2.49 |

The slow-passive crossing first peaked at 1.3016 us, which shortened the
shaper's resistors by 3 %, the test pulse first read 5 to 8 % high until
its charge counted the drawn capacitor's edge, and the reset hold first took
the same crossing's baseline start-up to 219.5 us until vref's filter was
returned to vdd (Design notes).

### Sequencer testbench

The seq_bench testbench (icefield/seq_bench.py) runs the sequencer in ngspice
through d_cosim and Icarus, behind the kit cells of
benches/sequencer_cosim.spice, around the channel's Verilog-A model with the
card of model/channel_tt.spice. The tester's pins are driven through 1 kOhm
and 5 fF with 2 ns edges, the threshold through 10 kOhm and vtp through
1 kOhm, and the fixture's detector adds charge where a case needs it. Every
case is checked for its injections, the length of busy in clock cycles, the
hits it should give, the 39 bits read back on sdo at the next shift and ptrim
held through that shift. The testbench prints one line a case and the number
of failed cases.

| Case | Stimulus | Expected |
|---|---|---|
| above_threshold, below_threshold | 10,000 electrons against 40 and 250 mV over the baseline | 3 of 3, 0 of 2 |
| n_pulses_0, n_pulses_1 | 0 and 1 pulses | no busy and 0, 128 cycles and 1 |
| spacing_clamped | spacing 40 | 128 cycles a pulse |
| chain_readback | 3 pulses, spacing 129, ptrim 2 | every field back on sdo |
| ptrim_steady | ptrim 2 to 1 | both bits held until shift falls |
| start_while_busy | a second start 200 cycles into a run of 3 | one run of 384 cycles |
| two_starts | two starts after one shift | two runs of 256 cycles, count 2 |
| detector_outside_window | detector charge 30 and 108 cycles into each period | 2 of 2, 6 hits |
| detector_in_window | a second hit from the detector 25 cycles into each window | 2 of 2, 4 hits |
| detector_alone | no test charge, detector charge in two of three windows | 2 |
| full_scale | 36,000 electrons | 2 of 2 |
| short_hit | vtp found on the model alone for a 60 ns hit (43.7 mV at this card) | 3 of 3, every hit under 100 ns |
| hit_held_high | threshold 200 mV under the baseline | 2 of 2, hit never falls |
| reset_mid_run | rst_n low 350 cycles into a run of 4 | busy ends, count and chain read 0 |
| n_pulses_1023_first_16 | 1023 pulses at spacing 128, read after 16 | count 16, run still going |

The kit cells cost about 35 ms of CPU a clock cycle, so a whole run of 1023
pulses at the shortest spacing (131,000 cycles) takes more than an hour. In
CI the testbench runs the first 18 periods of such a run, reads the count of
16 over the chain between two windows without stopping the run, and ends it
with rst_n. The whole run, with the count reaching 1023 and busy falling, is
`make seq-full` (benches/seq_full.toml, outside CI). It was last run on
2026-12-22 on this model card and passed its checks: 1023 injections of
64 cycles, busy for 130,944 cycles, 1023 hits, and a count of 1023 read back
over the chain, in 85 minutes of wall time on one core while CI shared the
machine. The two decks of the CI
testbench run side by side, one thread each, in about 5 minutes of wall time.
The planted fault (tests/faults/sequencer_counts_every_hit.patch) counts
every rising edge of the synchronised hit during a run.

The short hit depends on the model's latch, which lets go within 100 ns only
when the shaper's peak is a fraction of a millivolt over its trip (vth plus
the fitted offset). That band of vtp moves whenever the card is refitted, so
the testbench first finds, by bisection on the model alone, the vtp whose hit
lasts 60 ns, and prints it.

### Open points

- The threshold dispersion stretch figure (250 e- rms before trim) is not
  met. The shaper's baseline sets it, and the later cluster's trim DAC is
  meant to take it out.
- Only csa_core is drawn. The shaper, discriminator and bias are simulated as
  schematics with estimated wire loads.
- The third round of the design review (Design review of the channel plan,
  "Third round, after the design changes") read the
  three changes made to the architecture during the design. Its dead-start
  and trim-write faults are fixed in the circuit. Its output-load, vth-source
  and pulse-threshold faults are met by the datasheet's integration notes,
  and two circuit fixes are left for the next revision: a 50 kOhm output
  resistor, which would let shaper_out drive more than 1 pF, and a reset
  value of code 3 for ptrim, which would take away the disturbance of the
  first trim write after power-up.
- The line width and the S-curve are estimates from the noiseless model with
  the ENC of .noise added.

The datasheet for an engineer who integrates the channel is
doc/datasheet.rst.

## Using it

The checks need `signoff`, the project's sign-off tool, as installed on the
machine image. Only a run that ends in SIGNOFF PASS is signed off. Until every
row of the specification is built and met, CI ends in SIGNOFF OPEN, and the
open items stand in signoff/pending, which CI prints.

| Command | What it does |
|---|---|
| `make system` | The channel's main job: the whole channel with the sequencer acting at tt, then build/plots/system_tt.png of shaper_out, hit and the injection switch |
| `make test` | Exactly what CI runs: builds the sequencer and the core's GDS, the Python tests, `signoff run` whole on signoff/channel.toml and signoff/csa_core.toml, and the pending list |
| `make layout` | build/layout/csa_core.gds from layout/csa_core.tcl (Magic, about 1 s) |
| `make layout-plot` | doc/figures/csa_core_layout.png from the GDS (KLayout's Python module) |
| `make crossings` | Outside CI: each block's shortest testbench at the four crossings, on the extracted core |
| `make seq-flow` | The sequencer through the stock OpenROAD flow on sky130hd in build/seq_flow, then its route violations and its setup and hold slack at the slow and fast corners |
| `make datasheet-runs` | Outside CI: the supply, recovery, pulse and linearity testbenches, and the noise testbench from 0.4 to 20 pA, at tt, ss_cold and ff_hot on the extracted core, into build/datasheet |
| `make figures` | doc/figures/pulse_corners.png, linearity_corners.png, enc_leakage.png, scurve.png and line_122kev.png from the runs of `make datasheet-runs`, `make linewidth` and `make scurve` |
| `make model` | build/model/channel.osdi from model/channel.va (OpenVAF) |
| `make model-card` | model/channel_tt.spice, the model's parameters fitted at tt, for the sequencer testbench |
| `make linewidth` | Outside CI: the 122 keV line through the model at tt and its width, into build/datasheet/linewidth |
| `make scurve` | Outside CI: an S-curve from test injection through the model at tt with noise from .noise, into build/datasheet/scurve |
| `make seq-full` | Outside CI: the sequencer testbench's whole run of 1023 injections (benches/seq_full.toml, over an hour) |
| `make generated` | Rewrites the generated files (benches/system.sp and tests/cases) from their generators |

The tools are ngspice 45, OpenVAF, Icarus Verilog 13, Magic, Netgen, KLayout, Yosys and
OpenROAD with its flow scripts from the machine image, and Python 3 with
numpy, matplotlib and pytest. `.ci/run` installs the Python packages and
checks that the other tools are present.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 to 70 C |
| anode | in | detector anode, CSA input |
| iref | in | 1 uA reference current into the pin, sets the CSA's 46 uA |
| vth | in | discriminator threshold, absolute volts, set against vbl |
| vtp | in | test-pulse level, 0 to 0.6 V (Q = Cinj x vtp) |
| vbl | out | shaper baseline reference |
| shaper_out | out | semi-Gaussian output into 1 pF, through 100 kOhm |
| hit | out | discriminator output, through a kit buffer |
| clk, rst_n | in | 10 MHz tester clock, asynchronous reset (low) |
| shift, sdi, sdo | in, in, out | 39-bit chain, see below |
| start, busy | in, out | start a run of n_pulses injections, run in progress |

The chain shifts on rising clk edges while shift is high. Bit 0 drives sdo and
sdi enters at bit 38, so every field moves LSB first. The count of the last run
is captured when shift rises, and the update register takes the configuration
when shift falls.

| Chain bits | Field |
|---|---|
| 0 to 9 | count[9:0] |
| 10 | test_en |
| 11 to 20 | n_pulses[9:0] |
| 21 to 36 | spacing[15:0], cycles between injections, at least 128 |
| 37 to 38 | ptrim[1:0] |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, and channel.spice, the level above |
| layout | the Magic script of the drawn core, its make rules and its plot |
| rtl | the sequencer |
| model | the channel's Verilog-A model and its parameters at tt |
| benches | ngspice testbenches, their shared fixture, the sequencer's co-simulation wrapper and its reset testbench |
| flow | the sequencer's OpenROAD flow script, its configuration and constraints |
| icefield | Python measurements that the testbenches' post scripts run |
| tests | known-answer tests of the measurements, with their cases, and the planted faults |
| signoff | the configurations of the channel and of the drawn core, the locked limits and the pending list |
| doc | the datasheet, the design review, the design notes and their figures |
