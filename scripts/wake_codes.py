#!/usr/bin/env python3
"""Runs the wake bench at both ends of the legal settle_cycles range and writes doc/wake_codes.md."""

import argparse
import datetime
import re
import subprocess
import sys
from pathlib import Path

from records import revision

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "wake_codes"

# The lowest code must hold stage 1 in reset until the standing current is within 1% at the
# slow corner (startup bench, 2.2 us there and 2.7 us at the fast_wcs crossing), and the
# highest must give the first correct bit within the specification's 10 us.
CODE_LOW = 2
CODE_HIGH = 12
WAKE_LIMIT_US = 10.0
CORNERS = ["tt", "slow", "fast"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="simulations at a time")
    parser.add_argument("--doc", default=str(ROOT / "doc" / "wake_codes.md"))
    args = parser.parse_args(argv)

    BUILD.mkdir(parents=True, exist_ok=True)
    simulated = revision()
    command = ["signoff", "sim", "signoff/askrx.toml", "wake", "--corner", ",".join(CORNERS),
               "--at", f"settle_code={CODE_LOW},{CODE_HIGH}", "-j", str(args.jobs), "--out", str(BUILD / "signoff")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (BUILD / "wake.log").write_text(f"exit {result.returncode}\n" + result.stdout + result.stderr)

    runs = {}
    for line in result.stdout.splitlines():
        match = re.match(r"wake (\w+) (.*?): (.*)$", line)
        if not match:
            continue
        settings = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", match.group(2)))
        figures = dict(re.findall(r"(\w+)=([-+0-9.eE]+)(?=,|$)", match.group(3)))
        key = (match.group(1), round(float(settings.get("settle_code", "nan"))), float(settings.get("x_start", 0)))
        runs[key] = figures.get("t_first_bit_us") or match.group(3)
    expected = [(corner, code, start) for corner in CORNERS for code in (CODE_LOW, CODE_HIGH) for start in (0.0, 1.0)]
    missing = [key for key in expected if key not in runs]

    lines = [
        "# Wake at the ends of the settle_cycles range",
        "",
        "Written by scripts/wake_codes.py (`make wake-codes`), which runs the wake bench (benches/wake.sp: `en` "
        "just after a falling `clk` edge, both stage inputs from either rail, then 1010 as soon as `ready` is "
        f"high) with settle_cycles at {CODE_LOW} and {CODE_HIGH}, the ends of the legal range. The figure is "
        f"t_first_bit_us, the time from `en` to the first bit after which every bit is right (limit "
        f"{WAKE_LIMIT_US:g} us). The core is as signoff/askrx.toml simulates it.",
        "",
        f"Run of commit {simulated} (+ marks uncommitted changes) on {datetime.date.today().isoformat()}.",
        "",
        "| Corner | settle_cycles | Stage inputs from | t_first_bit_us |",
        "|---|---|---|---|",
    ]
    worst = 0.0
    for corner, code, start in expected:
        value = runs.get((corner, code, start), "no result")
        try:
            worst = max(worst, float(value))
            shown = f"{float(value):.2f}"
        except ValueError:
            shown = f"no result: {value}"
        lines.append(f"| {corner} | {code} | {'vdd' if start else 'vss'} | {shown} |")
    lines += ["", f"The longest wake is {worst:.2f} us."]
    Path(args.doc).write_text("\n".join(lines) + "\n")
    print(f"wake_codes: {len(expected) - len(missing)} of {len(expected)} runs gave a figure, "
          f"longest wake {worst:.2f} us, written to {args.doc}")
    return 1 if missing or worst > WAKE_LIMIT_US else 0


if __name__ == "__main__":
    sys.exit(main())
