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

def csv_table(rows):
    """The agreement table as the sizer reads it for its guard bands."""
    lines = ["# Agreement of the sizing netlist with the extraction, written by",
             "# scripts/agreement.py figures; the sizer takes its guard bands from it",
             "sizing,corner,figure,extracted,sizing_netlist,difference_pct"]
    for row in rows:
        lines.append(f"{row['sizing']},{row['corner']},{row['figure']},{row['extracted']:#.5g},"
                     f"{row['sizing_netlist']:#.5g},{row['difference']:+.2f}")
    return "\n".join(lines) + "\n"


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


def signoff_deck(folder, corner):
    """The deck, extracted cells and ngspice start-up folder of a signoff sim run of one corner."""
    source = folder / f"sim_{corner}" / "spec" / BENCH / corner
    deck = (source / "run.sp").read_text()
    extracted = (source / "cells.spice").read_text()

    # The deck must take its cells from the folder it runs in, or another
    # run would simulate the extracted netlist again.
    if ".include cells.spice" not in deck.splitlines():
        raise RunFailure(f"{source}/run.sp has no '.include cells.spice' line")
    if not extracted.startswith(TITLE + "\n"):
        raise RunFailure(f"{source}/cells.spice does not begin with '{TITLE}'")
    return deck, extracted, (folder / f"sim_{corner}" / "spice").resolve()


def ngspice_run(run, deck, cells, startup):
    """ngspice on a deck and its cells in a fresh folder. Returns the printed output."""
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    (run / "run.sp").write_text(deck)
    (run / "cells.spice").write_text(cells)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(startup))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True, env=environment)
    log = done.stdout + done.stderr
    (run / "run.log").write_text(log)
    if done.returncode:
        raise RunFailure(f"ngspice exited with {done.returncode} in {run}, see run.log")
    error = re.search(r"(?im)^\s*error.*$", log)
    if error:
        raise RunFailure(f"ngspice in {run}: {error[0].strip()}")
    return done.stdout


def deck_figures(run, deck, cells, startup):
    """The four figures of the signoff deck run on other cells."""
    output = ngspice_run(run, deck, cells, startup)
    try:
        return parse_figures(output)
    except ValueError as error:
        raise RunFailure(f"ngspice in {run}: {error}") from None


def sizing_run(name, folder, corner):
    """The signoff deck of one corner run by ngspice on the sizing netlist. Returns its figures."""
    deck, _, startup = signoff_deck(folder, corner)
    cells = TITLE + "\n" + (folder / "sizing" / "sa_latch.spice").read_text()
    return deck_figures(folder / f"sizing_{corner}", deck, cells, startup)


def corner_runs(name, folder, corner):
    """Extracted and sizing figures of one corner, one run after the other."""
    return extracted_run(name, folder, corner), sizing_run(name, folder, corner)


def gather(pool, tasks, keep_going=False):
    """Results of {key: (function, arguments)} on the pool. A failure exits, listing
    every failure, unless `keep_going`, which returns the failures by key as well."""
    futures = {key: pool.submit(function, *arguments) for key, (function, arguments) in tasks.items()}
    results, failures = {}, {}
    for key, future in futures.items():
        try:
            results[key] = future.result()
        except (RunFailure, ValueError, OSError) as error:
            failures[key] = str(error)
    if keep_going:
        return results, failures
    if failures:
        sys.exit("\n\n".join(failures.values()))
    return results


# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------

NO_FIGURES = "none"


def read_misses(text):
    """Listed misses as {(sizing, corner, figure): reason}, one a line: the sizing, the
    corner, a figure or 'none' for a run that gives no figures, and the reason."""
    misses = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split(None, 3)
        if len(fields) < 4:
            raise ValueError(f"line {number}: a listed miss needs a sizing, a corner, a figure and a reason")
        sizing, corner, figure, reason = fields
        if corner not in CORNERS:
            raise ValueError(f"line {number}: {corner} is not one of {', '.join(CORNERS)}")
        if figure not in FIGURES and figure != NO_FIGURES:
            raise ValueError(f"line {number}: {figure} is not one of {', '.join(FIGURES)} or {NO_FIGURES}")
        if (sizing, corner, figure) in misses:
            raise ValueError(f"line {number}: {sizing} {corner} {figure} is listed twice")
        misses[(sizing, corner, figure)] = reason
    return misses


