"""Block envelopes, model laws and their fit for the pyrstag model bench."""

import math

import numpy as np
from scipy.optimize import least_squares

import rfmeas

FREQUENCY = 28e9
RESISTANCE = 50.0
ENVELOPE_CYCLES = 4
FIT_FROM = 1e-9


def amplitude_dbm(power_dbm):
    """Peak incident-wave amplitude in volts for an available power into 50 ohm."""
    return math.sqrt(2 * RESISTANCE * 1e-3 * 10 ** (power_dbm / 10))


def small_signal(frequency, gain):
    """Gain at 28 GHz and group delay from three .ac points around it."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size != 3 or not frequency[0] < FREQUENCY < frequency[2]:
        raise rfmeas.MeasureError("the .ac record must hold three points around 28 GHz")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise rfmeas.MeasureError("the .ac gain is zero or not finite")
    phase = np.unwrap(np.angle(gain))
    delay = -(phase[2] - phase[0]) / (2 * math.pi * (frequency[2] - frequency[0]))
    if not 0 < delay < 1e-9:
        raise rfmeas.MeasureError(f"group delay {delay * 1e12:.1f} ps is not between 0 and 1 ns")
    middle = np.interp(FREQUENCY, frequency, gain.real) + 1j * np.interp(FREQUENCY, frequency, gain.imag)
    return complex(middle), float(delay)


def envelope_gain(columns, delay, start=FIT_FROM, cycles=ENVELOPE_CYCLES):
    """Input amplitude, complex gain and mean currents along a ramp, output aligned by delay.

    The output window ending at t is compared with the input window ending at t - delay,
    so the ramp's rise over the block's delay does not read as compression.
    """
    time = rfmeas.column(columns, "time")
    source = rfmeas.column(columns, "vin")
    output = rfmeas.column(columns, "vout")
    supply = rfmeas.column(columns, "icc")
    base = rfmeas.column(columns, "ib")
    period = 1.0 / FREQUENCY
    first = math.ceil((start + delay) / period) + cycles
    last = math.floor(time[-1] / period)
    if last - first < 20:
        raise rfmeas.MeasureError(f"the ramp holds {max(last - first, 0)} windows after {start * 1e9:.1f} ns, needs 20")
    turn = np.exp(-2j * math.pi * FREQUENCY * delay)
    amplitude, gain, current, base_current = [], [], [], []
    for index in range(first, last + 1):
        stop = index * period
        into = rfmeas.fundamental(time, source, FREQUENCY, stop - delay, cycles)
        out = rfmeas.fundamental(time, output, FREQUENCY, stop, cycles)
        if abs(into) == 0:
            raise rfmeas.MeasureError(f"no input at {stop * 1e9:.2f} ns")
        amplitude.append(abs(into))
        gain.append(out / into * turn)
        current.append(rfmeas.window_mean(time, supply, stop - cycles * period, stop))
        base_current.append(rfmeas.window_mean(time, base, stop - cycles * period, stop))
    return np.array(amplitude), np.array(gain), np.array(current), np.array(base_current)


def compression_db(amplitude, knee, sharpness, slope):
    """Gain change of a block in dB at input amplitude: 0 below the knee, slope dB/dB above it."""
    ratio = (np.asarray(amplitude, dtype=float) / knee) ** (2 * sharpness)
    return -slope / (2 * sharpness) * 20 * np.log10(1 + ratio)


def phase_shift_deg(amplitude, shift, knee, exponent):
    """AM-PM of a block in degrees: half of shift at the knee amplitude."""
    ratio = (np.asarray(amplitude, dtype=float) / knee) ** exponent
    return shift * ratio / (1 + ratio)


def drive_rise(amplitude, knee):
    """Rise of a supply current with drive, relative: square law below the knee, linear above."""
    return np.sqrt(1 + (np.asarray(amplitude, dtype=float) / knee) ** 2) - 1


def block_output(law, amplitude):
    """Output amplitude of one block for an input amplitude."""
    change = compression_db(amplitude, law["knee_v"], law["sharpness"], law["slope"])
    return amplitude * law["gain"] * 10 ** (change / 20)


def fit_block(amplitude, gain, current, base_current, reference):
    """Fit one block's laws to its ramp; reference is its .ac gain at 28 GHz."""
    amplitude = np.asarray(amplitude, dtype=float)
    if amplitude.size < 20 or np.any(~np.isfinite(amplitude)) or np.any(amplitude <= 0):
        raise rfmeas.MeasureError("a ramp needs 20 positive, finite amplitudes")
    span_db = 20 * math.log10(amplitude.max() / amplitude.min())
    if span_db < 20:
        raise rfmeas.MeasureError(f"the ramp spans {span_db:.1f} dB of input, needs 20")
    ratio = np.asarray(gain) / reference
    change = 20 * np.log10(np.abs(ratio))
    shift = np.degrees(np.angle(ratio))
    top = amplitude.max()

    # compression: knee, sharpness and large-signal slope
    compression = least_squares(
        lambda x: compression_db(amplitude, *x) - change,
        [top / 4, 1.0, 0.5], bounds=([top * 1e-3, 0.3, 0.02], [top * 10, 5.0, 1.0]))

    # AM-PM
    turning = least_squares(
        lambda x: phase_shift_deg(amplitude, *x) - shift,
        [shift[-1] if shift[-1] != 0 else 1.0, top / 3, 2.0],
        bounds=([-90, top * 1e-3, 1.0], [90, top * 10, 6.0]))

    # collector and base current rise, sharing the knee of the collector current
    idle = float(current[0])
    supply = least_squares(
        lambda x: x[0] * drive_rise(amplitude, x[1]) - (np.asarray(current) - idle),
        [max(float(current[-1]) - idle, 1e-6), top / 4], bounds=([0, top * 1e-3], [1.0, top * 10]))
    knee = supply.x[1]
    rise = drive_rise(amplitude, knee)
    base_idle = float(base_current[0])
    base_step = float(np.dot(rise, np.asarray(base_current) - base_idle) / max(np.dot(rise, rise), 1e-30))

    return {
        "gain": abs(reference),
        "gain_db": 20 * math.log10(abs(reference)),
        "phase_deg": math.degrees(np.angle(reference)),
        "knee_v": compression.x[0],
        "sharpness": compression.x[1],
        "slope": compression.x[2],
        "fit_db": float(np.max(np.abs(compression.fun))),
        "shift_deg": turning.x[0],
        "shift_knee_v": turning.x[1],
        "shift_exponent": turning.x[2],
        "fit_deg": float(np.max(np.abs(turning.fun))),
        "current_rise_a": supply.x[0],
        "current_knee_v": knee,
        "base_rise_a": base_step,
        "fit_a": float(np.max(np.abs(supply.fun))),
        "top_v": top,
    }


