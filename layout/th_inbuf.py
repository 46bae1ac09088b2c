#!/usr/bin/env python3
# th_inbuf layout

from drawing import ROOT, Drawing, finish
from th_core import pairs

BUILD = ROOT / "build/inbuf"

PICTURE = ROOT / "doc/th_inbuf_layout.png"

# unit counts, per side, and widths that must match cells/th_inbuf.spice
PAIR_UNITS = 10
TAIL_UNITS = 10
CASCODE_UNITS = 4
SOURCE_UNITS = 4
RESISTOR_WIDTH = 5.0
DEGENERATION_WIDTH = 5.0

# every MOS unit is two wide fingers sharing a drain, because the extraction writes each finger
# as its own device and the whole IP's benches simulate the extracted block
DEVICES = {
    "pair": ("npn13G2", {"Nx": 10}),
    "clamp": ("npn13G2", {"Nx": 1}),
    "load": ("rppd", {"w": f"{RESISTOR_WIDTH}u", "l": "5.5u", "b": 0}),
    "degeneration": ("rppd", {"w": f"{DEGENERATION_WIDTH}u", "l": "5.5u", "b": 0}),
    "tail": ("nmosHV", {"w": "203u", "l": "1u", "ng": 2}),
    "cascode": ("nmosHV", {"w": "280u", "l": "0.45u", "ng": 2}),
    "source": ("pmosHV", {"w": "174u", "l": "1u", "ng": 2}),
}

# floorplan, um
PAIR_PITCH = 8.0
TIE = 1.0
RISERS = {"EP": -102.0, "CP": -108.0, "AN": -114.0, "EN": 102.0, "CN": 108.0, "AP": 114.0}
RISER = 5.0
VSS_X = 121.0
VCC_X = 128.0
SUPPLY = 6.0


