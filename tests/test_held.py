import csv
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import held  # noqa: E402

CASE = ROOT / "tests" / "cases" / "held_run"
TERMINALS_DECK = ROOT / "tests" / "cases" / "held_terminals.sp"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# The case's waveform, three points of the held nodes typed by hand, which the fixture writes
# as ngspice's ASCII raw file. The title names the corner that the case's deck runs at.
RAW_HEADER = ["Title: * run at slow, 1.1 v, -25 c", "Date: Fri Dec 25 01:42:20  2026", "Plotname: Transient Analysis",
              "Flags: real"]
RAW_VARIABLES = [("time", "time"), ("v(env)", "voltage"), ("v(vdd)", "voltage"), ("v(xcore.in1)", "voltage"),
                 ("v(xcore.in2)", "voltage"), ("v(xcore.out)", "voltage"), ("v(xcore.sn)", "voltage"),
                 ("v(xcore.xamp1_mid)", "voltage"), ("v(xdet.xgbias.well1)", "voltage"),
                 ("v(xdet.xgbias.middle)", "voltage"), ("v(xdet.xgbias.well2)", "voltage"),
                 ("v(xdet.xgbias.rep_hold)", "voltage"), ("i(vsupply)", "current")]
RAW_POINTS = [(0.0, 0.3, 1.1, 0.3002, 0.25, 0.15, 1.1, 0.61, 0.26, 0.05, 0.255, 0.298, -1e-6),
              (1e-6, 0.3, 1.1, 0.3001, 0.25, 0.15, 1.1, 0.605, 0.26, 0.05, 0.255, 0.298, -1e-6),
              (2e-6, 0.3, 1.1, 0.3, 0.25, 0.15, 1.1, 0.6, 0.26, 0.05, 0.255, 0.298, -1e-6)]


def raw_text():
    lines = RAW_HEADER + [f"No. Variables: {len(RAW_VARIABLES)}", f"No. Points: {len(RAW_POINTS)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(RAW_VARIABLES)]
    lines.append("Values:")
    for number, point in enumerate(RAW_POINTS):
        lines.append(f" {number}\t{point[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in point[1:]]
    lines.append("")
    return "\n".join(lines) + "\n"


# totals worked by hand from the case's show dump and voltages (fA)
EXPECTED_FA = {"in1": 2.3, "in2": 8.05, "mid": -6.25, "rep_hold": 3.127, "middle": 0.715, "well1": 0.612,
               "well2": 0.52}


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "held.py"), str(folder)],
                          capture_output=True, text=True)


def figures(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.M)}


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    (folder / "held.raw").write_text(raw_text())
    return folder


# known answer

def test_totals_and_voltages(case):
    result = run_post(case)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    for label, total in EXPECTED_FA.items():
        assert values[f"{label}_fa"] == pytest.approx(total, rel=1e-6), label
    assert values["in1_mv"] == pytest.approx(300.0)
    assert values["rep_hold_mv"] == pytest.approx(298.0)
    assert values["in1_uv_per_us"] == pytest.approx(-100.0, rel=1e-6)


def test_device_table(case):
    assert run_post(case).returncode == 0
    with open(case / held.TABLE_FILE, newline="") as handle:
        reader = csv.DictReader(handle)
        assert tuple(reader.fieldnames) == held.TABLE_COLUMNS
        rows = list(reader)
    in1 = [row for row in rows if row["label"] == "in1"]
    assert [row["device"] for row in in1] == ["xcore.xpr1", "xcore.xmn", "xcore.xcb", "xcore.cw1"]
    pseudo = in1[0]
    assert pseudo["node"] == "xcore.in1"
    assert pseudo["type"] == "sg13_lv_pmos w=0.15u l=2u ng=1"
    assert pseudo["terminals"] == "d"
    assert "s=xcore.xamp1_mid 0.6000 V" in pseudo["other_nodes"]
    assert float(pseudo["current_fa"]) == pytest.approx(4.3)
    dummy = next(row for row in rows if row["device"] == "xdet.xgbias.xdummy")
    assert (dummy["terminals"], float(dummy["current_fa"])) == ("d s", pytest.approx(4.0))


def test_both_names_of_a_flattened_node():
    nodes = {"xcore.in1", "xcore.in2", "xcore.xamp1.mid", "xcore.xamp2_mid", "xdet.xgbias.rep_hold"}
    found = held.held_nodes(nodes, {"xcore": ("in1", "x*[._]mid"), "xdet": ("x*[._]rep_hold",)})
    assert found == [("in1", "xcore.in1"), ("xamp1_mid", "xcore.xamp1.mid"), ("xamp2_mid", "xcore.xamp2_mid"),
                     ("rep_hold", "xdet.xgbias.rep_hold")]


# inputs that must fail

def test_no_run_folder():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "held.py")], capture_output=True, text=True,
                            env=env)
    assert result.returncode != 0


@pytest.mark.parametrize("name", ["held_show.txt", "held.raw", "cells.spice"])
def test_missing_input(case, name):
    (case / name).unlink()
    result = run_post(case)
    assert result.returncode != 0
    assert "_fa" not in result.stdout