def drive_gain(columns, cycles=28):
    """Transducer gain in dB of one drive transient, over whole cycles at its end.

    The record must end in its continuous-wave steady state (rfmeas.steady_state).
    """
    time = rfmeas.column(columns, "time")
    rfmeas.steady_state(columns, FREQUENCY, cycles)
    return rfmeas.gain_db(time, rfmeas.column(columns, "vsrc"), rfmeas.column(columns, "vout"),
                          FREQUENCY, time[-1], cycles)


def gain_error(model_small_db, chain_small_db, model_drive_db, chain_drive_db):
    """Larger absolute difference of model and transistor gain, small-signal and at the drive."""
    values = [model_small_db, chain_small_db, model_drive_db, chain_drive_db]
    if any(value is None or not math.isfinite(value) for value in values):
        raise rfmeas.MeasureError(f"a gain is missing or not finite: {values}")
    return max(abs(model_small_db - chain_small_db), abs(model_drive_db - chain_drive_db))


def compression_point(columns):
    """Output power, input power and AM-PM where the model's gain is 1 dB below small signal."""
    power_in = rfmeas.column(columns, "pin_dbm")
    power_out = rfmeas.column(columns, "pout_dbm")
    gain = rfmeas.column(columns, "gain_db")
    phase = rfmeas.column(columns, "phase_deg")
    if np.any(np.diff(power_in) <= 0):
        raise rfmeas.MeasureError("the sweep's input power does not rise")
    target = gain[0] - 1.0
    below = np.nonzero(gain <= target)[0]
    if below.size == 0:
        raise rfmeas.MeasureError(f"the gain never falls 1 dB below {gain[0]:.2f} dB")
    index = below[0]
    if index == 0:
        raise rfmeas.MeasureError("the sweep starts compressed")
    fraction = (gain[index - 1] - target) / (gain[index - 1] - gain[index])

    def at(values):
        return float(values[index - 1] + fraction * (values[index] - values[index - 1]))

    return {"op1db_dbm": at(power_out), "ip1db_dbm": at(power_in), "ampm_op1db_deg": at(phase)}


