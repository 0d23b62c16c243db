#!/usr/bin/env python3
"""Operating-point checks of the start-up leakage and the buffer headroom at one corner."""
import argparse
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from analysis import core_sweep as sweep  # noqa: E402
from benches import farvis_sim as sim  # noqa: E402

LEAK_C = 125.0
HEADROOM_C = -40.0
VREF_SHIFT_MAX = 0.3e-3
HEADROOM_MIN = 0.05
HEADROOM_CODES = (0, 16, 31)
# the follower sits on the tap, the buffer on the divided node
BUFFER_DEVICES = ("xft", "xf1a", "xf2a", "xmt", "xm1a", "xm2a")
ACCURATE = "option gmin=1e-15 abstol=1e-15 vntol=1e-9 reltol=1e-6"
# the specification's corners, and the hot ends at the low supply, where the cascodes have the least room
CORNERS = dict(sim.corners(),
               ss_low_hot=("mos_ss", "res_bcs", "cap_bcs", 1.08, 125.0),
               ff_low_hot=("mos_ff", "res_bcs", "cap_bcs", 1.08, 125.0))
LOOP_PM_MIN = 60.0
MARGIN_MIN = 0.05
MARGIN_SAMPLES = 30
# the headroom budget is held at slow_cold, 1.08 V, the other corners report theirs
MISMATCH = {"slow_cold": ("mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch")}
GATE_C = 125.0
TRANSISTOR = re.compile(r"^(x\S+) (\S+) (\S+) (\S+) (\S+) sg13_lv_(nmos|pmos) (.*)$", re.M | re.I)
SIZE = re.compile(r"\b([wl])=([0-9.e+-]+)u\b")
# cells whose transistors are probed by name, with their instance in the macro
PROBED = {"farvis_mirror": "xmirror", "farvis_buffer": "xbuffer", "farvis_startup": "xstartup"}


def transistors(path):
    """Name, drain, gate, source, bulk, kind and w, l in um of every transistor of a netlist."""
    found = []
    for match in TRANSISTOR.finditer(pathlib.Path(path).read_text()):
        sizes = {key: float(value) for key, value in SIZE.findall(match.group(7))}
        found.append((match.group(1).lower(), *match.group(2, 3, 4, 5), match.group(6),
                      sizes.get("w"), sizes.get("l")))
    return found


def instance_names(schematic, netlist):
    """Each schematic transistor's name in the netlist, and whether drain and source trade places there.

    Extraction renumbers the devices, so a transistor is found by its nets, kind and size.
    Parallel units share all of these and share their operating point too.
    """
    if pathlib.Path(schematic) == pathlib.Path(netlist):
        return {name: (name, False) for name, *_ in transistors(schematic)}
    free = transistors(netlist)
    names = {}
    for name, drain, gate, source, bulk, kind, width, length in transistors(schematic):
        for index, (other, d, g, s, b, k, w, l) in enumerate(free):
            if ((g, b, k.lower()) == (gate, bulk, kind.lower()) and {d, s} == {drain, source}
                    and w and l and abs(w - width) <= 0.01 * width and abs(l - length) <= 0.01 * length):
                names[name] = (other, d != drain)
                del free[index]
                break
        else:
            raise sim.SimulationError(f"{netlist}: no transistor matches {name} of {schematic}")
    return names


class Netlists:
    """The cell netlists that the decks include, and the names of the probed transistors in them."""

    def __init__(self, paths):
        self.paths = paths
        self.names = {cell: instance_names(sim.ROOT / "spice" / f"{cell}.spice", paths[cell]) for cell in PROBED}

    def probe(self, cell, instance, quantity, kind):
        name, swapped = self.names[cell][instance]
        if swapped:
            quantity = {"ide": "ise", "ise": "ide"}.get(quantity, quantity)
        return sweep.device_value(f"{PROBED[cell]}.{name}", quantity, kind)

    def replaced(self, cell, path):
        return dict(self.paths, **{cell: path})


