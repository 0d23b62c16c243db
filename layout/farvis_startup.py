#!/usr/bin/env python3
"""Draws farvis_startup from the SG13G2 PCells into build/layout/farvis_startup.gds."""
from primitives import HALF, PAD, build

# cell outline, with the substrate ring round the nmos and the n-well above it
WIDTH = 46.0
RING_TOP = 9.0
WELL = (1.5, 10.0, 12.5, 16.0)
TRACKS = {"sense": 22.6, "kick": 23.2, "pbias": 23.8, "b": 24.4}
HEIGHT = 25.6

# placements, each device's source on its left
CLEAR_LOW = (2.0, 2.0)
CLEAR_HIGH = (2.0, 3.6)
INV_N = (9.5, 5.6)
KICK_HIGH = (13.0, 5.6)
KICK_LOW = (18.0, 5.6)
SENSE = (3.0, 12.4)
INV_P = (8.0, 12.4)
CAP = (15.0, 10.8)
CAP_TOP_VIA = (28.0, 16.0)


def channel(drawing, cell):
    """Left and right edges of the gate poly and the top of the channel, in the PCell's frame."""
    gate = drawing.layout.cell(cell).dbbox(drawing.layout.layer(5, 0))
    return gate.left, gate.right, gate.top - 0.18


def gate_pad(drawing, cell, x0, y0):
    """A poly contact above the channel, and its metal1 pad centre."""
    left, right, top = channel(drawing, cell)
    centre = x0 + (left + right) / 2
    half = min(right - left, 1.0) / 2
    drawing.box("poly", centre - half, y0 + top, centre + half, y0 + top + 0.7)
    drawing.box("cont", centre - 0.08, y0 + top + 0.4, centre + 0.08, y0 + top + 0.56)
    drawing.box("m1", centre - 0.16, y0 + top + 0.32, centre + 0.16, y0 + top + 0.64)
    return centre, y0 + top + 0.48


def ends(drawing, cell, x0, y0):
    """Centres of the source (left) and drain (right) contact columns."""
    box = drawing.layout.cell(cell).dbbox(drawing.layout.layer(8, 0))
    middle = y0 + (box.bottom + box.top) / 2
    return (x0 + box.left + 0.08, middle), (x0 + box.right - 0.08, middle)


