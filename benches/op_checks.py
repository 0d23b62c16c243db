#!/usr/bin/env python3
"""Operating-point checks of the start-up leakage and the buffer headroom at one corner."""
import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import core_sweep as sweep  # noqa: E402
from benches import farvis_sim as sim  # noqa: E402

LEAK_C = 125.0
HEADROOM_C = -40.0
VREF_SHIFT_MAX = 0.3e-3
HEADROOM_MIN = 0.05
HEADROOM_CODES = (0, 16, 31)
KICK_DRAIN = "xmkick1 pbias kick kick_mid vss"
BUFFER_DEVICES = ("xbuffer.xmt", "xbuffer.xm1a", "xbuffer.xm2a")
ACCURATE = "option gmin=1e-15 abstol=1e-15 vntol=1e-9 reltol=1e-6"


def lifted_startup(folder):
    # the copy only lifts the drain of xmkick1 off pbias onto its own node, to measure its leakage
    text = (sim.ROOT / "spice" / "farvis_startup.spice").read_text()
    if text.count(KICK_DRAIN) != 1:
        raise sim.SimulationError(f"spice/farvis_startup.spice has no single '{KICK_DRAIN}' line")
    path = folder / "farvis_startup_lifted.spice"
    path.write_text("* copy of spice/farvis_startup.spice, xmkick1 drain lifted off pbias\n"
                    + text.replace(KICK_DRAIN, "xmkick1 kick_lifted kick kick_mid vss"))
    return path


def leak_deck(header, vdd, cells):
    saves = ["v(vref)", "v(alive)", f"v({sweep.MACRO}.b)",
             sweep.device_value("xstartup.xmkick1", "ide"),
             sweep.device_value("xstartup.xmkick2", "ise")]
    control = [ACCURATE, "op", "wrdata leak.txt " + " ".join(saves)]
    return sweep.macro_deck("farvis start-up leakage", header, vdd, sweep.MID, LEAK_C,
                            saves, control, cells)


def headroom_deck(header, vdd):
    saves = ["v(vref)", "v(alive)"]
    for instance in BUFFER_DEVICES:
        saves += [sweep.device_value(instance, "vds", "pmos"),
                  sweep.device_value(instance, "vdss", "pmos")]
    control = []
    for code in HEADROOM_CODES:
        control += [f"alterparam code_ref={code}", "reset", "op",
                    "wrdata headroom.txt " + " ".join(saves), "set appendwrite"]
    return sweep.macro_deck("farvis buffer headroom", header, vdd, HEADROOM_CODES[0], HEADROOM_C,
                            saves, control)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", nargs="?", default="tt", choices=sorted(sweep.CORNERS))
    corner = parser.parse_args().corner
    folder = sim.ROOT / "build" / "op_checks" / corner
    header, vdd = sweep.corner_setup(corner, folder)
    cells = {cell: sim.ROOT / "spice" / f"{cell}.spice" for cell in sweep.CELLS}
    lifted_cells = dict(cells, farvis_startup=lifted_startup(folder))

    decks = [("leak_wired", leak_deck(header, vdd, cells), ["leak.txt"]),
             ("leak_lifted", leak_deck(header, vdd, lifted_cells), ["leak.txt"]),
             ("headroom", headroom_deck(header, vdd), ["headroom.txt"])]
    (wired,), (lifted,), (headroom,) = sweep.run_decks(folder, decks)
    if wired.shape != (1, 5) or lifted.shape != (1, 5) or headroom.shape != (len(HEADROOM_CODES), 8):
        raise sim.SimulationError(f"{folder}: tables do not have the points and columns asked for")
    sweep.require_alive(wired[:, 1], f"{corner} leakage, wired")
    sweep.require_alive(lifted[:, 1], f"{corner} leakage, lifted")
    sweep.require_alive(headroom[:, 1], f"{corner} headroom")

    # start-up leakage
    wired, lifted = wired[0], lifted[0]
    vref_shift = lifted[0] - wired[0]
    leak_pass = abs(vref_shift) < VREF_SHIFT_MAX
    print(f"corner = {corner}")
    print(f"vdd_v = {vdd}")
    print(f"leak_temp_c = {LEAK_C:.0f}")
    print(f"kick_leak_from_pbias_pa = {wired[3] * 1e12:.3f}")
    print(f"kick_current_into_b_pa = {-wired[4] * 1e12:.3f}")
    print(f"kick_lifted_b_shift_uv = {(lifted[2] - wired[2]) * 1e6:.3f}")
    print(f"kick_lifted_vref_shift_uv = {vref_shift * 1e6:.3f}")
    print(f"kick_lifted_vref_shift_limit_uv = {VREF_SHIFT_MAX * 1e6:.0f}")
    print(f"startup_leak = {'pass' if leak_pass else 'fail'}")

    # buffer headroom
    margins = headroom[:, 2::2] - headroom[:, 3::2]
    headroom_pass = bool(np.all(margins >= HEADROOM_MIN))
    print(f"headroom_temp_c = {HEADROOM_C:.0f}")
    print(f"headroom_min_mv = {margins.min() * 1e3:.1f}")
    print(f"headroom_limit_mv = {HEADROOM_MIN * 1e3:.0f}")
    print(f"buffer_headroom = {'pass' if headroom_pass else 'fail'}")
    print()
    print("kick drain  b_v        vref_v     into_b_pa")
    for name, row in (("pbias", wired), ("lifted", lifted)):
        print(f"{name:10}  {row[2]:.7f}  {row[0]:.7f}  {-row[4] * 1e12:9.3f}")
    print()
    print("vds - vdsat in mV")
    print("code  vref_v    " + "  ".join(f"{name.split('.')[1]:>6}" for name in BUFFER_DEVICES))
    for code, row, margin in zip(HEADROOM_CODES, headroom, margins):
        print(f"{code:4}  {row[0]:.6f}  " + "  ".join(f"{value * 1e3:6.1f}" for value in margin))

    if not (leak_pass and headroom_pass):
        sys.exit("op_checks: fail")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError) as error:
        sys.exit(f"op_checks: {error}")