def test_truncated_rawfile(case):
    raw = case / "held.raw"
    raw.write_text("\n".join(raw.read_text().splitlines()[:-6]) + "\n")
    result = run_post(case)
    assert result.returncode != 0
    assert "numbers for 3 points" in result.stderr


def test_unreadable_current(case):
    show = case / "held_show.txt"
    show.write_text(show.read_text().replace("4e-15", "?????????"))
    result = run_post(case)
    assert result.returncode != 0
    assert "xcore.xpr1" in result.stderr


def test_device_missing_from_dump(case):
    show = case / "held_show.txt"
    text = show.read_text()
    show.write_text(text.replace("n.xcore.xsn.nsg13_lv_nmos:", "n.xcore.xother.nsg13_lv_nmos:"))
    result = run_post(case)
    assert result.returncode != 0
    assert "xcore.xsn" in result.stderr


def test_resistor_on_a_held_node(case):
    cells = case / "cells.spice"
    cells.write_text(cells.read_text().replace("Cw1 in1 vss 1e-15", "Rleak in1 vss 1e12"))
    result = run_post(case)
    assert result.returncode != 0
    assert "sits on held node xcore.in1" in result.stderr


def test_rshunt_below_the_floor(case):
    run = case / "run.sp"
    run.write_text(run.read_text().replace("gmin=1e-15 interp", "gmin=1e-15 rshunt=1e12 interp"))
    result = run_post(case)
    assert result.returncode != 0
    assert "rshunt" in result.stderr


def test_default_gmin(case):
    run = case / "run.sp"
    run.write_text(run.read_text().replace("gmin=1e-15 ", ""))
    result = run_post(case)
    assert result.returncode != 0
    assert "gmin" in result.stderr


def test_held_node_renamed(case):
    cells = case / "cells.spice"
    cells.write_text(cells.read_text().replace("rep_hold", "rep_kept"))
    result = run_post(case)
    assert result.returncode != 0
    assert "rep_hold" in result.stderr


# the terminal mapping against ngspice itself

def terminal_run(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    osdi = PDK / "osdi" / "psp103.osdi"
    assert osdi.is_file(), f"no {osdi}"
    (tmp_path / ".spiceinit").write_text(f"set ng_nomodcheck\nosdi {osdi}\n")
    deck = tmp_path / "deck.sp"
    deck.write_text(TERMINALS_DECK.read_text().replace("MODELS", str(PDK / "models")))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    sources = dict(re.findall(r"^i\(v(\w+)\) = (\S+)$", (tmp_path / "sources.txt").read_text(), re.M))
    show = held.read_show(tmp_path / held.SHOW_FILE)
    cases = {}
    for line in TERMINALS_DECK.read_text().splitlines():
        match = re.match(r"^X(\d+) d\d+ g\d+ s\d+ b\d+ (sg13_lv_[np]mos) ", line)
        if match:
            cases[match.group(1)] = match.group(2)
    volts = {name.lower(): float(value) for name, value in
             re.findall(r"^V(\w+) \w+ 0 (\S+)$", TERMINALS_DECK.read_text(), re.M)}
    return cases, sources, show, volts


def worst_error(cases, sources, show, volts, mapping):
    """Largest error against the sources, in units of 0.1% plus 0.1 fA.

    ngspice resolves a source current here only in steps of about 0.05 fA (the small gate
    currents come out as whole multiples of it), so they cannot be held tighter than that.
    """
    worst = 0.0
    for number, cell in cases.items():
        outputs = show[f"n.x{number}.n{cell}"]
        terminal_volts = {t: volts[f"{t}{number}"] for t in held.MOS_TERMINALS}
        model = mapping(held.mos_polarity(cell), outputs, terminal_volts)
        for terminal in held.MOS_TERMINALS:
            actual = -float(sources[f"{terminal}{number}"])
            worst = max(worst, abs(model[terminal] - actual) / (1e-3 * abs(actual) + 1e-16))
    return worst


def test_terminal_currents_against_sources(tmp_path):
    cases, sources, show, volts = terminal_run(tmp_path)
    assert len(cases) == 7
    assert worst_error(cases, sources, show, volts, held.mos_terminal_currents) < 1

    # each part of the mapping matters on this deck
    def unswapped(polarity, outputs, v):
        currents = {t: polarity * outputs[k] for t, k in zip(held.MOS_TERMINALS, held.MOS_OUTPUTS)}
        floor = held.PSP_DRAIN_SOURCE_S * (v["d"] - v["s"])
        return {**currents, "d": currents["d"] + floor, "s": currents["s"] - floor}

    def unsigned(polarity, outputs, v):
        return held.mos_terminal_currents(1, outputs, v)

    def no_floor(polarity, outputs, v):
        currents = held.mos_terminal_currents(polarity, outputs, v)
        floor = held.PSP_DRAIN_SOURCE_S * (v["d"] - v["s"])
        return {**currents, "d": currents["d"] - floor, "s": currents["s"] + floor}

    for wrong in (unswapped, unsigned, no_floor):
        assert worst_error(cases, sources, show, volts, wrong) > 5, wrong.__name__
