#!/usr/bin/env python3
# ============================================================================
# probe.py  Reset width, least split and offset probes of sa_latch
# ============================================================================

import argparse
import concurrent.futures
import itertools
import os
import re
import subprocess
import sys
from pathlib import Path

OUT      = Path("build/probes")
PROBES   = Path(__file__).parent
MADLATCH = "target/release/madlatch"
CONFIG   = "signoff/sense_amp.toml"
NUMBER   = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NETS     = ["INP", "INN", "DP", "DN", "OUTN", "OUTP", "TAIL", "CLK", "VDD", "VSS"]
MIRROR   = {"INP": "INN", "INN": "INP", "DP": "DN", "DN": "DP", "OUTN": "OUTP", "OUTP": "OUTN"}
LEFT     = ["INP", "DP", "OUTN"]
SERIAL   = itertools.count()


# ----------------------------------------------------------------------------
# Views and sign-off runs
# ----------------------------------------------------------------------------

def views(settings):
    """Draw the committed sizes with GROUP.KEY=VALUE settings applied. Returns the variant's name and cell height."""
    text = Path("designs/sense_amp.toml").read_text()
    for setting in settings:
        group, key, value = re.fullmatch(r"(\w+)\.(\w+)=(\S+)", setting).groups()
        text, found = re.subn(rf"(\[{group}\][^\[]*?^{key}\s*=\s*)\S+", rf"\g<1>{value}", text, flags=re.M | re.S)
        if not found:
            sys.exit(f"no {key} under [{group}] in designs/sense_amp.toml")
    name = "_".join(re.sub(r"\W", "", setting.replace(".finger_width_um", "")) for setting in settings) or "committed"
    folder = OUT / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "design.toml").write_text(text)
    build = subprocess.run([MADLATCH, "build", "--design", folder / "design.toml", "--out", folder],
                           capture_output=True, text=True, check=True)
    height = re.search(rf"x ({NUMBER}) um", build.stdout)[1]
    return name, height


def sim(name, bench, corner):
    """signoff sim of one bench at one corner on the extracted variant. Returns its figures and deck's folder."""
    folder = OUT / name
    out = folder / f"sim_{bench}_{corner}"
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "-D", f"variant=probe_{name}",
                           "-D", f"views={folder}", "-D", f"netlist={folder}/netlist", "-D", f"lefdir={folder}/lef",
                           "--out", out], capture_output=True, text=True)
    figures = dict((key, float(value)) for key, value in re.findall(rf"(\w+)=({NUMBER})(?=,|\s|$)", done.stdout))
    if "wrong" not in figures and "energy_fj" not in figures:
        sys.exit(f"signoff sim {bench} {corner} on {name} gave no figures:\n{done.stdout}{done.stderr}")
    return figures, out / "spec" / bench / corner


# ----------------------------------------------------------------------------
# Wiring capacitors by net
# ----------------------------------------------------------------------------

def net(node):
    """Net of an extracted node, in upper case.

    A resistance extraction names the pieces of a net NET__piece, with the
    inner nets in lower case.
    """
    name = node.split("__")[0].upper()
    if name not in NETS:
        raise ValueError(f"node {node} belongs to no net of sa_latch")
    return name


def capacitors(text):
    """Wiring capacitors of cell text, as [(line number, pair of nets, farads)]."""
    found = []
    for number, line in enumerate(text.split("\n")):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) != 4 or not fields[0].startswith("Cw") or not re.fullmatch(NUMBER, fields[3]):
            raise ValueError(f"capacitor not read: {line}")
        found.append((number, frozenset((net(fields[1]), net(fields[2]))), float(fields[3])))
    if not found:
        raise ValueError("the cell holds no wiring capacitor")
    return found


def totals(found):
    """Wiring capacitance of each pair of nets, summed over their pieces."""
    summed = {}
    for _, nets, farads in found:
        summed[nets] = summed.get(nets, 0.0) + farads
    return summed


def label(nets):
    return "-".join(sorted(nets, key=NETS.index)) if len(nets) > 1 else f"{min(nets)}-{min(nets)}"


def wiring(text):
    """Capacitors of cell text, their totals and mirrored pairs of nets, as ((left, right), ...)."""
    found = capacitors(text)
    summed = totals(found)
    pairs = []
    for nets in summed:
        image = frozenset(MIRROR.get(each, each) for each in nets)
        if image not in summed:
            raise ValueError(f"wiring {label(nets)} has no mirror image {label(image)}")
        if image != nets and not any(nets in pair for pair in pairs):
            rank = min(nets | image, key=lambda each: LEFT.index(each) if each in LEFT else 9)
            pairs.append((nets, image) if rank in nets else (image, nets))
    return found, summed, pairs


