#!/usr/bin/env python3
"""Runs bench held at tt, slow and fast and writes doc/held_current.md."""

import argparse
import csv
import datetime
import re
import shlex
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from records import ROOT, revision

BUILD = ROOT / "build" / "held"
CORNERS = ("tt", "slow", "fast")
COMMAND = "signoff sim signoff/askrx.toml held --corner {corner} --samples 0"
TABLE_FILE = "held_devices.csv"
TOP_DEVICES = 3
IN1_PF = 0.79

PAGE = """# Current into the held nodes

After `ready` nothing drives the nodes that hold the slicing threshold. Each one keeps its
level as charge, and whatever current reaches it moves that level over a long CW wait. The
table gives the held nodes.

| Node | Block | What it holds |
|---|---|---|
| `in1` | askrx_core | the stage 1 input, with C_B and C_k, and so the stored threshold |
| `in2` | askrx_core | the stage 2 input, behind the coupling capacitor |
| `mid` (`xamp1_mid`, `xamp2_mid`) | askrx_amp | the middle of each stage's pseudo-resistor |
| `rep_hold` | askrx_gbias | the follower's held input, a copy of the replica level on C_f |
| `middle`, `well1`, `well2` | askrx_gbias | the middle and the two wells of the follower's pseudo-resistor |

Bench `held` (benches/held.sp) brings the circuit into its held state without any help. The
core sits on the baseband copy of the detector from the core bench, holds CW through the
release of stage 2, then stage 1 and `ready`, and stays on CW for 20.5 us after `ready`. The
bias and the detector run without a carrier as in bench `drift`, with a second core as their
load, and the follower input is held for 20 us after the settle switch opens. The deck sets no
shunt and forces no held node. At the end of the run the deck writes every node voltage and
the PSP operating-point currents of every transistor, and benches/held.py takes from the
netlist that the run simulated every device with a terminal on a held node. A positive current
charges the node up.

The PSP outputs are not the terminal currents as they stand. A PMOS is reported with the signs
of the equivalent NMOS, a device whose channel runs from its netlist source to its drain is
reported with drain and source swapped, and the kit's build adds a fixed 1e-15 S from drain to
source that the outputs leave out. held.py corrects all three, and tests/test_held.py checks
the result against the source currents of seven biased devices. The kit's MIM and wiring
capacitors are ideal capacitors (cap_cmim has 55 mohm in series), so they carry no current at
a steady voltage, and no rppd resistor touches a held node.

Made by {script} at commit {commit} (+ marks uncommitted changes) on {date}, which ran
`{command}`{where} for C in tt, slow and fast. {core} The bias and the detector are schematics,
and the control inverters are the kit's cell SPICE. No mismatch sample was run.

{corners}
## Reading the slope

The slope column is the run's own movement of the node over its last 5 us. On a node with a few
hundred femtofarads it follows the total current, and it is a check on the run rather than a
figure of its own. {in1_note}The deck sets gmin to 1e-15 S. The operating point at time zero
fails, and after ngspice's fallback to its transient operating point the default gmin of 1e-12
S stays in the devices for the whole run. In a scratch copy of the tt run (commit b50d2db with
uncommitted changes, while the reset switch still had its PMOS half and the follower filter its
dummy, not kept) that leak moved `in1` by -10.6 uV/us, against +0.4 uV/us with gmin at 1e-15 S
or with the operating point skipped, while the total current from the devices stayed at 408 to
411 fA. That is about 8.7 pA drawn from `in1`, twenty times its leakage, which no device in the
table shows. A transient at the default gmin that starts from the fallback therefore moves a
held level for numerical reasons. A second scratch copy, of the slow run with gmin at 1e-18 S,
changed no total by more than 0.3 fA. The inner nodes of the pseudo-resistors hold a few
femtofarads and are still settling 20 us after `ready`, so their currents, and those of the
nodes beside them, belong to that moment and not to a final state.
"""


def run_folder(corner, build=BUILD):
    return build / corner / "spec" / "held" / corner


def log_path(corner, build=BUILD):
    return build / f"{corner}.log"


def shown(path):
    """A path as the page gives it, relative to the project where it lies inside it."""
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def command(corner, build=BUILD, schematic=False, out=None):
    return [*COMMAND.format(corner=corner).split(), "--out", str(out or build / corner),
            *(["--schematic"] if schematic else [])]


def simulate(corner, build=BUILD, root=ROOT, schematic=False):
    shutil.rmtree(build / corner, ignore_errors=True)
    result = subprocess.run(command(corner, build, schematic), cwd=root, capture_output=True, text=True)
    log_path(corner, build).write_text(result.stdout + result.stderr)
    return result.returncode


def corner_rows(corner, build=BUILD):
    """Device rows of one corner's run, with node_v and current_fa as numbers; None without a table."""
    table = run_folder(corner, build) / TABLE_FILE
    if not table.is_file():
        return None
    with open(table, newline="") as handle:
        rows = list(csv.DictReader(handle))
    for row in rows:
        row["node_v"] = float(row["node_v"])
        row["current_fa"] = float(row["current_fa"])
    return rows


