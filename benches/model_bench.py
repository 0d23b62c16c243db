#!/usr/bin/env python3
"""Model bench: fits model/farvis.va from block runs at one corner and compares it with the macro."""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from benches import farvis_sim as sim  # noqa: E402
from benches.trim_bench import tester_rows  # noqa: E402
from model import fit  # noqa: E402
from spice.make_core import HIGH_UNIT, UNIT, mos  # noqa: E402
from trim import constants as datasheet  # noqa: E402
from trim import procedure  # noqa: E402

SOURCE = sim.ROOT / "model" / "farvis.va"
OSDI = sim.ROOT / "build" / "model" / "farvis.osdi"
VIN_FIT = 0.43
BLOCK_CODE = 16
SUPPLY_SWEEP = (1.08, 1.32, 0.01)
BITS = 5

# what the block deck writes for each column of the fit's temperature table
TEMP_VECTORS = {
    "vgs1": "v(a)", "vgs2": "v(b)", "vd5": "v(d5c)",
    "i_ref": "i(vref_string)", "i_d5": "i(vd5)", "i_tmp": "i(vtmp_string)", "follower_vos": "follower_vos",
    "vos": "vos",
    "i_m1": "i(vm1)", "i_m5": "i(vm5)", "i_unit": "iunit", "i_high": "ihigh", "i_leak_ref": "ileak_ref",
    "i_leak_tmp": "ileak_tmp",
}

BLOCKS = """\
farvis model blocks, {analysis}
{includes}
vsup vdd 0 {vdd}

* core and mirror joined through zero-volt sources, for the copies of I1
xcore 0 a b xc d5c ncas tc {core_rtaps} {core_ttaps} farvis_core
xmirror vdd 0 a d5m ncas b xm tm pbias pcas farvis_mirror
vref_string xm xc 0
vd5 d5m d5c 0
vtmp_string tm tc 0
xstartup vdd 0 pbias b farvis_startup

* selectors as loads at the block code, every tap through a zero-volt source
xselref vdd 0 {rtaps} {code_pins} vsel farvis_tapsel
xseltmp vdd 0 {ttaps} {code_pins} vtemp farvis_tapsel
{tap_sources}
cvtemp vtemp 0 1p
itmp 0 vtemp 0

* follower, divider and buffer from a source at the tap, biased by the mirror
xbuffer vdd 0 vin vref vref pbias pcas farvis_buffer
vin vin 0 {vin}
cvref vref 0 5p
ibuf 0 vref 0

* m1 and m5 again at the core's own bias, m5 at d5 and not at a
ea1 pa1 0 a 0 1
ed5 pd5 0 d5c 0 1
vm1 pa1 dm1 0
xm1 dm1 pa1 0 0 sg13_lv_nmos {mos}
vm5 pd5 dm5 0
xm5 dm5 pa1 0 0 sg13_lv_nmos {mos}

* one unit of each string resistor at 10 mV
vunit pu 0 0.31
vunit_low pl 0 0.30
xunit pu pl 0 rppd {unit}
vhigh ph 0 0.31
vhigh_low phl 0 0.30
xhigh ph phl 0 rhigh {high_unit}

{nodeset}
.control
set num_threads=1
set wr_singlescale
{analysis_lines}
.endc
.end
"""

TEMP_ANALYSIS = """\
* hot to cold, each point from the one before
dc temp 125 -40 -5
set wr_vecnames
wrdata nodes.txt all
unset wr_vecnames
let follower_vos = v(xbuffer.fout) - v(vin)
let vos = v(vref) - v(xbuffer.div)
let iunit = -i(vunit)
let ihigh = -i(vhigh)
let ileak_ref = {leak_ref}
let ileak_tmp = {leak_tmp}
wrdata temp.txt {vectors}"""

CORNER_ANALYSIS = """\
dc vsup {supply_start} {supply_stop} {supply_step}
wrdata supply.txt v(a) v(b) v(xbuffer.fout)-v(vin) v(vref)-v(xbuffer.div)
* every code's tap lies within 0.37 to 0.51 V at the corners, and under 0.3 V the buffer's offset
* leaves its line at fast_hot
dc vin 0.3 0.6 0.01
wrdata input.txt v(xbuffer.fout)-v(vin) v(vref)-v(xbuffer.div)
* the output resistance near no load, because the buffer's falls by a tenth over 1 uA at fast_hot
dc ibuf 0 200n 50n
wrdata load_ref.txt v(vref)
dc itmp 0 10n 2.5n
wrdata load_tmp.txt v(vtemp)"""

