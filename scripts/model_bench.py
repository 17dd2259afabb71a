"""pyrstag model bench: block fits, the SystemVerilog model and the whole-chain comparison."""

import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

import numpy as np

import modelfit
import rfmeas
import settle

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
DECKS = os.path.join(ROOT, "benches", "model")
MODEL = os.path.join(ROOT, "model")
LIMITS = os.path.join(ROOT, "signoff", "pyrstag.limits.toml")
TOP_DBM = 6.0
DRIVE_OUT_DBM = 6.0
MARGIN = 1.25
RAMP = {"ramp_time": "10n", "ramp_db": 40, "ramp_start": "0.3n", "rsource_side": 100}
STEP = "0.5p"
STAIR = {"levels": 13, "top_v": 3.0, "bottom_v": 0.06, "start": 3e-9, "hold": 14e-9, "edge": 0.2e-9}
SENSE_SIDE = 150
# pulls within the detector's own reach (its mirror tops out near 0.45 mA at tt), where the
# limiter's finite gain at slow_hot keeps stage 3 within 2% between them
LIMIT_SINKS = ("0.0003", "0.0006")
TAP_FRACTIONS = (0, 1 / 16, 1 / 8, 1 / 4, 1 / 2, 1)
TAP_MARGIN = 1.1
# scheduling priority of the fit runs beside the chain drive (see Run): the same as the
# drive's, because at nice 10 on a full machine the fits starved and the slow_hot bench
# ended the sign-off's rows some 13 minutes after its drive
FIT_NICE = 0


class BenchError(Exception):
    """A step of the bench that failed."""


def log(text):
    print(f"model bench: {text}", file=sys.stderr)
    sys.stderr.flush()


def spice_environment():
    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    environment["PDK"] = "ihp-sg13g2"
    environment["OMP_NUM_THREADS"] = "1"
    return environment


class Run:
    """One ngspice run of a filled deck in folder, started at once, in a process of its own.

    The model bench runs the whole chain's drive beside the block fits, one ngspice
    thread each, so that its time is that of the longer of the two. A run may be given
    a lower priority (nice); the bench runs every deck at the same one.
    """

    def __init__(self, folder, deck, name, values, nice=0):
        text = open(os.path.join(DECKS, deck)).read()
        for key, value in values.items():
            text = text.replace(f"@{key}@", str(value))
        left = sorted(set(re.findall(r"@[A-Z_]+@", text)))
        if left:
            raise BenchError(f"{deck}: placeholders left: {' '.join(left)}")
        self.name = name
        self.path = os.path.join(folder, f"{name}.sp")
        self.log_path = os.path.join(folder, f"{name}.log")
        with open(self.path, "w") as handle:
            handle.write(text)
        with open(self.log_path, "w") as output:
            self.process = subprocess.Popen(["ngspice", "-b", self.path], cwd=folder, stdout=output,
                                            stderr=subprocess.STDOUT, env=spice_environment(),
                                            preexec_fn=(lambda: os.nice(nice)) if nice else None)

    def wait(self):
        """Wait for the run; return its log, or raise if ngspice failed."""
        code = self.process.wait()
        report = open(self.log_path).read()
        if code != 0 or "rror" in report.replace("reltol", ""):
            lines = [line for line in report.splitlines() if "rror" in line]
            raise BenchError(f"ngspice failed on {self.name} (exit {code}): {' | '.join(lines[:3])}")
        log(f"{self.name} done")
        return report

    def stop(self):
        """End the run if it is still going; its results are not used."""
        if self.process.poll() is None:
            self.process.terminate()
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()


def simulate(folder, deck, name, values, nice=0):
    """Fill a deck's placeholders, run it in ngspice in folder and return its log."""
    return Run(folder, deck, name, values, nice).wait()


def model_gain_limit(path=LIMITS):
    """The largest model_gain_error that the specification allows, from its limits file."""
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the model_gain limit from {path}: {error}") from error
    for row in rows:
        if row.get("name") == "model_gain" and isinstance(row.get("max"), (int, float)):
            return float(row["max"])
    raise BenchError(f"{path} gives no max for the model_gain row")


