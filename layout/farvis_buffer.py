#!/usr/bin/env python3
"""Draws farvis_buffer from the SG13G2 PCells into build/layout/farvis_buffer.gds."""
from primitives import HALF, PAD, build

# input pair, cross-coupled, every finger with its source on the left
PAIR = "m1 m2 m2 m1 m1 m2 m2 m1 m1 m2 m2 m1 m1 m2 m2 m1"
PAIR_NETS = {"m1": ("div", "d1"), "m2": ("fb", "d2")}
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

# follower, in a band under the buffer: its sources over its pair, the divider, its load and its capacitor
FOLLOWER_PAIR = "f1 f2 f2 f1 f1 f2 f2 f1"
FOLLOWER_PAIR_NETS = {"f1": ("inp", "fd1"), "f2": ("fout", "fd2")}
FOLLOWER_PAIR_Y = -26.2
FOLLOWER_SOURCES = "dummy f6a ft f6b dummy"
FOLLOWER_WIDTHS = {"dummy": 2, "f6a": 4, "ft": 2, "f6b": 2}
FOLLOWER_SOURCE_Y = -8.2
FOLLOWER_ROWS = ["f5 f5", "f3 f4", "f5 f5"]
FOLLOWER_NETS = {"f3": ("fd2", "fd2"), "f4": ("fd1", "fd2"), "f5": ("fout", "fd1")}
FOLLOWER_BUSES = ["fout", "fd1", "fd2"]
FOLLOWER_RISERS = {"fd1": 47.1, "fd2": 47.65, "fout": 48.2}
FOLLOWER_LOAD_X = 48.92
FOLLOWER_LOAD_Y = -26.18
SOURCE_RING = (-2.0, -10.3, 28.3, -1.1)
FOLLOWER_PAIR_RING = (-2.0, -28.29, 25.3, -13.1)
FOLLOWER_LOAD_RING = (45.3, -28.29, 79.2, -8.78)
# the pair's fout gates come up to the sources' drains, by the well's inner edge
FOUT_X = 26.8
# pbias comes down from the buffer's own track, between two of its gates
PBIAS_X = 10.44
VDD_X = -1.5

# divider, equal rhigh units in one row between two dummies, from fout on the first one's top end
# down to vss, with div DIVIDER_TAP units above vss
DIVIDER_UNITS = 13
DIVIDER_TAP = 9
DIVIDER_X, DIVIDER_Y = 29.6, -26.58
DIVIDER_PITCH = 1.0
DIVIDER_LENGTH = 22.0

# follower's nulling resistor, one rhigh unit across over the load, and its capacitor
FOLLOWER_RES_X, FOLLOWER_RES_Y = 50.0, -5.5
FOLLOWER_CAP_X, FOLLOWER_CAP_Y, FOLLOWER_CAP_SIZE = 85.0, -27.3, 26.0
FOUT_DROP = 83.3

EDGE = 2.0
LEFT_EDGE = PAIR_RING[0] - WELL_RIM - EDGE
TOP_EDGE = SUPPLY_RING[3] + WELL_RIM + EDGE
BOTTOM_EDGE = FOLLOWER_PAIR_RING[1] - WELL_RIM - EDGE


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


def lift(drawing, low, high, x, y):
    """Cuts from metal low up to metal high, with pads on the metals between."""
    drawing.stack(low, high, x, y)
    landing(drawing, x, y, [f"m{level}" for level in range(low + 1, high)])


def top_via(drawing, x, y):
    drawing.box("m5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    drawing.box("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)


def well(drawing, ring):
    drawing.ring(*ring, tie=drawing.well_tie)
    x1, y1, x2, y2 = ring
    drawing.box("nwell", x1 - WELL_RIM, y1 - WELL_RIM, x2 + WELL_RIM, y2 + WELL_RIM)


def check_centroids():
    # both halves of each pair, and each load and its second stage, share the middle of their arrays
    for fingers, nets in ((PAIR, PAIR_NETS), (FOLLOWER_PAIR, FOLLOWER_PAIR_NETS)):
        fingers = fingers.split()
        for name in nets:
            places = [k for k, unit in enumerate(fingers) if unit == name]
            assert sum(places) / len(places) == (len(fingers) - 1) / 2, name
    for rows, groups in ((LOAD_ROWS, (("m3", "m4"), ("m5",))), (FOLLOWER_ROWS, (("f3", "f4"), ("f5",)))):
        middle = ((len(rows) - 1) / 2, (len(rows[0].split()) - 1) / 2)
        for group in groups:
            places = [(row, column) for row, names in enumerate(rows)
                      for column, name in enumerate(names.split()) if name in group]
            centre = tuple(sum(place[axis] for place in places) / len(places) for axis in (0, 1))
            assert centre == middle, group


