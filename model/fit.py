"""Fits the parameters of model/farvis.va from block simulations at one corner."""
import pathlib
import re

import numpy as np

SOURCE = pathlib.Path(__file__).with_name("farvis.va")
TNOM_C = 27.0
LEAK_THOT_C = 125.0
TAPS = 32
COUNTS = ("r1_units", "high_units", "ref_above_high", "rt_bottom", "div_above", "div_below")
# across each probe unit of the string resistors
UNIT_VOLTS = 10e-3

# columns of the block tables, after the swept quantity
TEMP_COLUMNS = ("vgs1", "vgs2", "vd5", "i_ref", "i_d5", "i_tmp", "follower_vos", "vos", "i_m1", "i_m5",
                "i_unit", "i_high", "i_leak_ref", "i_leak_tmp")
SUPPLY_COLUMNS = ("vgs1", "vgs2", "follower_vos", "vos")
INPUT_COLUMNS = ("follower_vos", "vos")
OFFSETS = ("follower_vos", "vos")
LOAD_COLUMNS = ("v",)

# largest residual of each fit, about a tenth of what it may add to the model's error against
# the 2 mV of model_tracking, or the 1 mV of model_vtemp_tracking for the vtemp leakage
TOLERANCE = {
    # an error of VGS2 reaches the tap up to 3.4 times, through the string's share of VGS2 - VGS1
    "vgs": 50e-6,      # V
    # each copy of I1 scales a string drop of up to 0.2 V
    "ratio": 5e-4,
    # the follower's offset reaches VREF through the divider, the buffer's as it is
    "vos": 10e-6,      # V
    # at the tap of the block code, through the string under it
    "leak": 10e-6,     # V
    "supply": 50e-6,   # V over the supply range
    "input": 50e-6,    # V over the input range
    # the rhigh segment's drop, 0.1 to 0.2 V, follows the ratio of the two units
    "runit": 5e-4,     # relative
    "rhigh": 5e-4,     # relative
    "load": 0.02,      # relative to the swing
}


class FitError(ValueError):
    pass


def model_counts(source=SOURCE):
    """Unit counts typed in the model itself."""
    text = pathlib.Path(source).read_text()
    counts = dict(re.findall(r"parameter\s+integer\s+(\w+)\s*=\s*(\d+)", text))
    missing = [name for name in COUNTS if name not in counts]
    if missing:
        raise FitError(f"{source}: no integer parameter {' '.join(missing)}")
    return {name: int(counts[name]) for name in COUNTS}


def leak_weights(counts, code):
    """Share of each VTEMP tap's injected current that flows through the RT units under the tap at code."""
    here = counts["rt_bottom"] + code
    return [min(counts["rt_bottom"] + tap, here) / here for tap in range(TAPS)]


def leak_expression(counts, code, current):
    """ngspice expression of the injected current that acts at the VTEMP tap of code."""
    terms = [f"{weight:.9g}*{current.format(tap=tap)}"
             for tap, weight in enumerate(leak_weights(counts, code))]
    return " + ".join(terms)


def ref_leak_weights(counts, code, ratio):
    """The same for the VREF taps, over the rhigh segment, with ratio one rhigh unit over one rppd unit."""
    below = counts["high_units"] * ratio + counts["ref_above_high"]
    return [(below + min(tap, code)) / (below + code) for tap in range(TAPS)]


def ref_leak_expression(counts, code, current, ratio):
    """ngspice expression of the injected current that acts at the VREF tap of code.

    ratio is an expression of the rhigh unit's resistance over the rppd unit's, because the weights
    follow it over temperature.
    """
    below = f"{counts['high_units']}*{ratio} + {counts['ref_above_high']}"
    terms = [f"({below} + {min(tap, code)})*{current.format(tap=tap)}" for tap in range(TAPS)]
    return f"({' + '.join(terms)})/({below} + {code})"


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


def ref_string(counts, code, runit, rhigh):
    """Resistance from b up to the VREF tap of code."""
    return counts["high_units"] * rhigh + (counts["ref_above_high"] + code) * runit


def tmp_string(counts, code, runit):
    """Resistance from vss up to the VTEMP tap of code."""
    return (counts["rt_bottom"] + code) * runit


