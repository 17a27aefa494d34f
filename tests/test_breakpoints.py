"""ngspice time steps at two breakpoints that meet, with and without the benches' minbreak."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "coincident_breakpoints.sp"
STIMULUS = ROOT / "benches" / "stimulus.spice"


def bench_minbreak():
    options = [line for line in STIMULUS.read_text().splitlines() if line.lower().startswith(".option")]
    found = [match for line in options for match in re.findall(r"\bminbreak=(\S+)", line)]
    assert len(found) == 1, f"{STIMULUS} must set minbreak once, found {found}"
    return found[0]


def shortest_steps(tmp_path, extra_option):
    deck = DECK.read_text()
    if extra_option:
        deck = deck.replace(".tran", f".option {extra_option}\n.tran", 1)
    out = tmp_path / "time.txt"
    deck = deck.replace("$outfile", str(out))
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    result = subprocess.run([ngspice, "-b", str(path)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    time = np.loadtxt(out, usecols=0)
    assert time[-1] > 112e-6, "the run stopped early"
    return np.diff(time)


def test_ngspice_default_steps_below_time_resolution(tmp_path):
    # This documents the ngspice fault. If it stops failing, the benches' minbreak can go.
    steps = shortest_steps(tmp_path, "")
    assert np.count_nonzero(steps < 1e-15) >= 5


def test_bench_minbreak_keeps_steps_resolved(tmp_path):
    steps = shortest_steps(tmp_path, f"minbreak={bench_minbreak()}")
    assert np.count_nonzero(steps < 1e-15) == 0
