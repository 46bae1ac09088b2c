#!/usr/bin/env python3
# Feedthrough tracking of two cancellation networks

import argparse
import hashlib
import math
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import probes  # noqa: E402
from shroudhold.table import ROW  # noqa: E402

CONFIG = "signoff/shroudhold.toml"
LIMITS = "signoff/shroudhold.limits.toml"
CORE_CELL = "cells/th_core.spice"
DECK = "benches/feedthrough.sp"
BENCH_NAME = "feedthrough"
CELL = "th_core"
FIGURES = ("atten_db", "inphase_ppm", "quadrature_ppm")

WORK = ROOT / "build" / "tracking"
RESULT = ROOT / "doc" / "results" / "tracking.md"
PLOT = ROOT / "doc" / "plots" / "tracking.png"

TEMPERATURES = (-40.0, 27.0, 125.0)
PROCESS_CORNERS = ("slow", "fast")

# Replica junctions (XR1P1) and delay resistors of the strings (XRX...), not the base resistors XRBP/XRBN
REPLICA = re.compile(r"^X(?:R\d|RX)", re.I)

# Fixed capacitors, each from the opposite side's A to a hold node as the strings were
FIXED = (("XCFP", "AN", "HP"), ("XCFN", "AP", "HN"))

# Null search in w = l of the fixed cap_cmim (um)
# The kit's cap_cmim cell takes w and l from 1.14 um.
GRID = 0.005
WIDTH_MIN = 1.14
WIDTH_START = 2.36
WIDTH_STEP_MAX = 0.5
NULL_RUNS = 6

# First step only, from the kit's cap_cmim at tt (1.5 fF/um2 and 0.04 fF/um of edge) against the
# 1 pF hold capacitor. Later steps use the measured slope.
AREA_FF = 1.5
EDGE_FF = 0.04
HOLD_FF = 1000.0

# signoff's run line, whose point may carry --at values ("tt temp=-40.0")
RUN_LINE = re.compile(r"^(\w+) (\w[\w.+-]*(?: \w+=[\w.+-]+)*): (.*)$")
FIGURE_ITEM = re.compile(r"\w+=\S+")
SCHEMATIC = re.compile(r"^Not a sign-off\. (?:Schematic of (.*?)|[^;]*); runs in (\S+)$", re.M)
TEMP_LINE = re.compile(r"^\.temp\s+(\S+)", re.M | re.I)
CORE_NODE = re.compile(r"xdut\.xcore\.(\w+)", re.I)


class TrackingError(Exception):
    pass


@dataclass
class Outcome:
    figures: dict = field(default_factory=dict)
    reason: str = ""


@dataclass
class Condition:
    label: str
    point: str
    process: str
    vdd: float
    temp: float


# Printed lines of signoff sim


def read_runs(text, bench=BENCH_NAME):
    """Each run that signoff sim printed for a bench, by its point ("tt temp=-40.0", "slow")."""
    runs = {}
    for line in text.splitlines():
        if ROW.match(line):
            continue
        match = RUN_LINE.match(line)
        if not match or match[1] != bench:
            continue
        point = match[2]
        items = match[3].split(", ")

        # Keep a failed run's message as its reason
        if not re.match(r"\w+=", items[0]):
            runs[point] = Outcome({}, match[3])
            continue

        figures = {}
        for item in items:
            if not FIGURE_ITEM.fullmatch(item):
                raise TrackingError(f"garbled figure '{item}' in: {line}")
            name, value = item.split("=", 1)
            if value == "none":
                figures[name] = None
                continue
            try:
                figures[name] = float(value)
            except ValueError:
                raise TrackingError(f"garbled figure '{item}' in: {line}") from None
        runs[point] = Outcome(figures)
    if not runs:
        raise TrackingError(f"signoff printed no {bench} run")
    return runs


