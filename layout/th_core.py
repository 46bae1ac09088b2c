#!/usr/bin/env python3
# th_core layout

import sys

from drawing import ROOT, Drawing, finish

BUILD = ROOT / "build/core"

PICTURE = ROOT / "doc/th_core_layout.png"

# device counts, per side
Q5_UNITS = 4
Q7_UNITS = 2
# The last replica string of each side trims the null. Its Nx (1 to 10) must match
# cells/th_core.spice.
REPLICA_STRINGS = 5
TRIM_NX = 3
REPLICA_JUNCTIONS = 5
# R_X delays the strings' drive as R_B delays B5, and its length must match cells/th_core.spice
DELAY_LENGTH = 49.6
# The crossed strap is a Metal3 plate on the string top under a Metal4 plate on the hold, with
# about 0.5 fF per um of its length.
STRAP_LENGTH = 6.4
TAIL_UNITS = 12
TAIL_COLUMNS = 4

# devices of cells/th_core.spice
DEVICES = {
    "q5": ("npn13G2", {"Nx": 1}),
    "q7": ("npn13G2V", {"Nx": 1, "le": "1u"}),
    "replica": ("npn13G2", {"Nx": 10}),
    "trim": ("npn13G2", {"Nx": TRIM_NX}),
    "hold_cap": ("cmim", {"w": "25.8u", "l": "25.8u"}),
    "base_res": ("rppd", {"w": "2u", "l": "9.8u", "b": 0}),
    "delay_res": ("rsil", {"w": "0.5u", "l": f"{DELAY_LENGTH}u"}),
    "hold_switch": ("nmosHV", {"w": "40u", "l": "0.45u", "ng": 8}),
    "tail": ("nmosHV", {"w": "40u", "l": "1u", "ng": 8}),
}

# floorplan, um
ROW_PITCH = 9.0
TRACK = 1.0
TRACK_PITCH = 1.6
TOP_TRACKS = ["VSS", "HP", "VSS", "HN", "VSS", "AN", "VSS", "AP", "VSS", "TN", "VSS", "TP", "VSS"]
BOTTOM_TRACKS = ["VSS", "B5P", "VSS", "B5N", "VSS", "TAILP", "VSS", "TAILN", "VSS", "SAMP"]
HOLD_TRACKS = ["VSS", "HP", "VSS", "HN", "VSS"]
STRING_PITCH = 8.0
JUNCTION_PITCH = 24.0
TAIL_PITCH_X = 13.0
TAIL_PITCH_Y = 9.0


def pairs(count):
    """Order units P N N P P N ..., which centers both sides for an even count."""
    order = []
    for index in range(count):
        order += ["P", "N"] if index % 2 == 0 else ["N", "P"]
    return order


def other(side):
    return "N" if side == "P" else "P"


def track_group(core, names, start, direction, x_signal, x_shield, tie_y):
    """Draw tracks with a grounded shield beside each signal track and return their low edges."""
    lows = {}
    for index, name in enumerate(names):
        low = start + direction * TRACK_PITCH * index - (TRACK if direction < 0 else 0)
        lows.setdefault(name, []).append(low)
        span = x_shield if name == "VSS" else x_signal
        core.box("m3", -span, low, span, low + TRACK)
        if name == "VSS":
            for sign in (-1, 1):
                core.via(sign * (x_shield - 1.0), low, sign * x_shield, low + TRACK, 1, 3)
    shields = lows["VSS"]
    for sign in (-1, 1):
        core.box("m1", sign * (x_shield - 1.0), min(shields + [tie_y]),
                 sign * x_shield, max(shields + [tie_y]) + TRACK)
    return {name: values if name == "VSS" else values[0] for name, values in lows.items()}


