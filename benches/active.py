"""Active supply current of the macro, sequencer included, from three runs.

The macro's run on the carrier with the sequencer cosimulated gives every current but the
sequencer's. The sequencer's own current is the difference of two runs of the same macro without
a carrier, one with the sequencer as the kit's cell SPICE and one cosimulated. The carrier run
then steps at the carrier benches' cap, and only the runs without a carrier carry the sequencer's
transistors. Each of the settle and data averages is the sum, and i_active_ua the larger.
Run through signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST.
"""

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import bench  # noqa: E402  (model/bench.py: deck writing, ngspice runs and printed figures)

CARRIER_DECK = "benches/active_carrier.sp"
LOGIC_DECK = "benches/active_logic.sp"
COSIM = "benches/askrx_seq_cosim.spice"
SEQUENCER = {"cells": "the kit's cell SPICE", "cosim": "the cosimulation"}
FIGURES = ["t_ready_us", "i_settle_ua", "i_data_ua"]


def run(template, name, directory, header, netlist, pdk_root, cosim, view="cosim"):
    """One deck written into the run folder and run. cosim is the run folder's copy of the
    cosimulation's include, since ngspice reads the model path inside an include as it stands."""
    deck = os.path.join(directory, name)
    bench.write_deck(template, deck, header, netlist, pdk_root)
    sequencer = cosim if view == "cosim" else os.path.join(ROOT, "build/seq/askrx_seq.spice")
    with open(deck) as handle:
        text = handle.read()
    text = (text.replace("$SEQUENCER_VIEW", SEQUENCER[view]).replace("$SEQUENCER", sequencer)
            .replace("$COSIM", cosim))
    with open(deck, "w") as handle:
        handle.write(text)
    return bench.read_figures(bench.run_ngspice(deck, directory), FIGURES, deck)


def combine(carrier, cells, cosim):
    """The carrier run's averages plus the sequencer's share of each."""
    figures = {"t_ready_us": carrier["t_ready_us"]}
    for window in ("settle", "data"):
        sequencer = cells[f"i_{window}_ua"] - cosim[f"i_{window}_ua"]
        figures[f"i_seq_{window}_ua"] = sequencer
        figures[f"i_{window}_ua"] = carrier[f"i_{window}_ua"] + sequencer
    figures["i_active_ua"] = max(figures["i_settle_ua"], figures["i_data_ua"])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    values = bench.signoff_environment("active")
    if values is None:
        return 2
    directory, header, netlist = values
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    try:
        include = os.path.join(directory, os.path.basename(COSIM))
        bench.write_deck(COSIM, include, header, netlist, pdk_root)
        carrier = run(CARRIER_DECK, "active_carrier.sp", directory, header, netlist, pdk_root, include)
        cells = run(LOGIC_DECK, "active_cells.sp", directory, header, netlist, pdk_root, include, "cells")
        cosim = run(LOGIC_DECK, "active_cosim.sp", directory, header, netlist, pdk_root, include, "cosim")
    except (bench.BenchError, OSError) as error:
        print(f"active: {error}", file=sys.stderr)
        return 1
    # the three runs must hold the same window, or the averages are over different times
    for name, other in (("cell SPICE", cells), ("cosimulated", cosim)):
        if abs(other["t_ready_us"] - carrier["t_ready_us"]) > 0.01:
            print(f"active: ready at {other['t_ready_us']:.4f} us in the {name} run, "
                  f"{carrier['t_ready_us']:.4f} us on the carrier", file=sys.stderr)
            return 1
    for name, value in combine(carrier, cells, cosim).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
