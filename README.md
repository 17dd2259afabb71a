# pyrstag

pyrstag is a wideband power-amplifier macro on IHP SG13G2 for one element of a 5G FR2 phased-array transmitter. It takes a single-ended 50 ohm input and drives a 50 ohm load through its output balun, with at least 15 dB of small-signal gain from 24.25 to 29.5 GHz (bands n258 and n257). Three pseudo-differential common-emitter stages of npn13G2 pairs are coupled by stagger-tuned magnetically coupled resonators (MCRs), which flatten the gain over the band. Each stage has a replica bias servo that holds its collector current against process, supply and temperature.

```
              MCR1              MCR2              MCR3              MCR4
rfin ──┤ input balun ├─ stage 1 ─┤ high-pass Z21 ├─ stage 2 ─┤ w1 = w2 ├─ stage 3 ─┤ symmetrical + balun ├── rfout
 50 ohm   w1/w2 = Q1/Q2    6 mA                      12 mA                48 mA                              50 ohm
                │ vb1              │ vb2                 │ vb3
             servo 1            servo 2               servo 3  ◄── pa_bias_ref ◄── iref, en, trim[2:0]
```

## Results

Every figure below comes from the schematic (transistor level, with wire-load estimates and the lumped transformers), from one `signoff run signoff/pyrstag.toml` of this revision. The typical-corner column is also printed by `make results`. Nothing is drawn or extracted yet, so the rows that name the extracted power stage are judged on the schematic for now.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| function_tt: S21 at 28 GHz | at least 15 dB | 27.12 dB | (tt only) | met |
| s21_band: least S21, 24.25 to 29.5 GHz | at least 15 dB | 26.40 dB | 21.00 dB, slow_hot | met |
| ripple: in-band gain ripple | at most 3 dB | 0.98 dB | 2.16 dB, slow_hot | met |
| gain_change: gain change at the 6 dBm drive | -1 to +1 dB | -1.19 dB | -1.53 dB, slow_hot | missed, open |
| vce_peak: peak Vce of any HBT in that transient | at most 1.6 V | 1.15 V | 1.22 V, fast_cold | met |
| gain_sigma: gain sigma at 28 GHz, 30 samples | at most 0.25 dB | 0.137 dB | (tt only) | met |
| icq_error: stage-3 current error, mean +- 3 sigma, 30 samples | -8 to +8% | -3.1 to +5.5% | -3.3 to +6.7%, fast_cold and fast_xcap | met |
| pdc: DC power, undriven | at most 85 mW | 78.6 mW | (tt only) | met |
| loop_pm: least servo phase margin | at least 55 deg | 98.1 deg | 82.4 deg, slow_hot | met |
| stage_mu: least mu of each stage, 1 to 60 GHz | at least 1 | 1.057 | 1.041, fast_xcap | met |
| startup: settling after en rises or falls | at most 1000 ns | 654 ns | 797 ns, slow_hot | met |
| model_gain: model against transistors at 28 GHz | at most 1 dB | not built | | open |
| pae (stretch): peak PAE of the drive sweep | at least 18% | 16.7% | (tt only) | missed, stretch |
| phase_sigma (stretch): phase sigma at 28 GHz, 30 samples | at most 2 deg | 2.16 deg | (tt only) | missed, stretch |

Other typical-corner figures of the same run: the stage currents are 6.06, 12.13 and 48.60 mA (idle bench), vddb draws 15.40 mA, and the input return loss is at least 10.6 dB in band (sparam bench). At the 6 dBm drive, the output is 5.80 dBm for an available input of -20.13 dBm, and the output transformer with its balun loses 0.84 dB (drive bench). Start-up overshoots by 8.0% and the off-state stage-3 current is 6.6 uA (startup bench). The last line of that run is SIGNOFF OPEN: every failing item stands in signoff/pending.

The sweep bench serves a row of the typical corner only, so `signoff run` runs it at tt. It was also run once at the other four corners (`signoff sim signoff/pyrstag.toml sweep --corner C --samples 0`, schematic): the peak PAE is 15.7% at slow_cold, 12.6% at slow_hot, 18.8% at fast_cold and 19.4% at fast_xcap.

## Set-up and use

Two commands do all the set-up on a fresh machine. Both install what the flow uses (Debian packages where a tool is missing, and a Python environment in build/venv from requirements.txt).

| Command | What it does |
|---|---|
| `make setup results` | netlists every cell and runs every bench at the typical corner, then prints the results table (build/results/table.md) |
| `bash .ci/run` | the tests: netlists, the measurement and MCR tests (`make tests`), then `signoff run` on each configuration in signoff/ |

The flow needs these tools on the machine: xschem, ngspice 45, make, Python 3.11 or later, the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk), and `signoff`, the project's sign-off command. The last line that `signoff run` prints decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending with its reason, and CI passes on it. SIGNOFF FAIL and SIGNOFF ERROR fail CI.

While you work on one block, run one bench at one corner:

```
make bench BENCH=stability CORNER=tt
```

which calls `signoff sim signoff/pyrstag.toml stability --corner tt --samples 0`.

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
| xschem/ | leaf cells: pa_stage1 to pa_stage3, pa_mcr1 to pa_mcr4, pa_servo, pa_bias_ref |
| design/pa_tf.spice | lumped transformer model (Q = 15 at 28 GHz, loss without DC) |
| design/pyrstag.spice | top level with wire-load estimates |
| design/mcr_values.spice | MCR values, generated by `make mcr` (mcr/size.py) and committed |
| mcr/ | MCR design equations and sizing in numpy and scikit-rf |
| benches/ | ngspice testbenches that signoff runs |
| scripts/ | post-processing of the transient benches |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |

## Open work

signoff/pending lists every row and part that is not met or not built yet, each with its reason. The main open parts are these:

- The real-number SystemVerilog model and its bench. Its agreement figure, model.gain_error_db, will be the absolute difference between the model's and the transistors' gain at 28 GHz, so that a model with too much or too little gain fails the same limit. Its measurement will be tested with errors of both signs.
- The drawn and extracted power stage (Magic Tcl, replica units in common centroid with the main arrays), and the configuration of kind analog that judges it.
- The planted faults (two in circuits, one in the layout).
- The datasheet.
- The crossings of the specification's ranges that are run once outside CI.

## Run time

CPU seconds of each bench at tt, one run each on this machine (user time of `signoff sim ... --corner tt --samples 0`):

| Bench | CPU seconds |
|---|---|
| sparam | 4.5 |
| stability | 29 |
| loop | 3.6 |
| idle | 5.0 |
| startup | 21 |
| drive (one 2.5 ns transient at 28 GHz, with its .ac) | 46 |
| sweep (one 10 ns amplitude-ramped transient) | 138 |

The whole `signoff run`, with five corners, 30 mismatch samples of sparam at tt and 30 of idle at each corner, took 6 minutes 18 seconds on 8 cores (25.7 CPU minutes). `bash .ci/run` adds the set-up, the netlists, the tests and a fresh MCR sizing (about 2 minutes). The whole CI run, in a fresh clone with an empty HOME on 8 cores, took 8 minutes 45 seconds (30.1 CPU minutes), well under the 30 minutes aimed at. On 2 cores it would take about 15 minutes.
