#!/usr/bin/env python3
"""Draws farvis_core from the SG13G2 PCells into build/layout/farvis_core.gds."""
from primitives import HALF, PAD, build

# string plan, typed here apart from spice/make_core.py so that LVS sees a slip in either.
# a run is the row and the first and last column of the string's units in it, in the string's order.
REF_RUNS = [
    (19, 14, 15), (18, 15, 1), (17, 1, 15), (16, 15, 1), (15, 1, 15), (14, 15, 1),
    (13, 1, 13), (12, 13, 1),
    (11, 1, 7), (10, 7, 1), (9, 1, 7), (8, 7, 1), (7, 1, 4),
]
REF_NODES = {0: "a", 77: "b", 135: "x", **{103 + k: f"rtap{k}" for k in range(32)}}
REF_HIGH = range(77, 103)
RT_RUNS = [
    (0, 3, 15), (1, 15, 1), (2, 1, 15), (3, 15, 1), (4, 1, 15), (5, 15, 1), (6, 1, 15),
    (7, 15, 9), (8, 9, 15), (9, 15, 9), (10, 9, 15), (11, 15, 9),
]
RT_NODES = {0: "vss", 138: "t", **{106 + k: f"ttap{k}" for k in range(32)}}
# runs, nodes, rhigh units, upward, edge of the taps
STRINGS = [(REF_RUNS, REF_NODES, REF_HIGH, False, "left"), (RT_RUNS, RT_NODES, range(0), True, "right")]

# resistor array, body of each unit from 0 to 2 um above its row
SLOT = 3.0
SLOTS = 17
ROWS = 20
ROW = 6.72
HIGH_ROWS = (12, 13)
MIDDLE = 8
HEAD_LOW, HEAD_HIGH = -0.28, 2.28
# a tap row lifts its seven taps into the seven tracks above it, and seven pin pitches make a row
TRACKS = 7
TRACK_FIRST = 2.86
TRACK_PITCH = 0.5
TAP_PITCH = 0.96
RING_LEFT = -1.8
RING_RIGHT = (SLOTS - 1) * SLOT + 3.8
RING_BOTTOM = -2.21
RING_TOP = (ROWS - 1) * ROW + 4.21

# fan between the ring and each edge, by a tap's distance in tracks from its block's middle
FAN = {1: 1.7, 2: 1.15, 3: 0.6}
EDGE = 2.2
LEFT_EDGE, RIGHT_EDGE = RING_LEFT - EDGE, RING_RIGHT + EDGE

# transistor array, every unit with its source on the left
MOS_ROWS = ["m1 m2 m5 m11 m1 m2", "m5 m11 m2 m1 m5 m11", "m11 m5 m1 m2 m11 m5", "m2 m1 m11 m5 m2 m1"]
MOS_NETS = {"m1": ("a", "a"), "m2": ("b", "b"), "m5": ("d5", "a"), "m11": ("ncas", "d5")}
BUSES = ["a", "b", "d5", "ncas"]
GATE_PITCH = 2.6
MOS_ROW = 5.2
MOS_X, MOS_Y = 22.5, RING_TOP + 1.11
MOS_LEFT, MOS_RIGHT = MOS_X - 2.0, 46.3
MOS_TOP = MOS_Y + 3 * MOS_ROW + 6.4
TOP_EDGE = MOS_TOP + 0.7
RISERS = {"a": 44.5, "d5": 43.95, "ncas": 43.4, "b": RING_LEFT - 0.6}
A_JOG = RING_TOP - 1.4

def row_y(row):
    return row * ROW


def slot_x(slot):
    return slot * SLOT


def centre_x(slot):
    return slot_x(slot) + 1.0


def gap_x(slot):
    return slot_x(slot) + 2.5


def head_y(row, side):
    return row_y(row) + (HEAD_HIGH if side == "top" else HEAD_LOW)


def track_y(row, index):
    return row_y(row) + TRACK_FIRST + TRACK_PITCH * index


def other(side):
    return "top" if side == "bottom" else "bottom"


