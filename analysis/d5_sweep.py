#!/usr/bin/env python3
"""Trimmed VREF coefficient and VTEMP error against d5 - a at fast_hot, outside signoff and CI."""
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from analysis import core_sweep as sweep  # noqa: E402
from analysis import crossings  # noqa: E402
from benches import farvis_sim as sim  # noqa: E402

CORNER = "fast_hot"
SHIFTS_MV = (-5.0, -2.5, 0.0, 2.5, 5.0)
REGULATOR = re.compile(r"^(xm11[a-z]+ ncas) d5 (vss .*)$", re.M)
FIGURES = ("vref_tc_ppm", "vtemp_err_c", "ref_code", "tmp_code")
READ_C = (27.0, 125.0)


def shifted_core(folder, shift_mv):
    # m11 holds its own gate near a, so a source of -shift between d5 and that gate lifts d5 by shift
    text = (sim.ROOT / "spice" / "farvis_core.spice").read_text()
    text, count = REGULATOR.subn(r"\1 d5_gate \2", text)
    if count == 0:
        raise sim.SimulationError("spice/farvis_core.spice has no m11 unit with its gate on d5")
    text = text.replace(".ends farvis_core", f"vshift d5_gate d5 dc {-shift_mv}m\n.ends farvis_core")
    path = folder / "farvis_core_shifted.spice"
    path.write_text(f"* copy of spice/farvis_core.spice, d5 moved by {shift_mv:g} mV\n" + text)
    return path


def main():
    rows = []
    for shift in SHIFTS_MV:
        folder = sim.ROOT / "build" / "d5_sweep" / f"shift_{shift:+.1f}mv"
        header, vdd = sweep.corner_setup(CORNER, folder)
        cells = {cell: sim.ROOT / "spice" / f"{cell}.spice" for cell in sim.CELLS}
        cells["farvis_core"] = shifted_core(folder, shift)
        netlist = folder / "cells.spice"
        netlist.write_text("".join(f".include {path}\n" for path in cells.values()))

        status, output = crossings.run_command("trim", CORNER, folder, header, netlist, vdd,
                                                 sim.corners()[CORNER][4])
        figures = dict(crossings.FIGURE.findall(output))
        if status != 0 or any(name not in figures for name in FIGURES):
            last = output.strip().splitlines()[-1:] or ["no output"]
            raise sim.SimulationError(f"trim at {shift:+g} mV failed: {last[0]}")

        saves = ["v(alive)", f"v({sweep.MACRO}.d5)", f"v({sweep.MACRO}.a)"]
        control = [f"dc temp {READ_C[0]} {READ_C[1]} {READ_C[1] - READ_C[0]}",
                   "wrdata gap.txt " + " ".join(saves)]
        deck = sweep.macro_deck("farvis d5 against a", header, vdd, sweep.MID, READ_C[0],
                                saves, control, cells)
        (gap,) = sweep.run_decks(folder, [("gap", deck, ["gap.txt"])])[0]
        if gap.shape != (len(READ_C), len(saves)):
            raise sim.SimulationError(f"{folder}: gap table does not have the points asked for")
        sweep.require_alive(gap[:, 0], f"shift {shift:+g} mV")
        rows.append((shift, (gap[:, 1] - gap[:, 2]) * 1e3, figures))

    print(f"corner = {CORNER}")
    print("shift_mv  d5_a_27c_mv  d5_a_125c_mv  vref_tc_ppm  vtemp_err_c  ref_code  tmp_code")
    for shift, gap_mv, figures in rows:
        print(f"{shift:8.1f}  {gap_mv[0]:11.2f}  {gap_mv[1]:12.2f}  "
              f"{float(figures['vref_tc_ppm']):11.2f}  {float(figures['vtemp_err_c']):11.3f}  "
              f"{figures['ref_code']:>8}  {figures['tmp_code']:>8}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError) as error:
        sys.exit(f"d5_sweep: {error}")
