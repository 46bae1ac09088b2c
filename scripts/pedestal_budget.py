#!/usr/bin/env python3
# Pedestal mismatch budget

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from datasheet import SAMPLE_FOLDER, pedestal_samples, statistics  # noqa: E402
from shroudhold.errors import MeasurementError, report  # noqa: E402
from shroudhold.table import printed_runs  # noqa: E402

CONFIG = Path("signoff/shroudhold.toml")
CELLS = Path("cells")
OUT = Path("build/budget")
MC_RUN = Path("build/signoff/shroudhold.sim.pedestal/spec")
MC_RECORD = Path("doc/results/mc.md")
CORNER = "tt"
PARALLEL = 3
SCHEMATIC_LINE = re.compile(r'^schematic = "cells/\{cell\}\.spice"$', re.MULTILINE)
MC_LINE = re.compile(rf"^- pedestal {CORNER} mismatch: .*?ped_mv=\S+?\(sigma ([^)]+)\)", re.MULTILINE)
# The row names its worst corner, which may be another than CORNER; the count is the same at each
MC_COUNT = re.compile(r"\| \w+, 3sigma of (\d+) samples \|")
MC_NETLISTS = re.compile(r"^- Not a sign-off\. Schematic of (.*?);", re.MULTILINE)

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
HBT = "sg13g2_hbt_mod_mismatch.lib"
MOS_SIGMAS = "sg13g2_moshv_mismatch.lib"
MOS_NOMINAL = "sg13g2_moshv_mod.lib"
MOS_MISMATCH = "sg13g2_moshv_mod_mismatch.lib"
MOS_CARD = "sg13g2_moshv_parm.lib"
RESISTORS = "resistors_mod_mismatch.lib"


@dataclass
class Group:
    name: str
    label: str
    cell: str
    instances: tuple
    device: str
    count: int
    parameter: str = "vth"

    @property
    def sigmas(self):
        # Moving k units by one sigma each moves their sum by sqrt(k) sigmas of its own spread
        return math.sqrt(len(self.instances))


GROUPS = (
    Group("q5", "Q5 unit (XQ5P_1)", "th_core", ("XQ5P_1",), "npn13G2", 8),
    Group("q7", "Q7 unit (XQ7P_1)", "th_core", ("XQ7P_1",), "npn13G2v", 4),
    Group("q6", "Q6 of one side (XQ6P)", "th_core", ("XQ6P",), "sg13_hv_nmos", 2),
    Group("q6_length", "Q6 of one side (XQ6P)", "th_core", ("XQ6P",), "sg13_hv_nmos", 2, "length"),
    Group("rb", "R_B of one side (XRBP)", "th_core", ("XRBP",), "rppd", 2),
    Group("follower", "output follower (XQOP1-8)", "th_outbuf", tuple(f"XQOP{n}" for n in range(1, 9)), "npn13G2", 2),
    Group("replica", "replica junction (XR1P1)", "th_core", ("XR1P1",), "npn13G2", 80),
)


def say(text):
    print(f"pedestal-budget: {text}", flush=True)


# Kit text


def kit_text(name):
    path = MODELS / name
    if not path.is_file():
        raise MeasurementError(f"{path}: no such model file")
    return path.read_text(errors="replace")


def subcircuit(text, name, source):
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise MeasurementError(f"{source}: no .subckt {name}")
    return match[0]


def replace_once(text, pattern, replacement, what):
    result, count = re.subn(pattern, replacement, text)
    if count != 1:
        raise MeasurementError(f"{what}: expected one match of {pattern!r}, found {count}")
    return result


def rename(block, old, new):
    block = re.sub(rf"(?i)^(\.subckt\s+){re.escape(old)}\b", rf"\g<1>{new}", block, count=1, flags=re.MULTILINE)
    return re.sub(rf"(?i)^(\.ends\s+){re.escape(old)}\b", rf"\g<1>{new}", block, count=1, flags=re.MULTILINE)


def local_name(device):
    # signoff takes any name that starts like a kit device for the kit's own, so the copies avoid those prefixes
    return "budget_" + device.lower().replace("npn13g2", "bipolar").replace("sg13_", "")


def values_of(line):
    return {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line)}


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)", text.strip("'{}").lower())
    if not match:
        raise MeasurementError(f"{text!r} is not a number")
    scale = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18, "": 1}
    return float(match[1]) * scale[match[2]]


# Bipolar area, +1 sigma


