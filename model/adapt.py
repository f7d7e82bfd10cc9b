"""Spectrum-balancing adaptation."""

import math

import numpy as np

from . import channel
from .photocurrent import periodic_waveform
from .prbs import prbs7

WORD_BITS = 16
DECISION_WORDS = 32
DECISION_BITS = WORD_BITS * DECISION_WORDS
RANDOM_DECISIONS = 128
RANDOM_SEED = 20261
SAMPLES_PER_BIT = 8


def square_law(vin_v, iout_a):
    """Least-squares fit iout = a + b*vin + k*vin^2.

    The fit error is the largest deviation of the measured current with the
    constant and linear terms removed from k*vin^2, in dB, over the upper
    90 % of the input range.
    """
    vin = np.asarray(vin_v, dtype=float)
    iout = np.asarray(iout_a, dtype=float)
    basis = np.stack([np.ones_like(vin), vin, vin ** 2], axis=1)
    (offset, linear, coefficient), *_ = np.linalg.lstsq(basis, iout, rcond=None)
    if not coefficient > 0:
        raise ValueError("detector current does not rise with the square of its input")

    span = np.abs(vin).max()
    upper = np.abs(vin) > 0.1 * span
    fitted = coefficient * vin[upper] ** 2
    measured = iout[upper] - offset - linear * vin[upper]
    ratio = np.clip(measured / fitted, 1e-6, None)
    return {
        "coefficient_a_per_v2": float(coefficient),
        "offset_a": float(offset),
        "linear_a_per_v": float(linear),
        "error_db": float(np.abs(10 * np.log10(ratio)).max()),
        "range_v": float(span),
    }


def sinc2_gain(pole_lp=0.2, pole_band=0.5, points=400001, top=400.0):
    """Low-pass gain that balances equations 1 and 2 over a band path.

    Gigabit Receiver over 1-mm SI-POF for Home Area Networks, Section II,
    equations 1 and 2, with P_TOT taken through a first-order band path at
    pole_band instead of unlimited. Frequencies are in units of the bit rate.
    """
    x = np.linspace(0.0, top, points)
    sinc2 = np.sinc(x) ** 2
    band = np.trapezoid(sinc2 / (1 + (x / pole_band) ** 2), x)
    low = np.trapezoid(sinc2 / (1 + (x / pole_lp) ** 2), x)
    return math.sqrt(band / low)


def gaussian_up(mean, sigma, offset):
    """P(decision + noise > offset) for a Gaussian decision statistic."""
    if sigma <= 0:
        return 1.0 if mean > offset else 0.0
    return 0.5 * math.erfc(-(mean - offset) / (sigma * math.sqrt(2)))


