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
