"""Reader of Magic's flat extracted netlist."""
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?(f)?", re.I)
MODEL_PREFIX = "sky130_fd_pr__"


class NetlistError(Exception):
    """The netlist cannot be read as one flat subcircuit."""


@dataclass(frozen=True)
class Device:
    name: str
    terminals: tuple
    model: str
    params: dict
    line: int


@dataclass(frozen=True)
class Capacitor:
    name: str
    net1: str
    net2: str
    value: float
    line: int


@dataclass
class Netlist:
    path: str
    name: str
    ports: list
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)

    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found.update(device.terminals)
        for cap in self.capacitors:
            found.update((cap.net1, cap.net2))
        return found


def farads(text):
    """The value of a SPICE number with its scale suffix, or None if it is not one."""
    m = VALUE.fullmatch(text)
    if not m:
        return None
    # as in SPICE, a bare F is femto (1F is 1e-15) and only 2fF names the unit
    value = float(m[1]) * (SCALE[m[2].lower()] if m[2] else 1.0)
    return value if math.isfinite(value) else None


def statements(path, text, first_line=1):
    """(line number, statement) with continuations joined and comments dropped."""
    out = []
    for number, raw in enumerate(text.splitlines(), first_line):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise NetlistError(f"{path}:{number}: continuation with no statement before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
            continue
        out.append((number, line))
    return out


def parse_device(path, number, tokens):
    terminals = [t for t in tokens[1:] if "=" not in t]
    params = tokens[1 + len(terminals):]
    model = terminals.pop() if terminals else ""
    pairs = [p.split("=", 1) for p in params]
    if (len(terminals) < 2 or not model.startswith(MODEL_PREFIX)
            or any(len(p) != 2 or not p[0] or not p[1] for p in pairs)
            or len({key for key, _ in pairs}) != len(pairs)):
        raise NetlistError(f"{path}:{number}: cannot parse device: {' '.join(tokens)}")
    return Device(tokens[0], tuple(terminals), model, dict(pairs), number)


def parse_capacitor(path, number, tokens):
    value = farads(tokens[3]) if len(tokens) == 4 else None
    if value is None:
        raise NetlistError(f"{path}:{number}: cannot parse capacitor: {' '.join(tokens)}")
    return Capacitor(tokens[0], tokens[1], tokens[2], value, number)


def parse(text, path, cell=None, first_line=1):
    """The one .subckt in text; cell, when given, is the name it must carry.

    first_line is the line of text's start in path, for the messages."""
    netlist = None
    state = "before"
    for number, line in statements(path, text, first_line):
        tokens = line.split()
        word = tokens[0].lower()

        if word == ".subckt":
            # a second subcircuit means the netlist is not flat, and what it holds is hidden
            if state != "before" or len(tokens) < 2 or (cell and tokens[1] != cell):
                expected = f".subckt {cell}" if cell else ".subckt"
                raise NetlistError(f"{path}:{number}: {' '.join(tokens[:2])} where one flat "
                                   f"{expected} was expected")
            netlist = Netlist(str(path), tokens[1], tokens[2:])
            state = "inside"
        elif word == ".ends":
            if state != "inside" or tokens[1:] not in ([], [netlist.name]):
                raise NetlistError(f"{path}:{number}: unexpected {line}")
            state = "after"
        elif state != "inside":
            where = f".subckt {cell}" if cell else "the .subckt"
            raise NetlistError(f"{path}:{number}: cannot parse outside {where}: {line}")
        elif word.startswith("c"):
            netlist.capacitors.append(parse_capacitor(path, number, tokens))
        elif word.startswith("x"):
            netlist.devices.append(parse_device(path, number, tokens))
        else:
            raise NetlistError(f"{path}:{number}: cannot parse: {line}")

    if state != "after":
        raise NetlistError(f"{path}: no .subckt {cell + ' ' if cell else ''}... .ends")
    return netlist


def read(path, cell=None):
    """The flat subcircuit in the file at path."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise NetlistError(f"{path}: cannot read: {e}") from None
    return parse(text, path, cell)
