import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "check_rules.py"
spec = importlib.util.spec_from_file_location("check_rules", SCRIPT)
check_rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check_rules)

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
POLYRES = (128, 0)
NOFILL = [(1, 23), (5, 23), (8, 23), (10, 23), (30, 23), (50, 23), (67, 23), (126, 23), (134, 23)]

# a p+ tap at the origin, an n+ area beside it and one metal1 pad
TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2))]
PAD = [(METAL1, (0, 0, 1, 1))]


def nplus(gap, length=1.0):
    return [(ACTIV, (1 + gap, 0, 1 + gap + length, 1))]


CLEAN = TIE + nplus(3) + PAD
NARROW = {METAL1: 0.2, METAL2: 0.2, METAL3: 0.2, METAL4: 0.2, METAL5: 0.2, TOPMETAL2: 2.0}


def lines(layer, width, space, run):
    # a wide line and a narrow neighbour facing it over the run, well away from the devices
    left = 50.0
    length = max(run, width) + 2.0
    neighbour = left + width + space
    return [
        (layer, (left, 0, left + width, length)),
        (layer, (neighbour, 0, neighbour + NARROW[layer], run)),
    ]


def write(path, shapes, tops=("top",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in tops:
        cell = layout.create_cell(name)
        for layer, box in shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def check(capsys, *argv):
    code = check_rules.main([str(arg) for arg in argv])
    output = capsys.readouterr()
    found = {}
    for line in output.out.splitlines():
        match = re.match(r"(\S+)\s+\S+\s+.*violations (\d+)", line)
        if match:
            found[match.group(1)] = found.get(match.group(1), 0) + int(match.group(2))
    return code, output.out + output.err, {rule for rule, count in found.items() if count}


# latch-up

@pytest.mark.parametrize("name, shapes, broken", [
    ("tie at 15 um", TIE + nplus(15) + PAD, False),
    ("tie at 25 um", TIE + nplus(25) + PAD, True),
    ("far end of a strip at 30 um", TIE + nplus(5, length=25) + PAD, True),
    ("no tie", nplus(5) + PAD, True),
    ("n+ at 25 um inside an n-well", TIE + nplus(25) + [(NWELL, (20, -5, 40, 6))] + PAD, False),
    ("tap inside an n-well is no tie", TIE + nplus(5) + [(NWELL, (-2, -2, 3, 3))] + PAD, True),
])
def test_latchup(tmp_path, capsys, name, shapes, broken):
    code, output, rules = check(capsys, write(tmp_path / "lu.gds", shapes))
    assert (code, rules) == ((1, {"LU.b"}) if broken else (0, set())), output


def test_latchup_location(tmp_path, capsys):
    code, output, rules = check(capsys, write(tmp_path / "lu.gds", TIE + nplus(25) + PAD))
    assert code == 1
    assert "at (26.500, 0.500)" in output


# wide lines

@pytest.mark.parametrize("name, layer, width, space, run, rule", [
    ("metal1 wide at 0.25", METAL1, 0.5, 0.25, 5, None),
    ("metal1 wide at 0.2", METAL1, 0.5, 0.2, 5, "M1.e"),
    ("metal1 narrow at 0.2", METAL1, 0.25, 0.2, 5, None),
    ("metal1 run of 0.6", METAL1, 0.5, 0.2, 0.6, None),
    ("metal1 run of exactly 1", METAL1, 0.5, 0.2, 1.0, None),
    ("metal1 run of 1.5", METAL1, 0.5, 0.2, 1.5, "M1.e"),
    ("metal1 very wide at 0.7", METAL1, 12, 0.7, 12, None),
    ("metal1 very wide at 0.5", METAL1, 12, 0.5, 12, "M1.f"),
    ("metal1 7 um wide at 0.5", METAL1, 7, 0.5, 12, None),
    ("metal1 run of 7 at 0.5", METAL1, 12, 0.5, 7, None),
    ("metal2 wide at 0.26", METAL2, 0.6, 0.26, 5, None),
    ("metal2 wide at 0.22", METAL2, 0.6, 0.22, 5, "M2.e"),
    ("metal2 narrow at 0.22", METAL2, 0.35, 0.22, 5, None),
    ("metal2 run of 0.6", METAL2, 0.6, 0.22, 0.6, None),
    ("metal2 run of 1.5", METAL2, 0.6, 0.22, 1.5, "M2.e"),
    ("metal3 wide at 0.22", METAL3, 0.6, 0.22, 5, "M3.e"),
    ("metal4 wide at 0.22", METAL4, 0.6, 0.22, 5, "M4.e"),
    ("metal5 wide at 0.22", METAL5, 0.6, 0.22, 5, "M5.e"),
    ("metal2 very wide at 0.7", METAL2, 12, 0.7, 12, None),
    ("metal2 very wide at 0.5", METAL2, 12, 0.5, 12, "M2.f"),
    ("metal2 7 um wide at 0.5", METAL2, 7, 0.5, 12, None),
    ("metal2 run of 7 at 0.5", METAL2, 12, 0.5, 7, None),
    ("metal2 run of 12 at 0.5", METAL2, 12, 0.5, 12, "M2.f"),
    ("topmetal2 wide at 6", TOPMETAL2, 6, 6, 60, None),
    ("topmetal2 wide at 4", TOPMETAL2, 6, 4, 60, "TM2.bR"),
    ("topmetal2 4 um wide at 4", TOPMETAL2, 4, 4, 60, None),
    ("topmetal2 run of 40 at 4", TOPMETAL2, 6, 4, 40, None),
])
def test_wide_lines(tmp_path, capsys, name, layer, width, space, run, rule):
    gds = write(tmp_path / "wide.gds", CLEAN + lines(layer, width, space, run))
    code, output, rules = check(capsys, gds)
    assert (code, rules) == ((1, {rule}) if rule else (0, set())), output


def test_wide_line_location(tmp_path, capsys):
    code, output, rules = check(capsys, write(tmp_path / "wide.gds", CLEAN + lines(METAL1, 0.5, 0.2, 5)))
    assert code == 1
    assert "at (50.600, 2.500)" in output


def test_two_wide_lines(tmp_path, capsys):
    shapes = CLEAN + [(METAL2, (50, 0, 51, 5)), (METAL2, (51.22, 0, 52.22, 5))]
    code, output, rules = check(capsys, write(tmp_path / "wide.gds", shapes))
    assert (code, rules) == (1, {"M2.e"}), output


def test_notch_beside_a_wide_arm(tmp_path, capsys):
    shapes = CLEAN + [(METAL1, (50, 0, 51, 5)), (METAL1, (51, 0, 51.4, 0.2)), (METAL1, (51.2, 0, 51.4, 5))]
    code, output, rules = check(capsys, write(tmp_path / "wide.gds", shapes))
    assert (code, rules) == (1, {"M1.e"}), output


def test_topmetal2_inside_an_inductor(tmp_path, capsys):
    shapes = CLEAN + lines(TOPMETAL2, 6, 4, 60) + [(IND, (49, -1, 56, 65))]
    code, output, rules = check(capsys, write(tmp_path / "wide.gds", shapes))
    assert (code, rules) == (0, set()), output


# nofill markers

# an n+ transistor beside the tie and a poly resistor with its two heads
TRANSISTOR = [(ACTIV, (4, 0, 6, 2)), (GATPOLY, (4.8, -0.3, 5.3, 2.3))]
RESISTOR = [(POLYRES, (10, 0, 12, 2)), (GATPOLY, (10, -0.4, 12, 0)), (GATPOLY, (10, 2, 12, 2.4))]
DEVICES = CLEAN + TRANSISTOR + RESISTOR
COVER = (-1, -2, 14, 4)
# the activ marker in four pieces around the resistor's poly, which it leaves out
AROUND_POLY = [(-1, -2, 10, 4), (12, -2, 14, 4), (10, -2, 12, -0.4), (10, 2.4, 12, 4)]


def markers(boxes=(COVER,), layers=NOFILL):
    return [(layer, box) for layer in layers for box in boxes]


def without(layer):
    return [number for number in NOFILL if number != layer]


@pytest.mark.parametrize("name, shapes, places", [
    ("every marker over both devices", markers(), []),
    ("activ marker open over the resistor's poly",
     markers(layers=without((1, 23))) + markers(AROUND_POLY, [(1, 23)]), []),
    ("metal3 marker short of the resistor",
     markers(layers=without((30, 23))) + markers([(-1, -2, 9, 4)], [(30, 23)]), ["(11.000, 1.000)"]),
    ("no topmetal1 marker", markers(layers=without((126, 23))), ["(5.000, 1.000)", "(11.000, 1.000)"]),
    ("no activ marker", markers(layers=without((1, 23))), ["(5.000, 1.000)", "(11.000, 1.000)"]),
    ("activ marker open beyond the poly",
     markers(layers=without((1, 23))) + markers([(-1, -2, 9.9, 4), (12.1, -2, 14, 4)], [(1, 23)]),
     ["(11.000, 1.000)"]),
])
def test_nofill(tmp_path, capsys, name, shapes, places):
    code, output, rules = check(capsys, write(tmp_path / "nofill.gds", DEVICES + shapes))
    assert (code, rules) == ((1, {"nofill"}) if places else (0, set())), output
    for place in places:
        assert place in output, output
    assert re.search(r"^nofill\s+Activ\s+devices\s+2\s", output, re.M), output


def test_no_devices_to_cover(tmp_path, capsys):
    code, output, rules = check(capsys, write(tmp_path / "clean.gds", CLEAN))
    assert code == 0, output
    assert re.search(r"^nofill\s+devices\s+none$", output, re.M)


# inputs that cannot be checked

def test_clean_layout_passes_and_names_empty_layers(tmp_path, capsys):
    code, output, rules = check(capsys, write(tmp_path / "clean.gds", CLEAN))
    assert code == 0, output
    assert re.search(r"^M2\.e\s+Metal2\s+no shapes$", output, re.M)
    assert output.rstrip().endswith("rules pass")


def test_missing_file(tmp_path, capsys):
    code, output, rules = check(capsys, tmp_path / "absent.gds")
    assert code == 2 and "cannot read" in output


def test_garbage_file(tmp_path, capsys):
    path = tmp_path / "garbage.gds"
    path.write_bytes(bytes(range(256)) * 4)
    code, output, rules = check(capsys, path)
    assert code == 2 and "not a GDS" in output


def test_truncated_gds(tmp_path, capsys):
    whole = Path(write(tmp_path / "whole.gds", CLEAN)).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    code, output, rules = check(capsys, path)
    assert code == 2 and "cannot parse" in output


def test_oasis_file(tmp_path, capsys):
    code, output, rules = check(capsys, write(tmp_path / "clean.oas", CLEAN))
    assert code == 2 and "not a GDS" in output


def test_missing_top_cell(tmp_path, capsys):
    code, output, rules = check(capsys, write(tmp_path / "clean.gds", CLEAN), "--top", "farvis_core")
    assert code == 2 and "no cell farvis_core" in output


def test_two_top_cells(tmp_path, capsys):
    gds = write(tmp_path / "two.gds", CLEAN, tops=("first", "second"))
    assert check(capsys, gds)[0] == 2
    assert check(capsys, gds, "--top", "second")[0] == 0


def test_no_active(tmp_path, capsys):
    code, output, rules = check(capsys, write(tmp_path / "metal.gds", PAD + lines(METAL2, 0.6, 0.3, 5)))
    assert code == 2
    assert re.search(r"^LU\.b\s+Activ\s+cannot be judged", output, re.M)


def test_devices_without_metal1(tmp_path, capsys):
    code, output, rules = check(capsys, write(tmp_path / "bare.gds", TIE + nplus(3)))
    assert code == 2
    assert re.search(r"^M1\.e\s+Metal1\s+cannot be judged", output, re.M)


# command line

@pytest.mark.parametrize("shapes, code, last", [
    (CLEAN, 0, "rules pass"),
    (CLEAN + lines(METAL1, 0.5, 0.2, 5), 1, "rules fail: 1 violations"),
])
def test_command_line(tmp_path, shapes, code, last):
    gds = write(tmp_path / "cli.gds", shapes)
    run = subprocess.run([sys.executable, str(SCRIPT), gds], capture_output=True, text=True, timeout=60)
    assert run.returncode == code, run.stdout + run.stderr
    assert run.stdout.splitlines()[-1] == last
