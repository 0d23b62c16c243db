#!/usr/bin/env python3
"""Draws farvis_tapsel from the SG13G2 PCells into build/layout/farvis_tapsel.gds."""
from primitives import HALF, PAD, build

BITS = 5
TAP_PITCH = 0.96
LANE = TAP_PITCH / 2

# a level is four columns, the even and odd gates of one type and then of the other, with the
# well edge in the middle. a column's gates share one code line, so one poly line runs down it.
# even levels run nmos, nmos, pmos, pmos from the left and odd levels the mirror of that.
COLUMNS = (0.0, 1.3, 3.1, 4.4)
DEVICE = 0.98
WIDTH = COLUMNS[-1] + DEVICE
MIDDLE = WIDTH / 2
# an ntap1 column stands between the pmos pairs of levels 0 and 1, 2 and 3, and right of level 4
TIE_GAP = 0.55
TIE = WIDTH + TIE_GAP
LEVEL_GAP = {0: 2 * TIE_GAP + 1, 1: 0.32}
WELL_PAST_TIE = 0.3
RING_GAP = 0.4

EDGE = 2.0
FIRST_X = EDGE + 1.6
BUFFER_Y = EDGE + 2.2
TAP_Y = BUFFER_Y + 2.73
TOP_TAP = TAP_Y + (2 ** BITS - 1) * TAP_PITCH
WELL_BOTTOM, WELL_TOP = BUFFER_Y - 0.6, TOP_TAP + 0.91
VDD_Y = TOP_TAP + 0.56
RING_TOP = WELL_TOP + 1.4
TOP_EDGE = RING_TOP + EDGE

# poly under the columns, each joining the columns of one code line
OUTER_BAR = BUFFER_Y + 1.55
INNER_BAR = BUFFER_Y + 2.03
# poly under the buffer, each joining the gates of one inverter
OUTER_STRIP = BUFFER_Y - 0.85
INNER_STRIP = BUFFER_Y - 0.35
INNER_INPUT, OUTER_INPUT = MIDDLE - 0.25, MIDDLE + 0.25
CONTACT_PAD = 0.32


def level_x():
    x = [FIRST_X]
    for level in range(BITS - 1):
        x.append(x[-1] + WIDTH + LEVEL_GAP[level % 2])
    return x


def node_y(level, index):
    """Lane of a tap (level -1) or of a level's output: taps on even lanes, each level on its own odd ones."""
    return TAP_Y + LANE * (index * 2 ** (level + 2) + 2 ** (level + 1) - 1)


def node_name(level, index):
    if level < 0:
        return f"tap{index}"
    return "out" if level == BITS - 1 else f"l{level}n{index}"


def column(level, kind, parity):
    first = "n" if level % 2 == 0 else "p"
    return (0 if kind == first else 2) + parity


def contact(drawing, x, y):
    drawing.box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    half = CONTACT_PAD / 2
    drawing.box("m1", x - half, y - half, x + half, y + half)


