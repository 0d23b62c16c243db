"""Decks of the whole macro for the command benches, run in ngspice."""
import os
import pathlib
import re
import subprocess
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
SWEEP_C = (-40.0, 125.0, 5.0)
SET_POINTS_C = (27.0, 125.0)
TAPS = 32
# the simulator options and the cells of signoff/farvis.toml, read from it so that runs outside
# signoff keep to the same
CONFIG = tomllib.loads((ROOT / "signoff" / "farvis.toml").read_text())
LIMITS = tomllib.loads((ROOT / "signoff" / "farvis.limits.toml").read_text())
OPTIONS = ".option " + CONFIG["spice"]["options"]
PINS = ("xdut vdd 0 vref vtemp tref0 tref1 tref2 tref3 tref4 "
        "ttmp0 ttmp1 ttmp2 ttmp3 ttmp4 farvis")
CELLS = tuple(CONFIG["library"]["cells"])
# the drawn top cell extracts flat, so its inner nets are named xmacro_a for the schematic's xmacro.a
TOP = re.compile(r"^\.subckt\s+farvis\s.*?^\.ends", re.M | re.I | re.S)
INNER = re.compile(r"\bxdut\.(xmacro\.[\w.]+)")


class SimulationError(RuntimeError):
    pass


def write_header(folder, mos, res, cap, vdd, temp=None, seed=None):
    """Header of one corner, or of one mismatch sample, for runs outside signoff, with its .spiceinit beside it."""
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/models"
    if not (kit / "cornerMOSlv.lib").exists():
        raise SimulationError(f"no SG13G2 models under {kit}")
    lines = [f".lib {kit}/cornerMOSlv.lib {mos}", f".lib {kit}/cornerRES.lib {res}",
             f".lib {kit}/cornerCAP.lib {cap}", f".param vdd={vdd}", OPTIONS]
    if temp is not None:
        lines.append(f".temp {temp}")
    if seed is not None:
        lines.append(f".option seed={seed}")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    write_spiceinit(folder, header.read_text())
    return header


def cell_netlists(folder=None):
    """Netlist of each cell: signoff's extraction of the drawn ones into folder, the schematic of the rest.

    Without a folder every cell is its schematic. The drawn cells are those with a layout in
    signoff/farvis.toml, and their GDS must be built first (make layout).
    """
    netlists = {cell: ROOT / "spice" / f"{cell}.spice" for cell in CELLS}
    if folder is None:
        return netlists
    default = CONFIG["library"].get("layout", "")
    layouts = {cell: default.replace("{cell}", cell) for cell in CELLS}
    layouts.update({cell["name"]: cell["layout"] for cell in CONFIG.get("cell", []) if "layout" in cell})
    drawn = [cell for cell in CELLS if layouts[cell]]
    if not drawn:
        return netlists
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for cell in drawn:
        (folder / f"{cell}.spice").unlink(missing_ok=True)
    result = subprocess.run(["signoff", "extract", "signoff/farvis.toml", *drawn, "--to", str(folder)],
                            cwd=ROOT, capture_output=True, text=True)
    for cell in drawn:
        if result.returncode != 0 or not (folder / f"{cell}.spice").exists():
            raise SimulationError(f"signoff extract gave no netlist of {cell}: "
                                  + (result.stdout + result.stderr).strip()[-400:])
        netlists[cell] = folder / f"{cell}.spice"
    return netlists


def corners():
    """The specification's corners as library sections, supply and temperature."""
    table = {}
    for corner in LIMITS["corner"]:
        table[corner["name"]] = (f"mos_{corner['process']}", f"res_{corner.get('res', 'typ')}",
                                 f"cap_{corner.get('cap', 'typ')}", corner["vdd"], corner["temp"])
    return table


def macro_in(includes):
    """The text of subckt farvis when an included netlist defines it, else None."""
    for path in includes:
        match = TOP.search(pathlib.Path(path).read_text())
        if match:
            return match.group(0)
    return None


def flat_macro(text):
    """The nets of the macro when its text (macro_in) is flat, as signoff extracts the top cell, else None."""
    if text is None:
        return None
    tokens = {token for line in text.splitlines()[1:] for token in line.split() if "=" not in token}
    # the schematic's farvis is the wrapper of farvis_open, and keeps the hierarchical names
    return None if "farvis_open" in {token.lower() for token in tokens} else tokens


def inner_node(path, flat=None):
    """A node inside the macro by its schematic path (xmacro.a), named as the netlist under test names it."""
    if flat is None:
        return f"xdut.{path}"
    name = path.replace(".", "_")
    if name not in flat:
        raise SimulationError(f"{name} ({path} of the schematic) is no net of the flat macro")
    return f"xdut.{name}"


def tap_node(code, flat=None):
    return inner_node(f"xmacro.rtap{code}", flat)


