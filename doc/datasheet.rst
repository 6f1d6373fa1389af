icefield-channel datasheet
==========================

icefield-channel reads one anode of a Schottky CdTe pixel at 250 um pitch in
SKY130. It turns the charge of an X-ray (0 to 36,000 electrons, 160 keV at
4.42 eV a pair) into a semi-Gaussian pulse that peaks about 1.05 us after the
charge arrives, compares it with a threshold, and lets a production tester
inject charge and count hits without a radioactive source. It resolves
charge to 42 e- rms at nominal leakage (46 e- at 20 pA) and takes 143 uW.

Every figure below names the run that made it and says whether it comes from
the extracted core (csa_core drawn and extracted, capacitance only, the other
blocks as schematics), from the schematic, or from the channel's Verilog-A
model. The CI figures come from ``.ci/run`` (``make test``) on a clean clone.
The vref branch of the bias block was doubled in width and current after
the first cluster runs. ``make datasheet-runs`` (pulse, linearity, noise,
supply and recovery) and CI were run again on the new circuit. The other
figures from runs outside CI (the noise on vdda, the 100-sample threshold,
the loads on shaper_out, the kick on vth, the crossings' pulse, testpulse
and threshold runs, the line width and the S-curve) come from the circuit
before that change and were not run again.

Block diagram
-------------

::

                 vtp --[sw]--+
                             | Cinj 12 fF
   anode --+-----------------+--[ CSA ]--+-- vcsa --[ 24 Cf || 24 reset copies ]-- vcr --[ INT1 ]--[ INT2 ]--100k-- shaper_out --[ DISC ]-- hit
   Cdet,   |   Cf 25 fF and subthreshold |                                                  CR-RC2, ptrim          |       vth      |
   ileak   +------- reset PMOS ----------+                                                                      vbl = vref    [ sequencer ]
                                                                                                             clk rst_n shift sdi sdo start busy

