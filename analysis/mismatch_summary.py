#!/usr/bin/env python3
"""Summary of a long mismatch run of the trim bench, read from each sample's log."""
import argparse
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "farvis.limits.toml"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
# figure, limit row that holds it
JUDGED = {"vref_tc_ppm": "vref_tc_mismatch", "vtemp_err_c": "vtemp_error"}
SPREAD = ("vref_tc_ppm", "vtemp_err_c", "ref_code", "tmp_code", "code_margin", "i1_min_ua",
          "vref_untrimmed_mv", "vref_tc_untrimmed_ppm")


class SummaryError(RuntimeError):
    pass


def limits(path=LIMITS):
    rows = {row["name"]: row for row in tomllib.loads(pathlib.Path(path).read_text())["spec"]}
    return {figure: rows[row]["max"] for figure, row in JUDGED.items()}


def read_sample(log):
    """Figures of one sample, or the reason it gave no figures."""
    figures, reason = {}, None
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise SummaryError(f"{log}: {line.strip()} is not finite")
            figures[match.group(1)] = value
        elif line.startswith("trim:"):
            reason = line
    if reason is None and not all(name in figures for name in JUDGED):
        reason = "no figures and no reason in the log"
    return figures, reason


def summarise(folder, bounds):
    logs = sorted(pathlib.Path(folder).glob("spec/trim/*_sample_*/command.log"),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not logs:
        raise SummaryError(f"{folder}: no sample logs under spec/trim")
    samples, failed = {}, []
    for log in logs:
        name = log.parent.name
        figures, reason = read_sample(log)
        if reason:
            failed.append((name, reason))
            continue
        samples[name] = figures
        for figure, bound in bounds.items():
            if figures[figure] > bound:
                failed.append((name, f"{figure} = {figures[figure]:g}, over {bound:g}"))
    return len(logs), samples, failed


def spread(samples, figure):
    values = [figures[figure] for figures in samples.values() if figure in figures]
    if not values:
        return None
    worst = max(samples, key=lambda name: samples[name].get(figure, -math.inf))
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / max(len(values) - 1, 1))
    return min(values), max(values), mean, sigma, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the --out folder of the signoff sim run")
    folder = parser.parse_args(argv).folder
    try:
        count, samples, failed = summarise(folder, limits())
    except (OSError, SummaryError, ValueError, KeyError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 2

    print(f"samples = {count}")
    print(f"failed = {len({name for name, _ in failed})}")
    print("figure               least      greatest   mean       sigma      greatest at")
    for figure in SPREAD:
        found = spread(samples, figure)
        if found is None:
            print(f"{figure:20} not printed by the bench")
            continue
        least, greatest, mean, sigma, worst = found
        print(f"{figure:20} {least:<10.4g} {greatest:<10.4g} {mean:<10.4g} {sigma:<10.4g} {worst}")
    for name, reason in failed:
        print(f"fail {name}: {reason}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
