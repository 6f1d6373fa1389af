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

The channel has two supply domains. The analog one (vdda, vssa) feeds the
amplifier, the shaper, the bias and the comparator's analog stages, and the
logic one (vddd, vssd) feeds the comparator's output inverters, the hit
buffer, the injection driver and the sequencer's cells. A signal crosses
between them only into a gate. The input device's source sits on vdda, so a
10 mV step on vdda looks like 8,477 electrons at tt while the same step on
vddd looks like 6.4 (supply testbench, ``signoff sim`` at tt).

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
on both configurations) in a clean clone of commit 50c94ef on 2026-12-22 with
signoff 1.6c and ngspice 45, on the extracted csa_core with the other blocks
as schematics.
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
| Power at 1.8 V, 27 C, vdda and vddd | power.total_uw | at most 200 uW | 135.7 (vddd under 0.001) | | | met |
| Whole channel, counts | system.count_error | 0 | 0 | 0 | 0 | met |
| CSA phase margin | loops.csa_pm_deg | at least 50 deg | 88.2 | 87.8 | 88.7 | met |
| INT1 phase margin, worst code | loops.int1_pm_deg | at least 50 deg | 85.8 | 88.4 | 83.7 | met |
| INT2 phase margin, worst code | loops.int2_pm_deg | at least 50 deg | 87.8 | 89.6 | 85.7 | met |
| Bias start-up | startup.bias_settle_us | at most 20 us | 9.7 | 11.1 | 9.0 | met |
| Baseline start-up | startup.baseline_settle_us | at most 200 us | 97 | 131 | 77 | met |
| Model against transistors, 10,000 e- | model.peak_error_pct | at most 3 % | 1.38 | 1.52 | 1.23 | met |
| Threshold dispersion (stretch) | threshold.threshold_e | at most 250 e- rms | 669 (30 samples) | | | unmet, printed |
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
planted trim fault are in the Cluster section below. That CI run ran 145
Python tests and took 901 s of wall time on 8 cores with an empty HOME,
with only document edits running beside it. signoff/pending holds only the parts of the cluster
that are not built yet: the 16-pixel array, its sequencer, the whole
cluster's run, the equalisation and the cluster's datasheet.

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
fixed-seed samples at tt the threshold scatters by 669 e- rms: the baseline by
660 e- (7.8 mV) and the comparator by 60 e- (0.70 mV). The 250 e- stretch stays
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
testpulse, threshold, startup) once at the four crossings and the two
split-supply crossings, on the extracted core. The four were last run on
2026-12-22 on the circuit before the supply split and every row is met
there, with vcsa - anode at 0.18 to 0.25 V at the end of each start-up. The
two split-supply crossings were run on the split circuit with `signoff sim
benches/crossings.toml BENCH --corner ff_hot_split,ss_cold_split` (pulse,
testpulse and threshold on commit 6596856, loops and startup on the circuit
of 50c94ef), and every row is met there too:

| Crossing | Code | Peaking (us) | Test gain error (%) | Lowest vcsa (V) | INT1, INT2 PM (deg) | Baseline start-up (us) | Hysteresis (mV) |
|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 70 C | 1 | 1.054 | 0.23 | 0.67 | 85.7, 86.7 | 93.7 | 2.66 |
| ff, 1.62 V, 70 C | 0 | 1.040 | 1.29 | 0.67 | 85.0, 87.1 | 86.7 | 2.75 |
| ff, 1.98 V, 70 C, res and cap high | 0 | 1.278 | 0.78 | 1.08 | 89.8, 88.4 | 94.0 | 2.68 |
| ss, 1.62 V, 0 C, res and cap low | 3 | 0.923 | 0.08 | 0.50 | 82.3, 86.7 | 102.3 | 2.49 |
| ff, 70 C, vdda 1.62 V, vddd 1.98 V | 0 | 1.039 | 1.29 | 0.67 | 85.0, 87.2 | 86.7 | 2.75 |
| ss, 0 C, vdda 1.98 V, vddd 1.62 V | 1 | 1.017 | 0.04 | 0.91 | 86.8, 88.1 | 107.7 | 2.38 |

At the split crossings the cluster's amplifiers keep 59.7 to 60.6 degrees
(trim buffer) and 69.6 to 76.4 degrees (vthl and vthh), and the threshold
lines settle in 97.7 and 103.7 us from a dead start.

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
and, in the next stage, the cluster's sequencer. This stage builds and tests
the new blocks on one pixel. The 16-pixel array and its sequencer are still
open in signoff/pending.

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
fixed fraction of vdda: 1.01 mV and 85.4 mV at tt (1.8 V), 0.89 and
75.6 mV at ss_cold (1.62 V), and 1.13 and 94.7 mV at ff_hot (1.98 V). vbl_ref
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

The results come from the same CI run as the channel's (commit 50c94ef), on
the schematic with the channel's core extracted where a channel is in the
deck. The pixel_threshold testbench pulls shaper_out slowly through the
comparator's trip with a current from the tester, at trim codes 32, 0 and 63,
so the threshold includes the comparator's own offset. Its spread is taken
against the lines' own setting, because the lines' offset is common to a
cluster and thr takes it out.

