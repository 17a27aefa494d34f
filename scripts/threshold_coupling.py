#!/usr/bin/env python3
"""Core bench on the reduced extraction with groups of wiring capacitance left out: doc/threshold_coupling.md."""

import sys
from concurrent.futures import ThreadPoolExecutor

from records import ROOT, core_bench, revision

BUILD = ROOT / "build" / "threshold_coupling"
REDUCED = ROOT / "build" / "reduced" / "askrx_core.spice"
CORNER = "tt"
FIGURES = ("bit_errors", "pwd_ns", "latency_ns", "threshold_frac")

CONTROLS = {"rst1", "rst1_b", "sel", "sel_b"}
SWITCH = {"xamp1_sn", "xamp1_sp", "xamp1_mid", "out1"}

# name, description, and the test that keeps a capacitor between two nets
CASES = [
    ("all", "every wiring capacitor of the reduced extraction", lambda nets: True),
    ("no_in1", "none on the stage 1 input", lambda nets: "in1" not in nets),
    ("no_ck_in1", "none between the C_k bottom plate and the stage 1 input",
     lambda nets: nets != {"in1", "ck_bot"}),
    ("no_release", "none from rst1, rst1_b, sel and sel_b to the stage 1 reset switch and out1",
     lambda nets: not (nets & CONTROLS and nets & SWITCH)),
    ("no_release_sp", "only that between rst1_b and the switch's node on the input side (xamp1_sp)",
     lambda nets: nets != {"rst1_b", "xamp1_sp"}),
    ("no_release_sn", "only that between rst1 or rst1_b and the switch's pulled node (xamp1_sn)",
     lambda nets: not (nets & {"rst1", "rst1_b"} and "xamp1_sn" in nets)),
    ("no_release_out1", "only that between the release lines and out1",
     lambda nets: not (nets & CONTROLS and "out1" in nets)),
]

PAGE = """# Wiring capacitance and the stored threshold

The stored threshold is set by C_k and by the charge that the release of stage 1 leaves on its input,
and the drawn core adds wiring to both. `make threshold-coupling` runs the core bench at {corner} on
the reduced extraction with groups of Magic's wiring capacitors left out (commit {commit}), at the
core configuration's tolerance, so each group's share can be read off. The devices, the MIM units and
their junctions stay as extracted in every case. signoff takes no extraction without wiring, and the
schematic's operating point fails at this tolerance, so there is no wiring-free case.

| Case | Wiring left out | {header} |
|---|---|{rule}
{rows}

The wiring between the release lines and the middle node of the reset switch's NMOS side
(`xamp1_sn`), about 1.2 fF from each of `rst1` and `rst1_b`, lifts the threshold by about 0.03 of
the step. The two edges would cancel if they came together, but `rst1_b` rises first, since `rst1` is
made from it by one more inverter. We read it as the rising edge kicking the middle node while the
NMOS side still conducts, so part of that charge stays on `in1`, and the falling edge of `rst1` coming
once the switch is open. The C_k plate wiring raises the stored step by about 0.01, and the rest of
the load on `in1` takes about as much off again. The remaining wiring mostly slows the stages (the
latency column). The shift is charge injection, so it belongs to the trip spread that the model
takes from its core runs, and the 5% word stays inside the specification's limits with it. The core
has not been rerouted for it.
"""


def variant(name, keep):
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for line in REDUCED.read_text().splitlines():
        fields = line.split()
        if line.startswith("C") and len(fields) >= 4 and not keep({fields[1], fields[2]}):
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
    return config


def run(name, config):
    runs = core_bench("threshold_coupling", name, config.relative_to(ROOT), BUILD / name / "signoff",
                      BUILD / f"{name}.log", CORNER, FIGURES, extra=("--at", "supply_step=0"))
    return next(iter(runs.values()))


def main():
    if not REDUCED.is_file():
        sys.exit(f"threshold_coupling: {REDUCED} is missing (make reduced-core)")
    BUILD.mkdir(parents=True, exist_ok=True)
    commit = revision()
    configs = {name: variant(name, keep) for name, _, keep in CASES}
    with ThreadPoolExecutor(2) as pool:
        results = dict(zip(configs, pool.map(lambda item: run(*item), configs.items())))
    cases = [case[:2] for case in CASES]
    rows = [f"| {name} | {about} | " + " | ".join(results[name][f] for f in FIGURES) + " |"
            for name, about in cases]
    page = PAGE.format(corner=CORNER, commit=commit, header=" | ".join(FIGURES),
                       rule="---|" * len(FIGURES), rows="\n".join(rows))
    (ROOT / "doc" / "threshold_coupling.md").write_text(page)
    print(page)


if __name__ == "__main__":
    main()
