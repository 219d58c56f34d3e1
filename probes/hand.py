#!/usr/bin/env python3
# ============================================================================
# hand.py  Quantities and arithmetic of the sa_latch hand calculation
# ============================================================================

import argparse
import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
PROBES   = Path(__file__).resolve().parent
OUT      = Path("build/hand")
MADLATCH = "target/release/madlatch"
CONFIG   = "signoff/sense_amp.toml"
DESIGN   = "designs/sense_amp.toml"
BENCH    = "transient"
FIGURES  = ("decision_ns", "reset_ns", "energy_fj", "clock_fj")
NUMBER   = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
INNER    = ("dp", "dn", "tail")
POINTS   = 18
FREE_OHM = 1e12
HELD_OHM = 1e-3
AGREE    = 0.002

# nfet latch and pfet latch bias of the regeneration
LATCH_OUTPUTS = 1.2
LATCH_SOURCES = 0.2

# DP and DN in the common-mode phase, and OUTN while OUTP dips
COMMON_SOURCES = 0.5
LOSING_OTHER   = 0.4

SPEC = importlib.util.spec_from_file_location("agreement", ROOT / "scripts" / "agreement.py")
agreement = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(agreement)


class ProbeFailure(RuntimeError):
    """A build, signoff or ngspice run that gave no usable result."""


# ----------------------------------------------------------------------------
# Printed values
# ----------------------------------------------------------------------------

def number(text, name):
    """One finite number, or ValueError naming the value."""
    if not re.fullmatch(NUMBER, text):
        raise ValueError(f"{name} is printed as '{text}', not a number")
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{name} is printed as {text}")
    return value


def printed(text, name):
    """Every value printed as `name = value` at the start of a line."""
    return re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S*)", text)


def values(text, names):
    """{name: value} of names printed exactly once each."""
    found = {}
    for name in names:
        matches = printed(text, name)
        if len(matches) != 1:
            raise ValueError(f"{name} is printed {len(matches)} times, expected once")
        found[name] = number(matches[0], name)
    return found


def series(text, name, count):
    """The values of a name printed exactly count times, in order."""
    matches = printed(text, name)
    if len(matches) != count:
        raise ValueError(f"{name} is printed {len(matches)} times, expected {count}")
    return [number(match, name) for match in matches]


def device_table(text, parameters):
    """{instance: {parameter: value}} from the `show m : ...` blocks of an ngspice log."""
    table, names = {}, []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "device":
            names = []
            for field in fields[1:]:
                match = re.match(r"m\.xdut\.(x[^.]+)\.", field)
                if not match:
                    raise ValueError(f"device {field} does not name its instance of xdut")
                names.append(match[1])
                table.setdefault(match[1], {})
        elif fields[0] in parameters:
            if len(fields) != len(names) + 1:
                raise ValueError(f"{fields[0]} has {len(fields) - 1} values for {len(names)} devices")
            for name, value in zip(names, fields[1:]):
                table[name][fields[0]] = number(value, f"{fields[0]} of {name}")
    if not table:
        raise ValueError("no device table in the output")
    for name, row in table.items():
        missing = [parameter for parameter in parameters if parameter not in row]
        if missing:
            raise ValueError(f"no {', '.join(missing)} for device {name}")
    return table


# ----------------------------------------------------------------------------
# Extracted cells
# ----------------------------------------------------------------------------

ROLES = {
    ("nfet", "INP",  frozenset({"DP", "TAIL"})):  "input_left",
    ("nfet", "INN",  frozenset({"DN", "TAIL"})):  "input_right",
    ("nfet", "OUTP", frozenset({"OUTN", "DP"})):  "latch_n_left",
    ("nfet", "OUTN", frozenset({"OUTP", "DN"})):  "latch_n_right",
    ("pfet", "OUTP", frozenset({"OUTN", "VDD"})): "latch_p_left",
    ("pfet", "OUTN", frozenset({"OUTP", "VDD"})): "latch_p_right",
    ("nfet", "CLK",  frozenset({"TAIL", "VSS"})): "tail",
    ("pfet", "CLK",  frozenset({"DP", "VDD"})):   "reset_dp",
    ("pfet", "CLK",  frozenset({"DN", "VDD"})):   "reset_dn",
    ("pfet", "CLK",  frozenset({"OUTN", "VDD"})): "reset_outn",
    ("pfet", "CLK",  frozenset({"OUTP", "VDD"})): "reset_outp",
    ("nfet", "VSS",  frozenset({"TAIL", "VSS"})): "dummy",
}


def instances(cells):
    """(name, drain, gate, source, model, {key: value}) of every device of the cells."""
    found = []
    for line in cells.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "Xx":
            continue
        if len(fields) < 6:
            raise ValueError(f"device line without four nodes and a model: {line}")
        settings = dict(re.findall(r"(\w+)=(\S+)", line))
        found.append((fields[0].lower(), *fields[1:4], fields[5], settings))
    if not found:
        raise ValueError("no devices in the cells")
    return found


def device_groups(cells):
    """{group: [instance names]} of the devices, told apart by the nets on their terminals."""
    groups = {}
    for name, drain, gate, source, model, _ in instances(cells):
        kind = "pfet" if "pfet" in model else "nfet"
        key = (kind, agreement.net_of(gate), frozenset({agreement.net_of(drain), agreement.net_of(source)}))
        if key not in ROLES:
            raise ValueError(f"device {name} ({kind}, gate {key[1]}, channel {' '.join(sorted(key[2]))}) has no group")
        groups.setdefault(ROLES[key], []).append(name)
    missing = [group for group in set(ROLES.values()) if group not in groups]
    if missing:
        raise ValueError(f"no devices of {', '.join(sorted(missing))}")
    return groups


