import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

BIT = measure.BIT_S
WORD = "0001000011101111"
VDD = 1.2
STEP = 1e-9


def levels(time, edges, initial):
    """A 0/1 signal that toggles at each edge time, with a 1 ns ramp."""
    value = np.full(time.size, float(initial))
    state = float(initial)
    for edge in sorted(edges):
        target = 1.0 - state
        ramp = np.clip((time - edge) / 1e-9, 0.0, 1.0)
        value = np.where(time >= edge, state + (target - state) * ramp, value)
        state = target
    return value


def word_edges(word, start, rise_delay=0.0, fall_delay=0.0, initial=1):
    edges = []
    previous = initial
    for index, bit in enumerate(int(b) for b in word):
        if bit != previous:
            edges.append(start + index * BIT + (rise_delay if bit else fall_delay))
        previous = bit
    if previous != initial:
        edges.append(start + len(word) * BIT + (fall_delay if initial else rise_delay))
    return edges


def make_wave(word=WORD, start=8e-6, enable=1e-6, rise_delay=200e-9, fall_delay=200e-9,
              skew=0.0, skew_b=None, stuck_until=0.0, trip=0.6, one=0.605, zero=0.59, release=7e-6):
    end = start + (len(word) + 2) * BIT
    time = np.arange(0.0, end, STEP)
    tx = levels(time, word_edges(word, start), 1)
    frame = levels(time, [start, start + len(word) * BIT], 0)
    en = VDD * levels(time, [enable], 0)
    ready_at = release
    data_edges = [ready_at + rise_delay] + word_edges(word, start, rise_delay, fall_delay)
    data = levels(time, data_edges, 0)
    if stuck_until:
        data = np.where(time < stuck_until, 0.0, data)
    shift = skew if skew_b is None else skew_b
    data_b = 1.0 - levels(time - shift, data_edges, 0)
    if stuck_until:
        data_b = np.where(time < stuck_until + shift, 1.0, data_b)
    rst1 = levels(time, [0.0, release], 0)
    stage_input = np.where(time < release, trip, np.where(tx > 0.5, one, zero))
    return {"time": time, "vdd": np.full(time.size, VDD), "en": en, "frame": frame, "tx": tx,
            "data": VDD * data, "data_b": VDD * data_b, "rst1": VDD * rst1, "stage1_in": stage_input}


def write(wave, path):
    names = ["time"] + [f"v({name})" for name in wave if name != "time"]
    table = np.column_stack([wave["time"]] + [wave[name] for name in wave if name != "time"])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.9e")
    return path


def test_clean_word_has_no_error_and_no_distortion():
    figures = measure.measure(make_wave(), "decode")
    assert figures["bit_errors"] == 0
    assert figures["pwd_ns"] == pytest.approx(0.0, abs=0.5)
    assert figures["latency_ns"] == pytest.approx(200.0, abs=1.0)


def test_pulse_width_error_is_the_delay_difference():
    figures = measure.measure(make_wave(rise_delay=150e-9, fall_delay=210e-9), "decode")
    assert figures["pwd_ns"] == pytest.approx(60.0, abs=1.0)
    assert figures["bit_errors"] == 0


def test_swapped_edge_delays_give_the_same_distortion():
    figures = measure.measure(make_wave(rise_delay=210e-9, fall_delay=150e-9), "decode")
    assert figures["pwd_ns"] == pytest.approx(60.0, abs=1.0)


def test_ready_edge_just_before_the_frame_is_no_pulse():
    # ready 0.49 us before the frame: data rises there, then falls with the first zero
    figures = measure.measure(make_wave(start=6e-6, release=5.51e-6, enable=0.26e-6,
                                        rise_delay=60e-9, fall_delay=60e-9), "decode")
    assert figures["pwd_ns"] == pytest.approx(0.0, abs=0.5)


def test_skew_adds_to_distortion_either_sign():
    late = measure.measure(make_wave(skew=25e-9), "decode")
    early = measure.measure(make_wave(skew=-25e-9), "decode")
    assert late["pwd_ns"] == pytest.approx(25.0, abs=1.0)
    assert early["pwd_ns"] == pytest.approx(25.0, abs=1.0)


