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
the amplifier's lines settle from above, so after a dead start from 0 V the
reset brings the anode up to its operating point from below and strands no
charge at the input (Design notes, "Charge stranded at the input after a dead
start"). After a supply dropout too short for the anode to discharge, the
anode restarts from where it floated, and the input can stay displaced and the
gain low for longer than the start-up time that the datasheet gives. At
ss_cold that case fails. The test-mode sequencer (rtl/sequencer.sv) runs
in ngspice through d_cosim and Icarus, behind kit standard cells at every pin.

The channel has two supply domains. The analog one (vdda, vssa) feeds the
amplifier, the shaper, the bias and the comparator's analog stages, and the
logic one (vddd, vssd) feeds the comparator's output inverters, the hit
buffer, the injection driver and the sequencer's cells. A signal crosses
between them only into a gate. The input device's source sits on vdda, so a
10 mV step on vdda looks like 8,506 electrons at tt while the same step on
vddd looks like 7.3 (supply testbench, ``make datasheet-runs`` at tt).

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
on both configurations) in a clean clone of commit 35726e1 on 2026-12-23 with
signoff 1.6c and ngspice 45, on the extracted csa_core with the other blocks
as schematics.
signoff labels these rows "met on the schematic" because four blocks have no
layout. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, res and
cap high) and ff_hot (ff, 1.98 V, 70 C, res and cap low), each at its own trim
code (1, 0 and 3). Where a row has mismatch samples, the worst of them is given
beside the corner figure.

| Row | Testbench figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| ENC at 20 pA | noise.enc_e | at most 120 e- rms (stretch 60 at tt) | 45.6 | 44.6 | 50.0 | met |
| INL, 0 to 36,000 e- | linearity.inl_pct | at most 1 % FS | 0.018 | 0.040 | 0.024 | met |
| Peaking time, 0.4 and 20 pA | pulse.peaking_us | 0.8 to 1.3 us | 1.068, 1.069 | 1.177, 1.178 | 1.006, 1.007 | met |
| Undershoot, 20,000 e-, 0.4 and 20 pA | pulse.undershoot_pct | at most 3 % | 0 (0.23 at worst of 20 samples) | 0.007 | 0 | met |
| Test-mode gain, 36,000 e- | testpulse.gain_error_pct | at most 5 % | 0.17 | 0.01 | 0.89 | met |
| Power at 1.8 V, 27 C, vdda and vddd | power.total_uw | at most 200 uW | 142.6 (vddd under 0.001) | | | met |
| Whole channel, counts | system.count_error | 0 | 0 | 0 | 0 | met |
| CSA phase margin | loops.csa_pm_deg | at least 50 deg | 88.2 | 87.8 | 88.7 | met |
| INT1 phase margin, worst code | loops.int1_pm_deg | at least 50 deg | 85.8 | 88.4 | 83.7 | met |
| INT2 phase margin, worst code | loops.int2_pm_deg | at least 50 deg | 87.8 | 89.6 | 85.7 | met |
| Bias start-up | startup.bias_settle_us | at most 20 us | 9.7 | 11.1 | 9.0 | met |
| Baseline start-up, from the start of a 10 us supply ramp | startup.baseline_settle_us | at most 200 us | 97 | 132 | 78 | met |
| Model against transistors, 10,000 e- | model.peak_error_pct | at most 3 % | 1.39 | 1.52 | 1.23 | met |
| Threshold dispersion (stretch) | threshold.threshold_e | at most 250 e- rms | 672 (30 samples) | | | unmet, printed |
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
and its planted layout fault, which LVS catches. The cluster's rows and its
planted trim fault are in the Cluster section below. That CI run ran 191
Python tests and took 1,698 s of wall time on 8 cores with an empty HOME,
with nothing else running beside it. It runs at most five
testbenches at once, because a 16-pixel testbench holds 3.8 GB in ngspice.
signoff/pending holds only the parts of the cluster that are not built yet:
its sequencer, the whole cluster's run, the equalisation and the cluster's
datasheet.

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
| bias | 11.1 | 12.8 | 11.8 |
| discriminator | 3.4 | 3.0 | 4.0 |
| rest of the testbench (references, trim pins) | 1.6 | 1.5 | 1.9 |

