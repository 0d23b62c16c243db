#!/usr/bin/env python3
"""Trim on the kit's statistical resistor sheets, which draw rhigh and rppd apart, outside signoff and CI."""
import argparse
import concurrent.futures
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from analysis import crossings  # noqa: E402
from benches import farvis_sim as sim  # noqa: E402

# process, supply and temperature of the specification's corners, with typical capacitors
POINTS = {
    "tt": ("mos_tt", 1.2, 27.0),
    "ss_cold": ("mos_ss", 1.08, -40.0),
    "ff_hot": ("mos_ff", 1.32, 125.0),
}
CLAMPED = re.compile(r"code out of range|code margin \d+ is under")


def run(point, seed):
    mos, vdd, temp = POINTS[point]
    folder = sim.ROOT / "build" / "resistor_spread" / point / f"seed_{seed}"
    header = sim.write_header(folder, mos, "res_typ_stat", "cap_typ", vdd, temp, seed)
    cells = folder / "cells.spice"
    cells.write_text("".join(f".include {sim.ROOT}/spice/{cell}.spice\n" for cell in sim.CELLS))
    status, output = crossings.run_command("trim", f"{point}_{seed}", folder, header, cells, vdd, temp)
    figures = {key: float(value) for key, value in crossings.FIGURE.findall(output)}
    if status == 0 and "vref_tc_ppm" in figures:
        return figures, None
    last = output.strip().splitlines()[-1:] or ["no output"]
    # a clamped code or a short margin is the figure this run looks for, anything else a failure
    if CLAMPED.search(last[0]) and "best_ref_code" in figures:
        return figures, last[0]
    raise sim.SimulationError(f"{point} seed {seed}: {last[0]}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("points", nargs="*", default=list(POINTS))
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("-j", "--jobs", type=int, default=8)
    args = parser.parse_args()
    unknown = [point for point in args.points if point not in POINTS]
    if unknown or args.samples < 1:
        sys.exit(f"resistor_spread: unknown point {' '.join(unknown)} or no samples")

    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        jobs = {(point, seed): pool.submit(run, point, seed)
                for point in args.points for seed in range(1, args.samples + 1)}
        results = {key: job.result() for key, job in jobs.items()}

    print("point     samples  out_of_margin  best_code_range  trimmed_tc_max_ppm  vtemp_err_max_c")
    for point in args.points:
        runs = [results[(point, seed)] for seed in range(1, args.samples + 1)]
        trimmed = [figures for figures, reason in runs if reason is None]
        best = [int(figures["best_ref_code"]) for figures, _ in runs]
        tc = max((figures["vref_tc_ppm"] for figures in trimmed), default=float("nan"))
        vtemp = max((figures["vtemp_err_c"] for figures in trimmed), default=float("nan"))
        print(f"{point:8}  {len(runs):7}  {len(runs) - len(trimmed):13}  {min(best):6}..{max(best):<7}  "
              f"{tc:18.1f}  {vtemp:15.2f}")
        for seed, (figures, reason) in enumerate(runs, start=1):
            if reason:
                print(f"  seed {seed}: {reason}")
    codes = np.array([int(figures["best_ref_code"]) for figures, _ in results.values()])
    print(f"best codes under 3 or over 28: {int(np.sum((codes < 3) | (codes > 28)))} of {codes.size}")


if __name__ == "__main__":
    try:
        main()
    except sim.SimulationError as error:
        sys.exit(f"resistor_spread: {error}")