def switch_settings(cells):
    """Width, length and junctions of the OUTN reset switch."""
    for name, drain, gate, source, model, settings in instances(cells):
        nets = {agreement.net_of(drain), agreement.net_of(source)}
        if "pfet" in model and agreement.net_of(gate) == "CLK" and nets == {"OUTN", "VDD"}:
            keys = ("w", "l", "ad", "as", "pd", "ps")
            missing = [key for key in keys if key not in settings]
            if missing:
                raise ValueError(f"reset switch {name} has no {', '.join(missing)}")
            return {f"switch_{key}": agreement.spice_value(settings[key]) for key in keys}
    raise ValueError("no reset switch between OUTN and VDD")


def brought_out(cells):
    """The cells with DP, DN and TAIL added to the ports of sa_latch, at the nodes that carry their names."""
    pattern = r"(?m)^(\.subckt sa_latch CLK INP INN OUTP OUTN VDD VSS)\s*$"
    if not re.search(pattern, cells):
        raise ValueError("no '.subckt sa_latch CLK INP INN OUTP OUTN VDD VSS' line in the cells")
    nodes = set()
    for line in cells.split(".subckt sa_latch", 1)[1].splitlines():
        fields = line.split()
        if fields and fields[0][0] in "XxRrCc":
            nodes.update(fields[1:5] if fields[0][0] in "Xx" else fields[1:3])
    for node in INNER:
        if node not in nodes:
            raise ValueError(f"no node named {node} in sa_latch")
    return re.sub(pattern, r"\1 " + " ".join(INNER), cells)


def without_wiring(cells):
    """The cells without their capacitors."""
    kept = [line for line in cells.splitlines() if not (line.split() and line.split()[0][0] in "Cc")]
    if len(kept) == len(cells.splitlines()):
        raise ValueError("no capacitors to remove from the cells")
    return "\n".join(kept) + "\n"


def pair_wiring(cells):
    """Wiring capacitance in fF between each pair of nets, as {frozenset of two nets: fF}."""
    pairs = {}
    for a, b, ff in agreement.capacitors(cells):
        key = frozenset({a, b})
        pairs[key] = pairs.get(key, 0.0) + ff
    return pairs


def bench_settings(deck):
    """Input split in volts and clock edge in seconds of the transient bench."""
    split = re.search(rf"(?m)^VINN\s+INN\s+0\s+\{{vdd - ({NUMBER})\}}\s*$", deck)
    clock = re.search(r"(?m)^VCLK\s+CLK\s+0\s+PULSE\(\s*0\s+\{vdd\}\s+(\S+)\s+(\S+)\s+(\S+)", deck)
    if not split:
        raise ValueError("no 'VINN INN 0 {vdd - SPLIT}' line in the bench")
    if not clock:
        raise ValueError("no 'VCLK CLK 0 PULSE(0 {vdd} ...' line in the bench")
    edge = agreement.spice_value(clock[2])
    if agreement.spice_value(clock[3]) != edge:
        raise ValueError("the clock of the bench rises and falls at different rates")
    return float(split[1]), edge


# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------

def mean(numbers):
    if not numbers:
        raise ValueError("no values to average")
    return sum(numbers) / len(numbers)


def edge_charge(integral, edge, vdd):
    """Charge in C of a current integrated over the clock voltage (A V), for a linear edge of edge seconds."""
    if not (edge > 0 and vdd > 0):
        raise ValueError(f"no edge charge for an edge of {edge} s and a supply of {vdd} V")
    return integral * edge / vdd


def integration_charge(tail_ff, tail_drop, dp_ff, vtn, clock_fc):
    """Charge in fC that the tail removes before the nfet latch conducts."""
    return tail_ff * tail_drop + 2 * (dp_ff * vtn + clock_fc)


def integration_end(needed, edge_charge_fc, current, edge):
    """Seconds from the clock crossing VDD/2 to the end of integration. The charge
    must outlast the edge, which delivers edge_charge_fc while it rises."""
    if not current > 0:
        raise ValueError(f"tail current of {current} A")
    if needed <= edge_charge_fc:
        raise ValueError(f"the edge delivers {edge_charge_fc:.2f} fC, all of the {needed:.2f} fC needed")
    return edge / 2 + (needed - edge_charge_fc) * 1e-15 / current


def integration_split(gm, current, input_split, vtn):
    """Split in volts between DP and DN when they have fallen by vtn."""
    if not current > 0:
        raise ValueError(f"tail current of {current} A")
    return gm / (current / 2) * input_split * vtn


def common_mode_time(output_ff, dp_ff, vtp, current):
    """Seconds for the outputs to fall together by vtp on half the tail current."""
    if not current > 0:
        raise ValueError(f"tail current of {current} A")
    return (output_ff + dp_ff) * 1e-15 * vtp / (current / 2)


def regeneration_time(tau, start, target):
    """Seconds for a split to grow from start to target with time constant tau."""
    if not (tau > 0 and 0 < start < target):
        raise ValueError(f"no regeneration from {start} V to {target} V with tau {tau} s")
    return tau * math.log(target / start)


