#!/usr/bin/env python3
"""Verilog stub of the macro's pins, in the port order of subckt farvis in spice/farvis.spice."""
import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLIST = ROOT / "spice" / "farvis.spice"
STUB = ROOT / "build" / "views" / "farvis.v"
ANALOG = ("vdd", "vss", "vref", "vtemp")
CODE_BIT = re.compile(r"^trim_(ref|tmp)[0-4]$")


class StubError(RuntimeError):
    pass


def subckt_ports(text, name):
    joined = re.sub(r"\n\+", " ", text)
    heads = [line.split()[2:] for line in joined.splitlines()
             if re.match(rf"^\.subckt\s+{name}(\s|$)", line, re.I)]
    if len(heads) != 1:
        raise StubError(f"{len(heads)} definitions of subckt {name}, not one")
    ports = [token.lower() for token in heads[0] if "=" not in token]
    if len(set(ports)) != len(ports):
        raise StubError(f"subckt {name} names a port twice")
    return ports


def direction(port):
    if port in ANALOG:
        return "inout"
    if CODE_BIT.match(port):
        return "input"
    raise StubError(f"port {port} is neither an analog pin nor a code bit, so the stub cannot place it")


def stub(ports, source):
    lines = [f"// pins of the farvis macro, written by views/write_stub.py from {source}",
             "// the datasheet's TRIM_REF[4:0] and TRIM_TMP[4:0] are the scalar pins trim_ref4 .. trim_ref0",
             "// and trim_tmp4 .. trim_tmp0, as the layout labels them, with bit 0 the least significant",
             "(* blackbox *)",
             "module farvis ("]
    declarations = [f"    {direction(port)} wire {port}" for port in ports]
    lines.append(",\n".join(declarations))
    lines += [");", "endmodule"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Verilog stub of the farvis macro's pins")
    parser.add_argument("--netlist", type=pathlib.Path, default=NETLIST)
    parser.add_argument("--out", type=pathlib.Path, default=STUB)
    args = parser.parse_args()
    try:
        text = args.netlist.read_text()
    except OSError as error:
        raise StubError(f"{args.netlist}: {error.strerror}") from None
    try:
        source = args.netlist.resolve().relative_to(ROOT)
    except ValueError:
        source = args.netlist
    result = stub(subckt_ports(text, "farvis"), source)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(result)
    print(args.out)


if __name__ == "__main__":
    try:
        main()
    except StubError as error:
        sys.exit(f"stub: {error}")
