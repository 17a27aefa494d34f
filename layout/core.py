#!/usr/bin/env python3
"""Drawn askrx core, built with klayout.db and the IHP SG13G2 PCells."""
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORE_NETLIST = ROOT / "spice" / "askrx_core.spice"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0),
    "salblock": (28, 0), "extblock": (111, 0), "boundary": (189, 0),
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
        text = raw.split(";")[0].split("$ ")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise LayoutError(f"{path}: continuation with nothing before it")
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)
    return lines


def read_netlist(path):
    """(parameter values, {subcircuit: (ports, instance lines)}) of a file and the files it includes."""
    params, subckts, current = {}, {}, None
    for line in spice_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include":
            more_params, more_subckts = read_netlist((path.parent / words[1].strip("'\"")).resolve())
            params.update(more_params)
            subckts.update(more_subckts)
        elif keyword == ".param":
            params.update(assignments(" ".join(words[1:])))
        elif keyword == ".subckt" and len(words) > 1:
            params.update(assignments(" ".join(words[2:])))
            current = ([word for word in words[2:] if "=" not in word], [])
            subckts[words[1]] = current
        elif keyword == ".ends":
            current = None
        elif current is not None:
            current[1].append(line)
    return params, subckts


def read_subckt(path, name):
    """(parameter values, instance lines) of one subcircuit, or None for the lines if it is missing."""
    params, subckts = read_netlist(path)
    return params, subckts[name][1] if name in subckts else None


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


def core_mims(path):
    """(parameters, [((top, bottom), line)]) of every cap_cmim line of the core."""
    params, body = read_subckt(path, "askrx_core")
    if body is None:
        raise LayoutError(f"{path} has no subcircuit askrx_core")
    mims = [(tuple(line.split()[1:3]), line) for line in body
            if len(line.split()) >= 4 and line.split()[3] == "cap_cmim"]
    return params, mims


def mim_units(path=CORE_NETLIST):
    """MIM unit counts of the core by role, read from the netlist that holds them.

    C_B is in1 to env, C_k is in1 to ck_bot, code group N (C_k<N>) is in1 to ck<N>_bot and the
    stage 2 coupling C_c is in2 to out1. Every unit must be the same cap_cmim.
    """
    params, mims = core_mims(path)
    counts, sizes = {}, set()
    for pair, line in mims:
        if pair == RELEASE_CAP:
            continue
        values = values_of(line, path, "w", "l")
        sizes.add((spice_number(values["w"], params), spice_number(values["l"], params)))
        copies = spice_number(values.get("m", "1"), params)
        if copies != int(copies):
            raise LayoutError(f"{line.split()[0]} has a fractional m")
        counts[pair] = counts.get(pair, 0) + int(copies)
    named = {role: nets for role, nets in MIM_NETS.items() if role != "dummy"}
    for top, bottom in counts:
        group = re.fullmatch(r"ck(\d+)_bot", bottom)
        if top == "in1" and group:
            named[f"C_k{group.group(1)}"] = (top, bottom)
    missing = [name for name, pair in named.items() if pair not in counts]
    if missing or len(counts) != len(named):
        raise LayoutError(f"unexpected MIM capacitors in {path}: {sorted(counts)}")
    if len(sizes) != 1:
        raise LayoutError(f"the MIM units of {path} differ in size: {sorted(sizes)}")
    width, length = sizes.pop()
    return {name: counts[pair] for name, pair in named.items()}, (width, length)


def release_cap(path=CORE_NETLIST):
    """(w, l) in m of the one MIM from sel_b to env."""
    params, mims = core_mims(path)
    found = [line for pair, line in mims if pair == RELEASE_CAP]
    if len(found) != 1 or "m=" in found[0].lower():
        raise LayoutError(f"{path} must hold exactly one cap_cmim from {RELEASE_CAP[0]} to {RELEASE_CAP[1]}")
    values = values_of(found[0], path, "w", "l")
    return spice_number(values["w"], params), spice_number(values["l"], params)


class Device:
    """One transistor or resistor of the flat core. Sizes are um strings, as the PCells take them."""

    def __init__(self, name, kind, nets, w, l, fingers=1):
        self.name, self.kind, self.nets = name, kind, nets
        self.w, self.l, self.fingers = w, l, fingers

    def params(self):
        if self.kind == "rppd":
            return dict(w=self.w, l=self.l, b="0")
        return dict(w=self.w, l=self.l, ng=str(self.fingers))


MOS_KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


def um_text(meters):
    value = round(meters * 1e6, 4)
    return f"{value:g}u"


def flat_core(path=CORE_NETLIST, top="askrx_core"):
    """(ports, {name: Device}) of the core with its subcircuits expanded. Names and inner nets
    take the instance path with dots (amp1.head_a, amp1.vp). MIM units and wire loads are left out."""
    params, subckts = read_netlist(path)
    if top not in subckts:
        raise LayoutError(f"{path} has no subcircuit {top}")
    ports, lines = subckts[top]
    devices = {}

    def expand(lines, prefix, nets):
        for line in lines:
            words = line.split()
            nodes = [word for word in words[1:] if "=" not in word]
            if not words[0].lower().startswith("x") or len(nodes) < 2:
                raise LayoutError(f"{path}: cannot draw {line}")
            model, nodes = nodes[-1], [nets.get(node, prefix + node) for node in nodes[:-1]]
            name = prefix + words[0][1:].lower()
            values = assignments(" ".join(words[1:]))
            if values.get("m", "1") != "1" and model != "cap_cmim":
                raise LayoutError(f"{name} has m={values['m']}; draw its copies as instances")
            if model in MOS_KINDS:
                size = values_of(line, path, "w", "l")
                fingers = int(spice_number(values.get("ng", "1"), params))
                devices[name] = Device(name, MOS_KINDS[model], dict(zip("dgsb", nodes)),
                                       um_text(spice_number(size["w"], params)),
                                       um_text(spice_number(size["l"], params)), fingers)
            elif model == "rppd":
                size = values_of(line, path, "w", "l")
                if spice_number(values.get("b", "0"), params) != 0:
                    raise LayoutError(f"{name}: only unbent rppd is drawn")
                devices[name] = Device(name, "rppd", dict(zip("abs", nodes)),
                                       um_text(spice_number(size["w"], params)),
                                       um_text(spice_number(size["l"], params)))
            elif model in ("cap_cmim", "cparasitic"):
                continue
            elif model in subckts:
                inner_ports, inner_lines = subckts[model]
                if len(inner_ports) != len(nodes):
                    raise LayoutError(f"{name}: {len(nodes)} nodes for the {len(inner_ports)} ports of {model}")
                expand(inner_lines, name + ".", dict(zip(inner_ports, nodes)))
            else:
                raise LayoutError(f"{path}: no way to draw {model} ({name})")

    expand(lines, "", {port: port for port in ports})
    return ports, devices