class Block(Drawing):
    def __init__(self):
        super().__init__("th_inbuf", DEVICES)
        self.spans = {}

    def ntap(self, x1, y1, x2, y2):
        self.box("nsd", x1, y1, x2, y2)
        self.box("m1", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
        self.box("nsc", x1 + 0.22, y1 + 0.22, x2 - 0.22, y2 - 0.22)

    def track(self, net, x1, x2, y1, y2):
        """Run a Metal3 track out to its net's Metal4 riser."""
        riser = RISERS[net]
        self.box("m3", min(x1, riser - RISER / 2), y1, max(x2, riser + RISER / 2), y2)
        self.via(riser - RISER / 2, y1, riser + RISER / 2, y2, 3, 4)
        self.spans.setdefault(net, []).append((y1, y2))

    def supply(self, x, y1, y2, low):
        for sign in (-1, 1):
            self.via(sign * x - SUPPLY / 2, y1, sign * x + SUPPLY / 2, y2, low, 5)
        self.spans.setdefault("VSS" if x == VSS_X else "VCC", []).append((y1, y2))

    def bar_via(self, x, bar, y1, y2):
        self.box("m1", x + bar.left - 0.05, y1, x + bar.right + 0.05, y2)
        self.box("v1", x + bar.left - 0.02, y1 + 0.1, x + bar.right + 0.02, y2 - 0.1)


# input pair row with the clamps at its ends
def draw_pair(block, y):
    order = ["dummy"] + pairs(PAIR_UNITS) + ["dummy"]
    center = (len(order) - 1) / 2
    half = center * PAIR_PITCH + PAIR_PITCH + 4.0
    emitter = {"P": (y + 0.5, y + 6.5), "N": (y + 8.5, y + 14.5)}
    collector = {"P": (y + 24.0, y + 29.0), "N": (y + 30.5, y + 35.5)}
    base = {"P": (y - 8.5, y - 6.5), "N": (y - 11.5, y - 9.5)}

    # tie the substrate above and below the row
    for low in (y - 5.2, y + 21.6):
        block.tie(-half, low, half, low + 0.8)
        block.box("m1", -VSS_X, low + 0.1, VSS_X, low + 0.7)
        block.supply(VSS_X, low, low + 0.8, 1)

    for index, side in enumerate(order):
        x = (index - center) * PAIR_PITCH
        block.place("pair", x, y, 1)
        if side == "dummy":
            # short every terminal to the substrate tie
            block.box("m1", x - 1.46, y - 0.2, x + 1.26, y + 0.2)
            block.box("m1", x + 1.02, y - 5.1, x + 1.3, y - 0.9)
            continue
        block.via(x - 0.77, emitter[side][0], x + 0.785, emitter[side][1], 2, 3)
        block.box("m1", x - 1.9, y + 17.3, x - 1.02, y + 19.2)
        block.via(x - 1.9, y + 18.2, x - 1.1, y + 19.2, 1, 2)
        block.box("m2", x - 1.9, y + 18.2, x - 1.1, collector[side][1])
        block.via(x - 1.9, collector[side][0], x - 1.1, collector[side][1], 2, 3)
        block.box("m1", x + 1.02, y - 2.4, x + 1.9, y - 0.9)
        block.via(x + 1.1, y - 2.4, x + 1.9, y - 1.4, 1, 2)
        block.box("m2", x + 1.1, base[side][0], x + 1.9, y - 1.4)
        block.via(x + 1.1, base[side][0], x + 1.9, base[side][1], 2, 3)

    # clamps: mirrored at the row ends, outside the dummies, collector tied to base
    for side, sign in (("P", -1), ("N", 1)):
        x = sign * (center + 1) * PAIR_PITCH
        block.place("clamp", x, y, 1)
        block.box("m1", x - 1.25, y + 0.8, x - 1.01, y + 1.6)
        block.box("m1", x + 1.02, y + 0.8, x + 1.26, y + 1.6)
        block.box("m1", x - 1.9, y + 1.2, x + 1.26, y + 1.6)
        block.via(x - 1.9, y + 1.2, x - 1.1, y + 2.2, 1, 2)
        block.box("m2", x - 1.9, y + 1.2, x - 1.1, collector[side][1])
        block.via(x - 1.9, collector[side][0], x - 1.1, collector[side][1], 2, 3)
        block.box("m2", x - 0.77, base[side][0], x + 0.785, y - 0.9)
        block.via(x - 0.77, base[side][0], x + 0.785, base[side][1], 2, 3)

    # run the emitter, collector and base tracks
    last = center * PAIR_PITCH + 2.0
    for side, emitter_net, collector_net in (("P", "EP", "CP"), ("N", "EN", "CN")):
        block.track(emitter_net, -last, last, *emitter[side])
        block.track(collector_net, -half, half, *collector[side])
        block.label(emitter_net, "m3", -1.0, emitter[side][0], 1.0, emitter[side][1], port=False)
        block.label(collector_net, "m3", -1.0, collector[side][0], 1.0, collector[side][1],
                    port=False)
    for name, sign in (("VINP", -1), ("VINN", 1)):
        low, high = base[name[-1]]
        block.box("m3", -half, low, half, high)
        block.label(name, "m3", sign * 70.0 - 2.0, low, sign * 70.0 + 2.0, high)
    return y + 35.5


def draw_mos(block, key, units, y, levels, gate, supply_x, well=False):
    """A row of units P N N P ..., with a tie between units and a gate bus below.

    levels lists (low, high, terminal, side, net) across the row's height. A level with a side
    pads that side's units onto a Metal3 track. A level without one is a Metal2 strap of every
    unit's sources and every tie, out to the supply.
    """
    active = block.shapes(key, "activ")[0]
    width, height = active.width(), active.height()
    bars = block.shapes(key, "m1")
    fingers = block.shapes(key, "poly")
    order = pairs(units)
    # keep each tie clear of the thick oxide, and in the n-well clear of the well's own edge
    clear = 0.95 if well else 0.7
    pitch = width + 2 * clear + TIE
    first = -((len(order) - 1) * pitch + width) / 2
    xs = [first + index * pitch for index in range(len(order))]
    ties = [x - clear - TIE for x in xs] + [xs[-1] + width + clear]
    left, right = ties[0], ties[-1] + TIE
    tie = block.ntap if well else block.tie

    # place the units and strap their gates
    for x in xs:
        block.place(key, x, y)
        block.box("poly", x + fingers[0].left, y - 0.95, x + fingers[-1].right, y - 0.45)
        for finger in fingers:
            block.box("poly", x + finger.left, y - 0.95, x + finger.right, y - 0.1)
            middle = x + finger.center().x
            block.box("pc", middle - 0.1, y - 0.8, middle + 0.1, y - 0.6)
    block.box("m1", xs[0] + fingers[0].left, y - 1.6, xs[-1] + fingers[-1].right, y - 0.55)
    block.label(gate, "m1", xs[0] + fingers[0].left, y - 1.6, xs[0] + fingers[0].left + 2.0,
                y - 0.55)

    # tie between the units and along the top, out to the supply
    top = y + height + 1.0
    for x in ties:
        tie(x, y, x + TIE, top + TIE)
    tie(left, top, right, top + TIE)
    block.box("m1", -supply_x, top + 0.1, supply_x, top + TIE - 0.1)
    block.supply(supply_x, top, top + TIE, 1)
    if well:
        block.box("nwell", left - 1.0, y - 2.0, right + 1.0, top + TIE + 1.0)

    # pad the units onto their tracks and straps
    for low, high, terminal, side, net in levels:
        y1, y2 = y + low, y + high
        ends = [bars[0], bars[2]] if terminal == "S" else [bars[1]]
        if side is None:
            block.box("m2", -supply_x - SUPPLY / 2, y1, supply_x + SUPPLY / 2, y2)
            block.supply(supply_x, y1, y2, 2)
            for x in xs:
                for bar in ends:
                    block.bar_via(x, bar, y1, y2)
            for x in ties:
                block.via(x + 0.1, y1, x + TIE - 0.1, y2, 1, 2)
            continue
        for x, unit in zip(xs, order):
            if unit != side:
                continue
            for bar in ends:
                block.bar_via(x, bar, y1, y2)
            if terminal == "S":
                pad = (x + bars[0].left - 0.05, x + bars[2].right + 0.05)
            else:
                middle = x + bars[1].center().x
                pad = (middle - 0.4, middle + 0.4)
            block.box("m2", pad[0], y1, pad[1], y2)
            block.via(pad[0], y1, pad[1], y2, 2, 3)
        block.track(net, left, right, y1, y2)
    return top + TIE


def levels(height, count, period):
    """Repeat one period of four levels count times over the row's height."""
    step = height / count
    slot = step / 4
    result = []
    for index in range(count):
        for position, (terminal, side, net) in enumerate(period):
            low = index * step + position * slot + 0.75
            result.append((low, low + slot - 1.5, terminal, side, net))
    return result


# resistor row, dummy bodies at the ends
def draw_resistors(block, y):
    row = [("dummy", "load"), ("AP", "load"), ("AN", "load"), ("EP", "degeneration"),
           ("AN", "load"), ("AP", "load"), ("dummy", "load")]
    widths = [block.bbox(key).width() for _, key in row]
    gap = 2.0
    x = -(sum(widths) + gap * (len(row) - 1)) / 2
    below = {"AP": (y - 7.0, y - 4.0), "AN": (y - 11.0, y - 8.0), "EP": (y - 14.0, y - 12.0)}
    above = {"EN": (y + 9.5, y + 11.5), "VCC": (y + 13.0, y + 18.0)}
    lows, highs = (y - 3.0, y - 2.2), (y + 7.8, y + 8.6)
    left = x
    spans = {}
    for (net, key), width in zip(row, widths):
        body = block.bbox(key)
        origin = x - body.left
        block.place(key, origin, y)
        x1, x2 = origin, origin + body.width() - 0.4
        middle = (x1 + x2) / 2
        x += width + gap
        if net == "dummy":
            block.box("m1", x1 + 0.5, lows[0] + 0.1, x2 - 0.5, y - 0.13)
            block.box("m1", x1 + 0.5, y + 5.63, x2 - 0.5, highs[1] - 0.1)
            continue
        block.box("m1", x1 + 0.5, y - 1.5, x2 - 0.5, y - 0.13)
        block.via(middle - 1.0, y - 1.5, middle + 1.0, y - 0.7, 1, 2)
        low, high = below[net]
        block.box("m2", middle - 1.0, low, middle + 1.0, y - 0.7)
        block.via(middle - 1.0, low, middle + 1.0, high, 2, 3)
        spans.setdefault(net, []).append(middle)
        block.box("m1", x1 + 0.5, y + 5.63, x2 - 0.5, y + 7.0)
        block.via(middle - 1.0, y + 6.2, middle + 1.0, y + 7.0, 1, 2)
        low, high = above["EN" if net == "EP" else "VCC"]
        block.box("m2", middle - 1.0, y + 6.2, middle + 1.0, high)
        block.via(middle - 1.0, low, middle + 1.0, high, 2, 3)
        spans.setdefault("EN" if net == "EP" else "VCC", []).append(middle)
    right = x - gap

    # tie the dummies to the substrate
    for low, high in (lows, highs):
        block.tie(left, low, right, high)
        block.box("m1", -VSS_X, low + 0.1, VSS_X, high - 0.1)
        block.supply(VSS_X, low, high, 1)

    for net in ("AP", "AN", "EP", "EN"):
        where = spans[net]
        block.track(net, min(where) - 1.0, max(where) + 1.0, *(below | above)[net])
    block.box("m3", -VCC_X - SUPPLY / 2, above["VCC"][0], VCC_X + SUPPLY / 2, above["VCC"][1])
    block.supply(VCC_X, *above["VCC"], 3)
    block.label("VCC", "m3", -10.0, above["VCC"][0], 10.0, above["VCC"][1])
    return y + 18.0


def build(block):
    block.make_devices()

    # stack the pair, the tails, the cascodes, the offset sources and the resistors
    y = 13.0
    bottom = y - 11.5
    # input pair: common centroid, for equal Vbe and self-heating on both sides
    top = draw_pair(block, y)

    # tails: common centroid for equal currents
    tail = levels(101.5, 5, [("D", "P", "EP"), ("S", None, "VSS"), ("D", "N", "EN"),
                             ("S", None, "VSS")])
    top = draw_mos(block, "tail", TAIL_UNITS, top + 6.0, tail, "NB", VSS_X)

    # cascodes: common centroid, which keeps both collectors at one voltage
    cascode = levels(140.0, 6, [("S", "P", "CP"), ("D", "P", "AN"), ("S", "N", "CN"),
                                ("D", "N", "AP")])
    top = draw_mos(block, "cascode", CASCODE_UNITS, top + 3.0, cascode, "VCAS", VSS_X)

    # offset sources: common centroid in one well, for equal currents into the collectors
    source = levels(87.0, 5, [("D", "P", "CP"), ("S", None, "VCC"), ("D", "N", "CN"),
                              ("S", None, "VCC")])
    top = draw_mos(block, "source", SOURCE_UNITS, top + 5.0, source, "PB", VCC_X, well=True)

    # loads and degeneration: one row of equal units, loads common centroid about the degeneration
    top = draw_resistors(block, top + 16.0)

    # raise the signal nets and supplies, AP and AN to the top edge
    for net, x in RISERS.items():
        lows = [low for low, _ in block.spans[net]]
        highs = [high for _, high in block.spans[net]]
        end = top + 2.0 if net in ("AP", "AN") else max(highs)
        block.box("m4", x - RISER / 2, min(lows), x + RISER / 2, end)
        if net in ("AP", "AN"):
            block.label(net, "m4", x - RISER / 2, end - 1.5, x + RISER / 2, end)
    for net, x in (("VSS", VSS_X), ("VCC", VCC_X)):
        lows = [low for low, _ in block.spans[net]]
        highs = [high for _, high in block.spans[net]]
        for sign in (-1, 1):
            block.box("m5", sign * x - SUPPLY / 2, min(lows), sign * x + SUPPLY / 2, max(highs))
    block.label("VSS", "m5", -VSS_X - SUPPLY / 2, bottom + 6.3, -VSS_X + SUPPLY / 2, bottom + 7.1)
    return bottom, top


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    block = Block()
    print(f"drawing th_inbuf, {PAIR_UNITS} pair units, {TAIL_UNITS} tail, {CASCODE_UNITS} cascode "
          f"and {SOURCE_UNITS} source units a side")
    build(block)
    finish(block, BUILD, PICTURE, (330, 560))


if __name__ == "__main__":
    main()
