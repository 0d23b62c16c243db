import pathlib
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import farvis_sim as sim  # noqa: E402
from benches import model_bench  # noqa: E402
from model import fit  # noqa: E402
from spice.make_core import HIGH_UNIT, mos  # noqa: E402

COUNTS = {"r1_units": 77, "high_units": 26, "ref_above_high": 0, "rt_bottom": 106, "div_above": 4,
          "div_below": 9}
CODE = 16
VDD = 1.2
TEMP = 27.0
VIN = 0.43

# a part with known parameters, near the fit at tt, in the model's own terms
KNOWN = {
    "vgs1_0": 0.23769, "vgs1_t1": -5.462e-4, "vgs1_t2": -1.069e-7, "vgs1_t3": 1.69e-10, "vgs1_t4": 6.39e-13,
    "vgs2_0": 0.30412, "vgs2_t1": -2.714e-4, "vgs2_t2": 2.97e-7, "vgs2_t3": 4.77e-10, "vgs2_t4": 6.63e-13,
    "copy5_0": 0.99828, "copy5_t1": 1.49e-5, "copy5_t2": 4.0e-8,
    "mirror_ref_0": 1.000089, "mirror_ref_t1": 2.73e-6, "mirror_ref_t2": 7.21e-8,
    "mirror_tmp_0": 1.000175, "mirror_tmp_t1": 2.56e-6, "mirror_tmp_t2": 7.83e-8,
    "follower_vos_0": -75.7e-6, "follower_vos_t1": 0.132e-6, "follower_vos_t2": 2.17e-9,
    "follower_vos_t3": -3.57e-12, "follower_vos_t4": -2.31e-13, "follower_vos_in": -1.303e-3,
    "follower_vos_in2": -5.56e-5, "follower_vos_sup": -5.84e-6,
    "vos_0": -25.9e-6, "vos_t1": -0.215e-6, "vos_t2": -1.53e-10, "vos_t3": -1.15e-12, "vos_t4": -7.7e-14,
    "vos_in": -2.59e-4, "vgs1_sup": 6.32e-5, "vgs2_sup": 1.67e-4, "vos_sup": -1.87e-5,
    "leak_ref_0": 0.156e-9, "leak_ref_t1": 3.91e-13, "leak_ref_t2": -1.14e-14, "leak_ref_hot": 4.70e-9,
    "leak_ref_tk": 15.2,
    "leak_tmp_0": 1.36e-9, "leak_tmp_t1": 5.04e-12, "leak_tmp_t2": -2.22e-14, "leak_tmp_hot": 6.30e-9,
    "leak_tmp_tk": 15.2,
    "runit_0": 293.45, "runit_t1": 36.4e-6, "runit_t2": 0.352e-6,
    "rhigh_0": 1496.7, "rhigh_t1": -2300e-6, "rhigh_t2": 2.1e-6,
    "rout_ref": 182.1, "rswitch": 13046.0,
}

# a factor of 2 in these moves their block quantity by less than the fit's own tolerance
NEGLIGIBLE = {"copy5_t2", "mirror_ref_t1", "mirror_tmp_t1", "vos_t2", "vos_t3", "vos_t4", "vos_sup",
              "vgs1_sup", "vgs2_sup", "vos_in", "follower_vos_t3", "follower_vos_in2", "follower_vos_sup",
              "leak_ref_0", "leak_ref_t1", "leak_ref_t2", "leak_tmp_t2"}

# the follower's offset at fast_hot, where its gain falls and the offset bends over the tap's range
FAST_HOT_FOLLOWER = {"follower_vos_in": -5.89e-3, "follower_vos_in2": -8.33e-3}


def polynomial(params, prefix, dt, orders=("0", "t1", "t2", "t3", "t4")):
    return sum(params.get(f"{prefix}_{order}", 0.0) * dt ** power for power, order in enumerate(orders))