def outcome_of(runs, point, last_line=""):
    """The three figures of one run, with the reason for each that is missing."""
    if point not in runs:
        said = f" (it ended with: {last_line})" if last_line else ""
        return Outcome({name: None for name in FIGURES}, f"signoff printed no line for this run{said}")
    found = runs[point]
    if found.reason:
        return Outcome({name: None for name in FIGURES}, found.reason)
    figures = {name: found.figures.get(name) for name in FIGURES}
    missing = [name for name, value in figures.items() if value is None]
    reason = ""
    if missing:
        reason = "no figure for " + ", ".join(missing)
        if "atten_db" in found.figures and found.figures["atten_db"] is None:
            reason += " (signoff printed none)"
    return Outcome(figures, reason)


def schematic_cells(text):
    """Cells that signoff simulated from their schematics, from its closing line."""
    match = SCHEMATIC.search(text)
    if not match:
        raise TrackingError("signoff printed no closing 'Not a sign-off.' line")
    if match[1] is None:
        return set()
    return {name.strip() for name in match[1].split(",")}


def deck_temperature(text):
    match = TEMP_LINE.search(text)
    if not match:
        raise TrackingError("the run's deck sets no .temp")
    try:
        return float(match[1])
    except ValueError:
        raise TrackingError(f"the run's deck sets .temp {match[1]}") from None


# Null search


def snap(width):
    steps = max(round(width / GRID), math.ceil(WIDTH_MIN / GRID - 1e-9))
    return round(steps * GRID, 3)


def first_slope(width):
    """In-phase change per um of w = l, in ppm, estimated from the kit's capacitance."""
    return -(2 * AREA_FF * width + 4 * EDGE_FF) / HOLD_FF * 1e6


def next_width(points):
    """Next w = l of the fixed capacitor from (width, inphase_ppm) runs, or None when done.

    A sign change between neighbouring grid points ends the search. Inside a bracket the
    secant is kept to the bracket, outside one it follows the last two runs.
    """
    if not points:
        return snap(WIDTH_START)
    tried = {snap(width) for width, _ in points}
    if any(value == 0 for _, value in points):
        return None

    # Narrowest bracket by sign
    brackets = [(a, b) for a in points for b in points if a[0] < b[0] and a[1] * b[1] < 0]
    if brackets:
        (low, f_low), (high, f_high) = min(brackets, key=lambda pair: pair[1][0] - pair[0][0])
        if high - low <= GRID + 1e-9:
            return None
        guess = snap(low - f_low * (high - low) / (f_high - f_low))
        guess = min(max(guess, snap(low + GRID)), snap(high - GRID))
        if guess in tried:
            guess = snap((low + high) / 2)
        return None if guess in tried else guess

    # Step from the last run, by the kit estimate first and then by the last two runs
    width, value = points[-1]
    slope = first_slope(width)
    earlier = [point for point in points[:-1] if point[0] != width]
    if earlier and earlier[-1][1] != value:
        slope = (value - earlier[-1][1]) / (width - earlier[-1][0])
    step = -value / slope
    step = max(-WIDTH_STEP_MAX, min(WIDTH_STEP_MAX, step))
    guess = snap(width + step)

    # Take the neighbouring grid point when the step rounds away, so that the null is bracketed
    if guess in tried:
        guess = snap(width + math.copysign(GRID, -value / slope))
    return None if guess in tried else guess


def best_width(points):
    measured = [point for point in points if point[1] is not None]
    if not measured:
        return None
    return min(measured, key=lambda point: abs(point[1]))[0]


# Summary of a network


def summary(results):
    """Worst attenuation with its condition, and the range of the in-phase part.

    results maps each condition label to its Outcome; runs without a figure are left out
    and counted.
    """
    attenuation = [(outcome.figures["atten_db"], label) for label, outcome in results.items()
                   if outcome.figures.get("atten_db") is not None]
    inphase = [outcome.figures["inphase_ppm"] for outcome in results.values()
               if outcome.figures.get("inphase_ppm") is not None]
    if not attenuation:
        return None
    worst = min(attenuation)
    return {"worst_db": worst[0], "worst_at": worst[1],
            "inphase_low": min(inphase) if inphase else None,
            "inphase_high": max(inphase) if inphase else None,
            "counted": len(attenuation), "total": len(results)}


