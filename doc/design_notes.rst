Design notes
============

Each entry is a failure met while the channel was built, with its cause and
the fix that went in. Figures are schematic figures from ``signoff sim`` runs
of the named testbench at tt unless a corner or the extracted core is named.

Charge-sensitive amplifier and bias
-----------------------------------

Input device outside its Vsg window
  A pfet_01v8 of W = 50 um, L = 0.2 um looked right when diode-connected, but
  in the amplifier its drain sits 1.5 V below the source and DIBL lowered Vsg
  to 0.69 V at ff_hot, under the 0.75 V that the top headroom needs. We went
  back to W = 48 um, L = 0.25 um (0.78 V at ff_hot, 1.02 V at ss_cold) and
  matched the vref replica to it.

Body effect on the reset
  With its body on vdd the reset needed Vsg = 0.65 V at 0.4 pA instead of
  0.50 V, and a replica at another source potential could not track it. The
  reset, the 24 copies and the replica now have their bodies on their sources.

Replica current set by a W/L ratio
  The first vgr replica took 0.5 nA from a 1 uA diode through a mirror of
  W/L 10 against 0.021. The diode was not in weak inversion, so the ratio was
  five times off and vcsa - anode came out at 0.23 V. The divider is now a
  mirror of one length (L = 2 um), whose ratio holds at any inversion level.

vgr dragged by the start-up of vcsa
  The gates of the reset and the copies (about 3.3 pF) are coupled to vcsa.
  When vcsa rose to the rail during start-up it lifted vgr by almost 1 V, and
  the 10 nA replica current pulled it back at 3 mV/us, so the amplifier sat at
  the rail for 100 us. The replica now runs at 100 nA on a 20 um wide device,
  and the startup testbench settles the baseline in 108 us.

Bias mirror noise
  The folding sink copies the iref diode 46 times, so the diode's noise power
  reaches the input multiplied by 46. With a 1 MOhm, 3.3 pF filter the ENC
  was 109 electrons at 20 pA. The sink line is now filtered at about 5 kHz
  (2.4 MOhm, 13 pF), every other mirror of iref takes its gate from the
  filtered line, and vref and the replica node carry their own capacitors. The
  noise testbench gives 56 electrons.

Effective Cf below 25 fF
  The CSA gives 5.8 % more output per electron than Q/Cf. An AC run with the
  reset cut out of the feedback path restores 25.2 fF, so the excess comes from
  the BSIM4 drain-to-source transcapacitance of the 15 um long subthreshold
  reset (about -1.5 fF). The copies carry the same term towards vcr, so the
  pole-zero network is unaffected, and the gain error is linear. No change was
  made.

Bias current disturbed by the other blocks' start-up
  The constant-gm current had settled after 10 us, but a kick on vbn and vbp
  when the integrators left the rail moved it by 2.1 % at 60 us. The lines
  now carry 0.8 pF each and the bias settles in 9.6 us.

Folding sink as noisy as the input device
  The noise testbench's per-device shares put the folding sink at 21.5 of
  the 55.9 electrons, 17.9 of them flicker, against 12.1 for the input
  device. The sink's gm (0.53 mS) was close to the input device's (0.66 mS),
  and the 0.3 V across it left no room for degeneration, because its own
  Vdsat took 0.18 V. The sink is now 46 fingers of 2 um by 2 um (184 um2)
  in moderate inversion with 2.86 kOhm of res_high_po in its source, and
  the cascode bias is 50 mV higher to make room for the resistor's 0.13 V.
  The sink and its resistors now give 8.0 electrons, and the ENC is 50.4
  electrons before the shaper's repair.

