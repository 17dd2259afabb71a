"""The four pa_mcr cells as lumped circuits and as .param values."""

import re
from dataclasses import dataclass, field, replace

from . import devices
from .equations import SizingError
from .network import Circuit, add_transformer

# centre-tap feed resistors of the interfaces, and fixed decoupling
CENTRE_TAP_R = {1: 1000.0, 2: 500.0, 3: 250.0}
CENTRE_TAP_C = 1e-12
SUPPLY_C = 2e-12
INPUT_BLOCK_C = 2e-12


@dataclass
class Mcr:
    """Target values of one MCR: transformer, tuning caps and shunts."""

    index: int
    l1: float
    l2: float
    k: float
    c1: float
    c2: float
    r1: float = None
    r2: float = None
    geometry: dict = field(default_factory=dict)

    def __post_init__(self):
        if self.index == 1 and self.r1 is not None:
            raise SizingError("MCR1 takes no primary shunt: the 50 ohm source loads it")
        if self.index == 4 and (self.r1 is not None or self.r2 is not None):
            raise SizingError("MCR4 takes no resistive Q lowering")
        if not self.geometry:
            self.geometry = self._geometry()

    def _geometry(self):
        g = {"c1_side": devices.cmim_side(self.c1), "c2_side": devices.cmim_side(self.c2)}
        if self.r1 is not None:
            g["r1_len"] = devices.rsil_length(self.r1)
        if self.r2 is not None:
            g["r2_len"] = devices.rsil_length(self.r2)
        if self.index in CENTRE_TAP_R:
            g["rct_len"] = devices.rsil_length(CENTRE_TAP_R[self.index])
            g["cct_side"] = devices.cmim_side(CENTRE_TAP_C)
        if self.index == 1:
            g["cblk_side"] = devices.cmim_side(INPUT_BLOCK_C)
        else:
            g["cvcc_side"] = devices.cmim_side(SUPPLY_C)
        return g

    def with_values(self, **values):
        return replace(self, geometry={}, **values)

    def params(self):
        prefix = f"mcr{self.index}"
        out = {f"{prefix}_l1": self.l1, f"{prefix}_l2": self.l2, f"{prefix}_k": self.k}
        out.update({f"{prefix}_{name}": value for name, value in self.geometry.items()})
        return out

    def circuit(self, cap_scale=1.0, wire_loads=None):
        """Build the cell with its ports: primary side first, then secondary.

        wire_loads maps a port to its estimated wire capacitance to ground.
        """
        c = Circuit()
        for node, capacitance in (wire_loads or {}).items():
            c.capacitor(node, "gnd", cap_scale * capacitance)
        g = self.geometry
        side = lambda name: (g[name], g[name])
        w = devices.RSIL_WIDTH
        if self.index == 1:
            c.port("rfin")
            c.port("outp", "outn")
            c.cmim("rfin", "np", *side("cblk_side"), scale=cap_scale)
            add_transformer(c, "tf", "np", "pct", "gnd", "outp", "ct", "outn",
                            self.l1, self.l2, self.k)
            c.cmim("np", "gnd", *side("c1_side"), scale=cap_scale)
        elif self.index in (2, 3):
            c.port("inp", "inn")
            c.port("outp", "outn")
            add_transformer(c, "tf", "inp", "gnd", "inn", "outp", "ct", "outn",
                            self.l1, self.l2, self.k)
            c.cmim("inp", "inn", *side("c1_side"), scale=cap_scale)
            if "r1_len" in g:
                c.rsil("inp", "inn", g["r1_len"], w)
        else:
            c.port("inp", "inn")
            c.port("rfout")
            add_transformer(c, "tf", "inp", "gnd", "inn", "rfout", "sct", "gnd",
                            self.l1, self.l2, self.k)
            c.cmim("inp", "inn", *side("c1_side"), scale=cap_scale)
            c.cmim("rfout", "gnd", *side("c2_side"), scale=cap_scale)
        if self.index in (1, 2, 3):
            c.cmim("outp", "outn", *side("c2_side"), scale=cap_scale)
            if "r2_len" in g:
                c.rsil("outp", "outn", g["r2_len"], w)
            c.rsil("gnd", "ct", g["rct_len"], w)
            c.cmim("ct", "gnd", *side("cct_side"), scale=cap_scale)
        return c

    def network(self, f_hz, cap_scale=1.0, wire_loads=None):
        return self.circuit(cap_scale, wire_loads).network(f_hz, name=f"pa_mcr{self.index}")


