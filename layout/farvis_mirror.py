#!/usr/bin/env python3
"""Draws farvis_mirror from the SG13G2 PCells into build/layout/farvis_mirror.gds."""
from primitives import HALF, PAD, WIRE, build

# matched rows, every unit a pair of half-width fingers, mirror-symmetric about the middle.
# the cascode row repeats the order under the units, and a dummy ends each row.
ROW_HALF = ["m7", "m4", "m6", "m4", "m3", "m4", "m10", "m4"]
ROW = ROW_HALF + ROW_HALF[::-1]
SLOTS = len(ROW) + 2
DRAINS = {"m3": "n3", "m4": "n4", "m6": "n6", "m7": "n7", "m10": "n10"}
OUTPUTS = {"m3": "pbias", "m4": "b", "m6": "x", "m7": "t", "m10": "ncas"}
UNIT_W, UNIT_L, M10_W = 3.45, 2.3, 3.865
CASCODE_W, CASCODE_L = 6.0, 2.0

PITCH = 3.4
X0 = 4.5
UNIT_Y = 31.0
CASCODE_Y = 21.0
TRACK = 0.5
INNER_BUSES = ["n7", "n4", "n6", "n3", "n10"]
OUTER_BUSES = ["t", "x", "b", "pbias", "ncas"]
INNER_Y = {net: UNIT_Y - 1.0 - TRACK * k for k, net in enumerate(INNER_BUSES)}
OUTER_Y = {net: CASCODE_Y - 1.0 - TRACK * k for k, net in enumerate(OUTER_BUSES)}

# n-well ring, with m8 beyond the right dummy
M8_X = X0 + SLOTS * PITCH + 0.4
WELL_LEFT, WELL_RIGHT = X0 - 2.0, M8_X + 4.68 + 2.0
WELL_BOTTOM, WELL_TOP = 16.2, 37.0

# nmos ring under the well, m5c and m9 turned a quarter so that their gates run along the row
NMOS_Y = 4.1
SUB_BOTTOM, SUB_TOP = 2.0, 14.9
PCAS_X = M8_X + 4.53
PBIAS_X = X0 - 0.5
B_X = X0 - 1.5

RIGHT = WELL_RIGHT + 0.24 + 2.06
TOP = WELL_TOP + 0.24 + 2.06


def slot_x(slot):
    return X0 + slot * PITCH


def gap_x(slot):
    # a free metal2 column between the cascode drain of slot and the next unit
    return slot_x(slot) + 3.05


M5C_LEFT = gap_x(7) + 0.38
M9_RIGHT = WELL_RIGHT - 2.7
SUB_LEFT = M5C_LEFT - 2.7


def gate_tab(drawing, start, end, edge, step, turned=False):
    """Poly tab and a row of contacts beyond the channel edge, on a gate from start to end."""
    def put(layer, a1, b1, a2, b2):
        drawing.box(layer, *((b1, a1, b2, a2) if turned else (a1, b1, a2, b2)))

    put("poly", start, edge, end, edge + 0.58 * step)
    middle = edge + 0.38 * step
    left = start + 0.22
    while left + 0.23 <= end:
        put("cont", left, middle - 0.08, left + 0.16, middle + 0.08)
        left += 0.5
    put("m1", start + 0.15, middle - 0.15, left - 0.27, middle + 0.15)
    return middle


def tie_dummy(drawing, x0, y0, length, width):
    # gate, source and drain tied together above the channel
    top = gate_tab(drawing, x0 + 0.34, x0 + 0.34 + length, y0 + width, 1)
    drain = x0 + length + 0.45
    drawing.box("m1", x0 + 0.07, y0 + width, x0 + 0.23, top + 0.15)
    drawing.box("m1", drain, y0 + width, drain + 0.16, top + 0.15)
    drawing.box("m1", x0 + 0.07, top - 0.15, drain + 0.16, top + 0.15)
    return top


def drop(drawing, x, y, bus_y):
    drawing.via(1, x, y)
    drawing.wire("m2", x, y, x, bus_y)
    drawing.via(2, x, bus_y)