def blocks(params=KNOWN):
    """Block tables that a part with these parameters gives, in the bench's columns."""
    temps = np.arange(-40.0, 125.1, 5.0)
    dt = temps - fit.TNOM_C
    vgs1 = polynomial(params, "vgs1", dt)
    vgs2 = polynomial(params, "vgs2", dt)
    runit = params["runit_0"] * (1 + params["runit_t1"] * dt + params["runit_t2"] * dt ** 2)
    rhigh = params["rhigh_0"] * (1 + params["rhigh_t1"] * dt + params["rhigh_t2"] * dt ** 2)
    i1 = (vgs2 - vgs1) / (COUNTS["r1_units"] * runit)
    copy5 = polynomial(params, "copy5", dt, ("0", "t1", "t2"))
    i_d5 = i1 * copy5
    i_ref = i_d5 * polynomial(params, "mirror_ref", dt, ("0", "t1", "t2"))
    i_tmp = i_d5 * polynomial(params, "mirror_tmp", dt, ("0", "t1", "t2"))
    i_m1 = 0.6e-6 * np.exp(dt / 200)
    leak_ref, leak_tmp = (params[f"{prefix}_0"] + params[f"{prefix}_t1"] * dt + params[f"{prefix}_t2"] * dt ** 2
                          + params[f"{prefix}_hot"] * np.exp((temps - 125.0) / params[f"{prefix}_tk"])
                          for prefix in ("leak_ref", "leak_tmp"))
    temp = np.column_stack([temps, vgs1, vgs2, vgs1 - 8e-3, i_ref, i_d5, i_tmp,
                            polynomial(params, "follower_vos", dt), polynomial(params, "vos", dt),
                            i_m1, i_m1 * copy5, 10e-3 / runit, 10e-3 / rhigh, leak_ref, leak_tmp])

    supplies = np.arange(1.08, 1.321, 0.01)
    at = fit.TNOM_C - fit.TNOM_C
    supply = np.column_stack([
        supplies,
        polynomial(params, "vgs1", at) + params["vgs1_sup"] * (supplies - VDD),
        polynomial(params, "vgs2", at) + params["vgs2_sup"] * (supplies - VDD),
        params["follower_vos_0"] + params["follower_vos_sup"] * (supplies - VDD),
        params["vos_0"] + params["vos_sup"] * (supplies - VDD),
    ])
    taps = np.arange(0.30, 0.601, 0.01)
    follower = polynomial(params, "follower_vos", taps - VIN, ("0", "in", "in2"))
    inputs = np.column_stack([taps, follower, params["vos_0"] + params["vos_in"] * (taps - VIN)])
    load = np.arange(0, 1.01e-6, 0.25e-6)
    load_ref = np.column_stack([load, 0.3 + params["rout_ref"] * load])
    load_tmp_current = np.arange(0, 10.1e-9, 2.5e-9)
    source = (COUNTS["rt_bottom"] + CODE) * params["runit_0"] + params["rswitch"]
    load_tmp = np.column_stack([load_tmp_current, 0.17 + source * load_tmp_current])
    return {"temp": temp, "supply": supply, "inputs": inputs, "load_ref": load_ref, "load_tmp": load_tmp}


def fitted(tables=None):
    return fit.fit_parameters(**(tables or blocks()), vdd_fit=VDD, temp_fit=TEMP, vin_fit=VIN,
                              code_ref=CODE, code_tmp=CODE, counts=COUNTS)


def check(params, tables=None):
    fit.check_blocks(params, **(tables or blocks()), temp_fit=TEMP, code_ref=CODE, code_tmp=CODE,
                     counts=COUNTS)


def test_known_part_comes_back():
    params = fitted()
    for name, value in KNOWN.items():
        assert params[name] == pytest.approx(value, rel=1e-5, abs=1e-15), name
    check(params)


FITTED = sorted(KNOWN)


@pytest.mark.parametrize("name", [name for name in FITTED if name not in NEGLIGIBLE])
def test_parameter_wrong_by_two_fails(name):
    params = fitted()
    params[name] *= 2
    with pytest.raises(fit.FitError):
        check(params)


@pytest.mark.parametrize("name", sorted(NEGLIGIBLE))
def test_negligible_parameter_moves_its_quantity_less_than_the_tolerance(name):
    params = fitted()
    params[name] *= 2
    check(params)

    # the whole term over the sweep that it acts on, a leakage through its string where that is longest
    order = name.rsplit("_", 1)[1]
    span = {"0": 1.0, "t1": 98.0, "t2": 98.0 ** 2, "t3": 98.0 ** 3, "t4": 98.0 ** 4, "sup": 0.12,
            "in": 0.17, "in2": 0.17 ** 2}[order]
    ends = np.array([-40.0, 125.0])
    runit, rhigh = (fit.resistance(dict(KNOWN, tnom=fit.TNOM_C), prefix, ends) for prefix in ("runit", "rhigh"))
    string = {"leak_ref": fit.ref_string(COUNTS, CODE, runit, rhigh).max(),
              "leak_tmp": fit.tmp_string(COUNTS, CODE, runit).max()}.get(name.rsplit("_", 1)[0], 1.0)
    if order in ("sup", "in", "in2"):
        tolerance = fit.TOLERANCE["supply" if order == "sup" else "input"]
    elif name.startswith(("copy5", "mirror")):
        tolerance = fit.TOLERANCE["ratio"]
    elif name.startswith(("vos", "follower_vos")):
        tolerance = fit.TOLERANCE["vos"]
    else:
        tolerance = fit.TOLERANCE[name.split("_")[0]]
    assert abs(KNOWN[name]) * span * string < tolerance


