Design review of the channel plan
=================================

The plan was reviewed before any circuit was drawn. Each finding below is a
failing case worked through the plan by hand or against the kit's model files,
with the fix that the plan took and the testbench or run that now covers it.
Figures quoted here are schematic figures from the run named in the last
column.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The MIM edge term (dw = 0.15 +- 0.095 um) and the poly CD of res_high_po
       spread the three time constants from 0.76 to 1.28 of nominal at the CI
       corners, wider than the 0.8 to 1.3 us window allows. No single code fits
       both ss_cold and ff_hot, and a trim of C1 and C2 alone leaves the CR pole
       untouched.
     - blocker
     - ptrim[1:0] scales all three poles (x0.88 to x1.24), with capacitance on
       vcr against vss (vref closed a second loop around OTA1) and unit
       capacitors in C1 and C2. Every shape testbench
       searches the code nearest 1.05 us at its corner. 24 Cf is 24 instances of
       the Cf unit.
     - pulse.peaking_us at every corner at the chosen code, printed as
       ptrim_code (code 0 at ss_cold, 1 at tt, 3 at ff_hot), and the four
       crossings in ``make crossings``.
   * - 2
     - A 100 um2 reset leaks 0.37 pA from its drain junction at 70 C, and gmin at
       1e-13 adds 0.08 pA, so at 0.4 pA the reset would have to conduct
       backwards and vcsa sits at a rail.
     - major
     - Reset and copies are W = 1 um, L = 15 um. Every deck runs with
       gmin = 1e-15. The pulse testbench prints vcsa - anode.
     - pulse at 0.4 pA (vcsa_anode_v), every corner, and undershoot_mismatch.
   * - 3
     - The reset's discharge current falls as I_leak tau/(t0 + t), so the
       undershoot residue of a copy mismatch e is about 0.1 e at 20 pA, not
       0.6 e. A large reset buys nothing and loads vgr.
     - major
     - Reset and each copy are 15 um2. The planted pole-zero fault must break
       the network outright (copies' gates on the wrong node).
     - pulse.undershoot_pct with 20 fixed-seed mismatch samples at both
       leakages, and the planted pole-zero fault, which puts 20 copies' gates
       on vcsa and fails the undershoot row.
   * - 4
     - The top headroom, Vsg_in - (vcsa - anode) - Q/Cf - 0.15 V, does not
       depend on vdd and is smallest at ff_hot, where Q/Cf reaches 0.274 V.
     - major
     - vcsa - anode set near 0.11 V at 0.4 pA and 0 C by the vgr replica.
       A development operating-point run of the amplifier with its bias
       (schematic) gave Vsg_in = 0.78 V at ff_hot and 1.02 V at ss_cold.
     - linearity at every corner prints vdd - max(vcsa) and vdd -
       max(shaper_out) at 36,000 electrons beside the INL.
   * - 5
     - system.count_error with a lone max of 0 passes a negative value, and the
       XSPICE bridge defaults (in_low 1.0 V, in_high 2.0 V, out_high 1.0 V) make
       every logic input unknown at 1.62 to 1.98 V.
     - major
     - count_error is the sum of the absolute misses over an above- and a
       below-threshold phase, printed beside the raw counts. Bridge levels come
       from {vdd}.
     - tests/test_measure.py (lost and extra hits in both phases) and the system
       testbench, which fires eight injections and reads both counts back over
       the chain.
   * - 6
     - Taking Cinj as 10 fF, or as 2 fF/um2 times its drawn area, misreads the
       injected charge by 14 to 23 %, and a 10 fF unit at cap low cannot reach
       36,000 electrons below 0.6 V.
     - major
     - Cinj is 12 fF. The testpulse testbench measures a lone kit capacitor of
       the same size at its corner and sets vtp from it, and the injected
       charge adds the 0.80 fF that the extracted core holds between its
       plates.
     - testpulse.gain_error_pct at every corner, with cinj_ff, cinj_edge_ff,
       vtp_v and injected_electrons printed (38,900 electrons at ff_hot with
       vtp at 0.58 V).
   * - 7
     - The configuration needs 29 bits and the count 10 more, and ptrim taken
       straight from the shift flops walks the trim through other codes during a
       shift.
     - minor
     - A 39-bit chain with the count first, and an update register loaded when
       shift falls that alone drives the sequencer and ptrim.
     - seq_bench reads the 39 bits back after every case and checks that
       ptrim holds through each shift (chain_readback, ptrim_steady). The
       system testbench shifts the chain three times.
   * - 8
     - With tnoimod = 1 the kit reports the subthreshold reset at a fraction of
       2qI, so ENC from .noise leaves out most of the reset's parallel noise.
     - minor
     - The noise testbench biases a lone reset device at the channel's
       operating point, compares its noise with 2qI and adds the shortfall as a
       noise current at the anode.
     - noise.enc_e, with reset_noise_ratio and reset_added_gain in its log
       (0.33 of 2qI at 20 pA, tt).
   * - 9
     - The ENC, power and CPU budgets did not close with the first numbers.
     - minor
     - Numbers corrected in the plan.
     - The rows themselves.
   * - 10
     - At ss, 0 C and 1.62 V with capacitors low, the first edge of a
       36,000-electron injection lowers vcsa by 0.274 V. With Vsg_in at 1.05 V
       the NMOS cascode would leave the anode short of about 0.9 fC, so the test
       pulse reads low while the detector input is right.
     - major
     - The testpulse testbench injects 36,000 electrons and prints the lowest
       vcsa. At this crossing the first edge leaves vcsa at 0.50 V and the
       gain error is 0.08 % (``make crossings``, extracted core). With the
       folding current now held at 45 uA, Vsg_in at ss_cold is 1.00 V.
     - testpulse at 36,000 electrons at every CI corner, and ``make crossings``
       outside CI for ss, 0 C, 1.62 V with res and cap low.

Cases that were raised and not shown as faults are left to the design: the
discriminator pair's common mode at ss_cold, the shaper baseline moving between
0.4 and 20 pA, and the offsets against the 250 electron threshold stretch.

Second round, after the first cut
---------------------------------

The first cut was measured on its schematic, and the plan was changed in its
noise, offset, hit-capture, drawn-core and CPU-time parts. The changed plan
was read again in the same way. The figures in the last column come from the
``make test`` run that the README names, on the extracted core with the other
blocks as schematics, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Moving gain into INT1 (C1 halved, R1 doubled) makes R1 a 3.3 mm line of
       0.35 um res_high_po with about 0.45 pF of its own capacitance. The
       distributed line raises the gain by a quarter and takes INT1 and
       shaper_out out of range at ss_cold.
     - major
     - No gain split. The noise repair is the folding sink, the bias filters
       and the OTAs, and every resistor stays built of units, so the
       testbenches see their distributed capacitance.
     - noise.enc_e with its shares (45.6 e- at tt and 20 pA in the CI run,
       of which the shaper resistors 34.1), and the linearity headroom at
       every corner (shaper_out at least 0.41 V below vdd at 36,000
       electrons).
   * - 12
     - With the core drawn, every testbench simulates its extraction, so a
       planted slip in cells/csa_core.spice alone leaves the extracted copies
       and Cf unchanged and escapes the rows.
     - major
     - A slip inside the core patches the schematic and the layout script
       alike, so LVS still matches and the row catches it. The model fault
       goes in a block that stays schematic.
     - The pole-zero fault (copies' gates on vcsa in both files) on the plain
       undershoot row. The model fault doubles C1 in integrator1, which
       stays schematic: the model's tau1 doubles with it, and the peaking row
       fails at ss_cold even at the shortest trim code.
   * - 13
     - A clear of the hit capture flop on the edge that drops the plate loses
       a fast hit, and a pixel whose baseline sits above the threshold counts
       nothing. The clear's recovery is a second crossing.
     - major
     - Clear two cycles before the plate falls, count on the synchronised
       capture or level, and time clk and hit as asynchronous groups.
     - The capture flop is in rtl/sequencer.sv. The system testbench counts
       through it (4 of 4 above the threshold, 0 of 4 below, ``signoff sim``
       at tt), and seq_flow times clk and hit as asynchronous clocks (0
       route violations, setup slack 36.267 ns and hold slack 0.212 ns at
       worst over the slow and fast corners). seq_bench counts hits of about 60 ns
       (short_hit), a hit held high by a baseline above the threshold
       (hit_held_high) and a 36,000-electron hit (full_scale).
   * - 14
     - The CPU estimate had not been recounted after the first cut. Every
       shape testbench now adds a trim search of four transients.
     - minor
     - Recounted at 12 to 18 minutes. The threshold testbench takes its parts
       from an operating point and a DC sweep of vth after its search, and
       faults aim at short rows.
     - The CI wall time recorded in the README at each landing.
   * - 15
     - The first cut's noise table named sources that added to 52.6 e-
       against 55.9, leaving 18.9 e- unnamed.
     - minor
     - The noise testbench prints the ENC share of each group of devices
       (detector, reset and its shortfall, input device, folding sink, rest of
       the amplifier, shaper resistors, OTAs, bias, discriminator), and the
       shares must add to the total within 1 %.
     - noise.enc_e and its enc_*_e shares, with the grouping tested in
       tests/test_post.py.

Measured at the review of the first cut
---------------------------------------

These came from simulating the first cut, not from the plan. The last column
gives the same figure on the repaired schematic.

.. list-table::
   :header-rows: 1
   :widths: 36 8 30 26

   * - Finding
     - Severity
     - Fix
     - Covered by
   * - ENC 55.9 e- at tt and 20 pA, of which the folding sink 21.5 (1/f
       17.9), the input device only 12.1, and the bias lines 12.6.
     - major
     - The sink is 46 fingers of the bias diode with 2.86 kOhm in its
       source, every copy of vbn_csa is degenerated alike, the cascode bias
       is filtered, and the OTAs have standard-Vt pairs and degenerated
       mirror loads.
     - noise.enc_e: 45.6 e- at tt in the CI run (sink 8.6, input 12.8, OTAs
       13.8, bias 11.2). The bias share now comes mostly from the
       constant-gm core through the discriminator's input pair.
   * - Shaper baseline 19.4 mV rms against vbl over 20 samples at tt
       (1,640 e-), from lvt pairs of 20 um2.
     - major
     - Standard-Vt PMOS pairs of 40 um2 in both OTAs, degenerated mirror
       loads, and a discriminator pair of 180 um2.
     - threshold.threshold_e over 30 samples in the CI run: 669 e- rms, of
       which the baseline 660 (7.8 mV) and the comparator 60 (0.70 mV). The
       250 e- stretch stays unmet, and its cause is the baseline.
   * - Untrimmed peaking 1.358 us at ss_cold.
     - blocker
     - ptrim units on vcr, C1 and C2, and the code search in every shape
       testbench.
     - pulse.peaking_us at the chosen code: 1.01 to 1.18 us over the three
       corners, and 0.92 to 1.28 us at the crossings (``make crossings``).
   * - No undershoot at any corner, and the tail stays 0.01 to 0.05 % above
       the baseline from 10 to 25 us after the peak.
     - none
     - None. At 0.05 % of a 20,000 electron pulse the tail is 10 e-, far
       inside the 3 % row and below the noise. Its cause was not traced.
     - pulse.undershoot_pct at every corner, and over 20 samples at tt (at
       most 0.22 %).

Third round, after the design changes
-------------------------------------

Three changes were made to the plan while the blocks were designed: the vcr
trim units return to vss instead of vref, a 100 kOhm resistor between OTA2
and shaper_out adds a fourth pole, and shaper_out drives the diode side of
the discriminator's mirror. Each change went to its own reviewer, an agent
run here with no part in the design, which got the specification, the
locked limits, the plan with a statement of the change, the cell files and
the kit, and none of the project's documents or results. Each reviewer
simulated its cases in its own decks (the channel with the extracted core
and the other blocks as schematics, at most 30 runs) and reported only what
it could show. Figures in the failing case come from those review runs. The
dead start and the phase-margin case were rerun here in our own decks before
anything was changed, and the fixes were then checked in the CI run that the
README names.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - Dead start at 0.4 pA, found by the integrator1 reviewer outside its
       change. The cascode bias came up last, so vcsa sat at the rail with
       the reset strongly on and charged the anode far above its operating
       point (1.57 V at 65 us at ss_cold). The reset can only charge the
       anode, and the sink line's 32 us settling kept moving the operating
       point down under it, so the charge left over at the input drained
       only through the leakage. At ss_cold vcsa was still 0.48 V below its
       operating point after 1.5 ms, and in our dead-start deck (code 1) a
       20,000 e- pulse at 300 us gave 87 mV instead of 210 mV. The baseline
       row was met at 130 us all the same, because the shaper's baseline
       does not depend on vcsa.
     - major
     - The sink line's filter returns to vdd, so the line settles from above
       and the amplifier's operating point rises into place, which the reset
       can follow. Six 3.3 pF PMOS capacitors from vgr to vdd, behind
       1 MOhm, hold the reset off at power-up while the 100 nA sink walks
       vgr down, so the reset brings the anode up from below with little
       current. vref's filter returns to vdd as well, because with the hold
       alone the baseline took 219.5 us at ff, 1.98 V, 70 C with res and cap
       high. Four earlier tries failed: the filter returned to vdd alone,
       an NMOS capacitor that did not hold vgr up, the same with the
       cascode bias taken before its filter, and the hold alone, which
       worked at tt and ss_cold but let the anode overshoot by 40 mV at
       ff_hot.
     - startup.vcsa_anode_v, printed beside the start-up rows at every
       corner (0.22, 0.29 and 0.17 V at tt, ss_cold and ff_hot in the CI
       run, 0.18 to 0.25 V at the crossings). In the dead-start deck the
       anode is within 1.5 mV of its operating point by 150 us at the three
       corners, and a
       20,000 e- pulse at 300 us gives 210 mV at ss_cold.
   * - 17
     - A trim write from code 0 to 3 switched in C1 and C2 units that the
       idle hold had kept at vss, so each dumped about Cu x vref into its
       virtual ground. shaper_out rose 147 to 166 mV at ff_hot (about
       13,300 e-) and fired hit on every such write.
     - minor
     - An idle C1 or C2 unit is shorted to its integrator's output (out in
       INT1, drive in INT2) and holds no charge. In the review's copy later
       writes moved shaper_out by 3.2 mV at most and settled within 1.6 us,
       and the pulse at codes 0 and 3 stayed within 0.03 %.
     - pulse and linearity at every corner, whose codes switch units in and
       out. The write itself is not in a CI testbench.
   * - 18
     - During a dead start an off vcr unit's plate rises with vcr to about
       vref, and only the switch's leakage (6 to 8 pA at 70 C, far less at
       tt) takes it back to vss. The first write after power-up that switches
       it in puts its charge into vcr, as much as 64,000 e- at the input at
       ff_hot (18,700 e- at tt). shaper_out swings 0.97 V negative and is back
       within 1 mV after 4.7 us at ff_hot and 7.0 us at ss_cold. No hit fires.
     - minor
     - None in the circuit. The datasheet asks for 10 us between the first
       configuration after power-up and the first start. A reset value of
       code 3 in the update register would keep every plate at vss and is
       left for the sequencer's next revision.
     - The datasheet's integration notes.
   * - 19
     - The vcr units were sized as 0.12 of 694 fF, but the core's wiring
       adds 63 fF on vcr (757 fF at code 1, tt), so the CR pole scales by
       0.89, 1.00, 1.11 and 1.22 instead of 0.88 to 1.24.
     - minor
     - None. The peaking window still holds at the extreme codes, so the
       comments and the datasheet give the scaling as found.
     - pulse.peaking_us at every corner, and ``make crossings``.
   * - 20
     - ptrim does not scale the fourth pole, so the pulse follows the load on
       shaper_out. At ss_cold, already at the shortest code, 2 pF peaks at
       1.303 us (1.179 us at 1 pF) and 5 pF at 1.568 us, with the peak 5 to
       22 % lower.
     - major
     - The datasheet limits shaper_out to 1 pF besides the discriminator and
       asks for a buffer for anything else. Halving the resistor to 50 kOhm
       gave 1.098 and 1.166 us at 1 and 2 pF at ss_cold, with 4 % more output
       noise. It would move every figure and is left for the next revision.
     - pulse at every corner with 1 pF, and ``make crossings``.
   * - 21
     - The discriminator's input capacitance (0.21 to 0.48 pF, depending on
       the input's distance from vth) now sits inside the fourth pole, so the
       ratio of shaper_out to drive moves with charge: a 0.8 % gain dip at
       18,000 e- with vth 150 mV up at ss_cold, and a peak read 0.65 mV high
       when the hit edge comes just before it at ff_hot.
     - minor
     - None. Taking the discriminator from drive holds the ratio to 0.02 %
       but gives it drive's higher noise (524 against 478 uV rms). The INL
       row is met with margin.
     - linearity.inl_pct at every corner.
   * - 22
     - shaper_out is a 100 kOhm source, so a resistive load divides it: 1 MOhm
       in parallel with the 1 pF takes 9.0 % of the gain and 62 to 81 mV of
       the baseline.
     - minor
     - The datasheet gives the port as a 100 kOhm source for a capacitive
       load only.
     - The datasheet's port table.
   * - 23
     - vth is not a quiet DC line. The input pair's gate charge lifts vth
       during every pulse, with or without a hit: at the peak of a
       10,000 e- pulse by 0.75 to 1.15 mV through 10 kOhm, 7 to 10 mV
       through 100 kOhm and 58 to 68 mV through 1 MOhm. With 100 kOhm a pulse
       0.77 mV over vth never fires, and a 10 pF capacitor on vth does not
       help enough (8.1 mV). A smaller pair is no way out, because it
       chatters on a slow ramp.
     - major
     - The datasheet requires the threshold source under 1 kOhm up to about
       1 MHz (0.1 mV at 1 kOhm) or a buffer at the pixel. The testbenches
       drive vth through 10 kOhm, the worse case.
     - threshold, system and seq_bench with vth through 10 kOhm.
   * - 24
     - A shaped pulse needs 0.7 to 1.8 mV over vth to fire at 10,000 e-,
       against a static trip within 0.24 mV of vth, and the extra depends on
       charge (0.17 to 0.42 mV at 2,500 e-, 3.0 to 3.9 mV at 36,000 e-). About
       half is the vth kick of case 23, the rest is the first stage slewing
       from its rest level.
     - minor
     - None in the circuit. The datasheet gives the pulse threshold beside
       the static one and says that thresholds are calibrated with S-curves
       from injection. The system testbench's pulses cross vth by about
       80 mV.
     - system.count_error at every corner.