# Placement
#
# Rows from the top of the transistor area down. P rows sit in an NWell inside an N+ ring on
# vdd, N rows inside a P+ ring on vss. gate_side says which channel of the row takes the
# gates; sources and drains go to the other one. A "dummy:NAME" entry is one finger of NAME's
# length and finger width with every terminal on the ring's rail.

ROWS = [
    ("headers", "pmos", "top", [
        "dummy:amp1.head_a", "amp1.head_a", "amp2.head_a", "amp2.head_b", "amp1.head_b", "dummy:amp1.head_b"]),
    ("stage_p", "pmos", "bottom", [
        "amp1.snh", "amp1.pr2", "amp1.pr1",
        "dummy:amp1.mp_a", "amp1.mp_a", "amp2.mp_a", "amp2.mp_b", "amp1.mp_b", "dummy:amp1.mp_b",
        "amp2.pr1", "amp2.pr2", "amp2.snh"]),
    ("stage_n", "nmos", "top", [
        "level1", "amp1.foot", "amp1.clamp", "amp1.sn2", "amp1.sn1",
        "dummy:amp1.mn_a", "amp1.mn_a", "amp2.mn_a", "amp2.mn_b", "amp1.mn_b", "dummy:amp1.mn_b",
        "amp2.sn1", "amp2.sn2", "amp2.clamp", "amp2.foot", "level2"]),
    ("bias_n", "nmos", "bottom", [
        "d1n", "rn", "en", "g1k", "g1e", "g2k", "g2e", "g3k", "g3e",
        "hbias.foot", "hbias.nd", "hbias.nm",
        "split.dn", "split.tn", "split.gn2", "split.gn1", "split.in", "split.nn1", "split.nn2", "split.un", "split.en"]),
    ("bias_p", "pmos", "top", [
        "d1p",
        "hbias.copy", "hbias.pd", "hbias.c1", "hbias.c2",
        "split.dp", "split.tp", "split.gp1", "split.gp2", "split.gh", "split.ip", "split.np1", "split.np2",
        "split.up", "split.ep"]),
]
RING_NET = {"nmos": "vss", "pmos": "vdd"}

# Stage 2's input pair takes its gate contacts on the source and drain side of its row, so
# in2 never runs in the channel that carries in1 across the common-centroid rows.
GATES_ON_SOURCE_SIDE = {"amp2.mp_a", "amp2.mp_b", "amp2.mn_a", "amp2.mn_b"}

# Stage 1 inputs: no other track runs on the line beside theirs, and no other column comes
# closer than ISOLATION. 1 fF from a full swing moves such a node by about 4 mV.
QUIET_NETS = ("in1",)

# The middle node of the stage 1 reset switch keeps its column as far from the others, because
# the release edge of rst1 coupled into it stays partly on in1. 1.2 fF there lifted the stored
# threshold by about 0.03 of the step. Its tracks share no channel with rst1.
APART_NETS = QUIET_NETS + ("amp1.sn",)

# The release lines swing the full supply as stage 1 leaves reset, and whatever they couple
# into env or a C_k plate at that edge pulls env down until the diode tops it up again, so
# their columns keep ISOLATION from those nets as well.
RELEASE_NETS = ("rst1", "sel_b")
PLATE_NETS = ("env", "ck_bot", "ck1_bot", "ck2_bot", "ck3_bot")

DEVICE_GAP = um(0.6)       # activ to activ in a row
GATE_CONTACT = um(0.33)    # activ edge to the gate contact centre
GATE_PAD = um(0.30)        # poly round the gate contact
GATE_METAL = um(0.26)
CONTACT = um(0.16)
STUB = um(0.16)            # Metal1 from a terminal to its track
VIA = um(0.19)
VIA1_PAD = um(0.29)
STACK_PAD = um(0.40)       # Metal2 under a lone Via2, large enough for M2.d
WIRE = um(0.2)             # Metal2 tracks and Metal3 columns
TRACK_PITCH = um(0.42)
TRACK_GAP = um(0.3)        # end to end on one track line
END = um(0.145)            # wire end beyond a via centre
FIRST_SD_TRACK = um(0.5)   # activ edge to the first source and drain track
FIRST_SD_TRACK_PAST_GATE = um(0.8)   # the same where gate contacts sit on that side
FIRST_GATE_TRACK = um(0.3)  # gate pad edge to the first gate track
COLUMN_PITCH = um(0.6)
ISOLATION = um(2.0)
RING_BAND = um(0.42)       # ring activ
RING_METAL = um(0.30)      # exactly 0.3 um, so the ring is no wide line for M1.e
RING_CLEAR_X = um(1.0)     # device activ to the ring's inner edge
RING_CLEAR_Y = um(0.5)     # outermost track to the ring's inner edge
WELL_MARGIN = um(0.4)
ROW_GAP = um(2.0)          # ring to ring, room for the NWell margin and NW.b
PORT_DROP = um(2.0)        # columns of ports end this far below the lowest ring
MIM_MARGIN = um(0.6)       # Metal5 round the MIM in the cmim PCell
METAL5_SPACE = um(0.3)
ISLAND = um(1.0)           # Metal5 under a lone TopVia1
TOPVIA = um(0.42)
TOP_WIDTH = um(1.64)       # TopMetal1 at its minimum width
TOP_OVER_MIM = um(0.055)   # the PCell's TopMetal1 past the MIM edge
STRAP = um(0.3)            # Metal4, narrow enough to be no wide line
STRAP_END = um(0.15)
RELEASE_CAP_REACH = 2 * (MIM_MARGIN + METAL5_SPACE + ISLAND)


