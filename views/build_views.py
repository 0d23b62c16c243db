#!/usr/bin/env python3
"""The integrator's views of the macro in build/views: GDS, LEF, Verilog stub, compiled model, cards, netlist."""
import argparse
import pathlib
import re
import shutil
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from views import write_stub  # noqa: E402

ROOT = write_stub.ROOT
VIEWS = ROOT / "build" / "views"
GDS = ROOT / "build" / "layout" / "farvis.gds"
LEF_WRITER = ROOT / "layout" / "farvis_lef.py"
OSDI = ROOT / "build" / "model" / "farvis.osdi"
MODEL_SOURCE = ROOT / "model" / "farvis.va"
MACRO_CONFIG = ROOT / "signoff" / "farvis_macro.toml"


class ViewError(RuntimeError):
    pass


def run(command):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise ViewError(f"{' '.join(command)} failed\n{(result.stdout + result.stderr).strip()[-1500:]}")
    return result.stdout


def gds(args):
    if not GDS.exists():
        raise ViewError(f"{GDS.relative_to(ROOT)} missing, draw the top cell with python3 layout/farvis.py")
    shutil.copyfile(GDS, VIEWS / "farvis.gds")
    return [VIEWS / "farvis.gds"]


def check_pins(lef_text, ports):
    pins = sorted(re.findall(r"^\s*PIN\s+(\S+)", lef_text, re.M))
    if pins != sorted(ports):
        raise ViewError(f"the LEF's pins {pins} are not the ports of subckt farvis {sorted(ports)}")


def lef(args):
    if not LEF_WRITER.exists():
        raise ViewError(f"{LEF_WRITER.relative_to(ROOT)} missing, so nothing writes the LEF yet")
    run([sys.executable, str(LEF_WRITER.relative_to(ROOT))])
    path = VIEWS / "farvis.lef"
    if not path.exists():
        raise ViewError(f"{LEF_WRITER.relative_to(ROOT)} ran but wrote no {path.relative_to(ROOT)}")

    try:
        ports = write_stub.subckt_ports(write_stub.NETLIST.read_text(), "farvis")
    except write_stub.StubError as error:
        raise ViewError(str(error)) from None
    check_pins(path.read_text(), ports)
    return [path]


def stub(args):
    run([sys.executable, "views/write_stub.py", "--out", str(VIEWS / "farvis.v")])
    return [VIEWS / "farvis.v"]


def model(args):
    if not OSDI.exists():
        raise ViewError(f"{OSDI.relative_to(ROOT)} missing, run make model")
    if OSDI.stat().st_mtime < MODEL_SOURCE.stat().st_mtime:
        raise ViewError(f"{OSDI.relative_to(ROOT)} is older than {MODEL_SOURCE.relative_to(ROOT)}, run make model")
    shutil.copyfile(OSDI, VIEWS / "farvis.osdi")
    return [VIEWS / "farvis.osdi"]


def netlist(args):
    if not MACRO_CONFIG.exists():
        raise ViewError(f"{MACRO_CONFIG.relative_to(ROOT)} does not exist yet, so the drawn macro cannot be extracted")
    run(["signoff", "extract", str(MACRO_CONFIG.relative_to(ROOT)), "farvis", "--to", str(VIEWS)])
    path = VIEWS / "farvis.spice"
    if not path.exists():
        raise ViewError(f"signoff extract wrote no {path.relative_to(ROOT)}")
    return [path]


def cards(args):
    command = [sys.executable, "views/model_cards.py", "-j", str(args.jobs), "--to", str(VIEWS)]
    if args.run:
        command += ["--run", str(args.run.resolve())]
    return [pathlib.Path(line) for line in run(command).splitlines() if line.endswith(".model")]


# each step and its files, which go before it runs so that a failed step leaves none of an earlier build
STEPS = {
    "gds": (gds, ["farvis.gds"]),
    "stub": (stub, ["farvis.v"]),
    "lef": (lef, ["farvis.lef"]),
    "model": (model, ["farvis.osdi"]),
    "netlist": (netlist, ["farvis.spice"]),
    "cards": (cards, ["farvis_tt.model", "farvis_slow_cold.model", "farvis_fast_hot.model"]),
}


def main():
    parser = argparse.ArgumentParser(description="the integrator's views of farvis in build/views")
    parser.add_argument("steps", nargs="*", metavar="STEP", help=f"some of {', '.join(STEPS)} (default: all)")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="cores of the model fit")
    parser.add_argument("--run", type=pathlib.Path,
                        help="take the cards from this earlier model-bench run instead of fitting")
    args = parser.parse_args()
    unknown = sorted(set(args.steps) - set(STEPS))
    if unknown:
        parser.error(f"no step {', '.join(unknown)}")
    steps = [step for step in STEPS if not args.steps or step in args.steps]

    VIEWS.mkdir(parents=True, exist_ok=True)
    failures = []
    for step in steps:
        function, names = STEPS[step]
        for name in names:
            (VIEWS / name).unlink(missing_ok=True)
        try:
            written = function(args)
        except ViewError as error:
            failures.append(f"{step}: {error}")
            print(f"{step}: FAILED", flush=True)
            continue
        for path in written:
            print(f"{step}: {path.relative_to(ROOT)}", flush=True)

    for failure in failures:
        print(failure, file=sys.stderr)
    if failures:
        sys.exit(f"views: {len(failures)} of {len(steps)} steps failed")


if __name__ == "__main__":
    main()
