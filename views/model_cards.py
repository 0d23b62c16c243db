#!/usr/bin/env python3
"""The model bench's fitted card of each corner, as build/views/farvis_CORNER.model."""
import argparse
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
VIEWS = ROOT / "build" / "views"
FIT = VIEWS / "fit"
CORNERS = ("tt", "slow_cold", "fast_hot")
CARD = re.compile(r"^\.model farvis_fit farvis( \w+=\S+)+$")


class CardError(RuntimeError):
    pass


def fit_command(run, jobs):
    return ["signoff", "sim", "signoff/farvis.toml", "model", "--corner", ",".join(CORNERS),
            "--samples", "0", "--out", str(run), "-j", str(jobs)]


def corner_names():
    limits = tomllib.loads((ROOT / "signoff" / "farvis.limits.toml").read_text())
    names = {}
    for corner in limits["corner"]:
        passives = f", {corner['res']} passives" if "res" in corner else ""
        names[corner["name"]] = f"{corner['process']}{passives}, {corner['vdd']} V, {corner['temp']} C"
    return names


def fitted_card(run, corner):
    path = run / "spec" / "model" / corner / "farvis_fit.model"
    if not path.exists():
        raise CardError(f"{path} missing, the model bench did not fit {corner}")
    card = path.read_text().strip()
    if not CARD.match(card):
        raise CardError(f"{path} is no card of the farvis model")
    return card


def write_cards(run, folder, cells="drawn"):
    names = corner_names()
    cards = {corner: fitted_card(run, corner) for corner in CORNERS}
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for corner, card in cards.items():
        path = folder / f"farvis_{corner}.model"
        path.write_text(f"* farvis model card for {corner} ({names[corner]}), fitted on the {cells} cells "
                        f"by benches/model_bench.py and written by views/model_cards.py\n{card}\n")
        written.append(path)
    return written


def main():
    parser = argparse.ArgumentParser(description="fitted model cards of the three corners")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="cores of the fitting run")
    parser.add_argument("--run", type=pathlib.Path,
                        help="take the cards of this earlier run of the model bench at the three corners")
    parser.add_argument("--to", type=pathlib.Path, default=VIEWS, help="folder of the cards")
    parser.add_argument("--schematic", action="store_true",
                        help="fit on the schematic cells, or say that the earlier run did")
    args = parser.parse_args()

    run = args.run
    if run is None:
        run = FIT
        for corner in CORNERS:
            (run / "spec" / "model" / corner / "farvis_fit.model").unlink(missing_ok=True)
        command = fit_command(run, args.jobs) + (["--schematic"] if args.schematic else [])
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        print(result.stdout, end="")
        if result.returncode != 0:
            raise CardError(f"{' '.join(command)} failed\n{result.stderr.strip()}")

    for path in write_cards(run, args.to, "schematic" if args.schematic else "drawn"):
        print(path)


if __name__ == "__main__":
    try:
        main()
    except CardError as error:
        sys.exit(f"model cards: {error}")