Raised and not shown as faults: the INT2 reviewer read OTA2's phase margin
as 45.6 degrees at ss_cold with a second unity crossing. Its loop deck had
left the detector's AC source on during Tian's injections. With that source
off the same deck gives 89.2 degrees at 3.40 MHz at tt, in line with the
loops testbench.

Found sound by the same runs: an off vcr switch (38 pS at 0 V, ff_hot) keeps
its unit off at signal frequencies and moves the baseline by about 0.1 mV,
supply bounce reaches shaper_out 0.5 % more with the units on vss than on
vref, the undershoot at ss_cold code 0 and ff_hot code 3 stays at or under
0.01 %, full-scale pulses do not slew and peak within 3 ns of small ones,
twice full scale returns within 1 mV in 6.9 to 7.6 us, the 100 kOhm's own
noise is about 5 e-, the hysteresis has the right sign and measures 2.81 to
2.88 mV at the three corners (3.08 mV at vbl + 0.55 V), slow ramps give
exactly two hit edges through 10 kOhm, 100 kOhm and 1 MOhm, the delay from
crossing to hit is 100 to 120 ns at full scale, the shortest hit seen is
149 ns, and a baseline 1 mV over vth keeps hit high through a full-scale pulse.
The reviewers did not check mismatch, the crossings beyond one, supply and
substrate coupling into the discriminator, or the cluster's shared vth line.

