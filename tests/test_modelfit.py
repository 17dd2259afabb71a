"""Model bench measurements: envelopes, laws, fits and the agreement figure."""

import math

import numpy as np
import pytest

import model_bench
import modelfit
import rfmeas

FREQUENCY = modelfit.FREQUENCY


def ramp_record(gain, phase_deg, delay, peak=0.6, span_db=40.0, length=10e-9, law=None):
    """A block whose output is its input delayed, scaled and turned, on an exponential ramp."""
    time = np.arange(0, length, 0.25e-12)

    def envelope(at):
        at = np.maximum(at, 0.0)
        start = 0.3e-9
        level = peak * np.exp(span_db / 20 * math.log(10) * (np.maximum(at, start) / length - 1))
        return level * np.minimum(at / start, 1.0)

    carrier = 2 * math.pi * FREQUENCY
    source = envelope(time) * np.sin(carrier * time)
    late = envelope(time - delay)
    scale = gain if law is None else gain * 10 ** (modelfit.compression_db(late, *law) / 20)
    output = scale * late * np.sin(carrier * (time - delay) + math.radians(phase_deg))
    supply = 0.01 + 0.002 * modelfit.drive_rise(envelope(time), 0.2)
    base = 1e-5 + 2e-6 * modelfit.drive_rise(envelope(time), 0.2)
    return {"time": time, "vin": source, "vout": output, "icc": supply, "ib": base}


def test_small_signal_gain_and_delay():
    print("a 3.5 gain at 40 degrees with 30 ps of delay")
    frequency = np.array([27.9e9, 28e9, 28.1e9])
    gain = 3.5 * np.exp(1j * (math.radians(40) - 2 * math.pi * (frequency - 28e9) * 30e-12))
    reference, delay = modelfit.small_signal(frequency, gain)
    assert abs(reference) == pytest.approx(3.5, rel=1e-6)
    assert math.degrees(np.angle(reference)) == pytest.approx(40, abs=1e-6)
    assert delay == pytest.approx(30e-12, rel=1e-6)


def test_small_signal_refuses_bad_records():
    print("two points, a zero gain and a negative delay")
    with pytest.raises(rfmeas.MeasureError):
        modelfit.small_signal([27.9e9, 28.1e9], [1, 1])
    with pytest.raises(rfmeas.MeasureError):
        modelfit.small_signal([27.9e9, 28e9, 28.1e9], [1, 0, 1])
    frequency = np.array([27.9e9, 28e9, 28.1e9])
    with pytest.raises(rfmeas.MeasureError):
        modelfit.small_signal(frequency, np.exp(2j * math.pi * (frequency - 28e9) * 30e-12))


def test_envelope_aligned_by_delay():
    print("a linear block of 2 at 25 degrees and 30 ps on a 40 dB ramp")
    delay = 30e-12
    record = ramp_record(2.0, 25.0, delay)
    amplitude, gain, current, base = modelfit.envelope_gain(record, delay)
    expected = 2.0 * np.exp(1j * (math.radians(25.0) - 2 * math.pi * FREQUENCY * delay))
    assert np.max(np.abs(20 * np.log10(np.abs(gain / expected)))) < 0.01
    assert np.max(np.abs(np.degrees(np.angle(gain / expected)))) < 0.1
    assert 0.5 < amplitude.max() <= 0.6
    assert current[-1] > current[0] and base[-1] > base[0]


def test_envelope_unaligned_reads_false_compression():
    print("the same block read without its delay")
    delay = 30e-12
    record = ramp_record(2.0, 25.0, delay)
    amplitude, gain, _, _ = modelfit.envelope_gain(record, 1e-15)
    change = 20 * np.log10(np.abs(gain) / 2.0)
    # 40 dB over 10 ns rises 0.12 dB in 30 ps
    assert np.median(change) == pytest.approx(-0.12, abs=0.02)


def test_envelope_refuses_short_or_garbled_records():
    print("a record too short for 20 windows, and one without vout")
    record = ramp_record(2.0, 0.0, 30e-12, length=1.5e-9)
    with pytest.raises(rfmeas.MeasureError):
        modelfit.envelope_gain(record, 30e-12)
    record = ramp_record(2.0, 0.0, 30e-12)
    del record["vout"]
    with pytest.raises(rfmeas.MeasureError):
        modelfit.envelope_gain(record, 30e-12)