The charge-sensitive amplifier (CSA) is a folded cascode with a 48 um PMOS
input and a 25 fF MIM feedback capacitor (drawn at 24.36 fF, 27.2 fF with its
wiring in the extraction), reset by a pfet_01v8 in
subthreshold. Its pole-zero network is 24 copies of the reset device beside
24 copies of Cf, so the current into the shaper is 24 times the detector
current at any leakage and temperature. Two OTA integrators make a CR-RC2
shaper, and a 100 kOhm resistor with the 1 pF load adds a fourth pole. The
three shaping time constants are trimmed together by ptrim[1:0] (x0.88, x1.00,
x1.12 and x1.24 for the two integrators, x0.89 to x1.22 for the CR pole,
whose units the core's wiring dilutes). A two-stage comparator with about
2.7 mV of hysteresis makes hit, and a constant-gm generator with start-up
biases the blocks and holds the reset off at power-up. The test-mode
sequencer is synthesised from rtl/sequencer.sv.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supplies vdda and vddd, each
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Detector capacitance at the anode (with its bump)
     -
     - 200
     -
     - fF
   * - Detector leakage
     - 0.4
     -
     - 20
     - pA
   * - Charge, electrons (holes are not read)
     - 0
     -
     - 36,000
     - e-
   * - Reference current into iref
     -
     - 1.0
     -
     - uA
   * - Test-pulse level vtp
     - 0
     -
     - 0.6
     - V
   * - Load on shaper_out, besides the discriminator
     -
     - 1
     - 1
     - pF
   * - Source impedance of vth up to 1 MHz
     -
     -
     - 1
     - kOhm
   * - Tester clock clk
     -
     - 10
     -
     - MHz

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdda, vssa
     - supply
     - analog supply of the CSA, the shaper, the bias and the comparator's
       analog stages, see the supply notes below
   * - vddd, vssd
     - supply
     - logic supply of the comparator's output inverters, the hit buffer,
       the injection driver and the sequencer
   * - anode
     - in
     - detector anode, the CSA's input, held near vdda - 0.9 V
   * - iref
     - in
     - 1 uA into the pin, sets the CSA's 46 uA input branch
   * - vth
     - in
     - discriminator threshold in volts, set against vbl
   * - vtp
     - in
     - test-pulse level, injected charge Cinj x vtp
   * - vbl
     - out
     - shaper baseline reference for a gate input only, such as the
       threshold DAC's. It is the shaper's filtered reference behind about
       2.4 MOhm, and the shaper follows it, so a resistive load fails
   * - shaper_out
     - out
     - semi-Gaussian output, 11.8 uV per electron at tt, a 100 kOhm source
       for at most 1 pF besides the discriminator, capacitive only
   * - hit
     - out
     - discriminator output at vddd levels, through a kit buffer
   * - clk, rst_n
     - in
     - tester clock and asynchronous reset, active low
   * - shift, sdi, sdo
     - in, in, out
     - 39-bit configuration chain
   * - start, busy
     - in, out
     - start a run of injections, run in progress

Configuration chain
-------------------

The chain shifts on the rising edge of clk while shift is high. Bit 0 drives
sdo and sdi enters at bit 38, so every field moves LSB first. The count of
the last run is captured into bits 0 to 9 when shift rises, and the update
register takes bits 10 to 38 when shift falls. Only the update register
drives the sequencer and ptrim, so the trim holds still through a shift.
After rst_n every field is 0.

.. list-table::
   :header-rows: 1

   * - Bits
     - Field
     - Meaning
   * - 0 to 9
     - count[9:0]
     - hits counted in the last run (read only)
   * - 10
     - test_en
     - start is ignored unless it is set
   * - 11 to 20
     - n_pulses[9:0]
     - injections in a run, 0 to 1023
   * - 21 to 36
     - spacing[15:0]
     - clock cycles from one injection to the next, 128 at least (smaller
       values run at 128)
   * - 37 to 38
     - ptrim[1:0]
     - shaping trim, code 0 to 3 for x0.88 to x1.24 (x0.89 to x1.22 on the
       CR pole)

Test mode
---------

A rising edge of start with test_en set begins a run, and busy is high until
it ends. For each of n_pulses injections the switch puts the bottom plate of
Cinj at vtp for 64 cycles and then returns it to vss. The falling edge
injects Cinj x vtp of electrons, and at most one hit is counted in the 40
cycles that follow. Short hits are caught by a flop that hit itself sets,
and a pixel whose baseline sits above the threshold counts every pulse. A
start while busy is ignored. One run gives one point of an S-curve: step vtp
(or vth) from run to run and read each count back over the chain.

Cinj is a 12 fF MIM capacitor. Its drawn value moves with the kit's capacitor
corners (10.3 fF at ff_hot to 15.0 fF at ss_cold in the model testbench's
fit, which includes the drawn edge), so a calibration that needs absolute
charge must measure Cinj at its corner.

Results
-------

The CI corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and
capacitors high) and ff_hot (ff, 1.98 V, 70 C, resistors and capacitors low).
At each corner the trim code whose peaking time is nearest 1.05 us is used:
1 at tt, 0 at ss_cold and 3 at ff_hot.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - ENC, 20 pA (e- rms)
     - 120 (stretch 60 at tt)
     - 45.6
     - 44.6
     - 50.0
     - extracted, noise testbench, CI
   * - ENC, 0.4 pA (e- rms)
     -
     - 42.4
     - 41.0
     - 47.2
     - extracted, noise testbench, ``make datasheet-runs``
   * - INL, 0 to 36,000 e- (% FS)
     - 1
     - 0.018
     - 0.040
     - 0.024
     - extracted, linearity testbench, CI
   * - Gain (uV per e-)
     -
     - 11.83
     - 11.74
     - 11.06
     - extracted, linearity testbench, CI
   * - Peaking time, 0.4 pA (us)
     - 0.8 to 1.3
     - 1.068
     - 1.177
     - 1.006
     - extracted, pulse testbench, CI (within 0.002 us at 20 pA)
   * - Undershoot after 20,000 e- (% of peak)
     - 3
     - 0
     - 0.007
     - 0
     - extracted, pulse testbench, CI (0.23 at worst over 20 mismatch samples at tt)
   * - Test-mode gain error (%)
     - 5
     - 0.17
     - 0.01
     - 0.89
     - extracted, testpulse testbench, CI
   * - Power at 1.8 V, 27 C, vdda and vddd (uW)
     - 200
     - 142.6
     -
     -
     - extracted, power testbench, CI (vddd under 0.001 uW idle)
   * - Hits counted against pulses, whole channel and sequencer
     - 0 errors
     - 0
     - 0
     - 0
     - extracted, system testbench, CI
   * - CSA phase margin (deg)
     - 50
     - 88.2
     - 87.8
     - 88.7
     - extracted, loops testbench, CI
   * - INT1 and INT2 phase margin, worst code (deg)
     - 50
     - 85.8, 87.8
     - 88.4, 89.6
     - 83.7, 85.7
     - extracted, loops testbench, CI
   * - Bias and baseline start-up, from the start of a 10 us supply ramp (us)
     - 20 and 200
     - 9.7, 97
     - 11.1, 132
     - 9.0, 78
     - extracted, startup testbench, CI
   * - Model peak against the transistors, 10,000 e- (%)
     - 3
     - 1.39
     - 1.52
     - 1.23
     - model against extracted, model testbench, CI
   * - Recovery after 72,000 e- to 1 % of full scale (us)
     -
     - 4.8
     - 5.2
     - 4.5
     - extracted, recovery testbench, ``make datasheet-runs``
   * - Supply step of 10 mV referred to the input (e-)
     -
     - 8,506
     - 10,108
     - 7,068
     - extracted, supply testbench, ``make datasheet-runs``
   * - Threshold dispersion before trim (e- rms, stretch)
     - 250
     - 672
     -
     -
     - extracted, threshold testbench, 30 samples, CI (unmet)
   * - Drawn core area (um2)
     - 20,000
     - 7,382
     -
     -
     - layout, csa_core configuration, CI

