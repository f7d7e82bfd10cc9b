#!/usr/bin/env python3
"""CITRAL supply ripple measurement"""

import math
import os
import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane_measure  # noqa: E402

LOW_HZ = 10e6
HIGH_HZ = 1.25e9
SETTLE_S = 30e-9
STEPS = ("20ps", "5ps")
# the board source holds a single tone, so anything else in its waveform means a wrong frequency
TONE_PURITY = 0.02


def worst_gain(frequency, gain, low=LOW_HZ, high=HIGH_HZ):
    """Largest gain inside the band and its frequency, from a sweep that covers the band."""
    frequency = numpy.asarray(frequency, dtype=float)
    gain = numpy.asarray(gain, dtype=float)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 2:
        raise ValueError("sweep: frequency and gain must be 1-D arrays of one length")
    if not (numpy.all(numpy.isfinite(frequency)) and numpy.all(numpy.isfinite(gain))):
        raise ValueError("sweep holds a non-finite value")
    if frequency[0] > low or frequency[-1] < high:
        raise ValueError(f"sweep from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz "
                         f"does not cover {low:.4g} to {high:.4g} Hz")
    inside = (frequency >= low) & (frequency <= high)
    index = numpy.flatnonzero(inside)[numpy.argmax(gain[inside])]
    return float(gain[index]), float(frequency[index])


def tone_amplitude(time, signal, frequency, start, stop):
    """Amplitude of the tone at frequency over whole periods from start to stop."""
    time, signal = lane_measure._waveform(time, signal)
    if frequency <= 0:
        raise ValueError("tone frequency must be positive")
    if start < time[0] or stop > time[-1] or stop - start < 1 / frequency * (1 - 1e-9):
        raise ValueError("tone window lies outside the waveform or holds less than a period")

    # Resample evenly, 64 points a period, and project on sine and cosine
    periods = round((stop - start) * frequency)
    count = 64 * periods
    grid = start + (numpy.arange(count) + 0.5) * (stop - start) / count
    values = numpy.interp(grid, time, signal)
    phase = 2 * math.pi * frequency * (grid - start)
    in_phase = 2 * numpy.mean(values * numpy.sin(phase))
    quadrature = 2 * numpy.mean(values * numpy.cos(phase))
    return math.hypot(in_phase, quadrature), values


def tone_gain(vectors, frequency, settle=SETTLE_S):
    """Output over input amplitude at the tone, over the whole periods after settle."""
    for name in ("time", "ripple_in", "ripple_out"):
        if name not in vectors:
            raise ValueError(f"transient holds no vector {name}")
    time = vectors["time"]
    periods = math.floor((time[-1] - settle) * frequency * (1 + 1e-9))
    if periods < 1:
        raise ValueError("transient ends before one whole period after settling")
    stop = time[-1]
    start = stop - periods / frequency

    # Check that the board source carries the tone itself
    amplitude_in, values_in = tone_amplitude(time, vectors["ripple_in"], frequency, start, stop)
    if amplitude_in <= 0:
        raise ValueError("no ripple at the board source")
    spread = numpy.std(values_in) * math.sqrt(2)
    if abs(spread - amplitude_in) > TONE_PURITY * amplitude_in:
        raise ValueError(f"board ripple is not a tone at {frequency:.6g} Hz "
                         f"({spread:.4g} V against {amplitude_in:.4g} V)")

    amplitude_out, _ = tone_amplitude(time, vectors["ripple_out"], frequency, start, stop)
    return amplitude_out / amplitude_in


def error_pct(reference, value):
    if reference <= 0:
        raise ValueError("reference gain must be positive")
    return abs(value - reference) / reference * 100


def figures(folder):
    """Figures of one run of the supply deck from the files that it wrote."""
    folder = pathlib.Path(folder)
    sweep = lane_measure.read_vectors(folder / "supply_ac.txt")
    if "frequency" not in sweep or "ripple_gain" not in sweep:
        raise ValueError("supply_ac.txt holds no frequency and ripple_gain")
    gain, frequency = worst_gain(sweep["frequency"], sweep["ripple_gain"])
    result = {"ripple_gain_vv": gain, "ripple_freq_mhz": frequency / 1e6}

    # Compare each time step's transient with the sweep
    tones = {}
    for step in STEPS:
        vectors = lane_measure.read_vectors(folder / f"supply_tran_{step}.txt")
        tones[step] = tone_gain(vectors, frequency)
        result[f"tran_gain_{step}_vv"] = tones[step]
    result["tran_error_pct"] = max(error_pct(gain, tone) for tone in tones.values())
    result["tran_step_change_pct"] = error_pct(tones[STEPS[1]], tones[STEPS[0]])
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"[supply] reading the sweep and the transients in {folder}", flush=True)
    try:
        values = figures(folder)
    except ValueError as error:
        print(f"[supply] failed: {error}", file=sys.stderr, flush=True)
        return 1
    print(lane_measure.text_figures(values), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
