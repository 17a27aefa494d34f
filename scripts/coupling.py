#!/usr/bin/env python3
"""Wiring capacitance from a quiet net to the nets that swing, read from an extracted netlist."""
import argparse
import fnmatch
import re
import sys
from pathlib import Path

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)f?$", re.IGNORECASE)


class CannotRead(Exception):
    pass


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise CannotRead(f"cannot read the capacitance {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2).lower(), 1)


def capacitors(path):
    """{(net, net): farads} over every C line, each pair sorted and summed."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CannotRead(f"cannot read {path}: {error.strerror}")
    pairs = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or not words[0][0] in "cC":
            continue
        if len(words) < 4:
            raise CannotRead(f"{path}:{number}: cannot read {line.strip()!r}")
        try:
            value = farads(words[3])
        except CannotRead as error:
            raise CannotRead(f"{path}:{number}: {error}")
        key = tuple(sorted(words[1:3]))
        pairs[key] = pairs.get(key, 0.0) + value
    if not pairs:
        raise CannotRead(f"{path} has no capacitor")
    return pairs


def coupling(pairs, victim, aggressors):
    """(total on the victim, {other net: farads}, sum over the nets that match an aggressor pattern)."""
    found = {}
    for (first, second), value in pairs.items():
        if victim in (first, second) and first != second:
            other = second if first == victim else first
            found[other] = found.get(other, 0.0) + value
    if not found:
        raise CannotRead(f"no capacitance on the net {victim}")
    total = sum(found.values())
    swinging = sum(value for net, value in found.items() if any(fnmatch.fnmatchcase(net, pattern) for pattern in aggressors))
    return total, found, swinging


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--victim", required=True)
    parser.add_argument("--aggressors", nargs="+", required=True, help="net names or glob patterns")
    parser.add_argument("--max", type=float, help="bound on the sum over the aggressors, fF")
    args = parser.parse_args(argv)

    try:
        total, found, swinging = coupling(capacitors(args.netlist), args.victim, args.aggressors)
    except CannotRead as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 2

    for net, value in sorted(found.items(), key=lambda item: -item[1]):
        print(f"  {net:24} {value * 1e15:9.4f} fF")
    print(f"{args.victim}_wiring_ff = {total * 1e15:.4f}")
    print(f"{args.victim}_aggressor_ff = {swinging * 1e15:.4f}")
    if args.max is not None and swinging * 1e15 > args.max:
        print(f"coupling: {swinging * 1e15:.4f} fF from the aggressors to {args.victim} is over {args.max:g} fF")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
