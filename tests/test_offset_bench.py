"""Offset bench calibration rule and residual tests"""

import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import offset  # noqa: E402
import offset_measure as measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
STEP_A = 2e-6
GAIN = 3000.0


class Linear:
    """A chain whose slicer input is GAIN times the photocurrent."""

    def __init__(self):
        self.currents = [-1e-3, 1e-3]
        self.values = [GAIN * current for current in self.currents]

    def __call__(self, value):
        return value / GAIN

    def at(self, current):
        return GAIN * current

    def slope(self, value):
        return GAIN


def spread_levels():
    """Pattern levels of +-20 uA, each bit 0.1 uA from the next, mean zero."""
    values = [(index - 63) * 0.1e-6 for index in range(127)]
    return [value + (20e-6 if index % 2 else -20e-6) for index, value in enumerate(values)]


def probes_for(centre_code, extra=None):
    """Slicer input of every code for a DAC of STEP_A whose centre sits at centre_code."""
    extra = extra or {}
    return {code: GAIN * ((centre_code - code) * STEP_A + extra.get(code, 0.0)) for code in range(256)}


def test_eighths_round_half_up():
    print("checking the interpolation of one crossing")
    counts = {100: 200, 101: 180}
    assert measure.crossing({**{code: 256 for code in range(100)}, **counts,
                             **{code: 0 for code in range(102, 256)}}, 192) == (803, 100, 3)
    # (n(c) - T) / (n(c) - n(c+1)) = 5/16 is 2.5 eighths, which rounds up
    counts = {code: 256 for code in range(51)}
    counts.update({51: 197, 52: 181})
    counts.update({code: 0 for code in range(53, 256)})
    assert measure.crossing(counts, 192) == (8 * 51 + 3, 51, 3)
    # a count exactly on the threshold leaves no fraction
    counts[51] = 192
    assert measure.crossing(counts, 192) == (8 * 51, 51, 0)


def test_code_is_the_rounded_mean_of_the_crossings():
    print("checking the code set from two crossings")
    counts = {code: max(0, min(256, 256 - 4 * (code - 40))) for code in range(256)}
    result = measure.calibrate(counts)
    # 192 is crossed at 56 exactly and 64 at 88 exactly, so the centre is code 72
    assert (result["x_high"], result["x_low"], result["code"]) == (8 * 56, 8 * 88, 72)


def brute_centre(levels):
    """Midpoint of the shifts where the count of the 256-bit window falls below 192 and 64."""
    bits = [levels[index % len(levels)] for index in range(256)]
    crossings = []
    for threshold in (192, 64):
        shift = -50e-6
        while sum(1 for value in bits if value + shift > 0) < threshold:
            shift += 1e-9
        crossings.append(shift)
    return sum(crossings) / 2


def test_perfect_dac_leaves_under_half_a_step():
    levels = spread_levels()
    centre_shift = brute_centre(levels)
    for centre in (100.0, 100.3, 100.49, 100.7):
        result = measure.residual(probes_for(centre), Linear(), 0.0, levels)
        expected = round(centre - centre_shift / STEP_A)
        residual = ((centre - expected) * STEP_A - centre_shift) * GAIN
        print(f"centre {centre}: code {result['code']}, residual {result['residual_v'] * 1e3:+.3f} mV")
        assert result["code"] == expected
        assert result["residual_v"] == pytest.approx(residual, abs=0.01e-3)
        assert abs(result["residual_v"]) <= 0.55 * GAIN * STEP_A
        assert result["step_v"] == pytest.approx(GAIN * STEP_A)


def test_missed_step_shows_whole():
    # The codes from 101 on sink one step more, as a carry that misses by a whole step.
    print("checking a DAC that steps twice at code 101")
    extra = {code: -STEP_A for code in range(101, 256)}
    result = measure.residual(probes_for(100.9, extra), Linear(), 0.0, spread_levels())
    plain = measure.residual(probes_for(100.9), Linear(), 0.0, spread_levels())
    print(f"residual {result['residual_v'] * 1e3:+.3f} mV against {plain['residual_v'] * 1e3:+.3f} mV")
    assert abs(result["residual_v"] - plain["residual_v"]) == pytest.approx(GAIN * STEP_A, rel=0.05)


