"""Receive chain from photodiode to slicer."""

import numpy as np

from . import channel
from .photocurrent import periodic_waveform


class Chain:
    """Channel x frontend x CTLE(code) x postamp(gain), volts at the slicer per ampere."""

    def __init__(self, measurements):
        self.measurements = measurements

    def electrical(self, code, gain):
        blocks = self.measurements
        frontend, ctle, postamp = blocks.frontend, blocks.ctle[code], blocks.postamp[gain]
        return lambda freq: frontend(freq) * ctle(freq) * postamp(freq)

    def response(self, length_m, code, gain):
        electrical = self.electrical(code, gain)
        return lambda freq: channel.transfer(freq, length_m) * electrical(freq)

    def dc_gain(self, code, gain):
        """Photocurrent to slicer input at DC, V/A (positive by the sign convention)."""
        return float(self.electrical(code, gain)(np.array([0.0]))[0].real)

    def pulse(self, length_m, code, gain, bit_rate, samples_per_bit, window_bits=127):
        """Slicer response to one bit of (high - low) photocurrent starting at t = 0."""
        low, high = channel.levels(length_m)
        bits = [1] + [0] * (window_bits - 1)
        return periodic_waveform(bits, bit_rate, samples_per_bit,
                                 self.response(length_m, code, gain), 0.0, high - low)

    def pattern(self, bits, length_m, code, gain, bit_rate, samples_per_bit, threshold_a=None):
        """Periodic slicer input of a pattern, with threshold_a removed at the photodiode.

        The default threshold is the mid level, which stands for the input
        DAC's current.
        """
        low, high = channel.levels(length_m)
        if threshold_a is None:
            threshold_a = 0.5 * (low + high)
        return periodic_waveform(bits, bit_rate, samples_per_bit,
                                 self.response(length_m, code, gain),
                                 low - threshold_a, high - threshold_a)
