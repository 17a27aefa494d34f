#!/usr/bin/env python3
"""Sequencer through the stock ORFS flow, with violations and slacks from the routed result."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = "ihp-sg13g2"
DESIGN = "askrx_seq"
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# Chip-level density and coverage rules of the kit's deck, judged on the filled top, not on one macro
DENSITY_RULE = re.compile(r"density|coverage ratio", re.IGNORECASE)


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error


def last_count(pattern, text, what):
    matches = re.findall(pattern, text, re.MULTILINE)
    if not matches:
        raise FlowError(f"no {what} found")
    return int(matches[-1])


def router_violations(route_log, drc_report):
    """Violations left by the detailed router, from its log, checked against its report."""
    logged = last_count(r"Number of violations = (\d+)\.", read_text(route_log), "router violation count")
    reported = len(re.findall(r"^\s*violation type:", read_text(drc_report), re.MULTILINE))
    if logged != reported:
        raise FlowError(f"router log says {logged} violations, {drc_report} lists {reported}")
    return logged


def antenna_violations(route_log):
    return last_count(r"\[INFO ANT-0002\] Found (\d+) net violations", read_text(route_log),
                      "antenna check after routing")


def klayout_violations(lyrdb):
    """Markers of the kit's DRC deck, split into rule violations and density rules."""
    try:
        root = ElementTree.fromstring(read_text(lyrdb))
    except ElementTree.ParseError as error:
        raise FlowError(f"{lyrdb} is not a report database: {error}") from error
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise FlowError(f"{lyrdb} has no categories or items")

    descriptions = {}
    for category in root.iter("category"):
        name = category.findtext("name")
        if name is not None:
            descriptions[name] = category.findtext("description") or ""

    rules = 0
    density = 0
    for item in root.find("items").iter("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in descriptions:
            raise FlowError(f"{lyrdb}: marker of unknown rule '{name}'")
        if DENSITY_RULE.search(descriptions[name]):
            density += 1
        else:
            rules += 1
    return rules, density


def open_nets(text):
    return last_count(r"^open_nets (\d+)$", text, "open net count")


def corner_slacks(text):
    match = re.search(r"^corner (\w+) setup_slack_ns (\S+) hold_slack_ns (\S+)$", text, re.MULTILINE)
    if not match:
        raise FlowError("no slack line in the timing log")
    try:
        setup, hold = float(match.group(2)), float(match.group(3))
    except ValueError as error:
        raise FlowError(f"unreadable slack: {match.group(0)}") from error
    if not (math.isfinite(setup) and math.isfinite(hold)):
        raise FlowError(f"no constrained path: {match.group(0)}")
    return match.group(1), setup, hold


def run(command, log, cwd=ROOT, env=None):
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = read_text(log).splitlines()[-30:]
        raise FlowError(f"{' '.join(map(str, command))} failed ({status}), see {log}:\n" + "\n".join(tail))
    return read_text(log)


def openroad(script, log, variables):
    env = dict(os.environ, **variables)
    return run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], log, env=env)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(ROOT / "build" / "seq_flow"))
    args = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the ORFS flow folder")

    # Fresh work area
    # make runs from the work area with -f, so that nothing the flow writes beside itself
    # lands in FLOW_HOME, which may be read-only.
    work = Path(args.work).resolve()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # Stock flow to the final layout, then the kit's DRC deck
    run(["make", "-f", str(Path(flow_home, "Makefile")),
         f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}", "NUM_CORES=2",
         "finish", "drc"], work / "flow.log", cwd=work)

    reports = work / "reports" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    # Violations after routing
    router = router_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")
    antenna = antenna_violations(logs / "5_2_route.log")
    rules, density = klayout_violations(reports / "6_drc.lyrdb")
    layout = openroad(ROOT / "scripts" / "seq_flow_layout.tcl", work / "layout.log",
                      {"SEQ_ODB": str(results / "6_final.odb")})
    opens = open_nets(layout)

    # Timing at each corner, one session each
    kit_libs = Path(pdk_root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib")
    slacks = {}
    for corner, lib in CORNER_LIBS.items():
        text = openroad(ROOT / "scripts" / "seq_flow_sta.tcl", work / f"sta_{corner}.log", {
            "SEQ_LIB": str(kit_libs / lib),
            "SEQ_ODB": str(results / "6_final.odb"),
            "SEQ_SPEF": str(results / "6_final.spef"),
            "SEQ_SDC": str(ROOT / "flow" / "constraint.sdc"),
            "SEQ_CORNER": corner,
        })
        name, setup, hold = corner_slacks(text)
        if name != corner:
            raise FlowError(f"timing log of {corner} reports corner {name}")
        slacks[corner] = (setup, hold)

    for line in layout.splitlines():
        if line.startswith(("die_um ", "cells ")):
            print(line)
    print(f"router {router}, antenna {antenna}, kit deck {rules} (density rules {density}, not counted), "
          f"open nets {opens}")
    for corner, (setup, hold) in slacks.items():
        print(f"{corner}: setup {setup:.3f} ns, hold {hold:.3f} ns")
    print(f"violations = {router + antenna + rules + opens}")
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks.values()):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks.values()):.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        sys.exit(1)