def bipolar_copy(device):
    block = subcircuit(kit_text(HBT), device, HBT)

    # Take the area sigma from qarea = agauss(1, sigma, ...), the same for every Nx
    match = re.search(r"(?m)^\.param\s+qarea\s*=\s*'agauss\(\s*1\s*,\s*([^,\s]+)\s*,", block)
    if not match:
        raise MeasurementError(f"{HBT}: {device} draws no qarea")
    sigma = float(match[1])

    name = local_name(device)
    block = replace_once(block, r"(?m)^\.param\s+qarea\s*=.*$", f".param qarea={1 + sigma:.6g}", f"{HBT} {device}")
    block = re.sub(rf"\b{device}_NX_vbic\b", f"{name}_vbic", block)
    return rename(block, device, name), f"area +{sigma:.0%}"


# MOS threshold, +1 sigma


def mos_copy(instance_line, parameter="vth"):
    device = "sg13_hv_nmos"
    values = values_of(instance_line)
    width, length = number(values["w"]), number(values["l"])
    multiplier = number(values.get("m", "1"))
    fingers = int(number(values.get("ng", "1")))
    if fingers % 2:
        raise MeasurementError(f"{instance_line}: the copy takes the kit's even-finger branch, but ng={fingers}")

    # Scale sg13g2_hv_nmos_delvto_mm by 1/sqrt(m*l*w*1e12) as the mismatch corner's delvto does
    mismatch = subcircuit(kit_text(MOS_MISMATCH), device, MOS_MISMATCH)
    if "sg13g2_hv_nmos_delvto_mm/sqrt(m*l*w*1e12)" not in mismatch.replace(" ", ""):
        raise MeasurementError(f"{MOS_MISMATCH}: {device} no longer scales delvto as the budget assumes")
    match = re.search(r"(?m)^\.param\s+sg13g2_hv_nmos_delvto_mm\s*=\s*(\S+)", kit_text(MOS_SIGMAS))
    if not match:
        raise MeasurementError(f"{MOS_SIGMAS}: no sg13g2_hv_nmos_delvto_mm")
    sigma = float(match[1]) / math.sqrt(multiplier * length * width * 1e12)
    if parameter == "length":
        match = re.search(r"(?m)^\.param\s+sg13g2_hv_nmos_dl_mm\s*=\s*(\S+)", kit_text(MOS_SIGMAS))
        if not match:
            raise MeasurementError(f"{MOS_SIGMAS}: no sg13g2_hv_nmos_dl_mm")
        step = float(match[1])

    # Take the nominal subcircuit's rfmode=0, even-finger instance, the second of its list
    nominal = subcircuit(kit_text(MOS_NOMINAL), device, MOS_NOMINAL)
    head = re.match(r"(?s)\.subckt[^\n]*(?:\n\+[^\n]*)*", nominal)[0]
    instances = re.findall(rf"(?m)^\s*N{device}\b[^\n]*(?:\n\s*\+[^\n]*)*", nominal)
    if len(instances) < 2 or not re.search(r"\ssg13g2_hv_nmos_psp\s", instances[1]):
        raise MeasurementError(f"{MOS_NOMINAL}: {device} has no plain even-finger instance where expected")
    # Draw the whole instance at one sigma of length, which the kit gives each instance whatever its ng
    if parameter == "length":
        body = replace_once(instances[1], r"(?m)^(\s*\+\s*)l=l\s*$", rf"\g<1>l='l+{step:.6g}'", f"{MOS_NOMINAL} {device}")
        label = f"L +{step * 1e9:.3g} nm"
    else:
        body = replace_once(instances[1], r"delvto\s*=\s*0\b", f"delvto={sigma:.6g}", f"{MOS_NOMINAL} {device}")
        label = f"Vth +{sigma * 1e3:.2f} mV"

    # Inline the model card, because signoff leaves out the kit's .include lines
    card = re.search(r"(?ms)^\.model\s+sg13g2_hv_nmos_psp\s.*?(?=^\s*$|^\.model)", kit_text(MOS_CARD))
    if not card:
        raise MeasurementError(f"{MOS_CARD}: no .model sg13g2_hv_nmos_psp")

    name = local_name(device)
    model = f"{name}_psp"
    text = "\n".join([
        rename(head, device, name),
        re.sub(r"\bsg13g2_hv_nmos_psp\b", model, card[0].rstrip()),
        re.sub(r"\bsg13g2_hv_nmos_psp\b", model, body.strip()),
        f".ends {name}",
    ])
    return text, label


# Resistor value, +1 sigma


def resistor_sigmas(width, length, offset, xw, xl, smm_rsh, smm_w, smm_l):
    # r3_cmc with sw_mman=1 and sw_mmgeo=0 moves rsh, w and l by nsmm times their smm over the drawn size
    drawn_w, drawn_l = (width + offset) * 1e6, length * 1e6
    effective_w, effective_l = drawn_w + xw, drawn_l + xl
    sheet = math.exp(0.01 * smm_rsh / math.sqrt(drawn_l * drawn_w)) - 1
    narrow = -(smm_w / math.sqrt(drawn_l)) / effective_w
    long = (smm_l / math.sqrt(drawn_w)) / effective_l
    return sheet, narrow, long


