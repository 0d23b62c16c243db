#!/usr/bin/env python3
"""Temperature sweep of the whole macro at one corner, read at the core's devices and taps."""
import argparse
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import farvis_sim as sim  # noqa: E402
from trim import measure  # noqa: E402

CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 1.2),
    "slow_cold": ("mos_ss", "res_wcs", "cap_wcs", 1.08),
    "fast_hot": ("mos_ff", "res_bcs", "cap_bcs", 1.32),
}
CELLS = sim.CELLS
MID = 16
SLOPE_FACTOR = 1.3
REPORT_C = (-40.0, 27.0, 125.0)
BOLTZMANN_OVER_Q = 8.617333e-5
MACRO = "xdut.xmacro"
DEVICES = {"m1": "xcore.xm1a", "m2": "xcore.xm2a"}


def device_value(instance, quantity, kind="nmos"):
    return f"@n.{MACRO}.{instance}.nsg13_lv_{kind}[{quantity}]"


def corner_setup(corner, folder):
    """Writes the corner header and .spiceinit, returns (header, vdd)."""
    mos, res, cap, vdd = CORNERS[corner]
    return sim.write_header(folder, mos, res, cap, vdd), vdd


def macro_deck(title, header, vdd, code_ref, temp, saves, control, cells=None):
    cells = cells or {cell: sim.ROOT / "spice" / f"{cell}.spice" for cell in CELLS}
    lines = [title, f".include {header}"]
    lines += [f".include {path}" for path in cells.values()]
    lines += [
        f".include {sim.ROOT}/spice/farvis.spice",
        f".param code_ref={code_ref} code_tmp={MID}",
        f".temp {temp}",
        f"vsup vdd 0 {vdd}",
        sim.PINS,
        f".include {sim.ROOT}/benches/dut.inc",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
    ]
    lines += [f"save {name}" for name in saves]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def start_deck(folder, name, deck, outputs):
    work = pathlib.Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        (work / output).unlink(missing_ok=True)
    (work / "run.sp").write_text(deck)
    (work / ".spiceinit").write_text((pathlib.Path(folder) / ".spiceinit").read_text())
    log = open(work / "run.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=work, stdout=log,
                               stderr=subprocess.STDOUT, text=True)
    return work, outputs, process, log


def finish_deck(job):
    """Waits for one deck and returns its output tables, the scale column dropped."""
    work, outputs, process, log = job
    try:
        code = process.wait(timeout=1800)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise sim.SimulationError(f"ngspice timed out in {work}")
    finally:
        log.close()
    text = (work / "run.log").read_text()
    if code != 0 or re.search(r"^\s*error|aborted|singular matrix", text, re.M | re.I):
        raise sim.SimulationError(f"ngspice failed in {work}, see run.log")
    tables = []
    for output in outputs:
        path = work / output
        if not path.exists():
            raise sim.SimulationError(f"{path} was not written")
        table = np.loadtxt(path, ndmin=2)
        if table.size == 0 or not np.all(np.isfinite(table)):
            raise sim.SimulationError(f"{path} is empty or holds a value that is not finite")
        tables.append(table[:, 1:])
    return tables


def run_decks(folder, decks):
    """Runs (name, deck, outputs) entries two at a time and returns their tables in order."""
    results = []
    for start in range(0, len(decks), 2):
        jobs = [start_deck(folder, *entry) for entry in decks[start:start + 2]]
        failure = None
        for job in jobs:
            try:
                results.append(finish_deck(job))
            except sim.SimulationError as error:
                failure = failure or error
        if failure:
            raise failure
    return results


def require_alive(alive, where):
    if np.any(alive < 1.0):
        raise sim.SimulationError(f"{where}: alive = {np.min(alive):.3f} < 1, the core is not running")


