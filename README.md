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

The gain_change, vce_peak and model_gain rows below come from the drive and model benches of this revision, run by `signoff run signoff/pyrstag.toml` in a CI run of this revision whose remaining checks were not recorded (schematic with the extracted power stage pa_stage3, capacitance only). The model_gain figure at fast_xcap comes from a second CI run, after the model bench's detector staircase was taken to 3.0 V, because in the first that corner stopped at the staircase's coverage check. The other rows are those of the previous revision's sign-off run (1524 s, SIGNOFF OPEN); the drive detector adds at most 6.5 nA at idle (idle bench, ten corner and supply cases), so the idle, loop and startup figures are the servo's, and the MCRs were sized again by less than 2%. Every other figure of this section is from that earlier run unless it says otherwise.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| function_tt: S21 at 28 GHz | at least 15 dB | 26.79 dB | (tt only) | met |
| s21_band: least S21, 24.25 to 29.5 GHz, power stage extracted | at least 15 dB | 26.31 dB | 20.14 dB, slow_hot | met |
| ripple: in-band gain ripple | at most 3 dB | 0.61 dB | 1.24 dB, slow_cold | met |
| gain_change: gain change at the 6 dBm drive, power stage extracted, continuous-wave steady state | -1 to +1 dB | -0.09 dB | +0.69 dB, slow_cold; -0.56 dB, slow_hot | met |
| vce_peak: peak Vce of any HBT in that transient | at most 1.6 V | 1.20 V | 1.29 V, fast_cold | met |
| gain_sigma: gain sigma at 28 GHz, 30 samples | at most 0.25 dB | 0.179 dB | (tt only) | met |
| icq_error: stage-3 current error, mean +- 3 sigma, 30 samples, both ends of vcc | -8 to +8% | -4.5 to +3.9% | -5.7%, slow_cold at vcc 0.945 V; +5.2%, fast_cold and fast_xcap at vcc 0.855 V | met |
| pdc: DC power, undriven | at most 85 mW | 77.2 mW | (tt only) | met |
| loop_pm: least servo phase margin, both ends of vcc | at least 55 deg | 94.1 deg | 81.9 deg, slow_hot at vcc 0.855 V | met |
| stage_mu: least mu of each stage, 1 to 60 GHz | at least 1 | 1.039 | 1.028, fast_xcap | met |
| startup: settling after en rises or falls, both ends of vcc | at most 1000 ns | 676 ns | 750 ns, fast_xcap at vcc 0.855 V | met |
| model_gain: model against the transistors, gain at 28 GHz, small-signal and at the 6 dBm drive | at most 1 dB | 0.084 dB | 0.303 dB, slow_hot; fast_xcap 0.109 dB from a second CI run | met |
| pae (stretch): peak PAE of the drive sweep | at least 18% | 16.0% | (tt only) | missed, stretch |
| phase_sigma (stretch): phase sigma at 28 GHz, 30 samples | at most 2 deg | 2.11 deg | (tt only) | missed, stretch |

Other figures of the same run: at tt the stage currents are 5.96, 11.92 and 47.75 mA (idle bench) and vddb draws 15.14 mA. The input return loss is at least 12.7 dB in band at every corner (sparam bench). At the 6 dBm drive the output transformer with its balun loses 1.30 dB at tt and up to 1.42 dB at the other corners (drive bench, balun_loss_db). The turn-on is monotonic at every corner and supply case (startup bench, dip_pct 0), the start-up overshoot is at most 8.7%, and the off-state stage-3 current is at most 23 uA (slow_hot). The model bench gives an output 1 dB compression point of 5.4 dBm at tt (3.4 dBm at slow_hot to 7.0 dBm at fast_cold) with 0.9 degrees of AM-PM there, and it matches the whole chain's idle vcc current within 0.03 mA and its group delay within 0.1 ps at every corner. Both planted faults are caught. The last line of that run is SIGNOFF OPEN: every failing item stands in signoff/pending.

The trim bench, which no row runs, was run at the five corners of the same revision with `make trim` (`signoff sim signoff/pyrstag.toml trim --samples 0`): each trim code moves every stage current by 4.0% of its code-4 value, and the stage-3 current at tt runs from 40.13 mA (code 0) to 53.47 mA (code 7). doc/datasheet.rst gives the whole table and the characteristics over the five corners, written by `make datasheet` from these two run folders.

The drawn power stage has its own configuration of kind analog, signoff/pyrstag_stage3.toml. Its last `signoff run` ends in SIGNOFF PASS: the kit's DRC deck finds no error, LVS matches the schematic, and the extracted stage alone meets its row at every corner.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| stage3_mu: least mu of the extracted pa_stage3, differential and common mode, 1 to 60 GHz | at least 1 | 1.039 | 1.028, fast_xcap | met |

