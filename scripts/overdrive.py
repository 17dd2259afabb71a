"""Overdrive and drive step of the drive bench."""

import argparse
import concurrent.futures
import os
import shutil
import subprocess
import sys
import threading

import numpy as np

import boost_loop
import drive_post
import rfmeas

CONFIG = "signoff/pyrstag.toml"
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_xcap",
           "crossing_ss_bcs_hot", "crossing_ff_hbtslow_hot", "crossing_ss_cold_high"]
STEP_CORNERS = ["tt", "fast_cold"]
RAISES_DB = [3.0, 6.0]
STEP_DB = 6.0
STEP_AT = 1e-9
STEP_STOP = 201e-9
LIMIT_MA = 70.0
LOOP_CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_xcap"]
# at the 6 dBm drive, and 6 dB beyond it, where the limiter holds stage 3 at its limit
LOOP_RAISES_DB = [0.0, 6.0]
DETECTOR_STEP = 0.1
# preset runs after the first above the 6 dBm drive, where the limiter's output is searched
# as well (the bench itself takes four)
RAISED_PASSES = 8

lock = threading.Lock()


def progress(text):
    with lock:
        print(text)
        sys.stdout.flush()


def period_mean(time, value, frequency):
    """Mean of value over the carrier period that ends at each point of a uniform grid.

    Returns the grid, from one period after the record starts, and the means.
    """
    period = 1.0 / frequency
    if time[-1] - time[0] < 2 * period:
        raise rfmeas.MeasureError("record shorter than two carrier periods")
    points = 64
    grid = np.arange(time[0], time[-1] + period / (2 * points), period / points)
    samples = np.interp(grid, time, value)
    area = np.concatenate([[0.0], np.cumsum(0.5 * (samples[1:] + samples[:-1]))]) * (period / points)
    return grid[points:], (area[points:] - area[:-points]) / period


def excursion(time, current, frequency, limit, start):
    """Peak of the period-mean current after start and the time it spends above limit."""
    grid, mean = period_mean(time, current, frequency)
    after = grid >= start
    if not np.any(after):
        raise rfmeas.MeasureError(f"no record after {start:.4g} s")
    mean = mean[after]
    step = grid[1] - grid[0]
    return float(mean.max()), float(np.count_nonzero(mean > limit) * step)


def level_figures(ac_columns, columns):
    """Figures of one overdrive level, whether it has settled or not.

    Returns the drive bench's figures with each base line's shift from rest and the
    reason it has not settled, or None.
    """
    figures = drive_post.measure(ac_columns, columns, judge=False)
    time = rfmeas.column(columns, "time")
    stop = time[-1]
    for stage in (1, 2, 3):
        rest = rfmeas.column(columns, f"rest{stage}")
        line = rfmeas.window_mean(time, rfmeas.column(columns, f"vb{stage}"),
                                  stop - drive_post.CYCLES / drive_post.FREQUENCY, stop)
        figures[f"base{stage}_shift_mv"] = (line - float(rest[0])) * 1e3
    figures["unsettled"] = rfmeas.unsettled(figures)
    return figures


def step_figures(ac_columns, columns, limit, step_at=STEP_AT):
    """Peak stage-3 current after a drive step, its time above limit, and the end state."""
    time = rfmeas.column(columns, "time")
    supply = -(rfmeas.column(columns, "ic3p") + rfmeas.column(columns, "ic3n"))
    before = rfmeas.window_mean(time, supply, max(time[0], step_at - 0.5e-9), step_at)
    peak, above = excursion(time, supply, drive_post.FREQUENCY, limit, step_at)
    figures = level_figures(ac_columns, columns)
    figures.update({"i3_before_ma": before * 1e3, "i3_peak_ma": peak * 1e3, "above_limit_ns": above * 1e9})
    return figures


def run(command, folder, log):
    with open(os.path.join(folder, log), "w") as handle:
        return subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode


