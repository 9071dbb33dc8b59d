"""python -m jujgen.build [CELL ...]: writes every cell's GDS and netlist.

    build/gds/CELL.gds        the layout, ports labelled on metal in the top cell
    build/netlist/CELL.spice  the circuit, written from the circuit description

A cell whose layout is not drawn yet (its Part has no cell) gets its netlist only.

The netlist comes from the Circuit, never from the layout, so LVS compares
two independent descriptions.  With no arguments every cell in CELLS is built.
"""
import sys
from pathlib import Path

from jujgen import netlist, pattern
from jujgen.cells.array import array
from jujgen.cells.logic import code_enable
from jujgen.cells.mirror import mirror
from jujgen.cells.neuron import neuron, neuron_open, neuron_stage
from jujgen.cells.single import single
from jujgen.cells.synapse import synapse
from jujgen.guard import nwell_ring, ptap_ring
from jujgen.part import label_ports

# cell name: function that draws it, with the parameters the signoff cell uses
CELLS = {
    "ptap_ring": lambda: ptap_ring(4.0, 4.0, name="ptap_ring"),
    "nwell_ring": lambda: nwell_ring(4.0, 4.0, name="nwell_ring"),
    "mos_nfet": lambda: single("nfet", 4.0, 1.0, 2),
    "mos_pfet": lambda: single("pfet", 4.0, 1.0, 2),
    "mirror": lambda: mirror(),
    "array": lambda: array("pfet", 2.0, 8.0, pattern.common_centroid({"A": 2, "B": 2}, rows=2),
                           {"A": {"d": "DA", "g": "G", "s": "VDD"},
                            "B": {"d": "DB", "g": "G", "s": "VDD"}}),
    "neuron": lambda: neuron(),
    "neuron_open": lambda: neuron_open(),
    "neuron_stage": lambda: neuron_stage(),
    "synapse": lambda: synapse(),
    "code_enable": lambda: code_enable(),
}


def build(name, out=Path("build")):
    part = CELLS[name]()
    if part.cell is not None:
        label_ports(part)
        (out / "gds").mkdir(parents=True, exist_ok=True)
        part.cell.write(str(out / "gds" / f"{name}.gds"))
    (out / "netlist").mkdir(parents=True, exist_ok=True)
    (out / "netlist" / f"{name}.spice").write_text(netlist.spice(part.circuit))
    return part


def main(argv):
    names = argv or list(CELLS)
    unknown = [n for n in names if n not in CELLS]
    if unknown:
        print(f"unknown cell {', '.join(unknown)}; cells are {', '.join(CELLS)}", file=sys.stderr)
        return 2
    for n in names:
        p = build(n)
        if p.cell is None:
            print(f"{n}: netlist only, {len(p.circuit.devices)} devices; no layout yet")
            continue
        b = p.bbox()
        print(f"{n}: {b.width():.2f} x {b.height():.2f} um = {b.width() * b.height():.1f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