def test_part_with_doubled_slope_gives_doubled_parameter():
    part = dict(KNOWN, vgs2_t1=2 * KNOWN["vgs2_t1"])
    assert fitted(blocks(part))["vgs2_t1"] == pytest.approx(2 * KNOWN["vgs2_t1"], rel=1e-6)


def test_bent_follower_offset_comes_back():
    part = dict(KNOWN, **FAST_HOT_FOLLOWER)
    params = fitted(blocks(part))
    for name, value in FAST_HOT_FOLLOWER.items():
        assert params[name] == pytest.approx(value, rel=1e-6), name
    check(params, blocks(part))
    params["follower_vos_in2"] *= 2
    with pytest.raises(fit.FitError, match="follower_vos against input"):
        check(params, blocks(part))


def test_follower_offset_off_its_parabola_fails():
    tables = blocks(dict(KNOWN, **FAST_HOT_FOLLOWER))
    tables["inputs"][-1, 1] -= 0.2e-3
    with pytest.raises(fit.FitError, match="follower_vos against input"):
        fitted(tables)


def test_divider_is_left_to_the_model():
    # the offsets are taken at fout and at div, so no fitted parameter can take up the divider's ratio
    # and a slip of its count shows only where the model meets the macro
    assert fitted() == fit.fit_parameters(**blocks(), vdd_fit=VDD, temp_fit=TEMP, vin_fit=VIN, code_ref=CODE,
                                          code_tmp=CODE, counts=dict(COUNTS, div_above=5, div_below=8))


def test_kink_beyond_the_fit_fails():
    tables = blocks()
    tables["temp"][-1, 2] += 1e-3
    with pytest.raises(fit.FitError, match="vgs2"):
        fitted(tables)


@pytest.mark.parametrize("damage", ["nan", "column", "rows", "order"])
def test_garbled_table_fails(damage):
    tables = blocks()
    temp = tables["temp"]
    if damage == "nan":
        temp[5, 4] = np.nan
    elif damage == "column":
        temp = temp[:, :-1]
    elif damage == "rows":
        temp = temp[:2]
    else:
        temp[[3, 7]] = temp[[7, 3]]
    tables["temp"] = temp
    with pytest.raises(fit.FitError):
        fitted(tables)


@pytest.mark.parametrize("column", ["i_d5", "i_unit", "i_high"])
def test_dead_core_or_probe_fails(column):
    tables = blocks()
    tables["temp"][:, 1 + fit.TEMP_COLUMNS.index(column)] = -1e-12
    with pytest.raises(fit.FitError, match="not positive"):
        fitted(tables)


def test_rhigh_unit_off_its_quadratic_fails():
    tables = blocks()
    tables["temp"][-1, 1 + fit.TEMP_COLUMNS.index("i_high")] *= 1.002
    with pytest.raises(fit.FitError, match="rhigh"):
        fitted(tables)


def test_vref_leakage_off_its_form_fails():
    tables = blocks()
    tables["temp"][10, 1 + fit.TEMP_COLUMNS.index("i_leak_ref")] += 1e-9
    with pytest.raises(fit.FitError, match="leak_ref"):
        fitted(tables)


def test_missing_table_fails(tmp_path):
    with pytest.raises(sim.SimulationError):
        sim.read_table(tmp_path / "temp.txt", len(fit.TEMP_COLUMNS))


def test_garbled_table_file_fails(tmp_path):
    path = tmp_path / "temp.txt"
    path.write_text(" 1.0 2.0 3.0\n 2.0 x 4.0\n")
    with pytest.raises(sim.SimulationError):
        sim.read_table(path, 2)


def test_counts_are_the_models_own(tmp_path):
    assert fit.model_counts() == COUNTS
    source = tmp_path / "part.va"
    source.write_text("parameter integer r1_units = 77;\nparameter integer high_units = 26;\n"
                      "parameter integer rt_bottom = 106;\nparameter integer div_above = 4;\n")
    with pytest.raises(fit.FitError, match="ref_above_high div_below"):
        fit.model_counts(source)


def test_card_leaves_counts_to_the_model():
    card = fit.model_card("farvis_fit", fitted())
    assert card.startswith(".model farvis_fit farvis ")
    for name in COUNTS:
        assert f" {name}=" not in card


