#!/usr/bin/env python3
"""Writes trim/datasheet.json from a typical-corner sweep of the schematic macro."""
import importlib.util
import json
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import farvis_sim as sim  # noqa: E402
from trim import constants as datasheet  # noqa: E402
from trim import measure  # noqa: E402

MID = 16


def design_ratios():
    path = sim.ROOT / "spice" / "make_core.py"
    spec = importlib.util.spec_from_file_location("make_core", path)
    core = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(core)
    mid_units = core.RT_BOTTOM + MID
    return core.RT_BOTTOM / mid_units, 1.0 / mid_units


def chord(temps, volts, low, high):
    values = np.interp([low, high], temps, volts)
    return (values[1] - values[0]) / (high - low)


def main(out):
    folder = sim.ROOT / "build" / "datasheet"
    folder.mkdir(parents=True, exist_ok=True)
    header = sim.write_header(folder, "mos_tt", "res_typ", "cap_typ", 1.2)
    includes = [header] + [sim.ROOT / "spice" / f"{cell}.spice" for cell in sim.CELLS]
    low, high = sim.SET_POINTS_C

    deck = sim.macro_deck("farvis datasheet sweep", includes, 1.2, MID, MID, taps=True)
    points, sweep = sim.run_macro(folder, "typical", deck)
    temps = sim.sweep_temperatures()

    # pin curves: taps plus the buffer's own drift at the mid code
    offset = sweep[:, 1] - sweep[:, 4 + MID]
    pins = sweep[:, 4:].T + offset

    # box-optimal setting between taps, and its chord
    weights = np.linspace(0.0, 1.0, 21)
    best = None
    for code in range(sim.TAPS - 1):
        for weight in weights:
            curve = (1 - weight) * pins[code] + weight * pins[code + 1]
            value = measure.box_tc_ppm(temps, curve)
            if best is None or value < best[0]:
                best = (value, code + weight, curve)
    best_tc, best_setting, best_curve = best
    s_ref = chord(temps, best_curve, low, high)
    kappa = float(np.polyfit(temps, best_curve, 2)[0])
    chords = [chord(temps, pin, low, high) for pin in pins]
    step = (chords[-1] - chords[0]) / (sim.TAPS - 1)

    # nominal vtemp curve, the set points placed exactly
    vtemp = sweep[:, 2]
    table_temps = np.unique(np.concatenate([temps, [low, high]]))
    table_volts = np.interp(table_temps, temps, vtemp)
    table_volts[table_temps == low] = points[0, 2]
    table_volts[table_temps == high] = points[1, 2]
    s_tmp = (points[1, 2] - points[0, 2]) / (high - low)
    h_values = (table_volts - points[0, 2]) / s_tmp
    a0, a1 = design_ratios()

    data = {
        "generator": "benches/make_datasheet.py, typical corner (tt, 1.2 V), schematic macro, "
                     f"box-optimal setting {best_setting:.2f} at {best_tc:.1f} ppm/C",
        "set_points_c": [low, high],
        "temp_tolerance_k": 2.0,
        "min_separation_k": 50.0,
        "mid_code": MID,
        "code_min": 0,
        "code_max": sim.TAPS - 1,
        "margin_codes": 3,
        "vref_min_v": 0.2,
        "vref_max_v": 0.6,
        "s_ref": float(s_ref),
        "kappa": kappa,
        "c_r": float(step / s_tmp),
        "a0": a0,
        "a1": a1,
        "s_tmp": float(s_tmp),
        "h_temps_c": [float(value) for value in table_temps],
        "h_values_k": [float(value) for value in h_values],
        "vtemp_slope_tolerance": 0.3,
        "verify_steps": 1.0,
    }
    datasheet.from_dict(data)
    pathlib.Path(out).write_text(json.dumps(data, indent=1) + "\n")
    print(f"box-optimal setting {best_setting:.2f}, {best_tc:.1f} ppm/C, "
          f"s_ref {s_ref * 1e6:.3f} uV/K, step {step * 1e6:.3f} uV/K, s_tmp {s_tmp * 1e3:.4f} mV/K")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else sim.ROOT / "trim" / "datasheet.json")
