"""Tests of layout/core.py: netlist reading, the MIM grid and a whole run."""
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


def test_the_core_netlist_is_read():
    units, _ = core.mim_units()
    assert units["C_k"] == 1 and units["C_c"] >= 1 and units["C_B"] > 0


# MIM grid

@pytest.mark.parametrize("units", [
    {"C_B": 30, "C_k": 1, "C_c": 2},
    {"C_B": 34, "C_k": 1, "C_c": 2},
    {"C_B": 12, "C_k": 1, "C_c": 2},
    {"C_B": 20, "C_k": 1, "C_c": 1},
])
def test_grid_holds_the_units_with_c_k_at_the_centre(units):
    roles, rows, columns = core.mim_roles(units)
    assert rows % 2 == 1 and columns % 2 == 1
    assert {role: sum(r == role for r in roles.values()) for role in units} == units
    assert roles[(rows // 2, columns // 2)] == "C_k"
    assert all(slot[0] == 0 for slot, role in roles.items() if role == "C_c")
    if (rows * columns - 1 - units["C_B"]) % 2 == 0:
        for axis, middle in ((0, rows // 2), (1, columns // 2)):
            assert sum(slot[axis] - middle for slot, role in roles.items() if role == "C_B") == 0


def test_splitter_netlist_matches_the_placement():
    devices = core.splitter_devices()
    placed = {name for column in core.SPLITTER_COLUMNS for name in column[:2]}
    assert placed == set(devices)
    assert len(devices) == 18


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
    labels = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == core.LABEL_DATATYPE:
            labels |= {shape.text.string for shape in cell.shapes(index).each() if shape.is_text()}
    children = [layout.cell(instance.cell_index).basic_name() for instance in cell.each_inst()]
    return cell, labels, children


@pytest.mark.parametrize("name", ["askrx_core", "askrx_mim", "askrx_splitter"])
def test_drawn_cells_pass_our_rule_check(drawn, name):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "layout_rules.py"), str(drawn / f"{name}.gds")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"0 violations in {name}" in result.stdout


def test_splitter_has_every_device_and_port(drawn):
    _, labels, children = read(drawn / "askrx_splitter.gds", "askrx_splitter")
    assert sorted(name for name in children if name in ("nmos", "pmos")) == ["nmos"] * 9 + ["pmos"] * 9
    assert {"ptap1", "ntap1"} <= set(children)
    assert labels == {"in", "hold", "ready", "data", "data_b", "vdd", "vss"}


def test_mim_array_has_its_units_and_ports(drawn):
    units, _ = core.mim_units()
    _, rows, columns = core.mim_roles(units)
    _, labels, children = read(drawn / "askrx_mim.gds", "askrx_mim")
    assert children.count("cmim") == (rows + 2) * (columns + 2)
    assert labels == {"in1", "in2", "env", "ck_bot", "out1", "vss"}
