"""Sweeps written as ngspice's wrdata writes them, for the post scripts' tests."""
from pathlib import Path


def write(path, f, mag, ph):
    """As wrdata writes it, with wr_singlescale and wr_vecnames."""
    rows = "".join(f" {a:.10e}  {b:.10e}  {c:.10e} \n" for a, b, c in zip(f, mag, ph))
    Path(path).write_text(" frequency         mag               ph               \n" + rows)
