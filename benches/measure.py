#!/usr/bin/env python3
"""Bit errors, pulse-width distortion, wake time and stored threshold from a bench waveform."""

import argparse
import os
import sys

import numpy as np

BIT_S = 1.0 / 450e3
RIPPLE_WINDOW_S = 20e-9
READY_EDGE_S = 20e-9


class WaveformError(Exception):
    pass


def read_waveform(path):
    # ngspice wrdata with wr_singlescale and wr_vecnames: one header row, then numbers
    if not os.path.isfile(path):
        raise WaveformError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise WaveformError(f"{path}:{number}: not a number: {line.strip()}") from None
    if not header or header[0] != "time":
        raise WaveformError(f"{path}: header must start with time")
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    names = [name.lower().removeprefix("v(").removesuffix(")") for name in header]
    return {name: table[:, index] for index, name in enumerate(names)}


def column(wave, name):
    if name not in wave:
        raise WaveformError(f"the waveform has no column {name}")
    return wave[name]


def crossings(time, value, level):
    """Times and directions (+1 rising, -1 falling) where value crosses level."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    fraction = np.where(v1 != v0, (level - v0) / np.where(v1 != v0, v1 - v0, 1.0), 0.0)
    direction = np.where(above[index + 1], 1, -1)
    return t0 + fraction * (t1 - t0), direction


def sample(time, value, at):
    return np.interp(at, time, value)


def mean_around(time, value, at, window):
    """Mean of the linearly interpolated value over a window centred on each time."""
    area = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))))
    at = np.asarray(at, dtype=float)
    return (np.interp(at + 0.5 * window, time, area) - np.interp(at - 0.5 * window, time, area)) / window


def frame_bits(wave, bit_s):
    """Start of the frame, expected bits, and the bit centres at the pin."""
    time = column(wave, "time")
    edges, direction = crossings(time, column(wave, "frame"), 0.5)
    rising = edges[direction > 0]
    if rising.size == 0:
        raise WaveformError("the frame signal never rises")
    start = rising[0]
    falling = edges[(direction < 0) & (edges > start)]
    if falling.size == 0:
        raise WaveformError("the frame signal never falls")
    length = falling[0] - start
    count = int(round(length / bit_s))
    if count < 1 or abs(count * bit_s - length) > 0.05 * bit_s:
        raise WaveformError(f"the frame lasts {length * 1e6:.3f} us, not a whole number of bits")
    centres = start + (np.arange(count) + 0.5) * bit_s
    bits = sample(time, column(wave, "tx"), centres) > 0.5
    return start, bits, centres


def latency(wave, start, bits, bit_s, level):
    """Median delay from a transmitted edge to the same edge on data, within half a bit."""
    time = column(wave, "time")
    tx_edges, tx_direction = crossings(time, column(wave, "tx"), 0.5)
    inside = (tx_edges > start) & (tx_edges < start + bits.size * bit_s)
    data_edges, data_direction = crossings(time, column(wave, "data"), level)
    delays = []
    for edge, direction in zip(tx_edges[inside], tx_direction[inside]):
        after = (data_edges > edge) & (data_edges < edge + 0.5 * bit_s) & (data_direction == direction)
        if np.any(after):
            delays.append(data_edges[after][0] - edge)
    return float(np.median(delays)) if delays else 0.0


def decisions(wave, bits, centres, delay, level):
    time = column(wave, "time")
    at = centres + delay
    data = sample(time, column(wave, "data"), at) > level
    data_b = sample(time, column(wave, "data_b"), at) > level
    return (data == bits) & (data_b != bits), at


def first_good_bit(correct, at, enable):
    """Time from enable to the first bit after which every bit is right."""
    wrong = np.nonzero(~correct)[0]
    first = 0 if wrong.size == 0 else wrong[-1] + 1
    if first == correct.size:
        return None
    return at[first] - enable


def width_error(edge_times, bit_s):
    widths = np.diff(edge_times)
    if widths.size == 0:
        raise WaveformError("fewer than two edges, so no pulse width")
    whole = np.maximum(np.round(widths / bit_s), 1.0)
    return float(np.max(np.abs(widths - whole * bit_s)))


def pulse_width_distortion(wave, start, count, delay, bit_s, level):
    """Largest pulse-width error of either output plus the largest data to data_b skew."""
    time = column(wave, "time")
    # An output edge can't come before the word that causes it, and the ready edge just
    # before the frame must not count as a pulse.
    window = (start, start + delay + (count + 0.25) * bit_s)
    edges = {}
    every = {}
    for name in ("data", "data_b"):
        times, direction = crossings(time, column(wave, name), level)
        keep = (times > window[0]) & (times < window[1])
        edges[name] = (times[keep], direction[keep])
        every[name] = (times, direction)
    error = max(width_error(edges[name][0], bit_s) for name in edges)
    skew = 0.0
    for edge, direction in zip(*edges["data"]):
        opposite = every["data_b"][0][every["data_b"][1] == -direction]
        if opposite.size == 0:
            raise WaveformError("an edge on data has no opposite edge on data_b")
        skew = max(skew, float(np.min(np.abs(opposite - edge))))
    return error + skew


def threshold_fraction(wave, bits, centres, level):
    """Stored threshold below the one level, as a share of the one to zero step at the stage 1 input."""
    time = column(wave, "time")
    stage_input = column(wave, "stage1_in")
    edges, direction = crossings(time, column(wave, "rst1"), level)
    released = edges[direction < 0]
    if released.size == 0:
        raise WaveformError("stage 1 is never released")
    # The stage 1 input carries about 8 mV of carrier ripple against a 25 mV step, so each
    # level is the mean over 20 ns. That is 18 carrier cycles and two periods of the 100 MHz
    # alias that 1 ns or 5 ns samples make of the 900 MHz ripple.
    trip = float(mean_around(time, stage_input, released[-1] - 20e-9, RIPPLE_WINDOW_S))
    steady = [i for i in range(1, bits.size - 1) if bits[i - 1] == bits[i] == bits[i + 1]]
    ones = [centres[i] for i in steady if bits[i]]
    zeros = [centres[i] for i in steady if not bits[i]]
    if not ones or not zeros:
        raise WaveformError("the word has no steady one and zero to measure the threshold")
    one = float(np.median(mean_around(time, stage_input, ones, RIPPLE_WINDOW_S)))
    zero = float(np.median(mean_around(time, stage_input, zeros, RIPPLE_WINDOW_S)))
    if one == zero:
        raise WaveformError("the stage 1 input does not move between one and zero")
    return (one - trip) / (one - zero)


def wake_excursion(wave, enable, level, env_column):
    """Lowest and highest env and stage 1 input from the en edge to the release of stage 1, and
    the largest distance outside the rails over both."""
    time = column(wave, "time")
    edges, direction = crossings(time, column(wave, "rst1"), level)
    released = edges[(direction < 0) & (edges > enable)]
    if released.size == 0:
        raise WaveformError("stage 1 is never released after en rises")
    inside = (time >= enable) & (time <= released[0])
    if not np.any(inside):
        raise WaveformError("no sample between the en edge and the release of stage 1")

    supply = column(wave, "vdd")[inside]
    nodes = {"env": column(wave, env_column.lower().removeprefix("v(").removesuffix(")"))[inside],
             "stage1_in": column(wave, "stage1_in")[inside]}
    figures = {}
    outside = 0.0
    for name, value in nodes.items():
        if not (np.all(np.isfinite(value)) and np.all(np.isfinite(supply))):
            raise WaveformError(f"{name} or vdd is not a number during the wake")
        figures[f"{name}_low_v"] = float(np.min(value))
        figures[f"{name}_high_v"] = float(np.max(value))
        outside = max(outside, float(np.max(-value)), float(np.max(value - supply)))
    figures["excursion_v"] = outside
    return figures


def release_figures(wave, level, bit_s):
    """Falls of data on CW after each rising edge of ready, and the edges of the word against
    those sent. data rises with ready, so a rise within READY_EDGE_S of it is that edge."""
    time = column(wave, "time")
    ready_edges, ready_direction = crossings(time, column(wave, "ready"), level)
    rises, falls = ready_edges[ready_direction > 0], ready_edges[ready_direction < 0]
    if rises.size < 2:
        raise WaveformError(f"ready rises {rises.size} times, the release bench needs two")
    start, bits, _ = frame_bits(wave, bit_s)
    end = start + bits.size * bit_s
    data_edges, data_direction = crossings(time, column(wave, "data"), level)
    data_low = column(wave, "data") < level

    cw_falls, low_s, hold_s = 0, 0.0, None
    for rise in rises:
        stop = min([edge for edge in falls if edge > rise] + [start if start > rise else time[-1]])
        inside = (data_edges > rise) & (data_edges < stop)
        cw_falls += int(np.count_nonzero(data_direction[inside] < 0))
        up = data_edges[inside & (data_direction > 0)]
        settled = up[0] if up.size and up[0] < rise + READY_EDGE_S else rise
        span = (time > settled) & (time < stop)
        low_s += float(np.count_nonzero(data_low[span])) * float(np.median(np.diff(time)))
        hold_s = stop - rise if hold_s is None else hold_s

    word_ready = rises[rises < start]
    if word_ready.size == 0:
        raise WaveformError("ready never rises before the word")
    word_ready = word_ready[-1]
    tx_edges, tx_direction = crossings(time, column(wave, "tx"), 0.5)
    sent = (tx_edges >= start) & (tx_edges < end)
    window = (data_edges > word_ready) & (data_edges < end + 0.5 * bit_s)
    seen = list(zip(data_edges[window], data_direction[window]))
    if seen and seen[0][1] > 0 and seen[0][0] < word_ready + READY_EDGE_S:
        seen = seen[1:]
    unmatched = 0
    for edge, direction in zip(tx_edges[sent], tx_direction[sent]):
        match = [one for one in seen if one[1] == direction and edge < one[0] < edge + 0.5 * bit_s]
        if match:
            seen.remove(match[0])
        else:
            unmatched += 1
    return {"cw_falls": cw_falls, "cw_low_ns": low_s * 1e9, "cw_hold_us": hold_s * 1e6,
            "word_delay_ns": (start - word_ready) * 1e9, "word_edge_errors": unmatched + len(seen)}


def measure(wave, mode, bit_s=BIT_S, env_column=None):
    time = column(wave, "time")
    level = 0.5 * float(np.max(column(wave, "vdd")))
    enable_edges, enable_direction = crossings(time, column(wave, "en"), level)
    if not np.any(enable_direction > 0):
        raise WaveformError("en never rises")
    enable = enable_edges[enable_direction > 0][0]

    if mode == "release":
        return release_figures(wave, level, bit_s)

    start, bits, centres = frame_bits(wave, bit_s)
    delay = latency(wave, start, bits, bit_s, level)
    correct, at = decisions(wave, bits, centres, delay, level)
    wake = first_good_bit(correct, at, enable)
    if wake is None:
        # not right by the end of the run: report the run length, a bound the row can judge
        print("measure: the last bit is wrong, so t_first_bit_us is the run length after en", file=sys.stderr)
        wake = time[-1] - enable

    figures = {"bit_errors": int(np.count_nonzero(~correct)), "t_first_bit_us": wake * 1e6,
               "latency_ns": delay * 1e9}
    if mode == "decode":
        figures["pwd_ns"] = pulse_width_distortion(wave, start, bits.size, delay, bit_s, level) * 1e9
        figures["threshold_frac"] = threshold_fraction(wave, bits, centres, level)
    if env_column is not None:
        figures.update(wake_excursion(wave, enable, level, env_column))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["decode", "wake", "release"])
    parser.add_argument("waveform", nargs="?", help="default: $SIGNOFF_DIR/MODE.txt")
    parser.add_argument("--bit-us", type=float, default=BIT_S * 1e6)
    parser.add_argument("--excursion", metavar="ENV_COLUMN",
                        help="also give env (this column) and stage1_in outside the rails during the wake")
    args = parser.parse_args(argv)

    path = args.waveform
    if path is None:
        if "SIGNOFF_DIR" not in os.environ:
            parser.error("give the waveform file or set SIGNOFF_DIR")
        path = os.path.join(os.environ["SIGNOFF_DIR"], f"{args.mode}.txt")
    try:
        figures = measure(read_waveform(path), args.mode, args.bit_us * 1e-6, args.excursion)
    except WaveformError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
