"""Tests of layout/core.py: netlist reading, the MIM grid, the rows and a whole run."""
import collections
import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import core  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")

CORE_TEMPLATE = """* test core
{include}.subckt askrx_core env in1 in2 out1 ck_bot vss
{default}XcB in1 env cap_cmim w=4u l=4u m={{cb_units}}
Xck in1 ck_bot cap_cmim w=4u l=4u
Xcc1 in2 out1 cap_cmim w=4u l={coupling_length}
Xcc2 in2 out1 cap_cmim w=4u l=4u
Xw1 in1 vss cparasitic c=5f
.ends askrx_core
"""


def write_core(folder, include="", default="+ cb_units=12\n", coupling_length="4u"):
    path = folder / "askrx_core.spice"
    path.write_text(CORE_TEMPLATE.format(include=include, default=default, coupling_length=coupling_length))
    return path


# Unit counts

def test_counts_from_the_subcircuit_default(tmp_path):
    units, size = core.mim_units(write_core(tmp_path))
    assert units == {"C_B": 12, "C_k": 1, "C_c": 2}
    assert size == pytest.approx((4e-6, 4e-6))


def test_counts_from_an_included_param_file(tmp_path):
    (tmp_path / "askrx_units.param").write_text(".param cb_units=18\n")
    path = write_core(tmp_path, include=".include askrx_units.param\n", default="")
    assert core.mim_units(path)[0]["C_B"] == 18


def test_missing_count_fails(tmp_path):
    with pytest.raises(core.LayoutError, match="no value for the parameter cb_units"):
        core.mim_units(write_core(tmp_path, default=""))


def test_units_of_two_sizes_fail(tmp_path):
    with pytest.raises(core.LayoutError, match="differ in size"):
        core.mim_units(write_core(tmp_path, coupling_length="5u"))


def test_code_groups_are_read_by_their_plate(tmp_path):
    path = write_core(tmp_path)
    text = path.read_text().replace("Xcc1", "Xck2 in1 ck2_bot cap_cmim w=4u l=4u m=4\nXck1 in1 ck1_bot cap_cmim w=4u l=4u m=2\nXcc1")
    path.write_text(text)
    units, _ = core.mim_units(path)
    assert units == {"C_B": 12, "C_k": 1, "C_c": 2, "C_k1": 2, "C_k2": 4}
    assert core.plate_nets("C_k2") == ("in1", "ck2_bot")


def test_release_capacitor_is_no_array_unit(tmp_path):
    path = write_core(tmp_path)
    path.write_text(path.read_text().replace("Xcc1", "Xcr sel_b env cap_cmim w=1.15u l=1.3u\nXcc1"))
    assert core.mim_units(path)[0] == {"C_B": 12, "C_k": 1, "C_c": 2}
    assert core.release_cap(path) == pytest.approx((1.15e-6, 1.3e-6))


def test_release_capacitor_missing_or_twice_fails(tmp_path):
    path = write_core(tmp_path)
    with pytest.raises(core.LayoutError, match="exactly one cap_cmim from sel_b to env"):
        core.release_cap(path)
    path.write_text(path.read_text().replace("Xcc1", "Xcr sel_b env cap_cmim w=1.15u l=1.15u m=2\nXcc1"))
    with pytest.raises(core.LayoutError, match="exactly one cap_cmim from sel_b to env"):
        core.release_cap(path)


def test_the_core_netlist_is_read():
    units, _ = core.mim_units()
    assert units["C_k"] == 1 and units["C_c"] >= 1 and units["C_B"] > 0
    assert any(role.startswith("C_k") and role != "C_k" for role in units)


# Flat netlist

LEAF = """* test stage
.subckt stage in out vdd vss
Xp out in vdd vdd sg13_lv_pmos w=2u l=1u ng=2
Xn out in vss vss sg13_lv_nmos w=1u l={length}
Xw1 out vss cparasitic c=1f
.ends stage
"""
TOP = """* test top
.param length=0.5u
.include stage.spice
.subckt top a y vdd vss
Xs1 a mid vdd vss stage
Xs2 mid y vdd vss stage
Xr y vss vss rppd w=0.5u l=10u b=0
.ends top
"""