def landing(drawing, metals, x, y):
    # a lone via pad is under the minimum metal areas of M1.d and M2.d to M4.d
    for metal in metals:
        drawing.box(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def riser(drawing, net, x, y):
    """From a metal1 spot up metal2 to the net's metal3 track."""
    track = TRACKS[net]
    landing(drawing, ["m1"], x, y)
    drawing.via(1, x, y)
    drawing.wire("m2", x, y, x, track)
    drawing.via(2, x, track)
    return x


def draw(drawing):
    clear = drawing.device("nmos", w="0.15u", l="40u", ng="1")
    kick = drawing.device("nmos", w="0.5u", l="1u", ng="1")
    inv_n = drawing.device("nmos", w="0.3u", l="1u", ng="1")
    sense = drawing.device("pmos", w="2u", l="2u", ng="1")
    inv_p = drawing.device("pmos", w="1u", l="0.5u", ng="1")
    cap = drawing.device("cmim", w="10u", l="10u")
    reach = {net: [] for net in TRACKS}

    # clear stack, both gates on kick, clear_mid at the right ends
    for place in (CLEAR_LOW, CLEAR_HIGH):
        drawing.place(clear, *place)
    low_gate = gate_pad(drawing, clear, *CLEAR_LOW)
    high_gate = gate_pad(drawing, clear, *CLEAR_HIGH)
    drawing.box("m1", low_gate[0] - 0.16, low_gate[1], high_gate[0] + 0.16, high_gate[1])
    reach["kick"].append(riser(drawing, "kick", high_gate[0], high_gate[1]))
    (vss_end, low_mid), (sense_end, high_mid) = ends(drawing, clear, *CLEAR_LOW), ends(drawing, clear, *CLEAR_HIGH)
    drawing.box("m1", low_mid[0] - 0.08, low_mid[1], high_mid[0] + 0.08, high_mid[1])
    drawing.box("m1", vss_end[0] - 0.08, 0.5, vss_end[0] + 0.08, vss_end[1])
    reach["sense"].append(riser(drawing, "sense", sense_end[0], sense_end[1]))

    # inverter pull-down and the kick stack
    for cell, place in ((inv_n, INV_N), (kick, KICK_HIGH), (kick, KICK_LOW)):
        drawing.place(cell, *place)
    source, drain = ends(drawing, inv_n, *INV_N)
    drawing.box("m1", source[0] - 0.08, source[1], source[0] + 0.08, RING_TOP - 0.5)
    reach["kick"].append(riser(drawing, "kick", drain[0], drain[1]))
    reach["sense"].append(riser(drawing, "sense", *gate_pad(drawing, inv_n, *INV_N)))

    source, drain = ends(drawing, kick, *KICK_HIGH)
    reach["pbias"].append(riser(drawing, "pbias", *source))
    middle, bottom = ends(drawing, kick, *KICK_LOW)
    drawing.box("m1", drain[0] - 0.08, drain[1] - 0.15, middle[0] + 0.08, drain[1] + 0.15)
    reach["b"].append(riser(drawing, "b", *bottom))
    high_gate = gate_pad(drawing, kick, *KICK_HIGH)
    low_gate = gate_pad(drawing, kick, *KICK_LOW)
    drawing.box("m1", high_gate[0], high_gate[1] - 0.16, low_gate[0], low_gate[1] + 0.16)
    reach["kick"].append(riser(drawing, "kick", *low_gate))

    # substrate ring on vss
    drawing.ring(0, 0, WIDTH, RING_TOP)

    # sense copy and inverter pull-up in one n-well on vdd
    drawing.box("nwell", *WELL)
    drawing.well_tie(WELL[0] + 0.5, WELL[1] + 0.5, WELL[2] - 0.5, WELL[1] + 1.5)
    for cell, place in ((sense, SENSE), (inv_p, INV_P)):
        drawing.place(cell, *place)
        source, drain = ends(drawing, cell, *place)
        drawing.box("m1", source[0] - 0.08, WELL[1] + 1.0, source[0] + 0.08, source[1])
    source, drain = ends(drawing, sense, *SENSE)
    reach["sense"].append(riser(drawing, "sense", *drain))
    reach["pbias"].append(riser(drawing, "pbias", *gate_pad(drawing, sense, *SENSE)))
    source, drain = ends(drawing, inv_p, *INV_P)
    reach["kick"].append(riser(drawing, "kick", *drain))
    gate = gate_pad(drawing, inv_p, *INV_P)
    drawing.box("m1", gate[0] - 0.16, gate[1] - 0.16, gate[0] - 0.6, gate[1] + 0.16)
    reach["sense"].append(riser(drawing, "sense", gate[0] - 0.6, gate[1]))

    # sense capacitor, bottom plate on vss, top plate through topvia1 to its stack
    drawing.place(cap, *CAP)
    x, y = CAP_TOP_VIA
    drawing.box("tm1", CAP[0] + 9.9, y - 0.82, x, y + 0.82)
    drawing.top_via(x, y)
    drawing.stack(1, 5, x, y)
    landing(drawing, ["m3", "m4"], x, y)
    reach["sense"].append(riser(drawing, "sense", x, y))
    corner = (CAP[0] - 0.3, CAP[1] - 0.3)
    drawing.stack(1, 5, *corner)
    landing(drawing, ["m2", "m3", "m4"], *corner)
    drawing.box("m1", corner[0] - 0.08, RING_TOP - 0.5, corner[0] + 0.08, corner[1])

    # tracks, with pbias and b out to the left edge
    for net, xs in reach.items():
        left = PAD if net in ("pbias", "b") else min(xs)
        drawing.wire("m3", left, TRACKS[net], max(xs), TRACKS[net])
    for net in ("pbias", "b"):
        drawing.pin("m3", net, HALF, TRACKS[net])
    drawing.pin("m1", "vss", WIDTH / 2, 0.5)
    drawing.pin("m1", "vdd", (WELL[0] + WELL[2]) / 2, WELL[1] + 1.0)
    drawing.nofill([(0, 0, WIDTH, RING_TOP), WELL])


if __name__ == "__main__":
    build("farvis_startup", draw, __doc__)
