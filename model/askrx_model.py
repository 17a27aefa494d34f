"""Behavioural model of askrx: detector edges, CW-referenced threshold, stage poles and noise."""

import dataclasses
import math
from dataclasses import dataclass

import numpy as np

BIT_S = 1.0 / 450e3
RAMP_S = 50e-9
STEP_S = 1e-9
BOLTZMANN = 1.380649e-23


class ModelError(Exception):
    pass


@dataclass
class Parameters:
    """Figures of the block runs at one corner, referred to env unless named otherwise."""

    cw_rise_v: float        # env above env_ref on CW
    step_v: float           # env between one and zero at mod_index
    tau_rise_s: float       # diode charging the hold capacitor
    tau_fall_s: float       # R_d discharging it
    in1_share: float        # (C_B + C_k)/(C_B + C_k + C_in), env to the stage 1 input
    ck_units: int
    cb_units: int
    stage_gain: tuple       # small-signal gain of stage 1 and stage 2
    stage_bandwidth_hz: tuple
    skew_s: float           # largest data to data_b edge skew
    injection_v: float      # stored offset at the stage 1 input beyond k x CW rise
    spread_v: float         # sigma of the trip point left after auto-zero, at the stage 1 input
    noise_v: float          # input-referred rms noise at env, 1 kHz to 2 MHz
    mod_index: float = 0.05


# Threshold set on CW

def coupling_share(parameters):
    """k = C_k/(C_B + C_k + C_in), from the unit counts and the measured env to in1 share."""
    p = parameters
    return p.in1_share * p.ck_units / (p.cb_units + p.ck_units)


def threshold_below_one_v(parameters):
    """How far env must fall below the one level before stage 1 trips."""
    p = parameters
    return (coupling_share(p) * p.cw_rise_v + p.injection_v) / p.in1_share


def threshold_fraction(parameters):
    return threshold_below_one_v(parameters) / parameters.step_v


def step_at_index(step_v, reference_index, index):
    """A linear detector's step scales with the amplitude difference 2m/(1 + m)."""
    return step_v * (index / (1 + index)) / (reference_index / (1 + reference_index))


# Threshold code

def zero_amplitude(index):
    """Carrier amplitude in a zero, as a share of CW."""
    return (1 - index) / (1 + index)


def detector_offset(cw_rise_v, step_v, reference_index):
    """Share of the CW amplitude below which env stays at env_ref.

    The diode's rise above env_ref grows linearly with the amplitude above this offset, so
    the CW rise and the step at one index fix both the slope and the offset.
    """
    zero = zero_amplitude(reference_index)
    offset = 1 - cw_rise_v * (1 - zero) / step_v
    if not 0 <= offset < zero:
        raise ModelError(f"a CW rise of {cw_rise_v * 1e3:.1f} mV and a step of {step_v * 1e3:.1f} mV "
                         "give no detector offset between 0 and the zero amplitude")
    return offset


def step_with_offset(cw_rise_v, offset, index):
    """env from the one to the zero level at an index, for the detector of detector_offset."""
    return cw_rise_v * (1 - max(zero_amplitude(index) - offset, 0.0) / (1 - offset))


def at_code(parameters, ck_units, index, offset):
    """The parameters with another C_k and index. The units in all and the detector stay."""
    p = parameters
    total = p.ck_units + p.cb_units
    if not 0 < ck_units < total:
        raise ModelError(f"C_k of {ck_units} units out of {total}")
    return dataclasses.replace(p, ck_units=ck_units, cb_units=total - ck_units,
                               step_v=step_with_offset(p.cw_rise_v, offset, index), mod_index=index)


# Signal

def envelope_shape(bits, step_s=STEP_S, bit_s=BIT_S, ramp_s=RAMP_S, lead_s=1e-6, tail_s=1e-6):
    """Carrier amplitude at the pin, 1 for CW and a one, 0 for a zero, with linear ramps."""
    bits = np.asarray(bits, dtype=float)
    time = np.arange(0.0, lead_s + bits.size * bit_s + tail_s, step_s)
    levels = np.concatenate(([1.0], bits, [1.0]))
    edges = lead_s + np.arange(bits.size + 1) * bit_s
    shape = np.full(time.shape, levels[0])
    for edge, before, after in zip(edges, levels[:-1], levels[1:]):
        if before != after:
            ramp = np.clip((time - edge) / max(ramp_s, step_s), 0.0, 1.0)
            shape = np.where(time >= edge, before + (after - before) * ramp, shape)
    return time, shape


