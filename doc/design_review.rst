Design review
=============

The plan was reviewed before any design work by readers who had only the specification, the plan, the locked limits and the kit notes. Each finding below was worked through a concrete case, and the plan was revised before the circuits were drawn. The figures in the failing cases are the reviewers' hand calculations on the plan, not simulations; the benches named in the last column give the figures of the present circuit. No limit was eased. A second reading of the revised plan added findings 12 and 13.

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