The bias share comes mostly from the constant-gm core, which reaches
shaper_out through the discriminator's large input pair behind the 100 kOhm
output resistor. At ss_cold it rose from 10.0 to 13.0 e- with the reset
hold, which returned the sink line's filter to vdd through PMOS capacitors,
and it reads 12.8 e- in the run above. Which device in the bias carries the
rise was not traced.

The threshold testbench refers a threshold 0.1 V above vbl to the input with
the gain of the chosen code, takes the baseline against vbl from an operating
point, and finds the comparator's rising trip with a slow ramp of vth. Over 30
fixed-seed samples at tt the threshold scatters by 672 e- rms: the baseline by
670 e- (7.9 mV) and the comparator by 58 e- (0.68 mV). The 250 e- stretch stays
unmet because of the shaper baseline, which the later cluster's trim DAC is
takes out (cluster_trim, Cluster). The hysteresis is 2.1 to 3.0 mV. The
figure was 536 e- before the reset hold was added. Over 100 samples at tt
(`signoff sim signoff/channel.toml threshold --corner tt --samples 100`) the
testbench gave 629 e- with the reset hold and 584 e- on the circuit before
it, so most of the move comes from the 30-sample estimate itself. Those
100-sample runs predate the doubled vref branch and were not run again.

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
the model lay 1.39 % below the extracted channel at tt, 1.52 % at ss_cold and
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
and in the model it widens the line's core by only 0.2 e-. It is an estimate
because the model is noiseless, and it leaves out the drift of the
amplifier's operating point with the average signal current. The model's
charge gain does not depend on that operating point, but the circuit's does:
at 12.5 kHz the 27,600 e- pulses carry about 55 pA on average, well above the
leakage, so vcsa rises and each pulse's height depends on the time since the
one before. The circuit's line at this rate is wider than the estimate, and
the 0.2 e- of pile-up is the model's figure, not the circuit's.
`make scurve` steps the test charge through the model with a seeded trrandom
noise current scaled to the ENC, and gives a width of 42.6 e- against 42.4 e-
of ENC at 0.4 pA. Both are plotted in the datasheet.

### Crossings

`make crossings` runs each block's shortest testbench (loops, pulse,
testpulse, threshold, startup) once at the four crossings and the two
split-supply crossings, on the extracted core, and threshold_dac at ff,
1.98 V, 0 C with the passives low, where the DAC's current is highest.
pulse, testpulse and threshold were last run at the four crossings on
2026-12-22 on the circuit before the supply split, and at the two
split-supply crossings on commit 6596856. loops and startup were run at all
six on commit 35726e1 (`signoff sim benches/crossings.toml loops startup
--corner ...`), which gives the table's phase margins and start-up times.
Every row is met at every crossing:

| Crossing | Code | Peaking (us) | Test gain error (%) | Lowest vcsa (V) | INT1, INT2 PM (deg) | Baseline start-up (us) | Hysteresis (mV) |
|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 70 C | 1 | 1.054 | 0.23 | 0.67 | 85.6, 86.7 | 94.2 | 2.66 |
| ff, 1.62 V, 70 C | 0 | 1.040 | 1.29 | 0.67 | 85.0, 87.1 | 87.4 | 2.75 |
| ff, 1.98 V, 70 C, res and cap high | 0 | 1.278 | 0.78 | 1.08 | 89.8, 88.4 | 95.5 | 2.68 |
| ss, 1.62 V, 0 C, res and cap low | 3 | 0.923 | 0.08 | 0.50 | 82.3, 86.7 | 102.7 | 2.49 |
| ff, 70 C, vdda 1.62 V, vddd 1.98 V | 0 | 1.039 | 1.29 | 0.67 | 85.0, 87.2 | 87.4 | 2.75 |
| ss, 0 C, vdda 1.98 V, vddd 1.62 V | 1 | 1.017 | 0.04 | 0.91 | 86.8, 88.1 | 108.1 | 2.38 |