def effective_tau(seconds, start, end):
    """Time constant of a split that grows from start to end in seconds."""
    if not (seconds > 0 and 0 < start < end):
        raise ValueError(f"no time constant for a split from {start} V to {end} V in {seconds} s")
    return seconds / math.log(end / start)


def reset_integrals(currents, capacitances_ff, top):
    """Integrals over 0 to top of dV / I (ohm) and C dV / I (s), by the midpoint rule."""
    if len(currents) != len(capacitances_ff) or not currents:
        raise ValueError(f"{len(currents)} currents and {len(capacitances_ff)} capacitances")
    if not all(current > 0 for current in currents):
        raise ValueError("a reset switch current is not above 0")
    step = top / len(currents)
    ohm = sum(step / current for current in currents)
    seconds = sum(step * ff * 1e-15 / current for current, ff in zip(currents, capacitances_ff))
    return ohm, seconds


def node_energy(ff, vdd, swing):
    """Energy in fJ that the supply delivers to recharge a node."""
    return ff * vdd * swing


def ratio(estimate, bench):
    if not (bench > 0 and estimate > 0):
        raise ValueError(f"no ratio of {estimate} to {bench}")
    return estimate / bench


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(command, what):
    done = subprocess.run([str(part) for part in command], capture_output=True, text=True)
    return done, f"{what} failed:\n{done.stdout}{done.stderr}"


def views():
    """Views of the committed sizes, drawn into OUT."""
    if not Path(MADLATCH).is_file():
        raise ProbeFailure(f"no {MADLATCH}: run cargo build --release --locked first")
    folder = OUT / "views"
    folder.mkdir(parents=True, exist_ok=True)
    done, message = run([MADLATCH, "build", "--design", DESIGN, "--out", folder], "madlatch build")
    if done.returncode or not (folder / "gds" / "sa_latch.gds").is_file():
        raise ProbeFailure(message)
    return folder


def signoff_sim(folder, corner):
    """signoff sim of the transient bench on the extracted views. Returns figures, deck folder and start-up folder."""
    out = OUT / f"sim_{corner}"
    done, message = run(["signoff", "sim", CONFIG, BENCH, "--corner", corner, "-j", "1",
                         "-D", "variant=hand", "-D", f"views={folder}", "-D", f"netlist={folder}/netlist",
                         "-D", f"lefdir={folder}/lef", "--out", out], f"signoff sim {BENCH} --corner {corner}")

    # signoff exits 1 when a row misses its limit, which still gives figures
    if done.returncode and not re.search(r"(?m)^row \w+, missed:", done.stdout):
        raise ProbeFailure(message)
    try:
        figures = agreement.signoff_figures(done.stdout, corner)
    except ValueError as error:
        raise ProbeFailure(f"{message}\n{error}") from None
    return figures, out / "spec" / BENCH / corner, (out / "spice").resolve()


class Simulator:
    """Probe decks under the models, corner, supply and cells of one signoff sim deck."""

    def __init__(self, deck_folder, startup):
        deck = (deck_folder / "run.sp").read_text()
        lines = deck.split("\n")
        if ".include cells.spice" not in lines:
            raise ProbeFailure(f"{deck_folder}/run.sp has no '.include cells.spice' line")
        self.header = lines[1:lines.index(".include cells.spice") + 1]
        supply = re.search(r"(?m)^\.param vdd=(\S+)\s*$", deck)
        if not supply:
            raise ProbeFailure(f"{deck_folder}/run.sp has no '.param vdd=' line")
        self.vdd = number(supply[1], "vdd")
        self.input_split, self.edge = bench_settings(deck)
        self.startup = startup
        self.count = 0

    def __call__(self, deck, params, cells, tag):
        """ngspice on a probe deck in a fresh folder. Returns its printed output."""
        self.count += 1
        folder = OUT / "runs" / f"{self.count:03d}_{tag}"
        folder.mkdir(parents=True, exist_ok=True)
        title, body = (PROBES / deck).read_text().split("\n", 1)
        settings = {"input_split": self.input_split, **params}
        lines = [title, *self.header, *(f".param {key}={value:.9g}" for key, value in settings.items()), body]
        (folder / "run.sp").write_text("\n".join(lines))
        (folder / "cells.spice").write_text(cells)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.startup))
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=environment)
        log = done.stdout + done.stderr
        (folder / "run.log").write_text(log)
        if done.returncode:
            raise ProbeFailure(f"ngspice exited with {done.returncode} in {folder}, see run.log")
        error = re.search(r"(?im)^.*\b(error|failed)\b.*$", log)
        if error:
            raise ProbeFailure(f"ngspice in {folder}: {error[0].strip()}")
        return done.stdout


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

NODES = ("clk", "outp", "outn", "dp", "dn", "tail")


def bias(sim, cells, groups, tag, clk, outputs, sources):
    """Operating point with CLK, the outputs, DP and DN forced and TAIL free."""
    output = sim("hand_bias.sp", {"clk": clk, "outp": outputs, "outn": outputs, "dp": sources, "dn": sources},
                 cells, tag)
    found = values(output, ("tail_current", "dp_current", "dn_current", "outp_current", "outn_current",
                            "tail_voltage"))
    table = device_table(output, ("vth", "gm", "id"))
    missing = [name for names in groups.values() for name in names if name not in table]
    if missing:
        raise ProbeFailure(f"no operating point of {', '.join(missing)} in {tag}")

    def side_sum(group, parameter):
        return sum(table[name][parameter] for name in groups[group])

    def group_mean(prefix, parameter):
        names = groups[f"{prefix}_left"] + groups[f"{prefix}_right"]
        return mean([table[name][parameter] for name in names])

    for prefix in ("input", "latch_n", "latch_p"):
        found[f"{prefix}_gm"] = mean([side_sum(f"{prefix}_left", "gm"), side_sum(f"{prefix}_right", "gm")])
        found[f"{prefix}_vth"] = abs(group_mean(prefix, "vth"))
    return found


