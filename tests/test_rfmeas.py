"""Bench measurement scripts against signals with known answers."""

import math

import numpy as np
import pytest

import drive_post
import pae
import rfmeas
import settle

F0 = 28e9


def uneven_time(stop, points, seed=3):
    """A rising time scale with uneven steps, like a transient's."""
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time / time[-1] * stop


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# Fundamental and file reading

def test_fundamental_amplitude_and_phase():
    print("fundamental of a known sine")
    time = uneven_time(2e-9, 20000)
    value = 0.3 * np.cos(2 * math.pi * F0 * time + 0.4) + 0.05 * np.cos(4 * math.pi * F0 * time)
    phasor = rfmeas.fundamental(time, value, F0, 2e-9, 28)
    assert abs(phasor) == pytest.approx(0.3, rel=2e-3)
    start = 2e-9 - 28 / F0
    expected = np.exp(1j * (2 * math.pi * F0 * start + 0.4))
    assert abs(phasor / abs(phasor) - expected) < 0.01
    inverted = rfmeas.fundamental(time, -value, F0, 2e-9, 28)
    assert abs(phasor + inverted) < 1e-3


def test_window_outside_record_fails():
    time = uneven_time(1e-9, 1000)
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.fundamental(time, np.sin(time), F0, 1e-9, 56)


def test_garbled_and_missing_files_fail(tmp_path):
    print("garbled and missing wrdata files")
    bad = tmp_path / "bad.txt"
    bad.write_text("time v\n0 1\n1e-9 x\n2e-9 3\n")
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.read_wrdata(str(bad))
    short = tmp_path / "short.txt"
    short.write_text("time v\n0 1 2\n1e-9 1\n2e-9 3\n")
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.read_wrdata(str(short))
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.read_wrdata(str(tmp_path / "none.txt"))
    good = tmp_path / "good.txt"
    good.write_text("time v\n0 1\n1e-9 2\n2e-9 3\n")
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.column(rfmeas.read_wrdata(str(good)), "i3")


# Start-up settling

def startup_record(tau_on, after_rise, restart=True, nominal=48e-3):
    fall, rise = 100e-9, 400e-9
    time = np.linspace(0, rise + after_rise, 40001)
    enable = np.where((time > fall) & (time < rise), 0.0, 1.2)
    current = np.full_like(time, nominal)
    off = (time > fall) & (time <= rise)
    current[off] = nominal * np.exp(-(time[off] - fall) / 20e-9)
    late = time > rise
    start = current[off][-1]
    if restart:
        current[late] = nominal - (nominal - start) * np.exp(-(time[late] - rise) / tau_on)
    else:
        current[late] = start
    return {"time": time, "en_v": enable, "i3": current}


def test_settle_known_answer():
    print("startup with a 200 ns recovery")
    figures = settle.measure(startup_record(200e-9, 3e-6))
    assert figures["on_ns"] == pytest.approx(200 * math.log(20), rel=0.01)
    assert figures["off_ns"] == pytest.approx(20 * math.log(100), rel=0.02)
    assert figures["settle_ns"] == pytest.approx(figures["on_ns"])
    assert figures["i3_on_ma"] == pytest.approx(48.0)


def test_settle_slow_restart_fails():
    print("a 2 us recovery never reaches the band of the en-high current")
    with pytest.raises(rfmeas.MeasureError):
        settle.measure(startup_record(2e-6, 3e-6))


def test_settle_no_restart_fails():
    with pytest.raises(rfmeas.MeasureError):
        settle.measure(startup_record(200e-9, 3e-6, restart=False))


def test_settle_short_record_fails():
    with pytest.raises(rfmeas.MeasureError):
        settle.measure(startup_record(200e-9, 1e-6))