The sequencer's own rows are met: its self-checking testbench around the
model reports no failure, the Icarus reset test finds no unknown output, and
the stock OpenROAD flow on sky130_fd_sc_hd at 10 MHz gives no routing
violation, 36.3 ns of setup slack and 0.21 ns of hold slack at worst over the
slow and fast corners with a 5 % derate (694 cells, 119 x 119 um with its
fill).

Curves
------

.. image:: figures/pulse_corners.png

Shaper pulse for 20,000 electrons at 0.4 pA, at each corner's trim code
(extracted, ``make datasheet-runs``).

.. image:: figures/linearity_corners.png

Peak against charge and its residual from a straight line, in % of full
scale (extracted, ``make datasheet-runs``).

.. image:: figures/enc_leakage.png

ENC against detector leakage (extracted, noise testbench, ``make
datasheet-runs``). The detector's own shot noise is the part that grows with
leakage. The rest is set by the shaper's resistors and the OTAs.

.. image:: figures/scurve.png

S-curve from test injection through the model at tt (``make scurve``), 100
injections a point, with vth 0.1 V above the baseline. Noise enters as a
seeded trrandom current at the anode, scaled in a calibration run so that
the shaper output carries the 42.4 e- ENC of the noise testbench at 0.4 pA.
The erf fit gives a threshold of 8,583 e- against 8,542 e- set by vth, and a
width of 42.6 e-. The model's discriminator needs about 40 e- of overdrive to
switch within the pulse. The transistors need 60 to 150 e- at about this
charge (see the threshold note below), which the model does not carry.

.. image:: figures/line_122kev.png

The 122 keV line through the model at tt (``make linewidth``): 2,000 events of
27,600 electrons with seeded Poisson arrivals at 12.5 kHz over 156 ms. Each
pulse height is found in Python, and the line width is an estimate that
adds the ENC of the noise testbench in quadrature to the core width of the
heights, because the model is noiseless. Of the 2,000 events, 39 arrived
close enough to merge with another pulse and 60 heights lie more than 2 %
off the line. The core width from pile-up is 0.2 e- in the model.

The estimate leaves out the drift of the amplifier's operating point with
the average signal current. The model's charge gain does not depend on that
operating point, but the circuit's does: at 12.5 kHz the 27,600 e- pulses
carry about 55 pA on average, well above the leakage, so vcsa rises and each
pulse's height depends on the time since the one before. The circuit's line
at this rate is therefore wider than the estimate in the table, and the
0.2 e- core width is the model's, not the circuit's.

.. list-table::
   :header-rows: 1

   * - Leakage
     - ENC (e- rms)
     - Line width, FWHM (model estimate)
   * - 0.4 pA
     - 42.4
     - 100 e-, 442 eV (0.36 % at 122 keV)
   * - 20 pA
     - 45.6
     - 107 e-, 475 eV (0.39 %)

.. image:: figures/csa_core_layout.png

The drawn core (csa_core, 129.4 x 57.1 um), from layout/csa_core.tcl.

Integration notes
-----------------

Supply
  The channel has two supply domains. vdda feeds the amplifier, the shaper,
  the bias and the comparator's analog stages, and vddd feeds the
  comparator's output inverters, the hit buffer, the injection driver and
  the sequencer. A signal crosses between them only into a gate. Both run
  from 1.62 to 1.98 V, and either may sit at one end while the other sits
  at the other (the two split-supply crossings of ``make crossings``).
  A 10 mV step on vddd gives a shaper excursion of only 7.3 electrons at tt
  (7.6 at ss_cold, 27.5 at ff_hot, extracted, supply testbench,
  ``make datasheet-runs``).

  The input device's source sits on vdda, so the analog supply is an input
  of the channel. A 10 mV step on vdda gives a shaper excursion equal to
  8,506 electrons at tt (10,108 at ss_cold, 7,068 at ff_hot, extracted,
  same runs), so a step of 120 uV already looks like 100 electrons. White
  noise on vdda of 26.1 nV/sqrt(Hz) from 1 kHz to 100 MHz adds 10 % to the
  ENC at tt (22.2 at ss_cold, 34.9 at ff_hot). vdda must be quiet and
  filtered, with digital activity held off it during a measurement. Once
  settled, the baseline follows vdda
  almost one for one (9.9 mV for 10 mV), and after a rise its last few
  millivolts settle with a time constant of about 10 us. These figures
  halved when the sink line's and vref's filters were returned to vdda for
  the reset hold (16,016 electrons at tt before). Which of the two does it
  was not traced.

  A fall of vdda is different. The reset conducts one way, so the charge
  that the anode must lose after a fall is carried off only by the
  detector's leakage and the reset's reverse conduction, and the gain stays
  low until that charge has gone. vdda must not fall in steps during a
  measurement, and large falls fail even inside the supply range.

