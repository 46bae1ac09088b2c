"""Device probes of the whole track-and-hold, written from the cells."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "top" / "shroudhold.spice"
OUT = ROOT / "benches" / "probes.inc"

# bipolar devices of the kit, with the prefix of their collector-emitter probe
BIPOLARS = {"npn13G2": "vce_", "npn13G2l": "vce_", "npn13G2v": "vcehv_"}

# the harness instantiates the top cell as xdut on these nets
HARNESS = {"VCC": "vcc", "VSS": "0", "VINP": "vinp", "VINN": "vinn", "CLK": "clk",
           "CLKB": "clkb", "VOUTP": "voutp", "VOUTN": "voutn"}

# replica junctions of the core, by instance name
REPLICA = re.compile(r"^xr\d+[pn]\d+$")

# sink headroom, on-device base-collector and off-device base-emitter, by hand
HAND = """
* sink headroom
let head_tailp = v(xdut.xcore.tailp)
let head_tailn = v(xdut.xcore.tailn)
let head_outp = v(voutp)
let head_outn = v(voutn)
let head_vr8 = v(xdut.xout.vr8)
let head_r8 = v(xdut.xout.r8)
let head_clktail = v(xdut.xclk.tc)
let head_samp = v(xdut.samp)
let head_hold = v(xdut.hold)

* base-collector of on devices
let vbc_q5p = v(xdut.xcore.b5p)-v(xdut.ap)
let vbc_q5n = v(xdut.xcore.b5n)-v(xdut.an)
let vbc_q7p = v(xdut.samp)-v(xdut.hp)
let vbc_q7n = v(xdut.samp)-v(xdut.hn)
let vbc_qop = v(xdut.hp)-v(xdut.xout.vr8)
let vbc_qon = v(xdut.hn)-v(xdut.xout.vr8)
let vbc_qr8 = v(xdut.xout.r8)-v(vcc)

* base-emitter of devices off in hold
let offh_q5p = v(xdut.xcore.b5p)-v(xdut.hp)
let offh_q5n = v(xdut.xcore.b5n)-v(xdut.hn)
let offh_q7p = v(xdut.samp)-v(xdut.xcore.tailp)
let offh_q7n = v(xdut.samp)-v(xdut.xcore.tailn)
"""


class NetlistError(Exception):
    pass


def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation before any line")
            lines[-1] += " " + text.lstrip()[1:]
        else:
            lines.append(text.strip())
    return lines


def subcircuits(path):
    """Each subcircuit of a file: its ports and its instances as (name, nodes, model)."""
    cells, current = {}, None
    for line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 3:
                raise NetlistError(f"{path}: .subckt without ports: {line}")
            current = words[1]
            cells[current] = {"ports": words[2:], "instances": []}
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x") and current:
            fields = [word for word in words[1:] if "=" not in word]
            if len(fields) < 2:
                raise NetlistError(f"{path}: instance without nodes: {line}")
            cells[current]["instances"].append((words[0], fields[:-1], fields[-1]))
    if not cells:
        raise NetlistError(f"{path}: no subcircuit")
    return cells


def top_blocks(top):
    """Block instances of the top cell, each with its cell and the nets on its ports."""
    cells = subcircuits(top)
    if "shroudhold" not in cells:
        raise NetlistError(f"{top}: no subcircuit shroudhold")
    ports = cells["shroudhold"]["ports"]
    includes = [re.match(r"\.include\s+(\S+)", line, re.I) for line in logical_lines(top)]
    files = [(top.parent / match[1]).resolve() for match in includes if match]
    return ports, cells["shroudhold"]["instances"], files


def bench_node(node, cell_ports, binding, block, top_ports):
    """Name of a node of a block as the benches see it."""
    if node == "0":
        return "0"
    if node in cell_ports:
        net = binding[node]
        if net.upper() in top_ports:
            return HARNESS[net.upper()]
        return f"xdut.{net.lower()}"
    return f"xdut.{block.lower()}.{node.lower()}"


def difference(plus, minus):
    if minus == "0":
        return f"v({plus})"
    return f"v({plus})-v({minus})"


def probes(top=TOP):
    """Probe lines and their names, one collector-emitter probe per bipolar instance."""
    top = Path(top)
    top_ports, blocks, files = top_blocks(top)
    library = {}
    for path in files:
        library.update(subcircuits(path))

    lets, names, nodes = [], [], set()
    for block, nets, cell in blocks:
        if cell not in library:
            raise NetlistError(f"{top}: {block} is a {cell}, which no included file defines")
        ports = library[cell]["ports"]
        if len(ports) != len(nets):
            raise NetlistError(f"{top}: {block} has {len(nets)} nets, {cell} has {len(ports)} ports")
        binding = dict(zip(ports, nets))
        devices = [item for item in library[cell]["instances"] if item[2] in BIPOLARS]
        if devices:
            lets.append(f"\n* collector-emitter, {cell}")
        for instance, terminals, model in devices:
            if len(terminals) != 4:
                raise NetlistError(f"{cell}: {instance} has {len(terminals)} nodes, a {model} has 4")
            collector, base, emitter = (bench_node(node, ports, binding, block, top_ports)
                                        for node in terminals[:3])
            nodes.update(node for node in (collector, base, emitter) if node != "0")
            label = f"{block.lower()[1:]}_{instance.lower()[1:]}"
            name = BIPOLARS[model] + label
            lets.append(f"let {name} = {difference(collector, emitter)}")
            names.append(name)
            if cell == "th_core" and REPLICA.match(instance.lower()):
                lets.append(f"let rep_{label} = {difference(base, emitter)}")
                names.append(f"rep_{label}")
    if not names:
        raise NetlistError(f"{top}: no bipolar device in any block")

    hand = [line for line in HAND.strip().splitlines()]
    for line in hand:
        if line.startswith("let "):
            names.append(line.split()[1])
            nodes.update(re.findall(r"v\(([^)]+)\)", line))
    return lets, hand, names, nodes


def write(out=OUT, top=TOP):
    lets, hand, names, nodes = probes(top)
    lines = ["* device probes of the whole track-and-hold",
             "* written by scripts/probes.py from the cells; run it after a change of any cell", ""]
    ordered = sorted(nodes)
    for index in range(0, len(ordered), 6):
        lines.append(".save " + " ".join(f"v({node})" for node in ordered[index:index + 6]))
    lines += ["", ".control"] + lets + [""] + hand + ["", "* names written beside each bench's own columns"]
    lines.append("set probelist = ( " + " ".join(names) + " )")
    lines.append(".endc")
    Path(out).write_text("\n".join(lines) + "\n")
    return len(names)


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else OUT
    try:
        count = write(target)
    except (NetlistError, OSError) as error:
        sys.exit(f"probes: {error}")
    print(f"probes: {count} probes written to {target}")
