pyrstag datasheet
=================

pyrstag is a wideband power-amplifier macro on IHP SG13G2 for one element of a 5G FR2 phased-array transmitter. It takes a single-ended 50 ohm input and drives a 50 ohm load through its output balun, with at least 15 dB of small-signal gain from 24.25 to 29.5 GHz (bands n258 and n257) at every corner. Three pseudo-differential common-emitter stages of npn13G2 pairs are coupled by stagger-tuned magnetically coupled resonators (MCRs), which flatten the gain over the band. Each stage has its own replica bias servo, which holds its collector current against process, supply and temperature, so that neighbouring elements of an array track each other in gain. Enable and bias trim are pins, and the macro contains no control logic.

::

                 MCR1              MCR2              MCR3              MCR4
   rfin ──┤ input balun ├─ stage 1 ─┤ high-pass Z21 ├─ stage 2 ─┤ w1 = w2 ├─ stage 3 ─┤ symmetrical + balun ├── rfout
    50 ohm   w1/w2 = Q1/Q2    6 mA                      12 mA                48 mA                              50 ohm
                   │ vb1              │ vb2                 │ vb3
                servo 1            servo 2               servo 3  ◄── pa_bias_ref ◄── iref, en, trim[2:0]

The transformers of the MCRs are lumped models with Q = 15 at 28 GHz and lie outside the drawn core. The power stage pa_stage3 is drawn and extracted, and the other blocks are schematics.

Pins
----

=====================  =========  =====================================================================
Pin                    Direction  Description
=====================  =========  =====================================================================
rfin                   input      RF input, single-ended, 50 ohm, DC-blocked on chip
rfout                  output     RF output from the balun secondary, 50 ohm
vcc                    supply     collector supply, 0.9 V (0.855 to 0.945 V)
vddb                   supply     bias supply, 1.2 V (1.14 to 1.26 V)
gnd                    ground
iref                   input      reference current, 20 uA into the pin
en                     input      enable, vddb CMOS level, high is on
trim2, trim1, trim0    input      bias trim, vddb CMOS level, code 4 is nominal, 4% a step
=====================  =========  =====================================================================

Absolute maximum ratings
------------------------

The binding rating is the collector-emitter voltage of the HBTs. The design holds the peak Vce of every HBT, replicas included, at or below 1.6 V at the 6 dBm drive at every corner. That limit is the specification's own and equals the vce_max of the kit's npn13G2 model. The kit's figures for the device are these:

================================================  =====================  ======================================================
Quantity                                          Value                  Source
================================================  =====================  ======================================================
Collector-emitter breakdown, open base (BVCEO)    1.4 V min, 1.6 V typ   SG13G2 Process Specification, Rev. 1.2, section 3.1
Collector-base breakdown (BVCBO)                  3.8 V min, 4.8 V typ   SG13G2 Process Specification, Rev. 1.2, section 3.1
Emitter-base breakdown (BVEBO)                    1.0 V min, 1.6 V typ   SG13G2 Process Specification, Rev. 1.2, section 3.1
Collector current of one 0.07 by 0.9 um emitter   3.5 mA max             SG13G2 Process Specification, Rev. 1.2, section 3.1
Maximum collector-emitter voltage                 1.6 V (vce_max)        header and model card of the kit's npn13G2 VBIC model
Model validity                                    Vce 0.4 to 2.0 V,      header of the kit's npn13G2 VBIC model
                                                  Ic below 3 mA x Nx,
                                                  -40 to 125 C
================================================  =====================  ======================================================

The highest peak Vce measured is 1.265 V (drive bench, fast_cold), below the least BVCEO of the process. Breakdown of the supplies, the RF input and the control pins has not been characterized, so you must keep them within the operating conditions below. The drive sweep takes the input up to 2.0 dBm available at tt, deep into saturation, but it does not record the peak Vce there.