The start-up times count from the start of a 10 us supply ramp, and vcsa -
anode ends at 0.18 to 0.27 V. In the same runs the cluster's amplifiers keep
58.6 to 60.9 degrees (trim buffer), 71.8 to 81.8 (vthl) and 68.0 to 77.8
(vthh), with the fixture's pixel loads at thr 100, and the threshold lines
settle in 90.2 to 109.2 us. At ff, 1.98 V, 0 C threshold_dac puts thr 255
0.15 steps off the line through thr 0 and 128, with an INL of 0.34 mV and
a DNL of 0.23 LSB (commit e19f4e8). The cluster's flood was run at the two
split-supply crossings (Cluster).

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
  met. The shaper's baseline sets it. The cluster's pixel trim, now built on
  one pixel, has the range to take it out (Cluster), and the trimmed figure
  over 16 pixels belongs to the array's testbenches.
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

## Cluster

The specification's later stage puts sixteen channels at 250 um pitch in a
4 x 4 cluster of 1 x 1 mm with a shared threshold-trim DAC. Each pixel
(cells/pixel.spice) keeps the whole channel with its own bias, and adds a
6-bit trim of its own threshold and an injection gate. The periphery on one
side holds what the pixels share: the threshold DAC, the reference mirror
and, in the next stage, the cluster's sequencer. The new blocks were proven
on one pixel first, and the 16-pixel array (cells/cluster.spice) now stands
at every corner without its sequencer. The sequencer and the whole
cluster's run with it are still open in signoff/pending.

```
  vbl_ref --+                                     pixel (x16): the channel, plus
  thr[7:0] -+-[ threshold_dac ]-- vthl, vthh ----> [ pixel_trim: 6-bit DAC between vthl and vthh ]--> vth_i
  iref -------[ iref_mirror ]---- iref_1..16 ----> iref of each channel
  clk, chain -[ cluster_sequencer ]-- trim_i[5:0], inj_en_i, ptrim, thr --> pixels and DAC   (next stage)
                                  <-- hit_1..16
```

threshold_dac makes two buffered lines, vthl = vbl_ref + thr - span/2 and
vthh = vthl + span. A divider puts vdda/5 across nine resistor units to make
the reference current, and binary-weighted sinks of that current run through
one unit in the vthl amplifier's feedback, whose other input sits at
vbl_ref. The vthh amplifier adds 88 units of current through 84/88 of a unit
on top of vthl. The step and the span are therefore resistor ratios times a
fixed fraction of vdda: 1.01 mV and 86.7 mV at tt (1.8 V), 0.89 and
76.6 mV at ss_cold (1.62 V), and 1.13 and 96.6 mV at ff_hot (1.98 V). The
vthl amplifier's output stage sources a fixed 20 uA from the bias line and
sinks the rest. At thr 255 the line drives 211 units into its feedback
unit, up to 13.5 uA at ff, 1.98 V, 0 C with the passives low, where the
DAC's current is highest, and the sink still keeps 6.4 uA there. vbl_ref
is four of the pixel's vref branches in parallel, fed from the reference
mirror, so it sits where the pixels' baselines sit on average. iref_mirror
copies the cluster's one iref into sixteen cascoded PMOS sources of 1 uA and
two more for the periphery.

