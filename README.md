# pyrstag

pyrstag is a wideband power-amplifier macro on IHP SG13G2 for one element of a 5G FR2 phased-array transmitter. It takes a single-ended 50 ohm input and drives a 50 ohm load through its output balun, with at least 15 dB of small-signal gain from 24.25 to 29.5 GHz (bands n258 and n257). Three pseudo-differential common-emitter stages of npn13G2 pairs are coupled by stagger-tuned magnetically coupled resonators (MCRs), which flatten the gain over the band. Each stage has a replica bias servo that holds its collector current against process, supply and temperature, and a drive detector on the stage-2 collectors lifts the stage-2 and stage-3 bases under drive, so that their average currents rise with the drive and the gain stays within 1 dB of small signal up to 6 dBm out. A timed real-number SystemVerilog model (model/pyrstag.sv) stands in for the macro in chip simulations, and doc/datasheet.rst is its datasheet.

```
              MCR1              MCR2              MCR3              MCR4
rfin ──┤ input balun ├─ stage 1 ─┤ high-pass Z21 ├─ stage 2 ─┤ w1 = w2 ├─ stage 3 ─┤ symmetrical + balun ├── rfout
 50 ohm   w1/w2 = Q1/Q2    6 mA                      12 mA                48 mA                              50 ohm
                │ vb1              │ vb2 ─┬─ ct2         │ vb3 ─┬─ ct3
                │                  │      └──────────── pa_boost ◄── c2p, c2n
             servo 1            servo 2               servo 3  ◄── pa_bias_ref ◄── iref, en, trim[2:0]
```

## Results

Every row below comes from one `bash .ci/run` of this revision on a fresh clone beside the shared folder, with an empty HOME, on this 8-core machine: its `signoff run signoff/pyrstag.toml` (schematic cells with the extracted power stage pa_stage3, capacitance only), which ends in SIGNOFF PASS. The design notes name the runs behind every other figure.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| function_tt: S21 at 28 GHz | at least 15 dB | 26.78 dB | (tt only) | met |
| s21_band: least S21, 24.25 to 29.5 GHz, power stage extracted | at least 15 dB | 26.30 dB | 20.13 dB, slow_hot | met |
| ripple: in-band gain ripple | at most 3 dB | 0.61 dB | 1.25 dB, slow_cold | met |
| gain_change: gain change at the 6 dBm drive, power stage extracted, continuous-wave steady state | -1 to +1 dB | -0.09 dB | +0.69 dB, slow_cold; -0.56 dB, slow_hot | met |
| vce_peak: peak Vce of any HBT in that transient | at most 1.6 V | 1.20 V | 1.29 V, fast_cold | met |
| gain_sigma: gain sigma at 28 GHz, 30 samples | at most 0.25 dB | 0.178 dB | (tt only) | met |
| icq_error: stage-3 current error, mean +- 3 sigma, 30 samples, both ends of vcc | -8 to +8% | -4.5 to +3.3% | -5.8%, slow_cold at vcc 0.945 V; +4.7%, fast_cold and fast_xcap at vcc 0.855 V | met |
| pdc: DC power, undriven | at most 85 mW | 77.3 mW | (tt only) | met |
| loop_pm: least servo phase margin, both ends of vcc | at least 55 deg | 94.2 deg | 81.8 deg, slow_hot at vcc 0.855 V | met |
| stage_mu: least mu of each stage, 1 to 60 GHz | at least 1 | 1.039 | 1.027, fast_xcap | met |
| startup: settling after en rises or falls, both ends of vcc | at most 1000 ns | 411 ns | 749 ns, fast_xcap at vcc 0.855 V | met |
| model_gain: model against the transistors, gain at 28 GHz, small-signal and at the 6 dBm drive | at most 1 dB | 0.081 dB | 0.347 dB, slow_hot | met |
| pae (stretch): peak PAE of the drive sweep, 10 ns ramp (unsettled, see Open work) | at least 18% | 17.7% | (tt only) | missed, stretch |
| phase_sigma (stretch): phase sigma at 28 GHz, 30 samples | at most 2 deg | 2.01 deg | (tt only) | missed, stretch |

Other figures of the same run: at tt the stage currents are 5.96, 11.92 and 47.77 mA (idle bench, from the operating point) and vddb draws 15.20 mA. The input return loss is at least 12.9 dB in band at every corner (sparam bench). At the 6 dBm drive the output transformer with its balun loses 1.31 dB at tt and up to 1.42 dB at the other corners (drive bench, balun_loss_db). The turn-on is monotonic at every corner and supply case (startup bench, dip_pct 0), the start-up overshoot is at most 9.7%, and the off-state stage-3 current is at most 22.4 uA (slow_hot). The least mu of any stage from 1 to 150 GHz, which no row judges, is 1.008 (stage 3, fast_xcap, at 150 GHz; stability bench, mu_min_150). The model bench matches the whole chain's idle vcc current within 0.03 mA and its group delay within 0.35 ps at every corner. Its compression point, op1db_dbm, reads 14.8 dBm at tt (12.0 dBm at slow_hot to 18.6 dBm at fast_xcap); that figure comes from the model's boost law above the comparison drive, where the laws are not fitted (design notes, "Boost at high drive"), so the datasheet does not quote it. Both planted faults are caught: the model bench with the wrong_base_line fault reads model_gain 2.5 to 3.5 dB at the five corners, from the small-signal gains alone. The pyrstag_stage3 configuration of the same CI run ends in SIGNOFF PASS.

