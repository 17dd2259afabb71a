"""Boost loop gain from a stepped pair of drive records."""

import numpy as np
import pytest

import boost_loop
import rfmeas

RIPPLE = 28e9


def record(pair, subtracted, ripple=2e-6, stop=4e-9, points=6001):
    """A settled record: constant means with a carrier-rate ripple on the pair current."""
    time = np.linspace(0.0, stop, points)
    return {
        "time": time,
        "ipair": pair + ripple * np.sin(2 * np.pi * 2 * RIPPLE * time),
        "imps": np.full_like(time, subtracted),
    }


def stepped_pair(gain, delta, pair=150e-6, subtracted=10e-6):
    """Records of a loop of known gain: the pair moves by gain * delta / (gain - 1)."""
    change = gain * delta / (gain - 1.0)
    return record(pair, subtracted), record(pair + change, subtracted + delta)


@pytest.mark.parametrize("gain", [0.0, 0.2, 0.45, 0.9])
def test_known_gain(gain):
    print(f"loop of gain {gain}")
    nominal, stepped = stepped_pair(gain, 1e-6)
    figures = boost_loop.loop_gain(nominal, stepped)
    assert figures["loop_gain"] == pytest.approx(gain, abs=2e-3)
    assert figures["step_ua"] == pytest.approx(1.0, rel=1e-3)


def test_factor_of_two_and_sign():
    nominal, stepped = stepped_pair(0.4, 1e-6)
    gain = boost_loop.loop_gain(nominal, stepped)["loop_gain"]
    assert abs(gain - 0.2) > 0.1 and abs(gain - 0.8) > 0.1
    assert gain > 0


def test_negative_loop():
    # a pair that rises when the step takes boost away is a loop that opposes the boost
    nominal, stepped = stepped_pair(-0.5, 1e-6)
    assert boost_loop.loop_gain(nominal, stepped)["loop_gain"] == pytest.approx(-0.5, abs=2e-3)


def test_step_downward_gives_the_same_gain():
    nominal, stepped = stepped_pair(0.3, -1e-6)
    assert boost_loop.loop_gain(nominal, stepped)["loop_gain"] == pytest.approx(0.3, abs=2e-3)


def test_order_of_records_does_not_change_the_gain():
    nominal, stepped = stepped_pair(0.35, 1e-6)
    forward = boost_loop.loop_gain(nominal, stepped)["loop_gain"]
    backward = boost_loop.loop_gain(stepped, nominal)["loop_gain"]
    assert forward == pytest.approx(backward, abs=1e-9)


def test_window_ignores_early_settling():
    nominal, stepped = stepped_pair(0.4, 1e-6)
    early = stepped["time"] < 2e-9
    stepped["ipair"] = np.where(early, stepped["ipair"] + 50e-6, stepped["ipair"])
    assert boost_loop.loop_gain(nominal, stepped)["loop_gain"] == pytest.approx(0.4, abs=2e-3)


def test_no_step_fails():
    nominal, _ = stepped_pair(0.4, 1e-6)
    with pytest.raises(rfmeas.MeasureError):
        boost_loop.loop_gain(nominal, nominal)


def test_missing_column_fails():
    nominal, stepped = stepped_pair(0.4, 1e-6)
    del stepped["ipair"]
    with pytest.raises(rfmeas.MeasureError):
        boost_loop.loop_gain(nominal, stepped)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "drive.txt"
    path.write_text("time ipair imps\n0 1 2\n1e-9 x 2\n2e-9 1 2\n")
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.read_wrdata(str(path))


def test_command_line_missing_folder_fails(tmp_path, capsys):
    import sys
    argv = sys.argv
    sys.argv = ["boost_loop.py", str(tmp_path / "none"), str(tmp_path / "none2")]
    try:
        assert boost_loop.main() == 1
    finally:
        sys.argv = argv
    assert "cannot read" in capsys.readouterr().err
