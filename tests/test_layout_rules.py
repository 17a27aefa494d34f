"""Tests of scripts/layout_rules.py on small drawn layouts."""
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "layout_rules.py"

# IHP SG13G2 GDS layers, typed out here so that the script's own reading of the kit is tested too
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)

LINE = re.compile(r"^(\S+)\s+(\S+) at \((-?[\d.]+), (-?[\d.]+)\) um: (.*)$")


def write_gds(path, top_shapes, sub_shapes=None, sub_at=(0.0, 0.0), extra_top=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")

    def draw(cell, shapes):
        for layer, boxes in shapes.items():
            index = layout.layer(*layer)
            for box in boxes:
                cell.shapes(index).insert(db.DBox(*box))

    draw(top, top_shapes)
    if sub_shapes:
        sub = layout.create_cell("sub")
        draw(sub, sub_shapes)
        top.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(db.DVector(*sub_at))))
    if extra_top:
        draw(layout.create_cell("other"), {ACTIV: [(0, 0, 1, 1)]})
    layout.write(str(path))
    return path


def check(gds, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), *options],
                            capture_output=True, text=True)
    found = []
    for line in result.stdout.splitlines():
        match = LINE.match(line)
        if match:
            rule, cells, x, y, text = match.groups()
            found.append((rule, cells, float(x), float(y), text))
    return result, found


def only(found, rule):
    assert [item[0] for item in found] == [rule]
    return found[0]


# LU.b

def test_n_plus_out_of_reach_is_found_in_its_cell(tmp_path):
    gds = write_gds(tmp_path / "far.gds",
                    {ACTIV: [(30, 0, 31, 1)], PSD: [(29.9, -0.1, 31.1, 1.1)]},
                    sub_shapes={ACTIV: [(0, 0, 1, 1)]}, sub_at=(2.0, 3.0))
    result, found = check(gds)
    assert result.returncode == 1
    rule, cells, x, y, _ = only(found, "LU.b")
    assert cells == "sub"
    assert (x, y) == pytest.approx((2.5, 3.5), abs=0.001)
    assert "1 violations in top" in result.stdout


def test_every_part_of_a_long_n_plus_area_is_measured(tmp_path):
    tie = (-1.5, 0, -0.5, 1)
    gds = write_gds(tmp_path / "strip.gds",
                    {ACTIV: [(0, 0, 30, 1), tie], PSD: [(-1.6, -0.1, -0.4, 1.1)]})
    result, found = check(gds)
    _, _, x, y, text = only(found, "LU.b")
    # reach ends near x = 19.5, so the far piece spans about 19.5 to 30
    assert x == pytest.approx((19.5 + 30) / 2, abs=0.05)
    assert y == pytest.approx(0.5, abs=0.001)


def test_n_plus_in_reach_or_in_a_well_is_clean(tmp_path):
    gds = write_gds(tmp_path / "near.gds",
                    {ACTIV: [(0, 0, 1, 1), (15, 0, 16, 1), (60, 0, 61, 1)],
                     PSD: [(14.9, -0.1, 16.1, 1.1)],
                     NWELL: [(59, -1, 62, 2)]})
    result, found = check(gds)
    assert result.returncode == 0, result.stdout + result.stderr
    assert found == []
    assert "0 violations in top" in result.stdout


def test_no_tie_at_all(tmp_path):
    gds = write_gds(tmp_path / "untied.gds", {ACTIV: [(0, 0, 1, 1)]})
    result, found = check(gds)
    only(found, "LU.b")


# Space beside wide metal

def pair(layer, width, space, run, neighbour=0.2):
    """A wide line and a neighbour that runs beside it over run, in um."""
    return {layer: [(0, 0, width, 2 * run), (width + space, 0, width + space + neighbour, run)]}