class Row:
    """One row of devices in its own cell, drawn with sources and drains down and gates up.
    Rows whose gates face down are placed mirrored."""

    def __init__(self, drawing, name, kind, gate_side, entries, devices):
        self.drawing, self.db = drawing, drawing.db
        self.name, self.kind, self.gate_side = name, kind, gate_side
        self.rail = RING_NET[kind]
        self.cell = drawing.layout.create_cell(f"row_{name}")
        self.shapes = Shapes(drawing, self.cell)
        self.entries = []
        for entry in entries:
            if entry.startswith("dummy:"):
                model = devices[entry[6:]]
                finger_width = spice_micron(model.w) / model.fingers
                device = Device(entry, kind, {terminal: self.rail for terminal in "dgsb"},
                                um_text(finger_width * 1e-6), model.l)
            else:
                if entry not in devices:
                    raise LayoutError(f"the row {name} places {entry}, which is not in the netlist")
                device = devices[entry]
            if device.kind != kind:
                raise LayoutError(f"{device.name} is a {device.kind} in the {kind} row {name}")
            if device.nets["b"] != self.rail:
                raise LayoutError(f"{device.name} has its bulk on {device.nets['b']}, not on {self.rail}")
            self.entries.append(device)
        # channel: [(x, net, y of the terminal's Metal1 end)]
        self.terminals = {"sd": [], "gate": []}
        self.first_sd = FIRST_SD_TRACK

    def place(self):
        x = 0
        self.device_boxes = []
        for device in self.entries:
            cell = self.drawing.pcell(self.kind, **device.params())
            activ = self.drawing.region(cell, "activ").bbox()
            dx = x - activ.left
            self.shapes.place(cell, dx, -activ.bottom)
            trans = self.db.Trans(dx, -activ.bottom)
            activ = activ.transformed(trans)
            self.device_boxes.append(activ)
            self.draw_terminals(device, cell, trans, activ)
            x = activ.right + DEVICE_GAP
        self.width = x - DEVICE_GAP
        self.top = max(box.top for box in self.device_boxes)

    def draw_terminals(self, device, cell, trans, activ):
        d, s = self.drawing, self.shapes
        strips = sorted((p.bbox().transformed(trans) for p in d.region(cell, "metal1").each()),
                        key=lambda box: box.left)
        if len(strips) != device.fingers + 1:
            raise LayoutError(f"{device.name}: {len(strips)} source and drain strips for {device.fingers} fingers")
        for number, strip in enumerate(strips):
            net = device.nets["s" if number % 2 == 0 else "d"]
            self.terminals["sd"].append((strip.center().x, net, strip.bottom))

        # the fingers are joined by a poly strap above the activ, with one contact in the middle
        poly = d.region(cell, "poly").transformed(trans)
        fingers = sorted((p.bbox() for p in (poly & self.db.Region(activ)).each()), key=lambda box: box.left)
        if len(fingers) != device.fingers:
            raise LayoutError(f"{device.name}: {len(fingers)} gates for {device.fingers} fingers")
        x = fingers[len(fingers) // 2].center().x
        if device.name in GATES_ON_SOURCE_SIDE:
            y = activ.bottom - GATE_CONTACT
            s.box("poly", fingers[0].left, poly.bbox().bottom + um(0.01), fingers[-1].right, y - GATE_PAD // 2)
            self.terminals["sd"].append((x, device.nets["g"], y - GATE_METAL // 2))
            self.first_sd = FIRST_SD_TRACK_PAST_GATE
        else:
            y = activ.top + GATE_CONTACT
            s.box("poly", fingers[0].left, poly.bbox().top - um(0.01), fingers[-1].right, y + GATE_PAD // 2)
            self.terminals["gate"].append((x, device.nets["g"], y + GATE_METAL // 2))
        s.square("poly", x, y, GATE_PAD)
        s.square("cont", x, y, CONTACT)
        s.square("metal1", x, y, GATE_METAL)

    def nets(self, channel):
        return {net for _, net, _ in self.terminals[channel]}

    # Tracks, once the columns are known

    def plan_tracks(self, columns):
        """Left-edge packing of each net's span in each channel. columns: {channel: {net: [x]}} in row x."""
        self.ring_x = (-RING_CLEAR_X - RING_BAND // 2, self.width + RING_CLEAR_X + RING_BAND // 2)
        self.lines = {}
        for channel in ("sd", "gate"):
            reach = {}
            for x, net, _ in self.terminals[channel]:
                reach.setdefault(net, []).append(x)
            for net, xs in columns.get(channel, {}).items():
                reach.setdefault(net, []).extend(xs)
            if self.rail in reach:
                reach[self.rail] += list(self.ring_x)

            spans = []
            for net, xs in reach.items():
                if len(xs) < 2 and net not in columns.get(channel, {}):
                    raise LayoutError(f"the net {net} ends at one terminal in the {channel} channel of {self.name}")
                left, right = min(xs) - END, max(xs) + END
                if right - left < um(0.8):
                    right = left + um(0.8)
                spans.append((left, right, net))

            # The switch's middle node is packed first, on the line next to the row, so its stub
            # stays short beside the in1 stub of sn1.
            lines = []
            for left, right, net in sorted((span for span in spans if span[2] not in QUIET_NETS),
                                           key=lambda span: (span[2] not in APART_NETS, span)):
                for line in lines:
                    if line[-1][1] + TRACK_GAP <= left:
                        line.append((left, right, net))
                        break
                else:
                    lines.append([(left, right, net)])
            # A quiet net takes an outer line of its own, with the line inside it left empty
            # along its span, so no other wire runs beside it.
            for left, right, net in spans:
                if net in QUIET_NETS:
                    inner = lines[-1] if lines else []
                    if any(item[0] < right + TRACK_GAP and left - TRACK_GAP < item[1] for item in inner):
                        lines.append([])
                    lines.append([(left, right, net)])
            self.lines[channel] = lines

    def line_y(self, channel, number):
        if channel == "sd":
            return -self.first_sd - TRACK_PITCH * number
        base = max(y for _, _, y in self.terminals["gate"]) + FIRST_GATE_TRACK + VIA1_PAD // 2
        return base + TRACK_PITCH * number

    def frame(self):
        """Ring inner box in the row's frame."""
        low = self.line_y("sd", max(len(self.lines["sd"]) - 1, 0)) - END - RING_CLEAR_Y
        high = self.line_y("gate", max(len(self.lines["gate"]) - 1, 0)) + END + RING_CLEAR_Y
        return low, high

    def extent(self):
        """(bottom, top) of the row cell once placed, in the row's frame before any mirror."""
        low, high = self.frame()
        margin = RING_BAND + (WELL_MARGIN if self.kind == "pmos" else 0)
        return low - margin, high + margin

    def draw_tracks(self, columns):
        s, joined = self.shapes, set()
        for channel, lines in self.lines.items():
            for number, line in enumerate(lines):
                y = self.line_y(channel, number)
                for left, right, net in line:
                    s.box("metal2", left, y - WIRE // 2, right, y + WIRE // 2)
                    for terminal in self.terminals[channel]:
                        x, terminal_net, end = terminal
                        if terminal_net == net and left < x < right and terminal not in joined:
                            self.stub(channel, x, end, y)
                            joined.add(terminal)
                    for x in columns.get(channel, {}).get(net, []):
                        if left < x < right:
                            s.square("via2", x, y, VIA)
                    if net == self.rail:
                        for x in self.ring_x:
                            if left < x < right:
                                s.square("via1", x, y, VIA)

    def stub(self, channel, x, end, y):
        s = self.shapes
        if channel == "sd":
            s.box("metal1", x - STUB // 2, y, x + STUB // 2, end + um(0.05))
        else:
            s.box("metal1", x - STUB // 2, end - um(0.05), x + STUB // 2, y)
        s.square("metal1", x, y, VIA1_PAD)
        s.square("via1", x, y, VIA)

    def draw_ring_and_wells(self):
        s = self.shapes
        low, high = self.frame()
        x0, x1 = self.ring_x[0] - RING_BAND // 2, self.ring_x[1] + RING_BAND // 2
        y0, y1 = low - RING_BAND, high + RING_BAND
        band = RING_BAND
        for box in ((x0, y0, x1, y0 + band), (x0, y1 - band, x1, y1),
                    (x0, y0, x0 + band, y1), (x1 - band, y0, x1, y1)):
            s.box("activ", *box)
        half = RING_METAL // 2
        cx0, cx1, cy0, cy1 = x0 + band // 2, x1 - band // 2, y0 + band // 2, y1 - band // 2
        for box in ((cx0 - half, cy0 - half, cx1 + half, cy0 + half), (cx0 - half, cy1 - half, cx1 + half, cy1 + half),
                    (cx0 - half, cy0 - half, cx0 + half, cy1 + half), (cx1 - half, cy0 - half, cx1 + half, cy1 + half)):
            s.box("metal1", *box)
        pitch = um(0.6)
        for x in range(cx0 + pitch, cx1 - pitch // 2, pitch):
            s.square("cont", x, cy0, CONTACT)
            s.square("cont", x, cy1, CONTACT)
        for y in range(cy0 + pitch, cy1 - pitch // 2, pitch):
            s.square("cont", cx0, y, CONTACT)
            s.square("cont", cx1, y, CONTACT)

        if self.kind == "nmos":
            margin = um(0.1)
            for box in ((x0, y0, x1, y0 + band), (x0, y1 - band, x1, y1),
                        (x0, y0, x0 + band, y1), (x1 - band, y0, x1, y1)):
                s.box("psd", box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)
        else:
            s.box("nwell", x0 - WELL_MARGIN, y0 - WELL_MARGIN, x1 + WELL_MARGIN, y1 + WELL_MARGIN)
            # one pSD over the whole row, as the devices' own pSD would leave gaps under pSD.b
            s.box("psd", -um(0.18), -um(0.3), self.width + um(0.18), self.top + GATE_CONTACT + GATE_PAD)
        self.box = (x0, y0 - (WELL_MARGIN if self.kind == "pmos" else 0),
                    x1, y1 + (WELL_MARGIN if self.kind == "pmos" else 0))


def spice_micron(text):
    return spice_number(text, {}) * 1e6


# MIM array

MIM_PITCH = um(6.0)
PLATE_PITCH = um(1.2)      # Metal4 drops of two switched plates in one column
MIM_NETS = {"C_B": ("in1", "env"), "C_k": ("in1", "ck_bot"), "C_c": ("in2", "out1"), "dummy": ("vss", "vss")}

# The release capacitor is no array unit. It sits over the bias rows between its two columns.
RELEASE_CAP = ("sel_b", "env")


def plate_nets(role):
    """(top, bottom) plate nets of a unit. C_k<N> is code group N, whose plate the switches move."""
    if role in MIM_NETS:
        return MIM_NETS[role]
    return "in1", f"ck{role[3:]}_bot"


def mim_grid(units):
    """Smallest odd by odd inner grid, no wider than two columns more than its height."""
    stage1 = sum(count for role, count in units.items() if role != "C_c")
    needed = stage1 + 2 * (units["C_c"] - 1)
    best = None
    for rows in range(1, 41, 2):
        for columns in (rows, rows + 2):
            if rows * columns >= needed and columns >= units["C_c"] and (best is None or rows * columns < best[0] * best[1]):
                best = (rows, columns)
    if best is None:
        raise LayoutError(f"no MIM grid holds {needed} units")
    return best


def neighbours(slot):
    row, column = slot
    return [(row + 1, column), (row - 1, column), (row, column + 1), (row, column - 1)]


def mim_roles(units):
    """{(row, column): role} over the full grid, row 0 at the bottom, with the ring of dummies.

    C_k takes the centre of the inner grid. The code groups take point-symmetric pairs around
    it, nearest first, so each group's centroid is on C_k and each of their units has a stage 1
    unit on all four sides. C_B takes the rest. The coupling units swing with stage 2, so they
    sit in the bottom right corner of the ring, where every neighbour is a dummy. Inner units
    above them are dummies as well, and so are their point images and any spare units, in
    pairs, so the centroid of C_B stays on C_k too.
    """
    if units["C_k"] != 1:
        raise LayoutError(f"the array is drawn for one C_k unit at its centre, not {units['C_k']}")
    rows, columns = mim_grid(units)
    roles = {(row, column): "dummy" for row in range(rows + 2) for column in range(columns + 2)}
    inner = [(row, column) for row in range(1, rows + 1) for column in range(1, columns + 1)]
    for slot in inner:
        roles[slot] = "C_B"
    centre = (rows // 2 + 1, columns // 2 + 1)
    roles[centre] = "C_k"

    def image(slot):
        return (2 * centre[0] - slot[0], 2 * centre[1] - slot[1])

    for k in range(units["C_c"]):
        roles[(0, columns + 1 - k)] = "C_c"
        above = (1, columns + 1 - k)
        if roles[above] == "C_B":
            roles[above] = roles[image(above)] = "dummy"

    def ring(slot):
        rise, run = abs(slot[0] - centre[0]), abs(slot[1] - centre[1])
        return max(rise, run), rise + run

    pairs = sorted({tuple(sorted((slot, image(slot)))) for slot in inner if slot != centre},
                   key=lambda pair: (ring(pair[0]), pair))
    free = iter(pair for pair in pairs if roles[pair[0]] == roles[pair[1]] == "C_B")
    for group in sorted((role for role in units if re.fullmatch(r"C_k\d+", role)), key=lambda role: int(role[3:])):
        if units[group] % 2:
            raise LayoutError(f"{group} has {units[group]} units, which cannot sit symmetrically about C_k")
        for _ in range(units[group] // 2):
            for slot in next(free, ()):
                roles[slot] = group
    switched = [slot for slot, role in roles.items() if role.startswith("C_k")]

    spare = sum(role == "C_B" for role in roles.values()) - units["C_B"]
    # The exits of env and in1 leave through the bottom inner row, so spares come from the rows
    # between it and its image, and never from beside a switched unit.
    beside = {slot for one in switched for slot in neighbours(one)}
    candidates = sorted((slot for slot in inner if roles[slot] == "C_B" and 1 < slot[0] < rows and slot not in beside),
                        key=lambda slot: (-abs(slot[0] - centre[0]) - abs(slot[1] - centre[1]), slot))
    for slot in candidates:
        if spare <= 0:
            break
        for one in (slot, image(slot))[: min(spare, 2)]:
            if roles[one] == "C_B":
                roles[one] = "dummy"
                spare -= 1

    for slot in switched:
        if any(plate_nets(roles[one])[0] != "in1" for one in neighbours(slot)):
            raise LayoutError(f"the {roles[slot]} unit at {slot} has a neighbour that is no stage 1 unit")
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
        self.exits = {}

    def draw(self):
        self.roles, rows, columns = mim_roles(self.units)
        self.rows, self.columns = rows, columns

        counted = {role: sum(r == role for r in self.roles.values()) for role in self.units}
        if counted != self.units:
            raise LayoutError(f"the MIM grid holds {counted}, the netlist asks for {self.units}")

        for (row, column) in self.roles:
            self.shapes.place(self.unit, column * MIM_PITCH, row * MIM_PITCH)
        self.draw_bridges()
        self.draw_links()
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
            top, bottom = plate_nets(role)
            for neighbour, horizontal in (((slot[0], slot[1] + 1), True), ((slot[0] + 1, slot[1]), False)):
                if neighbour not in self.roles:
                    continue
                other_top, other_bottom = plate_nets(self.roles[neighbour])
                if top == other_top:
                    if horizontal:
                        s.box("topmetal1", x + um(3.79), y + um(1.18), x + MIM_PITCH + um(0.21), y + um(2.82))
                    else:
                        s.box("topmetal1", x + um(1.18), y + um(3.79), x + um(2.82), y + MIM_PITCH + um(0.21))
                if bottom == other_bottom:
                    if horizontal:
                        s.box("metal5", x + um(4.5), y + um(1.0), x + MIM_PITCH - um(0.5), y + um(3.0))
                    else:
                        s.box("metal5", x + um(1.0), y + um(4.5), x + um(3.0), y + MIM_PITCH - um(0.5))

    def draw_links(self):
        """The switched units and the dummies of the coupling corner cut C_B in two. Its pieces
        meet diagonally at corners, and a Metal4 square under the gap joins them there."""
        s = self.shapes
        piece = {slot: slot for slot, role in self.roles.items() if role == "C_B"}

        def root(slot):
            while piece[slot] != slot:
                slot = piece[slot]
            return slot

        for slot in piece:
            for one in neighbours(slot):
                if one in piece:
                    piece[root(one)] = root(slot)
        bridged = {slot: root(slot) for slot in piece}
        for slot in sorted(piece):
            for one in ((slot[0] + 1, slot[1] - 1), (slot[0] + 1, slot[1] + 1)):
                if one not in piece or bridged[one] == bridged[slot]:
                    continue
                corners = []
                for unit, other in ((slot, one), (one, slot)):
                    x, y = self.origin(unit)
                    corners.append((x + (um(4.3) if other[1] > unit[1] else -um(0.3)),
                                    y + (um(4.3) if other[0] > unit[0] else -um(0.3))))
                    s.square("via4", *corners[-1], um(0.19))
                (x0, y0), (x1, y1) = corners
                s.box("metal4", min(x0, x1) - um(0.2), min(y0, y1) - um(0.2), max(x0, x1) + um(0.2), max(y0, y1) + um(0.2))
                piece[root(one)] = root(slot)
        if len({root(slot) for slot in piece}) > 1:
            raise LayoutError("the C_B plates are in pieces that no corner joins")

    def draw_ring_ties(self):
        """Each dummy's top plate to its bottom plate, through TopVia1 in the ring's bridges."""
        s = self.shapes
        for row in (0, self.rows + 1):
            for column in range(self.columns + 1):
                if self.roles[(row, column)] == self.roles[(row, column + 1)] == "dummy":
                    x, y = self.origin((row, column))
                    s.square("topvia1", x + um(5.0), y + um(2.0), um(0.42))

    # Exits

    def draw_exits(self):
        s = self.shapes
        middle = self.columns // 2 + 1
        exits = {   # net: (row, column of the full grid, metal that leaves the array)
            "vss": (0, 0, "metal4"),
            "env": (1, max(middle - 2, 1), "metal4"),
            "in1": (1, middle - 1, "topmetal2"),
            "out1": (0, self.columns + 2 - self.units["C_c"], "metal4"),
            "in2": (0, self.columns + 1, "topmetal2"),
        }
        stack_y = -um(2.6)
        self.port_y = stack_y - um(2.0)
        for net, (row, column, metal) in exits.items():
            slot = (row, column)
            role = self.roles[slot]
            if plate_nets(role)[metal == "metal4"] != net:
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
            self.exits[net] = (x, self.port_y)
        self.draw_switched_exits()

        for net, (x, _) in self.exits.items():
            s.label("metal4", net, x, self.port_y + um(0.2))
        for net, (x, _) in self.exits.items():
            for other, (other_x, _) in self.exits.items():
                space = ISOLATION if "in1" in (net, other) else um(1.0)
                if net != other and abs(x - other_x) < space:
                    raise LayoutError(f"the exits of {net} and {other} are too close in the MIM array")

    def draw_switched_exits(self):
        """The bottom plates of C_k and the groups go down on Metal4 under the array, one line for
        each net in each column. A group in several columns is joined by a Metal3 bar below the
        array, above the top-plate stacks, and leaves from its rightmost column."""
        s = self.shapes
        plates = {}     # net: {column: [rows]}
        for (row, column), role in sorted(self.roles.items()):
            if role.startswith("C_k"):
                plates.setdefault(plate_nets(role)[1], {}).setdefault(column, []).append(row)
        sharing = {}
        for net in sorted(plates):
            for column in plates[net]:
                sharing.setdefault(column, []).append(net)

        bar_y = -um(1.1)
        for net, used in sorted(plates.items()):
            exit_column = max(used)
            bar = len(used) > 1
            xs = []
            for column, rows in used.items():
                nets = sharing[column]
                x = column * MIM_PITCH + um(2.0) + (2 * nets.index(net) - len(nets) + 1) * PLATE_PITCH // 2
                for row in rows:
                    s.square("via4", x, row * MIM_PITCH - um(0.3), um(0.19))
                top = max(rows) * MIM_PITCH - um(0.3) + um(0.25)
                bottom = self.port_y if column == exit_column else bar_y - um(0.2)
                s.box("metal4", x - um(0.2), bottom, x + um(0.2), top)
                if bar:
                    s.square("via3", x, bar_y, VIA)
                xs.append(x)
                if column == exit_column:
                    self.exits[net] = (x, self.port_y)
            if bar:
                if bar_y < -um(2.0):
                    raise LayoutError("no room for another Metal3 bar below the MIM array")
                s.box("metal3", min(xs) - END, bar_y - WIRE // 2, max(xs) + END, bar_y + WIRE // 2)
                bar_y -= um(0.6)


# Filter resistors of the header bias

RESISTOR_PITCH = um(0.8)
FILTER_GAP = um(1.5)       # between a filter resistor and the MIM array


class FilterResistor:
    """One rppd of the netlist as a string of equal unbent segments, joined head to head. Its
    first end is on the side given by start, and both ends are at the bottom."""

    def __init__(self, drawing, device, height, start):
        self.drawing, self.device, self.start = drawing, device, start
        length = um(spice_micron(device.l))
        count = math.ceil(length / height)
        count += count % 2
        while length % (count * 5):
            count += 2
        self.count, self.segment = count, length // count
        self.cell = drawing.layout.create_cell(f"askrx_filter_{device.name.split('.')[-1]}")
        self.shapes = Shapes(drawing, self.cell)
        self.ends = {}

    def draw(self):
        d, s = self.drawing, self.shapes
        unit = d.pcell("rppd", w=self.device.w, l=f"{self.segment / 1000:g}u", b="0")
        low, high = sorted((p.bbox() for p in d.region(unit, "metal1").each()), key=lambda box: box.bottom)

        xs = [k * RESISTOR_PITCH for k in range(self.count)]
        for x in xs:
            s.place(unit, x, 0)
        order = list(range(self.count)) if self.start == "left" else list(range(self.count - 1, -1, -1))
        for step in range(self.count - 1):
            a, b = sorted((order[step], order[step + 1]))
            head = high if step % 2 == 0 else low
            s.box("metal1", xs[a] + head.left, head.bottom, xs[b] + head.right, head.top)
        for net, slot in ((self.device.nets["a"], order[0]), (self.device.nets["b"], order[-1])):
            self.ends[net] = (xs[slot] + low.center().x, low.center().y)

        # one salicide block and implant over the whole string, so the segments leave no narrow gaps
        for layer in ("salblock", "extblock", "psd"):
            box = d.region(unit, layer).bbox()
            s.box(layer, box.left, box.bottom, xs[-1] + box.right, box.top)
        for x, y in self.ends.values():
            s.square("via1", x, y, VIA)
            s.square("metal2", x, y, STACK_PAD)
            s.square("via2", x, y, VIA)
        return self.cell


# Core

EXIT_CLEAR = um(1.5)       # from the MIM exits and resistor heads to the first ring


class Core:
    def __init__(self, drawing):
        self.drawing, self.db = drawing, drawing.db
        self.ports, self.devices = flat_core()
        placed = [entry for _, _, _, entries in ROWS for entry in entries if not entry.startswith("dummy:")]
        transistors = {name for name, device in self.devices.items() if device.kind != "rppd"}
        if sorted(placed) != sorted(transistors):
            twice = sorted({name for name in placed if placed.count(name) > 1})
            raise LayoutError(f"the rows and the netlist differ: {sorted(set(placed) ^ transistors) + twice}")
        self.cell = drawing.layout.create_cell("askrx_core")
        self.shapes = Shapes(drawing, self.cell)

    def draw(self):
        d = self.drawing
        self.mim = MimArray(d)
        mim_cell = self.mim.draw()
        mim_box = mim_cell.bbox()

        # The stage 1 filter goes left of the MIM array and the stage 2 filter right of it,
        # each with its shared end next to the array.
        resistors = sorted((device for device in self.devices.values() if device.kind == "rppd"),
                           key=lambda device: device.name)
        if len(resistors) != 2 or resistors[0].nets["a"] != resistors[1].nets["a"]:
            raise LayoutError(f"the core is drawn for two filter resistors from one node, not {len(resistors)}")
        height = mim_box.height() - um(6)
        self.filters = [FilterResistor(d, resistors[0], height, "right"), FilterResistor(d, resistors[1], height, "left")]
        filter_cells = [one.draw() for one in self.filters]
        top_width = mim_box.width() + sum(cell.bbox().width() + FILTER_GAP for cell in filter_cells)

        self.rows = [Row(d, *spec, self.devices) for spec in ROWS]
        for row in self.rows:
            row.place()
        self.width = max([row.width + 2 * (RING_CLEAR_X + RING_BAND + WELL_MARGIN) for row in self.rows] + [top_width])

        left_box, right_box = (cell.bbox() for cell in filter_cells)
        mim_x = (self.width - mim_box.width()) // 2 - mim_box.left
        self.mim_at = (mim_x, -mim_box.bottom)
        self.shapes.place(mim_cell, *self.mim_at)
        filter_y = um(1) - min(left_box.bottom, right_box.bottom)
        self.filter_at = [(mim_x + mim_box.left - FILTER_GAP - left_box.right, filter_y),
                          (mim_x + mim_box.right + FILTER_GAP - right_box.left, filter_y)]
        for cell, at in zip(filter_cells, self.filter_at):
            self.shapes.place(cell, *at)

        fixed, self.top_y = {}, {}
        for net, (x, y) in self.mim.exits.items():
            fixed.setdefault(net, []).append(x + self.mim_at[0])
            self.top_y[x + self.mim_at[0]] = y + self.mim_at[1] + um(0.2)
        for one, at in zip(self.filters, self.filter_at):
            for net, (x, y) in one.ends.items():
                fixed.setdefault(net, []).append(x + at[0])
                self.top_y[x + at[0]] = y + at[1]

        for row in self.rows:
            row.x0 = (self.width - row.width) // 2
        self.assign_columns(fixed)
        self.stack_rows()
        self.draw_columns()
        self.draw_release_cap()
        self.draw_ports()
        box = self.cell.bbox()
        self.shapes.box("boundary", box.left, self.bottom, box.right, box.top)
        return self.cell

    # Channels are numbered from the top: each row has its upper and lower channel.

    def channels(self):
        for number, row in enumerate(self.rows):
            upper, lower = ("gate", "sd") if row.gate_side == "top" else ("sd", "gate")
            yield 2 * number, row, upper
            yield 2 * number + 1, row, lower

    def assign_columns(self, fixed):
        bottom = 2 * len(self.rows)
        presence = {}   # net: {level: [x in core]}
        for level, row, channel in self.channels():
            for x, net, _ in row.terminals[channel]:
                presence.setdefault(net, {}).setdefault(level, []).append(row.x0 + x)
        for net in self.ports:
            presence.setdefault(net, {})[bottom] = []
        for net in fixed:
            presence.setdefault(net, {})[-1] = []

        wanted = []
        for net, levels in presence.items():
            if len(levels) < 2 and net not in fixed:
                continue
            span = (min(levels), max(levels))
            wanted.append((net not in fixed, net not in APART_NETS, -(span[1] - span[0]), net, span))
        self.columns = []   # (x, net, (first level, last level))
        for _, _, _, net, span in sorted(wanted):
            levels = presence[net]
            if net in fixed:
                for x in fixed[net]:
                    self.columns.append((x, net, span))
                continue
            xs = sorted(x for values in levels.values() for x in values)
            target = xs[len(xs) // 2] if xs else self.width // 2

            def cost(x):
                extension = 0
                for values in levels.values():
                    if values:
                        extension += max(min(values) - x, 0) + max(x - max(values), 0)
                return extension + abs(x - target) // 10

            candidates = sorted(range(COLUMN_PITCH, self.width - COLUMN_PITCH, COLUMN_PITCH // 2), key=cost)
            for x in candidates:
                if self.column_fits(x, net, span):
                    self.columns.append((x, net, span))
                    break
            else:
                raise LayoutError(f"no room for the column of {net}")

    def column_fits(self, x, net, span):
        for other_x, other_net, other_span in self.columns:
            if other_span[1] < span[0] or span[1] < other_span[0]:
                continue
            pair = {net, other_net}
            release = bool(pair & set(RELEASE_NETS)) and bool(pair & set(PLATE_NETS))
            space = ISOLATION if net in APART_NETS or other_net in APART_NETS or release else COLUMN_PITCH
            if other_net == net:
                space = COLUMN_PITCH
            if abs(x - other_x) < space:
                return False
        return True

    def stack_rows(self):
        for row in self.rows:
            per_channel = {}
            for level, other, channel in self.channels():
                if other is not row:
                    continue
                per_channel[channel] = {}
                for x, net, span in self.columns:
                    if span[0] <= level <= span[1] and net in row.nets(channel) | {row.rail}:
                        per_channel[channel].setdefault(net, []).append(x - row.x0)
            row.plan_tracks(per_channel)
            row.column_x = per_channel

        y = min(self.top_y.values()) - EXIT_CLEAR
        for row in self.rows:
            low, high = row.extent()
            if row.gate_side == "top":
                row.y = y - high
                row.trans = self.db.Trans(0, False, row.x0, row.y)
            else:
                row.y = y + low
                row.trans = self.db.Trans(0, True, row.x0, row.y)
            y -= high - low + ROW_GAP
            row.draw_tracks(row.column_x)
            row.draw_ring_and_wells()
            self.cell.insert(self.db.CellInstArray(row.cell.cell_index(), row.trans))
        self.bottom = y + ROW_GAP - PORT_DROP

    def draw_columns(self):
        s = self.shapes
        bottom = 2 * len(self.rows)
        self.column_y = {}
        for x, net, (first, last) in self.columns:
            ys = []
            for level, row, channel in self.channels():
                if not first <= level <= last:
                    continue
                for number, line in enumerate(row.lines[channel]):
                    if any(item[2] == net and item[0] < x - row.x0 < item[1] for item in line):
                        local = row.line_y(channel, number)
                        ys.append(row.y + (-local if row.gate_side == "bottom" else local))
            if first == -1:
                top = self.top_y[x]
                ys.append(top)
                if net in self.mim.exits and x == self.mim.exits[net][0] + self.mim_at[0]:
                    s.square("via3", x, top, VIA)
            if last == bottom:
                ys.append(self.bottom)
            if len(ys) < 2:
                raise LayoutError(f"the column of {net} at x = {x / 1000:.3f} joins nothing")
            s.box("metal3", x - WIRE // 2, min(ys) - END, x + WIRE // 2, max(ys) + END)
            self.column_y[(x, net)] = (min(ys), max(ys))
        self.column_ends = {net: x for x, net, (_, last) in self.columns if last == bottom}

    def draw_release_cap(self):
        """The MIM from sel_b to env, centred between their columns at the middle of sel_b's.
        env reaches the bottom plate's margin on Metal4. sel_b comes up on Metal4 to a Metal5
        island beside the plate and crosses to the top plate on TopMetal1."""
        s = self.shapes
        width, length = (um(value * 1e6) for value in release_cap())
        top_net, bottom_net = RELEASE_CAP
        top = [(x, self.column_y[(x, net)]) for x, net, _ in self.columns if net == top_net]
        if len(top) != 1:
            raise LayoutError(f"{top_net} has {len(top)} columns, the release capacitor needs one")
        (top_x, top_span), = top
        bottom_xs = [x for x, net, _ in self.columns
                     if net == bottom_net and self.column_y[(x, net)][0] <= sum(top_span) // 2 <= self.column_y[(x, net)][1]]
        if not bottom_xs:
            raise LayoutError(f"no column of {bottom_net} reaches the release capacitor")
        bottom_x = min(bottom_xs, key=lambda x: abs(x - top_x))
        side = 1 if bottom_x > top_x else -1     # from the top plate's column toward the bottom plate's
        x, y = (top_x + bottom_x) // 2, sum(top_span) // 2
        if abs(bottom_x - top_x) < width + RELEASE_CAP_REACH:
            raise LayoutError(f"the columns of {top_net} and {bottom_net} are too close for the release capacitor")
        s.place(self.drawing.pcell("cmim", w=um_text(width * 1e-9), l=um_text(length * 1e-9)),
                          x - width // 2, y - length // 2)

        # bottom plate: a Via4 in the Metal5 margin, Metal4 to the column
        via = x + side * (width // 2 + MIM_MARGIN // 2)
        s.square("via4", via, y, VIA)
        s.box("metal4", via - side * STRAP_END, y - STRAP // 2, bottom_x + side * STRAP_END, y + STRAP // 2)
        s.square("via3", bottom_x, y, VIA)

        # top plate: Metal4 to a Metal5 island clear of the plate, TopVia1, TopMetal1 across
        island = x - side * (width // 2 + MIM_MARGIN + METAL5_SPACE + ISLAND // 2)
        s.square("via3", top_x, y, VIA)
        s.box("metal4", top_x - side * STRAP_END, y - STRAP // 2, island + side * STRAP_END, y + STRAP // 2)
        s.square("via4", island, y, VIA)
        s.square("metal5", island, y, ISLAND)
        s.square("topvia1", island, y, TOPVIA)
        s.box("topmetal1", island - side * TOP_WIDTH // 2, y - TOP_WIDTH // 2,
              x + side * (width // 2 + TOP_OVER_MIM), y + TOP_WIDTH // 2)

    def draw_ports(self):
        """Labels in the order of the .subckt line. A port that no device uses gets a stub of its own."""
        s = self.shapes
        for net in self.ports:
            if net in self.column_ends:
                x = self.column_ends[net]
            else:
                span = (2 * len(self.rows), 2 * len(self.rows))
                x = next(x for x in range(COLUMN_PITCH, self.width - COLUMN_PITCH, COLUMN_PITCH)
                         if self.column_fits(x, net, span))
                self.columns.append((x, net, span))
                s.box("metal3", x - WIRE // 2, self.bottom - END, x + WIRE // 2, self.bottom + um(1.0))
            s.label("metal3", net, x, self.bottom)


def main(argv):
    if len(argv) != 2:
        print("usage: core.py OUTPUT_FOLDER", file=sys.stderr)
        return 2
    out = Path(argv[1])
    try:
        db = load_kit()
        drawing = Drawing(db)
        core = Core(drawing)
        cell = core.draw()
    except LayoutError as error:
        print(f"core.py: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    for written in (core.mim.cell, cell):
        path = out / f"{written.name}.gds"
        written.write(str(path), options)
        box = written.dbbox()
        print(f"wrote {path}: {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
