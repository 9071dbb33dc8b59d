"""Part: what every cell function returns.

A part is a layout cell, the circuit it implements, and its pins: for each
terminal or port name, the metal boxes (in the cell's own um) where a route
may land.  Parts are placed into a parent with `place`, which gives the pins
moved with the instance.
"""
from dataclasses import dataclass, field

import klayout.db as kdb

from jujgen.circuit import Circuit


@dataclass
class Part:
    layout: kdb.Layout
    cell: kdb.Cell
    circuit: Circuit
    pins: dict = field(default_factory=dict)   # name -> [(metal, DBox)]
    # metal a parent's router must keep clear of: [(metal, DBox, net)]
    keepout: list = field(default_factory=list)

    def bbox(self):
        """Bounding box of all drawn shapes, in um."""
        return self.cell.dbbox()


def place(parent: kdb.Cell, part: Part, dx, dy, mirror_x=False, mirror_y=False):
    """Instantiate part in parent at (dx, dy); mirror_x flips it about the
    y axis first, mirror_y about the x axis.  Returns the pins moved to the
    parent's coordinates."""
    # m90 (a flip about the x axis turned by 180 degrees) mirrors about the y axis
    t = kdb.DCplxTrans(1.0, 180.0 if mirror_x else 0.0, mirror_x != mirror_y, dx, dy)
    parent.insert(kdb.DCellInstArray(part.cell.cell_index(), t))
    return {k: [(m, b.transformed(t)) for m, b in v] for k, v in part.pins.items()}


def label_ports(part: Part):
    """Label each port of the part's circuit on metal in its top cell, over
    the first pin box of that port.  A port with no pin raises ValueError."""
    from jujgen.shapes import pin
    for port in part.circuit.ports:
        boxes = part.pins.get(port)
        if not boxes:
            raise ValueError(f"{part.cell.name}: port {port} has no pin to label")
        metal, b = boxes[0]
        pin(part.cell, metal, port, b)
    return part