def strap(drawing, row, slot, side):
    y = head_y(row, side)
    drawing.box("m1", slot_x(slot) + 0.02, y - 0.15, slot_x(slot + 1) + 1.98, y + 0.15)


def units(runs, up):
    """Row, slot and entry side of each unit, for a string that turns up or down at its run ends."""
    turn = "top" if up else "bottom"
    length = abs(runs[0][2] - runs[0][1]) + 1
    side = turn if length % 2 == 0 else other(turn)
    places = []
    for index, (row, first, last) in enumerate(runs):
        if index:
            assert (row, first) == (runs[index - 1][0] + (1 if up else -1), runs[index - 1][2])
            side = other(turn)
        step = 1 if last >= first else -1
        for slot in range(first, last + step, step):
            places.append((row, slot, side))
            side = other(side)
        assert side == turn or index == len(runs) - 1, f"run {index} does not end toward the next row"
    return places


def node(places, number):
    """Via spot of a node, the row whose channel above takes it, and its kind."""
    if number in (0, len(places)):
        row, slot, side = places[0] if number == 0 else places[-1]
        side = side if number == 0 else other(side)
        return centre_x(slot), head_y(row, side), row, side
    row, slot, side = places[number - 1]
    next_row, next_slot, _ = places[number]
    side = other(side)
    if next_row == row:
        return gap_x(min(slot, next_slot)), head_y(row, side), row, "strap"
    low = min(row, next_row)
    return centre_x(slot), head_y(low, "top"), low, "turn"


def draw_strings(drawing):
    """Places every segment with its straps and returns the spots of the ports and the taps."""
    kinds = {}
    ports = {}
    taps = []
    for runs, nodes, high, up, edge in STRINGS:
        places = units(runs, up)
        for number, (row, slot, _) in enumerate(places):
            kind = "rhigh" if number in high else "rppd"
            assert (row, slot) not in kinds and (kind == "rhigh") == (row in HIGH_ROWS), (row, slot)
            kinds[row, slot] = kind
        entries = {}
        for number, (row, _, _) in enumerate(places):
            entries.setdefault(row, number)

        for number in range(1, len(places)):
            row, slot, side = places[number - 1]
            next_row, next_slot, _ = places[number]
            if next_row == row:
                strap(drawing, row, min(slot, next_slot), other(side))
            else:
                x = centre_x(slot)
                low, high_row = sorted((row, next_row))
                drawing.box("m1", x - 0.15, head_y(low, "top") - 0.15, x + 0.15, head_y(high_row, "bottom") + 0.15)

        for number, name in nodes.items():
            x, y, row, kind = node(places, number)
            if name in ("a", "b", "vss"):
                ports[name] = (x, y, row, kind, places, number)
                continue
            assert kind != "bottom", f"{name} is an end under its unit"
            # seven taps a row, numbered from the track nearest the row below
            offset = number - entries[row]
            index = offset - 1 if up else TRACKS - 1 - offset
            assert 0 <= index < TRACKS, f"{name} lies outside a tap row"
            taps.append((name, edge, x, y, row, index))

    # dummies fill the free slots; those at the ends tie to the ring through both heads
    for row in range(ROWS):
        unit = drawing.device("rhigh", w="1.92u", l="2u") if row in HIGH_ROWS else drawing.device("rppd", w="2u", l="2u")
        for slot in range(SLOTS):
            drawing.place(unit, slot_x(slot), row_y(row))
        free = [slot for slot in range(SLOTS) if (row, slot) not in kinds]
        groups = []
        for slot in free:
            if groups and groups[-1][-1] == slot - 1:
                groups[-1].append(slot)
            else:
                groups.append([slot])
        for group in groups:
            left = RING_LEFT + 0.5 if group[0] == 0 else slot_x(group[0]) + 0.02
            right = RING_RIGHT - 0.5 if group[-1] == SLOTS - 1 else slot_x(group[-1]) + 1.98
            for side in ("bottom", "top"):
                y = head_y(row, side)
                drawing.box("m1", left, y - 0.15, right, y + 0.15)
            if 0 < group[0] and group[-1] < SLOTS - 1:
                assert MIDDLE in group, (row, group)

    # the middle dummies of the tap rows tie to a metal1 line in the free gap beside them,
    # which comes up from the channel under the lowest one
    rows = [row for row in range(ROWS) if (row, MIDDLE) not in kinds and
            any((row, slot) in kinds for slot in range(MIDDLE)) and
            any((row, slot) in kinds for slot in range(MIDDLE + 1, SLOTS))]
    assert rows == list(range(rows[0], rows[-1] + 1)), rows
    x = gap_x(MIDDLE - 1)
    line = track_y(rows[0] - 1, 3)
    drawing.box("m1", RING_LEFT + 0.5, line - 0.15, x + 0.15, line + 0.15)
    drawing.box("m1", x - 0.15, line - 0.15, x + 0.15, head_y(rows[-1], "top") + 0.15)
    for row in rows:
        for side in ("bottom", "top"):
            y = head_y(row, side)
            drawing.box("m1", x - 0.15, y - 0.15, slot_x(MIDDLE) + 0.5, y + 0.15)
    return ports, taps