The trim bench, which no row runs, was run at the five corners of the revision before the drive detector (which adds at most 6.5 nA at idle, design notes, section Adaptive bias) with `make trim` (`signoff sim signoff/pyrstag.toml trim --samples 0`): each trim code moves every stage current by 4.0% of its code-4 value, and the stage-3 current at tt runs from 40.13 mA (code 0) to 53.47 mA (code 7). doc/datasheet.rst gives the whole table and the characteristics over the five corners, written by `make datasheet` from that revision's two run folders; it has not been written again for this revision (see Open work).

The drawn power stage has its own configuration of kind analog, signoff/pyrstag_stage3.toml. Its last `signoff run` ends in SIGNOFF PASS: the kit's DRC deck finds no error, LVS matches the schematic, and the extracted stage alone meets its row at every corner.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| stage3_mu: least mu of the extracted pa_stage3, differential and common mode, 1 to 60 GHz | at least 1 | 1.039 | 1.028, fast_xcap | met |

The cell is 542.5 by 223.5 um (doc/pa_stage3_layout.png, made by `make layout-picture`). The design notes record its floorplan, its extracted capacitances and the resistance and inductance that the extraction leaves out.

The sweep bench serves a row of the typical corner only, so `signoff run` runs it at tt. It was also run once at the other four corners on this revision, in the clone of the CI run above (`signoff sim signoff/pyrstag.toml sweep --corner C --samples 0`, schematic with the extracted power stage): the peak PAE is 16.5% at slow_cold, 13.3% at slow_hot, 19.3% at fast_cold and 19.7% at fast_xcap, against 17.7% at tt. Like the tt figure, these come from the 10 ns ramp, which reads the drive detector's boost unsettled (signoff/pending, sweep_steady).

The crossings of the specification's ranges that CI does not run were run once and are recorded in the design notes (section Crossings) with their commands.

## Set-up and use

Two commands do all the set-up on a fresh machine. Both install what the flow uses (Debian packages where a tool is missing, and a Python environment in build/venv from requirements.txt). The benches' scripts run as `python3` and need that environment's packages (numpy and SciPy), so the Makefile puts build/venv/bin first on PATH; if you call `signoff` yourself, do the same.

| Command | What it does |
|---|---|
| `make setup results` | netlists every cell, draws the power stage, and runs every bench at the typical corner, then prints the results table (build/results/table.md) |
| `bash .ci/run` | the tests: netlists and the drawn power stage, the measurement and MCR tests (`make tests`), the model's self-checking testbench in Icarus (`make model-test`), a fresh MCR sizing against the committed values, and beside them `signoff run` on each configuration in signoff/ (`make check`); it fails if any of them fails |

The flow needs these tools on the machine: xschem, ngspice 45, Magic, Icarus Verilog (iverilog and vvp, 12 or later), make, Python 3.11 or later, the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk), and `signoff`, the project's sign-off command. The last line that `signoff run` prints decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending with its reason, and CI passes on it. SIGNOFF FAIL and SIGNOFF ERROR fail CI.

While you work on one block, run one bench at one corner:

```
make bench BENCH=stability CORNER=tt
```

which calls `signoff sim signoff/pyrstag.toml stability --corner tt --samples 0`. Other targets:

| Command | What it does |
|---|---|
| `make model-test` | compiles the model with its self-checking testbench in Icarus and runs it |
| `make model-params` | copies the tt model parameters of the last sign-off run into model/pyrstag_tt.svh |
| `make trim` | runs the trim bench at the five corners |
| `make datasheet` | writes the datasheet's plots and tables (doc/datasheet_*) from build/signoff/pyrstag and the trim runs |

## Ports

| Pin | Direction | Description |
|---|---|---|
| rfin | input | RF input, single-ended, 50 ohm, DC-blocked on chip |
| rfout | output | RF output from the balun secondary, 50 ohm |
| vcc | supply | collector supply, 0.9 V (0.855 to 0.945 V) |
| vddb | supply | bias supply, 1.2 V (1.14 to 1.26 V) |
| gnd | ground | |
| iref | input | reference current, 20 uA into the pin |
| en | input | enable, vddb CMOS level, high is on |
| trim2, trim1, trim0 | input | bias trim, vddb CMOS level, code 4 is nominal, 4% a step |

## Sources

