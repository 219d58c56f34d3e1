#!/usr/bin/env python3
# ============================================================================
# groups.py  Extraction reduced to one resistance per terminal group
# ============================================================================

import argparse
import concurrent.futures
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import agreement  # noqa: E402

OUT     = Path("build/probes/groups")
FIGURES = ("decision_ns", "reset_ns", "energy_fj", "clock_fj")


# ----------------------------------------------------------------------------
# Reduction
# ----------------------------------------------------------------------------

def device_groups(text):
    """Terminal groups of every net as {net: {group: {nodes}}}, and the body nodes.
    A group is the drain and source, or the gates, of the devices that share a
    flavour, a gate net and the nets of drain and source, or the port of the net."""
    groups, bodies = {}, set()
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "Xx":
            continue
        if len(fields) < 6:
            raise ValueError(f"device line with fewer than 6 fields: {line}")
        nets = [agreement.net_of(node) for node in fields[1:5]]
        device = f"{fields[5]}:{nets[1]}:{'/'.join(sorted((nets[0], nets[2])))}"
        for node, kind in ((fields[1], "sd"), (fields[2], "gate"), (fields[3], "sd")):
            groups.setdefault(agreement.net_of(node), {}).setdefault(f"{device}.{kind}", set()).add(node.lower())
        bodies.add(fields[4].lower())
    for port in ("CLK", "INP", "INN", "OUTP", "OUTN", "VDD", "VSS"):
        groups.setdefault(port, {})["port"] = {port.lower()}
    return groups, bodies


def star_legs(matrix):
    """Legs of the least-squares star of a matrix of effective resistances."""
    m = len(matrix)
    if m == 1:
        return [0.0]
    if m == 2:
        return [matrix[0][1] / 2] * 2
    rows = [sum(row) for row in matrix]
    whole = sum(rows) / (2 * m - 2)
    return [(t - whole) / (m - 2) for t in rows]


def effective_matrix(network, names, net):
    """Effective resistance between every two of the named nodes, with the first
    one grounded and the network solved once for a unit current into each other."""
    nodes = sorted({a for a, _, _ in network} | {b for _, b, _ in network} | set(names))
    index = {node: k for k, node in enumerate(nodes)}
    conductance = numpy.zeros((len(nodes), len(nodes)))
    for a, b, ohm in network:
        i, j = index[a], index[b]
        conductance[i, i] += 1 / ohm
        conductance[j, j] += 1 / ohm
        conductance[i, j] -= 1 / ohm
        conductance[j, i] -= 1 / ohm
    keep = [k for k in range(len(nodes)) if k != index[names[0]]]
    reduced = conductance[numpy.ix_(keep, keep)]
    if numpy.linalg.matrix_rank(reduced) < len(keep):
        raise ValueError(f"net {net}: a piece has no resistive path to {names[0]}")
    impedance = numpy.zeros((len(nodes), len(nodes)))
    impedance[numpy.ix_(keep, keep)] = numpy.linalg.inv(reduced)
    at = [index[name] for name in names]
    return [[impedance[i, i] + impedance[j, j] - 2 * impedance[i, j] for j in at] for i in at]


def reduce(text):
    """The extracted cells with every net's resistors replaced by a star of its groups."""
    network = agreement.resistors(text)
    groups, bodies = device_groups(text)
    lines, legs = [], []
    for net, members in groups.items():
        own = [(a, b, ohm) for a, b, ohm in network if agreement.net_of(a) == net]
        if not own:
            raise ValueError(f"net {net} has no resistor")

        # each group joined into one node
        joined = {node: name for name, nodes in members.items() for node in nodes}
        merged = [(joined.get(a, a), joined.get(b, b), ohm) for a, b, ohm in own]
        merged = [(a, b, ohm) for a, b, ohm in merged if a != b]
        names = sorted(members)
        matrix = effective_matrix(merged, names, net)
        hub = f"{net}__hub"
        for name, leg in zip(names, star_legs(matrix)):
            count = len(members[name])
            for node in sorted(members[name]):
                legs.append(f"Rg{len(legs)} {node} {hub} {max(leg * count, 1e-3):.6g}")
        for node in sorted(bodies):
            if agreement.net_of(node) == net:
                legs.append(f"Rg{len(legs)} {node} {hub} 1e-3")

    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Rr":
            continue
        if fields and fields[0][0] in "Cc":
            line = f"{fields[0]} {agreement.net_of(fields[1])}__hub {agreement.net_of(fields[2])}__hub {fields[3]}"
        if fields and fields[0].lower() == ".ends":
            lines += legs
        lines.append(line)
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def corner(name, folder, which):
    agreement.extracted_run(name, folder, which)
    deck, extracted, startup = agreement.signoff_deck(folder, which)
    full = agreement.deck_figures(folder / f"full_{which}", deck, extracted, startup)
    reduced = agreement.deck_figures(folder / f"groups_{which}", deck, reduce(extracted), startup)
    return full, reduced


def main():
    parser = argparse.ArgumentParser(description="extraction against its reduction to terminal groups")
    parser.add_argument("--design", action="append", required=True, help="design file, once per design")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()
    args.out, args.wiring = OUT, None
    args.out.mkdir(parents=True, exist_ok=True)
    designs = agreement.prepare(args)
    tasks = {(name, which): (corner, (name, folder, which)) for name, folder in designs.items() for which in agreement.CORNERS}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = agreement.gather(pool, tasks)
    for (name, which), (full, reduced) in results.items():
        cells = [f"{figure} {full[figure]:.5g} {agreement.difference_pct(full[figure], reduced[figure]):+.2f}%" for figure in FIGURES]
        print(f"{name} {which}: " + ", ".join(cells))


if __name__ == "__main__":
    main()