def bench(root, out, corner, reuse=False):
    """Run the drive bench at one corner, which also writes the deck that the other runs copy."""
    folder = os.path.join(out, corner, "bench")
    deck = os.path.join(folder, "spec", "drive", corner)
    if reuse and os.path.isfile(os.path.join(deck, "drive.txt")):
        progress(f"{corner}: drive bench from {folder}")
        return deck
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(os.path.dirname(folder), exist_ok=True)
    progress(f"{corner}: drive bench")
    with open(os.path.join(out, corner, "bench.log"), "w") as handle:
        subprocess.run(["signoff", "sim", CONFIG, "drive", "--corner", corner, "--samples", "0", "-j", "1",
                        "--out", os.path.abspath(folder)], cwd=root, stdout=handle, stderr=subprocess.STDOUT)
    if not os.path.isfile(os.path.join(deck, "drive.txt")):
        raise rfmeas.MeasureError(f"{corner}: the drive bench wrote no drive.txt; see {out}/{corner}/bench.log")
    return deck


running = {}


def variant(out, corner, deck, name, settings, reuse=False):
    """Run the bench's deck again in its own folder with ngspice -D settings, once a folder.

    A level that the overdrive table and the boost loop both need runs once: a second
    caller waits for the first one's run and takes its folder.
    """
    folder = os.path.join(out, corner, name)
    with lock:
        first = folder not in running
        if first:
            running[folder] = threading.Lock()
            running[folder].acquire()
    if not first:
        with running[folder]:
            if not os.path.isfile(os.path.join(folder, "drive.txt")):
                raise rfmeas.MeasureError(f"{corner} {name}: the shared run gave no record; see {folder}/run.log")
            return folder
    try:
        return run_variant(folder, corner, deck, name, settings, reuse)
    finally:
        running[folder].release()


def run_variant(folder, corner, deck, name, settings, reuse):
    if reuse and os.path.isfile(os.path.join(folder, "drive.txt")):
        progress(f"{corner}: {name} from {folder}")
        return folder
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    for file_name in ("run.sp", "cells.spice"):
        shutil.copy(os.path.join(deck, file_name), folder)
    shutil.copy(os.path.join(deck, "..", "..", "..", "spice", ".spiceinit"), folder)
    command = ["ngspice"]
    for key, value in settings.items():
        command += ["-D", f"{key}={value}"]
    command += ["-b", "run.sp"]
    progress(f"{corner}: {name} ({' '.join(command)})")
    status = run(command, folder, "run.log")
    if status != 0 or not os.path.isfile(os.path.join(folder, "drive.txt")):
        raise rfmeas.MeasureError(f"{corner} {name}: ngspice exited with {status}; see {folder}/run.log")
    return folder


def records(folder):
    return rfmeas.read_wrdata(os.path.join(folder, "drive_ac.txt")), rfmeas.read_wrdata(os.path.join(folder, "drive.txt"))


def level_row(corner, raise_db, folder):
    try:
        figures = level_figures(*records(folder))
    except rfmeas.MeasureError as error:
        return {"corner": corner, "raise_db": raise_db, "error": str(error)}
    return dict(figures, corner=corner, raise_db=raise_db)


def step_row(corner, folder, limit):
    try:
        figures = step_figures(*records(folder), limit * 1e-3)
    except rfmeas.MeasureError as error:
        return {"corner": corner, "error": str(error)}
    return dict(figures, corner=corner)


def format_table(header, rows, cells):
    """Markdown table of the rows, a failed row carrying its error in the last column."""
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in rows:
        first = [row["corner"]] + ([f"{row['raise_db']:g}"] if "raise_db" in row else [])
        if "error" in row:
            blanks = [""] * (len(header) - len(first) - 1)
            lines.append("| " + " | ".join(first + blanks + [f"failed: {row['error']}"]) + " |")
            continue
        settled = "yes" if row["unsettled"] is None else f"no: {row['unsettled']}"
        lines.append("| " + " | ".join(first + cells(row) + [settled]) + " |")
    return lines


