#!/usr/bin/env python3
"""Draws farvis_buffer from the SG13G2 PCells into build/layout/farvis_buffer.gds."""
from primitives import HALF, PAD, build

# input pair, cross-coupled, every finger with its source on the left
PAIR = "m1 m2 m2 m1 m1 m2 m2 m1 m1 m2 m2 m1 m1 m2 m2 m1"
PAIR_NETS = {"m1": ("inp", "d1"), "m2": ("fb", "d2")}
PAIR_PITCH = 2.4
PAIR_Y = 22.4

# mirror load and second stage in one array of equal units
LOAD_ROWS = ["m5 m5 m5 m5", "m5 m3 m4 m5", "m5 m5 m5 m5"]
LOAD_NETS = {"m3": ("d2", "d2"), "m4": ("d1", "d2"), "m5": ("out", "d1")}
LOAD_BUSES = ["out", "d1", "d2"]
LOAD_PITCH = 7.2
LOAD_ROW = 5.4
LOAD_Y = 2.11
RISERS = {"d2": 43.4, "d1": 43.95, "out": 44.5}

# current sources and cascode in the vdd well
SOURCES = "dummy m6 m6 mt m6 m6 m6 dummy"
SOURCE_PITCH = 5.4
CASCODES = "dummy m7 m7 m7 dummy"
CASCODE_X = 43.4
SUPPLY_Y = 40.4

# rings, as outer boxes
LOAD_RING = (-2.0, 0.0, 46.3, LOAD_Y + 2 * LOAD_ROW + 6.6)
PAIR_RING = (-2.0, 20.31, 46.3, 35.5)
SUPPLY_RING = (-2.0, 38.3, 57.0, 53.5)
WELL_RIM = 0.3

# nulling resistor, seven units stacked with their bodies across
RES_X = 48.4
RES_UNITS = 7
RES_PITCH = 2.0
RES_LENGTH = 10.0

# miller capacitor and the spot where its top plate comes down to z
CAP_X, CAP_Y, CAP_SIZE = 61.0, 3.6, 50.0
Z_X = RES_X + RES_LENGTH + 0.28
OUT_DROP = 59.9

EDGE = 2.0
LEFT_EDGE = PAIR_RING[0] - WELL_RIM - EDGE
TOP_EDGE = SUPPLY_RING[3] + WELL_RIM + EDGE
BOTTOM_EDGE = LOAD_RING[1] - EDGE


def gate_head(drawing, x0, y0, w, l):
    """Poly head above the channel with two contacts; returns the spot of its via."""
    top = y0 + w
    drawing.box("poly", x0 + 0.34, top, x0 + 0.34 + l, top + 0.58)
    for cx in (0.56, l - 0.04):
        drawing.box("cont", x0 + cx, top + 0.30, x0 + cx + 0.16, top + 0.46)
    drawing.box("m1", x0 + 0.49, top + 0.23, x0 + l + 0.19, top + 0.53)
    return x0 + 0.34 + l / 2, top + 0.38


def source_down(drawing, x0, y0):
    drawing.box("m1", x0 + 0.07, y0 - 0.6, x0 + 0.23, y0 + 0.1)


def tie_dummy(drawing, x0, y0, w, l):
    source_down(drawing, x0, y0)
    drawing.box("m1", x0 + l + 0.45, y0 - 0.6, x0 + l + 0.61, y0 + 0.1)
    drawing.box("m1", x0 + 0.07, y0 + w - 0.1, x0 + 0.23, y0 + w + 0.53)
    drawing.box("m1", x0 + 0.07, y0 + w + 0.23, x0 + 0.6, y0 + w + 0.53)


def rail(drawing, ring, y0):
    drawing.box("m1", ring[0] + 0.3, y0 - 0.75, ring[2] - 0.3, y0 - 0.45)


def drop(drawing, x, y, bus_y):
    """A via from metal1, a metal2 stub to the bus and a via onto it."""
    drawing.via(1, x, y)
    drawing.wire("m2", x, y, x, bus_y)
    drawing.via(2, x, bus_y)


def landing(drawing, x, y, metals):
    """Taller pads where vias stack, since a lone via pad is under the minimum metal area."""
    for metal in metals:
        drawing.box(metal, x - HALF, y - 0.26, x + HALF, y + 0.26)


def top_via(drawing, x, y):
    drawing.box("m5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    drawing.box("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)


def check_centroids():
    # both halves of the pair, and the load and second stage, share the middle of their arrays
    fingers = PAIR.split()
    for name in PAIR_NETS:
        places = [k for k, unit in enumerate(fingers) if unit == name]
        assert sum(places) / len(places) == (len(fingers) - 1) / 2, name
    middle = ((len(LOAD_ROWS) - 1) / 2, (len(LOAD_ROWS[0].split()) - 1) / 2)
    for group in (("m3", "m4"), ("m5",)):
        places = [(row, column) for row, names in enumerate(LOAD_ROWS)
                  for column, name in enumerate(names.split()) if name in group]
        centre = tuple(sum(place[axis] for place in places) / len(places) for axis in (0, 1))
        assert centre == middle, group