def draw_pair(drawing, fingers, nets, y0, ring):
    """A row of 10u/1u fingers between two dummies in a well tied to the sources; returns the y of
    the gate and drain tracks and where each net's fingers reach them."""
    pmos = drawing.device("pmos", w="10u", l="1u", ng="1")
    gates, drains = zip(*nets.values())
    gate_y = {net: y0 + 10.95 + 0.6 * k for k, net in enumerate(gates)}
    drain_y = {net: y0 - 1.3 - 0.5 * k for k, net in enumerate(drains)}
    reach = {net: [] for net in (*gate_y, *drain_y)}
    for index, name in enumerate([None] + fingers.split() + [None]):
        x0 = index * PAIR_PITCH
        drawing.place(pmos, x0, y0)
        gate = gate_head(drawing, x0, y0, 10, 1)
        if name is None:
            tie_dummy(drawing, x0, y0, 10, 1)
            continue
        source_down(drawing, x0, y0)
        gate_net, drain_net = nets[name]
        drop(drawing, *gate, gate_y[gate_net])
        drop(drawing, x0 + 1.53, y0 + 0.3, drain_y[drain_net])
        reach[gate_net].append(gate[0])
        reach[drain_net].append(x0 + 1.53)
    rail(drawing, ring, y0)
    well(drawing, ring)
    return gate_y, drain_y, reach


def draw_array(drawing, rows, nets, buses, x, y, ring, risers):
    """Rows of 3u/6u units with a dummy at each end, each row's buses over it and out to the risers;
    returns the y of every bus of each net."""
    nmos = drawing.device("nmos", w="3u", l="6u", ng="1")
    spans = {}
    for row, names in enumerate(rows):
        y0 = y + row * LOAD_ROW
        bus_y = {net: y0 + 3.95 + 0.5 * k for k, net in enumerate(buses)}
        reach = {net: [] for net in buses}
        for index, name in enumerate([None] + names.split() + [None]):
            x0 = x + index * LOAD_PITCH
            drawing.place(nmos, x0, y0)
            gate = gate_head(drawing, x0, y0, 3, 6)
            if name is None:
                tie_dummy(drawing, x0, y0, 3, 6)
                continue
            source_down(drawing, x0, y0)
            drain, gate_net = nets[name]
            for spot_x, spot_y, net in ((*gate, gate_net), (x0 + 6.53, y0 + 1.5, drain)):
                drop(drawing, spot_x, spot_y, bus_y[net])
                reach[net].append(spot_x)
        rail(drawing, ring, y0)

        for net in buses:
            if not reach[net]:
                continue
            ends = reach[net] + [risers[net]]
            drawing.wire("m3", min(ends), bus_y[net], max(ends), bus_y[net])
            drawing.via(2, risers[net], bus_y[net])
            spans.setdefault(net, []).append(bus_y[net])
    drawing.ring(*ring)
    return spans


def draw_buffer_pair(drawing):
    gate_y, drain_y, reach = draw_pair(drawing, PAIR, PAIR_NETS, PAIR_Y, PAIR_RING)

    # fb out to the left edge, div only over its gates, drains to the risers and d1 on to the resistor
    drawing.wire("m3", LEFT_EDGE + HALF, gate_y["fb"], max(reach["fb"]), gate_y["fb"], PAD)
    drawing.pin("m3", "fb", LEFT_EDGE + HALF, gate_y["fb"])
    drawing.wire("m3", RISERS["d2"], drain_y["d2"], min(reach["d2"]), drain_y["d2"])
    drawing.via(2, RISERS["d2"], drain_y["d2"])
    drawing.wire("m3", min(reach["d1"]), drain_y["d1"], RES_X - 0.28, drain_y["d1"])
    drawing.via(2, RISERS["d1"], drain_y["d1"])
    drawing.stack(1, 3, RES_X - 0.28, drain_y["d1"])
    landing(drawing, RES_X - 0.28, drain_y["d1"], ["m2"])
    return gate_y, drain_y, reach


