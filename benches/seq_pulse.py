#!/usr/bin/env python3
"""Verdict of one seq_pulse run: a power-down with a full window, or nothing moved."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

DATA_FILE = "seq_pulse.txt"
LOG_FILES = ("run.log", "ngspice.log")

# code 7 on settle_cycles in the deck
SETTLE_CYCLES = 7

# Bounds for "nothing of the chain moved", each worth at most a tenth of the stored
# threshold's 5 mV one-side margin at code 0. A 1% change of the bias current moves the
# stage trip point by n U_T ln(1.01), about 0.35 mV. env_ref stands for the detector's
# bias, and a move of env reaches the stage 1 input almost whole through C_B.
BIAS_CHANGE_PCT = 1.0
ENV_REF_MOVE_MV = 0.5
STAGE1_MOVE_MV = 0.5

COLUMNS = ("en", "clk", "ready", "rst2", "rst1", "en_seq", "seq_rst2", "seq_ready",
           "bias_drop", "env_ref", "stage1_in")


class PulseError(Exception):
    pass


def read_data(path):
    """wrdata with wr_singlescale and wr_vecnames: a header row, then time and one column a vector."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PulseError(f"no waveform: {error.strerror}") from error
    if len(lines) < 3:
        raise PulseError(f"{path} holds no samples")
    names = lines[0].split()
    if len(names) != len(COLUMNS) + 1:
        raise PulseError(f"{path}: {len(names)} columns, expected {len(COLUMNS) + 1}")
    data = {name: [] for name in ("time",) + COLUMNS}
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            continue
        for name, field in zip(data, fields):
            data[name].append(float(field))
    return data


def read_params(folder):
    """The pulse's times, which the deck echoes as name = value."""
    params = {}
    for name in LOG_FILES:
        path = Path(folder, name)
        if path.is_file():
            for match in re.finditer(r"^(pulse_start|pulse_end|clock_period|pulse_width) = (\S+)$",
                                     path.read_text(errors="replace"), re.MULTILINE):
                params[match.group(1)] = float(match.group(2))
    missing = {"pulse_start", "pulse_end", "clock_period", "pulse_width"} - set(params)
    if missing:
        raise PulseError(f"no {', '.join(sorted(missing))} in the run's log")
    return params


def value_at(time, values, when):
    for index in range(1, len(time)):
        if time[index] >= when:
            span = time[index] - time[index - 1]
            part = (when - time[index - 1]) / span if span > 0 else 1.0
            return values[index - 1] + part * (values[index] - values[index - 1])
    raise PulseError(f"no sample at {when:.3e} s")


def crossings(time, values, level, start, stop):
    """Times at which values crosses level between start and stop, with their direction."""
    found = []
    for index in range(1, len(time)):
        if time[index] <= start or time[index - 1] >= stop:
            continue
        low, high = values[index - 1], values[index]
        if (low - level) * (high - level) < 0 or (high == level and low != level):
            part = (level - low) / (high - low)
            found.append((time[index - 1] + part * (time[index] - time[index - 1]),
                          "rise" if high > low else "fall"))
    return found


def window_slice(time, values, start, stop):
    return [value for moment, value in zip(time, values) if start <= moment <= stop]


