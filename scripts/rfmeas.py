"""Waveform measurements for the pyrstag benches."""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    """A waveform that cannot give the asked figure."""


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {name: data[:, index] for index, name in enumerate(names)}
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: the scale does not rise")
    return columns


def column(columns, name):
    """Return one column, failing with its name when it is absent."""
    if name not in columns:
        raise MeasureError(f"no column {name}; have {', '.join(columns)}")
    return columns[name]


def fundamental(time, value, frequency, stop, cycles):
    """Complex peak amplitude at frequency over whole cycles that end at stop."""
    period = 1.0 / frequency
    start = stop - cycles * period
    if cycles < 1 or start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    points = 64 * cycles
    grid = start + period * cycles * np.arange(points) / points
    samples = np.interp(grid, time, value)
    phasor = 2.0 / points * np.sum(samples * np.exp(-2j * math.pi * frequency * (grid - start)))
    return phasor


def window_mean(time, value, start, stop):
    """Time average of value from start to stop."""
    if start < time[0] or stop > time[-1] * (1 + 1e-9) or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    grid = np.linspace(start, stop, 4001)
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def edge_time(time, value, level, rising, after=None):
    """Time of the first crossing of level in the given direction, after a time."""
    begin = 0 if after is None else int(np.searchsorted(time, after))
    above = value[begin:] > level
    if rising:
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    if hits.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g}")
    index = begin + hits[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def settle_after(time, value, edge, target, band, stop=None):
    """Time from edge until value stays within band times |target| of target up to stop."""
    if target == 0:
        raise MeasureError("settling target is zero")
    stop = time[-1] if stop is None else stop
    inside = (time >= edge) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no samples between {edge:.4g} and {stop:.4g} s")
    outside = np.abs(value - target) > band * abs(target)
    late = inside & outside
    if outside[inside][-1]:
        raise MeasureError(f"value is {value[inside][-1]:.4g}, still outside "
                           f"{band:.1%} of {target:.4g} at {stop:.4g} s")
    if not np.any(late):
        return 0.0
    return float(time[np.nonzero(late)[0][-1] + 1] - edge)


def fall_below(time, value, edge, limit, stop):
    """Time from edge until value stays below limit up to stop."""
    inside = (time >= edge) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no samples between {edge:.4g} and {stop:.4g} s")
    high = inside & (value >= limit)
    if value[inside][-1] >= limit:
        raise MeasureError(f"value is {value[inside][-1]:.4g}, not below {limit:.4g} at {stop:.4g} s")
    if not np.any(high):
        return 0.0
    return float(time[np.nonzero(high)[0][-1] + 1] - edge)


def dip_after_reaching(time, value, edge, target, fraction):
    """Deepest fall below fraction times target once value has first reached it after edge.

    Returns the fall as a fraction of target, 1 - least / target, or 0 when value never
    drops below that level again.
    """
    if target <= 0:
        raise MeasureError(f"dip target {target:.4g} is not positive")
    level = fraction * target
    reached = np.nonzero((time >= edge) & (value >= level))[0]
    if reached.size == 0:
        raise MeasureError(f"value never reaches {fraction:.0%} of {target:.4g} after {edge:.4g} s")
    least = float(value[reached[0]:].min())
    if least >= level:
        return 0.0
    return 1.0 - least / target


# After the presets the gain still rises with the centre taps for some 40 ns and then
# returns with the servos (time constant 70 to 80 ns). In the long runs from the
# presets, a drift d between half-windows 0.5 ns apart at the end of the judged run
# left d * SETTLE_TAU / 0.5 ns to go at slow_cold, where it is largest. At slow_hot
# the servos' return left 0.015 dB that the drift does not show.
SETTLE_TAU = 20e-9
PENDING_DB = 0.05

# Each servo returns its base line to the rest value over hundreds of ns, and the
# stage-3 base line is worth about 0.03 dB of gain per mV in the long runs.
SAG_V = 0.2e-3

# Gain in dB per volt on each preset node, from the change between the judged
# window and the end of the long runs at slow_cold and slow_hot (the larger of the
# two); for the base lines, whose change there is below 0.1 mV, from the regression
# of the gain on the line after 10 ns. Stage 1 takes no boost and its tap and base
# line moved too little to give a figure, so they take stage 2's.
NODE_DB_PER_V = {"tap1": 90.0, "tap2": 90.0, "tap3": 42.0, "det": 30.0,
                 "vb1": 147.0, "vb2": 147.0, "vb3": 29.0}


def gain_db(time, source, output, frequency, stop, cycles):
    """Transducer gain into a matched load over whole cycles that end at stop."""
    source_peak = abs(fundamental(time, source, frequency, stop, cycles))
    output_peak = abs(fundamental(time, output, frequency, stop, cycles))
    if source_peak <= 0 or output_peak <= 0:
        raise MeasureError("no drive or no output at the carrier")
    return 20.0 * math.log10(2 * output_peak / source_peak)


def pending_change(time, source, output, frequency, stop, cycles):
    """Gain drift between the two halves of the window and the change still to come."""
    period = 1.0 / frequency
    half = cycles // 2
    early = gain_db(time, source, output, frequency, stop - half * period, half)
    late = gain_db(time, source, output, frequency, stop, half)
    drift = late - early
    return drift, abs(drift) * SETTLE_TAU / (half * period)


def node_pending(columns, names, frequency, stop, cycles):
    """Change still to come on the node of names worth most gain, and that gain.

    Each node's means over three consecutive half-windows of whole cycles, the last
    ending at stop, give two changes. Their ratio, held within 0 and the ratio of a
    settling with SETTLE_TAU, is taken as that of a single exponential settling,
    whose sum of later changes is what is left to go. A node still in a fast
    settling (the detector's mirror node, about 1 ns) is so not read as slow.
    Returns the signed change in V and the gain it is worth in dB (NODE_DB_PER_V).
    """
    time = column(columns, "time")
    span = (cycles // 2) / frequency
    slowest = math.exp(-span / SETTLE_TAU)
    worst = None
    for name in names:
        if name not in NODE_DB_PER_V:
            raise MeasureError(f"no gain sensitivity for node {name}")
        value = column(columns, name)
        means = [window_mean(time, value, stop - (3 - index) * span, stop - (2 - index) * span)
                 for index in range(3)]
        earlier, later = means[1] - means[0], means[2] - means[1]
        ratio = later / earlier if earlier != 0 else slowest
        ratio = min(max(ratio, 0.0), slowest)
        pending = later * ratio / (1 - ratio)
        gain = abs(pending) * NODE_DB_PER_V[name]
        if worst is None or gain > worst[1]:
            worst = (pending, gain)
    if worst is None:
        raise MeasureError("no node to check")
    return worst


def base_sag(columns, start, stop):
    """Mean offset from rest of the base line that lies furthest off (vb1..vb3 against rest1..rest3)."""
    time = column(columns, "time")
    worst = 0.0
    for stage in (1, 2, 3):
        line = column(columns, f"vb{stage}")
        rest = column(columns, f"rest{stage}")
        if np.ptp(rest) > 1e-9:
            raise MeasureError(f"rest{stage} is not a constant")
        sag = window_mean(time, line, start, stop) - float(rest[0])
        if abs(sag) > abs(worst):
            worst = sag
    return worst


TAPS = ["tap1", "tap2", "tap3"]
BASES = ["vb1", "vb2", "vb3"]


def steady_figures(columns, frequency, cycles):
    """Figures of how far a drive record is from its continuous-wave steady state.

    Returns the gain drift between the half-windows and the change that it leaves,
    the worst base-line offset from rest, and for the centre taps, the detector's
    mirror node (det) and the base lines the change still to come on the node worth
    most gain, with that gain.
    """
    time = column(columns, "time")
    stop = time[-1]
    drift, pending = pending_change(time, column(columns, "vsrc"), column(columns, "vout"),
                                    frequency, stop, cycles)
    figures = {
        "window_drift_db": drift,
        "pending_db": pending,
        "base_sag_mv": base_sag(columns, stop - cycles / frequency, stop) * 1e3,
    }
    for label, names in (("tap", TAPS), ("detector", ["det"]), ("base", BASES)):
        change, gain = node_pending(columns, names, frequency, stop, cycles)
        figures[f"{label}_pending_mv"] = change * 1e3
        figures[f"{label}_pending_db"] = gain
    return figures


def unsettled(figures):
    """Reason why steady-state figures miss their limits, or None when they meet them."""
    if figures["pending_db"] > PENDING_DB:
        return (f"output still moves {figures['window_drift_db']:.2g} dB over the window, "
                f"about {figures['pending_db']:.2f} dB to go")
    if abs(figures["base_sag_mv"]) > SAG_V * 1e3:
        return f"a base line sits {figures['base_sag_mv']:.3f} mV from rest, so its servo has not settled"
    for label, name in (("a centre tap", "tap"), ("the detector's mirror node", "detector"), ("a base line", "base")):
        if figures[f"{name}_pending_db"] > PENDING_DB:
            return (f"{label} still has {figures[name + '_pending_mv']:.3f} mV to go, worth "
                    f"{figures[name + '_pending_db']:.3f} dB of gain")
    return None


def steady_state(columns, frequency, cycles):
    """Steady-state figures of a drive record, failing when any misses its limit."""
    figures = steady_figures(columns, frequency, cycles)
    reason = unsettled(figures)
    if reason is not None:
        raise MeasureError(reason)
    return figures


def dbm(power_w):
    """Power in dBm."""
    if power_w <= 0:
        raise MeasureError(f"power {power_w:.4g} W is not positive")
    return 10.0 * math.log10(power_w / 1e-3)


def report(name, value):
    """Print one figure in the form that the sign-off reads."""
    print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def run_post(label, file_names, measure):
    """Read the bench's wrdata files from SIGNOFF_DIR, measure and print the figures."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        records = [read_wrdata(os.path.join(folder, name)) for name in file_names]
        figures = measure(*records)
    except MeasureError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        report(name, value)
    return 0