def charges(sim, cells, tag, tail_ohm, points=POINTS, **nodes):
    """Charge per volt in fF that each source delivers, at the middle of each of points steps.
    Each node is given as (from, to, ac), and nodes not given are held at VDD."""
    params = {"points": points, "tail_ohm": tail_ohm}
    for node in NODES:
        start, stop, ac = nodes.get(node, (sim.vdd, sim.vdd, 0))
        params.update({f"{node}_from": start, f"{node}_to": stop, f"{node}_ac": ac})
    output = sim("hand_capacitance.sp", params, cells, tag)
    found = {node: [value * 1e15 for value in series(output, f"q_{node}", points)] for node in NODES}
    found["tail_follow"] = series(output, "tail_follow", points)
    return found


def capacitance(sim, cells, tag, node, tail_ohm, points=POINTS, **nodes):
    """Mean capacitance in fF of a driven node, its charge per volt over its AC amplitude."""
    amplitude = nodes[node][2]
    return mean(charges(sim, cells, tag, tail_ohm, points, **nodes)[node]) / amplitude


def threshold_n(sim, cells, groups, label, tolerance=0.5e-3):
    """nfet latch threshold with its source where VDD less the source equals it, CLK low."""
    source = sim.vdd / 2
    for attempt in range(12):
        found = bias(sim, cells, groups, f"{label}_vtn_{attempt}", 0, sim.vdd, source)
        vtn = found["latch_n_vth"]
        if abs(sim.vdd - vtn - source) < tolerance:
            return vtn, source
        source = sim.vdd - vtn
    raise ProbeFailure("the nfet latch threshold did not settle in 12 operating points")


def transient(sim, cells, label, vtn, vtp):
    """Figures, phases and swings of the transient bench."""
    nodes = ("outn", "outp", "dp", "dn", "tail")
    output = sim("hand_transient.sp", {"vtn": vtn, "vtp": vtp}, cells, f"{label}_transient")
    return values(output, (*FIGURES, "integration_ps", "common_ps", "regeneration_ps", "split_common", "split_decide",
                           "dp_common", "dn_common", "tail_start", "supply_edge_fc",
                           *(f"{node}_{end}" for node in nodes for end in ("low", "end"))))


def netlist_quantities(sim, cells, groups, label):
    """Thresholds, operating points, capacitances and bench phases of one netlist."""
    vdd, held, free, q = sim.vdd, HELD_OHM, FREE_OHM, {}

    # thresholds and operating points
    q["vtn"], q["vtn_source"] = threshold_n(sim, cells, groups, label)
    integrating = bias(sim, cells, groups, f"{label}_integration", vdd, vdd, vdd)
    latching = bias(sim, cells, groups, f"{label}_latch", vdd, LATCH_OUTPUTS, LATCH_SOURCES)
    q["vtp"] = latching["latch_p_vth"]
    q["common_outputs"] = vdd - q["vtp"] / 2
    common = bias(sim, cells, groups, f"{label}_common", vdd, q["common_outputs"], COMMON_SOURCES)
    q["i_tail"], q["i_dp"], q["i_dn"] = (integrating[key] for key in ("tail_current", "dp_current", "dn_current"))
    q["gm_input_port"] = (q["i_dp"] - q["i_dn"]) / sim.input_split
    q["gm_input"], q["vth_input"] = integrating["input_gm"], integrating["input_vth"]
    q["tail_integrating"] = integrating["tail_voltage"]
    q["i_tail_common"] = common["tail_current"]
    q["gm_latch_n"], q["gm_latch_p"] = latching["latch_n_gm"], latching["latch_p_gm"]
    q["wave"] = wave = transient(sim, cells, label, q["vtn"], q["vtp"])

    # integration
    q["tail_target"] = vdd - q["vth_input"]
    q["c_tail"] = capacitance(sim, cells, f"{label}_c_tail", "tail", held, clk=(vdd, vdd, 0),
                              tail=(wave["tail_start"], q["tail_target"], 1))
    q["c_dp"] = capacitance(sim, cells, f"{label}_c_dp", "dp", free, clk=(vdd, vdd, 0),
                            dp=(vdd, vdd - q["vtn"], 1), dn=(vdd, vdd - q["vtn"], 1))
    clock = charges(sim, cells, f"{label}_c_clock_dp", held, clk=(0, vdd, 1),
                    tail=(wave["tail_start"], wave["tail_start"], 0))
    q["c_clock_dp"] = -mean(clock["dp"])
    edge = values(sim("hand_edge.sp", {}, cells, f"{label}_edge"), ("edge_integral",))
    q["edge_integral"] = edge["edge_integral"]

    # common-mode phase and regeneration
    sources = (COMMON_SOURCES, COMMON_SOURCES)
    q["c_out_common"] = capacitance(sim, cells, f"{label}_c_out_common", "outn", free, clk=(vdd, vdd, 0),
                                    outp=(vdd, vdd - q["vtp"], 1), outn=(vdd, vdd - q["vtp"], 1),
                                    dp=(*sources, 0), dn=(*sources, 0))
    outputs = (q["common_outputs"], q["common_outputs"])
    found = charges(sim, cells, f"{label}_c_dp_common", free, 1, clk=(vdd, vdd, 0),
                    outp=(*outputs, 0), outn=(*outputs, 0), dp=(*sources, 1), dn=(*sources, 1))
    q["c_dp_common"], q["tail_follow_common"] = found["dp"][0], found["tail_follow"][0]
    outputs, sources = (LATCH_OUTPUTS, LATCH_OUTPUTS), (LATCH_SOURCES, LATCH_SOURCES)
    q["c_out_antiphase"] = capacitance(sim, cells, f"{label}_c_out_antiphase", "outn", free, 1, clk=(vdd, vdd, 0),
                                       outp=(*outputs, 1), outn=(*outputs, -1), dp=(*sources, 0), dn=(*sources, 0))

    # reset, with DP, DN and TAIL rising with OUTN
    nodes = {node: (0, 0.9 * vdd, 1) for node in ("outn", "dp", "dn", "tail")}
    q["c_reset_points"] = charges(sim, cells, f"{label}_c_reset", held, clk=(0, 0, 0), **nodes)["outn"]
    q["c_reset"] = mean(q["c_reset_points"])
    return q


