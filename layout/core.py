#!/usr/bin/env python3
"""Drawn cells of the askrx core, built with klayout.db and the IHP SG13G2 PCells."""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORE_NETLIST = ROOT / "spice" / "askrx_core.spice"
SPLITTER_NETLIST = ROOT / "spice" / "askrx_splitter.spice"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via4": (66, 0), "metal4": (50, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0),
    "boundary": (189, 0),
}
LABEL_DATATYPE = 25


class LayoutError(Exception):
    pass


def um(value):
    """um to integer nm, the database unit here."""
    return int(round(value * 1000))


# Kit and PCells

def load_kit():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LayoutError("PDK_ROOT is not set")
    klayout_tech = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout"
    python_dir = klayout_tech / "python"
    if not (python_dir / "sg13g2_pycell_lib").is_dir():
        raise LayoutError(f"no IHP SG13G2 PCell library under {python_dir}")
    if os.environ.get("KLAYOUT_PATH") != str(klayout_tech):
        raise LayoutError(f"KLAYOUT_PATH must be {klayout_tech}")
    sys.path[:0] = [str(python_dir), str(python_dir / "pycell4klayout-api" / "source" / "python")]
    try:
        import klayout.db as db
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    except ImportError as error:
        raise LayoutError(f"cannot load the kit's PCells: {error}")
    if db.Library.library_by_name("SG13_dev") is None:
        raise LayoutError("the PCell library SG13_dev was not registered")
    return db


