icefield-channel datasheet
==========================

icefield-channel reads one anode of a Schottky CdTe pixel at 250 um pitch in
SKY130. It turns the charge of an X-ray (0 to 36,000 electrons, 160 keV at
4.42 eV a pair) into a semi-Gaussian pulse that peaks about 1.05 us after the
charge arrives, compares it with a threshold, and lets a production tester
inject charge and count hits without a radioactive source. It resolves
charge to 42 e- rms at nominal leakage (45 e- at 20 pA) and takes 136 uW.

Every figure below names the run that made it and says whether it comes from
the extracted core (csa_core drawn and extracted, capacitance only, the other
blocks as schematics), from the schematic, or from the channel's Verilog-A
model. The CI figures come from ``.ci/run`` (``make test``) on a clean clone.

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
x1.12, x1.24). A two-stage comparator with about 2.3 mV of hysteresis makes
hit, and a constant-gm generator with start-up biases the blocks. The test-mode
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
   * - Supply vdd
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
   * - Load on shaper_out
     -
     - 1
     -
     - pF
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
   * - vdd, vss
     - supply
     - analog and logic supply, see the supply notes below
   * - anode
     - in
     - detector anode, the CSA's input, held near vdd - 0.9 V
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
     - shaper baseline reference, for the threshold DAC
   * - shaper_out
     - out
     - semi-Gaussian output, 11.9 uV per electron at tt, through 100 kOhm
   * - hit
     - out
     - discriminator output at vdd levels, through a kit buffer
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
     - shaping trim, code 0 to 3 for x0.88 to x1.24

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
     - 45.3
     - 43.7
     - 49.8
     - extracted, noise testbench, CI
   * - ENC, 0.4 pA (e- rms)
     -
     - 42.2
     - 40.1
     - 47.1
     - extracted, noise testbench, ``make datasheet-runs``
   * - INL, 0 to 36,000 e- (% FS)
     - 1
     - 0.049
     - 0.065
     - 0.080
     - extracted, linearity testbench, CI
   * - Gain (uV per e-)
     -
     - 11.87
     - 11.78
     - 11.11
     - extracted, linearity testbench, CI
   * - Peaking time, 0.4 pA (us)
     - 0.8 to 1.3
     - 1.065
     - 1.175
     - 1.003
     - extracted, pulse testbench, CI (within 0.001 us at 20 pA)
   * - Undershoot after 20,000 e- (% of peak)
     - 3
     - 0
     - 0.003
     - 0
     - extracted, pulse testbench, CI (0.38 at worst over 20 mismatch samples at tt)
   * - Test-mode gain error (%)
     - 5
     - 0.31
     - 0.08
     - 1.10
     - extracted, testpulse testbench, CI
   * - Power at 1.8 V, 27 C (uW)
     - 200
     - 135.7
     -
     -
     - extracted, power testbench, CI
   * - Hits counted against pulses, whole channel and sequencer
     - 0 errors
     - 0
     - 0
     - 0
     - extracted, system testbench, CI
   * - CSA phase margin (deg)
     - 50
     - 87.6
     - 87.0
     - 88.1
     - extracted, loops testbench, CI
   * - INT1 and INT2 phase margin, worst code (deg)
     - 50
     - 82.5, 87.7
     - 84.9, 89.5
     - 80.3, 85.5
     - extracted, loops testbench, CI
   * - Bias and baseline start-up (us)
     - 20 and 200
     - 9.6, 116
     - 10.8, 130
     - 9.2, 126
     - extracted, startup testbench, CI
   * - Model peak against the transistors, 10,000 e- (%)
     - 3
     - 1.41
     - 1.54
     - 1.28
     - model against extracted, model testbench, CI
   * - Recovery after 72,000 e- to 1 % of full scale (us)
     -
     - 5.0
     - 5.0
     - 6.4
     - extracted, recovery testbench, ``make datasheet-runs``
   * - Supply step of 10 mV referred to the input (e-)
     -
     - 16,016
     - 16,419
     - 15,680
     - extracted, supply testbench, ``make datasheet-runs``
   * - Threshold dispersion before trim (e- rms, stretch)
     - 250
     - 536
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
the shaper output carries the 42.2 e- ENC of the noise testbench at 0.4 pA.
The erf fit gives a threshold of 8,599 e- against 8,501 e- set by vth, and a
width of 44.9 e-. The threshold sits about 100 e- above its static value
because the discriminator needs some overdrive to switch within the pulse.

