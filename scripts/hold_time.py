#!/usr/bin/env python3
"""Steps the CW wait after ready on the core bench at the fast corner and writes doc/hold_time.md."""

import argparse
import datetime
import re
import subprocess
import sys
from pathlib import Path

from records import revision

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "hold"
CORNER = "fast"
WAITS_US = [0, 100, 200, 250, 300, 350, 400]
PWD_LIMIT_NS = 150


def signoff_sim(config, bench, out, *extra):
    command = ["signoff", "sim", config, bench, "--corner", CORNER, "--samples", "0", "--out", str(out), *extra]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (BUILD / f"{bench}.log").write_text(result.stdout + result.stderr)
    return result.stdout


def figures(line):
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)(?=,|$)", line)}


def measured_drift():
    """The detector's drift of env against env_ref in V/s (1 V/s is 1 uV/us), from bench drift."""
    output = signoff_sim("signoff/askrx.toml", "drift", BUILD / "drift")
    for line in output.splitlines():
        if line.startswith(f"drift {CORNER}:"):
            values = figures(line.split(":", 1)[1])
            if "drift_uv_per_us" in values:
                return values["drift_uv_per_us"]
    raise SystemExit(f"hold_time: bench drift printed no drift_uv_per_us, see {BUILD / 'drift.log'}")


def sweep(drift, jobs):
    waits = ",".join(f"{wait}e-6" for wait in WAITS_US)
    output = signoff_sim("signoff/askrx_core.toml", "hold", BUILD / "hold", "-j", str(jobs),
                         "--at", f"t_hold={waits}", "--at", f"drift={drift:.4g}")
    results = {}
    for line in output.splitlines():
        match = re.match(rf"hold {CORNER} .*t_hold=([-+0-9.eE]+): (.*)$", line)
        if not match:
            continue
        wait_us = round(float(match.group(1)) * 1e6, 3)
        values = figures(match.group(2))
        values["note"] = "" if "bit_errors" in values else match.group(2)
        results[wait_us] = values
    missing = [wait for wait in WAITS_US if wait not in results]
    if missing:
        raise SystemExit(f"hold_time: no result for waits {missing} us, see {BUILD / 'hold.log'}")
    return results


def passes(values):
    return values.get("bit_errors") == 0 and values.get("pwd_ns", float("inf")) <= PWD_LIMIT_NS


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="simulations at a time")
    parser.add_argument("--doc", default=str(ROOT / "doc" / "hold_time.md"))
    args = parser.parse_args(argv)

    BUILD.mkdir(parents=True, exist_ok=True)
    simulated = revision()
    drift = measured_drift()
    results = sweep(drift, args.jobs)

    # the hold time is the end of data of the last wait before the first one that fails
    hold = None
    for wait in WAITS_US:
        if not passes(results[wait]):
            break
        hold = results[wait]
    lines = [
        "# Hold time",
        "",
        "Written by scripts/hold_time.py (`make hold-time`). The hold time is the latest end of data, counted "
        "from `ready`, at which the word still decodes without error with a pulse-width distortion within the "
        f"specification's {PWD_LIMIT_NS} ns, at the fast corner. The core bench (benches/core.sp, bench `hold` of "
        "signoff/askrx_core.toml) holds CW for a wait after `ready` and then sends the word. The baseband copy of "
        "the detector has no held follower input, so the detector's own drift of `env` against `env_ref` is added "
        "as a ramp from `ready` on, at the rate that bench `drift` (benches/drift.sp, bias and detector without a "
        "carrier, the core as load) measures at the fast corner. Every figure is from the schematic.",
        "",
        f"Run of commit {simulated} (+ marks uncommitted changes) on {datetime.date.today().isoformat()}, "
        f"corner {CORNER}, drift {drift:.4g} uV/us.",
        "",
        "| CW wait after ready (us) | End of data after ready (us) | Bit errors | PWD (ns) | Threshold, share of the step |",
        "|---|---|---|---|---|",
    ]
    for wait in WAITS_US:
        values = results[wait]
        if values["note"]:
            lines.append(f"| {wait:g} | | no result | | {values['note']} |")
            continue
        lines.append(f"| {wait:g} | {values.get('data_end_us', float('nan')):.1f} | {values['bit_errors']:.0f} | "
                     f"{values.get('pwd_ns', float('nan')):.1f} | {values.get('threshold_frac', float('nan')):.3f} |")
    lines.append("")
    if hold is None:
        lines.append("Even the word sent at once after `ready` failed, so no hold time can be stated.")
    else:
        lines.append(f"The hold time at this step of the sweep is {hold['data_end_us']:.0f} us, the end of data "
                     f"of the {hold['wait_us']:g} us wait.")
    Path(args.doc).write_text("\n".join(lines) + "\n")
    print(f"hold_time: drift {drift:.4g} uV/us, "
          f"hold time {'none' if hold is None else format(hold['data_end_us'], '.0f') + ' us'}, written to {args.doc}")
    return 0 if hold is not None else 1


if __name__ == "__main__":
    sys.exit(main())
