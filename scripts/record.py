#!/usr/bin/env python3
# Record a sweep's results

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from datasheet import (  # noqa: E402
    FEEDTHROUGH_MARK_DB,
    core_netlist,
    feedthrough_sample,
    feedthrough_spread,
    mismatch_row,
    sample_folders,
)
from shroudhold.errors import MeasurementError  # noqa: E402
from shroudhold.table import printed_runs  # noqa: E402

ROW = re.compile(r"^(?:row \S+, .*|\S+ \S+ mismatch: .*|SIGNOFF \S+.*|Not a sign-off\..*)$", re.MULTILINE)
FIGURE = re.compile(r"(\w+)=(\S+)")
# blocks with a layout, in the order of the signal path
DRAWN = ("th_inbuf", "th_core", "th_outbuf")

NETLISTS = re.compile(r"^Not a sign-off\. (?:Schematic of (.*?)|.*?); runs in (\S+)$", re.MULTILINE)
MISMATCH_LINE = re.compile(r"^feedthrough (\S+) mismatch: (.*)$", re.MULTILINE)
FAILED_RUNS = re.compile(r"^(\d+) of (\d+) runs failed: ")
ATTENUATION_RANGE = re.compile(r"(?:^|, )atten_db=(\S+?)\.\.(\S+?)\(sigma ([^)]+)\)")

# signoff prints the least value with 5 significant digits and sigma with 3
LEAST_AGREEMENT = 1e-4
SIGMA_AGREEMENT = 5e-3


def main():
    parser = argparse.ArgumentParser(description="Write a make target's table and rows into doc/results, or the crossings page into doc.")
    parser.add_argument("name", help="make target, names the results file; crossings writes doc/crossings.md")
    parser.add_argument("command", help="the command that made the run")
    parser.add_argument("log", type=Path, help="output of the command")
    parser.add_argument("status", type=int, help="exit status of the command")
    parser.add_argument("spec", type=Path, nargs="?", help="the run's spec folder, with table.md")
    parser.add_argument("--extra", type=Path, action="append", default=[], help="more markdown to append")
    parser.add_argument("--config", type=Path, default=Path("signoff/crossings/crossings.toml"), help="configuration of the crossings run")
    parser.add_argument("--out", type=Path, help="folder of the record (default doc/results, doc for crossings)")
    parser.add_argument("--feedthrough", nargs=4, metavar=("COMMAND", "LOG", "STATUS", "SPEC"),
                        help="mc only: the feedthrough mismatch run, as the first four arguments give the pedestal run")
    parser.add_argument("--mc-config", type=Path, default=Path("signoff/mismatch/feedthrough.toml"), help="configuration of the feedthrough mismatch run")
    parser.add_argument("--corners", default="tt,slow,fast", help="corners of the feedthrough mismatch run")
    parser.add_argument("--samples", type=int, help="samples at each corner (default: the configuration's row)")
    args = parser.parse_args()
    if args.name == "mc" and not args.feedthrough:
        parser.error("mc needs --feedthrough")
    if args.feedthrough and not args.feedthrough[2].lstrip("-").isdigit():
        parser.error(f"--feedthrough status '{args.feedthrough[2]}' is not an integer")

    # Gather what the run left
    text = args.log.read_text(errors="replace") if args.log.is_file() else ""
    if args.name == "crossings":
        lines, complete = crossings_page(args, text)
        out = args.out or Path("doc")
    else:
        lines, complete = results_page(args, text)
        out = args.out or Path("doc/results")
    if args.name == "mc":
        try:
            section, recorded = feedthrough_section(args)
        except MeasurementError as error:
            print(f"record: {error}", file=sys.stderr)
            return 1
        lines += section
        complete = complete and recorded

    # Write the record
    out.mkdir(parents=True, exist_ok=True)
    target = out / f"{args.name}.md"
    target.write_text("\n".join(lines))
    print(f"record: wrote {target}")
    if not complete:
        print(f"record: the run of make {args.name} is incomplete", file=sys.stderr)
        return 1
    return 0


