from pathlib import Path

import pytest

from benches import farvis_sim as sim
from analysis import op_checks

CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = CASES / "probe_schematic.spice"
EXTRACTED = CASES / "probe_extracted.spice"


def test_schematic_names_stand_for_themselves():
    names = op_checks.instance_names(SCHEMATIC, SCHEMATIC)
    assert names["xm2"] == ("xm2", False)


def test_extracted_devices_found_by_nets_and_size():
    names = op_checks.instance_names(SCHEMATIC, EXTRACTED)
    assert names["xm2"] == ("x3", False)
    assert names["xmkick1"] == ("x0", True)
    assert names["xm11a"] == ("x5", True)
    # the parallel fingers take two different devices, and the dummy none
    assert {names["xm1a"][0], names["xm1b"][0]} == {"x2", "x4"}


def test_a_device_missing_from_the_extraction_fails(tmp_path):
    shorter = tmp_path / "extracted.spice"
    shorter.write_text("".join(line for line in EXTRACTED.read_text().splitlines(True)
                               if not line.startswith("X3 ")))
    with pytest.raises(sim.SimulationError, match="xm2"):
        op_checks.instance_names(SCHEMATIC, shorter)


def test_a_size_off_by_more_than_one_percent_fails(tmp_path):
    resized = tmp_path / "extracted.spice"
    resized.write_text(EXTRACTED.read_text().replace("w=6u l=2u", "w=6.1u l=2u"))
    with pytest.raises(sim.SimulationError, match="xm2"):
        op_checks.instance_names(SCHEMATIC, resized)


def test_turned_device_reads_the_other_current():
    netlists = op_checks.Netlists.__new__(op_checks.Netlists)
    netlists.paths = {"farvis_startup": EXTRACTED}
    netlists.names = {"farvis_startup": op_checks.instance_names(SCHEMATIC, EXTRACTED)}
    assert netlists.probe("farvis_startup", "xmkick1", "ide", "nmos").endswith(".x0.nsg13_lv_nmos[ise]")
    assert netlists.probe("farvis_startup", "xmkick1", "vds", "nmos").endswith(".x0.nsg13_lv_nmos[vds]")


def test_lifted_kick_and_opened_regulation_on_an_extracted_netlist(tmp_path):
    core = tmp_path / "core.spice"
    core.write_text(EXTRACTED.read_text().replace(".ends probe", ".ends farvis_core"))
    netlists = op_checks.Netlists.__new__(op_checks.Netlists)
    netlists.paths = {"farvis_startup": EXTRACTED, "farvis_core": core}
    netlists.names = {"farvis_startup": op_checks.instance_names(SCHEMATIC, EXTRACTED)}

    lifted = op_checks.lifted_startup(tmp_path, netlists)["farvis_startup"].read_text()
    assert "X0 mid a kick_lifted vss sg13_lv_nmos" in lifted
    assert lifted.count("kick_lifted") == 1

    text = op_checks.broken_core(tmp_path, netlists)["farvis_core"].read_text()
    assert "X5 vss d5_probe ncas vss sg13_lv_nmos" in text
    assert "vprobe d5_probe d5 dc 0 ac 1\n.ends farvis_core" in text


def test_a_core_without_its_end_line_fails(tmp_path):
    netlists = op_checks.Netlists.__new__(op_checks.Netlists)
    netlists.paths = {"farvis_core": EXTRACTED}
    with pytest.raises(sim.SimulationError, match="end of farvis_core"):
        op_checks.broken_core(tmp_path, netlists)
