"""Shared by the scripts behind the recorded make targets."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_index(folder):
    """The modulation index in a run folder's name, which signoff writes as it reads it (1.0, 0.34)."""
    match = re.search(r"_mod_index_([0-9.eE+-]+?)(?:_|$)", Path(folder).name)
    return float(match.group(1)) if match else None


def revision():
    """The commit that a run simulates, marked + where the tracked files differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return commit + ("+" if dirty else "")


def core_bench(script, name, config, out, log, corner, figures, extra=()):
    """Runs the core bench at one corner through signoff sim, and returns its figures by supply step."""
    command = ["signoff", "sim", str(config), "core", "--corner", corner, "--samples", "0", *extra,
               "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode:
        sys.exit(f"{script}: {' '.join(command)} failed, see {log}")
    runs = {}
    for line in result.stdout.splitlines():
        match = re.match(rf"^core {corner} (?:\S+=\S+ )*?supply_step=(\S+): (.*)$", line)
        if match:
            values = dict(pair.split("=") for pair in match.group(2).split(", "))
            missing = [f for f in figures if f not in values]
            if missing:
                sys.exit(f"{script}: {name} printed no {', '.join(missing)}")
            runs[match.group(1)] = values
    if not runs:
        sys.exit(f"{script}: no core run read from {log}")
    return runs
