import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import askrx_model as model  # noqa: E402
import bench  # noqa: E402


def parameters(**changes):
    # ideal stages and no skew, so the detector and the threshold alone set the widths
    values = dict(cw_rise_v=0.219, step_v=0.0258, tau_rise_s=100e-9, tau_fall_s=100e-9, in1_share=1.0,
                  ck_units=1, cb_units=30, stage_gain=(1.0, 1.0), stage_bandwidth_hz=(1e15, 1e15),
                  skew_s=0.0, injection_v=0.0, spread_v=0.0, noise_v=0.2e-3)
    values.update(changes)
    return model.Parameters(**values)


# Threshold

def test_threshold_fraction_from_k():
    p = parameters(in1_share=0.95)
    assert model.coupling_share(p) == pytest.approx(0.95 / 31)
    # referred to env the input share cancels: C_k/(C_B + C_k) of the CW rise
    assert model.threshold_below_one_v(p) == pytest.approx(0.219 / 31)
    assert model.threshold_fraction(p) == pytest.approx(0.219 / 31 / 0.0258)
    assert model.threshold_fraction(parameters(ck_units=2)) == pytest.approx(2 * 0.219 / 32 / 0.0258)


def test_injection_moves_threshold_toward_the_zero_level():
    p = parameters(injection_v=1e-3, in1_share=0.5)
    assert model.threshold_below_one_v(p) == pytest.approx(0.219 / 31 + 2e-3)


def test_step_scales_with_index():
    assert model.step_at_index(25.8e-3, 0.05, 0.05) == pytest.approx(25.8e-3)
    assert model.step_at_index(25.8e-3, 0.05, 0.02) == pytest.approx(25.8e-3 * (0.02 / 1.02) / (0.05 / 1.05))


def test_detector_offset_from_cw_rise_and_step():
    # rise 0.5 of CW above an offset of 0.2: at 5% the zero sits at 0.9048 of CW
    zero = model.zero_amplitude(0.05)
    assert zero == pytest.approx(0.95 / 1.05)
    step = 0.2 * (1 - zero) / 0.8
    assert model.detector_offset(0.2, step, 0.05) == pytest.approx(0.2)
    # full depth takes env back to env_ref, and a zero below the offset does too
    assert model.step_with_offset(0.2, 0.2, 1.0) == pytest.approx(0.2)
    assert model.step_with_offset(0.2, 0.2, 0.7) == pytest.approx(0.2)
    assert model.step_with_offset(0.2, 0.2, 0.34) == pytest.approx(0.2 * (1 - (0.66 / 1.34 - 0.2) / 0.8))
    # a step below what a linear detector gives would need a negative offset
    with pytest.raises(model.ModelError):
        model.detector_offset(0.2, 0.2 * (1 - zero) * 0.9, 0.05)


def test_code_moves_units_from_c_b_to_c_k():
    p = parameters(ck_units=1, cb_units=24)
    code = model.at_code(p, 9, 1.0, 0.2)
    assert (code.ck_units, code.cb_units, code.mod_index) == (9, 16, 1.0)
    assert code.step_v == pytest.approx(p.cw_rise_v)
    assert model.threshold_fraction(code) == pytest.approx(9 / 25)
    with pytest.raises(model.ModelError):
        model.at_code(p, 25, 1.0, 0.2)


# Detector and widths

def test_detector_is_first_order_each_way():
    shape = np.concatenate((np.zeros(10), np.ones(1000), np.zeros(1000)))
    env = model.detector(shape, 50e-9, 200e-9)
    assert env[10 + 49] == pytest.approx(1 - math.exp(-1), abs=0.01)
    assert env[1010 + 199] == pytest.approx(env[1009] * math.exp(-1), abs=0.01)


def test_rc_edges_shorten_an_isolated_one_by_tau_log():
    # threshold f below the one level: a one loses tau ln((1 - f)/f) and a zero gains it
    tau = 100e-9
    p = parameters(tau_rise_s=tau, tau_fall_s=tau)
    f = model.threshold_fraction(p)
    time, _, out = model.chain_output(p, [0, 0, 1, 0, 1, 1], ramp_s=0.0)
    widths = np.diff(model.zero_crossings(time, out))
    shift = tau * math.log((1 - f) / f)
    assert widths[1] == pytest.approx(model.BIT_S - shift, abs=2e-9)
    assert widths[2] == pytest.approx(model.BIT_S + shift, abs=2e-9)
    assert model.pulse_width_distortion(p, [0, 0, 1, 0, 1, 1], ramp_s=0.0) == pytest.approx(shift, abs=2e-9)


def test_pwd_adds_skew_and_grows_with_the_fall():
    base = model.pulse_width_distortion(parameters(), [0, 1, 0, 1])
    assert model.pulse_width_distortion(parameters(skew_s=10e-9), [0, 1, 0, 1]) == pytest.approx(base + 10e-9)
    # the threshold lies near the one level, so a slow rise costs more than a slow fall
    assert model.pulse_width_distortion(parameters(tau_rise_s=200e-9), [0, 1, 0, 1]) > base + 100e-9
    assert model.pulse_width_distortion(parameters(tau_fall_s=200e-9), [0, 1, 0, 1]) < base


def test_lost_bit_fails():
    with pytest.raises(model.ModelError):
        model.pulse_width_distortion(parameters(tau_rise_s=20e-6, tau_fall_s=20e-6), [0, 1, 0, 1])


