#!/usr/bin/env python3
# th_outbuf layout

from drawing import ROOT, Drawing, finish
from th_core import pairs

BUILD = ROOT / "build/outbuf"

PICTURE = ROOT / "doc/th_outbuf_layout.png"

FOLLOWER_UNITS = 8
# Every sink finger is 113 um wide (43 um in the rail), so that the extracted block holds
# eleven MOS devices, not 184. The widths must match cells/th_outbuf.spice.
SINK_WIDTH = 113.0
RAIL_WIDTH = 43.0
# the rail's parts end this far right of the sinks
RAIL_REACH = 40.6

# devices of cells/th_outbuf.spice
DEVICES = {
    "follower": ("npn13G2", {"Nx": 8}),
    "rail": ("npn13G2V", {"Nx": 4, "le": "2.5u"}),
    "rail_res": ("rppd", {"w": "1u", "l": "19u", "b": 0}),
    "sink": ("nmosHV", {"w": f"{2 * SINK_WIDTH:g}u", "l": "1u", "ng": 2}),
    "rail_sink": ("nmosHV", {"w": f"{RAIL_WIDTH:g}u", "l": "1u", "ng": 1}),
    "rail_follower_sink": ("nmosHV", {"w": f"{2 * RAIL_WIDTH:g}u", "l": "1u", "ng": 2}),
}

# floorplan, um
ROW_PITCH = 8.0
ROW_X = 4.0
TRACK = 1.0
TRACK_PITCH = 1.6
BASE_TRACKS = ["VSS", "HP", "VSS", "HN", "VSS"]
# output tracks over the row, on the emitters
OUT_TRACKS = {"N": (-0.6, 6.0), "P": (7.2, 13.8)}
STRAP = (18.4, 24.4)
STACK_X = 4.0
TIE_GAP = 0.9
TIE = 0.8
# sink rows from the strap up
# matching: the two follower sinks alternate P N N P, so their currents track in gradients
SINK_ROWS = ["rail", "P", "N", "N", "P"]
# output risers over the sinks, and the one of each side that leaves at the top
RISERS = {"P": [12.0, 38.0, 64.0, 90.0], "N": [20.0, 46.0, 72.0, 98.0]}
EXIT = {"P": 38.0, "N": 46.0}


def draw_row(block):
    # matching: both sides interleaved P N N P with a dummy at each end, so they heat alike
    row = [None] + pairs(FOLLOWER_UNITS) + [None]
    tracks = [(name, -5.6 - TRACK_PITCH * index - TRACK) for index, name in enumerate(BASE_TRACKS)]
    signal = {name: low for name, low in tracks if name != "VSS"}
    base_low = min(signal.values())
    for index, side in enumerate(row):
        x = ROW_X + ROW_PITCH * index
        block.place("follower", x, 0.0, 1)
        if side is None:
            # short a dummy onto the substrate tie under the row
            block.box("m1", x - 1.25, -0.2, x + 1.26, 0.2)
            block.box("m1", x + 1.02, -1.5, x + 1.26, -0.9)
            block.box("m1", x + 0.9, -4.6, x + 1.5, -1.3)
            continue

        # collector up to the rail strap
        block.box("m1", x - 1.46, 13.5, x - 1.02, 15.3)
        block.via(x - 1.46, 14.4, x - 0.56, 15.3, 1, 3)
        block.box("m3", x - 1.46, 14.4, x - 0.56, STRAP[0] + 0.5)

        # emitter onto its own side's output track
        low, high = OUT_TRACKS[side]
        block.via(x - 0.6, low + 0.6, x + 0.6, high - 0.6, 2, 3)

        # base down to its track, every stub as long as the farthest track needs
        block.box("m1", x + 1.02, -1.5, x + 1.26, -0.9)
        block.via(x + 0.9, -2.0, x + 1.5, -1.4, 1, 2)
        block.box("m2", x + 0.9, base_low, x + 1.5, -1.4)
        track = signal["H" + side]
        block.via(x + 0.9, track, x + 1.5, track + TRACK, 2, 3)
    return row, tracks