def test_flat_netlist_names_and_sizes(tmp_path):
    (tmp_path / "stage.spice").write_text(LEAF)
    (tmp_path / "top.spice").write_text(TOP)
    ports, devices = core.flat_core(tmp_path / "top.spice", "top")
    assert ports == ["a", "y", "vdd", "vss"]
    assert sorted(devices) == ["r", "s1.n", "s1.p", "s2.n", "s2.p"]
    assert devices["s2.p"].nets == {"d": "y", "g": "mid", "s": "vdd", "b": "vdd"}
    assert (devices["s1.p"].w, devices["s1.p"].l, devices["s1.p"].fingers) == ("2u", "1u", 2)
    assert devices["s1.n"].l == "0.5u"
    assert devices["r"].kind == "rppd" and devices["r"].nets["a"] == "y"


def test_flat_netlist_refuses_what_it_cannot_draw(tmp_path):
    (tmp_path / "stage.spice").write_text(LEAF.replace("ng=2", "ng=2 m=2"))
    (tmp_path / "top.spice").write_text(TOP)
    with pytest.raises(core.LayoutError, match="m=2"):
        core.flat_core(tmp_path / "top.spice", "top")


def test_rows_place_every_transistor_once():
    _, devices = core.flat_core()
    placed = [entry for *_, entries in core.ROWS for entry in entries if not entry.startswith("dummy:")]
    transistors = [name for name, device in devices.items() if device.kind in ("nmos", "pmos")]
    assert sorted(placed) == sorted(transistors)


def test_matched_rows_are_common_centroid():
    _, devices = core.flat_core()
    for _, _, _, entries in core.ROWS:
        for kind in ("head", "mp", "mn"):
            slots = {stage: [k for k, entry in enumerate(entries) if entry.startswith(f"{stage}.{kind}_")]
                     for stage in ("amp1", "amp2")}
            if not slots["amp1"]:
                continue
            assert len(slots["amp1"]) == len(slots["amp2"]) == 2
            assert sum(slots["amp1"]) == sum(slots["amp2"])
            assert entries[min(slots["amp1"]) - 1].startswith("dummy:")
            assert entries[max(slots["amp1"]) + 1].startswith("dummy:")


# MIM grid

GRIDS = [
    {"C_B": 30, "C_k": 1, "C_c": 2},
    {"C_B": 34, "C_k": 1, "C_c": 2},
    {"C_B": 12, "C_k": 1, "C_c": 2},
    {"C_B": 20, "C_k": 1, "C_c": 1},
    {"C_B": 16, "C_k": 1, "C_c": 3, "C_k1": 2, "C_k2": 2, "C_k3": 4},
    {"C_B": 30, "C_k": 1, "C_c": 2, "C_k1": 2, "C_k2": 4},
]