pixel_trim is an R-2R ladder between vthl and vthh, with transmission gates in
every leg and matching always-on gates in the series arms and the
termination, so vth_i = vthl + (code/64)(vthh - vthl) whatever the gates'
resistance. A 3 pF filter follows, then a unit-gain buffer: a PMOS pair into
a degenerated NMOS mirror driving an NMOS shunt on vth, with a PMOS source
and a damper of 1.9 kOhm and 20 pF. The buffer is what keeps the pixel's own
threshold still against the comparator's kick, and its offset is trimmed out
with the rest. Every logic input of these blocks (thr, the trim bits) enters
the analog domain only into a gate. thr's reset value is its top code and
every trim's is mid-code (32), so no pixel fires before it is configured;
those values belong to the cluster's sequencer, and the testbenches of this
stage drive the bits through 1 kOhm from the tester.

The results come from the same CI run as the channel's (commit 35726e1), on
the schematic with the channel's core extracted where a channel is in the
deck. The threshold_dac testbench loads the lines with sixteen pixel_trim
cells at code 0, where no ladder current passes from vthh into vthl, and
counts through the 256 codes in one transient, 4 us a code, because an
operating point of that deck takes seconds. The testbenches of the loops,
the start-up and pixel_threshold load the lines with the fixture's
pixel_load, a 100 kOhm string a pixel. The pixel_threshold testbench pulls
shaper_out slowly through the comparator's trip with a current from the
tester, at trim codes 32, 0 and 63,
so the threshold includes the comparator's own offset. Its spread is taken
against the lines' own setting, because the lines' offset is common to a
cluster and thr takes it out.

| Figure | Testbench figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Trim DNL, 64 codes | trim_dac.dnl_lsb | at most 0.5 LSB | 0.096 | 0.087 | 0.110 |
| Trim steps the wrong way | trim_dac.nonmonotonic | 0 | 0 | 0 | 0 |
| Trim buffer output impedance to 2 MHz, worst code | trim_dac.zout_ohm | at most 500 Ohm | 312 | 360 | 269 |
| Trim current, ladder and buffer | trim_dac.supply_ua | at most 6 uA | 4.00 | 3.44 | 5.06 |
| Trim output move for 1 uA in and out | trim_dac.load_shift_mv | printed | 0.30 | 0.36 | 0.24 |
| Trim buffer phase margin | loops.trim_pm_deg | at least 50 deg | 60.3 | 61.0 | 58.8 |
| Threshold DAC step | threshold_dac.step_mv | printed | 1.011 | 0.892 | 1.129 |
| Threshold DAC DNL, 256 codes | threshold_dac.dnl_lsb | printed (stretch 0.5 LSB) | 0.16 | 0.07 | 0.24 |
| Threshold DAC INL | threshold_dac.inl_mv | printed (stretch 1 mV) | 0.20 | 0.10 | 0.36 |
| thr 255 against the line through thr 0 and 128 | threshold_dac.top_error_lsb | at most 1 LSB | 0.06 | 0.07 | 0.15 |
| Line span, vthh - vthl | threshold_dac.span_mv | printed | 86.7 | 76.6 | 96.6 |
| Threshold at thr 0 against vbl_ref - span/2 | threshold_dac.zero_mv | printed | -0.49 | -1.30 | 0.37 |
| vthl, vthh impedance at 2 MHz | threshold_dac.vthl_zout_ohm, vthh_zout_ohm | printed | 1566, 1846 | 1496, 1958 | 1692, 1859 |
| Periphery current, sixteen copies included | threshold_dac.periphery_ua | at most 130 uA | 100.9 | 97.9 | 103.9 |
| Reference copies, worst error | threshold_dac.copy_error_pct | printed | 0.26 | 0.70 | 0.13 |
| Reference amplifier, vthl and vthh phase margins | loops.dacr_pm_deg, vthl_pm_deg, vthh_pm_deg | at least 50 deg | 88.9, 77.1, 73.3 | 88.9, 80.3, 76.1 | 89.1, 73.5, 69.8 |
| vthl and vthh settled after a dead start, 10 us supply ramp | startup.threshold_settle_us | at most 200 us | 100.1 | 118.1 | 83.1 |
| Pixel's trim step, codes 0 to 63 | pixel_threshold.step_mv | at most 1.5 mV | 1.333 | 1.179 | 1.481 |
| Pixel's trim span | pixel_threshold.span_mv | printed | 84.0 | 74.3 | 93.3 |
| Spread to trim, 30 samples at tt | pixel_threshold.spread_mv, spread_e | at most 10.4 mV rms (stretch 890 e-) | 8.13 mV, 696 e- | | |