def read_row(path):
    """Names and values of a one-row wrdata file (an operating point)."""
    try:
        lines = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise BenchError(f"{path}: expected a header and one row")
    try:
        values = [float(field) for field in lines[1]]
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from error
    return dict(zip(lines[0], values))


def read_ac(path):
    """Frequency and complex gain of a .ac wrdata file with gain_re and gain_im."""
    columns = rfmeas.read_wrdata(path)
    frequency = rfmeas.column(columns, "frequency")
    return frequency, rfmeas.column(columns, "gain_re") + 1j * rfmeas.column(columns, "gain_im")


def write_params(path, bias, blocks, boost, timing, corner):
    """The model's parameter file for this corner, in the form of model/pyrstag_tt.svh."""
    lines = [f"// pyrstag model parameters at {corner}, schematic with the extracted power stage",
             "// Generated by scripts/model_bench.py (signoff bench model); do not edit."]
    values = []
    for index, law in enumerate(blocks, start=1):
        values += [
            (f"G{index}_DB", law["gain_db"]), (f"G{index}_DEG", law["phase_deg"]),
            (f"TAU{index}_PS", law["delay_s"] * 1e12),
            (f"A{index}_V", law["knee_v"]), (f"P{index}", law["sharpness"]), (f"S{index}", law["slope"]),
            (f"PHI{index}_DEG", law["shift_deg"]), (f"APHI{index}_V", law["shift_knee_v"]),
            (f"Q{index}", law["shift_exponent"]),
            (f"ICC{index}_MA", bias[f"icc{index}"] * 1e3), (f"DICC{index}_MA", law["current_rise_a"] * 1e3),
            (f"AI{index}_V", law["current_knee_v"]), (f"DIB{index}_MA", law["base_rise_a"] * 1e3),
        ]
    detector = boost["detector"]
    values += [
        ("B_UA", detector["scale_ua"]), ("AB_V", detector["threshold_v"]), ("NB", detector["exponent"]),
        ("BMAX_UA", boost["ceiling_ua"]), ("SHARE2", detector["share2"]),
        ("KIDDB", detector["iddb_ratio"]), ("TAUB_NS", boost["tau_s"] * 1e9),
    ]
    for index in (2, 3):
        tap = boost[f"tap{index}"]
        values += [
            (f"KB{index}_DB_PER_UA", tap["gain_slope_db"]), (f"IB{index}_UA", tap["gain_knee_ua"]),
            (f"KPHI{index}_DEG_PER_UA", tap["phase_slope_deg"]), (f"IPHI{index}_UA", tap["phase_knee_ua"]),
            (f"KICC{index}_MA_PER_UA", tap["supply_slope_a"] * 1e3),
            (f"TAUCT{index}_NS", tap["lag_s"] * 1e9),
        ]
    values += [
        ("ICC0_MA", bias["icc0"] * 1e3), ("IDDB_MA", bias["iddb"] * 1e3),
        ("ICC_OFF_UA", timing["off_current_ua"]), ("IDDB_OFF_UA", timing["iddb_off_ua"]),
        ("TON_NS", timing["on_ns"]), ("TOFF_NS", timing["off_ns"]),
        ("VCC_MIN", 0.855), ("VCC_MAX", 0.945), ("VDDB_MIN", 1.14), ("VDDB_MAX", 1.26),
    ]
    for name, value in values:
        if not math.isfinite(value):
            raise BenchError(f"model parameter {name} is not finite")
    body = [f".{name}({value:.6g})," for name, value in values]
    body[-1] = body[-1].rstrip(",")
    with open(path, "w") as handle:
        handle.write("\n".join(lines + body) + "\n")


def staircase(stair=STAIR):
    """PWL text of the detector's drive staircase, with each step's middle and each level's end."""
    count = stair["levels"]
    levels = [stair["bottom_v"] * (stair["top_v"] / stair["bottom_v"]) ** (index / (count - 1))
              for index in range(count)]
    points = [(0.0, 0.0), (stair["start"], 0.0)]
    steps, ends = [], []
    moment = stair["start"]
    for level in levels:
        steps.append(moment + stair["edge"] / 2)
        points.append((moment + stair["edge"], level))
        moment += stair["hold"]
        points.append((moment, level))
        ends.append(moment)
    text = "pwl(" + " ".join(f"{at:.6g} {value:.6g}" for at, value in points) + ")"
    return text, steps, ends, moment