def centre_of(rows, columns):
    return (rows // 2 + 1, columns // 2 + 1)


@pytest.mark.parametrize("units", GRIDS)
def test_grid_holds_the_units_with_c_k_at_the_centre(units):
    roles, rows, columns = core.mim_roles(units)
    assert rows % 2 == 1 and columns % 2 == 1
    assert len(roles) == (rows + 2) * (columns + 2)
    assert {role: sum(r == role for r in roles.values()) for role in units} == units
    centre = centre_of(rows, columns)
    assert roles[centre] == "C_k"
    for role in units:
        if role != "C_c":
            for axis in (0, 1):
                assert sum(slot[axis] - centre[axis] for slot, one in roles.items() if one == role) == 0, role
    ring = [slot for slot in roles if slot[0] in (0, rows + 1) or slot[1] in (0, columns + 1)]
    assert all(roles[slot] in ("dummy", "C_c") for slot in ring)


@pytest.mark.parametrize("units", GRIDS)
def test_switched_units_have_stage_1_units_on_every_side(units):
    roles, _, _ = core.mim_roles(units)
    for slot, role in roles.items():
        if role.startswith("C_k"):
            assert all(core.plate_nets(roles[one])[0] == "in1" for one in core.neighbours(slot)), (role, slot)


def test_groups_fill_the_rings_round_c_k_in_code_order():
    units = {"C_B": 16, "C_k": 1, "C_c": 3, "C_k1": 2, "C_k2": 2, "C_k3": 4}
    roles, rows, columns = core.mim_roles(units)
    row, column = centre_of(rows, columns)
    assert {roles[(row + 1, column)], roles[(row - 1, column)]} == {"C_k1"}
    assert {roles[(row, column + 1)], roles[(row, column - 1)]} == {"C_k2"}
    assert {roles[(row + a, column + b)] for a in (-1, 1) for b in (-1, 1)} == {"C_k3"}


def test_an_odd_group_fails():
    with pytest.raises(core.LayoutError, match="symmetrically"):
        core.mim_roles({"C_B": 16, "C_k": 1, "C_c": 3, "C_k1": 3})


@pytest.mark.parametrize("units", [{"C_B": 30, "C_k": 1, "C_c": 2}, {"C_B": 20, "C_k": 1, "C_c": 3}])
def test_coupling_units_have_no_stage_1_neighbour(units):
    roles, _, _ = core.mim_roles(units)
    for (row, column), role in roles.items():
        if role == "C_c":
            for neighbour in ((row + 1, column), (row - 1, column), (row, column + 1), (row, column - 1)):
                assert roles.get(neighbour, "dummy") in ("dummy", "C_c")


# Whole run

def run_core(out, **environment):
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, KLAYOUT_PATH=f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout")
    env.update(environment)
    return subprocess.run([PYTHON_EXE, str(ROOT / "layout" / "core.py"), str(out)],
                          capture_output=True, text=True, env=env)


def test_missing_kit_fails_clearly(tmp_path):
    result = run_core(tmp_path, PDK_ROOT="/nokit", KLAYOUT_PATH="/nokit/ihp-sg13g2/libs.tech/klayout")
    assert result.returncode == 1
    assert "no IHP SG13G2 PCell library" in result.stderr
    assert not list(tmp_path.iterdir())


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout")
    result = run_core(out)
    assert result.returncode == 0, result.stderr
    return out


def read(path, top):
    layout = db.Layout()
    layout.read(str(path))
    assert [cell.name for cell in layout.top_cells()] == [top]
    cell = layout.cell(top)
    labels = []
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == core.LABEL_DATATYPE:
            labels += [shape.text.string for shape in cell.shapes(index).each() if shape.is_text()]
    return layout, cell, labels


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def measured(layout, cell):
    """(kind, w, l, ng) of a kit device cell, measured on its own shapes, in the netlist's form."""
    kind = cell.name.split("$")[0]

    def text(value):
        return f"{round(value * layout.dbu, 4):g}u"

    if kind in ("nmos", "pmos"):
        gates = list((region(layout, cell, (5, 0)) & region(layout, cell, (1, 0))).each())
        lengths = {gate.bbox().width() for gate in gates}
        assert len(lengths) == 1
        return kind, text(sum(gate.bbox().height() for gate in gates)), text(lengths.pop()), str(len(gates))
    if kind == "rppd":
        body = region(layout, cell, (128, 0)).bbox()
        return kind, text(body.width()), text(body.height()), None
    if kind == "cmim":
        plate = region(layout, cell, (36, 0)).bbox()
        return kind, text(plate.width()), text(plate.height()), None
    return None


def devices_in(layout, cell):
    """Counter of (kind, w, l, ng) over every kit device instance under the cell."""
    found = collections.Counter()
    for instance in cell.each_inst():
        child = layout.cell(instance.cell_index)
        device = measured(layout, child)
        if device:
            found[device] += instance.size()
        else:
            for key, count in devices_in(layout, child).items():
                found[key] += count * instance.size()
    return found


@pytest.mark.parametrize("name", ["askrx_core", "askrx_mim"])
def test_drawn_cells_pass_our_rule_check(drawn, name):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "layout_rules.py"), str(drawn / f"{name}.gds")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"0 violations in {name}" in result.stdout