Every row is met. The spread's limit is a quarter of the pixel's half-span
at tt, and with the vref branch doubled the span now covers 5.2 sigma each
side. Over the 30 samples the pixel's baseline sits -15.5 to +20.9 mV from
vbl_ref (8.2 mV rms), the trim's output at code 32 scatters by 6.3 mV rms
against vbl_ref (the buffer's and the lines' offsets together), the
comparator by 0.60 mV, and the worst sample needs 18.8 mV of the 42 mV on
its side. The gain for spread_e comes from one 10,000 e- pulse at ptrim
code 1, tt's code. The channel's own threshold testbench and its stretch
row measure the untrimmed 672 e- against the pixel's own vbl.

The planted fault (tests/faults/pixel_trim_bit_swapped.patch) crosses the
gates of bit 4's transmission-gate pair, so the trim follows code XOR 16. It
fails trim_dac.nonmonotonic (two wrong-way steps of about 43 mV) at every
corner, and signoff's faults check catches it in the CI run.

Because the step and the span follow vdda, each 1 % of supply change after
a trim brings back 1 % of every pixel's offset (by design, not measured yet). At the two split-supply
crossings the new amplifiers keep their margins (Crossings, above).

### The array

cells/cluster.spice places the sixteen pixels in four columns of four, with
the periphery (threshold_dac and iref_mirror) along the edge next to row 0
and the DAC at its centre. Pixel p sits in row p / 4 and column p mod 4. The
lines that cross the cluster carry estimated wire loads. vthl, vthh and vtp
run as a trunk from the DAC to the four columns and then up each column, in
2 um of metal 3 (5.9 Ohm and 37.5 fF every 250 um), and the injection line
follows the same route in 0.5 um of metal 2. Each pixel's own lines (its iref
copy, six trim bits, enable, hit and the shaper_out monitor) climb its
column at 0.15 fF/um, from 19 fF in row 0 to 131 fF in row 3. The fourth
pole's 1 pF sits on chip at each shaper output. The periphery holds 100 pF
of MOS decoupling on each domain. No coupling between neighbouring pixels'
nodes is modelled, and neither is the supply grid's resistance.

| Pin | Direction | Description |
|---|---|---|
| vdda, vssa, vddd, vssd | supply | analog and logic domains |
| anode0 to anode15 | in | detector anodes |
| iref | in | 1 uA into the pin, copied to every pixel and the periphery |
| vtp, inject | in | test-pulse level and the shared injection line |
| thr0 to thr7, ptrim0, ptrim1 | in | global threshold and shaping code |
| trim<p>_0 to trim<p>_5, enable<p> | in | each pixel's 6-bit trim and injection enable |
| hit0 to hit15 | out | discriminator outputs, to the sequencer's capture flops |
| shaper_out0 to shaper_out15 | out | shaper monitors |

The array's testbenches run without the clock (design review, case 25). The
tester drives every configuration pin through 1 kOhm from
benches/cluster_fixture.spice, which benches/gen_cluster_pins.py writes. A
16-pixel deck expands in about 30 s and holds 3.8 GB in ngspice, and an
operating point takes about 21 s with KLU, so each testbench keeps its
phases in one transient with `stop`, `alter` and `resume`.

- cluster_trim takes the baselines and every pixel's vth from the
  operating point at mid-code, moves thr so that the pixels' mean threshold
  sits 20 mV above their baselines, and chooses each code. A slow ramp of
  current into every shaper_out (1 mV/us) then finds each comparator's own
  trip, the codes are corrected once, and a second ramp measures the trimmed
  thresholds. The same run rechecks them at 0 and 70 C with the codes kept.
  Electrons use the gain of a 10,000 e- detector pulse in pixel 0 at the
  trim temperature.