def at_mean(text, found, pairs):
    """Cell text with the two sides of each pair scaled to their mean, piece by piece."""
    summed = totals(found)
    scale = {}
    for left, right in pairs:
        mean = (summed[left] + summed[right]) / 2
        scale.update({left: mean / summed[left], right: mean / summed[right]})
    lines = text.split("\n")
    for number, nets, farads in found:
        if nets in scale:
            lines[number] = " ".join(lines[number].split()[:3] + [f"{farads * scale[nets]:.6g}"])
    return "\n".join(lines)


def shorted(text):
    """Cell text with every wiring resistor at 1 mΩ, which joins the pieces of each net."""
    lines = text.split("\n")
    count = 0
    for number, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0][0] not in "Rr":
            continue
        if len(fields) != 4 or not fields[0].startswith("Rw") or not re.fullmatch(NUMBER, fields[3]):
            raise ValueError(f"resistor not read: {line}")
        if net(fields[1]) != net(fields[2]):
            raise ValueError(f"resistor joins two nets: {line}")
        lines[number] = " ".join(fields[:3] + ["1e-3"])
        count += 1
    if not count:
        raise ValueError("the cell holds no wiring resistor")
    return "\n".join(lines)


def without(text, found):
    """Cell text with every wiring capacitor removed."""
    removed = {number for number, _, _ in found}
    return "\n".join(line for number, line in enumerate(text.split("\n")) if number not in removed)


# ----------------------------------------------------------------------------
# Probe decks
# ----------------------------------------------------------------------------

def ngspice(deck, run, tag, params, cells=None, options=""):
    """Run a probe deck under the models, corner and cell of a signoff sim run. Returns {name: [values]}."""
    header = (run / "run.sp").read_text().split("\n")
    header = header[1:header.index(".include cells.spice") + 1]
    if options:
        header = [line + f" {options}" if line.startswith(".option ") else line for line in header]
    title, body = (PROBES / deck).read_text().split("\n", 1)
    folder = OUT / "runs" / tag / f"{Path(deck).stem}_{next(SERIAL):04d}"
    folder.mkdir(parents=True, exist_ok=True)
    lines = [title, *header, *(f".param {key}={value}" for key, value in params.items()), body]
    (folder / "run.sp").write_text("\n".join(lines))
    (folder / "cells.spice").write_text(cells or (run / "cells.spice").read_text())
    environment = dict(os.environ, SPICE_USERINIT_DIR=str((run.parents[2] / "spice").resolve()))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?im)^\s*error|failed", done.stdout):
        sys.exit(f"ngspice failed in {folder}")
    found = {}
    for key, value in re.findall(rf"(?m)^(\w+)\s*=\s*({NUMBER})", done.stdout):
        found.setdefault(key, []).append(float(value))
    return found


def bisect(passes, low, high, width):
    """Bracket of the change from failing at low to passing at high, no wider than width."""
    if passes(low) or not passes(high):
        sys.exit(f"the outcome does not change between {low:g} and {high:g}")
    while high - low > width:
        middle = (low + high) / 2
        low, high = (low, middle) if passes(middle) else (middle, high)
    return low, high


# ----------------------------------------------------------------------------
# Reset width row and least split
# ----------------------------------------------------------------------------

def row(args):
    name, height = views(args.set)
    transient_ss, _ = sim(name, "transient", "ss_hot")
    transient_ff, _ = sim(name, "transient", "ff_cold")
    alternating, run = sim(name, "alternating", "ss_hot")
    print(f"variant {name}: cell height {height} um")
    print(f"reset delay {transient_ss['reset_ns']:.3f} ns (ss_hot), energy {transient_ff['energy_fj']:.1f} fJ (ff_cold)")
    print(f"slowest {alternating['slowest_ns']:.3f} ns, wrong {alternating['wrong']:.0f} (ss_hot)")

    # split in steps of 0.1 mV
    wrong = {}
    def count(step):
        if step not in wrong:
            wrong[step] = ngspice("least_split.sp", run, name, {"input_split": f"{step * 1e-4:.4f}"})
        return wrong[step]["wrong"][0]

    # bench split and residue
    count(200)
    bench = wrong[200]
    for cycle, (decision, residue) in enumerate(zip(bench["vsplit"], bench["residue_mv"])):
        print(f"cycle {cycle}: split {decision:+.3f} V at the sample, residue {residue:+.2f} mV at the end of the low phase")
    falls = {"OUTN": bench["residue_mv"][0::2], "OUTP": [-value for value in bench["residue_mv"][1::2]]}
    for output, values in falls.items():
        print(f"residue after {output} fell: {min(values):.2f} to {max(values):.2f} mV towards that decision")

    # least split
    low, high = bisect(lambda step: count(step) == 0, 0, 512, 1)
    print(f"least split bisected: {low / 10:.1f} mV gives {count(low):.0f} wrong, {high / 10:.1f} mV gives none")

    # every step of the grid
    # The count of wrong decisions need not fall monotonically with the split,
    # so every step up to the bench split, or 2 mV past the bisected one, is run.
    steps = range(1, max(200, int(high) + 20) + 1)
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        list(pool.map(count, [step for step in steps if step not in wrong]))
    passing = [step for step in steps if count(step) == 0]
    failing = [step for step in steps if count(step) > 0]
    print(f"grid 0.1 to {steps[-1] / 10:.1f} mV: smallest split with none {passing[0] / 10:.1f} mV, "
          f"largest with some {failing[-1] / 10:.1f} mV ({count(failing[-1]):.0f} wrong)")


