Design notes
============

Each note records a design failure met on the way to the present circuit, with its cause and its fix. A limit that was missed has its attempts numbered. Figures come from schematic simulations at the corner named, with the bench that gave them.

Stage cells
-----------

Common-mode mu below 1
   The first stage cells had their base shunts and collector snubbers to ground and to vcc, and reached a least mu of 0.23 (stage 3, common mode, 1 GHz, stability bench at tt). Differential mu was 0.66 to 0.85. The cause is that the cross-coupled neutralization capacitors add to Cbc in common mode, and a resistor to a rail can never give a side more common-mode loss than differential loss. The fix is a resistor pair across the bases and another across the collectors, each with a large decoupled midpoint (5 pF was not enough: mu 0.58 at 1 GHz), a heavy base load on stage 3 (12 ohm a side) and a small series resistor in each base. That cell reached a least mu of 1.041, at fast_xcap. The heavy stage-3 base load is no longer needed since stages 2 and 3 carry common-mode feedback (see the next note). A wider tail resistor (1.6 ohm) only raised stage-3 common-mode mu from 0.885 to 0.946 and cost Vce headroom, so it was not kept.

Common-mode damping that loads the stage ahead
   The 12 ohm stage-3 base shunts held common-mode mu above 1 but took much of stage 2's output (see "Gain change at the 6 dBm drive"). A resistor between the base-shunt and snubber midpoints does nothing, because behind 20 pF and 5 pF neither midpoint swings. Stages 2 and 3 now carry resistive feedback laid out like the neutralization: an rsil from each collector to both bases, the same side and the opposite side, in equal values, behind one cap_cmim at each collector. The differential feedback cancels and leaves a plain shunt of half the branch value at each base and collector, while the common-mode feedback adds and lowers the common-mode gain and input impedance. Stage 3 has 400 ohm branches behind 2 pF with 36 ohm base shunts and a 400 ohm snubber a side. Stage 2 has 800 ohm branches behind 1 pF with 60 ohm base shunts and a 400 ohm snubber a side. The least mu at fast_xcap is 1.046 (stage 2, common mode, 32 GHz), and stage 3 reads 1.061 differential and 1.053 common mode there. Over the five corners the least is 1.037, at slow_hot (stage 2, common mode, 13.5 GHz), all from the stability bench on the schematic. With stage-3 base shunts of 60 and 120 ohm the common-mode mu falls to 1.043 and 1.018 with 400 ohm branches, and to 0.987 and 0.940 with 800 ohm branches.

Stability above the sweep
   The stability benches first swept 1 to 60 GHz, and the differential mu of every stage was least at the 60 GHz edge, so a crossing above it could not be seen. Both benches now sweep 1 to 150 GHz in the same 0.25 GHz steps. mu_min is still the least over 1 to 60 GHz, which the stage_mu and stage3_mu rows judge, and mu_min_150 is the least over the whole sweep, printed with its frequency, stage and mode. No stage falls below 1 up to 150 GHz at any corner. The least of every stage is differential and lies at 149 to 150 GHz, where mu is still falling slowly, while the common-mode least of stages 1 and 2 stays at its place below 60 GHz. The table gives each stage's least mu to 150 GHz with its frequency in GHz, from ``signoff sim signoff/pyrstag.toml stability --corner C --samples 0`` (schematic stages 1 and 2, extracted pa_stage3).

   =========  ===================  ================  ================  ================
   Corner     mu_min, 1 to 60 GHz  stage 1 to 150    stage 2 to 150    stage 3 to 150
   =========  ===================  ================  ================  ================
   tt         1.039                1.072, 149.75     1.033, 149.75     1.012, 149.75
   slow_cold  1.039                1.074, 149.75     1.035, 149.5      1.013, 150
   slow_hot   1.036                1.068, 150        1.034, 149.75     1.012, 150
   fast_cold  1.041                1.086, 149        1.034, 149.75     1.013, 150
   fast_xcap  1.028                1.066, 150        1.025, 150        1.008, 150
   =========  ===================  ================  ================  ================

   The extracted pa_stage3 alone (``signoff sim signoff/pyrstag_stage3.toml stability --corner C --samples 0``) gives the same stage-3 figures within 0.001. A scratch copy of both decks swept to 300 GHz at fast_xcap kept every stage above 1, with the least at 1.005 (stage 3, differential, 297 GHz). The wider sweep raises the CPU time of the whole bench at tt from 21 to 36 s and at slow_hot from 43 to 55 s, and that of the stage-3 bench at tt from 4.7 to 7.0 s.

No operating point at slow_hot in the stability bench
   The bench's own servo had a gain of 1e5 with no bound, put about 800 V on the bases in the first Newton step, and the self-heating model returned NaN. The bench servo is now bounded by tanh between 0.55 and 1.15 V.

Main and replica currents apart at cold
   The stage benches first fed the bases through an ideal centre-tap resistor, while the replica base resistor is rsil, so the main current fell 2.4% below the replica ratio at fast_cold. Every bench now models the centre-tap resistor as rsil, as the MCR cells draw it.

Transformer and MCRs
--------------------

Transformer loss loaded the other winding
   The first pa_tf put a loss resistor across each ideal half winding. Those resistors closed a loop through the coupling, so the secondary's resistor loaded the primary even with the secondary open, and Q read 8.5 instead of 15. The loss now sits at each winding end as a resistor across a small uncoupled inductance, which carries the DC and leaves the resistor without it.

MCR4 from the paper's equations lost too much
   With the stage-3 output capacitance, the symmetrical output MCR of the paper's equations needed k = 0.72 and lost 1.7 to 1.8 dB in band, against 1 dB. L1, k and C1 are now refined for least loss with the symmetry conditions held and the collector load kept within 40 +- 5 ohm. The worst in-band loss is 0.88 dB at k = 0.747.

rsil modelled without its substrate capacitance
   The Python network and ngspice first disagreed by 2 to 15%, because a long rsil carries about 40 fF at each end inside its contact resistance. The Python model now has contact, body and contact with that capacitance, and agrees with an ngspice .ac of each netlisted cell to about 1e-4.

Unbounded gain goal
   On synthetic stage data the optimiser drove the chain to 57 dB and dropped all Q lowering. The gain goal is now capped at 25 dB, and ripple is minimised under it.

Corner model of the sizing
   Reading the stage Y parameters 8% higher and lower in frequency made the fast_xcap ripple worse than a transistor chain run showed (2.77 dB against 2.45 dB). The corners are now modelled as a gain tilt of +-1.8 dB across the band, with the MIM capacitance at +-10%.

Q-lowering shunts in the MCRs
   The optimiser pushed every MCR shunt to 2.3 to 3.9 kohm, which needs rsil 340 to 560 um long, because the stage cells' base shunt pairs and snubbers already hold every tank below Q = 2.5. The MCRs carry no shunt. The Q lowering of the specification is done by the rsil pairs of the stage cells.

Netlists silently without the transformer
   With PDK set to another kit in the shell, the kit's xschemrc stopped before the project's library path was added, so pa_tf.sym was not found and the MCR netlists held only a comment in place of the transformer, while the .subckt check still passed. The Makefile now sets PDK itself and fails on a missing symbol.

MCR sizing sensitive to its input
   A change of 0.2% in a few stage Y parameters (seen when the stage Y deck briefly carried zero-valued wire-load capacitors) moved the sized inductances and capacitor sides by up to a factor of two, because a global search (differential evolution, then Nelder-Mead on a cost built of hard minima and maxima) landed in another of several near-equal optima. The refinement now starts from the design equations' values and runs a bounded gradient search (L-BFGS-B, at most 300 iterations) on a smooth cost: the band edges, the worst corner case and the goals are taken through soft minima and maxima 0.1 dB wide, and a weak pull holds every value near its start. On the synthetic stage of the tests, 0.2% on the stage 3 Y parameters now moves no value by more than 0.9%, and a test holds that to 1%. Sized again from the present stages, the predicted chain is 26.52 dB at 28 GHz with 0.74 dB of ripple (the global search gave 26.93 dB and 1.02 dB), and the sparam bench reads a worst ripple of 1.73 dB (slow_hot, against 2.16 dB before) and a least S21 of 20.87 dB (slow_hot, against 21.00 dB) on the schematic, with gain_delta_db -1.18 dB at tt from the drive bench.

MCR sizing still jumps between optima (open)
   With numpy 2.4.6 and SciPy 1.17.1 on a CPU with AVX-512, one thread each, the test that 0.2% on the synthetic stage 3 moves no MCR value by more than 1% failed: MCR1 l2 moved by -1.34%, and MCR3 k by +249%. The second sizing stopped in another optimum, 31.39 dB at 28 GHz against 33.03 dB. With numpy's AVX-512 kernels switched off (NPY_DISABLE_CPU_FEATURES=X86_V4) it stopped in a third, 36.54 dB (+275% on MCR3 k). With OpenBLAS also held to its Haswell kernels (OPENBLAS_CORETYPE=Haswell), the test passed. Sized with OpenBLAS held to Haswell alone, the moved stage read 31.40 dB (+243%). These come from a scratch script that sizes the synthetic stage twice, as the test does. So the 0.9% recorded in "MCR sizing sensitive to its input" was the luck of one machine's rounding: the bounded L-BFGS-B refinement on the smooth cost still reaches more than one near-equal optimum from the design equations' start. The committed values are not moved by this. On the same machine, make mcr-check sized the present stages within 0.08% of design/mcr_values.spice. No fix has been tried. The test stays in as a listed miss (signoff/pending, mcr_sizing_smooth).

Gain change at the 6 dBm drive
------------------------------

The drive bench misses the gain_change row of the specification (gain within 1 dB of small-signal at the drive that gives 6 dBm at 28 GHz). The first cut read -1.27 dB at tt (drive bench, schematic). A scratch copy of the chain with current sensors in each side's emitters splits the compression at tt into -0.13 dB in stage 1, -0.59 dB in stage 2 and -0.48 dB in stage 3. The emitter current swings reach 0.48, 0.74 and 0.70 of the bias, and 0.86 in stage 2 at slow_cold. Self-heating (0.02 dB), Vce (0.12 dB with vcc raised to 1.15 V) and the load lines (below 0.1 dB each) are not the cause. The cause is the input exponential of stages 2 and 3 while the DC degeneration holds the average current, and the drive that stage 2 spends in its own snubbers and in the stage-3 base shunts, which are there for common-mode stability.

Attempts, with gain_delta_db at tt from the scratch chain and the least stage mu at fast_xcap:

.. list-table::
   :header-rows: 1

   * - No.
     - Change
     - gain_delta_db
     - mu_min
   * - 1
     - first cut
     - -1.23 (drive bench: -1.27, then -1.22 with the final MCR values; -1.55 at slow_cold)
     - 1.041
   * - 2
     - every tail shorted (diagnosis only, the tails set the mismatch degeneration)
     - -0.73
     - not run
   * - 3
     - stage-3 base shunt 24 ohm
     - -0.93
     - below 1 (18 ohm gives 0.99)
   * - 4
     - tails split into per-side emitter resistors, stage-3 shunt 30 ohm
     - -1.02
     - not run
   * - 5
     - stage 3 split, stage-3 shunt 36 ohm, stage-2 shunt 80 ohm
     - -0.88
     - 0.847
   * - 6
     - as 5 with stage 2 split
     - -0.87
     - not run
   * - 7
     - heavier split in stages 2 and 3
     - -1.90 (gain 19.3 dB)
     - 1.041
   * - 8
     - snubbers 240 and 200 ohm in stages 1 and 2, stage-3 shunt 18 ohm
     - -0.84
     - 0.981
   * - 9
     - stage 3 split, stage-2 snubber 160 ohm and split, stage-1 snubber 240 ohm
     - -1.23
     - 1.019
   * - 10
     - as 8, with the neutralization of stages 2 and 3 at 0.75 of its value
     - -0.89
     - 0.993

Split emitter resistors linearize a stage but cost its gain, so the drivers work harder and the total stays near -0.9 dB. Larger shunts and snubbers lower the common-mode mu below 1, because a symmetrical resistor network can never give a side more common-mode loss than differential loss. MCR4 with a higher collector load (46 and 52 ohm) raised its loss to 1.0 and 1.3 dB and left the stage-3 swing at 0.81 of the bias.

A second series of attempts resized the MCRs from each variant's own stage Y parameters (gain_delta_db from the drive deck with the variant cells, at tt and at slow_cold, and the least stage mu at fast_xcap):

.. list-table::
   :header-rows: 1

   * - No.
     - Change
     - gain_delta_db
     - mu_min
   * - 11
     - stage 2 at 36 units a side (18 mA), every stage-2 element scaled by 1.5
     - -1.08 (stage 2 -0.38, stage 3 -0.51)
     - not run
   * - 12
     - as 11, MCR4 collector load 50 and 60 ohm
     - not run, MCR4 loss 1.28 and 1.39 dB
     - not run
   * - 13
     - as 11, per-side emitter resistors in stage 3, then also in stage 2
     - -1.41 and -1.23 (gain 24.6 and 23.9 dB)
     - not run
   * - 14
     - as 11, MCR sizing with a cost on the stage-1 and stage-2 current swings
     - -1.00
     - not run
   * - 15
     - as 14, stage-3 base shunts 18 ohm
     - -0.86, slow_cold -0.95
     - 0.991
   * - 16
     - as 15, stage-3 tail 1.2 and 1.6 ohm
     - -0.91 and -0.96, slow_cold -1.00 and -1.07
     - 1.005 and 1.018

