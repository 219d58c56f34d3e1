#!/usr/bin/env python3
# ============================================================================
# agreement.py  Sizing netlist of sa_latch against its extraction
# ============================================================================

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

MADLATCH  = "target/release/madlatch"
CONFIG    = "signoff/sense_amp.toml"
COMMITTED = Path("designs/sense_amp.toml")
WIRING    = Path("netlist/sa_latch.wiring.toml")
BENCH     = "transient"
TITLE     = "* The cells of bench transient"
FIGURES   = ("decision_ns", "reset_ns", "energy_fj", "clock_fj")
CORNERS   = ("tt", "ss_hot", "ff_cold")
NETS      = ("CLK", "INP", "INN", "DP", "DN", "OUTP", "OUTN", "TAIL")
NUMBER    = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE     = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class RunFailure(RuntimeError):
    """A build, signoff or ngspice run that gave no usable result."""


# ----------------------------------------------------------------------------
# Figures and differences
# ----------------------------------------------------------------------------

def parse_figures(text):
    """The four bench figures of an ngspice log, printed as `name = value`."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S*)", text):
        if name not in FIGURES:
            continue
        if not re.fullmatch(NUMBER, value):
            raise ValueError(f"{name} is printed as '{value}', not a number")
        if name in found:
            raise ValueError(f"{name} is printed twice")
        number = float(value)
        if not math.isfinite(number):
            raise ValueError(f"{name} is printed as {value}")
        found[name] = number
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the log")
    return found


def difference_pct(extracted, sizing):
    """Difference of the sizing netlist's figure from the extracted one, in percent."""
    if not (math.isfinite(extracted) and math.isfinite(sizing)):
        raise ValueError(f"figures {extracted} and {sizing} are not both finite")
    if extracted == 0:
        raise ValueError("the extracted figure is 0, so no relative difference exists")
    return (sizing - extracted) / extracted * 100


def within(difference, limit):
    return abs(difference) <= limit


def worst(rows):
    """Row of the largest |difference|, the first one on a tie."""
    if not rows:
        raise ValueError("no rows")
    return max(rows, key=lambda row: abs(row["difference"]))


# ----------------------------------------------------------------------------
# Capacitors per net
# ----------------------------------------------------------------------------

def spice_value(text):
    """A SPICE number with an optional scale suffix, such as 0.21997f or 1.907e-17."""
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkgt])?", text, flags=re.I)
    if not match:
        raise ValueError(f"'{text}' is not a SPICE value")
    return float(match[1]) * SCALE[(match[2] or "").lower()]


def net_of(node):
    """The net of a node, in upper case. A resistance extraction names the
    pieces of a net NET__piece, and the sizing netlist follows it."""
    return node.split("__")[0].upper()


def capacitors(text):
    """Every capacitor of a netlist, as (net, net, fF) with upper-case net names."""
    caps = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) < 4:
            raise ValueError(f"capacitor line without a value: {line}")
        a, b = net_of(fields[1]), net_of(fields[2])
        if a == b:
            raise ValueError(f"capacitor with both ends on net {a}: {line}")
        caps.append((a, b, spice_value(fields[3]) * 1e15))
    if not caps:
        raise ValueError("no capacitors in the netlist")
    return caps