class Balance:
    """Chopped detector difference at the postamp output against code."""

    def __init__(self, chain, measurements, bit_rate):
        self.chain = chain
        self.bit_rate = bit_rate
        # Both paths are taken at the detector inputs, behind the comparator's swap switches
        self.filter_lp = measurements.filter_lp
        self.filter_band = measurements.filter_band
        self.detector = square_law(measurements.detector_vin, measurements.detector_iout)
        scalars = measurements.scalars
        self.comparator_offset_v = float(scalars["comparator_offset_v"])
        self.plate_f = float(scalars["plate_capacitance_f"])
        self.plate_mismatch_a = float(scalars["plate_mismatch_a"])
        rng = np.random.default_rng(RANDOM_SEED)
        self.random_bits = rng.integers(0, 2, DECISION_BITS * RANDOM_DECISIONS)
        self.prbs_bits = prbs7(127)

    def volts_per_v2(self):
        """Plate voltage per V^2 of power difference over one word."""
        word = WORD_BITS / self.bit_rate
        return self.detector["coefficient_a_per_v2"] * word / self.plate_f

    def mismatch_v(self):
        """Plate voltage per word from the plates' standing current difference, det_swap low."""
        return self.plate_mismatch_a * WORD_BITS / self.bit_rate / self.plate_f

    def lowpass_gain(self, gain, freq_hz=50e6):
        """Low-pass path gain over band path gain, above the AC coupling and below both poles."""
        freq = np.array([freq_hz])
        return float(abs(self.filter_lp[gain](freq)[0]) / abs(self.filter_band[gain](freq)[0]))

    def path_powers(self, bits, response, length_m, gain):
        """Per-bit mean square at the low-pass and band outputs, V^2.

        The input DAC holds the postamp output at the mid level, so the
        levels are taken about it.
        """
        low, high = channel.levels(length_m)
        half = 0.5 * (high - low)
        lp = periodic_waveform(bits, self.bit_rate, SAMPLES_PER_BIT,
                               lambda f: response(f) * self.filter_lp[gain](f), -half, half)
        band = periodic_waveform(bits, self.bit_rate, SAMPLES_PER_BIT,
                                 lambda f: response(f) * self.filter_band[gain](f), -half, half)
        shape = (len(bits), SAMPLES_PER_BIT)
        return (lp ** 2).reshape(shape).mean(axis=1), (band ** 2).reshape(shape).mean(axis=1)

    def spectrum_ratio(self, response, gain, points=20001, top=8.0):
        """P_LPF / P_band of random NRZ from its continuous spectrum.

        The data line at DC is left out, because both paths are AC-coupled.
        """
        freq = np.linspace(1.0 / points, top, points) * self.bit_rate
        shape = np.sinc(freq / self.bit_rate) ** 2 * np.abs(response(freq)) ** 2
        lp = np.trapezoid(shape * np.abs(self.filter_lp[gain](freq)) ** 2, freq)
        band = np.trapezoid(shape * np.abs(self.filter_band[gain](freq)) ** 2, freq)
        return float(lp / band)

    def evaluate(self, length_m, code, gain):
        response = self.chain.response(length_m, code, gain)
        scale = self.volts_per_v2()
        offset = self.comparator_offset_v

        # Drift per word over PRBS7
        lp, band = self.path_powers(self.prbs_bits, response, length_m, gain)
        drift_prbs = float(np.mean(lp - band)) * scale

        # Drift per word and per decision over random data
        lp_random, band_random = self.path_powers(self.random_bits, response, length_m, gain)
        difference = lp_random - band_random
        words = difference.reshape(-1, WORD_BITS).mean(axis=1) * scale
        decisions = words.reshape(RANDOM_DECISIONS, DECISION_WORDS).sum(axis=1)
        mean = float(decisions.mean())
        sigma = float(decisions.std(ddof=1))

        return {
            "code": code,
            "p_lpf_prbs7_v2": float(lp.mean()),
            "p_band_prbs7_v2": float(band.mean()),
            "ratio_prbs7": float(lp.mean() / band.mean()),
            "ratio_random": self.spectrum_ratio(response, gain),
            "p_lpf_random_v2": float(lp_random.mean()),
            "p_band_random_v2": float(band_random.mean()),
            "drift_prbs7_v": drift_prbs,
            "drift_random_v": float(words.mean()),
            "drift_sigma_v": float(words.std(ddof=1)),
            "decision_random_v": mean,
            "sigma_random_v": sigma,
            "up_prbs7": 1.0 if DECISION_WORDS * drift_prbs > offset else 0.0,
            "up_random": gaussian_up(mean, sigma, offset),
            "up_random_counted": float(np.mean(decisions > offset)),
        }


def balance_code(up_probabilities):
    """Code where the decisions turn from up to down, and whether it is an end stop.

    The code settles between the last code that steps up more often than
    down and the next one, so the balance is the first code whose up
    probability is below one half.
    """
    up = np.asarray(up_probabilities, dtype=float)
    below = np.nonzero(up < 0.5)[0]
    if below.size == 0:
        return len(up) - 1, True
    if below[0] == 0:
        return 0, True
    return int(below[0]), False


def sign_changes(up_probabilities):
    signs = np.asarray(up_probabilities) >= 0.5
    return int(np.count_nonzero(signs[1:] != signs[:-1]))
