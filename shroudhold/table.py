"""Results table from the output of signoff sim."""

import re
import sys

ROW = re.compile(r"^row (\w+), (.*)$")
BENCH = re.compile(r"^(\w+) (\S+)(.*?): (.*)$")
RUN = re.compile(r"^(\w+) (\w[\w.+-]*): (.*)$", re.MULTILINE)


def printed_runs(text, bench=None, corner=None):
    """Each 'bench corner: figures' line of signoff sim's output, as (bench, corner, figures)."""
    return [run for run in RUN.findall(text)
            if (bench is None or run[0] == bench) and (corner is None or run[1] == corner)]


def main(path):
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        sys.exit(f"shroudhold.table: {error}")

    # collect the figures of each bench run
    runs = []
    rows = []
    for line in lines:
        if match := ROW.match(line):
            rows.append(match.groups())
        elif (match := BENCH.match(line)) and "=" in match[4]:
            figures = dict(item.split("=", 1) for item in match[4].split(", ") if "=" in item)
            runs.append((match[1], match[2] + match[3], figures))
    if not runs and not rows:
        sys.exit(f"shroudhold.table: no bench figures or rows in {path}")

    # print one line a figure, then the rows
    print(f"{'bench':16} {'point':14} {'figure':22} value")
    for bench, point, figures in runs:
        for name, value in figures.items():
            print(f"{bench:16} {point:14} {name:22} {value}")
    print()
    for name, verdict in rows:
        print(f"{name:16} {verdict}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m shroudhold.table SIGNOFF_SIM_LOG")
    main(sys.argv[1])