def test_compression_law_values():
    print("at the knee with sharpness 1 and slope 1 the gain is 3.01 dB down")
    assert modelfit.compression_db(0.2, 0.2, 1.0, 1.0) == pytest.approx(-10 * math.log10(2), abs=1e-9)
    assert modelfit.compression_db(1e-4, 0.2, 1.0, 1.0) == pytest.approx(0.0, abs=1e-5)
    # far above the knee the output follows the input at slope 0.5
    high = modelfit.compression_db([20.0, 40.0], 0.2, 1.0, 0.5)
    assert high[1] - high[0] == pytest.approx(-0.5 * 20 * math.log10(2), abs=0.01)
    assert modelfit.drive_rise(0.0, 0.2) == 0.0
    assert modelfit.drive_rise(0.2, 0.2) == pytest.approx(math.sqrt(2) - 1)


def test_fit_recovers_a_known_block():
    print("a block with knee 0.15 V, sharpness 1.3, slope 0.4 and 20 ps")
    delay = 20e-12
    law = (0.15, 1.3, 0.4)
    record = ramp_record(3.0, -60.0, delay, law=law)
    amplitude, gain, current, base = modelfit.envelope_gain(record, delay)
    reference = 3.0 * np.exp(1j * (math.radians(-60.0) - 2 * math.pi * FREQUENCY * delay))
    fitted = modelfit.fit_block(amplitude, gain, current, base, reference)
    assert fitted["gain_db"] == pytest.approx(20 * math.log10(3.0), abs=1e-9)
    assert fitted["fit_db"] < 0.02
    probe = np.array([0.05, 0.15, 0.4])
    expected = modelfit.compression_db(probe, *law)
    got = modelfit.compression_db(probe, fitted["knee_v"], fitted["sharpness"], fitted["slope"])
    assert np.max(np.abs(got - expected)) < 0.03
    assert fitted["current_rise_a"] == pytest.approx(0.002, rel=0.05)
    assert fitted["current_knee_v"] == pytest.approx(0.2, rel=0.05)
    assert fitted["base_rise_a"] == pytest.approx(2e-6, rel=0.05)
    output = modelfit.block_output(fitted, 0.15)
    assert output == pytest.approx(3.0 * 0.15 * 10 ** (modelfit.compression_db(0.15, *law) / 20), rel=0.005)


def test_fit_refuses_a_narrow_ramp():
    print("a ramp of 6 dB")
    amplitude = np.linspace(0.1, 0.2, 40)
    with pytest.raises(rfmeas.MeasureError):
        modelfit.fit_block(amplitude, np.ones(40), np.ones(40), np.ones(40), 1.0)


def drive_record(gain_db, peak=0.1, length=2e-9, drift_db_per_ns=0.0, sag_mv=0.0, tap_rate=0.0):
    time = np.arange(0, length, 0.5e-12)
    source = peak * np.sin(2 * math.pi * FREQUENCY * time)
    level = gain_db + drift_db_per_ns * (time - length) * 1e9
    output = 0.5 * peak * 10 ** (level / 20) * np.sin(2 * math.pi * FREQUENCY * time + 1.0)
    record = {"time": time, "vsrc": source, "vout": output}
    for stage, rest in zip((1, 2, 3), (0.84, 0.86, 0.90)):
        record[f"rest{stage}"] = np.full_like(time, rest)
        record[f"vb{stage}"] = rest + (sag_mv * 1e-3 if stage == 2 else 0.0) + 1e-3 * np.cos(4 * math.pi * FREQUENCY * time)
    for name, level in (("tap1", 0.83), ("tap2", 0.86), ("tap3", 0.89), ("det", 0.68)):
        record[name] = level + tap_rate * (time - length) * 1e9 + 2e-3 * np.cos(4 * math.pi * FREQUENCY * time)
    return record


def test_drive_gain_known():
    print("a transducer gain of 25.6 dB, and of 19.6 dB (half the output)")
    assert modelfit.drive_gain(drive_record(25.6)) == pytest.approx(25.6, abs=0.01)
    assert modelfit.drive_gain(drive_record(25.6 - 20 * math.log10(2))) == pytest.approx(19.58, abs=0.01)


def test_drive_gain_takes_a_slow_drift():
    print("a drift of 2e-3 dB/ns, either way, leaves 0.03 dB to go and passes")
    for rate in (2e-3, -2e-3):
        assert modelfit.drive_gain(drive_record(20.0, drift_db_per_ns=rate)) == \
            pytest.approx(20.0 - rate * 0.5, abs=2e-3)


