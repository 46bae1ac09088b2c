#!/usr/bin/env python3
# Replica mid-node capacitance of the extracted core

import argparse
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from shroudhold.errors import MeasurementError  # noqa: E402

NETLIST = ROOT / "build/signoff/th_core/netlists/th_core.spice"
CELLS = ROOT / "build/core/cells"
MAGICRC = "libs.tech/magic/ihp-sg13g2.magicrc"

MID_NODE = re.compile(r"^r([pn])(\d+)([a-d])$", re.IGNORECASE)
DEVICE = re.compile(r"^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+npn13g2\b(.*)$", re.IGNORECASE)
CAPACITOR = re.compile(r"^c\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)

# The goal for the wiring that a mid-node adds to its cells' own metal
WIRING_GOAL = 1.0e-15


SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}


def value(text):
    """A capacitance as Magic or signoff writes it (1.2e-15 or 1.2f)."""
    scale = SUFFIX.get(text[-1:].lower(), 1.0)
    try:
        return float(text[:-1] if scale != 1.0 else text) * scale
    except ValueError:
        raise MeasurementError(f"capacitor value {text!r} is not a number") from None


def read_netlist(path):
    """Capacitors by node pair and the npn13G2 devices of an extracted netlist."""
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    couplings = defaultdict(float)
    devices = []
    for line in path.read_text().splitlines():
        device = DEVICE.match(line)
        if device:
            nx = re.search(r"nx=(\d+)", device.group(5), re.IGNORECASE)
            devices.append((device.group(1), device.group(2), device.group(3), device.group(4),
                            int(nx.group(1)) if nx else 1))
            continue
        capacitor = CAPACITOR.match(line)
        if capacitor:
            first, second = capacitor.group(1), capacitor.group(2)
            couplings[tuple(sorted((first.upper(), second.upper())))] += value(capacitor.group(3))
    return couplings, devices


def mid_nodes(couplings, devices):
    """Each replica mid-node with its capacitance to VSS, to other nets, and its two cells' Nx."""
    emitter_of = {e.upper(): nx for c, b, e, s, nx in devices}
    base_of = {b.upper(): nx for c, b, e, s, nx in devices if c.upper() == b.upper()}
    nodes = {}
    for pair, farads in couplings.items():
        for node, other in (pair, pair[::-1]):
            if MID_NODE.match(node):
                entry = nodes.setdefault(node, {"vss": 0.0, "other": 0.0})
                entry["vss" if other == "VSS" else "other"] += farads
    if not nodes:
        raise MeasurementError("no replica mid-node (R<side><string><a-d>) in the netlist")
    for node, entry in nodes.items():
        if node not in emitter_of or node not in base_of:
            raise MeasurementError(f"mid-node {node} is not the emitter of one replica and the base of the next")
        entry["nx"] = (emitter_of[node], base_of[node])
    return nodes


def extract_cell(nx, folder):
    """Capacitance of a lone npn13G2 cell's emitter and base-collector metal to the substrate."""
    import os

    sys.path.insert(0, str(ROOT / "layout"))
    import drawing  # noqa: E402  builds kit PCells

    folder.mkdir(parents=True, exist_ok=True)
    lone = drawing.Drawing(f"lone{nx}", {"cell": ("npn13G2", {"Nx": nx})})
    lone.make_devices()
    top = lone.layout.create_cell(f"lone{nx}")
    top.insert(drawing.db.CellInstArray(lone.cells["cell"].cell_index(), drawing.db.Trans()))
    top.flatten(True)
    gds = folder / f"lone{nx}.gds"
    lone.layout.write(str(gds))
    script = folder / f"lone{nx}.tcl"
    script.write_text("\n".join([
        "crashbackups stop", "drc off", f"gds read {gds}", f"load lone{nx}", "select top cell",
        "expand", "extract do local", "ext2spice lvs", "ext2spice hierarchy off",
        "ext2spice subcircuit top on", "ext2spice cthresh 0", "extract no resistance",
        "extract all", f"ext2spice -o lone{nx}.spice", "quit -noprompt", ""]))
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / MAGICRC
    with open(folder / f"lone{nx}.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                       cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=True)
    return cell_shares(folder / f"lone{nx}.spice")


def cell_shares(path):
    """Emitter-side and base-collector capacitance to the substrate of one extracted cell."""
    couplings, devices = read_netlist(path)
    if len(devices) != 1:
        raise MeasurementError(f"{path}: {len(devices)} npn13G2 devices, expected one")
    collector, base, _, substrate = (name.upper() for name in devices[0][:4])
    shares = {"emitter": 0.0, "base": 0.0}
    for pair, farads in couplings.items():
        if substrate not in pair:
            continue
        other = pair[0] if pair[1] == substrate else pair[1]
        shares["base" if other in (collector, base) else "emitter"] += farads
    if not all(shares.values()):
        raise MeasurementError(f"{path}: a terminal of the lone cell has no capacitance to the substrate")
    return shares


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print each replica mid-node's capacitance from the core's extraction.")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="extracted th_core netlist")
    parser.add_argument("--cells", type=Path, default=CELLS, help="folder for the lone cells' extraction")
    args = parser.parse_args(argv)

    try:
        couplings, devices = read_netlist(args.netlist)
        nodes = mid_nodes(couplings, devices)
        print(f"midnodes: {len(nodes)} replica mid-nodes in {args.netlist.relative_to(ROOT) if args.netlist.is_relative_to(ROOT) else args.netlist}")
        shares = {}
        for nx in sorted({nx for entry in nodes.values() for nx in entry["nx"]}):
            print(f"midnodes: extracting a lone npn13G2 cell of Nx={nx}", flush=True)
            shares[nx] = extract_cell(nx, args.cells)
    except MeasurementError as error:
        print(f"midnodes: {error}", file=sys.stderr)
        return 2

    # Wiring is what the mid-node carries to VSS beyond its two cells' own metal
    print("| mid-node | to VSS (fF) | cells' own metal (fF) | wiring (fF) | to other nets (fF) |")
    print("|---|---|---|---|---|")
    worst = 0.0
    for node in sorted(nodes, key=lambda name: MID_NODE.match(name).groups()):
        entry = nodes[node]
        above, below = entry["nx"]
        own = shares[above]["emitter"] + shares[below]["base"]
        wiring = entry["vss"] - own
        worst = max(worst, wiring)
        print(f"| {node} | {entry['vss'] * 1e15:.2f} | {own * 1e15:.2f} | {wiring * 1e15:.2f} | {entry['other'] * 1e15:.2f} |")
    print(f"midnodes: largest wiring on a mid-node {worst * 1e15:.2f} fF (goal {WIRING_GOAL * 1e15:.0f} fF)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