def detector_current(amplitude, scale, threshold, exponent, ceiling):
    """Boost current against the stage-2 collector amplitude: B ((a / AB)^N - 1) above AB, at most BMAX."""
    ratio = np.maximum(np.asarray(amplitude, dtype=float) / threshold, 1.0)
    return np.minimum(scale * (ratio ** exponent - 1.0), ceiling)


def saturating_change(current, slope, knee):
    """Change against a centre-tap current: slope at zero, approaching slope * knee."""
    return slope * knee * (1.0 - np.exp(-np.asarray(current, dtype=float) / knee))


def staircase_levels(columns, ends, hold, settled=0.01):
    """Sense amplitude and settled mean currents at the end of each staircase level.

    Each level is read over its last nanosecond and must differ from the
    nanosecond before by less than settled times the largest boost current.
    """
    time = rfmeas.column(columns, "time")
    sense = rfmeas.column(columns, "vsense")
    names = ("itap2", "itap3", "iddb")
    traces = [rfmeas.column(columns, name) for name in names]
    window = 1e-9
    cycles = round(window * FREQUENCY)
    if len(ends) < 4:
        raise rfmeas.MeasureError(f"a staircase needs four levels, has {len(ends)}")
    if hold < 2 * window:
        raise rfmeas.MeasureError(f"a level held {hold * 1e9:.2f} ns cannot be read over two windows")
    amplitude, late, early = [], [], []
    for stop in ends:
        amplitude.append(abs(rfmeas.fundamental(time, sense, FREQUENCY, stop, cycles)))
        late.append([rfmeas.window_mean(time, trace, stop - window, stop) for trace in traces])
        early.append([rfmeas.window_mean(time, trace, stop - 2 * window, stop - window) for trace in traces])
    late = np.array(late)
    early = np.array(early)
    top = np.max(np.abs(late[:, :2]))
    if not top > 0:
        raise rfmeas.MeasureError("the staircase draws no boost current")
    drift = np.max(np.abs(late[:, :2] - early[:, :2]), axis=1)
    if np.any(drift > settled * top):
        level = int(np.argmax(drift))
        raise rfmeas.MeasureError(f"level {level} still moves {drift[level] * 1e6:.2f} uA over its last ns")
    return {"amplitude": np.array(amplitude), "tap2": late[:, 0], "tap3": late[:, 1], "iddb": late[:, 2]}


def step_time_constant(columns, starts, stops, name="itap3", significant=0.05, moved=0.03):
    """Longest 63% time of the staircase steps into the working range of the boost current.

    A step counts when it ends above significant and moves by more than moved,
    both as fractions of the largest current, so that the dead zone's slow
    start does not set the figure.
    """
    time = rfmeas.column(columns, "time")
    trace = rfmeas.column(columns, name)
    period = 1.0 / FREQUENCY
    steps = []
    for start, stop in zip(starts, stops):
        grid = np.arange(start, stop, period / 4)
        if grid.size < 8 or start - period < time[0] or stop > time[-1] * (1 + 1e-9):
            raise rfmeas.MeasureError(f"the step at {start * 1e9:.2f} ns lies outside the record")
        mean = np.array([rfmeas.window_mean(time, trace, moment - period, moment) for moment in grid])
        before = rfmeas.window_mean(time, trace, start - period, start)
        steps.append((grid - start, before, mean))
    top = max(np.max(np.abs(mean)) for _, _, mean in steps)
    if not top > 0:
        raise rfmeas.MeasureError(f"{name} never leaves zero")
    times = []
    for offset, before, mean in steps:
        change = mean[-1] - before
        if abs(mean[-1]) < significant * top or abs(change) < moved * top:
            continue
        reached = np.nonzero((mean - before) / change >= 1 - math.exp(-1))[0]
        times.append(offset[reached[0]])
    if not times:
        raise rfmeas.MeasureError("no step moves the boost current enough to time it")
    return float(max(times))


def mirror_ceiling(levels, flat=0.03, count=2):
    """Largest boost current into ct3 in uA, read where the staircase's top levels stop rising.

    Each of the last count steps must raise the ct3 current by less than flat
    times its top, so that a staircase that ends on the rising part of the law
    fails here instead of leaving the ceiling to the fit.
    """
    if "tap3" not in levels:
        raise rfmeas.MeasureError("the staircase holds no ct3 current")
    tap3 = np.asarray(levels["tap3"], dtype=float)
    if tap3.size < count + 2 or np.any(~np.isfinite(tap3)):
        raise rfmeas.MeasureError(f"the ceiling needs {count + 2} finite levels of ct3 current")
    top = float(tap3.max())
    if not top > 0:
        raise rfmeas.MeasureError("the staircase draws no boost current into ct3")
    rise = np.diff(tap3[-count - 1:])
    if np.any(np.abs(rise) > flat * top):
        step = float(np.max(np.abs(rise)))
        raise rfmeas.MeasureError(f"the staircase ends with ct3 still moving {step * 1e6:.1f} uA a level "
                                  f"at {tap3[-1] * 1e6:.1f} uA, above {flat:.0%} of it; the mirror is not "
                                  f"saturated, so take the staircase higher")
    return float(np.mean(tap3[-count - 1:])) * 1e6