def test_drive_gain_refuses_unsettled_or_garbled():
    print("an output still rising, a drift of 5e-3 dB/ns, a base line off rest, a record without vsrc, "
          "centre taps still moving, a record without det")
    record = drive_record(20.0)
    record["vout"] = record["vout"] * record["time"] / record["time"][-1]
    with pytest.raises(rfmeas.MeasureError):
        modelfit.drive_gain(record)
    for rate in (5e-3, -5e-3):
        with pytest.raises(rfmeas.MeasureError):
            modelfit.drive_gain(drive_record(20.0, drift_db_per_ns=rate))
    for sag in (0.25, -0.25):
        with pytest.raises(rfmeas.MeasureError):
            modelfit.drive_gain(drive_record(20.0, sag_mv=sag))
    record = drive_record(20.0)
    del record["vsrc"]
    with pytest.raises(rfmeas.MeasureError):
        modelfit.drive_gain(record)
    record = drive_record(20.0)
    del record["rest1"]
    with pytest.raises(rfmeas.MeasureError):
        modelfit.drive_gain(record)
    allowed = rfmeas.PENDING_DB / rfmeas.NODE_DB_PER_V["tap1"] / rfmeas.SETTLE_TAU * 1e-9
    for rate in (1.4 * allowed, -1.4 * allowed):
        with pytest.raises(rfmeas.MeasureError):
            modelfit.drive_gain(drive_record(20.0, tap_rate=rate))
    record = drive_record(20.0)
    del record["det"]
    with pytest.raises(rfmeas.MeasureError):
        modelfit.drive_gain(record)


def test_gain_error_both_signs_and_both_orders():
    print("too much and too little gain, small-signal and at the drive")
    assert modelfit.gain_error(27.0, 26.0, 25.5, 25.5) == pytest.approx(1.0)
    assert modelfit.gain_error(25.0, 26.0, 25.5, 25.5) == pytest.approx(1.0)
    assert modelfit.gain_error(26.0, 26.2, 24.0, 25.5) == pytest.approx(1.5)
    assert modelfit.gain_error(26.0, 26.2, 27.0, 25.5) == pytest.approx(1.5)
    assert modelfit.gain_error(26.2, 26.0, 25.5, 25.4) == pytest.approx(0.2)
    # a slip that halves the voltage gain is 6 dB, not 3
    assert modelfit.gain_error(26.0, 26.0 - 20 * math.log10(2), 25.0, 25.0) == pytest.approx(6.02, abs=0.01)


def test_gain_error_refuses_missing_values():
    print("a missing and a NaN gain")
    with pytest.raises(rfmeas.MeasureError):
        modelfit.gain_error(26.0, None, 25.0, 25.0)
    with pytest.raises(rfmeas.MeasureError):
        modelfit.gain_error(26.0, 26.0, float("nan"), 25.0)


def sweep_table(compressed_at=-20.0):
    power_in = np.arange(-40.0, 6.0, 0.1)
    gain = 26.0 - np.maximum(power_in - compressed_at, 0.0) * 0.5
    return {"pin_dbm": power_in, "pout_dbm": power_in + gain, "gain_db": gain,
            "phase_deg": -0.2 * np.maximum(power_in - compressed_at, 0.0)}


def test_compression_point_known():
    print("gain falls 0.5 dB/dB from -20 dBm: 1 dB down at -18 dBm in, 7 dBm out")
    point = modelfit.compression_point(sweep_table())
    assert point["ip1db_dbm"] == pytest.approx(-18.0, abs=0.01)
    assert point["op1db_dbm"] == pytest.approx(7.0, abs=0.01)
    assert point["ampm_op1db_deg"] == pytest.approx(-0.4, abs=0.01)


def test_compression_point_refuses_bad_tables():
    print("a sweep that never compresses, and one whose input falls")
    with pytest.raises(rfmeas.MeasureError):
        modelfit.compression_point(sweep_table(compressed_at=20.0))
    table = sweep_table()
    table["pin_dbm"] = table["pin_dbm"][::-1].copy()
    with pytest.raises(rfmeas.MeasureError):
        modelfit.compression_point(table)


