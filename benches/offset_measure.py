"""Offset after the DC calibration"""

import math
import pathlib

CODES = 256
WINDOW_BITS = 256
ONES_HIGH = 192
ONES_LOW = 64
PATTERN_BITS = 127


class MeasureError(ValueError):
    pass


def read_levels(path):
    """Settings and PRBS7 levels per length from the generated table, in volts."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    settings, levels = {}, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        try:
            if fields[0] == "setting" and len(fields) == 6:
                length = int(fields[1])
                if length in settings:
                    raise MeasureError(f"{path}:{number}: repeated setting for {length} m")
                gain = float(fields[5])
                if not gain > 0:
                    raise MeasureError(f"{path}:{number}: the DC gain must be positive")
                settings[length] = {"code": int(fields[2]), "gain": int(fields[3]),
                                    "average_a": float(fields[4]) * 1e-6, "dc_gain": gain}
            elif fields[0] == "level" and len(fields) == 5:
                length, index, bit = int(fields[1]), int(fields[2]), int(fields[3])
                value = float(fields[4]) * 1e-3
                if bit not in (0, 1) or not 0 <= index < PATTERN_BITS or not math.isfinite(value):
                    raise MeasureError(f"{path}:{number}: level out of range")
                row = levels.setdefault(length, {})
                if index in row:
                    raise MeasureError(f"{path}:{number}: repeated level {length} {index}")
                row[index] = value
            else:
                raise MeasureError(f"{path}:{number}: unknown record {line.strip()!r}")
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None

    # Check that every length is whole
    if not settings:
        raise MeasureError(f"{path}: no settings")
    for length in settings:
        row = levels.get(length, {})
        if len(row) != PATTERN_BITS:
            raise MeasureError(f"{path}: {len(row)} levels for {length} m, expected {PATTERN_BITS}")
    if set(levels) != set(settings):
        raise MeasureError(f"{path}: levels and settings name different lengths")
    return settings, {length: [row[index] for index in range(PATTERN_BITS)]
                      for length, row in levels.items()}


def window(levels):
    """The 256 bits that the logic counts, from the pattern's first bit on."""
    if not levels:
        raise MeasureError("no levels")
    return [levels[index % len(levels)] for index in range(WINDOW_BITS)]


def ones(bits, shift):
    """Ones that the slicer decides when its input is each level plus the shift."""
    return sum(1 for value in bits if value + shift > 0)


def search(counts, threshold):
    """Largest code whose count reaches the threshold, by the logic's successive approximation."""
    result = 0
    for bit in range(7, -1, -1):
        trial = result | (1 << bit)
        if count_at(counts, trial) >= threshold:
            result = trial
    return result


def count_at(counts, code):
    if code not in counts:
        raise MeasureError(f"code {code} was not probed")
    return counts[code]


def crossing(counts, threshold):
    """Crossing in eighths of a code, X = 8 c + F, interpolated between c and c + 1."""
    code = search(counts, threshold)
    if code == CODES - 1:
        return 8 * code, code, 0
    above = count_at(counts, code) - threshold
    drop = count_at(counts, code) - count_at(counts, code + 1)
    if counts[code + 1] >= threshold or drop <= 0:
        # a count that does not fall past the found code puts the crossing at its far end
        eighths = 8
    else:
        eighths = (16 * above + drop) // (2 * drop)
    eighths = max(0, min(8, eighths))
    return 8 * code + eighths, code, eighths


def calibrate(counts):
    """DAC code that the logic sets from the two crossings, or MeasureError if it fails."""
    for threshold in (ONES_HIGH, ONES_LOW):
        if not (count_at(counts, 0) >= threshold and count_at(counts, CODES - 1) < threshold):
            raise MeasureError(f"the ones count does not cross {threshold} within the DAC range "
                               f"({counts[0]} at code 0, {counts[CODES - 1]} at code {CODES - 1})")
    high, code_high, eighths_high = crossing(counts, ONES_HIGH)
    low, code_low, eighths_low = crossing(counts, ONES_LOW)
    return {"code": (high + low + 8) // 16, "x_high": high, "x_low": low,
            "search_high": code_high, "search_low": code_low}


def exact_centre(bits):
    """Shift at the midpoint of the two crossings of an unquantised calibration."""
    return -0.5 * sum(drops(bits))


def drops(bits):
    """Level of the T-th highest bit for the high and the low threshold.

    The count reaches T while that bit stays above the slicer, so the crossing
    of T sits where the shift equals minus this level.
    """
    ordered = sorted(bits, reverse=True)
    return ordered[ONES_HIGH - 1], ordered[ONES_LOW - 1]


