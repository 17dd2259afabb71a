"""Boost loop gain from two settled drive runs, one with a current step into the mirror node."""

import argparse
import os
import sys

import rfmeas

WINDOW = 1e-9

# A step below this cannot be told from the settling noise of the window means.
LEAST_STEP_A = 0.1e-6


def window_currents(columns):
    """Mean detector pair current and subtraction current over the last nanosecond."""
    time = rfmeas.column(columns, "time")
    stop = time[-1]
    pair = rfmeas.window_mean(time, rfmeas.column(columns, "ipair"), stop - WINDOW, stop)
    subtracted = rfmeas.window_mean(time, rfmeas.column(columns, "imps"), stop - WINDOW, stop)
    return pair, subtracted


def loop_gain(nominal, stepped):
    """Gain of the boost loop around the mirror node, from two settled records.

    The step raises the current that MPS feeds into the mirror node by delta. The
    rest of the node's current (MPI, the clamp and the limiter) changes by the pair's
    change less delta, and the pair answers that change through the boosted stages,
    so the loop gain is the pair's change over the change in the rest:
    L = d_pair / (d_pair - delta). L is 0 without a loop and reaches 1 where the
    boost would hold itself.
    """
    pair0, subtracted0 = window_currents(nominal)
    pair1, subtracted1 = window_currents(stepped)
    delta = subtracted1 - subtracted0
    if abs(delta) < LEAST_STEP_A:
        raise rfmeas.MeasureError(f"the step into the mirror node is only {delta * 1e6:.3f} uA")
    change = pair1 - pair0
    rest = change - delta
    if rest == 0:
        raise rfmeas.MeasureError("the mirror node's other currents did not move")
    return {
        "step_ua": delta * 1e6,
        "pair_change_ua": change * 1e6,
        "pair_ua": pair0 * 1e6,
        "loop_gain": change / rest,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("nominal", help="run folder of the drive without the step")
    parser.add_argument("stepped", help="run folder of the same drive with the step")
    parser.add_argument("--record", default="drive.txt")
    arguments = parser.parse_args()
    try:
        nominal = rfmeas.read_wrdata(os.path.join(arguments.nominal, arguments.record))
        stepped = rfmeas.read_wrdata(os.path.join(arguments.stepped, arguments.record))
        figures = loop_gain(nominal, stepped)
    except rfmeas.MeasureError as error:
        print(f"boost_loop: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        rfmeas.report(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