def test_worst_output_is_taken_in_both_orders():
    wave = make_wave(rise_delay=170e-9, fall_delay=200e-9)
    other = make_wave(rise_delay=150e-9, fall_delay=200e-9)
    mixed = dict(wave, data_b=other["data_b"])
    swapped = dict(other, data_b=wave["data_b"])
    first = measure.pulse_width_distortion(mixed, 8e-6, len(WORD), 185e-9, BIT, 0.6)
    second = measure.pulse_width_distortion(swapped, 8e-6, len(WORD), 185e-9, BIT, 0.6)
    # width errors of 30 and 50 ns; the skew between the outputs is 20 ns on the edges that differ
    assert first == pytest.approx(70e-9, abs=1.5e-9)
    assert second == pytest.approx(70e-9, abs=1.5e-9)


def test_wrong_bits_are_counted_on_either_output():
    wave = make_wave()
    broken = wave["data"].copy()
    centre = 8e-6 + 3.5 * BIT + 200e-9
    broken[np.abs(wave["time"] - centre) < 0.2 * BIT] = 0.0
    assert measure.measure(dict(wave, data=broken), "decode")["bit_errors"] == 1
    broken_b = wave["data_b"].copy()
    broken_b[np.abs(wave["time"] - centre) < 0.2 * BIT] = VDD
    assert measure.measure(dict(wave, data_b=broken_b), "wake")["bit_errors"] == 1


def test_first_good_bit_after_a_stuck_output():
    word = "1010"
    start = 6e-6
    wave = make_wave(word=word, start=start, stuck_until=start + 2.0 * BIT)
    figures = measure.measure(wave, "wake")
    # bit 0 (a one) is lost, bit 1 is a zero that reads right, and all is right from bit 1 on
    assert figures["t_first_bit_us"] == pytest.approx((start + 1.5 * BIT + 200e-9 - 1e-6) * 1e6, abs=0.01)
    assert figures["bit_errors"] == 1


def test_first_good_bit_is_not_fooled_by_leading_zeros():
    wave = make_wave(stuck_until=8e-6 + 4.0 * BIT)
    figures = measure.measure(wave, "decode")
    # the word starts 000, which a stuck output reads right; the first one is bit 3
    assert figures["bit_errors"] == 1
    assert figures["t_first_bit_us"] == pytest.approx((8e-6 + 4.5 * BIT + 200e-9 - 1e-6) * 1e6, abs=0.01)


def test_output_wrong_to_the_end_reports_the_run_length():
    wave = make_wave(word="1011", start=6e-6, stuck_until=1.0)
    figures = measure.measure(wave, "wake")
    assert figures["t_first_bit_us"] == pytest.approx((wave["time"][-1] - 1e-6) * 1e6, abs=0.01)


def test_threshold_fraction_known_answer():
    figures = measure.measure(make_wave(trip=0.6, one=0.605, zero=0.585), "decode")
    assert figures["threshold_frac"] == pytest.approx(0.25, abs=1e-3)
    below = measure.measure(make_wave(trip=0.6, one=0.61, zero=0.59), "decode")
    assert below["threshold_frac"] == pytest.approx(0.5, abs=1e-3)


def test_threshold_fraction_ignores_carrier_ripple():
    # 8 mV peak to peak at 900 MHz on a 20 mV step; one sample a level would read 0.11 to 0.22
    for phase in (0.0, 1.0, 2.5):
        wave = make_wave(trip=0.6, one=0.605, zero=0.585)
        ripple = 0.004 * np.sin(2 * np.pi * 900e6 * wave["time"] + phase)
        wave["stage1_in"] = wave["stage1_in"] + ripple
        assert measure.measure(wave, "decode")["threshold_frac"] == pytest.approx(0.25, abs=0.005)


def test_threshold_above_the_one_level_is_negative():
    figures = measure.measure(make_wave(trip=0.61, one=0.605, zero=0.585), "decode")
    assert figures["threshold_frac"] == pytest.approx(-0.25, abs=1e-3)


