#!/usr/bin/env python3
"""Integration figures of the macro at the specification's corners, on the drawn cells as extracted."""
import argparse
import concurrent.futures
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from analysis import crossings  # noqa: E402
from benches import farvis_sim as sim  # noqa: E402

OUT = sim.ROOT / "build" / "integration"
HERE = pathlib.Path(__file__).resolve().parent
DECKS = ("vtemp_source", "vtemp_kickback", "code_step", "supply_dips")
# the dips run at each corner's own temperature and at both ends of the range
DIP_TEMPS = (-40, 125)
JOBS = 2
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
SOURCE_CODES = (0, 16, 31)
KICK_CODES = (16, 31)
WINDOWS_NS = (100, 300, 1000, 3000, 10000)
DIPS = tuple(f"{low}mv_{ramp}us" for ramp in (1, 1000) for low in (0, 500, 700))
EXPECTED = {
    "vtemp_source": [f"{name}_{code}" for code in SOURCE_CODES for name in ("vtemp_mv", "r_kohm")],
    "vtemp_kickback": [f"{name}_{code}" for code in KICK_CODES for name in
                       ["slope_mv_k"] + [f"err_{unit}_{ns}ns" for ns in WINDOWS_NS for unit in ("mv", "c")]
                       + ["window_01c_us", "chold_100ns_ff"]],
    "code_step": ["slope_mv_k",
                  "vref_step_mv_ref", "vref_settle_up_us_ref", "vref_settle_down_us_ref",
                  "vtemp_kick_mv_ref", "vtemp_kick_c_ref", "vtemp_over_01c_us_ref",
                  "vtemp_step_mv_tmp", "vtemp_settle_up_us_tmp", "vtemp_settle_down_us_tmp",
                  "vref_kick_mv_tmp"],
    "supply_dips": [f"{name}_{dip}" for dip in DIPS for name in
                    ("died", "recovered", "recovery_us", "vref_error_pct", "vdd_in_v")],
}
# a 100 ns window that no hold capacitor down to 0.1 fF meets prints none
WORDS = {"chold_100ns_ff": ("none",)}


def runs(decks, corners):
    """Deck, corner and temperature of every run, in the order of the printout."""
    table = sim.corners()
    jobs = []
    for deck in decks:
        for corner in corners:
            temps = [table[corner][4]]
            if deck == "supply_dips":
                temps += [temp for temp in DIP_TEMPS if temp != temps[0]]
            jobs += [(deck, corner, temp) for temp in temps]
    return jobs


def setup(root, corner, temp, netlists):
    mos, res, cap, vdd, corner_temp = sim.corners()[corner]
    folder = root / (corner if temp == corner_temp else f"{corner}_{temp:g}c")
    header = sim.write_header(folder, mos, res, cap, vdd, temp)
    cells = folder / "cells.spice"
    cells.write_text("".join(f".include {netlists[cell]}\n" for cell in sim.CELLS))
    return folder, header, cells


def run_deck(name, folder, header, cells):
    status, output = crossings.run_deck(name, folder, header, cells, HERE)
    return (output, "") if status else (None, output)


def check(name, output):
    """The deck's figures, and what is missing or not a number."""
    figures = dict(FIGURE.findall(output))
    problems = [f"{key} missing" for key in EXPECTED[name] if key not in figures]
    for key, value in figures.items():
        words = next((words for stem, words in WORDS.items() if key.startswith(stem)), ())
        if value in words:
            continue
        try:
            parsed = float(value)
        except ValueError:
            problems.append(f"{key} = {value} is no number")
            continue
        if not math.isfinite(parsed):
            problems.append(f"{key} = {value} is not finite")
    return figures, problems


def number(figures, key):
    try:
        return float(figures[key])
    except (KeyError, ValueError):
        return math.nan