# near the running state, never the dead one
START = """\
.nodeset v(a)=0.28 v(b)=0.32 v(d5c)=0.3 v(xc)=0.4 v(pbias)={vdd-0.55} v(pcas)={vdd-0.75} v(ncas)=0.65
+ v(vref)=0.3 v(xbuffer.tail)={vdd-0.3} v(xbuffer.s6)={vdd-0.19} v(xbuffer.d1)=0.32
+ v(xbuffer.d2)=0.32 v(xbuffer.z)=0.32 v(xbuffer.ftail)={vdd-0.3} v(xbuffer.fd1)=0.26
+ v(xbuffer.fd2)=0.26 v(xbuffer.fz)=0.26 v(xbuffer.fout)=0.45 v(xbuffer.div)=0.31"""

MODEL = """\
farvis model, codes {code_ref} and {code_tmp}
{card}
vsup vdd 0 {vdd}
n1 vdd 0 vref vtemp ref0 ref1 ref2 ref3 ref4 tmp0 tmp1 tmp2 tmp3 tmp4 farvis_fit
{code_sources}
cvref vref 0 5p
cvtemp vtemp 0 1p
.temp {temp}
.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
dc vsup {supply_start} {supply_stop} {supply_step}
wrdata supply.txt v(vref) v(vtemp)
dc temp 125 -40 -5
wrdata sweep.txt v(vref) v(vtemp)
.endc
.end
"""

SUPPLY_ANALYSIS = """\
.control
set num_threads=1
set wr_singlescale
dc vsup {supply_start} {supply_stop} {supply_step}
wrdata supply.txt v(vref) v(vtemp) v(alive)
.endc
.end
"""


def code_sources(code_ref, code_tmp):
    """Pin drivers that follow the supply, as logic on the same rail would."""
    lines = []
    for name, code in (("ref", code_ref), ("tmp", code_tmp)):
        for bit in range(BITS):
            level = "v(vdd)" if (code >> bit) & 1 else "0"
            lines.append(f"b{name}{bit} {name}{bit} 0 v={level}")
    return "\n".join(lines)


def supply_sweep():
    start, stop, step = SUPPLY_SWEEP
    return {"supply_start": start, "supply_stop": stop, "supply_step": step}


def fresh(work, *names):
    """Removes a run's old outputs, so that a failed write cannot pass off the last run's."""
    for name in names:
        (work / name).unlink(missing_ok=True)


def check_osdi():
    if not OSDI.exists():
        raise sim.SimulationError(f"{OSDI} missing, run make model")
    if OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise sim.SimulationError(f"{OSDI} is older than {SOURCE}, run make model")


def sweep_nodeset(path, temp):
    """.nodeset of every node at temp, from a sweep written with its vector names."""
    try:
        names, *rows = path.read_text().splitlines()
        table = np.array([row.split() for row in rows if row.strip()], dtype=float)
    except (OSError, ValueError) as error:
        raise sim.SimulationError(f"{path}: {error}") from None
    names = names.split()
    if table.ndim != 2 or table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise sim.SimulationError(f"{path}: not a table of {len(names)} named columns")
    order = np.argsort(table[:, 0])
    sweep = table[order, 0]
    if not sweep[0] <= temp <= sweep[-1]:
        raise sim.SimulationError(f"{path}: {temp} C lies outside the sweep")
    # the scale comes twice, and device-internal nodes and branches (named with #) take no nodeset
    values = [(name, np.interp(temp, sweep, table[order, k]))
              for k, name in enumerate(names) if name != names[0] and "#" not in name]
    return ".nodeset " + "\n+ ".join(f"v({name})={value:.9g}" for name, value in values)


