#!/usr/bin/env python3
"""Draws farvis_core from the SG13G2 PCells into build/layout/farvis_core.gds."""
import argparse
import os
import pathlib
import sys

KLAYOUT = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path += [str(KLAYOUT / "python"), str(KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = pathlib.Path(__file__).resolve().parents[1]

LAYERS = {
    "poly": (5, 0), "cont": (6, 0),
    "m1": (8, 0), "m1_pin": (8, 2), "m1_text": (8, 25),
    "via1": (19, 0),
    "m2": (10, 0), "m2_pin": (10, 2), "m2_text": (10, 25),
    "via2": (29, 0),
    "m3": (30, 0), "m3_pin": (30, 2), "m3_text": (30, 25),
}

# string plan, typed here apart from spice/make_core.py so that LVS sees a slip in either
PER_ROW = 19
REF_UNITS = 55
REF_NODES = {0: "a", 17: "b", 55: "x", **{23 + k: f"rtap{k}" for k in range(32)}}
RT_UNITS = 94
RT_NODES = {0: "vss", 94: "t", **{62 + k: f"ttap{k}" for k in range(32)}}
STRINGS = [(0, REF_UNITS, REF_NODES), (3, RT_UNITS, RT_NODES)]
ROWS = 8
SLOTS = PER_ROW + 2

# resistor array, body of each unit from 0 to 11 um above its row
SLOT = 3.0
HEAD_LOW, HEAD_HIGH = -0.28, 11.28
TRACKS = 5
TRACK_PITCH = 0.6
# a row holds the unit with its head vias and a set of tracks for each of its two neighbours
ROW = HEAD_HIGH - HEAD_LOW + (2 * TRACKS + 1) * TRACK_PITCH
RING_LEFT = -1.8
RING_RIGHT = (SLOTS - 1) * SLOT + 3.8
RING_BOTTOM = -2.21

# transistor array, every unit with its drain on the right
GATE_PITCH = 3.0
MOS_ROWS = [[None, "m1", "m2", "m5", "m11", None], [None, "m11", "m5", "m2", "m1", None]]
MOS_NETS = {"m1": ("a", "a"), "m2": ("b", "b"), "m5": ("d5", "a"), "m11": ("ncas", "d5")}
BUSES = ["a", "b", "d5", "ncas"]
MOS_ROW = 5.0
MOS_X, MOS_Y = 0.8, -14.2
MOS_RING_RIGHT = MOS_X + 22.6

# edges and the two routes between the arrays
LEFT_EDGE, RIGHT_EDGE = -2.5, RING_RIGHT + 1.4
B_RISER = RING_RIGHT + 0.7
A_LINE, B_LINE = -3.0, -3.6
BOTTOM_EDGE = -16.9

PAD = 0.29
HALF = PAD / 2


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("farvis_core")
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.cells = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def wire(self, layer, x1, y1, x2, y2):
        # ends overrun by half a width, so that a wire covers the pads it joins
        self.box(layer, min(x1, x2) - HALF, min(y1, y2) - HALF, max(x1, x2) + HALF, max(y1, y2) + HALF)

    def via(self, level, x, y):
        lower, cut, upper = {1: ("m1", "via1", "m2"), 2: ("m2", "via2", "m3")}[level]
        self.box(lower, x - HALF, y - HALF, x + HALF, y + HALF)
        self.box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(upper, x - HALF, y - HALF, x + HALF, y + HALF)

    def pin(self, metal, net, x, y):
        self.box(metal + "_pin", x - HALF, y - HALF, x + HALF, y + HALF)
        self.top.shapes(self.index[metal + "_text"]).insert(pya.DText(net, x, y))

    def device(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params).cell_index()
        return self.cells[key]

    def place(self, cell, x, y):
        self.top.insert(pya.DCellInstArray(cell, pya.DTrans(x, y)))

    def tie_bar(self, x1, y1, x2, y2):
        self.place(self.device("ptap1", w=f"{x2 - x1:.3f}u", l=f"{y2 - y1:.3f}u"), x1, y1)

    def ring(self, x1, y1, x2, y2, top=True):
        # side bars stop 0.4 um short of the others, where the kit's contacts would crowd,
        # and a metal1 patch bridges each corner
        gap = 0.4
        self.tie_bar(x1, y1, x2, y1 + 1)
        if top:
            self.tie_bar(x1, y2 - 1, x2, y2)
        for x in (x1, x2 - 1):
            self.tie_bar(x, y1 + 1 + gap, x + 1, y2 - 1 - gap)
            for y in (y1 + 1 + gap / 2, y2 - 1 - gap / 2):
                self.box("m1", x + 0.08, y - 0.5, x + 0.92, y + 0.5)


def row_y(row):
    return row * ROW


def slot_x(slot):
    return slot * SLOT


def head_y(row, side):
    return row_y(row) + (HEAD_HIGH if side == "top" else HEAD_LOW)


def other(side):
    return "top" if side == "bottom" else "bottom"


def riser_x(net):
    return MOS_X + 18.3 + 0.6 * BUSES.index(net)


def chain(first_row, units):
    """Row, slot and entry end of each unit of a string that turns at the row ends."""
    places = []
    for position in range(units):
        turns, column = divmod(position, PER_ROW)
        slot = 1 + column if turns % 2 == 0 else PER_ROW - column
        places.append((first_row + turns, slot, "bottom" if column % 2 == 0 else "top"))
    return places


def draw_strings(drawing):
    """Places every segment and strap, and returns the via spot of each port."""
    rppd = drawing.device("rppd", w="2u", l="11u")
    used = set()
    spots = {}
    for first_row, units, nodes in STRINGS:
        places = chain(first_row, units)
        used.update((row, slot) for row, slot, _ in places)

        for node in range(units + 1):
            if node in (0, units):
                row, slot, side = places[0] if node == 0 else places[-1]
                side = side if node == 0 else other(side)
                spot = (slot_x(slot) + 1.0, head_y(row, side), row, side)
            else:
                row, slot, side = places[node - 1]
                next_row, next_slot, _ = places[node]
                side = other(side)
                if next_row == row:
                    low = min(slot, next_slot)
                    y = head_y(row, side)
                    drawing.box("m1", slot_x(low) + 0.02, y - 0.15, slot_x(low + 1) + 1.98, y + 0.15)
                    spot = (slot_x(low) + 2.5, y, row, side)
                else:
                    # up into the next row in the end column that both rows share
                    x = slot_x(slot) + 1.0
                    drawing.box("m1", x - 0.15, head_y(row, "top") - 0.15,
                                x + 0.15, head_y(next_row, "bottom") + 0.15)
                    spot = (x, head_y(row, "top"), row, "top")
            if node in nodes:
                spots[nodes[node]] = spot

        # vss end of a string joins the dummy beside it
        if "vss" in nodes.values():
            x, y, _, _ = spots["vss"]
            assert x == slot_x(1) + 1.0
            drawing.box("m1", slot_x(0) + 1.0, y - 0.15, x + 0.98, y + 0.15)

    # dummies fill each row's ends and tie to the ring through both heads
    for row in range(ROWS):
        for slot in range(SLOTS):
            drawing.place(rppd, slot_x(slot), row_y(row))
        free = [slot for slot in range(SLOTS) if (row, slot) not in used]
        left = [slot for slot in free if slot < SLOTS // 2]
        right = [slot for slot in free if slot >= SLOTS // 2]
        assert left == list(range(len(left))) and right == list(range(SLOTS - len(right), SLOTS))
        for side in ("bottom", "top"):
            y = head_y(row, side)
            drawing.box("m1", RING_LEFT + 0.5, y - 0.15, slot_x(len(left) - 1) + 1.98, y + 0.15)
            drawing.box("m1", slot_x(SLOTS - len(right)) + 0.02, y - 0.15, RING_RIGHT - 0.5, y + 0.15)
    return spots


def route_taps(drawing, spots):
    """Lifts each port from its strap to metal3, then runs it between two rows to the nearer edge."""
    groups = {}
    for net, (x, y, row, side) in spots.items():
        if net not in ("a", "vss"):
            channel = row if side == "top" else row - 1
            groups.setdefault((channel, side), []).append((x, y, net))

    ends = {}
    middle = slot_x(SLOTS) / 2
    for (channel, side), members in sorted(groups.items()):
        lefts = sorted(m for m in members if m[0] < middle and m[2] != "b")
        rights = sorted(m for m in members if m not in lefts)
        assert len(lefts) <= TRACKS and len(rights) <= TRACKS, (channel, side)
        for goers, end in ((lefts, LEFT_EDGE + HALF), (rights, RIGHT_EDGE - HALF)):
            for track, (x, y, net) in enumerate(goers):
                if side == "top":
                    track_y = row_y(channel) + HEAD_HIGH + TRACK_PITCH * (track + 1)
                else:
                    track_y = row_y(channel + 1) + HEAD_LOW - TRACK_PITCH * (track + 1)
                drawing.via(1, x, y)
                drawing.wire("m2", x, y, x, track_y)
                drawing.via(2, x, track_y)
                ends[net] = (B_RISER if net == "b" else end, track_y)
                drawing.wire("m3", x, track_y, *ends[net])
    return ends


def draw_transistors(drawing):
    nmos = drawing.device("nmos", w="2u", l="2u", ng="1")
    for row, units in enumerate(MOS_ROWS):
        y0 = MOS_Y + row * MOS_ROW
        bus_y = {net: y0 + 3.1 + 0.6 * k for k, net in enumerate(BUSES)}
        starts = {}
        for unit, name in enumerate(units):
            x0 = MOS_X + unit * GATE_PITCH
            drawing.place(nmos, x0, y0)

            # gate contact row above the channel
            drawing.box("poly", x0 + 0.34, y0 + 2.0, x0 + 2.34, y0 + 2.58)
            for cx in (0.6, 1.9):
                drawing.box("cont", x0 + cx, y0 + 2.30, x0 + cx + 0.16, y0 + 2.46)
            drawing.box("m1", x0 + 0.44, y0 + 2.23, x0 + 2.24, y0 + 2.53)

            # source to the row's vss rail
            drawing.box("m1", x0 + 0.07, y0 - 0.6, x0 + 0.23, y0 + 0.1)
            if name is None:
                drawing.box("m1", x0 + 2.45, y0 - 0.6, x0 + 2.61, y0 + 0.1)
                drawing.box("m1", x0 + 0.07, y0 + 1.9, x0 + 0.23, y0 + 2.53)
                drawing.box("m1", x0 + 0.07, y0 + 2.23, x0 + 0.6, y0 + 2.53)
                continue

            # gate and drain up to their buses
            drain, gate = MOS_NETS[name]
            for x, y, net in ((x0 + 1.34, y0 + 2.38, gate), (x0 + 2.53, y0 + 1.0, drain)):
                drawing.via(1, x, y)
                drawing.wire("m2", x, y, x, bus_y[net])
                drawing.via(2, x, bus_y[net])
                starts.setdefault(net, x)
        drawing.box("m1", RING_LEFT + 0.3, y0 - 0.75, MOS_RING_RIGHT - 0.3, y0 - 0.45)

        # both rows' buses meet on risers at the array's right side
        for net in BUSES:
            drawing.wire("m3", starts[net], bus_y[net], riser_x(net), bus_y[net])
            drawing.via(2, riser_x(net), bus_y[net])

    for k, net in enumerate(BUSES):
        top = {"a": A_LINE, "b": B_LINE}.get(net, MOS_Y + MOS_ROW + 3.1 + 0.6 * k)
        drawing.wire("m2", riser_x(net), BOTTOM_EDGE + HALF, riser_x(net), top)
        drawing.pin("m2", net, riser_x(net), BOTTOM_EDGE + HALF)


def draw(drawing):
    spots = draw_strings(drawing)
    ends = route_taps(drawing, spots)
    draw_transistors(drawing)

    # the resistor ring's bottom bar is also the top bar of the transistor ring
    drawing.ring(RING_LEFT, RING_BOTTOM, RING_RIGHT, row_y(ROWS - 1) + 13.21)
    drawing.ring(RING_LEFT, MOS_Y - 2.2, MOS_RING_RIGHT, RING_BOTTOM + 1.0, top=False)
    drawing.pin("m1", "vss", RING_LEFT + 0.5, MOS_Y - 1.7)

    # a from the foot of the string, b from its tap channel down the right side
    x, y, _, _ = spots["a"]
    drawing.via(1, x, y)
    drawing.wire("m2", x, y, x, A_LINE)
    drawing.via(2, x, A_LINE)
    drawing.wire("m3", x, A_LINE, riser_x("a"), A_LINE)
    drawing.via(2, riser_x("a"), A_LINE)
    x, y = ends.pop("b")
    drawing.via(2, x, y)
    drawing.wire("m2", x, y, x, B_LINE)
    drawing.via(2, x, B_LINE)
    drawing.wire("m3", x, B_LINE, riser_x("b"), B_LINE)
    drawing.via(2, riser_x("b"), B_LINE)

    for net, (x, y) in ends.items():
        drawing.pin("m3", net, x, y)


def render(gds, png):
    from klayout import lay
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KLAYOUT / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 480, 1100)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", type=pathlib.Path, default=ROOT / "build" / "layout" / "farvis_core.gds")
    parser.add_argument("--png", type=pathlib.Path, help="also render the layout to this file")
    args = parser.parse_args()

    drawing = Drawing()
    draw(drawing)
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(args.gds))
    if args.png:
        render(args.gds, args.png)


if __name__ == "__main__":
    main()
