"""Fibre with source."""

import math

import numpy as np

REFERENCE_HZ = 625e6
SOURCE_LOSS_DB = 1.0
FIBRE_DB_PER_M = 0.1

RESPONSIVITY_A_PER_W = 0.44
OPTICAL_DB_PER_M = 0.17
EXTINCTION_DB = 6.0

# Photocurrent levels at the photodiode (low, high), amperes
LEVELS_A = {10.0: (80e-6, 320e-6), 50.0: (16.7e-6, 66.7e-6)}

# Source pole placed so that it alone loses SOURCE_LOSS_DB at REFERENCE_HZ
SOURCE_POLE_HZ = REFERENCE_HZ / math.sqrt(10 ** (SOURCE_LOSS_DB / 10) - 1)


def source_response(freq_hz):
    freq = np.asarray(freq_hz, dtype=float)
    return 1.0 / (1.0 + 1j * freq / SOURCE_POLE_HZ)


def fibre_response(freq_hz, length_m):
    """Zero-phase Gaussian, loss in dB proportional to length and f^2."""
    freq = np.asarray(freq_hz, dtype=float)
    loss = FIBRE_DB_PER_M * length_m * (freq / REFERENCE_HZ) ** 2
    return 10 ** (-loss / 20) + 0j


def transfer(freq_hz, length_m):
    """Photocurrent per unit modulated source current, unity at DC."""
    if length_m < 0:
        raise ValueError("fibre length must not be negative")
    return source_response(freq_hz) * fibre_response(freq_hz, length_m)


def loss_db(freq_hz, length_m):
    return -20 * np.log10(np.abs(transfer(freq_hz, length_m)))


def levels(length_m):
    """Zero and one photocurrents in amperes.

    The 10 m and 50 m levels are the project's stated figures. Other lengths
    scale the 50 m levels by the optical loss per metre.
    """
    key = float(length_m)
    if key in LEVELS_A:
        return LEVELS_A[key]
    scale = 10 ** (-OPTICAL_DB_PER_M * (key - 50.0) / 10)
    low, high = LEVELS_A[50.0]
    return low * scale, high * scale


def optical_power_dbm(length_m):
    """Average optical power at the photodiode, dBm."""
    low, high = levels(length_m)
    watts = 0.5 * (low + high) / RESPONSIVITY_A_PER_W
    return 10 * math.log10(watts / 1e-3)


def extinction_db(length_m):
    low, high = levels(length_m)
    return 10 * math.log10(high / low)