.. image:: figures/line_122kev.png

The 122 keV line through the model at tt (``make linewidth``): 2,000 events of
27,600 electrons with seeded Poisson arrivals at 12.5 kHz over 156 ms. Each
pulse height is found in Python, and the line width is an estimate that
adds the ENC of the noise testbench in quadrature to the core width of the
heights, because the model is noiseless. Of the 2,000 events, 38 arrived
close enough to merge with another pulse and 63 heights lie more than 2 %
off the line. The core width from pile-up is 0.2 e-.

.. list-table::
   :header-rows: 1

   * - Leakage
     - ENC (e- rms)
     - Line width, FWHM
   * - 0.4 pA
     - 42.2
     - 99 e-, 439 eV (0.36 % at 122 keV)
   * - 20 pA
     - 45.3
     - 107 e-, 472 eV (0.39 %)

.. image:: figures/csa_core_layout.png

The drawn core (csa_core, 129.4 x 57.1 um), from layout/csa_core.tcl.

Integration notes
-----------------

Supply
  The input device's source sits on vdd, so the supply is an input of the
  channel. A 10 mV step on vdd gives a shaper excursion equal to 16,016
  electrons at tt (16,419 at ss_cold, 15,680 at ff_hot, extracted, supply
  testbench), so a step of 60 uV already looks like 100 electrons. White noise
  on vdd of 12.3 nV/sqrt(Hz) from 1 kHz to 100 MHz adds 10 % to the ENC at tt
  (12.1 at ss_cold, 13.5 at ff_hot). The channel needs its own quiet, filtered
  analog supply, kept apart from the logic's, with digital activity held off
  it during a measurement. Once settled, the baseline follows vdd almost one
  for one (9.95 mV for 10 mV), with a time constant of about 30 us.

Threshold
  Set vth against vbl, which is the shaper's reference. vth comes in through
  the discriminator's input pair, whose Miller capacitance sits on vth, and a
  large pulse moves vth by about 2 mV through a 10 kOhm source. The threshold
  DAC therefore needs an output impedance well under 1 kOhm or a local
  capacitor. Before trim the threshold scatters by 536 e- rms from pixel to
  pixel, mostly from the shaper's baseline (506 e-, 6.0 mV), so a
  per-pixel trim DAC is needed to reach the 250 e- stretch figure.

Recovery
  After twice full scale (72,000 electrons) the output is back within 1 % of
  full scale of its baseline after 5.0 us at tt, 5.0 us at ss_cold and
  6.4 us at ff_hot (extracted, recovery testbench). The pole-zero ratio
  decides this. Before Cf was drawn smaller to make up for its wiring, the
  extracted ratio was 23.4 and the recovery took 8.0 us at tt.

Area
  The drawn core is 7,382 um2. The shaper, discriminator and bias are not
  drawn yet, and the sequencer takes 119 x 119 um in the stock flow.

Open points
-----------

- The threshold dispersion stretch figure (250 e- rms) is not met: 536 e-
  rms before trim.
- Only csa_core is drawn. The shaper, discriminator and bias are simulated
  as schematics with estimated wire loads.
- The line width and the S-curve come from the model with noise added from
  .noise, because ngspice devices are silent in transient. They are
  estimates.
- The 4 x 4 pixel cluster with its shared threshold-trim DAC is a later stage.