def fit_detector(levels, ceiling_ua):
    """Detector law, the stage-2 share and the bias-supply draw from the staircase levels.

    The ceiling is the one that the staircase read (mirror_ceiling), held in the fit.
    """
    amplitude = np.asarray(levels["amplitude"], dtype=float)
    tap2 = np.asarray(levels["tap2"], dtype=float)
    tap3 = np.asarray(levels["tap3"], dtype=float)
    rise = np.asarray(levels["iddb"], dtype=float)
    if amplitude.size < 4 or np.any(~np.isfinite(amplitude)) or np.any(np.diff(amplitude) <= 0):
        raise rfmeas.MeasureError("the staircase needs four or more rising, finite amplitudes")
    if not all(values.size == amplitude.size and np.all(np.isfinite(values)) for values in (tap2, tap3, rise)):
        raise rfmeas.MeasureError("a staircase current is missing or not finite")
    rise = rise - rise[0]
    top = float(tap3.max())
    if not top > 0 or tap3[0] > 0.01 * top:
        raise rfmeas.MeasureError("the boost current must rise from zero at the lowest level")
    if not 0.5 * top * 1e6 <= ceiling_ua <= 1.5 * top * 1e6:
        raise rfmeas.MeasureError(f"a ceiling of {ceiling_ua:.1f} uA does not belong to a staircase that "
                                  f"reaches {top * 1e6:.1f} uA")
    on = np.nonzero(tap3 > 0.01 * top)[0]
    threshold = 0.8 * float(amplitude[on[0]])
    scale = 1e6 * np.asarray(tap3)
    law = least_squares(
        lambda x: detector_current(amplitude, *x, ceiling_ua) - scale,
        [top * 1e6 / 10, threshold, 2.0],
        bounds=([1e-3, amplitude[0] * 0.1, 0.5], [1e5, amplitude[-1], 8.0]))
    total = tap2 + tap3
    return {
        "scale_ua": law.x[0], "threshold_v": law.x[1], "exponent": law.x[2], "ceiling_ua": float(ceiling_ua),
        "share2": float(np.dot(tap3, tap2) / np.dot(tap3, tap3)),
        "iddb_ratio": float(np.dot(total, rise) / np.dot(total, total)),
        "fit_ua": float(np.max(np.abs(law.fun))),
    }


def limit_current(rows, vddb, flat=0.02, active=0.2):
    """Stage-3 current that the limiter holds, from operating points with the mirror input pulled past it.

    rows hold isink, icc3 and vlimit (the comparator output), in rising isink.
    Every row must have the comparator more than active volts below vddb, and
    icc3 may differ by at most flat (relative) between the rows, so that a
    limiter that never acts or gives way does not read as a limit.
    """
    if len(rows) < 2:
        raise rfmeas.MeasureError(f"the limit needs two operating points, has {len(rows)}")
    try:
        sinks = np.array([row["isink"] for row in rows], dtype=float)
        currents = np.array([row["icc3"] for row in rows], dtype=float)
        outputs = np.array([row["vlimit"] for row in rows], dtype=float)
    except KeyError as error:
        raise rfmeas.MeasureError(f"a limit operating point lacks {error}") from error
    if not (np.all(np.isfinite(sinks)) and np.all(np.isfinite(currents)) and np.all(np.isfinite(outputs))):
        raise rfmeas.MeasureError("a limit operating point is not finite")
    if np.any(np.diff(sinks) <= 0) or not np.all(currents > 0):
        raise rfmeas.MeasureError("the limit's sinks must rise and its stage-3 currents be positive")
    if np.any(outputs > vddb - active):
        raise rfmeas.MeasureError(f"the limiter's comparator reads {outputs.min():.3f} to {outputs.max():.3f} V "
                                  f"against vddb {vddb:.3f} V: it does not act at every sink")
    spread = (currents.max() - currents.min()) / currents.max()
    if spread > flat:
        raise rfmeas.MeasureError(f"stage 3 moves {spread:.1%} between the limit's sinks "
                                  f"({currents.min() * 1e3:.2f} to {currents.max() * 1e3:.2f} mA)")
    return float(currents[-1])