- cluster_flood feeds the four supply pins through 2 nH and 0.5 Ohm each.
  Pixel 9 takes a first 36,000 e- pulse that sets thr for 1,000 e-, then
  fifteen pixels take 36,000 e- together at 8 us while pixel 12 stays quiet,
  and pixel 9 takes 36,000 e- alone at 17 us. Pixel 12 is at the far end of
  the longest line run, and pixel 9 is an inner pixel with neighbours 5, 8,
  10 and 13. The analog figures are taken against the cluster's own vssa,
  because at the hit edges the whole analog domain moves against the board
  (vssa_mv printed apart).
- cluster_function enables pixels 15 (the far corner, at the end of the
  injection line) and 6 (inside), sets thr 3,000 injected electrons above
  the baseline from the negative pulse of the first injection edge, and
  fires two injections of 10,000 e- (vtp for 12 fF). Every pixel's hits are
  counted.
- cluster_power averages the idle supply currents over a transient, with
  thr at its top code, mid-code trims and no pixel enabled.
- cluster_loops measures the vthl and vthh buffers' phase margins with the
  sixteen pixels and the lines' wires, by Tian's method across the buffers'
  200 Ohm links.

Every cluster testbench runs at ptrim code 1, which is tt's code. A shaping
search would cost four pulses with their settling in a 16-pixel deck, and
the figures in millivolts do not depend on the code. The figures in
electrons use the gain measured in the same run at code 1, which is 10.4
uV/e- at ss_cold and 13.1 at ff_hot (11.7 and 11.1 at those corners' own
codes), so they are the electrons of code 1.

The figures come from the CI run of commit 35726e1, on the schematic with
the extracted core (signoff labels them "met on the schematic"). The
mismatch samples are fixed seeds at tt.

| Figure | Testbench figure | Limit | tt | ss_cold | ff_hot | 3 samples at tt |
|---|---|---|---|---|---|---|
| Threshold spread before trim | cluster_trim.untrimmed_e | printed | 0.47 | 0.60 | 0.34 | 408, 827, 603 |
| Threshold spread after trim | cluster_trim.trimmed_e | at most 50 e- rms | 0.47 | 0.60 | 0.34 | 34.0, 35.1, 30.1 |
| Recheck at 0 C, 70 C | cluster_trim.recheck_cold_e, recheck_hot_e | printed | 0.44, 0.50 | 3.59, 0.60 | 0.34, 0.38 | 36.2, 38.7; 35.1, 43.7; 32.2, 44.9 |
| Recheck, worst of 0 and 70 C | cluster_trim.recheck_e | at most 50 e- rms | 0.50 | 3.59 | 0.38 | 38.7, 43.7, 44.9 |
| Pixels outside the span | cluster_trim.outside_span | printed | 0 | 0 | 0 | 0, 0, 0 |
| Quiet pixel's largest excursion in the flood | cluster_flood.quiet_e | at most 60 e- | 4.8 | 7.0 | 3.0 | |
| False hits at 1,000 e- | cluster_flood.false_hits | 0 | 0 | 0 | 0 | |
| Largest move of vthl or vthh | cluster_flood.line_mv | at most 0.2 mV | 0.024 | 0.021 | 0.028 | |
| Quiet pixel's vth move | cluster_flood.vth_quiet_mv | printed | 0.022 | 0.015 | 0.026 | |
| Analog ground against the board | cluster_flood.vssa_mv | printed | 0.18 | 0.08 | 0.06 | |
| Hits against injections, 16 pixels | cluster_function.count_error | 0 | 0 | 0 | 0 | |
| Idle power on vdda | cluster_power.analog_uw | at most 2,600 uW | 2,540 | | | |
| Idle power on vddd | cluster_power.logic_uw | printed | 0.007 | | | |
| vthl, vthh phase margins in the array | cluster_loops.vthl_pm_deg, vthh_pm_deg | at least 50 deg | 77.2, 70.7 | 81.7, 74.4 | 74.9, 68.9 | |