class Drawing:
    def __init__(self, db):
        self.db = db
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.indexes = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.pcells = {}

    def pcell(self, name, **params):
        """One PCell variant, made once. Parameters are strings, as the kit expects."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise LayoutError(f"the kit has no PCell {name} in SG13_dev")
            if name in ("nmos", "pmos"):
                self.check_device(cell, name, params)
            self.pcells[key] = cell
        return self.pcells[key]

    def check_device(self, cell, name, params):
        # A finger the PCell cannot contact comes out with no Cont and no error.
        contacts = self.db.Region(cell.begin_shapes_rec(self.indexes["cont"]))
        if contacts.count() < 2:
            raise LayoutError(f"the {name} PCell drew {params} without contacts")

    def region(self, cell, layer):
        return self.db.Region(cell.begin_shapes_rec(self.indexes[layer])).merged()


class Shapes:
    """Boxes in nm drawn into one cell."""

    def __init__(self, drawing, cell):
        self.drawing, self.cell, self.db = drawing, cell, drawing.db

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.drawing.indexes[layer]).insert(
            self.db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2)

    def label(self, layer, text, x, y):
        number, _ = LAYERS[layer]
        index = self.drawing.layout.layer(number, LABEL_DATATYPE)
        self.cell.shapes(index).insert(self.db.Text(text, x, y))

    def place(self, child, x, y, mirror=False, rotation=0):
        trans = self.db.Trans(rotation, mirror, x, y)
        self.cell.insert(self.db.CellInstArray(child.cell_index(), trans))
        return trans


# Netlists

def spice_lines(path):
    """Logical lines of a SPICE file, continuations joined and comments dropped."""
    if not path.is_file():
        raise LayoutError(f"no netlist at {path}")
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split(";")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise LayoutError(f"{path}: continuation with nothing before it")
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)
    return lines


def read_subckt(path, name):
    """(parameter values, instance lines) of one subcircuit. .param lines of the file and of
    the files that it includes count as well, so a count can move into a small .param file."""
    params, body, inside = {}, None, False
    for line in spice_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include":
            params.update(read_subckt((path.parent / words[1].strip("'\"")).resolve(), None)[0])
        elif keyword == ".param":
            params.update(assignments(" ".join(words[1:])))
        elif keyword == ".subckt" and len(words) > 1 and words[1] == name:
            inside, body = True, []
            params.update(assignments(line))
        elif keyword == ".ends":
            inside = False
        elif inside:
            body.append(line)
    return params, body


def assignments(text):
    return {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", text)}


SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_number(text, params):
    text = text.strip().lower()
    if text.startswith("{") and text.endswith("}"):
        name = text[1:-1].strip()
        if name not in params:
            raise LayoutError(f"no value for the parameter {name}")
        return spice_number(params[name], params)
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?[a-z]*", text)
    if not match:
        raise LayoutError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1)


def values_of(line, path, *keys):
    values = assignments(" ".join(line.split()[1:]))
    missing = [key for key in keys if key not in values]
    if missing:
        raise LayoutError(f"{path}: {line.split()[0]} has no {', '.join(missing)}")
    return values


def mim_units(path=CORE_NETLIST):
    """MIM unit counts of the core, read from the netlist that holds them.

    C_B is in1 to env, C_k is in1 to ck_bot and the stage 2 coupling C_c is in2 to out1.
    Every unit must be the same cap_cmim.
    """
    params, body = read_subckt(path, "askrx_core")
    if body is None:
        raise LayoutError(f"{path} has no subcircuit askrx_core")
    counts, sizes = {}, set()
    for line in body:
        words = line.split()
        if len(words) < 4 or words[3] != "cap_cmim":
            continue
        values = values_of(line, path, "w", "l")
        sizes.add((spice_number(values["w"], params), spice_number(values["l"], params)))
        copies = spice_number(values.get("m", "1"), params)
        if copies != int(copies):
            raise LayoutError(f"{words[0]} has a fractional m")
        pair = (words[1], words[2])
        counts[pair] = counts.get(pair, 0) + int(copies)
    named = {"C_B": ("in1", "env"), "C_k": ("in1", "ck_bot"), "C_c": ("in2", "out1")}
    missing = [name for name, pair in named.items() if pair not in counts]
    if missing or len(counts) != len(named):
        raise LayoutError(f"unexpected MIM capacitors in {path}: {sorted(counts)}")
    if len(sizes) != 1:
        raise LayoutError(f"the MIM units of {path} differ in size: {sorted(sizes)}")
    width, length = sizes.pop()
    return {name: counts[pair] for name, pair in named.items()}, (width, length)


def splitter_devices(path=SPLITTER_NETLIST):
    """{name: (model, drain, gate, source, bulk, w, l, ng)} of the splitter's MOS devices."""
    _, body = read_subckt(path, "askrx_splitter")
    if body is None:
        raise LayoutError(f"{path} has no subcircuit askrx_splitter")
    devices = {}
    for line in body:
        words = line.split()
        if "cparasitic" in words:
            continue
        if len(words) < 6 or words[0][0].lower() != "x" or words[5] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            raise LayoutError(f"{path}: cannot draw {line}")
        values = values_of(line, path, "w", "l")
        if values.get("m", "1") != "1":
            raise LayoutError(f"{path}: {words[0]} has m={values['m']}, draw its copies as instances")
        devices[words[0][1:]] = (words[5], *words[1:5], values["w"], values["l"], values.get("ng", "1"))
    return devices


# Phase splitter

SPLITTER_COLUMNS = [
    # P device, N device, terminal on the left of each, mirrored
    ("dp", "dn", ("d", "d"), False),
    ("tp", "tn", ("s", "s"), False),
    ("gp1", "gn2", ("s", "s"), False),
    ("gp2", "gn1", ("s", "s"), False),
    ("ip", "in", ("s", "s"), False),
    ("np1", "nn1", ("d", "d"), False),
    ("np2", "nn2", ("s", "d"), False),
    ("up", "un", ("s", "s"), True),
    ("ep", "en", ("s", "s"), True),
]
PIN_NETS = ("data", "data_b")
RAIL_NETS = {"N": "vss", "P": "vdd"}

GAP = um(0.6)            # activ to activ between columns
CHANNEL = um(1.6)        # N activ bottom to P activ bottom
TRACK_PITCH = um(0.42)
FIRST_TRACK = um(0.45)   # activ edge to the nearest track
RAIL_SPACE = um(0.3)
GATE_CONTACT = um(0.33)  # activ edge to the gate contact centre
JOG = um(0.5)
VIA = um(0.19)
VIA1_PAD = um(0.29)
STACK_PAD = um(0.39)
GATE_METAL = um(0.26)
WIRE = um(0.2)
END = um(0.145)          # wire end beyond a via centre


