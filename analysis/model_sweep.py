#!/usr/bin/env python3
"""Every code of the fitted model, both codes equal, at each corner from -40 to 125 C."""
import argparse
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import farvis_sim as sim  # noqa: E402
from benches import model_bench  # noqa: E402
from trim import measure  # noqa: E402
from views import model_cards  # noqa: E402

OUT = sim.ROOT / "build" / "model_sweep"
FIT = OUT / "fit"
CODES = range(32)


def sweep_corner(name, vdd, temp):
    card = model_cards.fitted_card(FIT, name)
    folder = OUT / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    temps = sim.sweep_temperatures()
    vref, vtemp = [], []
    for code in CODES:
        sweep, _ = model_bench.run_model(folder, card, vdd, temp, code, code)
        if not np.allclose(sweep[:, 0], temps):
            raise sim.SimulationError(f"{name} code {code}: sweep temperatures are not the ones asked for")
        vref.append(sweep[:, 1])
        vtemp.append(sweep[:, 2])
    return temps, np.array(vref), np.array(vtemp)


def slope_uv_per_k(temps, volts):
    return np.polyfit(temps, volts, 1)[0] * 1e6


def main():
    parser = argparse.ArgumentParser(description="every code of the fitted model at the three corners")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="cores of the fitting run")
    parser.add_argument("--schematic", action="store_true", help="fit on the schematic core")
    args = parser.parse_args()
    fit_run = model_cards.fit_command(FIT, args.jobs) + (["--schematic"] if args.schematic else [])

    model_bench.check_osdi()
    result = subprocess.run(fit_run, cwd=sim.ROOT, capture_output=True, text=True)
    print(result.stdout, end="")
    if result.returncode != 0:
        sys.exit(f"model-sweep: the fitting run failed\n{result.stderr}")

    rows = ["corner,code,vref_27c_mv,vref_slope_uv_k,vref_box_ppm,vref_step_uv_k,vref_step_ppm,"
            "vtemp_27c_mv,vtemp_slope_uv_k,vtemp_step_uv_k,vtemp_step_pct"]
    for name, (_, _, _, vdd, temp) in sim.corners().items():
        temps, vref, vtemp = sweep_corner(name, vdd, temp)
        at27 = np.argmin(np.abs(temps - 27))
        ref_slopes = np.array([slope_uv_per_k(temps, row) for row in vref])
        tmp_slopes = np.array([slope_uv_per_k(temps, row) for row in vtemp])
        box = np.array([measure.box_tc_ppm(temps, row) for row in vref])
        for code in CODES:
            last = code == CODES[-1]
            ref_step = np.nan if last else ref_slopes[code + 1] - ref_slopes[code]
            tmp_step = np.nan if last else tmp_slopes[code + 1] - tmp_slopes[code]
            rows.append(f"{name},{code},{vref[code, at27] * 1e3:.3f},{ref_slopes[code]:.3f},"
                        f"{box[code]:.2f},{ref_step:.3f},{ref_step / vref[code].mean():.2f},"
                        f"{vtemp[code, at27] * 1e3:.3f},{tmp_slopes[code]:.3f},{tmp_step:.4f},"
                        f"{100 * tmp_step / tmp_slopes[code]:.3f}")
        ref_steps = np.diff(ref_slopes)
        tmp_share = 100 * np.diff(tmp_slopes) / tmp_slopes[:-1]
        best = int(np.argmin(box))
        print(f"{name}: vref step {ref_steps.min():.2f} to {ref_steps.max():.2f} uV/K "
              f"({np.min(ref_steps / vref[:-1].mean(axis=1)):.1f} to "
              f"{np.max(ref_steps / vref[:-1].mean(axis=1)):.1f} ppm/C), best code {best} at "
              f"{box[best]:.1f} ppm/C; vtemp step {tmp_share.min():.2f} to {tmp_share.max():.2f}% "
              f"of its slope")
    (OUT / "model_sweep.csv").write_text("\n".join(rows) + "\n")
    print(f"table: {OUT / 'model_sweep.csv'}, figures of the model fitted by {' '.join(fit_run)}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, model_cards.CardError, ValueError) as error:
        sys.exit(f"model-sweep: {error}")