def test_prbs7_is_maximal_and_balanced():
    bits = model.prbs(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert np.count_nonzero(bits[:127]) == 64
    assert not any(np.array_equal(bits[:20], np.roll(bits, -shift)[:20]) for shift in range(1, 127))


# Noise

def test_gaussian_tail():
    assert model.gaussian_tail(0.0) == pytest.approx(0.5)
    assert model.gaussian_tail(3.0) == pytest.approx(1.3499e-3, rel=1e-3)
    assert model.gaussian_tail(6.0) == pytest.approx(9.866e-10, rel=1e-3)


def test_bit_error_rate_from_both_margins():
    # threshold 4 mV below the one level of a 10 mV step, 1 mV rms: margins of 4 and 6 sigma
    p = parameters(cw_rise_v=0.124, step_v=0.010, noise_v=1e-3, mod_index=0.02)
    expected = 0.5 * (model.gaussian_tail(4.0) + model.gaussian_tail(6.0))
    assert model.bit_error_rate(p, 0.02) == pytest.approx(expected, rel=1e-6)
    # the spread is taken at 3 sigma off both margins
    spread = parameters(cw_rise_v=0.124, step_v=0.010, noise_v=1e-3, mod_index=0.02, spread_v=1e-3 / 3)
    assert model.bit_error_rate(spread, 0.02) == pytest.approx(
        0.5 * (model.gaussian_tail(3.0) + model.gaussian_tail(5.0)), rel=1e-6)


def test_threshold_past_the_step_gives_one_half():
    p = parameters(cw_rise_v=0.4, step_v=0.010, mod_index=0.02)
    assert model.bit_error_rate(p, 0.02) == 0.5


def test_trip_spread():
    kt_c = math.sqrt(model.BOLTZMANN * 300.0 / 1e-12)
    assert model.trip_spread_v(1e-12, 26.85, 0.0, 15) == pytest.approx(kt_c)
    assert model.trip_spread_v(1e6, 26.85, 3.2e-3, 15) == pytest.approx(0.2e-3, rel=1e-6)


# Bench inputs

def test_fit_recovers_time_constant():
    grid = np.arange(0, 2e-6, model.STEP_S)
    shape = 1.0 - np.clip(grid / model.RAMP_S, 0, 1)
    measured = model.detector(shape, 80e-9, 80e-9)
    assert bench.fit_time_constant(grid, shape, measured) == pytest.approx(80e-9, rel=0.01)


def test_printed_figures_are_read():
    text = "in1_share_db        =  -4.8e-01\nin1_share = 9.46e-01\nvn_in_uv = 2.12e+02\n"
    assert bench.read_figures(text, ["in1_share", "vn_in_uv"], "log") == {"in1_share": 0.946, "vn_in_uv": 212.0}


@pytest.mark.parametrize("text", ["in1_share = 0.9\n", "in1_share = 0.9\nvn_in_uv = nan\n", "vn_in_uv = \n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(bench.BenchError):
        bench.read_figures(text, ["in1_share", "vn_in_uv"], "log")


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(bench.measure.WaveformError):
        bench.carrier_figures(str(tmp_path))


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "detector.txt").write_text(" time v(env) v(env_ref) stage1_in\n 0 0.3 0.1\n 1e-9 x 0.1 0.2\n")
    (tmp_path / "outputs.txt").write_text(" time v(vdd)\n 0 1.2\n 1e-9 1.2\n")
    with pytest.raises(bench.measure.WaveformError):
        bench.carrier_figures(str(tmp_path))


def test_units_are_counted_inside_the_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt askrx_core env in1\nXc1 in1 env cap_cmim l=4u w=4u\nXc2 env in1 cap_cmim l=4u w=4u\n"
                       "Xc3 in1 ck_bot cap_cmim l=4u w=4u\n.ends askrx_core\nXc9 in1 env cap_cmim l=4u w=4u\n")
    assert bench.count_units(str(netlist), "in1", "env") == (2, 16.0)
    with pytest.raises(bench.BenchError):
        bench.count_units(str(netlist), "in1", "vss")


def test_code_units_add_up_the_groups(tmp_path):
    netlist = tmp_path / "cells.spice"
    units = {"env": 3, "ck_bot": 1, "ck1_bot": 2, "ck2_bot": 1, "ck3_bot": 4}
    lines = [".subckt askrx_core env in1"]
    for net, count in units.items():
        lines += [f"Xc_{net}_{i} in1 {net} cap_cmim l=4u w=4u" for i in range(count)]
    netlist.write_text("\n".join(lines + [".ends askrx_core"]) + "\n")
    assert bench.code_units(str(netlist)) == (3 + 2 + 1 + 4, [1, 3, 4, 8], 16.0)
    netlist.write_text("\n".join(line for line in lines if "ck2_bot" not in line) + "\n.ends askrx_core\n")
    with pytest.raises(bench.BenchError):
        bench.code_units(str(netlist))


def test_failed_simulation_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nR1 a 0 1k\nX1 a b no_such_cell\n.op\n.end\n")
    with pytest.raises(bench.BenchError):
        bench.run_ngspice(str(deck), str(tmp_path))


@pytest.mark.parametrize("lags", [(2e-9, 5e-9), (5e-9, 2e-9)])
def test_skew_is_the_worst_edge_pair(lags):
    time = np.arange(0, 2e-6, 0.1e-9)
    data = np.where((time > 0.5e-6) & (time < 1.5e-6), 1.2, 0.0)
    late = np.where((time > 0.5e-6 + lags[0]) & (time < 1.5e-6 + lags[1]), 1.2, 0.0)
    outputs = {"time": time, "data": data, "data_b": 1.2 - late}
    assert bench.output_skew(outputs, 0.0, 2e-6, 0.6) == pytest.approx(5e-9, abs=0.2e-9)
