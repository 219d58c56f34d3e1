#!/usr/bin/env python3
# ============================================================================
# size_sweep.py  Random legal sa_latch sizings through build and sign-off
# ============================================================================

import argparse
import concurrent.futures
import json
import os
import random
import subprocess
import sys
from pathlib import Path

# ----------------------------------------------------------------------------
# Legal ranges of the design file
# ----------------------------------------------------------------------------

GROUPS = ["tail", "input", "latch_n", "latch_p", "reset"]
WIDTH_NM = (420, 5000)
LENGTH_NM = (150, 1000)
FINGERS = (1, 32)
GRID_NM = 10


def draw(rng):
    sizes = {}
    for group in GROUPS:
        width = rng.randrange(WIDTH_NM[0], WIDTH_NM[1] + 1, GRID_NM)
        length = rng.randrange(LENGTH_NM[0], LENGTH_NM[1] + 1, GRID_NM)
        if group == "input":
            fingers = rng.randrange(4, FINGERS[1] + 1, 2)
        elif group == "tail":
            fingers = rng.randrange(2, FINGERS[1] + 1, 2)
        else:
            fingers = rng.randint(*FINGERS)
        sizes[group] = (width, fingers, length)
    return sizes


def design_text(sizes):
    lines = ['cell = "sa_latch"']
    for group in GROUPS:
        width, fingers, length = sizes[group]
        lines += ["", f"[{group}]", f"finger_width_um = {width / 1000:g}", f"fingers         = {fingers}", f"length_um       = {length / 1000:g}"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# One sizing
# ----------------------------------------------------------------------------

def run_one(index, sizes, out, madlatch, signoff):
    name = f"sweep{index:03d}"
    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    design = folder / "design.toml"
    design.write_text(design_text(sizes))
    environment = dict(os.environ, RUST_BACKTRACE="0")
    build = subprocess.run([madlatch, "build", "--design", str(design), "--out", str(folder)], capture_output=True, text=True, env=environment)
    result = {"name": name, "sizes": sizes}
    if build.returncode != 0:
        message = " ".join(line.strip() for line in build.stderr.splitlines() if line.strip()) or "no message"
        result["outcome"] = "refused"
        result["reason"] = message
        return result
    result["outcome"] = "built"
    if not signoff:
        return result
    command = [
        "signoff", "run", "signoff/sense_amp.toml", "--only", "drc,lvs,pex", "-j", "1",
        "-D", f"variant={name}", "-D", f"views={folder}",
        "-D", f"netlist={folder}/netlist", "-D", f"lefdir={folder}/lef",
    ]
    run = subprocess.run(command, capture_output=True, text=True)
    verdict = (run.stdout.strip().splitlines() or ["no verdict"])[-1]
    result["verdict"] = verdict
    result["fails"] = [line.strip() for line in run.stdout.splitlines() if line.strip().startswith("fail ")]
    if not verdict.startswith("SIGNOFF PARTIAL"):
        result["outcome"] = "failed"
    return result


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="random legal sizings of sa_latch through build and sign-off")
    parser.add_argument("--count", type=int, default=200)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", type=Path, default=Path("build/sweep"))
    parser.add_argument("--madlatch", default="target/release/madlatch")
    parser.add_argument("--signoff", action="store_true", help="run drc, lvs and pex on every sizing that builds")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    rng = random.Random(args.seed)
    draws = [draw(rng) for _ in range(args.count)]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda k: run_one(k, draws[k], args.out, args.madlatch, args.signoff), range(args.count)))

    (args.out / "results.json").write_text(json.dumps(results, indent=1))
    counts = {}
    for r in results:
        counts[r["outcome"]] = counts.get(r["outcome"], 0) + 1
        if r["outcome"] != "built":
            detail = r.get("reason") or "; ".join(r.get("fails", [])) or r.get("verdict")
            print(f"{r['name']} {r['outcome']}: {detail}")
    summary = ", ".join(f"{counts.get(k, 0)} {k}" for k in ["built", "refused", "failed"])
    print(f"size sweep: {args.count} sizings, seed {args.seed}: {summary}")
    return 1 if counts.get("failed") else 0


if __name__ == "__main__":
    sys.exit(main())