Under overdrive a limiter holds the stage-3 average current at 1.44 times its idle current, 68.3 to 69.3 mA at trim code 4 over the five corners and about 81 mA at code 7 with three sigma of mismatch (loop bench with the boost held at the limit, schematic with the extracted power stage). Its loop crosses over at 0.3 to 1.5 MHz, so after a step of the drive the current can stand above the limit for microseconds. 6 dB beyond the drive that gives 6 dBm out, drive runs with the limiter's output searched in their presets read 70.6 mA in stage 3 and a peak Vce of 1.465 V at tt, and 71.8 mA and 1.637 V at fast_cold, above the rating; neither run had settled (design notes, section "Drive bench, boost loop and overdrive", scratch runs of the drive deck, schematic with the extracted power stage). 3 dB beyond, an earlier revision's cells read at most 1.477 V (fast_cold). You must keep the input drive within 3 dB of the 6 dBm drive.

Operating conditions
--------------------

=====================================  =======  =======  =======  ====
Condition                              Min      Typ      Max      Unit
=====================================  =======  =======  =======  ====
vcc                                    0.855    0.9      0.945    V
vddb, independent of vcc               1.14     1.2      1.26     V
Temperature                            -40      27       85       C
iref, into the pin                              20                uA
Frequency                              24.25             29.5     GHz
Source and load impedance                       50                ohm
=====================================  =======  =======  =======  ====

Bring vddb up no later than vcc, and raise en only after both supplies have settled. If vddb comes up after vcc, even with en held low, or if en is high while vcc rises, the turn-on draws several times the stage-3 idle current.

The benches drive en and the trim pins from vddb CMOS levels through 1 kohm, and feed iref from an ideal 20 uA source with 100 Mohm in parallel. The figures below hold at these five corners:

=========  =======  ==================  =======  ======  =====
Corner     MOS      Passives, HBT       vcc      vddb    Temp
=========  =======  ==================  =======  ======  =====
tt         tt       typ                 0.9 V    1.2 V   27 C
slow_cold  ss       wcs                 0.855 V  1.14 V  -40 C
slow_hot   ss       wcs                 0.855 V  1.14 V  85 C
fast_cold  ff       bcs                 0.945 V  1.26 V  -40 C
fast_xcap  ff       bcs, but cap wcs    0.945 V  1.26 V  -40 C
=========  =======  ==================  =======  ======  =====

The servo, start-up and current-error figures are taken at both ends of vcc (0.855 V and 0.945 V) at every corner in place of the corner's own vcc, which covers vcc high against vddb low.

Electrical characteristics
--------------------------

Every figure in this section comes from one ``signoff run signoff/pyrstag.toml`` of this revision, except the trim table and the trim-bench cells of the stage currents, which come from ``signoff sim signoff/pyrstag.toml trim --samples 0`` (``make trim``) at the five corners of the same revision, because no row of the specification runs that bench. Each row names its bench. Extracted means that every block was simulated as its schematic with the drawn power stage as its extracted layout (capacitance only). The figures and tables are written by ``make datasheet`` from the two run folders (``RUN=...`` and ``TRIM_RUN=...`` to choose others).

.. include:: datasheet_tables.rst
   :start-after: begin characteristics
   :end-before: end characteristics

.. figure:: datasheet_s21_s11.png

   S21 and S11 against frequency at the five corners (sparam bench, extracted). The grey band is 24.25 to 29.5 GHz and the dotted line is the specification's 15 dB.

.. figure:: datasheet_compression.png

   Gain, AM-PM and PAE against output power at 28 GHz, tt. The solid curve is the transistors (sweep bench, extracted, one 10 ns transient with the source ramped from 0 to 0.8 V open-circuit), demodulated in windows of 7 cycles with the input delayed by the chain's envelope delay of 72.6 ps, and its AM-PM is taken from the least drive. The square is the drive bench's single 6 dBm drive at tt, and the dotted line the small-signal S21 of the sparam bench. The dashed curves are the real-number model at tt (model bench), fitted to the block simulations and not to this sweep.

Above about 12 dBm the transistor curve turns back, because the output power falls again as the ramp drives the chain further into saturation.

Bias and trim
-------------

Each stage's servo compares a replica of its HBTs, at the main arrays' current density and Vce, with vcc and drives the stage's base line. pa_bias_ref mirrors iref into the three replica currents through a separate leg for each stage. The trim pins switch binary-weighted legs that scale every stage current together, code 4 being nominal. The current error of the specification is taken untrimmed at code 4, and the stage-3 current stays within -5.7 to +5.2% of 48 mA there (mean and 3 sigma of 30 mismatch samples, idle bench, five corners at both ends of vcc). You can use the trim to take up the rest of an array's spread.

