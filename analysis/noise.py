#!/usr/bin/env python3
"""Noise estimate of VREF and VTEMP at the three corners, outside signoff and CI."""
import math
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import farvis_sim as sim  # noqa: E402
from spice.make_core import UNIT  # noqa: E402

CORNERS = sim.corners()
OUTPUTS = ("vref", "vtemp")
CODE = 16
START_HZ = 0.1
STOP_HZ = 10e6
POINTS_PER_DECADE = 10
DENSITY_HZ = {"10hz": 10.0, "1khz": 1e3, "100khz": 1e5}
BANDS_HZ = {"0p1_10hz": (0.1, 10.0), "10hz_100khz": (10.0, 1e5)}
CONTRIBUTION_HZ = 1e3
CONTRIBUTION_CORNER = "tt"
TOP_DEVICES = 4
TOTAL_TOLERANCE = 0.02
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
RESISTOR_TOLERANCE = 0.01
TOTAL = re.compile(r"^(\w+)_total = (\S+)$", re.M)
CONTRIBUTION = re.compile(r"^onoise_(\S.*?) = (\S+)$", re.M)


class NoiseError(RuntimeError):
    pass


def solver_check(work):
    # ngspice refuses .noise under klu, so the deck asks for sparse and the log must show it
    log = (work / "run.log").read_text()
    if "Using SPARSE 1.3 as Direct Linear Solver" not in log or "Using KLU" in log:
        raise NoiseError(f"{work}: the run did not use the sparse solver")
    if re.search(r"^Error", log, re.M):
        raise NoiseError(f"{work}: ngspice reported an error, see run.log")


def run(folder, name, deck):
    try:
        output = sim.run_ngspice(folder, name, deck)
    except sim.SimulationError as error:
        log = folder / name / "run.log"
        if log.exists() and "core not running" in log.read_text():
            raise NoiseError(f"{folder.name}: core not running at the operating point") from None
        raise NoiseError(str(error)) from None
    solver_check(folder / name)
    return output


def resistor_check(folder):
    """Fails unless one rppd unit shows the thermal noise of its own resistance."""
    deck = "\n".join([
        "rppd noise check",
        f".include {folder / 'header.spice'}",
        "vin in 0 dc 0 ac 1",
        f"xr in out 0 rppd {UNIT}",
        "vmeter meter 0 dc 1",
        f"xmeter meter 0 0 rppd {UNIT}",
        ".control",
        "set num_threads=1",
        "option sparse",
        "op",
        "let ohms = -1 / @vmeter[i]",
        'echo "ohms = $&ohms"',
        "noise v(out) vin lin 1 1k 1k",
        "let density = onoise_spectrum",
        'echo "density = $&density"',
        ".endc",
        ".end",
    ]) + "\n"
    output = run(folder, "rppd", deck)
    values = dict(re.findall(r"^(ohms|density) = (\S+)$", output, re.M))
    if set(values) != {"ohms", "density"}:
        raise NoiseError("rppd check: resistance or noise density not printed")
    ohms, density = float(values["ohms"]), float(values["density"])
    temp = CORNERS[folder.name][4]
    expected = math.sqrt(4 * BOLTZMANN * (temp + KELVIN) * ohms)
    if not math.isfinite(density) or abs(density / expected - 1) > RESISTOR_TOLERANCE:
        raise NoiseError(f"rppd check: {density:.4g} V/rtHz, thermal noise of {ohms:.1f} Ohm "
                         f"is {expected:.4g}")
    return ohms, density


