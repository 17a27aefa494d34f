import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import reduce_extraction as reduce  # noqa: E402

CASE = ROOT / "tests" / "cases" / "reduce_small.spice"


def reduced():
    text, summary = reduce.reduce(CASE.read_text(), "reduce_small.spice")
    lines = [line.split() for line in text.splitlines() if line and not line.startswith("*")]
    return lines, summary


def capacitance(lines, a, b):
    return sum(reduce.number(f[3]) for f in lines
               if f[0].startswith("Cw") and {f[1], f[2]} == {a, b})


def test_counts():
    _, summary = reduced()
    assert summary["mos"] == (4, 2)
    assert summary["mim"] == (3, 2)
    assert summary["rppd"] == (3, 1)
    assert summary["dropped"] == 2


def test_fingers_sum_with_swapped_terminals():
    lines, _ = reduced()
    nmos = [f for f in lines if "sg13_lv_nmos" in f]
    assert len(nmos) == 1
    params = dict(p.split("=") for p in nmos[0] if "=" in p)
    assert nmos[0][1:5] == ["out", "a", "vss", "vss"]
    assert params["w"] == "2u" and params["ng"] == "2"
    # the second finger has its drain on vss, so its as counts as drain area
    assert reduce.number(params["ad"]) == pytest.approx(0.5e-12)
    assert reduce.number(params["as"]) == pytest.approx(0.5e-12)


def test_string_becomes_one_resistor():
    lines, _ = reduced()
    resistors = [f for f in lines if "rppd" in f]
    assert len(resistors) == 1
    assert set(resistors[0][1:3]) == {"a", "b"}
    assert dict(p.split("=") for p in resistors[0] if "=" in p)["l"] == "40u"


def test_joint_capacitance_goes_to_ends_by_length():
    lines, _ = reduced()
    # j1 sits 10 of 40 um from a, j2 20 of 40 um
    assert capacitance(lines, "a", "vss") == pytest.approx(3e-15)
    assert capacitance(lines, "b", "vss") == pytest.approx(1e-15)
    # float net f folds into 0.75 fF between out and vss, beside 1 fF from j2's share
    assert capacitance(lines, "out", "a") == pytest.approx(1e-15)
    assert capacitance(lines, "out", "b") == pytest.approx(1e-15)
    assert capacitance(lines, "out", "vss") == pytest.approx(0.75e-15)


def test_mim_units_stay_apart():
    lines, _ = reduced()
    mims = [f for f in lines if "cap_cmim" in f]
    assert len(mims) == 2 and all(f[1:3] == ["out", "a"] for f in mims)


def test_unknown_element_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt bad a b\nL1 a b 1n\n.ends bad\n")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "reduce_extraction.py"),
                             str(bad), str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0 and "does not know" in result.stderr


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "reduce_extraction.py"),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
