Design review
=============

The plan was reviewed before any design work by readers who had only the specification, the plan, the locked limits and the kit notes. Each finding below was worked through a concrete case, and the plan was revised before the circuits were drawn. The figures in the failing cases are the reviewers' hand calculations on the plan, not simulations; the benches named in the last column give the figures of the present circuit. No limit was eased. A second reading of the revised plan added findings 12 and 13, a review of the first landing added findings 14 to 24, the reading of the model plan added finding 25, the review of the third landing and of its revised plan added findings 26 to 33, and the review of the fourth landing and of its revised plan added findings 34 to 45 below.

.. list-table::
   :header-rows: 1
   :widths: 4 10 36 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - Replicas at a quarter of the main current density on a shared base line force equal Vbe, so stage 3 settles near 26 mA instead of 48 mA at every corner.
     - Each replica runs at the main density and Vce (16 units a stage, 1:6, 1:3 and 1:3, with base and tail resistors scaled by the unit ratio).
     - idle bench, icq_error at every corner, with the stage and supply currents printed
   * - 2
     - serious
     - Cross-coupled neutralization adds to Cbc in common mode. Without common-mode loss the stage cell has mu of 0.05 at 1 GHz, and over-neutralization at fast transistors with slow capacitors drives differential mu below zero.
     - Base shunt pair with a decoupled midpoint and collector snubbers in every stage cell. Neutralization is at most 0.83 times the typical Cbc. The corner fast_xcap is locked.
     - stability bench, stage_mu in differential and common mode at every corner
   * - 3
     - serious
     - At en falling the Miller capacitor drags the output PMOS gate below its bias, so the servo sources tens of times its current and the arrays stay on.
     - en low ties every op-amp node to its off rail, the output PMOS gate to vddb. The startup figure includes the turn-off time.
     - startup bench, turn-off time and off-state current
   * - 4
     - serious
     - A start-up from zero current stalls the self-heating model, and a railed servo gives about 3.9 times the stage-3 current at fast_cold.
     - A high-value resistor holds each base line near 0.5 V when off. The bench starts from the en-high operating point. Replica currents come up before the op-amp outputs are released.
     - startup bench at every corner, with the overshoot printed
   * - 5
     - moderate
     - A loop opened at the op-amp output removes the base-line load and reads about 89 degrees where the true margin is about 40 degrees.
     - The loop is opened at the op-amp non-inverting input with every real load in place.
     - loop bench, loop_pm at every corner
   * - 6
     - moderate
     - A DC resistor from the replica collector to vcc carries the op-amp offset current and adds about 0.2 dB of gain sigma.
     - The resistor is in series with a MIM capacitor.
     - idle and sparam mismatch samples (icq_error, gain_sigma)
   * - 7
     - moderate
     - The degeneration factor is about 2.3, not 3, and the mirror error shared by the three stages adds coherently, so gain sigma is about 0.21 dB.
     - The budget is restated. Each stage has its own large mirror leg.
     - sparam mismatch samples (gain_sigma), idle (icq_error)
   * - 8
     - moderate
     - On a class-A load line of 40 ohm differential at 0.9 V the peak PAE is at most about 12%, against the 18% stretch row.
     - The expected 11 to 13% is stated. The stretch row stays unmet unless stage 3 moves to class AB.
     - sweep bench, pae (stretch, printed)
   * - 9
     - moderate
     - The CPU budget left out the planted faults and the layout configuration.
     - Faults are aimed at short benches. The drive transient and every bench are timed.
     - CPU times in the README
   * - 10
     - moderate
     - A Q-lowering shunt across the output secondary spends about 1.5 dB of output power and pushes the stage-3 collector below the model's 0.4 V floor at slow_cold.
     - MCR4 has no resistive Q lowering, and its loss with the balun is at most 1 dB.
     - drive bench, gain_change and vce_peak at every corner, with the loss of the output transformer and balun printed (balun_loss_db)
   * - 11
     - serious
     - A series loss resistor for Q = 15 at 28 GHz (about 3.5 ohm for 300 pH) drops about 40 mV of DC in each collector half.
     - The transformer loss is a resistor across each winding, which carries no DC. A winding's DC resistance is its own, about 0.5 ohm.
     - idle bench (stage currents), sparam bench
   * - 12
     - serious
     - A start-up figure that settles to the last value of its own record passes a slow restart (1 us of record with a 2 us recovery reads 940 ns) and a stage that never restarts.
     - The target is the en-high operating-point current taken at the start of the same record. The record runs 3 us after en rises, and a current that is not inside the 5% band at the end of the record gives no figure, so the row fails.
     - startup bench; the measurement tests with a 2 us recovery and with no restart
   * - 13
     - moderate
     - A model agreement figure with only an upper limit passes a model with 5 dB too little gain if the figure is signed.
     - model.gain_error_db is the absolute difference between model and transistor gain at 28 GHz, and its measurement will be tested with errors of both signs.
     - model bench (not built yet, listed as open)