def net_totals(caps):
    """Capacitance touching each net, summed over every capacitor from (net, net, fF)."""
    totals = {}
    for a, b, ff in caps:
        for net in {a.upper(), b.upper()}:
            totals[net] = totals.get(net, 0.0) + ff
    return totals


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def rst_table(header, rows, right=()):
    """Simple RST table; columns whose index is in right are right-aligned."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).rjust(width) if index in right else str(cell).ljust(width)
                         for index, (cell, width) in enumerate(zip(cells, widths))).rstrip()

    return "\n".join([rule, line(header), rule, *(line(row) for row in rows), rule]) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def design_name(design):
    return "committed" if Path(design).resolve() == COMMITTED.resolve() else Path(design).stem


def views(design, reference, folder):
    """Schematic, sizing netlist, GDS and LEF of one design."""
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, RUST_BACKTRACE="0")
    done = subprocess.run([MADLATCH, "build", "--design", str(design), "--out", str(folder), "--wiring", str(reference)],
                          capture_output=True, text=True, env=environment)
    if done.returncode:
        raise RunFailure(f"madlatch build of {design} failed:\n{done.stdout}{done.stderr}")
    if not (folder / "sizing" / "sa_latch.spice").is_file():
        raise RunFailure(f"madlatch build of {design} wrote no {folder}/sizing/sa_latch.spice")


def variant(name, folder):
    return ["-D", f"variant=agree_{name}", "-D", f"views={folder}",
            "-D", f"netlist={folder}/netlist", "-D", f"lefdir={folder}/lef"]


def signoff_figures(text, corner):
    """The four figures of the `transient CORNER: name=value, ...` line of signoff sim."""
    line = re.search(rf"(?m)^{BENCH} {corner}: (.*)$", text)
    if not line:
        raise ValueError(f"no '{BENCH} {corner}:' line of figures")
    pairs = dict(re.findall(r"(\w+)=(\S*?)(?:,|$)", line[1]))
    found = {}
    for name in FIGURES:
        if name not in pairs:
            raise ValueError(f"no {name} on the '{BENCH} {corner}:' line")
        if not re.fullmatch(NUMBER, pairs[name]):
            raise ValueError(f"{name} is printed as '{pairs[name]}', not a number")
        found[name] = float(pairs[name])
    return found


def extracted_run(name, folder, corner):
    """signoff sim of the transient bench on the extracted netlist. Returns its figures."""
    out = folder / f"sim_{corner}"
    done = subprocess.run(["signoff", "sim", CONFIG, BENCH, "--corner", corner, "-j", "1", *variant(name, folder),
                           "--out", str(out)], capture_output=True, text=True)
    output = done.stdout + done.stderr

    # signoff exits 1 when a row misses its limit, which still gives figures
    if done.returncode and not re.search(r"(?m)^row \w+, missed:", done.stdout):
        raise RunFailure(f"signoff sim {BENCH} {corner} of {name} failed:\n{output}")
    try:
        return signoff_figures(done.stdout, corner)
    except ValueError as error:
        raise RunFailure(f"signoff sim {BENCH} {corner} of {name}: {error}:\n{output}") from None


def sizing_run(name, folder, corner):
    """The signoff deck of one corner run by ngspice on the sizing netlist. Returns its figures."""
    source = folder / f"sim_{corner}" / "spec" / BENCH / corner
    deck = (source / "run.sp").read_text()
    extracted = (source / "cells.spice").read_text()

    # The deck must take its cells from the folder it runs in, or the sizing
    # run would simulate the extracted netlist again.
    if ".include cells.spice" not in deck.splitlines():
        raise RunFailure(f"{source}/run.sp has no '.include cells.spice' line")
    if not extracted.startswith(TITLE + "\n"):
        raise RunFailure(f"{source}/cells.spice does not begin with '{TITLE}'")

    # deck and cells
    run = folder / f"sizing_{corner}"
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    (run / "run.sp").write_text(deck)
    (run / "cells.spice").write_text(TITLE + "\n" + (folder / "sizing" / "sa_latch.spice").read_text())

    # ngspice
    environment = dict(os.environ, SPICE_USERINIT_DIR=str((folder / f"sim_{corner}" / "spice").resolve()))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True, env=environment)
    log = done.stdout + done.stderr
    (run / "run.log").write_text(log)
    if done.returncode:
        raise RunFailure(f"ngspice exited with {done.returncode} in {run}, see run.log")
    error = re.search(r"(?im)^\s*error.*$", log)
    if error:
        raise RunFailure(f"ngspice in {run}: {error[0].strip()}")
    try:
        return parse_figures(done.stdout)
    except ValueError as error:
        raise RunFailure(f"ngspice in {run}: {error}") from None


def corner_runs(name, folder, corner):
    """Extracted and sizing figures of one corner, one run after the other."""
    return extracted_run(name, folder, corner), sizing_run(name, folder, corner)


def gather(pool, tasks):
    """Results of {key: (function, arguments)} on the pool; exits listing every failure."""
    futures = {key: pool.submit(function, *arguments) for key, (function, arguments) in tasks.items()}
    results, failures = {}, []
    for key, future in futures.items():
        try:
            results[key] = future.result()
        except (RunFailure, ValueError, OSError) as error:
            failures.append(str(error))
    if failures:
        sys.exit("\n\n".join(failures))
    return results


def prepare(args):
    """Names, folders and built views of every design."""
    reference = args.wiring or WIRING
    if not Path(reference).is_file():
        sys.exit(f"no wiring file {reference}")
    if not Path(MADLATCH).is_file():
        sys.exit(f"no {MADLATCH}")
    designs = {}
    for design in args.design:
        name = design_name(design)
        if name in designs:
            sys.exit(f"two designs are named {name}")
        if not re.fullmatch(r"\w+", name):
            sys.exit(f"design name {name} is not a variant name")
        designs[name] = args.out / name
        try:
            views(design, reference, designs[name])
        except RunFailure as error:
            sys.exit(str(error))
    return designs


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

def figures(args):
    designs = prepare(args)
    tasks = {(name, corner): (corner_runs, (name, folder, corner)) for name, folder in designs.items() for corner in CORNERS}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = gather(pool, tasks)

    # rows
    rows = []
    for (name, corner), (extracted, sizing) in results.items():
        for figure in FIGURES:
            difference = difference_pct(extracted[figure], sizing[figure])
            rows.append({"sizing": name, "corner": corner, "figure": figure, "extracted": extracted[figure],
                         "sizing_netlist": sizing[figure], "difference": difference})

    # table
    header = ["sizing", "corner", "figure", "extracted", "sizing netlist", "difference (%)", f"within {args.limit:g}%"]
    cells = [[row["sizing"], row["corner"], row["figure"], f"{row['extracted']:#.5g}", f"{row['sizing_netlist']:#.5g}",
              f"{row['difference']:+.2f}", "yes" if within(row["difference"], args.limit) else "no (miss)"]
             for row in rows]
    table = rst_table(header, cells, right={3, 4, 5})
    print(table, end="")
    (args.out / "figures.rst").write_text(table)

    # misses
    misses = [row for row in rows if not within(row["difference"], args.limit)]
    print()
    for row in misses:
        print(f"miss: {row['sizing']} {row['corner']} {row['figure']}: extracted {row['extracted']:.5g}, "
              f"sizing netlist {row['sizing_netlist']:.5g}, difference {row['difference']:+.2f}% (limit {args.limit:g}%)")
    largest = worst(rows)
    print(f"{len(misses)} of {len(rows)} figures outside {args.limit:g}%, largest difference "
          f"{largest['difference']:+.2f}% ({largest['sizing']} {largest['corner']} {largest['figure']})")
    if misses and args.gate:
        sys.exit(f"{len(misses)} figures outside {args.limit:g}%")


def extraction(name, folder):
    """signoff extract of one design. Returns the extracted netlist's path."""
    out = folder / "extracted"
    done = subprocess.run(["signoff", "extract", CONFIG, "sa_latch", *variant(name, folder),
                           "--to", str(out), "--out", str(out)], capture_output=True, text=True)
    netlist = out / "sa_latch.spice"
    if done.returncode or not netlist.is_file():
        raise RunFailure(f"signoff extract of {name} failed:\n{done.stdout}{done.stderr}")
    return netlist