def test_settle_longer_of_two_times():
    print("turn-off slower than turn-on sets the figure")
    record = startup_record(20e-9, 3e-6)
    time, current = record["time"], record["i3"]
    off = (time > 100e-9) & (time <= 400e-9)
    current[off] = 48e-3 * np.exp(-(time[off] - 100e-9) / 50e-9)
    figures = settle.measure(record)
    assert figures["settle_ns"] == pytest.approx(50 * math.log(100), rel=0.02)
    assert figures["settle_ns"] > figures["on_ns"]


# Drive transient

def drive_records(gain_db, gain_ss_db, vce=(1.1, 1.4, 0.9), loss_db=0.8, drift_db_per_ns=0.0, sag_mv=(0, 0, 0),
                  rates=None, i3_ma=57.0):
    time = uneven_time(2e-9, 20000)
    source_peak = 0.2
    output_peak = source_peak / 2 * 10 ** ((gain_db + drift_db_per_ns * (time - 2e-9) * 1e9) / 20)
    carrier = np.sin(2 * math.pi * F0 * time)
    columns = {"time": time,
               "vsrc": source_peak * carrier,
               "vout": output_peak * np.sin(2 * math.pi * F0 * time + 1.0)}
    # each collector side takes half the output power times the loss, at 20 ohm
    side_power = output_peak ** 2 / 100 * 10 ** (loss_db / 10) / 2
    side_peak = np.sqrt(2 * side_power * 20)
    for side, sign in (("p", 1), ("n", -1)):
        columns[f"vc3{side}"] = 0.9 + sign * side_peak * carrier
        columns[f"ic3{side}"] = -i3_ma / 2e3 + sign * side_peak / 20 * carrier
    for index, name in enumerate(drive_post.VCE_COLUMNS):
        columns[name] = 0.8 + (vce[index % len(vce)] - 0.8) * np.sin(2 * math.pi * F0 * time) ** 2
    # base lines with RF ripple about their offsets from rest
    for stage, rest in zip((1, 2, 3), (0.84, 0.86, 0.90)):
        columns[f"rest{stage}"] = np.full_like(time, rest)
        columns[f"vb{stage}"] = rest + sag_mv[stage - 1] * 1e-3 + 2e-3 * np.sin(4 * math.pi * F0 * time)
    # centre taps and the detector's mirror node with RF ripple, ramped by rates (V/ns)
    for name, level in (("tap1", 0.83), ("tap2", 0.86), ("tap3", 0.89), ("det", 0.68)):
        columns[name] = level + 3e-3 * np.sin(4 * math.pi * F0 * time)
    for name, rate in (rates or {}).items():
        columns[name] = columns[name] + rate * (time - 1e-9) * 1e9
    ac = {"frequency": np.array([27.9e9, 28e9, 28.1e9]),
          "s21db": np.array([gain_ss_db + 0.1, gain_ss_db, gain_ss_db - 0.1])}
    return ac, columns


def test_drive_gain_change_both_signs():
    print("drive gain change of -0.6 and +0.4 dB")
    figures = drive_post.measure(*drive_records(20.0, 20.6))
    assert figures["gain_delta_db"] == pytest.approx(-0.6, abs=0.01)
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.01)
    figures = drive_post.measure(*drive_records(21.0, 20.6))
    assert figures["gain_delta_db"] == pytest.approx(0.4, abs=0.01)
    assert figures["pin_avail_dbm"] == pytest.approx(10 * math.log10(0.2 ** 2 / 400 / 1e-3), abs=0.01)


def test_drive_vce_peak_in_both_orders():
    print("peak Vce wherever the largest group sits")
    assert drive_post.measure(*drive_records(20, 20, (1.1, 1.4, 0.9)))["vce_peak_v"] == pytest.approx(1.4, abs=1e-3)
    assert drive_post.measure(*drive_records(20, 20, (1.45, 1.0, 0.9)))["vce_peak_v"] == pytest.approx(1.45, abs=1e-3)
    assert drive_post.measure(*drive_records(20, 20, (0.9, 1.0, 1.5)))["vce_peak_v"] == pytest.approx(1.5, abs=1e-3)