def test_read_row(tmp_path):
    print("an operating point with two values, then a garbled one")
    path = tmp_path / "op.txt"
    path.write_text(" icc iddb\n 6.5e-02 1.5e-02\n")
    assert model_bench.read_row(str(path)) == {"icc": 0.065, "iddb": 0.015}
    path.write_text(" icc iddb\n 6.5e-02 x\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_row(str(path))
    with pytest.raises(model_bench.BenchError):
        model_bench.read_row(str(tmp_path / "missing.txt"))


def test_model_gain_limit(tmp_path):
    print("the model_gain limit from a limits file, then files without it, garbled or missing")
    path = tmp_path / "limits.toml"
    path.write_text('kind = "models"\n[[spec]]\nname = "gain_change"\nmin = -1\nmax = 1\n'
                    '[[spec]]\nname = "model_gain"\nfigure = "model.gain_error_db"\nmax = 0.5\n')
    assert model_bench.model_gain_limit(str(path)) == 0.5
    assert model_bench.model_gain_limit() == 1.0
    path.write_text('[[spec]]\nname = "gain_change"\nmax = 1\n')
    with pytest.raises(model_bench.BenchError):
        model_bench.model_gain_limit(str(path))
    path.write_text('[[spec]]\nname = "model_gain"\nmax = "one"\n')
    with pytest.raises(model_bench.BenchError):
        model_bench.model_gain_limit(str(path))
    path.write_text('[[spec]\nname = model_gain\n')
    with pytest.raises(model_bench.BenchError):
        model_bench.model_gain_limit(str(path))
    with pytest.raises(model_bench.BenchError):
        model_bench.model_gain_limit(str(tmp_path / "missing.toml"))


def test_detector_law_values():
    print("B 10 uA, AB 0.1 V, N 2, ceiling 500 uA: 0 at and below AB, 30 uA at 0.2 V")
    law = (10.0, 0.1, 2.0, 500.0)
    assert modelfit.detector_current([0.05, 0.1], *law) == pytest.approx([0.0, 0.0], abs=1e-12)
    assert float(modelfit.detector_current(0.2, *law)) == pytest.approx(30.0, rel=1e-9)
    assert float(modelfit.detector_current(0.4, *law)) == pytest.approx(150.0, rel=1e-9)
    assert float(modelfit.detector_current(10.0, *law)) == pytest.approx(500.0, rel=1e-9)


def test_saturating_change_values():
    print("0.01 dB/uA to 200 uA: 2 (1 - 1/e) dB at 200 uA, 2 dB far above, and a negative slope")
    assert float(modelfit.saturating_change(0.0, 0.01, 200.0)) == 0.0
    assert float(modelfit.saturating_change(1e-3, 0.01, 200.0)) == pytest.approx(1e-5, rel=1e-5)
    assert float(modelfit.saturating_change(200.0, 0.01, 200.0)) == pytest.approx(2 * (1 - math.exp(-1)), rel=1e-9)
    assert float(modelfit.saturating_change(1e5, 0.01, 200.0)) == pytest.approx(2.0, rel=1e-9)
    assert float(modelfit.saturating_change(200.0, -0.02, 400.0)) == pytest.approx(-8 * (1 - math.exp(-0.5)), rel=1e-9)


DETECTOR = (1.1, 0.076, 3.0, 800.0)


def staircase_record(law=DETECTOR, tau=0.8e-9, share=0.35, ratio=1.6, hold=10e-9, drift=0.0, drifting=-1,
                     slow=None):
    """A detector whose currents follow the law of each level through a first-order lag."""
    text, steps, ends, length = model_bench.staircase(dict(model_bench.STAIR, hold=hold))
    fields = text[4:-1].split()
    corners = np.array([float(value) for value in fields[0::2]])
    values = np.array([float(value) for value in fields[1::2]])
    time = np.arange(0.0, length + 0.25e-12, 0.5e-12)
    envelope = np.interp(time, corners, values)
    sense = 0.97 * envelope * np.sin(2 * math.pi * FREQUENCY * time)
    target = np.zeros_like(time)
    lag = np.full_like(time, tau)
    for number, (start, stop) in enumerate(zip(steps, ends)):
        level = np.interp(stop, corners, values) * 0.97
        target[time >= start] = 1e-6 * float(modelfit.detector_current(level, *law))
        if slow is not None and number == slow[0]:
            lag[(time >= start) & (time <= stop)] = slow[1]
    current = np.zeros_like(time)
    step = time[1] - time[0]
    decay = np.exp(-step / lag)
    for index in range(1, time.size):
        current[index] = target[index] + (current[index - 1] - target[index]) * decay[index]
    start, stop = steps[drifting], ends[drifting]
    current = current + drift * np.clip(time - start, 0.0, stop - start)
    record = {"time": time, "vsense": sense, "itap2": share * current, "itap3": current,
              "iddb": 31e-6 + ratio * (1 + share) * current}
    return record, steps, ends


def test_staircase_pwl_known():
    print("three levels from 0.1 to 0.4 V, 5 ns each after 2 ns")
    text, steps, ends, length = model_bench.staircase(
        {"levels": 3, "top_v": 0.4, "bottom_v": 0.1, "start": 2e-9, "hold": 5e-9, "edge": 0.2e-9})
    assert text == "pwl(0 0 2e-09 0 2.2e-09 0.1 7e-09 0.1 7.2e-09 0.2 1.2e-08 0.2 1.22e-08 0.4 1.7e-08 0.4)"
    assert steps == pytest.approx([2.1e-9, 7.1e-9, 12.1e-9])
    assert ends == pytest.approx([7e-9, 12e-9, 17e-9])
    assert length == pytest.approx(17e-9)
    assert model_bench.tap_currents(1e-4) == ["0", "6.875e-06", "1.375e-05", "2.75e-05", "5.5e-05", "0.00011"]


def test_staircase_levels_and_detector_fit_known():
    print("a detector of 1.1 uA, 0.076 V, N 3, 800 uA ceiling, 0.35 share, 1.6 times (I2 + I3) from vddb")
    record, steps, ends = staircase_record()
    levels = modelfit.staircase_levels(record, ends, model_bench.STAIR["hold"])
    assert levels["amplitude"][-1] == pytest.approx(0.97 * model_bench.STAIR["top_v"], rel=1e-3)
    assert levels["tap3"][-1] == pytest.approx(800e-6, rel=1e-3)
    ceiling = modelfit.mirror_ceiling(levels)
    assert ceiling == pytest.approx(800.0, rel=1e-3)
    fitted = modelfit.fit_detector(levels, ceiling)
    assert fitted["share2"] == pytest.approx(0.35, rel=1e-3)
    assert fitted["iddb_ratio"] == pytest.approx(1.6, rel=1e-3)
    assert fitted["ceiling_ua"] == pytest.approx(800.0, rel=0.01)
    probe = np.array([0.1, 0.2, 0.3, 0.5])
    expected = modelfit.detector_current(probe, *DETECTOR)
    got = modelfit.detector_current(probe, fitted["scale_ua"], fitted["threshold_v"], fitted["exponent"],
                                    fitted["ceiling_ua"])
    assert np.max(np.abs(got - expected)) < 0.02 * 800
    print("a stage-2 share of 0.7 reads 0.7, not 0.35")
    record, steps, ends = staircase_record(share=0.7)
    levels = modelfit.staircase_levels(record, ends, model_bench.STAIR["hold"])
    assert modelfit.fit_detector(levels, 800.0)["share2"] == pytest.approx(0.7, rel=1e-3)


def test_mirror_ceiling_known():
    print("a mirror that saturates at 800 uA, and one at 400 uA")
    record, steps, ends = staircase_record()
    levels = modelfit.staircase_levels(record, ends, model_bench.STAIR["hold"])
    assert modelfit.mirror_ceiling(levels) == pytest.approx(800.0, rel=1e-3)
    record, steps, ends = staircase_record(law=(1.1, 0.076, 3.0, 400.0))
    levels = modelfit.staircase_levels(record, ends, model_bench.STAIR["hold"])
    assert modelfit.mirror_ceiling(levels) == pytest.approx(400.0, rel=1e-3)
    print("a fit held at the read ceiling keeps it")
    assert modelfit.fit_detector(levels, 400.0)["ceiling_ua"] == 400.0


def test_mirror_ceiling_refuses_a_staircase_that_never_reaches_it():
    print("a law still rising at the top level, the top level falling back, no current, too few levels, "
          "a NaN and no ct3 record")
    record, steps, ends = staircase_record(law=(1.1, 0.076, 3.0, 1e5))
    levels = modelfit.staircase_levels(record, ends, model_bench.STAIR["hold"])
    with pytest.raises(rfmeas.MeasureError):
        modelfit.mirror_ceiling(levels)
    flat = {"tap3": np.array([0.0, 1e-4, 4e-4, 8e-4, 8e-4, 8e-4])}
    assert modelfit.mirror_ceiling(flat) == pytest.approx(800.0, rel=1e-9)
    for garbled in ([0.0, 1e-4, 4e-4, 8e-4, 8e-4, 7e-4], [0.0, 0.0, 0.0, 0.0, 0.0], [0.0, 8e-4, 8e-4],
                    [0.0, 1e-4, 4e-4, 8e-4, math.nan, 8e-4]):
        with pytest.raises(rfmeas.MeasureError):
            modelfit.mirror_ceiling({"tap3": np.array(garbled)})
    with pytest.raises(rfmeas.MeasureError):
        modelfit.mirror_ceiling({"tap2": flat["tap3"]})


def test_step_time_constant_known():
    print("a 0.8 ns lag, and one of 1.6 ns")
    record, steps, ends = staircase_record(tau=0.8e-9)
    assert modelfit.step_time_constant(record, steps, ends) == pytest.approx(0.8e-9, abs=0.06e-9)
    record, steps, ends = staircase_record(tau=1.6e-9)
    assert modelfit.step_time_constant(record, steps, ends) == pytest.approx(1.6e-9, abs=0.06e-9)
    print("one step of 2 ns among 0.8 ns ones, early in the working range and at its top")
    for number in (6, 8):
        record, steps, ends = staircase_record(tau=0.8e-9, slow=(number, 2e-9))
        assert modelfit.step_time_constant(record, steps, ends) == pytest.approx(2e-9, abs=0.06e-9)
    print("a slow step in the dead zone does not count")
    record, steps, ends = staircase_record(tau=0.8e-9, slow=(2, 5e-9))
    assert modelfit.step_time_constant(record, steps, ends) == pytest.approx(0.8e-9, abs=0.06e-9)


def test_staircase_refuses_unsettled_short_or_garbled():
    print("a middle and a last level drifting 20 uA/ns, a lag too slow for the hold, a record without itap2, and three levels")
    for level in (5, -1):
        record, steps, ends = staircase_record(drift=20e-6 / 1e-9, drifting=level)
        with pytest.raises(rfmeas.MeasureError):
            modelfit.staircase_levels(record, ends, model_bench.STAIR["hold"])
    record, steps, ends = staircase_record(tau=6e-9)
    with pytest.raises(rfmeas.MeasureError):
        modelfit.staircase_levels(record, ends, model_bench.STAIR["hold"])
    record, steps, ends = staircase_record()
    del record["itap2"]
    with pytest.raises(rfmeas.MeasureError):
        modelfit.staircase_levels(record, ends, model_bench.STAIR["hold"])
    record, steps, ends = staircase_record()
    with pytest.raises(rfmeas.MeasureError):
        modelfit.staircase_levels(record, ends[:3], model_bench.STAIR["hold"])


def test_detector_fit_refuses_bad_levels():
    print("falling amplitudes, a current that starts on, no current, a missing stage-2 current, "
          "and a ceiling twice the staircase's top")
    levels = {"amplitude": np.array([0.4, 0.3, 0.2, 0.1]), "tap2": np.zeros(4),
              "tap3": np.array([0, 1e-5, 2e-5, 4e-5]), "iddb": np.zeros(4)}
    with pytest.raises(rfmeas.MeasureError):
        modelfit.fit_detector(levels, 40.0)
    levels["amplitude"] = levels["amplitude"][::-1].copy()
    levels["tap3"] = np.array([2e-5, 3e-5, 4e-5, 5e-5])
    with pytest.raises(rfmeas.MeasureError):
        modelfit.fit_detector(levels, 50.0)
    levels["tap3"] = np.zeros(4)
    with pytest.raises(rfmeas.MeasureError):
        modelfit.fit_detector(levels, 40.0)
    levels["tap3"] = np.array([0, 1e-5, 2e-5, 4e-5])
    levels["tap2"] = np.zeros(3)
    with pytest.raises(rfmeas.MeasureError):
        modelfit.fit_detector(levels, 40.0)
    levels["tap2"] = np.zeros(4)
    assert modelfit.fit_detector(levels, 40.0)["ceiling_ua"] == 40.0
    with pytest.raises(rfmeas.MeasureError):
        modelfit.fit_detector(levels, 80.0)


def test_limiter_ceiling_known():
    print("48 mA idle and 0.128 mA/uA reach a 70 mA limit at 171.9 uA; 0.256 mA/uA at 85.9 uA")
    supply = 0.048 + 0.128e-3 * TAP_CURRENTS
    assert modelfit.limiter_ceiling(TAP_CURRENTS, supply, 0.070) == pytest.approx(22 / 0.128, rel=1e-9)
    supply = 0.048 + 0.256e-3 * TAP_CURRENTS
    assert modelfit.limiter_ceiling(TAP_CURRENTS, supply, 0.070) == pytest.approx(22 / 0.256, rel=1e-9)
    print("a limit above the sweep's top never acts within it")
    assert modelfit.limiter_ceiling(TAP_CURRENTS, supply, 0.5) == math.inf


def test_limiter_ceiling_refuses_bad_sweeps():
    print("a limit below idle, a falling supply, a missing point, no limit, a NaN limit and no zero current")
    supply = 0.048 + 0.128e-3 * TAP_CURRENTS
    for currents, currents_supply, limit in ((TAP_CURRENTS, supply, 0.040), (TAP_CURRENTS, supply[::-1], 0.070),
                                             (TAP_CURRENTS, supply[:5], 0.070), (TAP_CURRENTS, supply, None),
                                             (TAP_CURRENTS, supply, math.nan), (TAP_CURRENTS + 10, supply, 0.070)):
        with pytest.raises(rfmeas.MeasureError):
            modelfit.limiter_ceiling(currents, currents_supply, limit)


def test_boost_ceiling_both_orders():
    print("the smaller of 800 and 300 uA, either way round, and the mirror alone without a limiter")
    assert modelfit.boost_ceiling(800.0, 300.0) == (300.0, "limiter")
    assert modelfit.boost_ceiling(300.0, 800.0) == (300.0, "mirror")
    assert modelfit.boost_ceiling(800.0, math.inf) == (800.0, "mirror")
    for pair in ((0.0, 300.0), (800.0, -1.0), (math.nan, 300.0)):
        with pytest.raises(rfmeas.MeasureError):
            modelfit.boost_ceiling(*pair)


TAP_CURRENTS = np.array([0.0, 50.0, 100.0, 200.0, 400.0, 800.0])


def tap_gains(slope_db=0.008, knee_db=240.0, slope_deg=-0.027, knee_deg=700.0, reference=3.0 - 1.0j):
    change = modelfit.saturating_change(TAP_CURRENTS, slope_db, knee_db)
    shift = modelfit.saturating_change(TAP_CURRENTS, slope_deg, knee_deg)
    return reference * 10 ** (change / 20) * np.exp(1j * np.radians(shift))


def test_fit_tap_known():
    print("0.008 dB/uA to 240 uA, -0.027 deg/uA to 700 uA, 0.128 mA/uA")
    supply = 0.048 + 0.128e-3 * TAP_CURRENTS
    fitted = modelfit.fit_tap(TAP_CURRENTS, tap_gains(), supply)
    assert fitted["gain_slope_db"] == pytest.approx(0.008, rel=1e-3)
    assert fitted["gain_knee_ua"] == pytest.approx(240.0, rel=1e-3)
    assert fitted["phase_slope_deg"] == pytest.approx(-0.027, rel=1e-3)
    assert fitted["phase_knee_ua"] == pytest.approx(700.0, rel=1e-3)
    assert fitted["supply_slope_a"] == pytest.approx(0.128e-3, rel=1e-6)
    assert fitted["fit_db"] < 1e-4
    print("the gain falling with the current reads a negative slope")
    fitted = modelfit.fit_tap(TAP_CURRENTS, tap_gains(slope_db=-0.004), supply)
    assert fitted["gain_slope_db"] == pytest.approx(-0.004, rel=1e-3)


def test_fit_tap_refuses_bad_sweeps():
    print("no zero current, falling currents, a missing gain and a zero gain")
    supply = np.full(6, 0.048)
    with pytest.raises(rfmeas.MeasureError):
        modelfit.fit_tap(TAP_CURRENTS + 10, tap_gains(), supply)
    with pytest.raises(rfmeas.MeasureError):
        modelfit.fit_tap(TAP_CURRENTS[::-1], tap_gains(), supply)
    with pytest.raises(rfmeas.MeasureError):
        modelfit.fit_tap(TAP_CURRENTS, tap_gains()[:5], supply)
    gains = tap_gains()
    gains[2] = 0
    with pytest.raises(rfmeas.MeasureError):
        modelfit.fit_tap(TAP_CURRENTS, gains, supply)


def tap_impedance(resistance=208.0, tau=5.4e-9):
    frequency = 10 ** np.arange(4.0, 9.01, 0.2)
    return frequency, resistance / (1 + 2j * math.pi * frequency * tau)


def test_tap_lag_known():
    print("208 ohm against 26 pF, and 454 ohm with 5.2 ns")
    frequency, impedance = tap_impedance()
    resistance, tau = modelfit.tap_lag(frequency, impedance)
    assert resistance == pytest.approx(208.0, rel=1e-4)
    assert tau == pytest.approx(5.4e-9, rel=1e-3)
    frequency, impedance = tap_impedance(454.0, 5.2e-9)
    assert modelfit.tap_lag(frequency, impedance)[1] == pytest.approx(5.2e-9, rel=1e-3)


def test_tap_lag_refuses_bad_records():
    print("a pole below the first frequency, no pole at all, and three points")
    frequency, impedance = tap_impedance(tau=1e-4)
    with pytest.raises(rfmeas.MeasureError):
        modelfit.tap_lag(frequency, impedance)
    frequency, impedance = tap_impedance(tau=1e-13)
    with pytest.raises(rfmeas.MeasureError):
        modelfit.tap_lag(frequency, impedance)
    with pytest.raises(rfmeas.MeasureError):
        modelfit.tap_lag(frequency[:3], impedance[:3])


def test_stage3_limit_ceiling_known():
    print("70 mA on 48 mA and 0.128 mA/uA gives 171.9 uA")
    tap = {"sweep_ua": list(TAP_CURRENTS), "supply_a": list(0.048 + 0.128e-3 * TAP_CURRENTS)}
    assert model_bench.stage3_limit_ceiling({"icc3": 0.048, "ilimit3": 0.070}, tap) == pytest.approx(22 / 0.128)
    print("a missing and a garbled limit fail")
    with pytest.raises(model_bench.BenchError):
        model_bench.stage3_limit_ceiling({"icc3": 0.048}, tap)
    with pytest.raises(rfmeas.MeasureError):
        model_bench.stage3_limit_ceiling({"icc3": 0.048, "ilimit3": math.nan}, tap)


def limit_rows(first=0.0690, second=0.0692, outputs=(0.35, 0.30)):
    return [{"isink": 4e-4, "icc3": first, "vlimit": outputs[0]},
            {"isink": 8e-4, "icc3": second, "vlimit": outputs[1]}]


def test_limit_current_known():
    print("69.2 mA held at both sinks, and 138.4 mA")
    assert modelfit.limit_current(limit_rows(), 1.2) == pytest.approx(0.0692, rel=1e-12)
    assert modelfit.limit_current(limit_rows(0.1380, 0.1384), 1.2) == pytest.approx(0.1384, rel=1e-12)


def test_limit_current_refuses_a_limiter_that_does_not_hold():
    print("stage 3 rising 10% between the sinks, either way round, a comparator at vddb, a missing vlimit, "
          "a NaN, one row and falling sinks")
    for first, second in ((0.0690, 0.0759), (0.0759, 0.0690)):
        with pytest.raises(rfmeas.MeasureError):
            modelfit.limit_current(limit_rows(first, second), 1.2)
    with pytest.raises(rfmeas.MeasureError):
        modelfit.limit_current(limit_rows(outputs=(0.35, 1.19)), 1.2)
    rows = limit_rows()
    del rows[1]["vlimit"]
    with pytest.raises(rfmeas.MeasureError):
        modelfit.limit_current(rows, 1.2)
    with pytest.raises(rfmeas.MeasureError):
        modelfit.limit_current(limit_rows(math.nan), 1.2)
    with pytest.raises(rfmeas.MeasureError):
        modelfit.limit_current(limit_rows()[:1], 1.2)
    with pytest.raises(rfmeas.MeasureError):
        modelfit.limit_current(limit_rows()[::-1], 1.2)


def _block_ac(folder, gain, delay=20e-12):
    """One block's three-point .ac record: a flat gain with a pure delay."""
    folder.mkdir()
    rows = [" frequency gain_re gain_im"]
    for frequency in (27.9e9, 28e9, 28.1e9):
        value = gain * np.exp(-2j * np.pi * frequency * delay)
        rows.append(f" {frequency:.6e} {value.real:.9e} {value.imag:.9e}")
    (folder / "block_ac.txt").write_text("\n".join(rows) + "\n")


def test_blocks_small_signal(tmp_path):
    print("three blocks of 2, 3 and 4 times give 20 log 24 dB; a negative gain counts by its size")
    _block_ac(tmp_path / "block1_ac", 2.0)
    _block_ac(tmp_path / "block2_ac", -3.0)
    _block_ac(tmp_path / "block3_ac", 4.0)
    assert model_bench.blocks_small_signal(str(tmp_path)) == pytest.approx(20 * np.log10(24), abs=1e-3)


def test_blocks_small_signal_needs_every_block(tmp_path):
    print("a missing block record and a garbled one both fail")
    _block_ac(tmp_path / "block1_ac", 2.0)
    _block_ac(tmp_path / "block2_ac", 3.0)
    with pytest.raises((rfmeas.MeasureError, OSError)):
        model_bench.blocks_small_signal(str(tmp_path))
    (tmp_path / "block3_ac").mkdir()
    (tmp_path / "block3_ac" / "block_ac.txt").write_text(" frequency gain_re gain_im\n 2.8e10 x 1\n")
    with pytest.raises((rfmeas.MeasureError, ValueError)):
        model_bench.blocks_small_signal(str(tmp_path))
