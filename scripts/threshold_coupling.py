#!/usr/bin/env python3
"""Core bench on the reduced extraction at every threshold code, with and without the wiring of the release lines: doc/threshold_coupling.md."""

import sys
from concurrent.futures import ThreadPoolExecutor

from records import ROOT, core_bench, revision

BUILD = ROOT / "build" / "threshold_coupling"
REDUCED = ROOT / "build" / "reduced" / "askrx_core.spice"
CORNER = "tt"
FIGURES = ("bit_errors", "pwd_ns", "latency_ns", "threshold_frac")
LIMIT = 0.01

# code and an index inside its range
CODES = [(0, 0.05), (1, 0.15), (2, 0.34), (3, 1.0)]

# The release lines switch while stage 1 leaves reset. Their capacitance to the supplies and
# to each other stays in every case, since it only sets the edge rates.
RELEASE = {"rst1", "sel_b"}
SUPPLIES = {"vdd", "vss"}
CASES = {
    "all": ("as extracted", lambda nets: True),
    "no_release": ("release lines left out", lambda nets: not nets & RELEASE or nets <= RELEASE | SUPPLIES),
    "no_switch_node": ("in1 to xamp1_sn left out", lambda nets: nets != {"in1", "xamp1_sn"}),
}

PAGE = """# Wiring of the release lines and the stored threshold

Stage 1 stores its threshold when `rst1` falls. The reset switch and the `env_ref` side of the C_k plate switch open with it, and one slow inverter later `sel_b` moves the C_k bottom plate, and every group that the code selects, to `env`. An edge of these release lines that couples into the stage 1 input, the switch's middle node (`xamp1_sn`), the stage output or the detector while the switch opens leaves charge on `in1` and shifts the stored threshold. The first drawn core ran `rst1` and its complement beside `xamp1_sn` with about 1.2 fF each, which lifted the stored threshold by about 0.03 of the step. In the present layout the `xamp1_sn` column keeps 2 um from every other column, and its tracks run next to the rows in source and drain channels, which the release lines do not use (doc/askrx_core_layout.md).

`make threshold-coupling` runs the core bench (benches/core.sp) at {corner} with no supply step on the reduced extraction of the drawn core, at each code with one index inside its range. Each code runs with the extraction as it is and with every capacitor from `rst1` and `sel_b` to any net but vdd, vss and one another removed ({removed:.2f} of the {release:.2f} fF on the release lines). The shift is threshold_frac as extracted less threshold_frac without that wiring, as a fraction of the step, and it must stay under {limit} at every code. A third run leaves out only the {switch_node:.2f} fF between `in1` and `xamp1_sn`. That node rises to vdd once the switch is open, so this wiring moves the stored threshold too. It is shown for comparison and is not judged.

The figures are from `make threshold-coupling` at commit {commit} (+ marks a working tree that differs from it), on the extracted core.

| Code | Index | Wiring | {header} |
|---|---|---|{rule}
{rows}

| Code | Index | Shift, release lines | Shift, in1 to xamp1_sn |
|---|---|---|---|
{shifts}

{verdict}
"""


def variant(name, keep):
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    lines, removed = [], 0.0
    for line in REDUCED.read_text().splitlines():
        fields = line.split()
        if line.startswith("C") and len(fields) >= 4 and not keep({fields[1], fields[2]}):
            removed += float(fields[3])
            continue
        lines.append(line)
    netlist = folder / "askrx_core.spice"
    netlist.write_text(f"* written by scripts/threshold_coupling.py: {name}\n" + "\n".join(lines) + "\n")
    config = folder / "config.toml"
    config.write_text("# written by scripts/threshold_coupling.py\n"
                      'include = "signoff/askrx_core.toml"\n\n'
                      "[[cell]]\n"
                      'name = "askrx_core"\n'
                      'layout = "build/layout/{cell}.gds"\n'
                      f'extracted = "{netlist.relative_to(ROOT)}"\n')
    return config, removed


def capacitance(test):
    total = 0.0
    for line in REDUCED.read_text().splitlines():
        fields = line.split()
        if line.startswith("C") and len(fields) >= 4 and test({fields[1], fields[2]}):
            total += float(fields[3])
    return total


def run(case, config, code, index):
    name = f"{case}_code{code}"
    extra = ("--at", f"index_code={code}", "--at", f"mod_index={index}", "--at", "supply_step=0")
    runs = core_bench("threshold_coupling", name, config.relative_to(ROOT), BUILD / name / "signoff",
                      BUILD / f"{name}.log", CORNER, FIGURES, extra=extra)
    return next(iter(runs.values()))


def main():
    if not REDUCED.is_file():
        sys.exit(f"threshold_coupling: {REDUCED} is missing (make reduced-core)")
    BUILD.mkdir(parents=True, exist_ok=True)
    commit = revision()
    configs = {case: variant(case, keep) for case, (_, keep) in CASES.items()}
    jobs = [(case, configs[case][0], code, index) for code, index in CODES for case in CASES]
    with ThreadPoolExecutor(2) as pool:
        results = dict(zip([(case, code) for case, _, code, _ in jobs], pool.map(lambda job: run(*job), jobs)))

    rows, shifts, worst = [], [], 0.0
    for code, index in CODES:
        for case, (wiring, _) in CASES.items():
            rows.append(f"| {code} | {index:g} | {wiring} | " + " | ".join(results[(case, code)][f] for f in FIGURES) + " |")
        stored = {case: float(results[(case, code)]["threshold_frac"]) for case in CASES}
        release, switch_node = stored["all"] - stored["no_release"], stored["all"] - stored["no_switch_node"]
        worst = max(worst, abs(release))
        shifts.append(f"| {code} | {index:g} | {release:+.4f} | {switch_node:+.4f} |")
    verdict = (f"The largest shift from the release lines is {worst:.4f} of the step, under {LIMIT} at every code."
               if worst < LIMIT else f"The largest shift from the release lines is {worst:.4f} of the step, over {LIMIT}.")
    page = PAGE.format(corner=CORNER, removed=configs["no_release"][1] * 1e15,
                       release=capacitance(lambda nets: bool(nets & RELEASE)) * 1e15, limit=LIMIT,
                       switch_node=capacitance(lambda nets: nets == {"in1", "xamp1_sn"}) * 1e15, commit=commit,
                       header=" | ".join(FIGURES), rule="---|" * len(FIGURES), rows="\n".join(rows),
                       shifts="\n".join(shifts), verdict=verdict)
    (ROOT / "doc" / "threshold_coupling.md").write_text(page)
    print(page)
    return 0 if worst < LIMIT else 1


if __name__ == "__main__":
    sys.exit(main())
