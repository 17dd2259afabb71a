"""Size the four pyrstag MCRs from the stage Y parameters."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import minimize
from scipy.special import logsumexp

from . import chain, devices, equations
from .cells import Mcr, read_wire_loads, values_text
from .equations import SizingError
from .network import loss_resistance, winding_capacitance
from .stage import read_stage_y

ROOT = Path(__file__).resolve().parent.parent

# starting points of the stagger
MCR1_F1, MCR1_F2, MCR1_K = 23.5e9, 30.5e9, 0.573
MCR2_F0, MCR2_K = 31.5e9, 0.4
MCR3_F0 = 28.5e9
MCR4_FC, MCR4_R1, MCR4_R2, MCR4_K = 27e9, 40.0, 50.0, 0.72
Q_TARGET = 2.5
SOURCE_R = 50.0

# Q-lowering shunts of each MCR (primary, secondary). The base shunt pairs
# of the stage cells already hold every tank below Q_TARGET, so the MCRs
# carry none; the schematics must follow any change here.
SHUNTS = {1: (False, False), 2: (False, False), 3: (False, False)}

# refinement bounds and goals
L_RANGE = (80e-12, 1500e-12)
K_RANGE = (0.2, 0.75)
C_RANGE = (devices.cmim_min(), 1e-12)
R_RANGE = (40.0, 5000.0)

# Corner cases as (MIM scale, gain tilt across the band in dB). The fast
# and slow HBT corners tilt the chain gain by about +1.8 and -1.8 dB from
# 24.25 to 29.5 GHz against typical, as seen in transistor-level chain runs
# with an ideal bias servo, so each case adds that tilt to the typical curve.
CORNER_TILT = 1.8
CORNER_CASES = ((1.0, 0.0), (0.9, CORNER_TILT), (1.1, CORNER_TILT), (1.1, -CORNER_TILT))

GUARD_BAND = (23.75e9, 30.0e9)
RIPPLE_GOAL = 2.5
GAIN_GOAL = 25.0
S11_GOAL = -10.0

# Drive point of the compression row. The current swing of each class-A
# stage there is printed as a share of its bias a side; the MCRs alone
# cannot bring stage 2 much below 0.8 with the present stage cells.
DRIVE_POWER = 10 ** (6 / 10) * 1e-3
BIAS_A_SIDE = {1: 3e-3, 2: 6e-3, 3: 24e-3}
LOAD_WINDOW = 5.0
BAND_LOW, BAND_HIGH = chain.BAND
POLISH_ITERATIONS = 1500

# Local refinement. The band edges and the goals are taken through soft
# minima and maxima 0.1 dB wide, and a weak pull holds every value near the
# design equations' start, so that the optimum moves smoothly with the
# stages instead of jumping between near-equal optima.
REFINE_ITERATIONS = 300
REFINE_EVALUATIONS = 8000
SOFTNESS_DB = 0.1
PULL = 0.05


def tank(impedance, f_hz):
    r, c = equations.parallel_equivalent(impedance, f_hz)
    if c <= 0:
        raise SizingError(f"stage port is inductive at {f_hz / 1e9:g} GHz; it cannot tune an MCR")
    return r, c


def parallel(*resistances):
    return 1 / sum(1 / r for r in resistances if r is not None)


def tune_inductance(c_fixed, f_hz, c_tuning):
    """Inductance that resonates at f_hz with its own winding capacitance added."""
    inductance = equations.resonant_inductance(c_fixed + c_tuning, f_hz)
    for _ in range(20):
        inductance = equations.resonant_inductance(
            c_fixed + c_tuning + winding_capacitance(inductance), f_hz)
    return inductance


def shunt_for_q(r_own, c_total, f_hz, q_target):
    r_target = q_target / (equations.omega(f_hz) * c_total)
    if r_target >= r_own:
        return R_RANGE[1]
    return min(max(1 / (1 / r_target - 1 / r_own), R_RANGE[0]), R_RANGE[1])


def initial_mcr4(stage3):
    r_out, c_out = tank(stage3.output_impedance(MCR4_FC), MCR4_FC)
    c1 = equations.symmetrical_c1_for_k(MCR4_K, MCR4_R1, MCR4_FC)
    l1 = 0.0
    for _ in range(20):
        design = equations.symmetrical_mcr(MCR4_R1, c1, MCR4_FC, MCR4_R2)
        c1_tuning = c1 - c_out - winding_capacitance(design.l1)
        if c1_tuning < C_RANGE[0]:
            c1 = c_out + winding_capacitance(design.l1) + C_RANGE[0]
        if abs(design.l1 - l1) < 1e-16:
            break
        l1 = design.l1
    design = equations.symmetrical_mcr(MCR4_R1, c1, MCR4_FC, MCR4_R2)
    c1_tuning = max(c1 - c_out - winding_capacitance(design.l1), C_RANGE[0])
    c2_tuning = max(design.c2 - winding_capacitance(design.l2), C_RANGE[0])
    notes = [f"MCR4 symmetrical: R1 = {MCR4_R1:g} ohm, R2 = {MCR4_R2:g} ohm, "
             f"fc = {MCR4_FC / 1e9:g} GHz, Q = {design.q:.3f}, k = {design.k:.3f}",
             f"MCR4 stage 3 output: {r_out:.1f} ohm, {c_out * 1e15:.1f} fF"]
    return Mcr(4, design.l1, design.l2, min(design.k, K_RANGE[1]), c1_tuning, c2_tuning), notes


def symmetrical_mcr4(l1, k, c1_total, c_out):
    """MCR4 with equations 9 and 10 held: w1 = w2, Q1 = Q2, L1/L2 = R1/R2."""
    l2 = l1 * MCR4_R2 / MCR4_R1
    c2_total = c1_total * MCR4_R1 / MCR4_R2
    return Mcr(4, l1, l2, k, c1_total - c_out - winding_capacitance(l1),
               c2_total - winding_capacitance(l2))


def mcr4_cost(x, c_out, stage3, f_hz, wire_loads=None):
    """Worst loss in band, with the collector load held near R1."""
    try:
        mcr4 = symmetrical_mcr4(math.exp(x[0]), x[1], math.exp(x[2]), c_out)
        _, z_collector, loss = output_load(mcr4, stage3, f_hz, wire_loads)
    except SizingError:
        return 1e3
    real = np.maximum(0, np.abs(z_collector.real - MCR4_R1) - LOAD_WINDOW) ** 2
    imag = np.maximum(0, np.abs(z_collector.imag) - LOAD_WINDOW * 2) ** 2
    return soft_max(loss) + 0.05 * (real.sum() + imag.sum())


def refine_mcr4(mcr4, stage3, iterations, wire_loads=None):
    """Trade the no-ripple k of equation 7 for the least loss.

    Windings of Q = 15 can lose more than 1 dB at the no-ripple point, so L1, k
    and C1 are refined with equations 9 and 10 still held.
    """
    _, c_out = tank(stage3.output_impedance(MCR4_FC), MCR4_FC)
    f_hz = np.array([BAND_LOW, 26e9, 28e9, BAND_HIGH])
    c1_total = mcr4.c1 + c_out + winding_capacitance(mcr4.l1)
    x0 = np.array([math.log(mcr4.l1), mcr4.k, math.log(c1_total)])
    limits = [(math.log(L_RANGE[0]), math.log(L_RANGE[1])), K_RANGE,
              (math.log(c_out + 2 * C_RANGE[0]), math.log(1e-12))]
    args = (c_out, stage3, f_hz, wire_loads)
    result = minimize(mcr4_cost, x0, args=args, method="Nelder-Mead",
                      bounds=limits, options={"maxiter": iterations, "xatol": 1e-5, "fatol": 1e-5})
    best = result.x if result.fun < mcr4_cost(x0, *args) else x0
    return symmetrical_mcr4(math.exp(best[0]), best[1], math.exp(best[2]), c_out)


def initial_mcr1(stage1):
    r_in, c_in = tank(stage1.input_impedance(MCR1_F2), MCR1_F2)
    l2 = tune_inductance(c_in, MCR1_F2, C_RANGE[0])
    c2 = c_in + C_RANGE[0] + winding_capacitance(l2)
    r2 = None
    if SHUNTS[1][1]:
        r2 = shunt_for_q(parallel(r_in, loss_resistance(l2)), c2, MCR1_F2, Q_TARGET)
    r2_total = parallel(r_in, loss_resistance(l2), r2)
    r1 = SOURCE_R
    design = equations.staggered_mcr(r1, r2_total, c2, MCR1_F1, MCR1_F2)
    c1_tuning = max(design.c1 - winding_capacitance(design.l1), C_RANGE[0])
    notes = [f"MCR1 w1/w2 = Q1/Q2: f1 = {MCR1_F1 / 1e9:g} GHz, f2 = {MCR1_F2 / 1e9:g} GHz, "
             f"Q1 = {design.q1:.3f}, Q2 = {design.q2:.3f}, start k = {MCR1_K:g}",
             f"MCR1 stage 1 input: {r_in:.1f} ohm, {c_in * 1e15:.1f} fF"]
    return Mcr(1, design.l1, design.l2, MCR1_K, c1_tuning, C_RANGE[0], r2=r2), notes


def initial_interstage(index, driver, load, f0, k=None):
    r_out, c_out = tank(driver.output_impedance(f0), f0)
    r_in, c_in = tank(load.input_impedance(f0), f0)
    l1 = tune_inductance(c_out, f0, C_RANGE[0])
    l2 = tune_inductance(c_in, f0, C_RANGE[0])
    c1 = c_out + C_RANGE[0] + winding_capacitance(l1)
    c2 = c_in + C_RANGE[0] + winding_capacitance(l2)
    r1 = r2 = None
    if SHUNTS[index][0]:
        r1 = shunt_for_q(parallel(r_out, loss_resistance(l1)), c1, f0, Q_TARGET)
    if SHUNTS[index][1]:
        r2 = shunt_for_q(parallel(r_in, loss_resistance(l2)), c2, f0, Q_TARGET)
    q1 = equations.tank_q(parallel(r_out, loss_resistance(l1), r1), c1, f0)
    q2 = equations.tank_q(parallel(r_in, loss_resistance(l2), r2), c2, f0)
    if k is None:
        k = equations.critical_coupling(q1, q2)
    k = min(max(k, K_RANGE[0]), K_RANGE[1])
    notes = [f"MCR{index} tuned alike at {f0 / 1e9:g} GHz: Q1 = {q1:.3f}, Q2 = {q2:.3f}, start k = {k:.3f}",
             f"MCR{index} stage {index - 1} output: {r_out:.1f} ohm, {c_out * 1e15:.1f} fF; "
             f"stage {index} input: {r_in:.1f} ohm, {c_in * 1e15:.1f} fF"]
    return Mcr(index, l1, l2, k, C_RANGE[0], C_RANGE[0], r1=r1, r2=r2), notes


# refinement vector: per MCR 1 to 3, log L1, log L2, k, log C1, log C2, then
# log R1 and log R2 where that MCR has the shunt
def encode(mcrs):
    x = []
    for mcr in mcrs[:3]:
        x += [math.log(mcr.l1), math.log(mcr.l2), mcr.k, math.log(mcr.c1), math.log(mcr.c2)]
        x += [math.log(r) for r, used in zip((mcr.r1, mcr.r2), SHUNTS[mcr.index]) if used]
    return np.array(x)


def bounds():
    log = lambda pair: (math.log(pair[0]), math.log(pair[1]))
    out = []
    for index in (1, 2, 3):
        out += [log(L_RANGE), log(L_RANGE), K_RANGE, log(C_RANGE), log(C_RANGE)]
        out += [log(R_RANGE) for used in SHUNTS[index] if used]
    return out


def decode(x, mcr4):
    x = list(x)
    mcrs = []
    for index in (1, 2, 3):
        l1, l2, k, c1, c2 = x[:5]
        del x[:5]
        r1, r2 = (math.exp(x.pop(0)) if used else None for used in SHUNTS[index])
        mcrs.append(Mcr(index, math.exp(l1), math.exp(l2), k, math.exp(c1), math.exp(c2),
                        r1=r1, r2=r2))
    return mcrs + [mcr4]


def tilt(f_hz, tilt_db):
    low, high = chain.BAND
    return tilt_db * (np.asarray(f_hz) - (low + high) / 2) / (high - low)


def evaluate(mcrs, stages, f_hz, wire_loads=None):
    """Worst least S21, worst ripple over the corner cases, worst S11, and the
    transport current swing of each stage at the drive point, as a share of
    its bias a side."""
    worst_min, worst_ripple, worst_s11 = np.inf, 0.0, -np.inf
    inside = (f_hz >= BAND_LOW) & (f_hz <= BAND_HIGH)
    curves, swing = {}, {}
    for scale, tilt_db in CORNER_CASES:
        if scale not in curves:
            blocks = chain.parts(mcrs, stages, f_hz, scale, wire_loads)
            network = blocks[0]
            for block in blocks[1:]:
                network = network ** block
            curves[scale] = chain.s21_db(network)
            s11 = 20 * np.log10(np.abs(network.s[inside, 0, 0]))
            worst_s11 = max(worst_s11, s11.max())
            if scale == 1.0:
                index = int(np.argmin(np.abs(f_hz - chain.CENTRE)))
                currents = chain.collector_currents(blocks, index, DRIVE_POWER)
                swing = {stage: currents[stage] / BIAS_A_SIDE[stage] for stage in currents}
        gain = curves[scale] + tilt(f_hz, tilt_db)
        band = chain.figures(f_hz, gain)
        if (scale, tilt_db) == (1.0, 0.0):
            guard = (f_hz >= GUARD_BAND[0]) & (f_hz <= GUARD_BAND[1])
            worst_min = min(worst_min, gain[guard].min())
        worst_min = min(worst_min, band.s21_min_db)
        worst_ripple = max(worst_ripple, band.ripple_db)
    return worst_min, worst_ripple, worst_s11, swing


def soft_max(values):
    return SOFTNESS_DB * logsumexp(np.asarray(values) / SOFTNESS_DB)


def soft_min(values):
    return -soft_max(-np.asarray(values))


def soft_plus(value):
    return SOFTNESS_DB * np.logaddexp(0.0, value / SOFTNESS_DB)


def cost(x, mcr4, stages, f_hz, gain_goal=GAIN_GOAL, wire_loads=None, start=None):
    """Shortfall from the gain goal, then ripple and input match, all smooth.

    Gain above the goal earns nothing, so that the search trades it for
    flatness instead of peaking the chain towards oscillation.
    """
    inside = (f_hz >= BAND_LOW) & (f_hz <= BAND_HIGH)
    guard = (f_hz >= GUARD_BAND[0]) & (f_hz <= GUARD_BAND[1])
    try:
        mcrs = decode(x, mcr4)
        curves, s11 = {}, []
        for scale in sorted({case[0] for case in CORNER_CASES}):
            network = chain.cascade(mcrs, stages, f_hz, scale, wire_loads)
            curves[scale] = chain.s21_db(network)
            s11.append(20 * np.log10(np.abs(network.s[inside, 0, 0])))
    except (SizingError, np.linalg.LinAlgError):
        return 1e3

    # soft worst case over the corner cases
    least, ripple = [], []
    for scale, tilt_db in CORNER_CASES:
        gain = curves[scale] + tilt(f_hz, tilt_db)
        if (scale, tilt_db) == (1.0, 0.0):
            least.append(soft_min(gain[guard]))
        least.append(soft_min(gain[inside]))
        ripple.append(soft_max(gain[inside]) - soft_min(gain[inside]))
    worst_min, worst_ripple = soft_min(least), soft_max(ripple)
    worst_s11 = soft_max(np.concatenate(s11))
    value = (soft_plus(gain_goal - worst_min) + 0.2 * worst_ripple
             + 10 * soft_plus(worst_ripple - RIPPLE_GOAL) + 0.5 * soft_plus(worst_s11 - S11_GOAL))
    if start is not None:
        value += PULL * float(np.sum((np.asarray(x) - start) ** 2))
    return value


def report(label, mcrs, stages, f_hz, wire_loads=None):
    gain = chain.s21_db(chain.cascade(mcrs, stages, f_hz, 1.0, wire_loads))
    fig = chain.figures(f_hz, gain)
    worst_min, worst_ripple, worst_s11, swing = evaluate(mcrs, stages, f_hz, wire_loads)
    print(f"{label}: S21 at 28 GHz {fig.s21_28g_db:.2f} dB, least in band {fig.s21_min_db:.2f} dB, "
          f"ripple {fig.ripple_db:.2f} dB (corner cases: least {worst_min:.2f} dB, "
          f"ripple {worst_ripple:.2f} dB, S11 at most {worst_s11:.1f} dB)")
    print(f"{label}: current swing at 6 dBm out, share of the bias a side: "
          + ", ".join(f"stage {stage} {share:.2f}" for stage, share in sorted(swing.items())))
    return fig, gain


def output_load(mcr4, stage3, f_hz, wire_loads=None):
    """Collector load of MCR4 into 50 ohm, with and without the stage 3 output
    capacitance, and its loss."""
    z = mcr4.network(f_hz, 1.0, (wire_loads or {}).get(4)).z
    z_in = z[:, 0, 0] - z[:, 0, 1] * z[:, 1, 0] / (z[:, 1, 1] + 50)
    y_stage = np.array([stage3.at(f)[1, 1].imag for f in f_hz])
    z_collector = 1 / (1 / z_in + 1j * y_stage)
    v2 = z[:, 1, 0] / (1 + z[:, 1, 1] / 50)
    loss = -10 * np.log10(np.abs(v2) ** 2 / 50 / z_in.real)
    return z_in, z_collector, loss


def size(stages, iterations=REFINE_ITERATIONS, polish=POLISH_ITERATIONS,
         gain_goal=GAIN_GOAL, wire_loads=None):
    f_hz = np.arange(22e9, 32e9 + 1, 0.25e9)
    nets = chain.stage_networks(stages, f_hz)
    mcr1, notes1 = initial_mcr1(stages[1])
    mcr2, notes2 = initial_interstage(2, stages[1], stages[2], MCR2_F0, MCR2_K)
    mcr3, notes3 = initial_interstage(3, stages[2], stages[3], MCR3_F0)
    mcr4, notes4 = initial_mcr4(stages[3])
    _, _, loss = output_load(mcr4, stages[3], np.array([BAND_LOW, BAND_HIGH]), wire_loads)
    print(f"MCR4 from the equations: worst loss {loss.max():.2f} dB")
    if polish > 0:
        mcr4 = refine_mcr4(mcr4, stages[3], polish, wire_loads)
        _, _, loss = output_load(mcr4, stages[3], np.array([BAND_LOW, 28e9, BAND_HIGH]), wire_loads)
        notes4.append(f"MCR4 refined for loss: L1 = {mcr4.l1 * 1e12:.1f} pH, L2 = {mcr4.l2 * 1e12:.1f} pH, "
                      f"k = {mcr4.k:.3f}, C1 = {mcr4.c1 * 1e15:.1f} fF, C2 = {mcr4.c2 * 1e15:.1f} fF")
        print(notes4[-1] + f", worst loss {loss.max():.2f} dB")
    notes = {1: notes1, 2: notes2, 3: notes3, 4: notes4}
    start = [mcr1, mcr2, mcr3, mcr4]
    for line in notes1 + notes2 + notes3 + notes4:
        print(line)
    report("start from the design equations", start, nets, f_hz, wire_loads)

    # refine MCR1 to MCR3 locally from the equations' start; MCR4 keeps its load line
    limits = bounds()
    x0 = np.clip(encode(start), [b[0] for b in limits], [b[1] for b in limits])
    best = x0
    if iterations > 0:
        print(f"refining: at most {iterations} iterations from the design equations' start")
        result = minimize(cost, x0, args=(mcr4, nets, f_hz, gain_goal, wire_loads, x0),
                          method="L-BFGS-B", bounds=limits,
                          options={"maxiter": iterations, "maxfun": REFINE_EVALUATIONS})
        print(f"refining: {result.nit} iterations, {result.nfev} evaluations, {result.message}")
        best = result.x
    final = decode(best, mcr4)
    fig, _ = report("refined", final, nets, f_hz, wire_loads)
    for mcr in final[:3]:
        notes[mcr.index].append(
            f"MCR{mcr.index} refined: L1 = {mcr.l1 * 1e12:.1f} pH, L2 = {mcr.l2 * 1e12:.1f} pH, "
            f"k = {mcr.k:.3f}, C1 = {mcr.c1 * 1e15:.1f} fF, C2 = {mcr.c2 * 1e15:.1f} fF"
            + (f", R1 = {mcr.r1:.0f} ohm" if mcr.r1 else "") + (f", R2 = {mcr.r2:.0f} ohm" if mcr.r2 else ""))
    return final, notes, fig


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stage-y", default=str(ROOT / "build/mcr/stage_y.csv"))
    parser.add_argument("--out", default=str(ROOT / "design/mcr_values.spice"))
    parser.add_argument("--iterations", type=int, default=REFINE_ITERATIONS)
    parser.add_argument("--polish", type=int, default=POLISH_ITERATIONS,
                        help="iterations of the MCR4 loss refinement")
    parser.add_argument("--gain-goal", type=float, default=GAIN_GOAL)
    parser.add_argument("--top", default=str(ROOT / "design/pyrstag.spice"),
                        help="top level whose wire-load estimates load the MCR ports")
    args = parser.parse_args(argv)
    try:
        print(f"reading stage Y parameters from {args.stage_y}")
        stages = read_stage_y(args.stage_y)
        print(f"reading wire loads from {args.top}")
        wire_loads = read_wire_loads(args.top)
        mcrs, notes, fig = size(stages, args.iterations, args.polish, gain_goal=args.gain_goal,
                                wire_loads=wire_loads)
    except SizingError as error:
        print(f"mcr sizing failed: {error}", file=sys.stderr)
        return 1

    # print the collector load and the output loss
    f_check = np.array([24.25e9, 27e9, 28e9, 29.5e9])
    z_in, z_collector, loss = output_load(mcrs[3], stages[3], f_check, wire_loads)
    for f, z, zc, l in zip(f_check, z_in, z_collector, loss):
        print(f"MCR4 at {f / 1e9:g} GHz: input {z.real:.1f}{z.imag:+.1f}j ohm, with the stage 3 "
              f"output capacitance {zc.real:.1f}{zc.imag:+.1f}j ohm, loss {l:.2f} dB")
    notes[4].append(f"MCR4 at 28 GHz: loss {loss[2]:.2f} dB, collector load with the stage 3 "
                    f"output capacitance {z_collector[2].real:.1f}{z_collector[2].imag:+.1f}j ohm")
    notes[4].append(f"predicted chain: S21 at 28 GHz {fig.s21_28g_db:.2f} dB, least in band "
                    f"{fig.s21_min_db:.2f} dB, ripple {fig.ripple_db:.2f} dB")

    Path(args.out).write_text(values_text(mcrs, notes))
    print(f"wrote {args.out}")
    print(f"s21_28g_db = {fig.s21_28g_db:.3f}")
    print(f"s21_min_db = {fig.s21_min_db:.3f}")
    print(f"ripple_db = {fig.ripple_db:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