CELL_PORTS = {1: ["rfin", "outp", "outn", "vbase", "gnd"],
              2: ["inp", "inn", "outp", "outn", "vcc", "vbase", "gnd", "ct"],
              3: ["inp", "inn", "outp", "outn", "vcc", "vbase", "gnd", "ct"],
              4: ["inp", "inn", "rfout", "vcc", "gnd"]}
RF_PORTS = {"rfin", "outp", "outn", "inp", "inn", "rfout"}


def read_wire_loads(path):
    """Wire capacitance on each MCR port, from the top level's cparasitic lines."""
    nets, loads = {}, {}
    with open(path) as handle:
        for line in handle:
            tokens = line.split()
            if len(tokens) < 2 or not tokens[0].lower().startswith("x"):
                continue
            match = re.fullmatch(r"pa_mcr([1-4])", tokens[-1])
            if match:
                index = int(match.group(1))
                if len(tokens) != len(CELL_PORTS[index]) + 2:
                    raise SizingError(f"{path}: {tokens[0]} has the wrong number of ports")
                for net, port in zip(tokens[1:-1], CELL_PORTS[index]):
                    if port in RF_PORTS:
                        nets[net] = (index, port)
            elif len(tokens) >= 5 and tokens[3] == "cparasitic":
                value = re.fullmatch(r"c=([-+0-9.eE]+)([fp]?)", tokens[4])
                if not value:
                    raise SizingError(f"{path}: cannot read {line.strip()!r}")
                loads[tokens[1]] = float(value.group(1)) * _SUFFIX[value.group(2)]
    if len({index for index, _ in nets.values()}) != 4:
        raise SizingError(f"{path} does not place all four pa_mcr cells")
    out = {index: {} for index in CELL_PORTS}
    for net, capacitance in loads.items():
        if net in nets:
            index, port = nets[net]
            out[index][port] = out[index].get(port, 0.0) + capacitance
    return out


def _engineering(value):
    for scale, suffix in ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u")):
        if abs(value) < scale * 999.5:
            return f"{value / scale:.6g}{suffix}"
    return f"{value:.6g}"


def values_text(mcrs, notes):
    lines = ["* MCR values for pyrstag",
             "* Generated by mcr/size.py from the tt stage Y parameters.",
             "* Do not edit by hand: rerun the sizing instead.",
             f".param mcr_rsil_w = {_engineering(devices.RSIL_WIDTH)}"]
    for mcr in mcrs:
        lines.append("")
        lines.extend(f"* {note}" for note in notes.get(mcr.index, []))
        for name, value in mcr.params().items():
            text = f"{value:.6g}" if name.endswith("_k") else _engineering(value)
            lines.append(f".param {name} = {text}")
    return "\n".join(lines) + "\n"


_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def read_values(path):
    """Read the .param lines of a values file into a dict."""
    params = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)([fpnum]?)\s*$", line.strip())
            if match:
                params[match.group(1)] = float(match.group(2)) * _SUFFIX[match.group(3)]
            elif line.strip().startswith(".param"):
                raise SizingError(f"{path}: cannot read {line.strip()!r}")
    return params


def mcr_from_params(index, params):
    prefix = f"mcr{index}_"
    try:
        geometry = {name[len(prefix):]: value for name, value in params.items()
                    if name.startswith(prefix) and name[len(prefix):] not in ("l1", "l2", "k")}
        c1 = devices.cmim_capacitance(geometry["c1_side"], geometry["c1_side"])
        c2 = devices.cmim_capacitance(geometry["c2_side"], geometry["c2_side"])
        r1 = devices.rsil_resistance(geometry["r1_len"]) if "r1_len" in geometry else None
        r2 = devices.rsil_resistance(geometry["r2_len"]) if "r2_len" in geometry else None
        return Mcr(index, params[prefix + "l1"], params[prefix + "l2"], params[prefix + "k"],
                   c1, c2, r1, r2, geometry=geometry)
    except KeyError as missing:
        raise SizingError(f"values of MCR{index} lack {missing}") from None
