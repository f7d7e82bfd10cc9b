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


def by_code(counts):
    """count(code, probe) of a table that no probe window changes."""
    def count(code, probe):
        if code not in counts:
            raise measure.Unprobed(code)
        return counts[code]
    return count


def table(high, low):
    """Counts of 256, 100 and 0 around the given counts at each crossing code and the next."""
    counts = {}
    for code in range(256):
        counts[code] = 256 if code < high[0] else 100 if code < low[0] else 0
    counts.update({high[0]: high[1], high[0] + 1: high[2], low[0]: low[1], low[0] + 1: low[2]})
    return counts


def test_eighths_round_half_up():
    print("checking the interpolation of each crossing")
    # 192: 8/20 of a step is 3.2 eighths; 64: 5/16 is 2.5 eighths, which rounds up
    result = measure.calibrate(by_code(table((100, 200, 180), (160, 69, 53))))
    assert (result["x_high"], result["x_low"]) == (803, 1283)
    assert result["code"] == (803 + 1283 + 8) >> 4
    # a count exactly on its level leaves no fraction
    result = measure.calibrate(by_code(table((100, 192, 180), (160, 64, 53))))
    assert (result["x_high"], result["x_low"]) == (800, 1280)


def test_code_is_the_rounded_mean_of_the_crossings():
    print("checking the code set from two crossings")
    counts = {code: max(0, min(256, 256 - 4 * (code - 40))) for code in range(256)}
    result = measure.calibrate(by_code(counts))
    # 192 is crossed at 56 exactly and 64 at 88 exactly, so the centre is code 72
    assert (result["x_high"], result["x_low"], result["code"]) == (8 * 56, 8 * 88, 72)


def test_each_search_reads_its_own_probes():
    print("checking that the searches keep the counts of their own probes")
    # Probes 2 to 9 search 192 and probes 10 to 17 search 64. The same code reads 200 in the
    # high search and 60 in the low one, so each search must see only its own count.
    def count(code, probe):
        if code < 100:
            return 256
        if probe >= 10:
            return 60 if code == 100 else 0
        return {100: 200, 101: 150}.get(code, 0)
    result = measure.calibrate(count)
    assert result["search_high"] == 100
    assert result["search_low"] == 99
    # the low search keeps code 99 at 256 and refuses code 100 at 60, so 192/196 of a step
    assert result["x_low"] == 8 * 99 + 8


def test_window_moves_98_bits_a_probe():
    levels = list(range(127))
    first = measure.window(levels, 0, 0)
    assert len(first) == 256
    assert first[0] == 96 and first[-1] == (96 + 255) % 127
    assert measure.window(levels, 0, 1)[0] == (96 + 98) % 127
    assert measure.window(levels, 5, 2)[0] == (5 + 96 + 2 * 98) % 127
    # two whole periods and the two bits at the window's start
    assert first.count(96) == 3 and first.count(97) == 3 and first.count(98) == 2
    with pytest.raises(measure.MeasureError, match="expected 127"):
        measure.window(levels[:-1], 0, 0)


def test_drops_are_the_ranked_levels():
    levels = list(range(127))
    # 96 levels reach 31 and above, 32 levels reach 95 and above
    assert measure.drops(levels) == (31, 95)
    assert measure.exact_centre(levels) == -63
    assert measure.exact_centre(list(reversed(levels))) == -63


def brute_centre(levels):
    """Midpoint of the shifts where one period's ones density falls below 75 % and 25 %."""
    crossings = []
    for threshold in (96, 32):
        shift = -50e-6
        while sum(1 for value in levels if value + shift > 0) < threshold:
            shift += 1e-9
        crossings.append(shift)
    return sum(crossings) / 2


def test_perfect_dac_leaves_under_half_a_step():
    levels = spread_levels()
    centre_shift = brute_centre(levels)
    assert measure.exact_centre(levels) == pytest.approx(centre_shift, abs=2e-9)
    for centre in (100.0, 100.3, 100.49, 100.7):
        results = measure.residuals(probes_for(centre), Linear(), 0.0, levels)
        worst = measure.worst_phase(results)
        expected = round(centre - centre_shift / STEP_A)
        print(f"centre {centre}: worst code {worst['code']} at phase {worst['phase']}, "
              f"residual {worst['residual_v'] * 1e3:+.3f} mV")
        assert len(results) == 127
        assert abs(worst["code"] - expected) <= 1
        assert abs(worst["residual_v"]) <= 0.6 * GAIN * STEP_A
        assert worst["step_v"] == pytest.approx(GAIN * STEP_A)
        for result in results:
            assert result["residual_v"] == pytest.approx(
                ((centre - result["code"]) * STEP_A - centre_shift) * GAIN, abs=0.01e-3)


