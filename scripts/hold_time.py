#!/usr/bin/env python3
"""Steps the CW wait after ready on the core bench at every corner and writes doc/hold_time.md."""

import argparse
import datetime
import re
import shlex
import subprocess
import sys
from pathlib import Path

import held_current
from records import revision

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow", "fast")
WAITS_US = [0, 200, 400, 600, 800, 1000]
PWD_LIMIT_NS = 150
HELD_NODES = ("in1", "in2", "rep_hold")


class Setup:
    """Where the runs are made: the tree, its build folder and whether the core is its schematic."""

    def __init__(self, root=ROOT, schematic=False):
        self.root = Path(root).resolve()
        self.build = self.root / "build" / "hold"
        self.schematic = schematic


def signoff_sim(setup, config, bench, corner, out, *extra):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "--out", str(out), *extra,
               *(["--schematic"] if setup.schematic else [])]
    result = subprocess.run(command, cwd=setup.root, capture_output=True, text=True)
    (setup.build / f"{bench}_{corner}.log").write_text(result.stdout + result.stderr)
    return result.stdout


def figures(line):
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)(?=,|$)", line)}


def measured_drift(setup, corner):
    """The detector's drift of env against env_ref in V/s (1 V/s is 1 uV/us), from bench drift."""
    output = signoff_sim(setup, "signoff/askrx.toml", "drift", corner, setup.build / "drift" / corner)
    for line in output.splitlines():
        if line.startswith(f"drift {corner}:"):
            values = figures(line.split(":", 1)[1])
            if "drift_uv_per_us" in values:
                return values["drift_uv_per_us"]
    raise SystemExit(f"hold_time: bench drift printed no drift_uv_per_us at {corner}, "
                     f"see {setup.build / f'drift_{corner}.log'}")


def sweep(setup, corner, drifts, jobs):
    """Bit errors, PWD and the stored fraction for every wait and both signs of the drift."""
    waits = ",".join(f"{wait}e-6" for wait in WAITS_US)
    rates = ",".join(f"{drift:.4g}" for drift in drifts)
    output = signoff_sim(setup, "signoff/askrx_core.toml", "hold", corner, setup.build / "hold" / corner,
                         "-j", str(jobs), "--at", f"t_hold={waits}", "--at", f"drift={rates}")
    results = {}
    for line in output.splitlines():
        match = re.match(rf"hold {corner} drift=([-+0-9.eE]+) t_hold=([-+0-9.eE]+): (.*)$", line)
        if not match:
            continue
        key = (round(float(match.group(1)), 3), round(float(match.group(2)) * 1e6, 3))
        values = figures(match.group(3))
        values["note"] = "" if "bit_errors" in values else match.group(3)
        results[key] = values
    missing = [(drift, wait) for drift in drifts for wait in WAITS_US if (round(drift, 3), wait) not in results]
    if missing:
        raise SystemExit(f"hold_time: no result at {corner} for {missing}, see {setup.build / f'hold_{corner}.log'}")
    return results


def passes(values):
    return values.get("bit_errors") == 0 and values.get("pwd_ns", float("inf")) <= PWD_LIMIT_NS


def hold_time(results, drift):
    """The end of data of the last wait before the first that fails, or None."""
    hold = None
    for wait in WAITS_US:
        values = results[(round(drift, 3), wait)]
        if not passes(values):
            return hold, False
        hold = values
    return hold, True


