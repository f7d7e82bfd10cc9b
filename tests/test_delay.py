"""Inverter delay table measurement"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import delay  # noqa: E402

VDD = 1.8


def ramp(time, start, duration, rising):
    """Linear 0-to-VDD edge that starts at `start` and lasts `duration`."""
    fraction = np.clip((time - start) / duration, 0.0, 1.0)
    return VDD * fraction if rising else VDD * (1.0 - fraction)


def inverter_wave(tphl, tplh, fall, rise):
    """Input pulse with 20 ps edges and an ideal inverting response with known timing."""
    time = np.arange(0.0, 4e-9, 0.1e-12)
    edge = 20e-12
    node_in = np.where(time < 2e-9, ramp(time, 1e-9, edge, True), ramp(time, 2e-9, edge, False))
    in_rise = 1e-9 + edge / 2
    in_fall = 2e-9 + edge / 2
    # a linear edge reaches 50 % half way, 20-80 % takes 0.6 of its length
    fall_start = in_rise + tphl - fall / 1.2
    rise_start = in_fall + tplh - rise / 1.2
    node_out = np.where(time < 1.5e-9, ramp(time, fall_start, fall / 0.6, False),
                        ramp(time, rise_start, rise / 0.6, True))
    return time, node_in, node_out


def test_known_delays_and_edges():
    print("checking delays of a synthetic inverter response")
    time, node_in, node_out = inverter_wave(tphl=30e-12, tplh=45e-12, fall=25e-12, rise=60e-12)
    found = delay.measure(time, node_in, node_out, VDD)
    assert found["tphl"] == pytest.approx(30e-12, abs=0.5e-12)
    assert found["tplh"] == pytest.approx(45e-12, abs=0.5e-12)
    assert found["fall"] == pytest.approx(25e-12, abs=0.5e-12)
    assert found["rise"] == pytest.approx(60e-12, abs=0.5e-12)


def test_edges_are_not_swapped():
    print("checking that rising and falling edges keep their own values in both orders")
    time, node_in, node_out = inverter_wave(tphl=60e-12, tplh=20e-12, fall=70e-12, rise=15e-12)
    found = delay.measure(time, node_in, node_out, VDD)
    assert found["tphl"] == pytest.approx(60e-12, abs=0.5e-12)
    assert found["tplh"] == pytest.approx(20e-12, abs=0.5e-12)
    assert found["fall"] == pytest.approx(70e-12, abs=0.5e-12)
    assert found["rise"] == pytest.approx(15e-12, abs=0.5e-12)


def test_non_inverting_stage_fails():
    print("checking that a buffer response is refused")
    time, node_in, _ = inverter_wave(tphl=30e-12, tplh=30e-12, fall=20e-12, rise=20e-12)
    with pytest.raises(ValueError):
        delay.measure(time, node_in, node_in.copy(), VDD)


def test_flat_output_fails():
    print("checking that an output without edges is refused")
    time, node_in, _ = inverter_wave(tphl=30e-12, tplh=30e-12, fall=20e-12, rise=20e-12)
    with pytest.raises(ValueError):
        delay.measure(time, node_in, np.full_like(time, VDD), VDD)


def test_garbled_waveform_fails():
    print("checking that a waveform with NaN is refused")
    time, node_in, node_out = inverter_wave(tphl=30e-12, tplh=30e-12, fall=20e-12, rise=20e-12)
    node_out[100] = np.nan
    with pytest.raises(ValueError):
        delay.measure(time, node_in, node_out, VDD)


def test_missing_waveform_file_fails(tmp_path):
    print("checking that a missing waveform file is refused")
    with pytest.raises(FileNotFoundError):
        delay.read_wave(tmp_path / "wave.txt")


def test_waveform_without_columns_fails(tmp_path):
    print("checking that a waveform file with the wrong columns is refused")
    path = tmp_path / "wave.txt"
    path.write_text("time other\n0 0\n1e-9 1.8\n")
    with pytest.raises(ValueError):
        delay.read_wave(path)