def test_drive_balun_loss():
    print("output transformer loss of 0.8 dB and 1.6 dB")
    assert drive_post.measure(*drive_records(20, 20))["balun_loss_db"] == pytest.approx(0.8, abs=0.02)
    assert drive_post.measure(*drive_records(20, 20, loss_db=1.6))["balun_loss_db"] == pytest.approx(1.6, abs=0.02)


def test_drive_reversed_collector_current_fails():
    ac, columns = drive_records(20, 20)
    columns["ic3p"] = -0.057 - columns["ic3p"]
    columns["ic3n"] = -0.057 - columns["ic3n"]
    with pytest.raises(rfmeas.MeasureError):
        drive_post.measure(ac, columns)


def test_drive_stage3_current():
    print("stage-3 average current of 57 mA and of 114 mA")
    assert drive_post.measure(*drive_records(20, 20))["i3_avg_ma"] == pytest.approx(57.0, abs=0.05)
    assert drive_post.measure(*drive_records(20, 20, i3_ma=114.0))["i3_avg_ma"] == pytest.approx(114.0, abs=0.1)


def test_drive_reversed_supply_current_fails():
    print("primary currents counted into the collectors")
    with pytest.raises(rfmeas.MeasureError):
        drive_post.measure(*drive_records(20, 20, i3_ma=-57.0))


def test_drive_missing_group_fails():
    ac, columns = drive_records(20, 20)
    del columns["vce_s3r"]
    with pytest.raises(rfmeas.MeasureError):
        drive_post.measure(ac, columns)


def test_drive_unsettled_output_fails():
    ac, columns = drive_records(20, 20)
    time = columns["time"]
    columns["vout"] = columns["vout"] * (1 + time / 1e-9)
    with pytest.raises(rfmeas.MeasureError):
        drive_post.measure(ac, columns)


def test_drive_pending_change_known_answer():
    tau_ns = rfmeas.SETTLE_TAU * 1e9
    print(f"a drift of 1e-3 dB/ns, rising and falling, leaves {1e-3 * tau_ns:.3f} dB to go")
    for rate in (1e-3, -1e-3):
        figures = drive_post.measure(*drive_records(20, 20, drift_db_per_ns=rate))
        assert figures["window_drift_db"] == pytest.approx(rate * 0.5, rel=0.05)
        assert figures["pending_db"] == pytest.approx(1e-3 * tau_ns, rel=0.05)
        assert figures["gain_delta_db"] == pytest.approx(-rate * 0.5, abs=2e-3)


def test_drive_slow_drift_fails():
    allowed = rfmeas.PENDING_DB / (rfmeas.SETTLE_TAU * 1e9)
    print(f"a drift of 0.7 and 1.4 times {allowed:.2g} dB/ns, which leaves {rfmeas.PENDING_DB} dB")
    for rate in (0.7 * allowed, -0.7 * allowed):
        drive_post.measure(*drive_records(20, 20, drift_db_per_ns=rate))
    for rate in (1.4 * allowed, -1.4 * allowed):
        with pytest.raises(rfmeas.MeasureError):
            drive_post.measure(*drive_records(20, 20, drift_db_per_ns=rate))


def test_drive_base_sag_in_both_orders():
    print("the base line furthest from rest, whichever stage it is")
    assert drive_post.measure(*drive_records(20, 20, sag_mv=(0.15, 0.02, -0.05)))["base_sag_mv"] == \
        pytest.approx(0.15, abs=2e-3)
    assert drive_post.measure(*drive_records(20, 20, sag_mv=(0.02, -0.05, -0.18)))["base_sag_mv"] == \
        pytest.approx(-0.18, abs=2e-3)
    assert drive_post.measure(*drive_records(20, 20, sag_mv=(0.0, -0.12, 0.04)))["base_sag_mv"] == \
        pytest.approx(-0.12, abs=2e-3)


