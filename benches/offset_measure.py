"""Offset after the DC calibration"""

import math
import pathlib

CODES = 256
PATTERN_BITS = 127

# Probe windows of dc_calibration
WORD_BITS = 16
SETTLE_WORDS = 6
COUNT_WORDS = 16
PROBE_BITS = WORD_BITS * (SETTLE_WORDS + COUNT_WORDS)
WINDOW_BITS = WORD_BITS * COUNT_WORDS
ONES_HIGH = WINDOW_BITS * 3 // 4
ONES_LOW = WINDOW_BITS // 4
SEARCH_STEPS = 8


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


def window(levels, phase, probe):
    """Bits that the logic counts in one probe, for a calibration that starts on bit phase."""
    if len(levels) != PATTERN_BITS:
        raise MeasureError(f"{len(levels)} levels, expected {PATTERN_BITS}")
    start = phase + probe * PROBE_BITS + SETTLE_WORDS * WORD_BITS
    return [levels[(start + index) % PATTERN_BITS] for index in range(WINDOW_BITS)]


def ones(bits, shift):
    """Ones that the slicer decides when its input is each level plus the shift."""
    return sum(1 for value in bits if value + shift > 0)


class Unprobed(MeasureError):
    def __init__(self, code):
        super().__init__(f"code {code} was not probed")
        self.code = code


def calibrate(count):
    """DAC code that dc_calibration sets, with count(code, probe) the ones of that probe.

    Probe 0 is code 0, probe 1 code 255, and probes 2 to 17 are the two searches. Each
    search keeps the counts of its own probes, as the logic's registers do, and the
    refused count carries from the high search into the low one.
    """
    bottom = count(0, 0)
    top = count(CODES - 1, 1)
    for threshold in (ONES_HIGH, ONES_LOW):
        if not (bottom >= threshold and top < threshold):
            raise MeasureError(f"the ones count does not cross {threshold} within the DAC range "
                               f"({bottom} at code 0, {top} at code {CODES - 1})")

    # Search each level and grade its crossing in eighths
    probe, refused = 2, 0
    found = {}
    for threshold in (ONES_HIGH, ONES_LOW):
        result, kept = 0, bottom
        for bit in range(SEARCH_STEPS - 1, -1, -1):
            trial = result | (1 << bit)
            value = count(trial, probe)
            probe += 1
            if value >= threshold:
                result, kept = trial, value
            else:
                refused = value
        graded = result != CODES - 1 and kept >= threshold and refused < threshold
        eighths = 0
        if graded:
            step = kept - refused
            eighths = sum(1 for j in range(1, 9) if (2 * j - 1) * step <= 16 * (kept - threshold))
        found[threshold] = (8 * result + eighths, result, eighths)

    high, low = found[ONES_HIGH], found[ONES_LOW]
    return {"code": (high[0] + low[0] + 8) >> 4, "x_high": high[0], "x_low": low[0],
            "search_high": high[1], "search_low": low[1]}


def exact_centre(levels):
    """Shift halfway between the 75 % and 25 % ones densities of one pattern period."""
    high, low = drops(levels)
    return -0.5 * (high + low)


def drops(levels):
    """Levels at which one period's ones density falls to 75 % and to 25 %.

    The density reaches a fraction while the level of that rank stays above the
    slicer, so its crossing sits where the shift equals minus this level.
    """
    ordered = sorted(levels, reverse=True)
    count = len(ordered)
    if count < 4:
        raise MeasureError("too few levels")
    return ordered[math.ceil(0.75 * count) - 1], ordered[math.ceil(0.25 * count) - 1]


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


def counter(shifts, levels, phase):
    """count(code, probe) for the logic's windows at one phase."""
    def count(code, probe):
        if code not in shifts:
            raise Unprobed(code)
        return ones(window(levels, phase, probe), shifts[code])
    return count


def codes_visited(shifts, levels):
    """Every code that the calibration probes or settles on at any phase of the pattern."""
    visited = set()
    for phase in range(PATTERN_BITS):
        base = counter(shifts, levels, phase)

        def count(code, probe):
            visited.add(code)
            return base(code, probe)
        code = calibrate(count)["code"]
        visited.update({code, min(CODES - 1, code + 1), max(0, code - 1)})
    return visited


def residuals(probes, photocurrent, threshold_a, levels_a):
    """Offset at the slicer input after the calibration at every phase, against the exact centre.

    probes[c] is the slicer input at the average photocurrent with DAC code c,
    photocurrent maps a slicer input to the photocurrent that gives it at one
    code, threshold_a is the photocurrent at the slicer's own threshold there,
    and levels_a are the pattern's levels at the photodiode less their mean.
    Each bit and the DAC add their currents at pd, so the search runs in
    photocurrent and the chain's compression over the DAC range does not bend it.
    """
    shifts = {code: photocurrent(value) - threshold_a for code, value in probes.items()}
    centre = exact_centre(levels_a)
    gain = photocurrent.slope(photocurrent.at(threshold_a))
    results = []
    for phase in range(PATTERN_BITS):
        result = calibrate(counter(shifts, levels_a, phase))
        code = result["code"]
        if code not in shifts:
            raise Unprobed(code)
        neighbour = code + 1 if code + 1 in shifts else code - 1
        if neighbour not in shifts:
            raise MeasureError(f"no probe next to code {code}")
        step = abs(shifts[code] - shifts[neighbour])
        result.update({"phase": phase, "residual_v": (shifts[code] - centre) * gain, "centre_a": centre,
                       "step_v": step * gain, "gain_v_per_a": gain})
        results.append(result)
    return results


def worst_phase(results):
    """The phase whose residual has the largest magnitude, the first of equals."""
    if not results:
        raise MeasureError("no phases")
    return max(results, key=lambda result: abs(result["residual_v"]))