# row of switch followers and track devices
def draw_row(core, top, bottom):
    q5, q7 = pairs(Q5_UNITS), pairs(Q7_UNITS)
    half = len(q5) // 2
    row = [("dummy", None)] + [("q5", s) for s in q5[:half]] + [("q7", s) for s in q7] \
        + [("q5", s) for s in q5[half:]] + [("dummy", None)]
    center = (len(row) - 1) / 2

    def stub(x1, x2, y_device, net, upward):
        # run every stub to the far edge of the farthest track of its kind, so both sides match
        tracks = top if upward else bottom
        kind = net.rstrip("PN") if net != "SAMP" else net
        lows = [low for name, low in tracks.items() if name.rstrip("PN") == kind or name == net]
        end = max(lows) + TRACK if upward else min(lows)
        core.box("m2", x1, y_device, x2, end)
        low = tracks[net]
        core.via(x1, low, x2, low + TRACK, 2, 3)

    for index, (kind, side) in enumerate(row):
        x = (index - center) * ROW_PITCH
        if kind == "q7":
            core.place("q7", x - 3.87, -3.6)
            core.box("m1", x - 0.9, 2.0, x - 0.3, 5.0)
            core.via(x - 0.9, 4.2, x - 0.3, 5.0, 1, 2)
            stub(x - 0.9, x - 0.3, 4.2, "H" + side, True)
            core.box("m1", x - 0.5, -4.5, x - 0.1, -2.0)
            core.via(x - 0.9, -5.1, x - 0.1, -4.3, 1, 2)
            stub(x - 0.9, x - 0.3, -4.3, "SAMP", False)
            stub(x + 0.2, x + 0.8, 0.0, "TAIL" + side, False)
            continue
        core.place("q5", x, 0.0)
        if kind == "dummy":
            core.box("m1", x - 0.2, -1.26, x + 0.2, 1.25)
            core.box("m1", x - 0.9, min(bottom["VSS"]) - 1.2, x - 0.3, -1.02)
            continue
        # collector up on the left, emitter out to the right, so A and H stay apart
        core.box("m1", x - 0.9, 1.01, x - 0.3, 5.0)
        core.via(x - 0.9, 4.2, x - 0.3, 5.0, 1, 2)
        stub(x - 0.9, x - 0.3, 4.2, "A" + side, True)
        core.box("m2", x + 0.5, -0.3, x + 3.2, 0.3)
        stub(x + 2.6, x + 3.2, -0.3, "H" + side, True)
        core.box("m1", x - 0.9, -5.0, x - 0.3, -1.02)
        core.via(x - 0.9, -5.0, x - 0.3, -4.2, 1, 2)
        stub(x - 0.9, x - 0.3, -4.2, "B5" + side, False)

    # ground a line between neighboring units, which keeps one unit's A off the next unit's H
    shields = top["VSS"]
    for index in range(len(row) - 1):
        x = (index + 0.5 - center) * ROW_PITCH
        core.box("m2", x - 0.3, 4.0, x + 0.3, max(shields) + TRACK)
        for low in shields:
            core.via(x - 0.3, low, x + 0.3, low + TRACK, 2, 3)


def replica_columns():
    """Columns of the replica array, left to right, as (side, string number, device).

    The trim strings take the middle, P left of N, which keeps the array a mirror image.
    Each side numbers its full strings left to right and its trim string last.
    """
    order = pairs(REPLICA_STRINGS)
    half = len(order) // 2
    sides = order[:half] + ["P", "N"] + order[half:]
    count = {"P": 0, "N": 0}
    columns = []
    for index, side in enumerate(sides):
        if index in (half, half + 1):
            columns.append((side, REPLICA_STRINGS + 1, "trim"))
        else:
            count[side] += 1
            columns.append((side, count[side], "replica"))
    return columns