@pytest.mark.parametrize("metal, rule, width, space", [
    (1, "M1.e", 0.5, 0.20),
    (2, "M2.e", 0.5, 0.22),
    (3, "M3.e", 0.5, 0.22),
    (4, "M4.e", 0.5, 0.22),
    (5, "M5.e", 0.5, 0.22),
])
def test_space_beside_a_wide_line(tmp_path, metal, rule, width, space):
    gds = write_gds(tmp_path / "wide.gds", pair(METAL[metal], width, space, 2.0))
    result, found = check(gds)
    assert result.returncode == 1
    _, cells, x, y, text = only(found, rule)
    assert cells == "top"
    assert (x, y) == pytest.approx((width + space / 2, 1.0), abs=0.001)
    assert f"space {space:.3f} um" in text


@pytest.mark.parametrize("metal, rule", [(1, "M1.f"), (2, "M2.f"), (5, "M5.f")])
def test_space_beside_a_very_wide_line(tmp_path, metal, rule):
    gds = write_gds(tmp_path / "plate.gds", pair(METAL[metal], 12.0, 0.4, 12.0, neighbour=0.3))
    result, found = check(gds)
    _, _, x, y, _ = only(found, rule)
    assert (x, y) == pytest.approx((12.2, 6.0), abs=0.001)


def test_space_beside_a_wide_topmetal2_line(tmp_path):
    gds = write_gds(tmp_path / "top.gds", pair(TOPMETAL2, 6.0, 3.0, 60.0, neighbour=2.0))
    result, found = check(gds)
    _, _, x, y, _ = only(found, "TM2.bR")
    assert (x, y) == pytest.approx((7.5, 30.0), abs=0.001)


def test_wide_line_in_a_subcell_is_placed_in_top_coordinates(tmp_path):
    gds = write_gds(tmp_path / "sub.gds", {}, sub_shapes=pair(METAL[2], 0.5, 0.22, 2.0), sub_at=(10.0, -4.0))
    _, found = check(gds)
    _, cells, x, y, _ = only(found, "M2.e")
    assert cells == "sub"
    assert (x, y) == pytest.approx((10.61, -3.0), abs=0.001)


@pytest.mark.parametrize("shapes", [
    pair(METAL[1], 0.5, 0.22, 2.0),                     # at the limit
    pair(METAL[1], 0.3, 0.20, 2.0),                     # line not wider than 0.3 um
    pair(METAL[1], 0.5, 0.20, 1.0),                     # run not above 1 um
    pair(METAL[2], 0.39, 0.22, 2.0),
    pair(METAL[3], 0.5, 0.24, 2.0),
    pair(METAL[4], 12.0, 0.6, 12.0),
    pair(METAL[5], 10.0, 0.4, 12.0),                    # not wider than 10 um
    pair(TOPMETAL2, 6.0, 5.0, 60.0, neighbour=2.0),
    pair(TOPMETAL2, 6.0, 3.0, 50.0, neighbour=2.0),     # run not above 50 um
])
def test_clean_wide_metal(tmp_path, shapes):
    result, found = check(write_gds(tmp_path / "clean.gds", shapes))
    assert result.returncode == 0, result.stdout
    assert found == []


# Files that cannot be checked

def test_missing_gds(tmp_path):
    result, _ = check(tmp_path / "nothing.gds")
    assert result.returncode == 2
    assert "no GDS file" in result.stderr


def test_garbled_gds(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    result, _ = check(gds)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_missing_top_cell(tmp_path):
    gds = write_gds(tmp_path / "cell.gds", {ACTIV: [(0, 0, 1, 1)]})
    result, _ = check(gds, "--top", "askrx_core")
    assert result.returncode == 2
    assert "no cell askrx_core" in result.stderr


def test_two_top_cells_need_a_choice(tmp_path):
    gds = write_gds(tmp_path / "two.gds", {ACTIV: [(0, 0, 1, 1)]}, extra_top=True)
    result, _ = check(gds)
    assert result.returncode == 2
    assert "exactly one top cell" in result.stderr
