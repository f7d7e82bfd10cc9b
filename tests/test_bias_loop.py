"""Bias loop margin tests"""

import cmath
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import bias_loop  # noqa: E402

CASES = ROOT / "tests" / "cases"


def sweep(response, start=10.0, stop=1e10, points_per_decade=200):
    count = int(round(math.log10(stop / start) * points_per_decade)) + 1
    frequencies = [start * 10 ** (index / points_per_decade) for index in range(count)]
    magnitudes, phases, previous = [], [], 0.0
    for frequency in frequencies:
        value = response(frequency)
        magnitudes.append(20 * math.log10(abs(value)))
        phase = math.degrees(cmath.phase(value))
        # unwrap as ngspice's cph does
        while phase - previous > 180:
            phase -= 360
        while phase - previous < -180:
            phase += 360
        phases.append(phase)
        previous = phase
    return frequencies, magnitudes, phases


def poles(gain, *corners):
    def response(frequency):
        value = complex(gain)
        for corner in corners:
            value /= 1 + 1j * frequency / corner
        return value
    return response


def test_single_pole_gives_ninety_degrees():
    print("checking a single-pole loop of 60 dB with its pole at 1 kHz")
    unity, phase_margin, gain_margin = bias_loop.margins(*sweep(poles(1000, 1e3)))
    assert unity == pytest.approx(1e6, rel=0.01)
    assert phase_margin == pytest.approx(90, abs=0.5)
    assert gain_margin is None


def test_two_poles_give_the_known_margin():
    print("checking a two-pole loop against its crossing in closed form")
    gain, first, second = 1000, 1e3, 1e6
    unity, phase_margin, _ = bias_loop.margins(*sweep(poles(gain, first, second)))
    # |L| = 1 where (1 + x^2 / first^2)(1 + x^2 / second^2) = gain^2
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b + 4 * a * (gain ** 2 - 1))) / (2 * a))
    expected = 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))
    assert unity == pytest.approx(crossing, rel=0.01)
    assert phase_margin == pytest.approx(expected, abs=0.5)
    assert phase_margin < 60


def test_three_equal_poles_give_the_known_gain_margin():
    print("checking three equal poles, whose phase reaches -180 degrees at sqrt(3) times the pole")
    _, _, gain_margin = bias_loop.margins(*sweep(poles(2, 1e6, 1e6, 1e6)))
    assert gain_margin == pytest.approx(20 * math.log10(8 / 2), abs=0.1)


def test_positive_feedback_reads_no_margin():
    print("checking a loop of the wrong sign")
    frequencies, magnitudes, phases = sweep(poles(1000, 1e3))
    _, phase_margin, _ = bias_loop.margins(frequencies, magnitudes, [phase - 180 for phase in phases])
    assert phase_margin == pytest.approx(-90, abs=0.5)


@pytest.mark.parametrize("first, second", [(-150.0, -100.0), (-100.0, -150.0)])
def test_least_margin_of_several_crossings(first, second):
    print(f"checking three unity crossings at {first:g} and {second:g} degrees")
    frequencies = [1e3, 1e4, 1e5, 1e6, 1e7, 1e8]
    magnitudes = [20.0, -2.0, -2.0, 2.0, -2.0, -20.0]
    phases = [first, first, second, second, second, second]
    _, phase_margin, _ = bias_loop.margins(frequencies, magnitudes, phases)
    assert phase_margin == pytest.approx(180 + min(first, second), abs=0.01)


def test_garbled_sweeps_fail():
    print("checking sweeps that cannot be read")
    with pytest.raises(bias_loop.LoopError):
        bias_loop.margins([1e3, 1e4], [10.0], [0.0, -10.0])
    with pytest.raises(bias_loop.LoopError):
        bias_loop.margins([1e4, 1e3], [10.0, -10.0], [0.0, -10.0])
    with pytest.raises(bias_loop.LoopError):
        bias_loop.margins([1e3, 1e4], [-1.0, -10.0], [0.0, -10.0])
    with pytest.raises(bias_loop.LoopError):
        bias_loop.margins([1e3, 1e4], [20.0, 10.0], [0.0, -10.0])


def test_garbled_and_missing_files_fail():
    print("checking a garbled and a missing Bode file")
    with pytest.raises(bias_loop.LoopError):
        bias_loop.read_bode(CASES / "bode_garbled.txt")
    with pytest.raises(FileNotFoundError):
        bias_loop.read_bode(CASES / "bode_missing.txt")


def test_a_cell_without_the_break_point_fails():
    print("checking a bias cell that has no xctn2 to open the loop at")
    with pytest.raises(bias_loop.LoopError):
        bias_loop.loop_deck("tt", 27, ".subckt bias a b\n.ends bias\n")
