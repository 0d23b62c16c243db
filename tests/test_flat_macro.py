from pathlib import Path

import pytest

from benches import farvis_sim as sim

FLAT = Path(__file__).resolve().parent / "cases" / "flat_macro.spice"


def test_hierarchical_netlists_keep_the_schematic_names(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt farvis_core vss a\n.ends farvis_core\n")
    deck = sim.macro_deck("case", [cells], 1.2, 16, 16, taps=True)
    assert f".include {sim.ROOT}/spice/farvis.spice" in deck
    assert "v(xdut.xmacro.rtap31)" in deck
    assert f".include {sim.ROOT}/benches/dut.inc" in deck


def test_flat_macro_takes_its_own_names():
    deck = sim.macro_deck("case", [FLAT], 1.2, 16, 16, taps=True)
    assert "spice/farvis.spice" not in deck
    assert "v(xdut.xmacro_rtap31)" in deck
    assert "ealive alive 0 xdut.xmacro_b xdut.xmacro_a" in deck
    assert "v(xdut.xmacro_xbuffer_tail)" in deck
    assert "xdut.xmacro." not in deck


def test_a_name_missing_from_the_flat_macro_fails(tmp_path):
    # the buffer's tail under another name, as an unlabelled net of an extraction would be
    flat = tmp_path / "flat.spice"
    flat.write_text(FLAT.read_text().replace("xmacro_xbuffer_tail", "net_12_34_56"))
    with pytest.raises(sim.SimulationError, match="xmacro_xbuffer_tail"):
        sim.macro_deck("case", [flat], 1.2, 16, 16)


def test_a_tap_missing_from_the_flat_macro_fails(tmp_path):
    flat = tmp_path / "flat.spice"
    flat.write_text(FLAT.read_text().replace("xmacro_rtap7 ", "xmacro_rtapseven "))
    with pytest.raises(sim.SimulationError, match="xmacro_rtap7"):
        sim.macro_deck("case", [flat], 1.2, 16, 16, taps=True)


def test_the_schematic_macro_is_not_read_as_flat(tmp_path):
    # a netlist that holds the schematic's farvis keeps its hierarchical names and is not included twice
    netlist = tmp_path / "macro.spice"
    netlist.write_text((sim.ROOT / "spice" / "farvis.spice").read_text())
    deck = sim.macro_deck("case", [netlist], 1.2, 16, 16, taps=True)
    assert "spice/farvis.spice" not in deck
    assert "v(xdut.xmacro.rtap31)" in deck