Fourth round, the cluster
-------------------------

The plan for the 4 x 4 cluster and the supply split was read by one reviewer
with no part in it, who worked its cases by hand and in short decks at tt on
the extracted core. Each finding was checked before the plan was fixed. The
cluster's own blocks (the pixel's trim DAC and buffer, the shared threshold
DAC and the reference mirror) were built and tested on one pixel, and the
16-pixel array now runs unclocked at every corner in the cluster_trim,
cluster_flood, cluster_function, cluster_power and cluster_loops
testbenches. ``make cluster-system`` and the cluster's sequencer are still
planned.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The whole cluster with its sequencer. The 10 MHz clock through d_cosim
       sets about 44 time points a cycle whatever tmax is. 1, 4 and 8 clocked
       channels take 2.0, 13.7 and 34.5 s of CPU a microsecond, so 16 pixels
       over a 70 us run take 50 to 80 min a corner, past signoff's 30 min run
       limit and the 30 min CI aim.
     - major
     - The cluster's analog testbenches run unclocked at every corner, with
       the injection line and the configuration pins driven through real
       source impedances. The whole cluster with its sequencer runs at tt
       outside CI, and the logic's testbench runs around the model.
     - cluster_trim, cluster_flood, cluster_function, cluster_power and
       cluster_loops run unclocked in CI, the tester driving the
       configuration pins and the injection line through 1 kOhm. A 16-pixel
       run takes 65 to 430 s and holds 3.8 GB, so CI runs at most five at
       once. The CI wall time is recorded in the README. Planned:
       ``make cluster-system`` at tt outside CI.
   * - 26
     - Comparator kick. The comparator draws about 1.1 pF times the slope of
       shaper_out through vth, 0.9 uA on the rising edge at 36,000 e-.
       Through a passive trim string 15 firing pixels would need the shared
       lines under 15 Ohm up to 2 MHz. A 75 uA follower moves them about
       7 mV (600 e-), and a pixel's own 4 kOhm string gives 3.6 mV.
     - major
     - Each pixel has an active buffer between its trim DAC and its
       comparator, at most 500 Ohm up to 2 MHz, sinking and sourcing 1 uA,
       its offset trimmed with the rest. The pixel trim may draw 6 uA.
     - trim_dac.zout_ohm (269 to 360 Ohm) and trim_dac.supply_ua (3.4 to
       5.1 uA) at every corner in the CI run, trim_dac.load_shift_mv
       printed (0.24 to 0.36 mV), loops.trim_pm_deg (58.8 to 61.0 degrees).
       cluster_flood at every corner in the CI run: the quiet pixel's
       shaper_out moves 3.0 to 7.0 e-, its vth 0.015 to 0.026 mV and the
       shared lines 0.021 to 0.028 mV against vssa (limit 0.2 mV), with no
       false hit at 1,000 e-. The same at the two split-supply crossings
       (README, Cluster).
   * - 27
     - Trim span taken from the supply. A span of 80 mV at 1.8 V is 72 mV at
       1.62 V and 88 mV at 1.98 V, so a trim found at tt keeps 10 % of each
       offset at the other CI corners (72 and 79 e- rms, up to 196 e- for the
       extreme pixel).
     - major
     - The trim is found at each corner's own supply and temperature and
       rechecked at 0 and 70 C in the same run. The datasheet states that
       each 1 % of supply change after a trim brings back 1 % of every
       offset. A bandgap reference is a later improvement.
     - pixel_threshold.step_mv at every corner shows the step moving with
       vdda (1.18, 1.33 and 1.48 mV at 1.62, 1.8 and 1.98 V in the CI run).
       cluster_trim finds the codes at each corner's own supply and
       temperature and rechecks at 0 and 70 C: 30.1 to 35.1 e- rms after
       the trim and 38.7 to 44.9 e- at the worst recheck over three samples
       in the CI run (limit 50). Planned: the datasheet's statement of the
       supply's share.
   * - 28
     - Logic power. About 700 flops at 10 MHz take some 0.32 mW before the
       clock tree, so the cluster reaches 2.9 mW against a budget of 2.6 mW.
     - minor
     - The analog supply keeps the 2.6 mW budget. The logic's power is
       counted apart on vddd, and the chain, update and counter clocks run
       only while needed.
     - The power testbench prints analog_uw and logic_uw apart, and its row
       counts both (142.6 uW at tt, of which vddd under 0.001 uW idle).
       cluster_power gives 2,540 uW on vdda at tt (limit 2,600) and
       0.007 uW on vddd without the clock. Planned: the cluster sequencer's
       clock gating and its power with the clock running.
   * - 29
     - The locked corners had no second supply, and an included file cannot
       be added to, so a deck using vddd failed at every CI corner.
     - minor
     - The locked corners carry vddd, equal to vdd. Split supplies are
       crossings outside CI.
     - signoff's lock check, every testbench (vddd from the corner), and
       the two split-supply crossings of ``make crossings``.
   * - 30
     - The pixel's vref replica (a 4.8 x 0.25 um pfet) alone has 5.4 mV of
       mismatch, so the spread to be trimmed is about 10.9 mV rms and a span
       of +-40 mV covers only 3.7 sigma.
     - minor
     - The span is chosen from a 30-sample measurement of the pixel's
       threshold with the shared DAC, at least 4 sigma each side, with a
       step of at most 1.5 mV. The periphery's replica is four pixels' vref
       branches in parallel.
     - pixel_threshold.spread_mv over 30 samples at tt against the span
       (8.1 mV rms in the CI run, with the vref branch doubled, so the
       pixel's 84.0 mV span covers 5.2 sigma each side),
       pixel_threshold.step_mv at every corner, and
       cluster_trim.outside_span (no pixel in any run).
   * - 31
     - At thr 255, ff, 1.98 V, vthl's 12 uA source falls short of the
       13.5 uA that R_o needs. The fixture's pixel loads hid it.
     - major
     - A 20 uA source, and real pixel_trim loads in the testbench.
     - threshold_dac.top_error_lsb at every corner in CI, and in
       ``make crossings``.