def tap_currents(top):
    """Centre-tap currents for a block's .ac, as ngspice reads and echoes them."""
    return [f"{fraction * TAP_MARGIN * top:.6g}" for fraction in TAP_FRACTIONS]


def read_taps(folder, currents):
    """A boosted block's laws against its centre-tap current, and the tap's own lag."""
    gains, supply = [], []
    for text in currents:
        supply.append(read_row(os.path.join(folder, f"tap_op_{text}.txt"))["icc"])
        frequency, gain = read_ac(os.path.join(folder, f"tap_ac_{text}.txt"))
        gains.append(modelfit.small_signal(frequency, gain)[0])
    sweep = [1e6 * float(text) for text in currents]
    tap = modelfit.fit_tap(sweep, gains, supply)
    tap["sweep_ua"], tap["supply_a"] = sweep, supply
    columns = rfmeas.read_wrdata(os.path.join(folder, "tap_z.txt"))
    impedance = rfmeas.column(columns, "tap_re") + 1j * rfmeas.column(columns, "tap_im")
    tap["resistance_ohm"], tap["lag_s"] = modelfit.tap_lag(rfmeas.column(columns, "frequency"), impedance)
    return tap


def stage3_limit_ceiling(bias, tap):
    """Boost into ct3 at which stage 3 reaches its limiter's current (bias["ilimit3"])."""
    if "ilimit3" not in bias:
        raise BenchError("the bias block gives no stage-3 limit current")
    ceiling = modelfit.limiter_ceiling(tap["sweep_ua"], tap["supply_a"], bias["ilimit3"])
    log(f"stage 3 reaches its {bias['ilimit3'] * 1e3:.2f} mA limit at {ceiling:.1f} uA into ct3")
    return ceiling


def run_model(folder, vcc, vddb, drive_dbm):
    """Compile and run the model's measuring testbench in Icarus; return its figures."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("Icarus Verilog (iverilog, vvp) is not installed")
    binary = os.path.join(folder, "pyrstag_measure.vvp")
    compile_command = ["iverilog", "-g2012", "-I", folder, "-I", MODEL, "-o", binary,
                       os.path.join(MODEL, "pyrstag.sv"), os.path.join(MODEL, "pyrstag_measure.sv")]
    result = subprocess.run(compile_command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()[:400]}")
    sweep = os.path.join(folder, "model_sweep.txt")
    run_command = ["vvp", "-n", binary, f"+vcc={vcc}", f"+vddb={vddb}", f"+drive_dbm={drive_dbm:.6f}",
                   f"+out={sweep}"]
    result = subprocess.run(run_command, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "pyrstag_measure: done" not in result.stdout:
        raise BenchError(f"the model run failed (exit {result.returncode}); see model.log")
    figures = {}
    for line in result.stdout.splitlines():
        if line.startswith("model_") and " = " in line:
            name, _, value = line.partition(" = ")
            try:
                figures[name.strip()] = float(value)
            except ValueError as error:
                raise BenchError(f"model.log: cannot read '{line}'") from error
    for name in ("model_gss_db", "model_gain_drive_db", "model_icc_idle_ma", "model_iddb_idle_ma",
                 "model_turn_on_ns", "model_turn_off_ns"):
        if name not in figures or not math.isfinite(figures[name]):
            raise BenchError(f"the model run printed no {name}")
    return figures, sweep


def start_block(folder, places, index, needed, taps):
    """Start the fit run of block index, whose ramp takes its input to MARGIN times needed."""
    name = f"block{index}"
    block_folder = os.path.join(folder, name)
    os.makedirs(block_folder, exist_ok=True)
    shutil.copy(os.path.join(folder, ".spiceinit"), block_folder)
    return Run(block_folder, f"{name}.sp", name, dict(places, INPUT_PEAK=f"{MARGIN * needed:.6g}",
                                                      TAP_CURRENTS=" ".join(taps), AC_ONLY="* whole run"),
               nice=FIT_NICE)


def start_block_ac(folder, places, index):
    """Start block index's deck for its small-signal gain alone, in a folder of its own."""
    name = f"block{index}"
    block_folder = os.path.join(folder, f"{name}_ac")
    os.makedirs(block_folder, exist_ok=True)
    shutil.copy(os.path.join(folder, ".spiceinit"), block_folder)
    return Run(block_folder, f"{name}.sp", f"{name}_ac",
               dict(places, INPUT_PEAK="1", TAP_CURRENTS="0", AC_ONLY="quit"))