def draw_sink(block, key, x, y, lower_source=True):
    """A sink drawn across, gate strap on the left, sources filled to the ties above and below."""
    fingers = block.shapes(key, "poly")
    bars = block.shapes(key, "m1")
    height = block.shapes(key, "activ")[0].width()
    length = block.shapes(key, "activ")[0].height()
    trans = block.place(key, x, y, 3)
    block.local(trans, "poly", fingers[0].left, -0.95, fingers[-1].right, -0.45)
    for finger in fingers:
        block.local(trans, "poly", finger.left, -0.95, finger.right, -0.1)
        middle = finger.center().x
        block.local(trans, "pc", middle - 0.1, -0.8, middle + 0.1, -0.6)
    block.local(trans, "m1", fingers[0].left, -0.85, fingers[-1].right, -0.55)
    block.box("m1", x, y - 0.23, x + length, y + TIE_GAP + 0.2)
    if lower_source and len(bars) == 3:
        block.box("m1", x, y - height - TIE_GAP - 0.2, x + length, y - bars[-1].left)
    drain = y - bars[1].center().x
    return drain, (y - fingers[-1].right, y - fingers[0].left)


def draw_sinks(block):
    stack_low = STRAP[1] + 0.6
    block.tie(-1.6, stack_low, STACK_X + SINK_WIDTH + 1.8, stack_low + TIE)
    top = stack_low + TIE
    spine = (STACK_X - 2.6, STACK_X - 1.8)
    nb_low = None
    rows = []
    for name in SINK_ROWS:
        y = top + TIE_GAP + block.shapes("sink", "activ")[0].width()
        if name == "rail":
            # the rail follower's sink left, the divider's sink right, both gated from the spine
            drain, _ = draw_sink(block, "rail_follower_sink", STACK_X, y)
            block.via(STACK_X - 0.95, y - 1.0, STACK_X - 0.45, y - 0.55, 1, 2)
            vr8_x = STACK_X + 20.0
            block.via(vr8_x - 0.5, drain - 0.22, vr8_x + 0.5, drain + 0.22, 1, 2)
            block.box("m2", vr8_x - 0.5, STRAP[1] - 1.0, vr8_x + 0.5, drain + 0.22)
            block.via(vr8_x - 0.5, STRAP[1] - 1.0, vr8_x + 0.5, STRAP[1], 2, 3)
            divider_x = STACK_X + RAIL_WIDTH + 5.0
            r8_drain, _ = draw_sink(block, "rail_sink", divider_x, y, lower_source=False)
            block.via(divider_x - 0.95, y - 1.0, divider_x - 0.45, y - 0.55, 1, 2)
            block.box("m2", spine[0], y - 1.0, divider_x - 0.45, y - 0.55)
            nb_low = y - 1.0
            rows.append((name, r8_drain, divider_x + RAIL_WIDTH))
        else:
            drain, gate = draw_sink(block, "sink", STACK_X, y)
            middle = (gate[0] + gate[1]) / 2
            block.via(STACK_X - 0.95, middle - 0.22, STACK_X - 0.45, middle + 0.22, 1, 2)
            block.box("m2", spine[0], middle - 0.22, STACK_X - 0.45, middle + 0.22)
            for x in RISERS[name]:
                block.via(x - 0.5, drain - 0.22, x + 0.5, drain + 0.22, 1, 4)
            rows.append((name, drain, None))
        top = y + TIE_GAP
        block.tie(-1.6, top, STACK_X + SINK_WIDTH + 1.8, top + TIE)
        top += TIE

    # join the ties on the right and carry NB down the left
    block.tie(STACK_X + SINK_WIDTH + 1.0, stack_low, STACK_X + SINK_WIDTH + 1.8, top)
    block.box("m2", spine[0], nb_low, spine[1], top - TIE)
    block.label("NB", "m2", spine[0], top - TIE - 2.0, spine[1], top - TIE)
    return rows, top


