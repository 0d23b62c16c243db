#!/usr/bin/env python3
import argparse
import sys

import klayout.db as db

# layer numbers of the sg13g2 layer properties
ACTIV = (1, 0)
GATPOLY = (5, 0)
POLYRES = (128, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# section 7.2 of the sg13g2 layout rules, in um
LU_B = 20.0

# nofill markers of the kit's layer properties
NOFILL = {
    "Activ": (1, 23),
    "GatPoly": (5, 23),
    "Metal1": (8, 23),
    "Metal2": (10, 23),
    "Metal3": (30, 23),
    "Metal4": (50, 23),
    "Metal5": (67, 23),
    "TopMetal1": (126, 23),
    "TopMetal2": (134, 23),
}
# magic's sg13g2 reading turns activ nofill over poly into an obstruction that takes the gates
# and resistor bodies out of the extraction, so the activ marker may leave out the poly. there
# the marker must still cover a rim of this width around each device, or a device with no
# marker at all would pass.
ACTIV_RIM = 0.2

# rule, layer, space, width the line must exceed, run the facing edges must exceed.
# sections 5.16, 5.17 and 5.25 of the sg13g2 layout rules give m1.e a parallel run of
# more than 1 um too, and the 0.6 um spacing (m1.f, mn.f) covers metal1 as well.
WIDE_RULES = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
] + [
    (f"M{n}.{rule}", f"Metal{n}", space, width, run)
    for n in range(2, 6)
    for rule, space, width, run in (("e", 0.24, 0.39, 1.0), ("f", 0.6, 10.0, 10.0))
] + [
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

GDS_HEADER = b"\x00\x06\x00\x02"
SHOWN = 3


class CannotCheck(Exception):
    pass


def load(path, top_name):
    try:
        with open(path, "rb") as stream:
            start = stream.read(4)
    except OSError as error:
        raise CannotCheck(f"cannot read {path}: {error.strerror}")
    if start != GDS_HEADER:
        raise CannotCheck(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotCheck(f"cannot parse {path}: {error}")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise CannotCheck(f"{path} has no cell {top_name}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise CannotCheck(f"{path} needs --top, its top cells are: {names}")
    return layout, tops[0]


def flat(layout, top, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def places(markers, dbu):
    shown = []
    for polygon in list(markers.each())[:SHOWN]:
        center = polygon.bbox().center()
        shown.append(f"({center.x * dbu:.3f}, {center.y * dbu:.3f})")
    return " ".join(shown)


def report(rule, layer, noun, checked, markers, dbu):
    found = markers.count()
    line = f"{rule:7} {layer:10} {noun} {checked:6}  violations {found}"
    if found:
        line += "  at " + places(markers, dbu)
    print(line)
    return found


def check_latchup(layout, top):
    dbu = layout.dbu
    um = lambda value: round(value / dbu)
    activ = flat(layout, top, ACTIV)
    if activ.is_empty():
        print(f"{'LU.b':7} {'Activ':10} cannot be judged: Activ has no shapes")
        return None

    # derivations of the kit's deck
    chip = db.Region(top.bbox())
    digisub = flat(layout, top, DIGISUB)
    digisub_gap = digisub - digisub.sized(-um(0.001))
    pwell = chip - flat(layout, top, PWELL_BLOCK) - flat(layout, top, NWELL) - digisub_gap
    psd = flat(layout, top, PSD)
    nactiv = activ - (psd + flat(layout, top, NSD_BLOCK))
    nact_fet = nactiv & pwell
    ptap = (activ & psd) & pwell

    # octagonal reach, as the deck sizes its taps (mode 1 is its octagon_limit).
    # the deck flags only n+ areas wholly out of reach, but the rule text says any
    # portion, so the part of an area beyond reach is flagged here.
    reach = ptap.sized(um(LU_B), 1)
    beyond = nact_fet - reach
    return report("LU.b", "Activ", "n+ areas", nact_fet.count(), beyond, dbu)


def check_wide(layout, top, has_devices):
    dbu = layout.dbu
    um = lambda value: round(value / dbu)
    inductor = flat(layout, top, IND)
    regions = {name: flat(layout, top, layer) for name, layer in METALS.items()}
    cannot = False
    found = 0

    for rule, name, space, width, run in WIDE_RULES:
        metal = regions[name]
        if metal.is_empty():
            if name == "Metal1" and has_devices:
                print(f"{rule:7} {name:10} cannot be judged: no Metal1 in a layout with devices")
                cannot = True
            else:
                print(f"{rule:7} {name:10} no shapes")
            continue

        # wide parts by the deck's opening, which keeps what is strictly wider
        body = metal - inductor if name == "TopMetal2" else metal
        half = um(width / 2)
        wide = body.sized(-half).sized(half)

        # shielding is off because the wide part's edges lie on the metal's own
        # edges and would hide the space between two wide lines
        pairs = metal.separation_check(
            wide, um(space), False, db.Metrics.Projection, None, um(run) + 1, None, False
        )
        markers = pairs.polygons().merged()
        found += report(rule, name, "shapes  ", metal.merged().count(), markers, dbu)

    return None if cannot else found


def matched_devices(layout, top):
    # transistors: diffusion with the gate poly that crosses it; resistors: body with its heads
    activ = flat(layout, top, ACTIV)
    gatpoly = flat(layout, top, GATPOLY)
    polyres = flat(layout, top, POLYRES)
    transistors = (activ + gatpoly).merged().interacting(activ & gatpoly)
    resistors = (gatpoly + polyres).merged().interacting(polyres)
    return list(transistors.each()) + list(resistors.each()), gatpoly + polyres


def check_nofill(layout, top):
    dbu = layout.dbu
    devices, poly = matched_devices(layout, top)
    if not devices:
        print(f"{'nofill':7} {'devices':10} none")
        return 0

    found = 0
    for name, layer in NOFILL.items():
        marker = flat(layout, top, layer)
        missed = db.Region()
        for device in devices:
            if name == "Activ":
                area = db.Region(device).sized(round(ACTIV_RIM / dbu)) - poly
            else:
                area = db.Region(device)
            if not (area - marker).is_empty():
                missed.insert(device)
        found += report("nofill", name, "devices", len(devices), missed, dbu)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="measure LU.b, the wide-line spacing rules and the nofill cover of devices on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check, by default the only top cell")
    args = parser.parse_args(argv)

    try:
        layout, top = load(args.gds, args.top)
    except CannotCheck as error:
        print(f"check_rules: {error}", file=sys.stderr)
        print("rules fail: cannot check")
        return 2

    print(f"{args.gds} cell {top.name}")
    has_devices = not flat(layout, top, ACTIV).is_empty()
    results = [check_latchup(layout, top), check_wide(layout, top, has_devices), check_nofill(layout, top)]

    if None in results:
        print("rules fail: cannot check")
        return 2
    total = sum(results)
    if total:
        print(f"rules fail: {total} violations")
        return 1
    print("rules pass")
    return 0


if __name__ == "__main__":
    # a crash must not read as a violation count, so it exits as a check that cannot run
    try:
        sys.exit(main())
    except Exception as error:
        print(f"check_rules: {type(error).__name__}: {error}", file=sys.stderr)
        print("rules fail: cannot check")
        sys.exit(2)
