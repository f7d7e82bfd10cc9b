"""Voltage and timing budget at the eye centre."""

import math

import numpy as np

TARGET_ERROR_RATE = 1e-12
# Assumed rms jitter of the bench clock at the slicer, the one figure of the
# estimate that no simulation gives
CLOCK_JITTER_S_RMS = 5e-12
PLACEMENT_UI = 0.1
HERMITE_NODES = 16


def q_for(error_rate):
    """Gaussian Q with 0.5*erfc(Q/sqrt(2)) equal to the rate, by bisection."""
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if 0.5 * math.erfc(middle / math.sqrt(2)) > error_rate:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def log_tail(x):
    """Natural log of the Gaussian tail probability beyond x, for any x."""
    x = np.asarray(x, dtype=float)
    result = np.empty_like(x)
    small = x < 30
    tail = [0.5 * math.erfc(value / math.sqrt(2)) for value in x[small]]
    result[small] = np.log(np.maximum(tail, 1e-320))
    large = x[~small]
    result[~small] = -0.5 * large ** 2 - np.log(large * math.sqrt(2 * math.pi)) \
        + np.log1p(-1 / large ** 2)
    return result


def calibrated_threshold(levels, step_v):
    """Threshold that the 25/75 % ones-density search finds, on the DAC grid."""
    levels = np.asarray(levels, dtype=float)
    middle = 0.5 * (np.quantile(levels, 0.25) + np.quantile(levels, 0.75))
    return middle, step_v / 2


def log10_error_rate(waveform, bits, samples_per_bit, centre_index, threshold,
                     noise_v_rms, jitter_ui_rms):
    """Mean error probability over the pattern, Gaussian noise and jitter.

    Each bit is sampled at the centre plus a jitter offset, by Gauss-Hermite
    quadrature, and its error is the Gaussian tail of the noise beyond its
    distance to the threshold on the wrong side.
    """
    waveform = np.asarray(waveform, dtype=float)
    bits = np.asarray(bits, dtype=int)
    total = waveform.size
    nodes, weights = np.polynomial.hermite_e.hermegauss(HERMITE_NODES)
    weights = weights / weights.sum()
    grid = np.arange(total + 1)
    closed = np.append(waveform, waveform[0])
    sign = np.where(bits == 1, 1.0, -1.0)

    terms = []
    for node, weight in zip(nodes, weights):
        position = (np.arange(bits.size) * samples_per_bit + centre_index
                    + node * jitter_ui_rms * samples_per_bit) % total
        value = np.interp(position, grid, closed)
        distance = sign * (value - threshold) / noise_v_rms
        terms.append(math.log(weight) + log_tail(distance))
    terms = np.concatenate(terms)
    peak = terms.max()
    log_mean = peak + math.log(np.exp(terms - peak).sum() / bits.size)
    return log_mean / math.log(10)


def budget(waveform, bits, samples_per_bit, bit_rate, eye, dc_gain_v_per_a, dac_step_a,
           noise_v_rms, jitter_s_rms=CLOCK_JITTER_S_RMS):
    """Budget of one eye from pattern_eye, with noise and jitter stated."""
    if not noise_v_rms > 0 or not dac_step_a > 0:
        raise ValueError("the budget needs a positive noise and DAC step")
    q = q_for(TARGET_ERROR_RATE)
    unit = 1.0 / bit_rate
    jitter_ui = jitter_s_rms / unit

    # Sum the voltage budget
    levels = np.asarray(eye["levels"], dtype=float)
    ones = np.asarray(bits) == 1
    top, bottom = levels[ones].min(), levels[~ones].max()
    threshold, quantization = calibrated_threshold(levels, dac_step_a * dc_gain_v_per_a)
    margin_one = top - threshold - quantization - q * noise_v_rms
    margin_zero = threshold - bottom - quantization - q * noise_v_rms

    # Sum the timing budget
    width_ui = eye["width_samples"] / samples_per_bit
    jitter_allowance_ui = 2 * q * jitter_ui
    timing_margin_ui = width_ui - jitter_allowance_ui - 2 * PLACEMENT_UI

    log_rate = log10_error_rate(waveform, bits, samples_per_bit, eye["centre_index"],
                                threshold, noise_v_rms, jitter_ui)
    return {
        "eye_mv": 1e3 * eye["height"],
        "threshold_offset_mv": 1e3 * (threshold - 0.5 * (top + bottom)),
        "dac_half_step_mv": 1e3 * quantization,
        "noise_mv_rms": 1e3 * noise_v_rms,
        "q_target": q,
        "margin_one_mv": 1e3 * margin_one,
        "margin_zero_mv": 1e3 * margin_zero,
        "voltage_margin_mv": 1e3 * min(margin_one, margin_zero),
        "width_ui": width_ui,
        "jitter_ps_rms": 1e12 * jitter_s_rms,
        "jitter_allowance_ui": jitter_allowance_ui,
        "placement_ui": 2 * PLACEMENT_UI,
        "timing_margin_ui": timing_margin_ui,
        "log10_error_rate_estimate": log_rate,
    }


def sensitivity_scale(waveform, bits, samples_per_bit, eye, noise_v_rms, jitter_ui_rms,
                      target=TARGET_ERROR_RATE, steps=24):
    """Amplitude scale at which the error-rate estimate meets the target.

    Every level and the calibrated threshold scale together, as they do when
    the optical power changes at a fixed extinction ratio.
    """
    levels = np.asarray(eye["levels"], dtype=float)
    threshold, _ = calibrated_threshold(levels, 0.0)
    goal = math.log10(target)

    def rate(scale):
        return log10_error_rate(np.asarray(waveform) * scale, bits, samples_per_bit,
                                eye["centre_index"], threshold * scale, noise_v_rms,
                                jitter_ui_rms)

    low, high = -3.0, 2.0
    if rate(10 ** high) > goal or eye["height"] <= 0:
        return float("nan")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if rate(10 ** middle) > goal:
            low = middle
        else:
            high = middle
    return 10 ** high


def bathtub(waveform, bits, samples_per_bit, centre_index, threshold, noise_v_rms, jitter_ui_rms,
            points):
    """Error-rate estimate against the sampling instant, over one UI about the centre."""
    offsets = np.linspace(-0.5, 0.5, points)
    exponents = np.array([
        log10_error_rate(waveform, bits, samples_per_bit,
                         centre_index + offset * samples_per_bit, threshold, noise_v_rms,
                         jitter_ui_rms)
        for offset in offsets])
    return offsets, exponents
