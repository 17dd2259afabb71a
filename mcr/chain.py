"""Predicted small-signal chain of pyrstag."""

from dataclasses import dataclass

import numpy as np
import skrf

BAND = (24.25e9, 29.5e9)
CENTRE = 28e9


@dataclass
class Figures:
    s21_28g_db: float
    s21_min_db: float
    ripple_db: float


def stage_network(stage, f_hz, name, speed=1.0):
    """Stage two-port; speed below 1 reads its Y at a lower frequency, as a faster device."""
    frequency = skrf.Frequency.from_f(f_hz, unit="hz")
    return skrf.Network(frequency=frequency, y=stage.on(np.asarray(f_hz) * speed), z0=50, name=name)


def stage_networks(stages, f_hz, speed=1.0):
    return {index: stage_network(stages[index], f_hz, f"stage{index}", speed) for index in (1, 2, 3)}


def parts(mcrs, stages, f_hz, cap_scale=1.0, wire_loads=None):
    """MCR1, stage 1, MCR2, stage 2, MCR3, stage 3 and MCR4 as networks on f_hz.

    stages holds either StageY data or ready stage networks on f_hz.
    """
    f_hz = np.asarray(f_hz, dtype=float)
    blocks = []
    for index, mcr in enumerate(mcrs, start=1):
        blocks.append(mcr.network(f_hz, cap_scale, (wire_loads or {}).get(mcr.index)))
        if index <= 3:
            stage = stages[index]
            if not isinstance(stage, skrf.Network):
                stage = stage_network(stage, f_hz, f"stage{index}")
            blocks.append(stage)
    return blocks


def cascade(mcrs, stages, f_hz, cap_scale=1.0, wire_loads=None):
    """Cascade the chain between 50 ohm ports."""
    blocks = parts(mcrs, stages, f_hz, cap_scale, wire_loads)
    chain = blocks[0]
    for block in blocks[1:]:
        chain = chain ** block
    return chain


def collector_currents(blocks, index, p_out_w, load=50.0):
    """Transport current amplitude of each stage for p_out_w into the load.

    Walks back from the load through the ABCD matrices at one frequency
    point. A stage's transport current feeds its load and its own output
    admittance y22.
    """
    v = np.sqrt(2 * p_out_w * load)
    state = np.array([v, v / load], dtype=complex)
    currents = {}
    for position in range(len(blocks) - 1, -1, -1):
        block = blocks[position]
        if position % 2 == 1:
            stage = (position + 1) // 2
            y22 = block.y[index, 1, 1]
            currents[stage] = abs(state[1] + y22 * state[0])
        state = block.a[index] @ state
    return currents


def s21_db(network):
    return 20 * np.log10(np.abs(network.s[:, 1, 0]))


def figures(f_hz, gain_db, band=BAND):
    f_hz = np.asarray(f_hz, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if f_hz.shape != gain_db.shape or f_hz.size < 2:
        raise ValueError("frequency and gain must be equal-length arrays")
    if not np.all(np.isfinite(gain_db)):
        raise ValueError("gain has a value that is not finite")
    inside = (f_hz >= band[0] - 1) & (f_hz <= band[1] + 1)
    if f_hz.min() > band[0] or f_hz.max() < band[1] or inside.sum() < 2:
        raise ValueError("frequencies do not cover the band")
    in_band = gain_db[inside]
    return Figures(s21_28g_db=float(np.interp(CENTRE, f_hz, gain_db)),
                   s21_min_db=float(in_band.min()),
                   ripple_db=float(in_band.max() - in_band.min()))
