#!/usr/bin/env python3
"""Writes trim/datasheet.json from sweeps of the schematic macro at tt and at eight corners."""
import importlib.util
import json
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import farvis_sim as sim  # noqa: E402
from trim import constants as datasheet  # noqa: E402
from trim import measure, procedure  # noqa: E402

MID = 16
VDD = 1.2
# process and passives of the shape sweeps, tt with typ passives first
SHAPE_CORNERS = tuple((mos, res) for mos in ("tt", "ss", "ff") for res in ("typ", "wcs", "bcs"))
WORKERS = 3
# the corners move the box-optimal chord down with the shape index, mismatch moves it up, so the
# target follows half of the corners' slope: over the corners, the crossings and make mismatch this
# kept the worst trimmed part lowest (design notes, section Curvature correction and larger units)
TARGET_SHARE = 0.5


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


def normalized_vtemp(table_temps, temps, points, sweep):
    """VTEMP in kelvin of the chord, 0 at the cold set point, with the set points placed exactly."""
    low, high = sim.SET_POINTS_C
    volts = np.interp(table_temps, temps, sweep[:, 2])
    volts[table_temps == low] = points[0, 2]
    volts[table_temps == high] = points[1, 2]
    return (high - low) * (volts - points[0, 2]) / (points[1, 2] - points[0, 2])


def sweep_corner(corner):
    mos, res = corner
    folder = sim.ROOT / "build" / "datasheet" / f"{mos}_{res}"
    cap = "cap_typ" if res == "typ" else f"cap_{res}"
    header = sim.write_header(folder, f"mos_{mos}", f"res_{res}", cap, VDD)
    includes = [header] + [sim.ROOT / "spice" / f"{cell}.spice" for cell in sim.CELLS]
    deck = sim.macro_deck(f"farvis datasheet sweep, {mos} {res}", includes, VDD, MID, MID, taps=True)
    return sim.run_macro(folder, "mid", deck)


def box_optimal(temps, sweep):
    """Box-optimal setting between taps of one mid-code sweep, through the output's divider and drift."""
    # every tap reaches the pin through the follower and divider, so the mid code's ratio scales them all
    gain = sweep[:, 1] / sweep[:, 4 + MID]
    pins = sweep[:, 4:].T * gain
    weights = np.linspace(0.0, 1.0, 21)
    best = None
    for code in range(sim.TAPS - 1):
        for weight in weights:
            curve = (1 - weight) * pins[code] + weight * pins[code + 1]
            value = measure.box_tc_ppm(temps, curve)
            if best is None or value < best[0]:
                best = (value, code + weight, curve)
    return best, pins


def tester_readings(corner, points):
    return [procedure.Reading(f"{corner[0]}_{corner[1]}", float(temp), MID, MID, float(vref), float(vtemp))
            for temp, vref, vtemp in points[:, :3]]


def main(out):
    low, high = sim.SET_POINTS_C
    temps = sim.sweep_temperatures()
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = dict(zip(SHAPE_CORNERS, pool.map(sweep_corner, SHAPE_CORNERS)))
    points, sweep = runs[SHAPE_CORNERS[0]]

    # box-optimal setting between the pin curves of tt, and its chord
    (best_tc, best_setting, best_curve), pins = box_optimal(temps, sweep)
    s_ref = chord(temps, best_curve, low, high)
    kappa = float(np.polyfit(temps, best_curve, 2)[0])
    chords = [chord(temps, pin, low, high) for pin in pins]
    step = (chords[-1] - chords[0]) / (sim.TAPS - 1)

    # nominal vtemp curve
    table_temps = np.unique(np.concatenate([temps, [low, high]]))
    h_values = normalized_vtemp(table_temps, temps, points, sweep)
    s_tmp = (points[1, 2] - points[0, 2]) / (high - low)
    a0, a1 = design_ratios()

    data = {
        "generator": "provisional, shape tables not yet fitted",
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
        "s_ref_shape": 0.0,
        "kappa": kappa,
        "c_r": float(step / s_tmp),
        "a0": a0,
        "a1": a1,
        "s_tmp": float(s_tmp),
        "h_temps_c": [float(value) for value in table_temps],
        "h_values_k": [float(value) for value in h_values],
        "shape_center": float(MID),
        "shape_range": [0.0, float(sim.TAPS - 1)],
        "shape_above_k": [0.0] * table_temps.size,
        "shape_below_k": [0.0] * table_temps.size,
        "vtemp_slope_tolerance": 0.3,
        "verify_steps": 1.0,
    }

    # shape tables: each corner's shape index, as the procedure finds it, against the bend of its
    # VTEMP curve from the nominal one and against the chord of its own box-optimal setting
    provisional = datasheet.from_dict(data)
    indices, deviations, chord_shifts = [], [], []
    for corner, (corner_points, corner_sweep) in runs.items():
        codes = procedure.compute_codes(tester_readings(corner, corner_points), provisional)
        indices.append(codes.shape_index)
        deviations.append(normalized_vtemp(table_temps, temps, corner_points, corner_sweep) - h_values)
        corner_curve = box_optimal(temps, corner_sweep)[0][2]
        chord_shifts.append(chord(temps, corner_curve, low, high) - s_ref)
    center = indices[0]
    offsets = np.array(indices) - center
    above, below = datasheet.fit_shape(offsets, deviations)
    data.update(
        s_ref_shape=TARGET_SHARE * datasheet.fit_target_shape(offsets, chord_shifts),
        shape_center=float(center),
        shape_range=[float(min(indices)), float(max(indices))],
        shape_above_k=[float(value) for value in above],
        shape_below_k=[float(value) for value in below],
    )

    names = ", ".join(f"{mos} {res}" for mos, res in SHAPE_CORNERS[1:])
    data["generator"] = (
        f"analysis/make_datasheet.py, schematic macro at {VDD:g} V: typical corner (tt), "
        f"box-optimal setting {best_setting:.2f} at {best_tc:.1f} ppm/C; VTEMP shape tables "
        f"fitted over the unrounded VREF code {min(indices):.2f} to {max(indices):.2f} "
        f"of mid-code sweeps at tt and {names}")
    datasheet.from_dict(data)
    pathlib.Path(out).write_text(json.dumps(data, indent=1) + "\n")
    print(f"box-optimal setting {best_setting:.2f}, {best_tc:.1f} ppm/C, "
          f"s_ref {s_ref * 1e6:.3f} uV/K, step {step * 1e6:.3f} uV/K, s_tmp {s_tmp * 1e3:.4f} mV/K, "
          f"target {data['s_ref_shape'] * 1e6:+.4f} uV/K per code of shape index, "
          f"{TARGET_SHARE:g} of the corners' slope")
    for (mos, res), index, deviation, shift in zip(SHAPE_CORNERS, indices, deviations, chord_shifts):
        print(f"shape {mos} {res}: shape index {index:.2f}, "
              f"VTEMP curve {deviation[0]:+.2f} K at {table_temps[0]:g} C, "
              f"box-optimal chord {shift * 1e6:+.3f} uV/K from s_ref")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else sim.ROOT / "trim" / "datasheet.json")
    except (sim.SimulationError, datasheet.ConstantsError, procedure.TrimReject) as error:
        sys.exit(f"make_datasheet: {error}")