def energy_quantities(sim, cells, wave):
    """Capacitances with and without wiring of the nodes that the supply and the clock recharge, and their swings.
    OUTN, DP, DN and TAIL rise together in the reset phase, TAIL by its own share of the swing."""
    vdd, bare, q = sim.vdd, without_wiring(cells), {}
    swing = {node: wave[f"{node}_end"] - wave[f"{node}_low"] for node in ("outn", "dp", "dn", "tail")}
    swing["outp"] = vdd - wave["outp_low"]
    share = swing["tail"] / swing["outn"]
    rising = {node: (wave[f"{node}_low"], wave[f"{node}_low"] + swing["outn"], 1) for node in ("outn", "dp", "dn")}
    rising["tail"] = (wave["tail_low"], wave["tail_low"] + share * swing["outn"], share)
    for label, netlist in (("total", cells), ("device", bare)):
        found = charges(sim, netlist, f"energy_{label}", HELD_OHM, clk=(0, 0, 0), **rising)
        q[label] = {node: mean(found[node]) / rising[node][2] for node in rising}
        q[label]["outp"] = capacitance(sim, netlist, f"energy_outp_{label}", "outp", FREE_OHM, clk=(vdd, vdd, 0),
                                       outp=(vdd, wave["outp_low"], 1), outn=(LOSING_OTHER, LOSING_OTHER, 0),
                                       dp=(0, 0, 0), dn=(0, 0, 0))
        q[f"clock_{label}"] = capacitance(sim, netlist, f"clock_{label}", "clk", HELD_OHM, clk=(0, vdd, 1),
                                          tail=(wave["tail_start"], wave["tail_start"], 0))

    # charge that CLK delivers, held high, while OUTN, DP, DN and TAIL fall
    falling = {node: (vdd, wave[f"{node}_low"], 1) for node in ("outn", "dp", "dn")}
    fall = vdd - wave["outn_low"]
    falling["tail"] = (wave["tail_start"], wave["tail_low"], (wave["tail_start"] - wave["tail_low"]) / fall)
    found = charges(sim, cells, "clock_falling", HELD_OHM, clk=(vdd, vdd, 0), **falling)
    q["clock_falling_fc"] = mean(found["clk"]) * -fall
    q["swing"], q["tail_share"] = swing, share
    return q


def reset_quantities(sim, cells, extracted):
    """Reset switch current over the rise of OUTN, and the series resistance of its path."""
    top, q = 0.9 * sim.vdd, {}
    output = sim("hand_reset.sp", {"points": POINTS, "top": top, **switch_settings(extracted)}, cells, "reset_switch")
    q["i_points"] = series(output, "switch_current", POINTS)
    q.update(values(output, ("zero_current", "half_current", "top_current")))
    network = agreement.resistors(extracted)
    source, drain = agreement.reset_switch_nodes(extracted)
    q["r_supply"] = agreement.effective_resistance(network, "vdd", source)
    q["r_output"] = agreement.effective_resistance(network, drain, "outn")
    return q


def measure(corner):
    """Every quantity of the hand calculation, and the bench figures at corner."""
    shutil.rmtree(OUT / "runs", ignore_errors=True)
    folder = views()
    bench, deck_folder, startup = signoff_sim(folder, corner)
    sim = Simulator(deck_folder, startup)
    extracted = (deck_folder / "cells.spice").read_text()
    cells = brought_out(extracted)
    shorted = agreement.shorted(cells)
    groups = device_groups(extracted)
    q = {"bench": bench, "vdd": sim.vdd, "input_split": sim.input_split, "edge": sim.edge}
    q["resistance"] = netlist_quantities(sim, cells, groups, "resistance")
    q["shorted"] = netlist_quantities(sim, shorted, groups, "shorted")

    # the probe deck must be the bench
    wave = q["resistance"]["wave"]
    for figure in FIGURES:
        if abs(wave[figure] / bench[figure] - 1) > AGREE:
            raise ProbeFailure(f"the transient probe gives {figure} {wave[figure]:.5g} against {bench[figure]:.5g} "
                               f"from signoff sim, more than {AGREE:.1%} apart")

    q["energy"] = energy_quantities(sim, shorted, wave)
    q["reset"] = reset_quantities(sim, cells, extracted)
    q["pairs"] = pair_wiring(extracted)
    q["runs"] = sim.count
    return q