The cell is 542.5 by 223.5 um (doc/pa_stage3_layout.png, made by `make layout-picture`). The design notes record its floorplan, its extracted capacitances and the resistance and inductance that the extraction leaves out.

The sweep bench serves a row of the typical corner only, so `signoff run` runs it at tt. On the first revision, with the schematic power stage, it was also run once at the other four corners (`signoff sim signoff/pyrstag.toml sweep --corner C --samples 0`): the peak PAE was 15.7% at slow_cold, 12.6% at slow_hot, 18.8% at fast_cold and 19.4% at fast_xcap. Those runs were not repeated for this revision.

The crossings of the specification's ranges that CI does not run were run once and are recorded in the design notes (section Crossings) with their commands.

## Set-up and use

Two commands do all the set-up on a fresh machine. Both install what the flow uses (Debian packages where a tool is missing, and a Python environment in build/venv from requirements.txt). The benches' scripts run as `python3` and need that environment's packages (numpy and SciPy), so the Makefile puts build/venv/bin first on PATH; if you call `signoff` yourself, do the same.

| Command | What it does |
|---|---|
| `make setup results` | netlists every cell, draws the power stage, and runs every bench at the typical corner, then prints the results table (build/results/table.md) |
| `bash .ci/run` | the tests: netlists and the drawn power stage, the measurement and MCR tests (`make tests`), the model's self-checking testbench in Icarus (`make model-test`), a fresh MCR sizing against the committed values, then `signoff run` on each configuration in signoff/ |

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
- The drive sweep, which still ramps in 10 ns and reads the boost unsettled (see Results).
- The two stretch rows, PAE and phase sigma.

The planted faults are a servo compensation slip, which the loop bench must catch (loop_pm), a base line wired to the wrong stage at the top level (MCR3's centre tap on vb1), which the model bench must catch (model_gain), and replica emitters strapped to the main tail in the layout script, which LVS must catch.

## Run time

CPU seconds of each bench at tt, one run each on this machine (user time of `signoff sim signoff/pyrstag.toml BENCH --corner tt --samples 0`, with the extracted power stage). loop, idle and startup run at both ends of vcc, so their figure covers two simulations.

| Bench | CPU seconds |
|---|---|
| sparam | 5.2 |
| stability | 29 |
| loop (two supply cases) | 22 |
| idle (two supply cases) | 7.8 |
| startup (two supply cases) | 47 |
| drive (its .ac, three coarse drives of 8 to 10 ns that preset the centre taps, and one 4 ns drive at 0.5 ps) | 168 |
| sweep (one 10 ns amplitude-ramped transient) | 164 |
| model (the bias block, the drive detector's 133 ns staircase, three 10 ns block ramps with their .ac and centre-tap sweeps, the model in Icarus, the whole chain's .ac and one 2.5 ns drive) | 301 |
| trim (eight 200 ns transients; no row runs it) | 28.5 |

The drive and model rows were measured after those benches moved to the continuous-wave steady state (design notes, section Gain change at the 6 dBm drive), with two other simulations running on the machine. At slow_hot the drive bench takes 277 s and the model bench 480 s. The whole-run and CI times below predate that change, which adds about 130 s to each model bench run at tt and makes each drive bench run about 3.4 times longer at tt.

The whole `signoff run signoff/pyrstag.toml`, with five corners, 30 mismatch samples of sparam at tt, 30 of idle at each of the ten corner and supply cases, the model bench at five corners and the two planted circuit faults, took 25 minutes 24 seconds on 8 cores (86.4 CPU minutes), with the five trim runs beside it at its start. Within the CI run below, alone on the machine, the same sign-off took about 16.5 minutes (spec 549 s, faults 437 s). The model bench at slow_hot took about 15 minutes on its own until each of its decks started its operating point at the bias (design notes, section Real-number model); the wrong_base_line fault reruns the model bench at the five corners. `signoff run signoff/pyrstag_stage3.toml` (DRC, LVS, extraction, the stability bench at five corners and the layout fault) takes about one CPU minute.

The whole CI run (`bash .ci/run` in a fresh clone beside the shared folder, with an empty HOME, on 8 cores) took 20 minutes 14 seconds, under the 30 minutes aimed at: about 4 minutes of set-up, netlists, layout, tests (86 tests), the model's testbench and a fresh MCR sizing, then both sign-off runs. On 2 cores it would take about 45 minutes, over that aim.
