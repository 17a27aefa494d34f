#!/usr/bin/env python3
"""en low pulses after ready at the slow and fast corners (bench seq_pulse): writes doc/seq_pulse.md."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = "seq_pulse"
VERDICT = ROOT / "benches" / "seq_pulse.py"
CORNERS = ("slow", "fast")

# The RC of the flops' reset is 200 kohm and 100 fF, 20 ns, and the sweep runs from a few
# nanoseconds to well past twice that.
WIDTHS = ("1n", "2n", "3n", "5n", "10n", "20n", "25n", "30n", "35n", "40n", "100n", "1u")

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
FAILURE = re.compile(r"^failure: (.+)$", re.MULTILINE)


def git(*args):
    result = subprocess.run(["git", "-C", str(ROOT), *args], capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else ""


def describe_tree(root, config):
    """Which tree and netlists the figures come from, for the doc."""
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    dirty = " with uncommitted changes" if git("status", "--porcelain") else ""
    if root.resolve() == ROOT:
        tree = f"the project tree at commit {commit}{dirty}"
    else:
        shown = root.relative_to(ROOT) if root.is_relative_to(ROOT) else root
        tree = f"{shown}, a copy of the project tree at commit {commit}{dirty}"
    text = Path(root, config).read_text()
    if re.search(r'^\s*name\s*=\s*"askrx_core"', text, re.MULTILINE) and "extracted" in text:
        netlists = "the drawn core as its reduced extraction and every other block as its schematic"
    else:
        netlists = "every block as its schematic, the core included"
    return tree, netlists


def simulate(root, config, corner, widths, jobs, out):
    command = ["signoff", "sim", config, BENCH, "--corner", corner, "--at", "w=" + ",".join(widths),
               "-j", str(jobs), "--out", str(out / corner)]
    with open(out / f"{corner}.log", "w") as log:
        status = subprocess.run(command, cwd=root, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        print(f"seq_pulse: {' '.join(command)} exited with {status}, see {out / corner}.log", file=sys.stderr)


def width_seconds(text):
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([\d.]+)([pnum]?)", text)
    if not match:
        raise ValueError(f"unreadable width {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def collect(out, corner, width):
    """One run's figures and failure reasons, judged again by the bench's post script."""
    folder = out / corner / "spec" / BENCH / f"{corner}_w_{width}"
    row = {"corner": corner, "width": width, "seconds": width_seconds(width), "reasons": []}
    deck = folder / "run.sp"
    vdd = re.search(r"^\.param vdd=(\S+)$", deck.read_text(), re.MULTILINE) if deck.is_file() else None
    if vdd is None:
        row["verdict"] = "failure"
        row["reasons"].append("no run")
        return row
    result = subprocess.run([sys.executable, str(VERDICT), str(folder), "--vdd", vdd.group(1)],
                            capture_output=True, text=True)
    text = result.stdout
    figures = {name: float(value) for name, value in FIGURE.findall(text)}
    row.update(figures)
    row["reasons"] = FAILURE.findall(text)
    if result.returncode != 0:
        row["verdict"] = "failure"
        row["reasons"].append(result.stderr.strip() or "the verdict script failed")
    elif "verdict_ok" not in figures:
        row["verdict"] = "failure"
        row["reasons"].append("no verdict")
    elif figures["verdict_ok"] != 1:
        row["verdict"] = "failure"
    elif figures["powered_down"] == 1:
        row["verdict"] = "power-down"
    else:
        row["verdict"] = "unchanged"
    return row


def width_label(row):
    seconds = row["seconds"]
    return f"{seconds * 1e6:g} us" if seconds >= 1e-6 else f"{seconds * 1e9:g} ns"


def table(rows):
    lines = ["| Corner | en low | Verdict | Window (cycles) | en to ready (us) | Bias current moved (%) "
             "| env_ref moved (mV) | Stage 1 input moved (mV) |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        window = f"{row['window_cycles']:.0f}" if "window_cycles" in row else ""
        ready = f"{row['t_ready_us']:.3f}" if "t_ready_us" in row else ""
        moves = [f"{row[name]:.3g}" if name in row else ""
                 for name in ("bias_change_pct", "env_ref_move_mv", "stage1_move_mv")]
        verdict = row["verdict"]
        if row["reasons"]:
            verdict += " (" + "; ".join(row["reasons"]) + ")"
        lines.append(f"| {row['corner']} | {width_label(row)} | {verdict} | {window} | {ready} | "
                     + " | ".join(moves) + " |")
    return "\n".join(lines)


def shortest_power_down(rows, corner):
    ordered = sorted((row for row in rows if row["corner"] == corner), key=lambda row: row["seconds"])
    downs = [row for row in ordered if row["verdict"] == "power-down"]
    if not downs:
        return f"At the {corner} corner no width in the sweep was a power-down."
    first = downs[0]
    longer = [row for row in ordered if row["seconds"] > first["seconds"]]
    text = f"At the {corner} corner the shortest `en` low that was a power-down is {width_label(first)}"
    if all(row["verdict"] == "power-down" for row in longer):
        text += ", and every longer pulse was one too."
    else:
        text += ", but not every longer pulse was one."
    shorter = [row for row in ordered if row["seconds"] < first["seconds"]]
    failed = [width_label(row) for row in shorter if row["verdict"] == "failure"]
    if failed:
        names = failed[0] if len(failed) == 1 else ", ".join(failed[:-1]) + " and " + failed[-1]
        text += f" Below it, the {names} {'pulse' if len(failed) == 1 else 'pulses'} failed."
    return text


def write_doc(path, rows, corners, command, tree, netlists, note):
    failures = [row for row in rows if row["verdict"] == "failure"]
    summary = [shortest_power_down(rows, corner) for corner in corners]
    if failures:
        summary.append(f"{len(failures)} of the {len(rows)} runs failed, which the table lists with their cause.")
    else:
        summary.append(f"None of the {len(rows)} runs failed.")
    text = f"""# Short en low pulses