def corner_figures(corner, build=BUILD):
    """Figures that the bench printed for the corner, from its log."""
    log = log_path(corner, build)
    if not log.is_file():
        return {}
    for line in log.read_text().splitlines():
        if line.startswith(f"held {corner}:"):
            return {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)(?=,|$)", line)}
    return {}


def corner_summary(corner, build=BUILD):
    """Held nodes of one corner in bench order, each with its voltage, total, slope and rows."""
    rows = corner_rows(corner, build)
    figures = corner_figures(corner, build)
    if not rows:
        return None
    nodes = {}
    for row in rows:
        node = nodes.setdefault(row["label"], {"label": row["label"], "node": row["node"], "node_v": row["node_v"],
                                               "rows": []})
        node["rows"].append(row)
    for node in nodes.values():
        node["total_fa"] = sum(row["current_fa"] for row in node["rows"])
        node["slope"] = figures.get(f"{node['label']}_uv_per_us")
    return list(nodes.values())


def corner_title(corner, build=BUILD):
    run = run_folder(corner, build) / "run.sp"
    if run.is_file():
        match = re.match(r"^\* run at (.+)$", run.read_text().splitlines()[0])
        if match:
            return f"{corner} ({match.group(1).split(', ', 1)[1]})"
    return corner


def corner_section(corner, status, build=BUILD):
    summary = corner_summary(corner, build)
    log = shown(log_path(corner, build))
    if status or summary is None:
        reason = f"signoff exited with {status}" if status else "it wrote no device table"
        return f"## {corner}\n\nThe run failed, {reason}. Its log is {log}.\n"
    lines = [f"## {corner_title(corner, build)}", "",
             "| Node | Held voltage (mV) | Total current (fA) | Slope in the run (uV/us) |", "|---|---|---|---|"]
    for node in summary:
        slope = "" if node["slope"] is None else f"{node['slope']:.1f}"
        lines.append(f"| `{node['label']}` | {node['node_v'] * 1e3:.1f} | {node['total_fa']:.1f} | {slope} |")
    table = shown(run_folder(corner, build)) / TABLE_FILE
    lines += ["", f"The {TOP_DEVICES} largest currents into each node, from {table}, which lists every device:", "",
              "| Node | Device | Type | Terminals | Current (fA) |", "|---|---|---|---|---|"]
    for node in summary:
        flowing = [row for row in node["rows"] if row["current_fa"] != 0.0][:TOP_DEVICES]
        for row in flowing:
            lines.append(f"| `{node['label']}` | {row['device']} | {row['type']} | {row['terminals']} | "
                         f"{row['current_fa']:.1f} |")
    return "\n".join(lines) + "\n"


def in1_note(status, build=BUILD, schematic=False):
    """The stage 1 input at tt, its total current over its capacitance against the run's slope."""
    summary = None if status else corner_summary("tt", build)
    in1 = next((node for node in summary or [] if node["label"] == "in1"), None)
    if in1 is None or in1["slope"] is None:
        return ""
    wiring = "" if schematic else " and the extraction's wiring"
    return (f"On `in1` at tt, {in1['total_fa']:.0f} fA on about {IN1_PF} pF (the 31 MIM units{wiring}) "
            f"would move the input by {in1['total_fa'] * 1e-3 / IN1_PF:+.1f} uV/us, "
            f"while the run moves it by {in1['slope']:+.1f} uV/us. ")


def core_source(schematic):
    """The sentence of a page that says which core a run simulated."""
    if schematic is None:
        return "The core is its reduced extraction (build/reduced/askrx_core.spice)."
    return f"The core is its schematic, not the drawn core's extraction, because {schematic}."


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--doc", default=str(ROOT / "doc" / "held_current.md"))
    parser.add_argument("--root", type=Path, default=ROOT,
                        help="tree to simulate, for example a scratch copy of this one")
    parser.add_argument("--schematic", metavar="REASON",
                        help="simulate the core's schematic, for the reason given, which the page states")
    args = parser.parse_args(argv)

    root = args.root.resolve()
    build = root / "build" / "held"
    schematic = args.schematic is not None
    build.mkdir(parents=True, exist_ok=True)
    commit = revision()
    with ThreadPoolExecutor(2) as pool:
        status = dict(zip(CORNERS, pool.map(lambda corner: simulate(corner, build, root, schematic), CORNERS)))

    sections = "\n".join(corner_section(corner, status[corner], build) for corner in CORNERS)
    given = sys.argv[1:] if argv is None else argv
    script = ("`make held-current` (scripts/held_current.py)" if not given
              else f"`python3 scripts/held_current.py {shlex.join(given)}`")
    where = "" if root == ROOT else f" in {shown(root)}"
    shown_command = " ".join(command("C", build, schematic, out=shown(build) / "C"))
    page = PAGE.format(command=shown_command, where=where, commit=commit,
                       date=datetime.date.today().isoformat(), script=script, core=core_source(args.schematic),
                       corners=sections, in1_note=in1_note(status["tt"], build, schematic))
    Path(args.doc).write_text(page)
    failed = [corner for corner in CORNERS if status[corner] or corner_summary(corner, build) is None]
    print(f"held_current: written to {args.doc}" + (f", failed at {', '.join(failed)}" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
