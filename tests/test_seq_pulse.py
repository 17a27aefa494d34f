import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import seq_pulse  # noqa: E402

VDD = 1.2
PERIOD = 500e-9
PARAMS = {"pulse_start": 10e-6, "pulse_end": 10.04e-6, "clock_period": PERIOD, "pulse_width": 40e-9}


def step(time, at, before, after):
    return [before if moment < at else after for moment in time]


def waveform(rst2_release=15.0e-6, rst1_release=15.5e-6, ready_rise=15.5001e-6, powered_down=True,
             bias_after=1.0):
    time = [index * 10e-9 for index in range(2001)]
    data = {"time": time}
    if powered_down:
        data["rst2"] = [VDD if 10.01e-6 <= t < rst2_release else 0.0 for t in time]
        data["rst1"] = [VDD if 10.01e-6 <= t < rst1_release else 0.0 for t in time]
        data["ready"] = [0.0 if 10.01e-6 <= t < ready_rise else VDD for t in time]
    else:
        data["rst2"] = [0.0] * len(time)
        data["rst1"] = [0.0] * len(time)
        data["ready"] = [VDD] * len(time)
    data["bias_drop"] = step(time, 10.02e-6, 1.0, bias_after)
    for name in ("en", "clk", "en_seq", "seq_rst2", "seq_ready", "env_ref", "stage1_in"):
        data[name] = [0.1] * len(time)
    return data


def test_full_window_after_a_power_down():
    figures, reasons = seq_pulse.judge(waveform(), PARAMS, VDD)
    assert reasons == []
    assert figures["window_cycles"] == 8 and figures["powered_down"] == 1 and figures["verdict_ok"] == 1
    assert figures["t_ready_us"] == pytest.approx(5.46, abs=0.01)


def test_short_window_and_swapped_release_fail():
    figures, reasons = seq_pulse.judge(waveform(rst2_release=14.5e-6, rst1_release=15.0e-6, ready_rise=15.0001e-6),
                                       PARAMS, VDD)
    assert figures["verdict_ok"] == 0 and any("window of 7" in reason for reason in reasons)
    figures, reasons = seq_pulse.judge(waveform(rst2_release=15.5e-6, rst1_release=15.0e-6, ready_rise=15.0001e-6),
                                       PARAMS, VDD)
    assert figures["verdict_ok"] == 0


def test_nothing_moved_passes_and_a_moved_chain_fails():
    figures, reasons = seq_pulse.judge(waveform(powered_down=False), PARAMS, VDD)
    assert (figures["verdict_ok"], figures["powered_down"], reasons) == (1, 0, [])
    figures, reasons = seq_pulse.judge(waveform(powered_down=False, bias_after=0.5), PARAMS, VDD)
    assert figures["verdict_ok"] == 0 and reasons == ["ready stayed high but the chain moved"]


def test_garbled_or_missing_input_fails(tmp_path):
    with pytest.raises(seq_pulse.PulseError):
        seq_pulse.read_data(tmp_path / "none.txt")
    path = tmp_path / "seq_pulse.txt"
    path.write_text("time en ready\n0 0 0\n1 1 1\n")
    with pytest.raises(seq_pulse.PulseError):
        seq_pulse.read_data(path)
    with pytest.raises(seq_pulse.PulseError):
        seq_pulse.read_params(tmp_path)
