"""Overdrive and drive-step measurements against records with known answers."""

import math

import numpy as np
import pytest

import overdrive
import rfmeas
from test_rfmeas import F0, drive_records


def step_record(before_ma=57.0, jump_ma=40.0, after_ma=65.0, tau=20e-9, stop=60e-9, at=1e-9):
    """Stage-3 supply current that jumps at a step and decays to a new level, with RF ripple."""
    time = np.arange(0, stop, 1e-12)
    level = np.full_like(time, before_ma)
    late = time >= at
    level[late] = after_ma + (before_ma + jump_ma - after_ma) * np.exp(-(time[late] - at) / tau)
    ripple = 30.0 * np.sin(2 * math.pi * F0 * time)
    return time, (level + ripple) * 1e-3


# Period mean and excursion

def test_period_mean_takes_out_the_carrier():
    print("a 57 mA current with 30 mA of carrier ripple")
    time = np.arange(0, 2e-9, 0.7e-12)
    grid, mean = overdrive.period_mean(time, 0.057 + 0.03 * np.sin(2 * math.pi * F0 * time), F0)
    assert grid[0] == pytest.approx(1 / F0, rel=1e-6)
    assert np.max(np.abs(mean - 0.057)) < 1e-4


def test_excursion_known_answer():
    print("57 mA jumping to 97 mA and decaying to 65 mA with 20 ns: above 70 mA for 20 ln(32/5) ns")
    time, current = step_record()
    peak, above = overdrive.excursion(time, current, F0, 0.070, 1e-9)
    assert peak == pytest.approx(0.097, abs=0.5e-3)
    assert above == pytest.approx(20e-9 * math.log(32 / 5), rel=0.02)
    peak, above = overdrive.excursion(time, current, F0, 0.140, 1e-9)
    assert peak == pytest.approx(0.097, abs=0.5e-3)
    assert above == 0.0


def test_excursion_tracks_the_decay_within_a_factor_of_two():
    print("a 40 ns decay spends twice as long above the limit as a 20 ns one")
    short = overdrive.excursion(*step_record(tau=20e-9, stop=120e-9), F0, 0.070, 1e-9)[1]
    long = overdrive.excursion(*step_record(tau=40e-9, stop=120e-9), F0, 0.070, 1e-9)[1]
    assert long == pytest.approx(2 * short, rel=0.03)


def test_excursion_peak_early_or_late():
    print("the peak wherever it sits, and a dip below the start")
    time, current = step_record(jump_ma=-20.0, after_ma=80.0, tau=10e-9)
    peak, above = overdrive.excursion(time, current, F0, 0.070, 1e-9)
    assert peak == pytest.approx(0.080, abs=0.5e-3)
    time, current = step_record(jump_ma=30.0, after_ma=60.0, tau=10e-9)
    peak, above = overdrive.excursion(time, current, F0, 0.070, 1e-9)
    assert peak == pytest.approx(0.087, abs=0.5e-3)


def test_excursion_refuses_short_or_empty():
    time = np.arange(0, 0.05e-9, 1e-12)
    with pytest.raises(rfmeas.MeasureError):
        overdrive.excursion(time, np.full_like(time, 0.05), F0, 0.07, 0.0)
    time, current = step_record(stop=10e-9)
    with pytest.raises(rfmeas.MeasureError):
        overdrive.excursion(time, current, F0, 0.07, 20e-9)


# Levels and steps

def test_level_figures_shifts_in_both_orders():
    print("each base line's shift from rest, the largest in stage 1 and then in stage 3")
    figures = overdrive.level_figures(*drive_records(20, 20, sag_mv=(3.5, 0.1, -0.4)))
    assert figures["base1_shift_mv"] == pytest.approx(3.5, abs=0.01)
    assert figures["base3_shift_mv"] == pytest.approx(-0.4, abs=0.01)
    assert figures["unsettled"] is not None
    figures = overdrive.level_figures(*drive_records(20, 20, sag_mv=(-0.1, 0.05, 12.0)))
    assert figures["base3_shift_mv"] == pytest.approx(12.0, abs=0.01)
    assert figures["base_sag_mv"] == pytest.approx(12.0, abs=0.01)


def test_level_figures_settled_record():
    figures = overdrive.level_figures(*drive_records(20.5, 20, i3_ma=83.0))
    assert figures["unsettled"] is None
    assert figures["i3_avg_ma"] == pytest.approx(83.0, abs=0.1)
    assert figures["gain_delta_db"] == pytest.approx(0.5, abs=0.01)


def test_step_figures_from_a_drive_record():
    print("a drive record whose supply current jumps at 1 ns")
    ac, columns = drive_records(20, 20)
    time = columns["time"]
    _, current = step_record(stop=2.1e-9, tau=0.2e-9)
    supply = np.interp(time, np.arange(0, 2.1e-9, 1e-12), current)
    ripple = columns["ic3p"] - columns["ic3p"].mean()
    columns["ic3p"] = -supply / 2 + ripple
    columns["ic3n"] = -supply / 2 - ripple
    figures = overdrive.step_figures(ac, columns, 0.070)
    assert figures["i3_before_ma"] == pytest.approx(57.0, abs=0.3)
    # the first period after the step holds the decay's mean, 65 + 32 tau/T (1 - exp(-T/tau))
    period = 1 / F0
    assert figures["i3_peak_ma"] == pytest.approx(65 + 32 * 0.2e-9 / period * (1 - math.exp(-period / 0.2e-9)), abs=0.5)
    assert figures["above_limit_ns"] == pytest.approx(overdrive.excursion(time, supply, F0, 0.070, 1e-9)[1] * 1e9,
                                                      rel=0.05)
    assert 0.2 < figures["above_limit_ns"] < 0.45


def test_step_figures_missing_current_fails():
    ac, columns = drive_records(20, 20)
    del columns["ic3n"]
    with pytest.raises(rfmeas.MeasureError):
        overdrive.step_figures(ac, columns, 0.070)


def test_level_row_keeps_the_error(tmp_path):
    print("a folder without records gives a row that says why")
    row = overdrive.level_row("tt", 3.0, str(tmp_path))
    assert "error" in row
    assert "drive_ac.txt" in row["error"]
