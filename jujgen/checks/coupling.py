"""Coupling check of the extracted open chain."""
import argparse
import re
import sys
from collections import defaultdict
from functools import cache

from jujgen.checks import extracted

CELL = "neuron_open"
SHARED = ("VDD", "VSS", "IIN", "EN", "PBIAS", "FBI")
BUFFER = "buffer"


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
    try:
        netlist = extracted.read(path, CELL)
    except extracted.NetlistError as e:
        raise CouplingError(str(e)) from None
    try:
        found = {net: net_class(net, classes, ports) for net in sorted(netlist.nets())}
    except CouplingError as e:
        raise CouplingError(f"{path}: {e}") from None

    misses, judged = [], 0
    for cap in netlist.capacitors:
        a, b = cap.net1, cap.net2
        if found[a] is None or found[b] is None or a == b:
            continue
        judged += 1
        # any value counts, and a negative one couples as well as a positive one
        if cap.value != 0 and closes_loop(found[a], found[b], n):
            misses.append(f"{cap.name}: {describe(a, found[a])} to {describe(b, found[b])}, "
                          f"{cap.value * 1e18:g} aF (line {cap.line})")
    return misses, len(netlist.capacitors), judged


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