def route_taps(drawing, taps):
    """Lifts each tap into the channel above its row and fans it out to its pin on the edge."""
    pins = {}
    middle = (TRACKS - 1) // 2
    for name, edge, x, y, row, index in taps:
        track = track_y(row, index)
        pin_y = track_y(row, middle) + TAP_PITCH * (index - middle)
        drawing.via(1, x, y)
        drawing.wire("m2", x, y, x, track)
        drawing.via(2, x, track)
        # metal3 alone: a jog's column lies beyond the tracks of the taps nearer the middle
        # and short of the pins of those farther out, so it crosses no other tap
        offset = FAN.get(abs(index - middle), 0)
        if edge == "left":
            column, end = RING_LEFT - offset, LEFT_EDGE + HALF
        else:
            column, end = RING_RIGHT + offset, RIGHT_EDGE - HALF
        if index == middle:
            column = x
        drawing.wire("m3", x, track, column, track)
        drawing.wire("m3", column, track, column, pin_y)
        drawing.wire("m3", column, pin_y, end, pin_y, PAD)
        drawing.pin("m3", name, end, pin_y)
        pins[name] = pin_y

    # a selector abuts each edge, so its taps come in code order at one pitch
    for prefix in ("rtap", "ttap"):
        ys = [pins[f"{prefix}{k}"] for k in range(32)]
        steps = {round(after - before, 3) for before, after in zip(ys, ys[1:])}
        assert steps in ({TAP_PITCH}, {-TAP_PITCH}), (prefix, steps)


def route_ports(drawing, ports):
    # a leaves the foot of the string for its riser at the transistor array
    x, y, row, side, places, _ = ports["a"]
    if side == "bottom":
        # its own unit stands over the head, so it rises through the gap toward the next unit
        slot, next_slot = places[0][1], places[1][1]
        x = gap_x(min(slot, next_slot))
        drawing.box("m1", centre_x(slot), y - 0.15, x, y + 0.15)
    drawing.via(1, x, y)
    drawing.wire("m2", x, y, x, A_JOG)
    drawing.wire("m2", x, A_JOG, RISERS["a"], A_JOG)

    # b from its turn strap out to the left riser
    x, y, row, _, _, _ = ports["b"]
    track = track_y(row, 3)
    drawing.via(1, x, y)
    drawing.wire("m2", x, y, x, track)
    drawing.via(2, x, track)
    drawing.wire("m3", x, track, RISERS["b"], track)
    drawing.via(2, RISERS["b"], track)

    # the foot of rt joins the dummy beside it
    x, y, row, _, places, _ = ports["vss"]
    slot, next_slot = places[0][1], places[1][1]
    beside = slot - (1 if next_slot > slot else -1)
    drawing.box("m1", centre_x(beside), y - 0.15, centre_x(slot), y + 0.15)
    return {"a": A_JOG, "b": track}


