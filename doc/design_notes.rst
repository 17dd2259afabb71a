Design notes
============

Each note records a design failure met on the way to the present circuit, with its cause and its fix. A limit that was missed has its attempts numbered. Figures come from schematic simulations at the corner named, with the bench that gave them.

Stage cells
-----------

Common-mode mu below 1
   The first stage cells had their base shunts and collector snubbers to ground and to vcc, and reached a least mu of 0.23 (stage 3, common mode, 1 GHz, stability bench at tt). Differential mu was 0.66 to 0.85. The cause is that the cross-coupled neutralization capacitors add to Cbc in common mode, and a resistor to a rail can never give a side more common-mode loss than differential loss. The fix is a resistor pair across the bases and another across the collectors, each with a large decoupled midpoint (5 pF was not enough: mu 0.58 at 1 GHz), a heavy base load on stage 3 (12 ohm a side) and a small series resistor in each base. The least mu is now 1.041, at fast_xcap. A wider tail resistor (1.6 ohm) only raised stage-3 common-mode mu from 0.885 to 0.946 and cost Vce headroom, so it was not kept.

No operating point at slow_hot in the stability bench
   The bench's own servo had a gain of 1e5 with no bound, put about 800 V on the bases in the first Newton step, and the self-heating model returned NaN. The bench servo is now bounded by tanh between 0.55 and 1.15 V.

Main and replica currents apart at cold
   The stage benches first fed the bases through an ideal centre-tap resistor, while the replica base resistor is rsil, so the main current fell 2.4% below the replica ratio at fast_cold. Every bench now models the centre-tap resistor as rsil, as the MCR cells draw it.
