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


# A drive preset at its centre taps leaves the self-heating of the stages, coupled
# through their bias, as its slowest motion (11 ns at tt and slow_hot), so a drift d
# between half-windows 0.5 ns apart leaves about d * SETTLE_TAU / 0.5 ns to go.
SETTLE_TAU = 15e-9
PENDING_DB = 0.05

# Each servo returns its base line to the rest value over hundreds of ns, and the
# stage-3 base line is worth about 0.05 dB of gain per mV.
SAG_V = 0.2e-3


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


def steady_state(columns, frequency, cycles):
    """Check that a drive record ends in its continuous-wave steady state.

    Returns the drift between the half-windows, the change that it leaves and the
    worst base-line offset, and fails when either is too large.
    """
    time = column(columns, "time")
    stop = time[-1]
    drift, pending = pending_change(time, column(columns, "vsrc"), column(columns, "vout"),
                                    frequency, stop, cycles)
    if pending > PENDING_DB:
        raise MeasureError(f"output still moves {drift:.2g} dB over the window, about {pending:.2f} dB to go")
    sag = base_sag(columns, stop - cycles / frequency, stop)
    if abs(sag) > SAG_V:
        raise MeasureError(f"a base line sits {sag * 1e3:.3f} mV from rest, so its servo has not settled")
    return drift, pending, sag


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