def draw_load(drawing, drain_y):
    spans = draw_array(drawing, LOAD_ROWS, LOAD_NETS, LOAD_BUSES, 0.0, LOAD_Y, LOAD_RING, RISERS)

    # d1 and d2 rise to the pair's drain buses, out drops to its pin on the bottom edge
    for net in ("d1", "d2"):
        drawing.wire("m2", RISERS[net], spans[net][0], RISERS[net], drain_y[net])
    last_out = spans["out"][-1]
    drawing.wire("m2", RISERS["out"], BOTTOM_EDGE + HALF, RISERS["out"], last_out)
    drawing.pin("m2", "out", RISERS["out"], BOTTOM_EDGE + HALF)
    return last_out


def source_row(drawing, y0, names, widths, tail, tail_ring, drain_y):
    """A row of 4 um long sources on pbias; the tail drops onto its pair's tie ring, the others onto
    drain_y. Returns the x of every gate and of every drain on drain_y."""
    gates, drains = [], []
    for index, name in enumerate(names.split()):
        x0 = index * SOURCE_PITCH
        width = widths.get(name, 4)
        drawing.place(drawing.device("pmos", w=f"{width}u", l="4u", ng="1"), x0, y0)
        gate = gate_head(drawing, x0, y0, width, 4)
        if name == "dummy":
            tie_dummy(drawing, x0, y0, width, 4)
            continue
        source_down(drawing, x0, y0)
        drop(drawing, *gate, y0 + 4.95)
        gates.append(gate[0])
        if name == tail:
            # the tail drops straight onto the pair's tie ring, which is the tail node
            x, ring_y = x0 + 4.53, tail_ring[3] - 0.5
            drawing.via(1, x, y0 + 0.3)
            drawing.wire("m2", x, y0 + 0.3, x, ring_y)
            drawing.via(1, x, ring_y)
        else:
            drop(drawing, x0 + 4.53, y0 + width / 2, drain_y)
            drains.append(x0 + 4.53)
    return gates, drains


def draw_supply(drawing):
    narrow = drawing.device("pmos", w="10u", l="1u", ng="1")
    y0 = SUPPLY_Y
    pbias_y, s6_y = y0 + 4.95, y0 + 5.45
    pcas_y, out_y = y0 + 10.95, y0 + 11.45
    gates, s6 = source_row(drawing, y0, SOURCES, {}, "mt", PAIR_RING, s6_y)
    pbias, pcas, out = [PBIAS_X] + gates, [], []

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

    well(drawing, SUPPLY_RING)
    x1, y1, x2, y2 = SUPPLY_RING
    drawing.pin("m1", "vdd", (x1 + x2) / 2, y2 - 0.5)
    return out_y, pbias_y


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


def draw_capacitor(drawing, x, y, size, top, drop_x, drop_ys):
    """A MIM with its top plate brought out to the left and down at top, and its bottom plate's
    left rim reached from metal3 at drop_x."""
    drawing.place(drawing.device("cmim", w=f"{size:g}u", l=f"{size:g}u"), x, y)

    top_x, top_y = top
    drawing.box("tm1", top_x - 1.08, top_y - 1.0, x + 1.0, top_y + 1.0)
    top_via(drawing, top_x, top_y)
    drawing.via(4, top_x, top_y)
    drawing.stack(1, 4, top_x, top_y)
    landing(drawing, top_x, top_y, ["m2", "m3", "m4"])

    for drop_y in drop_ys:
        drawing.via(3, drop_x, drop_y)
        drawing.via(4, drop_x, drop_y)
        landing(drawing, drop_x, drop_y, ["m4"])
        drawing.box("m5", drop_x - HALF, drop_y - 0.4, x - 0.5, drop_y + 0.4)


def draw_follower_sources(drawing):
    """Tail and second-stage sources in one row on pbias; returns the y of the pbias and fout tracks."""
    y0 = FOLLOWER_SOURCE_Y
    pbias_y, fout_y = y0 + 4.95, y0 + 5.45
    gates, drains = source_row(drawing, y0, FOLLOWER_SOURCES, FOLLOWER_WIDTHS, "ft", FOLLOWER_PAIR_RING, fout_y)
    pbias, fout = [PBIAS_X] + gates, [FOUT_X] + drains
    rail(drawing, SOURCE_RING, y0)
    for track, spots in ((pbias_y, pbias), (fout_y, fout)):
        drawing.wire("m3", min(spots), track, max(spots), track)
    well(drawing, SOURCE_RING)
    return pbias_y, fout_y