None of attempts 2 to 16 was kept. Stage 3 compresses by about 0.5 dB on its own at its present bias and load, so the drivers would have to stay within about 0.5 dB together, which the remaining 6 mW of the DC power limit cannot buy with class-A drivers. The symmetrical resistor pairs of the stage cell cannot give a loss that acts on common mode alone, and each stage cell must stay unconditionally stable on its own, so attempts 17 to 23 add such an element to the cell: DC-blocked rsil feedback from each collector to both bases (see "Common-mode damping that loads the stage ahead" under "Stage cells"). Every attempt passed the stability bench at fast_xcap before it was driven. gain_delta_db comes from a scratch copy of the drive bench that also splits the compression by stage (its total equals the drive bench's figure), first with the MCR values of attempt 1 and then with the MCRs sized again by `make mcr` from the variant's own stage Y parameters:

.. list-table::
   :header-rows: 1

   * - No.
     - Change
     - gain_delta_db, attempt-1 MCRs
     - gain_delta_db, own MCRs
     - mu_min
   * - 17
     - stage 3: feedback 400 ohm a branch behind 2 pF, base shunts 36 ohm, snubber 400 ohm a side
     - tt -0.90, slow_hot -1.28
     - tt -1.04, slow_hot -1.53
     - 1.052
   * - 18
     - as 17, and stage 2: feedback 800 ohm a branch behind 1 pF, base shunts 60 ohm, snubber 400 ohm a side
     - tt -0.75, slow_hot -1.12
     - tt -0.90, slow_hot -1.43, slow_cold -0.97
     - 1.046
   * - 19
     - as 18, and stage 1: feedback 1000 ohm a branch behind 1 pF, snubber 400 ohm a side
     - tt -0.73, slow_hot -1.09
     - tt -0.89, slow_hot -1.48
     - 1.046
   * - 20
     - as 18 with a lighter stage-3 collector: base shunts 24 ohm, feedback 800 or 600 ohm, snubber 1000 ohm a side
     - not run
     - tt -0.94 and -1.25, slow_hot -1.48 and -1.72
     - 1.018 and 1.037
   * - 21
     - as 18 with a stage-3 snubber of 1000 ohm a side
     - not run
     - tt -0.95, slow_hot -1.51
     - 1.046
   * - 22
     - as 18 with series base resistors of 16 and 30 ohm in stage 1
     - not run
     - tt -0.99 and -0.98, slow_hot -1.38 and -1.41
     - 1.046
   * - 23
     - as 18 with the stage-2 tail and replica tail halved (1.6 and 4.8 ohm), then also those of stage 1 (3.2 and 9.6 ohm)
     - tt -0.70 (both halved), slow_hot -1.07 and -1.03
     - tt -1.11 and -1.20, slow_hot -1.69 and -1.87
     - not run

Two side trials on the cells of attempt 1 did not help. A 10 pF cap_cmim from the stage-3 tail to ground left slow_hot at -1.53 dB, so the second harmonic on the tail is not a cause. A 14 ohm series base resistor in stage 3 (with attempt 18) cut the stage-3 compression by 0.04 dB but cost the drivers 0.28 dB (slow_hot -1.35).

The feedback does what it was meant to do. With the MCRs of attempt 1, attempt 18 brings the stage-2 compression at slow_hot from -0.78 to -0.38 dB. The MCRs sized for the variant give some of it back, because the sizing holds the least gain of its corner model at 25 dB and trades any gain above that for flatness. The resized chains of attempts 18 and 19 keep 20.0 and 19.3 dB at 28 GHz at slow_hot against 22.2 dB for attempt 1, so more drive reaches stage 1, which then compresses by 0.53 dB there. Stage 3 alone compresses by 0.44 to 0.58 dB at tt and slow_hot in these attempts. Even with the attempt-1 MCRs, slow_hot stays at -1.03 dB at best (attempt 23, which also gives up some mismatch degeneration in the drivers), so the cells alone do not close the row. Closing it would also need a sizing that keeps the gain ahead of the drivers at the slow corners, or more driver or stage-3 current, which the DC power limit does not allow. The resizing gives back 0.3 to 0.8 dB at slow_hot (attempts 18 and 23), more than the cell changes gain. These attempts were sized by the earlier global search, whose outcome differed widely between near-identical cells (see "MCR sizing sensitive to its input").

Attempt 18 is kept because it meets every other row checked and improves gain_change at every corner run. Attempt 1 read -1.19 dB at tt, -1.53 dB at slow_hot, -1.60 dB at the crossing of ss transistors with bcs passives and -1.16 dB at the hot, low-supply fast crossing. Attempt 18, with the MCRs that the global search sized for it, read (drive bench, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_delta_db
     - vce_peak_v
     - Output balun loss
   * - tt
     - -0.90
     - 1.18
     - 0.96 dB
   * - slow_cold
     - -0.97
     - 1.13
     - 1.00 dB
   * - slow_hot
     - -1.43
     - 1.10
     - 1.00 dB
   * - fast_cold
     - -0.74
     - 1.25
     - 0.93 dB
   * - fast_xcap
     - -0.83
     - 1.22
     - 1.00 dB
   * - ss transistors, bcs passives, 85 C, vcc 0.855 V, vddb 1.14 V
     - -1.44
     - 1.14
     - 0.93 dB
   * - fast_cold at 85 C, vcc 0.855 V, vddb 1.14 V
     - -0.90
     - 1.15
     - 0.93 dB

The row stays missed at slow_hot and at the hot crossing. Note that the output transformer with its balun now loses 0.96 to 1.00 dB, against 0.84 dB with the MCR4 of attempt 1, because the new stage-3 collector shunt (200 ohm of feedback and 400 ohm of snubber a side) moves MCR4's refinement.

With the drawn power stage
   The cells of attempt 18 with the extracted pa_stage3, and the MCRs sized from it by the local refinement, read -1.15 dB at tt, -1.21 dB at slow_cold, -1.69 dB at slow_hot, -0.89 dB at fast_cold and -1.01 dB at fast_xcap (drive bench, one `signoff run signoff/pyrstag.toml`, schematic with the extracted power stage). The extraction adds about 73 fF to each stage-3 collector (see "Power stage layout"), so the output MCR with its balun loses 1.21 to 1.39 dB instead of 0.92 to 1.01 dB, and stage 3 must deliver about 0.3 dB more power for the same 6 dBm. The first drawing, with 102 fF from each collector to the tail, read -1.20 dB at tt and -1.79 dB at slow_hot. With the collector straps taken up to metal5 for their current density (8.5 fF more at each collector) and the MCRs sized again, it reads -1.16 dB at tt, -1.21 dB at slow_cold, -1.70 dB at slow_hot, -0.89 dB at fast_cold and -1.01 dB at fast_xcap, and the output MCR with its balun loses 1.23 to 1.42 dB (the run behind the README's figures).

   Three recorded attempts after the first landing (17 to 19, and four more, 20 to 23) did not reach 1 dB, so the row stays open with its best figure: -0.74 dB at fast_cold and -1.43 dB at slow_hot on the schematic cell (attempt 18), and -1.69 dB at slow_hot with the drawn stage. The analysis above gives the reason. Stage 3 alone compresses by about 0.5 dB at its class-A bias and load line, the drivers add 0.5 to 0.6 dB at slow_hot where their gain falls, and more driver or stage-3 current does not fit under the 85 mW DC power limit. A stage-3 layout with less collector capacitance, or a class-AB stage 3, would be the next steps.

Steady state of the drive bench
   The drive bench first judged the last 28 cycles of one 2.5 ns transient that started from the undriven operating point, and it passed when the two half-windows agreed within 0.2 dB. The nodes that move under drive settle far more slowly than that. Under the 6 dBm drive the average base currents rise (stage 3 by 8.2% at tt and 6.0% at slow_hot), so each MCR centre tap falls, the base-shunt midpoint behind its 20 pF follows, the HBTs run cooler, and each servo first lets its base line sag on its own output impedance and then restores it. Two scratch copies of the drive deck continued the same drive from rest for up to 1 us at 1 ps steps (``ngspice -b -r long.raw run.sp`` with ``.tran 0.5p 1u 0 1p``, at tt and slow_hot, schematic with the extracted power stage). Their averages over 28 cycles give these motions:

   .. list-table::
      :header-rows: 1

      * - Motion
        - tt
        - slow_hot
      * - stage-3 centre tap and base-shunt midpoint (xmcr3.ct, xstage3.bmid), the same in stages 1 and 2
        - falls 1.35 mV, time constant about 8 ns at first
        - falls 3.4 mV, about 7 ns
      * - temperature rise of a stage-3 HBT (the kit gives 5 ns for one device)
        - 4.84 to 4.35 K, 13 to 16 ns from rest, 11 ns once the taps are preset
        - 4.52 to 4.05 K, 11 to 14 ns
      * - stage-3 base line vb3 (servo output)
        - sags 0.72 mV by 10 ns, returns with about 45 ns, overshoots by 91 uV at 190 ns and settles over a further 200 ns with the replica node
        - sags 1.24 mV by 10 ns, returns with about 75 ns, overshoots by at least 93 uV at 210 ns
      * - gain_delta_db
        - -1.157 at 2 ns, -1.265 at 22 ns, -1.232 at 180 ns, -1.237 from 450 ns on (to 796 ns, 1 ps steps)
        - -1.70 in the 2.5 ns bench, -1.953 at 28 ns, -1.906 at 200 ns, -1.904 at 250 ns and -1.906 at 324 ns, still moving (1 ps steps)

   A change of 1 dB still to come with a time constant of 5 ns moves only about 0.1 dB between the half-windows, 0.5 ns apart, and the servo's part takes hundreds of ns. The bench now presets the slow nodes from its own driven runs and then judges a short fine-step run from there:

   #. The undriven operating point gives each base line's rest value, to which its servo returns it under drive.
   #. Four driven runs with free steps (10 ns from rest at reltol 1e-3, then 8 ns three times from the taps preset to the last drops at the deck's reltol) give each centre-tap drop (base line less centre tap) and, with the drive detector, the voltage of its mirror node. Each drop grows with its base line while the servo restores it, and a preset run takes out only a half to two thirds of the error, so the last two drops are extrapolated geometrically to where they would stop moving (ratio kept within 0 to 0.8). The coarse waveform is not judged. Its drops agree with the fine long runs within about 0.5%.
   #. A .ic holds each centre tap at its base line's rest value less that drop, and the detector's mirror node at its driven value, while the operating point is found, so every servo starts out supplying the driven base current. The judged run starts there at 0.5 ps steps and the project's reltol, records its last 2 ns of 4 ns, and is judged over its last 28 cycles as before.
   #. The post script fails the bench unless the drift d between the half-windows leaves at most 0.05 dB to go, taken as d times 15 ns over the 0.5 ns between them (15 ns covers the self-heating, the slowest motion that the presets leave free), and unless every base line sits within 0.2 mV of its rest value, so that its servo has little left to do (the long runs show about 0.05 to 0.06 dB of gain for each mV of stage-3 base line). The servos' own time constants do not scale the drift, because their presets leave them almost still and the base-line check bounds what they have left to do. The peak Vce is taken over the recorded 2 ns, after the drive has built up.

   Attempts at the presets, each judged by the new checks at slow_hot (drive bench, schematic with the extracted power stage):

   .. list-table::
      :header-rows: 1

      * - No.
        - Presets
        - Result at slow_hot
      * - 1
        - centre-tap drops from one coarse run of 20 ns from rest
        - fails, 0.09 dB to go and vb3 0.21 mV off rest, because the drop was read while the base line still sagged
      * - 2
        - a coarse run of 15 ns from rest, then one of 10 ns from those presets
        - fails, 0.07 dB to go, vb3 0.14 mV off
      * - 3
        - a coarse run of 15 ns from rest and two of 8 ns from the last presets
        - fails, 0.06 dB to go, vb3 0.11 mV off: each preset run takes out only half the error
      * - 4
        - as 3 with 10 ns from rest, and the last two drops extrapolated geometrically
        - passes, 0.040 dB to go, vb3 0.049 mV off (kept)
      * - 5
        - as 4, with free steps at reltol 1e-4 for 6.5 ns before 1.5 ns at 0.5 ps in the judged run
        - 410 CPU s against 260 s, and ngspice's delete all, needed to clear the stop, also dropped the saved vectors (not kept)

   With the drive detector (section Adaptive bias) two more attempts followed. Presetting the centre taps alone left its mirror node to turn on during the judged run, about 0.8 dB to go at tt (attempt 6). Adding the mirror node to the presets, read from the same runs at reltol 1e-3, still left 0.18 dB to go at tt and 0.38 dB at fast_cold, with the base lines drifting 0.13 mV/ns, because the mirror node is a high-gain node and the coarse runs left the boost a few uA off (attempt 7, slow_cold and slow_hot passed, where the clamp holds the node). Running the two preset runs at the deck's reltol passed at four corners, but slow_cold, still rising 0.0035 dB/ns at +0.69 dB, left 0.054 dB to go (attempt 8). A third preset run at the deck's reltol is kept (attempt 9).

   ngspice keeps a transient's reltol when it resumes after a stop (an option command takes effect only at the next transient, and reset restores the deck's options), so the coarse runs are separate transients. With reltol 1e-3 also in the judged cycles, a scratch run at slow_hot read 0.014 dB less compression than the same run at 3e-4, so the judged run keeps the project's reltol.

   The five corners of today's design read (``signoff sim signoff/pyrstag.toml drive --corner C --samples 0``, schematic with the extracted power stage; the figures of the 2.5 ns bench, from the last ``signoff run``, in brackets):

   .. list-table::
      :header-rows: 1

      * - Corner
        - gain_delta_db
        - vce_peak_v
        - balun_loss_db
        - Left to go, dB
        - Base line off rest, mV
        - CPU, s
      * - tt
        - -1.227 (-1.16)
        - 1.160 (1.18)
        - 1.30
        - 0.008
        - -0.020
        - 168
      * - slow_cold
        - -1.270 (-1.21)
        - 1.105
        - 1.42
        - 0.015
        - -0.039
        - 171
      * - slow_hot
        - -1.887 (-1.70)
        - 1.069
        - 1.42
        - 0.040
        - -0.049
        - 277
      * - fast_cold
        - -0.908 (-0.89)
        - 1.248 (1.26)
        - 1.23
        - 0.005
        - -0.003
        - 179
      * - fast_xcap
        - -1.037 (-1.01)
        - 1.211
        - 1.42
        - 0.009
        - -0.001
        - 174

   The CPU times are user seconds with two long runs beside them on the machine. At 1 ps the long runs read 0.008 dB (tt) and 0.013 dB (slow_hot) more compression than at 0.5 ps (scratch runs of 3 ns from rest at both steps). Corrected by that, the tt run reads -1.229 at 796 ns against the bench's -1.227 at tt. The slow_hot run reached only 324 ns in the time given. There its replica node was still 0.4 mV and its base line 0.14 mV above rest, and it reads -1.893 against the bench's -1.887, still falling as the base line comes back. At 0.05 dB per mV that base line has about 0.007 dB left to give, so the continuous wave lies near -1.90, within the 0.040 dB that the bench itself estimates. The long runs did not record the collectors, so their vce_peak was not compared.

   The model bench's whole-chain drive follows the same steps (its own copy of the preset runs in the chain deck, and the same checks in modelfit.drive_gain). At tt it reads model.gain_error_db 0.068 dB, against 0.015 dB with the 2.5 ns drive, because the model is fitted to 10 ns block ramps (see below), and the bench takes 325 CPU s against 194 s (``signoff sim signoff/pyrstag.toml model --corner tt --samples 0``, schematic with the extracted power stage). At slow_hot it reads 0.167 dB, its chain drive has 0.044 dB left to go, and the bench takes 480 CPU s (``--corner slow_hot``). The wrong_base_line fault, which reruns the model bench at the five corners, was not run here.

   The drive sweep and the model's block ramps rise over 10 ns, about one time constant of the bias nodes and of the self-heating and a tenth of the servos', so they read each drive with the bias still near rest. At the drive bench's input the sweep agreed with the 2.5 ns drive within 0.01 dB at tt, so it reads about 0.07 dB less compression than the continuous wave there. A continuous-wave sweep would need either a ramp of about 1 us (about 100 times the present 164 CPU s) or the drive bench's presets at each drive level (about 200 CPU s a level). Neither is cheap, so the sweep is unchanged, and the peak PAE and the datasheet's curves remain those of a 10 ns ramp.

Adaptive bias
-------------

Each stage drops its tail voltage (38 mV at tt) and the base current on its centre-tap feed as DC degeneration, which sets the quiescent accuracy against the replica. The same degeneration holds each stage's average current while the drive rises, and a bipolar stage whose average is held compresses, whereas one whose base-emitter voltage stays stiff expands a little. The degeneration is kept, and the average is made to rise with the drive by a detector that lifts the stage bases only under drive.

Stage currents and compression under drive
   A scratch copy of the drive deck with the cells before the detector, probes on each stage and a 4 ns transient at the drive bench's input (``signoff sim /work/scratch/diag.toml diag --corner C --samples 0``, a scratch configuration that includes signoff/pyrstag.toml and adds that deck, schematic with the extracted power stage) splits the gain change into the sections between the differential node voltages of the chain, each the ratio of fundamentals over the last 28 cycles against the same ratio from .ac. The averages are over the last nanosecond. They are not yet settled (see "Steady state of the drive bench").

   =========  ======================  ======================  ====================  ==================  ===
   Corner     Stage 1                 Stage 2                 Stage 3               MCRs                Total
   =========  ======================  ======================  ====================  ==================  ==========
   tt         -0.17 dB, 5.96 to       -0.51 dB, 11.92 to      -0.56 dB, 47.75 to    +0.06 dB            -1.18 dB
              6.08 mA                 12.53 mA                50.15 mA
   slow_hot   -0.37 dB, 5.94 to       -0.85 dB, 11.89 to      -0.60 dB, 47.63 to    +0.07 dB            -1.75 dB
              6.19 mA                 12.74 mA                49.44 mA
   =========  ======================  ======================  ====================  ==================  ==========

   Stage 2 compresses as much as stage 3 at tt and most at slow_hot, where the chain's lower gain asks more drive of it. Both drivers therefore need the boost, and stage 1 the least. At tt the stage-3 base current is 67 uA (16.4 mV on the 245 ohm feed, beta about 715), and at slow_hot 227 uA (55.6 mV, beta about 210), so the feed holds the slow_hot average even harder than the tail.


Mismatch split
   The idle bench was run with 30 mismatch samples at tt and at slow_hot, at both ends of vcc, on the schematic with the extracted power stage (``signoff sim signoff/pyrstag.toml idle --corner tt --samples 30 --at vdd=0.855``, and likewise for slow_hot and 0.945 V). A scratch copy of each sample's deck was then run again with ``ngspice -b run.sp`` and the same seed, with the mismatch of one device group alone. The other groups took their corner sections without mismatch. The table gives the mean and the sigma of icq_error_pct over the 30 samples, with i3_ma in parentheses, and the root sum of squares of the three groups' sigmas.

   =================  ====================  ====================  ====================  ====================  =============
   Case               All mismatch          HBT only              MOS only              rsil and cap_cmim     Root sum of
                                                                                        only                  squares
   =================  ====================  ====================  ====================  ====================  =============
   tt, 0.855 V        -0.11 +- 1.32 %       -0.14 +- 1.09 %       -0.15 +- 0.67 %       -0.28 +- 0.12 %       1.29 %
                      (47.95 +- 0.64 mA)    (47.94 +- 0.53 mA)    (47.93 +- 0.32 mA)    (47.87 +- 0.06 mA)
   tt, 0.945 V        -0.47 +- 1.35 %       -0.53 +- 1.09 %       -0.54 +- 0.70 %       -0.67 +- 0.12 %       1.30 %
                      (47.77 +- 0.65 mA)    (47.75 +- 0.52 mA)    (47.74 +- 0.34 mA)    (47.68 +- 0.06 mA)
   slow_hot, 0.855 V  -0.60 +- 1.11 %       -0.63 +- 0.88 %       -0.63 +- 0.60 %       -0.77 +- 0.13 %       1.07 %
                      (47.71 +- 0.53 mA)    (47.70 +- 0.42 mA)    (47.70 +- 0.29 mA)    (47.63 +- 0.06 mA)
   slow_hot, 0.945 V  -0.05 +- 1.17 %       -0.11 +- 0.88 %       -0.10 +- 0.67 %       -0.24 +- 0.13 %       1.11 %
                      (47.97 +- 0.56 mA)    (47.95 +- 0.42 mA)    (47.95 +- 0.32 mA)    (47.88 +- 0.06 mA)
   =================  ====================  ====================  ====================  ====================  =============

   The sum of the three groups' variances is 5 to 10% below the variance with all mismatch, which is inside the scatter of 30 samples. The HBT area mismatch gives 62 to 72% of the variance and the MOS of the bias reference and the servos 27 to 36%. The resistors and capacitors give about 1%. Note that the split holds only for the variances. With one group's mismatch off, the same seed hands different draws to the remaining devices, so a sample of a group alone does not correlate with the same sample under all mismatch (correlation within 0.03 of zero for the HBT group).

Electro-thermal loop gain
   The loop gain of one stage-3 unit is Ic Vce Rth (dVbe/dT) / Vt, with dVbe/dT taken at constant Ic and Vt at the junction temperature. Ic and Vce are those of one N-side main unit (X27 of the extracted stage) in a scratch copy of the idle deck without mismatch, averaged from 100 to 200 ns (``ngspice -b run.sp``, schematic with the extracted power stage). The fast_cold copy is the slow_hot deck with fast_cold's model sections, temperature and supplies. Rth is the kit's model card value for npn13G2, rth = selft 3.26e3 (4/Nx)^0.9 K/W, or 11.35 kK/W for Nx = 1. The card gives rth no temperature term. The unit's thermal node in the same runs reads 4.84 K at tt and 4.52 K at slow_hot, which is this Rth times the unit's dissipation at both temperatures. dVbe/dT comes from two operating points of one npn13G2 (Nx = 1, self-heating off) with the bench's Ic forced into its collector and its Vce held, at the junction temperature plus and minus 1 K. With self-heating on and the ambient moved instead, it differs by less than 0.3%.

   =========================  ========  ========  ============  =======  ===========  ========  =========
   Corner                     Ic        Vce       Rth           Tj       dVbe/dT      Vt        Loop gain
   =========================  ========  ========  ============  =======  ===========  ========  =========
   tt, 27 C, 0.9 V            0.497 mA  0.856 V   11.35 kK/W    31.8 C   -0.839 mV/K  26.28 mV  0.154
   slow_hot, 85 C, 0.855 V    0.496 mA  0.799 V   11.35 kK/W    89.5 C   -0.863 mV/K  31.25 mV  0.124
   fast_cold, -40 C, 0.945 V  0.499 mA  0.912 V   11.35 kK/W    -34.8 C  -0.792 mV/K  20.54 mV  0.199
   =========================  ========  ========  ============  =======  ===========  ========  =========

   The loop gain stays well below 1 at every corner run, and it is highest at the cold corner, where Vt is lowest and Vce highest. The tail and base feed resistors are shared by the 48 units of a side, so they do not ballast one unit against its neighbours. The kit's model has no thermal coupling between instances, so these figures cover a unit's own heating alone.

Drive detector
   pa_boost is an xschem leaf cell placed beside MCR3. Two pairs of npn13G2 units (QP1, QP2 and QN1, QN2) are AC-coupled to the stage-2 collectors through 15 fF and biased from a bank of five diode units at 2 uA each, so they idle at 8 uA together. MPS subtracts 10 uA, the bank's own current, from their collector node, so MPI and the outputs stay off until the drive lifts the pair's average by a quarter. Above that, MPI carries the excess, and MP3 and MP2 mirror it 1.5 and 0.5 times into the centre taps of MCR3 and MCR2. The stage-2 collectors swing 133 mV a side at the 6 dBm drive at tt and 192 mV at slow_hot, where the chain has less gain and asks more drive, so the boost is largest where the compression is. The bias came from the stage-3 servo's 10 uA reference line in that revision. It now comes from the stage-3 base line (see "Boost law across the specification's ranges"), which the bias reference holds near 0.5 V when en is low, so the cell still turns off with en.

   The boost enters at the centre tap, below the point where the replica takes its base voltage, so the servo cannot undo it. The returning current flows through the centre-tap feed into the base line, where the servo's output stage sinks it (it had a fixed 100 uA sink in that revision, 450 uA now, and sources the base currents on top). The servo's own state therefore changes under drive, which the drive bench presets (see "Steady state of the drive bench"). At idle the outputs carry at most 6.5 nA into the stage-3 centre tap (slow_hot, vcc 0.945 V) and 0.2 nA or less at the cold corners, against 245 ohm of feed, so the quiescent point is the servo's (idle bench with a 0 V sense source in a scratch copy of the top level, the ten corner and supply cases, schematic with the extracted power stage).

   The boost and the servo settle slowly. The detector node swings about 0.4 V at turn-on through the gate capacitance of the mirror, each centre tap charges the base-shunt midpoint capacitor of its stage through the feed (about 5 ns for stage 3), and the servo then restores its base line over tens of nanoseconds. Because the detector senses the stage-2 collectors, stage 2's own boost closes a loop, which slows the settling further at slow_hot.

Attempts at the gain change, with gain_delta_db from 30 to 40 ns scratch copies of the drive deck (``signoff sim /work/scratch/diag.toml sd30b --corner C --samples 0``, the judged window at the end of the record, schematic with the extracted power stage), and the figure that the trend of the last windows extrapolates to. Attempts 24 to 27 use the MCR values of the previous revision.

.. list-table::
   :header-rows: 1

   * - No.
     - Change
     - gain_delta_db
   * - 24
     - detector on the stage-2 collectors, excess into both centre taps (2 and 0.5 times), sunk again at each base line by an NMOS mirror
     - tt +0.06 extrapolated (-0.01 at 38 ns), settling with a time constant of about 11 ns, because the sink took its current at once while the centre tap charged slowly and the base line dipped 11 mV; other corners not run
   * - 25
     - each feed split (100 of stage 3's 250 ohm and 200 of stage 2's 500 ohm), the boost into the split node and sunk at the base line
     - tt -0.04 at 30 ns, slow_hot -0.41 at 30 ns and still rising with a time constant of about 18 ns; the split node still sent 40% of the boost into the centre-tap capacitors first, and the base lines rang by 8 mV
   * - 26
     - as 24 with 1.5 and 0.5 times, the sink's gate through a 3.3 kohm and 1 pF filter
     - tt -0.21 at 30 ns (-0.1 extrapolated), slow_hot -0.69 (-0.54), fast_cold +0.02 (+0.07); the sink's gate had to climb from 0 V to its threshold before it followed, and the base line still dipped 7 mV
   * - 27
     - a second detector on the stage-1 collectors for the stage-2 boost
     - tt -0.74 at 30 ns; 55 mV a side on the stage-1 collectors lifts that detector too little, and its node took some 20 ns to turn on
   * - 28
     - as 26 without the sink, the servos sinking the returning boost current
     - slow_hot -0.08 at 38 ns, fast_xcap +0.88 at 22 ns falling to +0.69 at 38 ns as the servo restores the base line. The model bench's fit of this cell (section Real-number model) showed the stage-2 boost running away about 2 dB above the 6 dBm drive at tt, with 800 uA into the stage-3 centre tap
   * - 29
     - as 28 with the detector's emitters on an NMOS that saturates at 90 uA, bypassed by 1 pF
     - tt -0.79, slow_hot -1.50, fast_xcap -0.46 at 34 ns; below its saturation the NMOS degenerated the pair and took most of the boost; 3 dB above the drive at tt -1.43 with 56.7 mA in stage 3
   * - 30
     - as 28 with a resistor in each detector emitter: 1 kohm, 300 ohm with 2 times into stage 3, 1 kohm with 5 and 1.5 times, 1 kohm with 5 and 2.5 times, 600 ohm with 4 and 1.5 times
     - tt -0.79 and slow_hot -1.50; -0.19 and -0.83; +0.38, -0.42 and fast_xcap +0.90 at 64.7 mA; +1.25 and rising at tt; +1.05 at tt; the resistors sit at their high corner at slow_hot and their low one at the fast corners, so the boost spread the wrong way across the corners
   * - 31
     - as 28 with a clamp (MCL) that supplies the detector's excess once the mirror's input reaches 110, 160 or 220 uA, set by a replica (MPX, 1/11, 1/16 or 1/22 of MPI) on the servo reference
     - 110 uA: tt -0.07, slow_hot -0.82, fast_xcap +0.42 at 34 ns, and +0.27 dB with 70 mA in stage 3 at 3 dB above the drive at tt; 160 uA: slow_hot -0.56, and +0.92 dB with 76 mA at 3 dB above; 220 uA: slow_hot -0.36, and +1.41 dB with 83 mA at 3 dB above; 220 uA kept

The clamp of attempt 31 is a replica of the mirror's input: MPX carries 10 uA at 1/22 of MPI's width, so MNX's gate, one NMOS threshold above MPX's drain, sits where MCL starts to conduct as MPI reaches 220 uA. MCL then supplies whatever the detector draws beyond that, so the outputs cannot exceed 330 and 110 uA at any corner. The clamp level is a compromise. slow_hot needs most of the boost at the 6 dBm drive, because its stages hold the average hardest (beta about 210) and its ss PMOS mirror is weakest, while at tt the same clamp lets the gain rise 1.4 dB above small signal, with 83 mA in stage 3, 3 dB beyond the drive. The heads and straps of the power stage are sized for 60 mA (see "Resistor heads and straps at the driven current"), so you must not hold the amplifier that far in overdrive.

With the clamp at 220 uA and the MCRs sized again from the stage Y parameters with the detector's load on the stage-2 collectors (``make mcr``), the drive bench in steady state reads (``signoff run signoff/pyrstag.toml`` in CI, schematic with the extracted power stage):

=========  ==============  ==========  =============  ==========
Corner     gain_delta_db   vce_peak_v  balun_loss_db  pending_db
=========  ==============  ==========  =============  ==========
tt         -0.089          1.198       1.309          0.003
slow_cold  +0.694          1.170       1.422          0.038
slow_hot   -0.561          1.106       1.422          0.006
fast_cold  +0.067          1.285       1.231          0.021
fast_xcap  +0.240          1.255       1.422          0.003
=========  ==============  ==========  =============  ==========

The row is met at every corner with at least 0.31 dB to spare (slow_cold). The model bench of the same run read model.gain_error_db 0.084 dB at tt, 0.116 dB at slow_cold, 0.303 dB at slow_hot and 0.101 dB at fast_cold. At fast_xcap it stopped at its check that the detector staircase covers the drive that the model needs. With the staircase taken to 3.0 V, a second CI run read 0.109 dB at fast_xcap, 0.081 dB at tt, 0.144 dB at slow_cold and 0.194 dB at fast_cold.

The sink of attempts 24 to 26 was meant to keep the boost current out of the servo. It cannot, because the charge that lifts the centre tap must come from somewhere, and a sink that follows the boost current at once takes it from the base line. In steady state the servo holds its base line whether or not the sink is there, so attempt 28 gives the same gain with eight fewer devices, and the servo's changed output current is a state that the drive bench presets.

Stage-3 current limit
---------------------

The detector's clamp bounds the mirror input, not the stage-3 current. The boost returns through the centre-tap feed to the base line, and with DC current forced into ct3 servo 3 used to leave regulation between 150 and 200 uA at fast_cold (123 mA in stage 3 at 200 uA). The stage's average current is now bounded by the stage itself, and each servo sinks the largest boost that can reach its base line.

Limiter
   pa_limit (xschem leaf cell, placed in ``pyrstag`` beside the servos and biased from ib3, so it turns off with en) divides the main tail's drop (tail3) by 13/9 and compares it with the replica tail's drop (rtail3). The two tails are the same rsil length and RRT is a sixth of RTAIL's width, so their drops are equal at idle and the comparison trips at 1.44 times the idle current. Above that, the output PMOS MO feeds the detector's mirror node (det) and takes back the mirror input, so both boosts fall together and the idle point is untouched. The divider is 9 over 4 rppd units of one size, so its ratio holds at every corner, and with a 1 pF capacitor it filters the tail's RF common mode near 150 MHz. The input pair is a 40/4 PMOS pair in weak inversion (0.17 mV sigma a side), which keeps 0.21 V of drain room at ss, -40 C and vddb 1.14 V. A second gain stage drives MO's gate, with Miller compensation (0.6 pF and 42 kohm).

   A first cut with one gain stage (about 40 V/V in this kit) driving a mirror into det had a soft knee. It started to act near 55 mA and held 60.6 to 66.4 mA as the pull rose from 100 to 400 uA, because the 0.3 V that the output mirror needed was 7 mV at the divided tail. With the second stage the knee is less than 0.5 mA wide.

   The limit, with 330 uA pulled out of det (loop bench, held case) and trim code 4, is 68.33 to 69.31 mA over the five corners and both ends of vcc (69.03 mA at tt and vcc 0.855 V). With 30 mismatch samples at tt it reads 69.09 mA mean and 1.26 mA sigma, of which the stage's own current gives 0.61 mA, so the comparator and the divider add about 0.9 mA. The least limit is about 64.6 mA (68.33 mA less three times 1.8%), and at code 7 the limit is 76.8 to 77.2 mA, about 81.3 mA with the same spread (scratch operating points). The 6 dBm drive takes stage 3 to at most 59.1 mA at the eight corners of the drive bench with attempt 39's detector, and 60.4 mA with attempt 41's (crossing_ss_cold_high, CI run of this revision), so the limiter stays off there. The heads, straps and vias of the power stage are still sized for 60 mA (signoff/pending, stage3_overdrive_current).

   At idle the divided drop sits 12 mV below the replica's, so MO is off. The divider draws 4 uA from the tail. With 30 samples at tt, icq_error reads -4.69 to +3.39% against -4.5 to +3.3% before, almost all of it a -0.14% shift of the mean from the servo change below, and gain_sigma reads 0.1781 dB against 0.178 dB (``signoff sim signoff/pyrstag.toml idle --corner tt --samples 30`` and ``sparam``, schematic with the extracted power stage).

Servo sink
   Each servo's output sink M6 is raised from 100 to 450 uA (90/2 NMOS), which covers the 330 uA that the clamp lets into ct3. With DC current forced straight into ct3 (0 to 330 uA, operating points of a scratch copy of the top level at tt and fast_cold), servo 3 stays in regulation: vb3 moves 0.1 mV and the replica node stays within 7.5 mV of vcc. The limiter cannot act on a current forced there, so stage 3 then reaches 89.7 mA (tt) and 96.1 mA (fast_cold). With the current pulled out of det instead, as the detector does, stage 3 levels off at 68.5 to 68.9 mA and vb3 stays within 0.05 mV. DC power at tt rises from 77.33 to 78.52 mW.

   The raised sink first dipped the start-up by 11.5% (tt, vcc 0.855 V), because M6 turned on with the reference line before the output PMOS conducted and pulled the base line down. A three times wider clamp reference (MKS) did not help. A 500 kohm rhigh in series with M6's gate (RSINK) gives dip 0 at all ten cases, where 100 and 150 kohm left 15.6% and 10.7% at slow_hot.

Limiter loop
   The loop bench pulls 330 uA out of det, so that without the limiter the mirror would sit at its clamp, and opens the limiter's loop between its comparator output and MO's gate. It judges the three servos at idle and again with the boost held at the limit, one loop open at a time. The limiter must be measured with the servos closed, because it acts through servo 3's base line: with every loop open at once it read its phase with the wrong sign. At the five corners and both ends of vcc the limiter's margin is 84.7 to 90.9 degrees at 0.3 to 1.5 MHz with 29 to 42 dB of DC gain, and the least margin of all seven loops is 81.3 degrees (servo 3 at the limit, slow_hot, vcc 0.945 V). The boost loop of stage 2 multiplies the limiter's gain by 1/(1 - L). A scratch copy of the loop deck with the limiter's gain raised 2.3 times read 74 degrees at fast_cold. With the raised sink the planted fault short_nulling_resistor reads 52.8 degrees at tt, which still fails the row, by 2.2 degrees.

Boost law across the specification's ranges
-------------------------------------------

With the detector of the previous revision the drive bench read -1.228 dB at crossing_ss_bcs_hot, -1.163 dB at crossing_ff_hbtslow_hot and +0.996 dB with 0.047 dB still to come at crossing_ss_cold_high (``signoff sim signoff/pyrstag.toml drive --corner C --samples 0``, schematic with the extracted power stage). Three scratch studies located the cause.

Detector bias
   A scratch copy of the drive deck replaced MNB by an ideal current of k times 10 uA. At crossing_ss_cold_high k = 0.777 read +0.488 dB and k = 0.6 read +0.084 dB. At crossing_ss_bcs_hot k = 1.19 read -1.184 dB and k = 1.40 read -1.179 dB, so more detector current bought almost nothing there.

Clamp and mirror
   With a DC current drawn from det and no drive (operating points at crossing_ss_bcs_hot), MCL already took 12 uA with MPI at 86 uA and 54 uA with MPI at 143 uA, and MP3 delivered 1.40 times MPI at 86 uA but 1.25 times at 228 uA, because at vddb 1.14 V its drain has little room above ct3. The clamp is soft. Its level is set by MPY's current into MNX, which came from the detector's own bias line, so a larger detector bias also clamped harder, which is why more bias bought nothing at the hot crossings.

Where the gain goes
   Each section of the chain was read as the ratio of differential fundamentals in the judged window against the same ratio from .ac (scratch copy of the drive deck with the chain's nodes saved, previous detector).

   =====================  =========  =========  =========  =========
   Corner                 Stage 1    Stage 2    Stage 3    Total
   =====================  =========  =========  =========  =========
   tt                     -0.23 dB   +0.21 dB   -0.04 dB   -0.09 dB
   crossing_ss_bcs_hot    -0.59 dB   -0.44 dB   -0.21 dB   -1.23 dB
   =====================  =========  =========  =========  =========

   The chain's small-signal gain at crossing_ss_bcs_hot is 19.2 dB against 26.8 dB at tt, so the source drives 7.5 dB harder and stage 1, which has no boost, compresses most.

The boost that the gain change needs follows Vt and beta: the lift that holds a stiff base-emitter voltage is Vt ln I0(x) plus the rise of the average current times the tail and feed resistances, the latter over beta. The detector is therefore biased from the stage-3 base line vb3, through an rhigh resistor (RB) into two diode units (QR1, QR2) mirrored by two more (QM1, QM2) into pb. vb3 less the diode's voltage carries Vt ln(J3/JQR) and stage 3's tail and feed drops, and rhigh's negative temperature coefficient steepens the law with temperature. At the operating points the detector bias is 9.9 uA at tt, 17.9 uA at crossing_ss_bcs_hot, 12.5 uA at slow_hot, 8.2 uA at fast_cold and 6.1 uA at crossing_ss_cold_high. The clamp's level now has its own 10 uA from the servo reference (MNC and MPC into MPY), so it stays at 220 uA whatever the detector's bias. The attempts, with gain_delta_db from the drive bench (32 to 36 on scratch copies of the run decks, 37 and 38 on the cells):

.. list-table::
   :header-rows: 1

   * - No.
     - Change
     - gain_delta_db
   * - 32
     - detector bias from vb3 through a 1.69 kohm rsil into ten diode units, one mirror unit (bias 1.24 times at crossing_ss_bcs_hot, 0.94 times at crossing_ss_cold_high, where rsil's own temperature coefficient cancels most of the Vt term)
     - crossing_ss_bcs_hot -1.168, crossing_ss_cold_high +0.890
   * - 33
     - as 32 with the clamp 1.5 times higher (MPX 0.606 um)
     - crossing_ss_bcs_hot -1.099
   * - 34
     - bias through rhigh into one diode unit (1.81 times at crossing_ss_bcs_hot, 0.62 times at crossing_ss_cold_high), clamp 1.5 times higher
     - crossing_ss_bcs_hot -1.189, crossing_ss_cold_high +0.091
   * - 35
     - as 34 with the clamp three times higher
     - crossing_ss_bcs_hot -0.927, crossing_ff_hbtslow_hot -0.852, crossing_ss_cold_high +0.091, fast_cold -0.274, fast_xcap -0.209
   * - 36
     - as 35 with a third mirror output, 0.1 times the mirror input, into MCR1's centre tap (cells)
     - crossing_ss_bcs_hot -0.595, crossing_ff_hbtslow_hot -0.469, tt +0.240, slow_cold +0.754, crossing_ss_cold_high +1.026 with vb3 0.24 mV off rest, slow_hot +1.160 with 0.08 dB still to come and 66.5 mA still rising. The stage-1 boost raises the swing that the detector senses, like stage 2's, and without the clamp the loop ran away at slow_hot. A 0.05 times output was started and stopped once this was seen; it was not measured.
   * - 37
     - the rhigh bias of 34 on two diode and two mirror units, the clamp back at 220 uA and no stage-1 output
     - tt -0.212, slow_cold -0.028, slow_hot -0.554, fast_cold -0.226, fast_xcap -0.149, crossing_ss_cold_high +0.100, crossing_ss_bcs_hot -1.347, crossing_ff_hbtslow_hot -1.262; MPY followed the larger bias at the hot crossings and clamped harder
   * - 38
     - as 37 with the clamp's level biased from the servo reference (MNC, MPC), kept
     - tt -0.219, slow_cold -0.047, slow_hot -0.400, fast_cold -0.226, fast_xcap -0.149, crossing_ss_bcs_hot -0.847, crossing_ff_hbtslow_hot -0.797, crossing_ss_cold_high +0.082
   * - 39
     - as 38 with the MCRs sized again (``make mcr``), because the new bias network changed the detector's load on the stage-2 collectors and the committed values no longer matched a fresh sizing within 1% (mcr2_k 0.679 against 0.724, mcr3_k 0.570 against 0.609); replaced by 41
     - tt -0.387, slow_cold -0.306, slow_hot -0.606, fast_cold -0.349, fast_xcap -0.285, crossing_ss_bcs_hot -1.017, crossing_ff_hbtslow_hot -0.971, crossing_ss_cold_high -0.201 (``bash .ci/run`` on a fresh clone of attempt 39's tree)

   * - 40
     - as 39 with the clamp raised by narrowing MPX, its replica of MPI's Vsg, from 0.91 to 0.8 and 0.7 um (about 1.14 and 1.3 times the 220 uA level), on scratch copies of the run decks; not kept
     - 0.8 um: crossing_ss_bcs_hot -1.002, crossing_ff_hbtslow_hot -0.953; 0.7 um: -0.992 and -0.941. A wider MPX (1.05 um, a lower clamp) read -1.044 at crossing_ss_bcs_hot. The clamp buys 0.025 dB for 1.3 times its level, and at 0.7 um it would let 429 uA into ct3 against the 450 uA that servo 3's sink takes, so it was dropped.
   * - 41
     - as 39 with RB shortened from 13 to 11 um (the detector bias 11.7 uA against 10.1 uA at tt, vcc 0.855 V, operating point) and the MCRs sized again for it (``make mcr``: mcr2_k 0.683, mcr3_k 0.575); kept
     - crossing_ss_bcs_hot -0.741, crossing_ff_hbtslow_hot -0.689, crossing_ss_cold_high +0.237, slow_cold +0.089 (scratch copies of the CI run's decks with the new cell and MCR values, schematic with the extracted power stage); the five corners and all three crossings of this revision's CI run are in the README

Attempts 38 and 41 meet gain_change at the five corners and gain_change_crossing at the three crossings; attempt 39 missed crossing_ss_bcs_hot by 0.017 dB. The MCR sizing is not smooth in the detector's load: the small change of RB moved mcr2_k from 0.724 back to 0.683 and mcr3_k from 0.609 to 0.575, close to the values before attempt 39, and those lift the gain change at every corner by about 0.15 to 0.2 dB. With attempt 41 the stage-3 average current at the 6 dBm drive is at most 60.4 mA (crossing_ss_cold_high), below the limiter's 68.3 mA.

Drive bench, boost loop and overdrive
-------------------------------------

Continuous wave of the drive bench
   Continued to 14 ns at 1 ps, the slow_cold drive of the previous revision still drifted: its base line from 0.096 to 0.49 mV and its gain from +0.677 to +0.706 dB. The detector's mirror node was carried from the last preset run without extrapolation, and the 15 ns drift constant predated the detector. Three changes followed.

   - The mirror node is extrapolated with the three centre-tap drops, by the same ratio of the last two changes held within 0 to 0.8. A fixed point of the taps, the detector and the servos was not chosen, because it needs at least two more 8 ns runs to show that it has converged. The presets are entries of vectors, so a new preset node takes one .ic entry, one measure and two alterparam lines. At tt the mirror node moved the figure by 0.0007 dB, and at fast_cold and fast_xcap, where the node sits at the clamp, not at all.
   - A fourth preset run is taken. Against the long runs below, the extrapolated drops fall short by about a fifth of their step, because the preset iteration converges more slowly than its last ratio says (drop3 at slow_cold: 0.618, 0.633, 0.650 a run). With three preset runs slow_cold read 0.056 dB still to come on its centre taps, and with four 0.047 dB.
   - Each centre tap, the mirror node and each base line has its own check. The change that a node still has to give comes from three consecutive 0.5 ns window means, whose two changes give the ratio of one exponential, held within 0 and that of SETTLE_TAU, and it is turned into gain by the node's sensitivity from the long runs (stage-2 tap 0.090, stage-3 tap 0.042, mirror node 0.030, stage-2 base line 0.147 and stage-3 base line 0.029 dB/mV). The bench fails when any node leaves more than 0.05 dB to come. A first cut scaled each node's drift by SETTLE_TAU, as the gain check does, and read the mirror node's own 1 ns settling at tt as 1.45 mV still to come against the 0.07 mV that came.

   The long runs ran the bench's deck for 300 ns at 1 ps from its presets (``ngspice -D drive_tstep=1p -D drive_stop=300n -D drive_record=300n -b run.sp`` in a copy of the bench's run folder, 65 CPU minutes each), with the three-preset deck and the detector of the previous revision:

   =====================================================  ==========  ==========
   Figure                                                 slow_cold   slow_hot
   =====================================================  ==========  ==========
   Gain change in the judged window, long run at 1 ps     +0.677 dB   -0.572 dB
   Gain change at the end (280 to 300 ns)                 +0.705 dB   -0.557 dB
   Largest excursion after the window                     +0.047 dB   +0.020 dB
   Slowest time constant of the gain                      67 ns       78 ns
   Bench figure (4 ns at 0.5 ps)                          +0.694 dB   -0.560 dB
   Bench figure against the end                           -0.011 dB   -0.003 dB
   =====================================================  ==========  ==========

   The taps and base lines still rise for 30 to 50 ns after the presets, because the extrapolation falls short, and the servos then return the base lines to within 0.02 mV of rest with 60 to 100 ns. SETTLE_TAU is 20 ns: at slow_cold, where the drift is largest, 0.0466 dB of excursion still came after a drift of 0.00122 dB between half-windows, which gives 19.1 ns. The slowest time constant left (67 to 78 ns) does not show in a 2 ns record taken at 4 ns: 80 ns applied to slow_cold's drift would read 0.196 dB against the 0.047 dB that came, while 20 ns reads 0.005 dB at slow_hot against 0.015 dB. That 0.015 dB is the bench's uncertainty from the servos' return. The stage-3 base line is worth 0.029 dB per mV at slow_cold and 0.016 dB per mV at slow_hot, not the 0.05 dB assumed before. The sag limit stays at 0.2 mV.

   The same long runs of the final cells (attempt 41), from copies of the drive bench's slow_cold and slow_hot run folders of a CI run with RB and the MCR values of attempt 41 put in (the four-preset deck before the limiter's preset search, which below the limit leaves the limiter's output at rest), took 81 and 88 CPU minutes beside other runs:

   =====================================================  ==========  ==========
   Figure                                                 slow_cold   slow_hot
   =====================================================  ==========  ==========
   Gain change in the judged window (ends at 4 ns), 1 ps  +0.073 dB   -0.278 dB
   Gain change at 50 ns                                   +0.091 dB   -0.261 dB
   Gain change at the end (300 ns)                        +0.088 dB   -0.263 dB
   Largest excursion after the window                     +0.019 dB   +0.017 dB
   Stage-3 base line against rest, at 50 ns and the end   +0.077 and  +0.106 and
                                                          +0.008 mV   +0.022 mV
   Bench figure in the CI run (4 ns at 0.5 ps)            +0.089 dB   -0.264 dB
   Bench figure against the end                           +0.001 dB   -0.002 dB
   =====================================================  ==========  ==========

   The taps still rise by about 0.2 mV (stage 2) and 0.5 mV (stage 3) in the first 50 ns and the servos bring the base lines back to within 0.03 mV of rest by 300 ns. The bench's figure agrees with the end of the long runs within 0.002 dB, inside the 0.05 dB asked for and inside the 0.008 to 0.013 dB by which 1 ps reads more compression than 0.5 ps. The largest excursion, 0.019 dB, is of the size that SETTLE_TAU of 20 ns was set for, so it stays.

Boost loop gain
   The boost loop's gain L is taken from two settled drive runs, the second with MPS, which feeds the detector's subtraction into the mirror node, scaled by 1.1 (``-D detector_step=0.1``): a step of about 1 uA into det. The rest of the node's current (MPI, the clamp and the limiter) then changes by the pair's change less the step, and the pair answers that change through the boosted stages, so L = d_pair / (d_pair - d_step), from the window means of the detector pair's collector currents and MPS's drain current (scripts/boost_loop.py, tests in tests/test_boost_loop.py). ``make boost-loop`` (and ``make overdrive``) runs it at the 6 dBm drive and 6 dB beyond it, where the limiter holds stage 3 at its limit, at the five corners. The first runs set the scale once before the first analysis, and every reset of the deck restored MPS, so they measured no step (the measurement failed, as it must, on a step of 0.000 uA). The scale is now set after every reset.

   At the 6 dBm drive, with attempt 41's cells (``python3 scripts/overdrive.py --jobs 5 --corners --step-corners --loop-corners tt slow_cold slow_hot fast_cold fast_xcap --loop-raise-db 0``, the drive deck before the limiter's preset search was added, which below the limit leaves the limiter's output at rest; schematic with the extracted power stage):

   =========  ==============  ============  =============  ==========  =============  =========
   Corner     Gain change     I3 average    Pair current   Step        Pair change    L
   =========  ==============  ============  =============  ==========  =============  =========
   tt         -0.091 dB       57.10 mA      54.3 uA        1.144 uA    -0.341 uA      0.230
   slow_cold  +0.089 dB       59.34 mA      70.7 uA        0.713 uA    -0.284 uA      0.285
   slow_hot   -0.264 dB       59.64 mA      111.1 uA       1.461 uA    -0.552 uA      0.274
   fast_cold  -0.144 dB       55.60 mA      34.1 uA        0.939 uA    -0.160 uA      0.146
   fast_xcap  -0.036 dB       57.52 mA      39.8 uA        0.942 uA    -0.196 uA      0.172
   =========  ==============  ============  =============  ==========  =============  =========

   Every run passed the drive bench's drift checks. The loop gain is 0.15 to 0.29, below the 0.5 asked for, so the boost loop multiplies the detector's own gain by at most 1.4. The figures at the limit come from the overdrive runs below.

Overdrive
   ``make overdrive`` runs the drive bench's method 3 and 6 dB beyond the 6 dBm drive at the eight corners, a step from the 6 dBm drive to 6 dB beyond at tt and fast_cold (201 ns at 1 ps), and the boost loop's gain at the 6 dBm drive and 6 dB beyond at the five corners. A first set of runs, with the cells of attempt 38 and the MCR values before the last sizing (``python3 scripts/overdrive.py --jobs 6 --limit-ma 70 --loop-corners tt slow_cold slow_hot fast_cold fast_xcap --loop-raise-db 0 2``, a build folder outside the repository), settled at no level:

   =========  ==========  =========  ==============  ============  ==========  ==============  ==================================
   Corner     Beyond      Pout       Gain change     I3 average    vce_peak    vb3 off rest    Settled
   =========  ==========  =========  ==============  ============  ==========  ==============  ==================================
   tt         3 dB        10.59 dBm  +0.60 dB        72.9 mA       1.378 V     -0.28 mV        no, a base line 0.28 mV off rest
   tt         6 dB        11.07 dBm  -1.93 dB        64.0 mA       1.456 V     -12.6 mV        no, 7.4 dB still to come
   fast_cold  2 dB        9.11 dBm   +0.12 dB        62.6 mA       1.384 V     -0.11 mV        no, 0.07 dB still to come
   fast_cold  3 dB        10.67 dBm  +0.68 dB        70.9 mA       1.477 V     -0.21 mV        no, 0.11 dB still to come
   fast_cold  6 dB        11.70 dBm  -1.29 dB        68.1 mA       1.640 V     -14.0 mV        no, 11.9 dB still to come
   =========  ==========  =========  ==============  ============  ==========  ==============  ==================================

   The limiter's loop crosses over at 0.3 to 1.5 MHz, so its output moves only a few mV in an 8 ns preset run, and the presets of the taps and the mirror node alone do not bring it to its steady state. With MO held fully on (scratch decks, section "Stage-3 current limit") stage 3 averages 53.9 mA at tt and 57.4 mA at fast_cold 6 dB beyond, and with MO held off 94 and 147 mA, so the limiter has the reach to hold the limit.

   The drive deck now searches the limiter's output (MO's gate) in its preset runs as well: each run measures the comparator's input, the divided main-tail drop less the replica-tail drop, and the next preset comes from a bracket of outputs above and below the limit by false position, after steps down from rest of 0.35 V and then 0.1 V (benches/drive.sp; below the limit the output stays at rest, so the bench's own runs are unchanged but for holding that node). Levels beyond the drive take eight preset runs (``-D drive_passes=8``). 6 dB beyond the drive with attempt 41's cells (scratch copies of the bench's run folders, ``ngspice -D drive_raise_db=6 -D drive_passes=8 -b run.sp``, 26 and 33 CPU minutes beside other runs):

   =========  ==========  ==============  ============  ==========  ============================  ==========================
   Corner     Pout        Gain change     I3 average    vce_peak    vb2 and vb3 off rest          Settled
   =========  ==========  ==============  ============  ==========  ============================  ==========================
   tt         11.58 dBm   -1.41 dB        70.6 mA       1.465 V     +1.4 and +2.4 mV              no, 0.12 dB over the window
   fast_cold  12.09 dBm   -0.90 dB        71.8 mA       1.637 V     -4.0 and -6.3 mV              no, 0.17 dB over the window
   =========  ==========  ==============  ============  ==========  ============================  ==========================

   The search brings the stage-3 current to within about 1.3 to 3.5 mA of the limit (68.3 to 69.3 mA over the corners) and the base lines to within 6.3 mV of rest, against 12.6 and 14 mV without it, but it has not converged: the comparator's input still swung between +1.5 and -3.1 mV over the last three runs at tt, because the taps, preset from the previous run, keep rising while the output moves, so a bracket end found early stops being one. The peak Vce 6 dB beyond the drive at fast_cold, 1.637 V, is above the 1.6 V that the specification allows at the 6 dBm drive. The full ``make overdrive`` at the eight corners, the steps and the boost loop's gain at the limit were not run on this revision: they take about 600 CPU minutes, which did not fit beside the CI run (signoff/pending, overdrive_settled and boost_loop_limit).

Drive runs past the sign-off's time-out
   The first CI run of this revision (``bash .ci/run`` on a fresh clone), on an 8-core machine of 2.0 GHz cores, stopped the drive bench at tt, slow_cold and slow_hot after the sign-off's default 30 minutes. The tt run was in its last transient, after four preset runs, and fast_cold took 22 minutes in the same run. Beside two single-thread jobs on the same machine, the tt run took 18 minutes (``signoff sim signoff/pyrstag.toml drive --corner tt``, gain_delta_db -0.091 dB, schematic with the extracted power stage). A faster machine ran the whole CI in 35 minutes. The drive bench now has a 60-minute time-out, as the model bench has. The deck itself was not changed.

Bias and servo
--------------

MOS fingers wider than about 10 um
   A 40 um single-finger PMOS current source gave about a quarter of the current of four 10 um fingers in the kit's model. Every MOS is split into fingers of at most 5 um.

False operating point at cold corners
   With an ideal 8 mA source into the replica node, the operating point failed at the cold corners and ngspice's fallback transient left a latched state (replica saturated, base line at 1.07 V). The benches use the real PMOS source and a .nodeset on the base lines, replica nodes and op-amp inputs.

Loop crossover too high
   The first loop crossed at 73 MHz with a margin of -28 degrees. The plant gain is about 40 dB (replica transconductance times the replica-node resistance), and the 800 ohm and 20 pF replica-node network puts a pole near 5 MHz. The op-amp input pair is now degenerated, and a 7.8 kohm nulling resistor puts a zero on that pole. The least margin is 75.8 degrees at tt.

Slow tail at start-up
   The stage-3 current stayed 3% low 1.4 us after en rose, because the en switch in each mirror leg kicked the iref gate line, which carried about 100 pF and recovered with a 500 ns time constant. Smaller NMOS units (10/5 um) cut the line to about 23 pF.

Slow turn-off
   A 100 kohm hold resistor took about 550 ns to turn stage 3 off (the startup bench first read 3.4% of the on current 300 ns after en fell). The hold is now a switched 12 kohm and 8.6 kohm divider, connected only while en is low, and a PMOS switch ties each replica collector to its base line while en is low. Turn-off takes 37 to 76 ns at the five corners.

Replica current error across corners
   The first cut read -7.2% (slow_cold) to +4.1% (fast_cold) of stage-3 current against the fixed 48 mA (idle bench). A PMOS cascode alone left +5% at tt and +9% at fast_cold. Running pa_bias_ref alone showed the cause: the NMOS leg drains sat at 0.30 to 0.54 V against the iref diode's 0.30 to 0.36 V, and the output conductance is large even at L = 5 um. Each NMOS leg now has a cascode biased from a cascode diode stacked on the iref diode. The PMOS reference diode is 5.6% narrower than the output density, which centres the error left by the outputs' lower Vsd. The idle figure is now -1.3% to +1.8% at the five corners.

PMOS cascode and start-up
   A PMOS cascode with its gate derived from the replica node pinched during start-up, when the replica node rises to vddb. The gate line collapsed to about 0.2 V and the current overshot by 150%. The PMOS cascode was removed. Without it the forced current reads -5.3% at the crossing of vddb 1.14 V with vcc 0.945 V at -40 C (pa_bias_ref alone), against 0.4% with it.

Start-up time
   The first cut settled in 1077 ns at slow_cold and 1308 ns at slow_hot (scratch start-up deck), limited by a 190 ns op-amp release, a 0.3 V dip of the base line at release and a slow ramp of 1.2 V/us. The attempts were a replica diode pre-bias with 4 um switches (280 ns, but 60% overshoot at the fast corners), a filter on the mirror gate lines (509 ns, handover before the servo settled), a gradual switch-gate ramp (495 ns, pre-bias too weak), and a stepped release at about 150 ns and 400 ns with strong boost pairs (475 to 618 ns, 6 to 9% overshoot, but 38 degrees of loop margin at fast_cold, because the boost pairs added about 75 uS of small-signal transconductance). The boost pairs are now 1:100 in width, which restores at least 82 degrees of margin, and the startup figure is 542 to 797 ns at the five corners.

Replica source at the supply crossing
   With vcc at 0.945 V and vddb at 1.14 V the replica PMOS sources have only about 0.195 V. At slow_cold the idle bench read -4.9% of stage-3 current (-9.5% at mean - 3 sigma, 30 samples) and at ff, -40 C with the same supplies -3.0% (-7.8%). The cause is that the reference diode sat at its own Vsg, about 0.5 V, while the outputs had 0.2 to 0.4 V and left saturation at the slow corners. Mismatch takes about 4.5% at 3 sigma, so the mean error must stay within about -3.5 to +3% at the ten corner and supply cases of the icq_error row. Attempts, with the mean icq_error_pct of the idle bench (`signoff sim signoff/pyrstag.toml idle --corner C --at vdd=V --samples 0`, schematic):

   .. list-table::
      :header-rows: 1

      * - No.
        - Change
        - icq_error_pct, ten cases
      * - 1
        - servo holds the replica collector 50 mV below vcc (20 uA from two bias-diode units through a 2.5 kohm rsil at the op-amp's vcc input)
        - -2.55 (slow_cold, 0.945 V) to +5.18 (fast_cold, 0.855 V)
      * - 2
        - reference drains held at vcc by a PMOS follower whose gate is a diode from vcc at the same density, servo unchanged
        - +5.54 to +6.22, but +8.36 at slow_hot, 0.945 V
      * - 3
        - as 1 and 2 together
        - +7.33 to +10.57
      * - 4
        - as 2, with the level diode 1.5/40 of the follower width, so the reference drains sit about 20 mV under vcc
        - +3.95 to +5.71
      * - 5
        - as 4, with the reference diodes 4.8% wider (9.92 um and 19.8 um a unit)
        - -0.60 to +1.19
      * - 6
        - as 5, with the reference diodes 0.8% wider again (10.0 um and 19.95 um a unit), at the output current density
        - -1.32 to +0.47; -6.23 (slow_cold, 0.945 V) to +6.45% (fast_cold, 0.855 V) at mean +- 3 sigma, 30 samples

   The 50 mV shift of attempt 1 only moved the outputs further into saturation. Their Vsd still followed vcc against a fixed reference, which cost about 2% of current for every 90 mV of vcc, so the ten cases spanned 7.7%. A reference whose Vsd follows the outputs' cancels that whatever the headroom. Attempt 2 missed at slow_hot because the servo's systematic offset holds the replica collector 11 mV (tt) to 41 mV (slow_hot) below vcc, while the reference drain sat 5 mV above it. A denser level diode places the reference drain between those. The follower gate is taken from vcc and not from the replica node, so it cannot pinch when the replica node swings at start-up. With 30 mismatch samples attempt 5 read -5.54% (slow_cold, 0.945 V) to +7.19% (fast_cold, 0.855 V) at mean +- 3 sigma, with sigma 1.3 to 1.9%, so attempt 6 moves the centre down to share the margin. Each reference leg now runs at the output current density, against 5.6% narrower before. Attempt 6 is kept, and the servo holds the replica collector at vcc as before.

Current dip at the start-up hand-over
   At tt and the fast corners the stage-3 current reached 90% of its final value about 120 ns after en rose, then fell when the replicas were released from their diode connection about 400 ns after en. With the reference of the previous note, dip_pct read 89% (tt) and 72% (fast_cold) at vcc 0.945 V, and 46% and 23% at 0.855 V. At the slow corners the current stalled near 80% and fell to almost nothing at the same point (startup bench, schematic). The servo output stage was the cause. During the pre-bias the op-amp sees the replica node only 20 to 80 mV above vcc, inside the boost pairs' dead zone, and the degenerated input pair integrates that error at under 1 V/us. Its Miller node x therefore still sat near 1.09 V instead of 0.81 V (tt, vcc 0.945 V) at the hand-over. x then slewed 0.3 V in about 30 ns, and the 5.4 pF Miller capacitor pulled the base line down by 0.12 V. Attempts, from scratch copies of the startup deck at tt and slow_cold with vcc 0.945 V:

   .. list-table::
      :header-rows: 1

      * - No.
        - Change
        - Least stage-3 current after the hand-over
      * - 1
        - weak pull-up (0.5/10 um) and 0.15 pF on the switch gate line, for a slow release
        - 30 mA (tt), 17 mA (slow_cold), and the hand-over moved to 700 ns
      * - 2
        - no pre-bias, servos in charge from their release at 150 ns
        - the same kick at release took the base line from 0.58 to 0.47 V (tt), and the current then overshot by 15%
      * - 3
        - input-pair degeneration bypassed by a 1/4 um NMOS while the replicas are pre-biased
        - 10 mA (tt), x at 1.05 V at the hand-over
      * - 4
        - bypass 4/0.13 um (about 1 kohm)
        - 28.6 mA (tt), 19.9 mA (slow_cold)
      * - 5
        - as 4, hand-over about 520 ns after en (delay capacitor 56 um)
        - 42.9 mA (tt, a dip of 10.8%), 46.3 mA (slow_cold)
      * - 6
        - as 4, hand-over about 600 ns after en (delay capacitor 61 um)
        - 44.9 mA (tt), no dip below 90% at the ten cases

   Attempt 6 is kept. pa_bias_ref gives the servos a pre flag (high until swg rises), and each servo shorts its input-pair degeneration while it is high, so x reaches its operating point before the hand-over. The bypass is off in normal operation, and the least loop margin moved by less than 3 degrees. At the ten cases the startup bench now reads 410 ns (tt, vcc 0.855 V) to 750 ns (fast_xcap), with dip_pct 0 and at most 8.8% overshoot, and the least loop margin is 82.4 degrees (slow_hot, vcc 0.855 V). At slow_cold with vcc 0.945 V the start-up takes 459 ns, against 974 ns before. The startup bench now also prints dip_pct, the deepest fall below 90% of the final current after it is first reached.

Start-up at the crossings
   The turn-on was not monotonic at three crossings that CI does not run (section Crossings). dip_pct read 62.0% with ff at 85 C, vcc 0.945 V and vddb 1.14 V, 15.0% with ff at -40 C and the same supplies, and 11.3% and 12.4% with ss MOS, HBT wcs and bcs passives at 85 C at the two ends of vcc (startup bench, schematic). In both cases the servo's Miller node x was far from its operating point when the output stage had to take over. With ff at 85 C the base line sits 108 mV under vcc, and the replica switch, carrying 176 uA, holds the replica node only 71 mV above it. The op-amp therefore sees its input 37 mV low through the whole pre-bias, keeps the output PMOS off, and leaves x near 1.03 V against 0.85 V in operation. When the switches open, the base line loses those 176 uA until x has slewed 0.2 V, and it falls by 72 mV. At the ss crossing the weak point is the op-amp's release about 120 ns after en. x starts at vddb and must fall about 0.45 V before the output PMOS conducts, while the 100 uA output sink is already on and the replica source has only about 0.14 V, so the base line sags. Attempts, from scratch copies of the startup deck with the changed cells (schematic), judged at the ff 85 C crossing and at the ss crossing with vcc 0.855 V unless noted:

   .. list-table::
      :header-rows: 1

      * - No.
        - Change
        - dip_pct, and the lowest later current as a share of the final one
      * - 1
        - replica switch gates ramped from the servo release (1 uA from a copy of the stage-3 mirror into 0.5, 1.0 or 1.5 pF) in place of swg
        - ff 85 C 23.1%, 0 and 0; ss 38.2%, 22.0% and 16.5%, because the switches weaken while x is still slewing from its release
      * - 2
        - as 1 with 16 um switches (0.5, 0.7 and 1.5 pF)
        - ff 85 C 21.0%, 13.2% and 15.9%; ss 21.7%, 13.0% and 0. The slowest ramp had not ended when pre fell
      * - 3
        - 16 um switches, gated by swg as before
        - ss 0, ff 85 C 81.3%
      * - 4
        - x clamped while pre is high, at about 100 uA in the output PMOS (1 uA into 5 um reference diodes)
        - ff 85 C 11.8%, ss 10.4%
      * - 5
        - as 4, at about 200 uA
        - 0 at the four crossing runs and at nine locked cases. At fast_xcap with vcc 0.855 V the transient stopped at 1.12 us (timestep too small), and the overshoot rose to 10.8% (fast_cold, 0.855 V)
      * - 6
        - as 4, at about 150 uA, with the clamp's sink limited to 30 uA
        - 0 at the four crossing runs, but the current fell back to 91.0% (ss, 0.945 V, at release) and 92.9% (ff 85 C, at the hand-over)
      * - 7
        - as 6 with 0.5 pF on the clamp's gate line, for a gradual engagement
        - ss 11.0%
      * - 8
        - as 6 with the switch ramp of attempt 1 (1.0 pF)
        - ss 17.4%
      * - 9
        - as 6 with 3 uA into 10 um reference diodes, so that the clamp engages about 15 ns after release
        - 0 at the four crossing runs; 98.2% (ss, 0.945 V, now at the hand-over) and 92.1% (ff 85 C)
      * - 10
        - as 9 with 4 uA, a current-starved swg edge (0.1 and 0.3 pF) and a high-threshold inverter for pre
        - 0, but settle_ns up to 952 ns (ff 85 C) and 12.8% overshoot (ff -40 C)
      * - 11
        - as 9 with 4 uA and a slow clamp release (0.3/4 um pull-up)
        - 0, 94.9% (ff 85 C), but 12.9% overshoot (ff -40 C)
      * - 12
        - as 9 with pre falling a few ns after the switches open (0.5/1 um pull-down and 0.1 pF on pre), with 3, 3.5 and 4 uA
        - 0 at the fourteen cases; 93.1%, 94.4% and 95.0% (ff 85 C), with 5.3%, 7.6% and 9.8% overshoot (ff -40 C)

   Attempt 12 with 3.5 uA is kept. While pre and en are high, MXC in each servo holds x no higher than a level set by two diode-connected PMOS (MKA, MKB) with 3.5 uA from the servo's bias line. The reference diode is 1/48 of the output PMOS, which then carries about 150 uA at the ff 85 C crossing, against the 178 uA that it supplies there after the hand-over. The output stage therefore conducts from release to hand-over whichever side of vcc the base line sits. Where the op-amp drives x lower, the clamp does nothing. Its sink passes at most 30 uA, more than the 20 uA that the mirror can push into x, and the clamp lets go when pre falls. Without the delay on pre, the clamp and the degeneration bypass let go while the replica node was still 100 mV under vcc, and the op-amp lifted x by 9 mV at that instant (attempt 9 with 4 uA). With 3 uA the delay raised the lowest current at the ff 85 C hand-over from 92.1% (attempt 9) to 93.1% of the final value. The switches are unchanged, and the off-state current moved by at most 0.7 uA.

   At the ten locked cases the startup bench now reads settle_ns 122 ns (fast_xcap, vcc 0.945 V) to 751 ns (fast_xcap, vcc 0.855 V), with dip_pct 0 and an off-state current of at most 22.8 uA (slow_hot, vcc 0.945 V). The overshoot is 4.2% to 10.0% (fast_cold, vcc 0.855 V), against 1.3% to 8.7% before, because the clamp speeds the release where the op-amp drives x down in any case. The least loop margin is 81.9 degrees (slow_hot, vcc 0.855 V), as before. The clamp is off in operation, and the idle bench reads the same figures as before it: a nominal icq_error of -1.37% (slow_cold, vcc 0.945 V) to +0.42% (fast_cold, vcc 0.855 V) at the ten cases. With 30 mismatch samples at those two cases it reads -5.43% to +2.85% and -3.84% to +4.78% at mean +- 3 sigma (`signoff sim signoff/pyrstag.toml idle --corner C --at vdd=V --samples 30`). The previous revision read -5.71% to +3.65% at slow_cold with the same command and the same nominal figure, so the change comes from the mismatch draws of the added devices.

Loop bench and the top level
   The loop bench wired the chain itself and copied the top level's wire loads, and it had left out the wire loads of the RF nets. The chain, pa_bias_ref and the wire loads are now the subcircuit pyrstag_core, and pyrstag is that subcircuit with the three servos. The loop bench and the bench fixture both instantiate pyrstag_core and the three servos. The fixture names the servo nets as the top level's hierarchy would (xdut.rep1 and so on), so the benches' probes are unchanged. sparam, idle and drive at tt gave exactly the figures of the unsplit netlist, and the least tt loop margin moved from 95.480 to 95.475 degrees with the added RF wire loads (loop bench, tt, vcc 0.945 V).

Crossings
---------

The bias benches were run once, outside CI, at crossings of the specification's ranges that the locked corners do not hold. Every figure is from the schematic. The idle figures are the nominal icq_error_pct and, where 30 mismatch samples were run, the worst of mean +- 3 sigma. Start-up figures are settle_ns and dip_pct of the startup bench, and the loop figure is the least phase margin of the three servos.

The corner slow_xpass_hot (ss MOS, HBT wcs, resistors and capacitors bcs, 85 C, vddb 1.14 V) is not in the locked limits. It is run from the repository's root with a scratch configuration outside the repository that includes signoff/pyrstag.toml and adds only that corner (`signoff sim /work/scratch/bias.toml BENCH --corner slow_xpass_hot` for the idle rows, `/work/scratch_startup/xpass.toml` in place of it for the start-up and loop rows of this revision).

Every start-up and loop row, and the 30-sample idle row at ss, -40 C, are from the revision that clamps x during the pre-bias (section "Bias and servo", note "Start-up at the crossings"). The other idle rows are from an earlier revision. The clamp is off in operation: with the servo of the revision before it, the loop bench read 89.30 degrees at the ff 85 C crossing with vcc 0.945 V and 96.92 degrees at slow_cold with vcc 0.945 V, against 89.30 and 96.93 degrees now, and the idle bench read the same -1.370% at slow_cold with vcc 0.945 V.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Command (`signoff sim` with these arguments)
     - Figure
   * - ff, bcs, 85 C, vcc 0.855 V, vddb 1.14 V
     - `signoff/pyrstag.toml idle --corner fast_cold --at temp=85 --at vdd=0.855 --at vddb=1.14 --samples 0`
     - icq_error -0.08%, pdc 73.6 mW
   * -
     - `signoff/pyrstag.toml loop --corner fast_cold --at temp=85 --at vdd=0.855 --at vddb=1.14 --samples 0`
     - 92.2 deg
   * -
     - `signoff/pyrstag.toml startup --corner fast_cold --at temp=85 --at vdd=0.855 --at vddb=1.14 --samples 0`
     - 375 ns, dip 0, overshoot 13.0%
   * - ss, wcs, -40 C, vcc 0.945 V, vddb 1.14 V
     - `signoff/pyrstag.toml idle --corner slow_cold --at vdd=0.945 --samples 30`
     - icq_error -1.37%, -5.43% to +2.85% at 3 sigma
   * -
     - `signoff/pyrstag.toml loop --corner slow_cold --at vdd=0.945 --samples 0`
     - 96.9 deg
   * -
     - `signoff/pyrstag.toml startup --corner slow_cold --at vdd=0.945 --samples 0`
     - 685 ns, dip 0
   * - ss, wcs, 85 C, vcc 0.945 V, vddb 1.14 V
     - `signoff/pyrstag.toml idle --corner slow_hot --at vdd=0.945 --samples 30`
     - icq_error -0.21%, -3.94% to +3.74% at 3 sigma
   * -
     - `signoff/pyrstag.toml loop --corner slow_hot --at vdd=0.945 --samples 0`
     - 82.2 deg
   * -
     - `signoff/pyrstag.toml startup --corner slow_hot --at vdd=0.945 --samples 0`
     - 310 ns, dip 0
   * - ff, bcs, -40 C, vcc 0.945 V, vddb 1.14 V
     - `signoff/pyrstag.toml idle --corner fast_cold --at vdd=0.945 --at vddb=1.14 --samples 30`
     - icq_error -0.90%, -6.18% to +4.87% at 3 sigma
   * -
     - `signoff/pyrstag.toml loop --corner fast_cold --at vdd=0.945 --at vddb=1.14 --samples 0`
     - 103.1 deg
   * -
     - `signoff/pyrstag.toml startup --corner fast_cold --at vdd=0.945 --at vddb=1.14 --samples 0`
     - 541 ns, dip 0, overshoot 7.6%
   * - ff, bcs, 85 C, vcc 0.945 V, vddb 1.14 V
     - `signoff/pyrstag.toml idle --corner fast_cold --at temp=85 --at vdd=0.945 --at vddb=1.14 --samples 30`
     - icq_error -0.03%, -4.67% to +4.92% at 3 sigma
   * -
     - `signoff/pyrstag.toml loop --corner fast_cold --at temp=85 --at vdd=0.945 --at vddb=1.14 --samples 0`
     - 89.3 deg
   * -
     - `signoff/pyrstag.toml startup --corner fast_cold --at temp=85 --at vdd=0.945 --at vddb=1.14 --samples 0`
     - 561 ns, dip 0, overshoot 16.0%
   * - ss MOS with bcs passives, 85 C, vcc 0.855 V
     - `/work/scratch/bias.toml idle --corner slow_xpass_hot --at vdd=0.855 --samples 0`
     - icq_error -1.00%, pdc 73.3 mW
   * - ss MOS with bcs passives, 85 C, vcc 0.945 V
     - `/work/scratch/bias.toml idle --corner slow_xpass_hot --at vdd=0.945 --samples 0`
     - icq_error -0.60%, pdc 79.5 mW
   * - ss MOS with bcs passives, 85 C, both ends of vcc
     - `/work/scratch_startup/xpass.toml loop --corner slow_xpass_hot --samples 0`
     - 82.3 deg (0.855 V), 81.2 deg (0.945 V)
   * -
     - `/work/scratch_startup/xpass.toml startup --corner slow_xpass_hot --at vdd=0.855,0.945 --samples 0`
     - 410 ns, dip 0, overshoot 12.7% (0.855 V); 386 ns, dip 0 (0.945 V)

Every row of the specification holds at these crossings, and the start-up is monotonic at every one of them once the current first reaches 90% of its final value (dip_pct 0).

The startup bench was also run at four more crossings with the clamped servo, each once (`signoff sim signoff/pyrstag.toml startup` with these arguments and `--samples 0`). The revision before it dipped at the ff 85 C crossing with vddb 1.26 V.

.. list-table::
   :header-rows: 1

   * - Arguments
     - Figure
   * - `--corner tt --at temp=85 --at vdd=0.945 --at vddb=1.14`
     - 375 ns, dip 0, overshoot 6.1%
   * - `--corner tt --at vdd=0.855,0.945 --at vddb=1.14`
     - 613 ns, dip 0, overshoot 8.2% (0.855 V); 141 ns, dip 0, overshoot 4.6% (0.945 V)
   * - `--corner fast_cold --at temp=85 --at vdd=0.855,0.945`
     - 365 ns, dip 0, overshoot 14.9% (0.855 V); 618 ns, dip 0, overshoot 17.3% (0.945 V), against dip 31.2% and overshoot 17.2% before
   * - `--corner slow_hot --at vddb=1.26 --at vdd=0.855,0.945`
     - 474 ns, dip 0, overshoot 9.8% (0.855 V); 382 ns, dip 0, overshoot 5.1% (0.945 V)

The stage cells and the MCRs were run once at the two crossings that bear on them, with the extracted power stage (sparam, stability and drive benches, sized MCRs as committed). The ss crossing uses a scratch configuration outside the repository that includes signoff/pyrstag.toml and adds the corner slow_xpass_hot.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Command (`signoff sim` with these arguments, bench B)
     - Figures
   * - ss MOS and HBT wcs with bcs passives, 85 C, vcc 0.855 V, vddb 1.14 V
     - `/work/scratch/main_x.toml B --corner slow_xpass_hot --samples 0`
     - S21 at least 18.39 dB, ripple 1.56 dB, mu at least 1.042, gain_delta_db -1.79 dB, vce_peak 1.14 V (cells before the drive detector); with the detector and the steady-state drive bench gain_delta_db -1.23 dB, vce_peak 1.13 V (`/work/scratch/xpass.toml drive --corner slow_xpass_hot --samples 0`)
   * - ff, bcs, 85 C, vcc 0.855 V, vddb 1.14 V
     - `signoff/pyrstag.toml B --corner fast_cold --at temp=85 --at vdd=0.855 --at vddb=1.14 --samples 0`
     - S21 at least 24.51 dB, ripple 1.42 dB, mu at least 1.035, gain_delta_db -1.19 dB, vce_peak 1.14 V (cells before the drive detector); with the detector and the steady-state drive bench gain_delta_db -0.58 dB, vce_peak 1.16 V

With the cells before the drive detector, every row held there but gain_change, which missed as it did at the locked corners (see "Gain change at the 6 dBm drive"). The drive bench was run again at both crossings with the detector. The fast, hot, low-supply crossing now meets the row, but the ss crossing with bcs passives misses it at -1.23 dB, against -0.56 dB at slow_hot. There the centre-tap feeds sit at their low resistance, so each uA of boost lifts the bases less, while the slow PMOS mirror delivers less current and the HBTs hold their averages as hard as at slow_hot. This reading of the cause was not checked by a separate run then. The crossing is now a locked corner judged by gain_change_crossing, and the studies in "Boost law across the specification's ranges" found the soft clamp and stage 1's own compression to be the larger causes. The start-up crossings above were run with the cells before the detector, whose bias stays off at idle.

Start-up at the ff and ss MOS crossings
   The stage-3 current fell to 38% of its final value at the hand-over with ff at 85 C, vcc 0.945 V and vddb 1.14 V, and by 15.0% with ff at -40 C at the same supplies. With ss MOS and bcs passives at 85 C it dipped by 11 to 12% after the op-amps' release. Each servo now clamps its Miller node during the pre-bias, and the turn-on is monotonic at all three (section "Bias and servo", note "Start-up at the crossings").

Power stage layout
------------------

pa_stage3 is drawn by layout/pa_stage3.tcl, a Magic script that ``make layout`` runs to write build/layout/pa_stage3.gds. Each side is a block of 7 by 8 npn13G2 cells from the kit's sg13g2_pr.gds, abutted at 6.7 by 7.11 um. The middle column holds the side's 8 replica units, so the replica shares the centroid of the 48 main units. The N block is the P block turned by 180 degrees about the centre of the stage, with 24 um between the blocks, so the collector bus of one side and the base bus of the other end at the same edge of the gap, where CNP and CNN join them with short leads. Every other column is mirrored, so that neighbouring main columns share one collector strap or one base strap on their common edge, and an emitter strap in each column lies between its collector and base straps. The sizes of all resistors and capacitors are variables at the top of the script.

.. figure:: pa_stage3_layout.png

   pa_stage3 as drawn, 542.5 by 223.5 um (``make layout-picture``). CBM lies on the left, CCM and CDEC on the right, RDEC and RREP along the bottom. The P feedback network wraps the top left corner of the P block and the N network, its turned copy, the bottom right corner of the N block.

=================  ======================================================================
Net                Drawn as
=================  ======================================================================
outp, outn         1.6 um metal3 to metal5 collector straps, shared ones 3 um above the top row, to a topmetal2 bus, 8 by 57 um
basep, basen       0.8 um metal3/4 base straps to a topmetal2 bus on the opposite side
fbp, fbn           bottom plate of CFP (CFN), a metal5 feed to the corner of the feedback arms
tail               topmetal2 stripe on every row across both blocks, joined by a spine over RTAIL
rtail              topmetal1 down each replica column, along the channel to a spine beside RRT
rep, rbase         metal2 channels beside the blocks and a metal3 bundle in the gap
cmid               topmetal2 from the far heads of RSP and RSN to CCM
gnd                topmetal1 plate on the RTAIL gnd head, with a topmetal1 crossing from RRT, on down to a topmetal2 bar
=================  ======================================================================

Common-mode feedback
   CFP sits just above the P collector bus, with its top plate strapped straight down onto the bus. Its bottom plate (fbp) runs on metal5 to a corner beside the P block, from which the two arms leave at right angles: RFPP straight down the west side of the block and RFPN straight along the top to the N base bus. Each far head is joined to its base bus by a topmetal2 strap of 39.5 um, RFPP's eastwards to the west end of the P base bus and RFPN's downwards onto the N base bus. The two arms are therefore mirror images about the diagonal through the corner, and the metal5 feed reaches the corner along that diagonal. CFN, RFNN and RFNP are the turned copy. Every feedback resistor is one straight 113.565 um rsil, so LVS sees the schematic's size exactly.

   The snubbers are 113.565 um long as well and are turned to lie along the block. RSP leaves the west end of the P collector bus on a topmetal2 lead and runs along the top above RFPN, and RSN leaves the east end of the N collector bus on the turned copy of that lead and runs east below the N block. Both far heads join CCM on topmetal2. The feedback columns take the room beside the blocks, so CBM moved 40 um further west, CCM 50 um and CDEC 60 um further east, and the cell grew from 442.5 to 542.5 um in width.

The drawn stage passes the kit's DRC deck and matches its schematic, and the extracted stage meets stage3_mu at every corner (stability bench on pa_stage3 alone, ``signoff run signoff/pyrstag_stage3.toml``, SIGNOFF PASS in 39 s, with 86 s of CPU time). The schematic columns come from the same bench with ``signoff sim signoff/pyrstag_stage3.toml stability --corner C --samples 0 --schematic``. Every mu figure below is the least of the differential and common-mode mu, which is differential and at 60 GHz at every corner for the extracted stage.

=========  =============  =============  =========================  =========================
Corner     mu, extracted  mu, schematic  gmax_dm 28 GHz, extracted  gmax_dm 28 GHz, schematic
=========  =============  =============  =========================  =========================
tt         1.039          1.072          27.0 dB                    29.3 dB
slow_cold  1.039          1.067          26.9 dB                    29.0 dB
slow_hot   1.036          1.082          21.5 dB                    23.7 dB
fast_cold  1.041          1.059          32.5 dB                    34.6 dB
fast_xcap  1.027          1.054          35.9 dB                    37.9 dB
=========  =============  =============  =========================  =========================

The extraction (Magic, capacitance only, the netlist that the run above simulates, also written alone by ``signoff extract signoff/pyrstag_stage3.toml pa_stage3``) adds the wiring capacitances below, each the sum over the capacitors between the two nets in build/extracted/pa_stage3.spice. The P side loses part of its base capacitance to gnd to rbase and rtail, because the replica bundle in the gap runs along the P base bus and the N side has no copy of it. The sum of the base's capacitance to gnd, rbase and rtail is 80.4 fF on the P side and 81.2 fF on the N side.

=====================================  ========  ========
Wiring capacitance                     P side    N side
=====================================  ========  ========
collector to own base                  3.17 fF   3.17 fF
collector to opposite base             1.12 fF   1.10 fF
collector to tail                      48.9 fF   49.4 fF
base to tail                           34.4 fF   33.4 fF
collector to gnd                       75.3 fF   77.3 fF
base to gnd                            67.4 fF   71.5 fF
base to rbase                          8.14 fF   6.35 fF
collector to rep                       10.9 fF   10.9 fF
fbp, fbn to gnd                        20.1 fF   20.2 fF
fbp, fbn to own collector (wiring)     3.53 fF   3.53 fF
=====================================  ========  ========

The feedback arms differ only in what couples to their resistor bodies. RFPN sees 0.48 fF from fbp, mostly from the bottom plate of CFP 2.1 um below it, and 0.31 fF from outp, where the RSP lead crosses it. RFPP sees 0.24 fF from fbp and none from outp, and each arm sees 0.24 fF from its own base. The extracted netlist keeps each rsil body as a floating node, so these couplings reach the circuit only in series with the body's 30 fF to gnd. On silicon the difference of about 0.55 fF is spread along a 400 ohm arm, 0.1 mS at 28 GHz against the branch's 2.5 mS, and only part of it bypasses the arm. You can widen the gap between CFP and RFPN by lengthening the corner's reach, which costs 2 um of base strap on each arm for every um of gap.

Against the schematic the extraction lowers the least mu by 0.018 to 0.046 and gmax_dm at 28 GHz by 2.0 to 2.3 dB. Every bench of the whole amplifier now simulates this extracted stage, the top level carries no stage-3 wire-load estimates, and the MCRs are sized from the extracted stage's Y parameters (``make mcr``). The extracted stage presents 125 fF and 35.5 ohm at each input and 239 fF and 123 ohm at each output (parallel equivalents at 28.5 and 27 GHz, stage Y deck), against 108 fF and 41.4 ohm at the input and 158 fF and 128 ohm at the output for the schematic cell, whose MCR4 lost 0.92 to 1.01 dB. The output MCR with its balun therefore loses 1.23 to 1.42 dB in band (drive bench, balun_loss_db, five corners), more than the 1 dB that the plan allows it, and stage 3 swings 0.92 of its bias at the 6 dBm drive (sizing prediction). The least S21 is 20.14 dB (slow_hot) and gain_delta_db reads -0.89 to -1.70 dB (one `signoff run signoff/pyrstag.toml`, schematic with the extracted power stage).

What the extraction leaves out
   Magic extracts capacitance only. The estimates below take the kit's typical sheet resistances (88 mOhm/sq for metal2 to metal5, 18 for topmetal1, 11 for topmetal2), 9 Ohm a cut for via1 to via4, 2.2 Ohm for topvia1 and 1.1 Ohm for topvia2, and lumped partial inductances of the straps and bars.

   ==============================  ==================  ===================  =============================================
   Path                            Resistance          Inductance           Effect
   ==============================  ==================  ===================  =============================================
   emitter stack of a main unit    1.8 Ohm             (small)              0.9 mV at 0.5 mA, 0.038 Ohm a side
   tail stripes to the spine       0.007 Ohm a side    about 5 pH a side    0.9 Ohm at 28 GHz against 1/gm of 1.1 Ohm
   collector straps and bus        0.21 Ohm a side     25 to 30 pH a side   about 0.07 dB of loss; retunes MCR4
   base straps and bus             0.40 Ohm a side     25 to 30 pH a side   small beside RBSP; retunes MCR3
   feedback base straps            0.2 Ohm an arm      about 40 pH an arm   equal on every arm, beside 400 Ohm
   ==============================  ==================  ===================  =============================================

   The main units see a mean drop of 1.3 mV from their emitters to RTAIL (0.9 mV in each unit's via stack, 0.2 mV along the stripes and 0.2 mV down the spine at 48 mA). The replica units see 2.9 mV to RRT (0.6 mV in their via stacks, 0.7 mV down the topmetal1 column strap, 0.5 to 0.8 mV along the channel, 0.4 to 0.8 mV along the spine in the gap, and 0.3 mV across to the shared gnd head). The replica emitters therefore sit about 1.6 mV above the main ones, and the servo raises the main current by about 2.5% (1.55% a mV, from Vt plus the 38 mV RTAIL drop). The emitter inductance of about 5 pH a side is the largest omission: at 28 GHz it is close to 1/gm of a side, so it lowers the stage gain and adds several ohms to the input resistance of each side. You must confirm it with an RL or EM extraction of the tail bar before the MCRs are sized from this stage.

Collector and base straps side by side
   The first layout ran the collector strap of one column 0.6 um from the base strap of the next. The extraction gave 57 fF from each collector to its own base, about 0.6 of the transistors' Cbc, so CNP and CNN no longer neutralized it and gmax_dm at 28 GHz fell from 26.3 dB (schematic) to 17.6 dB (extracted, tt, stability bench on pa_stage3). Mirroring every other column brought the coupling to 22 fF, and the emitter strap between the collector and base straps of each column to 8.5 fF, with gmax_dm at 23.2 dB. The emitter strap added about 50 fF from each collector and base to the tail.

Emitter straps beside the collector and base straps
   Each column still carried its own collector and base straps, 0.55 um from an emitter strap of metal3 to metal5 along the whole column, and each unit reached its straps on metal2 under that emitter strap. The extraction gave about 100 fF from each collector and each base to the tail, against the transistors' own 7 fF. A trial extraction without the topmetal2 tail stripes still gave about 100 fF from each collector to the emitter straps, so the stripes over the straps were not the cause.

   Neighbouring main columns now share one strap on their common edge, 1.6 um wide for the collectors and 0.8 um for the bases, which carry only base current. These straps lie 1.65 um (collector) and 2.05 um (base) from the emitter straps. The two straps beside the replica column keep 0.6 um from its own straps, now 1 um wide, and lie 1.15 um and 1.35 um from their emitter straps. Only metal3 of the emitter strap runs the whole column, as the shield between collector and base, and metal4 and metal5 are a 4.8 um pad under each unit's topmetal1. Collector and base reach their straps on metal1, which is only 0.45 um tall under the emitter strap, and go up at the strap.

   A shared collector strap carries two columns' current, up to 8 mA at its top end when idle and more under drive. The SG13G2 Process Specification (Rev. 1.2, section 2.15, Maximum Current Densities, 11 years at 105 C) allows 2 mA/um in each of Metal3, Metal4 and Metal5 above 0.3 um of width (JMAXM3 to JMAXM5), 0.4 mA for each Via3 and Via4 and 1.4 mA for each TopVia1. On metal3 and metal4 alone the 1.6 um straps carried about 2.5 mA/um in each layer, 25% over. The collector straps of the main columns now take metal5 as well, 1.7 mA/um in each of three layers at idle and about 1.8 mA/um at the 6 dBm drive, where the stage-3 current rises to about 51 mA (the model's current law at tt), which adds 8.7 fF from each collector to the tail (metal5 beside the emitter pads) and 6 fF to gnd, and raises the stage's output capacitance from 231 to 239 fF. The MCRs were sized again from it (``make mcr``). Each strap end reaches the collector bus through 75 Via4, 21 TopVia1 and 2 TopVia2 (counted in build/layout/pa_stage3.gds with KLayout, P side), which allow 30, 29 and 20 mA against the strap's 8.6 mA at the drive.

   The figures come from ``signoff extract signoff/pyrstag_stage3.toml pa_stage3`` (extracted layout), each the sum over the capacitors between the two nets.

   ==============================  ==================  ==================
   Wiring capacitance              before, P / N       after, P / N
   ==============================  ==================  ==================
   collector to tail               102.4 / 102.4 fF    39.9 / 39.9 fF
   base to tail                    100.7 / 100.5 fF    33.6 / 33.4 fF
   collector to gnd                65.5 / 67.9 fF      69.0 / 71.3 fF
   base to gnd                     64.3 / 68.2 fF      67.7 / 71.3 fF
   collector to own base           8.48 / 8.48 fF      2.97 / 2.97 fF
   collector to opposite base      1.11 / 1.10 fF      1.12 / 1.10 fF
   ==============================  ==================  ==================

   The steps, as collector to tail, base to tail and collector to own base on the P side: the shared straps alone gave 60.5, 53.8 and 6.1 fF. Metal1 instead of metal2 under the emitter strap gave 47.1, 40.3 and 3.3 fF, only metal3 along the column 41.2, 35.2 and 5.3 fF, and the thin metal1 37.7, 31.7 and 3.9 fF. The pads then grew from 3.4 to 4.8 um for more via cuts, which gave the figures above. Leaving out the emitter strap between the units gave 35.8 and 30.5 fF to the tail but 8.8 fF from collector to own base, so the metal3 shield stays. The metal1 runs add 3 to 4 fF to gnd. With the stage extracted again, the least mu rose from 1.026 to 1.030 and gmax_dm at 28 GHz by 2.1 to 2.6 dB at the five corners. The fewer and narrower straps raise the estimated strap resistance to 0.21 Ohm a side for the collectors and 0.40 Ohm for the bases.

Decoupling capacitors above the MIM area limit
   CDEC and CBM are 115.4 um squares in the schematic, 13,321 um2, and MIM.g allows 5625 um2 for one device. Each is drawn as four 57.7 um squares in parallel, which LVS adds up.

Thin tail, rtail and gnd routes
   The first layout carried the tail on topmetal1, rtail on 1 um metal2 and metal3 lines and gnd on a 3 um metal3/4 lane. The estimate was 70 mV along the gnd lane at 56 mA and about 40 mV along the rtail lines of the N replica at 4 mA, against the 1 to 2 mV that moves the stage current by 1.5 to 3%. The tail is now on topmetal2, rtail and gnd on topmetal1, and RRT lies beside RTAIL on the same gnd head, which carries the gnd port.

Emitter via stacks
   Each main unit first had a stack of 1.6 by 1.3 um via arrays up to the tail bar, 3.4 to 4.5 Ohm in series with its emitter, or 0.07 to 0.09 Ohm a side (0.5 to 0.8 dB of gain). The emitter straps then got metal3 to metal5 with via3 and via4 along the whole column, and the topvia arrays became 3.2 um tall, which gave 1.6 Ohm a unit. Since metal4 and metal5 became a pad under each unit (see below), each unit has 30 via3 and 30 via4 cuts of its own instead of about 45 along the strap, and the stack is about 1.8 Ohm.

Topvia2 stacks narrower than 1.9 um
   Magic writes no topvia2 cut into a via region under 1.9 um, so narrow stacks left the RBN lead and the RTAIL tail head open in LVS. Every stack up to topmetal2 is now at least 2.1 um wide.

Snubber stacks against the resistor heads
   The first drawing of the long snubbers put the via stack 0.3 um beyond the far head of each, and the kit's deck found four M2.b notches between stack and head. The RSP stack also came 1.5 um from the topmetal1 of the bmid stack above it (TM1.b, 1.64 um). The stacks now start 1 um beyond the heads, and RSP lies 1 um lower.

Resistor heads and straps at the driven current
   RTAIL was 40 um wide, with 117 contacts and 97 via1 cuts on each head, and RRT 6.667 um wide, with 19 and 16. At idle a contact carried 0.41 mA on RTAIL and 0.42 mA on RRT, and a via1 cut 0.49 and 0.50 mA, against the 0.3 mA and 0.4 mA that the SG13G2 Process Specification (Rev. 1.2, section 2.15, Maximum Current Densities) allows. The stage current rises from 48 mA at idle to 56 to 60 mA at the 6 dBm drive, while RRT keeps the replica's 8 mA. A head has the kit cell's single row of cuts, so only the width can raise the count, and every figure below is checked at 60 mA.

   RTAIL is now 72 by 6.95 um and RRT 12 by 6.95 um. With the same length and a sixth of the width, the two keep their ratio at every corner, because the head resistance and the body scale alike. The kit's model gives 0.8005 and 4.7975 ohm at tt (one operating point of a scratch deck), a ratio of 5.99, against 0.8000 and 4.7952 ohm before. RTAIL fills the gap from under CNN up to 0.27 um below the N rep line. Each head has its via stack straight over it. Under the bottom plate of CNN the tail stack keeps to metal2 and metal3, and its topmetal1 stops 1.74 um short of the N rtail channel. RRT lies west of RTAIL at the centre of the blocks, so both replica halves see the same run of rtail, and its gnd head crosses RTAIL on a 12.3 um topmetal1 strap into the gnd plate. The tail stack leaves a 16 um gap in its topmetal1 and topvias under that crossing. There the head's current runs along metal2 to metal5, and the 3.95 um topmetal2 spine carries the current of the two stripes above the gap. The plate meets the gnd bar on 18 topvia2 cuts, against 4 before, which allowed only 40 mA.

   .. list-table::
      :header-rows: 1

      * - No.
        - Change
        - Effect (``signoff extract signoff/pyrstag_stage3.toml pa_stage3``)
      * - 1
        - gnd stack 2.6 um wide, 0.45 um from the N block's base strap over 57 um; tail stack up to metal4 under CNN
        - basen to gnd 81.6 fF against 71.3 fF, basep to tail 34.9 fF against 33.6 fF
      * - 2
        - gnd stack 1.2 um wide, 2.4 um from that strap; tail stack up to metal3 under CNN
        - basen to gnd 71.5 fF, basep to tail 34.4 fF; the base capacitance of the two sides, tail included, differs by 0.2 fF as before

   Attempt 2 is kept. The shared collector straps carried 16 units' current on 1.6 um at their top end, 8 mA at idle, 9.3 mA at 56 mA and 10 mA at 60 mA, which is 1.67, 1.94 and 2.08 mA/um in each of metal3 to metal5. Each shared strap now widens to 3 um from the top unit's collector via up to the stack onto the bus. There the emitter straps of both columns stay 0.95 um away, and inside the block a strap carries at most 14 units' current. The wider ends add 0.55 fF to each collector (0.3 fF to tail, 0.2 fF to gnd, extraction with and without them). With the redrawn resistors as well, the sum of the capacitors on outp rises from 146.5 to 147.1 fF and on outn from 147.2 to 148.0 fF. A topmetal1 layer on the strap does not fit, because the emitter pads of the two columns leave 4.46 um between them, less than a 1.64 um line with 1.64 um on each side. The outer strap and the strap beside the replica column carry one column, 5 mA at 60 mA.

   The cuts were counted in build/layout/pa_stage3.gds (``make layout``) with KLayout's Python module, each cut whose centre lies in the element's outline, by a counting script that is not part of the repository. The P side is counted, and the N side is its turned copy. The currents take every head's current as spread evenly over its contacts and a stack's current as shared evenly by its layers, and they take the gnd current out through the gnd bar. A main unit carries 0.5 mA at idle and 0.625 mA at 60 mA.

   .. list-table::
      :header-rows: 1

      * - Element
        - Count or width
        - Idle (48 mA)
        - Driven (60 mA)
        - Limit
      * - RTAIL contacts, each head
        - 211
        - 0.23 mA
        - 0.28 mA
        - 0.3 mA
      * - RTAIL via1 (kit cell), each head
        - 175
        - 0.27 mA
        - 0.34 mA
        - 0.4 mA
      * - tail stack via2, via3, via4
        - 596, 540, 532
        - 0.09 mA
        - 0.11 mA
        - 0.4 mA
      * - tail stack topvia1, topvia2
        - 114, 23
        - 0.42, 2.1 mA
        - 0.53, 2.6 mA
        - 1.4, 10 mA
      * - tail stack metal2 to metal5 under the topmetal1 gap, each way
        - 4 x 2.15 um
        - 0.62 mA/um
        - 0.78 mA/um
        - 2 mA/um
      * - tail stack metal2 and metal3 under CNN
        - 2 x 2.15 um
        - 1.0 mA/um
        - 1.26 mA/um
        - 2 mA/um
      * - tail spine past the gap, topmetal2
        - 3.95 um
        - 1.5 mA/um
        - 1.9 mA/um
        - 16 mA/um
      * - tail stripe, topmetal2, each side of the gap
        - 5 um
        - 0.6 mA/um
        - 0.75 mA/um
        - 16 mA/um
      * - main unit emitter: via1 (kit cell), via2, via3, via4
        - 8, 12, 30, 30
        - at most 0.06 mA
        - at most 0.08 mA
        - 0.4 mA
      * - main unit emitter: topvia1, topvia2
        - 8, 2
        - 0.06, 0.25 mA
        - 0.08, 0.31 mA
        - 1.4, 10 mA
      * - RTAIL gnd stack via2 to via4, topvia1
        - 350 each, 85
        - 0.14, 0.56 mA
        - 0.17, 0.71 mA
        - 0.4, 1.4 mA
      * - RRT contacts, each head (8 mA)
        - 35
        - 0.23 mA
        - 0.23 mA
        - 0.3 mA
      * - RRT via1 (kit cell), each head
        - 29
        - 0.28 mA
        - 0.28 mA
        - 0.4 mA
      * - RRT rtail stack via2 to via4, topvia1
        - 96 each, 28
        - 0.08, 0.29 mA
        - 0.08, 0.29 mA
        - 0.4, 1.4 mA
      * - RRT gnd stack via2 to via4, topvia1
        - 84 each, 14
        - 0.10, 0.57 mA
        - 0.10, 0.57 mA
        - 0.4, 1.4 mA
      * - RRT gnd crossing, topmetal1
        - 12.3 um
        - 0.65 mA/um
        - 0.65 mA/um
        - 15 mA/um
      * - rtail spine, topmetal1, each half
        - 4 um
        - 1.0 mA/um
        - 1.0 mA/um
        - 15 mA/um
      * - gnd plate, topmetal1 (RTAIL and RRT)
        - 7.15 um
        - 7.8 mA/um
        - 9.5 mA/um
        - 15 mA/um
      * - gnd plate to gnd bar, topvia2
        - 18
        - 3.1 mA
        - 3.8 mA
        - 10 mA
      * - gnd bar, topmetal2
        - 6 um
        - 9.3 mA/um
        - 11.3 mA/um
        - 16 mA/um
      * - shared collector strap in the block, metal3 to metal5, each
        - 1.6 um
        - 1.46 mA/um
        - 1.82 mA/um
        - 2 mA/um
      * - shared collector strap above the top row, metal3 to metal5, each
        - 3.0 um
        - 0.89 mA/um
        - 1.11 mA/um
        - 2 mA/um
      * - outer collector strap, metal3 to metal5, each
        - 1.6 um
        - 0.83 mA/um
        - 1.04 mA/um
        - 2 mA/um
      * - collector strap end to the bus: via3, via4
        - 78, 78
        - 0.10 mA
        - 0.13 mA
        - 0.4 mA
      * - collector strap end to the bus: topvia1, topvia2
        - 21, 2
        - 0.38, 4.0 mA
        - 0.48, 5.0 mA
        - 1.4, 10 mA
      * - replica collector strap, metal3 and metal4, each
        - 1.0 um
        - 2.0 mA/um
        - 2.0 mA/um
        - 2 mA/um
      * - replica strap to the rep channel, via2
        - 4
        - 1.0 mA
        - 1.0 mA
        - 0.4 mA
      * - rep channel, metal2
        - 1.0 um
        - 4.0 mA/um
        - 4.0 mA/um
        - 2 mA/um
      * - rep channel to the bundle, via2
        - 2
        - 2.0 mA
        - 2.0 mA
        - 0.4 mA
      * - rep bundle, metal3
        - 0.6 um
        - 6.7 to 13 mA/um
        - 6.7 to 13 mA/um
        - 2 mA/um

   The replica's collector path is open. Its 8 mA enters at the rep pin on the metal3 bundle, so the bundle carries both sides' current below the P channel and one side's above it, and every row from the replica strap onwards is over its limit or at it. The path needs wider rep channels and bundle, more metal layers on them and more via2 cuts at both ends of each channel, which the floorplan of the gap and the channels must make room for.

   The extracted stage was run again (``signoff run signoff/pyrstag_stage3.toml``, SIGNOFF PASS, tables above). The emitter drop estimates under "What the extraction leaves out" come from the earlier RTAIL and RRT and were not worked out again. A fresh MCR sizing from this extraction (``make mcr-check``) moves MCR4's C1 from 8.9 to 9.6 fF (mcr4_c1_side from 2.385 to 2.48 um), beyond the 1% that the check allows, and the stage's output capacitance from 239.3 to 239.6 fF. design/mcr_values.spice and the figures of the whole amplifier were not made again from it.

Real-number model
-----------------

model/pyrstag.sv composes three blocks on the complex envelope at 28 GHz. Block 1 takes the incident wave at rfin to the stage-1 collectors, block 2 the stage-1 collectors to the stage-2 collectors, and block 3 the stage-2 collectors to the 50 ohm load. Each block has a small-signal gain and phase and a group delay, a compression law, an AM-PM law and a current law:

- compression, in dB at input amplitude a: -(S / 2P) 20 log10(1 + (a / A)^(2P)), flat below the knee A and falling at S dB/dB above it;
- AM-PM: PHI (a / APHI)^Q / (1 + (a / APHI)^Q);
- supply current: ICC + DICC (sqrt(1 + (a / AI)^2) - 1), a square law below the knee and linear above it, as a class-A stage turns rectifying, with the base current from vddb on the same shape.

The model bench (``signoff sim signoff/pyrstag.toml model --corner C``, scripts/model_bench.py with the decks in benches/model/) fits them at each corner. The bias reference with the three servos, each stage fed through its input MCR's centre-tap resistor and capacitor, gives the base-line and replica voltages, the idle currents and the enable times. Each block is then simulated with its input MCR and the rest of the chain as its load down to the 50 ohm balun, biased from ideal sources at those voltages. Its .ac gives the small-signal gain and the group delay. A 10 ns transient whose amplitude rises 40 dB at a constant rate in dB gives the compression, with the output window ending at t compared with the input window ending at t minus the group delay. The fit uses the windows after the first 1 ns. The ramp's top is 1.25 times the block's input at 2 dBm available at rfin, taken through the blocks already fitted. The model is then run in Icarus at the same corner and compared with the whole chain (design/pyrstag.spice) on transistors, small-signal by .ac and once at the drive that the chain's own small-signal gain sets for 6 dBm out. The chain's drive, the bench's longest run, goes on in an ngspice process of its own beside the detector staircase and the block fits, one thread each, while the staircase and the block fits take turns beside it, so that the bench never runs more than two ngspice processes.

The drive detector (pa_boost) is modelled as a law of its own beside the three blocks. Its current into the MCR3 centre tap depends on the stage-2 collector amplitude a, which is block 2's output, and a share of it goes into the MCR2 centre tap:

- detector: I3 = B ((a / AB)^NB - 1) above AB and 0 below, at most BMAX, with I2 = SHARE2 I3, where BMAX is measured, not fitted: the smaller of the mirror's own ceiling (the mean of the staircase's last three levels, which must each move the ct3 current by less than 3%) and the boost at which block 3's centre-tap sweep reaches the stage-3 limit that the bias block measures with 0.4 and 0.8 mA pulled out of det;
- gain and phase of block 2 and block 3 against their centre-tap current I: KB IB (1 - exp(-I / IB)) in dB and KPHI IPHI (1 - exp(-I / IPHI)) in degrees, each rising at its slope from zero and saturating at slope times knee;
- supply current: ICC2 and ICC3 rise by KICC2 I2 and KICC3 I3, and vddb by KIDDB (I2 + I3);
- timing: the detector current follows its law through a first-order lag of TAUB, and each centre-tap current follows the detector through the lag of its own tap (TAUCT2, TAUCT3).

Block 2 sets its own boost, so the model closes that loop through the lags: every 20 ps step of the boost uses the lagged currents, and the output is recomputed when they move. The block ramps run without the detector, so the compression laws are those of the undriven bias. The bench fits the rest in three steps at the same corner:

- pa_boost alone (benches/model/boost.sp) is driven differentially at 28 GHz from vcc through 150 ohm a side, with ct2, ct3 and ib3 held at the bias block's operating point. The open-circuit amplitude steps through 13 levels from 0.06 to 3.0 V, spaced evenly in dB and held 10 ns each. The top was 2.0 V until a sign-off run at fast_xcap, where the model needs 1.95 V at the stage-2 collectors with its margin, stopped at the check that the staircase covers it. Each level is read over its last nanosecond and must move less than 1% of the largest boost current from the nanosecond before, or the bench fails. TAUB is the longest 63% time of the steps that end above 5% of the largest current and move by more than 3% of it.
- The .ac of block 2 and block 3 is repeated with an ideal DC current into the centre tap, at 0, 1/16, 1/8, 1/4, 1/2 and 1 times 1.1 times the largest current of the staircase, which gives the gain, phase and supply-current laws.
- The same decks apply an AC current at the centre tap from 10 kHz to 1 GHz. The tap's resistance is the 10 kHz value and its lag the single-pole fit over the points above half of it. The base lines are held by ideal sources there, so the servos' own response is left out.

The boost figures of the model bench (``signoff sim signoff/pyrstag.toml model --corner C --samples 0``, schematic with the extracted power stage) are in the table below. The other three corners were not run with the boost law.

=============================================  ==============================  ==============================
Figure                                         tt                              slow_hot
=============================================  ==============================  ==============================
largest boost current into ct3                 811 uA, at 1.94 V               542 uA, at 1.93 V
detector threshold AB and exponent NB          0.076 V, 3.08                   0.221 V, 2.14
detector fit, largest error                    24 uA                           13 uA
TAUB                                           0.92 ns                         1.35 ns
stage-2 tap: slope, knee, lag                  0.040 dB/uA, 209 uA, 5.2 ns     0.035 dB/uA, 183 uA, 6.6 ns
stage-3 tap: slope, knee, lag                  0.0084 dB/uA, 228 uA, 5.4 ns    0.0062 dB/uA, 248 uA, 6.0 ns
stage-3 supply rise                            0.128 mA/uA                     0.096 mA/uA
gain at the comparison drive, model            26.75 dB at -20.79 dBm          20.92 dB at -14.91 dBm
the same, whole chain after 2.5 ns             25.92 dB                        19.62 dB
small-signal gain, model and chain             26.77 and 26.85 dB              20.90 and 20.96 dB
model.gain_error_db                            0.83 dB                         1.30 dB
CPU time of the bench                          301 s                           616 s
=============================================  ==============================  ==============================

The drive part of model.gain_error_db is set by the whole-chain drive deck, which stops before the boost settles (see the note below). With the wrong_base_line fault applied to a copy of the tree, the model bench at tt read 3.96 dB (23.98 dB small-signal and 22.79 dB at the drive on the chain, against 26.77 and 26.75 dB in the model).

Block loaded by an open MCR
   A block loaded by the next stage whose collectors met only the following MCR with an open secondary read the stage-1 node gain 0.36 dB high at tt (.ac, schematic with the extracted power stage). Terminating that MCR in the stage-3 input's parallel RC (35.5 ohm, 125.4 fF) left 0.06 dB, and the whole rest of the chain 0.03 dB, the rest being the ideal base-line sources in place of the servos. Each block now carries the whole rest of the chain as its load.

Linear ramp and the Rapp law
   The first fit used a ramp linear in amplitude from 0 and a Rapp law (output saturation and smoothness). The windows after the first nanosecond started at 10% of the top, already past the drive level that the comparison uses, and the Rapp law, which saturates hard, could not follow the stage-1 and stage-2 gain, which keeps falling at only 0.3 to 0.5 dB/dB (attempt 1: 0.2 dB rms and up to 0.6 dB off, and a composed gain 0.67 dB below the drive bench's 25.63 dB at -19.79 dBm, tt). The ramp now rises at a constant rate in dB, and the law has a third parameter for the slope above the knee (attempt 2: the composed gain is within 0.03 dB of the drive bench there).

Unaligned envelopes
   Without the delay alignment a 30 ps block on the 40 dB, 10 ns ramp reads 0.12 dB of compression that is not there (measurement test of scripts/modelfit.py), and the whole chain's 71 ps would read 0.28 dB at the same rate (calculation).

Model fault that cancelled itself
   The first planted slip swapped the base lines of stages 2 and 3 at the top level. Stage 2 gained what stage 3 lost (+2.5 dB against -1.5 dB, .ac at tt), so model.gain_error_db read only 0.73 dB (model bench at tt, with the fault patched in a copy). Swapping the lines of stages 1 and 3 cancelled as well, 0.60 dB small-signal and 0.55 dB at the drive. The fault is now one line to the wrong stage, MCR3's centre tap on vb1, which takes 2.9 dB off the small-signal gain at tt.

Slow operating point at slow_hot
   The model bench took about 15 minutes at slow_hot against 3.5 at tt. Its block-3 deck, undriven for 1 ns, took 29 s of transient time at slow_hot against 1.7 s at tt with the same 2008 time points and 4014 iterations, after an operating point that had met a singular matrix and needed gmin stepping. With a .nodeset at the bias found by the bias block it took 2.3 s, and with the KLU solver 1.4 s. Every block deck and both whole-chain decks of the model bench then set their base and collector nodes (the chain's drive deck no longer does, see "Stage nodeset that slowed the chain's drive"), and the model bench at slow_hot took 4 minutes 20 seconds in a full sign-off run. The bias deck and the block-1 deck still meet one singular first try there, without the slowdown.

Top of the fit
   Fitting only up to 2 dBm available at rfin in place of 6 dBm moved model.gain_error_db at tt from 0.014 to 0.107 dB and saved no time, so the fit covers the whole range that the model's sweep drives.

Chain drive before the boost settles
   The whole-chain drive deck runs 2.5 ns from the operating point, which the boost cannot follow, so it reads the chain nearly unboosted. At tt it gives 25.92 dB against the model's 26.75 dB, and model.gain_error_db reads 0.83 dB, of which the small-signal part is 0.08 dB (model bench at tt). A scratch copy of the same deck run for 15 ns rose to 26.80 dB and was still rising by 0.036 dB/ns, with the stage-3 centre tap 9.5 mV and vcc's current 6.8 mA above their values at 2.5 ns. An exponential through its gains at 10, 12 and 14 ns gives a time constant of 7.4 ns and a settled gain of about 27.05 dB, an extrapolation that no run has confirmed.

Boost at high drive
   Above the comparison drive the fitted laws let the boost run away. Block 2 raises its own output with its boost, and with the detector's exponent of about 3 the loop gain through stage 2 passes 1: in the model's sweep at tt the gain rises 2.2 dB between -18 and -17.5 dBm at rfin as the detector runs into its clamp of about 800 uA, and icc goes from 105 to 167 mA (model bench at tt, model_sweep.txt). The separable laws are not fitted for a stage under both a large drive and a large boost, so this is a hint for the circuit rather than a figure of it. The compression point that the model bench prints (op1db_dbm, 14.9 dBm at tt against 5.4 dBm without the boost) follows from it.

Detector staircase too coarse
   The first staircase had 8 levels from 0.06 to 2.0 V. Between 0.16 and 0.71 V it held only three points, which the three free parameters of the power law met exactly, and the fit put the threshold at 0.195 V and missed the 10.7 uA at 0.159 V (attempt 1, model bench at tt). With 12 levels the threshold reads 0.076 V, and the fit is within 2 uA below 0.55 V and within 24 uA at the knee of the clamp (attempt 2).

Boost lag read from the clamp
   Counting every step that moved by more than 1% of the largest current took in the steps between the clamped top levels, where the current sinks by some 15 uA as the detector warms, and TAUB read 2.91 ns (model bench at tt). Only steps that move by more than 3% now count, which gives 0.92 ns, the step from 23 to 62 uA.

Boost ceiling held to the circuit
   BMAX_UA was a fitted parameter that sat at its bound, 666.7 uA into ct3 at tt, twice what the old clamp was thought to pass, so the model's overdrive allowed twice the circuit's boost. It is now measured. The detector staircase must end on its flat top (its last two steps each move the ct3 current by less than 3%), and the mean of its last three levels is the mirror's own ceiling: 653 uA at tt, 452 to 455 uA at the slow corners and 997 to 1000 uA at the fast ones, so the soft clamp lets far more than 330 uA through. The bias block then pulls 0.3 and 0.6 mA out of det with the limiter in place and reads the stage-3 current that the limiter holds, 68.9 to 69.1 mA, and block 3's centre-tap sweep gives the boost at which stage 3 reaches it, 151.6 uA (fast corners) to 221.9 uA (slow_hot). BMAX_UA is the smaller of the two, so the limiter sets it at every corner (CI run of this revision, model bench). The model does not carry the limiter's own loop, and it refers the limit to stage 3's undriven current, while in the chain the stage's own rise under drive brings the limiter in at a smaller boost. Read 0.4 and 0.8 mA out of det, the limit rose by 2.3% between the two at slow_hot (68.82 to 70.42 mA), because the limiter's gain is lowest there. The pulls were moved to 0.3 and 0.6 mA, within the detector's own reach, and the staircase's levels were lengthened from 10 to 14 ns, because the top levels still sank 6.9 uA in their last nanosecond as the detector warmed, more than the 1% that the bench allows.

Ramp checks of the model testbench
   The self-checking testbench held each step of its ramp for the chain delay only and checked that the gain never rose above small signal and fell at every step once 0.1 dB compressed. With the boost, the tt set gains up to 3.8 dB over small signal near -17 dBm, after a dip of 0.2 dB near -24 dBm. Each step is now held for the chain delay plus eight times TAUB and the slower centre-tap lag, the gain must fall at every step after its peak, and a second instance with a known set checks the boost law against figures worked out from its equations (30 dB in the dead zone, 32.5285 dB, -6.3084 degrees, 89 mA and 15.45 mA in the clamp, and 1 - 1/e of the clamp current one TAUB after turn-on).

Faulted chain that never settled
   The first CI run of the adaptive-bias revision failed at the wrong_base_line fault: with MCR3's centre tap on vb1, the whole-chain drive at four of the five corners still moved by 0.002 dB over its judged window, about 0.07 dB to go, so the bench's steady-state check stopped it and model_gain gave no value there, which is no catch (CI log, faults section). The same run took 3681 s, of which 1922 s for the specification's rows and 1457 s for the faults, because the model bench ran its decks one after another and the fault's five model runs took as long as the drive. Fix: the chain's drive now runs beside the block fits, at the input that the chain's small-signal gain (in place of the model's) sets for 6 dBm out, and where the model's small-signal gain already differs from the chain's by more than the specification's model_gain limit, read from signoff/pyrstag.limits.toml, the bench stops the drive and prints the small-signal difference as gain_error_db, a lower bound that fails the row, and says so in its log. With the fault applied to a copy of the tree the bench reads 2.79 dB at tt (261 s) and 2.74 dB at slow_hot (469 s, with eleven simulations on the machine); without it, 0.081 dB at tt against 0.084 dB before (``signoff sim signoff/pyrstag.toml model --corner C --samples 0``, schematic with the extracted power stage). The idle bench now reads its currents from the operating point in place of a 200 ns transient: a scratch copy of each deck gave the same icq_error_pct, pdc_mw, i1_ma and ivddb_ma within 1e-5 % at four cases (tt, slow_cold, fast_cold and slow_hot, with mismatch samples 2, 4, 6 and 17 of a sign-off run, ``ngspice -b``) in about half the time. Making the preset runs of the drive decks cheaper did not work: run at reltol 1e-3, all three or the first two of them, they left 0.13 to 0.29 dB and 0.07 dB to go at fast_cold, against 0.012 dB at the deck's reltol (scratch copies of the model bench's chain deck, ``ngspice -b``), so they stay as they are. The KLU solver (``.option klu``) did not speed the chain deck: its 10 ns coarse run took 62.6 s against 49.9 s without it, both beside a CI run on the same machine (scratch copies at tt, ``ngspice -b``), and the run was stopped there. In a CI run of the tree with these changes (``bash .ci/run`` on a fresh clone, alone on the 8-core machine) the fault read 2.48 to 3.54 dB at the five corners, and the whole run took 2100 s (spec 1440 s, faults 463 s): the block fits, run beside the five chain drives at the same priority, left the slow_hot drive 15 minutes. With the fits at a lower priority (nice 10) and the tests beside the sign-off, the next CI run took 1770 s (spec 1249 s, faults 482 s), with the same figures in every row.

Fault run as long as the drive
   The CI run of attempt 39's tree took 4855 s with other runs on the machine (``signoff run``: spec 2790 s, faults 2012 s). The wrong_base_line fault, whose five model benches stopped the chain's drive only after the boost staircase and the three block fits, each run at nice 10 beside the drive, spent as long as the clean bench. The blocks' small-signal gains are what the model's small-signal gain is made of (G1_DB + G2_DB + G3_DB), so the bench now runs the three block decks for their .ac alone first (each deck ends after its block_ac.txt when its AC_ONLY placeholder is ``quit``), beside the chain's drive, and stops there when their sum differs from the chain's small-signal gain by more than the model_gain limit, printing that difference as gain_error_db, a lower bound (scripts/model_bench.py, blocks_small_signal, tests in tests/test_modelfit.py). With the fault applied to a copy of the tree the bench reads 2.81 dB at tt after 52 s (``signoff sim signoff/pyrstag.toml model --corner tt --samples 0``).

Fits starved at a lower priority
   In the CI run of attempt 41's tree, with two long runs beside it, the slow_hot model bench ended the specification's rows at 2367 s, 1221 s after its chain drive, because its block-2 fit, at nice 10 on a full machine, took 807 s of wall time; alone it takes 139 CPU s (85 s without its .nodeset). The fits now run at the chain drive's priority (FIT_NICE 0 in scripts/model_bench.py). The CI run of this revision then took 2125 s (spec 2007 s, faults 93 s), alone on the machine.

Stage nodeset that slowed the chain's drive
   The model bench's chain drive took about 22 CPU minutes at slow_hot against about 12 at the other corners and against the drive bench's deck at the same corner. With ``rusage all`` after each preset run (scratch copies of both decks at slow_hot, ``ngspice -b``), the first run matched (2732 against 2743 time points, 41 against 52 s), but the second took 199 s against 54 s for the same 4650 time points, of which 114 s went to factoring the matrix against 22 s. Running an .ac first or altering the source before the run did not change it; without the deck's .nodeset on the stages' bases and collectors the second run took 67 s. The .nodeset was added when a singular first operating point at slow_hot slowed every later step; it now picks a pivot order for the preset runs that fills the matrix in. It is removed from the chain's deck, which keeps the fixture's nodeset on the base lines and replica nodes, like the drive bench. The model bench then reads model_gain 0.077 dB at tt and 0.376 dB at slow_hot with attempt 41's cells (``signoff sim ... model --corner C --samples 0``, beside eleven other runs). The KLU solver, tried again on the drive deck at slow_hot, factored its first preset run in 4.1 s against 37.9 s, but every operating point after a reset then failed its gmin and source stepping and the later preset runs computed no time point, so the sparse solver stays.

   Two loosened settings of the drive deck at tt, trtol 20 and reltol 3e-4, each took about 22% less CPU time (537 and 553 s against about 695 s beside the same load) but left about 0.07 dB of gain still to come, which the bench's checks refuse, so they were dropped. Presets at a 2 ps step cost as much as at 1 ps, because the local truncation error, not the step limit, sets the step (``set nostepsizelimit``). A nodeset of the bias reference's emitter and diode nodes cut the idle bench's operating point from 691 to 60 iterations at tt, but not at slow_hot, fast_cold, slow_cold or fast_xcap (885, 864, 605 and 711 iterations), so it was not kept.

Trim bench and datasheet
------------------------

The trim bench runs eight 200 ns transients, one for each code, and takes 28.5 CPU seconds at tt (``signoff sim signoff/pyrstag.toml trim --corner tt --samples 0``, with the extracted power stage) and 31 to 33 s at the other corners.

Trim bench read zero currents
   The first trim bench saved the primary winding currents once, before its loop over the codes. ngspice's reset drops the save list, so each ``@l...[i]`` then read back as one value at the last time point and every measure gave 0 (trim bench, tt). The bench now repeats the save after each reset. It also repeats the fixture's supplies, reference and node sets without the fixture's trim drivers, which tie trim2 high and trim1 and trim0 low.

Drive sweep read its delay as compression
   Windows of the sweep record that take the source and the output over the same cycles read the chain's envelope delay as lost gain, because the ramp is still rising. At the drive bench's input of -19.79 dBm the gain read 24.97 dB, against 25.63 dB from the drive bench's steady drive (sweep and drive benches, tt, vcc 0.9 V, vddb 1.2 V, extracted power stage). The datasheet script now fits the delay from the envelopes from 0.1 to 0.25 ns after the ramp starts (72.6 ps) and takes the source over windows moved earlier by it, which gives 25.64 dB there. The script fails when the two differ by more than 0.3 dB.
