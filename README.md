# pyrstag

pyrstag is a wideband power-amplifier macro on IHP SG13G2 for one element of a 5G FR2 phased-array transmitter. It takes a single-ended 50 ohm input and drives a 50 ohm load through its output balun, with at least 15 dB of small-signal gain from 24.25 to 29.5 GHz (bands n258 and n257). Three pseudo-differential common-emitter stages of npn13G2 pairs are coupled by stagger-tuned magnetically coupled resonators (MCRs), which flatten the gain over the band. Each stage has a replica bias servo that holds its collector current against process, supply and temperature, and a drive detector on the stage-2 collectors lifts the stage-2 and stage-3 bases under drive, so that their average currents rise with the drive and the gain stays within 1 dB of small signal up to 6 dBm out. The detector takes its bias from the stage-3 base line, so its boost follows temperature, beta and the resistor corner, and a limiter holds the stage-3 average current below 1.44 times its idle current at any drive. A timed real-number SystemVerilog model (model/pyrstag.sv) stands in for the macro in chip simulations, and doc/datasheet.rst is its datasheet.

```
              MCR1              MCR2              MCR3              MCR4
rfin ──┤ input balun ├─ stage 1 ─┤ high-pass Z21 ├─ stage 2 ─┤ w1 = w2 ├─ stage 3 ─┤ symmetrical + balun ├── rfout
 50 ohm   w1/w2 = Q1/Q2    6 mA                      12 mA                48 mA                              50 ohm
                │ vb1              │ vb2 ─┬─ ct2         │ vb3 ─┬─ ct3
                │                  │      └──────────── pa_boost ◄── c2p, c2n, vb3
                │                  │                       ▲ det
                │                  │                    pa_limit ◄── tail3, rtail3
             servo 1            servo 2               servo 3  ◄── pa_bias_ref ◄── iref, en, trim[2:0]
```

## Results

Every row below comes from one `bash .ci/run` of this revision's design (commit "Run the model bench's fits at the chain drive's priority, ...") on a fresh clone beside the shared folder, with an empty HOME, alone on this 8-core machine: its `signoff run signoff/pyrstag.toml` (schematic cells with the extracted power stage pa_stage3, capacitance only), which ended in SIGNOFF PASS. Later commits change documents and signoff/pending, the drive bench's time-out and the test run's listing of misses, and no circuit, bench deck or limit. The CI run of the commit "Give the drive bench a 60-minute time-out, ..." on a slower machine (Run time) ended in SIGNOFF PASS with the same worst figure for every row. The design notes name the runs behind every other figure.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| function_tt: S21 at 28 GHz | at least 15 dB | 26.75 dB | (tt only) | met |
| s21_band: least S21, 24.25 to 29.5 GHz, power stage extracted | at least 15 dB | 26.27 dB | 20.10 dB, slow_hot | met |
| ripple: in-band gain ripple | at most 3 dB | 0.60 dB | 1.24 dB, slow_cold | met |
| gain_change: gain change at the 6 dBm drive, power stage extracted, continuous-wave steady state | -1 to +1 dB | -0.09 dB | -0.26 dB, slow_hot; +0.09 dB, slow_cold | met |
| gain_change_crossing: the same at the three crossings | -1 to +1 dB | (crossings only) | -0.741 dB, crossing_ss_bcs_hot; -0.689 dB, crossing_ff_hbtslow_hot; +0.237 dB, crossing_ss_cold_high | met |
| vce_peak: peak Vce of any HBT in that transient, eight corners | at most 1.6 V | 1.20 V | 1.28 V, fast_cold | met |
| gain_sigma: gain sigma at 28 GHz, 30 samples | at most 0.25 dB | 0.179 dB | (tt only) | met |
| icq_error: stage-3 current error, mean +- 3 sigma, 30 samples, both ends of vcc | -8 to +8% | -4.7 to +3.5% | -6.1%, slow_cold at vcc 0.945 V; +4.9%, fast_cold and fast_xcap at vcc 0.855 V | met |
| pdc: DC power, undriven | at most 85 mW | 78.5 mW | (tt only) | met |
| loop_pm: least phase margin of the servos, and of the limiter and the servos with the boost held at the limit, both ends of vcc | at least 55 deg | 86.0 deg | 81.2 deg, slow_hot at vcc 0.945 V | met |
| stage_mu: least mu of each stage, 1 to 60 GHz | at least 1 | 1.039 | 1.028, fast_xcap | met |
| startup: settling after en rises or falls, both ends of vcc | at most 1000 ns | 400 ns | 743 ns, fast_xcap at vcc 0.945 V | met |
| model_gain: model against the transistors, gain at 28 GHz, small-signal and at the 6 dBm drive | at most 1 dB | 0.077 dB | 0.376 dB, slow_hot | met |
| pae (stretch): peak PAE of the drive sweep, 10 ns ramp (unsettled, see Open work) | at least 18% | 17.6% | (tt only) | missed, stretch |
| phase_sigma (stretch): phase sigma at 28 GHz, 30 samples | at most 2 deg | 1.95 deg | (tt only) | met, stretch |

