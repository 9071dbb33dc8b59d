"""Writes signoff/analysis.toml: a stretch row for every bench figure that the analysis scripts read."""
import sys
from pathlib import Path

from jujgen.analysis import sizing, stagecheck

PATH = "signoff/analysis.toml"
FIGURES = {
    "op": sizing.OP_FIGURES,
    "fi": sizing.FI_FIGURES,
    "loop": stagecheck.LOOP_FIGURES,
    "stage": stagecheck.STAGE_FIGURES,
}
UNITS = {"_v": "V", "_ua": "uA", "_ff": "fF", "_us": "uS", "_mhz": "MHz"}


def unit(figure):
    """Unit of a figure from its name: fmhz_* in MHz, gains in V/V, else by the suffix."""
    if figure.startswith("fmhz_"):
        return "MHz"
    if figure.startswith("gain"):
        return "V/V"
    for suffix, name in UNITS.items():
        if figure.endswith(suffix):
            return name
    raise ValueError(f"figure {figure}: no unit for its name")


def text():
    lines = ["# Analysis scripts only, never CI or signoff run; written by python -m jujgen.analysis.config",
             "# values.csv holds only [[spec]] rows, so every figure that sizing and stagecheck read",
             "# has a stretch row here.  In neuron.toml these rows would make signoff run simulate",
             "# op and stage.",
             'include = "signoff/neuron.toml"']
    for bench, figures in FIGURES.items():
        for figure in figures:
            lines += ["",
                      "[[spec]]",
                      f'name = "{bench}_{figure}"',
                      f'figure = "{bench}.{figure}"',
                      f'unit = "{unit(figure)}"',
                      "stretch = true"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0] if argv else PATH)
    path.write_text(text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