def results_page(args, text):
    # signoff sim exits 1 when a row is missed, so the run counts as complete when its table
    # exists and every row was measured.
    table = args.spec / "table.md" if args.spec else None
    rows = ROW.findall(text)
    unmeasured = [row for row in rows if "not measured" in row]
    complete = table is not None and table.is_file() and not unmeasured
    lines = [f"# make {args.name}", "", "Written by `scripts/record.py` from this run:", "", "```", args.command, "```", ""]
    lines += [f"The command exited with status {args.status}."]
    if complete and args.status != 0:
        lines[-1] += " Every row was measured, so the status reports the missed rows listed below."
    lines.append("")
    if not complete:
        lines += incomplete(text)
    if table is not None and table.is_file():
        lines += ["## Rows", "", table.read_text().strip(), ""]
    if rows:
        lines += ["## Each row at each corner", ""] + [f"- {row}" for row in rows] + [""]
    for extra in args.extra:
        if not extra.is_file():
            print(f"record: {extra} is missing", file=sys.stderr)
            complete = False
            continue
        lines += [extra.read_text().strip(), ""]
    return lines, complete


def incomplete(text):
    lines = ["The run is incomplete. The end of its output follows.", "", "```"]
    return lines + (text.splitlines()[-40:] if text else ["(no output file)"]) + ["```", ""]


def feedthrough_section(args):
    command, log, status, spec = args.feedthrough
    log, status, spec = Path(log), int(status), Path(spec)
    text = log.read_text(errors="replace") if log.is_file() else ""
    row = mismatch_row(args.mc_config)
    count = args.samples or row["samples"]
    corners = [name.strip() for name in args.corners.split(",") if name.strip()]
    limit, mark = row["min"], FEEDTHROUGH_MARK_DB
    problems = []

    # Trust the run folder only after signoff's closing line, as for the crossings
    closing = NETLISTS.search(text)
    if not closing:
        problems.append("the log does not end with signoff's closing line")
    try:
        core = f"The run simulated the {core_netlist(spec)}"
    except MeasurementError as error:
        problems.append(str(error))
        core = "The core netlist is not known"
    schematics = re.sub(r" and \d+ more$", "", closing[1]).split(", ") if closing and closing[1] else []
    schematics = [name for name in schematics if name != "th_core"]
    if len(schematics) > 1:
        core += f", with {', '.join(schematics[:-1])} and {schematics[-1]} as schematics"
    elif schematics:
        core += f", with {schematics[0]} as a schematic"
    printed = dict(MISMATCH_LINE.findall(text))

    # Read every sample of each corner
    table, without, unread_corners = [], [], []
    for corner in corners:
        try:
            folders = sample_folders(spec / "feedthrough", corner, count) if closing else []
        except MeasurementError as error:
            problems.append(str(error))
            folders = []
        if not folders:
            table.append(f"| {corner} | {count} | not read |" + " |" * 9)
            unread_corners.append(corner)
            continue
        samples, unread = [], 0
        for number, folder in enumerate(folders, start=1):
            try:
                sample = feedthrough_sample(folder)
            except MeasurementError as error:
                without.append(f"- {corner} sample {number}: not read, {error}")
                unread += 1
                continue
            samples.append(sample)
            if sample.reasons:
                without.append(f"- {corner} sample {number}: {'; '.join(sample.reasons)} (`{sample.log}`)")
        if unread:
            problems.append(f"{unread} samples of {corner} were not read, as listed above")
        spread = feedthrough_spread(samples, limit, mark)
        print(f"record: {corner}, {spread.figures} of {count} feedthrough samples with a figure, {unread} not read")
        problems += disagreements(corner, printed.get(corner), spread, count, unread)
        worst = "none" if spread.worst is None else f"{spread.worst:.2f} (sample {spread.worst_sample})"
        cells = [
            corner, str(count), str(spread.figures), shown(spread.mean, 2), shown(spread.sigma, 2), worst,
            str(spread.under_limit), str(spread.under_mark), shown(spread.inphase[0], 1), shown(spread.inphase[1], 1),
            shown(spread.quadrature[0], 1), shown(spread.quadrature[1], 1),
        ]
        table.append("| " + " | ".join(cells) + " |")
    complete = not problems

    # Write the section
    lines = [
        "## Feedthrough under mismatch",
        "",
        "The whole IP's feedthrough testbench runs over mismatch samples with the same fixed seeds as the pedestal, under the "
        f"configuration `{args.mc_config}`, which adds its row {row['name']} (at least {limit:g} dB at every sample) "
        f"to the whole IP's and stays outside CI. {core}. "
        "Each sample's figures are read from its own post log, `feedthrough/CORNER_sample_N/post.log` in the run folder. "
        "A sample whose post fails one of its own checks, or cannot measure its figures, gives no figure and is "
        "counted and listed below with the reason from that log.",
        "",
        "Written by `scripts/record.py` from this run:",
        "",
        "```",
        command,
        "```",
        "",
        f"The command exited with status {status}, and its runs are kept in `{spec}`.",
    ]
    if complete and status != 0:
        lines[-1] += " Every sample was read, so the status reports a missed row or samples without a figure."
    lines += [
        "",
        "Sigma is the sample standard deviation, and the worst is the least attenuation. The in-phase and quadrature "
        "parts of the residual are in ppm of the input tone.",
        "",
        f"| corner | samples | with a figure | mean (dB) | sigma (dB) | worst (dB) | under {limit:g} dB | under {mark:g} dB "
        "| in-phase mean (ppm) | in-phase sigma (ppm) | quadrature mean (ppm) | quadrature sigma (ppm) |",
        "|---" * 12 + "|",
        *table,
        "",
        "### Samples without a figure",
        "",
    ]
    if unread_corners:
        without.append(f"- every sample of {', '.join(unread_corners)}: not read, as the run is incomplete")
    lines += (without or ["Every sample gave a figure."]) + [""]
    if not complete:
        lines += ["### Incomplete", "", "The feedthrough run is incomplete:", ""] + [f"- {problem}" for problem in problems] + [""]
        lines += incomplete(text)
    tables = spec / "table.md"
    if closing and tables.is_file():
        lines += ["### Rows as signoff judged them", "", tables.read_text().strip(), ""]
    judged = ROW.findall(text)
    if judged:
        lines += ["### Each row at each corner", ""] + [f"- {entry}" for entry in judged] + [""]
    return lines, complete


