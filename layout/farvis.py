#!/usr/bin/env python3
"""Draws the farvis macro from its five drawn cells into build/layout/farvis.gds."""
import copy

import pya

import farvis_buffer
import farvis_core
import farvis_mirror
import farvis_startup
import farvis_tapsel
from primitives import CUT, HALF, PAD, VIAS, WIRE, build

LEAVES = [farvis_core, farvis_mirror, farvis_buffer, farvis_startup, farvis_tapsel]
TEXTS = {"m1_text": "m1", "m2_text": "m2", "m3_text": "m3"}
BITS = farvis_tapsel.BITS
TAPS = 2 ** BITS

# the core's halo, which is also the gap to each selector
HALO = 2.0
PITCH = 0.6
# metal2 columns left of the core, clear of its halo, and the buffer beyond them
LEFT_COLUMNS = {"x": 2.2, "pbias": 2.8, "pcas": 3.4}
BUFFER_CLEAR = 4.0
# a column's clearance from the edge of the cell beside it
CLEAR = 0.7
# columns between the mirror and the start-up
RIGHT_COLUMNS = {"t": CLEAR, "pcas": CLEAR + PITCH}
STARTUP_CLEAR = 2 * CLEAR + PITCH
# one metal3 track a net between the core's top edge and the mirror
CHANNEL = ["a", "d5", "ncas", "b", "pbias", "t", "pcas"]

# supply rings, vdd on metal5 inside vss on metal4
RING_GAP = 2.0
RING_WIDTH = 2.0
RING_SPACE = 1.0
STRAP = 1.0
STACK_PAD = 0.8
STACK_OFFSET = 0.21
# where the vref selector's vss leaves its top bar, clear of its vdd riser
SELREF_TIE_X = 14.0


def draw_leaf(drawing, module):
    """Runs a leaf cell's own script into the macro's layout, under the leaf's name."""
    leaf = copy.copy(drawing)
    leaf.top = drawing.layout.create_cell(module.__name__)
    module.draw(leaf)
    return leaf.top.cell_index()


def leaf_pins(drawing, cell):
    pins = {}
    for text, metal in TEXTS.items():
        for shape in drawing.layout.cell(cell).shapes(drawing.index[text]).each():
            pins[shape.text_string] = (metal, shape.dtext.x, shape.dtext.y)
    return pins


def turned(drawing, cell, rotation=0, mirror=False):
    return pya.DTrans(rotation, mirror, 0, 0) * drawing.bounds(cell)


class Placed:
    """A leaf cell in the macro, with its box and its pins where they land."""

    def __init__(self, drawing, cell, x, y, rotation=0, mirror=False):
        drawing.place(cell, x, y, rotation, mirror)
        self.trans = pya.DTrans(rotation, mirror, x, y)
        self.local = drawing.bounds(cell)
        self.box = self.trans * self.local
        self.pins = {net: (metal, self.at(px, py)) for net, (metal, px, py) in leaf_pins(drawing, cell).items()}

    def at(self, x, y):
        point = self.trans * pya.DPoint(x, y)
        return point.x, point.y

    def pin(self, net, metal):
        found, point = self.pins[net]
        assert found == metal, f"{net} is a {found} pin, not {metal}"
        return point


def route(drawing, points, layers, start=None, end=None, width=WIRE):
    """Straight runs through the points on their layers, with vias wherever the layer changes,
    also onto the metals named by start and end."""
    for (x1, y1), (x2, y2), layer in zip(points, points[1:], layers):
        assert abs(x1 - x2) < 1e-6 or abs(y1 - y2) < 1e-6, f"{layer} from {(x1, y1)} to {(x2, y2)} is not straight"
        drawing.wire(layer, x1, y1, x2, y2, width)
    changes = list(zip(points[1:-1], layers, layers[1:]))
    changes += [(points[0], start or layers[0], layers[0]), (points[-1], layers[-1], end or layers[-1])]
    for (x, y), below, above in changes:
        low, high = sorted((int(below[1]), int(above[1])))
        if low != high:
            drawing.stack(low, high, x, y)