Review of the first landing and the revised plan
------------------------------------------------

The landed schematic was read again with its waveforms at the five corners, the benches were run at crossings that CI did not run, and the revised plan was read once more by an independent reader. Each finding below was checked against the netlists and waveforms. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 10 36 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 14
     - serious
     - vcc and vddb are independent, so at ss, -40 C with vcc 0.945 V and vddb 1.14 V the replica PMOS source has about 0.2 V. Stage 3 then read -4.9%, and -9.5% at mean - 3 sigma (idle bench, 30 samples, schematic).
     - Each reference PMOS drain is held near vcc by a PMOS follower, so that the mirror ratio holds where the outputs leave saturation. The icq_error row runs at both ends of vcc at every corner.
     - idle bench, icq_error at the ten corner and supply cases
   * - 15
     - serious
     - The gain change at the 6 dBm drive missed at every corner (-1.14 to -1.53 dB, and -1.60 dB with ss transistors and bcs passives, hot; drive bench, first landing, schematic). The 12 ohm stage-3 base shunts that hold common-mode mu above 1 take stage 2's output, and no symmetrical resistor network gives common mode more loss than differential mode.
     - An element that acts on common mode alone inside the stage cell, with at most three more recorded attempts (design notes, section Gain change at the 6 dBm drive).
     - drive bench at every corner with the extracted power stage; stability bench at fast_xcap
   * - 16
     - moderate
     - After en rose the stage-3 current reached 90% of its final value, then fell by 65 to 72% when the stepped release handed over to the servo (startup bench waveforms at tt and the fast corners, first landing, schematic). The startup figure passed, because it counts only the last exit from the 5% band.
     - The turn-on is monotonic once it first reaches 90% of the final current. The startup bench prints the largest later fall below 90% as dip_pct.
     - startup bench at the ten corner and supply cases, dip_pct; its measurement tests
   * - 17
     - moderate
     - A 0.2% change of the stage Y parameters moved the MCR values by up to a factor of two, because the global search landed in another of several near-equal optima.
     - A bounded local refinement from the design equations' start on a smooth cost.
     - MCR test that 0.2% on a stage moves no value by more than 1%, now a listed miss (signoff/pending, mcr_sizing_smooth); make mcr-check in CI
   * - 18
     - minor
     - The loop bench rewired the chain and copied the top level's wire loads, so a change of the top level could leave it behind.
     - The chain, the bias reference and the wire loads are one subcircuit (pyrstag_core), which the top level and the loop bench both use. The servos are added above it.
     - loop bench
   * - 19
     - serious
     - A resistor between the base-shunt and snubber midpoints does nothing for common mode, because behind 20 pF and 5 pF those midpoints carry only 2 to 4% of the common-mode voltage at 22 GHz (review of the landed stage cells, schematic).
     - DC-blocked rsil from each collector to both bases in equal values. The differential feedback cancels and the common-mode feedback adds. The old cell stays until the new element passes at fast_xcap.
     - stability bench at every corner; drive bench
   * - 20
     - serious
     - Rows of 56 units would be about 375 um long, some 45 degrees of line at 28 GHz, which a capacitance-only extraction hides. A tail-bar drop of 1 to 2 mV shifts the main current by 1.5 to 3% against the replica (hand calculation).
     - A compact block a side with its replica units at the centre, P and N on one emitter bar, buses in the top metals, and a hand estimate of the resistance and inductance that the extraction leaves out (design notes, section Power stage layout).
     - analog configuration of pa_stage3 (stage3_mu on the extracted stage); idle and drive benches with the extracted stage
   * - 21
     - serious
     - A cascode cannot hold 8 mA in 0.18 V without about eight times the width (hand calculation), and a cascode gate that follows the replica node pinched at start-up.
     - No cascode. The reference leg follows the outputs' drain voltage instead (a PMOS follower from a diode at vcc), and a replica held 50 mV below vcc was tried and dropped (design notes, section Bias and servo).
     - idle, loop and startup benches at both ends of vcc
   * - 22
     - moderate
     - One tail bar for every emitter joins the replica emitters to the main tail, which fails LVS and removes the replica's own degeneration.
     - The replica emitter, base and collector keep their own nets in the layout.
     - LVS of pa_stage3; the planted layout fault that straps the replica emitters to the tail bar
   * - 23
     - moderate
     - The stage-3 load line is nearly used up. MCR4 loses 1.0 dB already at 46 ohm (MCR sizing, design notes on the gain change), and the collector trough near 0.45 V at slow_cold binds before the 1.6 V peak (drive bench waveforms, first landing, schematic).
     - No fix counts on a higher load line.
     - drive bench (gain_change, vce_peak and balun_loss_db) at every corner
   * - 24
     - moderate
     - A change of the replica source moves the loop's plant gain and pole and the start-up pre-bias, but only icq_error ran at the supply crossing.
     - loop_pm and startup run at both ends of vcc too.
     - loop and startup benches at the ten corner and supply cases
   * - 25
     - serious
     - A model fitted from the ramped sweep without envelope alignment reads the chain's 71 ps delay as 0.63 dB of compression at the 6 dBm drive (25.30 against 25.93 dB) and 2.5 dB at -30 dBm (the sweep bench's tt record, demodulated), and a drive recomputed from a faulted chain's own gain hides a slip that lowers the gain by up to 2 dB.
     - Each block's output envelope is aligned by its group delay from .ac before the fit, and the small-signal gain comes from .ac. model.gain_error_db is the larger of the small-signal and the large-signal difference, at the drive that the model's own small-signal gain sets for 6 dBm out.
     - model bench at every corner (0.014 to 0.092 dB), with a measurement test in which an unaligned 30 ps block reads 0.12 dB of false compression; the planted wrong_base_line fault
   * - 26
     - serious
     - Every stage drops its tail voltage and its base current on the centre-tap feed as DC degeneration, so its average current is held while the drive rises, and a held exponential compresses: gain_change read -0.89 to -1.70 dB in the 2.5 ns drive bench and -0.91 to -1.89 dB in the continuous-wave steady state (drive bench, extracted power stage).
     - The degeneration is kept. A drive detector (pa_boost) on the stage-2 collectors lifts the stage-2 and stage-3 base lines under drive through their MCR centre taps, below the replica's base tap, so the servo does not undo it and the stage averages rise with the drive (design notes, section Adaptive bias, attempts 24 to 31).
     - drive bench at the five corners in steady state (-0.56 dB at slow_hot to +0.69 dB at slow_cold); the idle bench with the detector's idle output (at most 6.5 nA)
   * - 27
     - serious
     - RTAIL's heads carried 0.41 mA a contact at idle and RRT's 0.42 mA, against the 0.3 mA of the SG13G2 Process Specification (Section 2.15), and RTAIL's via1 0.49 mA against 0.4 mA.
     - RTAIL is 72 by 6.95 um with 211 contacts a head, RRT 12 by 6.95 um with 35: 0.28 and 0.23 mA a contact at a 60 mA stage current. The shared collector straps widen to 3 um above the top row.
     - the current table of the design notes (section Power stage layout), counted in the drawn GDS; LVS of pa_stage3
   * - 28
     - moderate
     - Each stage's differential mu reached its least value at the 60 GHz edge of the stability sweep at every corner, so the bench could not show whether it crossed 1 above.
     - Both stability benches sweep to 150 GHz and print the least mu over the whole sweep beside the row's 1 to 60 GHz figure.
     - stability benches: least mu to 150 GHz 1.008 (stage 3, differential, fast_xcap, at 150 GHz)
   * - 29
     - moderate
     - At three crossings run outside CI the start-up dipped, to 37% of the final current at ff, 85 C, vcc 0.945 V and vddb 1.14 V.
     - While pre is high a clamp holds each servo's Miller node where its output stage already conducts about 150 uA, so the release no longer kicks the base line.
     - startup bench, dip_pct 0 at the ten locked cases and at the crossings of the design notes (section Crossings)
   * - 30
     - serious
     - Taking the DC degeneration out of the main arrays would break icq_error and gain_sigma: 96 against 16 instances at 10% area sigma give 2.7% current sigma undegenerated.
     - The degeneration stays, and the detector adds nothing at idle (a dead zone of a quarter of its idle current). HBT mismatch gives 62 to 72% of the stage-3 current variance and the MOS 27 to 36% (design notes, Mismatch split).
     - idle bench, icq_error at the ten cases with 30 samples; sparam, gain_sigma 
   * - 31
     - serious
     - Without the tail each stage's common-mode gain rises by about 8 dB at RF, and the stage benches tie each stage's ground to node 0, so they cannot see a return path.
     - The tail stays in every stage. The return model of the bench fixture belongs to the redraw of the power stage with its own return pins, which this revision does not contain.
     - stability bench at fast_xcap (least mu 1.028 from 1 to 60 GHz); the return model is not built yet
   * - 32
     - serious
     - The drive bench ran 2.5 ns and judged the last nanosecond, while the centre taps, the self-heating and the servos settle over 7 ns to hundreds of ns, so a pending 1 dB would read about 0.06 dB.
     - The bench presets each centre tap and the detector's mirror node from three coarse driven runs, then judges a 4 ns fine run, and fails unless the drift leaves at most 0.05 dB to go and every base line sits within 0.2 mV of rest. Long runs of 819 ns (tt) and 333 ns (slow_hot) of the earlier cells agree with it within 0.01 dB.
     - drive bench and the model bench's chain drive at the five corners; the long runs in the design notes (Steady state of the drive bench)
   * - 33
     - serious
     - A cold-mode NMOS across the stage-3 bases at zero Vds sits at about 0.9 V with 0.9 V of source-to-body bias, so its gate cannot be biased from a 1.14 V vddb at ss and -40 C.
     - The drive detector meets the row, so the cold-mode predistorter was not built.
     - none needed; no predistorter is in the design
   * - 34
     - serious
     - The clamp did not bound the stage-3 current. Servo 3's output sank a fixed 100 uA, and the boost returns through the centre-tap feed to its base line, so with DC current forced into ct3 servo 3 left regulation between 150 and 200 uA at fast_cold (123 mA in stage 3), and at the clamp's 330 uA stage 3 drew 219 mA at fast_cold.
     - pa_limit compares the main tail's drop, divided by 13/9, with the replica tail's drop and above 1.44 times the idle current takes back the detector's mirror input through MO (69.0 mA at tt). Each servo's sink is 450 uA.
     - loop bench with 330 uA pulled out of det (stage 3 held at 68.3 to 69.3 mA, five corners, both ends of vcc); drive runs 6 dB beyond the drive at tt and fast_cold, not settled (design notes, Overdrive; signoff/pending, overdrive_settled)
   * - 35
     - serious
     - gain_change missed inside the specification's ranges: -1.23 dB at crossing_ss_bcs_hot, -1.16 dB at crossing_ff_hbtslow_hot, +1.00 dB at crossing_ss_cold_high, because a class-B detector biased from a fixed current turns on at a swing proportional to Vt while the compression follows beta, the gain ahead and the tail and feed drops.
     - The detector is biased from the stage-3 base line through rhigh into a diode pair, so its bias carries Vt ln(J3/JQR) and the tail and feed drops, and the clamp's level has its own reference; with RB shortened and the MCRs sized again (attempt 41) the drive bench reads -0.741 to +0.237 dB at the crossings and -0.26 to +0.09 dB at the five corners (attempts 32 to 41 in the design notes).
     - drive bench, gain_change_crossing at the three crossings and gain_change at the five corners
   * - 36
     - serious
     - The drive bench was not at its continuous wave at slow_cold: continued to 14 ns the base line drifted from 0.096 to 0.49 mV and the gain from +0.677 to +0.706 dB, and the detector node was carried from the last preset run without extrapolation, with a drift constant that predated the detector.
     - The detector node is extrapolated with the centre taps, a fourth preset run is taken, each tap, the detector node and each base line has a check of what it still has to give in dB, and SETTLE_TAU is 20 ns from long runs.
     - drive bench at eight corners; the long runs at slow_cold and slow_hot (design notes, Continuous wave of the drive bench)
   * - 37
     - serious
     - Stage 2's boost raises the swing that its own detector senses, and nothing checked for a loop gain near 1 or a second state.
     - The boost loop's gain is measured by a 10% step of MPS, the current fed into the mirror node, at the 6 dBm drive and 6 dB beyond it (at the limit), and kept below 0.5: 0.15 to 0.29 at the 6 dBm drive at the five corners. A stage-1 boost output, tried for the hot crossings, raised this loop's gain until it ran away at slow_hot and was dropped.
     - make boost-loop or make overdrive at five corners (design notes, Boost loop gain)
   * - 38
     - moderate
     - A stray merge line in the design notes turned the paragraph above it into a heading.
     - Removed.
     - reading the notes
   * - 39
     - moderate
     - The model's boost ceiling at tt was 666.7 uA, fitted at its bound and twice what the clamp lets through, so the model's overdrive allowed twice the circuit's boost.
     - BMAX_UA is the smaller of the detector's own ceiling, read from a staircase that reaches the clamp, and the boost at which block 3 reaches the limiter's limit, which the bias block measures.
     - model bench at every corner; make overdrive at tt
   * - 40
     - serious
     - No current fitted the limiter: the 6 dBm drive needs 56 to 60 mA, and a limit referred to the replica carries its own spread, the comparator's offset and the trim.
     - The limit is 1.44 times the idle current: at least 64.6 mA at minus three sigma at any corner, about 81.3 mA at code 7 plus three sigma. The 6 dBm drive takes at most 60.4 mA (attempt 41, crossing_ss_cold_high). The redrawn stage must size its metal for 81.3 mA.
     - loop bench (held case); idle-bench samples with the pull (design notes, Stage-3 current limit); signoff/pending, stage3_overdrive_current
   * - 41
     - serious
     - A staircase whose levels start from rest cannot find a second state, and a loop gain of 0.9 shows no hysteresis at all.
     - The loop gain is measured directly at each level here. The staircase with a downward pass belongs to the large-signal characterisation, which this revision does not contain.
     - make boost-loop; signoff/pending, sweep_steady
   * - 42
     - serious
     - The crossings, a two-way staircase and the overdrive runs would take CI far past its 30-minute aim.
     - CI runs the three crossings on the drive bench only; the overdrive levels, the drive steps, the boost loop's gain and the long runs are recorded make targets and scratch runs.
     - CI time in the README
   * - 43
     - serious
     - The limiter is a loop inside the positive boost loop, with the centre tap's lag in it, and a loop bench that forces ct3 with an ideal current leaves it dead.
     - The loop bench opens the limiter between its comparator and MO's gate with 330 uA pulled out of det, so it is live, and judges the servos there too. A drive step to 6 dB beyond the 6 dBm drive prints the peak current and the time above the limit.
     - loop bench, loop_pm; make overdrive (the step at tt and fast_cold)
   * - 44
     - moderate
     - The plan cited a boost loop gain above 1 from notes that predated the clamp.
     - The plan's text was corrected.
     - reading the plan
   * - 45
     - moderate
     - A crossing row beside gain_change must not leave the crossings' transient unjudged for vce_peak, and the crossings must be fully defined.
     - Three fully defined crossing corners in the locked limits; gain_change_crossing judges them and vce_peak runs at all eight corners.
     - the locked limits; drive bench at eight corners
   * - 46
     - minor
     - vddb after vcc, or en high while vcc rises, defeats pa_bias_ref's pre-bias: the turn-on draws several times the stage-3 idle current.
     - The datasheet states the supply order.
     - datasheet, Operating conditions