def draw_rail(block, rows):
    """The divider and the rail follower, right of the sinks."""
    # matching: none, both sides share the rail
    x0, y0 = STACK_X + SINK_WIDTH + 4.0, STRAP[1] + 1.6
    block.place("rail", x0, y0)

    collector = max(block.shapes("rail", "m1"), key=lambda b: b.top)
    base = min(block.shapes("rail", "m1"), key=lambda b: b.bottom)
    emitter = block.shapes("rail", "m2")[0]
    # the PCell's base bar is 0.65 um high, under its base fingers
    base_top = y0 + base.bottom + 0.65

    # emitter down onto the strap
    block.via(x0 + 4.0, y0 + emitter.bottom + 0.1, x0 + 10.0, y0 + emitter.top - 0.1, 2, 3)
    block.box("m3", x0 + 4.0, STRAP[1] - 1.0, x0 + 10.0, y0 + emitter.top - 0.1)

    # R8 from the divider's resistor and sink to the rail follower's base
    resistor_x, resistor_y = x0 + 30.0, y0 + 1.0
    block.place("rail_res", resistor_x, resistor_y)
    block.box("m1", x0 + base.right - 1.5, resistor_y - 0.43, resistor_x + 0.98, base_top)
    _, r8_drain, sink_end = rows[0]
    block.via(sink_end - 1.5, r8_drain - 0.22, sink_end - 0.5, r8_drain + 0.22, 1, 2)
    join = x0 + base.right + 5.0
    block.box("m2", sink_end - 1.5, r8_drain - 0.22, join + 0.5, r8_drain + 0.22)
    block.box("m1", join - 0.5, resistor_y - 0.43, join + 0.5, r8_drain + 0.22)
    block.via(join - 0.5, r8_drain - 0.22, join + 0.5, r8_drain + 0.22, 1, 2)
    block.label("R8", "m1", join + 2.0, resistor_y - 0.43, join + 4.0, base_top, port=False)

    # VCC to the collector and the resistor's top
    vcc_low = resistor_y + 19.13
    left = x0 + collector.left
    block.box("m1", left, y0 + collector.top - 0.3, left + 2.0, vcc_low + 1.0)
    block.box("m1", left, vcc_low, resistor_x + 0.98, vcc_low + 1.0)
    block.via(left, vcc_low, left + 6.0, vcc_low + 1.0, 1, 2)
    block.label("VCC", "m2", left, vcc_low, left + 6.0, vcc_low + 1.0)


def build(block):
    block.make_devices()
    row, tracks = draw_row(block)
    # the ring closes past the row or past the rail's resistor, whichever reaches further
    right = max(ROW_X + ROW_PITCH * (len(row) - 1) + 4.6, STACK_X + SINK_WIDTH + RAIL_REACH)
    left = -1.6
    bottom = min(low for _, low in tracks) - 1.2
    signal = {name: low for name, low in tracks if name != "VSS"}

    # tie the substrate above and below the row and around the block
    block.tie(left, -4.7, right, -3.9)
    block.tie(left, 16.8, right, 17.6)
    block.tie(left, bottom, right, bottom + TIE)

    # base tracks, grounded between the sides
    # matching: every base stub is as long and crosses the same tracks, so HP and HN load alike
    for name, low in tracks:
        if name == "VSS":
            block.box("m3", left, low, right, low + TRACK)
            for x in (left, right - TIE):
                block.via(x, low, x + TIE, low + TRACK, 1, 3)
        else:
            block.box("m3", left + 2.0, low, right - 2.0, low + TRACK)

    # enter HP and HN from the bottom edge, each crossing the other's track once
    middle = ROW_X + ROW_PITCH * (len(row) - 1) / 2
    for name, x in (("HP", middle - 6.0), ("HN", middle + 6.0)):
        block.box("m4", x - 1.0, bottom, x + 1.0, signal["HP"] + TRACK)
        block.via(x - 1.0, signal[name], x + 1.0, signal[name] + TRACK, 3, 4)
        block.label(name, "m4", x - 1.0, bottom, x + 1.0, bottom + 1.0)

    # output tracks and the rail strap over the row
    for low, high in OUT_TRACKS.values():
        block.box("m3", left + 2.0, low, right - 2.0, high)
    block.box("m3", left + 2.0, STRAP[0], right - 2.0, STRAP[1])
    block.label("VR8", "m3", left + 2.0, STRAP[0], left + 6.0, STRAP[1], port=False)

    rows, top = draw_sinks(block)
    draw_rail(block, rows)
    block.tie(left, bottom, left + TIE, top)
    block.tie(right - TIE, bottom, right, top)
    block.tie(STACK_X + SINK_WIDTH + 1.8, top - TIE, right, top)
    block.label("VSS", "m1", left + 0.1, 0.0, left + TIE - 0.1, 10.0)

    # output risers from the tracks over the sinks, one of each side out at the top edge
    for side in ("P", "N"):
        low = OUT_TRACKS[side][0]
        for x in RISERS[side]:
            half = 2.0 if x == EXIT[side] else 1.0
            high = top if x == EXIT[side] else rows[-1][1] + 1.0
            block.box("m4", x - half, low, x + half, high)
            block.via(x - 1.0, low + 0.6, x + 1.0, OUT_TRACKS[side][1] - 0.6, 3, 4)
        x = EXIT[side]
        block.label("VOUT" + side, "m4", x - 2.0, top - 1.0, x + 2.0, top)


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    block = Drawing("th_outbuf", DEVICES)
    print(f"drawing th_outbuf, {FOLLOWER_UNITS} follower units a side in one row")
    build(block)
    finish(block, BUILD, PICTURE, (560, 300))


if __name__ == "__main__":
    main()
