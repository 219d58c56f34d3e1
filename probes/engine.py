#!/usr/bin/env python3
# ============================================================================
# engine.py  Probes behind the choices of the sizing engine
# ============================================================================

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

OUT      = Path("build/probes/engine")
MADLATCH = "target/release/madlatch"
CONFIG   = "signoff/sense_amp.toml"
FIGURES  = ["decision_ns", "reset_ns", "energy_fj", "clock_fj"]
NUMBER   = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def signoff_deck(corner, netlist_folder, name):
    """Let signoff sim write and run its transient deck; returns its folder."""
    out = OUT / name
    subprocess.run(["signoff", "sim", CONFIG, "transient", "--schematic", "--corner", corner,
                    "-D", f"netlist={netlist_folder}", "--out", str(out)], check=False, capture_output=True)
    folder = out / "spec" / "transient" / corner
    if not (folder / "run.sp").exists():
        sys.exit(f"signoff sim wrote no deck in {folder}")
    # signoff keeps its .spiceinit in another folder; the kit's compatibility
    # mode set there changes the figures, so the deck's own folder gets a copy
    (folder / ".spiceinit").write_text((out / "spice" / ".spiceinit").read_text())
    return folder


def run_batch(deck, folder):
    """Run one deck in batch mode in its folder; returns figures and seconds."""
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    seconds = time.monotonic() - start
    figures = {}
    for name in FIGURES:
        found = re.search(rf"^{name}\s*=\s*({NUMBER})", result.stdout, re.M)
        if not found:
            sys.exit(f"{deck}: no {name}")
        figures[name] = float(found.group(1))
    return figures, seconds


def show(label, figures, seconds=None):
    values = "  ".join(f"{name} {figures[name]:.6f}" for name in FIGURES)
    cost = f"  {seconds:.2f} s" if seconds is not None else ""
    print(f"{label:28s} {values}{cost}")


# ----------------------------------------------------------------------------
# Probes
# ----------------------------------------------------------------------------

def params(_):
    """The schematic at ss_hot with w and l written as numbers and as parameters."""
    folder = signoff_deck("ss_hot", Path("netlist").resolve(), "params")
    cells = (folder / "cells.spice").read_text()
    values = []

    def parameter(match):
        values.append(match.group(2))
        return f"{match.group(1)}={{size_{len(values)}}}"

    written = re.sub(r"\b(w|l)=(" + NUMBER + r")", parameter, cells)
    written += "".join(f".param size_{k + 1}={v}\n" for k, v in enumerate(values))
    (folder / "cells_params.spice").write_text(written)
    deck = (folder / "run.sp").read_text().replace(".include cells.spice", ".include cells_params.spice")
    (folder / "run_params.sp").write_text(deck)
    show("w and l as numbers", *run_batch(folder / "run.sp", folder))
    show("w and l as parameters", *run_batch(folder / "run_params.sp", folder))


def step(_):
    """The committed sizing netlist at tt with larger largest steps."""
    netlists = OUT / "step_netlist"
    netlists.mkdir(parents=True, exist_ok=True)
    (netlists / "sa_latch.spice").write_text(Path("netlist/sa_latch.sizing.spice").read_text())
    folder = signoff_deck("tt", netlists.resolve(), "step")
    deck = (folder / "run.sp").read_text()
    for largest in ["1p", "2p", "5p"]:
        path = folder / f"run_{largest}.sp"
        path.write_text(deck.replace("tran 1p 5n 0 1p", f"tran 1p 5n 0 {largest}"))
        show(f"largest step {largest}", *run_batch(path, folder))


def pipe(_):
    """Cost of a fresh source against alterparam and reset in one ngspice."""
    work = OUT / "pipe_work"
    subprocess.run([MADLATCH, "evaluate", "--batch", "tests/cases/batch/committed.csv", "--out", str(OUT / "pipe.csv"),
                    "--work", str(work), "--workers", "1"], check=True, capture_output=True)
    deck = (work / "worker_0" / "ss_hot" / "transient.sp").resolve()
    process = subprocess.Popen(["ngspice", "-p"], cwd=deck.parent, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, env={"LINES": "1000000000", "PATH": "/usr/bin:/bin:/usr/local/bin"})
    serial = iter(range(1, 1 << 30))

    def command(lines):
        marker = f"@@probe{next(serial)}"
        process.stdin.write("".join(f"{line}\n" for line in lines) + f"echo {marker}\n")
        process.stdin.flush()
        while True:
            line = process.stdout.readline()
            if not line or line.strip().endswith(marker) and "echo" not in line:
                return

    command([])
    for label, lines, count in [("destroy, remcirc and source", ["destroy all", "remcirc", f"source {deck}"], 20),
                                ("alterparam vdd and reset", ["alterparam vdd=1.62", "reset"], 20),
                                ("transient, 1 ps largest step", ["tran 1p 5n 0 1p", "destroy all"], 5),
                                ("transient, 5 ps largest step", ["tran 1p 5n 0 5p", "destroy all"], 5)]:
        start = time.monotonic()
        for _ in range(count):
            command(lines)
        print(f"{label:30s} {(time.monotonic() - start) / count * 1000:.1f} ms")
    command(["quit"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("probe", choices=["params", "step", "pipe"])
    arguments = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    {"params": params, "step": step, "pipe": pipe}[arguments.probe](arguments)


if __name__ == "__main__":
    main()