class Splitter:
    def __init__(self, drawing):
        self.drawing = drawing
        self.db = drawing.db
        self.devices = splitter_devices()
        placed = {name for column in SPLITTER_COLUMNS for name in column[:2]}
        if placed != set(self.devices):
            raise LayoutError(f"the splitter's placement and netlist differ in {sorted(placed ^ set(self.devices))}")
        self.cell = drawing.layout.create_cell("askrx_splitter")
        self.shapes = Shapes(drawing, self.cell)
        self.access = {"N": {}, "P": {}}   # zone: net: [(x, strip box)]
        self.metal3 = {}                   # net: x of its Metal3 line
        self.metal3_ends = {}              # net: [y of its via2s]
        self.rail_lines = []               # Metal3 from a pass gate to a rail: (x, y0, y1)
        self.labels = []

    def draw(self):
        self.place_devices()
        self.plan_metal3()
        self.tracks = {zone: self.track_plan(zone) for zone in ("N", "P")}
        self.draw_wells_and_rails()
        self.draw_gates()
        self.draw_tracks()
        self.draw_metal3()
        self.draw_labels()
        return self.cell

    # Devices

    def device_cell(self, name):
        model, _, _, _, _, width, length, fingers = self.devices[name]
        return self.drawing.pcell("pmos" if model.endswith("pmos") else "nmos", w=width, l=length, ng=fingers)

    def geometry(self, cell, trans):
        d = self.drawing
        activ = d.region(cell, "activ").transformed(trans)
        poly = d.region(cell, "poly").transformed(trans)
        strips = sorted((p.bbox() for p in d.region(cell, "metal1").transformed(trans).each()), key=lambda box: box.left)
        if len(strips) != 2:
            raise LayoutError(f"{cell.name}: expected two source/drain strips, found {len(strips)}")
        return {"activ": activ.bbox(), "gate": (poly & activ).bbox(), "poly": poly.bbox(), "strips": strips}

    def place_devices(self):
        self.y_n, self.y_p = 0, CHANNEL
        self.columns, previous_right = [], None
        for p_name, n_name, left_terminals, mirrored in SPLITTER_COLUMNS:
            rotation = 2 if mirrored else 0
            at_origin = {name: self.geometry(self.device_cell(name), self.db.Trans(rotation, mirrored, 0, 0))
                         for name in (p_name, n_name)}
            left_extent = max(g["gate"].center().x - g["activ"].left for g in at_origin.values())
            right_extent = max(g["activ"].right - g["gate"].center().x for g in at_origin.values())
            x = left_extent if previous_right is None else previous_right + GAP + left_extent
            previous_right = x + right_extent

            column = {"x": x, "left": x - left_extent, "right": previous_right, "p": p_name, "n": n_name, "shape": {}}
            for name, zone, left in ((p_name, "P", left_terminals[0]), (n_name, "N", left_terminals[1])):
                row_y = self.y_p if zone == "P" else self.y_n
                dx = x - at_origin[name]["gate"].center().x
                dy = row_y - at_origin[name]["activ"].bottom
                trans = self.shapes.place(self.device_cell(name), dx, dy, mirror=mirrored, rotation=rotation)
                shape = self.geometry(self.device_cell(name), trans)
                column["shape"][name] = shape

                _, drain, _, source, _, _, _, _ = self.devices[name]
                nets = (drain, source) if left == "d" else (source, drain)
                for strip, net in zip(shape["strips"], nets):
                    self.access[zone].setdefault(net, []).append((strip.center().x, strip))
            self.columns.append(column)

        self.p_top = max(column["shape"][column["p"]]["activ"].top for column in self.columns)
        self.pin_x = {PIN_NETS[0]: self.columns[0]["left"] - GAP - WIRE,
                      PIN_NETS[1]: self.columns[-1]["right"] + GAP + WIRE}
        self.x0 = self.pin_x[PIN_NETS[0]] - um(0.8)
        self.x1 = self.pin_x[PIN_NETS[1]] + um(0.8)

    def gate_nets(self, column):
        return self.devices[column["p"]][2], self.devices[column["n"]][2]

    def plan_metal3(self):
        self.metal3.update(self.pin_x)
        for column in self.columns:
            p_gate, n_gate = self.gate_nets(column)
            if p_gate == n_gate and any(p_gate in self.access[zone] for zone in ("N", "P")):
                if p_gate in self.metal3:
                    raise LayoutError(f"{p_gate} drives two gate columns")
                self.metal3[p_gate] = column["x"]

    # Metal2 tracks beside the rails

    def track_plan(self, zone):
        """Left-edge packing of each net's span onto tracks, the nearest to the row first."""
        spans = []
        for net, found in self.access[zone].items():
            if net == RAIL_NETS[zone]:
                continue
            xs = [x for x, _ in found] + ([self.metal3[net]] if net in self.metal3 else [])
            if len(xs) < 2:
                raise LayoutError(f"the splitter's net {net} ends at one terminal")
            spans.append((min(xs) - END, max(xs) + END, net))
        tracks = []
        for left, right, net in sorted(spans):
            for track in tracks:
                if track[-1][1] + um(0.25) <= left:
                    track.append((left, right, net))
                    break
            else:
                tracks.append([(left, right, net)])
        return tracks

    def track_y(self, zone, number):
        if zone == "N":
            return self.y_n - FIRST_TRACK - TRACK_PITCH * number
        return self.p_top + FIRST_TRACK + TRACK_PITCH * number

    # Wells, implant, rails and ties

    def draw_wells_and_rails(self):
        s, d = self.shapes, self.drawing
        vss_top = self.track_y("N", len(self.tracks["N"]) - 1) - VIA1_PAD // 2 - RAIL_SPACE
        vdd_bottom = self.track_y("P", len(self.tracks["P"]) - 1) + VIA1_PAD // 2 + RAIL_SPACE
        self.rail = {"vss": (vss_top - um(0.8), vss_top), "vdd": (vdd_bottom, vdd_bottom + um(1.3))}
        for low, high in self.rail.values():
            s.box("metal1", self.x0, low, self.x1, high)

        length = f"{(self.x1 - self.x0 - um(0.6)) / 1000:.3f}u"
        # the tap PCells run along y, so they are turned by 90 degrees
        s.place(d.pcell("ptap1", w="0.5u", l=length), self.x1 - um(0.3), self.rail["vss"][0] + um(0.15), rotation=1)
        s.place(d.pcell("ntap1", w="1u", l=length), self.x1 - um(0.3), self.rail["vdd"][0] + um(0.15), rotation=1)

        s.box("nwell", self.x0, self.y_p - um(0.6), self.x1, self.rail["vdd"][1] + um(0.3))
        s.box("psd", self.x0 + um(0.3), self.y_p - um(0.3), self.x1 - um(0.3), self.p_top + um(0.3))
        s.box("boundary", self.x0, self.rail["vss"][0], self.x1, self.rail["vdd"][1] + um(0.3))

    # Gates

    def gate_pad(self, x, y_contact, poly_box, upwards):
        s = self.shapes
        if upwards:
            s.box("poly", poly_box.left, poly_box.top - um(0.01), poly_box.right, y_contact)
        else:
            s.box("poly", poly_box.left, y_contact, poly_box.right, poly_box.bottom + um(0.01))
        s.square("poly", x, y_contact, um(0.30))
        s.square("cont", x, y_contact, um(0.16))
        s.square("metal1", x, y_contact, GATE_METAL)

    def stack(self, x, y):
        """Metal1 up to Metal3 at one point."""
        s = self.shapes
        s.square("metal1", x, y, VIA1_PAD)
        s.square("via1", x, y, VIA)
        s.square("metal2", x, y, STACK_PAD)
        s.square("via2", x, y, VIA)

    def draw_gates(self):
        s = self.shapes
        y_n_contact = self.y_n + um(0.3) + GATE_CONTACT
        y_p_contact = self.y_p - GATE_CONTACT
        y_middle = (y_n_contact + y_p_contact) // 2
        for column in self.columns:
            x = column["x"]
            p_gate, n_gate = self.gate_nets(column)
            self.gate_pad(x, y_n_contact, column["shape"][column["n"]]["poly"], True)
            self.gate_pad(x, y_p_contact, column["shape"][column["p"]]["poly"], False)

            if p_gate == n_gate:
                s.box("metal1", x - GATE_METAL // 2, y_n_contact, x + GATE_METAL // 2, y_p_contact)
                if self.metal3.get(p_gate) == x:
                    self.stack(x, y_middle)
                    self.metal3_ends.setdefault(p_gate, []).append(y_middle)
                else:
                    self.labels.append(("metal1", p_gate, x, y_middle))
                continue

            # A pass gate: its NMOS gate is tied to vdd and its PMOS gate to vss, each on a
            # Metal3 line of its own, so the two gate contacts move apart sideways.
            if (n_gate, p_gate) != ("vdd", "vss"):
                raise LayoutError(f"the gates of {column['p']} ({p_gate}) and {column['n']} ({n_gate}) cannot be joined")
            for net, y, side in (("vdd", y_n_contact, -1), ("vss", y_p_contact, +1)):
                x_line = x + side * JOG
                y_rail = sum(self.rail[net]) // 2
                s.box("metal1", x, y - GATE_METAL // 2, x_line, y + GATE_METAL // 2)
                self.stack(x_line, y)
                self.stack(x_line, y_rail)
                self.rail_lines.append((x_line, y, y_rail))

    # Source and drain wiring

    def draw_tracks(self):
        s = self.shapes
        for zone, tracks in self.tracks.items():
            for number, track in enumerate(tracks):
                y = self.track_y(zone, number)
                for left, right, net in track:
                    s.box("metal2", left, y - WIRE // 2, right, y + WIRE // 2)
                    for x, strip in self.access[zone][net]:
                        self.strip_to(strip, y)
                        s.square("metal1", x, y, VIA1_PAD)
                        s.square("via1", x, y, VIA)
                    if net in self.metal3:
                        s.square("via2", self.metal3[net], y, VIA)
                        self.metal3_ends.setdefault(net, []).append(y)
            rail = RAIL_NETS[zone]
            for _, strip in self.access[zone].get(rail, []):
                self.strip_to(strip, self.rail[rail][1] if zone == "N" else self.rail[rail][0])

    def strip_to(self, strip, y):
        self.shapes.box("metal1", strip.left, min(y, strip.bottom), strip.right, max(y, strip.top))

    def draw_metal3(self):
        lines = [(x, min(self.metal3_ends.get(net, [0])), max(self.metal3_ends.get(net, [0])), net)
                 for net, x in self.metal3.items()]
        lines += [(x, min(y0, y1), max(y0, y1), "pass gate") for x, y0, y1 in self.rail_lines]
        for x, low, high, net in lines:
            if high - low < TRACK_PITCH:
                raise LayoutError(f"the Metal3 line of {net} joins nothing")
            self.shapes.box("metal3", x - WIRE // 2, low - END, x + WIRE // 2, high + END)

    def draw_labels(self):
        s = self.shapes
        for net in PIN_NETS:
            ends = self.metal3_ends[net]
            s.label("metal3", net, self.metal3[net], (min(ends) + max(ends)) // 2)
        for layer, net, x, y in self.labels:
            s.label(layer, net, x, y)
        for net, (low, high) in self.rail.items():
            s.label("metal1", net, self.x0 + um(0.4), (low + high) // 2)



# MIM array

MIM_PITCH = um(6.0)
MIM_TOP_NET = {"C_B": "in1", "C_k": "in1", "C_c": "in2", "dummy": "vss"}
MIM_BOTTOM_NET = {"C_B": "env", "C_k": "ck_bot", "C_c": "out1", "dummy": "vss"}


def mim_grid(units):
    """Smallest odd by odd inner grid, no wider than two columns more than its height."""
    needed = 1 + units["C_B"] + 2 * units["C_c"]
    best = None
    for rows in range(1, 41, 2):
        for columns in (rows, rows + 2):
            if rows * columns >= needed and columns >= units["C_c"] and (best is None or rows * columns < best[0] * best[1]):
                best = (rows, columns)
    if best is None:
        raise LayoutError(f"no MIM grid holds {needed} units")
    return best


def mim_roles(units):
    """{(row, column): role} over the inner grid, row 0 at the bottom."""
    rows, columns = mim_grid(units)
    roles = {(row, column): "C_B" for row in range(rows) for column in range(columns)}
    roles[(rows // 2, columns // 2)] = "C_k"

    # The images of the coupling units and any spare units are dummies, in point-symmetric
    # pairs, so the centroid of C_B stays on C_k.
    for k in range(units["C_c"]):
        roles[(0, columns - 1 - k)] = "C_c"
        roles[(rows - 1, k)] = "dummy"
    spare = sum(role == "C_B" for role in roles.values()) - units["C_B"]
    candidates = sorted((slot for slot, role in roles.items() if role == "C_B"),
                        key=lambda slot: (-abs(slot[0] - rows // 2) - abs(slot[1] - columns // 2), slot))
    for slot in candidates:
        if spare <= 0:
            break
        image = (rows - 1 - slot[0], columns - 1 - slot[1])
        for one in (slot, image)[: min(spare, 2)]:
            if roles[one] == "C_B":
                roles[one] = "dummy"
                spare -= 1
    return roles, rows, columns


class MimArray:
    def __init__(self, drawing):
        self.drawing = drawing
        self.units, (width, length) = mim_units()
        if (um(width * 1e6), um(length * 1e6)) != (um(4), um(4)):
            raise LayoutError(f"the MIM unit is {width * 1e6:g} x {length * 1e6:g} um, the array is drawn for 4 x 4 um")
        self.cell = drawing.layout.create_cell("askrx_mim")
        self.shapes = Shapes(drawing, self.cell)
        self.unit = drawing.pcell("cmim", w="4u", l="4u")

    def draw(self):
        inner, rows, columns = mim_roles(self.units)
        # the full grid has the dummy ring round the inner grid
        self.roles = {(row, column): "dummy" for row in range(rows + 2) for column in range(columns + 2)}
        self.roles.update({(row + 1, column + 1): role for (row, column), role in inner.items()})
        self.rows, self.columns = rows, columns

        counted = {role: sum(r == role for r in inner.values()) for role in ("C_B", "C_k", "C_c")}
        if counted != self.units:
            raise LayoutError(f"the MIM grid holds {counted}, the netlist asks for {self.units}")

        for (row, column) in self.roles:
            self.shapes.place(self.unit, column * MIM_PITCH, row * MIM_PITCH)
        self.draw_bridges()
        self.draw_ring_ties()
        self.draw_exits()
        s = self.shapes
        s.box("boundary", -um(0.6), self.port_y, (columns + 2) * MIM_PITCH - um(1.4), (rows + 2) * MIM_PITCH - um(1.4))
        return self.cell

    def origin(self, slot):
        return slot[1] * MIM_PITCH, slot[0] * MIM_PITCH

    # Plates

    def draw_bridges(self):
        s = self.shapes
        for slot, role in self.roles.items():
            x, y = self.origin(slot)
            for neighbour, horizontal in (((slot[0], slot[1] + 1), True), ((slot[0] + 1, slot[1]), False)):
                if neighbour not in self.roles:
                    continue
                other = self.roles[neighbour]
                if MIM_TOP_NET[role] == MIM_TOP_NET[other]:
                    if horizontal:
                        s.box("topmetal1", x + um(3.79), y + um(1.18), x + MIM_PITCH + um(0.21), y + um(2.82))
                    else:
                        s.box("topmetal1", x + um(1.18), y + um(3.79), x + um(2.82), y + MIM_PITCH + um(0.21))
                if MIM_BOTTOM_NET[role] == MIM_BOTTOM_NET[other]:
                    if horizontal:
                        s.box("metal5", x + um(4.5), y + um(1.0), x + MIM_PITCH - um(0.5), y + um(3.0))
                    else:
                        s.box("metal5", x + um(1.0), y + um(4.5), x + um(3.0), y + MIM_PITCH - um(0.5))

    def draw_ring_ties(self):
        """Each dummy's top plate to its bottom plate, through TopVia1 in the ring's bridges."""
        s = self.shapes
        for row in (0, self.rows + 1):
            for column in range(self.columns + 1):
                x, y = self.origin((row, column))
                s.square("topvia1", x + um(5.0), y + um(2.0), um(0.42))

    # Exits

    def draw_exits(self):
        s = self.shapes
        middle = self.columns // 2
        exits = {   # net: (inner column, metal that leaves the array)
            "env": (max(middle - 2, 0), "metal4"),
            "in1": (middle - 1, "topmetal2"),
            "ck_bot": (middle, "metal4"),
            "out1": (self.columns - self.units["C_c"], "metal4"),
            "in2": (self.columns - 1, "topmetal2"),
        }
        used = [column for column, _ in exits.values()]
        if len(set(used)) != len(used):
            raise LayoutError(f"the MIM array is too narrow for its exits: {exits}")

        stack_y = -um(2.6)
        self.port_y = stack_y - um(2.0)
        for net, (column, metal) in exits.items():
            row = self.rows // 2 + 1 if net == "ck_bot" else 1
            slot = (row, column + 1)
            role = self.roles[slot]
            plate_net = MIM_BOTTOM_NET[role] if metal == "metal4" else MIM_TOP_NET[role]
            if plate_net != net:
                raise LayoutError(f"the exit of {net} lands on a {role} unit")
            x, y = self.origin(slot)
            x += um(2.0)
            if metal == "metal4":
                start = y - um(0.3)     # in the bottom plate's margin, clear of the MIM
                s.square("via4", x, start, um(0.19))
                s.box("metal4", x - um(0.2), self.port_y, x + um(0.2), start + um(0.25))
            else:
                # TopMetal1 cannot pass between two dummy plates at its 1.64 um space,
                # so the top-plate nets cross the ring on TopMetal2.
                s.square("topvia2", x, y + um(2.0), um(0.9))
                s.box("topmetal2", x - um(1.0), stack_y - um(1.0), x + um(1.0), y + um(3.0))
                s.square("topvia2", x, stack_y, um(0.9))
                s.square("topmetal1", x, stack_y, um(2.0))
                s.square("topvia1", x, stack_y, um(0.42))
                s.square("metal5", x, stack_y, um(1.0))
                s.square("via4", x, stack_y, um(0.19))
                s.box("metal4", x - um(0.2), self.port_y, x + um(0.2), stack_y + um(0.25))
            s.label("metal4", net, x, self.port_y + um(0.2))
        s.label("metal5", "vss", um(2.0), -um(0.4))


# Core floorplan

EXIT_CHANNEL = um(4.0)   # room under the array for the Metal4 exits to turn


def core_cell(drawing, mim, splitter):
    cell = drawing.layout.create_cell("askrx_core")
    shapes = Shapes(drawing, cell)
    mim_box, splitter_box = mim.bbox(), splitter.bbox()
    shapes.place(mim, 0, 0)
    shapes.place(splitter, mim_box.right - splitter_box.right,
                 mim_box.bottom - EXIT_CHANNEL - splitter_box.top)
    return cell


def main(argv):
    if len(argv) != 2:
        print("usage: core.py OUTPUT_FOLDER", file=sys.stderr)
        return 2
    out = Path(argv[1])
    try:
        db = load_kit()
        drawing = Drawing(db)
        splitter = Splitter(drawing).draw()
        mim = MimArray(drawing).draw()
        core = core_cell(drawing, mim, splitter)
    except LayoutError as error:
        print(f"core.py: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    for cell in (splitter, mim, core):
        path = out / f"{cell.name}.gds"
        cell.write(str(path), options)
        box = cell.dbbox()
        print(f"wrote {path}: {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
