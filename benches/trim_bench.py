#!/usr/bin/env python3
"""Trim bench: plays the tester on the whole macro, trims it and sweeps it."""
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import farvis_sim as sim  # noqa: E402
from trim import constants as datasheet  # noqa: E402
from trim import measure, procedure  # noqa: E402

CONSTANTS = sim.ROOT / "trim" / "datasheet.json"
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def dead_threshold_ua():
    """I1 in uA at which the alive column of benches/dut.inc reads 1."""
    text = (sim.ROOT / "benches" / "dut.inc").read_text()
    match = re.search(r"\bi1_dead=([0-9.]+(?:e-?[0-9]+)?)([munp]?)\b", text, re.I)
    if not match:
        raise sim.SimulationError("benches/dut.inc sets no i1_dead")
    return float(match.group(1)) * SCALE[match.group(2).lower()] * 1e6


def tester_rows(part, points, code_ref, code_tmp):
    rows = ["part,temp_c,ref_code,tmp_code,vref_v,vtemp_v"]
    for temp, vref, vtemp in points[:, :3]:
        rows.append(f"{part},{temp:.3f},{code_ref},{code_tmp},{vref:.7f},{vtemp:.7f}")
    return "\n".join(rows) + "\n"


def main():
    env = sim.environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    includes = [env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]]
    sim.write_spiceinit(folder, pathlib.Path(env["SIGNOFF_HEADER"]).read_text())
    constants = datasheet.load(CONSTANTS)
    mid = constants.mid_code
    temps = sim.sweep_temperatures()

    # mid codes, tester points and the tap sweep
    deck = sim.macro_deck("farvis trim, mid codes", includes, env["SIGNOFF_VDD"], mid, mid, taps=True)
    points, sweep = sim.run_macro(folder, "mid", deck)
    alive = [points[:, 3], sweep[:, 3]]
    mid_file = tester_rows("dut", points, mid, mid)
    (folder / "tester_mid.csv").write_text(mid_file)
    vref_mid = sweep[:, 1]
    print(f"vref_untrimmed_mv = {points[0, 1] * 1e3:.4f}")
    print(f"vref_tc_untrimmed_ppm = {measure.box_tc_ppm(temps, vref_mid):.3f}")
    best_code, best_tc = measure.best_code_box_tc(temps, sweep[:, 4:].T)
    print(f"best_ref_code = {best_code}")
    print(f"vref_tc_best_ppm = {best_tc:.3f}")

    # the procedure's codes
    readings = procedure.parse_measurements(mid_file, "tester_mid.csv")
    try:
        codes = procedure.compute_codes(readings, constants)
    except procedure.TrimReject as reject:
        sys.exit(f"trim: part rejected at {env['SIGNOFF_CORNER']}: {reject}")
    print(f"ref_code = {codes.ref_code}")
    print(f"tmp_code = {codes.tmp_code}")
    print(f"code_margin = {min(codes.ref_margin, codes.tmp_margin)}")
    print(f"ref_code_exact = {codes.ref_exact:.4f}")
    print(f"shape_index = {codes.shape_index:.4f}")

    # verification and the trimmed sweep
    deck = sim.macro_deck("farvis trim, trimmed", includes, env["SIGNOFF_VDD"],
                          codes.ref_code, codes.tmp_code)
    points, sweep = sim.run_macro(folder, "trimmed", deck)
    alive += [points[:, 3], sweep[:, 3]]
    trimmed_file = tester_rows("dut", points, codes.ref_code, codes.tmp_code)
    (folder / "tester_trimmed.csv").write_text(trimmed_file)
    check = procedure.parse_measurements(trimmed_file, "tester_trimmed.csv")
    try:
        result = procedure.verify(readings, check, constants)
    except procedure.TrimReject as reject:
        sys.exit(f"trim: verification rejected the part at {env['SIGNOFF_CORNER']}: {reject}")

    vref, vtemp = sweep[:, 1], sweep[:, 2]
    read = procedure.read_temperature(vtemp, result.v0, constants, codes.shape_index)
    np.savetxt(folder / "readout.txt", np.column_stack([temps, read]), fmt="%.9f",
               header="temperature_c read_c")
    print(f"vref_mv = {points[0, 1] * 1e3:.4f}")
    print(f"vref_tc_ppm = {measure.box_tc_ppm(temps, vref):.3f}")
    print(f"vtemp_err_c = {measure.max_abs_error(temps, read):.6g}")

    # the same part read through the nominal curve, which ignores its shape
    nominal_v0 = procedure.fit_offset(points[:, 0], points[:, 2], constants, constants.shape_center)
    nominal = procedure.read_temperature(vtemp, nominal_v0, constants, constants.shape_center)
    print(f"vtemp_err_nominal_c = {measure.max_abs_error(temps, nominal):.6g}")
    print(f"i1_min_ua = {measure.lowest_current_ua(alive, dead_threshold_ua()):.4f}")
    print(f"vref_verify_steps = {result.vref_error_steps:.3f}")
    print(f"vtemp_verify_steps = {result.vtemp_error_steps:.3f}")

    # a part with less than the budgeted margin would not survive the corners it has not seen
    if not codes.margin_ok:
        sys.exit(f"trim: code margin {min(codes.ref_margin, codes.tmp_margin)} is under "
                 f"{constants.margin_codes} at {env['SIGNOFF_CORNER']}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, datasheet.ConstantsError, procedure.TrimReject, ValueError) as error:
        sys.exit(f"trim: {error}")