def test_missed_step_shows_whole():
    # The codes from 101 on sink one step more, as a carry that misses by a whole step.
    print("checking a DAC that steps twice at code 101")
    extra = {code: -STEP_A for code in range(101, 256)}
    result = measure.worst_phase(measure.residuals(probes_for(100.9, extra), Linear(), 0.0, spread_levels()))
    plain = measure.worst_phase(measure.residuals(probes_for(100.9), Linear(), 0.0, spread_levels()))
    print(f"residual {result['residual_v'] * 1e3:+.3f} mV against {plain['residual_v'] * 1e3:+.3f} mV")
    assert abs(result["residual_v"] - plain["residual_v"]) == pytest.approx(GAIN * STEP_A, rel=0.05)


def test_slicer_threshold_moves_the_code_the_right_way():
    # A slicer that needs 3 steps more input decides one later, so the code falls by 3.
    levels = spread_levels()
    plain = measure.residuals(probes_for(100.0), Linear(), 0.0, levels)
    moved = measure.residuals(probes_for(100.0), Linear(), 3 * STEP_A, levels)
    for before, after in zip(plain, moved):
        assert after["code"] == before["code"] - 3
        assert after["residual_v"] == pytest.approx(before["residual_v"], abs=1e-6)


def test_residual_follows_the_gain():
    class Double(Linear):
        def slope(self, value):
            return 2 * GAIN
    levels = spread_levels()
    single = measure.worst_phase(measure.residuals(probes_for(100.3), Linear(), 0.0, levels))
    double = measure.worst_phase(measure.residuals(probes_for(100.3), Double(), 0.0, levels))
    assert double["residual_v"] == pytest.approx(2 * single["residual_v"])


def test_worst_phase_in_both_orders():
    small, large = {"residual_v": 0.002, "phase": 3}, {"residual_v": -0.009, "phase": 7}
    assert measure.worst_phase([small, large])["phase"] == 7
    assert measure.worst_phase([large, small])["phase"] == 7
    with pytest.raises(measure.MeasureError, match="no phases"):
        measure.worst_phase([])


def test_phase_moves_the_crossing():
    print("checking that the calibration's phase reaches the result")
    # 64 ones at +20 uA, 31 zeros at -10 uA and 32 at -14 uA, against 2 uA steps. Codes 94
    # and 95 count 190 and the two bits counted a third time, so code 95 passes 192 only
    # when both of them are ones or -10 uA zeros. Otherwise the search keeps code 93 and
    # grades a whole code past it.
    levels = [20e-6 if index % 2 == 0 else -10e-6 if index < 62 else -14e-6 for index in range(127)]
    results = measure.residuals(probes_for(100.3), Linear(), 0.0, levels)
    positions = sorted({result["x_high"] for result in results})
    print(f"high crossings over the phases {positions}")
    assert positions == [8 * 93 + 8, 8 * 95]


def test_one_sided_range_fails():
    print("checking a DAC range that holds one crossing")
    with pytest.raises(measure.MeasureError, match="does not cross"):
        measure.residuals(probes_for(250.0), Linear(), 0.0, spread_levels())


def test_unprobed_code_fails():
    probes = probes_for(100.0)
    del probes[128]
    with pytest.raises(measure.Unprobed, match="not probed"):
        measure.residuals(probes, Linear(), 0.0, spread_levels())


def test_visited_codes_cover_the_searches():
    levels = spread_levels()
    shifts = {code: Linear()(value) for code, value in probes_for(100.3).items()}
    visited = measure.codes_visited(shifts, levels)
    print(f"{len(visited)} codes visited")
    assert {0, 255, 128}.issubset(visited)
    assert len(visited) < 40
    probes = {code: value for code, value in probes_for(100.3).items() if code in visited}
    assert len(measure.residuals(probes, Linear(), 0.0, levels)) == 127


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