def totals(path):
    """Capacitance per net of a netlist file; exits if a signal net has none."""
    try:
        found = net_totals(capacitors(path.read_text()))
    except ValueError as error:
        sys.exit(f"{path}: {error}")
    missing = [net for net in NETS if net not in found]
    if missing:
        sys.exit(f"{path}: no capacitor on {', '.join(missing)}")
    return found


def wiring(args):
    designs = prepare(args)
    tasks = {name: (extraction, (name, folder)) for name, folder in designs.items()}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        extracted = gather(pool, tasks)

    # totals per net
    rows = []
    for name, folder in designs.items():
        reference = totals(extracted[name])
        scaled = totals(folder / "sizing" / "sa_latch.spice")
        row = [name]
        for net in NETS:
            difference = difference_pct(reference[net], scaled[net])
            row.append(f"{scaled[net]:.3f}/{reference[net]:.3f} fF ({difference:+.1f}%)")
        rows.append(row)

    # table
    table = rst_table(["sizing", *NETS], rows)
    print(table, end="")
    (args.out / "wiring.rst").write_text(table)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="sizing netlist of sa_latch against its extraction")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("figures", help="transient figures at tt, ss_hot and ff_cold on both netlists")
    command.add_argument("--out", type=Path, default=Path("build/agreement"))
    command.add_argument("--limit", type=float, default=5.0, help="largest difference in percent")
    command.add_argument("--gate", action="store_true", help="exit 1 when a figure lies outside the limit")
    command.set_defaults(run=figures)
    command = commands.add_parser("wiring", help="wiring capacitance per net, scaled against extracted")
    command.add_argument("--out", type=Path, default=Path("build/agreement_wiring"))
    command.set_defaults(run=wiring)

    for command in commands.choices.values():
        command.add_argument("--design", action="append", required=True, help="design file, once per design")
        command.add_argument("--wiring", type=Path, help=f"reference wiring (default {WIRING})")
        command.add_argument("--jobs", type=int, default=2, help="runs at once")

    args = parser.parse_args()
    if args.jobs < 1:
        sys.exit("--jobs must be at least 1")
    args.out.mkdir(parents=True, exist_ok=True)
    args.run(args)


if __name__ == "__main__":
    main()
