"""Fits the parameters of model/farvis.va from block simulations at one corner."""
import pathlib
import re

import numpy as np

SOURCE = pathlib.Path(__file__).with_name("farvis.va")
TNOM_C = 27.0
LEAK_THOT_C = 125.0
TAPS = 32

# columns of the block tables, after the swept quantity
TEMP_COLUMNS = ("vgs1", "vgs2", "vd5", "i_ref", "i_d5", "i_tmp", "vos", "i_m1", "i_m5", "i_unit",
                "i_leak")
SUPPLY_COLUMNS = ("vgs1", "vgs2", "vos")
INPUT_COLUMNS = ("vos",)
LOAD_COLUMNS = ("v",)

# largest residual of each fit, about a tenth of what it may add to the model's error
TOLERANCE = {
    "vgs": 50e-6,      # V
    "ratio": 5e-4,
    "vos": 10e-6,      # V
    "leak": 10e-6,     # V at the block's vtemp tap
    "supply": 50e-6,   # V over the supply range
    "input": 50e-6,    # V over the input range
    "runit": 5e-3,     # relative
    "load": 0.02,      # relative to the swing
}


class FitError(ValueError):
    pass


def model_counts(source=SOURCE):
    """Unit counts typed in the model itself."""
    text = pathlib.Path(source).read_text()
    counts = dict(re.findall(r"parameter\s+integer\s+(\w+)\s*=\s*(\d+)", text))
    needed = ("r1_units", "ref_above_b", "rt_bottom")
    missing = [name for name in needed if name not in counts]
    if missing:
        raise FitError(f"{source}: no integer parameter {' '.join(missing)}")
    return {name: int(counts[name]) for name in needed}


def leak_weights(counts, code):
    """Share of each tap's injected current that flows through the RT units under the tap at code."""
    here = counts["rt_bottom"] + code
    return [min(counts["rt_bottom"] + tap, here) / here for tap in range(TAPS)]


def leak_expression(counts, code, current):
    """ngspice expression of the injected current that acts at the tap of code."""
    terms = [f"{weight:.9g}*{current.format(tap=tap)}"
             for tap, weight in enumerate(leak_weights(counts, code))]
    return " + ".join(terms)


