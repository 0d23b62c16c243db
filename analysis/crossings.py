#!/usr/bin/env python3
"""Runs every bench once at the corner crossings, outside signoff and CI, on the drawn cells as extracted."""
import argparse
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import farvis_sim as sim  # noqa: E402

COMMANDS = ("trim", "model")
DECKS = ("line", "psrr", "buffer_ac", "follower_ac", "startup", "idd")

# process, resistors, capacitors, supply, temperature
CROSSINGS = {
    "ss_bcs_cold": ("mos_ss", "res_bcs", "cap_bcs", 1.08, -40),
    "ff_wcs_hot": ("mos_ff", "res_wcs", "cap_wcs", 1.32, 125),
    "ff_low_hot": ("mos_ff", "res_bcs", "cap_bcs", 1.08, 125),
    "ff_wcs_cold": ("mos_ff", "res_wcs", "cap_wcs", 1.08, -40),
    "sf_typ": ("mos_sf", "res_typ", "cap_typ", 1.2, 27),
    "fs_typ": ("mos_fs", "res_typ", "cap_typ", 1.2, 27),
}
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def setup(name, folder, netlists=None):
    mos, res, cap, vdd, temp = CROSSINGS[name]
    header = sim.write_header(folder, mos, res, cap, vdd, temp)
    netlists = netlists or sim.cell_netlists()
    cells = folder / "cells.spice"
    cells.write_text("".join(f".include {netlists[cell]}\n" for cell in sim.CELLS))
    return header, cells, vdd, temp


def run_command(bench, name, folder, header, cells, vdd, temp):
    """A command bench with the environment that signoff would give it."""
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells),
               SIGNOFF_DIR=str(folder / bench), SIGNOFF_VDD=str(vdd), SIGNOFF_CORNER=name,
               SIGNOFF_TEMP=str(temp))
    (folder / bench).mkdir(exist_ok=True)
    try:
        result = subprocess.run([sys.executable, str(sim.ROOT / "benches" / f"{bench}_bench.py")],
                                env=env, capture_output=True, text=True, timeout=1800)
    except subprocess.TimeoutExpired:
        return 1, f"{bench} timed out"
    return result.returncode, result.stdout + result.stderr


def run_deck(name, folder, header, cells, decks=sim.ROOT / "benches"):
    text = (decks / f"{name}.sp").read_text().replace("$ROOT", str(sim.ROOT))
    title, rest = text.split("\n", 1)
    deck = f"{title}\n.include {header}\n.include {cells}\n{rest}"
    try:
        return 0, sim.run_ngspice(folder, name, deck)
    except sim.SimulationError as error:
        return 1, str(error)
    except subprocess.TimeoutExpired:
        return 1, f"ngspice did not finish in {folder / name}"


def main():
    parser = argparse.ArgumentParser(description="every bench at the corner crossings")
    parser.add_argument("crossings", nargs="*", help=f"of {' '.join(CROSSINGS)}, all by default")
    parser.add_argument("--bench", action="append", choices=COMMANDS + DECKS,
                        help="only this bench, may be given more than once")
    parser.add_argument("--schematic", action="store_true",
                        help="every cell from its schematic, not the drawn cells as extracted")
    args = parser.parse_args()
    names = args.crossings or list(CROSSINGS)
    unknown = [name for name in names if name not in CROSSINGS]
    if unknown:
        sys.exit(f"crossings: unknown crossing {' '.join(unknown)}, known: {' '.join(CROSSINGS)}")
    benches = args.bench or COMMANDS + DECKS
    failed = False
    netlists = sim.cell_netlists(None if args.schematic else sim.ROOT / "build" / "crossings" / "extracted")
    print("cells: " + ", ".join(f"{cell} {'schematic' if path.parent.name == 'spice' else 'extracted'}"
                                for cell, path in netlists.items()), flush=True)
    for name in names:
        folder = sim.ROOT / "build" / "crossings" / name
        header, cells, vdd, temp = setup(name, folder, netlists)
        print(f"[{name}]", flush=True)
        runs = []
        for bench in benches:
            if bench in COMMANDS:
                runs.append((bench,) + run_command(bench, name, folder, header, cells, vdd, temp))
            else:
                runs.append((bench,) + run_deck(bench, folder, header, cells))
        for bench, status, output in runs:
            figures = dict(FIGURE.findall(output))
            if status != 0 or not figures:
                failed = True
                last = output.strip().splitlines()[-1:] or ["no output"]
                print(f"  {bench}: failed, {last[0]}")
                continue
            print(f"  {bench}: " + ", ".join(f"{key}={value}" for key, value in figures.items()))
    if failed:
        sys.exit("crossings: a bench failed")


if __name__ == "__main__":
    try:
        main()
    except sim.SimulationError as error:
        sys.exit(f"crossings: {error}")
