"""Operating-point guesses for the benches, from one converged operating point."""

import re
import sys

# Nodes above mid-supply are written relative to VCC, so that one file serves 3.1 to 3.5 V
SPLIT = 1.65
TYPICAL_VDD = 3.3


def main(dump, out):
    values = {}
    with open(dump) as source:
        for line in source:
            match = re.match(r"^(xdut\.\S+) = (\S+)$", line.strip())
            if match and "#" not in match[1] and len(match[1].split(".")) <= 3:
                values[match[1]] = float(match[2])
    if len(values) < 20:
        sys.exit(f"nodesets: only {len(values)} nodes in {dump}, expected a whole operating point")

    # write five guesses a line
    guesses = []
    for node, value in sorted(values.items()):
        guess = f"{{vdd-{TYPICAL_VDD - value:.3f}}}" if value > SPLIT else f"{value:.3f}"
        guesses.append(f"v({node})={guess}")
    lines = ["* operating-point guesses, written by scripts/nodesets.py from the tt operating point"]
    lines += [".nodeset " + " ".join(guesses[index:index + 5]) for index in range(0, len(guesses), 5)]
    with open(out, "w") as target:
        target.write("\n".join(lines) + "\n")
    print(f"nodesets: {len(values)} nodes written to {out}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 scripts/nodesets.py OP_DUMP NODESET_INC")
    main(*sys.argv[1:])