# replica strings, one column each, driven from their own side's top track
def draw_replicas(core, base_y, top, hold):
    columns = replica_columns()
    t_low = min(top["TP"], top["TN"])
    h_high = max(hold["HP"], hold["HN"]) + TRACK
    for column, (side, number, key) in enumerate(columns):
        x = (column - (len(columns) - 1) / 2) * STRING_PITCH
        # take the base and collector bars and the emitter's far end from the PCell
        bars = [bar for bar in core.shapes(key, "m1") if bar.left < -0.9]
        reach = core.shapes(key, "m2")[0].right - 0.575
        # abut the cells, so that each mid-node's strap spans only the gap between two cells
        pitch = core.cells[key].dbbox().width() + JUNCTION_PITCH - core.cells["replica"].dbbox().width()
        last = base_y + pitch * (REPLICA_JUNCTIONS - 1)
        for junction in range(REPLICA_JUNCTIONS):
            y = base_y + pitch * junction
            trans = core.place(key, x, y, 1 if side == "P" else 5)
            # tie collector to base at the lower end
            core.local(trans, "m1", -1.9, bars[0].bottom, -1.2, bars[-1].top)
            for bar in bars:
                core.local(trans, "m1", -1.9, bar.bottom, bar.left + 0.025, bar.top)
            core.via(x - 0.35, y - 1.9, x + 0.35, y - 1.2, 1, 2)
            if junction < REPLICA_JUNCTIONS - 1:
                core.box("m2", x - 0.3, y + reach, x + 0.3, y + pitch - 1.2)
                node = f"R{side}{number}{'ABCDEFGH'[junction]}"
                middle = y + (reach + pitch - 1.2) / 2
                core.label(node, "m2", x - 0.3, middle - 0.5, x + 0.3, middle + 0.5, port=False)
        core.via(x - 0.35, base_y - 1.9, x + 0.35, base_y - 1.2, 2, 4)
        core.box("m4", x - 0.35, t_low, x + 0.35, base_y - 1.2)
        low = top["T" + side]
        core.via(x - 0.35, low, x + 0.35, low + TRACK, 3, 4)
        core.box("m2", x - 0.3, last + reach, x + 0.3, h_high)
        low = hold["H" + side]
        core.via(x - 0.3, low, x + 0.3, low + TRACK, 2, 3)


# R_X and the crossed strap of one side, in the gap between the replica array and the hold riser
def draw_cross(core, side, top, base_y, array_half, hold_x):
    def mirror(value):
        return value if side == "P" else -value

    edge = array_half + 2.4
    tap, drop, body = mirror(-edge - 5.6), mirror(-edge), mirror(-edge - 2.8)
    plate_low, plate_high = base_y + 6.0, base_y + 6.0 + STRAP_LENGTH
    low_end = plate_high + 2.0
    high_end = low_end + DELAY_LENGTH

    # stand R_X upright above the strap
    core.place("delay_res", body - 0.25, low_end)

    # tap the opposite A with a Metal2 riser, clear of the grounded line between row units
    drive = top["A" + other(side)]
    core.box("m2", tap - 0.3, drive, tap + 0.3, low_end - 0.2)
    core.via(tap - 0.3, drive, tap + 0.3, drive + TRACK, 2, 3)
    core.box("m1", tap - 0.3, low_end - 0.8, body + mirror(0.23), low_end - 0.07)
    core.via(tap - 0.3, low_end - 0.8, tap + 0.3, low_end - 0.2, 1, 2)

    # bring R_X's far end down to this side's top track
    string_top = top["T" + side]
    core.box("m1", body - mirror(0.23), high_end + 0.07, drop + mirror(0.3), high_end + 0.8)
    core.via(drop - 0.3, high_end + 0.2, drop + 0.3, high_end + 0.8, 1, 2)
    core.box("m2", drop - 0.3, string_top, drop + 0.3, high_end + 0.8)
    core.via(drop - 0.3, string_top, drop + 0.3, string_top + TRACK, 2, 3)

    # cross the string top onto this side's hold, behind R_X as the strings are
    core.box("m4", hold_x, plate_low - 0.4, mirror(-edge - 0.8), plate_high + 0.4)
    core.box("m3", tap + mirror(0.6), plate_low, drop + mirror(0.3), plate_high)
    core.via(drop - 0.3, plate_high - 1.0, drop + 0.3, plate_high, 2, 3)
    core.label("T" + side, "m3", mirror(-edge - 2.8), string_top, mirror(-edge - 1.8),
               string_top + TRACK, port=False)


def draw_mos(core, key, x, y):
    """Gate strap below, drain strap above, source strap through the middle."""
    bars = core.shapes(key, "m1")
    fingers = core.shapes(key, "poly")
    core.place(key, x, y)
    core.box("poly", x + fingers[0].left, y - 0.95, x + fingers[-1].right, y - 0.45)
    for finger in fingers:
        core.box("poly", x + finger.left, y - 0.95, x + finger.right, y - 0.1)
        middle = x + finger.center().x
        core.box("pc", middle - 0.1, y - 0.8, middle + 0.1, y - 0.6)
    core.box("m1", x + fingers[0].left, y - 0.85, x + fingers[-1].right, y - 0.55)
    for index, bar in enumerate(bars):
        if index % 2:
            core.box("m1", x + bar.left, y + 4.9, x + bar.right, y + 5.9)
        else:
            core.box("m1", x + bar.left - 0.05, y + 2.35, x + bar.right + 0.05, y + 2.65)
            core.box("v1", x + bar.left - 0.02, y + 2.4, x + bar.right + 0.02, y + 2.6)
    core.box("m1", x + bars[1].left, y + 5.6, x + bars[-2].right, y + 5.9)
    core.box("m2", x + bars[0].left - 0.05, y + 2.3, x + bars[-1].right + 0.05, y + 2.7)
    return x + bars[0].left, x + bars[-1].right


