"""Tests of scripts/coupling.py on small extracted netlists."""
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "coupling.py"

NETLIST = """* test, extracted by Magic
.subckt top in1 in2 out2 vss
X0 out2 in2 vss vss sg13_lv_nmos w=1u l=1u
C0 in1 vss 10f
C1 vss in1 2e-15
C2 in2 in1 0.3f
C3 in1 xsplit_b 200a
C4 in1 xamp1_sn 1.5e-15
C5 out2 vss 4f
.ends top
"""


def run(tmp_path, text=NETLIST, *extra):
    path = tmp_path / "top.spice"
    if text is not None:
        path.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(path), "--victim", "in1",
                           "--aggressors", "in2", "out2", "xsplit_*", *extra], capture_output=True, text=True)


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


def test_known_sums_in_both_node_orders(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["in1_wiring_ff"] == pytest.approx(10 + 2 + 0.3 + 0.2 + 1.5)
    assert found["in1_aggressor_ff"] == pytest.approx(0.5)


def test_bound_is_kept_and_missed(tmp_path):
    assert run(tmp_path, NETLIST, "--max", "0.6").returncode == 0
    result = run(tmp_path, NETLIST, "--max", "0.4")
    assert result.returncode == 1
    assert "over 0.4 fF" in result.stdout


def test_a_pattern_matches_whole_names_only(tmp_path):
    result = run(tmp_path, NETLIST.replace("xsplit_b", "axsplit_b"))
    assert figures(result.stdout)["in1_aggressor_ff"] == pytest.approx(0.3)


def test_missing_netlist(tmp_path):
    result = run(tmp_path, None)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_garbled_value(tmp_path):
    result = run(tmp_path, NETLIST.replace("0.3f", "0.3x"))
    assert result.returncode == 2
    assert ":6:" in result.stderr


def test_victim_without_capacitance(tmp_path):
    result = run(tmp_path, NETLIST.replace("in1", "in9"))
    assert result.returncode == 2
    assert "no capacitance on the net in1" in result.stderr


def test_netlist_without_capacitors(tmp_path):
    text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("C"))
    result = run(tmp_path, text)
    assert result.returncode == 2
    assert "has no capacitor" in result.stderr