def dut_lines(flat):
    """benches/dut.inc, with its inner nodes renamed for a flat macro."""
    if flat is None:
        return [f".include {ROOT}/benches/dut.inc"]
    text = (ROOT / "benches" / "dut.inc").read_text()
    text = INNER.sub(lambda match: inner_node(match.group(1), flat), text)
    return ["* benches/dut.inc, inner nodes named as in the flat macro"] + text.splitlines()


def sweep_temperatures():
    start, stop, step = SWEEP_C
    return np.arange(start, stop + step / 2, step)


def write_spiceinit(folder, header_text):
    # the kit's osdi models in name order, as signoff loads them for its own decks, because the
    # order of the device types can move a hard operating point at slow_cold
    match = re.search(r"^\.lib\s+(\S+)/models/\S+", header_text, re.M)
    if not match:
        raise SimulationError("header names no model library")
    osdi = sorted((pathlib.Path(match.group(1)) / "osdi").glob("*.osdi"))
    names = {path.name for path in osdi}
    for needed in ("psp103.osdi", "r3_cmc.osdi"):
        if needed not in names:
            raise SimulationError(f"missing {needed} beside {match.group(1)}/models")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    (pathlib.Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def macro_netlist(title, includes, vdd, code_ref, code_tmp, supply=None):
    """The macro with its pin drivers and loads, up to its control block."""
    macro = macro_in(includes)
    flat = flat_macro(macro)
    lines = [title]
    lines += [f".include {path}" for path in includes]
    if macro is None:
        lines.append(f".include {ROOT}/spice/farvis.spice")
    lines += [
        f".param code_ref={code_ref} code_tmp={code_tmp}",
        f"vsup vdd 0 {supply or vdd}",
        PINS,
    ]
    return lines + dut_lines(flat)


def macro_deck(title, includes, vdd, code_ref, code_tmp, taps=False):
    """Deck that runs the tester's two points and the full sweep at one pair of codes."""
    start, stop, step = SWEEP_C
    low, high = SET_POINTS_C
    saved = "v(vref) v(vtemp) v(alive)"
    if taps:
        flat = flat_macro(macro_in(includes))
        saved += " " + " ".join(f"v({tap_node(k, flat)})" for k in range(TAPS))
    body = macro_netlist(title, includes, vdd, code_ref, code_tmp)
    body += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"dc temp {low} {high} {high - low}",
        "wrdata points.txt v(vref) v(vtemp) v(alive)",
        # hot to cold: an operating point that starts at -40 C failed gmin and source stepping
        # at ss, and each point of the sweep starts from the one before
        f"dc temp {stop} {start} {-step}",
        f"wrdata sweep.txt {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(body) + "\n"


def read_table(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: {error}") from None
    if data.shape[1] != columns + 1:
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {columns + 1}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: value not finite")
    return data


def run_ngspice(folder, name, deck):
    """Runs one deck in folder/name with the folder's .spiceinit and returns its output."""
    work = pathlib.Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.sp").write_text(deck)
    (work / ".spiceinit").write_text((pathlib.Path(folder) / ".spiceinit").read_text())
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work,
                            capture_output=True, text=True, timeout=1800)
    (work / "run.log").write_text(result.stdout + result.stderr)
    # ngspice writes its errors and notes to stderr
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.M):
        raise SimulationError(f"ngspice failed in {work}, see run.log")
    # the transient fallback ramps the supply and can leave a self-biased loop anywhere
    if re.search(r"transient op started", result.stdout + result.stderr, re.I):
        raise SimulationError(f"{work}: operating point only by the transient fallback")
    return result.stdout


def run_macro(folder, name, deck):
    """Runs one deck in its own folder and returns (points, sweep) arrays."""
    work = pathlib.Path(folder) / name
    for stale in ("points.txt", "sweep.txt"):
        (work / stale).unlink(missing_ok=True)
    run_ngspice(folder, name, deck)
    saved_taps = re.search(r"xdut\.xmacro[._]rtap", deck) is not None
    points = read_table(work / "points.txt", 3)
    sweep = read_table(work / "sweep.txt", 3 + (TAPS if saved_taps else 0))[::-1]
    check_tables(points, sweep, work)
    return points, sweep


def check_tables(points, sweep, where):
    """Fails unless the tables hold the temperatures asked for and a running core at each."""
    if points.shape[0] != len(SET_POINTS_C) or not np.allclose(points[:, 0], SET_POINTS_C):
        raise SimulationError(f"{where}: tester points are not at {SET_POINTS_C} C")
    temps = sweep_temperatures()
    if sweep.shape[0] != temps.size or not np.allclose(sweep[:, 0], temps):
        raise SimulationError(f"{where}: sweep temperatures are not the ones asked for")
    dead = np.concatenate([points[:, 3], sweep[:, 3]]) < 1.0
    if dead.any():
        raise SimulationError(f"{where}: I1 under the dead-core threshold, the core is not up")


def environment():
    """Reads the corner that signoff hands to a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff, missing " + " ".join(missing))
    return {name: os.environ[name] for name in names}