def draw_rows(drawing, reach):
    cascode = drawing.device("pmos", w=f"{CASCODE_W}u", l=f"{CASCODE_L}u", ng="1")
    for slot in range(SLOTS):
        name = ROW[slot - 1] if 0 < slot <= len(ROW) else None
        x0 = slot_x(slot)
        width = M10_W if name == "m10" else UNIT_W
        drawing.place(drawing.device("pmos", w=f"{width}u", l=f"{UNIT_L}u", ng="1"), x0, UNIT_Y)
        drawing.place(cascode, x0, CASCODE_Y)
        drawing.box("m1", x0 + 0.07, UNIT_Y + width, x0 + 0.23, WELL_TOP - 0.5)

        if name is None:
            tie_dummy(drawing, x0, UNIT_Y, UNIT_L, width)
            top = tie_dummy(drawing, x0, CASCODE_Y, CASCODE_L, CASCODE_W)
            if slot == 0:
                drawing.box("m1", WELL_LEFT + 0.5, top - 0.15, x0 + 0.23, top + 0.15)
            else:
                drawing.box("m1", x0 + 2.45, top - 0.15, WELL_RIGHT - 0.5, top + 0.15)
            continue

        gate_tab(drawing, x0 + 0.34, x0 + 0.34 + UNIT_L, UNIT_Y, -1)
        gate_tab(drawing, x0 + 0.34, x0 + 0.34 + CASCODE_L, CASCODE_Y, -1)
        inner, outer = DRAINS[name], OUTPUTS[name]
        for x, y, net, bus_y in ((x0 + 2.83, UNIT_Y + 0.3, inner, INNER_Y[inner]),
                                 (x0 + 0.15, CASCODE_Y + CASCODE_W - 0.3, inner, INNER_Y[inner]),
                                 (x0 + 2.53, CASCODE_Y + 0.3, outer, OUTER_Y[outer])):
            drop(drawing, x, y, bus_y)
            reach[net].append(x)

    # one p+ implant over the units, whose own implants stand closer than pSD.b allows
    drawing.box("psd", slot_x(0) - 0.18, UNIT_Y - 0.3, slot_x(SLOTS - 1) + UNIT_L + 0.86, UNIT_Y + UNIT_W + 0.3)

    # gate lines, pbias out past the left dummy and pcas past the right one
    first, last = slot_x(1), slot_x(len(ROW))
    pbias_y, pcas_y = UNIT_Y - 0.38, CASCODE_Y - 0.38
    drawing.box("m1", PBIAS_X - HALF, pbias_y - 0.15, last + UNIT_L + 0.19, pbias_y + 0.15)
    drop(drawing, PBIAS_X, pbias_y, OUTER_Y["pbias"])
    reach["pbias"].append(PBIAS_X)
    drawing.box("m1", first + 0.49, pcas_y - 0.15, PCAS_X + HALF, pcas_y + 0.15)
    drawing.via(1, PCAS_X, pcas_y)

    # cascode bias diode
    drawing.place(drawing.device("pmos", w="3u", l="4u", ng="1"), M8_X, UNIT_Y)
    drawing.box("m1", M8_X + 0.07, UNIT_Y + 3.0, M8_X + 0.23, WELL_TOP - 0.5)
    gate_tab(drawing, M8_X + 0.34, M8_X + 4.34, UNIT_Y, -1)
    drawing.box("m1", M8_X + 0.49, pbias_y - 0.15, M8_X + 4.61, pbias_y + 0.15)
    drawing.box("m1", M8_X + 4.45, pbias_y - 0.15, M8_X + 4.61, UNIT_Y)
    drawing.via(1, PCAS_X, pbias_y)
    return pbias_y