def supply_stack(drawing, low, high, x, y):
    """Two by two cuts from metal low up to metal high, on pads above every metal's minimum area."""
    half = STACK_PAD / 2
    for level in range(low, high):
        lower, cut, upper = VIAS[level]
        for metal in (lower, upper):
            drawing.box(metal, x - half, y - half, x + half, y + half)
        for dx in (-STACK_OFFSET, STACK_OFFSET):
            for dy in (-STACK_OFFSET, STACK_OFFSET):
                drawing.box(cut, x + dx - CUT / 2, y + dy - CUT / 2, x + dx + CUT / 2, y + dy + CUT / 2)


def place(drawing):
    cells = {module.__name__: draw_leaf(drawing, module) for module in LEAVES}
    core = Placed(drawing, cells["farvis_core"], 0, 0)

    # the selectors abut the tap edges, the vref one turned about so that its taps run downward
    tapsel = cells["farvis_tapsel"]
    tap0_y = leaf_pins(drawing, tapsel)["tap0"][2]
    seltmp = Placed(drawing, tapsel, core.box.right + HALO - turned(drawing, tapsel).left,
                    core.pin("ttap0", "m3")[1] - tap0_y)
    selref = Placed(drawing, tapsel, core.box.left - HALO - turned(drawing, tapsel, 2).right,
                    core.pin("rtap0", "m3")[1] + tap0_y, 2)

    # the mirror over the core beyond the channel, the start-up beside it standing on end
    box = turned(drawing, cells["farvis_mirror"])
    bottom = core.box.top + HALO + PITCH * (len(CHANNEL) + 1)
    mirror = Placed(drawing, cells["farvis_mirror"], core.box.left - box.left, bottom - box.bottom)
    box = turned(drawing, cells["farvis_startup"], 1)
    startup = Placed(drawing, cells["farvis_startup"], mirror.box.right + STARTUP_CLEAR - box.left,
                     mirror.box.bottom - box.bottom, 1)

    # the buffer on end over the vref selector, mirrored so that its bias pins face the core,
    # above a band of code jogs, vsel and fb
    box = turned(drawing, cells["farvis_buffer"], 1, True)
    buffer = Placed(drawing, cells["farvis_buffer"], core.box.left - BUFFER_CLEAR - box.right,
                    selref.box.top + PITCH * (BITS + 3) - box.bottom, 1, True)
    return core, seltmp, selref, mirror, startup, buffer


def join_taps(drawing, core, seltmp, selref):
    for k in range(TAPS):
        route(drawing, [core.pin(f"ttap{k}", "m3"), seltmp.pin(f"tap{k}", "m3")], ["m3"], width=PAD)
        route(drawing, [core.pin(f"rtap{k}", "m3"), selref.pin(f"tap{k}", "m3")], ["m3"], width=PAD)


def join_channel(drawing, core, seltmp, selref, mirror, startup, buffer):
    track = {net: core.box.top + HALO + PITCH * (k + 1) for k, net in enumerate(CHANNEL)}
    column = {net: core.box.left - offset for net, offset in LEFT_COLUMNS.items()}
    right = {net: mirror.box.right + offset for net, offset in RIGHT_COLUMNS.items()}

    # string tops up the gaps beside the core, out of its halo past the selectors
    start, end = core.pin("x", "m3"), mirror.pin("x", "m3")
    gap, jog = core.box.left - HALO / 2, selref.box.top + PITCH
    route(drawing, [start, (gap, start[1]), (gap, jog), (column["x"], jog), (column["x"], end[1]), end],
          ["m3", "m2", "m3", "m2", "m3"])
    start, end = core.pin("t", "m3"), mirror.pin("t", "m3")
    gap, jog, beyond = core.box.right + HALO / 2, seltmp.box.top + PITCH, seltmp.box.left + 0.2
    route(drawing, [start, (gap, start[1]), (gap, jog), (beyond, jog), (beyond, track["t"]), (right["t"], track["t"]),
                    (right["t"], end[1]), end], ["m3", "m2", "m3", "m2", "m3", "m2", "m3"])

    # core to mirror
    for net in ("a", "d5", "ncas"):
        low, high = core.pin(net, "m2"), mirror.pin(net, "m2")
        route(drawing, [low, (low[0], track[net]), (high[0], track[net]), high], ["m2", "m3", "m2"])
    low, high, third = core.pin("b", "m2"), mirror.pin("b", "m2"), startup.pin("b", "m3")
    route(drawing, [low, (low[0], track["b"]), (third[0], track["b"]), third], ["m2", "m3", "m2"], end="m3")
    route(drawing, [high, (high[0], track["b"])], ["m2"], end="m3")

    # bias lines between the buffer, the mirror and the start-up
    start, end = buffer.pin("pbias", "m2"), mirror.pin("pbias", "m3")
    route(drawing, [start, (column["pbias"], start[1]), (column["pbias"], end[1]), end], ["m2", "m2", "m3"])
    third = startup.pin("pbias", "m3")
    route(drawing, [third, (third[0], track["pbias"]), (column["pbias"], track["pbias"])], ["m2", "m3"], "m3", "m2")
    start, end = buffer.pin("pcas", "m2"), mirror.pin("pcas", "m2")
    route(drawing, [start, (column["pcas"], start[1]), (column["pcas"], track["pcas"]), (right["pcas"], track["pcas"]),
                    (right["pcas"], end[1]), end], ["m2", "m2", "m3", "m2", "m2"])


