"""Coupling check of the extracted open chain."""
import argparse
import re
import sys
from collections import defaultdict
from functools import cache
from pathlib import Path

CELL = "neuron_open"
SHARED = ("VDD", "VSS", "IIN", "EN", "PBIAS", "FBI")
BUFFER = "buffer"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?(f)?", re.I)


class CouplingError(Exception):
    """The netlist or the circuit cannot be judged."""


# net classes from the circuit

def stage_prefixes(devices, n):
    """Name prefixes that stages 1 to n all carry (MNS, MGP, ...)."""
    names = {d.name for d in devices}
    found = set()
    for name in names:
        m = re.fullmatch(r"(\D+)\d+", name)
        if m and all(f"{m[1]}{k}" in names for k in range(1, n + 1)):
            found.add(m[1])
    return found


def classify(circuit, n):
    """Map every net of the circuit to its stage (1 to n), BUFFER or None (shared)."""
    if circuit.instances:
        raise CouplingError(f"{circuit.name} holds instances; the check reads a flat circuit")
    missing = [net for net in SHARED + ("OUT", "FBO") if net not in circuit.ports]
    if missing:
        raise CouplingError(f"{circuit.name} has no port {', '.join(missing)}")

    prefixes = stage_prefixes(circuit.devices, n)
    if not prefixes:
        raise CouplingError(f"{circuit.name}: no device name is shared by all {n} stages")

    # stage nets
    touched, driven = defaultdict(set), defaultdict(set)
    others = []
    for device in circuit.devices:
        m = re.fullmatch(r"(\D+)(\d+)", device.name)
        if not (m and m[1] in prefixes and 1 <= int(m[2]) <= n):
            others.append(device)
            continue
        k = int(m[2])
        for net in (device.d, device.g, device.s, device.b):
            if net not in SHARED:
                touched[net].add(k)
        if device.d not in SHARED:
            driven[device.d].add(k)

    classes = {net: None for net in SHARED}
    for net, stages in touched.items():
        owners = stages if len(stages) == 1 else stages & driven[net]
        if len(owners) != 1:
            raise CouplingError(f"net {net} is on stages {sorted(stages)} and driven by "
                                f"{sorted(driven[net]) or 'none'}; its stage is unclear")
        classes[net] = owners.pop()

    # buffer: what FBO drives outside the stages, and onwards
    grown = True
    while grown:
        grown = False
        for device in others:
            if device.g != "FBO" and classes.get(device.g) != BUFFER:
                continue
            for net in (device.d, device.s, device.b):
                if net not in classes:
                    classes[net] = BUFFER
                    grown = True

    loose = sorted(circuit.nets() - set(classes))
    if loose:
        raise CouplingError(f"{circuit.name}: no class for net {', '.join(loose)}")
    return classes


def open_circuit(n):
    """The circuit of neuron_open(n), without its layout."""
    from jujgen.cells.neuron import neuron_open
    try:
        return neuron_open(n, drawn=False).circuit
    except Exception as e:
        raise CouplingError(f"cannot build {CELL}({n}): {e}") from None


@cache
def circuit_classes(n):
    """The classes and ports of neuron_open(n)."""
    circuit = open_circuit(n)
    return classify(circuit, n), list(circuit.ports)


def closes_loop(a, b, n):
    """True where a coupling between classes a and b closes a loop in the chain."""
    if a is None or b is None or a == b:
        return False
    if a == BUFFER:
        return b < n
    if b == BUFFER:
        return a < n
    return abs(a - b) >= 2


# netlist

def farads(text):
    m = VALUE.fullmatch(text)
    if not m:
        return None
    # as in SPICE, a bare F is femto (1F is 1e-15) and only 2fF names the unit
    return float(m[1]) * (SCALE[m[2].lower()] if m[2] else 1.0)