def block_deck(analysis, includes, vdd, nodeset, analysis_lines):
    counts = fit.model_counts()
    code_pins = " ".join("vdd" if (BLOCK_CODE >> bit) & 1 else "0" for bit in range(BITS))
    taps = range(sim.TAPS)
    tap_sources = "\n".join([f"vrtap{k} rtap{k} cr{k} 0" for k in taps]
                            + [f"vtap{k} ttap{k} ct{k} 0" for k in taps])
    return BLOCKS.format(
        analysis=analysis, includes=includes, vdd=vdd, vin=VIN_FIT, mos=mos(), unit=UNIT,
        high_unit=HIGH_UNIT,
        rtaps=" ".join(f"rtap{k}" for k in taps), ttaps=" ".join(f"ttap{k}" for k in taps),
        core_rtaps=" ".join(f"cr{k}" for k in taps), core_ttaps=" ".join(f"ct{k}" for k in taps),
        code_pins=code_pins, tap_sources=tap_sources, nodeset=nodeset,
        analysis_lines=analysis_lines.replace(
            "{leak_ref}", fit.ref_leak_expression(counts, BLOCK_CODE, "i(vrtap{tap})", "iunit/ihigh")).replace(
            "{leak_tmp}", fit.leak_expression(counts, BLOCK_CODE, "i(vtap{tap})")))


def run_blocks(folder, includes, vdd, temp):
    if list(TEMP_VECTORS) != list(fit.TEMP_COLUMNS):
        raise sim.SimulationError("the block deck's vectors are not the fit's columns")
    vectors = " ".join(TEMP_VECTORS.values())
    deck = block_deck("temperature", includes, vdd, START, TEMP_ANALYSIS.replace("{vectors}", vectors))
    work = folder / "blocks_temp"
    fresh(work, "temp.txt", "nodes.txt")
    sim.run_ngspice(folder, "blocks_temp", deck)
    tables = {"temp": sim.read_table(work / "temp.txt", len(fit.TEMP_COLUMNS))[::-1]}
    if not np.allclose(tables["temp"][:, 0], sim.sweep_temperatures()):
        raise sim.SimulationError("blocks: sweep temperatures are not the ones asked for")
    # the d5 current is I1 within a percent, and a dead core leaks nA
    i_d5 = tables["temp"][:, 1 + fit.TEMP_COLUMNS.index("i_d5")]
    if np.any(i_d5 < 50e-9):
        raise sim.SimulationError("blocks: I1 under the dead-core threshold, the core is not up")

    # the corner's runs start every node from the sweep's point at the corner's temperature, because
    # at slow_cold, -40 C, gmin and source stepping failed from the sixteen nodesets above
    deck = block_deck("corner", includes, vdd, sweep_nodeset(work / "nodes.txt", temp),
                      CORNER_ANALYSIS.format(**supply_sweep()))
    work = folder / "blocks_corner"
    fresh(work, "supply.txt", "input.txt", "load_ref.txt", "load_tmp.txt")
    sim.run_ngspice(folder, "blocks_corner", deck)
    tables |= {
        "supply": sim.read_table(work / "supply.txt", len(fit.SUPPLY_COLUMNS)),
        "inputs": sim.read_table(work / "input.txt", len(fit.INPUT_COLUMNS)),
        "load_ref": sim.read_table(work / "load_ref.txt", 1),
        "load_tmp": sim.read_table(work / "load_tmp.txt", 1),
    }
    return tables


def run_model(folder, card, vdd, temp, code_ref, code_tmp):
    name = f"model_{code_ref}_{code_tmp}"
    deck = MODEL.format(card=card, vdd=vdd, temp=temp, osdi=OSDI, code_ref=code_ref,
                        code_tmp=code_tmp, code_sources=code_sources(code_ref, code_tmp),
                        **supply_sweep())
    fresh(folder / name, "sweep.txt", "supply.txt")
    sim.run_ngspice(folder, name, deck)
    sweep = sim.read_table(folder / name / "sweep.txt", 2)[::-1]
    supply = sim.read_table(folder / name / "supply.txt", 2)
    return sweep, supply


def run_macro_supply(folder, includes, vdd, code_ref, code_tmp):
    name = f"macro_supply_{code_ref}_{code_tmp}"
    lines = sim.macro_netlist(f"farvis macro over supply, codes {code_ref} and {code_tmp}",
                              includes, vdd, code_ref, code_tmp)
    deck = "\n".join(lines) + "\n" + SUPPLY_ANALYSIS.format(**supply_sweep())
    fresh(folder / name, "supply.txt")
    sim.run_ngspice(folder, name, deck)
    supply = sim.read_table(folder / name / "supply.txt", 3)
    if np.any(supply[:, 3] < 1):
        raise sim.SimulationError(f"{name}: I1 under the dead-core threshold at some supply point")
    return supply