def draw_divider(drawing, fout_y, div_y):
    """The units in series, strapped alternately at the bottom and the top, with div lifted on
    metal4 to the buffer's gate track; returns where it lands there."""
    assert 0 < DIVIDER_TAP < DIVIDER_UNITS and DIVIDER_UNITS % 2, "the last unit ends at the bottom"
    unit = drawing.device("rhigh", w="0.5u", l=f"{DIVIDER_LENGTH:g}u")
    xs = [DIVIDER_X + k * DIVIDER_PITCH for k in range(DIVIDER_UNITS + 2)]
    heads = {"bottom": DIVIDER_Y - 0.28, "top": DIVIDER_Y + DIVIDER_LENGTH + 0.28}
    for x in xs:
        drawing.place(unit, x, DIVIDER_Y)

    # the units' implants and blocks are merged across the row, since at this pitch their gaps
    # would be under the notch rules of pSD, EXTBlock and SalBlock
    left, right, low, high = xs[0], xs[-1] + 0.5, DIVIDER_Y, DIVIDER_Y + DIVIDER_LENGTH
    for layer in ("psd", "nsd", "extblock"):
        drawing.box(layer, left - 0.18, low - 0.61, right + 0.18, high + 0.61)
    for layer in ("extblock", "salblock"):
        drawing.box(layer, left - 0.2, low, right + 0.2, high)

    for k in range(1, DIVIDER_UNITS):
        y = heads["bottom" if k % 2 else "top"]
        drawing.box("m1", xs[k] + 0.02, y - 0.13, xs[k + 1] + 0.48, y + 0.13)
        if k == DIVIDER_UNITS - DIVIDER_TAP:
            x = (xs[k] + xs[k + 1]) / 2 + 0.25
            lift(drawing, 1, 4, x, y)
            drawing.wire("m4", x, y, x, div_y)
            drawing.via(3, x, div_y)
            tap_x = x

    # fout onto the first unit
    drop(drawing, xs[1] + 0.25, heads["top"], fout_y)

    # vss under the row, to the last unit's free end and round both dummies
    line = DIVIDER_Y - 1.05
    drawing.box("m1", xs[0] - 0.5, line - 0.15, FOLLOWER_LOAD_RING[0] + 0.5, line + 0.15)
    drawing.box("m1", xs[-2] + 0.02, line, xs[-2] + 0.48, heads["bottom"])
    for x, strip in ((xs[0], xs[0] - 0.5), (xs[-1], xs[-1] + 0.7)):
        drawing.box("m1", strip, line, strip + 0.3, heads["top"] + 0.13)
        for y in heads.values():
            drawing.box("m1", min(strip, x + 0.02), y - 0.13, max(strip + 0.3, x + 0.48), y + 0.13)
    return tap_x


