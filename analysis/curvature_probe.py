#!/usr/bin/env python3
"""Curvature of the core's taps with ideal mirrors around the real M1, M2 and strings, outside signoff and CI."""
import argparse
import concurrent.futures
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import farvis_sim as sim  # noqa: E402
from trim import measure  # noqa: E402

# process and passives, all at the sweep's own temperatures
CORNERS = {
    "tt": ("mos_tt", "res_typ"),
    "ss_wcs": ("mos_ss", "res_wcs"),
    "ff_bcs": ("mos_ff", "res_bcs"),
    "ss_bcs": ("mos_ss", "res_bcs"),
    "ff_wcs": ("mos_ff", "res_wcs"),
}
UNIT = "w=2u l=11u"
HIGH_OHM_PER_SQUARE = 1360.0

# name: m1 and m2 units (w, l in um, count), m2 current in units of I1, r1 units, share of r1 in
# rhigh, fixed rhigh above b in ohm, string units above it
CANDIDATES = {
    "today": dict(w=2.0, l=2.0, count=2, density=2, r1=17),
    "rhigh_in_r1_25": dict(w=2.0, l=2.0, count=2, density=2, r1=17, r1_high=0.25),
    "density_3": dict(w=2.0, l=2.0, count=2, density=3, r1=17),
    "density_4_r1_35": dict(w=2.0, l=2.0, count=2, density=4, r1=35),
    "wl_1.5": dict(w=3.0, l=2.0, count=2, density=2, r1=17),
    "wl_2": dict(w=4.0, l=2.0, count=2, density=2, r1=17),
    "wl_1.5_rhigh_85k": dict(w=3.0, l=2.0, count=2, density=2, r1=17, high=85e3),
    "l_1.5_density_4_rhigh_115k": dict(w=2.25, l=1.5, count=2, density=4, r1=46, high=115e3),
}
STRING_UNITS = 110


NODESETS = ((0.28, 0.32), (0.22, 0.3), (0.3, 0.37))


def deck(corner, nodeset, w, l, count, density, r1, r1_high=0.0, high=0.0):
    mos, res = CORNERS[corner]
    lines = [f"curvature probe, {corner}"]
    junction = f"ad={0.34 * w:.4g}p as={0.34 * w:.4g}p pd={2 * w + 0.68:.4g}u ps={2 * w + 0.68:.4g}u"
    device = f"sg13_lv_nmos w={w}u l={l}u {junction}"
    lines += ["vsense a a1 0"]
    lines += [f"xm1_{k} a1 a 0 0 {device}" for k in range(count)]
    lines += [f"xm2_{k} b b 0 0 {device}" for k in range(count)]

    # r1 from b to a, its top share in rhigh of the same ohms at 27 C
    high_units = round(r1 * r1_high)
    nodes = ["a"] + [f"r{k}" for k in range(1, r1)] + ["b"]
    for k in range(r1):
        if k >= r1 - high_units:
            lines.append(f"xr1_{k} {nodes[k + 1]} {nodes[k]} 0 rhigh w=2u l={1.46e3 / HIGH_OHM_PER_SQUARE * 1.96:.4g}u")
        else:
            lines.append(f"xr1_{k} {nodes[k + 1]} {nodes[k]} 0 rppd {UNIT}")

    # fixed rhigh above b, then the rppd string with a tap every unit
    base = "b"
    if high:
        base = "h"
        lines.append(f"xhigh h b 0 rhigh w=2u l={high / HIGH_OHM_PER_SQUARE * 1.96:.4g}u")
    previous = base
    for k in range(STRING_UNITS):
        lines.append(f"xs{k} t{k + 1} {previous} 0 rppd {UNIT}")
        previous = f"t{k + 1}"

    # ideal mirror: density times I1 into m2, I1 down the string and r1 into m1
    lines += [f"f4 0 b vsense {density}", f"f6 0 t{STRING_UNITS} vsense 1",
              f".nodeset v(a)={nodeset[0]} v(b)={nodeset[1]}"]
    saves = " ".join(["v(b)", f"v({base})"] + [f"v(t{k + 1})" for k in range(STRING_UNITS)])
    start, stop, step = sim.SWEEP_C
    lines += [".control", "set num_threads=1", "set wr_singlescale",
              f"dc temp {stop} {start} {-step}", f"wrdata taps.txt {saves}", ".endc", ".end"]
    return mos, res, "\n".join(lines) + "\n"


def run(name, corner, parameters):
    """Tap voltages against temperature, from the first nodeset that finds the running core."""
    folder = sim.ROOT / "build" / "curvature_probe" / name / corner
    temps = sim.sweep_temperatures()
    for nodeset in NODESETS:
        mos, res, body = deck(corner, nodeset, **parameters)
        header = sim.write_header(folder, mos, res, "cap_typ", 1.2)
        title, rest = body.split("\n", 1)
        sim.run_ngspice(folder, "run", f"{title}\n.include {header}\n{rest}")
        table = sim.read_table(folder / "run" / "taps.txt", STRING_UNITS + 2)[::-1]
        if not np.allclose(table[:, 0], temps):
            raise sim.SimulationError(f"{folder}: sweep temperatures are not the ones asked for")
        # the ideal mirror has no start-up, so the zero-current state is a solution too
        if np.all(table[:, 1] > 0.1):
            return temps, table[:, 2:].T
    raise sim.SimulationError(f"{folder}: every nodeset left the core in its zero-current state")


def best_taps(temps, taps):
    """Box coefficient of the best whole tap and of the best point between taps, with its place."""
    whole = [measure.box_tc_ppm(temps, tap) for tap in taps]
    between = (min(whole), int(np.argmin(whole)))
    for k in range(len(taps) - 1):
        for weight in np.linspace(0.05, 0.95, 19):
            value = measure.box_tc_ppm(temps, (1 - weight) * taps[k] + weight * taps[k + 1])
            if value < between[0]:
                between = (value, k + weight)
    return min(whole), between


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("names", nargs="*", default=list(CANDIDATES))
    parser.add_argument("-j", "--jobs", type=int, default=8)
    args = parser.parse_args()
    unknown = [name for name in args.names if name not in CANDIDATES]
    if unknown:
        sys.exit(f"curvature_probe: unknown candidate {' '.join(unknown)}")

    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for name in args.names:
            for corner in CORNERS:
                jobs[(name, corner)] = pool.submit(run, name, corner, CANDIDATES[name])
        results = {key: job.result() for key, job in jobs.items()}

    print("candidate                   corner  whole_tap_ppm  between_taps_ppm  best_tap_above_base  tap_27c_mv")
    for name in args.names:
        for corner in CORNERS:
            temps, taps = results[(name, corner)]
            whole, (between, place) = best_taps(temps, taps)
            at27 = np.interp(27.0, temps, taps[int(round(place))]) * 1e3
            print(f"{name:26}  {corner:6}  {whole:13.1f}  {between:16.1f}  {place:19.2f}  {at27:10.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError) as error:
        sys.exit(f"curvature_probe: {error}")