def format_levels(rows):
    header = ["Corner", "Beyond the drive (dB)", "Pout (dBm)", "Gain change (dB)", "I3 average (mA)", "vce_peak (V)",
              "vb1 shift (mV)", "vb2 shift (mV)", "vb3 shift (mV)", "Settled"]
    return format_table(header, rows, lambda row: [
        f"{row['pout_dbm']:.2f}", f"{row['gain_delta_db']:+.3f}", f"{row['i3_avg_ma']:.2f}",
        f"{row['vce_peak_v']:.3f}", f"{row['base1_shift_mv']:+.3f}", f"{row['base2_shift_mv']:+.3f}",
        f"{row['base3_shift_mv']:+.3f}"])


def format_steps(rows, limit):
    header = ["Corner", "I3 before (mA)", "I3 peak, one-period mean (mA)", f"Time above {limit:g} mA (ns)",
              "I3 at the end (mA)", "Gain change at the end (dB)", "Settled at the end"]
    return format_table(header, rows, lambda row: [
        f"{row['i3_before_ma']:.2f}", f"{row['i3_peak_ma']:.2f}", f"{row['above_limit_ns']:.2f}",
        f"{row['i3_avg_ma']:.2f}", f"{row['gain_delta_db']:+.3f}"])


def loop_row(corner, raise_db, nominal, stepped):
    try:
        figures = boost_loop.loop_gain(rfmeas.read_wrdata(os.path.join(nominal, "drive.txt")),
                                       rfmeas.read_wrdata(os.path.join(stepped, "drive.txt")))
        figures.update(level_figures(*records(nominal)))
    except rfmeas.MeasureError as error:
        return {"corner": corner, "raise_db": raise_db, "error": str(error)}
    return dict(figures, corner=corner, raise_db=raise_db)


def format_loops(rows):
    header = ["Corner", "Beyond the drive (dB)", "I3 average (mA)", "Gain change (dB)", "Pair current (uA)",
              "Step (uA)", "Pair change (uA)", "Loop gain", "Settled"]
    return format_table(header, rows, lambda row: [
        f"{row['i3_avg_ma']:.2f}", f"{row['gain_delta_db']:+.3f}", f"{row['pair_ua']:.1f}",
        f"{row['step_ua']:.3f}", f"{row['pair_change_ua']:+.3f}", f"{row['loop_gain']:.3f}"])


