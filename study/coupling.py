"""Sum the coupling capacitance between two nets of an extracted netlist."""

import argparse
import re
import sys
from pathlib import Path

UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}
VALUE = re.compile(r"^([-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?)([afpn]?)$", re.I)


class CouplingError(ValueError):
    pass


def net_of(node):
    """Net of an extracted node; with wire resistance a net's other pieces are NET__*."""
    return node.split("__")[0].lower()


def coupling_ff(text, first, second):
    first, second = first.lower(), second.lower()
    seen = set()
    total = 0.0
    for number, line in enumerate(text.splitlines(), 1):
        if not line[:1].upper() == "C":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise CouplingError(f"line {number}: capacitor without two nodes and a value: {line!r}")
        match = VALUE.match(fields[3])
        if not match:
            raise CouplingError(f"line {number}: value {fields[3]!r} is not a number")
        a, b = net_of(fields[1]), net_of(fields[2])
        seen.update((a, b))
        if {a, b} == {first, second}:
            total += float(match.group(1)) * UNITS[match.group(2).lower()]
    for net in (first, second):
        if net not in seen:
            raise CouplingError(f"net {net} has no capacitor in the netlist")
    return total * 1e15


def main(argv=None):
    parser = argparse.ArgumentParser(prog="study/coupling.py")
    parser.add_argument("netlist")
    parser.add_argument("pairs", nargs="+", help="NET1:NET2")
    args = parser.parse_args(argv)
    text = Path(args.netlist).read_text()
    for pair in args.pairs:
        first, second = pair.split(":")
        print(f"{first}:{second} = {coupling_ff(text, first, second):.3f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