Folding current 13 to 33 % high
  The sink was a 46 times copy of a 0.5 um wide diode, and the narrow
  diode's higher threshold put 52 uA into the sink at tt and 61 uA at
  ss_cold instead of 46. The diode is now one 2 um finger of the sink, and
  every copy of vbn_csa has a source resistor scaled to its current, so
  the sink carries 44.8 to 45.3 uA at tt, ss_cold and ff_hot (``csa_op``
  development run of the amplifier's operating point).

Bias lines
  With the sink degenerated, its gate line reaches the input divided by the
  same factor, so the vbn_csa filter resistor and the iref diode fell from
  7.9 and 7.1 to 3.3 and 1.4 electrons. The cascode bias was only held by
  3.3 pF and its diode gave 7.7 electrons. It now has a 2.4 MOhm, 6.6 pF
  filter like vbn_csa and gives under 1 electron.

Charge stranded at the input after a dead start
  The startup testbench's row watches the shaper's baseline, which does not
  depend on vcsa, and it was met in 130 us while the amplifier was still
  dead. The cascode bias came up last, so vcsa sat at the rail with the reset
  fully on and charged the anode far above its operating point (1.57 V at
  65 us at ss_cold). The reset can only charge the anode, and the sink line,
  still rising, moved the operating point further down under it, so the
  charge left at the input drained away only slowly. After 1.5 ms vcsa was still 0.48 V below its operating
  point at ss_cold and 0.33 V below at tt, and a 20,000 e- pulse at 300 us
  came out at 87 mV instead of 210 mV (development dead-start deck, code 1).
  Four tries failed before the fix: the sink line's filter returned to vdd
  alone, an NMOS capacitor from vgr to vdd, which did not hold vgr up, the
  same with the cascode bias taken before its filter, and a PMOS hold on vgr
  alone, which worked at tt and ss_cold but let the anode overshoot by
  40 mV at ff_hot. Both together work at every corner and crossing. The sink
  line's filter returns to vdd, so the line settles from above and the
  operating point rises into place. Six 3.3 pF PMOS capacitors behind
  1 MOhm hold vgr near vdd at power-up while the 100 nA sink walks it down,
  so the reset brings the anode up from below with little current. The
  startup testbench now prints vcsa - anode at the end of its run, which is
  positive once the reset conducts forward. Without the 1 MOhm the hold
  grounded vgr at signal frequencies, loaded vcsa through the gates of the
  reset and copies, and delayed the peak by 20 ns. With the hold, the INL in
  CI fell from 0.049 to 0.019 % at tt (0.080 to 0.032 % at ff_hot), while a
  linearity run at tt with only the trim change of the shaper below gave
  0.047 %. The cause of the drop was not traced.

Baseline start-up slowed by the reset hold
  With the sink line settling from above, the vref replica started low and
  vref, filtered from 0 V, took 219.5 us to settle at ff, 1.98 V, 70 C with
  res and cap high (``make crossings``), over the 200 us row. vref's filter
  now returns to vdd like its replica diode, and the same crossing settles
  in 94.0 us.

Shaper
------

Mirror flicker noise
  An nfet_01v8 W = 4 um, L = 1 um mirror load made each OTA worth about 45
  electrons, mostly 1/f noise. A longer standard-threshold mirror cut the noise
  but left a 5 to 8 mV systematic offset, because its Vgs was far from the
  second stage's. An nfet_01v8_lvt mirror of W = 4 um, L = 8 um keeps both
  small (-0.66 mV offset).

Over-compensation
  With 0.8 and 1 pF Miller capacitors the loops crossed at 4 MHz and the pulse
  came out at 1.15 us. Smaller capacitors with a 31 kOhm nulling resistor gave
  1.03 us with at least 59.7 degrees of phase margin at every corner.

Standard-Vt pair without headroom
  A pfet_01v8 pair at L = 1 um needs 0.99 V of Vsg at 3 uA, more than the
  0.92 V between vdd and vref at tt. The pairs are now W = 160 um at the
  input device's L = 0.25 um (40 um2 each), which sit 0.25 V below the
  amplifier's Vsg at every corner. Their mirror loads are lvt 16/4 with
  46 kOhm of source degeneration. The shaper baseline scatters by 6.4 mV
  sigma over 20 samples at tt (19.4 mV before), and by 7.0 mV over the
  threshold testbench's 30 samples.

vcr trim units returned to vref
  vref is a filtered node and also OTA1's non-inverting input, so the vcr
  units closed a second, positive loop around OTA1. The loops testbench read
  416 degrees, a wrapped phase, and vbl moved 1.5 mV at 20,000 electrons.
  The units now switch to vss, another fixed potential, and the loops
  testbench folds any phase past -180 degrees so that a wrap reads as a
  failure.

OTA2 slewing into its load
  With 1 pF of added output capacitance and 1.5 pF of Miller capacitance,
  OTA2's 4 uA pull-up slewed and the INL reached 14 % at 36,000 electrons.
  Cc is now 1 pF, and a 100 kOhm res_high_po between OTA2 and shaper_out
  makes a 1.6 MHz pole with the 1 pF load instead.

Idle trim plates above vdd
  An idle C2 unit's switch node floated and followed the output to 75 mV
  above vdd at ff_hot, where the transmission gate's PMOS drain conducts
  (INL 0.56 %). A small NMOS held each idle C1 and C2 unit at vss, until
  the trim write below.

Trim write fired hits
  An idle unit held at vss stores vref across it, and switching it in dumps
  that charge into the virtual ground. A write from code 0 to 3 lifted
  shaper_out by 147 to 166 mV at ff_hot and fired hit (third design review
  round, case 17). The small NMOS now shorts an idle unit to its integrator's
  output instead, so the unit holds no charge and its free plate still
  cannot rise above the output.

Slow-passive crossing at 1.3016 us
  On the extracted core, ff at 70 C with res and cap high peaked at
  1.3016 us at code 0, the shortest (``make crossings``). The extraction adds
  capacitance to the pole-zero node and about 38 ns to every pulse. Every
  shaper resistor unit is now 3 % shorter, which keeps the gain, and the
  crossing peaks at 1.275 us.

Discriminator
-------------

Mirror too low for high thresholds
  A pfet_01v8 mirror needed 1.1 V of source-to-gate voltage and pushed the
  input pair out of saturation at the highest thresholds. An lvt mirror fixed
  it.

Tail headroom at ss_cold
  At the lowest threshold the tail had 95 mV and lost 6 % of its current. A
  wider input pair (W/L = 16) gives it 0.14 V.

Offset spread
  The first sizing gave 6 mV of offset sigma in a 30-sample mismatch run,
  because pfet_01v8_lvt matches about half as well as pfet_01v8. A W = 6 um,
  L = 4 um mirror and a 16 um2 pair bring it to 2.4 mV.

Miller load of a large pair
  A 180 um2 pair with shaper_out on the high-gain side would put its Cgd,
  multiplied by the stage gain, on shaper_out near threshold (well over
  1 pF). shaper_out now drives the mirror's diode side and vth the other,
  so the Miller load falls on vth. A third inverter restores hit's polarity.
  The cost is a full-scale hit about 110 ns after the crossing instead of
  36 ns, and vth moves by about 2 mV through its 10 kOhm during a large
  pulse, so the threshold DAC needs a low output impedance.

Standard-Vt pair out of headroom
  At 1.5 uA a pfet_01v8 needs 1.07 to 1.24 V of Vsg, and an nfet_01v8 pair
  would lose 0.12 V of tail headroom at ss_cold, where vbl is 0.61 V. Both
  pair and mirror stay lvt, and the matching comes from area: the offset is
  0.82 mV rms over 30 samples of a stand-alone testbench (2.6 mV before).

DC sweep of the comparator under signoff
  Under signoff every point of a DC sweep of vth is solved afresh, so the
  sweep does not follow the comparator across its hysteresis. On the new
  comparator a development sweep took 7 minutes and swapped the trips, and
  in the threshold testbench (extracted core) a check sweep upward found a
  hysteresis of 0.05 mV instead of 2.5 mV. The comparator's own offset was measured with a
  slow ramp of vth on the bias cell and the discriminator alone, and the
  threshold testbench now ramps vth too (see below).

Drawn core
----------

Link resistor under the poly rule
  The kit's res_high_po generator takes 0.08 um off each end, so the 200 ohm
  link at l = 0.5 um was drawn 0.34 um long, under the 0.35 um minimum of
  Magic's rules (the KLayout deck passed it). xlink is now 0.51 um long in
  the schematic and the script.

MIM edge capacitance
  The kit's MIM model is area alone, and Magic's extraction adds each unit's
  edge, about 2.3 fF on a 3.39 um unit. Every pole-zero unit gains the same,
  so the cancellation holds (no undershoot), but the extracted core has a
  7 % lower peak and 46.2 instead of 43.0 electrons of ENC at tt.

Injection capacitor read from a lone cell
  The testpulse testbench took Cinj from a lone kit cell, and the drawn
  capacitor carries 0.80 fF more between its plates, so on the extracted core
  the injection read 6.5 % high at tt and up to 8.1 % at the crossings. The post script now adds
  the edge that the run's netlist holds between the injection MIM's plates.

Feedback array pitch
  Unrelated metal3 must keep 1.34 um from a MIM plate (capm.11), so the
  anode's landing beside Cf did not fit. The array's column pitch is 7.5 um.

Analog configuration with no bench row
  The core's own configuration held only its area row, and signoff asks for
  a row measured by a testbench. It now also holds the amplifier's phase
  margin on the extraction, with the other blocks' schematics included as
  its load and bias.

Pole-zero ratio after extraction
  After twice full scale the first extracted core took 8.0 us at tt to come
  back within 1 % of full scale, against about 6 us for the schematic, with
  a positive tail of about 5 mV. Extraction added 2.86 fF (11.4 %) to Cf,
  most of it from the anode's wiring over the vcsa plate, but only 8.8 % to
  the 24 pole-zero units, so their ratio was 23.4 instead of 24. The tail
  shows while the reset returns a large charge quickly. Cf is now drawn at
  3.34 um instead of 3.39 um (24.36 fF), which with its 2.82 fF of wiring
  gives a ratio of 24.07 in the extraction, and the recovery testbench gives
  5.0 us at tt. Every plate stays a kit MIM, so the ratio holds at both
  capacitor corners (24.06 and 23.93 by hand).

Sequencer and co-simulation
---------------------------

Double clocking through one bridge
  A single adc_bridge with levels at 0.3 and 0.7 vdd reports an unknown state
  between them, and Icarus takes 0 to x to 1 on clk as two rising edges. Each
  input now goes through one bridge at each level into an XSPICE set-reset
  latch, which gives a Schmitt input with no unknown state.

Reset at time zero missed
  Icarus starts every input at 0 before the design watches for edges, so a
  rst_n held low from time zero took effect only at the first clock edge. The
  testbenches keep clk running while rst_n is low.

$ROOT only in decks
  signoff replaces $ROOT in a testbench deck and not in a cell file, so the
  d_cosim model line that names build/sequencer.vvp is in each deck that uses
  the sequencer.

Short hits missed by the synchroniser
  Near the threshold the discriminator can give a hit shorter than the
  100 ns clock period. The two-flop synchroniser only sees hit when it is
  high at a rising edge of clk, so such a hit could fall between two edges and
  go uncounted. Counting rising edges of the synchronised hit also gave no
  count at all to a pixel whose baseline sits above the threshold, because hit
  is already high when the window opens. Each rising edge of hit now sets a
  capture flop clocked by hit itself, and a window counts once if the
  synchronised capture or the synchronised hit level is high. The clk domain
  clears the flop two cycles before inject falls and releases it a cycle
  later. A clear on the edge that drops the plate would hold the flop until
  the next edge and lose a fast hit. flow/sequencer.sdc makes clk and hit
  asynchronous clocks, because the capture and the release of its clear both
  cross between them. The system testbench still counts 4 of 4 injections
  above the threshold and 0 of 4 below it at tt.

Model
-----

Slow share of the amplifier step
  The first fit of the amplifier took its step as one fast pole and missed
  the last 8 % of it, which arrives over about 1.5 us. The model testbench
  showed why: vgr, the gate bias of the reset and its 24 copies, follows a
  step of vcsa by about half (27 mV for 58 mV), because the devices' n-well
  is tied to vcsa, and relaxes through its filter. While it relaxes, the
  reset's gate couples charge back into the anode. The model carries the
  step as a fast share and a slow share (slow_share, tau_slow), fitted
  together. The effect is the same for detector and test charge and leaves
  every row met, so the circuit was not changed. Since the reset hold, vgr
  relaxes through the hold's 1 MOhm instead, and the card of
  ``make model-card`` gives 10.8 % over 0.75 us at tt.

One pole for each integrator
  With one pole for each integrator, the model's peak came out 6 % below the
  transistors' at tt. The integrators' step responses start late (the OTA's
  own rise and the distributed capacitance of the resistor units), and one
  pole fitted to the whole step lengthens tau to make up for it. Each
  integrator now has a main pole and a rise pole, fitted together, and the
  model lies within 1.6 % of the transistors at every corner.

Block testbenches that moved vbl
  The first integrator testbenches drove their input from a source floating
  on vbl and tied the discriminator's vth to vbl. The step's current then
  returned into the bias block through vbl, and the discriminator's Miller
  capacitance, which the design puts on vth, pulled vbl with shaper_out, so
  INT1's gain read 2 instead of 3. The sources now sit on ground at vbl's
  operating point, and vth comes through the tester's 10 kOhm.

A command's ngspice start-up
  signoff gives its own decks a start-up file with the kit's
  HSPICE-compatible behaviour, but not a command's ngspice. The model
  testbench first wrote a start-up file of its own with only the thread
  count and the model, and at ss_cold one pfet bin of the bias stopped with
  a negative Pclm. The model testbench's start-up file now sets
  ngbehavior=hsa as well.

Testbenches
-----------

Trim search as a script
  ngspice runs a command file found on its sourcepath as a script, but it
  also loads that file as a new, empty circuit, so the transients that
  followed ran on nothing. The search is a ``.control`` block in
  benches/trim_search.spice that each shape testbench includes ahead of its
  own block, and its results pass to that block in ``set`` variables,
  because vectors made with ``let`` stay in the plot of the analysis that
  made them.

Threshold sweep and the hysteresis
  The first threshold testbench found the comparator's trip with DC sweeps
  of vth, a coarse one and a fine one started 4 mV above it. Because each
  point is solved afresh, the trip it found could sit anywhere in the
  hysteresis, and in one of 30 samples the coarse trip lay 5.6 mV above the
  input. The testbench now ramps vth with no charge from 12 mV above the
  input to 12 mV below and back at 0.2 mV/us, takes the rising trip on the
  way down, and prints the hysteresis from the way back (1.7 to 3.0 mV over
  30 samples at tt, extracted core). A first version of the ramp also caught the testbench's
  own detector pulse at 20 us, so the charge is set to zero for it.

Measurements
------------

Test pulse read against the wrong baseline
  The first testpulse run reported 18 % gain error. The baseline was averaged
  from 15 us, inside the negative response to the injection's rising edge at
  13.6 us, which inflated the injected peak. The baseline is now the last
  microsecond before the charge arrives, and the error is 0.21 %.

Cluster blocks
--------------

The pixel's trim and the periphery were designed on one pixel. Figures are
from ``signoff sim`` runs of the named testbench, schematic with the
extracted core where a channel is in the deck.

Trim DAC with its switches in the ratio
  The first R-2R ladder had switches in the 2R legs only. A transmission
  gate at the lines' levels is 1 to 10 kOhm over the corners, so the legs
  were no longer twice the series arms, and trim_dac gave a DNL of 0.42 LSB
  at ss_cold. Every series arm now ends in an always-on gate of twice the
  width, and the termination in an always-on gate like a leg's, so every
  node still sees equal halves. The DNL is under 0.11 LSB at the three
  corners.

Trim buffer offset from its lvt mirror
  With a plain NMOS mirror under the lvt input pair, the buffer's offset
  scattered by 4.4 mV rms over 20 samples at tt. Each mirror device now has
  200 kOhm in its source, which drops 0.15 to 0.2 V and cuts the mirror's
  share, and the offset scatters by 2.6 mV rms.

Trim buffer ringing into the comparator
  The discriminator's vth input looks like 0.4 to 5 pF as its pair moves
  through the threshold, so the buffer's second pole sat on vth and the
  margin fell with the load. A damper of about 1.9 kOhm in series with
  20 pF of lvt MOS capacitance makes vth resistive near the crossover, and
  the trim loop keeps 58 to 62 degrees at every corner and code.

Threshold DAC ratios from the width bins
  The first threshold DAC made each bit one device of 2^k unit widths. The
  kit's models choose their parameters by device width, so the ratios came
  out up to 40 % off (span 107 mV, bit 1 15 % short). Every mirror is now
  repeated identical fingers in one width bin, and the three low bits come
  from a diode of their own with single 8 um fingers. Wide multi-finger
  bits still drifted at ff_hot (DNL 0.48 LSB), which repeating one 8-finger
  device took to 0.25.

Threshold DAC's MSB switch
  A 1 um switch carrying the MSB's 6.4 uA dropped 83 mV, which lowered its
  sink's drain and gave a DNL of -0.57 LSB at code 127. The switch width
  now grows with the bit, so each drops about 5 mV.

Reference copies with unequal drains
  The first iref copies read 0.82 % off, because the NMOS copy's drain sat
  at 0.45 V against the input diode's 0.66 V. PMOS copies of lower Vsg
  (w = 4 um, l = 4 um) and longer, degenerated NMOS devices brought the
  error to 0.26 % at tt.

Ideal ties inside the threshold DAC
  A first draft tied nodes inside threshold_dac with 0 V sources. No ideal
  source may stand inside a block, so they were replaced by the wiring they
  stood for.

Periphery current read as zero
  threshold_dac first printed periphery_ua = 0, because the sense source's
  current was taken with the wrong sign and the largest of the codes was
  then 0. The sign is fixed, and the figure is 90 uA at tt.

Scratch decks without the start-up file
  Decks run outside signoff without its start-up file read vbl_ref 2.3 mV
  low. Every deck that gives a figure runs under signoff, or with the same
  start-up file.

Trim step over 1.5 mV at 1.98 V
  The span is a fixed fraction of vdda. With 88 LSB at 1.8 V the lines were
  99 mV apart at ff_hot, a trim step of 1.55 mV. The vthh amplifier's
  feedback resistor is now 84/88 of the unit, so the lines are 85.4 mV apart
  at tt and 94.7 mV at ff_hot, and the pixel's step is 1.33 and 1.48 mV.

Spread counted with the lines' own offset
  The pixel_threshold testbench first took the pixel's threshold above its
  baseline as the spread to trim. Each sample has its own threshold DAC,
  whose line offset (vbl_ref's replica and the vthl amplifier) is common to
  a real cluster and taken out by thr, and it raised the figure to 11.6 mV
  rms over 30 samples, past the 10.4 mV that the span covers at 4 sigma.
  The testbench now subtracts the lines' own setting at the trim code, and
  the same samples give 9.9 mV rms.

Line load of a pixel
  The threshold DAC's testbenches first modelled each pixel as 100 kOhm and
  0.1 pF between the lines. The pixel's ladder reaches its 3 pF output
  filter from both lines, up to 3.6 pF below 100 kHz. The fixture's pixel
  load now carries 3 pF behind 50 kOhm, heavier than the cell's 250 kOhm
  or more, and vthl and vthh keep 69 to 75 degrees of margin at the three
  corners.

Operating-point values lost in the trip testbench
  The first pixel_threshold runs failed with the buffer's output and
  vbl_ref missing after each ``op``. The trim search ahead of the
  testbench's own block leaves a ``save`` list with shaper_out alone, and
  vectors made with ``let`` stay in the plot that made them. The testbench
  now saves the nodes it reads and keeps every value in a ``set`` variable.

Cluster array
-------------

The 16-pixel array (cells/cluster.spice) was proven with the cluster
testbenches. Figures are from ``signoff sim`` runs of the named testbench,
schematic with the extracted core, unless the README gives the CI run.

Subcircuit parameters on an instance line
  The first cluster deck failed with "unknown subckt" on the line trunks,
  because their instances carried the ``params:`` keyword, which belongs on
  the ``.subckt`` line only. The instances now give ``r=`` and ``c=`` bare.

Sixteen-pixel operating points
  An operating point of the array took 45 to 50 s, mostly gmin stepping,
  and every ``tran`` computes its own. The cluster testbenches set
  ``option klu``, which brings one to about 21 s, and hold their phases in
  one transient with ``stop when``, ``alter`` and ``resume`` instead of
  starting new analyses. KLU stays out of every testbench that runs
  ``.noise``.

Memory of a sixteen-pixel run
  Each array run holds 3.6 to 4 GB in ngspice (880,000 expanded lines), and
  six at once on the 23 GB machine had two of them killed. ``make test``
  now gives signoff no more parallel runs than the memory holds at 4.5 GB
  each (five here).

Parameters inside a control block
  The function testbench first read its ``.param`` values in its control
  block and stopped with "no assignment found". They reach it through
  ``.csparam``.

Package inductors ringing under the trapezoidal rule
  With 2 nH on each supply pin, every node of the flood testbench alternated
  by about 0.05 mV from step to step. The flood testbench integrates with
  ``method=gear``, about 15 % slower, and the quiet pixel's figure agrees
  between the two methods.

Ground bounce against the board
  When the fifteen hits switch together, the logic pins ring at about
  350 MHz and the whole analog domain moves 0.25 to 0.35 mV against the
  board for about 1 ns. Every analog node moves with it, and no pixel sees
  it, so the flood's figures are taken against the cluster's own vssa and
  the bounce is printed apart (vssa_mv).

Threshold lines moved by the trim bits
  At ff, 70 C, vdda 1.62 V and vddd 1.98 V the flood moved vthl 0.26 mV
  against vssa with 50 pF of logic decoupling. Short decks traced it: the
  trim lines follow vssd through their 19 to 131 fF of wire, and at
  mid-code 80 of the 96 ladder legs reach vthl through gates driven by
  those lines. Doubling the logic decoupling to 100 pF brought it to
  0.09 mV. pixel_trim now takes each bit through two minimum inverters on
  vdda, so its gates never see the logic supply, and the same crossing
  gives 0.026 mV.

Comparators held high at a low trim threshold
  With thr fixed at 20 the mean threshold of one mismatch sample sat only
  4 mV above the baselines, and two pixels stayed high through the ramp
  (the hysteresis is 2.7 mV). Their trips were not found and the run failed,
  as it must. The trim testbench now moves thr so that the pixels' mean
  threshold sits 20 mV above their baselines before it chooses the codes.

CPU time of a run
  ngspice's ``rusage`` prints wall time, not CPU, and its output cannot be
  read into a variable. The trim testbench reads the ngspice process's user
  and system time from /proc through ``icefield/run_cpu.py``.

Trimmed spread lost at 70 C
  The first cluster_trim runs met 50 e- rms after the trim (30.8 to
  33.3 e- over three samples) but reached 56.5 and 61.8 e- at the 70 C
  recheck. Operating points at 27, 70 and 0 C split the drift: each pixel's
  baseline against vbl_ref moved 0.34 mV rms, the trim buffer and ladder
  under 0.04 mV, the comparators under 0.06 mV. A one-channel deck over 20
  samples then put 0.45 mV rms of the 27 to 70 C drift on vref and 0.10 mV
  on the shaper's own offset. A 4x larger sink in the vref branch changed
  nothing, and a 4x larger diode at the same current moved vref's level
  away from the input device's. The vref branch now runs at 8 uA with a
  diode twice as wide (the input device's current density kept), and the
  periphery's four replica branches follow. The drift is 0.25 mV rms, the
  recheck 40.5 to 45.6 e- over three fixed-seed samples (the same seeds,
  but new draws, because the netlist changed), and the pixel's spread
  to trim fell from 9.9 to 8.1 mV rms. The channel takes 7 uW more and the
  cluster 2,523 uW against 2,600.

CI past its 30 minutes
  The first CI run with the array took 2,072 s. Five testbenches at once
  left three cores idle, the cluster's rows came last in the configuration,
  so their longest runs started after 923 s, and each of the three
  cluster_loops runs swept 360 frequencies twice for each line. The
  cluster's rows now come first, the tests and the drawn core's
  configuration run beside the channel's, the loop analysis sweeps 10 kHz to
  200 MHz at 20 points a decade (the same margins to 0.04 degrees), and
  pixel_threshold takes its gain from one pulse at ptrim code 1 instead of
  a shaping search (30 instead of 43 s a run). The next CI runs took 1,606
  and 1,643 s.

vthl out of current at the top codes
  The vthl amplifier's output stage sources a fixed current from the bias
  line, and its NMOS sink takes what the line does not need. At thr 255 the
  line drives 211 units of the DAC's reference current into R_o, and that
  current follows vdda and the resistor corner: 13.5 uA at ff, 1.98 V, 0 C
  with the passives low. The source was drawn as 12 uA in 6 um fingers
  against the bias diode's 4 um, and gave 10.9 uA at ff_hot, so the sink
  turned off, the loop opened and thr 255 left vthl below its thr 0 level.
  The threshold_dac testbench missed it, because the fixture's pixel_load
  passed about 0.9 uA a pixel from vthh into vthl and made up the
  difference. The real ladder passes at most 0.4 uA, and none at code 0.
  The testbench now loads the lines with sixteen pixel_trim cells at code 0
  and holds thr 255 to one step of the straight line through thr 0 and 128.
  On the old source it gave 11.0 steps at tt and a falling transfer at
  ff_hot (995.6 steps). The source is now ten 4 um fingers of the bias
  diode (20 uA), which leaves the sink 6.4 uA at ff, 1.98 V, 0 C and
  7.1 uA at ff_hot (operating points of a scratch deck under signoff's
  start-up file), and the top code lies 0.06 to 0.15 steps off the line
  at the three corners and at that crossing (``signoff sim`` of
  threshold_dac, schematic). The periphery takes 9.6 uA more at tt. With the
  sink at its lowest current, a copy of cluster_loops at thr 255 kept vthl
  62.0 to 66.6 degrees of margin at tt, ff_hot and ff, 1.98 V, 0 C.

Operating points of the loaded threshold DAC
  Newton's method alone does not converge on the threshold DAC's operating
  points, so ngspice goes through gmin stepping at every one. With the
  sixteen pixel_trim cells in the deck an operating point took 2.5 to
  3.5 s, and the 256 codes 11 to 13 minutes a corner. The testbench now
  counts through the codes in one transient, 4 us a code with 2 ns edges,
  and reads each level 20 ns before the next code. At reltol 1e-4 every
  level of codes 0 to 79 lay within 6 uV of its operating point at tt, on
  the circuit before the change (63 uV at the default 1e-3, and 115 uV
  with 2 us a code). A corner takes 3.6 to 6 minutes.