def number(value, digits):
    return "no figure" if value is None else f"{value:.{digits}f}"


def condition_table(conditions, results):
    lines = ["| condition | process | supply (V) | temperature (C) | attenuation (dB) | in-phase (ppm) | quadrature (ppm) |",
             "|---|---|---|---|---|---|---|"]
    for condition in conditions:
        figures = results[condition.label].figures
        lines.append(f"| {condition.label} | {condition.process} | {condition.vdd:g} | {condition.temp:g} | "
                     f"{number(figures['atten_db'], 2)} | {number(figures['inphase_ppm'], 1)} | "
                     f"{number(figures['quadrature_ppm'], 1)} |")
    return lines


def summary_text(results):
    found = summary(results)
    if found is None:
        return "No run gave an attenuation, so there is no worst case."
    text = f"The worst attenuation is {found['worst_db']:.2f} dB ({found['worst_at']})"
    if found["inphase_low"] is not None:
        text += f", and the in-phase part ranges from {found['inphase_low']:.1f} to {found['inphase_high']:.1f} ppm"
    text += "."
    if found["counted"] < found["total"]:
        text += f" Only {found['counted']} of the {found['total']} runs gave an attenuation."
    return text


# Patched copy


def logical_groups(lines):
    """Physical lines grouped into logical lines, a line with its + continuations."""
    groups = []
    for line in lines:
        if line.lstrip().startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def instance_nodes(words):
    fields = [word for word in words[1:] if "=" not in word]
    return [node.lower() for node in fields[:-1]]


def patch_core(text, width):
    """th_core with its replica strings replaced by one fixed cap_cmim per side.

    Returns the text, the removed instances and the nodes that no longer exist.
    """
    out, removed, removed_nodes, kept_nodes = [], [], set(), set()
    inside, ports, closed = False, set(), False
    for group in logical_groups(text.splitlines()):
        words = " ".join(line.lstrip().lstrip("+") if index else line for index, line in enumerate(group)).split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() == CELL:
            inside, ports = True, {port.lower() for port in words[2:]}
        elif inside and head == ".ends":
            if not removed:
                raise TrackingError(f"{CELL} holds no instance named XR<digit> or XRX, so nothing was removed")
            for _, plus, minus in FIXED:
                if plus.lower() not in ports or minus.lower() not in ports:
                    raise TrackingError(f"{CELL} has no port {plus} or {minus}")
            out.append("* fixed cancellation in place of the replica strings, patched in by scripts/tracking.py")
            out += [f"{name} {plus} {minus} cap_cmim w={width:.3f}u l={width:.3f}u" for name, plus, minus in FIXED]
            inside, closed = False, True
        elif inside and head.startswith("x"):
            if REPLICA.match(words[0]):
                removed.append(words[0])
                removed_nodes.update(instance_nodes(words))
                continue
            if words[0].lower() in ("xcfp", "xcfn"):
                raise TrackingError(f"{CELL} already holds {words[0]}")
            kept_nodes.update(instance_nodes(words))
        out += group
    if not closed:
        raise TrackingError(f"no complete subcircuit {CELL}")
    gone = removed_nodes - kept_nodes - ports
    return "\n".join(out) + "\n", removed, gone


def check_core(path, width):
    """Refuse a patched core that still holds a replica or lacks a fixed capacitor."""
    instances = probes.subcircuits(path)[CELL]["instances"]
    left = [name for name, _, _ in instances if REPLICA.match(name)]
    if left:
        raise TrackingError(f"{path} still holds replica instances: {', '.join(left[:5])}")
    found = {name.upper(): (nodes, model) for name, nodes, model in instances}
    for name, plus, minus in FIXED:
        if found.get(name) != ([plus, minus], "cap_cmim"):
            raise TrackingError(f"{path} has no {name} {plus} {minus} cap_cmim")
    text = Path(path).read_text()
    if text.count(f"w={width:.3f}u l={width:.3f}u") != len(FIXED):
        raise TrackingError(f"{path} does not size both fixed capacitors at {width:.3f} um")


