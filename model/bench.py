#!/usr/bin/env python3
"""Command bench of the model: block runs at the corner that signoff gives, then the model."""

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import askrx_model as model  # noqa: E402
import measure  # noqa: E402

CARRIER_DECK = "benches/model_carrier.sp"
CHAIN_DECK = "benches/model_chain.sp"

# The carrier deck's frame start and its short pattern: a two-bit zero, an isolated one and an
# isolated zero. Every pattern must start with a zero of at least two bits, which sets the zero level.
T_FRAME_S = 6.0e-6
PATTERN = (0, 0, 1, 0, 1, 1)
CARRIER_HZ = 900e6

# Threshold codes: the C_k bottom-plate net of each group, added one on the other, the index
# range of each code, and the short word of the code rows on the decode bench
CODE_GROUPS = ("ck_bot", "ck1_bot", "ck2_bot", "ck3_bot")
CODE_RANGES = ((0.03, 0.07), (0.07, 0.15), (0.15, 0.34), (0.34, 1.0))
SHORT_WORD = (0, 0, 0, 1, 0, 1, 1, 1)

# Levels are means over this window before the frame and before the end of the first zero.
LEVEL_WINDOW_S = 0.3e-6

# Ten carrier periods, so the mean over it carries no 900 MHz ripple.
RIPPLE_WINDOW_S = 10 / CARRIER_HZ

# Each edge is fitted from the ramp start over this long, the isolated one's length less 100 ns.
EDGE_WINDOW_S = model.BIT_S - 100e-9

# stage 1 NMOS, w=2u l=1u: kit mismatch 3.9 mV um over sqrt(W L)
STAGE_OFFSET_SIGMA_V = 3.9e-3 / math.sqrt(2.0)

# cap_cmim area capacitance, for the reset kT/C only
MIM_F_PER_UM2 = 1.5e-15

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf)\b", re.IGNORECASE)


class BenchError(Exception):
    pass


# Decks and runs