def disagreements(corner, line, spread, count, unread):
    """Compare the samples as read with signoff's own summary of the corner."""
    if line is None:
        return [f"the log has no feedthrough {corner} mismatch line"]
    failed = FAILED_RUNS.match(line)
    if failed:
        stated, runs = int(failed[1]), int(failed[2])
        found = spread.samples - spread.figures + unread
        if (stated, runs) != (found, count):
            return [f"signoff counts {stated} of {runs} runs failed at {corner}, the folders {found} of {count}"]
        return []
    values = ATTENUATION_RANGE.search(line)
    if not values:
        return [f"the feedthrough {corner} mismatch line gives no atten_db range"]
    if spread.figures != count:
        return [f"signoff gives every run of {corner} a figure, the folders {spread.figures} of {count}"]
    least, sigma = float(values[1]), float(values[3])
    if abs(spread.worst - least) > LEAST_AGREEMENT * abs(least):
        return [f"signoff's least atten_db at {corner} is {least:g} dB, the folders give {spread.worst:.7g} dB"]
    if spread.sigma is not None and abs(spread.sigma - sigma) > SIGMA_AGREEMENT * abs(sigma):
        return [f"signoff's atten_db sigma at {corner} is {sigma:g} dB, the folders give {spread.sigma:.4g} dB"]
    return []


def shown(value, digits):
    return "none" if value is None else f"{value:.{digits}f}"


def limit_text(spec):
    bounds = [f"at least {spec['min']:g}" if "min" in spec else "", f"at most {spec['max']:g}" if "max" in spec else ""]
    return ", ".join(bound for bound in bounds if bound)


def within(spec, value):
    return spec.get("min", value) <= value <= spec.get("max", value)


def number(word):
    try:
        return float(word)
    except ValueError:
        return None


