"""Lumped MCR networks, the same circuits as the pa_tf and pa_mcr cells."""

import math

import numpy as np
import skrf

from . import devices
from .equations import SizingError

# transformer model constants, shared with the pa_tf subcircuit
TF_Q = 15.0
TF_Q_FREQ = 28e9
TF_RDC = 0.5
TF_HALF_COUPLING = 0.4
TF_WINDING_C_PER_H = 30e-15 / 1e-9


class Circuit:
    """Small nodal-analysis circuit of R, C and coupled L."""

    def __init__(self):
        self.nodes = {"gnd": None}
        self.conductances = []
        self.capacitors = []
        self.inductors = {}
        self.couplings = []
        self.ports = []

    def _node(self, name):
        if name not in self.nodes:
            self.nodes[name] = len(self.nodes) - 1
        return self.nodes[name]

    def resistor(self, a, b, value):
        if not value > 0:
            raise SizingError(f"resistor {a}-{b} must be positive, got {value!r}")
        self.conductances.append((self._node(a), self._node(b), 1 / value))

    def capacitor(self, a, b, value):
        if not value >= 0:
            raise SizingError(f"capacitor {a}-{b} must not be negative, got {value!r}")
        self.capacitors.append((self._node(a), self._node(b), value))

    def cmim(self, a, b, width, length, scale=1.0):
        inner = f"{a}.{b}.cmim{len(self.capacitors)}"
        self.resistor(a, inner, devices.CMIM_SERIES)
        self.capacitor(inner, b, scale * devices.cmim_capacitance(width, length))

    def rsil(self, a, b, length, width=devices.RSIL_WIDTH, body="gnd"):
        """The kit's rsil: contact, body and the substrate capacitance inside the contacts."""
        contact = devices.RSIL_CONTACT / width / 2
        inner = [f"{a}.{b}.rsil{len(self.conductances)}.{side}" for side in (1, 2)]
        self.resistor(a, inner[0], contact)
        self.resistor(inner[0], inner[1], devices.rsil_resistance(length, width) - 2 * contact)
        self.resistor(inner[1], b, contact)
        for node in inner:
            self.capacitor(node, body, devices.rsil_end_capacitance(length, width))

    def inductor(self, name, a, b, value):
        if not value > 0:
            raise SizingError(f"inductor {name} must be positive, got {value!r}")
        self.inductors[name] = (self._node(a), self._node(b), value)

    def couple(self, first, second, k):
        if not -1 < k < 1:
            raise SizingError(f"coupling {first}-{second} must lie inside (-1, 1)")
        self.couplings.append((first, second, k))

    def port(self, plus, minus="gnd"):
        self.ports.append((self._node(plus), self._node(minus)))

    def _stamp(self, matrix, a, b, y):
        if a is not None:
            matrix[..., a, a] += y
        if b is not None:
            matrix[..., b, b] += y
        if a is not None and b is not None:
            matrix[..., a, b] -= y
            matrix[..., b, a] -= y

    def z_parameters(self, f_hz):
        f = np.atleast_1d(np.asarray(f_hz, dtype=float))
        w = 2 * np.pi * f
        n = len(self.nodes) - 1
        y = np.zeros((len(f), n, n), dtype=complex)
        for a, b, g in self.conductances:
            self._stamp(y, a, b, g)
        for a, b, c in self.capacitors:
            self._stamp(y, a, b, 1j * w * c)

        # stamp coupled inductors through the inverse inductance matrix
        names = list(self.inductors)
        if names:
            index = {name: i for i, name in enumerate(names)}
            inductance = np.diag([self.inductors[name][2] for name in names]).astype(float)
            for first, second, k in self.couplings:
                i, j = index[first], index[second]
                m = k * math.sqrt(inductance[i, i] * inductance[j, j])
                inductance[i, j] = inductance[j, i] = m
            if np.min(np.linalg.eigvalsh(inductance)) <= 0:
                raise SizingError("inductance matrix is not positive definite")
            gamma = np.linalg.inv(inductance)
            incidence = np.zeros((n, len(names)))
            for name, (a, b, _) in self.inductors.items():
                if a is not None:
                    incidence[a, index[name]] += 1
                if b is not None:
                    incidence[b, index[name]] -= 1
            y += (incidence @ gamma @ incidence.T)[None, :, :] / (1j * w[:, None, None])

        ports = np.zeros((n, len(self.ports)))
        for p, (plus, minus) in enumerate(self.ports):
            if plus is not None:
                ports[plus, p] += 1
            if minus is not None:
                ports[minus, p] -= 1
        return ports.T[None] @ np.linalg.solve(y, np.broadcast_to(ports, (len(f),) + ports.shape))

    def network(self, f_hz, name=""):
        frequency = skrf.Frequency.from_f(np.atleast_1d(f_hz), unit="hz")
        return skrf.Network(frequency=frequency, z=self.z_parameters(f_hz), z0=50, name=name)