def pattern_sources(bits):
    """PWL sources for the transmitted bits (tx) and the frame around them."""
    levels = [1] + [int(bit) for bit in bits] + [1]
    points = ["0 1"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            at = f"t_frame+{index - 1}*bit"
            points.append(f"{{{at}}} {levels[index - 1]} {{{at}+ramp}} {levels[index]}")
    lines = ["Vtx tx 0 pwl(" + points[0]] + [f"+ {point}" for point in points[1:]]
    lines[-1] += ")"
    count = len(bits)
    lines.append(f"Vframe frame 0 pwl(0 0 {{t_frame}} 0 {{t_frame+1n}} 1 {{t_frame+{count}*bit}} 1 "
                 f"{{t_frame+{count}*bit+1n}} 0)")
    return "\n".join(lines)


def leading_zeros(bits):
    count = 0
    while count < len(bits) and bits[count] == 0:
        count += 1
    if count < 2 or count == len(bits):
        raise BenchError("the pattern must start with a zero of two bits or more and hold a one")
    return count


def write_deck(template, destination, header, netlist, pdk_root, bits=()):
    with open(os.path.join(ROOT, template)) as handle:
        text = handle.read()
    for name, value in (("$SIGNOFF_HEADER", header), ("$SIGNOFF_NETLIST", netlist),
                        ("$PDK_ROOT", pdk_root), ("$ROOT", ROOT), ("$PATTERN", pattern_sources(bits) if bits else ""),
                        ("$BITS", str(len(bits)))):
        text = text.replace(name, value)
    with open(destination, "w") as handle:
        handle.write(text)


def run_ngspice(deck, directory):
    log = os.path.splitext(deck)[0] + ".log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=directory,
                                stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {deck}, see {log}")
    for line in text.splitlines():
        if re.match(r"^\s*(Error|ERROR)\b", line) or "simulation(s) aborted" in line:
            raise BenchError(f"{log}: {line.strip()}")
    return text


def read_figures(text, names, source):
    """Last printed value of each name; a missing or non-finite one fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    figures = {}
    for name in names:
        if name not in found:
            raise BenchError(f"{source}: no figure {name}")
        if not math.isfinite(found[name]):
            raise BenchError(f"{source}: {name} is {found[name]}")
        figures[name] = found[name]
    return figures


def count_units(netlist, top, bottom):
    """MIM units of the extracted core between two nets, and the area of one in um2."""
    count = 0
    area = None
    inside = False
    with open(netlist) as handle:
        for line in handle:
            words = line.lower().split()
            if words[:2] == [".subckt", "askrx_core"]:
                inside = True
            elif words[:1] == [".ends"]:
                inside = False
            if not inside or len(words) < 4 or words[3] != "cap_cmim" or {words[1], words[2]} != {top, bottom}:
                continue
            size = dict(word.split("=", 1) for word in words[4:] if "=" in word)
            try:
                area = float(size["w"].rstrip("u")) * float(size["l"].rstrip("u"))
            except (KeyError, ValueError):
                raise BenchError(f"{netlist}: no size in um on {line.strip()}") from None
            count += 1
    if count == 0:
        raise BenchError(f"{netlist}: no cap_cmim between {top} and {bottom} in askrx_core")
    return count, area


# Transistor reference

def level(wave, name, end, window=LEVEL_WINDOW_S):
    return float(measure.mean_around(wave["time"], measure.column(wave, name), end - 0.5 * window, window))


def fit_time_constant(time, shape, measured, step_s=model.STEP_S):
    """Detector time constant whose response to the pin shape best fits the measured edge."""
    def error(log_tau):
        tau = math.exp(log_tau)
        return float(np.sum((model.detector(shape, tau, tau, step_s) - measured) ** 2))

    low, high = math.log(2e-9), math.log(2e-6)
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        a = high - ratio * (high - low)
        b = low + ratio * (high - low)
        if error(a) < error(b):
            high = b
        else:
            low = a
    tau = math.exp(0.5 * (low + high))
    if tau < 2.5e-9 or tau > 1.9e-6:
        raise BenchError(f"the detector edge fit ran to its limit ({tau * 1e9:.1f} ns)")
    return tau


def edge_time_constant(detector_wave, edge_s, start, end, one, zero):
    grid = np.arange(edge_s, edge_s + EDGE_WINDOW_S, model.STEP_S)
    smooth = measure.mean_around(detector_wave["time"], measure.column(detector_wave, "env"), grid,
                                 RIPPLE_WINDOW_S)
    measured = (smooth - zero) / (one - zero)
    shape = start + (end - start) * np.clip((grid - edge_s) / model.RAMP_S, 0.0, 1.0)
    return fit_time_constant(grid, shape, measured)


def output_skew(outputs, start, end, threshold):
    time = outputs["time"]
    data, data_direction = measure.crossings(time, measure.column(outputs, "data"), threshold)
    inverse, inverse_direction = measure.crossings(time, measure.column(outputs, "data_b"), threshold)
    skew = 0.0
    for edge, direction in zip(data, data_direction):
        if not start < edge < end:
            continue
        opposite = inverse[inverse_direction == -direction]
        if opposite.size == 0:
            raise BenchError("an edge of data has no opposite edge on data_b")
        skew = max(skew, float(np.min(np.abs(opposite - edge))))
    return skew


def carrier_figures(directory, pattern=PATTERN):
    detector_wave = measure.read_waveform(os.path.join(directory, "detector.txt"))
    outputs = measure.read_waveform(os.path.join(directory, "outputs.txt"))
    bit = model.BIT_S
    first_rise = T_FRAME_S + leading_zeros(pattern) * bit

    # detector levels
    one = level(detector_wave, "env", T_FRAME_S)
    reference = level(detector_wave, "env_ref", T_FRAME_S)
    zero = level(detector_wave, "env", first_rise)
    if not one > zero > reference:
        raise BenchError(f"env levels out of order: one {one:.4f}, zero {zero:.4f}, env_ref {reference:.4f} V")

    # detector edges
    tau_fall = edge_time_constant(detector_wave, T_FRAME_S, 1.0, 0.0, one, zero)
    tau_rise = edge_time_constant(detector_wave, first_rise, 0.0, 1.0, one, zero)

    # stored offset at the stage 1 input
    logic = 0.5 * float(np.max(measure.column(outputs, "vdd")))
    edges, direction = measure.crossings(outputs["time"], measure.column(outputs, "rst1"), logic)
    released = edges[direction < 0]
    if released.size == 0:
        raise BenchError("stage 1 is never released")
    before = released[-1] - 20e-9
    trip = level(detector_wave, "stage1_in", before, 20e-9)
    rise_at_release = level(detector_wave, "env", before, 20e-9) - level(detector_wave, "env_ref", before, 20e-9)
    input_one = level(detector_wave, "stage1_in", T_FRAME_S)
    input_zero = level(detector_wave, "stage1_in", first_rise)

    # transistor PWD and bit errors on the pattern
    start, bits, centres = measure.frame_bits(outputs, bit)
    if tuple(int(b) for b in bits) != tuple(pattern):
        raise BenchError(f"the deck sends {bits.astype(int)}, not {pattern}")
    delay = measure.latency(outputs, start, bits, bit, logic)
    correct, _ = measure.decisions(outputs, bits, centres, delay, logic)
    pwd = measure.pulse_width_distortion(outputs, start, bits.size, delay, bit, logic)
    skew = output_skew(outputs, start, start + delay + (bits.size + 0.25) * bit, logic)

    return {
        "env_one": one, "env_zero": zero, "env_ref": reference,
        "tau_fall": tau_fall, "tau_rise": tau_rise,
        "trip": trip, "rise_at_release": rise_at_release,
        "stored": input_one - trip, "input_step": input_one - input_zero,
        "bit_errors": int(np.count_nonzero(~correct)), "pwd": pwd, "skew": skew,
    }


# Model

def code_units(netlist):
    """C_B and C_k units at code 0, and C_k at each code. A group left out counts toward C_B."""
    fixed, unit_area = count_units(netlist, "in1", "env")
    groups = [count_units(netlist, "in1", net)[0] for net in CODE_GROUPS]
    codes = [sum(groups[:code + 1]) for code in range(len(groups))]
    return fixed + sum(groups[1:]), codes, unit_area


def build_parameters(carrier, chain, netlist, temperature_c):
    cb_units, codes, unit_area = code_units(netlist)
    ck_units = codes[0]
    share = chain["in1_share"]
    k = share * ck_units / (cb_units + ck_units)
    input_capacitance = (cb_units + ck_units) * unit_area * MIM_F_PER_UM2 / share
    spread = model.trip_spread_v(input_capacitance, temperature_c, STAGE_OFFSET_SIGMA_V, chain["stage1_gain"])
    return model.Parameters(
        cw_rise_v=carrier["env_one"] - carrier["env_ref"],
        step_v=carrier["env_one"] - carrier["env_zero"],
        tau_rise_s=carrier["tau_rise"],
        tau_fall_s=carrier["tau_fall"],
        in1_share=share,
        ck_units=ck_units,
        cb_units=cb_units,
        stage_gain=(chain["stage1_gain"], chain["stage2_gain"]),
        stage_bandwidth_hz=(chain["stage1_bw_mhz"] * 1e6, chain["stage2_bw_mhz"] * 1e6),
        skew_s=carrier["skew"],
        injection_v=carrier["stored"] - k * carrier["rise_at_release"],
        spread_v=spread,
        noise_v=chain["vn_in_uv"] * 1e-6,
    )


def code_figures(parameters, codes):
    """Stored fraction and PWD of the short word at both ends of every code's range.

    A threshold outside the step loses a bit, and the PWD is then printed as inf.
    """
    offset = model.detector_offset(parameters.cw_rise_v, parameters.step_v, parameters.mod_index)
    figures = {"detector_offset": offset}
    for code, (units, ends) in enumerate(zip(codes, CODE_RANGES)):
        for end, index in zip(("low", "high"), ends):
            p = model.at_code(parameters, units, index, offset)
            figures[f"code{code}_{end}_frac"] = model.threshold_fraction(p)
            try:
                pwd = model.pulse_width_distortion(p, SHORT_WORD) * 1e9
            except model.ModelError:
                pwd = math.inf
            figures[f"code{code}_{end}_pwd_ns"] = pwd
    return figures


def report(parameters, carrier, pattern, codes):
    p = parameters
    predicted = model.pulse_width_distortion(p, pattern)
    prbs = model.pulse_width_distortion(p, model.prbs(127, 7))
    ber = model.bit_error_rate(p, 0.02)
    figures = {
        "step_mv": p.step_v * 1e3,
        "cw_rise_mv": p.cw_rise_v * 1e3,
        "tau_rise_ns": p.tau_rise_s * 1e9,
        "tau_fall_ns": p.tau_fall_s * 1e9,
        "k": model.coupling_share(p),
        "in1_share": p.in1_share,
        "injection_mv": p.injection_v * 1e3,
        "threshold_frac": model.threshold_fraction(p),
        "threshold_frac_measured": carrier["stored"] / carrier["input_step"],
        "stage1_gain": p.stage_gain[0],
        "stage2_gain": p.stage_gain[1],
        "stage1_bw_mhz": p.stage_bandwidth_hz[0] / 1e6,
        "stage2_bw_mhz": p.stage_bandwidth_hz[1] / 1e6,
        "skew_ns": p.skew_s * 1e9,
        "spread_uv": p.spread_v * 1e6,
        "noise_uv": p.noise_v * 1e6,
        "bits": len(pattern),
        "measured_bit_errors": carrier["bit_errors"],
        "pwd_measured_ns": carrier["pwd"] * 1e9,
        "pwd_model_ns": predicted * 1e9,
        "pwd_error_ns": abs(predicted - carrier["pwd"]) * 1e9,
        "pwd_prbs7_ns": prbs * 1e9,
        "ber_2pct": ber,
    }
    figures.update(code_figures(p, codes))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("note: ber_2pct is an estimate from .noise, because ngspice has no periodic noise analysis")
    return figures


def signoff_environment(caller, names=("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")):
    """The values that signoff sets for a command bench, in the order of names, or None once the
    first one missing is reported."""
    try:
        return [os.environ[name] for name in names]
    except KeyError as missing:
        print(f"{caller}: {missing} is not set; run this through signoff", file=sys.stderr)
        return None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    values = signoff_environment("model", ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"))
    if values is None:
        return 2
    directory, header, netlist, temperature = values
    temperature = float(temperature)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")

    # --at prbs_order=N sends a whole PRBS word instead, turned to start at its longest zero run
    pattern = PATTERN
    order = int(float(os.environ.get("SIGNOFF_PRBS_ORDER", "0")))
    if order:
        word = model.prbs(2 ** order - 1, order)
        start = next(i for i in range(word.size) if not np.roll(word, -i)[:order - 1].any())
        pattern = tuple(int(bit) for bit in np.roll(word, -start))

    try:
        chain_deck = os.path.join(directory, "model_chain.sp")
        write_deck(CHAIN_DECK, chain_deck, header, netlist, pdk_root)
        chain = read_figures(run_ngspice(chain_deck, directory),
                             ["in1_share", "stage1_gain", "stage2_gain", "stage1_bw_mhz", "stage2_bw_mhz",
                              "vn_in_uv"], chain_deck)

        carrier_deck = os.path.join(directory, "model_carrier.sp")
        write_deck(CARRIER_DECK, carrier_deck, header, netlist, pdk_root, pattern)
        run_ngspice(carrier_deck, directory)
        carrier = carrier_figures(directory, pattern)

        parameters = build_parameters(carrier, chain, netlist, temperature)
        report(parameters, carrier, pattern, code_units(netlist)[1])
    except (BenchError, measure.WaveformError, model.ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
