"""Writes a Circuit as SPICE subcircuits.  It never reads geometry."""
from jujgen.circuit import Circuit


def _num(x):
    return f"{x:.4g}"


def subckt(circuit: Circuit):
    """The .subckt text of one circuit alone (no sub-circuits)."""
    lines = [f".subckt {circuit.name} {' '.join(circuit.ports)}"]
    for d in circuit.devices:
        lines.append(f"X{d.name} {d.d} {d.g} {d.s} {d.b} {d.model} "
                     f"W={_num(d.w)} L={_num(d.l)} nf={d.nf} m={d.m}")
    for i in circuit.instances:
        lines.append(f"X{i.name} {' '.join(i.nets)} {i.circuit.name}")
    lines.append(f".ends {circuit.name}")
    return "\n".join(lines) + "\n"


def spice(circuit: Circuit, header=True):
    """The circuit with every circuit it instantiates, leaves first."""
    order, seen = [], set()

    def visit(c):
        for i in c.instances:
            visit(i.circuit)
        if c.name not in seen:
            seen.add(c.name)
            order.append(c)
    visit(circuit)
    text = "".join(subckt(c) for c in order)
    if header:
        text = (f"* {circuit.name}: written by jujgen.netlist from the circuit "
                "description, not from the layout\n") + text
    return text