Other figures of the same run: at tt the stage currents are 5.95, 11.90 and 47.70 mA (idle bench, from the operating point) and vddb draws 16.29 mA. At the 6 dBm drive stage 3 averages 55.6 to 60.4 mA at the eight corners (crossing_ss_cold_high the highest), below the limiter's 68.3 to 69.3 mA, and the output transformer with its balun loses 1.31 dB at tt and 1.23 to 1.42 dB at the other corners (drive bench, i3_avg_ma and balun_loss_db). The model bench holds the model's boost to 151.6 to 221.9 uA into ct3, where stage 3 reaches its limit. Both planted faults were caught (short_nulling_resistor by loop_pm, wrong_base_line by model_gain, the latter in about a minute a corner now that the model bench stops on the blocks' small-signal gain). At the 6 dBm drive the boost loop's gain is 0.15 to 0.29 at the five corners (make boost-loop, design notes), and 300 ns long runs at slow_cold and slow_hot agree with the drive bench within 0.002 dB.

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
| `make overdrive` | runs the drive bench 3 and 6 dB beyond the 6 dBm drive at the five corners and the three crossings, and a step from the 6 dBm drive to 6 dB beyond at tt and fast_cold, six runs at a time, and prints the table (build/overdrive/table.md); no row judges it (LIMIT_MA sets the current against which the step's time is counted, 70 mA by default) |
| `make datasheet` | writes the datasheet's plots and tables (doc/datasheet_*) from build/signoff/pyrstag and the trim runs |
| `make overdrive` | runs the drive bench 3 and 6 dB beyond the 6 dBm drive at the eight corners and a drive step to 6 dB beyond at tt and fast_cold, and writes build/overdrive/table.md |
| `make boost-loop` | measures the boost loop's gain by a 10% step of the detector's subtraction current at the 6 dBm drive and 2 dB beyond, at the five corners, and writes build/boost_loop/table.md |

## Ports

| Pin | Direction | Description |
|---|---|---|
| rfin | input | RF input, single-ended, 50 ohm, DC-blocked on chip |
| rfout | output | RF output from the balun secondary, 50 ohm |
| vcc | supply | collector supply, 0.9 V (0.855 to 0.945 V) |
| vddb | supply | bias supply, 1.2 V (1.14 to 1.26 V), comes up no later than vcc |
| gnd | ground | |
| iref | input | reference current, 20 uA into the pin |
| en | input | enable, vddb CMOS level, high is on; raise after both supplies have settled |
| trim2, trim1, trim0 | input | bias trim, vddb CMOS level, code 4 is nominal, 4% a step |

## Sources

| Path | Contents |
|---|---|
| xschem/ | leaf cells: pa_stage1 to pa_stage3, pa_mcr1 to pa_mcr4, pa_servo, pa_bias_ref, pa_boost (drive detector), pa_limit (stage-3 current limiter) |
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

signoff/pending lists every row and part that is not met, each with its reason. Every part of the specification is built. What stays open:

- The overdrive levels: the drive deck now searches the limiter's output in its presets, and 6 dB beyond the 6 dBm drive it holds stage 3 at 70.6 mA (tt) and 71.8 mA (fast_cold) against the 68.3 to 69.3 mA limit, but the runs have not settled, and fast_cold reads a peak Vce of 1.637 V there. The full make overdrive and the boost loop's gain at the limit were not run on this revision (design notes, "Drive bench, boost loop and overdrive"). At the 6 dBm drive the boost loop's gain is 0.15 to 0.29 at the five corners.
- The stage-3 current under overdrive: the limiter bounds it at 1.44 times the idle current (about 69 mA at code 4, about 81 mA at code 7 with three sigma of mismatch), above the 60 mA for which the power stage's heads and straps are sized.
- The output MCR's loss with its balun, above the plan's 1 dB, and the replica collector path of the drawn power stage, which carries its 8 mA above the process specification's current densities, both for the redrawn power stage.
- The drive sweep, which still ramps in 10 ns and reads the boost unsettled, and with it the datasheet, whose generator stops at its check that the sweep agrees with the drive bench; doc/datasheet.rst is the previous revision's but for its overdrive rating.
- The stretch row PAE.
- The MCR sizing's smoothness: with the floating-point kernels of some machines (AVX-512), 0.2% on the synthetic stage 3 moves the sizing into another optimum (MCR3 k by about 250%). Its test is a listed miss, which `make tests` prints and which does not fail CI (design notes, "MCR sizing still jumps between optima").

The planted faults are a servo compensation slip, which the loop bench must catch (loop_pm), a base line wired to the wrong stage at the top level (MCR3's centre tap on vb1), which the model bench must catch (model_gain), and replica emitters strapped to the main tail in the layout script, which LVS must catch.

## Run time

The latest CI run (`bash .ci/run` on a fresh clone of the commit "Give the drive bench a 60-minute time-out, ..." beside the shared folder, with an empty HOME and CI=true, alone on an 8-core machine of 2.0 GHz cores) took 4409 s, 73.5 minutes, far over the 30 aimed at. Its `signoff run signoff/pyrstag.toml` spent 4126 s on the specification's rows and 227 s on the faults. The drive runs took 32 minutes at tt and slow_cold and 42 at slow_hot, so the drive bench now has a 60-minute time-out (design notes, "Drive runs past the sign-off's time-out"). The earlier runs below were on a faster machine.

The CI run of this revision's design (`bash .ci/run` on a fresh clone beside the shared folder, with an empty HOME, alone on this 8-core machine) took 2125 s, 35.4 minutes: 25 s over the 35 minutes allowed and 5.4 minutes over the 30 aimed at. Its `signoff run signoff/pyrstag.toml` spent 2007 s on the specification's rows and 93 s on the faults; the pyrstag_stage3 configuration runs beside it. The run before it, with two long runs beside it on the machine, took 43.5 minutes (spec 2415 s), and the previous revision's 43.6 minutes (faults 878 s). What cut it: the model bench stops the wrong_base_line fault on the blocks' small-signal gains within about a minute (faults 2012 s to 93 s in runs with other load), the chain's drive deck lost a .nodeset that slowed its matrix factoring about five times at slow_hot, the model bench's fits no longer run at a lower priority, and both configurations run side by side. The drive decks' preset runs, now at eight corners, and the model bench's chain drives are most of what remains (design notes, "Fault run as long as the drive" and "Stage nodeset that slowed the chain's drive").

Within the specification rows, the sign-off starts the runs in the order of the rows of the locked limits, eight at a time. model_gain comes first, so that its whole-chain drives, the longest runs, start first. The three crossings add three drive runs. The overdrive levels, the drive steps, the boost loop's gain and the long runs are recorded make targets and scratch runs outside CI.
