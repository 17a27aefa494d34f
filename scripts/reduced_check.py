#!/usr/bin/env python3
"""Runs the core bench on Magic's extraction and on its reduction, and writes doc/reduced_core.md."""

from concurrent.futures import ThreadPoolExecutor

from records import ROOT, core_bench, revision

BUILD = ROOT / "build" / "reduced_check"
FIGURES = ("bit_errors", "pwd_ns", "threshold_frac", "rise_ns", "fall_ns")
CORNER = "tt"

PAGE = """# Reduced extraction of the core

The macro's carrier benches simulate the drawn core from Magic's extraction, reduced by
`scripts/reduce_extraction.py` in the ways that LVS reduces a netlist before it compares. Shorted
dummies are dropped, MOS fingers in parallel become one device with `ng` fingers, and the
30 segments of each header-bias filter resistor become one rppd of their summed length. The
contact heads at the joints are left out, which is under 1% of the string by the kit's rppd
model. Nets that
Magic leaves floating on capacitors alone are folded into their neighbours, and the capacitance on
the joints of a resistor string is shared between its ends by position. Every MIM unit stays an
instance of its own, because in a trial run merging the 30 C_B units into one with `m=30` moved
the stored threshold by 0.01 of the step on this bench. The two are the same circuit, so that is
numerical error on the floating stage 1 input, and we keep the netlist as Magic wrote it there.

`make reduced-check` runs the core bench at {corner} on both netlists (commit {commit}). The
reduction is `build/reduced/askrx_core.spice`, built by `make reduced-core`.

{summary}

| Netlist | Supply step (V) | {header} |
|---|---|{rule}
{rows}
"""


def config():
    path = BUILD / "askrx_core_reduced.toml"
    path.write_text("# written by scripts/reduced_check.py\n"
                    'include = "signoff/askrx_core.toml"\n\n'
                    "[[cell]]\n"
                    'name = "askrx_core"\n'
                    'layout = "build/layout/{cell}.gds"\n'
                    'extracted = "build/reduced/{cell}.spice"\n')
    return path.relative_to(ROOT)


def run(name, path):
    return core_bench("reduced_check", name, path, BUILD / name, BUILD / f"{name}.log", CORNER, FIGURES)


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    commit = revision()
    netlists = {"Magic": "signoff/askrx_core.toml", "reduced": str(config())}
    with ThreadPoolExecutor(2) as pool:
        results = dict(zip(netlists, pool.map(lambda item: run(*item), netlists.items())))

    rows = []
    for name, runs in results.items():
        for step, values in sorted(runs.items()):
            rows.append(f"| {name} | {step} | " + " | ".join(values[f] for f in FIGURES) + " |")
    steps = sorted(set(results["Magic"]) & set(results["reduced"]))
    worst_pwd = max(abs(float(results["Magic"][s]["pwd_ns"]) - float(results["reduced"][s]["pwd_ns"]))
                    for s in steps)
    worst_threshold = max(abs(float(results["Magic"][s]["threshold_frac"])
                              - float(results["reduced"][s]["threshold_frac"])) for s in steps)
    same_errors = all(results["Magic"][s]["bit_errors"] == results["reduced"][s]["bit_errors"]
                      for s in steps)
    summary = (f"The reduction moves PWD by at most {worst_pwd:.1f} ns and the threshold fraction by "
               f"at most {worst_threshold:.4f}, and the bit errors are "
               + ("the same." if same_errors else "not the same."))
    page = PAGE.format(corner=CORNER, commit=commit, summary=summary, header=" | ".join(FIGURES),
                       rule="---|" * len(FIGURES), rows="\n".join(rows))
    (ROOT / "doc" / "reduced_core.md").write_text(page)
    print(page)


if __name__ == "__main__":
    main()