# ----------------------------------------------------------------------------
# Systematic offset and wiring pairs
# ----------------------------------------------------------------------------

def offset(run, tag, cells=None, options=""):
    """Bracket of the offset in mV, from ±60 mV to narrower than 0.01 mV."""
    def outn_falls(split_mv):
        found = ngspice("offset.sp", run, tag, {"input_split": f"{split_mv * 1e-3:.9f}"}, cells, options)
        return found["decision"][0] > 0
    return bisect(outn_falls, -60.0, 60.0, 0.01)


def report(label, bracket):
    low, high = bracket
    print(f"{label}: {low:+.4f} to {high:+.4f} mV, offset {(low + high) / 2:+.2f} mV")


def offsets(args):
    name, _ = views([])
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        runs = dict(zip(args.corner, pool.map(lambda corner: sim(name, "transient", corner)[1], args.corner)))
        def one(corner):
            text = (runs[corner] / "cells.spice").read_text()
            found, _, every = wiring(text)
            cells = {"drawn": None, "none": without(text, found), "mean": at_mean(text, found, every)}[args.wiring]
            tag = f"offset_{corner}_{args.wiring}"
            if args.resistors == "shorted":
                cells, tag = shorted(cells or text), f"{tag}_shorted"
            return offset(runs[corner], tag, cells, args.options)
        for corner, bracket in zip(args.corner, pool.map(one, args.corner)):
            resistors = ", resistors shorted" if args.resistors == "shorted" else ""
            report(f"{corner}, wiring {args.wiring}{resistors}", bracket)


def pairs(args):
    name, _ = views([])
    run = sim(name, "transient", "tt")[1]
    text = (run / "cells.spice").read_text()
    found, summed, every = wiring(text)
    probed = [pair for pair in every if abs(summed[pair[0]] - summed[pair[1]]) >= 5e-18]
    runs = [("drawn", None)]
    runs += [(" / ".join(f"{label(nets)} {summed[nets] * 1e15:.3f} fF" for nets in pair) + " at mean",
              at_mean(text, found, [pair])) for pair in probed]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        brackets = pool.map(lambda entry: offset(run, f"pairs_{next(SERIAL)}", entry[1]), runs)
        for (title, _), bracket in zip(runs, brackets):
            report(f"tt, {title}", bracket)


def per_net(args):
    found = capacitors(args.netlist.read_text())
    summed = totals(found)
    between = sum(value for pair, value in summed.items() if len(pair) > 1)
    print(f"{len(found)} wiring capacitors, {between * 1e15:.3f} fF between nets")
    for each in NETS:
        farads = sum(value for pair, value in summed.items() if each in pair and len(pair) > 1)
        print(f"{each:<5} {farads * 1e15:7.3f} fF")
    for pair in sorted(summed, key=lambda pair: sorted(NETS.index(each) for each in pair)):
        print(f"{label(pair):<10} {summed[pair] * 1e15:7.4f} fF")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="probes of sa_latch on its extracted netlist")
    parser.add_argument("--jobs", type=int, default=4)
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("row", help="reset width row: height, sign-off figures, residue and least split")
    command.add_argument("--set", action="append", default=[], help="GROUP.KEY=VALUE on top of the committed sizes")
    command.set_defaults(run=row)
    command = commands.add_parser("offset", help="systematic offset of the committed latch")
    command.add_argument("--corner", nargs="+", default=["tt", "ss_hot", "ff_cold"])
    command.add_argument("--wiring", choices=["drawn", "none", "mean"], default="drawn")
    command.add_argument("--resistors", choices=["drawn", "shorted"], default="drawn",
                         help="shorted sets every wiring resistor to 1 mΩ")
    command.add_argument("--options", default="", help="more .option settings, such as reltol=1e-4")
    command.set_defaults(run=offsets)
    command = commands.add_parser("pairs", help="offset at tt with each mirrored wiring pair at its mean")
    command.set_defaults(run=pairs)
    command = commands.add_parser("nets", help="wiring of each net and pair of nets in an extracted netlist")
    command.add_argument("netlist", type=Path)
    command.set_defaults(run=per_net)
    args = parser.parse_args()
    try:
        args.run(args)
    except ValueError as error:
        sys.exit(f"probe.py: {error}")


if __name__ == "__main__":
    main()