def held_currents(setup):
    """Voltage and total current of the main held nodes at every corner, from bench held."""
    build = setup.root / "build" / "held"
    build.mkdir(parents=True, exist_ok=True)
    lines = ["| Corner | " + " | ".join(f"`{node}` (mV, fA)" for node in HELD_NODES) + " |",
             "|---|" + "---|" * len(HELD_NODES)]
    for corner in CORNERS:
        status = held_current.simulate(corner, build, setup.root, setup.schematic)
        summary = None if status else held_current.corner_summary(corner, build)
        if summary is None:
            raise SystemExit(f"hold_time: bench held failed at {corner}, see {held_current.log_path(corner, build)}")
        nodes = {node["label"]: node for node in summary}
        missing = [node for node in HELD_NODES if node not in nodes]
        if missing:
            raise SystemExit(f"hold_time: bench held gave no {', '.join(missing)} at {corner}")
        lines.append(f"| {corner} | " + " | ".join(
            f"{nodes[node]['node_v'] * 1e3:.0f}, {nodes[node]['total_fa']:+.0f}" for node in HELD_NODES) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=6, help="simulations at a time")
    parser.add_argument("--doc", default=str(ROOT / "doc" / "hold_time.md"))
    parser.add_argument("--root", default=str(ROOT), help="tree to simulate, for example a scratch copy of this one")
    parser.add_argument("--schematic", metavar="REASON",
                        help="simulate the core's schematic, for the reason given, which the page states")
    args = parser.parse_args(argv)

    setup = Setup(args.root, args.schematic is not None)
    setup.build.mkdir(parents=True, exist_ok=True)
    simulated = revision()
    summary, tables = [], []
    for corner in CORNERS:
        drift = measured_drift(setup, corner)
        drifts = (drift, -drift)
        results = sweep(setup, corner, drifts, args.jobs)
        tables += [f"### {corner}", "",
                   "| Drift (uV/us) | CW wait after ready (us) | End of data after ready (us) | Bit errors | PWD (ns) "
                   "| Threshold, share of the step |",
                   "|---|---|---|---|---|---|"]
        for rate in drifts:
            for wait in WAITS_US:
                values = results[(round(rate, 3), wait)]
                if values["note"]:
                    tables.append(f"| {rate:+.2f} | {wait:g} | | no result | | {values['note']} |")
                    continue
                tables.append(f"| {rate:+.2f} | {wait:g} | {values.get('data_end_us', float('nan')):.1f} | "
                              f"{values['bit_errors']:.0f} | {values.get('pwd_ns', float('nan')):.1f} | "
                              f"{values.get('threshold_frac', float('nan')):.3f} |")
            hold, whole = hold_time(results, rate)
            if hold is None:
                stated = "none, the word failed at once"
            else:
                stated = f"{hold['data_end_us']:.0f} us" + (" or more (every wait passed)" if whole else "")
            summary.append(f"| {corner} | {rate:+.2f} | {stated} |")
        tables.append("")

    given = sys.argv[1:] if argv is None else argv
    if given:
        made = f"Written by scripts/hold_time.py (`python3 scripts/hold_time.py {shlex.join(given)}`)."
    else:
        made = "Written by scripts/hold_time.py (`make hold-time`)."
    if setup.schematic:
        core = "the core's schematic"
        source = (f"Every run simulates the core's schematic, not the drawn core's extraction, because "
                  f"{args.schematic}.")
    else:
        core = "the drawn core from Magic's extraction"
        source = ""
    where = ""
    if setup.root != ROOT:
        where = f" The runs were made in {held_current.shown(setup.root)}, a copy of the tree."
    lines = [
        "# Hold time",
        "",
        "The stored threshold sits as charge on the stage 1 input, and the stage 2 input and the detector "
        "follower's held input hold their own levels beside it, so leakage into these nodes sets how long a "
        "tag may sit on CW after `ready` before the data must have ended. We call that time the hold time: "
        "the latest end of data, counted from `ready`, at which the word still decodes without error with "
        f"a pulse-width distortion within the specification's {PWD_LIMIT_NS} ns. A tag that must wait longer "
        "re-arms on CW.",
        "",
        f"{made} The core bench (benches/core.sp, bench `hold` of "
        f"signoff/askrx_core.toml, {core}) holds CW for a wait after `ready` "
        "and then sends the word. Its baseband copy of the detector has no held follower input, so the "
        "detector's own drift of `env` against `env_ref` is added as a ramp from `ready` on, at the rate that "
        f"bench `drift` (benches/drift.sp, bias and detector as schematics without a carrier, {core} "
        "as load) gives at that corner, and again at the opposite sign, because the follower's mismatch can "
        "flip it. The waits stop at the last one listed, so a corner where every wait passed has a hold time "
        "of at least that end of data.",
        "",
        f"Run of commit {simulated} (+ marks uncommitted changes) on {datetime.date.today().isoformat()}.{where}"
        + (f" {source}" if source else ""),
        "",
        "| Corner | Drift (uV/us) | Hold time |",
        "|---|---|---|",
        *summary,
        "",
        "## Current into the held nodes",
        "",
        "Bench `held` (benches/held.sp, the same netlists) gives the level of each held node 20 us after "
        "`ready` and the total current into it, positive where it charges the node up. The stage 1 input "
        "holds about 0.79 pF, so 1 pA moves it by 1.3 uV/us, while the stage 2 input holds about 80 fF and "
        "the follower's held input about 230 fF. doc/held_current.md (`make held-current`) lists the "
        "devices behind each total.",
        "",
        *held_currents(setup),
        "",
        "## Sweeps",
        "",
        *tables,
    ]
    Path(args.doc).write_text("\n".join(lines) + "\n")
    print(f"hold_time: written to {args.doc}")
    for row in summary:
        print(row)
    return 0


if __name__ == "__main__":
    sys.exit(main())
