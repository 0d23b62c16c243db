import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from views import build_views, model_cards, write_stub

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
DECK = ROOT / "views" / "example.sp"
TEMPS = [-40.0, 0.0, 27.0, 85.0, 125.0]


def yosys_ports(stub, work):
    report = work / "stub.json"
    subprocess.run(["yosys", "-q", "-p", f"read_verilog {stub}; hierarchy -top farvis; write_json {report}"],
                   check=True, capture_output=True, text=True)
    module = json.loads(report.read_text())["modules"]["farvis"]
    return module, [(name, port["direction"]) for name, port in module["ports"].items()]


def test_stub_parses_with_the_netlist_ports_in_order(tmp_path):
    stub = tmp_path / "farvis.v"
    subprocess.run([sys.executable, str(ROOT / "views" / "write_stub.py"), "--out", str(stub)],
                   check=True, capture_output=True, text=True)
    module, ports = yosys_ports(stub, tmp_path)
    netlist = write_stub.subckt_ports(write_stub.NETLIST.read_text(), "farvis")
    assert [name for name, _ in ports] == netlist
    assert dict(ports) == {**{pin: "inout" for pin in ("vdd", "vss", "vref", "vtemp")},
                           **{f"trim_{code}{bit}": "input" for code in ("ref", "tmp") for bit in range(5)}}
    assert "blackbox" in module["attributes"]