Every row is met. The untrimmed and trimmed figures of a nominal run are
below 1 e-, because its pixels differ only by their wiring and every code
is 32. The nominal recheck at 0 C at ss_cold is the exception, at 3.59 e-
rms (0.56 before the vthl output stage went to 20 uA). Its sixteen levels
fall into four groups by row, 19.54 to 19.63 mV above the baseline, where
the trim's own second ramp at the same temperature gave 0.60 e-. A debug
copy of the testbench, run outside CI, showed the groups, and their cause
was not traced. The mismatch samples are the real test: over the three,
the codes run from 19 to 49, no pixel needs more than the span, and the
trimmed spread of 30 to 35 e- is mostly the step's rounding (1.33 mV /
sqrt(12), 33 e-). At 70 C the pixels' baselines drift apart from vbl_ref
by about 0.25 mV rms, which brings the spread to 39 to 45 e-.

Outside CI, `make crossings` runs cluster_flood at the two split-supply
crossings on the same cells (`signoff sim benches/crossings.toml
cluster_flood --corner ff_hot_split,ss_cold_split`, commit 35726e1):

| Figure | ff, vdda 1.62 V, vddd 1.98 V, 70 C | ss, vdda 1.98 V, vddd 1.62 V, 0 C |
|---|---|---|
| cluster_flood.quiet_e | 4.6 | 5.2 |
| cluster_flood.false_hits | 0 | 0 |
| cluster_flood.line_mv | 0.023 | 0.026 |
| cluster_flood.vth_quiet_mv | 0.018 | 0.024 |
| cluster_flood.vssa_mv, vddd_mv | 0.30, 5.4 | 0.14, 3.9 |

Both meet the flood's limits. The logic domain rings by up to 5.4 mV when
the fifteen hits switch together, and the trim bits reach the ladders'
gates only through two inverters on vdda.

### Open points of the cluster

- The cluster's sequencer, the whole cluster's run with it, the
  equalisation on the model and the cluster's datasheet are not built yet,
  and stand in signoff/pending.
- The array's testbenches drive the trim bits from the board through
  1 kOhm. On silicon the sequencer's flops drive them from the chip's own
  vddd and vssd, so the trim lines carry more of the logic's bounce. A short
  deck at ff, vdda 1.62 V, vddd 1.98 V, 70 C with the bits driven on chip
  gave a 0.47 mV glitch of about 1 ns on vthl, before pixel_trim took its
  bits through inverters on vdda. That case was not run again after the
  change. The quiet pixel's vth moved 0.013 mV in it.
- In the nominal runs the fifteen hits of a flood land within about 1 ns of
  each other, which is the worst case for the bounce. Mismatch would spread
  them.
- thr's zero moves with each cluster's mismatch: the code that put the
  pixels' mean threshold 20 mV above their baselines was 9 to 31 over the
  three samples, about 1,000 e- of spread from cluster to cluster, which a
  tester takes out with thr. At a mean threshold only 4 mV above the
  baselines, two comparators of one sample stayed high (the hysteresis is
  2.7 mV), so the datasheet will need a lowest threshold.
- Every cluster testbench runs at ptrim code 1 (above).
- pixel_threshold, loops and startup still load the lines with the
  fixture's pixel_load, whose strings pass about 0.9 uA a pixel from vthh
  into vthl. That current shortens the span: threshold_dac gave 94.7 mV
  at ff_hot with pixel_load (commit 51940bd) and 96.6 mV with real
  pixel_trim cells at code 0, on either vthl output stage, so
  pixel_threshold's trim step of 1.481 mV at ff_hot is read on lines about
  2 % short. Scaled to the real span, the step is about 1.51 mV, over the
  1.5 mV that pixel_threshold_step allows. That estimate comes from the two
  figures of the CI run, and no testbench measures the step on real loads
  yet.
