"""The circuit description that both layout and netlist come from.

A Circuit holds devices (kind, W, L, nf, m, terminals to nets), instances of
other circuits, and its ports in the order VDD VSS inputs outputs.
"""
from dataclasses import dataclass, field

from jujgen.tech import rule

MODELS = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
}


def check_size(kind, w, l, nf=1, m=1):
    """Raise ValueError naming the rule a device of these values breaks."""
    if kind not in MODELS:
        raise ValueError(f"unknown device kind {kind!r}: jujgen draws only {sorted(MODELS)} "
                         "(nfet_g5v0d10v5, pfet_g5v0d10v5)")
    if int(nf) != nf or nf < 1:
        raise ValueError(f"nf = {nf}: the number of fingers is a whole number >= 1")
    if int(m) != m or m < 1:
        raise ValueError(f"m = {m}: the multiplier is a whole number >= 1")
    lmin = rule("poly.13 (mv gate length)")
    if l < lmin - 1e-9:
        raise ValueError(f"L = {l} um is under {lmin} um (rule poly.13, mv gate length)")
    wmin = rule("diff/tap.2 (transistor width)")
    if w / nf < wmin - 1e-9:
        raise ValueError(f"W/nf = {w / nf:.3f} um is under {wmin} um "
                         "(rule diff/tap.2, transistor width)")


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    w: float          # total width in um, all fingers
    l: float          # gate length in um
    d: str
    g: str
    s: str
    b: str
    nf: int = 1
    m: int = 1

    def __post_init__(self):
        check_size(self.kind, self.w, self.l, self.nf, self.m)

    @property
    def model(self):
        return MODELS[self.kind]


@dataclass(frozen=True)
class Instance:
    name: str
    circuit: "Circuit"
    nets: tuple       # one net for each port of circuit, in its port order


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)

    def add(self, name, kind, w, l, d, g, s, b, nf=1, m=1):
        dev = Device(name, kind, w, l, d, g, s, b, nf, m)
        if any(x.name == name for x in self.devices):
            raise ValueError(f"device {name} is already in {self.name}")
        self.devices.append(dev)
        return dev

    def place(self, name, circuit, nets):
        if len(nets) != len(circuit.ports):
            raise ValueError(f"{name}: {circuit.name} has {len(circuit.ports)} ports, "
                             f"{len(nets)} nets given")
        inst = Instance(name, circuit, tuple(nets))
        self.instances.append(inst)
        return inst

    def nets(self):
        out = set(self.ports)
        for d in self.devices:
            out |= {d.d, d.g, d.s, d.b}
        for i in self.instances:
            out |= set(i.nets)
        return out