def unlisted(found, listed):
    """Misses that are found but not listed, and listed misses that are not found."""
    return sorted(set(found) - set(listed)), sorted(set(listed) - set(found))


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
# Reset delay added by wiring resistance, against an Elmore estimate
# ----------------------------------------------------------------------------

RESET_SWITCH = ("CLK", {"OUTN", "VDD"})
SHORT_OHM    = "0.001"
ELMORE_RATIO = (0.67, 1.5)


def resistors(text):
    """Every resistor of a netlist, as (node, node, ohm) with lower-case nodes."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "Rr":
            continue
        if len(fields) != 4:
            raise ValueError(f"resistor line without exactly two nodes and a value: {line}")
        ohm = spice_value(fields[3])
        if not (math.isfinite(ohm) and ohm > 0):
            raise ValueError(f"resistor value {fields[3]} is not above 0: {line}")
        found.append((fields[1].lower(), fields[2].lower(), ohm))
    if not found:
        raise ValueError("no resistors in the netlist")
    return found


def shorted(text):
    """The netlist with every resistor set to 1 mohm."""
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Rr":
            if len(fields) != 4:
                raise ValueError(f"resistor line without exactly two nodes and a value: {line}")
            line = " ".join(fields[:3] + [SHORT_OHM])
        lines.append(line)
    return "\n".join(lines) + "\n"


def effective_resistance(network, a, b):
    """Ohms between nodes a and b of a resistor network, by nodal analysis with b grounded."""
    a, b = a.lower(), b.lower()
    neighbours = {}
    for x, y, ohm in network:
        neighbours.setdefault(x, []).append((y, 1.0 / ohm))
        neighbours.setdefault(y, []).append((x, 1.0 / ohm))
    if a not in neighbours or b not in neighbours:
        raise ValueError(f"node {a if a not in neighbours else b} has no resistor")

    # the pieces that reach b
    reached, queue = {b}, [b]
    while queue:
        for y, _ in neighbours[queue.pop()]:
            if y not in reached:
                reached.add(y)
                queue.append(y)
    if a not in reached:
        raise ValueError(f"no resistive path from {a} to {b}")
    if a == b:
        return 0.0

    # conductance matrix without b, solved for 1 A into a
    nodes = sorted(reached - {b})
    index = {node: k for k, node in enumerate(nodes)}
    n = len(nodes)
    matrix = [[0.0] * (n + 1) for _ in range(n)]
    for node in nodes:
        i = index[node]
        for y, g in neighbours[node]:
            matrix[i][i] += g
            if y in index:
                matrix[i][index[y]] -= g
    matrix[index[a]][n] = 1.0
    for col in range(n):
        pivot = max(range(col, n), key=lambda row: abs(matrix[row][col]))
        matrix[col], matrix[pivot] = matrix[pivot], matrix[col]
        for row in range(col + 1, n):
            factor = matrix[row][col] / matrix[col][col]
            if factor:
                for k in range(col, n + 1):
                    matrix[row][k] -= factor * matrix[col][k]
    voltage = [0.0] * n
    for row in reversed(range(n)):
        voltage[row] = (matrix[row][n] - sum(matrix[row][k] * voltage[k] for k in range(row + 1, n))) / matrix[row][row]
    return voltage[index[a]]


def reset_switch_nodes(text):
    """Source and drain nodes of the OUTN reset switch of an extracted netlist."""
    gate, ends = RESET_SWITCH
    found = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "Xx" or len(fields) < 6 or "pfet" not in fields[5]:
            continue
        if net_of(fields[2]) == gate and {net_of(fields[1]), net_of(fields[3])} == ends:
            drain, source = (fields[1], fields[3]) if net_of(fields[1]) == "OUTN" else (fields[3], fields[1])
            found.append((source.lower(), drain.lower()))
    if len(found) != 1:
        raise ValueError(f"{len(found)} pfets with gate {gate} join OUTN and VDD, expected 1")
    return found[0]


def elmore_reset_ps(path_ohm, reset_ff):
    """Time that a series resistance adds to the rise of a capacitance to 90%: ln(10) R C."""
    if not (path_ohm >= 0 and reset_ff > 0):
        raise ValueError(f"no Elmore estimate for {path_ohm} ohm and {reset_ff} fF")
    return math.log(10) * path_ohm * reset_ff * 1e-3


def elmore_ratio_within(measured_ps, estimate_ps, bounds=ELMORE_RATIO):
    """Whether a measured delay change lies within the bounds of ratio to its estimate."""
    if not (estimate_ps > 0 and math.isfinite(measured_ps)):
        raise ValueError(f"no ratio of {measured_ps} ps to {estimate_ps} ps")
    return bounds[0] <= measured_ps / estimate_ps <= bounds[1]


RESET_PROBE = """
Xdut  CLK INP INN OUTP OUTN VDD VSS  sa_latch
CLP   OUTP  VSS  10f
CLN   OUTN  VSS  10f
VDD   VDD   0  {vdd}
VSS   VSS   0  0
VINP  INP   0  {vdd}
VINN  INN   0  {vdd - 0.02}
VCLK  CLK   0  0
VOUT  OUTN  0  dc 0 ac 1
.control
set num_threads=1
"""


def reset_capacitance_ff(run, deck, cells, startup, vdd, points=9):
    """Capacitance that the reset switch charges on OUTN, 10 fF load included: the mean
    of AC runs at 1 GHz with OUTN forced at the middles of `points` steps from 0 to 90%
    of the supply, CLK low."""
    header = deck.split("\n")
    header = header[:header.index(".include cells.spice") + 1]
    lines = [*header, RESET_PROBE.strip()]
    for k in range(points):
        bias = 0.9 * vdd * (k + 0.5) / points
        lines += [f"alter vout dc = {bias:.6f}", "ac lin 1 1e9 1e9",
                  f"let c{k} = -imag(i(vout)) / (2 * pi * 1e9)", f"print c{k}"]
    lines += [".endc", ".end"]
    output = ngspice_run(run, "\n".join(lines) + "\n", cells, startup)
    values = []
    for k in range(points):
        match = re.search(rf"(?m)^c{k}\s*=\s*({NUMBER})\s*$", output)
        if not match:
            raise RunFailure(f"no c{k} in the output of {run}")
        values.append(float(match[1]) * 1e15)
    if not all(value > 0 for value in values):
        raise RunFailure(f"reset capacitance of {values} fF in {run} is not above 0")
    return sum(values) / len(values)


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

def figures(args):
    listed = {}
    if args.misses:
        try:
            listed = read_misses(args.misses.read_text())
        except (OSError, ValueError) as error:
            sys.exit(f"listed misses {args.misses}: {error}")
    designs = prepare(args)
    tasks = {(name, corner): (corner_runs, (name, folder, corner)) for name, folder in designs.items() for corner in CORNERS}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results, failures = gather(pool, tasks, keep_going=True)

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
    cells += [[name, corner, NO_FIGURES, "", "", "", "no (miss)"] for name, corner in failures]
    table = rst_table(header, cells, right={3, 4, 5})
    print(table, end="")
    (args.out / "figures.rst").write_text(table)
    (args.out / "figures.csv").write_text(csv_table(rows))

    # misses, listed or not
    misses = {(row["sizing"], row["corner"], row["figure"]): row for row in rows if not within(row["difference"], args.limit)}
    misses.update({(name, corner, NO_FIGURES): message for (name, corner), message in failures.items()})
    print()
    for key, miss in sorted(misses.items()):
        kind = "listed miss" if key in listed else "miss"
        if key[2] == NO_FIGURES:
            print(f"{kind}: {' '.join(key[:2])} gives no figures: {miss.splitlines()[0]}")
        else:
            print(f"{kind}: {' '.join(key)}: extracted {miss['extracted']:.5g}, sizing netlist {miss['sizing_netlist']:.5g}, "
                  f"difference {miss['difference']:+.2f}% (limit {args.limit:g}%)")
    if rows:
        largest = worst(rows)
        print(f"{len(misses)} of {len(rows) + len(failures)} figures or runs outside {args.limit:g}%, largest difference "
              f"{largest['difference']:+.2f}% ({largest['sizing']} {largest['corner']} {largest['figure']})")
    new, met = unlisted(misses, listed)
    for key in met:
        print(f"listed miss {' '.join(key)} is not missed now: take it off {args.misses}")
    if args.gate and (new or met):
        sys.exit(f"{len(new)} misses are not listed and {len(met)} listed misses did not occur")


def elmore(args):
    designs = prepare(args)
    if len(designs) != 1:
        sys.exit("the Elmore check takes one design")
    (name, folder), = designs.items()
    corner = args.corner
    try:
        extracted_run(name, folder, corner)
        deck, extracted, startup = signoff_deck(folder, corner)
        sizing = TITLE + "\n" + (folder / "sizing" / "sa_latch.spice").read_text()
        vdd = float(re.search(rf"(?m)^\.param vdd=({NUMBER})\s*$", deck)[1])

        # reset delay with and without the resistances on both netlists
        runs = {}
        for label, cells in [("extracted", extracted), ("sizing", sizing)]:
            with_r = deck_figures(folder / f"elmore_{label}", deck, cells, startup)["reset_ns"]
            without = deck_figures(folder / f"elmore_{label}_shorted", deck, shorted(cells), startup)["reset_ns"]
            runs[label] = (with_r, without, (with_r - without) * 1e3)

        # series resistance of the recharge path and the capacitance it charges
        network = resistors(extracted)
        source, drain = reset_switch_nodes(extracted)
        supply_ohm = effective_resistance(network, "vdd", source)
        output_ohm = effective_resistance(network, drain, "outn")
        reset_ff = reset_capacitance_ff(folder / "elmore_capacitance", deck, shorted(extracted), startup, vdd)
    except (RunFailure, ValueError, OSError, TypeError) as error:
        sys.exit(f"Elmore check of {name} at {corner}: {error}")

    estimate = elmore_reset_ps(supply_ohm + output_ohm, reset_ff)
    print(f"{name} at {corner}: VDD to the OUTN reset switch {supply_ohm:.1f} ohm, switch to OUTN {output_ohm:.1f} ohm, "
          f"reset capacitance {reset_ff:.2f} fF, Elmore estimate ln(10) R C = {estimate:.1f} ps")
    failed = []
    for label, (with_r, without, added) in runs.items():
        ratio = added / estimate
        verdict = "within" if elmore_ratio_within(added, estimate) else "outside"
        print(f"{label}: reset {with_r:.4f} ns with resistance, {without:.4f} ns without, {added:+.1f} ps, "
              f"{ratio:.2f} of the estimate, {verdict} {ELMORE_RATIO[0]} to {ELMORE_RATIO[1]}")
        if verdict == "outside":
            failed.append(label)
    if failed and args.gate:
        sys.exit(f"the reset delay added by resistance in {', '.join(failed)} is outside "
                 f"{ELMORE_RATIO[0]} to {ELMORE_RATIO[1]} of its Elmore estimate")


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
    command.add_argument("--gate", action="store_true",
                         help="exit 1 when a figure lies outside the limit unlisted, or a listed miss does not occur")
    command.add_argument("--misses", type=Path, help="listed misses, one a line: sizing, corner, figure or none, reason")
    command.set_defaults(run=figures)
    command = commands.add_parser("elmore", help="reset delay added by resistance against its Elmore estimate")
    command.add_argument("--out", type=Path, default=Path("build/elmore"))
    command.add_argument("--corner", default="tt", choices=CORNERS)
    command.add_argument("--gate", action="store_true", help="exit 1 when a netlist lies outside the bounds")
    command.set_defaults(run=elmore)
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
