"""Balance study tests."""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from model import adapt, balance_study, blocks  # noqa: E402

BIT_RATE = 1.25e9


def report(message):
    print(f"test_balance_study: {message}", flush=True)


def test_pole_response_at_its_pole():
    response = balance_study.pole_response(BIT_RATE, 2.0, [0.5])
    magnitude = abs(response(np.array([0.5 * BIT_RATE]))[0])
    report(f"one pole at 0.5 Rb, gain 2: {magnitude:.4f} at the pole")
    assert magnitude == pytest.approx(2.0 / np.sqrt(2), rel=1e-3)


def test_flat_chain_balances_at_the_sinc2_gain():
    # A flat chain through ideal poles must balance at the sinc2 gain of those poles
    lowpass = balance_study.pole_response(BIT_RATE, 1.0, [0.2])
    band = balance_study.pole_response(BIT_RATE, 1.0, [0.5])
    ratio = balance_study.power_ratio(balance_study.flat, lowpass, band, BIT_RATE)
    gain = adapt.sinc2_gain(0.2, 0.5)
    report(f"flat chain: P_LPF/P_band {ratio:.4f}, times the sinc2 gain squared {ratio * gain ** 2:.4f}")
    assert ratio * gain ** 2 == pytest.approx(1.0, rel=0.01)


def test_dull_chain_raises_the_lowpass_share():
    lowpass = balance_study.pole_response(BIT_RATE, 1.0, [0.2])
    band = balance_study.pole_response(BIT_RATE, 1.0, [0.5])
    dull = balance_study.pole_response(BIT_RATE, 1.0, [0.3], coupling_hz=1e3)
    dull_ratio = balance_study.power_ratio(dull, lowpass, band, BIT_RATE)
    flat_ratio = balance_study.power_ratio(balance_study.flat, lowpass, band, BIT_RATE)
    report(f"ratio {dull_ratio:.3f} through a 0.3 Rb pole, {flat_ratio:.3f} flat")
    assert 1.1 < dull_ratio / flat_ratio < 1.25


def test_best_scale_takes_the_worst_case_in_either_order():
    # Case a wants a larger scale than case b, so the best scale sits between them
    falling = list(np.linspace(1.6, 0.4, 16))
    first = {"a": (falling, 10), "b": (falling, 6)}
    second = {"b": (falling, 6), "a": (falling, 10)}
    worst_first, scale_first, _ = balance_study.best_scale(first)
    worst_second, scale_second, _ = balance_study.best_scale(second)
    report(f"worst {worst_first:.2f} codes at scale {scale_first:.4f}, {worst_second:.2f} swapped")
    assert worst_first == pytest.approx(2.0, abs=0.05)
    assert (worst_first, scale_first) == (worst_second, scale_second)


def test_swap_takes_only_the_named_block():
    base = type("Blocks", (), {})()
    other = type("Blocks", (), {})()
    for name in ("frontend", "ctle", "postamp", "filter_lp", "filter_band"):
        setattr(base, name, f"base {name}")
        setattr(other, name, f"other {name}")
    hybrid = balance_study.swapped(base, other, "filter")
    report(f"filter swapped: {hybrid.filter_lp}, {hybrid.filter_band}, {hybrid.frontend}")
    assert (hybrid.filter_lp, hybrid.filter_band) == ("other filter_lp", "other filter_band")
    assert (hybrid.frontend, hybrid.ctle, hybrid.postamp) == ("base frontend", "base ctle", "base postamp")
    assert base.filter_lp == "base filter_lp"


def test_missing_measurements_fail(tmp_path):
    model = tmp_path / "model.json"
    model.write_text('{"corner": "tt"}')
    with pytest.raises(blocks.MeasurementError):
        balance_study.load_case(model, tmp_path / "absent")


def test_odd_arguments_fail(tmp_path):
    with pytest.raises(SystemExit):
        balance_study.main([str(tmp_path / "model.json")])
