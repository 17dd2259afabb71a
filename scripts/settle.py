"""Start-up and turn-off settling of the power-stage current."""

import sys

import numpy as np

import rfmeas

ON_BAND = 0.05
OFF_FRACTION = 0.01
DIP_FRACTION = 0.9
LEAST_RECORD_AFTER_RISE = 2e-6


def measure(columns):
    """Figures of one startup record: en high at the start, then low, then high."""
    time = rfmeas.column(columns, "time")
    enable = rfmeas.column(columns, "en_v")
    current = rfmeas.column(columns, "i3")

    # find the enable edges
    level = 0.5 * (enable.max() + enable.min())
    if enable.max() - enable.min() < 0.5:
        raise rfmeas.MeasureError("en never toggles")
    if enable[0] < level:
        raise rfmeas.MeasureError("the record must start with en high")
    fall = rfmeas.edge_time(time, enable, level, rising=False)
    rise = rfmeas.edge_time(time, enable, level, rising=True, after=fall)
    if time[-1] - rise < LEAST_RECORD_AFTER_RISE:
        raise rfmeas.MeasureError(f"record ends {(time[-1] - rise) * 1e9:.0f} ns after en rises, "
                                  f"needs {LEAST_RECORD_AFTER_RISE * 1e9:.0f} ns")

    # take the reference from the en-high operating point before en falls
    reference = rfmeas.window_mean(time, current, time[0], time[0] + 0.5 * (fall - time[0]))
    if reference <= 0:
        raise rfmeas.MeasureError(f"en-high current {reference:.4g} A is not positive")

    off = rfmeas.fall_below(time, current, fall, OFF_FRACTION * reference, rise)
    on = rfmeas.settle_after(time, current, rise, reference, ON_BAND)
    dip = rfmeas.dip_after_reaching(time, current, rise, reference, DIP_FRACTION)
    after = current[time >= rise]
    off_window = (time >= fall + 0.8 * (rise - fall)) & (time <= rise)
    return {
        "i3_on_ma": reference * 1e3,
        "off_ns": off * 1e9,
        "on_ns": on * 1e9,
        "settle_ns": max(off, on) * 1e9,
        "overshoot_pct": (after.max() - reference) / reference * 100.0,
        "dip_pct": dip * 100.0,
        "off_current_ua": float(np.max(np.abs(current[off_window]))) * 1e6,
    }


def main():
    return rfmeas.run_post("settle", ["startup.txt"], measure)


if __name__ == "__main__":
    sys.exit(main())