def resistor_copy(instance_line):
    device = "rppd"
    values = values_of(instance_line)
    if "b" in values:
        raise MeasurementError(f"{instance_line}: the copy assumes an unbent rppd")
    width, length = number(values["w"]), number(values["l"])
    block = subcircuit(kit_text(RESISTORS), device, RESISTORS)

    # Take smm_rsh, smm_w and smm_l of res_rppd, with the width offset of weff and the model's xw and xl
    model = values_of(block[block.lower().index(".model"):])
    if "sw_mmgeo" in model or not re.search(r"(?m)^\+\s*sw_mman\s*=\s*1\b", block):
        raise MeasurementError(f"{RESISTORS}: rppd's mismatch switches are not as the budget assumes")
    offset = re.search(r"(?m)^\+\s*weff\s*=\s*w\s*\+\s*(\S+)", block)
    if not offset:
        raise MeasurementError(f"{RESISTORS}: rppd has no weff=w+offset")
    parts = resistor_sigmas(width, length, number(offset[1]), number(model.get("xw", "0")), number(model.get("xl", "0")),
                            number(model["smm_rsh"]), number(model["smm_w"]), number(model["smm_l"]))
    sigma = math.sqrt(sum(part * part for part in parts))

    # Step along the gradient, so the three draws add up to one sigma of the body
    name = local_name(device)
    for key, part in zip(("rsh", "w", "l"), parts):
        block = replace_once(block, rf"(?m)^\+\s*nsmm_{key}\s*=.*$", f"+nsmm_{key}={part / sigma:.6g}", f"{RESISTORS} rppd")
    block = re.sub(r"\bres_rppd\b", f"{name}_r3", block)
    return rename(block, device, name), f"R body +{sigma:.2%}"


# Perturbed cells


def instance_line(text, instance, source):
    lines = [line for line in text.splitlines() if line.split()[:1] == [instance]]
    if len(lines) != 1:
        raise MeasurementError(f"{source}: {len(lines)} lines of {instance}")
    return lines[0]


def perturb(group):
    source = CELLS / f"{group.cell}.spice"
    text = source.read_text()
    first = instance_line(text, group.instances[0], source)
    if group.device in ("npn13G2", "npn13G2v"):
        copy, step = bipolar_copy(group.device)
    elif group.device == "sg13_hv_nmos":
        copy, step = mos_copy(first, group.parameter)
    elif group.device == "rppd":
        copy, step = resistor_copy(first)
    else:
        raise MeasurementError(f"no copy of {group.device}")

    name = local_name(group.device)
    for instance in group.instances:
        line = instance_line(text, instance, source)
        words = line.split()
        if group.device not in words:
            raise MeasurementError(f"{source}: {instance} is not a {group.device}")
        words[words.index(group.device)] = name
        text = text.replace(line + "\n", " ".join(words) + "\n", 1)
    return text.rstrip("\n") + f"\n\n* {group.device} with {step}\n{copy}\n", step


def prepare(name, changed, out):
    folder = out / name / "cells"
    folder.mkdir(parents=True, exist_ok=True)
    for source in sorted(CELLS.glob("*.spice")):
        (folder / source.name).write_text(changed.get(source.stem, source.read_text()))

    config = CONFIG.read_text()
    config = replace_once(config, SCHEMATIC_LINE, f'schematic = "{folder.as_posix()}/{{cell}}.spice"', str(CONFIG))
    path = out / f"{name}.toml"
    path.write_text(config)
    return path


# Runs


def parse_printed(text):
    lines = [figures for _, _, figures in printed_runs(text, "pedestal", CORNER)]
    if len(lines) != 1:
        raise MeasurementError(f"{len(lines)} lines of 'pedestal {CORNER}:' in the output")
    figures = re.findall(r"(\w+)=([^,\s]+)", lines[0])
    found = [value for name, value in figures if name == "ped_mv"]
    if len(found) != 1:
        raise MeasurementError(f"ped_mv given {len(found)} times in {lines[0]!r}")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasurementError(f"ped_mv is {found[0]!r}, not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"ped_mv is {found[0]}")
    return value


def simulate(name, config, out):
    log = out / f"{name}.log"
    command = ["signoff", "sim", str(config), "pedestal", "--corner", CORNER, "--schematic", "--samples", "0",
               "--out", str(out / f"run_{name}"), "-j", "1"]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    say(f"{name}: started")
    with log.open("w") as handle:
        try:
            status = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT, env=environment).returncode
        except OSError as error:
            raise MeasurementError(f"{name}: cannot start signoff ({error})") from None
    seconds = time.monotonic() - start
    text = log.read_text(errors="replace")
    if status != 0:
        raise MeasurementError(f"{name}: signoff exited with status {status}, see {log}")
    try:
        value = parse_printed(text)
    except MeasurementError as error:
        raise MeasurementError(f"{name}: {error}, see {log}") from None
    say(f"{name}: ped_mv = {value:.5g} mV in {seconds:.0f} s")
    return value


