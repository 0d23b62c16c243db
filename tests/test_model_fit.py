import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import farvis_sim as sim  # noqa: E402
from benches import model_bench  # noqa: E402
from model import fit  # noqa: E402

COUNTS = {"r1_units": 17, "ref_above_b": 6, "rt_bottom": 62}
CODE = 16
VDD = 1.2
TEMP = 27.0
VIN = 0.35

# a part with known parameters, near the fit at tt, in the model's own terms
KNOWN = {
    "vgs1_0": 0.26803, "vgs1_t1": -3.954e-4, "vgs1_t2": 9.63e-8, "vgs1_t3": 2.23e-10, "vgs1_t4": 2.12e-12,
    "vgs2_0": 0.30529, "vgs2_t1": -2.356e-4, "vgs2_t2": 3.49e-7, "vgs2_t3": 3.63e-10, "vgs2_t4": 3.73e-12,
    "copy5_0": 0.99390, "copy5_t1": -1.69e-6, "copy5_t2": 2.46e-9,
    "mirror_ref_0": 1.000146, "mirror_ref_t1": -8.6e-7, "mirror_ref_t2": 1.43e-8,
    "mirror_tmp_0": 1.000270, "mirror_tmp_t1": -1.54e-6, "mirror_tmp_t2": 1.71e-8,
    "vos_0": -40.2e-6, "vos_t1": -0.164e-6, "vos_t2": -2.0e-10,
    "vos_in": -3.13e-4, "vgs1_sup": 1.19e-4, "vgs2_sup": 2.09e-4, "vos_sup": -2.17e-5,
    "leak_0": 0.927e-9, "leak_t1": 1.64e-12, "leak_t2": -2.73e-14, "leak_hot": 5.68e-9, "leak_tk": 15.3,
    "runit_0": 1457.7, "runit_t1": 155e-6, "rout_ref": 124.3, "rswitch": 14204.0,
}

# a factor of 2 in these moves their block quantity by less than the fit's own tolerance
NEGLIGIBLE = {"copy5_t1", "copy5_t2", "mirror_ref_t1", "mirror_ref_t2", "mirror_tmp_t1",
              "mirror_tmp_t2", "vos_t2", "vos_sup", "vgs1_sup", "vgs2_sup", "vos_in"}


def polynomial(params, prefix, dt, orders=("0", "t1", "t2", "t3", "t4")):
    return sum(params.get(f"{prefix}_{order}", 0.0) * dt ** power for power, order in enumerate(orders))


def blocks(params=KNOWN):
    """Block tables that a part with these parameters gives, in the bench's columns."""
    temps = np.arange(-40.0, 125.1, 5.0)
    dt = temps - fit.TNOM_C
    vgs1 = polynomial(params, "vgs1", dt)
    vgs2 = polynomial(params, "vgs2", dt)
    runit = params["runit_0"] * (1 + params["runit_t1"] * dt)
    i1 = (vgs2 - vgs1) / (COUNTS["r1_units"] * runit)
    copy5 = polynomial(params, "copy5", dt, ("0", "t1", "t2"))
    i_d5 = i1 * copy5
    i_ref = i_d5 * polynomial(params, "mirror_ref", dt, ("0", "t1", "t2"))
    i_tmp = i_d5 * polynomial(params, "mirror_tmp", dt, ("0", "t1", "t2"))
    i_m1 = 0.6e-6 * np.exp(dt / 200)
    leak = (params["leak_0"] + params["leak_t1"] * dt + params["leak_t2"] * dt ** 2
            + params["leak_hot"] * np.exp((temps - 125.0) / params["leak_tk"]))
    temp = np.column_stack([temps, vgs1, vgs2, vgs1 - 8e-3, i_ref, i_d5, i_tmp,
                            polynomial(params, "vos", dt, ("0", "t1", "t2")), i_m1, i_m1 * copy5,
                            10e-3 / runit, leak])

    supplies = np.arange(1.08, 1.321, 0.01)
    at = fit.TNOM_C - fit.TNOM_C
    supply = np.column_stack([
        supplies,
        polynomial(params, "vgs1", at) + params["vgs1_sup"] * (supplies - VDD),
        polynomial(params, "vgs2", at) + params["vgs2_sup"] * (supplies - VDD),
        params["vos_0"] + params["vos_sup"] * (supplies - VDD),
    ])
    inputs = np.arange(0.25, 0.501, 0.01)
    inputs = np.column_stack([inputs, params["vos_0"] + params["vos_in"] * (inputs - VIN)])
    load = np.arange(0, 1.01e-6, 0.25e-6)
    load_ref = np.column_stack([load, 0.35 + params["rout_ref"] * load])
    load_tmp_current = np.arange(0, 10.1e-9, 2.5e-9)
    source = (COUNTS["rt_bottom"] + CODE) * params["runit_0"] + params["rswitch"]
    load_tmp = np.column_stack([load_tmp_current, 0.17 + source * load_tmp_current])
    return {"temp": temp, "supply": supply, "inputs": inputs, "load_ref": load_ref, "load_tmp": load_tmp}


def fitted(tables=None):
    return fit.fit_parameters(**(tables or blocks()), vdd_fit=VDD, temp_fit=TEMP, vin_fit=VIN,
                              code_tmp=CODE, counts=COUNTS)


def check(params, tables=None):
    fit.check_blocks(params, **(tables or blocks()), temp_fit=TEMP, code_tmp=CODE, counts=COUNTS)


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

    # the whole term over the sweep that it acts on
    span = {"t1": 98.0, "t2": 98.0 ** 2, "sup": 0.12, "in": 0.15}[name.rsplit("_", 1)[1]]
    kind = "ratio" if name.startswith(("copy5", "mirror")) else name.split("_")[0]
    tolerance = {"ratio": fit.TOLERANCE["ratio"], "vos": fit.TOLERANCE["vos"],
                 "vgs1": fit.TOLERANCE["supply"], "vgs2": fit.TOLERANCE["supply"]}[kind]
    if name in ("vos_sup", "vos_in"):
        tolerance = fit.TOLERANCE["supply" if name == "vos_sup" else "input"]
    assert abs(KNOWN[name]) * span < tolerance


def test_part_with_doubled_slope_gives_doubled_parameter():
    part = dict(KNOWN, vgs2_t1=2 * KNOWN["vgs2_t1"])
    assert fitted(blocks(part))["vgs2_t1"] == pytest.approx(2 * KNOWN["vgs2_t1"], rel=1e-6)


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


def test_dead_core_fails():
    tables = blocks()
    tables["temp"][:, 5] = -1e-12
    with pytest.raises(fit.FitError, match="not positive"):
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
    source.write_text("parameter integer r1_units = 17;\nparameter integer rt_bottom = 62;\n")
    with pytest.raises(fit.FitError, match="ref_above_b"):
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
    assert weights[0] == pytest.approx(62 / 78)
    assert weights[CODE] == 1 and weights[31] == 1
    assert weights[10] == pytest.approx(72 / 78)
    expression = fit.leak_expression(COUNTS, CODE, "i(vtap{tap})")
    assert expression.count("i(vtap") == 32 and "1*i(vtap31)" in expression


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