# ----------------------------------------------------------------------------
# Estimates
# ----------------------------------------------------------------------------

CHARGE = ("c_tail", "c_dp", "c_clock_dp", "c_out_common", "c_dp_common", "c_out_antiphase")


def decision_estimate(operating, lumped, vdd, input_split, edge):
    """Phases of the decision from the operating points, thresholds and phases of one netlist and
    the capacitances of another."""
    q = {**operating, **{key: lumped[key] for key in CHARGE}}
    e = {}

    # integration
    e["tail_drop"] = q["wave"]["tail_start"] - q["tail_target"]
    e["clock_fc"] = q["c_clock_dp"] * vdd
    e["charge_fc"] = integration_charge(q["c_tail"], e["tail_drop"], q["c_dp"], q["vtn"], e["clock_fc"])
    e["edge_fc"] = edge_charge(q["edge_integral"], edge, vdd) * 1e15
    e["integration"] = integration_end(e["charge_fc"], e["edge_fc"], q["i_tail"], edge)
    e["gain_per_volt"] = q["gm_input_port"] / (q["i_tail"] / 2)
    e["split"] = integration_split(q["gm_input_port"], q["i_tail"], input_split, q["vtn"])
    e["split_device_gm"] = integration_split(q["gm_input"], q["i_tail"], input_split, q["vtn"])

    # common-mode phase and regeneration
    e["common"] = common_mode_time(q["c_out_common"], q["c_dp_common"], q["vtp"], q["i_tail_common"])
    e["tau"] = q["c_out_antiphase"] * 1e-15 / q["gm_latch_n"]
    e["target"] = vdd / 2 - q["vtp"]
    e["regeneration"] = regeneration_time(e["tau"], e["split"], e["target"])
    e["regeneration_wave"] = regeneration_time(e["tau"], q["wave"]["split_common"], e["target"])
    e["tau_wave"] = effective_tau(q["wave"]["regeneration_ps"] * 1e-12, q["wave"]["split_common"],
                                  q["wave"]["split_decide"])
    e["decision"] = e["integration"] + e["common"] + e["regeneration"]
    return e


