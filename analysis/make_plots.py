#!/usr/bin/env python3
"""Datasheet plots from the corner runs, the mismatch run and the layout."""
import csv
import pathlib
import re
import shutil
import subprocess
import sys
import time

import matplotlib
import numpy as np
from PIL import Image

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import farvis_sim as sim  # noqa: E402

PLOTS = ROOT / "doc" / "plots"
CORNERS = ("tt", "slow_cold", "fast_hot")
CORNER_RUN = ROOT / "build" / "plots" / "corners"
MISMATCH_RUN = ROOT / "build" / "mismatch"
# each row at its own corners, which are the three of CORNERS for these benches, because --corner
# would also judge the rows held at tt alone at the other two
SIMULATION = ["signoff", "sim", "signoff/farvis.toml", "trim", "psrr", "buffer_ac", "follower_ac", "startup",
              "--samples", "0", "-j", "3", "--out", str(CORNER_RUN.relative_to(ROOT))]
# the core keeps its old picture's name, the other cells are named after their block
LAYOUTS = {f"layout/farvis_{cell}.py": f"doc/plots/{'layout' if cell == 'core' else 'layout_' + cell}.png"
           for cell in ("core", "mirror", "buffer", "startup", "tapsel")}
LAYOUTS["layout/farvis.py"] = "doc/plots/layout_macro.png"


class PlotError(RuntimeError):
    pass


def run(command):
    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise PlotError(f"{command[0]}: {error}") from None
    print(result.stdout + result.stderr, end="")
    print(f"ran {' '.join(command)} in {time.monotonic() - start:.0f} s")
    if result.returncode != 0:
        raise PlotError(f"{command[0]} {command[1]} exited with {result.returncode}")
    return result.stdout


def printed(output, where, name):
    match = re.search(rf"^{re.escape(where)}: (?:.*, )?{name}=([^,\s]+)", output, re.M)
    if not match:
        raise PlotError(f"signoff printed no {name} for {where}")
    return match.group(1)


def folder(*parts):
    path = CORNER_RUN.joinpath("spec", *parts)
    if not path.is_dir():
        raise PlotError(f"no run folder {path}")
    return path


def table(path, columns):
    try:
        data = sim.read_table(path, columns - 1)
    except sim.SimulationError as error:
        raise PlotError(str(error)) from None
    if data.shape[0] < 2:
        raise PlotError(f"{path}: fewer than two rows")
    return data


def save(figure, name, sources):
    path = PLOTS / name
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path, [str(source.relative_to(ROOT)) if isinstance(source, pathlib.Path) else source
                  for source in sources]


def axes(xlabel, ylabel):
    figure, ax = plt.subplots(figsize=(6, 4), layout="constrained")
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.grid(True, alpha=0.3)
    return figure, ax


def plot_vref(output):
    figure, ax = axes("Temperature (C)", "VREF (mV)")
    sources = []
    for corner in CORNERS:
        source = folder("trim", corner, "trimmed") / "sweep.txt"
        data = table(source, 4)
        box = printed(output, f"trim {corner}", "vref_tc_ppm")
        ax.plot(data[:, 0], data[:, 1] * 1e3, label=f"{corner}, {float(box):.1f} ppm/C")
        sources.append(source)
    figure.legend(loc="outside upper center", ncols=3, fontsize="small")
    return save(figure, "vref_temperature.png", sources)


def plot_readout(output):
    figure, ax = axes("Temperature (C)", "VTEMP readout error (C)")
    sources = []
    for corner in CORNERS:
        source = folder("trim", corner) / "readout.txt"
        data = table(source, 2)
        worst = printed(output, f"trim {corner}", "vtemp_err_c")
        ax.plot(data[:, 0], data[:, 1] - data[:, 0], label=f"{corner}, at most {float(worst):.2f} C")
        sources.append(source)
    ax.legend()
    return save(figure, "vtemp_error.png", sources)


def mismatch_codes(expected):
    values = MISMATCH_RUN / "spec" / "values.csv"
    if not values.is_file():
        raise PlotError(f"no mismatch run at {MISMATCH_RUN}, run make mismatch")
    with values.open(newline="") as handle:
        samples = {row["where"].replace(" sample ", "_sample_")
                   for row in csv.DictReader(handle) if " sample " in (row.get("where") or "")}
    samples = sorted(samples, key=lambda name: int(name.rsplit("_", 1)[1]))
    if len(samples) != expected:
        raise PlotError(f"{values}: {len(samples)} samples, expected {expected}")
    codes = []
    for sample in samples:
        log = MISMATCH_RUN / "spec" / "trim" / sample / "command.log"
        if not log.is_file():
            raise PlotError(f"no log {log}")
        text = log.read_text()
        found = [re.search(rf"^{name} = (\d+)$", text, re.M) for name in ("ref_code", "tmp_code")]
        if not all(found):
            raise PlotError(f"{log}: no ref_code or tmp_code")
        codes.append([int(match.group(1)) for match in found])
    return np.array(codes), samples