def join_band(drawing, selref, buffer):
    """Code jogs, vsel and fb in the band between the vref selector and the buffer; returns the code columns."""
    band = [selref.box.top + PITCH * (k + 1) for k in range(BITS + 2)]
    inner = selref.box.left - CLEAR

    # vsel up the selector's far side and across to the buffer's input
    start, end = selref.pin("out", "m3"), buffer.pin("inp", "m3")
    route(drawing, [start, (inner, start[1]), (inner, band[BITS]), (end[0], band[BITS]), end], ["m3", "m2", "m3", "m3"])

    # the loop closes at the buffer's output, which goes on to the vref pin
    start, end = buffer.pin("fb", "m3"), buffer.pin("out", "m2")
    outer = buffer.box.left - CLEAR
    route(drawing, [start, (start[0], band[BITS + 1]), (outer, band[BITS + 1]), (outer, end[1]), end], ["m3", "m2", "m2", "m2"])

    # each code over the selector and down beyond vsel, the leftmost pin lowest and innermost
    columns = {}
    for bit in range(BITS):
        pin = selref.pin(f"code{bit}", "m2")
        step = BITS - 1 - bit
        columns[bit] = (inner - PITCH * (step + 1), band[step])
        route(drawing, [pin, (pin[0], band[step]), columns[bit]], ["m2", "m3"], end="m2")
    return columns, (outer, end[1])


def ring(drawing, layer, centre, width):
    half = width / 2
    for box in ((centre.left - half, centre.bottom - half, centre.right + half, centre.bottom + half),
                (centre.left - half, centre.top - half, centre.right + half, centre.top + half),
                (centre.left - half, centre.bottom, centre.left + half, centre.top),
                (centre.right - half, centre.bottom, centre.right + half, centre.top)):
        for purpose in (layer, layer + "_pin"):
            drawing.box(purpose, *box)