def lifted_startup(folder, netlists):
    # the copy only lifts the pbias end of xmkick1 onto its own node, to measure its leakage
    name, _ = netlists.names["farvis_startup"]["xmkick1"]
    source = netlists.paths["farvis_startup"]
    lines = source.read_text().splitlines()
    lifted = 0
    for index, line in enumerate(lines):
        tokens = line.split()
        if tokens and tokens[0].lower() == name and "pbias" in (tokens[1], tokens[3]):
            tokens[1 if tokens[1] == "pbias" else 3] = "kick_lifted"
            lines[index] = " ".join(tokens)
            lifted += 1
    if lifted != 1:
        raise sim.SimulationError(f"{source}: xmkick1 ({name}) has no single end on pbias")
    path = folder / "farvis_startup_lifted.spice"
    path.write_text(f"* copy of {source}, xmkick1 lifted off pbias\n" + "\n".join(lines) + "\n")
    return netlists.replaced("farvis_startup", path)


def broken_core(folder, netlists):
    # the copy only opens the cascode regulation loop at the gates of m11 for a voltage injection
    source = netlists.paths["farvis_core"]
    lines = source.read_text().splitlines()
    opened = ends = 0
    for index, line in enumerate(lines):
        tokens = line.split()
        if (len(tokens) > 5 and tokens[5] == "sg13_lv_nmos" and tokens[2] == "d5"
                and {tokens[1], tokens[3]} == {"ncas", "vss"}):
            tokens[2] = "d5_probe"
            lines[index] = " ".join(tokens)
            opened += 1
        elif line.strip() == ".ends farvis_core":
            lines[index] = "vprobe d5_probe d5 dc 0 ac 1\n.ends farvis_core"
            ends += 1
    if opened == 0 or ends != 1:
        raise sim.SimulationError(f"{source} has no m11 unit with its gate on d5, or no single end of farvis_core")
    path = folder / "farvis_core_broken.spice"
    path.write_text(f"* copy of {source}, regulation loop opened at d5\n" + "\n".join(lines) + "\n")
    return netlists.replaced("farvis_core", path)


def loop_deck(header, vdd, cells, temp):
    near, far = f"v({sweep.MACRO}.d5)", f"v({sweep.MACRO}.xcore.d5_probe)"
    control = ["op", "if v(alive) < 1", "echo core not running", "quit 1", "end",
               "ac dec 40 1 1g", f"let loop = -{near} / {far}",
               "let loop_db = db(loop)", "let loop_deg = 180 / pi * cph(loop)",
               "let hz = real(frequency)", "wrdata loop.txt hz loop_db loop_deg"]
    return sweep.macro_deck("farvis cascode regulation loop", header, vdd, sweep.MID, temp,
                            ["v(alive)", near, far], control, cells)


def loop_margin(table):
    hertz, gain_db, phase_deg = table[:, 0], table[:, 1], table[:, 2]
    crossing = np.flatnonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))
    if gain_db[0] <= 0 or crossing.size != 1:
        raise sim.SimulationError("regulation loop gain does not cross 0 dB exactly once")
    k = crossing[0]
    share = gain_db[k] / (gain_db[k] - gain_db[k + 1])
    ugf = hertz[k] * (hertz[k + 1] / hertz[k]) ** share
    phase = phase_deg[k] + share * (phase_deg[k + 1] - phase_deg[k])
    return gain_db[0], ugf, 180.0 + phase


def leak_deck(header, vdd, netlists, cells):
    saves = ["v(vref)", "v(alive)", f"v({sweep.MACRO}.b)",
             netlists.probe("farvis_startup", "xmkick1", "ide", "nmos"),
             netlists.probe("farvis_startup", "xmkick2", "ise", "nmos")]
    control = [ACCURATE, "op", "wrdata leak.txt " + " ".join(saves)]
    return sweep.macro_deck("farvis start-up leakage", header, vdd, sweep.MID, LEAK_C,
                            saves, control, cells)


