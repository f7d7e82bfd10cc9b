"""Pattern and peak-distortion eyes."""

import numpy as np


def sample_rows(waveform, bit_count, samples_per_bit):
    """The waveform as one row a bit: rows[i, r] is sample r after the edge of bit i."""
    waveform = np.asarray(waveform, dtype=float)
    total = bit_count * samples_per_bit
    if waveform.size != total:
        raise ValueError(f"waveform has {waveform.size} samples, expected {total}")
    return waveform.reshape(bit_count, samples_per_bit)


def plateau_centre(values, tolerance=1e-12):
    """Index of the largest value, taken at the middle of a flat top."""
    values = np.asarray(values, dtype=float)
    best = int(np.argmax(values))
    limit = values[best] - tolerance * max(1.0, abs(values[best]))
    size = values.size
    left = best
    for _ in range(size - 1):
        if values[(left - 1) % size] < limit:
            break
        left -= 1
    right = best
    for _ in range(size - 1):
        if values[(right + 1) % size] < limit:
            break
        right += 1
    return ((left + right) // 2) % size


def pattern_eye(waveform, bits, samples_per_bit):
    """Eye of a periodic waveform over the whole pattern at every delay.

    The height at delay m is the lowest one minus the highest zero, where
    bit i is sampled m samples after its own edge. The centre is the delay
    of the largest height. The width is the run of delays around the centre
    where every one stays above, and every zero below, the mid level of the
    centre.
    """
    bits = np.asarray(bits, dtype=int)
    ones = bits == 1
    if ones.all() or not ones.any():
        raise ValueError("pattern needs both ones and zeros")
    # Delay m = q * S + r samples bit i at row i + q, column r
    rows = sample_rows(waveform, bits.size, samples_per_bit)
    lowest_one = np.empty(rows.size)
    highest_zero = np.empty(rows.size)
    for shift in range(bits.size):
        rolled = np.roll(rows, -shift, axis=0)
        window = slice(shift * samples_per_bit, (shift + 1) * samples_per_bit)
        lowest_one[window] = rolled[ones].min(axis=0)
        highest_zero[window] = rolled[~ones].max(axis=0)
    height = lowest_one - highest_zero

    # Find the centre and the mid level
    centre = plateau_centre(height)
    level = 0.5 * (lowest_one[centre] + highest_zero[centre])
    is_open = (lowest_one > level) & (highest_zero < level)

    # Walk out to the edges at the mid level
    total = height.size
    left = right = 0
    if is_open[centre]:
        for _ in range(total):
            if not is_open[(centre - left - 1) % total]:
                break
            left += 1
        for _ in range(total):
            if not is_open[(centre + right + 1) % total]:
                break
            right += 1
        width = left + right + 1
    else:
        width = 0
    return {
        "height": float(height[centre]),
        "centre_index": int(centre),
        "level": float(level),
        "width_samples": int(width),
        "heights": height,
        "levels": np.roll(rows, -(centre // samples_per_bit), axis=0)[:, centre % samples_per_bit],
    }


def cursors_at(pulse, samples_per_bit, centre_index, first=-2, last=6):
    """Pulse samples at the centre delay plus k bits, k = first .. last."""
    pulse = np.asarray(pulse, dtype=float)
    ks = np.arange(first, last + 1)
    return pulse[(centre_index + ks * samples_per_bit) % pulse.size]


def pda_eye(cursors, main):
    """Worst-case eye of 0/1 data from pulse cursors, main cursor at index main.

    A one sits lowest when every negative cursor's bit is one, and a zero
    highest when every positive cursor's bit is one, so the height is the
    main cursor minus the sum of every other cursor's magnitude.
    """
    cursors = np.asarray(cursors, dtype=float)
    others = np.delete(cursors, main)
    return float(cursors[main] - np.abs(others).sum())


def pda_from_pulse(pulse, samples_per_bit, centre_index):
    """Peak-distortion eye over the whole window of a periodic pulse."""
    pulse = np.asarray(pulse, dtype=float)
    bits = pulse.size // samples_per_bit
    half = bits // 2
    cursors = cursors_at(pulse, samples_per_bit, centre_index, -half, bits - half - 1)
    return pda_eye(cursors, half)


def best_index(values):
    """Index of the largest value; a tie goes to the lowest index."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("values must be finite and non-empty")
    return int(np.argmax(values))


# Eye heights on a 1/512 UI phase grid lie within 0.1 mV of a 1/1024 UI grid on
# the measured chains (0.10 mV at ss and 50 m), so two codes closer than this are
# not told apart.
EYE_RESOLUTION_V = 1e-4


def optimum_code(heights, resolution=EYE_RESOLUTION_V):
    """Code of the largest eye height.

    Codes within the model's eye resolution of the largest height are tied,
    and the lower middle one of them is taken.
    """
    heights = np.asarray(heights, dtype=float)
    best = heights[best_index(heights)]
    tied = np.nonzero(heights >= best - resolution)[0]
    return int(tied[(tied.size - 1) // 2])