def test_stub_takes_a_bus_of_each_code(tmp_path):
    stub = tmp_path / "farvis.v"
    stub.write_text(write_stub.stub(write_stub.subckt_ports(write_stub.NETLIST.read_text(), "farvis"), "case"))
    bits = ", ".join(f".trim_{code}{bit}({code}_code[{bit}])" for code in ("ref", "tmp") for bit in range(5))
    chip = tmp_path / "chip.v"
    chip.write_text("module chip(inout wire vdd, inout wire vss, inout wire vref, inout wire vtemp,\n"
                    "            input wire [4:0] ref_code, input wire [4:0] tmp_code);\n"
                    f"  farvis reference(.vdd(vdd), .vss(vss), .vref(vref), .vtemp(vtemp), {bits});\n"
                    "endmodule\n")
    result = subprocess.run(["yosys", "-q", "-p", f"read_verilog {stub} {chip}; hierarchy -check -top chip"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_continued_port_list():
    text = "* case\n.SUBCKT farvis vdd vss\n+ vref vtemp trim_ref0\n.ends\n.subckt farvis_open vdd fb\n.ends\n"
    assert write_stub.subckt_ports(text, "farvis") == ["vdd", "vss", "vref", "vtemp", "trim_ref0"]


@pytest.mark.parametrize("netlist, message", [
    (".subckt farvis vdd vss vref vtemp trim_ref0 fb\n.ends\n", "port fb"),
    (".subckt farvis vdd vss vref vtemp trim_ref5\n.ends\n", "port trim_ref5"),
    (".subckt farvis_open vdd vss\n.ends\n", "0 definitions"),
    (".subckt farvis vdd vss\n.ends\n.subckt farvis vdd vss\n.ends\n", "2 definitions"),
    (".subckt farvis vdd vss vdd\n.ends\n", "twice"),
])
def test_stub_refuses(tmp_path, netlist, message):
    source = tmp_path / "farvis.spice"
    source.write_text(netlist)
    stub = tmp_path / "farvis.v"
    result = subprocess.run([sys.executable, str(ROOT / "views" / "write_stub.py"), "--netlist", str(source),
                             "--out", str(stub)], capture_output=True, text=True)
    assert result.returncode != 0
    assert message in result.stderr
    assert not stub.exists()


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "farvis.osdi"
    subprocess.run(["openvaf", "--target_cpu", "generic", "-o", str(path), str(ROOT / "model" / "farvis.va")],
                   check=True, capture_output=True, text=True)
    return path


def run_deck(work, osdi, card):
    views = work / "build" / "views"
    views.mkdir(parents=True)
    if osdi:
        shutil.copyfile(osdi, views / "farvis.osdi")
    if card:
        shutil.copyfile(card, views / "farvis_tt.model")
    # the deck's paths are read under the working folder, here the case's
    return subprocess.run(["ngspice", "-b", str(DECK)], cwd=work, capture_output=True, text=True, timeout=120)


def outputs(result):
    assert result.returncode == 0, result.stdout + result.stderr
    temps = [float(value) for value in re.findall(r"^(-?\d+) C$", result.stdout, re.M)]
    vref = np.array([float(value) for value in re.findall(r"^v\(vref\) = (\S+)$", result.stdout, re.M)])
    vtemp = np.array([float(value) for value in re.findall(r"^v\(vtemp\) = (\S+)$", result.stdout, re.M)])
    assert temps == TEMPS
    assert vref.size == vtemp.size == len(TEMPS)
    return vref, vtemp


def test_example_deck_prints_both_outputs(tmp_path, osdi):
    vref, vtemp = outputs(run_deck(tmp_path, osdi, CASES / "farvis_tt.model"))
    assert np.all((vref > 0.28) & (vref < 0.33))
    assert np.all((vtemp > 0.05) & (vtemp < 0.20))
    slope = np.polyfit(TEMPS, vtemp, 1)[0]
    assert 0.3e-3 < slope < 0.6e-3
    assert np.all(np.diff(vtemp) > 0)


def test_model_divides_the_followed_tap(tmp_path, osdi):
    # with no units above div the pin follows the tap, and the offsets are tens of microvolts
    header, card = (CASES / "farvis_tt.model").read_text().splitlines()
    undivided = tmp_path / "undivided.model"
    undivided.write_text(f"{header}\n{card} div_above=0\n")
    vref, _ = outputs(run_deck(tmp_path / "divided", osdi, CASES / "farvis_tt.model"))
    tap, _ = outputs(run_deck(tmp_path / "undivided", osdi, undivided))
    assert np.all((tap > 0.40) & (tap < 0.47))
    assert vref / tap == pytest.approx(9 / 13, rel=1e-3)


@pytest.mark.parametrize("missing, message", [("card", "could not find include file"),
                                               ("osdi", "couldn't be loaded")])
def test_example_deck_without_a_view_fails(tmp_path, osdi, missing, message):
    result = run_deck(tmp_path, None if missing == "osdi" else osdi,
                      None if missing == "card" else CASES / "farvis_tt.model")
    assert result.returncode != 0
    assert message in (result.stdout + result.stderr).lower()


def test_case_card_is_a_fitted_card():
    header, card = (CASES / "farvis_tt.model").read_text().splitlines()
    assert header.startswith("* farvis model card for tt")
    assert model_cards.CARD.match(card)


def fitted_run(folder, corners, card):
    for corner in corners:
        path = folder / "spec" / "model" / corner / "farvis_fit.model"
        path.parent.mkdir(parents=True)
        path.write_text(card + "\n")


@pytest.mark.parametrize("cells", ["drawn", "schematic"])
def test_cards_of_the_three_corners(tmp_path, cells):
    card = (CASES / "farvis_tt.model").read_text().splitlines()[1]
    fitted_run(tmp_path / "run", model_cards.CORNERS, card)
    written = model_cards.write_cards(tmp_path / "run", tmp_path / "views", cells)
    assert [path.name for path in written] == ["farvis_tt.model", "farvis_slow_cold.model", "farvis_fast_hot.model"]
    header, body = written[1].read_text().splitlines()
    assert header.startswith("* farvis model card for slow_cold (ss, wcs passives, 1.08 V, -40 C), "
                             f"fitted on the {cells} cells")
    assert body == card


@pytest.mark.parametrize("card, message", [(None, "did not fit fast_hot"),
                                           (".model farvis_fit bsim4 vth0=0.4", "no card")])
def test_cards_refuse(tmp_path, card, message):
    good = (CASES / "farvis_tt.model").read_text().splitlines()[1]
    fitted_run(tmp_path / "run", ("tt", "slow_cold"), good)
    if card:
        fitted_run(tmp_path / "run", ("fast_hot",), card)
    with pytest.raises(model_cards.CardError, match=message):
        model_cards.write_cards(tmp_path / "run", tmp_path / "views")
    assert not (tmp_path / "views").exists()


def test_lef_pins_against_the_ports():
    ports = write_stub.subckt_ports(write_stub.NETLIST.read_text(), "farvis")
    lef = "MACRO farvis\n" + "".join(f"  PIN {port}\n  END {port}\n" for port in reversed(ports)) + "END farvis\n"
    build_views.check_pins(lef, ports)
    with pytest.raises(build_views.ViewError, match="not the ports"):
        build_views.check_pins(lef.replace("PIN trim_tmp4", "PIN trim_tmp[4]"), ports)


def test_missing_top_cell_fails_clearly(monkeypatch):
    monkeypatch.setattr(build_views, "GDS", ROOT / "build" / "layout" / "no_such_cell.gds")
    with pytest.raises(build_views.ViewError, match="no_such_cell.gds missing, draw the top cell"):
        build_views.gds(None)
