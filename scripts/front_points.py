#!/usr/bin/env python3
# ============================================================================
# front_points.py  Three points of a sizing front for sign-off
# ============================================================================

import argparse
import csv
import json
import math
import sys
from pathlib import Path

GROUPS  = ("tail", "input", "latch_n", "latch_p", "reset")
PARTS   = ("width_um", "fingers", "length_um")
ENERGY  = "energy_fj_tt"
DELAY   = "decision_ns_ss_hot"
POINTS  = ("least_energy", "middle", "fastest")
TITLES  = {"least_energy": "Least-energy point of the sizing front",
           "middle":       "Middle point of the sizing front",
           "fastest":      "Fastest point of the sizing front"}
ABOUT   = {"tail":    "tail switch",
           "input":   "input pair, fingers per side",
           "latch_n": "nfet latch pair, fingers per side",
           "latch_p": "pfet latch pair, fingers per side",
           "reset":   "reset switches, fingers per switch"}
SKIPPED = "rebuilt"


class FrontError(RuntimeError):
    """A front or report that cannot be read as the check needs it."""


# ----------------------------------------------------------------------------
# Front file
# ----------------------------------------------------------------------------

def number(text, path, row, column):
    try:
        value = float(text)
    except ValueError:
        raise FrontError(f"{path}: row {row}: {column} is '{text}', not a number") from None
    if not math.isfinite(value):
        raise FrontError(f"{path}: row {row}: {column} is '{text}', not a finite number")
    return value


def count(text, path, row, column):
    try:
        value = int(text)
    except ValueError:
        raise FrontError(f"{path}: row {row}: {column} is '{text}', not a whole number") from None
    if value < 1:
        raise FrontError(f"{path}: row {row}: {column} is {value}, not a positive count")
    return value


def read_front(path):
    """Points of a front file, numbered from 1 in the order of its rows."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FrontError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise FrontError(f"{path}: not a text file") from None

    lines = [line for line in text.splitlines() if not line.startswith("#")]
    try:
        rows = [row for row in csv.reader(lines) if row]
    except csv.Error as error:
        raise FrontError(f"{path}: not CSV ({error})") from None
    if not rows:
        raise FrontError(f"{path}: no header line")
    header, body = rows[0], rows[1:]
    if len(set(header)) < len(header):
        raise FrontError(f"{path}: a column name appears twice in the header")

    wanted = [f"{group}_{part}" for group in GROUPS for part in PARTS]
    missing = [name for name in wanted + [ENERGY, DELAY] if name not in header]
    if missing:
        raise FrontError(f"{path}: no column {', '.join(missing)}")
    if not body:
        raise FrontError(f"{path}: the front holds no point")
    place = {name: index for index, name in enumerate(header)}

    points = []
    for row, fields in enumerate(body, start=1):
        if len(fields) != len(header):
            raise FrontError(f"{path}: row {row} has {len(fields)} fields, the header {len(header)}")
        sizes = {}
        for group in GROUPS:
            width, fingers, length = (f"{group}_{part}" for part in PARTS)
            sizes[group] = (number(fields[place[width]], path, row, width),
                            count(fields[place[fingers]], path, row, fingers),
                            number(fields[place[length]], path, row, length))
        points.append({"row":    row,
                       "sizes":  sizes,
                       "energy": number(fields[place[ENERGY]], path, row, ENERGY),
                       "delay":  number(fields[place[DELAY]], path, row, DELAY)})
    return points


# ----------------------------------------------------------------------------
# Choice of points
# ----------------------------------------------------------------------------

def choose(points):
    """Least energy, middle by energy and least delay; ties go to the earlier row."""
    if not points:
        raise FrontError("the front holds no point")
    by_energy = sorted(points, key=lambda point: (point["energy"], point["row"]))
    return {"least_energy": by_energy[0],
            "middle":       by_energy[len(by_energy) // 2],
            "fastest":      min(points, key=lambda point: (point["delay"], point["row"]))}


def describe(name, point, total):
    sizes = ", ".join(f"{group} {fingers} x {width:g}/{length:g}"
                      for group, (width, fingers, length) in point["sizes"].items())
    return (f"{name}: row {point['row']} of {total}, {ENERGY} {point['energy']:g}, "
            f"{DELAY} {point['delay']:g}; {sizes} (fingers x width/length, um)")


def design_text(name, point, total, front):
    rule = "# " + "=" * 76
    lines = [rule, f"# design.toml  {TITLES[name]}", rule, "",
             f"# Row {point['row']} of {total} of {front}.", "",
             'cell = "sa_latch"']
    for group, (width, fingers, length) in point["sizes"].items():
        lines += ["", f"# {ABOUT[group]}", f"[{group}]",
                  f"finger_width_um = {width!r}",
                  f"fingers         = {fingers}",
                  f"length_um       = {length!r}"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Sign-off report
# ----------------------------------------------------------------------------

def judge_report(path):
    """Open items of a run that left out only the committed views, or FrontError."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise FrontError(f"{path}: cannot be read ({error.strerror})") from None
    except ValueError as error:
        raise FrontError(f"{path}: not JSON ({error})") from None

    try:
        verdict, not_run, checks = report["verdict"], report["not_run"], report["checks"]
    except (KeyError, TypeError):
        raise FrontError(f"{path}: no verdict, not_run or checks") from None
    if verdict not in ("PASS", "OPEN", "PARTIAL"):
        raise FrontError(f"{path}: the verdict is {verdict}")
    if not_run != [SKIPPED]:
        raise FrontError(f"{path}: the checks not run are {not_run or 'none'}, not exactly {SKIPPED}")

    opened = []
    for check, result in checks.items():
        if result.get("status") not in ("pass", "open", "n/a"):
            raise FrontError(f"{path}: check {check} is {result.get('status')}")
        opened += [f"{check}:{item['name']}" for item in result.get("items", [])
                   if item.get("status") != "pass" and "pending" not in item]
    if opened:
        raise FrontError(f"{path}: {', '.join(opened)} failed and are not pending")
    return [f"{check}:{item['name']}" for check, result in checks.items()
            for item in result.get("items", []) if "pending" in item]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def command_choose(args):
    points = read_front(args.front)
    chosen = choose(points)
    for name in POINTS:
        folder = Path(args.out) / name
        folder.mkdir(parents=True, exist_ok=True)
        line = describe(name, chosen[name], len(points))
        (folder / "design.toml").write_text(design_text(name, chosen[name], len(points), args.front))
        (folder / "point.txt").write_text(line + "\n")
        print(line)


def command_verdict(args):
    opened = judge_report(args.report)
    print(f"{args.point}: every check but {SKIPPED} was run, and nothing failed outside signoff/pending"
          + (f" (open: {', '.join(opened)})" if opened else ""))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Three points of a sizing front for sign-off")
    commands = parser.add_subparsers(dest="command", required=True)

    chooser = commands.add_parser("choose", help="write the design files of the three points")
    chooser.add_argument("--front", required=True, help="front.csv of a sizing run")
    chooser.add_argument("--out", required=True, help="folder that gets one folder per point")
    chooser.set_defaults(run=command_choose)

    verdict = commands.add_parser("verdict", help="judge the report.json of one point's sign-off run")
    verdict.add_argument("--point", required=True, help="name of the point, for the printed line")
    verdict.add_argument("report", help="report.json of the run")
    verdict.set_defaults(run=command_verdict)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except FrontError as error:
        print(f"front_points: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