def inversion_coefficient(gm, ids, temp_c):
    # ekv: gm n UT / ID = 2 / (1 + sqrt(1 + 4 IC)), with n held at SLOPE_FACTOR
    thermal = BOLTZMANN_OVER_Q * (temp_c + 273.15)
    ratio = gm * SLOPE_FACTOR * thermal / ids
    return ((2.0 / ratio - 1.0) ** 2 - 1.0) / 4.0 if ratio < 1.0 else float("nan")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", nargs="?", default="tt", choices=sorted(CORNERS))
    corner = parser.parse_args().corner
    folder = sim.ROOT / "build" / "core_sweep" / corner
    header, vdd = corner_setup(corner, folder)

    # one column order for both analyses
    saves = ["v(vref)", "v(alive)"] + [f"v({sim.tap_node(code)})" for code in range(sim.TAPS)]
    for instance in DEVICES.values():
        saves += [device_value(instance, "ids"), device_value(instance, "gm")]
    saves.append(f"v({MACRO}.b)")
    start, stop, step = sim.SWEEP_C
    control = [
        f"dc temp {start} {stop} {step}",
        "wrdata sweep.txt " + " ".join(saves),
        "dc temp 26 28 1",
        "wrdata slope.txt " + " ".join(saves),
    ]
    deck = macro_deck(f"farvis core sweep, {corner}", header, vdd, MID, 27, saves, control)
    sweep, slope = run_decks(folder, [("sweep", deck, ["sweep.txt", "slope.txt"])])[0]
    temps = sim.sweep_temperatures()
    if sweep.shape != (temps.size, len(saves)) or slope.shape != (3, len(saves)):
        raise sim.SimulationError(f"{folder}: tables do not have the points and columns asked for")
    require_alive(sweep[:, 1], f"{corner} sweep")
    require_alive(slope[:, 1], f"{corner} 27 C points")

    # core devices at -40, 27 and 125 C
    rows = {-40.0: sweep[0], 27.0: slope[1], 125.0: sweep[-1]}
    taps = slice(2, 2 + sim.TAPS)
    tap_slopes = (slope[2, taps] - slope[0, taps]) / 2.0
    print(f"corner = {corner}")
    print(f"vdd_v = {vdd}")
    print(f"slope_factor_n = {SLOPE_FACTOR}")
    print(f"dvgs2_dt_27c_mv_per_k = {(slope[2, -1] - slope[0, -1]) / 2.0 * 1e3:.4f}")
    print(f"vref_pin_27c_v = {slope[1, 0]:.6f}")
    print(f"vref_pin_box_tc_ppm = {measure.box_tc_ppm(temps, sweep[:, 0]):.3f}")
    best_code, best_tc = measure.best_code_box_tc(temps, sweep[:, taps].T)
    print(f"best_tap_code = {best_code}")
    print(f"best_tap_box_tc_ppm = {best_tc:.3f}")
    print()
    print(f"ic from gm/id by the ekv relation, n held at {SLOPE_FACTOR} at every temperature")
    print("device  unit        temp_c   ids_ua   gm_id_per_v   ic")
    for index, (name, instance) in enumerate(DEVICES.items()):
        for temp in REPORT_C:
            ids, gm = rows[temp][2 + sim.TAPS + 2 * index:4 + sim.TAPS + 2 * index]
            ic = inversion_coefficient(gm, ids, temp)
            print(f"{name:6}  {instance:10}  {temp:6.0f}  {ids * 1e6:7.4f}  {gm / ids:11.3f}  {ic:7.3f}")

    # every vref tap
    print()
    print("code  tap_27c_v  slope_27c_uv_per_k  box_tc_ppm")
    for code in range(sim.TAPS):
        tc = measure.box_tc_ppm(temps, sweep[:, 2 + code])
        print(f"{code:4}  {slope[1, 2 + code]:9.6f}  {tap_slopes[code] * 1e6:18.3f}  {tc:10.3f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError) as error:
        sys.exit(f"core_sweep: {error}")
