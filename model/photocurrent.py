"""Photocurrent of a bit pattern through the channel."""

import math
import pathlib

import numpy as np

from . import channel

GUARD_BITS = 16


def periodic_waveform(bits, bit_rate, samples_per_bit, response, low=0.0, high=1.0):
    """One period of an NRZ pattern through a linear response.

    Bit i occupies [i/bit_rate, (i+1)/bit_rate) before the response, and
    sample m is taken at m/(bit_rate*samples_per_bit). The pattern repeats
    with the length of the bit list. The NRZ spectrum is built from its
    Fourier series, so the sampled waveform has no aliasing of the edges.
    """
    bits = np.asarray(bits, dtype=float)
    count = bits.size
    if count == 0:
        raise ValueError("empty bit pattern")
    samples_per_bit = int(samples_per_bit)
    total = count * samples_per_bit
    harmonic = np.arange(total // 2 + 1)

    # Build the NRZ Fourier series
    pattern = np.fft.fft(bits)[harmonic % count] / count
    shape = np.sinc(harmonic / count) * np.exp(-1j * np.pi * harmonic / count)
    series = (high - low) * pattern * shape
    series[0] += low

    # Apply the response at the harmonics
    freq = harmonic * bit_rate / count
    spectrum = series * np.asarray(response(freq), dtype=complex)
    if total % 2 == 0:
        spectrum[-1] = spectrum[-1].real
    return np.fft.irfft(spectrum * total, n=total)


def waveform(bits, length_m, bit_rate, samples_per_bit=32):
    """Periodic photocurrent of the pattern in amperes, and its sample times."""
    low, high = channel.levels(length_m)
    current = periodic_waveform(bits, bit_rate, samples_per_bit,
                                lambda freq: channel.transfer(freq, length_m), low, high)
    time = np.arange(current.size) / (bit_rate * samples_per_bit)
    return time, current


def write_pwl(path, bits, length_m, bit_rate, start_s, step_s, element=None):
    """Write the photocurrent of a bit list as ngspice PWL points.

    The first bit of the list starts at start_s. The pattern is framed by
    GUARD_BITS zeros on each side and that frame is taken as one period, so
    the current sits at the low level before the pattern and returns to it
    afterwards, and the first bits see the ISI of a run of zeros. Time before
    the frame holds the low level. With start_s shorter than the guard, the
    front guard is cut at t = 0, and below about two bits the first rising
    edge is cut as well.

    Without element the file holds one "time current" pair a line, as the
    XSPICE filesource model reads it. With element (for example
    "iphoto 0 pd") it is a PWL source for .include.
    """
    if start_s < 0 or step_s <= 0:
        raise ValueError("start_s must be >= 0 and step_s > 0")
    bits = [int(bit) for bit in bits]
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be a non-empty list of 0 and 1")
    unit = 1.0 / bit_rate
    low, _ = channel.levels(length_m)

    # Frame the pattern with guard zeros
    front = min(GUARD_BITS, int(math.floor(start_s / unit + 1e-9)))
    frame = [0] * front + bits + [0] * GUARD_BITS
    origin = start_s - front * unit

    # Sample on a grid that holds the step
    ratio = unit / step_s
    samples_per_bit = int(round(ratio))
    exact = samples_per_bit >= 1 and abs(ratio - samples_per_bit) < 1e-6 * ratio
    if not exact:
        samples_per_bit = 4 * int(math.ceil(ratio))
    _, current = waveform(frame, length_m, bit_rate, samples_per_bit)
    grid = origin + np.arange(current.size) * unit / samples_per_bit
    span = len(frame) * unit
    if exact:
        time, value = grid, current
    else:
        time = origin + np.arange(int(math.floor(span / step_s + 1e-9))) * step_s
        value = np.interp(time, grid, current)

    # Hold the low level from t = 0
    points = []
    if origin > 0:
        points.append((0.0, low))
    points += list(zip(time.tolist(), value.tolist()))

    path = pathlib.Path(path)
    with path.open("w") as handle:
        if element:
            handle.write(f"{element} pwl(\n")
        prefix = "+ " if element else ""
        for moment, amps in points:
            handle.write(f"{prefix}{moment:.9e} {amps:.6e}\n")
        if element:
            handle.write("+ )\n")
    return path