def fit_parameters(temp, supply, inputs, load_ref, load_tmp, vdd_fit, temp_fit, vin_fit, code_ref,
                   code_tmp, counts=None):
    """Model parameters from the block tables of one corner.

    temp, supply and inputs are sweeps of temperature (C), supply (V) and the VREF tap (V),
    load_ref and load_tmp sweeps of a current (A) into VREF and into VTEMP. The selectors sit at
    code_ref and code_tmp.
    """
    counts = counts or model_counts()
    blocks = tables(temp, supply, inputs, load_ref, load_tmp)
    temp = blocks["temp"]
    for column in ("i_ref", "i_d5", "i_tmp", "i_m1", "i_m5", "i_unit", "i_high"):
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

    # one unit of each string resistor
    runit = UNIT_VOLTS / temp["i_unit"]
    rhigh = UNIT_VOLTS / temp["i_high"]
    params |= fit_resistor(dt, runit, "runit", "unit resistor")
    params |= fit_resistor(dt, rhigh, "rhigh", "rhigh unit")

    # selector leakage into both strings, measured as the taps' currents
    params |= fit_leak(dt, temp["i_leak_ref"], ref_string(counts, code_ref, runit, rhigh).mean(), "leak_ref")
    params |= fit_leak(dt, temp["i_leak_tmp"], tmp_string(counts, code_tmp, runit).mean(), "leak_tmp")

    # follower and buffer offsets at vin_fit, then their tap and supply terms
    for name in OFFSETS:
        params |= named(name, fit_poly(dt, temp[name], 4, TOLERANCE["vos"], name))
    tap = blocks["inputs"]["x"] - vin_fit
    # the follower's gain falls at fast_hot, and its offset then bends over the taps by 0.15 mV
    follower = fit_poly(tap, blocks["inputs"]["follower_vos"], 2, TOLERANCE["input"],
                        "follower_vos against input")
    params["follower_vos_in"], params["follower_vos_in2"] = float(follower[1]), float(follower[2])
    params["vos_in"] = float(fit_poly(tap, blocks["inputs"]["vos"], 1, TOLERANCE["input"],
                                      "vos against input")[1])
    for name in SUPPLY_COLUMNS:
        slope = fit_poly(blocks["supply"]["x"] - vdd_fit, blocks["supply"][name], 1,
                         TOLERANCE["supply"], f"{name} against supply")[1]
        params[f"{name}_sup"] = float(slope)

    # output impedances at the corner's temperature
    params["rout_ref"] = slope_of(blocks["load_ref"], "vref load sweep")
    source = slope_of(blocks["load_tmp"], "vtemp load sweep")
    params["rswitch"] = source - tmp_string(counts, code_tmp, resistance(params, "runit", temp_fit))
    if params["rswitch"] < 0:
        raise FitError(f"vtemp source resistance {source:.4g} Ohm is below its string's alone")
    return params


def fit_resistor(dt, values, prefix, name):
    """A quadratic of relative coefficients, as the kit writes its resistors."""
    coefficients = fit_poly(dt, values, 2, TOLERANCE[prefix] * values.mean(), name)
    return {f"{prefix}_0": float(coefficients[0]), f"{prefix}_t1": float(coefficients[1] / coefficients[0]),
            f"{prefix}_t2": float(coefficients[2] / coefficients[0])}


def leak_terms(dt, tk):
    return np.column_stack([np.ones_like(dt), dt, dt * dt, np.exp((dt + TNOM_C - LEAK_THOT_C) / tk)])


def leak_residual(dt, leak, tk):
    terms = leak_terms(dt, tk)
    coefficients = np.linalg.lstsq(terms, leak, rcond=None)[0]
    return np.max(np.abs(terms @ coefficients - leak)), coefficients


def fit_leak(dt, leak, string, prefix):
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
    if residual * string > TOLERANCE["leak"]:
        raise FitError(f"{prefix}: fit residual {residual * string:.3g} V above {TOLERANCE['leak']:.3g}")
    return {f"{prefix}_0": float(coefficients[0]), f"{prefix}_t1": float(coefficients[1]),
            f"{prefix}_t2": float(coefficients[2]), f"{prefix}_hot": float(coefficients[3]),
            "leak_thot": LEAK_THOT_C, f"{prefix}_tk": float(tk)}


def slope_of(table, name):
    coefficients = np.polynomial.polynomial.polyfit(table["x"], table["v"], 1)
    slope = coefficients[1]
    residual = np.max(np.abs(poly(table["x"], coefficients) - table["v"]))
    if slope <= 0 or residual > TOLERANCE["load"] * abs(slope * np.ptp(table["x"])):
        raise FitError(f"{name}: no resistive output, slope {slope:.4g}, residual {residual:.3g}")
    return float(slope)