def draw_tree(drawing, xs):
    """Places every transmission gate and returns the lanes' ends by net."""
    cells = {kind: drawing.device(kind + "mos", w="0.5u", l="0.3u", ng="1") for kind in "np"}
    lanes = {}
    for level, x0 in enumerate(xs):
        tops = {}
        for gate in range(2 ** (BITS - level)):
            parity = gate % 2
            node_in, node_out = (level - 1, gate), (level, gate // 2)
            y_in, y_out = node_y(*node_in), node_y(*node_out)
            for kind in "np":
                index = column(level, kind, parity)
                x = x0 + COLUMNS[index]
                drawing.place(cells[kind], x, y_in - 0.25)
                drawing.via(1, x + 0.15, y_in)
                drawing.wire("m1", x + 0.83, y_in, x + 0.83, y_out)
                drawing.via(1, x + 0.83, y_out)
                lanes.setdefault(node_name(*node_in), (y_in, []))[1].append(x + 0.15)
                lanes.setdefault(node_name(*node_out), (y_out, []))[1].append(x + 0.83)
                tops[index] = y_in

        # one poly line down each column to the bar of its code line
        for index, top in tops.items():
            x = x0 + COLUMNS[index]
            bottom = (OUTER_BAR if index in (0, 3) else INNER_BAR) - 0.15
            drawing.box("poly", x + 0.34, bottom, x + 0.64, top + 0.43)
        for bar, left, right in ((OUTER_BAR, 0, 3), (INNER_BAR, 1, 2)):
            drawing.box("poly", x0 + COLUMNS[left] + 0.34, bar - 0.15, x0 + COLUMNS[right] + 0.64, bar + 0.15)
    return lanes


def draw_buffer(drawing, level, x0):
    """The two inverters of a code bit under its level, drawn for an even level and mirrored for an odd one."""
    flip = level % 2

    def at(u):
        return x0 + (WIDTH - u if flip else u)

    def box(layer, u1, y1, u2, y2):
        drawing.box(layer, at(u1), y1, at(u2), y2)

    def wire(layer, u1, y1, u2, y2):
        drawing.wire(layer, at(u1), y1, at(u2), y2)

    y = BUFFER_Y
    cells = [drawing.device("nmos", w="0.5u", l="0.13u", ng="1")] * 2 + \
            [drawing.device("pmos", w="1u", l="0.13u", ng="1")] * 2
    left = [u + 0.235 for u in COLUMNS]
    right = [u + 0.745 for u in COLUMNS]
    for u, cell in zip(COLUMNS, cells):
        drawing.place(cell, at(u + 0.895 if flip else u + 0.085), y)
        strip = OUTER_STRIP if u in (COLUMNS[0], COLUMNS[3]) else INNER_STRIP
        box("poly", u + 0.425, strip - 0.15, u + 0.555, y - 0.18)
    box("poly", COLUMNS[0] + 0.425, OUTER_STRIP - 0.15, COLUMNS[3] + 0.555, OUTER_STRIP + 0.15)
    box("poly", COLUMNS[1] + 0.425, INNER_STRIP - 0.15, COLUMNS[2] + 0.555, INNER_STRIP + 0.15)

    # nmos sources down to the ring, pmos sources across to the well tie
    for k in (0, 1):
        box("m1", left[k] - 0.1, EDGE + 0.5, left[k] + 0.1, y + 0.1)
    box("m1", right[2] - 0.1, y - 0.45, right[3] + 0.1, y - 0.25)
    for k in (2, 3):
        box("m1", right[k] - 0.1, y - 0.45, right[k] + 0.1, y + 0.1)
    box("m1", right[3] - 0.08, y + 0.35, TIE + 0.2, y + 0.65)

    # outer inverter to the outer columns, inner inverter to the inner ones
    drawing.via(1, at(right[0]), y + 0.25)
    drawing.via(1, at(left[3]), y + 0.25)
    wire("m2", right[0], y + 0.25, left[3], y + 0.25)
    wire("m1", right[0], y + 0.25, right[0], OUTER_BAR)
    contact(drawing, at(right[0]), OUTER_BAR)
    wire("m1", right[1], y + 0.25, left[2], y + 0.25)
    wire("m1", INNER_INPUT, y + 0.25, INNER_INPUT, INNER_BAR)
    contact(drawing, at(INNER_INPUT), INNER_BAR)

    # the pin drives the first inverter, codeb the second: outer first on even levels, inner on odd
    contact(drawing, at(INNER_INPUT), INNER_STRIP)
    contact(drawing, at(OUTER_INPUT), OUTER_STRIP)
    if flip:
        pin, pin_y = INNER_INPUT, INNER_STRIP
        wire("m1", OUTER_INPUT, OUTER_STRIP, OUTER_INPUT, y + 0.25)
    else:
        pin, pin_y = OUTER_INPUT, OUTER_STRIP
        drawing.via(1, at(INNER_INPUT), INNER_STRIP)
        wire("m2", INNER_INPUT, INNER_STRIP, INNER_INPUT, y + 0.25)
    drawing.via(1, at(pin), pin_y)
    wire("m2", pin, HALF, pin, pin_y)
    drawing.pin("m2", f"code{level}", at(pin), HALF)


def draw(drawing):
    xs = level_x()
    ties = [xs[level] + TIE for level in (0, 2, 4)]
    right_edge = ties[-1] + 1 + WELL_PAST_TIE + RING_GAP + 1 + EDGE
    out_x = right_edge - EDGE + 0.6

    # taps come in on metal3 and drop to their lane at the first drain
    lanes = draw_tree(drawing, xs)
    for net, (y, points) in lanes.items():
        if net.startswith("tap"):
            first = min(points)
            drawing.wire("m3", HALF, y, first, y, PAD)
            drawing.via(2, first, y)
            drawing.pin("m3", net, HALF, y)
        if net == "out":
            points.append(out_x)
            drawing.via(2, out_x, y)
            drawing.wire("m3", out_x, y, right_edge - HALF, y, PAD)
            drawing.pin("m3", net, right_edge - HALF, y)
        drawing.wire("m2", min(points), y, max(points), y)
    for level, x0 in enumerate(xs):
        draw_buffer(drawing, level, x0)

    # wells, pmos implant and the vdd ties
    wells = [(xs[0] + MIDDLE, xs[1] + MIDDLE), (xs[2] + MIDDLE, xs[3] + MIDDLE),
             (xs[4] + MIDDLE, ties[-1] + 1 + WELL_PAST_TIE)]
    for x1, x2 in wells:
        drawing.box("nwell", x1, WELL_BOTTOM, x2, WELL_TOP)
    for level, x0 in enumerate(xs):
        x1, x2 = (x0 + MIDDLE, x0 + WIDTH + 0.25) if level % 2 == 0 else (x0 - 0.25, x0 + MIDDLE)
        drawing.box("psd", x1, BUFFER_Y - 0.3, x2, TOP_TAP + 0.6)
    for x in ties:
        drawing.well_tie(x, WELL_BOTTOM + WELL_PAST_TIE, x + 1, WELL_TOP - WELL_PAST_TIE)
        drawing.via(1, x + 0.5, VDD_Y)
    drawing.wire("m2", ties[0] + 0.5, VDD_Y, ties[-1] + 0.5, VDD_Y, 0.3)
    middle = (ties[0] + ties[-1]) / 2 + 0.5
    drawing.wire("m2", middle, VDD_Y, middle, TOP_EDGE - HALF)
    drawing.pin("m2", "vdd", middle, TOP_EDGE - HALF)

    ring = (EDGE, EDGE, right_edge - EDGE, RING_TOP)
    drawing.ring(*ring)
    drawing.pin("m1", "vss", right_edge / 2, RING_TOP - 0.5)
    drawing.nofill([ring])


if __name__ == "__main__":
    build("farvis_tapsel", draw, __doc__)
