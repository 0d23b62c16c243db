import argparse
import json
import sys
from pathlib import Path

from .constants import ConstantsError, load
from .procedure import TrimReject, compute_codes, read_measurements, split_rows, verify

DEFAULT_CONSTANTS = Path(__file__).with_name("datasheet.json")


def build_parser():
    parser = argparse.ArgumentParser(
        prog="python -m trim", description="Production trim of the VREF and VTEMP codes.",
        epilog="A trimmed part reads T = h^-1((VTEMP - v0) / s_tmp), with v0 and the curve h "
               "of its shape_index, which the constants file's tables give.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in (
        ("codes", "compute both codes from the mid-code readings"),
        ("verify", "compute the codes and check the verification readings taken at them"),
    ):
        command = commands.add_parser(name, help=text, description=text)
        command.add_argument("measurements", metavar="MEAS.csv")
        command.add_argument("--constants", default=str(DEFAULT_CONSTANTS),
                             help="datasheet constants (default: %(default)s)")
        command.add_argument("--out", metavar="FILE.json",
                             help="result file, written only when the part is accepted")
        command.add_argument("--part", help="part to trim when the file holds several")
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        constants = load(args.constants)
    except ConstantsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    try:
        readings = read_measurements(args.measurements, args.part)
        mid, others = split_rows(readings, constants)
        if args.command == "codes":
            codes = compute_codes(mid, constants)
            verification = None
        else:
            verification = verify(mid, others, constants)
            codes = verification.codes
    except TrimReject as error:
        print(f"rejected: {error}", file=sys.stderr)
        return 1

    part = readings[0].part
    result = {
        "part": part,
        "ref_code": codes.ref_code,
        "tmp_code": codes.tmp_code,
        "ref_margin": codes.ref_margin,
        "tmp_margin": codes.tmp_margin,
        "margin_ok": codes.margin_ok,
        "ref_code_exact": codes.ref_exact,
        "tmp_code_exact": codes.tmp_exact,
        "shape_index": codes.shape_index,
    }
    if verification is not None:
        result.update(
            vref_error_steps=verification.vref_error_steps,
            vtemp_error_steps=verification.vtemp_error_steps,
            v0_v=verification.v0,
        )

    print(f"part = {part}")
    print(f"ref_code = {codes.ref_code}")
    print(f"tmp_code = {codes.tmp_code}")
    print(f"ref_margin = {codes.ref_margin}")
    print(f"tmp_margin = {codes.tmp_margin}")
    print(f"margin_ok = {'yes' if codes.margin_ok else 'no'}")
    print(f"shape_index = {codes.shape_index:.4f}")
    if verification is not None:
        print(f"vref_error_steps = {verification.vref_error_steps:+.3f}")
        print(f"vtemp_error_steps = {verification.vtemp_error_steps:+.3f}")
        print(f"v0 = {verification.v0:.7f} V")
        print("accepted")

    if args.out:
        try:
            Path(args.out).write_text(json.dumps(result, indent=2) + "\n")
        except OSError as error:
            print(f"error: cannot write {args.out}: {error.strerror}", file=sys.stderr)
            return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