def check_table(table, columns, name, rows=3):
    """A block table: finite, the columns asked for, and a strictly monotonic sweep."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != len(columns) + 1:
        raise FitError(f"{name}: expected {len(columns) + 1} columns, got shape {table.shape}")
    if table.shape[0] < rows:
        raise FitError(f"{name}: {table.shape[0]} rows, at least {rows} needed")
    if not np.all(np.isfinite(table)):
        raise FitError(f"{name}: value not finite")
    steps = np.diff(table[:, 0])
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise FitError(f"{name}: sweep column is not monotonic")
    return {"x": table[:, 0], **{column: table[:, k + 1] for k, column in enumerate(columns)}}


def tables(temp, supply, inputs, load_ref, load_tmp):
    return {
        "temp": check_table(temp, TEMP_COLUMNS, "temperature sweep"),
        "supply": check_table(supply, SUPPLY_COLUMNS, "supply sweep"),
        "inputs": check_table(inputs, INPUT_COLUMNS, "input sweep"),
        "load_ref": check_table(load_ref, LOAD_COLUMNS, "vref load sweep", rows=2),
        "load_tmp": check_table(load_tmp, LOAD_COLUMNS, "vtemp load sweep", rows=2),
    }


def poly(x, coefficients):
    return np.polynomial.polynomial.polyval(x, coefficients)


def fit_poly(x, y, degree, tolerance, name):
    coefficients = np.polynomial.polynomial.polyfit(x, y, degree)
    residual = np.max(np.abs(poly(x, coefficients) - y))
    if residual > tolerance:
        raise FitError(f"{name}: fit residual {residual:.3g} above {tolerance:.3g}")
    return coefficients


def named(prefix, coefficients, orders=("0", "t1", "t2", "t3", "t4")):
    return {f"{prefix}_{order}": float(value) for order, value in zip(orders, coefficients)}


def fit_parameters(temp, supply, inputs, load_ref, load_tmp, vdd_fit, temp_fit, vin_fit, code_tmp,
                   counts=None):
    """Model parameters from the block tables of one corner.

    temp, supply and inputs are sweeps of temperature (C), supply (V) and buffer input (V),
    load_ref and load_tmp sweeps of a current (A) into VREF and into VTEMP at code_tmp.
    """
    counts = counts or model_counts()
    blocks = tables(temp, supply, inputs, load_ref, load_tmp)
    temp = blocks["temp"]
    for column in ("i_ref", "i_d5", "i_tmp", "i_m1", "i_m5", "i_unit"):
        if np.any(temp[column] <= 0):
            raise FitError(f"temperature sweep: {column} not positive, core or probe not running")

    dt = temp["x"] - TNOM_C
    params = {"tnom": TNOM_C, "vdd_fit": float(vdd_fit), "vin_fit": float(vin_fit)}

    # core
    params |= named("vgs1", fit_poly(dt, temp["vgs1"], 4, TOLERANCE["vgs"], "vgs1"))
    params |= named("vgs2", fit_poly(dt, temp["vgs2"], 4, TOLERANCE["vgs"], "vgs2"))
    params |= named("copy5", fit_poly(dt, temp["i_m5"] / temp["i_m1"], 2, TOLERANCE["ratio"], "copy5"))
    params |= named("mirror_ref", fit_poly(dt, temp["i_ref"] / temp["i_d5"], 2, TOLERANCE["ratio"],
                                           "mirror_ref"))
    params |= named("mirror_tmp", fit_poly(dt, temp["i_tmp"] / temp["i_d5"], 2, TOLERANCE["ratio"],
                                           "mirror_tmp"))

    # unit resistor, measured at 10 mV
    runit = 10e-3 / temp["i_unit"]
    coefficients = fit_poly(dt, runit, 1, TOLERANCE["runit"] * runit.mean(), "unit resistor")
    params["runit_0"] = float(coefficients[0])
    params["runit_t1"] = float(coefficients[1] / coefficients[0])

    # selector leakage into rt, measured as the taps' currents
    string = (counts["rt_bottom"] + code_tmp) * runit.mean()
    params |= fit_leak(dt, temp["i_leak"], string)

    # buffer offset at vin_fit, then its input and supply terms
    params |= named("vos", fit_poly(dt, temp["vos"], 2, TOLERANCE["vos"], "vos"))
    params["vos_in"] = float(fit_poly(blocks["inputs"]["x"] - vin_fit, blocks["inputs"]["vos"], 1,
                                      TOLERANCE["input"], "vos against input")[1])
    for name in SUPPLY_COLUMNS:
        slope = fit_poly(blocks["supply"]["x"] - vdd_fit, blocks["supply"][name], 1,
                         TOLERANCE["supply"], f"{name} against supply")[1]
        params[f"{name}_sup"] = float(slope)

    # output impedances at the corner's temperature
    params["rout_ref"] = slope_of(blocks["load_ref"], "vref load sweep")
    source = slope_of(blocks["load_tmp"], "vtemp load sweep")
    params["rswitch"] = source - (counts["rt_bottom"] + code_tmp) * unit_resistance(params, temp_fit)
    if params["rswitch"] < 0:
        raise FitError(f"vtemp source resistance {source:.4g} Ohm is below its string's alone")
    return params


def leak_terms(dt, tk):
    return np.column_stack([np.ones_like(dt), dt, dt * dt, np.exp((dt + TNOM_C - LEAK_THOT_C) / tk)])


def leak_residual(dt, leak, tk):
    terms = leak_terms(dt, tk)
    coefficients = np.linalg.lstsq(terms, leak, rcond=None)[0]
    return np.max(np.abs(terms @ coefficients - leak)), coefficients


def fit_leak(dt, leak, resistance):
    """Gate and junction leakage: a quadratic and an exponential whose e-fold is searched."""
    grid = np.arange(4.0, 40.0, 0.25)
    tk = grid[np.argmin([leak_residual(dt, leak, value)[0] for value in grid])]

    # golden section around the best grid point
    low, high = tk - 0.25, tk + 0.25
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(40):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if leak_residual(dt, leak, left)[0] < leak_residual(dt, leak, right)[0]:
            high = right
        else:
            low = left
    tk = (low + high) / 2
    residual, coefficients = leak_residual(dt, leak, tk)
    if residual * resistance > TOLERANCE["leak"]:
        raise FitError(f"leakage into rt: fit residual {residual * resistance:.3g} V above "
                       f"{TOLERANCE['leak']:.3g}")
    return {"leak_0": float(coefficients[0]), "leak_t1": float(coefficients[1]),
            "leak_t2": float(coefficients[2]), "leak_hot": float(coefficients[3]),
            "leak_thot": LEAK_THOT_C, "leak_tk": float(tk)}


def slope_of(table, name):
    coefficients = np.polynomial.polynomial.polyfit(table["x"], table["v"], 1)
    slope = coefficients[1]
    residual = np.max(np.abs(poly(table["x"], coefficients) - table["v"]))
    if slope <= 0 or residual > TOLERANCE["load"] * abs(slope * np.ptp(table["x"])):
        raise FitError(f"{name}: no resistive output, slope {slope:.4g}, residual {residual:.3g}")
    return float(slope)


def unit_resistance(params, temp_c):
    return params["runit_0"] * (1 + params["runit_t1"] * (np.asarray(temp_c, dtype=float) - params["tnom"]))


def vgs(params, which, temp_c):
    dt = np.asarray(temp_c, dtype=float) - params["tnom"]
    return poly(dt, [params[f"{which}_{order}"] for order in ("0", "t1", "t2", "t3", "t4")])


def ratio(params, which, temp_c):
    dt = np.asarray(temp_c, dtype=float) - params["tnom"]
    return poly(dt, [params[f"{which}_{order}"] for order in ("0", "t1", "t2")])


def leakage(params, temp_c):
    dt = np.asarray(temp_c, dtype=float) - params["tnom"]
    terms = leak_terms(dt, params["leak_tk"])
    return terms @ [params["leak_0"], params["leak_t1"], params["leak_t2"], params["leak_hot"]]


def offset(params, temp_c):
    dt = np.asarray(temp_c, dtype=float) - params["tnom"]
    return poly(dt, [params["vos_0"], params["vos_t1"], params["vos_t2"]])


def shift(x, y, at):
    """A sweep's change from its value at the fit point."""
    return y - np.interp(at, x, y)


