"""Drawing primitives shared by the cell scripts: the kit's PCells, boxes and wires, via stacks,
port labels, substrate and well ties, nofill markers and the written GDS."""
import atexit
import os
import pathlib
import shutil
import sys
import tempfile

KLAYOUT = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path += [str(KLAYOUT / "python"), str(KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python")]

# The kit's PCell library writes each preprocessed module to one fixed name in the
# temporary folder and deletes it after loading, so two layouts drawn at once (the
# fault builds run side by side) delete each other's file. Each run gets its own folder.
PCELL_TMP = tempfile.mkdtemp(prefix="farvis_pcells_")
tempfile.tempdir = PCELL_TMP
atexit.register(shutil.rmtree, PCELL_TMP, True)

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = pathlib.Path(__file__).resolve().parents[1]

LAYERS = {
    "activ": (1, 0), "nwell": (31, 0), "psd": (14, 0), "nsd": (7, 0),
    "poly": (5, 0), "cont": (6, 0), "salblock": (28, 0), "extblock": (111, 0),
    "m1": (8, 0), "m1_pin": (8, 2), "m1_text": (8, 25),
    "via1": (19, 0),
    "m2": (10, 0), "m2_pin": (10, 2), "m2_text": (10, 25),
    "via2": (29, 0),
    "m3": (30, 0), "m3_pin": (30, 2), "m3_text": (30, 25),
    "via3": (49, 0),
    "m4": (50, 0), "m4_pin": (50, 2), "m4_text": (50, 25),
    "via4": (66, 0),
    "m5": (67, 0), "m5_pin": (67, 2), "m5_text": (67, 25),
    "topvia1": (125, 0),
    "tm1": (126, 0),
}
# the layers that hold gates and resistor bodies, which the activ nofill marker must leave out
POLY = [(5, 0), (128, 0)]
NOFILL = [(1, 23), (5, 23), (8, 23), (10, 23), (30, 23), (50, 23), (67, 23), (126, 23), (134, 23)]

# a via's landing pad on each metal and its cut, 0.19 um, by the kit's V1.a to V3.a
PAD = 0.29
HALF = PAD / 2
CUT = 0.19
WIRE = 0.2
VIAS = {1: ("m1", "via1", "m2"), 2: ("m2", "via2", "m3"), 3: ("m3", "via3", "m4"), 4: ("m4", "via4", "m5")}
# topvia1 is 0.42 um, with 0.1 um of metal5 round it, and its topmetal1 pad is 1.64 um,
# the width of TM1.a, which also gives the 0.42 um enclosure of TV1.d
TOP_CUT = 0.42
TOP_PAD = 1.64


class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.index = {layer: self.layout.layer(*number) for layer, number in LAYERS.items()}
        self.cells = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def wire(self, layer, x1, y1, x2, y2, width=WIRE):
        # ends overrun by half a width, so that a wire covers the pads it joins
        half = width / 2
        self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via(self, level, x, y):
        """One cut between metal level and the one above, with a pad on both."""
        lower, cut, upper = VIAS[level]
        self.box(lower, x - HALF, y - HALF, x + HALF, y + HALF)
        self.box(cut, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        self.box(upper, x - HALF, y - HALF, x + HALF, y + HALF)

    def top_via(self, x, y):
        """A topvia1 from metal5 up to topmetal1, the way onto a MIM's top plate."""
        half = TOP_CUT / 2
        self.box("m5", x - half - 0.1, y - half - 0.1, x + half + 0.1, y + half + 0.1)
        self.box("topvia1", x - half, y - half, x + half, y + half)
        self.box("tm1", x - TOP_PAD / 2, y - TOP_PAD / 2, x + TOP_PAD / 2, y + TOP_PAD / 2)

    def stack(self, low, high, x, y):
        """Cuts from metal low up to metal high at one spot."""
        for level in range(low, high):
            self.via(level, x, y)

    def pin(self, metal, net, x, y):
        """A port: pad, pin box and text on the same metal, in the top cell."""
        for layer in (metal, metal + "_pin"):
            self.box(layer, x - HALF, y - HALF, x + HALF, y + HALF)
        self.top.shapes(self.index[metal + "_text"]).insert(pya.DText(net, x, y))

    def nofill(self, boxes):
        area = pya.Region()
        for box in boxes:
            area.insert(pya.DBox(*box).to_itype(self.layout.dbu))
        # magic reads the activ marker over poly as an obstruction that wipes out the gates
        # and resistor bodies it covers, so the marker leaves out the devices' own poly.
        # the kit's filler keeps activ fill 1.1 um from gatpoly and cont, which covers the holes.
        poly = pya.Region()
        for number in POLY:
            poly += pya.Region(self.top.begin_shapes_rec(self.layout.layer(*number)))
        for number in NOFILL:
            shapes = area - poly if number == (1, 23) else area
            self.top.shapes(self.layout.layer(*number)).insert(shapes.merged())

    def device(self, name, **params):
        """One PCell of SG13_dev, made once for each set of parameters (strings, such as '2u')."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params).cell_index()
        return self.cells[key]

    def place(self, cell, x, y, rotation=0, mirror=False):
        self.top.insert(pya.DCellInstArray(cell, pya.DTrans(rotation, mirror, x, y)))

    def bounds(self, cell):
        return self.layout.cell(cell).dbbox()

    def tie_bar(self, x1, y1, x2, y2):
        """A substrate tie (ptap1) filling the box."""
        self.place(self.device("ptap1", w=f"{x2 - x1:.3f}u", l=f"{y2 - y1:.3f}u"), x1, y1)

    def well_tie(self, x1, y1, x2, y2):
        """An n-well tie (ntap1) filling the box; its narrow side must be 1 um for the kit's NBL.a."""
        self.place(self.device("ntap1", w=f"{x2 - x1:.3f}u", l=f"{y2 - y1:.3f}u"), x1, y1)

    def ring(self, x1, y1, x2, y2, bottom=True, top=True, tie=None):
        """A 1 um tie ring on the box's inside edge, ptap1 unless tie says otherwise."""
        tie = tie or self.tie_bar
        # side bars stop 0.4 um short of the others, where the kit's contacts would crowd,
        # and a metal1 patch bridges each corner
        gap = 0.4
        if bottom:
            tie(x1, y1, x2, y1 + 1)
        if top:
            tie(x1, y2 - 1, x2, y2)
        for x in (x1, x2 - 1):
            tie(x, y1 + 1 + gap, x + 1, y2 - 1 - gap)
            for y in (y1 + 1 + gap / 2, y2 - 1 - gap / 2):
                self.box("m1", x + 0.08, y - 0.5, x + 0.92, y + 0.5)

    def write(self, gds):
        gds = pathlib.Path(gds)
        gds.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(gds))


def render(gds, png, width=480):
    """A small picture of the written layout, in the kit's colours."""
    from klayout import lay
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KLAYOUT / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(str(png), width, round(width * box.height() / box.width()))


def build(cell, draw, description):
    """The command line of every cell script: draws the cell and writes its GDS, and its picture if asked."""
    import argparse
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--gds", type=pathlib.Path, default=ROOT / "build" / "layout" / f"{cell}.gds")
    parser.add_argument("--png", type=pathlib.Path, help="also render the layout to this file")
    args = parser.parse_args()
    drawing = Drawing(cell)
    draw(drawing)
    drawing.write(args.gds)
    if args.png:
        render(args.gds, args.png)
