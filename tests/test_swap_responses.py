"""Detector input response tests"""

import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import adapt_measure  # noqa: E402
from runner import BenchError  # noqa: E402

FREQ = numpy.logspace(6, 10, 81)
POST = 0.8 - 0.3j


def report(message):
    print(f"test_swap_responses: {message}", flush=True)


def paths():
    """Low-pass and band paths behind a switch pole, from the postamplifier output."""
    switch = 0.99 / (1 + 1j * FREQ / 1.2e9)
    lp = 1.3 / (1 + 1j * FREQ / 125e6) * switch
    band = (1j * FREQ / 1e6) / (1 + 1j * FREQ / 1e6) / (1 + 1j * FREQ / 312.5e6) * switch
    return lp, band


def pair(value):
    return (value.real, value.imag)


def states(lp, band, crossed_lp=None):
    """AC vectors of both det_swap states, the paths moved between the detectors as the switches do."""
    crossed_lp = lp if crossed_lp is None else crossed_lp
    return {0: {"post": pair(numpy.full(FREQ.size, POST)), "d1": pair(lp * POST), "d2": pair(band * POST)},
            1: {"post": pair(numpy.full(FREQ.size, POST)), "d1": pair(band * POST), "d2": pair(crossed_lp * POST)}}


# Known answer

def test_paths_read_in_both_states():
    lp, band = paths()
    found_lp, found_band = adapt_measure.detector_input_responses(states(lp, band))
    at = numpy.argmin(numpy.abs(FREQ - 300e6))
    report(f"at 300 MHz: lp {abs(found_lp[at]):.4f}, band {abs(found_band[at]):.4f}")
    assert numpy.allclose(found_lp, lp, rtol=1e-9, atol=0)
    assert numpy.allclose(found_band, band, rtol=1e-9, atol=0)


def test_states_averaged():
    lp, band = paths()
    found_lp, _ = adapt_measure.detector_input_responses(states(lp, band, crossed_lp=lp * 1.01))
    report(f"lp with the crossed state 1 % high: {abs(found_lp[0] / lp[0]):.4f}")
    assert numpy.allclose(found_lp, lp * 1.005, rtol=1e-9, atol=0)


def test_paths_swapped_in_one_state_fail():
    lp, band = paths()
    swapped = states(lp, band)
    swapped[1]["d1"], swapped[1]["d2"] = swapped[1]["d2"], swapped[1]["d1"]
    with pytest.raises(BenchError):
        adapt_measure.detector_input_responses(swapped)


# Missing or garbled input

def test_one_state_only_fails():
    lp, band = paths()
    with pytest.raises(BenchError):
        adapt_measure.detector_input_responses({0: states(lp, band)[0]})


@pytest.mark.parametrize("name", ["d1", "d2", "post"])
def test_missing_vector_fails(name):
    lp, band = paths()
    broken = states(lp, band)
    del broken[1][name]
    with pytest.raises(BenchError):
        adapt_measure.detector_input_responses(broken)


def test_garbled_vectors_fail():
    lp, band = paths()
    for damage in ("nan", "short", "zero"):
        broken = states(lp, band)
        real, imag = (numpy.array(part) for part in broken[0]["d2"])
        if damage == "nan":
            real[10] = numpy.nan
            broken[0]["d2"] = (real, imag)
        elif damage == "short":
            broken[0]["d2"] = (real[:-1], imag[:-1])
        else:
            broken[1]["post"] = (numpy.zeros(FREQ.size), numpy.zeros(FREQ.size))
        report(f"garbled input: {damage}")
        with pytest.raises(BenchError):
            adapt_measure.detector_input_responses(broken)


# Model input files

def test_filter_files_hold_the_detector_inputs(tmp_path):
    import lane
    lp, band = paths()
    straight, crossed = states(lp, band)[0], states(lp, band)[1]
    # the filter outputs carry the paths without the switch pole, which must not reach the files
    vectors = dict(straight, frequency=FREQ, lp=pair(lp * POST * 2), band=pair(band * POST * 2), crossed=crossed)
    lane.write_responses({(lane.ADAPT_CODE, 1): vectors, (lane.ADAPT_CODE, 0): vectors}, tmp_path)
    for name, expected in (("filter_lp_gain1", lp), ("filter_band_gain0", band)):
        rows = numpy.loadtxt(tmp_path / f"{name}.csv", delimiter=",", skiprows=1)
        written = rows[:, 1] + 1j * rows[:, 2]
        report(f"{name}: {abs(written[0]):.4f} at {rows[0, 0] / 1e6:.0f} MHz, expected {abs(expected[0]):.4f}")
        assert numpy.allclose(rows[:, 0], FREQ)
        assert numpy.allclose(written, expected, rtol=1e-6, atol=1e-12)
