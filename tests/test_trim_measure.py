"""Filter trim measurement tests"""

import math
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import trim_measure  # noqa: E402

VDD = 1.8


def step(time, at, edge=1e-9, high=VDD):
    return numpy.interp(time, [at - edge / 2, at + edge / 2], [0.0, high])


def timer_waveforms(start_at, ramp, stop=6e-6):
    time = numpy.linspace(0, stop, 6001)
    start = step(time, start_at)
    done = step(time, start_at + ramp)
    return time, start, done


def first_order(pole_hz):
    freq = numpy.logspace(6, math.log10(5e9), 401)
    return freq, 1.3 / numpy.abs(1 + 1j * freq / pole_hz)


# Ramp time

def test_ramp_known_answer():
    print("ramp of 2560 ns after a start edge at 100 ns")
    time, start, done = timer_waveforms(100e-9, 2560e-9)
    assert trim_measure.ramp_time(time, start, done, VDD) == pytest.approx(2560e-9, abs=1e-9)


def test_ramp_counts_from_start_not_from_zero():
    time, start, done = timer_waveforms(1e-6, 2e-6)
    assert trim_measure.ramp_time(time, start, done, VDD) == pytest.approx(2e-6, abs=1e-9)


def test_ramp_factor_of_two():
    time, start, done = timer_waveforms(100e-9, 1280e-9)
    assert trim_measure.ramp_time(time, start, done, VDD) == pytest.approx(1280e-9, abs=1e-9)


def test_ramp_ignores_a_falling_done():
    print("done that only falls is no ramp")
    time = numpy.linspace(0, 6e-6, 6001)
    start = step(time, 100e-9)
    done = VDD - step(time, 2e-6)
    with pytest.raises(ValueError):
        trim_measure.ramp_time(time, start, done, VDD)


def test_ramp_takes_the_rising_edge_after_a_glitch_before_start():
    time = numpy.linspace(0, 6e-6, 6001)
    start = step(time, 1e-6)
    glitch = step(time, 200e-9) - step(time, 400e-9)
    done = glitch + step(time, 3e-6)
    assert trim_measure.ramp_time(time, start, done, VDD) == pytest.approx(2e-6, abs=1e-9)


def test_ramp_that_never_ends_fails():
    time = numpy.linspace(0, 6e-6, 6001)
    start = step(time, 100e-9)
    with pytest.raises(ValueError):
        trim_measure.ramp_time(time, start, numpy.zeros_like(time), VDD)


def test_ramp_rejects_garbled_waveforms():
    time, start, done = timer_waveforms(100e-9, 2560e-9)
    bad = done.copy()
    bad[100] = numpy.nan
    with pytest.raises(ValueError):
        trim_measure.ramp_time(time, start, bad, VDD)
    with pytest.raises(ValueError):
        trim_measure.ramp_time(time[::-1], start, done, VDD)
    with pytest.raises(ValueError):
        trim_measure.ramp_time(time[:-1], start, done, VDD)


def test_ramps_rise_with_the_trim():
    ramps = [1.9e-6 + 0.11e-6 * trim for trim in range(16)]
    assert trim_measure.check_ramps(ramps) == pytest.approx(ramps)


@pytest.mark.parametrize("index", [1, 8, 15])
def test_ramps_out_of_order_fail(index):
    print("two neighbouring trims swapped")
    ramps = [1.9e-6 + 0.11e-6 * trim for trim in range(16)]
    ramps[index - 1], ramps[index] = ramps[index], ramps[index - 1]
    with pytest.raises(ValueError):
        trim_measure.check_ramps(ramps)


@pytest.mark.parametrize("ramps", [[2e-6] * 15, [float("nan")] + [2e-6 + 1e-7 * k for k in range(15)],
                                   [-1e-6] + [2e-6 + 1e-7 * k for k in range(15)]])
def test_ramps_garbled_fail(ramps):
    with pytest.raises(ValueError):
        trim_measure.check_ramps(ramps)


# Pole frequency

def test_pole_known_answer():
    print("first-order low-pass at 250 MHz")
    freq, response = first_order(250e6)
    assert trim_measure.pole_frequency(freq, response) == pytest.approx(250e6, rel=0.005)


def test_pole_factor_of_two():
    freq, response = first_order(625e6)
    assert trim_measure.pole_frequency(freq, response) == pytest.approx(625e6, rel=0.005)
    freq, response = first_order(125e6)
    assert trim_measure.pole_frequency(freq, response) == pytest.approx(125e6, rel=0.005)


def test_pole_reads_magnitude_of_complex_response():
    freq = numpy.logspace(6, math.log10(5e9), 401)
    response = 1 / (1 + 1j * freq / 250e6)
    assert trim_measure.pole_frequency(freq, response) == pytest.approx(250e6, rel=0.005)


def test_pole_of_a_high_pass_fails():
    print("a rising response has no low-pass pole")
    freq = numpy.logspace(6, math.log10(5e9), 401)
    response = numpy.abs(1j * freq / 250e6 / (1 + 1j * freq / 250e6))
    with pytest.raises(ValueError):
        trim_measure.pole_frequency(freq, response)


def test_pole_rejects_garbled_input():
    freq, response = first_order(250e6)
    bad = response.copy()
    bad[50] = numpy.inf
    with pytest.raises(ValueError):
        trim_measure.pole_frequency(freq, bad)
    with pytest.raises(ValueError):
        trim_measure.pole_frequency(freq[::-1], response)
    with pytest.raises(ValueError):
        trim_measure.pole_frequency(freq[freq > 30e6], response[freq > 30e6])


# Tables

def test_table_reads_columns(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text("time v(start) v(done)\n0 0 0\n1e-9 0.9 0\n2e-9 1.8 0.1\n")
    table = trim_measure.read_table(path)
    assert list(table["v(start)"]) == [0, 0.9, 1.8]


@pytest.mark.parametrize("text", ["", "time v(start) v(done)\n0 0 0\n",
                                  "time v(start) v(done)\n0 0 0\n1e-9 x 0\n",
                                  "time v(start) v(done)\n0 0 0\n1e-9 0.9\n",
                                  "time v(start) v(done)\n0 0 0\n1e-9 nan 0\n"])
def test_table_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "ramp.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        trim_measure.read_table(path)


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        trim_measure.read_table(tmp_path / "absent.txt")


# Trim search of the study

def ramps_through(code_on_target, step=0.06):
    """Ramp times that rise by step a code and pass 2560 ns at code_on_target."""
    return [2560e-9 * (1 + step * (trim - code_on_target)) for trim in range(16)]


@pytest.mark.parametrize("target", [0, 1, 6, 9, 14, 15])
def test_search_finds_the_code_on_target(target):
    import trim_study
    print(f"ramps through 2560 ns at trim {target}")
    assert trim_study.search(ramps_through(target)) == target


def test_search_keeps_the_closer_neighbour():
    import trim_study
    ramps = [ramp - 0.7 * 0.06 * 2560e-9 for ramp in ramps_through(6)]
    assert trim_study.search(ramps) == 7
    ramps = [ramp + 0.6 * 0.06 * 2560e-9 for ramp in ramps_through(6)]
    assert trim_study.search(ramps) == 5


def test_search_stops_at_both_ends():
    import trim_study
    assert trim_study.search([5e-6 + 1e-7 * trim for trim in range(16)]) == 0
    assert trim_study.search([1e-6 + 1e-8 * trim for trim in range(16)]) == 15


def test_word_count_limit():
    import trim_study
    assert trim_study.word_count(2560e-9) == 200
    assert trim_study.word_count(1e-3) == 1023