# one side of the far region: R_B, Q6 and the tail array
def draw_far_side(core, side, bottom, y0, hold_y, nb_y, ring_y, a_column):
    def mirror(value):
        return value if side == "P" else -value

    # place R_B between A and B5
    core.place("base_res", -53.0 if side == "P" else 62.8, y0 - 6.6, 1)
    core.box("m1", mirror(-a_column - 0.6), y0 - 6.2, mirror(-62.93), y0 - 5.0)
    core.via(mirror(-a_column - 0.6), y0 - 6.2, mirror(-a_column + 0.6), y0 - 5.0, 1, 4)
    core.box("m1", mirror(-52.87), y0 - 6.2, mirror(-49.9), y0 - 5.0)
    core.via(mirror(-51.1), y0 - 6.2, mirror(-49.9), y0 - 5.0, 1, 4)
    track = bottom["B5" + side]
    core.box("m4", mirror(-51.1), y0 - 6.2, mirror(-49.9), track + TRACK)
    core.via(mirror(-51.1), track, mirror(-49.9), track + TRACK, 3, 4)

    # strap the hold switch
    width = core.shapes("hold_switch", "activ")[0].width()
    left, right = draw_mos(core, "hold_switch", -46.0 if side == "P" else 46.0 - width, y0 - 8.1)
    inner, outer = (right, left) if side == "P" else (left, right)
    core.box("m1", mirror(-51.1), y0 - 2.5, inner, y0 - 2.2)
    core.via(mirror(-51.1), y0 - 2.95, mirror(-49.9), y0 - 1.75, 1, 4)
    core.box("m2", outer, y0 - 5.8, mirror(-33.9), y0 - 5.4)
    core.via(mirror(-35.1), y0 - 6.2, mirror(-33.9), y0 - 5.0, 2, 4)
    gate_x = (left + right) / 2
    core.box("m1", gate_x - 0.6, hold_y, gate_x + 0.6, y0 - 8.65)
    core.via(gate_x - 0.6, hold_y, gate_x + 0.6, hold_y + TRACK, 1, 3)

    # array the steering tails
    width = core.shapes("tail", "activ")[0].width()
    row_y = [y0 - 21.1 - TAIL_PITCH_Y * row for row in range(TAIL_UNITS // TAIL_COLUMNS)]
    column_x = [-59.0 + TAIL_PITCH_X * column if side == "P" else
                59.0 - TAIL_PITCH_X * column - width for column in range(TAIL_COLUMNS)]
    spans = [draw_mos(core, "tail", x, y) for y in row_y for x in column_x]
    inner = max(span[1] for span in spans) if side == "P" else min(span[0] for span in spans)
    outer = min(span[0] for span in spans) if side == "P" else max(span[1] for span in spans)
    for y in row_y:
        core.box("m1", outer, y + 5.6, inner, y + 5.9)
        core.box("m1", outer, y - 0.85, mirror(-7.2), y - 0.55)
        core.via(mirror(-7.8), y - 1.0, mirror(-7.2), y - 0.4, 1, 2)
        core.box("m2", mirror(-62.4), y + 2.3, inner, y + 2.7)
        core.via(mirror(-62.4), y + 2.1, mirror(-61.6), y + 2.9, 1, 2)
        core.via(mirror(-35.1), y + 5.35, mirror(-33.9), y + 6.35, 1, 4)
        core.tie(-64.0, y - 2.4, 64.0, y - 1.6)
    core.tie(mirror(-62.4), ring_y + 0.8, mirror(-61.6), y0 - 12.4)
    core.box("m2", mirror(-7.8), nb_y, mirror(-7.2), row_y[0] - 0.4)
    core.via(mirror(-7.8), nb_y, mirror(-7.2), nb_y + TRACK, 2, 3)
    track = bottom["TAIL" + side]
    core.box("m4", mirror(-35.1), row_y[-1] + 5.35, mirror(-33.9), track + TRACK)
    core.via(mirror(-35.1), track, mirror(-33.9), track + TRACK, 3, 4)


# hold capacitors with a dummy ring
def draw_caps(core, feed_y, hold, ring_y):
    plate_y = feed_y + 3.5
    bottom = plate_y + 0.6
    mim_y = bottom + 3.5
    top = mim_y + 25.8 + 3.5
    core.box("m5", -32.4, plate_y, 32.4, top + 0.6)
    feed_low = min(hold["HP"], hold["HN"])
    for side, x in (("P", -28.3), ("N", 2.5)):
        core.place("hold_cap", x, mim_y)
        middle = x + 12.9
        core.box("m4", middle - 1.0, feed_low, middle + 1.0, feed_y + 2.0)
        low = hold["H" + side]
        core.via(middle - 0.6, low, middle + 0.6, low + TRACK, 3, 4)
        core.via(middle - 1.0, feed_y, middle + 1.0, feed_y + 2.0, 4, 6)
        core.box("m6", middle - 1.5, feed_y, middle + 1.5, mim_y + 1.0)

    # ring with dummy strips, split where the feeds enter
    strips = [(-31.8, bottom, -29.8, top), (29.8, bottom, 31.8, top),
              (-31.8, top - 2.0, 31.8, top), (-1.0, bottom, 1.0, top),
              (-31.8, bottom, -18.7, bottom + 2.0), (-12.1, bottom, 12.1, bottom + 2.0),
              (18.7, bottom, 31.8, bottom + 2.0)]
    for x1, y1, x2, y2 in strips:
        core.box("mimcap", x1, y1, x2, y2)
        core.box("m6", x1 + 0.18, y1 + 0.18, x2 - 0.18, y2 - 0.18)
        middle_x, middle_y = (x1 + x2) / 2, (y1 + y2) / 2
        core.box("mimcc", middle_x - 0.6, middle_y - 0.6, middle_x + 0.6, middle_y + 0.6)

    # ground the dummies and the bottom plate
    core.box("m6", -1.5, top - 0.18, 1.5, top + 3.3)
    core.box("v5", -0.5, top + 1.6, 0.5, top + 2.6)
    for x in (-24.0, 0.0, 24.0):
        core.box("m5", x - 1.5, top, x + 1.5, ring_y + 1.0)
        core.via(x - 0.6, ring_y - 0.2, x + 0.6, ring_y + 1.0, 1, 5)
    return top


def build(core):
    core.make_devices()

    # size the core from the row and the replica array
    units = len(pairs(Q5_UNITS)) + len(pairs(Q7_UNITS)) + 2
    array_half = (len(replica_columns()) - 1) / 2 * STRING_PITCH + 3.8
    side = max((units - 1) / 2 * ROW_PITCH + 3.35, array_half + 9.0)
    h_column = array_half + 10.2
    a_column = side + 4.55
    edge = side + 10.95

    # run tracks above and below the row
    top_tie = 6.0 + TRACK_PITCH * len(TOP_TRACKS) + 0.2
    top = track_group(core, TOP_TRACKS, 6.0, 1, side + 5.75, side + 1.75, top_tie)
    core.tie(-side - 2.15, top_tie, side + 2.15, top_tie + 0.8)
    bottom_tie = -6.0 - TRACK_PITCH * len(BOTTOM_TRACKS) - 1.0
    bottom = track_group(core, BOTTOM_TRACKS, -6.0, -1, side + 0.15, side + 1.75, bottom_tie)
    core.tie(-side - 2.15, bottom_tie, side + 2.15, bottom_tie + 0.8)
    samp = bottom["SAMP"]
    core.box("m3", -edge, samp, edge, samp + TRACK)
    core.label("SAMP", "m3", edge - 1.0, samp, edge, samp + TRACK)
    for name in ("B5P", "B5N", "TAILP", "TAILN"):
        core.label(name, "m3", -1.0, bottom[name], 1.0, bottom[name] + TRACK, port=False)
    draw_row(core, top, bottom)

    # stack the replica array and the hold tracks above it
    base_y = top_tie + 0.8 + 3.35 + 1.0
    array_top = base_y + JUNCTION_PITCH * (REPLICA_JUNCTIONS - 1) + 20.0
    hold_tie = array_top + 0.8
    core.tie(-h_column - 2.6, hold_tie, h_column + 2.6, hold_tie + 0.8)
    hold = track_group(core, HOLD_TRACKS, hold_tie + 1.8, 1, h_column + 0.6, h_column + 2.6,
                       hold_tie)
    draw_replicas(core, base_y, top, hold)
    for name, sign in (("P", -1), ("N", 1)):
        draw_cross(core, name, top, base_y, array_half, sign * (h_column + 0.6))

    # raise the hold nodes beside the replica array
    for name, sign in (("HP", -1), ("HN", 1)):
        x1, x2 = sign * (h_column + 0.6), sign * (h_column - 0.6)
        core.box("m4", x1, top[name], x2, hold[name] + TRACK)
        core.via(x1, top[name], x2, top[name] + TRACK, 3, 4)
        core.via(x1, hold[name], x2, hold[name] + TRACK, 3, 4)
        core.box("m4", sign * edge, 70.0, x2, 71.2)
        core.label(name, "m4", sign * edge, 70.0, sign * (edge - 1.0), 71.2)

    # drop A from the row to R_B
    y0 = bottom_tie + 0.8
    for name, sign in (("AP", -1), ("AN", 1)):
        x1, x2 = sign * (a_column + 0.6), sign * (a_column - 0.6)
        core.box("m4", x1, y0 - 6.2, x2, top[name] + TRACK)
        core.via(x1, top[name], x2, top[name] + TRACK, 3, 4)
        core.box("m4", sign * edge, -1.0, x2, 0.2)
        core.label(name, "m4", sign * edge, -1.0, sign * (edge - 1.0), 0.2)

    # draw the far side of the row
    hold_y, nb_y, ring_bottom = y0 - 11.2, y0 - 43.6, y0 - 45.8
    core.box("m3", -edge, hold_y, edge, hold_y + TRACK)
    core.label("HOLD", "m3", edge - 1.0, hold_y, edge, hold_y + TRACK)
    core.box("m3", -edge, nb_y, edge, nb_y + TRACK)
    core.label("NB", "m3", edge - 1.0, nb_y, edge, nb_y + TRACK)
    core.tie(-side - 2.15, y0 - 13.2, side + 2.15, y0 - 12.4)
    for name in ("P", "N"):
        draw_far_side(core, name, bottom, y0, hold_y, nb_y, ring_bottom, a_column)

    # place the hold capacitors
    feed_y = hold_tie + 1.8 + TRACK_PITCH * len(HOLD_TRACKS) + 0.8
    ring_top = feed_y + 3.5 + 0.6 + 3.5 + 25.8 + 3.5 + 5.0
    draw_caps(core, feed_y, hold, ring_top)

    # close the substrate ring and label the supplies
    ring = side + 10.15
    core.tie(-ring, ring_bottom, ring, ring_bottom + 0.8)
    core.tie(-ring, ring_top, ring, ring_top + 0.8)
    core.tie(-ring, ring_bottom, -ring + 0.8, ring_top + 0.8)
    core.tie(ring - 0.8, ring_bottom, ring, ring_top + 0.8)
    core.label("VSS", "m1", -10.0, ring_bottom + 0.1, 10.0, ring_bottom + 0.7)
    core.box("m3", -10.0, ring_top + 1.6, 10.0, ring_top + 2.6)
    core.label("VCC", "m3", -10.0, ring_top + 1.6, 10.0, ring_top + 2.6)


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    if not 1 <= TRIM_NX <= 10:
        sys.exit(f"TRIM_NX is {TRIM_NX}, but npn13G2 takes Nx from 1 to 10")
    core = Drawing("th_core", DEVICES)
    print(f"drawing th_core, {REPLICA_STRINGS} replica strings of Nx=10 and one trim string "
          f"of Nx={TRIM_NX} a side")
    build(core)
    finish(core, BUILD, PICTURE)


if __name__ == "__main__":
    main()
