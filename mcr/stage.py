"""Stage Y parameters from the stage deck."""

import csv
import math

import numpy as np

from .equations import SizingError

HEADER = ["stage", "f_hz", "y11_re", "y11_im", "y12_re", "y12_im",
          "y21_re", "y21_im", "y22_re", "y22_im"]
STAGES = (1, 2, 3)


class StageY:
    """Differential-mode Y of one stage: port 1 bases, port 2 collectors."""

    def __init__(self, f_hz, y):
        self.f = np.asarray(f_hz, dtype=float)
        self.y = np.asarray(y, dtype=complex)

    def at(self, f_hz):
        if not self.f[0] <= f_hz <= self.f[-1]:
            raise SizingError(f"{f_hz / 1e9:g} GHz lies outside the stage data "
                              f"({self.f[0] / 1e9:g} to {self.f[-1] / 1e9:g} GHz)")
        out = np.empty((2, 2), dtype=complex)
        for i in range(2):
            for j in range(2):
                out[i, j] = (np.interp(f_hz, self.f, self.y[:, i, j].real)
                             + 1j * np.interp(f_hz, self.f, self.y[:, i, j].imag))
        return out

    def input_impedance(self, f_hz):
        return 1 / self.at(f_hz)[0, 0]

    def output_impedance(self, f_hz):
        return 1 / self.at(f_hz)[1, 1]

    def on(self, f_hz):
        f_hz = np.atleast_1d(np.asarray(f_hz, dtype=float))
        if f_hz.min() < self.f[0] or f_hz.max() > self.f[-1]:
            raise SizingError("requested frequencies lie outside the stage data "
                              f"({self.f[0] / 1e9:g} to {self.f[-1] / 1e9:g} GHz)")
        out = np.empty((len(f_hz), 2, 2), dtype=complex)
        for i in range(2):
            for j in range(2):
                out[:, i, j] = (np.interp(f_hz, self.f, self.y[:, i, j].real)
                                + 1j * np.interp(f_hz, self.f, self.y[:, i, j].imag))
        return out


def read_stage_y(path):
    """Read the stage CSV; every fault in it raises SizingError."""
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise SizingError(f"cannot read stage Y file {path}: {error.strerror}") from None
    with handle:
        rows = list(csv.reader(handle))
    if not rows:
        raise SizingError(f"stage Y file {path} is empty")
    header = [cell.strip() for cell in rows[0]]
    if header != HEADER:
        raise SizingError(f"stage Y file {path} has header {','.join(header)!r}, "
                          f"expected {','.join(HEADER)!r}")

    # collect rows per stage
    data = {stage: [] for stage in STAGES}
    for number, row in enumerate(rows[1:], start=2):
        if not row or all(not cell.strip() for cell in row):
            continue
        if len(row) != len(HEADER):
            raise SizingError(f"{path} line {number}: {len(row)} fields, expected {len(HEADER)}")
        try:
            stage = int(row[0])
            values = [float(cell) for cell in row[1:]]
        except ValueError:
            raise SizingError(f"{path} line {number}: a field is not a number") from None
        if stage not in data:
            raise SizingError(f"{path} line {number}: stage {stage} is not 1, 2 or 3")
        if not all(math.isfinite(value) for value in values):
            raise SizingError(f"{path} line {number}: a field is not finite")
        data[stage].append(values)

    stages = {}
    for stage, values in data.items():
        if len(values) < 2:
            raise SizingError(f"stage Y file {path} has no data for stage {stage}")
        table = np.array(values)
        f = table[:, 0]
        if np.any(np.diff(f) <= 0):
            raise SizingError(f"stage {stage} frequencies in {path} are not ascending")
        y = np.empty((len(f), 2, 2), dtype=complex)
        y[:, 0, 0] = table[:, 1] + 1j * table[:, 2]
        y[:, 0, 1] = table[:, 3] + 1j * table[:, 4]
        y[:, 1, 0] = table[:, 5] + 1j * table[:, 6]
        y[:, 1, 1] = table[:, 7] + 1j * table[:, 8]
        if np.any(y[:, 0, 0].real <= 0) or np.any(y[:, 1, 1].real <= 0):
            raise SizingError(f"stage {stage} in {path} has a port with no positive conductance")
        stages[stage] = StageY(f, y)
    return stages


def write_stage_y(path, stages):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(HEADER)
        for stage in STAGES:
            s = stages[stage]
            for f, y in zip(s.f, s.y):
                writer.writerow([stage, f"{f:.6g}"] + [
                    f"{part:.8g}" for value in (y[0, 0], y[0, 1], y[1, 0], y[1, 1])
                    for part in (value.real, value.imag)])
