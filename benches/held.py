#!/usr/bin/env python3
"""Current into each held node at the end of bench held, device by device."""

import argparse
import csv
import fnmatch
import math
import os
import re
import sys
from pathlib import Path

# Held nodes under each of the deck's own instances. A pattern takes both the schematic's
# hierarchy (xamp1.mid) and the flattened names of an extraction (xamp1_mid).
HELD = {
    "xcore": ("in1", "in2", "x*[._]mid"),
    "xdet": ("x*[._]rep_hold", "x*[._]middle", "x*[._]well1", "x*[._]well2"),
}

SHOW_FILE = "held_show.txt"
RAW_FILE = "held.raw"
TABLE_FILE = "held_devices.csv"
TABLE_COLUMNS = ("label", "node", "node_v", "device", "type", "terminals", "other_nodes", "current_fa")

# The kit's PSP build carries a fixed 1e-15 S from drain to source, independent of size,
# m and gmin, that its operating-point currents leave out. It is part of what the circuit
# simulates, so it goes into the drain and source currents here.
PSP_DRAIN_SOURCE_S = 1e-15

MOS_TERMINALS = ("d", "g", "s", "b")
MOS_OUTPUTS = ("ide", "ige", "ise", "ibe")
CAPACITOR_CELLS = {"cap_cmim", "cparasitic"}
TWO_NODE = set("crlvibdfh")
FOUR_NODE = set("eg")
FORCING = set("vibefghlrd")
SIZE_KEYS = ("w", "l", "ng", "m", "c")
RSHUNT_FLOOR = 1e15
GMIN_CEILING = 1e-15
NGSPICE_GMIN = 1e-12


class HeldError(Exception):
    pass


# netlist

def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped, lower case."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s\$|;", line, maxsplit=1)[0].strip()
        if line.startswith("+"):
            if not lines:
                raise HeldError(f"{path}: continuation with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def tokens(line):
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"(?:[^\s{]|\{[^}]*\})+", line)


class Element:
    def __init__(self, line):
        fields = tokens(line)
        self.name = fields[0]
        self.letter = self.name[0]
        self.text = line
        self.cell = None
        self.params = {}
        if self.letter == "x":
            split = next((i for i, f in enumerate(fields) if "=" in f), len(fields))
            if split < 3:
                raise HeldError(f"cannot read instance: {line}")
            self.nodes = fields[1:split - 1]
            self.cell = fields[split - 1]
            for field in fields[split:]:
                key, _, value = field.partition("=")
                self.params[key] = value
        elif self.letter in TWO_NODE:
            self.nodes = fields[1:3]
            self.value = fields[3] if len(fields) > 3 else ""
        elif self.letter in FOUR_NODE:
            self.nodes = fields[1:5]
        elif self.letter == "k":
            self.nodes = []
        else:
            raise HeldError(f"no reader for element {self.name}: {line}")


def read_netlist(run_dir):
    """Subcircuits and top-level elements of run.sp and the files it includes from its folder."""
    run_dir = Path(run_dir)
    subckts, top, options = {}, [], []

    def read(path):
        current = None
        for line in logical_lines(path):
            if line.startswith(".include"):
                target = line.split(None, 1)[1].strip("'\" ")
                target_path = (run_dir / target).resolve()
                if target_path.parent == run_dir.resolve():
                    if not target_path.is_file():
                        raise HeldError(f"{path} includes {target}, which is missing")
                    read(target_path)
                continue
            if line.startswith(".subckt"):
                if current is not None:
                    raise HeldError(f"{path}: nested .subckt {line}")
                fields = [f for f in tokens(line)[2:] if "=" not in f]
                current = (tokens(line)[1], fields, [])
                continue
            if line.startswith(".ends"):
                if current is None:
                    raise HeldError(f"{path}: .ends without .subckt")
                name, ports, elements = current
                subckts.setdefault(name, (ports, elements))  # ngspice keeps the first definition
                current = None
                continue
            if line.startswith(".option"):
                options.append(line)
                continue
            if line.startswith(".control"):
                break
            if line.startswith("."):
                continue
            (current[2] if current else top).append(Element(line))
        if current is not None:
            raise HeldError(f"{path}: .subckt {current[0]} has no .ends")

    read(run_dir / "run.sp")
    if not top:
        raise HeldError(f"{run_dir / 'run.sp'}: no elements")
    return subckts, top, options


class Device:
    def __init__(self, path, element, nodes):
        self.path = path
        self.element = element
        self.nodes = nodes

    @property
    def kind(self):
        return self.element.cell or self.element.letter

    def size(self):
        if self.element.cell:
            sizes = [f"{k}={self.element.params[k]}" for k in SIZE_KEYS if k in self.element.params]
            return " ".join([self.element.cell] + sizes)
        return f"{self.element.letter.upper()} {self.element.value}".strip()


