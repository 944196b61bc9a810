"""Wiring capacitance per net of an extracted netlist (signoff's pex or extract output).

    python -m checks.netcap build/signoff/vco/netlists/ring.spice

A net's pieces (NET__a_1_2n1 and the like) count as the net. A capacitor between two nets counts
on both, so the column sums to more than the total; the last line gives the total of the
capacitors once each, which is signoff's wiring figure.
"""
from __future__ import annotations

import argparse
import re
import sys
from collections import defaultdict

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpn]?)f?$", re.I)


class InputError(Exception):
    """A netlist that can't be read: str() is the one line shown."""


def farads(text, where):
    m = VALUE.match(text)
    if not m:
        raise InputError(f"{where}: not a capacitance: {text!r}")
    return float(m.group(1)) * SCALE[m.group(2).lower()]


def base(node):
    return node.split("__")[0]


def read(path):
    """(per-net capacitance in F, total in F) of the capacitors in path."""
    try:
        lines = open(path).read().splitlines()
    except OSError as e:
        raise InputError(f"{path}: {e.strerror}") from None
    per_net = defaultdict(float)
    total = 0.0
    found = False
    for number, line in enumerate(lines, 1):
        if not line[:1] in "Cc":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise InputError(f"{path}:{number}: capacitor with {len(fields)} fields: {line!r}")
        value = farads(fields[3], f"{path}:{number}")
        if value < 0:
            raise InputError(f"{path}:{number}: negative capacitance: {line!r}")
        found = True
        total += value
        a, b = base(fields[1]), base(fields[2])
        per_net[a] += value
        if b != a:
            per_net[b] += value
    if not found:
        raise InputError(f"{path}: no capacitor")
    return dict(per_net), total


def main(argv=None):
    p = argparse.ArgumentParser(prog="checks/netcap.py", description=__doc__.splitlines()[0])
    p.add_argument("netlist")
    args = p.parse_args(argv)
    try:
        per_net, total = read(args.netlist)
    except InputError as e:
        print(f"netcap: {e}", file=sys.stderr)
        return 2
    for net, value in sorted(per_net.items(), key=lambda x: (-x[1], x[0])):
        print(f"{net:16} {value * 1e15:8.2f} fF")
    print(f"total {total * 1e15:.2f} fF of wiring in {args.netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