def limiter_ceiling(currents, supply, limit):
    """Boost current into ct3 in uA at which block 3's supply current reaches limit (A).

    currents (uA) and supply (A) are block 3's centre-tap sweep. A limit above
    the whole sweep returns inf, since the limiter then never acts below the
    sweep's top.
    """
    currents = np.asarray(currents, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if currents.size < 2 or supply.size != currents.size or currents[0] != 0 or np.any(np.diff(currents) <= 0):
        raise rfmeas.MeasureError("the centre-tap sweep must start at 0 and rise, one supply current a step")
    if not (np.all(np.isfinite(supply)) and limit is not None and math.isfinite(limit)):
        raise rfmeas.MeasureError(f"a supply current or the limit ({limit}) is not finite")
    if np.any(np.diff(supply) <= 0):
        raise rfmeas.MeasureError("block 3's supply current does not rise with its centre-tap current")
    if not limit > supply[0]:
        raise rfmeas.MeasureError(f"the limit {limit * 1e3:.2f} mA is not above block 3's idle "
                                  f"{supply[0] * 1e3:.2f} mA")
    if limit >= supply[-1]:
        return math.inf
    return float(np.interp(limit, supply, currents))


def boost_ceiling(mirror_ua, limiter_ua):
    """The ceiling that holds first, and which one it is."""
    if not (mirror_ua > 0 and limiter_ua > 0):
        raise rfmeas.MeasureError(f"ceilings of {mirror_ua} and {limiter_ua} uA")
    if limiter_ua < mirror_ua:
        return float(limiter_ua), "limiter"
    return float(mirror_ua), "mirror"


def fit_tap(currents, gains, supply):
    """Gain, phase and supply current of a block against its centre-tap current in uA."""
    currents = np.asarray(currents, dtype=float)
    gains = np.asarray(gains, dtype=complex)
    supply = np.asarray(supply, dtype=float)
    if currents.size < 4 or currents[0] != 0 or np.any(np.diff(currents) <= 0):
        raise rfmeas.MeasureError("the centre-tap currents must start at 0 and rise over four values")
    if gains.size != currents.size or supply.size != currents.size or np.any(gains == 0):
        raise rfmeas.MeasureError("a centre-tap gain or current is missing")
    ratio = gains / gains[0]
    change = 20 * np.log10(np.abs(ratio))
    shift = np.degrees(np.angle(ratio))
    top = currents[-1]
    fits = []
    for values in (change, shift):
        guess = values[1] / currents[1]
        low, high = (-10.0, 10.0)
        fit = least_squares(lambda x: saturating_change(currents, *x) - values, [guess, top],
                            bounds=([low, top * 0.01], [high, top * 100]))
        fits.append(fit)
    rise = supply - supply[0]
    return {
        "gain_slope_db": fits[0].x[0], "gain_knee_ua": fits[0].x[1],
        "phase_slope_deg": fits[1].x[0], "phase_knee_ua": fits[1].x[1],
        "supply_slope_a": float(np.dot(currents, rise) / np.dot(currents, currents)),
        "fit_db": float(np.max(np.abs(fits[0].fun))), "fit_deg": float(np.max(np.abs(fits[1].fun))),
    }


def tap_lag(frequency, impedance):
    """Low-frequency resistance and single-pole time constant of a centre tap from its impedance."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.size < 4 or np.any(np.diff(frequency) <= 0) or np.any(impedance == 0):
        raise rfmeas.MeasureError("the centre-tap impedance needs four rising frequencies")
    resistance = impedance[0].real
    if not resistance > 0:
        raise rfmeas.MeasureError(f"the centre tap reads {resistance:.3g} ohm at {frequency[0]:.3g} Hz")
    if abs(impedance[0].imag) > 0.05 * resistance:
        raise rfmeas.MeasureError(f"the centre tap is already reactive at {frequency[0]:.3g} Hz")
    band = np.abs(impedance) >= 0.5 * abs(impedance[0])
    omega = 2 * math.pi * frequency[band]
    turn = np.imag(impedance[0] / impedance[band])
    tau = float(np.dot(omega, turn) / np.dot(omega, omega))
    if not tau > 0 or np.all(band):
        raise rfmeas.MeasureError("the centre-tap impedance shows no pole within its frequencies")
    return float(resistance), tau