def drop_cell(text, name=CELL):
    """Configuration text without the [[cell]] entry of one cell, so that its schematic is simulated."""
    lines = text.splitlines()
    blocks, start = [], None
    for index, line in enumerate(lines):
        if line.strip().startswith("["):
            if start is not None:
                blocks.append((start, index))
            start = index if line.strip() == "[[cell]]" else None
    if start is not None:
        blocks.append((start, len(lines)))

    drop = []
    for first, last in blocks:
        entry = tomllib.loads("\n".join(lines[first:last]))["cell"][0]
        if entry.get("name") == name:
            while first > 0 and lines[first - 1].lstrip().startswith("#"):
                first -= 1
            drop.append((first, last))
    if not drop:
        raise TrackingError(f"the configuration has no [[cell]] entry for {name}")
    for first, last in reversed(drop):
        del lines[first:last]
    patched = "\n".join(lines) + "\n"

    # Check that nothing else changed
    before, after = tomllib.loads(text), tomllib.loads(patched)
    before["cell"] = [entry for entry in before.get("cell", []) if entry.get("name") != name]
    if not before["cell"]:
        del before["cell"]
    if before != after:
        raise TrackingError(f"dropping the [[cell]] entry of {name} changed more of the configuration")
    return patched


def prune_deck(text, nodes):
    """Deck text without the lines that read a removed node of the core."""
    kept, dropped = [], []
    for line in text.splitlines():
        used = {node.lower() for node in CORE_NODE.findall(line)}
        (dropped if used & nodes else kept).append(line)
    return "\n".join(kept) + "\n", dropped


def core_nodes_read(text):
    return {node.lower() for node in CORE_NODE.findall(text)}


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


def make_copy(name):
    target = WORK / name
    if target.exists():
        shutil.rmtree(target)

    def skipped(folder, names):
        top = {".git", "build", "doc"} if Path(folder) == ROOT else set()
        return [entry for entry in names if entry in top or entry in ("__pycache__", ".pytest_cache")]

    shutil.copytree(ROOT, target, ignore=skipped, symlinks=True)
    return target


def layout_of(config_text, name=CELL):
    for entry in tomllib.loads(config_text).get("cell", []):
        if entry.get("name") == name and entry.get("layout"):
            return entry["layout"]
    raise TrackingError(f"{CONFIG} gives {name} no layout key, so the product's core would not be extracted")


# Runs


class Progress:
    """One printed line per run as it finishes."""

    def __init__(self):
        self.lock = threading.Lock()

    def say(self, text):
        with self.lock:
            print(f"tracking: {text}", flush=True)


def post_figures(path):
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match:
            figures[match[1]] = match[2]
    return figures


def run_line(network, point, outcome):
    if outcome.reason and all(value is None for value in outcome.figures.values()):
        return f"{network} {point}: failed, {outcome.reason}"
    figures = outcome.figures
    text = (f"{network} {point}: {number(figures.get('atten_db'), 2)} dB, in-phase "
            f"{number(figures.get('inphase_ppm'), 1)} ppm, quadrature {number(figures.get('quadrature_ppm'), 1)} ppm")
    return text + (f" ({outcome.reason})" if outcome.reason else "")


@dataclass
class Call:
    network: str
    command: str
    folder: Path
    status: int = 0
    text: str = ""
    seconds: float = 0.0
    runs: dict = field(default_factory=dict)