def check_blocks(params, temp, supply, inputs, load_ref, load_tmp, temp_fit, code_tmp, counts=None):
    """Fails when the parameters do not give back the block quantities they came from."""
    counts = counts or model_counts()
    blocks = tables(temp, supply, inputs, load_ref, load_tmp)
    temp, supply, inputs = blocks["temp"], blocks["supply"], blocks["inputs"]
    t = temp["x"]
    string = (counts["rt_bottom"] + code_tmp) * unit_resistance(params, t)
    vdd, vin = params["vdd_fit"], params["vin_fit"]
    load_ref, load_tmp = blocks["load_ref"], blocks["load_tmp"]
    source = (counts["rt_bottom"] + code_tmp) * unit_resistance(params, temp_fit) + params["rswitch"]
    checks = [
        ("vgs1", vgs(params, "vgs1", t), temp["vgs1"], TOLERANCE["vgs"]),
        ("vgs2", vgs(params, "vgs2", t), temp["vgs2"], TOLERANCE["vgs"]),
        ("copy5", ratio(params, "copy5", t), temp["i_m5"] / temp["i_m1"], TOLERANCE["ratio"]),
        ("mirror_ref", ratio(params, "mirror_ref", t), temp["i_ref"] / temp["i_d5"], TOLERANCE["ratio"]),
        ("mirror_tmp", ratio(params, "mirror_tmp", t), temp["i_tmp"] / temp["i_d5"], TOLERANCE["ratio"]),
        ("vos", offset(params, t), temp["vos"], TOLERANCE["vos"]),
        ("leakage", leakage(params, t) * string, temp["i_leak"] * string, TOLERANCE["leak"]),
        ("unit resistor", unit_resistance(params, t) / (10e-3 / temp["i_unit"]), 1, TOLERANCE["runit"]),
        ("vos against input", params["vos_in"] * (inputs["x"] - vin),
         shift(inputs["x"], inputs["vos"], vin), 2 * TOLERANCE["input"]),
        ("vref load", params["rout_ref"] * load_ref["x"], load_ref["v"] - load_ref["v"][0],
         TOLERANCE["load"] * np.ptp(load_ref["v"])),
    ]
    for name in SUPPLY_COLUMNS:
        checks.append((f"{name} against supply", params[f"{name}_sup"] * (supply["x"] - vdd),
                       shift(supply["x"], supply[name], vdd), 2 * TOLERANCE["supply"]))
    checks.append(("vtemp load", source * load_tmp["x"], load_tmp["v"] - load_tmp["v"][0],
                   TOLERANCE["load"] * np.ptp(load_tmp["v"])))
    for name, model, block, tolerance in checks:
        error = np.max(np.abs(model - block))
        if not error <= tolerance:
            raise FitError(f"{name}: parameters miss the block table by {error:.3g}")


def model_card(name, params):
    """A .model line of the fitted parameters, the unit counts left at the model's own."""
    fields = " ".join(f"{key}={value:.10g}" for key, value in sorted(params.items()))
    return f".model {name} farvis {fields}"