def prbs(length, order=7):
    """Maximum-length sequence from a Fibonacci register (PRBS5, PRBS7 or PRBS9)."""
    taps = {5: (5, 3), 7: (7, 6), 9: (9, 5)}
    if order not in taps:
        raise ModelError(f"no PRBS of order {order}")
    first, second = taps[order]
    state = (1 << order) - 1
    bits = []
    for _ in range(length):
        new = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        state = ((state << 1) | new) & ((1 << order) - 1)
        bits.append(new)
    return np.array(bits, dtype=int)


# Detector

def detector(shape, tau_rise_s, tau_fall_s, step_s=STEP_S):
    """env as a share of the step: first order toward the pin shape, fast up, slow down.

    The diode charges the hold capacitor while the envelope rises, and only R_d discharges it
    while it falls, so each sample takes the time constant of its own direction.
    """
    if tau_rise_s <= 0 or tau_fall_s <= 0:
        raise ModelError("detector time constants must be positive")
    up = 1.0 - math.exp(-step_s / tau_rise_s)
    down = 1.0 - math.exp(-step_s / tau_fall_s)
    env = np.empty_like(shape)
    level = shape[0]
    for index, target in enumerate(shape):
        level += (target - level) * (up if target > level else down)
        env[index] = level
    return env


def single_pole(signal, bandwidth_hz, step_s=STEP_S):
    tau = 1.0 / (2 * math.pi * bandwidth_hz)
    alpha = 1.0 - math.exp(-step_s / tau)
    out = np.empty_like(signal)
    level = signal[0]
    for index, value in enumerate(signal):
        level += (value - level) * alpha
        out[index] = level
    return out


# Stages and splitter

def chain_output(parameters, bits, step_s=STEP_S, ramp_s=RAMP_S):
    """Stage 2 output against its trip point, with the time axis and the pin shape."""
    p = parameters
    time, shape = envelope_shape(bits, step_s, ramp_s=ramp_s)
    env = p.step_v * detector(shape, p.tau_rise_s, p.tau_fall_s, step_s)
    # env is 0 at the one level here, so the stage 1 input sits this far above its trip point
    drive = p.in1_share * (env - p.step_v + threshold_below_one_v(p))
    out = drive
    for gain, bandwidth in zip(p.stage_gain, p.stage_bandwidth_hz):
        out = gain * single_pole(out, bandwidth, step_s)
    return time, shape, out


def zero_crossings(time, signal):
    above = signal > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def width_errors(edges, bit_s=BIT_S):
    widths = np.diff(edges)
    if widths.size == 0:
        raise ModelError("fewer than two edges, so no pulse width")
    whole = np.maximum(np.round(widths / bit_s), 1.0)
    return widths - whole * bit_s


def pulse_width_distortion(parameters, bits, step_s=STEP_S, ramp_s=RAMP_S):
    """Largest pulse-width error on the outputs plus the splitter skew, in seconds."""
    time, _, out = chain_output(parameters, bits, step_s, ramp_s)
    edges = zero_crossings(time, out)
    expected = np.count_nonzero(np.diff(np.concatenate(([1], bits, [1]))))
    if edges.size != expected:
        raise ModelError(f"the model gives {edges.size} output edges, the pattern has {expected}")
    return float(np.max(np.abs(width_errors(edges)))) + parameters.skew_s


# Noise

def gaussian_tail(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def bit_error_rate(parameters, index):
    """Estimate from .noise: Gaussian tail of each side's margin over the input-referred noise.

    The trip spread is taken at 3 sigma against the margin, and the one and zero sides are
    equally likely. ngspice has no periodic noise analysis, so the noise of the reset and the
    sampled threshold is not in it.
    """
    p = parameters
    step = step_at_index(p.step_v, p.mod_index, index)
    threshold = threshold_below_one_v(p)
    spread = 3 * p.spread_v / p.in1_share
    margin_one = threshold - spread
    margin_zero = step - threshold - spread
    if p.noise_v <= 0:
        raise ModelError("noise must be positive")
    if min(margin_one, margin_zero) <= 0:
        return 0.5
    return 0.5 * (gaussian_tail(margin_one / p.noise_v) + gaussian_tail(margin_zero / p.noise_v))


def trip_spread_v(in1_capacitance_f, temperature_c, offset_sigma_v, stage_gain):
    """Reset kT/C on the stage 1 input and the offset that auto-zero leaves, 1/(1 + A)."""
    sampled = BOLTZMANN * (temperature_c + 273.15) / in1_capacitance_f
    residual = (offset_sigma_v / (1 + stage_gain)) ** 2
    return math.sqrt(sampled + residual)