def summary(results):
    """One line for each deck over all its runs."""
    lines = []
    by_deck = {}
    for (deck, corner, temp), figures in results.items():
        by_deck.setdefault(deck, []).append((corner, temp, figures))
    for deck, rows in by_deck.items():
        if deck == "vtemp_source":
            values = [number(f, f"r_kohm_{code}") for _, _, f in rows for code in SOURCE_CODES]
            lines.append(f"vtemp_source: {min(values):.1f} to {max(values):.1f} kOhm over the codes and corners")
        elif deck == "vtemp_kickback":
            errors = [number(f, f"err_c_100ns_{code}") for _, _, f in rows for code in KICK_CODES]
            windows = [number(f, f"window_01c_us_{code}") for _, _, f in rows for code in KICK_CODES]
            caps = [number(f, f"chold_100ns_ff_{code}") for _, _, f in rows for code in KICK_CODES]
            allowed = "no hold capacitor" if any(math.isnan(cap) for cap in caps) else f"{min(caps):.2f} fF"
            lines.append(f"vtemp_kickback: 0.5 pF in 100 ns reads {min(errors):.1f} to {max(errors):.1f} C low, "
                         f"0.1 C needs a window of {max(windows):.3f} us, a 100 ns window holds {allowed} "
                         f"within 0.1 C")
        elif deck == "code_step":
            settle = [number(f, key) for _, _, f in rows for key in
                      ("vref_settle_up_us_ref", "vref_settle_down_us_ref",
                       "vtemp_settle_up_us_tmp", "vtemp_settle_down_us_tmp")]
            kick = [abs(number(f, "vtemp_kick_c_ref")) for _, _, f in rows]
            over = [number(f, "vtemp_over_01c_us_ref") for _, _, f in rows]
            lines.append(f"code_step: settled to 0.1% within {max(settle):.2f} us, VTEMP moved up to "
                         f"{max(kick):.2f} C for {max(over):.2f} us on a TRIM_REF step")
        elif deck == "supply_dips":
            failed = [f"{corner} {temp:g} C {dip}" for corner, temp, f in rows for dip in DIPS
                      if number(f, f"recovered_{dip}") != 1]
            longest = max(number(f, f"recovery_us_{dip}") for _, _, f in rows for dip in DIPS)
            state = "every dip recovered" if not failed else "no recovery at " + ", ".join(failed)
            lines.append(f"supply_dips: {state}, within {longest:.2f} us of the supply's return")
    return lines


def main():
    parser = argparse.ArgumentParser(description="integration figures at the specification's corners")
    parser.add_argument("corners", nargs="*", help=f"of {' '.join(sim.corners())}, all by default")
    parser.add_argument("--bench", action="append", choices=DECKS,
                        help="only this deck, may be given more than once")
    parser.add_argument("--schematic", action="store_true",
                        help="every cell from its schematic, not the drawn cells as extracted")
    args = parser.parse_args()
    corners = args.corners or list(sim.corners())
    unknown = [name for name in corners if name not in sim.corners()]
    if unknown:
        sys.exit(f"integration: unknown corner {' '.join(unknown)}, known: {' '.join(sim.corners())}")
    decks = [deck for deck in DECKS if deck in (args.bench or DECKS)]

    netlists = sim.cell_netlists(None if args.schematic else OUT / "netlists")
    print("cells: " + ", ".join(f"{cell} {'schematic' if path.parent.name == 'spice' else 'extracted'}"
                                for cell, path in netlists.items()), flush=True)
    root = OUT / ("schematic" if args.schematic else "extracted")
    jobs = runs(decks, corners)
    folders = {(corner, temp): setup(root, corner, temp, netlists) for _, corner, temp in jobs}

    def one(job):
        deck, corner, temp = job
        return run_deck(deck, *folders[(corner, temp)])

    failed = False
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        for job, (error, output) in zip(jobs, pool.map(one, jobs)):
            deck, corner, temp = job
            label = f"{deck} {corner} {temp:g} C"
            if error:
                failed = True
                print(f"{label}: failed, {error}", flush=True)
                continue
            figures, problems = check(deck, output)
            results[job] = figures
            (folders[(corner, temp)][0] / deck / "figures.txt").write_text(
                "".join(f"{key} = {value}\n" for key, value in figures.items()))
            if problems:
                failed = True
                print(f"{label}: failed, " + ", ".join(problems), flush=True)
            print(f"{label}: " + ", ".join(f"{key}={value}" for key, value in figures.items()), flush=True)
    if not failed:
        for line in summary(results):
            print(line)
    if failed:
        sys.exit("integration: a run failed or a figure is missing")
    # a macro that stays down after a dip is a failed part, not only a figure
    stuck = [f"{corner} {temp:g} C {dip}" for (deck, corner, temp), figures in results.items()
             if deck == "supply_dips" for dip in DIPS if number(figures, f"recovered_{dip}") != 1]
    if stuck:
        sys.exit("integration: no recovery after " + ", ".join(stuck))


if __name__ == "__main__":
    try:
        main()
    except sim.SimulationError as error:
        sys.exit(f"integration: {error}")