def draw_transistors(drawing, starts):
    nmos = drawing.device("nmos", w="2.25u", l="1.5u", ng="1")
    for row, names in enumerate(MOS_ROWS):
        y0 = MOS_Y + row * MOS_ROW
        bus_y = {net: y0 + 3.2 + 0.5 * k for k, net in enumerate(BUSES)}
        reach = {net: [RISERS[net]] for net in BUSES}
        for unit, name in enumerate([None] + names.split() + [None]):
            x0 = MOS_X + unit * GATE_PITCH
            drawing.place(nmos, x0, y0)

            # gate contacts above the channel
            drawing.box("poly", x0 + 0.34, y0 + 2.25, x0 + 1.84, y0 + 2.83)
            for cx in (0.56, 1.46):
                drawing.box("cont", x0 + cx, y0 + 2.55, x0 + cx + 0.16, y0 + 2.71)
            drawing.box("m1", x0 + 0.49, y0 + 2.48, x0 + 1.69, y0 + 2.78)

            # source to the row's vss rail
            drawing.box("m1", x0 + 0.07, y0 - 0.6, x0 + 0.23, y0 + 0.1)
            if name is None:
                drawing.box("m1", x0 + 1.95, y0 - 0.6, x0 + 2.11, y0 + 0.1)
                drawing.box("m1", x0 + 0.07, y0 + 2.15, x0 + 0.23, y0 + 2.78)
                drawing.box("m1", x0 + 0.07, y0 + 2.48, x0 + 0.6, y0 + 2.78)
                continue

            # gate and drain up to their buses
            drain, gate = MOS_NETS[name]
            for x, y, net in ((x0 + 1.09, y0 + 2.63, gate), (x0 + 2.03, y0 + 1.125, drain)):
                drawing.via(1, x, y)
                drawing.wire("m2", x, y, x, bus_y[net])
                drawing.via(2, x, bus_y[net])
                reach[net].append(x)
        drawing.box("m1", MOS_LEFT + 0.3, y0 - 0.75, MOS_RIGHT - 0.3, y0 - 0.45)

        for net in BUSES:
            drawing.wire("m3", min(reach[net]), bus_y[net], max(reach[net]), bus_y[net])
            drawing.via(2, RISERS[net], bus_y[net])
            starts.setdefault(net, bus_y[net])

    # every riser runs up to its pin on the top edge
    for net in BUSES:
        drawing.wire("m2", RISERS[net], starts[net], RISERS[net], TOP_EDGE - HALF)
        drawing.pin("m2", net, RISERS[net], TOP_EDGE - HALF)


def check_centroids():
    # every matched device has its centroid at the middle of the array
    for device in MOS_NETS:
        places = [(row, column) for row, names in enumerate(MOS_ROWS)
                  for column, name in enumerate(names.split()) if name == device]
        rows = sum(row for row, _ in places) / len(places)
        columns = sum(column for _, column in places) / len(places)
        assert (rows, columns) == ((len(MOS_ROWS) - 1) / 2, (len(MOS_ROWS[0].split()) - 1) / 2), device


def draw(drawing):
    check_centroids()
    ports, taps = draw_strings(drawing)
    route_taps(drawing, taps)
    starts = route_ports(drawing, ports)
    draw_transistors(drawing, starts)

    # the resistor ring's top bar is also the bottom bar of the transistor ring
    drawing.ring(RING_LEFT, RING_BOTTOM, RING_RIGHT, RING_TOP)
    drawing.ring(MOS_LEFT, RING_TOP - 1, MOS_RIGHT, MOS_TOP, bottom=False)
    drawing.pin("m1", "vss", (MOS_LEFT + MOS_RIGHT) / 2, MOS_TOP - 0.5)

    drawing.nofill([(RING_LEFT, RING_BOTTOM, RING_RIGHT, RING_TOP), (MOS_LEFT, RING_TOP - 1, MOS_RIGHT, MOS_TOP)])


if __name__ == "__main__":
    build("farvis_core", draw, __doc__)
