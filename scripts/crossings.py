#!/usr/bin/env python3
"""Runs each block's shortest bench at the crossings of the specification's ranges and writes doc/crossings.md."""

import argparse
import datetime
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from records import revision

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "crossings"

# name, process, vdd, temp, passives, what it crosses
CROSSINGS = [
    ("slow_cold_high", "ss", 1.3, -25, "wcs", "slow devices, cold, at the high supply"),
    ("fast_hot_low", "ff", 1.1, 85, "bcs", "fast devices, hot, at the low supply"),
    ("slow_bcs", "ss", 1.1, -25, "bcs", "slow devices with fast passives"),
    ("fast_wcs", "ff", 1.3, 85, "wcs", "fast devices with slow passives"),
]

# configuration, bench, block it stands for, extra arguments
BENCHES = [
    ("askrx", "startup", "bias and detector start-up", []),
    ("askrx", "envdet", "envelope detector with the carrier", []),
    ("askrx", "noise", "detector output noise through the stages", []),
    ("askrx", "stability", "stage self-bias loops and the gate-bias follower", []),
    ("askrx", "power", "whole macro powered down", []),
    ("askrx_core", "core", "core on the baseband detector, the 16-bit word, vdd held", ["--at", "supply_step=0"]),
]


def crossing_config(name):
    """A configuration that adds the crossings as corners to one of ours."""
    lines = [f'include = "signoff/{name}.toml"', ""]
    for corner, process, vdd, temp, passives, _ in CROSSINGS:
        lines += ["[[corner]]", f'name = "{corner}"', f'process = "{process}"', f"vdd = {vdd}",
                  f"temp = {temp}", f'res = "{passives}"', f'cap = "{passives}"', f'hbt = "{passives}"', ""]
    path = BUILD / f"{name}_crossings.toml"
    path.write_text("# written by scripts/crossings.py\n" + "\n".join(lines))
    return path


class Logged:
    """A run read back from its log, as --reuse does."""

    def __init__(self, text):
        first, _, rest = text.partition("\n")
        fields = first.split()
        if len(fields) != 4 or fields[0] != "exit" or fields[2] != "commit":
            raise SystemExit("crossings: a log without its exit and commit line, run the bench again")
        self.returncode = int(fields[1])
        self.commit = fields[3]
        self.stdout, self.stderr = rest, ""


def run(config, bench, corner, extra, reuse=False):
    log = BUILD / f"{bench}-{corner}.log"
    if reuse and log.is_file():
        return Logged(log.read_text())
    simulated = revision()
    out = BUILD / f"{bench}-{corner}"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner,
               "--samples", "0", "--out", str(out), *extra]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(f"exit {result.returncode} commit {simulated}\n" + result.stdout + result.stderr)
    result.commit = simulated
    return result



def summary(bench, corner, result):
    """Figures of the run and signoff's row lines, or why there are none."""
    figures = ""
    rows = []
    prefix = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}(?: [^:]*)?: (.*)$")
    for line in result.stdout.splitlines():
        match = prefix.match(line)
        if match and re.search(r"\w+=[-+0-9.eE]+", match.group(1)) and not re.search(r"ngspice:|exited|Error", match.group(1)):
            figures = match.group(1) if not figures else figures + "; " + match.group(1)
        elif match:
            rows.append(match.group(1))
        elif line.startswith("row "):
            rows.append(line[4:])
    if result.returncode != 0 and not rows:
        tail = (result.stdout + result.stderr).strip().splitlines()[-1:] or ["no output"]
        rows.append(f"the run failed (exit {result.returncode}): {tail[0]}")
    if not figures and not rows:
        rows.append("no figure and no row printed")
    return figures, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="simulations at a time")
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--doc", default=str(ROOT / "doc" / "crossings.md"))
    parser.add_argument("--reuse", nargs="*", default=[], metavar="BENCH",
                        help="read these benches' runs back from build/crossings instead of running them")
    args = parser.parse_args(argv)

    BUILD.mkdir(parents=True, exist_ok=True)
    configs = {name: crossing_config(name) for name in {entry[0] for entry in BENCHES}}
    benches = [entry for entry in BENCHES if not args.bench or entry[1] in args.bench]
    jobs = [(name, bench, corner[0], extra) for name, bench, _, extra in benches for corner in CROSSINGS]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run(configs[job[0]], *job[1:], reuse=job[1] in args.reuse), jobs))

    commits = sorted({result.commit for result in results})
    lines = [
        "# Crossings",
        "",
        "Written by scripts/crossings.py (`make crossings`), which runs each block's shortest bench once at "
        "the crossings of the specification's supply, temperature and process ranges that the three signoff "
        "corners leave out. Every figure is from the schematic, without mismatch samples. A row line is "
        "signoff's verdict on that figure at that crossing, and a missed row is kept as it was printed.",
        "",
        f"Runs of commit {', '.join(commits)} (+ marks uncommitted changes), written on "
        f"{datetime.date.today().isoformat()}.",
        "",
        "| Crossing | Process | vdd (V) | Temperature (C) | Passives | What it crosses |",
        "|---|---|---|---|---|---|",
    ]
    lines += [f"| {c[0]} | {c[1]} | {c[2]} | {c[3]} | {c[4]} | {c[5]} |" for c in CROSSINGS]
    failed = 0
    broken = 0
    for name, bench, about, _ in benches:
        lines += ["", f"## {bench} ({about})", "", "| Crossing | Figures | Rows |", "|---|---|---|"]
        for (_, job_bench, corner, _), result in zip(jobs, results):
            if job_bench != bench:
                continue
            figures, rows = summary(bench, corner, result)
            if result.returncode != 0 or any(" missed" in row or "failed" in row for row in rows):
                failed += 1
            if not figures:
                broken += 1
            lines.append(f"| {corner} | {figures or 'none'} | {'<br>'.join(rows)} |")
    Path(args.doc).write_text("\n".join(lines) + "\n")
    print(f"crossings: {len(jobs)} runs, {failed} with a failed run or a missed row, "
          f"{broken} with no figure, written to {args.doc}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