def estimate(q):
    """Hand estimates of the delay and energy from the measured quantities."""
    vdd, e = q["vdd"], {}
    for label, operating in (("estimate", "resistance"), ("lumped", "shorted")):
        e[label] = decision_estimate(q[operating], q["shorted"], vdd, q["input_split"], q["edge"])

    # reset
    r = q["reset"]
    lumped = q["shorted"]
    e["switch_ohm"], e["switch_reset"] = reset_integrals(r["i_points"], lumped["c_reset_points"], 0.9 * vdd)
    e["series_ohm"] = r["r_supply"] + r["r_output"]
    e["series_reset"] = agreement.elmore_reset_ps(e["series_ohm"], lumped["c_reset"]) * 1e-12
    e["reset"] = e["switch_reset"] + e["series_reset"]

    # energy
    energy = q["energy"]
    e["energy_nodes"] = {node: node_energy(ff, vdd, energy["swing"][node]) for node, ff in energy["total"].items()}
    e["supply"] = sum(e["energy_nodes"].values())
    e["clock"] = node_energy(energy["clock_total"], vdd, vdd)
    e["energy"] = e["supply"] + e["clock"]
    e["clock_falling"] = energy["clock_falling_fc"] * vdd
    return e


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def table(title, header, rows):
    """An aligned table of labels and columns of text."""
    print(f"\n{title}")
    lines = [header, *rows] if any(header) else rows
    widths = [max(len(line[k]) for line in lines) for k in range(len(header))]
    for line in lines:
        print("  " + "  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())


def report(q, e, corner):
    vdd, bench, reset, energy = q["vdd"], q["bench"], q["reset"], q["energy"]
    sets, estimates = ("resistance", "shorted"), ("estimate", "lumped")
    header = ["", "rc extraction", "resistors at 1 mohm"]

    def both(form, key, scale=1.0, source=q):
        return [form.format(source[label][key] * scale) for label in sets]

    def wave(form, key, scale=1.0):
        return [form.format(q[label]["wave"][key] * scale) for label in sets]

    def estimated(form, key, scale=1.0):
        return [form.format(e[label][key] * scale) for label in estimates]

    print(f"hand calculation of sa_latch at {corner}, {vdd:g} V, on the extracted cells of signoff sim {BENCH} "
          f"--corner {corner} ({q['runs']} probe runs)")
    print("DP, DN and TAIL are forced or probed at the nodes dp, dn and tail")

    table("Quantities (section 4)", header, [
        ["tail current I_T, integration bias", *both("{:.1f} uA", "i_tail", 1e6)],
        ["  DP side", *both("{:.1f} uA", "i_dp", 1e6)],
        ["  DN side", *both("{:.1f} uA", "i_dn", 1e6)],
        ["input gm, one side, from the current difference", *both("{:.3f} mS", "gm_input_port", 1e3)],
        ["input gm, one side, sum over the devices", *both("{:.3f} mS", "gm_input", 1e3)],
        ["input threshold", *both("{:.3f} V", "vth_input")],
        ["TAIL at the integration bias", *both("{:.3f} V", "tail_integrating")],
        ["TAIL before CLK rises", *wave("{:.3f} V", "tail_start")],
        ["C_TAIL, down to VDD less the input threshold", *both("{:.2f} fF", "c_tail")],
        ["C_DP during integration, VDD to VDD - V_TN", *both("{:.2f} fF", "c_dp")],
        ["clock coupling into DP", *both("{:.3f} fF", "c_clock_dp")],
        ["nfet latch threshold V_TN", *both("{:.3f} V", "vtn")],
        ["  its source", *both("{:.3f} V", "vtn_source")],
        [f"pfet latch threshold |V_TP|, outputs at {LATCH_OUTPUTS:g} V", *both("{:.3f} V", "vtp")],
        ["I_T in the common-mode phase", *both("{:.1f} uA", "i_tail_common", 1e6)],
        ["  outputs at", *both("{:.3f} V", "common_outputs")],
        ["C_out, outputs together", *both("{:.2f} fF", "c_out_common")],
        ["C_DP, common-mode phase", *both("{:.2f} fF", "c_dp_common")],
        ["  TAIL's in-phase share of the drive", *both("{:.3f}", "tail_follow_common")],
        ["C_out, outputs in antiphase", *both("{:.2f} fF", "c_out_antiphase")],
        ["nfet latch gm, one side", *both("{:.3f} mS", "gm_latch_n", 1e3)],
        ["pfet latch gm, one side", *both("{:.2f} uS", "gm_latch_p", 1e6)],
        ["C_out in reset", *both("{:.2f} fF", "c_reset")],
    ])

    print("\nThe estimate takes the capacitances of the second column and the rest of the first.")
    table("Decision estimate (4.1 to 4.3 and 6)", ["", "estimate", "resistors at 1 mohm"], [
        ["TAIL drop", *estimated("{:.3f} V", "tail_drop")],
        ["clock charge into each of DP and DN", *estimated("{:.2f} fC", "clock_fc")],
        ["charge Q", *estimated("{:.2f} fC", "charge_fc")],
        ["charge during the clock edge", *estimated("{:.2f} fC", "edge_fc")],
        ["end of integration after CLK at VDD/2", *estimated("{:.1f} ps", "integration", 1e12)],
        ["gm / (I_T / 2)", *estimated("{:.2f} /V", "gain_per_volt")],
        ["split at the end of integration", *estimated("{:.1f} mV", "split", 1e3)],
        ["  with the devices' gm", *estimated("{:.1f} mV", "split_device_gm", 1e3)],
        ["t_cm", *estimated("{:.1f} ps", "common", 1e12)],
        ["tau", *estimated("{:.1f} ps", "tau", 1e12)],
        ["regeneration target", *estimated("{:.1f} mV", "target", 1e3)],
        ["regeneration to VDD/2", *estimated("{:.1f} ps", "regeneration", 1e12)],
        ["decision estimate", *estimated("{:.1f} ps", "decision", 1e12)],
        ["decision in the transient probe", *wave("{:.1f} ps", "decision_ns", 1e3)],
        ["ratio", *(f"{ratio(e[label]['decision'], q[netlist]['wave']['decision_ns'] * 1e-9):.2f}"
                    for label, netlist in zip(estimates, sets))],
    ])

    table("Phases in the transient probe", header, [
        ["DP at VDD - V_TN after CLK at VDD/2", *wave("{:.1f} ps", "integration_ps")],
        ["then mean of the outputs at VDD - |V_TP|", *wave("{:.1f} ps", "common_ps")],
        ["split at that moment", *wave("{:.1f} mV", "split_common", 1e3)],
        ["DP, DN at that moment", *(f"{q[label]['wave']['dp_common']:.3f} V, {q[label]['wave']['dn_common']:.3f} V"
                                    for label in sets)],
        ["OUTP at that moment", *(f"{vdd - q[label]['vtp'] + q[label]['wave']['split_common'] / 2:.3f} V"
                                  for label in sets)],
        ["then OUTN at VDD/2", *wave("{:.1f} ps", "regeneration_ps")],
        ["split at that moment", *wave("{:.1f} mV", "split_decide", 1e3)],
        ["OUTP at that moment", *(f"{vdd / 2 + q[label]['wave']['split_decide']:.3f} V" for label in sets)],
        ["tau of the split's growth", *estimated("{:.1f} ps", "tau_wave", 1e12)],
        ["tau ln(target / split at VDD - |V_TP|)", *estimated("{:.1f} ps", "regeneration_wave", 1e12)],
        ["lowest losing output", *wave("{:.3f} V", "outp_low")],
        ["reset", *wave("{:.1f} ps", "reset_ns", 1e3)],
        ["energy", *wave("{:.1f} fJ", "energy_fj")],
        ["clock share", *wave("{:.1f} fJ", "clock_fj")],
        ["supply charge while CLK rises", *wave("{:.2f} fC", "supply_edge_fc")],
    ])

    table("Reset (4.4), capacitance with resistors shorted", ["", ""], [
        ["reset switch current at 0 V", f"{reset['zero_current'] * 1e6:.1f} uA"],
        ["  at VDD/2", f"{reset['half_current'] * 1e6:.1f} uA"],
        ["  at 0.9 VDD", f"{reset['top_current'] * 1e6:.1f} uA"],
        ["integral of dV / I, 0 to 0.9 VDD", f"{e['switch_ohm'] / 1e3:.2f} kohm"],
        ["C_out in reset", f"{q['shorted']['c_reset']:.2f} fF"],
        ["  times the integral of dV / I", f"{q['shorted']['c_reset'] * 1e-15 * e['switch_ohm'] * 1e12:.1f} ps"],
        ["integral of C dV / I", f"{e['switch_reset'] * 1e12:.1f} ps"],
        ["resistance from VDD to the switch", f"{reset['r_supply']:.1f} ohm"],
        ["  from the switch to OUTN", f"{reset['r_output']:.1f} ohm"],
        ["ln(10) R C", f"{e['series_reset'] * 1e12:.1f} ps"],
        ["reset estimate", f"{e['reset'] * 1e12:.1f} ps"],
        ["resistance in the bench", f"{(q['resistance']['wave']['reset_ns'] - q['shorted']['wave']['reset_ns']) * 1e3:+.1f} ps"],
    ])

    table("Voltages in the transient probe", ["node", "lowest", "at 5 ns"],
          [[node, f"{q['resistance']['wave'][node + '_low']:.3f} V", f"{q['resistance']['wave'][node + '_end']:.3f} V"]
           for node in ("outn", "outp", "dp", "dn", "tail")])

    total, device = energy["total"], energy["device"]
    rows = [[label, f"{device[node]:.2f} fF", f"{total[node] - device[node]:.2f} fF", f"{total[node]:.2f} fF",
             f"{energy['swing'][node]:.3f} V", f"{e['energy_nodes'][node]:.1f} fJ"]
            for node, label in (("outn", "falling output OUTN"), ("outp", "losing output OUTP"), ("dp", "DP"),
                                ("dn", "DN"), ("tail", "TAIL"))]
    rows.append(["supply share", "", "", "", "", f"{e['supply']:.1f} fJ"])
    rows.append(["clock", f"{energy['clock_device']:.2f} fF", f"{energy['clock_total'] - energy['clock_device']:.2f} fF",
                 f"{energy['clock_total']:.2f} fF", f"{vdd:.3f} V", f"{e['clock']:.1f} fJ"])
    rows.append(["total", "", "", "", "", f"{e['energy']:.1f} fJ"])
    table(f"Energy (5), resistors shorted, TAIL at {energy['tail_share']:.3f} of the swing",
          ["node", "device", "wiring", "total", "swing", "energy"], rows)

    pairs = q["pairs"]
    print(f"\nCLK held at VDD delivers {energy['clock_falling_fc']:.2f} fC while OUTN, DP, DN and TAIL fall, "
          f"{e['clock_falling']:.1f} fJ more from the clock")
    table("Wiring between nets", ["", ""], [
        [f"{a}-{b}", f"{pairs.get(frozenset({a, b}), 0.0):.3f} fF"]
        for a, b in (("DP", "OUTN"), ("DN", "OUTP"), ("TAIL", "VSS"), ("TAIL", "DP"), ("TAIL", "DN"))])

    supply = bench["energy_fj"] - bench["clock_fj"]
    print(f"\nThe phases of the bench are those of the transient probe, the rest are figures of signoff sim.")
    table(f"Against signoff sim {BENCH} --corner {corner}", ["", "estimate", "bench", "ratio"], [
        ["supply share", f"{e['supply']:.1f} fJ", f"{supply:.1f} fJ", f"{ratio(e['supply'], supply):.2f}"],
        ["clock share", f"{e['clock']:.1f} fJ", f"{bench['clock_fj']:.1f} fJ", f"{ratio(e['clock'], bench['clock_fj']):.2f}"],
        ["energy", f"{e['energy']:.1f} fJ", f"{bench['energy_fj']:.1f} fJ", f"{ratio(e['energy'], bench['energy_fj']):.2f}"],
        *([label, f"{e['estimate'][key] * 1e12:.1f} ps", f"{q['resistance']['wave'][phase]:.1f} ps",
           f"{ratio(e['estimate'][key], q['resistance']['wave'][phase] * 1e-12):.2f}"]
          for label, key, phase in (("clock edge and integration", "integration", "integration_ps"),
                                    ("common-mode discharge", "common", "common_ps"),
                                    ("regeneration to VDD/2", "regeneration", "regeneration_ps"))),
        ["decision delay", f"{e['estimate']['decision'] * 1e12:.1f} ps", f"{bench['decision_ns'] * 1e3:.1f} ps",
         f"{ratio(e['estimate']['decision'], bench['decision_ns'] * 1e-9):.2f}"],
        ["reset, switch", f"{e['switch_reset'] * 1e12:.1f} ps", "", ""],
        ["reset, series resistance", f"{e['series_reset'] * 1e12:.1f} ps", "", ""],
        ["reset delay", f"{e['reset'] * 1e12:.1f} ps", f"{bench['reset_ns'] * 1e3:.1f} ps",
         f"{ratio(e['reset'], bench['reset_ns'] * 1e-9):.2f}"],
    ])


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="quantities and arithmetic of the sa_latch hand calculation")
    parser.add_argument("--corner", default="tt", choices=("tt", "ss_hot", "ff_cold"))
    args = parser.parse_args()
    os.chdir(ROOT)
    try:
        quantities = measure(args.corner)
        estimates = estimate(quantities)
    except (ProbeFailure, ValueError, OSError) as error:
        sys.exit(f"hand.py: {error}")
    report(quantities, estimates, args.corner)


if __name__ == "__main__":
    main()