def test_drive_unsettled_servo_fails():
    print("a base line 0.3 mV from rest, either way, fails")
    for sag in (0.3, -0.3):
        with pytest.raises(rfmeas.MeasureError):
            drive_post.measure(*drive_records(20, 20, sag_mv=(0, 0, sag)))
        with pytest.raises(rfmeas.MeasureError):
            drive_post.measure(*drive_records(20, 20, sag_mv=(sag, 0, 0)))


def test_drive_garbled_rest_fails():
    ac, columns = drive_records(20, 20)
    columns["rest2"] = columns["rest2"] + 1e-3 * columns["time"] / 2e-9
    with pytest.raises(rfmeas.MeasureError):
        drive_post.measure(ac, columns)
    ac, columns = drive_records(20, 20)
    del columns["vb3"]
    with pytest.raises(rfmeas.MeasureError):
        drive_post.measure(ac, columns)


def test_drive_vce_peak_anywhere_in_the_record():
    print("a short peak early or late in the record sets the figure")
    ac, columns = drive_records(20, 20, (1.1, 1.4, 0.9))
    early = columns["time"] < 0.02e-9
    columns["vce_s2n"] = np.where(early, 1.55, columns["vce_s2n"])
    assert drive_post.measure(ac, columns)["vce_peak_v"] == pytest.approx(1.55, abs=1e-3)
    ac, columns = drive_records(20, 20, (1.1, 1.4, 0.9))
    late = columns["time"] > 1.98e-9
    columns["vce_s3r"] = np.where(late, 1.5, columns["vce_s3r"])
    assert drive_post.measure(ac, columns)["vce_peak_v"] == pytest.approx(1.5, abs=1e-3)


def test_drive_main_fails_without_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert drive_post.main() == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main() == 1
    assert pae.main() == 1


# Drive sweep

def test_pae_known_answer():
    print("PAE of a linear amplifier at 20% and 10% efficiency")
    time = np.linspace(0, 10e-9, 200001)
    ramp = np.minimum(1.0, time / (0.8 * time[-1]))
    source = 0.4 * ramp * np.sin(2 * math.pi * F0 * time)
    node = source / 2
    output = 10 * node
    # input power 0.5*(V/2)^2/50, output power 0.5*(5V)^2/50
    final_out = 0.5 * (10 * 0.2) ** 2 / 50
    final_in = 0.5 * 0.2 ** 2 / 50
    pdc = np.full_like(time, (final_out - final_in) / 0.2)
    figures = pae.measure({"time": time, "vsrc": source, "vin": node, "vout": output, "pdc": pdc})
    assert figures["pae_peak_pct"] == pytest.approx(20.0, rel=0.03)
    figures = pae.measure({"time": time, "vsrc": source, "vin": node, "vout": output, "pdc": 2 * pdc})
    assert figures["pae_peak_pct"] == pytest.approx(10.0, rel=0.03)


# Drift of the preset nodes

def ramp_pending(rate):
    """What a ramp of rate (V/ns) leaves to go: its last half-window change times q/(1 - q)."""
    span = 14 / F0
    slowest = math.exp(-span / rfmeas.SETTLE_TAU)
    return rate * span * 1e9 * slowest / (1 - slowest)


def test_node_pending_known_answer_both_signs():
    print(f"a node ramp of 0.01 mV/ns, rising and falling, leaves {ramp_pending(1e-2):.3f} mV to go")
    for rate in (1e-5, -1e-5):
        for name, figure in (("tap2", "tap_pending_mv"), ("det", "detector_pending_mv"), ("vb3", "base_pending_mv")):
            figures = drive_post.measure(*drive_records(20, 20, rates={name: rate}))
            assert figures[figure] == pytest.approx(ramp_pending(rate * 1e3), rel=0.03)
            assert figures[figure] == pytest.approx(rate * 1e3 * (rfmeas.SETTLE_TAU * 1e9 - 0.25), rel=0.03)
            for other in ("tap_pending_mv", "detector_pending_mv", "base_pending_mv"):
                if other != figure:
                    assert abs(figures[other]) < 1e-3


