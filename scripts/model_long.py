#!/usr/bin/env python3
"""Runs the model bench on a whole PRBS word at the typical corner and writes doc/model_long.md."""

import argparse
import datetime
import re
import subprocess
import sys
from pathlib import Path

from records import revision

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "model_long"
CORNER = "tt"
ORDER = 5
LIMIT_NS = 50

ROWS = [
    ("bits", "bits in the word", "{:.0f}"),
    ("measured_bit_errors", "bit errors on the transistors", "{:.0f}"),
    ("pwd_measured_ns", "PWD on the transistors (ns)", "{:.1f}"),
    ("pwd_model_ns", "PWD of the model (ns)", "{:.1f}"),
    ("pwd_error_ns", "difference (ns)", "{:.1f}"),
    ("pwd_prbs7_ns", "PWD of the model on PRBS7 (ns)", "{:.1f}"),
    ("tau_rise_ns", "detector rise time constant (ns)", "{:.1f}"),
    ("tau_fall_ns", "detector fall time constant (ns)", "{:.1f}"),
    ("threshold_frac", "threshold of the model, share of the step", "{:.3f}"),
    ("threshold_frac_measured", "stored threshold on the transistors, share of the step", "{:.3f}"),
]


def figures(line):
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)(?=,|$)", line)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--doc", default=str(ROOT / "doc" / "model_long.md"))
    args = parser.parse_args(argv)

    BUILD.mkdir(parents=True, exist_ok=True)
    simulated = revision()
    command = ["signoff", "sim", "signoff/askrx.toml", "model", "--corner", CORNER,
               "--at", f"prbs_order={ORDER}", "--out", str((BUILD / "signoff").relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = BUILD / "signoff.log"
    log.write_text(result.stdout + result.stderr)

    values = None
    for line in result.stdout.splitlines():
        if line.startswith(f"model {CORNER} "):
            found = figures(line.split(":", 1)[1]) if ":" in line else {}
            if "pwd_error_ns" in found:
                values = found
    if values is None:
        raise SystemExit(f"model_long: the model bench gave no pwd_error_ns, see {log}")

    lines = [
        "# Model on a long word",
        "",
        f"Written by scripts/model_long.py (`make model-long`). The model bench runs its carrier deck with a "
        f"whole PRBS{ORDER} word of {2 ** ORDER - 1} bits instead of its short pattern, turned to start at its "
        "longest run of zeros, and compares the model's pulse-width distortion on that word with the "
        "transistors' (bias and detector from the schematic, the core from its reduced extraction). "
        f"The model's parameters come from the same run, as in CI, and the specification's limit on the "
        f"difference is {LIMIT_NS} ns.",
        "",
        f"Run of commit {simulated} (+ marks uncommitted changes) on {datetime.date.today().isoformat()}, "
        f"corner {CORNER}: `{' '.join(command)}`.",
        "",
        "| Figure | Value |",
        "|---|---|",
    ]
    for name, label, style in ROWS:
        if name in values:
            lines.append(f"| {label} | {style.format(values[name])} |")
    lines.append("")
    Path(args.doc).write_text("\n".join(lines) + "\n")
    print(f"model_long: PWD {values.get('pwd_measured_ns', float('nan')):.1f} ns on the transistors, "
          f"{values.get('pwd_model_ns', float('nan')):.1f} ns from the model, written to {args.doc}")
    return 0 if values["pwd_error_ns"] <= LIMIT_NS else 1


if __name__ == "__main__":
    sys.exit(main())
