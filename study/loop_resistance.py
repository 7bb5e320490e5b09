"""Wiring resistance of the CB pair's discharge loops in an RC extraction"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

SCALE = {"": 1.0, "m": 1e-3, "k": 1e3, "meg": 1e6, "u": 1e-6}


class ExtractionError(ValueError):
    """A netlist that cannot be measured."""


def value(text):
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[mku]?)(ohm)?", text.lower())
    if not found:
        raise ExtractionError(f"unreadable resistance '{text}'")
    return float(found.group(1)) * SCALE[found.group(2)]


def read(netlist):
    """Resistors as (a, b, ohms) and devices as their field lists."""
    resistors, devices = [], []
    for line in netlist.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0][0] in "Rr":
            if len(fields) < 4:
                raise ExtractionError(f"short resistor line '{line}'")
            resistors.append((fields[1], fields[2], value(fields[3])))
        elif fields[0][0] in "Xx":
            devices.append(fields)
    if not resistors:
        raise ExtractionError("no resistors: the netlist was not extracted with wire resistance")
    return resistors, devices


def net(node):
    return node.split("__")[0]


def resistance(resistors, start, end, prefix):
    """Effective resistance from the node set start to the node set end, each
    set shorted together, through the resistors between nodes of one net."""
    if not start or not end:
        raise ExtractionError(f"no terminals on net {prefix}")
    if start & end:
        return 0.0
    nodes = sorted({n for a, b, _ in resistors for n in (a, b) if net(n) == prefix} | start | end)
    index = {n: i for i, n in enumerate(nodes)}

    # Refuse sets that no resistor path joins, which the solver would not notice
    neighbours = {n: set() for n in nodes}
    for a, b, _ in resistors:
        if a in index and b in index:
            neighbours[a].add(b)
            neighbours[b].add(a)
    reached, frontier = set(start), list(start)
    while frontier:
        for other in neighbours[frontier.pop()] - reached:
            reached.add(other)
            frontier.append(other)
    if not end <= reached:
        raise ExtractionError(f"net {prefix}: the two terminal sets are not joined by resistors")

    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in resistors:
        if a in index and b in index:
            g = 1.0 / max(ohms, 1e-6)
            i, j = index[a], index[b]
            conductance[i, i] += g
            conductance[j, j] += g
            conductance[i, j] -= g
            conductance[j, i] -= g

    # Tie the start set with a stiff conductance and ground the end set
    first = index[min(start)]
    for node in start:
        if index[node] != first:
            k = index[node]
            conductance[[first, k], [first, k]] += 1e9
            conductance[first, k] -= 1e9
            conductance[k, first] -= 1e9
    keep = [i for i in range(len(nodes)) if nodes[i] not in end]
    current = np.zeros(len(keep))
    current[keep.index(first)] = 1.0
    voltages = np.linalg.lstsq(conductance[np.ix_(keep, keep)], current, rcond=None)[0]
    return float(voltages[keep.index(first)])


def loop_parts(netlist):
    """The loop's parts for each side, in ohms."""
    resistors, devices = read(netlist)
    parts = {}
    for k in (1, 2):
        caps = [d for d in devices if len(d) > 3 and "cap_mim" in d[3] and net(d[1]) == f"e{k}"]
        pnps = [d for d in devices if len(d) > 4 and "pnp" in d[4] and net(d[2]) == f"b{k}"]
        bottom = [d for d in devices if len(d) > 5 and "nfet" in d[5] and net(d[2]) == "bot_gnd"
                  and f"bot{k}" in (net(d[1]), net(d[3]))]
        base = [d for d in devices if len(d) > 5 and "nfet" in d[5] and net(d[2]) == f"base_gnd{k}"]
        if not caps or not pnps or not bottom or not base:
            raise ExtractionError(f"side {k}: missing capacitors, PNPs or switches")
        drains = {t for d in bottom for t in (d[1], d[3]) if net(t) == f"bot{k}"}
        sources = {t for d in bottom for t in (d[1], d[3]) if net(t) == "vss"}
        base_drains = {t for d in base for t in (d[1], d[3]) if net(t) == f"b{k}"}
        base_sources = {t for d in base for t in (d[1], d[3]) if net(t) == "vss"}
        collectors = {d[1] for d in pnps}
        parts[k] = {
            "emitter": resistance(resistors, {d[1] for d in caps}, {d[3] for d in pnps}, f"e{k}"),
            "bottom": resistance(resistors, {d[2] for d in caps}, drains, f"bot{k}"),
            "collector": resistance(resistors, collectors, sources, "vss"),
            "base": resistance(resistors, {d[2] for d in pnps}, base_drains, f"b{k}"),
            "base return": resistance(resistors, base_sources, collectors, "vss"),
        }
    return parts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/cb_pair.spice")
    arguments = parser.parse_args()
    try:
        parts = loop_parts(Path(arguments.netlist).read_text())
    except (OSError, ExtractionError) as error:
        print(f"loop_resistance: {error}", file=sys.stderr)
        return 1
    print(f"wiring resistance of the discharge loops in {arguments.netlist}, ohm")
    print(f"{'part':12s} {'side 1':>8s} {'side 2':>8s}")
    for part in parts[1]:
        print(f"{part:12s} {parts[1][part]:8.2f} {parts[2][part]:8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