def test_command_line_prints_figures(tmp_path):
    path = write(make_wave(), tmp_path / "decode.txt")
    result = subprocess.run([sys.executable, measure.__file__, "decode", str(path)],
                            capture_output=True, text=True, check=True)
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["bit_errors", "t_first_bit_us", "latency_ns", "pwd_ns", "threshold_frac"]


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, measure.__file__, "decode", str(tmp_path / "none.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no waveform file" in result.stderr


def test_garbled_line_fails(tmp_path):
    path = write(make_wave(), tmp_path / "decode.txt")
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run([sys.executable, measure.__file__, "decode", str(path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_short_line_fails(tmp_path):
    path = write(make_wave(), tmp_path / "decode.txt")
    lines = path.read_text().splitlines()
    lines[50] = " ".join(lines[50].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.WaveformError, match="fields"):
        measure.read_waveform(path)


def test_missing_column_fails():
    wave = make_wave()
    del wave["data_b"]
    with pytest.raises(measure.WaveformError, match="data_b"):
        measure.measure(wave, "decode")


def test_frame_that_is_not_whole_bits_fails():
    wave = make_wave()
    wave["frame"] = levels(wave["time"], [8e-6, 8e-6 + 3.5 * BIT], 0)
    with pytest.raises(measure.WaveformError, match="whole number"):
        measure.measure(wave, "decode")


def wake_wave(env_peak, stage_peak, env_rest=0.1):
    """make_wave with x1.env at env_rest and one 100 ns excursion on each node during the wake
    (en at 1 us, release at 7 us), and larger ones before en and after the release."""
    wave = make_wave()
    time = wave["time"]
    env = np.full(time.size, env_rest)
    env[np.abs(time - 2e-6) < 50e-9] = env_peak
    env[np.abs(time - 0.5e-6) < 50e-9] = -0.5
    stage_input = wave["stage1_in"].copy()
    stage_input[np.abs(time - 3e-6) < 50e-9] = stage_peak
    stage_input[np.abs(time - 7.5e-6) < 50e-9] = 2.0
    return dict(wave, **{"x1.env": env, "stage1_in": stage_input})


def test_wake_excursion_known_answer():
    figures = measure.measure(wake_wave(-0.12, VDD + 0.05), "decode", env_column="x1.env")
    assert figures["env_low_v"] == pytest.approx(-0.12)
    assert figures["env_high_v"] == pytest.approx(0.1)
    assert figures["stage1_in_low_v"] == pytest.approx(0.6)
    assert figures["stage1_in_high_v"] == pytest.approx(VDD + 0.05)
    assert figures["excursion_v"] == pytest.approx(0.12)


def test_wake_excursion_above_vdd_counts_as_below_vss():
    figures = measure.measure(wake_wave(VDD + 0.12, 0.3), "decode", env_column="x1.env")
    assert figures["env_high_v"] == pytest.approx(VDD + 0.12)
    assert figures["excursion_v"] == pytest.approx(0.12)


def test_wake_excursion_takes_the_worst_node_in_both_orders():
    cases = [(-0.08, -0.03, 0.08), (-0.03, -0.08, 0.08),
             (-0.03, VDD + 0.07, 0.07), (VDD + 0.07, -0.03, 0.07)]
    for env_peak, stage_peak, worst in cases:
        figures = measure.measure(wake_wave(env_peak, stage_peak), "decode", env_column="x1.env")
        assert figures["excursion_v"] == pytest.approx(worst)


def test_wake_inside_the_rails_gives_zero():
    figures = measure.measure(wake_wave(0.4, 0.2), "wake", env_column="x1.env")
    assert figures["excursion_v"] == 0.0


def test_wake_excursion_without_the_option_is_not_given():
    assert "excursion_v" not in measure.measure(wake_wave(-0.12, 0.3), "decode")


def test_wake_excursion_missing_env_column_fails():
    with pytest.raises(measure.WaveformError, match="x1.env"):
        measure.measure(make_wave(), "decode", env_column="x1.env")


def test_wake_excursion_without_a_release_fails():
    wave = wake_wave(-0.12, 0.3)
    wave["rst1"] = np.full(wave["time"].size, VDD)
    with pytest.raises(measure.WaveformError, match="never released"):
        measure.measure(wave, "wake", env_column="x1.env")


def test_wake_excursion_not_a_number_fails():
    wave = wake_wave(-0.12, 0.3)
    wave["x1.env"][np.abs(wave["time"] - 4e-6) < 5e-9] = np.nan
    with pytest.raises(measure.WaveformError, match="not a number"):
        measure.measure(wave, "decode", env_column="x1.env")


def test_command_line_prints_wake_figures(tmp_path):
    path = write(wake_wave(-0.12, 0.3), tmp_path / "decode.txt")
    result = subprocess.run([sys.executable, measure.__file__, "decode", str(path), "--excursion", "x1.env"],
                            capture_output=True, text=True, check=True)
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(values)[-5:] == ["env_low_v", "env_high_v", "stage1_in_low_v", "stage1_in_high_v", "excursion_v"]
    assert float(values["excursion_v"]) == pytest.approx(0.12)


def test_command_line_missing_env_column_fails(tmp_path):
    path = write(make_wave(), tmp_path / "decode.txt")
    result = subprocess.run([sys.executable, measure.__file__, "decode", str(path), "--excursion", "x1.env"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no column x1.env" in result.stderr
    assert "excursion_v" not in result.stdout


def release_wave(data_extra=(), word_delay=200e-9, skip_word=False, ready_edges=(2e-6, 6e-6, 9e-6)):
    """Wake at 2 us, ready low from 6 us (re-arm) to 9 us, then 01 from 9.1 us. data follows
    ready after 2 ns, the word after word_delay, and toggles once more at each extra time."""
    start = 9.1e-6
    time = np.arange(0.0, start + 3 * BIT, STEP)
    tx = levels(time, [start, start + BIT], 1)
    frame = levels(time, [start, start + 2 * BIT], 0)
    ready = levels(time, ready_edges, 0)
    edges = [edge + 2e-9 for edge in ready_edges] + list(data_extra)
    if not skip_word:
        edges += [start + word_delay, start + BIT + word_delay]
    data = levels(time, edges, 0)
    return {"time": time, "vdd": np.full(time.size, VDD), "en": VDD * levels(time, [0.5e-6], 0),
            "ready": VDD * ready, "frame": frame, "tx": tx, "data": VDD * data,
            "data_b": VDD * (1.0 - data)}


def test_release_clean_word_and_cw():
    figures = measure.measure(release_wave(), "release")
    assert figures["cw_falls"] == 0
    assert figures["word_edge_errors"] == 0
    assert figures["cw_low_ns"] == pytest.approx(0.0, abs=2.0)
    assert figures["cw_hold_us"] == pytest.approx(4.0, abs=0.01)
    assert figures["word_delay_ns"] == pytest.approx(100.0, abs=1.0)


def test_release_false_zero_on_cw_after_the_wake():
    figures = measure.measure(release_wave(data_extra=(2.03e-6, 2.15e-6)), "release")
    assert figures["cw_falls"] == 1
    assert figures["cw_low_ns"] == pytest.approx(120.0, abs=3.0)
    assert figures["word_edge_errors"] == 0


def test_release_false_zero_before_the_word_counts_twice():
    figures = measure.measure(release_wave(data_extra=(9.03e-6, 9.06e-6)), "release")
    assert figures["cw_falls"] == 1
    assert figures["cw_low_ns"] == pytest.approx(30.0, abs=3.0)
    assert figures["word_edge_errors"] == 2


def test_release_late_rise_after_ready_is_low_time_not_a_fall():
    wave = release_wave()
    late = (wave["time"] > 2e-6) & (wave["time"] < 2.15e-6)
    wave["data"] = np.where(late, 0.0, wave["data"])
    figures = measure.measure(wave, "release")
    assert figures["cw_falls"] == 0
    assert figures["cw_low_ns"] == pytest.approx(150.0, abs=3.0)


def test_release_missing_word_edges_are_counted():
    assert measure.measure(release_wave(skip_word=True), "release")["word_edge_errors"] == 2


def test_release_late_word_edge_is_counted_twice():
    # the fall comes 0.6 bit after the one sent: one sent edge unmatched, one edge unexplained
    wave = release_wave(skip_word=True, data_extra=(9.1e-6 + 0.6 * BIT, 9.1e-6 + BIT + 200e-9))
    assert measure.measure(wave, "release")["word_edge_errors"] == 2


def test_release_with_one_ready_edge_fails():
    with pytest.raises(measure.WaveformError, match="ready rises 1 times"):
        measure.measure(release_wave(ready_edges=(2e-6,)), "release")


def test_release_missing_ready_column_fails():
    wave = release_wave()
    del wave["ready"]
    with pytest.raises(measure.WaveformError, match="no column ready"):
        measure.measure(wave, "release")


def test_command_line_prints_release_figures(tmp_path):
    path = write(release_wave(data_extra=(2.03e-6, 2.15e-6)), tmp_path / "release.txt")
    result = subprocess.run([sys.executable, measure.__file__, "release", str(path)],
                            capture_output=True, text=True, check=True)
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(values) == ["cw_falls", "cw_low_ns", "cw_hold_us", "word_delay_ns", "word_edge_errors"]
    assert float(values["cw_falls"]) == 1