- vthl and vthh are 1.5 to 2.0 kOhm at 2 MHz. In the flood they move by
  under 0.03 mV against vssa at every corner and both split crossings,
  because the pixels' buffers take the comparators' kick.
- Found in the blocks' design runs (scratch decks, not committed): the trim
  buffer holds vth within 0.21 to 0.23 mV while a full-scale pulse rises,
  and vth spikes by 0.9 to 1.0 mV for 1 to 4 ns at the comparator's own
  decision. The buffer's noise at vth is 79 to 90 uV rms to 2 MHz.
- Over 10 mismatch samples at tt the threshold DAC's zero moved by -7.6 to
  +13.0 mV, its DNL reached 0.75 LSB and the reference copies 2.0 to 4.9 %
  (threshold_dac testbench, 10 samples, before the span was shortened and
  before the vref branch doubled). The zero is common to a cluster and thr
  takes it out. The copies' error moves each pixel's input-branch current
  by as much.
- None of the new blocks is drawn. Their estimated area is about 6,500 to
  7,000 um2 for pixel_trim, and the periphery's decoupling takes about
  60 x 530 um.

## Using it

The checks need `signoff`, the project's sign-off tool, as installed on the
machine image. Only a run that ends in SIGNOFF PASS is signed off. Until every
row of the specification is built and met, CI ends in SIGNOFF OPEN, and the
open items stand in signoff/pending, which CI prints.

| Command | What it does |
|---|---|
| `make system` | The channel's main job: the whole channel with the sequencer acting at tt, then build/plots/system_tt.png of shaper_out, hit and the injection switch |
| `make test` | Exactly what CI runs: builds the sequencer and the core's GDS, then the Python tests and `signoff run` on signoff/csa_core.toml beside `signoff run` on signoff/channel.toml (at most JOBS runs at once, from the memory), and the pending list |
| `make layout` | build/layout/csa_core.gds from layout/csa_core.tcl (Magic, about 1 s) |
| `make layout-plot` | doc/figures/csa_core_layout.png from the GDS (KLayout's Python module) |
| `make crossings` | Outside CI: each block's shortest testbench at the six crossings, cluster_flood at the two split-supply ones and threshold_dac at ff, 1.98 V, 0 C, on the extracted core |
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
| vdda, vssa | supply | analog supply (CSA, shaper, bias, comparator's analog stages), 1.62 to 1.98 V, 0 to 70 C |
| vddd, vssd | supply | logic supply (comparator's output inverters, hit buffer, injection driver, sequencer), 1.62 to 1.98 V |
| anode | in | detector anode, CSA input |
| iref | in | 1 uA reference current into the pin, sets the CSA's 46 uA |
| vth | in | discriminator threshold, absolute volts, set against vbl |
| vtp | in | test-pulse level, 0 to 0.6 V (Q = Cinj x vtp) |
| vbl | out | shaper baseline reference behind about 2.4 MOhm, which the shaper follows, for a gate input only (a resistive load fails) |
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
| cells | one SPICE subcircuit a block, and the levels above: channel.spice, pixel.spice and cluster.spice |
| layout | the Magic script of the drawn core, its make rules and its plot |
| rtl | the sequencer |
| model | the channel's Verilog-A model and its parameters at tt |
| benches | ngspice testbenches, their shared fixtures (cluster_fixture.spice written by gen_cluster_pins.py), the sequencer's co-simulation wrapper and its reset testbench |
| flow | the sequencer's OpenROAD flow script, its configuration and constraints |
| icefield | Python measurements that the testbenches' post scripts run |
| tests | known-answer tests of the measurements, with their cases, and the planted faults |
| signoff | the configurations of the channel and of the drawn core, the locked limits and the pending list |
| doc | the datasheet, the design review, the design notes and their figures |