def simulate(copy, network, arguments, out, jobs, progress, log):
    """One signoff sim call in a copy, with a line printed for each run as its post finishes."""
    command = ["signoff", "sim", CONFIG, BENCH_NAME, *arguments, "-j", str(jobs), "--out", out]
    call = Call(network, f"cd {copy.relative_to(ROOT)} && {' '.join(command)}", copy / out)
    announced, finished = set(), threading.Event()

    # Watch the run folders for finished posts
    def watch():
        while not finished.wait(5):
            for post in sorted((call.folder / "spec" / BENCH_NAME).glob("*/post.log")):
                folder = post.parent.name
                if folder in announced:
                    continue
                figures = post_figures(post)
                if all(name in figures for name in FIGURES):
                    announced.add(folder)
                    values = {name: float(figures[name]) for name in FIGURES}
                    progress.say(run_line(network, point_of(folder), Outcome(values)))

    watcher = threading.Thread(target=watch, daemon=True)
    start = time.time()
    watcher.start()
    result = subprocess.run(command, cwd=copy, capture_output=True, text=True)
    finished.set()
    watcher.join()
    call.seconds = time.time() - start
    call.status = result.returncode
    call.text = result.stdout + result.stderr
    log.write_text(f"$ {call.command}\n{call.text}")

    # Announce the runs that the watcher missed, failed ones among them
    try:
        call.runs = read_runs(call.text)
    except TrackingError as error:
        call.runs = {}
        progress.say(f"{network}: {error} (status {call.status}, log {log.relative_to(ROOT)})")
    for point, outcome in call.runs.items():
        if folder_name(point) not in announced:
            progress.say(run_line(network, point, outcome_of(call.runs, point)))
    return call


def folder_name(point):
    return re.sub(r"[^\w.+-]", "_", point)


def point_of(folder):
    """Point of a run folder as signoff prints it (tt_temp_-40.0 is tt temp=-40.0)."""
    return re.sub(r"_(\w+?)_(?=[-+\d])", r" \1=", folder)