def statements(path, text):
    """(line number, statement) with continuations joined, comments and blanks dropped."""
    out = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise CouplingError(f"{path}:{number}: continuation with no statement before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
            continue
        out.append((number, line))
    return out


def read_netlist(path):
    """The cell's nets and its capacitors as (name, net, net, farads, line)."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise CouplingError(f"{path}: cannot read: {e}") from None

    nets, caps = set(), []
    state = "before"
    for number, line in statements(path, text):
        tokens = line.split()
        word = tokens[0].lower()

        if word == ".subckt":
            # a second subcircuit means the netlist is not flat, and its couplings are hidden
            if state != "before" or len(tokens) < 2 or tokens[1] != CELL:
                raise CouplingError(f"{path}:{number}: {' '.join(tokens[:2])} where "
                                    f"one flat .subckt {CELL} was expected")
            nets.update(tokens[2:])
            state = "inside"
        elif word == ".ends":
            if state != "inside" or tokens[1:] not in ([], [CELL]):
                raise CouplingError(f"{path}:{number}: unexpected {line}")
            state = "after"
        elif state != "inside":
            raise CouplingError(f"{path}:{number}: cannot parse outside .subckt {CELL}: {line}")
        elif word.startswith("c"):
            value = farads(tokens[3]) if len(tokens) == 4 else None
            if value is None:
                raise CouplingError(f"{path}:{number}: cannot parse capacitor: {line}")
            nets.update(tokens[1:3])
            caps.append((tokens[0], tokens[1], tokens[2], value, number))
        elif word.startswith("x"):
            terminals = [t for t in tokens[1:] if "=" not in t]
            params = tokens[1 + len(terminals):]
            model = terminals.pop() if terminals else ""
            if (len(terminals) < 2 or not model.startswith("sky130_fd_pr__")
                    or any("=" not in t for t in params)):
                raise CouplingError(f"{path}:{number}: cannot parse device: {line}")
            nets.update(terminals)
        else:
            raise CouplingError(f"{path}:{number}: cannot parse: {line}")

    if state != "after":
        raise CouplingError(f"{path}: no .subckt {CELL} ... .ends")
    return nets, caps


def net_class(name, classes, ports):
    """The class of a netlist net; Magic may write a port in other case."""
    if name in classes:
        return classes[name]
    same = [p for p in ports if p.lower() == name.lower()]
    if len(same) == 1:
        return classes[same[0]]
    raise CouplingError(f"net {name} is neither a port nor a net of {CELL}'s stages or buffer")


def describe(name, group):
    if group is None:
        return f"{name} (shared)"
    return f"{name} ({BUFFER})" if group == BUFFER else f"{name} (stage {group})"


def check(path, n=5):
    """Lines for the loop-closing couplings, and the counts read and judged."""
    classes, ports = circuit_classes(n)
    nets, caps = read_netlist(path)
    try:
        found = {net: net_class(net, classes, ports) for net in sorted(nets)}
    except CouplingError as e:
        raise CouplingError(f"{path}: {e}") from None

    misses, judged = [], 0
    for name, a, b, value, number in caps:
        if found[a] is None or found[b] is None or a == b:
            continue
        judged += 1
        # any value counts, and a negative one couples as well as a positive one
        if value != 0 and closes_loop(found[a], found[b], n):
            misses.append(f"{name}: {describe(a, found[a])} to {describe(b, found[b])}, "
                          f"{value * 1e18:g} aF (line {number})")
    return misses, len(caps), judged


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m jujgen.checks.coupling",
                                     description=f"Couplings that close a loop in the extracted {CELL}.")
    parser.add_argument("netlist")
    parser.add_argument("--stages", type=int, default=5)
    try:
        args = parser.parse_args(argv)
    except SystemExit as e:
        return 2 if e.code else 0

    try:
        misses, read, judged = check(args.netlist, args.stages)
    except CouplingError as e:
        print(f"error: {e}")
        return 2

    for line in misses:
        print(line)
    if misses:
        print(f"{args.netlist}: {len(misses)} of {judged} judged couplings close a loop "
              f"in the chain ({read} read)")
        return 1
    print(f"{args.netlist}: {read} coupling capacitors read, {judged} between signal nets "
          f"judged, none closes a loop in the chain")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