def plot_codes(codes, samples):
    figure, panels = plt.subplots(1, 2, figsize=(6, 4), sharey=True, layout="constrained")
    for panel, column, label in zip(panels, codes.T, ("VREF code", "VTEMP code")):
        values, counts = np.unique(column, return_counts=True)
        panel.bar(values, counts, width=0.8)
        panel.set_xlabel(label)
        panel.set_xticks(range(values.min(), values.max() + 1))
        panel.grid(True, axis="y", alpha=0.3)
    panels[0].set_ylabel(f"Parts of {len(samples)}")
    run_name = f"{MISMATCH_RUN.relative_to(ROOT)} (make mismatch, {samples[0]} to {samples[-1]})"
    return save(figure, "trim_codes.png", [run_name])


def plot_psrr():
    figure, ax = axes("Frequency (Hz)", "Supply rejection (dB)")
    sources = []
    for corner in CORNERS:
        source = folder("psrr", corner) / "psrr.txt"
        data = table(source, 2)
        ax.semilogx(data[:, 0], data[:, 1], label=corner)
        sources.append(source)
    ax.legend()
    return save(figure, "psrr.png", sources)


def plot_loop_gain(sources, follower_sources):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 4), sharex=True, layout="constrained")
    for corner, source, follower, color in zip(CORNERS, sources, follower_sources, ("C0", "C1", "C2")):
        data = table(source, 3)
        gain.semilogx(data[:, 0], data[:, 1], color=color, label=f"buffer, {corner}")
        phase.semilogx(data[:, 0], data[:, 2], color=color)
        data = table(follower, 3)
        gain.semilogx(data[:, 0], data[:, 1], "--", color=color, label=f"follower, {corner}")
        phase.semilogx(data[:, 0], data[:, 2], "--", color=color)
    gain.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    for ax in (gain, phase):
        ax.grid(True, alpha=0.3)
    gain.legend(fontsize="small", ncol=2)
    return save(figure, "loop_gain.png", sources + follower_sources)


def plot_startup():
    figure, ax = axes("Time (us)", "Voltage (V)")
    sources = []
    for temp in (-40, 125):
        source = folder("startup", f"slow_cold_temp_{temp}") / "startup.txt"
        data = table(source, 4)
        if not np.array_equal(data[:, 0], data[:, 2]):
            raise PlotError(f"{source}: the two time columns differ")
        if temp == -40:
            ax.plot(data[:, 0] * 1e6, data[:, 3], "k--", label="VDD")
        ax.plot(data[:, 0] * 1e6, data[:, 1], label=f"VREF, {temp} C")
        sources.append(source)
    ax.set_xlim(0, 30)
    ax.legend()
    return save(figure, "startup.png", sources)


def compress(path):
    # klayout writes 24-bit rgb, but the drawing has only a few colours, so a palette png holds
    # it without loss at half the size
    image = Image.open(path).convert("RGB")
    palette = image.quantize(256)
    if not np.array_equal(np.asarray(palette.convert("RGB")), np.asarray(image)):
        raise PlotError(f"{path}: the palette copy differs from the render")
    palette.save(path, optimize=True)


def main():
    if len(sys.argv) != 2 or not sys.argv[1].isdigit():
        raise PlotError("usage: make_plots.py SAMPLES, the sample count of the last make mismatch")
    PLOTS.mkdir(parents=True, exist_ok=True)
    codes, samples = mismatch_codes(int(sys.argv[1]))

    # layouts first, as the corner runs simulate the extracted cells
    made = []
    for script, png in LAYOUTS.items():
        layout = ROOT / png
        layout.unlink(missing_ok=True)
        run(["python3", script, "--png", png])
        if not layout.is_file():
            raise PlotError(f"{layout} not written")
        compress(layout)
        made.append((layout, [f"build/layout/{pathlib.Path(script).stem}.gds"]))

    # a stale run folder would pass its files off as this run's
    shutil.rmtree(CORNER_RUN, ignore_errors=True)
    output = run(SIMULATION)

    made.append(plot_vref(output))
    made.append(plot_readout(output))
    made.append(plot_codes(codes, samples))
    made.append(plot_psrr())
    made.append(plot_startup())
    made.append(plot_loop_gain([folder("buffer_ac", corner) / "loop_gain.txt" for corner in CORNERS],
                               [folder("follower_ac", corner) / "follower_loop.txt" for corner in CORNERS]))

    for path, sources in made:
        print(f"{path.relative_to(ROOT)} {path.stat().st_size} bytes from")
        for source in sources:
            print(f"    {source}")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        sys.exit(f"plots: {error}")