def draw_pair(drawing):
    pmos = drawing.device("pmos", w="10u", l="1u", ng="1")
    y0 = PAIR_Y
    gate_y = {"inp": y0 + 10.95, "fb": y0 + 11.55}
    drain_y = {"d1": y0 - 1.3, "d2": y0 - 1.8}
    reach = {net: [] for net in (*gate_y, *drain_y)}
    for index, name in enumerate([None] + PAIR.split() + [None]):
        x0 = index * PAIR_PITCH
        drawing.place(pmos, x0, y0)
        gate = gate_head(drawing, x0, y0, 10, 1)
        if name is None:
            tie_dummy(drawing, x0, y0, 10, 1)
            continue
        source_down(drawing, x0, y0)
        gate_net, drain_net = PAIR_NETS[name]
        drop(drawing, *gate, gate_y[gate_net])
        drop(drawing, x0 + 1.53, y0 + 0.3, drain_y[drain_net])
        reach[gate_net].append(gate[0])
        reach[drain_net].append(x0 + 1.53)
    rail(drawing, PAIR_RING, y0)

    # gates out to the left edge, drains to the risers and d1 on to the resistor
    for net, y in gate_y.items():
        drawing.wire("m3", LEFT_EDGE + HALF, y, max(reach[net]), y, PAD)
        drawing.pin("m3", net, LEFT_EDGE + HALF, y)
    drawing.wire("m3", min(reach["d2"]), drain_y["d2"], RISERS["d2"], drain_y["d2"])
    drawing.via(2, RISERS["d2"], drain_y["d2"])
    drawing.wire("m3", min(reach["d1"]), drain_y["d1"], RES_X - 0.28, drain_y["d1"])
    drawing.via(2, RISERS["d1"], drain_y["d1"])
    drawing.stack(1, 3, RES_X - 0.28, drain_y["d1"])
    landing(drawing, RES_X - 0.28, drain_y["d1"], ["m2"])

    drawing.ring(*PAIR_RING, tie=drawing.well_tie)
    x1, y1, x2, y2 = PAIR_RING
    drawing.box("nwell", x1 - WELL_RIM, y1 - WELL_RIM, x2 + WELL_RIM, y2 + WELL_RIM)
    return drain_y


def draw_load(drawing, drain_y):
    nmos = drawing.device("nmos", w="3u", l="6u", ng="1")
    starts = {}
    for row, names in enumerate(LOAD_ROWS):
        y0 = LOAD_Y + row * LOAD_ROW
        bus_y = {net: y0 + 3.95 + 0.5 * k for k, net in enumerate(LOAD_BUSES)}
        reach = {net: [] for net in LOAD_BUSES}
        for index, name in enumerate([None] + names.split() + [None]):
            x0 = index * LOAD_PITCH
            drawing.place(nmos, x0, y0)
            gate = gate_head(drawing, x0, y0, 3, 6)
            if name is None:
                tie_dummy(drawing, x0, y0, 3, 6)
                continue
            source_down(drawing, x0, y0)
            drain, gate_net = LOAD_NETS[name]
            for x, y, net in ((*gate, gate_net), (x0 + 6.53, y0 + 1.5, drain)):
                drop(drawing, x, y, bus_y[net])
                reach[net].append(x)
        rail(drawing, LOAD_RING, y0)

        for net in LOAD_BUSES:
            if not reach[net]:
                continue
            drawing.wire("m3", min(reach[net]), bus_y[net], RISERS[net], bus_y[net])
            drawing.via(2, RISERS[net], bus_y[net])
            starts.setdefault(net, bus_y[net])
        last_out = bus_y["out"]

    # d1 and d2 rise to the pair's drain buses, out drops to its pin on the bottom edge
    for net in ("d1", "d2"):
        drawing.wire("m2", RISERS[net], starts[net], RISERS[net], drain_y[net])
    drawing.wire("m2", RISERS["out"], BOTTOM_EDGE + HALF, RISERS["out"], last_out)
    drawing.pin("m2", "out", RISERS["out"], BOTTOM_EDGE + HALF)

    drawing.ring(*LOAD_RING)
    drawing.pin("m1", "vss", (LOAD_RING[0] + LOAD_RING[2]) / 2, LOAD_RING[1] + 0.5)
    return last_out