| Figure | Testbench figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Trim DNL, 64 codes | trim_dac.dnl_lsb | at most 0.5 LSB | 0.096 | 0.088 | 0.110 |
| Trim steps the wrong way | trim_dac.nonmonotonic | 0 | 0 | 0 | 0 |
| Trim buffer output impedance to 2 MHz, worst code | trim_dac.zout_ohm | at most 500 Ohm | 312 | 360 | 269 |
| Trim current, ladder and buffer | trim_dac.supply_ua | at most 6 uA | 4.00 | 3.44 | 5.01 |
| Trim output move for 1 uA in and out | trim_dac.load_shift_mv | printed | 0.30 | 0.36 | 0.24 |
| Trim buffer phase margin | loops.trim_pm_deg | at least 50 deg | 60.3 | 61.0 | 58.8 |
| Threshold DAC step | threshold_dac.step_mv | printed | 1.012 | 0.892 | 1.131 |
| Threshold DAC DNL, 256 codes | threshold_dac.dnl_lsb | printed (stretch 0.5 LSB) | 0.17 | 0.08 | 0.25 |
| Threshold DAC INL | threshold_dac.inl_mv | printed (stretch 1 mV) | 0.17 | 0.09 | 0.28 |
| Line span, vthh - vthl | threshold_dac.span_mv | printed | 85.4 | 75.6 | 94.7 |
| Threshold at thr 0 against vbl_ref - span/2 | threshold_dac.zero_mv | printed | -0.87 | -1.72 | -0.13 |
| vthl, vthh impedance at 2 MHz | threshold_dac.vthl_zout_ohm, vthh_zout_ohm | printed | 1384, 1127 | 1412, 1168 | 1381, 1153 |
| Periphery current, sixteen copies included | threshold_dac.periphery_ua | at most 130 uA | 89.8 | 84.5 | 96.0 |
| Reference copies, worst error | threshold_dac.copy_error_pct | printed | 0.26 | 0.70 | 0.13 |
| Reference amplifier, vthl and vthh phase margins | loops.dacr_pm_deg, vthl_pm_deg, vthh_pm_deg | at least 50 deg | 88.9, 72.3, 72.3 | 88.9, 75.1, 75.2 | 89.1, 69.0, 68.5 |
| vthl and vthh settled after a dead start | startup.threshold_settle_us | at most 200 us | 100.3 | 118.6 | 83.2 |
| Pixel's trim step, codes 0 to 63 | pixel_threshold.step_mv | at most 1.5 mV | 1.333 | 1.179 | 1.481 |
| Pixel's trim span | pixel_threshold.span_mv | printed | 84.0 | 74.3 | 93.3 |
| Spread to trim, 30 samples at tt | pixel_threshold.spread_mv, spread_e | at most 10.4 mV rms (stretch 890 e-) | 9.92 mV, 835 e- | | |

Every row is met. The spread's limit is a quarter of the pixel's half-span
at tt, so the span covers 4.2 sigma each side. Over the 30 samples the
pixel's baseline sits -17.8 to +21.5 mV from vbl_ref (9.2 mV rms), the
trim's output at code 32 scatters by 6.0 mV rms against vbl_ref (the
buffer's and the lines' offsets together), the comparator by 0.57 mV, and
the worst sample needs 26.2 mV of the 42 mV on its side. The channel's own threshold testbench and its stretch
row are unchanged: the untrimmed 669 e- against the pixel's own vbl.

The planted fault (tests/faults/pixel_trim_bit_swapped.patch) crosses the
gates of bit 4's transmission-gate pair, so the trim follows code XOR 16. It
fails trim_dac.nonmonotonic (two wrong-way steps of about 43 mV) at every
corner, and signoff's faults check catches it in the CI run.

Because the step and the span follow vdda, each 1 % of supply change after
a trim brings back 1 % of every pixel's offset (by design, not yet measured:
the array's trim testbench will recheck it). At the two split-supply
crossings the new amplifiers keep their margins (Crossings, above).

### Open points of the cluster

- The 16-pixel array (trim, flood, function and power testbenches), the
  cluster's sequencer, the whole cluster's run, the equalisation on the
  model and the cluster's datasheet are not built yet, and stand in
  signoff/pending.
- vthl and vthh are 1.1 to 1.4 kOhm at 2 MHz. The pixels' buffers take the
  comparators' kick, so the lines carry the ladders' DC current and small
  residues. The flood testbench of the next stage is what judges them.
- Found in the blocks' design runs (scratch decks, not committed): the trim
  buffer holds vth within 0.21 to 0.23 mV while a full-scale pulse rises,
  and vth spikes by 0.9 to 1.0 mV for 1 to 4 ns at the comparator's own
  decision. The buffer's noise at vth is 79 to 90 uV rms to 2 MHz, and
  its offset moves by 0.3 to 0.5 mV from 0 to 70 C.
- Over 10 mismatch samples at tt the threshold DAC's zero moved by -7.6 to
  +13.0 mV, its DNL reached 0.75 LSB and the reference copies 2.0 to 4.9 %
  (threshold_dac testbench, 10 samples, before the span was shortened).
  The zero is common to a cluster and thr takes it out. The copies' error
  moves each pixel's input-branch current by as much.
- The pixel's ladder loads each line with up to 3.6 pF below 100 kHz through
  its 3 pF filter. The fixture's pixel load carries 3 pF behind 50 kOhm for
  the DAC's margins, and the array's testbenches will carry the real ladders.
- The pixel's injection gate (a kit and2 of the shared injection line and
  the pixel's enable, ahead of its injection driver) is in cells/pixel.spice
  but no testbench of this stage fires it. The array's function testbench
  is planned to inject into enabled and disabled pixels.
- None of the new blocks is drawn. Their estimated area is about 6,500 to
  7,000 um2 for pixel_trim.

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
| vdda, vssa | supply | analog supply (CSA, shaper, bias, comparator's analog stages), 1.62 to 1.98 V, 0 to 70 C |
| vddd, vssd | supply | logic supply (comparator's output inverters, hit buffer, injection driver, sequencer), 1.62 to 1.98 V |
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
