"""Front-end start measurement tests"""

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import start  # noqa: E402


def exponential(tau, sign=1.0, count=2001, stop=400e-9, step_at=5e-9):
    times = [stop * index / (count - 1) for index in range(count)]
    values = [0.9 + sign * 0.1 * (1 - math.exp(-(time - step_at) / tau)) if time > step_at
              else 0.9 for time in times]
    return times, values


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_exponential_settles_at_its_known_time(sign):
    # A 100 mV step with a 10 ns time constant is within 1 mV after 10 ns x ln(100).
    times, values = exponential(10e-9, sign)
    settled = start.settle_time(times, values, 1e-3, 5e-9)
    assert settled == pytest.approx(10e-9 * math.log(100), abs=0.5e-9)


def test_slower_node_reads_slower():
    fast = start.settle_time(*exponential(5e-9), 1e-3, 5e-9)
    slow = start.settle_time(*exponential(10e-9), 1e-3, 5e-9)
    assert slow == pytest.approx(2 * fast, rel=0.05)


def test_late_glitch_counts():
    times, values = exponential(5e-9)
    index = times.index(min(times, key=lambda time: abs(time - 200e-9)))
    values[index] += 5e-3
    assert start.settle_time(times, values, 1e-3, 5e-9) == pytest.approx(times[index] - 5e-9)


def test_quiet_node_settles_at_once():
    times = [0.0, 1e-9, 2e-9, 3e-9]
    assert start.settle_time(times, [0.9] * 4, 1e-3, 1e-9) == 0.0


@pytest.mark.parametrize("times, values", [
    ([0.0], [0.9]),
    ([0.0, 1e-9], [0.9]),
    ([0.0, 2e-9, 1e-9], [0.9, 0.9, 0.9]),
])
def test_bad_waveform_fails(times, values):
    with pytest.raises(start.StartError):
        start.settle_time(times, values, 1e-3)


def test_waveforms_read(tmp_path):
    path = tmp_path / "start.txt"
    path.write_text(" 0.0 0.90 0.0 0.91\n 1e-9 0.89 1e-9 0.92\n")
    times, columns = start.read_waveforms(path, ("tia_out", "rep_out"))
    assert times == [0.0, 1e-9]
    assert columns == {"tia_out": [0.90, 0.89], "rep_out": [0.91, 0.92]}


@pytest.mark.parametrize("text", [
    " 0.0 0.90 0.0 0.91\n 1e-9 0.89 2e-9 0.92\n",
    " 0.0 0.90 0.0 0.91\n 1e-9 0.89 1e-9\n",
    " 0.0 0.90 0.0 0.91\n 1e-9 0.89 1e-9 x\n",
    " 0.0 0.90 0.0 0.91\n",
])
def test_garbled_waveforms_fail(tmp_path, text):
    path = tmp_path / "start.txt"
    path.write_text(text)
    with pytest.raises(start.StartError):
        start.read_waveforms(path, ("tia_out", "rep_out"))