def winding_capacitance(inductance):
    return TF_WINDING_C_PER_H * inductance


def winding_loss(inductance):
    """Series loss network of one whole winding: (R_ac, L_ac, L_core).

    R_ac in parallel with L_ac sits in series with the coupled inductance
    L_core. At 28 GHz it adds the series resistance that, with the DC
    resistance, sets Q, and L_core plus its reactance make the stated
    inductance. L_ac carries the DC, so R_ac carries none. L_ac is chosen at
    its least value, where its reactance is twice the added resistance.
    """
    w = 2 * math.pi * TF_Q_FREQ
    added = w * inductance / TF_Q - TF_RDC
    if added <= 0:
        raise SizingError(f"winding of {inductance * 1e12:.1f} pH is too small for Q = {TF_Q:g}")
    return 2 * added, 2 * added / w, inductance - added / w


def loss_resistance(inductance):
    """Parallel equivalent of the winding loss at 28 GHz, for tank estimates."""
    return TF_Q * 2 * math.pi * TF_Q_FREQ * inductance


def add_transformer(circuit, prefix, p1, pc, p2, s1, sc, s2, l1, l2, k, winding_c=True):
    """Place one pa_tf: centre-tapped windings, loss that carries no DC."""
    if not 0 < k <= 0.75:
        raise SizingError(f"coupling k = {k!r} is outside 0 to 0.75")
    kh = TF_HALF_COUPLING
    r1, lac1, core1 = winding_loss(l1)
    r2, lac2, core2 = winding_loss(l2)
    k_core = k * math.sqrt(l1 * l2 / (core1 * core2))
    if k_core >= 1:
        raise SizingError(f"coupling k = {k:g} needs a core coupling of {k_core:.3f}")
    cross = k_core * (1 + kh) / 2
    windings = (("p", p1, pc, p2, l1, r1, lac1, core1), ("s", s1, sc, s2, l2, r2, lac2, core2))
    for tag, end1, tap, end2, inductance, r_ac, l_ac, core in windings:
        half = core / (2 * (1 + kh))
        for side, end in (("1", end1), ("2", end2)):
            outer, inner = f"{prefix}.{tag}{side}o", f"{prefix}.{tag}{side}i"
            circuit.resistor(end, outer, TF_RDC / 2)
            circuit.resistor(outer, inner, r_ac / 2)
            circuit.inductor(f"{prefix}.{tag}{side}ac", outer, inner, l_ac / 2)
        circuit.inductor(f"{prefix}.{tag}a", f"{prefix}.{tag}1i", tap, half)
        circuit.inductor(f"{prefix}.{tag}b", tap, f"{prefix}.{tag}2i", half)
        circuit.couple(f"{prefix}.{tag}a", f"{prefix}.{tag}b", kh)
        if winding_c:
            circuit.capacitor(end1, end2, winding_capacitance(inductance))
    circuit.couple(f"{prefix}.pa", f"{prefix}.sa", cross)
    circuit.couple(f"{prefix}.pb", f"{prefix}.sb", cross)
    circuit.couple(f"{prefix}.pa", f"{prefix}.sb", cross)
    circuit.couple(f"{prefix}.pb", f"{prefix}.sa", cross)