def run_all(configs, out):
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {name: pool.submit(simulate, name, config, out) for name, config in configs.items()}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except MeasurementError as error:
                failures.append(str(error))
    if failures:
        raise MeasurementError("; ".join(failures))
    return results


# Budget


def shares(rows):
    out = []
    for shift, sigmas, count in rows:
        if sigmas <= 0 or count < 1:
            raise MeasurementError(f"a perturbation of {sigmas} sigma over {count} instances")
        out.append(abs(shift / sigmas) * math.sqrt(count))
    return out, math.sqrt(sum(share * share for share in out))


def measured_sigma(run=MC_RUN, record=MC_RECORD):
    # Read the last make mc run, or else its record
    if (run / "pedestal").is_dir():
        numbers = [int(match[2]) for entry in (run / "pedestal").iterdir()
                   if (match := SAMPLE_FOLDER.match(entry.name)) and match[1] == CORNER]
        if numbers:
            _, sigma = statistics(pedestal_samples(run, CORNER, max(numbers)))
            netlists = run.parent / "netlists"
            if (netlists / "th_core.schematic.spice").is_file():
                core = "schematic core"
            elif (netlists / "th_core.spice").is_file():
                core = "extracted core"
            else:
                core = "core netlist not found"
            return sigma, max(numbers), f"run folder {run} ({core})"
    text = record.read_text() if record.is_file() else ""
    sigma, count, netlists = MC_LINE.search(text), MC_COUNT.search(text), MC_NETLISTS.search(text)
    if not sigma or not count:
        raise MeasurementError(f"no {CORNER} pedestal sigma in {run} or {record}")
    core = "core netlist not stated" if not netlists else (
        "schematic core" if "th_core" in netlists[1] else "extracted core")
    return float(sigma[1]), int(count[1]), f"record {record} ({core})"


def table(groups, steps, shifts):
    rows = [(shifts[group.name], group.sigmas, group.count) for group in groups]
    share_list, total = shares(rows)
    header = ("Group", "Step per instance", "Shift (mV)", "Sigmas", "Per sigma (mV)", "Instances", "Share (mV)")
    body = [
        (group.label, steps[group.name], f"{shift:+.4f}", f"{sigmas:.2f}", f"{shift / sigmas:+.4f}", str(count), f"{share:.4f}")
        for group, (shift, sigmas, count), share in zip(groups, rows, share_list)
    ]
    widths = [max(len(row[column]) for row in (header, *body)) for column in range(len(header))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in (header, *body)]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return lines, total


def main():
    parser = argparse.ArgumentParser(description="Pedestal shift of each device group at one kit mismatch sigma, against the last mismatch run.")
    parser.add_argument("--group", action="append", choices=[group.name for group in GROUPS], help="only these groups (default all)")
    parser.add_argument("--out", type=Path, default=OUT, help=f"folder of the cells, configurations and runs (default {OUT})")
    args = parser.parse_args()
    os.chdir(ROOT)
    out = args.out
    groups = [group for group in GROUPS if not args.group or group.name in args.group]

    def action():
        # Write the perturbed cells and their configurations
        out.mkdir(parents=True, exist_ok=True)
        configs, steps = {"nominal": prepare("nominal", {}, out)}, {}
        for group in groups:
            text, steps[group.name] = perturb(group)
            configs[group.name] = prepare(group.name, {group.cell: text}, out)
            say(f"{group.name}: {group.label}, {steps[group.name]} on {len(group.instances)} instance(s)")

        # Simulate at most three at once
        say(f"{len(configs)} runs of pedestal at {CORNER} on the schematic core, {PARALLEL} at a time, logs in {out}")
        values = run_all(configs, out)
        shifts = {group.name: values[group.name] - values["nominal"] for group in groups}

        # Print the budget
        lines, total = table(groups, steps, shifts)
        sigma, count, source = measured_sigma()
        print()
        print(f"Pedestal budget at {CORNER}, schematic core (runs in {out}/run_*, nominal ped_mv = {values['nominal']:.5g} mV)")
        print()
        print("\n".join(lines))
        print()
        print(f"Root sum of squares of the shares: {total:.3f} mV")
        if any(group.parameter == "length" for group in groups):
            print("  Q6 is one ng=8 instance here; the extracted core has eight single-finger devices, each with")
            print("  its own length draw, which divides Q6's length share by sqrt(8) there")
        print(f"Measured sigma of the last make mc run, {count} samples at {CORNER}: {sigma:.3f} mV")
        print(f"  read from its {source}, not rerun")

    return report("pedestal-budget", action)


if __name__ == "__main__":
    sys.exit(main())
