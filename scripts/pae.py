"""Peak PAE from the amplitude-ramped 28 GHz drive sweep."""

import sys

import numpy as np

import rfmeas

FREQUENCY = 28e9
RESISTANCE = 50.0
CYCLES = 14


def measure(columns):
    """Power-added efficiency in windows of whole cycles along the ramp."""
    time = rfmeas.column(columns, "time")
    source = rfmeas.column(columns, "vsrc")
    node = rfmeas.column(columns, "vin")
    output = rfmeas.column(columns, "vout")
    supply = rfmeas.column(columns, "pdc")
    period = 1.0 / FREQUENCY

    # step windows along the ramp
    windows = int((time[-1] - time[0]) / (CYCLES * period))
    if windows < 4:
        raise rfmeas.MeasureError(f"record holds {windows} windows of {CYCLES} cycles, needs 4")
    best = None
    for index in range(1, windows + 1):
        stop = time[0] + index * CYCLES * period
        source_phasor = rfmeas.fundamental(time, source, FREQUENCY, stop, CYCLES)
        node_phasor = rfmeas.fundamental(time, node, FREQUENCY, stop, CYCLES)
        output_phasor = rfmeas.fundamental(time, output, FREQUENCY, stop, CYCLES)
        current = (source_phasor - node_phasor) / RESISTANCE
        input_power = 0.5 * float(np.real(node_phasor * np.conj(current)))
        output_power = abs(output_phasor) ** 2 / (2 * RESISTANCE)
        dc_power = rfmeas.window_mean(time, supply, stop - CYCLES * period, stop)
        if dc_power <= 0:
            raise rfmeas.MeasureError(f"DC power {dc_power:.4g} W is not positive")
        pae = (output_power - input_power) / dc_power * 100.0
        if best is None or pae > best[0]:
            best = (pae, output_power, dc_power)
    return {
        "pae_peak_pct": best[0],
        "pout_at_peak_dbm": rfmeas.dbm(best[1]),
        "pdc_at_peak_mw": best[2] * 1e3,
    }


def main():
    return rfmeas.run_post("sweep", ["sweep.txt"], measure)


if __name__ == "__main__":
    sys.exit(main())