def margin_saves(netlists, devices):
    saves = []
    for instance, kind in devices:
        saves += [netlists.probe("farvis_mirror", instance, "vds", kind),
                  netlists.probe("farvis_mirror", instance, "vdss", kind)]
    return saves


def headroom_deck(header, vdd, netlists, devices):
    saves = ["v(vref)", "v(alive)"]
    for instance in BUFFER_DEVICES:
        saves += [netlists.probe("farvis_buffer", instance, "vds", "pmos"),
                  netlists.probe("farvis_buffer", instance, "vdss", "pmos")]
    saves += margin_saves(netlists, devices)
    control = []
    for code in HEADROOM_CODES:
        control += [f"alterparam code_ref={code}", "reset", "op",
                    "wrdata headroom.txt " + " ".join(saves), "set appendwrite"]
    return sweep.macro_deck("farvis buffer headroom", header, vdd, HEADROOM_CODES[0], HEADROOM_C,
                            saves, control, netlists.paths)


def mirror_devices():
    """Every transistor of the mirror, the units, their cascodes and the cascode bias."""
    devices = [(name, kind.lower()) for name, *_, kind, _, _ in transistors(sim.ROOT / "spice" / "farvis_mirror.spice")]
    if not devices:
        raise sim.SimulationError("spice/farvis_mirror.spice holds no transistor")
    return devices


def pbias_gates(netlists):
    """Every transistor of the macro whose gate sits on pbias, by its instance path."""
    gates = []
    for cell, prefix in PROBED.items():
        gates += [(f"{prefix}.{name}", kind.lower())
                  for name, _, gate, _, _, kind, _, _ in transistors(netlists.paths[cell]) if gate == "pbias"]
    if not gates:
        raise sim.SimulationError("no gate on pbias found in the cells")
    return gates


def margin_deck(header, vdd, netlists, devices, temp):
    saves = ["v(alive)"] + margin_saves(netlists, devices)
    control = ["op", "wrdata margin.txt " + " ".join(saves)]
    return sweep.macro_deck("farvis mirror margins", header, vdd, sweep.MID, temp, saves, control,
                            netlists.paths)


def gate_deck(header, vdd, netlists):
    gates = pbias_gates(netlists)
    saves = ["v(alive)"] + [sweep.device_value(instance, "ige", kind) for instance, kind in gates]
    control = [ACCURATE, "op", "wrdata gate.txt " + " ".join(saves)]
    return sweep.macro_deck("farvis gate current into pbias", header, vdd, sweep.MID, GATE_C, saves, control,
                            netlists.paths)


def sample_headers(corner, folder, vdd):
    """Headers of the mismatch samples at a corner that holds the headroom budget, else none."""
    if corner not in MISMATCH:
        return []
    mos, res, cap = MISMATCH[corner]
    headers = []
    for seed in range(1, MARGIN_SAMPLES + 1):
        headers.append((f"sample_{seed}", sim.write_header(folder / f"sample_{seed}", mos, res, cap, vdd,
                                                            seed=seed)))
    return headers


def margins_of(values):
    """VDS - VDSAT of each device from alternating vds and vdsat columns, in V."""
    return np.abs(values[0::2]) - np.abs(values[1::2])


