#!/usr/bin/env python3
"""Mismatch of one device group at a time, trimmed by the trim bench at tt, outside signoff and CI."""
import argparse
import concurrent.futures
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from analysis import crossings  # noqa: E402
from benches import farvis_sim as sim  # noqa: E402

# cell and instance pattern of each group; every device outside the group gets mm_ok=0
GROUPS = {
    "m1_m2": {"farvis_core": r"xm[12][a-z]+"},
    "m5_m11": {"farvis_core": r"xm(5|11)[a-z]+"},
    "mirror_pmos": {"farvis_mirror": r"xm(3|4|6|7|8|10)[a-z]*"},
    "vref_string": {"farvis_core": r"xr(s|h)\d+"},
    "rt": {"farvis_core": r"xrt\d+"},
    "buffer_pair": {"farvis_buffer": r"xm[12][a-h]"},
    "follower_pair": {"farvis_buffer": r"xf[12][a-d]"},
    "divider": {"farvis_buffer": r"xd\d+"},
    "all": {cell: r"x\S+" for cell in sim.CELLS},
}
DEVICE = re.compile(r"^(x\S+)\s.*\b(sg13_lv_nmos|sg13_lv_pmos|rppd|rhigh|cap_cmim)\b", re.I)
FIGURES = ("vref_untrimmed_mv", "vref_tc_untrimmed_ppm", "vref_tc_ppm", "vtemp_err_c", "ref_code")
CORNER = ("mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch", 1.2, 27)


def masked_cell(cell, patterns, folder):
    """Copy of one cell netlist with mismatch off on every device that its group leaves out."""
    pattern = patterns.get(cell)
    lines, kept = [], 0
    for line in (sim.ROOT / "spice" / f"{cell}.spice").read_text().splitlines():
        match = DEVICE.match(line)
        if match:
            if pattern and re.fullmatch(pattern, match.group(1), re.I):
                kept += 1
            else:
                line += " mm_ok=0"
        lines.append(line)
    path = folder / f"{cell}.spice"
    path.write_text(f"* copy of spice/{cell}.spice, mismatch off outside the group\n"
                    + "\n".join(lines) + "\n")
    return path, kept


def setup(group, folder):
    folder.mkdir(parents=True, exist_ok=True)
    kept = 0
    paths = []
    for cell in sim.CELLS:
        path, count = masked_cell(cell, GROUPS[group], folder)
        paths.append(path)
        kept += count
    if kept == 0:
        raise sim.SimulationError(f"group {group} matches no device")
    cells = folder / "cells.spice"
    cells.write_text("".join(f".include {path}\n" for path in paths))
    return cells, kept


def run_sample(group, cells, folder, seed):
    mos, res, cap, vdd, temp = CORNER
    work = folder / f"sample_{seed}"
    header = sim.write_header(work, mos, res, cap, vdd, temp, seed)
    status, output = crossings.run_command("trim", f"tt_sample_{seed}", work, header, cells, vdd, temp)
    figures = {key: float(value) for key, value in crossings.FIGURE.findall(output)}
    if status != 0 or any(name not in figures for name in FIGURES):
        last = output.strip().splitlines()[-1:] or ["no output"]
        raise sim.SimulationError(f"{group} sample {seed}: {last[0]}")
    return figures


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("groups", nargs="*", default=list(GROUPS))
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("-j", "--jobs", type=int, default=8)
    args = parser.parse_args()
    unknown = [group for group in args.groups if group not in GROUPS]
    if unknown or args.samples < 2:
        sys.exit(f"mismatch_breakdown: unknown group {' '.join(unknown)} or fewer than 2 samples")

    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for group in args.groups:
            folder = sim.ROOT / "build" / "breakdown" / group
            cells, kept = setup(group, folder)
            print(f"{group}: {kept} devices with mismatch")
            for seed in range(1, args.samples + 1):
                jobs[(group, seed)] = pool.submit(run_sample, group, cells, folder, seed)
        results = {key: job.result() for key, job in jobs.items()}

    print()
    print("group         vref_sigma_mv  tc_untrimmed_3sigma_ppm  tc_trimmed_max_ppm  "
          "vtemp_err_max_c  ref_code_range")
    for group in args.groups:
        runs = [results[(group, seed)] for seed in range(1, args.samples + 1)]
        vref = sigma([run["vref_untrimmed_mv"] for run in runs])
        tc = 3 * sigma([run["vref_tc_untrimmed_ppm"] for run in runs])
        trimmed = max(run["vref_tc_ppm"] for run in runs)
        vtemp = max(run["vtemp_err_c"] for run in runs)
        codes = [int(run["ref_code"]) for run in runs]
        print(f"{group:12}  {vref:13.2f}  {tc:23.1f}  {trimmed:18.1f}  {vtemp:15.2f}  "
              f"{min(codes)}..{max(codes)}")


if __name__ == "__main__":
    try:
        main()
    except sim.SimulationError as error:
        sys.exit(f"mismatch_breakdown: {error}")
