"""Gain change and peak Vce of the single-drive transient."""

import math
import sys

import numpy as np

import rfmeas

FREQUENCY = 28e9
RESISTANCE = 50.0
CYCLES = 28
VCE_COLUMNS = [f"vce_s{stage}{side}" for stage in (1, 2, 3) for side in "pnr"]


def small_signal_db(columns):
    """Small-signal gain at 28 GHz from the .ac record."""
    frequency = rfmeas.column(columns, "frequency")
    gain = rfmeas.column(columns, "s21db")
    if not frequency[0] <= FREQUENCY <= frequency[-1]:
        raise rfmeas.MeasureError("the .ac record does not span 28 GHz")
    return float(np.interp(FREQUENCY, frequency, gain))


def measure(ac_columns, columns, judge=True):
    """Figures of one drive transient against its small-signal gain.

    With judge set, a record that has not reached its continuous-wave steady state fails.
    """
    gain_ss = small_signal_db(ac_columns)
    time = rfmeas.column(columns, "time")
    source = rfmeas.column(columns, "vsrc")
    output = rfmeas.column(columns, "vout")

    # take the fundamental over whole cycles at the end of the record
    stop = time[-1]
    source_peak = abs(rfmeas.fundamental(time, source, FREQUENCY, stop, CYCLES))
    output_peak = abs(rfmeas.fundamental(time, output, FREQUENCY, stop, CYCLES))
    if source_peak <= 0 or output_peak <= 0:
        raise rfmeas.MeasureError("no signal at 28 GHz")
    available = source_peak ** 2 / (8 * RESISTANCE)
    delivered = output_peak ** 2 / (2 * RESISTANCE)
    gain = 10 * math.log10(delivered / available)

    # check the continuous-wave steady state
    if judge:
        steady = rfmeas.steady_state(columns, FREQUENCY, CYCLES)
    else:
        steady = rfmeas.steady_figures(columns, FREQUENCY, CYCLES)

    # take the power into the output transformer from both collectors
    collector = 0.0
    for side in "pn":
        voltage = rfmeas.fundamental(time, rfmeas.column(columns, f"vc3{side}"), FREQUENCY, stop, CYCLES)
        current = rfmeas.fundamental(time, rfmeas.column(columns, f"ic3{side}"), FREQUENCY, stop, CYCLES)
        collector += 0.5 * float(np.real(voltage * np.conj(current)))
    if collector <= delivered * 0.5:
        raise rfmeas.MeasureError(f"power into the output transformer {collector:.4g} W is below "
                                  f"half the output {delivered:.4g} W")

    # Take the stage-3 average current from both primary halves. They are counted out
    # of the collectors, so the supply current is their negated sum.
    stage3 = -rfmeas.window_mean(time, rfmeas.column(columns, "ic3p") + rfmeas.column(columns, "ic3n"),
                                 stop - CYCLES / FREQUENCY, stop)
    if stage3 <= 0:
        raise rfmeas.MeasureError(f"stage-3 average current {stage3 * 1e3:.3g} mA is not positive")

    # take the peak over every HBT group
    peaks = []
    for name in VCE_COLUMNS:
        peaks.append(float(np.max(rfmeas.column(columns, name))))
    figures = {
        "gss_db": gain_ss,
        "pin_avail_dbm": rfmeas.dbm(available),
        "pout_dbm": rfmeas.dbm(delivered),
        "gain_db": gain,
        "gain_delta_db": gain - gain_ss,
        "vce_peak_v": max(peaks),
        "balun_loss_db": 10 * math.log10(collector / delivered),
        "i3_avg_ma": stage3 * 1e3,
    }
    figures.update(steady)
    return figures


def main():
    return rfmeas.run_post("drive", ["drive_ac.txt", "drive.txt"], measure)


if __name__ == "__main__":
    sys.exit(main())
