"""Committed-against-fresh comparison of generated .param files."""

import pytest

import compare_params


def write(path, text):
    path.write_text(text)
    return str(path)


def test_reads_suffixes(tmp_path):
    print("reading .param lines with SPICE suffixes")
    values = compare_params.read_params(write(tmp_path / "a.spice", "* x\n.param l1 = 276.851p\n.param w = 9.395u\n.param k = 0.58\n"))
    assert values["l1"] == pytest.approx(276.851e-12)
    assert values["w"] == pytest.approx(9.395e-6)
    assert values["k"] == pytest.approx(0.58)


def test_differences_both_ways(tmp_path):
    print("a 2% change and a missing name are found whichever file holds them")
    old = {"a": 1.0, "b": 2.0}
    assert compare_params.differences(old, {"a": 1.02, "b": 2.0}) != []
    assert compare_params.differences({"a": 1.02, "b": 2.0}, old) != []
    assert compare_params.differences(old, {"a": 1.0}) != []
    assert compare_params.differences({"a": 1.0}, old) != []
    assert compare_params.differences(old, {"a": 1.005, "b": 2.0}) == []


def test_garbled_and_missing_fail(tmp_path):
    with pytest.raises(compare_params.CompareError):
        compare_params.read_params(write(tmp_path / "bad.spice", ".param l1 = twelve\n"))
    with pytest.raises(compare_params.CompareError):
        compare_params.read_params(write(tmp_path / "empty.spice", "* nothing\n"))
    with pytest.raises(compare_params.CompareError):
        compare_params.read_params(str(tmp_path / "none.spice"))
    good = write(tmp_path / "good.spice", ".param k = 0.5\n")
    assert compare_params.main(["x", good, str(tmp_path / "none.spice")]) == 1
    assert compare_params.main(["x", good, good]) == 0