def last_line(text):
    lines = [line for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def collect(call, conditions, expect_schematic):
    """Outcome of each condition of a call, voided where the deck's temperature or core view is wrong."""
    cells = schematic_cells(call.text) if SCHEMATIC.search(call.text) else None
    if cells is not None and (CELL in cells) != expect_schematic:
        view = "schematic" if CELL in cells else "extracted"
        raise TrackingError(f"{call.network}: signoff simulated the {view} {CELL}, which this network must not use")
    results = {}
    for condition in conditions:
        outcome = outcome_of(call.runs, condition.point, last_line(call.text))
        deck = call.folder / "spec" / BENCH_NAME / folder_name(condition.point) / "run.sp"
        if any(value is not None for value in outcome.figures.values()):
            try:
                temperature = deck_temperature(deck.read_text())
            except (OSError, TrackingError) as error:
                outcome = Outcome({name: None for name in FIGURES}, f"temperature not confirmed: {error}")
            else:
                if temperature != condition.temp:
                    outcome = Outcome({name: None for name in FIGURES},
                                      f"the deck ran at {temperature:g} C, not {condition.temp:g} C")
        results[condition.label] = outcome
    return results


def conditions_of(limits):
    corners = {corner["name"]: corner for corner in limits["corner"]}
    typical = corners["tt"]
    found = [Condition(f"tt {temperature:g} C", f"tt temp={temperature}", typical["process"], typical["vdd"], temperature)
             for temperature in TEMPERATURES]
    for name in PROCESS_CORNERS:
        corner = corners[name]
        process = corner["process"] + "".join(f", {corner[key]} {key}" for key in ("res", "cap", "hbt") if key in corner)
        found.append(Condition(name, name, process, corner["vdd"], float(corner["temp"])))
    return found


def row_limits(limits):
    rows = [spec for spec in limits["spec"] if spec.get("figure") == f"{BENCH_NAME}.atten_db"]
    binding = [spec["min"] for spec in rows if not spec.get("stretch")]
    stretch = [spec["min"] for spec in rows if spec.get("stretch")]
    if not binding or not stretch:
        raise TrackingError(f"{LIMITS} has no binding and stretch row on {BENCH_NAME}.atten_db")
    return max(binding), max(stretch)


def network_calls(copy, network, progress, logs, jobs):
    """The five conditions of one network, in two calls of signoff sim."""
    temperatures = ",".join(f"{value:g}" for value in TEMPERATURES)
    calls = [simulate(copy, network, ["--corner", "tt", "--at", f"temp={temperatures}"], "build/signoff/temperature",
                      jobs, progress, logs / f"{network}_temperature.log")]
    calls.append(simulate(copy, network, ["--corner", ",".join(PROCESS_CORNERS)], "build/signoff/process",
                          jobs, progress, logs / f"{network}_process.log"))
    return calls


# Record


def plot(conditions, networks, row_db, stretch_db, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    labels = [condition.label for condition in conditions]
    positions = range(len(labels))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 4.6), dpi=100, sharex=True)
    for index, ((name, results), marker, color) in enumerate(zip(networks, ("o", "s"), ("tab:blue", "tab:orange"))):
        for axis, key in ((upper, "inphase_ppm"), (lower, "atten_db")):
            values = [results[label].figures.get(key) for label in labels]
            axis.plot(positions, [math.nan if value is None else value for value in values], marker=marker,
                      markersize=4, linewidth=1.0, color=color, label=name)
            for position, value in zip(positions, values):
                if value is None:
                    axis.annotate(f"{name.split(',')[0]}: no figure", (position, 0.45 - 0.1 * index),
                                  xycoords=("data", "axes fraction"), fontsize=6, ha="center", color=color)
    upper.axhline(0, color="grey", linewidth=0.6)
    upper.set_ylabel("in-phase part (ppm)", fontsize=8)
    lower.axhline(row_db, color="tab:red", linewidth=0.8, label=f"row, {row_db:g} dB")
    lower.axhline(stretch_db, color="tab:red", linewidth=0.8, linestyle="--", label=f"stretch, {stretch_db:g} dB")
    lower.set_ylabel("attenuation (dB)", fontsize=8)
    lower.set_xticks(list(positions), labels, fontsize=7)
    upper.set_title("whole-IP feedthrough at 47 MHz, make tracking (ngspice)", fontsize=9)
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    upper.legend(fontsize=7)
    rows = [line for line in lower.get_lines() if line.get_label().startswith(("row", "stretch"))]
    lower.legend(rows, [line.get_label() for line in rows], fontsize=7, loc="best")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def write_record(record):
    conditions, limits = record["conditions"], record["limits"]
    row_db, stretch_db = limits
    width = record["width"]
    lines = ["# make tracking", "",
             "Written by `scripts/tracking.py` (`make tracking`) from the runs below. Each command ran from "
             "the root of its own copy of the project under `build/tracking/`.", "", "```"]
    lines += [call.command for call in record["calls"]]
    lines += ["```", "", f"The runs took {record['seconds']:.0f} s of wall time, at most two ngspice runs at once.", ""]

    lines += ["The whole IP's feedthrough bench (1 Vpp differential at 47 MHz) ran for two cancellation networks, "
              "each under the five conditions below. The replica strings are the product's network, simulated "
              "on the extracted core. The fixed network replaces every replica instance of th_core with one "
              "cap_cmim per side, from the opposite side's node A to the hold node (XCFP from AN to HP, XCFN from "
              "AP to HN), on the schematic core. It exists only as a patch in `build/tracking/fixed`, and its size "
              "nulls the in-phase part of the residual at tt and 27 C.", ""]

    lines += ["## Networks", "", "| network | cancellation | th_core | copy |", "|---|---|---|---|"]
    lines.append(f"| replica strings | {record['replicas']} replica instances of `{CORE_CELL}` "
                 f"(sha256 {record['cell_digest']}) | extracted from `{record['layout']}` (sha256 "
                 f"{record['layout_digest']}) | `build/tracking/strings` |")
    sized = f"w = l = {width:.3f} um" if width is not None else "no size found"
    lines.append(f"| fixed cap_cmim | one cap_cmim per side, {sized} | schematic, with the replicas removed | "
                 f"`build/tracking/fixed` |")
    lines += ["", "In the fixed copy, `benches/probes.inc` was written again by `scripts/probes.py`, and "
              f"{len(record['pruned'])} lines of `{DECK}` that read removed replica nodes were dropped.", ""]

    lines += ["## Null search", "",
              "The fixed capacitor was sized at tt and 27 C on a 0.005 um grid, by secant steps on the "
              "sign of the in-phase part.", "",
              "| run | w = l (um) | attenuation (dB) | in-phase (ppm) | quadrature (ppm) | run folder |",
              "|---|---|---|---|---|---|"]
    for index, (step_width, outcome, folder) in enumerate(record["search"], 1):
        figures = outcome.figures
        lines.append(f"| {index} | {step_width:.3f} | {number(figures['atten_db'], 2)} | "
                     f"{number(figures['inphase_ppm'], 1)} | {number(figures['quadrature_ppm'], 1)} | `{folder}` |")
    lines.append("")
    if width is None:
        lines += ["No run of the search gave an in-phase part, so the fixed network was not run under the "
                  "five conditions.", ""]
    else:
        lines += [f"The fixed network ran at w = l = {width:.3f} um, the search's run with the smallest in-phase "
                  "part.", ""]

    lines += ["## Feedthrough under each condition", "",
              f"The specification's feedthrough row asks for at least {row_db:g} dB at every corner, and its "
              f"stretch row for {stretch_db:g} dB.", ""]
    for title, key in (("Replica strings, extracted core", "strings"),
                       (f"Fixed cap_cmim, w = l = {width:.3f} um, schematic core" if width is not None
                        else "Fixed cap_cmim, schematic core", "fixed")):
        lines += [f"### {title}", ""]
        results = record["results"].get(key)
        if results is None:
            lines += ["Not run, because the null search gave no size.", ""]
            continue
        lines += condition_table(conditions, results) + ["", summary_text(results), ""]
        lines.append(f"Run folders: `{record['folders'][key]}`.")
        lines.append("")

    lines += ["## Failed runs", ""]
    failures = record["failures"]
    lines += [f"- {text}" for text in failures] if failures else ["Every run gave all three figures."]
    lines += ["", "![in-phase part and attenuation of both networks](../plots/tracking.png)", ""]
    RESULT.parent.mkdir(parents=True, exist_ok=True)
    RESULT.write_text("\n".join(lines) + "\n")