.. include:: datasheet_tables.rst
   :start-after: begin trim
   :end-before: end trim

One code moves every stage current by 4.0% of its code-4 value at every corner, from -16% at code 0 to +12% at code 7. The currents at the corners stay within 0.5% of tt at each code. Codes 6 and 7 raise the undriven DC power at tt to about 83 and 86 mW (computed from the currents of the trim table), above the 85 mW that the specification allows at code 4. The trim bench runs the operating point with the RF ports terminated and undriven, so gain and compression at the other codes have not been simulated.

Enable timing
-------------

en high turns every mirror on. The replica currents start before the op-amp outputs are released, which limits the current overshoot when the supplies come up in that order. en low turns off every mirror, ties each op-amp's internal nodes to their off rails and lets a high-value rsil hold each base line near 0.5 V, so every HBT keeps a few nA. The start-up time is the longer of two times: from en rising to the stage-3 current staying within 5% of its final value, and from en falling to that current staying below 1% of it. The startup bench starts from the operating point with both supplies settled and raises en again after 300 ns low, so the overshoot in the table is that of such a re-enable. The first turn-on after power-up overshoots more, and the table does not cover it.

.. include:: datasheet_tables.rst
   :start-after: begin enable
   :end-before: end enable

.. figure:: datasheet_startup.png

   Stage-3 current and en at tt with vddb 1.2 V, at vcc 0.855 V and 0.945 V (startup bench, extracted). en is driven through 1 kohm with 2 ns edges, low from 100 to 400 ns.

Once the current first reaches 90% of its final value, it does not fall below 90% again, at every corner and at both ends of vcc, and at the crossings of the supply and temperature ranges that were run once outside CI (Design notes, section Crossings).

Mismatch
--------

The kit draws each npn13G2 instance's area with 10% sigma, and every unit of the arrays and replicas is its own instance. With 30 fixed-seed mismatch samples at tt (sparam bench, extracted) the gain sigma at 28 GHz is 0.179 dB against the specification's 0.25 dB, and the phase sigma is 2.11 degrees against the 2 degree stretch row. The stage-3 current error is given under "Bias and trim". In an array you should expect a phase spread of about that size between elements and calibrate it in the phase shifters.

Power stage layout
------------------

.. figure:: datasheet_layout.png

   pa_stage3 as drawn by its Magic script (``make layout``), 542.5 by 223.5 um.

Each side of the power stage is a block of 7 by 8 npn13G2 units with its 8 replica units in the middle column, so the replica shares the centroid of the 48 main units. The P and N blocks share one emitter bar, the tail node. Collector and base buses leave from opposite sides in the thick top metals, and the 20 pF decoupling capacitors lie beside the blocks. Each shared collector strap runs in metal3 to metal5, so it carries at most about 1.8 mA/um in each layer at the 6 dBm drive, within the 2 mA/um that the SG13G2 Process Specification (Rev. 1.2, section 2.15) allows for 11 years at 105 C. The ports are labelled on metal in the top cell with the schematic's names. The transformers are lumped models and are not part of the drawn cell. The stage passes the kit's DRC deck and matches its schematic in LVS (``signoff run signoff/pyrstag_stage3.toml``).

Using the model in a chip simulation
------------------------------------

model/pyrstag.sv holds the timed real-number SystemVerilog model, module pyrstag. It works on the complex envelope of the 28 GHz carrier, so a chip simulation runs at the envelope's rate and not the carrier's. It models the small-signal gain, AM-AM and AM-PM compression, the supply currents against drive, and enable with its turn-on and turn-off times.

=================  =========  ==============================================================================
Port               Direction  Description
=================  =========  ==============================================================================
rfin_i, rfin_q     input      real, envelope of the incident wave at rfin, in-phase and quadrature, V peak
rfout_i, rfout_q   output     real, envelope of the voltage across the 50 ohm load at rfout, V peak
en                 input      logic, high is on
vcc, vddb          input      real, supply voltages in V
icc, iddb          output     real, currents drawn from vcc and vddb in A
=================  =========  ==============================================================================