def trimmed_codes(points, constants, corner):
    readings = procedure.parse_measurements(tester_rows("dut", points, constants.mid_code,
                                                        constants.mid_code), "tester_mid.csv")
    try:
        codes = procedure.compute_codes(readings, constants)
    except procedure.TrimReject as reject:
        raise sim.SimulationError(f"the procedure rejected the part at {corner}: {reject}") from None
    return codes.ref_code, codes.tmp_code


def main():
    env = sim.environment()
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise sim.SimulationError("SIGNOFF_TEMP is not set to a temperature") from None
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    sim.write_spiceinit(folder, pathlib.Path(env["SIGNOFF_HEADER"]).read_text())
    check_osdi()
    includes = [env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]]

    # blocks and the fit
    tables = run_blocks(folder, "\n".join(f".include {path}" for path in includes), vdd, temp)
    params = fit.fit_parameters(**tables, vdd_fit=vdd, temp_fit=temp, vin_fit=VIN_FIT,
                                code_ref=BLOCK_CODE, code_tmp=BLOCK_CODE)
    fit.check_blocks(params, **tables, temp_fit=temp, code_ref=BLOCK_CODE, code_tmp=BLOCK_CODE)
    card = fit.model_card("farvis_fit", params)
    (folder / "farvis_fit.model").write_text(card + "\n")

    # the macro at the end codes, mid codes and the procedure's codes
    constants = datasheet.load(sim.ROOT / "trim" / "datasheet.json")
    mid = constants.mid_code
    macro = {}
    for code_ref, code_tmp in [(0, 0), (mid, mid), (31, 31)]:
        deck = sim.macro_deck(f"farvis model bench, codes {code_ref} and {code_tmp}",
                              includes, vdd, code_ref, code_tmp)
        macro[code_ref, code_tmp] = sim.run_macro(folder, f"macro_{code_ref}_{code_tmp}", deck)
    chosen = trimmed_codes(macro[mid, mid][0], constants, env["SIGNOFF_CORNER"])
    if chosen not in macro:
        deck = sim.macro_deck("farvis model bench, trimmed codes", includes, vdd, *chosen)
        macro[chosen] = sim.run_macro(folder, f"macro_{chosen[0]}_{chosen[1]}", deck)
    print(f"ref_code = {chosen[0]}")
    print(f"tmp_code = {chosen[1]}")

    # model against macro over temperature
    vref_err = vtemp_err = 0.0
    for (code_ref, code_tmp), (_, sweep) in macro.items():
        model, supply = run_model(folder, card, vdd, temp, code_ref, code_tmp)
        if not np.allclose(model[:, 0], sweep[:, 0]):
            raise sim.SimulationError("model and macro sweeps are at other temperatures")
        vref_err = max(vref_err, np.max(np.abs(model[:, 1] - sweep[:, 1])))
        vtemp_err = max(vtemp_err, np.max(np.abs(model[:, 2] - sweep[:, 2])))
        if (code_ref, code_tmp) == (mid, mid):
            model_supply = supply

    # and over supply at the corner's temperature, mid codes
    macro_supply = run_macro_supply(folder, includes, vdd, mid, mid)
    if not np.allclose(model_supply[:, 0], macro_supply[:, 0]):
        raise sim.SimulationError("model and macro supply sweeps are at other points")
    model_shift = model_supply[:, 1] - np.interp(vdd, model_supply[:, 0], model_supply[:, 1])
    macro_shift = macro_supply[:, 1] - np.interp(vdd, macro_supply[:, 0], macro_supply[:, 1])

    print(f"vref_err_mv = {vref_err * 1e3:.4f}")
    print(f"vtemp_err_mv = {vtemp_err * 1e3:.4f}")
    print(f"supply_err_mv = {np.max(np.abs(model_shift - macro_shift)) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, fit.FitError, datasheet.ConstantsError, ValueError) as error:
        sys.exit(f"model: {error}")