def resistance(params, prefix, temp_c):
    dt = np.asarray(temp_c, dtype=float) - params["tnom"]
    return params[f"{prefix}_0"] * (1 + dt * (params[f"{prefix}_t1"] + dt * params[f"{prefix}_t2"]))


def vgs(params, which, temp_c):
    dt = np.asarray(temp_c, dtype=float) - params["tnom"]
    return poly(dt, [params[f"{which}_{order}"] for order in ("0", "t1", "t2", "t3", "t4")])


def ratio(params, which, temp_c):
    dt = np.asarray(temp_c, dtype=float) - params["tnom"]
    return poly(dt, [params[f"{which}_{order}"] for order in ("0", "t1", "t2")])


def leakage(params, prefix, temp_c):
    dt = np.asarray(temp_c, dtype=float) - params["tnom"]
    terms = leak_terms(dt, params[f"{prefix}_tk"])
    return terms @ [params[f"{prefix}_{order}"] for order in ("0", "t1", "t2", "hot")]


def offset(params, name, temp_c):
    dt = np.asarray(temp_c, dtype=float) - params["tnom"]
    return poly(dt, [params[f"{name}_{order}"] for order in ("0", "t1", "t2", "t3", "t4")])


def shift(x, y, at):
    """A sweep's change from its value at the fit point."""
    return y - np.interp(at, x, y)


def check_blocks(params, temp, supply, inputs, load_ref, load_tmp, temp_fit, code_ref, code_tmp,
                 counts=None):
    """Fails when the parameters do not give back the block quantities they came from."""
    counts = counts or model_counts()
    blocks = tables(temp, supply, inputs, load_ref, load_tmp)
    temp, supply, inputs = blocks["temp"], blocks["supply"], blocks["inputs"]
    t = temp["x"]
    runit, rhigh = resistance(params, "runit", t), resistance(params, "rhigh", t)
    string_ref = ref_string(counts, code_ref, runit, rhigh)
    string_tmp = tmp_string(counts, code_tmp, runit)
    vdd, vin = params["vdd_fit"], params["vin_fit"]
    load_ref, load_tmp = blocks["load_ref"], blocks["load_tmp"]
    source = tmp_string(counts, code_tmp, resistance(params, "runit", temp_fit)) + params["rswitch"]
    checks = [
        ("vgs1", vgs(params, "vgs1", t), temp["vgs1"], TOLERANCE["vgs"]),
        ("vgs2", vgs(params, "vgs2", t), temp["vgs2"], TOLERANCE["vgs"]),
        ("copy5", ratio(params, "copy5", t), temp["i_m5"] / temp["i_m1"], TOLERANCE["ratio"]),
        ("mirror_ref", ratio(params, "mirror_ref", t), temp["i_ref"] / temp["i_d5"], TOLERANCE["ratio"]),
        ("mirror_tmp", ratio(params, "mirror_tmp", t), temp["i_tmp"] / temp["i_d5"], TOLERANCE["ratio"]),
        ("vref leakage", leakage(params, "leak_ref", t) * string_ref, temp["i_leak_ref"] * string_ref,
         TOLERANCE["leak"]),
        ("vtemp leakage", leakage(params, "leak_tmp", t) * string_tmp, temp["i_leak_tmp"] * string_tmp,
         TOLERANCE["leak"]),
        ("unit resistor", runit / (UNIT_VOLTS / temp["i_unit"]), 1, TOLERANCE["runit"]),
        ("rhigh unit", rhigh / (UNIT_VOLTS / temp["i_high"]), 1, TOLERANCE["rhigh"]),
        ("vref load", params["rout_ref"] * load_ref["x"], load_ref["v"] - load_ref["v"][0],
         TOLERANCE["load"] * np.ptp(load_ref["v"])),
    ]
    for name in OFFSETS:
        checks.append((name, offset(params, name, t), temp[name], TOLERANCE["vos"]))
    tap = inputs["x"] - vin
    checks += [
        ("follower_vos against input", tap * (params["follower_vos_in"] + tap * params["follower_vos_in2"]),
         shift(inputs["x"], inputs["follower_vos"], vin), 2 * TOLERANCE["input"]),
        ("vos against input", params["vos_in"] * tap, shift(inputs["x"], inputs["vos"], vin),
         2 * TOLERANCE["input"]),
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
