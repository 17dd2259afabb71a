"""MCR sizing tests."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mcr import chain, equations
from mcr.cells import Mcr, mcr_from_params, read_values, values_text
from mcr.equations import SizingError
from mcr.network import Circuit, add_transformer
from mcr.stage import read_stage_y
from mcr.size import size

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SYNTHETIC = CASES / "mcr_stage_y_synthetic.csv"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


def close(value, expected, tolerance=0.01):
    return abs(value - expected) <= tolerance * abs(expected)


# published examples

def test_input_mcr_example():
    # wideband Ka-band power amplifier paper with staggering tuned MCRs
    # (Wang, Wang, Liu, Electronics, 2023), Section 2.3: R2 = 372.7 ohm and C2 = 32.87 fF at
    # 36 GHz, source Z_M2 = 82.16 - j22.12 ohm at 26 GHz, giving L2 = 594.6 pH,
    # Q2 = 2.771, Q1 = 2, C1 = 139 fF, L1 = 269.5 pH, C11 = 18.7 fF, C12 = 120.33 fF
    print("input MCR example")
    r1, c11 = equations.parallel_equivalent(82.16 - 22.12j, 26e9)
    design = equations.staggered_mcr(r1, 372.7, 32.87e-15, 26e9, 36e9)
    assert close(design.l2, 594.6e-12)
    assert close(design.q2, 2.771)
    assert close(design.q1, 2.0)
    assert close(design.c1, 139e-15)
    assert close(design.l1, 269.5e-12)
    assert close(c11, 18.7e-15)
    assert close(design.c1 - c11, 120.33e-15)


def test_output_mcr_example():
    # same paper, Section 2.1: Z_opt* = 26 - j26 ohm at 32 GHz is 52 ohm in
    # parallel with 95.65 fF; R1 = R2 = 52 ohm and C1 = 114.69 fF at 32 GHz give
    # Q = 1.0116, k = 0.703 and L1 = L2 = 303.26 pH
    print("output MCR example")
    r1, c11 = equations.parallel_equivalent(26 - 26j, 32e9)
    assert close(r1, 52.0)
    assert close(c11, 95.65e-15)
    design = equations.symmetrical_mcr(52.0, 114.69e-15, 32e9)
    assert close(design.q, 1.0116)
    assert close(design.k, 0.703)
    assert close(design.l1, 303.26e-12)
    assert close(design.l2, 303.26e-12)
    assert close(design.c2, 114.69e-15)


def test_coupling_inverse_of_equation_7():
    print("C1 for a chosen k")
    c1 = equations.symmetrical_c1_for_k(0.703, 52.0, 32e9)
    assert close(c1, 114.69e-15)


@pytest.mark.parametrize("impedance", [None, "", "82.16 - j22.1x", float("nan"), -10 + 5j])
def test_bad_impedance_fails(impedance):
    print(f"impedance {impedance!r} must be refused")
    with pytest.raises(SizingError, match="impedance"):
        equations.parallel_equivalent(impedance, 26e9)


def test_missing_capacitance_fails():
    print("missing C2 must be refused")
    with pytest.raises(SizingError, match="capacitance"):
        equations.staggered_mcr(50.0, 372.7, None, 26e9, 36e9)


# stage Y input

def test_stage_file_reads():
    print("synthetic stage file")
    stages = read_stage_y(SYNTHETIC)
    r, c = equations.parallel_equivalent(stages[3].input_impedance(28e9), 28e9)
    assert close(r, 100.0) and close(c, 430e-15)


def test_missing_stage_file_fails(tmp_path):
    print("missing stage file must fail")
    with pytest.raises(SizingError, match="cannot read"):
        read_stage_y(tmp_path / "absent.csv")


@pytest.mark.parametrize("case, message", [
    ("mcr_stage_y_bad_header.csv", "header"),
    ("mcr_stage_y_garbled.csv", "not a number"),
    ("mcr_stage_y_no_stage3.csv", "no data for stage 3"),
])
def test_garbled_stage_file_fails(case, message):
    print(f"{case} must fail")
    with pytest.raises(SizingError, match=message):
        read_stage_y(CASES / case)


# transformer model

def transformer_only(l1=300e-12, l2=500e-12, k=0.7, winding_c=True):
    circuit = Circuit()
    add_transformer(circuit, "tf", "p1", "gnd", "p2", "s1", "gnd", "s2", l1, l2, k, winding_c)
    circuit.port("p1", "p2")
    circuit.port("s1", "s2")
    return circuit


def test_transformer_q_dc_and_coupling():
    print("pa_tf model: Q at 28 GHz, DC resistance, coupling")
    z = transformer_only(winding_c=False).z_parameters([1e6, 28e9])
    # windings open, without their capacitance
    assert close(z[1, 0, 0].imag / z[1, 0, 0].real, 15.0, 0.01)
    assert close(z[1, 1, 1].imag / z[1, 1, 1].real, 15.0, 0.01)
    assert close(z[1, 0, 0].imag / (2 * np.pi * 28e9), 300e-12, 0.01)
    assert close(z[1, 1, 1].imag / (2 * np.pi * 28e9), 500e-12, 0.01)
    k = z[1, 1, 0].imag / np.sqrt(z[1, 0, 0].imag * z[1, 1, 1].imag)
    assert close(k, 0.7, 0.01)
    assert close(z[0, 0, 0].real, 0.5, 0.01)
    # winding capacitance of 30 fF/nH, a small secondary reflecting little of its own
    with_c = transformer_only(l2=50e-12).z_parameters([1e9])[0, 0, 0]
    without_c = transformer_only(l2=50e-12, winding_c=False).z_parameters([1e9])[0, 0, 0]
    extra = (1 / with_c - 1 / without_c).imag / (2 * np.pi * 1e9)
    assert close(extra, 9e-15, 0.03)


def test_transformer_refuses_high_k():
    print("k above 0.75 must be refused")
    with pytest.raises(SizingError, match="coupling"):
        transformer_only(k=0.8)


# chain figures

def test_figures_known_answer():
    print("figures of a known gain curve")
    f = np.arange(20e9, 40e9 + 1, 0.25e9)
    gain = 20 + 2 * np.cos(2 * np.pi * (f - 28e9) / 20e9)
    fig = chain.figures(f, gain)
    assert close(fig.s21_28g_db, 22.0, 0.001)
    edge = 20 + 2 * np.cos(2 * np.pi * (24.25e9 - 28e9) / 20e9)
    assert close(fig.s21_min_db, edge, 0.001)
    assert close(fig.ripple_db, 22.0 - edge, 0.01)


def test_figures_pick_the_worst_edge_in_either_order():
    print("least gain at either band edge")
    f = np.arange(20e9, 40e9 + 1, 0.25e9)
    rising = 10 + (f - 20e9) / 1e9
    for gain, worst in ((rising, 14.25), (rising[::-1], 20.5)):
        fig = chain.figures(f, gain)
        assert close(fig.s21_min_db, worst, 0.001)
        assert close(fig.ripple_db, 5.25, 0.001)


def test_figures_refuse_bad_input():
    print("garbled gain must fail")
    f = np.arange(20e9, 40e9 + 1, 0.25e9)
    gain = np.full(f.shape, 20.0)
    gain[40] = np.nan
    with pytest.raises(ValueError, match="finite"):
        chain.figures(f, gain)
    with pytest.raises(ValueError, match="cover"):
        chain.figures(f[f < 27e9], np.full((f < 27e9).sum(), 20.0))


# values file

def test_values_round_trip(tmp_path):
    print("values file round trip")
    mcr = Mcr(3, 250e-12, 300e-12, 0.55, 30e-15, 60e-15, r1=800.0, r2=250.0)
    path = tmp_path / "values.spice"
    path.write_text(values_text([mcr], {}))
    back = mcr_from_params(3, read_values(path))
    assert back.geometry == pytest.approx(mcr.geometry, rel=1e-5)
    assert close(back.c1, 30e-15, 0.02) and close(back.r2, 250.0, 0.02)


def test_committed_values_cover_the_schematics():
    print("design/mcr_values.spice against the pa_mcr schematics")
    text = (ROOT / "design" / "mcr_values.spice").read_text()
    assert "Generated by mcr/size.py" in text.splitlines()[1]
    params = read_values(ROOT / "design" / "mcr_values.spice")
    for index in (1, 2, 3, 4):
        schematic = (ROOT / "xschem" / f"pa_mcr{index}.sch").read_text()
        used = set(re.findall(r"\\\{(\w+)\\\}", schematic))
        assert used, f"pa_mcr{index} uses no parameters"
        assert used <= set(params), used - set(params)
        own = {name for name in params if name.startswith(f"mcr{index}_")}
        assert own <= used, f"pa_mcr{index} lacks {own - used}"
        assert 0 < params[f"mcr{index}_k"] <= 0.75


def test_sizing_runs_on_synthetic_stage():
    print("short sizing run on the synthetic stage")
    mcrs, notes, fig = size(read_stage_y(SYNTHETIC), iterations=0, polish=20)
    assert [mcr.index for mcr in mcrs] == [1, 2, 3, 4]
    assert np.isfinite(fig.s21_min_db) and fig.s21_min_db > 15
    assert all(mcr.k <= 0.75 for mcr in mcrs)


# Listed miss (signoff/pending, mcr_sizing_smooth): on a machine whose numpy
# and OpenBLAS use AVX-512 kernels the moved sizing converges into another
# optimum, and MCR3 k moves by about 250%; where the rounding differs it can
# land in the same optimum and pass.
@pytest.mark.xfail(strict=False, reason="listed miss mcr_sizing_smooth: the refinement can jump to another "
                   "optimum after 0.2% on stage 3")
def test_small_stage_change_gives_small_mcr_change():
    # the sizing must follow a stage smoothly: 0.2% on the stage 3 Y
    # parameters may move no MCR value by more than 1%
    print("full sizing of the synthetic stage, then with stage 3 moved by 0.2%")
    before, _, _ = size(read_stage_y(SYNTHETIC))
    moved = read_stage_y(SYNTHETIC)
    moved[3].y = moved[3].y * 1.002
    after, _, _ = size(moved)
    for old, new in zip(before, after):
        for name in ("l1", "l2", "k", "c1", "c2"):
            change = getattr(new, name) / getattr(old, name) - 1
            print(f"MCR{old.index} {name}: {change * 100:+.3f}%")
            assert abs(change) < 0.01, f"MCR{old.index} {name} moved by {change * 100:.2f}%"


# Python network against the netlisted cell in ngspice

PORTS = {1: ("rfin", "outp outn vbase gnd", [("rfin", "0"), ("outp", "outn")]),
         2: ("inp inn", "outp outn vcc vbase gnd ct", [("inp", "inn"), ("outp", "outn")]),
         3: ("inp inn", "outp outn vcc vbase gnd ct", [("inp", "inn"), ("outp", "outn")]),
         4: ("inp inn", "rfout vcc gnd", [("inp", "inn"), ("rfout", "0")])}


def ngspice_z(index, workdir):
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    netlist = ROOT / "build" / "netlist" / f"pa_mcr{index}.spice"
    subprocess.run(["make", "-s", str(netlist.relative_to(ROOT))], cwd=ROOT, env=env, check=True)
    shutil.copy(Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", workdir)
    first, rest, ports = PORTS[index]
    nodes = (first + " " + rest).replace("gnd", "0").replace("vcc", "0").replace("vbase", "0")
    deck = [f"pa_mcr{index} Z parameters",
            ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
            f".include {ROOT}/design/mcr_values.spice", f".include {ROOT}/design/pa_tf.spice",
            f".include {netlist}", f"X1 {nodes} pa_mcr{index}"]
    for node in sorted(set(nodes.split()) - {"0"}):
        deck.append(f"Rbias_{node} {node} 0 1e9")
    probes = " ".join(f"v({a})" if b == "0" else f"v({a},{b})" for a, b in ports)
    rows = []
    for drive in range(2):
        plus, minus = ports[drive]
        deck_run = deck + [f"Iport {minus} {plus} dc 0 ac 1", ".control", "set num_threads=1",
                           "ac lin 5 20g 40g", f"wrdata z{drive}.txt {probes}", ".endc", ".end"]
        (workdir / f"z{drive}.sp").write_text("\n".join(deck_run) + "\n")
        subprocess.run(["ngspice", "-b", f"z{drive}.sp"], cwd=workdir, env=env, check=True,
                       capture_output=True)
        rows.append(np.loadtxt(workdir / f"z{drive}.txt"))
    f = rows[0][:, 0]
    z = np.empty((len(f), 2, 2), dtype=complex)
    for drive in range(2):
        z[:, 0, drive] = rows[drive][:, 1] + 1j * rows[drive][:, 2]
        z[:, 1, drive] = rows[drive][:, 4] + 1j * rows[drive][:, 5]
    return f, z


@pytest.mark.parametrize("index", [1, 2, 3, 4])
def test_network_matches_ngspice(index, tmp_path):
    print(f"pa_mcr{index}: skrf network against ngspice .ac")
    f, z_spice = ngspice_z(index, tmp_path)
    mcr = mcr_from_params(index, read_values(ROOT / "design" / "mcr_values.spice"))
    z_model = mcr.network(f).z
    error = np.abs(z_model - z_spice) / np.max(np.abs(z_spice), axis=(1, 2))[:, None, None]
    print(f"largest error {error.max():.4f} of the largest Z")
    assert error.max() < 0.01
