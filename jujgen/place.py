"""Places a matrix of device labels on a pitch.

    grid(parent, matrix, parts, pitch_x, pitch_y) -> [(label, row, col, pins)]

Each label names a Part in `parts`; each cell of the matrix gets one instance,
its origin at (col * pitch_x, row * pitch_y).  This first version gives every
device its own diffusion: no two devices share a source or drain, so the
pitch must leave the diffusion spacing between them (difftap.3 mv: 0.30 um).
"""
from jujgen.part import place
from jujgen.tech import rule


def grid(parent, matrix, parts, pitch_x, pitch_y, x0=0.0, y0=0.0):
    placed = []
    for r, row in enumerate(matrix):
        for c, label in enumerate(row):
            if label not in parts:
                raise ValueError(f"no part for label {label!r}")
            pins = place(parent, parts[label], x0 + c * pitch_x, y0 + r * pitch_y)
            placed.append((label, r, c, pins))
    return placed


def min_pitch_x(part):
    """The least x pitch that keeps the mv diffusion spacing between two parts
    side by side, from the part's diffusion extent."""
    b = part.cell.dbbox_per_layer(part.layout.layer(65, 20))
    return b.width() + rule("difftap.3 (mv diff spacing)")