def draw_nmos(drawing, reach, pcas_top):
    # m5c: source d5 along the bottom, drain pbias along the top, gate ncas at the left end
    drawing.place(drawing.device("nmos", w="24u", l="8u", ng="1"), M5C_LEFT + 24, NMOS_Y, rotation=1)
    gate_x = gate_tab(drawing, NMOS_Y + 0.34, NMOS_Y + 8.34, M5C_LEFT, -1, turned=True)
    assert abs(gate_x - gap_x(7)) < 1e-6
    drawing.via(1, gate_x, NMOS_Y + 4.34)
    drawing.via(2, gate_x, OUTER_Y["ncas"])
    drawing.wire("m2", gate_x, OUTER_Y["ncas"], gate_x, HALF)
    drawing.pin("m2", "ncas", gate_x, HALF)
    reach["ncas"].append(gate_x)

    d5_x = M5C_LEFT + 1.0
    drawing.via(1, d5_x, NMOS_Y + 0.15)
    drawing.wire("m2", d5_x, NMOS_Y + 0.15, d5_x, HALF)
    drawing.pin("m2", "d5", d5_x, HALF)

    drop(drawing, gap_x(12), NMOS_Y + 8.53, OUTER_Y["pbias"])
    reach["pbias"].append(gap_x(12))

    # m9: source vss along the bottom, drain pcas along the top, gate a at the right end
    drawing.place(drawing.device("nmos", w="13.5u", l="1.5u", ng="1"), M9_RIGHT, NMOS_Y, rotation=1)
    a_x = gate_tab(drawing, NMOS_Y + 0.34, NMOS_Y + 1.84, M9_RIGHT, 1, turned=True)
    drawing.via(1, a_x, NMOS_Y + 1.09)
    drawing.wire("m2", a_x, NMOS_Y + 1.09, a_x, HALF)
    drawing.pin("m2", "a", a_x, HALF)
    for k in range(7):
        x = M9_RIGHT - 12.5 + 2 * k
        drawing.box("m1", x - WIRE, SUB_BOTTOM + 0.9, x + WIRE, NMOS_Y + 0.2)

    # pcas comes down from m8 and the cascode gates, and jogs over m9 to its drain
    jog_y = NMOS_Y + 3.0
    drain_x = M9_RIGHT - 1.5
    drawing.wire("m2", PCAS_X, pcas_top, PCAS_X, jog_y)
    drawing.wire("m2", PCAS_X, jog_y, drain_x, jog_y)
    drawing.wire("m2", drain_x, jog_y, drain_x, NMOS_Y + 2.03)
    drawing.via(1, drain_x, NMOS_Y + 2.03)


def draw_pins(drawing, reach):
    for net in OUTER_BUSES + INNER_BUSES:
        y = OUTER_Y.get(net, INNER_Y.get(net))
        drawing.wire("m3", min(reach[net]), y, max(reach[net]), y)

    for net, edge in (("pbias", HALF), ("x", HALF), ("t", RIGHT - HALF)):
        y = OUTER_Y[net]
        drawing.wire("m3", edge, y, min(reach[net]) if edge == HALF else max(reach[net]), y)
        drawing.pin("m3", net, edge, y)

    drawing.via(2, B_X, OUTER_Y["b"])
    drawing.wire("m3", B_X, OUTER_Y["b"], min(reach["b"]), OUTER_Y["b"])
    drawing.wire("m2", B_X, OUTER_Y["b"], B_X, HALF)
    drawing.pin("m2", "b", B_X, HALF)

    pcas_y = CASCODE_Y + 3.0
    drawing.wire("m2", PCAS_X, pcas_y, RIGHT - HALF, pcas_y)
    drawing.pin("m2", "pcas", RIGHT - HALF, pcas_y)

    vdd_x = (WELL_LEFT + WELL_RIGHT) / 2
    drawing.wire("m1", vdd_x, WELL_TOP - 0.5, vdd_x, TOP - HALF, PAD)
    drawing.pin("m1", "vdd", vdd_x, TOP - HALF)
    drawing.pin("m1", "vss", (SUB_LEFT + WELL_RIGHT) / 2, SUB_BOTTOM + 0.5)


def check_centroids():
    # every matched device has its centroid at the middle of the row
    middle = (len(ROW) - 1) / 2
    for device in DRAINS:
        places = [slot for slot, name in enumerate(ROW) if name == device]
        assert sum(places) / len(places) == middle, device


def draw(drawing):
    check_centroids()
    reach = {net: [] for net in OUTER_BUSES + INNER_BUSES}
    pcas_top = draw_rows(drawing, reach)
    draw_nmos(drawing, reach, pcas_top)
    draw_pins(drawing, reach)

    drawing.ring(WELL_LEFT, WELL_BOTTOM, WELL_RIGHT, WELL_TOP, tie=drawing.well_tie)
    drawing.box("nwell", WELL_LEFT - 0.24, WELL_BOTTOM - 0.24, WELL_RIGHT + 0.24, WELL_TOP + 0.24)
    drawing.ring(SUB_LEFT, SUB_BOTTOM, WELL_RIGHT, SUB_TOP)

    drawing.nofill([(WELL_LEFT, WELL_BOTTOM, WELL_RIGHT, WELL_TOP), (SUB_LEFT, SUB_BOTTOM, WELL_RIGHT, SUB_TOP)])


if __name__ == "__main__":
    build("farvis_mirror", draw, __doc__)