def judge(data, params, vdd):
    time = data["time"]
    half = vdd / 2
    start, end = params["pulse_start"], params["pulse_end"]
    period = params["clock_period"]
    stop = time[-1]
    figures = {"width_ns": params["pulse_width"] * 1e9}
    reasons = []

    # Chain before the pulse
    before = start - 1e-9
    bias0 = value_at(time, data["bias_drop"], before)
    env_ref0 = value_at(time, data["env_ref"], before)
    stage1_0 = value_at(time, data["stage1_in"], before)
    if bias0 <= 0:
        raise PulseError("no bias current before the pulse")
    if value_at(time, data["ready"], before) < half:
        raise PulseError("ready was not high before the pulse")

    after = lambda name: window_slice(time, data[name], start, stop)
    figures["bias_change_pct"] = 100 * max(abs(v - bias0) for v in after("bias_drop")) / bias0
    figures["env_ref_move_mv"] = 1e3 * max(abs(v - env_ref0) for v in after("env_ref"))
    figures["stage1_move_mv"] = 1e3 * max(abs(v - stage1_0) for v in after("stage1_in"))
    moved = (figures["bias_change_pct"] > BIAS_CHANGE_PCT
             or figures["env_ref_move_mv"] > ENV_REF_MOVE_MV
             or figures["stage1_move_mv"] > STAGE1_MOVE_MV)

    ready_edges = crossings(time, data["ready"], half, start, stop)
    rst2_edges = crossings(time, data["rst2"], half, start, stop)
    rst1_edges = crossings(time, data["rst1"], half, start, stop)
    figures["ready_fell"] = int(any(kind == "fall" for _, kind in ready_edges))

    # Nothing happened
    if not ready_edges and not rst2_edges and not rst1_edges:
        figures["powered_down"] = 0
        figures["verdict_ok"] = int(not moved)
        if moved:
            reasons.append("ready stayed high but the chain moved")
        return figures, reasons

    # A power-down: ready falls, both stages go back into reset, and a whole window follows
    figures["powered_down"] = 0
    first_edge = math.ceil(end / period) * period
    edge = lambda moment: round((moment - first_edge) / period) + 1
    expect = [("rst2", rst2_edges, ["rise", "fall"]), ("rst1", rst1_edges, ["rise", "fall"]),
              ("ready", ready_edges, ["fall", "rise"])]
    if not rst1_edges and not rst2_edges:
        chain = ", while the chain moved" if moved else ""
        if [kind for _, kind in ready_edges] == ["fall", "rise"]:
            low = ready_edges[1][0] - ready_edges[0][0]
            reasons.append(f"ready was low for {low * 1e9:.1f} ns and came back with both stages "
                           f"still released{chain}")
        else:
            reasons.append(f"ready went {', '.join(kind for _, kind in ready_edges)} with both stages "
                           f"still released{chain}")
    else:
        for name, edges, kinds in expect:
            if [kind for _, kind in edges] != kinds:
                moves = ", ".join(f"{kind} at {(moment - end) * 1e9:+.1f} ns" for moment, kind in edges)
                reasons.append(f"{name} went {moves or 'nowhere'} from the end of the pulse")
    if reasons:
        figures["verdict_ok"] = 0
        return figures, reasons

    t_rst2, t_rst1, t_ready = rst2_edges[1][0], rst1_edges[1][0], ready_edges[1][0]
    for name, moment in (("rst2", rst2_edges[0][0]), ("rst1", rst1_edges[0][0]), ("ready", ready_edges[0][0])):
        if not start <= moment <= end + period / 2:
            reasons.append(f"{name} entered reset at {moment * 1e6:.4f} us, outside the pulse")
    figures["window_cycles"] = edge(t_rst2) - 2
    figures["t_ready_us"] = (t_ready - end) * 1e6
    if figures["window_cycles"] != SETTLE_CYCLES + 1:
        reasons.append(f"window of {figures['window_cycles']} cycles")
    if edge(t_rst1) != edge(t_rst2) + 1:
        reasons.append("stage 1 not released one cycle after stage 2")
    if edge(t_ready) != edge(t_rst1):
        reasons.append("ready not in the cycle of stage 1")
    figures["verdict_ok"] = int(not reasons)
    figures["powered_down"] = figures["verdict_ok"]
    return figures, reasons


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="the run's folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args()
    if not args.run_dir or not math.isfinite(args.vdd):
        print("seq_pulse.py: no run folder or no SIGNOFF_VDD", file=sys.stderr)
        return 1

    try:
        data = read_data(Path(args.run_dir, DATA_FILE))
        params = read_params(args.run_dir)
        figures, reasons = judge(data, params, args.vdd)
    except PulseError as error:
        print(f"seq_pulse.py: {error}", file=sys.stderr)
        return 1

    for reason in reasons:
        print(f"failure: {reason}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