def draw_supply(drawing):
    wide = drawing.device("pmos", w="4u", l="4u", ng="1")
    narrow = drawing.device("pmos", w="10u", l="1u", ng="1")
    y0 = SUPPLY_Y
    pbias_y, s6_y = y0 + 4.95, y0 + 5.45
    pcas_y, out_y = y0 + 10.95, y0 + 11.45
    pbias, s6, pcas, out = [], [], [], []

    for index, name in enumerate(SOURCES.split()):
        x0 = index * SOURCE_PITCH
        drawing.place(wide, x0, y0)
        gate = gate_head(drawing, x0, y0, 4, 4)
        if name == "dummy":
            tie_dummy(drawing, x0, y0, 4, 4)
            continue
        source_down(drawing, x0, y0)
        drop(drawing, *gate, pbias_y)
        pbias.append(gate[0])
        if name == "mt":
            # the tail drops straight onto the pair's tie ring, which is the tail node
            x, ring_y = x0 + 4.53, PAIR_RING[3] - 0.5
            drawing.via(1, x, y0 + 0.3)
            drawing.wire("m2", x, y0 + 0.3, x, ring_y)
            drawing.via(1, x, ring_y)
        else:
            drop(drawing, x0 + 4.53, y0 + 2.0, s6_y)
            s6.append(x0 + 4.53)

    for index, name in enumerate(CASCODES.split()):
        x0 = CASCODE_X + index * PAIR_PITCH
        drawing.place(narrow, x0, y0)
        gate = gate_head(drawing, x0, y0, 10, 1)
        if name == "dummy":
            tie_dummy(drawing, x0, y0, 10, 1)
            continue
        drawing.stack(1, 3, x0 + 0.15, s6_y)
        landing(drawing, x0 + 0.15, s6_y, ["m2"])
        s6.append(x0 + 0.15)
        drop(drawing, *gate, pcas_y)
        pcas.append(gate[0])
        drop(drawing, x0 + 1.53, y0 + 9.7, out_y)
        out.append(x0 + 1.53)
    rail(drawing, SUPPLY_RING, y0)

    drawing.wire("m3", min(s6), s6_y, max(s6), s6_y)
    drawing.wire("m3", out[0], out_y, OUT_DROP, out_y)

    # bias pins on the top edge, each above the gate of an end dummy
    left_dummy = 2.34
    right_dummy = CASCODE_X + (len(CASCODES.split()) - 1) * PAIR_PITCH + 0.84
    for net, y, x, gates in (("pbias", pbias_y, left_dummy, pbias), ("pcas", pcas_y, right_dummy, pcas)):
        drawing.wire("m3", min(gates + [x]), y, max(gates + [x]), y)
        drawing.via(2, x, y)
        drawing.wire("m2", x, y, x, TOP_EDGE - HALF)
        drawing.pin("m2", net, x, TOP_EDGE - HALF)

    drawing.ring(*SUPPLY_RING, tie=drawing.well_tie)
    x1, y1, x2, y2 = SUPPLY_RING
    drawing.box("nwell", x1 - WELL_RIM, y1 - WELL_RIM, x2 + WELL_RIM, y2 + WELL_RIM)
    drawing.pin("m1", "vdd", (x1 + x2) / 2, y2 - 0.5)
    return out_y


def draw_resistor(drawing, y_first):
    """Seven units in series from d1 on the left of the lowest to z on the right of the highest."""
    unit = drawing.device("rppd", w="1u", l=f"{RES_LENGTH:g}u")
    centres = [y_first + RES_PITCH * k for k in range(RES_UNITS)]
    for y in centres:
        drawing.place(unit, RES_X, y + 0.5, rotation=3)
    for k in range(RES_UNITS - 1):
        x = RES_X + RES_LENGTH + 0.13 if k % 2 == 0 else RES_X - 0.43
        drawing.box("m1", x, centres[k] - 0.48, x + 0.3, centres[k + 1] + 0.48)
    return centres


def draw_capacitor(drawing, z_y, out_ys):
    drawing.place(drawing.device("cmim", w=f"{CAP_SIZE:g}u", l=f"{CAP_SIZE:g}u"), CAP_X, CAP_Y)

    # top plate out to the left over the resistor's z end, and down to it
    drawing.box("tm1", Z_X - 1.08, z_y - 1.0, CAP_X + 1.0, z_y + 1.0)
    top_via(drawing, Z_X, z_y)
    drawing.via(4, Z_X, z_y)
    drawing.stack(1, 4, Z_X, z_y)
    landing(drawing, Z_X, z_y, ["m2", "m3", "m4"])

    # out lands on the bottom plate's left rim from both stages
    drawing.wire("m3", RISERS["out"], out_ys[0], OUT_DROP, out_ys[0])
    for y in out_ys:
        drawing.via(3, OUT_DROP, y)
        drawing.via(4, OUT_DROP, y)
        landing(drawing, OUT_DROP, y, ["m4"])
        drawing.box("m5", OUT_DROP - HALF, y - 0.4, CAP_X - 0.5, y + 0.4)


def draw(drawing):
    check_centroids()
    drain_y = draw_pair(drawing)
    out_low = draw_load(drawing, drain_y)
    out_high = draw_supply(drawing)
    centres = draw_resistor(drawing, drain_y["d1"])
    draw_capacitor(drawing, centres[-1], (out_low, out_high))

    resistor = (RES_X - 0.9, centres[0] - 1.0, RES_X + RES_LENGTH + 0.9, centres[-1] + 1.0)
    drawing.nofill([LOAD_RING, PAIR_RING, SUPPLY_RING, resistor])


if __name__ == "__main__":
    build("farvis_buffer", draw, __doc__)