# Whole run


def search_null(copy, original, condition, progress, logs):
    """Size the fixed capacitor at tt and 27 C, one run at a time."""
    points, search, calls = [], [], []
    width = next_width(points)
    while width is not None and len(search) < NULL_RUNS:
        core = copy / CORE_CELL
        core.write_text(patch_core(original, width)[0])
        check_core(core, width)
        out = f"build/signoff/null_{len(search) + 1}"
        call = simulate(copy, f"fixed w={width:.3f}", ["--corner", "tt"], out, 1, progress,
                        logs / f"null_{len(search) + 1}.log")
        calls.append(call)
        outcome = collect(call, [condition], True)[condition.label]
        search.append((width, outcome, f"build/tracking/fixed/{out}"))
        if outcome.figures["inphase_ppm"] is None:
            break
        points.append((width, outcome.figures["inphase_ppm"]))
        width = next_width(points)
    return best_width(points), search, calls


def prepare_fixed(copy):
    original = (ROOT / CORE_CELL).read_text()
    _, removed, gone = patch_core(original, WIDTH_START)
    (copy / CONFIG).write_text(drop_cell((ROOT / CONFIG).read_text()))

    # Drop the deck's reads of removed nodes, then probe the patched cells
    deck, pruned = prune_deck((ROOT / DECK).read_text(), gone)
    (copy / DECK).write_text(deck)
    (copy / CORE_CELL).write_text(patch_core(original, WIDTH_START)[0])
    check_core(copy / CORE_CELL, WIDTH_START)
    result = subprocess.run([sys.executable, "scripts/probes.py"], cwd=copy, capture_output=True, text=True)
    if result.returncode != 0:
        raise TrackingError(f"scripts/probes.py failed in the fixed copy: {result.stdout}{result.stderr}")

    # Refuse a bench that still reads a removed node
    for path in [copy / DECK, *sorted((copy / "benches").glob("*.inc"))]:
        left = core_nodes_read(path.read_text()) & gone
        if left:
            raise TrackingError(f"{path.relative_to(ROOT)} still reads removed nodes: {', '.join(sorted(left)[:5])}")
    return original, removed, pruned