def test_slicer_threshold_moves_the_code_the_right_way():
    # A slicer that needs 3 steps more input decides one later, so the code falls by 3.
    levels = spread_levels()
    plain = measure.residual(probes_for(100.0), Linear(), 0.0, levels)
    moved = measure.residual(probes_for(100.0), Linear(), 3 * STEP_A, levels)
    print(f"codes {plain['code']} and {moved['code']}")
    assert moved["code"] == plain["code"] - 3
    assert moved["residual_v"] == pytest.approx(plain["residual_v"], abs=1e-6)


def test_residual_follows_the_gain():
    class Double(Linear):
        def slope(self, value):
            return 2 * GAIN
    levels = spread_levels()
    single = measure.residual(probes_for(100.3), Linear(), 0.0, levels)
    double = measure.residual(probes_for(100.3), Double(), 0.0, levels)
    assert double["residual_v"] == pytest.approx(2 * single["residual_v"])


def test_one_sided_range_fails():
    print("checking a DAC range that holds one crossing")
    with pytest.raises(measure.MeasureError, match="does not cross"):
        measure.residual(probes_for(250.0), Linear(), 0.0, spread_levels())


def test_unprobed_code_fails():
    probes = probes_for(100.0)
    del probes[128]
    with pytest.raises(measure.MeasureError, match="not probed"):
        measure.residual(probes, Linear(), 0.0, spread_levels())


def test_window_counts_the_first_two_bits_three_times():
    levels = list(range(127))
    bits = measure.window(levels)
    assert len(bits) == 256
    assert bits.count(0) == 3 and bits.count(1) == 3 and bits.count(2) == 2


def test_drops_are_the_ranked_levels():
    bits = list(range(256))
    assert measure.drops(bits) == (64, 192)
    assert measure.exact_centre(bits) == -128


def test_worst_length_in_both_orders():
    low, high = {"residual_v": -0.002}, {"residual_v": 0.009}
    assert offset.worst({50: low, 10: high}) == pytest.approx(0.009)
    assert offset.worst({50: high, 10: low}) == pytest.approx(0.009)
    assert offset.worst({50: {"residual_v": -0.011}, 10: high}) == pytest.approx(0.011)


def test_committed_levels_are_whole():
    settings, levels = measure.read_levels(ROOT / "benches" / "offset_levels.txt")
    print(f"levels for {sorted(settings)} m")
    assert sorted(settings) == [10, 50]
    for length, values in levels.items():
        assert len(values) == 127
        assert abs(sum(values) / len(values)) < 1e-6
        assert settings[length]["dc_gain"] > 0


@pytest.mark.parametrize("name, message", [
    ("offset_levels_garbled.txt", "unknown record"),
    ("offset_levels_short.txt", "levels for 50 m"),
    ("offset_levels_missing.txt", "no such file"),
])
def test_bad_levels_fail(name, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_levels(CASES / name)


def test_probe_lines():
    log = "Note: x\nprobe 128 -1.5\nprobe 64 0.25\nprobe 128 -1.5\n"
    assert measure.read_probes(log) == {128: -1.5, 64: 0.25}
    for garbled in ("probe 12x 0.1", "probe 12 0.1 0.2", "probe 300 0.1", "probe 12.5 0.1"):
        with pytest.raises(measure.MeasureError):
            measure.read_probes(garbled + "\n")
    with pytest.raises(measure.MeasureError, match="no probe"):
        measure.read_probes("offset_mv = 1\n")


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_empty.txt", "offset_sweep_falling.txt",
                                  "no_such_sweep.txt"])
def test_bad_sweep_fails(name):
    with pytest.raises(measure.MeasureError):
        currents, values = measure.read_sweep(CASES / name)
        measure.Photocurrent(currents, values)


def test_bench_outside_signoff_fails():
    print("running the bench without the sign-off environment")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "offset.py")], env=environment,
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode != 0
    assert "offset_mv" not in run.stdout