def mirror_margins(corner, folder, vdd, netlists, devices, headroom_tables):
    """VDS - VDSAT of every mirror device, nominal first and then each mismatch sample, in V.

    At the headroom's own temperature the mid-code operating points of the headroom decks serve,
    elsewhere the nominal part gets an operating point of its own at the corner's temperature.
    """
    temp = CORNERS[corner][4]
    if temp == HEADROOM_C:
        row = HEADROOM_CODES.index(sweep.MID)
        return np.array([margins_of(table[row, 2 + 2 * len(BUFFER_DEVICES):]) for table in headroom_tables])
    decks = [("margin", margin_deck(folder / "header.spice", vdd, netlists, devices, temp), ["margin.txt"])]
    ((table,),) = sweep.run_decks(folder, decks)
    if table.shape != (1, 1 + 2 * len(devices)):
        raise sim.SimulationError(f"{folder / 'margin'}: margin table has the wrong shape")
    sweep.require_alive(table[:, 0], f"{corner} mirror margins")
    return np.array([margins_of(table[0, 1:])])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", nargs="?", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--schematic", action="store_true",
                        help="every cell from its schematic, not the drawn cells as extracted")
    args = parser.parse_args()
    corner = args.corner
    folder = sim.ROOT / "build" / "op_checks" / corner
    mos, res, cap, vdd, _ = CORNERS[corner]
    header = sim.write_header(folder, mos, res, cap, vdd)
    netlists = Netlists(sim.cell_netlists(None if args.schematic else folder / "extracted"))
    devices = mirror_devices()
    columns = 2 + 2 * (len(BUFFER_DEVICES) + len(devices))
    lifted_cells = lifted_startup(folder, netlists)
    broken_cells = broken_core(folder, netlists)

    samples = sample_headers(corner, folder, vdd)
    decks = [("leak_wired", leak_deck(header, vdd, netlists, netlists.paths), ["leak.txt"]),
             ("leak_lifted", leak_deck(header, vdd, netlists, lifted_cells), ["leak.txt"]),
             ("headroom", headroom_deck(header, vdd, netlists, devices), ["headroom.txt"]),
             ("loop", loop_deck(header, vdd, broken_cells, CORNERS[corner][4]), ["loop.txt"])]
    (wired,), (lifted,), (headroom,), (loop,) = sweep.run_decks(folder, decks)
    if (wired.shape != (1, 5) or lifted.shape != (1, 5)
            or headroom.shape != (len(HEADROOM_CODES), columns) or loop.ndim != 2 or loop.shape[1] != 3):
        raise sim.SimulationError(f"{folder}: tables do not have the points and columns asked for")
    sweep.require_alive(wired[:, 1], f"{corner} leakage, wired")
    sweep.require_alive(lifted[:, 1], f"{corner} leakage, lifted")
    sweep.require_alive(headroom[:, 1], f"{corner} headroom")

    # start-up leakage
    wired, lifted = wired[0], lifted[0]
    vref_shift = lifted[0] - wired[0]
    leak_pass = abs(vref_shift) < VREF_SHIFT_MAX
    print(f"corner = {corner}")
    print("cells = " + " ".join(f"{cell}:{'schematic' if path.parent.name == 'spice' else 'extracted'}"
                                for cell, path in netlists.paths.items()))
    print(f"vdd_v = {vdd}")
    print(f"leak_temp_c = {LEAK_C:.0f}")
    print(f"kick_leak_from_pbias_pa = {wired[3] * 1e12:.3f}")
    print(f"kick_current_into_b_pa = {-wired[4] * 1e12:.3f}")
    print(f"kick_lifted_b_shift_uv = {(lifted[2] - wired[2]) * 1e6:.3f}")
    print(f"kick_lifted_vref_shift_uv = {vref_shift * 1e6:.3f}")
    print(f"kick_lifted_vref_shift_limit_uv = {VREF_SHIFT_MAX * 1e6:.0f}")
    print(f"startup_leak = {'pass' if leak_pass else 'fail'}")

    # buffer headroom, also over the samples where the budget holds
    buffer_columns = slice(2, 2 + 2 * len(BUFFER_DEVICES))
    margins = np.array([margins_of(row) for row in headroom[:, buffer_columns]])
    sample_decks = [(f"{name}/headroom", headroom_deck(sample, vdd, netlists, devices), ["headroom.txt"])
                    for name, sample in samples]
    sample_tables = []
    for (table,), (name, _, _) in zip(sweep.run_decks(folder, sample_decks), sample_decks):
        if table.shape != (len(HEADROOM_CODES), columns):
            raise sim.SimulationError(f"{folder / name}: headroom table has the wrong shape")
        sweep.require_alive(table[:, 1], f"{corner} headroom, {name}")
        sample_tables.append(table)
    sample_margins = [np.array([margins_of(row) for row in table[:, buffer_columns]])
                      for table in sample_tables]
    headroom_pass = bool(np.all(margins >= HEADROOM_MIN) and
                         all(np.all(margin >= HEADROOM_MIN) for margin in sample_margins))
    print(f"headroom_temp_c = {HEADROOM_C:.0f}")
    print(f"headroom_min_mv = {margins.min() * 1e3:.1f}")
    if sample_margins:
        print(f"headroom_samples = {len(sample_margins)}")
        print(f"headroom_samples_min_mv = {min(margin.min() for margin in sample_margins) * 1e3:.1f}")
    print(f"headroom_limit_mv = {HEADROOM_MIN * 1e3:.0f}")
    print(f"buffer_headroom = {'pass' if headroom_pass else 'fail'}")

    # cascode regulation loop
    gain_db, ugf, margin = loop_margin(loop)
    loop_pass = margin >= LOOP_PM_MIN
    print(f"loop_temp_c = {CORNERS[corner][4]:.0f}")
    print(f"regulation_gain_db = {gain_db:.2f}")
    print(f"regulation_ugf_mhz = {ugf / 1e6:.3f}")
    print(f"regulation_pm_deg = {margin:.1f}")
    print(f"regulation_pm_limit_deg = {LOOP_PM_MIN:.0f}")
    print(f"regulation_loop = {'pass' if loop_pass else 'fail'}")
    print()
    print("kick drain  b_v        vref_v     into_b_pa")
    for name, row in (("pbias", wired), ("lifted", lifted)):
        print(f"{name:10}  {row[2]:.7f}  {row[0]:.7f}  {-row[4] * 1e12:9.3f}")
    print()
    print("vds - vdsat in mV")
    print("code  vref_v    " + "  ".join(f"{name:>6}" for name in BUFFER_DEVICES))
    for code, row, margin in zip(HEADROOM_CODES, headroom, margins):
        print(f"{code:4}  {row[0]:.6f}  " + "  ".join(f"{value * 1e3:6.1f}" for value in margin))

    # mirror and cascode margins, and the gate current into pbias
    margins = mirror_margins(corner, folder, vdd, netlists, devices, [headroom] + sample_tables)
    (gate,) = sweep.run_decks(folder, [("gate", gate_deck(header, vdd, netlists), ["gate.txt"])])[0]
    sweep.require_alive(gate[:, 0], f"{corner} gate current")
    gate_na = float(abs(np.sum(gate[0, 1:])) * 1e9)
    judged = corner in MISMATCH
    margin_pass = bool(np.all(margins >= MARGIN_MIN)) or not judged
    worst = np.argmin(margins.min(axis=0))
    print()
    print(f"margin_temp_c = {CORNERS[corner][4]:.0f}")
    print(f"mirror_margin_min_mv = {margins[0].min() * 1e3:.1f}")
    if margins.shape[0] > 1:
        print(f"mirror_margin_samples = {margins.shape[0] - 1}")
        print(f"mirror_margin_samples_min_mv = {margins[1:].min() * 1e3:.1f}")
    print(f"mirror_margin_least_device = {devices[worst][0]}")
    print(f"mirror_margin_limit_mv = {MARGIN_MIN * 1e3:.0f}")
    print(f"mirror_margin = {('pass' if margin_pass else 'fail') if judged else 'reported'}")
    print(f"gate_temp_c = {GATE_C:.0f}")
    print(f"pbias_gate_current_na = {gate_na:.3f}")
    print()
    print("device  vds - vdsat in mV, nominal" + (", least of the samples" if margins.shape[0] > 1 else ""))
    for index, (instance, _) in enumerate(devices):
        line = f"{instance:8}  {margins[0, index] * 1e3:7.1f}"
        if margins.shape[0] > 1:
            line += f"  {margins[1:, index].min() * 1e3:7.1f}"
        print(line)

    if not (leak_pass and headroom_pass and loop_pass and margin_pass):
        sys.exit("op_checks: fail")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError) as error:
        sys.exit(f"op_checks: {error}")