def draw_follower(drawing, div_y, buffer_pbias_y):
    pbias_y, fout_y = draw_follower_sources(drawing)
    gate_y, drain_y, reach = draw_pair(drawing, FOLLOWER_PAIR, FOLLOWER_PAIR_NETS, FOLLOWER_PAIR_Y, FOLLOWER_PAIR_RING)
    spans = draw_array(drawing, FOLLOWER_ROWS, FOLLOWER_NETS, FOLLOWER_BUSES, FOLLOWER_LOAD_X, FOLLOWER_LOAD_Y,
                       FOLLOWER_LOAD_RING, FOLLOWER_RISERS)
    tap_x = draw_divider(drawing, fout_y, div_y)

    # inp in from the left edge, fout up to the sources' drains, drains along the bottom to the load's risers
    drawing.wire("m3", LEFT_EDGE + HALF, gate_y["inp"], max(reach["inp"]), gate_y["inp"], PAD)
    drawing.pin("m3", "inp", LEFT_EDGE + HALF, gate_y["inp"])
    drawing.wire("m3", min(reach["fout"]), gate_y["fout"], FOUT_X, gate_y["fout"])
    drawing.via(2, FOUT_X, gate_y["fout"])
    drawing.wire("m2", FOUT_X, gate_y["fout"], FOUT_X, fout_y)
    drawing.via(2, FOUT_X, fout_y)
    for net in ("fd1", "fd2"):
        riser = FOLLOWER_RISERS[net]
        drawing.wire("m3", min(reach[net]), drain_y[net], riser, drain_y[net])
        drawing.via(2, riser, drain_y[net])
        drawing.wire("m2", riser, drain_y[net], riser, max(spans[net]))

    # fd1 on up to the nulling resistor, fout along the band's top to the capacitor
    riser = FOLLOWER_RISERS["fd1"]
    drawing.wire("m2", riser, max(spans["fd1"]), riser, FOLLOWER_RES_Y)
    drawing.via(2, riser, FOLLOWER_RES_Y)
    drawing.wire("m3", riser, FOLLOWER_RES_Y, FOLLOWER_RES_X - 0.28, FOLLOWER_RES_Y)
    riser = FOLLOWER_RISERS["fout"]
    drawing.wire("m2", riser, min(spans["fout"]), riser, fout_y)
    drawing.via(2, riser, fout_y)
    drawing.wire("m3", FOUT_X, fout_y, FOUT_DROP, fout_y)

    # nulling resistor and capacitor
    unit = drawing.device("rhigh", w="0.5u", l=f"{DIVIDER_LENGTH:g}u")
    drawing.place(unit, FOLLOWER_RES_X, FOLLOWER_RES_Y + 0.25, rotation=3)
    lift(drawing, 1, 3, FOLLOWER_RES_X - 0.28, FOLLOWER_RES_Y)
    fz = (FOLLOWER_RES_X + DIVIDER_LENGTH + 0.28, FOLLOWER_RES_Y)
    draw_capacitor(drawing, FOLLOWER_CAP_X, FOLLOWER_CAP_Y, FOLLOWER_CAP_SIZE, fz, FOUT_DROP, [fout_y])

    # pbias down on metal4 from the buffer's track, vdd down on metal5 from its ring
    drawing.via(3, PBIAS_X, pbias_y)
    drawing.wire("m4", PBIAS_X, pbias_y, PBIAS_X, buffer_pbias_y)
    drawing.via(3, PBIAS_X, buffer_pbias_y)
    source_tie = (SOURCE_RING[1] + SOURCE_RING[3]) / 2
    # clear of the stack that the macro puts on the middle of this bar
    supply_tie = SUPPLY_RING[1] + 2.5
    for y in (source_tie, supply_tie):
        lift(drawing, 1, 5, VDD_X, y)
    drawing.wire("m5", VDD_X, source_tie, VDD_X, supply_tie, 1.0)

    # the load's ring joins the buffer's, and carries the vss pin
    x1, y1, x2, y2 = FOLLOWER_LOAD_RING
    drawing.box("m1", x1, y2 - 1.0, x1 + 1.0, LOAD_RING[1] + 1.0)
    drawing.pin("m1", "vss", (x1 + x2) / 2, y1 + 0.5)
    return tap_x


def draw(drawing):
    check_centroids()
    gate_y, drain_y, reach = draw_buffer_pair(drawing)
    out_low = draw_load(drawing, drain_y)
    out_high, pbias_y = draw_supply(drawing)
    centres = draw_resistor(drawing, drain_y["d1"])
    draw_capacitor(drawing, CAP_X, CAP_Y, CAP_SIZE, (Z_X, centres[-1]), OUT_DROP, (out_low, out_high))
    drawing.wire("m3", RISERS["out"], out_low, OUT_DROP, out_low)
    tap_x = draw_follower(drawing, gate_y["div"], pbias_y)
    drawing.wire("m3", min(reach["div"] + [tap_x]), gate_y["div"], max(reach["div"] + [tap_x]), gate_y["div"], PAD)

    resistor = (RES_X - 0.9, centres[0] - 1.0, RES_X + RES_LENGTH + 0.9, centres[-1] + 1.0)
    divider = (DIVIDER_X - 0.9, DIVIDER_Y - 1.0,
               DIVIDER_X + (DIVIDER_UNITS + 1) * DIVIDER_PITCH + 1.4, DIVIDER_Y + DIVIDER_LENGTH + 1.0)
    follower_resistor = (FOLLOWER_RES_X - 1.0, FOLLOWER_RES_Y - 0.9,
                         FOLLOWER_RES_X + DIVIDER_LENGTH + 1.0, FOLLOWER_RES_Y + 0.9)
    drawing.nofill([LOAD_RING, PAIR_RING, SUPPLY_RING, resistor, SOURCE_RING, FOLLOWER_PAIR_RING,
                    FOLLOWER_LOAD_RING, divider, follower_resistor])


if __name__ == "__main__":
    build("farvis_buffer", draw, __doc__)