def main():
    parser = argparse.ArgumentParser(description="drive bench beyond the 6 dBm drive, and a drive step")
    parser.add_argument("--corners", nargs="*", default=CORNERS)
    parser.add_argument("--raise-db", nargs="*", type=float, default=RAISES_DB)
    parser.add_argument("--step-corners", nargs="*", default=STEP_CORNERS)
    parser.add_argument("--step-db", type=float, default=STEP_DB)
    parser.add_argument("--step-stop", type=float, default=STEP_STOP)
    parser.add_argument("--limit-ma", type=float, default=LIMIT_MA)
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--out", default="build/overdrive")
    parser.add_argument("--loop-corners", nargs="*", default=[])
    parser.add_argument("--loop-raise-db", nargs="*", type=float, default=LOOP_RAISES_DB)
    parser.add_argument("--detector-step", type=float, default=DETECTOR_STEP)
    parser.add_argument("--passes", type=int, default=RAISED_PASSES,
                        help="preset runs after the first for each level beyond the 6 dBm drive")
    parser.add_argument("--reuse", action="store_true", help="keep every run that has already written its record")
    arguments = parser.parse_args()
    root = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
    out = os.path.abspath(arguments.out)
    os.makedirs(out, exist_ok=True)

    # run each corner's bench, then its raised levels and its step beside the others
    corners = list(dict.fromkeys(arguments.corners + arguments.step_corners + arguments.loop_corners))
    levels, steps, loops = [], [], []
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs)

    def follow(corner):
        try:
            deck = bench(root, out, corner, arguments.reuse)
        except rfmeas.MeasureError as error:
            progress(str(error))
            if corner in arguments.corners:
                for raise_db in [0.0] + arguments.raise_db:
                    levels.append({"corner": corner, "raise_db": raise_db, "error": str(error)})
            if corner in arguments.step_corners:
                steps.append({"corner": corner, "error": str(error)})
            return []
        work = []
        if corner in arguments.corners:
            levels.append(level_row(corner, 0.0, deck))
            for raise_db in arguments.raise_db:
                work.append(pool.submit(raised, corner, deck, raise_db))
        if corner in arguments.step_corners:
            work.append(pool.submit(stepped, corner, deck))
        if corner in arguments.loop_corners:
            for raise_db in arguments.loop_raise_db:
                work.append(pool.submit(looped, corner, deck, raise_db))
        return work

    def raised_settings(raise_db):
        settings = {"drive_raise_db": raise_db}
        if raise_db > 0:
            settings["drive_passes"] = arguments.passes
        return settings

    def looped(corner, deck, raise_db):
        try:
            if raise_db == 0:
                nominal = deck
            else:
                nominal = variant(out, corner, deck, f"raise_{raise_db:g}db", raised_settings(raise_db),
                                  arguments.reuse)
            stepped_folder = variant(out, corner, deck, f"loop_{raise_db:g}db",
                                     dict(raised_settings(raise_db), detector_step=arguments.detector_step),
                                     arguments.reuse)
        except rfmeas.MeasureError as error:
            loops.append({"corner": corner, "raise_db": raise_db, "error": str(error)})
            return
        loops.append(loop_row(corner, raise_db, nominal, stepped_folder))
        progress(f"{corner}: boost loop at {raise_db:g} dB beyond done")

    def raised(corner, deck, raise_db):
        try:
            folder = variant(out, corner, deck, f"raise_{raise_db:g}db", raised_settings(raise_db), arguments.reuse)
        except rfmeas.MeasureError as error:
            levels.append({"corner": corner, "raise_db": raise_db, "error": str(error)})
            return
        levels.append(level_row(corner, raise_db, folder))
        progress(f"{corner}: {raise_db:g} dB beyond done")

    def stepped(corner, deck):
        settings = {"drive_step_db": arguments.step_db, "drive_tstep": "1p",
                    "drive_stop": f"{arguments.step_stop:g}", "drive_record": f"{arguments.step_stop:g}"}
        try:
            folder = variant(out, corner, deck, f"step_{arguments.step_db:g}db", settings, arguments.reuse)
        except rfmeas.MeasureError as error:
            steps.append({"corner": corner, "error": str(error)})
            return
        steps.append(step_row(corner, folder, arguments.limit_ma))
        progress(f"{corner}: step done")

    first = [pool.submit(follow, corner) for corner in corners]
    for future in first:
        for later in future.result():
            later.result()
    pool.shutdown()

    # write and print the tables in corner order
    order = {corner: index for index, corner in enumerate(corners)}
    levels.sort(key=lambda row: (order[row["corner"]], row["raise_db"]))
    steps.sort(key=lambda row: order[row["corner"]])
    loops.sort(key=lambda row: (order[row["corner"]], row["raise_db"]))
    lines = []
    if levels:
        lines += ["## Beyond the 6 dBm drive", ""] + format_levels(levels)
    if loops:
        lines += ["", f"## Boost loop gain, MPS scaled by {1 + arguments.detector_step:g}", ""] + format_loops(loops)
    if steps:
        lines += ["", f"## Step from the 6 dBm drive to {arguments.step_db:g} dB beyond, at {STEP_AT * 1e9:g} ns, "
                  f"{arguments.step_stop * 1e9:g} ns run", ""] + format_steps(steps, arguments.limit_ma)
    text = "\n".join(lines) + "\n"
    with open(os.path.join(out, "table.md"), "w") as handle:
        handle.write(text)
    print(text)
    failed = [row for row in levels + steps + loops if "error" in row]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