def flatten(subckts, top):
    """Every leaf device with its nodes named as ngspice names them."""
    devices = []

    def expand(elements, prefix, ports, depth):
        if depth > 50:
            raise HeldError(f"subcircuits nested too deep at {prefix}")
        for element in elements:
            nodes = [node if node == "0" else ports.get(node, prefix + node) for node in element.nodes]
            path = prefix + element.name
            if element.cell in subckts:
                formal, children = subckts[element.cell]
                if len(formal) != len(nodes):
                    raise HeldError(f"{path}: {len(nodes)} nodes for {element.cell}, which has {len(formal)}")
                expand(children, path + ".", dict(zip(formal, nodes)), depth + 1)
            else:
                devices.append(Device(path, element, nodes))

    expand(top, "", {}, 0)
    return devices


def check_options(options):
    """Refuses a run whose simulator shunts leak into the held nodes.

    ngspice takes the last value that any .option line gives. After a failed operating point
    the default gmin stays in the devices as a leak of about 1 pA/V on every held node.
    """
    gmin = NGSPICE_GMIN
    for line in options:
        for value in re.findall(r"\brshunt=(\S+)", line):
            if spice_number(value) < RSHUNT_FLOOR:
                raise HeldError(f"the run sets rshunt={value}, a leak on every held node: {line}")
        for value in re.findall(r"\bgmin=(\S+)", line):
            gmin = spice_number(value)
    if gmin > GMIN_CEILING:
        raise HeldError(f"the run keeps gmin at {gmin:g}, a leak on every held node; set it to {GMIN_CEILING:g}")


def spice_number(text):
    match = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise HeldError(f"not a number: {text}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
             "f": 1e-15, None: 1.0}[match.group(2)]
    return float(match.group(1)) * scale


# what the deck wrote

def read_raw(path):
    """Time and node voltages of an ascii ngspice rawfile."""
    path = Path(path)
    if not path.is_file():
        raise HeldError(f"no rawfile {path}")
    lines = path.read_text().splitlines()
    header = {}
    for line in lines:
        if line.startswith("Variables:") or line.startswith("Values:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        start = lines.index("Variables:")
        values_at = lines.index("Values:")
    except (KeyError, ValueError):
        raise HeldError(f"{path}: not an ascii rawfile") from None
    if header.get("Flags") != "real":
        raise HeldError(f"{path}: flags {header.get('Flags')}, expected real")
    names = []
    for line in lines[start + 1:start + 1 + count]:
        fields = line.split()
        if len(fields) < 3:
            raise HeldError(f"{path}: bad variable line {line!r}")
        names.append(fields[1].lower())
    numbers = " ".join(lines[values_at + 1:]).split()
    if len(numbers) != points * (count + 1):
        raise HeldError(f"{path}: {len(numbers)} numbers for {points} points of {count} variables")
    try:
        table = [[float(x) for x in numbers[p * (count + 1) + 1:(p + 1) * (count + 1)]] for p in range(points)]
    except ValueError:
        raise HeldError(f"{path}: a value is not a number") from None
    if points < 2 or names[0] != "time":
        raise HeldError(f"{path}: needs time and at least two points")
    waves = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name)
        if match or index == 0:
            waves[match.group(1) if match else "time"] = [row[index] for row in table]
    times = waves["time"]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise HeldError(f"{path}: time does not increase")
    return waves


def read_show(path):
    """ide, ige, ise and ibe of each OSDI instance from ngspice's show with altshow set."""
    path = Path(path)
    if not path.is_file():
        raise HeldError(f"no device dump {path}")
    entries, current = {}, None
    for line in path.read_text().splitlines():
        match = re.match(r"^(\S+):$", line)
        if match:
            current = entries.setdefault(match.group(1).lower(), {})
            continue
        match = re.match(r"^\s+(ide|ige|ise|ibe)\s+(\S+)$", line)
        if match and current is not None:
            try:
                current[match.group(1)] = float(match.group(2))
            except ValueError:
                current[match.group(1)] = None
    if not entries:
        raise HeldError(f"{path}: no device in it")
    return entries


# currents

def mos_terminal_currents(polarity, outputs, volts):
    """Current into each terminal (d, g, s, b) of a kit MOS from its PSP operating-point outputs.

    polarity is +1 for NMOS and -1 for PMOS. PSP reports a PMOS with the signs of the
    equivalent NMOS, and a device whose channel runs from the source named in the
    netlist to the drain with drain and source swapped.
    """
    drain, gate, source, bulk = (polarity * outputs[key] for key in MOS_OUTPUTS)
    if polarity * (volts["d"] - volts["s"]) < 0:
        drain, source = source, drain
    floor = PSP_DRAIN_SOURCE_S * (volts["d"] - volts["s"])
    return {"d": drain + floor, "g": gate, "s": source - floor, "b": bulk}


def mos_polarity(cell):
    if cell.endswith("nmos"):
        return 1
    if cell.endswith("pmos"):
        return -1
    return None


def osdi_index(show):
    """Show entries by the path of the kit subcircuit instance that holds them."""
    index = {}
    for name, values in show.items():
        if not name.startswith("n.") or "." not in name[2:]:
            continue
        path = name[2:].rsplit(".", 1)[0]
        if path in index:
            raise HeldError(f"two OSDI instances under {path}")
        index[path] = values
    return index


