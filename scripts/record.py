#!/usr/bin/env python3
# Record a sweep's results

import argparse
import re
import sys
from pathlib import Path

ROW = re.compile(r"^(?:row \S+, .*|\S+ \S+ mismatch: .*|SIGNOFF \S+.*|Not a sign-off\..*)$", re.MULTILINE)


def main():
    parser = argparse.ArgumentParser(description="Write a make target's table and rows into doc/results.")
    parser.add_argument("name", help="make target, names the results file")
    parser.add_argument("command", help="the command that made the run")
    parser.add_argument("log", type=Path, help="output of the command")
    parser.add_argument("status", type=int, help="exit status of the command")
    parser.add_argument("spec", type=Path, nargs="?", help="the run's spec folder, with table.md")
    parser.add_argument("--extra", type=Path, action="append", default=[], help="more markdown to append")
    parser.add_argument("--out", type=Path, default=Path("doc/results"))
    args = parser.parse_args()

    # Gather what the run left
    # signoff sim exits 1 when a row is missed, so the run counts as complete when its table
    # exists and every row was measured.
    text = args.log.read_text(errors="replace") if args.log.is_file() else ""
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
        lines += ["The run is incomplete. The end of its output follows.", "", "```"]
        lines += (text.splitlines()[-40:] if text else ["(no output file)"]) + ["```", ""]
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

    # Write the record
    args.out.mkdir(parents=True, exist_ok=True)
    target = args.out / f"{args.name}.md"
    target.write_text("\n".join(lines))
    print(f"record: wrote {target}")
    if not complete:
        print(f"record: the run of make {args.name} is incomplete", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