| Path | Contents |
|---|---|
| xschem/ | leaf cells: pa_stage1 to pa_stage3, pa_mcr1 to pa_mcr4, pa_servo, pa_bias_ref, pa_boost (drive detector) |
| design/pa_tf.spice | lumped transformer model (Q = 15 at 28 GHz, loss without DC) |
| design/pyrstag.spice | top level: pyrstag_core (chain, bias reference, wire-load estimates) and the three servos |
| design/mcr_values.spice | MCR values, generated by `make mcr` (mcr/size.py) and committed |
| mcr/ | MCR design equations and sizing in numpy and scikit-rf |
| layout/pa_stage3.tcl | Magic script that draws the power stage (`make layout` writes build/layout/pa_stage3.gds) |
| benches/ | ngspice testbenches that signoff runs; benches/model/ holds the model bench's block, drive-detector and whole-chain decks |
| model/ | the real-number model (pyrstag.sv), its measuring testbench, its self-checking testbench and the tt parameter file, generated by the model bench |
| scripts/ | post-processing of the transient benches, the model bench (model_bench.py, modelfit.py) and the datasheet generator (datasheet.py) |
| signoff/ | sign-off configurations (the whole amplifier, kind models, and the drawn power stage, kind analog), the locked limits and the pending list |
| tests/ | measurement and MCR tests, their input cases, and the planted faults (tests/faults/) |
| doc/ | datasheet with its generated plots and tables, design review, design notes and the picture of the drawn power stage |

## Open work

signoff/pending lists every row and part that is not met, each with its reason. Every part of the specification is built, and every binding row is met. What stays open:

- The output MCR's loss with its balun (1.23 to 1.42 dB against the plan's 1 dB), for the redrawn power stage.
- The replica collector path of the drawn power stage, which carries its 8 mA above the process specification's current densities, for the redrawn power stage.
- The stage-3 current under overdrive: 3 dB beyond the 6 dBm drive the detector lifts it to 83 mA at tt, above the 60 mA for which the power stage is sized.
- The drive sweep, which still ramps in 10 ns and reads the boost unsettled (see Results), and with it the datasheet, whose generator stops at its check that the sweep agrees with the drive bench; doc/datasheet.rst is the previous revision's.
- The crossing of ss MOS, wcs HBT and bcs passives at 85 C and low supplies, run once outside CI, where gain_change reads -1.23 dB (design notes, section Crossings).
- The CI time (see Run time): 29.5 and 30.6 minutes in two runs on this machine, at the 30 minutes aimed at with no margin.
- The two stretch rows, PAE and phase sigma.

The planted faults are a servo compensation slip, which the loop bench must catch (loop_pm), a base line wired to the wrong stage at the top level (MCR3's centre tap on vb1), which the model bench must catch (model_gain), and replica emitters strapped to the main tail in the layout script, which LVS must catch.

## Run time

The CI run behind the Results section (`bash .ci/run` on a fresh clone beside the shared folder, with an empty HOME, alone on this 8-core machine) took 1770 s, 29.5 minutes, and 181 CPU minutes. It took 22 s of set-up, about 50 s of netlists, the drawn stage and its extraction, then the tests (105 measurement and MCR tests in 172 s, the model's testbench and a fresh MCR sizing) beside `signoff run signoff/pyrstag.toml`, whose specification rows took 1249 s and whose two planted faults took 482 s, and then `signoff run signoff/pyrstag_stage3.toml` (DRC, LVS, extraction, the stability bench at five corners and the layout fault) in about 30 s. The same CI run of the commit before, which ran the model bench's block fits at the priority of its chain drive and the tests before the sign-off, took 2100 s (spec 1440 s, faults 463 s).

Within the specification rows, the sign-off starts the runs in the order of the rows of the locked limits, eight at a time:

| Bench | Runs | Wall time in that run |
|---|---|---|
| sparam | 35 (5 corners and 30 samples at tt) | 14:44:35 to 14:45:16 |
| drive | 5 (each: its .ac, a 10 ns coarse drive and three 8 ns preset drives that find the centre taps, and one 4 ns drive at 0.5 ps) | 14:44:35 to 14:52:08 |
| idle | 301 (operating points: 30 samples at ten corner and supply cases, and tt) | 14:45:14 to 14:50:32 |
| loop, stability, startup, sweep | 10, 5, 10 and 1 | 14:50:31 to 14:55:35 |
| model | 5 (each: bias block, drive-detector staircase, three block ramps, the model in Icarus and the whole chain's drive, the last beside the others) | 14:51:55 to 15:05:22 |

The model bench starts last, and its slow_hot run, whose whole-chain drive took 12.7 minutes, ends the specification rows. The wrong_base_line fault reruns the model bench at the five corners on four cores; with the fault the bench stops at its small-signal comparison, so each run takes the block fits only, in two waves. A second CI run, of the commit that records these figures (documents and pending reasons only), gave the same figures in every row and took 1835 s (spec 1267 s, faults 514 s), 30.6 minutes: the run sits at the 30 minutes aimed at, with no margin, and on a slower machine it will take longer. The drive decks' preset runs take most of it, and making them cheaper left the drive unsettled (design notes, "Faulted chain that never settled").