def held_nodes(nodes, held=HELD):
    """(label, node) of every held node found among the flattened nodes."""
    found = []
    for scope, patterns in held.items():
        inside = sorted(node[len(scope) + 1:] for node in nodes if node.startswith(scope + "."))
        for pattern in patterns:
            matches = [rel for rel in inside if fnmatch.fnmatchcase(rel, pattern)]
            if not matches:
                raise HeldError(f"no node {pattern} under {scope} in the simulated netlist")
            bare = pattern.split("]")[-1]
            for rel in matches:
                label = bare if len(matches) == 1 else rel.replace(".", "_")
                found.append((label, f"{scope}.{rel}"))
    labels = [label for label, _ in found]
    if len(set(labels)) != len(labels):
        raise HeldError(f"held node labels repeat: {labels}")
    return found


def node_rows(node, devices, osdi, volts):
    rows = []
    for device in devices:
        on_node = [i for i, n in enumerate(device.nodes) if n == node]
        if not on_node:
            continue
        element = device.element
        polarity = mos_polarity(element.cell) if element.cell else None
        if element.letter in FORCING and not element.cell:
            raise HeldError(f"{device.path} ({element.text}) sits on held node {node}")
        if polarity and len(device.nodes) == 4:
            outputs = osdi.get(device.path)
            if outputs is None or any(outputs.get(key) is None for key in MOS_OUTPUTS):
                raise HeldError(f"no terminal currents of {device.path} in {SHOW_FILE}")
            terminal_volts = {t: volts_of(volts, n) for t, n in zip(MOS_TERMINALS, device.nodes)}
            currents = mos_terminal_currents(polarity, outputs, terminal_volts)
            names = MOS_TERMINALS
            into_node = -sum(currents[names[i]] for i in on_node)
        elif element.cell in CAPACITOR_CELLS or (element.letter == "c" and not element.cell):
            names = ("plus", "minus")
            into_node = 0.0
        else:
            raise HeldError(f"no current model for {device.path} ({device.kind}) on held node {node}")
        others = [f"{names[i]}={n} {volts_of(volts, n):.4f} V" for i, n in enumerate(device.nodes)
                  if i not in on_node]
        rows.append({"device": device.path, "type": device.size(),
                     "terminals": " ".join(names[i] for i in on_node), "other_nodes": "; ".join(others),
                     "current_fa": into_node * 1e15})
    if not rows:
        raise HeldError(f"no device on held node {node}")
    rows.sort(key=lambda row: -abs(row["current_fa"]))
    return rows


def volts_of(volts, node):
    if node == "0":
        return 0.0
    if node not in volts:
        raise HeldError(f"no voltage of node {node} in {RAW_FILE}")
    return volts[node]


def slope(times, values, span):
    """Least-squares slope over the last span seconds."""
    pairs = [(t, v) for t, v in zip(times, values) if t >= times[-1] - span * (1 + 1e-9)]
    if len(pairs) < 3:
        raise HeldError(f"fewer than three samples in the last {span * 1e6:g} us")
    mean_t = sum(t for t, _ in pairs) / len(pairs)
    mean_v = sum(v for _, v in pairs) / len(pairs)
    spread = sum((t - mean_t) ** 2 for t, _ in pairs)
    return sum((t - mean_t) * (v - mean_v) for t, v in pairs) / spread


def analyse(run_dir, held=HELD, span=5e-6):
    subckts, top, options = read_netlist(run_dir)
    check_options(options)
    devices = flatten(subckts, top)
    waves = read_raw(Path(run_dir) / RAW_FILE)
    volts = {name: wave[-1] for name, wave in waves.items() if name != "time"}
    osdi = osdi_index(read_show(Path(run_dir) / SHOW_FILE))
    nodes = {node for device in devices for node in device.nodes}
    results = []
    for label, node in held_nodes(nodes, held):
        rows = node_rows(node, devices, osdi, volts)
        results.append({"label": label, "node": node, "volts": volts_of(volts, node),
                        "slope": slope(waves["time"], waves[node], span),
                        "total_fa": sum(row["current_fa"] for row in rows), "rows": rows})
    return results


def write_table(results, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=TABLE_COLUMNS)
        writer.writeheader()
        for result in results:
            for row in result["rows"]:
                writer.writerow({"label": result["label"], "node": result["node"],
                                 "node_v": f"{result['volts']:.6f}", **row,
                                 "current_fa": f"{row['current_fa']:.6g}"})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="the run's folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.run_dir:
        print("held.py: no run folder and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        results = analyse(args.run_dir)
    except (HeldError, OSError) as error:
        print(f"held.py: {error}", file=sys.stderr)
        return 1
    for result in results:
        if not all(math.isfinite(result[key]) for key in ("total_fa", "volts", "slope")):
            print(f"held.py: {result['node']} has a value that is not finite", file=sys.stderr)
            return 1
    write_table(results, Path(args.run_dir) / TABLE_FILE)
    for result in results:
        print(f"{result['label']}_fa = {result['total_fa']:.6g}")
        print(f"{result['label']}_mv = {result['volts'] * 1e3:.4f}")
        print(f"{result['label']}_uv_per_us = {result['slope']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