def test_node_pending_of_a_fast_settling():
    print("a node settling by -2 mV with 1 ns leaves its own remainder, not a slow drift's")
    ac, columns = drive_records(20, 20)
    time = columns["time"]
    columns["det"] = columns["det"] + 2e-3 * np.exp(-time / 1e-9)
    span, stop = 14 / F0, time[-1]
    # the last half-window's mean stands this far above the final value
    remainder = 2e-3 * 1e-9 / span * (math.exp(-(stop - span) / 1e-9) - math.exp(-stop / 1e-9))
    figures = drive_post.measure(ac, columns)
    assert figures["detector_pending_mv"] == pytest.approx(-remainder * 1e3, rel=0.05)
    columns["det"] = columns["det"] - 4e-3 * np.exp(-time / 1e-9)
    figures = drive_post.measure(ac, columns)
    assert figures["detector_pending_mv"] == pytest.approx(remainder * 1e3, rel=0.05)


def test_node_pending_worst_in_both_orders():
    print("the tap and the base line worth most gain, whichever they are")
    rates = {"tap2": 1e-6, "tap3": -8e-6, "vb2": 1e-6, "vb3": -8e-6}
    figures = drive_post.measure(*drive_records(20, 20, rates=rates))
    assert figures["tap_pending_mv"] == pytest.approx(ramp_pending(-8e-3), rel=0.03)
    assert figures["tap_pending_db"] == pytest.approx(abs(ramp_pending(-8e-6)) * rfmeas.NODE_DB_PER_V["tap3"], rel=0.03)
    assert figures["base_pending_mv"] == pytest.approx(ramp_pending(-8e-3), rel=0.03)
    rates = {"tap2": 5e-6, "tap3": -8e-6, "vb2": 2e-6, "vb3": -8e-6}
    figures = drive_post.measure(*drive_records(20, 20, rates=rates))
    assert figures["tap_pending_mv"] == pytest.approx(ramp_pending(5e-3), rel=0.03)
    assert figures["tap_pending_db"] == pytest.approx(ramp_pending(5e-6) * rfmeas.NODE_DB_PER_V["tap2"], rel=0.03)
    assert figures["base_pending_mv"] == pytest.approx(ramp_pending(2e-3), rel=0.03)
    assert figures["base_pending_db"] == pytest.approx(ramp_pending(2e-6) * rfmeas.NODE_DB_PER_V["vb2"], rel=0.03)


@pytest.mark.parametrize("name", ["tap1", "tap2", "tap3", "det", "vb1", "vb2", "vb3"])
def test_node_pending_limit_within_a_factor_of_two(name):
    print(f"{name} with 0.7 and 1.4 times the change worth {rfmeas.PENDING_DB} dB")
    allowed = rfmeas.PENDING_DB / rfmeas.NODE_DB_PER_V[name] / ramp_pending(1.0)
    for sign in (1, -1):
        drive_post.measure(*drive_records(20, 20, rates={name: sign * 0.7 * allowed}))
        with pytest.raises(rfmeas.MeasureError):
            drive_post.measure(*drive_records(20, 20, rates={name: sign * 1.4 * allowed}))


def test_node_without_sensitivity_fails():
    ac, columns = drive_records(20, 20)
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.node_pending(columns, ["vout"], F0, columns["time"][-1], 28)


@pytest.mark.parametrize("name", ["tap1", "tap2", "tap3", "det"])
def test_node_missing_or_garbled_fails(name, tmp_path):
    print(f"a record without {name}, and one with {name} garbled")
    ac, columns = drive_records(20, 20)
    del columns[name]
    with pytest.raises(rfmeas.MeasureError):
        drive_post.measure(ac, columns)
    ac, columns = drive_records(20, 20)
    columns[name][len(columns[name]) // 2] = float("nan")
    write(tmp_path / "drive.txt", columns)
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.read_wrdata(str(tmp_path / "drive.txt"))