def main():
    parser = argparse.ArgumentParser(description="Whole-IP feedthrough of the replica strings and of a fixed "
                                     "cap_cmim over temperature and process, recorded in doc/results/tracking.md")
    parser.parse_args()
    started = time.time()
    progress = Progress()
    limits = tomllib.loads((ROOT / LIMITS).read_text())
    conditions = conditions_of(limits)
    row = row_limits(limits)
    config_text = (ROOT / CONFIG).read_text()
    layout = layout_of(config_text)
    if not (ROOT / layout).is_file():
        raise TrackingError(f"{layout} is missing; make layout draws it")

    # Copies of the project
    logs = WORK / "logs"
    if logs.exists():
        shutil.rmtree(logs)
    logs.mkdir(parents=True)
    strings = make_copy("strings")
    (strings / layout).parent.mkdir(parents=True, exist_ok=True)
    shutil.copy2(ROOT / layout, strings / layout)
    fixed = make_copy("fixed")
    original, removed, pruned = prepare_fixed(fixed)
    progress.say(f"fixed copy: {len(removed)} replica instances removed, {len(pruned)} deck lines dropped")

    # Product's network beside the null search, one ngspice run each
    product = {}
    thread = threading.Thread(target=lambda: product.update(calls=network_calls(strings, "strings", progress, logs, 1)))
    thread.start()
    try:
        typical = next(condition for condition in conditions if condition.temp == 27.0)
        search_condition = Condition("tt 27 C", "tt", typical.process, typical.vdd, typical.temp)
        width, search, null_calls = search_null(fixed, original, search_condition, progress, logs)
    finally:
        thread.join()
    progress.say("null search: " + (f"w = l = {width:.3f} um" if width is not None else "no size found"))

    # Fixed network at the null, two runs at once
    fixed_calls = []
    if width is not None:
        (fixed / CORE_CELL).write_text(patch_core(original, width)[0])
        check_core(fixed / CORE_CELL, width)
        fixed_calls = network_calls(fixed, "fixed", progress, logs, 2)

    # Outcomes, with every failure kept
    results, folders, failures = {}, {}, []
    for key, calls, schematic in (("strings", product.get("calls", []), False), ("fixed", fixed_calls, True)):
        if not calls:
            continue
        results[key] = {}
        for call, chosen in zip(calls, (conditions[:len(TEMPERATURES)], conditions[len(TEMPERATURES):])):
            results[key].update(collect(call, chosen, schematic))
        folders[key] = "`, `".join(str(call.folder.relative_to(ROOT)) for call in calls)
        failures += [f"{key}, {label}: {outcome.reason}" for label, outcome in results[key].items() if outcome.reason]
    if "strings" not in results:
        failures.append("strings: the product's network did not run")
    failures += [f"null search, w = l = {step:.3f} um: {outcome.reason}" for step, outcome, _ in search if outcome.reason]

    record = {"conditions": conditions, "limits": row, "width": width, "search": search, "results": results,
              "folders": folders, "failures": failures, "pruned": pruned, "replicas": len(removed),
              "layout": layout, "layout_digest": digest(ROOT / layout), "cell_digest": digest(ROOT / CORE_CELL),
              "calls": product.get("calls", []) + null_calls + fixed_calls, "seconds": time.time() - started}
    write_record(record)
    networks = [("replica strings, extracted core", results["strings"])] if "strings" in results else []
    if "fixed" in results:
        networks.append((f"fixed cap_cmim {width:.3f} um, schematic core", results["fixed"]))
    plot(conditions, networks, *row, PLOT)
    progress.say(f"wrote {RESULT} and {PLOT} in {record['seconds']:.0f} s")
    for text in failures:
        progress.say(f"failed: {text}")
    return 1 if failures or width is None else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TrackingError as error:
        sys.exit(f"tracking: {error}")