def test_sweep_nodeset_interpolates_named_nodes(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text(" temp-sweep a xcore.n1 n.xm1.nsg13#GP temp-sweep\n 125 0.2 0.5 9 125\n"
                    " 25 0.3 0.4 9 25\n -40 0.4 0.3 9 -40\n")
    line = model_bench.sweep_nodeset(path, 27.0)
    assert line.startswith(".nodeset ")
    assert "v(a)=0.298" in line and "v(xcore.n1)=0.402" in line
    assert "#" not in line and "temp-sweep" not in line


def test_leak_weights_follow_the_units_under_the_tap():
    weights = fit.leak_weights(COUNTS, CODE)
    assert len(weights) == 32
    assert weights[0] == pytest.approx(106 / 122)
    assert weights[CODE] == 1 and weights[31] == 1
    assert weights[10] == pytest.approx(116 / 122)
    expression = fit.leak_expression(COUNTS, CODE, "i(vtap{tap})")
    assert expression.count("i(vtap") == 32 and "1*i(vtap31)" in expression


def evaluate(expression, currents, ratio):
    for tap in reversed(range(32)):
        expression = expression.replace(f"i(vrtap{tap})", repr(currents[tap]))
    return eval(expression.replace("ratio", repr(ratio)))


def test_vref_leak_weights_follow_the_string_under_the_tap():
    # rhigh five rppd units, so the segment is 130 units under code 0
    weights = fit.ref_leak_weights(COUNTS, CODE, 5.0)
    assert len(weights) == 32
    assert weights[0] == pytest.approx(130 / 146)
    assert weights[10] == pytest.approx(140 / 146)
    assert weights[CODE] == 1 and weights[31] == 1
    assert fit.ref_leak_weights(dict(COUNTS, ref_above_high=4), CODE, 5.0)[0] == pytest.approx(134 / 150)

    expression = fit.ref_leak_expression(COUNTS, CODE, "i(vrtap{tap})", "ratio")
    assert expression.count("i(vrtap") == 32
    for tap in (0, 10, 20):
        currents = [0.0] * 32
        currents[tap] = 1e-9
        assert evaluate(expression, currents, 5.0) == pytest.approx(1e-9 * weights[tap], rel=1e-9)
    assert evaluate(expression, [1e-9] * 32, 3.0) == pytest.approx(1e-9 * sum(
        fit.ref_leak_weights(COUNTS, CODE, 3.0)), rel=1e-9)


def test_block_deck_probes_one_unit_of_each_device():
    deck = model_bench.block_deck("temperature", "", 1.2, "", model_bench.TEMP_ANALYSIS)
    assert list(model_bench.TEMP_VECTORS) == list(fit.TEMP_COLUMNS)
    assert f"xm1 dm1 pa1 0 0 sg13_lv_nmos {mos()}\n" in deck
    assert f"xm5 dm5 pa1 0 0 sg13_lv_nmos {mos()}\n" in deck
    assert f"xhigh ph phl 0 rhigh {HIGH_UNIT}\n" in deck
    assert deck.count(" 0\n") >= 64 and "vrtap31 rtap31 cr31 0" in deck and "vtap31 ttap31 ct31 0" in deck
    assert "{leak" not in deck and "let ileak_ref = (" in deck
    assert "let follower_vos = v(xbuffer.fout) - v(vin)\n" in deck
    assert "let vos = v(vref) - v(xbuffer.div)\n" in deck


def test_start_names_nets_of_the_buffer_cell():
    text = (sim.ROOT / "spice" / "farvis_buffer.spice").read_text()
    nets = {token for line in text.splitlines() if line.startswith("x") for token in line.split()[1:]}
    named = re.findall(r"v\(xbuffer\.(\w+)\)", model_bench.START)
    assert {"tail", "fout", "div", "ftail"} <= set(named)
    assert set(named) <= nets


@pytest.mark.parametrize("text", [" temp-sweep a\n 125 0.2\n 25 x\n", " temp-sweep a b\n 125 0.2\n"])
def test_sweep_nodeset_garbled_fails(tmp_path, text):
    path = tmp_path / "nodes.txt"
    path.write_text(text)
    with pytest.raises(sim.SimulationError):
        model_bench.sweep_nodeset(path, 27.0)


def test_sweep_nodeset_outside_sweep_fails(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text(" temp-sweep a\n 125 0.2\n 25 0.3\n")
    with pytest.raises(sim.SimulationError, match="outside"):
        model_bench.sweep_nodeset(path, -40.0)
