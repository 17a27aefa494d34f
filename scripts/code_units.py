#!/usr/bin/env python3
"""C_k unit counts for the threshold codes from the detector's CW rise and step at tt."""

import argparse
import glob
import math
import os
import re
import subprocess
import sys

from records import ROOT, run_index

# the model owns the index range of every threshold code
sys.path.insert(0, str(ROOT / "model"))
from bench import CODE_RANGES  # noqa: E402

# code: (lowest index, highest index) of its range
RANGES = dict(enumerate(CODE_RANGES))
AIM = (0.3, 0.6)
FIGURE = re.compile(r"^(cw_rise_mv|step_mv)\s*=\s*(\S+)", re.M)


def run_envdet(config, indices, out, cores):
    command = ["signoff", "sim", config, "envdet", "--corner", "tt", "-j", str(cores), "--out", out,
               "--at", "mod_index=" + ",".join(f"{index:g}" for index in indices)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"code_units: {' '.join(command)} failed:\n{result.stdout}{result.stderr}")


def run_folder(out, bench, corner, index):
    """The run folder of one index."""
    for folder in glob.glob(os.path.join(out, "spec", bench, f"{corner}_mod_index_*")):
        found = run_index(folder)
        if found is not None and math.isclose(found, index):
            return folder
    sys.exit(f"code_units: no {bench} run at {corner} and index {index:g} under {out}")


def transfer(out, index):
    log = os.path.join(run_folder(out, "envdet", "tt", index), "run.log")
    if not os.path.isfile(log):
        sys.exit(f"code_units: no run log {log}")
    figures = {name: float(value) for name, value in FIGURE.findall(open(log).read())}
    if set(figures) != {"cw_rise_mv", "step_mv"} or figures["step_mv"] <= 0:
        sys.exit(f"code_units: {log} has no CW rise and step")
    return figures["cw_rise_mv"], figures["step_mv"]


def code_units(path):
    """C_k units at codes 0 to 3, each code adding its group to the one below."""
    params = dict(re.findall(r"\b(ck\d?_units)=(\d+)\b", open(path).read()))
    names = ["ck_units", "ck1_units", "ck2_units", "ck3_units"]
    if any(name not in params for name in names):
        sys.exit(f"code_units: {path} lacks one of {names}")
    total, units = 0, []
    for name in names:
        total += int(params[name])
        units.append(total)
    return units


def code_units_total(path):
    """Every unit on the stage 1 input: C_B, the single C_k and the groups."""
    params = dict(re.findall(r"\b(cb_units)=(\d+)\b", open(path).read()))
    if "cb_units" not in params:
        sys.exit(f"code_units: {path} lacks cb_units")
    return int(params["cb_units"]) + code_units(path)[-1]


def fraction(units, unit_k, share, injection_v, rise, step):
    """Stored threshold below the one level, as a share of the step, for a C_k of units.

    The stage 1 input steps up by n k rise plus the injection at release, and it follows env
    through the share of all units over all units and C_in, as in the model.
    """
    return (units * unit_k * rise + injection_v) / share / step


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/askrx.toml")
    parser.add_argument("--out", default="build/code_units")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--unit-k", type=float, required=True,
                        help="k of one unit, C_unit/(C_B + C_k + C_in), as the model bench prints it at tt")
    parser.add_argument("--injection-mv", type=float, required=True,
                        help="stored offset at the stage 1 input beyond k times the CW rise, as the model prints it")
    parser.add_argument("--source", required=True, help="the run that gave both")
    parser.add_argument("--units-file", default="spice/askrx_units.spice")
    parser.add_argument("--doc", default="doc/code_units.md")
    args = parser.parse_args(argv)
    args.units = code_units(args.units_file)

    indices = sorted({0.05} | {index for pair in RANGES.values() for index in pair})
    run_envdet(args.config, indices, args.out, args.cores)
    measured = {index: transfer(args.out, index) for index in indices}
    total = code_units_total(args.units_file)
    share = args.unit_k * total
    injection = args.injection_mv * 1e-3

    rows = []
    for code, (low, high) in RANGES.items():
        for index in (low, high):
            cw_rise, cw_step = measured[index]
            candidates = {units: fraction(units, args.unit_k, share, injection, cw_rise * 1e-3, cw_step * 1e-3)
                          for units in range(max(1, args.units[code] - 1), args.units[code] + 2)}
            rows.append((code, index, cw_rise, cw_step, candidates))

    lines = ["# C_k unit counts", "",
             "The threshold code selects how many MIM units ride on `env_ref` during the stage 1 reset. "
             "With n units the stage 1 input steps up by n k times the CW rise of `env` over `env_ref`, plus "
             "the charge that the release leaves on it, and it follows `env` through the share a of all "
             f"{total} units over all units and the stage's own input capacitance. The stored threshold therefore lies "
             "(n k rise + injection)/(a step) of the step below the one level, as in the model (doc/model.md). "
             "The envdet bench gives the CW rise and the step at tt at the ends of every code's range. "
             f"k = {args.unit_k:.4f} a unit and an injection of {args.injection_mv:.2f} mV come from {args.source}, "
             f"and a = {total} k = {share:.3f}. These are estimates from the detector alone, and the transistor "
             "figures of every code are in doc/modes.md.", "",
             "Command: `" + " ".join(["python3", "scripts/code_units.py"] + [f'"{a}"' if " " in a else a for a in
                                                                          (argv if argv is not None else sys.argv[1:])])
             + "`, envdet bench, schematic, tt.", "",
             "| Index | CW rise (mV) | Step (mV) |", "|---|---|---|"]
    lines += [f"| {index:g} | {measured[index][0]:.1f} | {measured[index][1]:.1f} |" for index in indices]
    lines += ["", "| Code | Index | Units | Fraction | One unit fewer | One unit more |", "|---|---|---|---|---|---|"]
    outside = []
    for code, index, _, _, candidates in rows:
        units = args.units[code]
        fewer = f"{candidates[units - 1]:.3f}" if units - 1 in candidates else "none"
        lines.append(f"| {code} | {index:g} | {units} | {candidates[units]:.3f} | {fewer} | {candidates[units + 1]:.3f} |")
        if code > 0 and not AIM[0] <= candidates[units] <= AIM[1]:
            outside.append(f"code {code} at {index:g} reads {candidates[units]:.3f}")
    if outside:
        lines += ["", f"Outside the aim of {AIM[0]} to {AIM[1]} for codes 1 to 3 with the chosen counts: "
                  + "; ".join(outside) + ". Code 0 keeps the single unit, whose aim is 0.43, 0.26 and 0.19 "
                  "of the step at 3, 5 and 7%."]
    with open(args.doc, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