def test_core_ports_are_labelled_in_subckt_order(drawn):
    ports, _ = core.flat_core()
    _, _, labels = read(drawn / "askrx_core.gds", "askrx_core")
    assert labels == ports


def test_core_draws_every_transistor_at_its_netlist_size(drawn):
    _, devices = core.flat_core()
    layout, cell, _ = read(drawn / "askrx_core.gds", "askrx_core")
    found = devices_in(layout, cell)
    for device in devices.values():
        if device.kind in ("nmos", "pmos"):
            key = (device.kind, device.w, device.l, str(device.fingers))
            assert found[key] > 0, device.name
            found[key] -= 1
    leftover = {key: count for key, count in found.items() if count and key[0] in ("nmos", "pmos")}
    assert all(key[3] == "1" for key in leftover), leftover   # only the one-finger dummies are left


def test_filter_resistors_add_up_to_the_netlist(drawn):
    _, devices = core.flat_core()
    layout, cell, _ = read(drawn / "askrx_core.gds", "askrx_core")
    found = devices_in(layout, cell)
    drawn_length = sum(core.spice_micron(key[2]) * count for key, count in found.items() if key[0] == "rppd")
    wanted = sum(core.spice_micron(device.l) for device in devices.values() if device.kind == "rppd")
    assert drawn_length == pytest.approx(wanted)


def test_mim_array_has_its_units_and_ports(drawn):
    units, _ = core.mim_units()
    _, rows, columns = core.mim_roles(units)
    layout, cell, labels = read(drawn / "askrx_mim.gds", "askrx_mim")
    assert devices_in(layout, cell)[("cmim", "4u", "4u", None)] == (rows + 2) * (columns + 2)
    plates = {net for role in units for net in core.plate_nets(role)}
    assert sorted(labels) == sorted(plates | {"vss"})


def test_release_capacitor_is_drawn_once_at_its_size(drawn):
    width, length = (core.um_text(value) for value in core.release_cap())
    layout, cell, _ = read(drawn / "askrx_core.gds", "askrx_core")
    found = devices_in(layout, cell)
    assert found[("cmim", width, length, None)] == 1


COLUMNS = """
import json, sys
sys.path.insert(0, sys.argv[1])
import core
layout = core.Core(core.Drawing(core.load_kit()))
layout.draw()
print(json.dumps({"isolation": core.ISOLATION, "apart": list(core.APART_NETS), "columns": layout.columns,
                  "release": list(core.RELEASE_NETS), "plates": list(core.PLATE_NETS)}))
"""


@pytest.fixture(scope="module")
def columns():
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, KLAYOUT_PATH=f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout")
    result = subprocess.run([PYTHON_EXE, "-c", COLUMNS, str(ROOT / "layout")], capture_output=True, text=True, env=env)
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout)


def test_stage_1_input_and_switch_columns_keep_their_distance(columns):
    apart = [(x, net, span) for x, net, span in columns["columns"] if net in columns["apart"]]
    assert {net for _, net, _ in apart} == set(columns["apart"])
    for x, net, span in columns["columns"]:
        for apart_x, apart_net, apart_span in apart:
            if net != apart_net and span[0] <= apart_span[1] and apart_span[0] <= span[1]:
                assert abs(x - apart_x) >= columns["isolation"], (net, apart_net)



def test_release_lines_keep_their_distance_from_env_and_the_plates(columns):
    lines = [(x, net, span) for x, net, span in columns["columns"] if net in columns["release"]]
    plates = [(x, net, span) for x, net, span in columns["columns"] if net in columns["plates"]]
    assert {net for _, net, _ in lines} == set(columns["release"])
    assert "env" in {net for _, net, _ in plates}
    for x, net, span in lines:
        for plate_x, plate_net, plate_span in plates:
            if span[0] <= plate_span[1] and plate_span[0] <= span[1]:
                assert abs(x - plate_x) >= columns["isolation"], (net, plate_net)