def crossings_page(args, text):
    config = tomllib.loads(args.config.read_text())
    corners = [corner["name"] for corner in config.get("corner", [])]
    specs = config.get("spec", [])
    benches = {bench["name"] for bench in config.get("bench", [])}

    # Read the figures of each run
    # The row values hold every digit but appear only when every crossing gave one, so a
    # figure missing from them is taken from the run's own line in the log. The run folder
    # is trusted only when the log ends with signoff's closing line, because a run that
    # stopped early can leave an older run's tables in place.
    netlists = NETLISTS.search(text)
    table = args.spec / "table.md" if args.spec and netlists else None
    values = {}
    if table and (args.spec / "values.csv").is_file():
        with open(args.spec / "values.csv", newline="") as stream:
            values = {(row["row"], row["where"]): float(row["value"]) for row in csv.DictReader(stream)}
    printed, faults = {}, {}
    for bench, corner, words in printed_runs(text):
        if bench not in benches or corner not in corners:
            continue
        pairs = [FIGURE.fullmatch(part) for part in words.split(", ")]
        if all(pairs):
            printed[bench, corner] = {pair[1]: number(pair[2]) for pair in pairs}
        else:
            faults[bench, corner] = words

    # Judge each figure at each crossing
    cells, misses, gaps = {}, [], []
    for spec in specs:
        bench, _, quantity = spec["figure"].rpartition(".")
        for corner in corners:
            value = values.get((spec["name"], corner))
            if value is None:
                value = printed.get((bench, corner), {}).get(quantity)
            cells[spec["name"], corner] = value
            if value is None:
                run = printed.get((bench, corner))
                reason = faults.get((bench, corner)) or (
                    "no run of this bench in the log" if run is None
                    else f"{quantity} has no value" if quantity in run else f"the bench printed no {quantity}")
                gaps.append(f"- {spec['figure']} at {corner}: {reason}")
            elif not within(spec, value):
                misses.append(f"- {spec['figure']} is {value:.4g} {spec['unit']} at {corner}, against {limit_text(spec)} {spec['unit']}.")
    complete = table is not None and table.is_file() and None not in cells.values()

    # Describe the netlists
    run_folder = netlists[2] if netlists else (str(args.spec) if args.spec else "")
    plain = [name for name in re.sub(r" and \d+ more$", "", netlists[1]).split(", ")] if netlists and netlists[1] else []
    if not netlists:
        netlist_text = "The log does not say which netlists were simulated."
    else:
        drawn = [name for name in DRAWN if name not in plain]
        if not drawn:
            netlist_text = "Every block was simulated from its schematic."
        else:
            names = drawn[0] if len(drawn) == 1 else f"{', '.join(drawn[:-1])} and {drawn[-1]}"
            netlist_text = f"{names} {'is' if len(drawn) == 1 else 'are'} drawn and simulated as extracted by signoff"
            netlist_text += f", and {', '.join(plain[:-1])} and {plain[-1]} are schematics." if len(plain) > 1 else (
                f", and {plain[0]} is a schematic." if plain else ".")

    # Write the page
    lines = [
        "# Crossings of the ranges",
        "",
        "Each block of shroudhold is simulated with its shortest testbench at the crossings below, where process, "
        "passives, supply and temperature take combinations that the locked corners tt, slow and fast leave out. "
        f"{netlist_text} th_clkshift has no testbench of its own, so the whole IP's full-scale step "
        "(acquire) stands for it.",
        "",
        "This page is written by `scripts/record.py` after `make crossings`. To change it, you change the script or the "
        f"configuration (`{args.config}`) and run the target again.",
        "",
        "## Crossings",
        "",
        "| crossing | transistors | resistors | capacitors | HBTs | VDD (V) | temperature (C) | vclk (V) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in config.get("corner", []):
        passives = [corner.get(part, "typ") for part in ("res", "cap", "hbt")]
        clock = corner.get("params", {}).get("vclk")
        settings = [corner["name"], corner["process"], *passives, f"{corner['vdd']:g}", f"{corner['temp']:g}", "" if clock is None else f"{clock:g}"]
        lines.append("| " + " | ".join(settings) + " |")
    lines += ["", "## Figures", "", "The figures come from this run:", "", "```", args.command, "```", ""]
    lines += [f"The command exited with status {args.status}" + (f", and its runs are kept in `{run_folder}`." if run_folder else ".")]
    if complete and args.status != 0:
        lines[-1] += " Every figure was produced, so the status reports the missed figures."
    lines += ["", "A figure that is missing reads \"not run\", and a figure outside its limit is marked \"missed\".", ""]
    lines += ["| figure | limit | unit | " + " | ".join(corners) + " |", "|---" * (3 + len(corners)) + "|"]
    for spec in specs:
        shown = []
        for corner in corners:
            value = cells[spec["name"], corner]
            shown.append("not run" if value is None else f"{value:.4g}" + " (missed)" * (not within(spec, value)))
        lines.append(f"| {spec['figure']} | {limit_text(spec)} | {spec['unit']} | " + " | ".join(shown) + " |")
    lines.append("")
    if misses:
        lines += ["These figures miss their limits:", ""] + misses + [""]
    elif complete:
        lines += ["Every figure meets its limit at every crossing.", ""]
    if gaps:
        lines += ["## Runs without a figure", "", "These figures were not produced, and the log gives the reason:", ""] + gaps + [""]
    if not complete:
        lines += incomplete(text)
    return lines, complete


if __name__ == "__main__":
    sys.exit(main())
