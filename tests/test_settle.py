"""Start-up dip after the first approach to the final current."""

import numpy as np
import pytest

import rfmeas
import settle

NOMINAL = 48e-3
FALL, RISE = 100e-9, 400e-9


def record(dips=(), stall=None):
    time = np.linspace(0, RISE + 3e-6, 60001)
    enable = np.where((time > FALL) & (time < RISE), 0.0, 1.2)
    current = np.full_like(time, NOMINAL)
    off = (time > FALL) & (time <= RISE)
    current[off] = NOMINAL * np.exp(-(time[off] - FALL) / 20e-9)
    late = time > RISE
    current[late] = NOMINAL * (1 - np.exp(-(time[late] - RISE) / 40e-9))

    # hold a plateau below 90% before the turn-on completes
    if stall is not None:
        level, start, stop = stall
        window = (time >= start) & (time < stop)
        current[window] = np.minimum(current[window], level * NOMINAL)

    # carve triangular dips of the given depth, centred at the given times
    for depth, centre in dips:
        shape = 1 - depth * np.clip(1 - np.abs(time - centre) / 40e-9, 0, None)
        current = current * np.where(time > RISE, shape, 1.0)
    return {"time": time, "en_v": enable, "i3": current}


def test_known_dip():
    print("a 70% dip 350 ns after en rises")
    figures = settle.measure(record(dips=[(0.7, RISE + 350e-9)]))
    assert figures["dip_pct"] == pytest.approx(70.0, abs=0.05)


def test_no_dip_reads_zero():
    print("a plain exponential turn-on")
    figures = settle.measure(record())
    assert figures["dip_pct"] == 0.0
    assert figures["on_ns"] == pytest.approx(40 * np.log(20), rel=0.02)


def test_shallow_dip_reads_zero():
    print("a 5% dip stays above 90% of final")
    figures = settle.measure(record(dips=[(0.05, RISE + 350e-9)]))
    assert figures["dip_pct"] == 0.0


def test_deepest_of_two_dips_in_both_orders():
    print("dips of 20% and 45%, in both orders")
    first = settle.measure(record(dips=[(0.2, RISE + 300e-9), (0.45, RISE + 600e-9)]))
    second = settle.measure(record(dips=[(0.45, RISE + 300e-9), (0.2, RISE + 600e-9)]))
    assert first["dip_pct"] == pytest.approx(45.0, abs=0.05)
    assert second["dip_pct"] == pytest.approx(45.0, abs=0.05)


def test_fall_before_reaching_ninety_is_not_a_dip():
    print("a stall at 80% that sags before the final approach")
    stalled = record(stall=(0.8, RISE + 60e-9, RISE + 400e-9), dips=[(0.3, RISE + 350e-9)])
    assert settle.measure(stalled)["dip_pct"] == 0.0


def test_never_reaching_ninety_fails():
    print("a turn-on that stops at 80% of final")
    columns = record()
    time, current = columns["time"], columns["i3"]
    current[time > RISE] = np.minimum(current[time > RISE], 0.8 * NOMINAL)
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.dip_after_reaching(time, current, RISE, NOMINAL, 0.9)
    with pytest.raises(rfmeas.MeasureError):
        settle.measure(columns)


def test_dip_needs_a_positive_target():
    columns = record()
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.dip_after_reaching(columns["time"], columns["i3"], RISE, -NOMINAL, 0.9)


def test_garbled_and_missing_records_fail(tmp_path, monkeypatch):
    print("a garbled and a missing startup record")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main() == 1
    (tmp_path / "startup.txt").write_text("time en_v i3\n0 1.2 0.048\n1e-9 1.2 nan\n2e-9 1.2 0.048\n")
    assert settle.main() == 1
    (tmp_path / "startup.txt").write_text("time en_v\n0 1.2\n1e-9 1.2\n2e-9 1.2\n")
    assert settle.main() == 1