Threshold
  Set vth against vbl, which is the shaper's reference. The input pair's
  gate charge flows out through vth during every pulse, whether or not it
  fires. At the peak of a 10,000 e- pulse vth rises by 0.75 to 1.15 mV
  behind 10 kOhm, by 7 to 10 mV behind 100 kOhm and by about 60 mV behind
  1 MOhm (design review, case 23), and a 10 pF capacitor on vth does not
  cure a high source impedance. The threshold source must therefore stay
  under 1 kOhm up to about 1 MHz, where the rise is 0.1 mV, or be buffered at
  the pixel. The testbenches drive vth through 10 kOhm. A shaped pulse also
  needs more than the static trip to fire: 0.7 to 1.8 mV over vth at
  10,000 e- (60 to 150 e-), 0.2 to 0.4 mV at 2,500 e- and 3 to 4 mV at
  36,000 e- (case 24), so thresholds are calibrated with S-curves from
  injection. Before trim the threshold scatters by 672 e- rms from pixel to
  pixel over the CI run's 30 samples, mostly from the shaper's baseline
  (670 e-, 7.9 mV), so a per-pixel trim DAC is needed to reach the 250 e-
  stretch figure. Over 100 samples at tt the same testbench gave 629 e- rms
  (``signoff sim``, outside CI, before the vref branch was doubled).

Output
  shaper_out is a 100 kOhm source, which makes the fourth pole with its load,
  and ptrim does not reach that pole. It is specified into 1 pF besides the
  discriminator. At ss_cold, where the trim is already at its shortest
  code, 2 pF moves the peak to 1.30 us and 5 pF to 1.57 us, and a resistive
  load divides the output (1 MOhm takes 9 % of the gain and 62 to 81 mV of
  the baseline, design review, cases 20 and 22). A pad, a probe or an ADC
  needs a buffer.

Power-up and configuration
  At power-up the bias holds the reset off while the amplifier's lines
  settle, and then lets it bring the anode up to its operating point from
  below. With both supplies ramped from 0 V in 10 us, the baseline is
  within 5 mV of its operating point 97 us after the ramp starts at tt,
  132 us at ss_cold and 78 us at ff_hot, and 87 to 103 us at the four
  crossings (extracted, startup testbench, CI and ``make crossings`` on
  the current circuit).
  At the end of that 300 us run vcsa still sits 0.11 to 0.16 V above its
  operating point and returns with the reset's own time constant, which the
  pole-zero network keeps out of the shaper. rst_n leaves ptrim at code 0,
  so the vcr trim units float during the dead start, and the first
  configuration that switches one in moves shaper_out by up to 0.97 V for up
  to 7 us without a hit (design review, case 18). Allow 10 us between that first shift and the first start. Later
  trim changes move shaper_out by a few millivolts for under 2 us (case 17).

Recovery
  After twice full scale (72,000 electrons) the output is back within 1 % of
  full scale of its baseline after 4.8 us at tt, 5.2 us at ss_cold and
  4.5 us at ff_hot (extracted, recovery testbench). The pole-zero ratio
  decides this. Before Cf was drawn smaller to make up for its wiring, the
  extracted ratio was 23.4 and the recovery took 8.0 us at tt.

Area
  The drawn core is 7,382 um2. The shaper, discriminator and bias are not
  drawn yet, and the sequencer takes 119 x 119 um in the stock flow.

Open points
-----------

- The threshold dispersion stretch figure (250 e- rms) is not met: 672 e-
  rms before trim over the CI run's 30 samples.
- shaper_out drives 1 pF at most, and the first trim write after power-up
  disturbs the channel for up to 7 us. A 50 kOhm output resistor and a reset
  value of code 3 for ptrim would remove both and are left for the next
  revision.
- Only csa_core is drawn. The shaper, discriminator and bias are simulated
  as schematics with estimated wire loads.
- The line width and the S-curve come from the model with noise added from
  .noise, because ngspice devices are silent in transient. They are
  estimates.
- The 4 x 4 pixel cluster with its shared threshold-trim DAC is a later
  stage. Its blocks are built and tested on one pixel (README, Cluster), and
  the cluster will get its own part of this datasheet.
