"""Postamplifier swing measurement tests"""

import math
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import swing  # noqa: E402
from runner import BenchError  # noqa: E402

TIME = numpy.linspace(0, 100e-9, 20001)
START = 20e-9


def sine(amplitude):
    return amplitude * numpy.sin(2 * math.pi * 0.3e9 * TIME)


def run(input_amplitude, output_gain):
    wave = sine(input_amplitude)
    return TIME, wave, output_gain * wave


def test_peak_to_peak_ignores_the_settling():
    print("measuring a sine with a spike before the window")
    wave = sine(0.2)
    wave[TIME < 5e-9] += 1.0
    assert swing.peak_to_peak(TIME, wave, START) == pytest.approx(0.4, rel=1e-3)


def test_linear_runs_give_no_gain_change():
    print("comparing two linear runs a decade apart")
    loss, large_in, large_out, gain = swing.compression_db(run(0.4, 3.0), run(0.04, 3.0), 0.1, START)
    assert loss == pytest.approx(0, abs=1e-6)
    assert large_in == pytest.approx(0.8, rel=1e-3)
    assert large_out == pytest.approx(2.4, rel=1e-3)
    assert gain == pytest.approx(3.0, rel=1e-6)


def test_one_db_of_compression():
    print("comparing a run that has lost 1 dB of gain")
    loss, _, _, _ = swing.compression_db(run(0.4, 3.0 * 10 ** (-1 / 20)), run(0.04, 3.0), 0.1, START)
    assert loss == pytest.approx(1.0, abs=1e-3)

    # half the gain must read 6 dB, and a larger gain at full swing reads negative
    half, _, _, _ = swing.compression_db(run(0.4, 1.5), run(0.04, 3.0), 0.1, START)
    assert half == pytest.approx(20 * math.log10(2), abs=1e-3)
    expanded, _, _, _ = swing.compression_db(run(0.4, 3.3), run(0.04, 3.0), 0.1, START)
    assert expanded < 0


def test_swapped_runs_fail():
    print("passing the small run as the large one")
    with pytest.raises(BenchError):
        swing.compression_db(run(0.04, 3.0), run(0.4, 3.0), 0.1, START)


def test_garbled_waveforms_fail():
    print("checking waveforms that can't be measured")
    broken = sine(0.2)
    broken[5000] = numpy.nan
    with pytest.raises(BenchError):
        swing.peak_to_peak(TIME, broken, START)
    with pytest.raises(BenchError):
        swing.peak_to_peak(TIME[:-1], sine(0.2), START)
    with pytest.raises(BenchError):
        swing.peak_to_peak(TIME, sine(0.2), 200e-9)
    with pytest.raises(BenchError):
        swing.compression_db(run(0.4, 0.0), run(0.04, 3.0), 0.1, START)


def test_scaled_photocurrent(tmp_path):
    print("scaling a PWL source about its average")
    source = tmp_path / "large.pwl"
    source.write_text("iphoto 0 pd_die pwl(\n+ 0.0 8.0e-05\n+ 1.0e-09 3.2e-04\n+ )\n")
    target = tmp_path / "small.pwl"
    swing.scaled_pwl(source, target, 200e-6, 0.1)
    lines = target.read_text().splitlines()
    assert lines[0] == "iphoto 0 pd_die pwl("
    assert lines[-1] == "+ )"
    assert float(lines[1].split()[2]) == pytest.approx(188e-6)
    assert float(lines[2].split()[2]) == pytest.approx(212e-6)


def fake_setting(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header), "SIGNOFF_VDD": "1.8"}


def test_trim_interpolates_to_the_centre(tmp_path, monkeypatch):
    print("trimming on a known DC transfer")
    monkeypatch.setattr(swing, "spice", lambda deck, folder, name: "trim_0 = 1.0e-02\ntrim_1 = -6.0e-03\n")
    assert swing.trim_dac(fake_setting(tmp_path), tmp_path, 200e-6) == 134

    # the same transfer read the other way round lands on the same code
    monkeypatch.setattr(swing, "spice", lambda deck, folder, name: "trim_1 = -6.0e-03\ntrim_0 = 1.0e-02\n")
    assert swing.trim_dac(fake_setting(tmp_path), tmp_path, 200e-6) == 134


def test_trim_without_transfer_fails(tmp_path, monkeypatch):
    print("trimming on a log without the transfer")
    monkeypatch.setattr(swing, "spice", lambda deck, folder, name: "trim_0 = 1.0e-02\n")
    with pytest.raises(BenchError):
        swing.trim_dac(fake_setting(tmp_path), tmp_path, 200e-6)
    monkeypatch.setattr(swing, "spice", lambda deck, folder, name: "trim_0 = 1.0e-02\ntrim_1 = x\n")
    with pytest.raises(BenchError):
        swing.trim_dac(fake_setting(tmp_path), tmp_path, 200e-6)