def join_supplies(drawing, content, core, seltmp, selref, mirror, startup, buffer):
    vdd = content.enlarged(RING_GAP + RING_WIDTH / 2, RING_GAP + RING_WIDTH / 2)
    vss = vdd.enlarged(RING_WIDTH + RING_SPACE, RING_WIDTH + RING_SPACE)
    ring(drawing, "m5", vdd, RING_WIDTH)
    ring(drawing, "m4", vss, RING_WIDTH)

    # both labels on the bottom edge, vdd on a metal5 tab out over the vss ring. the tab's middle is
    # rounded, since the ring's middle may fall between the points of the kit's 5 nm grid
    x, edge, half = round(vdd.center().x, 1), vss.bottom - RING_WIDTH / 2, RING_WIDTH / 2
    for purpose in ("m5", "m5_pin"):
        drawing.box(purpose, x - half, edge, x + half, vdd.bottom)
    drawing.pin("m5", "vdd", x, edge + HALF)
    drawing.pin("m4", "vss", x + 2 * RING_WIDTH, edge + HALF)

    def to_vss(start, end):
        route(drawing, [start, end], ["m1"], width=STRAP)
        supply_stack(drawing, 1, 4, *end)

    # vss on metal1 from each tie ring, under the vdd ring
    x = core.box.center().x
    to_vss(core.at(x, farvis_core.RING_BOTTOM + 0.5), (x, vss.bottom))
    x, y = mirror.pin("vss", "m1")
    line = core.box.top + HALO + STRAP / 2
    route(drawing, [(x, y), (x, line)], ["m1"], width=STRAP)
    to_vss((x, line), (vss.right, line))
    x, y = startup.pin("vss", "m1")
    to_vss((x, y), (vss.right, y))
    x, y = seltmp.at(seltmp.local.right - farvis_tapsel.EDGE - 0.5, seltmp.local.center().y)
    to_vss((x, y), (vss.right, y))
    x, y = selref.at(SELREF_TIE_X, farvis_tapsel.RING_TOP - 0.5)
    to_vss((x, y), (x, vss.bottom))
    x, y = buffer.pin("vss", "m1")
    to_vss((x, y), (vss.left, y))

    def to_vdd(low, start, end):
        supply_stack(drawing, low, 5, *start)
        route(drawing, [start, end], ["m5"], width=STRAP)

    # vdd up from each well tie or pin, and on metal5
    x, y = mirror.pin("vdd", "m1")
    stack = (x, mirror.box.top + STACK_PAD)
    route(drawing, [(x, y), stack], ["m1"], width=PAD)
    to_vdd(1, stack, (x, vdd.top))
    x, y = startup.pin("vdd", "m1")
    to_vdd(1, (x, y), (vdd.right, y))
    x, y = seltmp.pin("vdd", "m2")
    stack = (x, seltmp.box.top + STACK_PAD)
    route(drawing, [(x, y), stack], ["m2"], width=PAD)
    to_vdd(2, stack, (vdd.right, stack[1]))
    x, y = selref.pin("vdd", "m2")
    stack = (x, selref.box.bottom - STACK_PAD)
    route(drawing, [(x, y), stack], ["m2"], width=PAD)
    to_vdd(2, stack, (x, vdd.bottom))
    # on the bar of the supply ring at the buffer's lower end
    ring_box = farvis_buffer.SUPPLY_RING
    x, y = buffer.at(ring_box[0] + 0.5, (ring_box[1] + ring_box[3]) / 2)
    to_vdd(1, (x, y), (vdd.left, y))


def draw(drawing):
    core, seltmp, selref, mirror, startup, buffer = placed = place(drawing)
    join_taps(drawing, core, seltmp, selref)
    join_channel(drawing, *placed)
    columns, vref = join_band(drawing, selref, buffer)

    content = drawing.top.dbbox()
    outline = content.enlarged(*[RING_GAP + 2 * RING_WIDTH + RING_SPACE] * 2)
    join_supplies(drawing, content, *placed)

    # code pins on the bottom edge, vtemp and vref on the sides
    edge = outline.bottom + HALF
    for bit in range(BITS):
        x, y = seltmp.pin(f"code{bit}", "m2")
        route(drawing, [(x, y), (x, edge)], ["m2"])
        drawing.pin("m2", f"trim_tmp{bit}", x, edge)
        x, y = columns[bit]
        route(drawing, [(x, y), (x, edge)], ["m2"])
        drawing.pin("m2", f"trim_ref{bit}", x, edge)
    x, y = seltmp.pin("out", "m3")
    route(drawing, [(x, y), (outline.right - HALF, y)], ["m3"], width=PAD)
    drawing.pin("m3", "vtemp", outline.right - HALF, y)
    x, y = vref
    route(drawing, [(x, y), (outline.left + HALF, y)], ["m2"], width=PAD)
    drawing.pin("m2", "vref", outline.left + HALF, y)

    assert drawing.top.dbbox() == outline, (drawing.top.dbbox(), outline)
    # the outline starts at the origin
    drawing.top.transform(pya.DTrans(-outline.left, -outline.bottom))


if __name__ == "__main__":
    build("farvis", draw, __doc__)
