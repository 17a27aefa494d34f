#!/usr/bin/env python3
"""Write the synthesised sequencer as a SPICE subcircuit of kit standard cells."""

import argparse
import json
import re
import sys

PORTS = ["clk", "en", "rearm", "sc0", "sc1", "sc2", "sc3", "ir0", "ir1",
         "settle", "rst2", "rst1", "ready", "group1", "group2", "group3", "vdd", "vss"]
VECTORS = {"settle_cycles": ("sc", 0), "index_range": ("ir", 0), "ck_group": ("group", 1)}
RAILS = {"VDD": "vdd", "VSS": "vss"}


def read_subckts(path):
    ports = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                ports[fields[1]] = fields[2:]
    return ports


def port_net(name, index, width):
    if name in VECTORS:
        prefix, first = VECTORS[name]
        return f"{prefix}{index + first}"
    return name if width == 1 else f"{name}_{index}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("cells", help="kit sg13g2_stdcell.spice")
    parser.add_argument("output")
    parser.add_argument("--wire-cap", default="2f",
                        help="cparasitic on every internal net (0 for none)")
    args = parser.parse_args()

    with open(args.json) as handle:
        module = json.load(handle)["modules"]["askrx_seq"]
    subckts = read_subckts(args.cells)

    # Net names: ports first, then the public names Yosys kept
    names = {}
    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            names[bit] = port_net(name, index, len(port["bits"]))
    for name, net in sorted(module["netnames"].items()):
        if net.get("hide_name"):
            continue
        for index, bit in enumerate(net["bits"]):
            if bit not in names and isinstance(bit, int):
                clean = re.sub(r"\W", "_", name)
                names[bit] = clean if len(net["bits"]) == 1 else f"{clean}_{index}"

    def net_of(bit):
        if isinstance(bit, str):
            sys.exit(f"constant {bit!r} left on a cell pin, run hilomap first")
        return names.setdefault(bit, f"n{bit}")

    missing = sorted(set(p for p in PORTS if p not in ("vdd", "vss"))
                     - set(names.values()))
    if missing:
        sys.exit(f"ports missing from the netlist: {missing}")

    lines = [f".subckt askrx_seq {' '.join(PORTS)}"]
    used = set()
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in subckts:
            sys.exit(f"{name}: {kind} is not a kit cell")
        pins = []
        for pin in subckts[kind]:
            if pin in RAILS:
                pins.append(RAILS[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None or len(bits) != 1:
                sys.exit(f"{name}: pin {pin} of {kind} is not connected")
            pins.append(net_of(bits[0]))
        extra = set(cell["connections"]) - set(subckts[kind])
        if extra:
            sys.exit(f"{name}: pins {sorted(extra)} are not on {kind}")
        used.update(pins)
        label = f"i{index}" if name.startswith("$") else re.sub(r"\W", "_", name)
        lines.append(f"x{label} {' '.join(pins)} {kind}")

    # Estimated wire load
    if args.wire_cap not in ("0", "0f"):
        for net in sorted(used - set(PORTS)):
            lines.append(f"xc_{net} {net} vss cparasitic c={args.wire_cap}")

    lines.append(".ends askrx_seq")
    with open(args.output, "w") as handle:
        handle.write("* askrx sequencer, generated from the Yosys netlist\n")
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