def macro_deck(folder, vdd, contributions):
    includes = [folder / "header.spice"] + [sim.ROOT / "spice" / f"{cell}.spice" for cell in sim.CELLS]
    lines = sim.macro_netlist("farvis noise", includes, vdd, CODE, CODE, supply=f"dc {vdd} ac 1")
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "option sparse",
        # at slow_cold undamped newton steps from the nodesets left the operating point to the
        # transient fallback, and damping shortens only such steps
        "option nodedamping",
        "op",
        "if v(alive) < 1",
        '  echo "noise: core not running"',
        "  quit 1",
        "end",
    ]

    # spectra and integrated totals
    plot = 0
    for output in OUTPUTS:
        lines += [f"noise v({output}) vsup dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
                  f"setplot noise{plot + 1}",
                  f"wrdata {output}.txt onoise_spectrum",
                  f"setplot noise{plot + 2}",
                  f'echo "{output}_total = $&onoise_total"']
        plot += 2

    # device contributions at one frequency
    if contributions:
        for output in OUTPUTS:
            lines += [f"noise v({output}) vsup lin 1 {CONTRIBUTION_HZ} {CONTRIBUTION_HZ} 1",
                      f'echo "contributions {output}"',
                      "print all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_spectrum(path):
    data = sim.read_table(path, 1)
    if data.shape[0] < 2 or np.any(data[:, 1] <= 0):
        raise NoiseError(f"{path}: not a spectrum of positive noise densities")
    return data[:, 0], data[:, 1]


def density_at(hertz, density, frequency):
    if not hertz[0] <= frequency <= hertz[-1]:
        raise NoiseError(f"{frequency:g} Hz outside the noise sweep")
    return math.exp(np.interp(math.log(frequency), np.log(hertz), np.log(density)))


def integrated(hertz, density, start, stop):
    """Rms over a band, the power density taken as a power law between points, as ngspice does."""
    inside = (hertz >= start * (1 - 1e-9)) & (hertz <= stop * (1 + 1e-9))
    f, power = hertz[inside], density[inside] ** 2
    if f.size < 2 or not math.isclose(f[0], start, rel_tol=1e-6) \
            or not math.isclose(f[-1], stop, rel_tol=1e-6):
        raise NoiseError(f"band {start:g} to {stop:g} Hz does not fall on the sweep points")
    ratio = f[1:] / f[:-1]
    slope = np.log(power[1:] / power[:-1]) / np.log(ratio) + 1
    flat = np.abs(slope) < 1e-9
    slope[flat] = 1.0
    segments = power[:-1] * f[:-1] * np.where(flat, np.log(ratio), (ratio ** slope - 1) / slope)
    return math.sqrt(segments.sum())


def dominant(output, text):
    """The devices that give most of the noise power at the contribution frequency."""
    match = re.search(rf"^contributions {output}$(.*?)(?=^contributions |\Z)", text, re.M | re.S)
    if not match:
        raise NoiseError(f"no noise contributions of {output}")
    values = {name: float(value) for name, value in CONTRIBUTION.findall(match.group(1))}
    total = values.pop("spectrum", None)
    if not total:
        raise NoiseError(f"no total noise density of {output} in the contributions")

    # device totals, the names that extend no other
    names = sorted(values)
    devices = [name for name in names
               if not any(name != other and name.startswith((other + "_", other + " "))
                          for other in names)]
    parts = {}
    for device in devices:
        sources = {name[len(device) + 1:]: values[name] for name in names
                   if name.startswith((device + "_", device + " "))}
        parts[device] = max(sources, key=sources.get) if sources else ""
    ranked = sorted(devices, key=values.get, reverse=True)[:TOP_DEVICES]
    share = [(values[device] / total) ** 2 for device in ranked]
    return [(re.sub(r"^n\.xdut\.xmacro\.|\.nsg13_\w+$", "", device), parts[device], part)
            for device, part in zip(ranked, share)]


def run_corner(corner):
    mos, res, cap, vdd, temp = CORNERS[corner]
    folder = sim.ROOT / "build" / "noise" / corner
    sim.write_header(folder, mos, res, cap, vdd, temp)
    work = folder / "macro"
    for output in OUTPUTS:
        (work / f"{output}.txt").unlink(missing_ok=True)
    ohms, density = resistor_check(folder)
    contributions = corner == CONTRIBUTION_CORNER
    text = run(folder, "macro", macro_deck(folder, vdd, contributions))
    totals = {name: float(value) for name, value in TOTAL.findall(text)}

    figures = [("rppd_unit_ohm", ohms), ("rppd_unit_noise_nv", density * 1e9)]
    for output in OUTPUTS:
        hertz, spectrum = read_spectrum(work / f"{output}.txt")
        full = integrated(hertz, spectrum, hertz[0], hertz[-1])
        if output not in totals or not math.isfinite(totals[output]):
            raise NoiseError(f"{corner}: no integrated noise of {output} from ngspice")
        if abs(full / totals[output] - 1) > TOTAL_TOLERANCE:
            raise NoiseError(f"{corner}: {output} rms {full:.4g} V against ngspice's "
                             f"{totals[output]:.4g} V over the sweep")
        for label, frequency in DENSITY_HZ.items():
            value = density_at(hertz, spectrum, frequency)
            figures.append((f"{output}_noise_{label}_nv", value * 1e9))
        for label, (start, stop) in BANDS_HZ.items():
            value = integrated(hertz, spectrum, start, stop)
            figures.append((f"{output}_rms_{label}_uv", value * 1e6))
        figures.append((f"{output}_rms_sweep_uv", full * 1e6))
    for name, value in figures:
        print(f"{corner} {name} = {value:.4g}")
    if contributions:
        for output in OUTPUTS:
            for device, source, share in dominant(output, text):
                print(f"{corner} {output} at {CONTRIBUTION_HZ / 1e3:g} khz: {device} "
                      f"{share * 100:.1f} % of the power, mostly {source}")
    sys.stdout.flush()


def main():
    names = sys.argv[1:] or list(CORNERS)
    unknown = [name for name in names if name not in CORNERS]
    if unknown:
        sys.exit(f"noise: unknown corner {' '.join(unknown)}, known: {' '.join(CORNERS)}")
    print(f"small-signal estimates from .noise at the operating point, codes {CODE}/{CODE}, "
          f"{START_HZ:g} Hz to {STOP_HZ / 1e6:g} MHz")
    for corner in names:
        run_corner(corner)


if __name__ == "__main__":
    try:
        main()
    except (NoiseError, sim.SimulationError) as error:
        sys.exit(f"noise: {error}")
