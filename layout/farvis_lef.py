#!/usr/bin/env python3
"""Writes the LEF abstract of the farvis macro, build/views/farvis.lef, from its drawn layout."""
import argparse
import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
MACRO = "farvis"
CORE = "farvis_core"

# the kit's technology LEF names, GDS layer and least spacing of each metal
METALS = [
    ("Metal1", 8, 0.18), ("Metal2", 10, 0.21), ("Metal3", 30, 0.21), ("Metal4", 50, 0.21),
    ("Metal5", 67, 0.21), ("TopMetal1", 126, 1.64), ("TopMetal2", 134, 2.0),
]
DRAWING, PIN, TEXT = 0, 2, 25
BITS = 5
PINS = {
    "vdd": ("INOUT", "POWER"),
    "vss": ("INOUT", "GROUND"),
    "vref": ("OUTPUT", "ANALOG"),
    "vtemp": ("OUTPUT", "ANALOG"),
    **{f"trim_ref{bit}": ("INPUT", "SIGNAL") for bit in range(BITS)},
    **{f"trim_tmp{bit}": ("INPUT", "SIGNAL") for bit in range(BITS)},
}


def rectangles(region):
    pieces = region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    boxes = [piece.bbox() for piece in pieces.each()]
    assert all(piece.is_box() for piece in pieces.each()), "a pin or obstruction is not manhattan"
    return sorted(boxes, key=lambda box: (box.bottom, box.left))


def rect(box, dbu):
    return "RECT " + " ".join(f"{value * dbu:.3f}" for value in (box.left, box.bottom, box.right, box.top)) + " ;"


def read(gds):
    if not gds.exists():
        sys.exit(f"{gds} is missing; draw it first with python3 layout/farvis.py")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(MACRO)
    if top is None:
        sys.exit(f"{gds} holds no cell {MACRO}")
    return layout, top


def pins(layout, top):
    """{net: {metal: region}} from the pin shapes under each label of the top cell."""
    found = {}
    for metal, number, _ in METALS:
        text = layout.find_layer(number, TEXT)
        pin = layout.find_layer(number, PIN)
        if text is None or pin is None:
            continue
        shapes = db.Region(top.shapes(pin))
        for label in top.shapes(text).each():
            spot = db.Region(db.Box(label.text.position(), label.text.position()).enlarged(1, 1))
            found.setdefault(label.text_string, {}).setdefault(metal, db.Region())
            found[label.text_string][metal] += shapes.interacting(spot)
    return found


def lines(layout, top):
    dbu = layout.dbu
    outline = top.bbox()
    assert (outline.left, outline.bottom) == (0, 0), f"the outline starts at {outline.p1}, not at the origin"
    ports = pins(layout, top)
    assert set(ports) == set(PINS), f"the layout labels {sorted(ports)}"

    text = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
            f"MACRO {MACRO}", "  CLASS BLOCK ;", f"  FOREIGN {MACRO} 0 0 ;", "  ORIGIN 0 0 ;",
            f"  SIZE {outline.width() * dbu:.3f} BY {outline.height() * dbu:.3f} ;", "  SYMMETRY X Y ;"]
    for net, (direction, use) in PINS.items():
        text += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal, region in ports[net].items():
            assert not region.is_empty(), f"{net} is labelled on {metal} without a pin shape under its label"
            text += [f"      LAYER {metal} ;"] + [f"        {rect(box, dbu)}" for box in rectangles(region)]
        text += ["    END", f"  END {net}"]

    # every metal the macro uses is blocked but for a spacing round its pins, and topmetal2 over the core,
    # which wants nothing routed over it
    text.append("  OBS")
    core = next(instance.bbox() for instance in top.each_inst() if instance.cell.name == CORE)
    for metal, number, space in METALS:
        index = layout.find_layer(number, DRAWING)
        used = index is not None and not db.Region(top.begin_shapes_rec(index)).is_empty()
        if used:
            blocked = db.Region(outline)
            for net in ports.values():
                blocked -= net.get(metal, db.Region()).sized(round(space / dbu))
        elif metal == "TopMetal2":
            blocked = db.Region(core)
        else:
            continue
        text += [f"    LAYER {metal} ;"] + [f"      {rect(box, dbu)}" for box in rectangles(blocked)]
    text += ["  END", f"END {MACRO}", "", "END LIBRARY", ""]
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=pathlib.Path, default=ROOT / "build" / "layout" / f"{MACRO}.gds")
    parser.add_argument("--lef", type=pathlib.Path, default=ROOT / "build" / "views" / f"{MACRO}.lef")
    args = parser.parse_args()
    layout, top = read(args.gds)
    args.lef.parent.mkdir(parents=True, exist_ok=True)
    args.lef.write_text("\n".join(lines(layout, top)))


if __name__ == "__main__":
    main()