The sequencer's flops are reset by `en` through an RC of 200 kohm and 100 fF, which holds the reset while the sequencer's switched rail comes up. A minimum-length NMOS on `en_b` discharges the MIM at once, so the reset asserts with `en` and only its release waits for the RC. Any low pulse of `en` must therefore do one of two things. Either it powers the macro down, and then `ready` falls and a whole settle window follows as at a wake, or it is too short to reach anything, and `ready` stays high while no node of the analog chain moves. A pulse that moves the chain but leaves the flops set would keep `ready` high over a threshold that was never set again.

## Bench

benches/seq_pulse.sp runs the whole macro from spice/askrx_top.spice with the sequencer as the kit's cell SPICE (build/seq/askrx_seq.spice), without a carrier. `settle_cycles` is 7 and `index_range` is 0. The macro wakes from its powered-down state and raises `ready` at about 5.5 us. `en` then goes low for the width given in the table, measured at half supply, with 0.5 ns edges through 1 kohm. The pulse ends 10 ns after a falling `clk` edge at least 0.3 us after that `ready`, so the restart counts its clock edges as a wake does, and the run goes on for 5.6 us after it.

benches/seq_pulse.py gives each run one of three verdicts:

| Verdict | Condition |
|---|---|
| power-down | `ready` falls, and `rst2`, `rst1` and `ready` each change exactly twice. Both stages go back into reset during the pulse. After `en` rises, stage 2 is released at the end of a window of `settle_cycles` + 1 = 8 cycles counted as at a wake, stage 1 one clock edge later, and `ready` rises on the same edge as stage 1 and not before. |
| unchanged | `ready`, `rst2` and `rst1` never cross half supply, and until the end of the run the bias current stays within 1% and `env_ref` and the stage 1 input within 0.5 mV of their values 1 ns before the pulse. |
| failure | anything else |

Each bound is a tenth of the stored threshold's 5 mV one-side margin at code 0 or less. A 1% change of the bias current moves a stage's trip point by n U_T ln(1.01), about 0.35 mV. `env_ref` stands for the detector's bias, and a move of the envelope reaches the stage 1 input almost whole through C_B. The bias current is read as the voltage across the beta multiplier's rppd resistor. The columns of moves give the largest change after the start of the pulse, and after a power-down they include the whole restart.

## Results

{table(rows)}

{" ".join(summary)}

## Run

The figures come from `{command}`, which ran `signoff sim` on bench seq_pulse once a corner, in {tree}, with {netlists}.{" " + note if note else ""}
"""
    Path(path).write_text(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=str(ROOT), help="tree in which signoff runs")
    parser.add_argument("--config", default="signoff/askrx.toml", help="configuration, from the root")
    parser.add_argument("--out", default=str(ROOT / "build" / "seq_pulse"))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--widths", default=",".join(WIDTHS))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--doc", default=str(ROOT / "doc" / "seq_pulse.md"))
    parser.add_argument("--report-only", action="store_true", help="read the runs under --out again")
    parser.add_argument("--note", default="", help="sentences for the doc about the tree that was run")
    args = parser.parse_args()

    root = Path(args.root).resolve()
    out = Path(args.out).resolve()
    corners = args.corners.split(",")
    widths = args.widths.split(",")
    out.mkdir(parents=True, exist_ok=True)

    if not args.report_only:
        for corner in corners:
            simulate(root, args.config, corner, widths, args.jobs, out)

    rows = [collect(out, corner, width) for corner in corners for width in widths]
    for row in rows:
        verdict = row["verdict"] + (" (" + "; ".join(row["reasons"]) + ")" if row["reasons"] else "")
        print(f"{row['corner']} {width_label(row)}: {verdict}")

    shown = [arg for arg in sys.argv[1:] if arg != "--report-only"]
    if "--note" in shown:
        del shown[shown.index("--note"):shown.index("--note") + 2]
    shown = [arg for arg in shown if not arg.startswith("--note=")]
    command = " ".join(["python3 scripts/seq_pulse.py"] + shown)
    tree, netlists = describe_tree(root, args.config)
    write_doc(args.doc, rows, corners, command, tree, netlists, args.note)
    print(f"wrote {args.doc}")
    return 1 if any(row["verdict"] == "failure" for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