The available input power is (rfin_i² + rfin_q²) / 100 W and the output power (rfout_i² + rfout_q²) / 100 W, so 20 log10 of the amplitude ratio is S21. Each corner has its own parameter file, which the model bench writes from its block simulations at that corner (spec/model/CORNER/pyrstag_params.svh in the run folder). model/pyrstag_tt.svh is the tt file of the run behind this datasheet, copied by ``make model-params``. You include the file in the instance's parameter list:

.. code-block:: systemverilog

   pyrstag #(
   `include "pyrstag_tt.svh"
   ) pa (
       .rfin_i(a_i), .rfin_q(a_q), .rfout_i(b_i), .rfout_q(b_q),
       .en(pa_en), .vcc(vcc_v), .vddb(vddb_v), .icc(icc), .iddb(iddb)
   );

Compile with ``iverilog -g2012`` (Icarus Verilog 12 and 13 were run) or another SystemVerilog simulator with real ports. ``make model-test`` runs the self-checking testbench model/tb_pyrstag.sv, which checks enable, a power ramp and the bad inputs below and fails on any unknown or non-numeric output.

The model is three blocks in a row: the input MCR with stage 1, MCR2 with stage 2, and MCR3 with stage 3 and the output MCR into 50 ohm. Each block has a gain and phase, a compression law (flat below a knee, then falling at a fitted slope in dB/dB), an AM-PM law and a supply-current law against its own input amplitude. Every input change reaches the output after the chain's group delay (74.0 ps at tt) as a transport delay, so you can sample the envelope at any rate. The model holds the gain at 28 GHz only; the in-band ripple of up to 1.24 dB and the S11 are not in it.

The amplifier is on TON_NS after en rises and off TOFF_NS after en falls, and an en pulse shorter than those times changes nothing. While it is off or turning on, the output is 0 and the currents are the off currents. The model prints one message beginning with "pyrstag:" and holds the output at 0, with the off currents, when vcc leaves 0.855 to 0.945 V, when vddb leaves 1.14 to 1.26 V, when en is x or z, or when an input is not a number. It prints one message for each off period in which you drive the input. An instance without a parameter file, or with one that lacks a line, is rejected at time 0 with a message naming the missing parameters, and its outputs stay at 0.

The model bench compares the model at each corner with the whole chain on transistors, at 28 GHz. The agreement figure, model.gain_error_db, is the larger of the small-signal difference (.ac) and the difference at one drive transient, at the input that the model's own small-signal gain sets for 6 dBm out. The specification allows 1 dB. The turn-on time is that of the bias reference with the servos at the corner's own vcc, which is why tt reads 140 ns here and 410 and 676 ns at the two ends of vcc in the enable table.

.. include:: datasheet_tables.rst
   :start-after: begin model
   :end-before: end model

The parameters are fitted at trim code 4 and at each corner's own supplies and temperature. The model does not follow vcc, vddb or temperature between corners, the trim pins, noise or harmonics. Its fit covers inputs up to 6 dBm available, and above that it extrapolates its laws. The fit of each block and its residuals are described in the design notes, section Real-number model.

What is not met
---------------

================================  ==============================================================================================
Item                              Status and reason
================================  ==============================================================================================
Gain change at the 6 dBm drive    Missed, with -0.89 dB (fast_cold) to -1.70 dB (slow_hot) and -1.16 dB at tt against 1 dB (drive bench,
                                  extracted). It stands as out of reach after three recorded attempts. Stage 3 alone compresses
                                  about 0.5 dB at its class-A bias and load line, the drivers add 0.5 to 0.6 dB at slow_hot, and
                                  more current does not fit under the 85 mW DC power limit. At the drive that the specification
                                  names, the output is 5.30 to 6.10 dBm.
Output MCR and balun loss         1.23 to 1.42 dB with the extracted power stage (drive bench, five corners), above the 1 dB
                                  that the design allows it. The drawn stage's collector capacitance raises the loss. No
                                  specification row judges it, and it costs the gain change about 0.3 dB.
Peak PAE (stretch)                16.0% at tt (sweep bench, extracted) against 18%, as expected for class A at 0.9 V.
Phase sigma (stretch)             2.11 degrees at 28 GHz, tt, 30 samples (sparam bench, extracted) against 2 degrees.
================================  ==============================================================================================