def read_sweep(path):
    """Scale and slicer input from a two-column wrdata file, in sweep order."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    scale, values = [], []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected two columns")
        try:
            point, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if not (math.isfinite(point) and math.isfinite(value)):
            raise MeasureError(f"{path}:{number}: not a finite number")
        if scale and point <= scale[-1]:
            raise MeasureError(f"{path}:{number}: the sweep does not rise")
        scale.append(point)
        values.append(value)
    if len(values) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    return scale, values


def read_probes(log):
    """Slicer input at each probed code from the deck's 'probe <code> <volts>' lines."""
    probes = {}
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != "probe":
            continue
        if len(fields) != 3:
            raise MeasureError(f"garbled probe line {line.strip()!r}")
        try:
            code, value = float(fields[1]), float(fields[2])
        except ValueError:
            raise MeasureError(f"garbled probe line {line.strip()!r}") from None
        index = int(round(code))
        if abs(code - index) > 1e-6 or not 0 <= index < CODES or not math.isfinite(value):
            raise MeasureError(f"probe out of range in {line.strip()!r}")
        if index in probes and abs(probes[index] - value) > 1e-6:
            raise MeasureError(f"code {index} probed twice with different inputs")
        probes[index] = value
    if not probes:
        raise MeasureError("no probe lines")
    return probes


class Photocurrent:
    """Photocurrent for a slicer input, from a sweep of the photocurrent at one DAC code."""

    def __init__(self, currents, values):
        if len(currents) != len(values) or len(values) < 2:
            raise MeasureError("the photocurrent sweep needs matching points")
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise MeasureError("the slicer input does not rise with the photocurrent")
        self.currents, self.values = currents, values

    def __call__(self, value):
        """Linear between sweep points, and held a whole sweep beyond either end."""
        currents, values = self.currents, self.values
        span = currents[-1] - currents[0]
        if value <= values[0]:
            return currents[0] - span
        if value >= values[-1]:
            return currents[-1] + span
        high = next(index for index, point in enumerate(values) if point >= value)
        low = high - 1
        part = (value - values[low]) / (values[high] - values[low])
        return currents[low] + part * (currents[high] - currents[low])

    def at(self, current):
        """Slicer input at a photocurrent inside the sweep."""
        currents, values = self.currents, self.values
        if not currents[0] <= current <= currents[-1]:
            raise MeasureError(f"{current} A lies outside the photocurrent sweep")
        high = max(1, next(index for index, point in enumerate(currents) if point >= current))
        part = (current - currents[high - 1]) / (currents[high] - currents[high - 1])
        return values[high - 1] + part * (values[high] - values[high - 1])

    def slope(self, value):
        """Slicer volts per ampere around the given slicer input."""
        values = self.values
        high = next((index for index, point in enumerate(values) if point >= value), len(values) - 1)
        high = max(1, high)
        return (values[high] - values[high - 1]) / (self.currents[high] - self.currents[high - 1])


def residual(probes, photocurrent, threshold_a, levels_a):
    """Offset at the slicer input after the calibration, against the exact centre.

    probes[c] is the slicer input at the average photocurrent with DAC code c,
    photocurrent maps a slicer input to the photocurrent that gives it at one
    code, threshold_a is the photocurrent at the slicer's own threshold there,
    and levels_a are the pattern's levels at the photodiode less their mean.
    Each bit and the DAC add their currents at pd, so the search runs in
    photocurrent and the chain's compression over the DAC range does not bend it.
    """
    bits = window(levels_a)
    shifts = {code: photocurrent(value) - threshold_a for code, value in probes.items()}
    counts = {code: ones(bits, shift) for code, shift in shifts.items()}
    result = calibrate(counts)
    centre = exact_centre(bits)
    code = result["code"]
    if code not in shifts:
        raise MeasureError(f"the calibrated code {code} was not probed")
    gain = photocurrent.slope(photocurrent.at(threshold_a))
    neighbour = code + 1 if code + 1 in shifts else code - 1
    if neighbour not in shifts:
        raise MeasureError(f"no probe next to code {code}")
    step = abs(shifts[code] - shifts[neighbour])
    result.update({"residual_v": (shifts[code] - centre) * gain, "centre_a": centre,
                   "step_v": step * gain, "gain_v_per_a": gain, "counts": counts})
    return result