def blocks_small_signal(folder):
    """Sum of the three blocks' small-signal gains at 28 GHz (dB), from their first pass."""
    total = 0.0
    for index in (1, 2, 3):
        frequency, gain = read_ac(os.path.join(folder, f"block{index}_ac", "block_ac.txt"))
        reference, _ = modelfit.small_signal(frequency, gain)
        total += 20 * math.log10(abs(reference))
    return total


def bench(folder):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vcc = float(os.environ["SIGNOFF_VDD"])
    vddb = float(os.environ.get("SIGNOFF_VDDB", "1.2"))
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    shutil.copy(kit, os.path.join(folder, ".spiceinit"))
    places = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "STEP": STEP,
              "RAMP_TIME": RAMP["ramp_time"], "PARAMS": os.path.join(folder, "params.spice")}

    # bias reference with the servos: operating point and enable
    with open(os.path.join(folder, "params.spice"), "w") as handle:
        handle.write("* no parameters\n")
    simulate(folder, "bias.sp", "bias", dict(places, LIMIT_SINKS=" ".join(LIMIT_SINKS)))
    bias = read_row(os.path.join(folder, "bias_op.txt"))
    bias["ilimit3"] = modelfit.limit_current(
        [read_row(os.path.join(folder, f"limit_op_{sink}.txt")) for sink in LIMIT_SINKS], vddb)
    log(f"stage-3 limit {bias['ilimit3'] * 1e3:.2f} mA against {bias['icc3'] * 1e3:.2f} mA idle")
    record = rfmeas.read_wrdata(os.path.join(folder, "bias.txt"))
    try:
        timing = settle.measure(record)
    except rfmeas.MeasureError as error:
        raise BenchError(f"bias block enable: {error}") from error
    off_window = (record["time"] > 0.9 * 400e-9) & (record["time"] < 400e-9)
    timing["iddb_off_ua"] = float(np.mean(record["iddb"][off_window])) * 1e6
    timing["off_current_ua"] = float(np.mean(record["icc"][off_window])) * 1e6

    # each stage with its input MCR, loaded by the rest of the chain, ramped in turn
    parameters = " ".join(f"{name}={bias[name]:.9g}" for name in
                          ("vbase1", "vbase2", "vbase3", "vrep1", "vrep2", "vrep3", "vtap2", "vtap3", "vbias3"))
    ramp = " ".join(f"{name}={value}" for name, value in RAMP.items())
    with open(os.path.join(folder, "params.spice"), "w") as handle:
        handle.write(f".param {parameters}\n.param {ramp}\n.param rsense_side={SENSE_SIDE}\n")

    # The whole chain on transistors: small signal, then one drive at the input that its own
    # small-signal gain takes to 6 dBm out. The drive, the longest run of the bench, goes on in
    # a process of its own beside the detector and block fits below.
    limit = model_gain_limit()
    simulate(folder, "chain_ac.sp", "chain_ac", places)
    frequency, gain = read_ac(os.path.join(folder, "chain_ac.txt"))
    chain_reference, chain_delay = modelfit.small_signal(frequency, gain)
    chain_small = 20 * math.log10(abs(chain_reference))
    chain_op = read_row(os.path.join(folder, "chain_op.txt"))
    drive_dbm = DRIVE_OUT_DBM - chain_small
    drive_peak = 2 * modelfit.amplitude_dbm(drive_dbm)
    chain = Run(folder, "chain_drive.sp", "chain_drive", dict(places, DRIVE_PEAK=f"{drive_peak:.6g}"))
    try:
        # The model's small-signal gain is the product of the blocks' small-signal gains
        # (G1_DB + G2_DB + G3_DB), so their .ac alone shows at once whether the chain and the
        # blocks already differ by more than the model_gain limit. Where they do, no fit or
        # drive can bring the row back within it: the chain's drive run is stopped, the fits
        # are not run, and the figure printed is that difference, a lower bound of the whole.
        for run in [start_block_ac(folder, places, index) for index in (1, 2, 3)]:
            run.wait()
        blocks_small = blocks_small_signal(folder)
        small_error = abs(blocks_small - chain_small)
        log(f"small signal: blocks {blocks_small:.3f} dB, chain {chain_small:.3f} dB")
        if not math.isfinite(small_error):
            raise BenchError("the blocks' or the chain's small-signal gain is not finite")
        if small_error > limit:
            chain.stop()
            log(f"the blocks' small-signal gain differs from the chain's by {small_error:.3f} dB, above the "
                f"{limit:g} dB limit of model_gain, so the chain's drive run was stopped and the blocks were "
                f"not fitted; gain_error_db is the small-signal part alone, a lower bound")
            return {"gain_error_db": small_error, "gss_blocks_db": blocks_small, "gss_chain_db": chain_small,
                    "drive_dbm": drive_dbm, "icc_idle_chain_ma": chain_op["icc"] * 1e3,
                    "iddb_idle_chain_ma": chain_op["iddb"] * 1e3}

        # drive detector alone on a staircase of drive levels, each held until it settles, and
        # taken high enough that the mirror saturates
        needed = modelfit.amplitude_dbm(TOP_DBM)
        text, steps, ends, length = staircase()
        simulate(folder, "boost.sp", "boost", dict(places, STAIRCASE=text, STAIR_TIME=f"{length:.6g}"),
                 nice=FIT_NICE)
        record = rfmeas.read_wrdata(os.path.join(folder, "boost.txt"))
        levels = modelfit.staircase_levels(record, ends, STAIR["hold"])
        mirror = modelfit.mirror_ceiling(levels)
        detector = modelfit.fit_detector(levels, mirror)
        boost = {"detector": detector, "levels": levels, "mirror_ua": mirror,
                 "tau_s": modelfit.step_time_constant(record, steps, ends)}
        log(f"boost: {levels['tap3'].max() * 1e6:.1f} uA into ct3 at {levels['amplitude'].max():.3f} V, "
            f"mirror ceiling {mirror:.1f} uA, threshold {detector['threshold_v']:.3f} V, "
            f"share {detector['share2']:.3f}, fit within {detector['fit_ua']:.2f} uA, "
            f"{boost['tau_s'] * 1e9:.2f} ns")
        taps = {2: tap_currents(levels["tap2"].max()), 3: tap_currents(levels["tap3"].max())}

        # Each stage with its input MCR, loaded by the rest of the chain; each block's ramp
        # reaches 1.25 times what the fitted law of the block before it puts out. The fits run
        # one at a time, block 1 too, so that the bench holds two ngspice processes at most.
        blocks = []
        for index in (1, 2, 3):
            start_block(folder, places, index, needed, taps.get(index, [])).wait()
            block_folder = os.path.join(folder, f"block{index}")
            frequency, gain = read_ac(os.path.join(block_folder, "block_ac.txt"))
            reference, delay = modelfit.small_signal(frequency, gain)
            columns = rfmeas.read_wrdata(os.path.join(block_folder, "block.txt"))
            amplitude, ramp_gain, current, base_current = modelfit.envelope_gain(columns, delay)
            if amplitude.max() < needed:
                raise BenchError(f"block{index}: the ramp reached {amplitude.max():.3f} V at the input, "
                                 f"the model needs {needed:.3f} V for {TOP_DBM:g} dBm at rfin")
            law = modelfit.fit_block(amplitude, ramp_gain, current, base_current, reference)
            law["delay_s"] = delay
            blocks.append(law)
            if index in taps:
                tap = read_taps(block_folder, taps[index])
                boost[f"tap{index}"] = tap
                log(f"block{index}: {tap['gain_slope_db']:.4f} dB/uA to {tap['gain_knee_ua']:.0f} uA, "
                    f"{tap['supply_slope_a'] * 1e3:.4f} mA/uA, tap {tap['resistance_ohm']:.0f} ohm and "
                    f"{tap['lag_s'] * 1e9:.2f} ns, fit within {tap['fit_db']:.3f} dB")
            needed = float(modelfit.block_output(law, needed))
            if index == 2:
                needed_sense = needed
            log(f"block{index}: {law['gain_db']:.3f} dB, {delay * 1e12:.1f} ps, fit within {law['fit_db']:.3f} dB "
                f"and {law['fit_deg']:.2f} deg")

        if levels["amplitude"].max() < MARGIN * needed_sense:
            raise BenchError(f"the detector staircase reached {levels['amplitude'].max():.3f} V, "
                             f"the model needs {MARGIN * needed_sense:.3f} V at the stage-2 collectors")

        # hold the boost to the first ceiling that the circuit reaches
        boost["limiter_ua"] = stage3_limit_ceiling(bias, boost["tap3"])
        boost["ceiling_ua"], holder = modelfit.boost_ceiling(mirror, boost["limiter_ua"])
        log(f"boost ceiling {boost['ceiling_ua']:.1f} uA into ct3, set by the {holder}")

        # model at this corner, driven as the chain is
        write_params(os.path.join(folder, "pyrstag_params.svh"), bias, blocks, boost, timing, corner)
        model, sweep = run_model(folder, vcc, vddb, drive_dbm)
        point = modelfit.compression_point(rfmeas.read_wrdata(sweep))

        # Where the small-signal gains alone already differ by more than the specification's
        # model_gain limit, no drive figure can bring the row back within it: the drive run is
        # stopped, and the figure printed is the small-signal part, a lower bound of the whole.
        small_error = abs(model["model_gss_db"] - chain_small)
        if math.isfinite(small_error) and small_error > limit:
            chain.stop()
            log(f"the model's small-signal gain differs from the chain's by {small_error:.3f} dB, above the "
                f"{limit:g} dB limit of model_gain, so the chain's drive run was stopped; gain_error_db is "
                f"the small-signal part alone, a lower bound")
            chain_drive = None
            error = small_error
        else:
            chain.wait()
            chain_drive = modelfit.drive_gain(rfmeas.read_wrdata(os.path.join(folder, "chain_drive.txt")))
            error = modelfit.gain_error(model["model_gss_db"], chain_small, model["model_gain_drive_db"],
                                        chain_drive)
    finally:
        chain.stop()

    figures = {
        "gain_error_db": error,
        "gss_db": model["model_gss_db"],
        "gss_chain_db": chain_small,
        "gss_blocks_db": blocks_small,
        "drive_dbm": drive_dbm,
        "gain_drive_db": model["model_gain_drive_db"],
        "op1db_dbm": point["op1db_dbm"],
        "ip1db_dbm": point["ip1db_dbm"],
        "ampm_op1db_deg": point["ampm_op1db_deg"],
        "delay_ps": sum(law["delay_s"] for law in blocks) * 1e12,
        "delay_chain_ps": chain_delay * 1e12,
        "icc_idle_ma": model["model_icc_idle_ma"],
        "icc_idle_chain_ma": chain_op["icc"] * 1e3,
        "iddb_idle_ma": model["model_iddb_idle_ma"],
        "iddb_idle_chain_ma": chain_op["iddb"] * 1e3,
        "turn_on_ns": model["model_turn_on_ns"],
        "turn_on_block_ns": timing["on_ns"],
        "turn_off_ns": model["model_turn_off_ns"],
        "turn_off_block_ns": timing["off_ns"],
    }
    if chain_drive is not None:
        figures["gain_drive_chain_db"] = chain_drive
    for index, law in enumerate(blocks, start=1):
        figures[f"fit{index}_db"] = law["fit_db"]
        figures[f"fit{index}_deg"] = law["fit_deg"]
    figures["boost_top_ua"] = float(levels["tap3"].max()) * 1e6
    figures["boost_ceiling_ua"] = boost["ceiling_ua"]
    figures["boost_fit_ua"] = detector["fit_ua"]
    figures["boost_tau_ns"] = boost["tau_s"] * 1e9
    for index in (2, 3):
        figures[f"tap{index}_fit_db"] = boost[f"tap{index}"]["fit_db"]
        figures[f"tap{index}_lag_ns"] = boost[f"tap{index}"]["lag_s"] * 1e9
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.environ.get("SIGNOFF_HEADER") or not os.environ.get("SIGNOFF_NETLIST"):
        print("model bench: run it from signoff (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST)", file=sys.stderr)
        return 2
    try:
        figures = bench(folder)
    except (BenchError, rfmeas.MeasureError, OSError, KeyError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        rfmeas.report(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
