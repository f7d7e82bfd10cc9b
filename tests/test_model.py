"""CITRAL model tests."""

import json
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))

from model import adapt, blocks, budget, channel, corner, eye, photocurrent, prbs, tables  # noqa: E402
import train  # noqa: E402

BIT_RATE = 1.25e9
UNIT = 1 / BIT_RATE
LOWPASS_GAIN = 1.271
NOISE_DENSITY = 1e-13


def report(message):
    print(f"test_model: {message}", flush=True)


# Synthetic block measurements

def ctle_zero_hz(code):
    return 2.0e9 * (150e6 / 2.0e9) ** (code / 15)


def ctle_response(freq, code):
    zero = ctle_zero_hz(code)
    return -0.7 * (1 + 1j * freq / zero) / ((1 + 1j * freq / (4 * zero)) * (1 + 1j * freq / 3e9))


def write_response(path, freq, value):
    rows = ["freq_hz,re,im"] + [f"{f:.6e},{v.real:.9e},{v.imag:.9e}" for f, v in zip(freq, value)]
    path.write_text("\n".join(rows) + "\n")


def write_synthetic(folder, scalars=None):
    """One-pole TIA of 560 ohm at 600 MHz, a CTLE zero that moves with code, flat postamp."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    freq = np.logspace(5, np.log10(2e10), 241)
    write_response(folder / "frontend.csv", freq, -560 / (1 + 1j * freq / 600e6))
    for code in range(16):
        write_response(folder / f"ctle_code{code}.csv", freq, ctle_response(freq, code))
    for gain, value in ((0, 10 ** (10 / 20)), (1, 10 ** (16 / 20))):
        write_response(folder / f"postamp_gain{gain}.csv", freq, value + 0 * freq)
    coupling = (1j * freq / 1e6) / (1 + 1j * freq / 1e6)
    for gain in (0, 1):
        write_response(folder / f"filter_lp_gain{gain}.csv", freq,
                       LOWPASS_GAIN * coupling / (1 + 1j * freq / 250e6))
        write_response(folder / f"filter_band_gain{gain}.csv", freq, coupling / (1 + 1j * freq / 625e6))
    vin = np.linspace(-0.3, 0.3, 61)
    rows = ["vin_v,iout_a"] + [f"{v:.6e},{1e-4 * v * v:.9e}" for v in vin]
    (folder / "detector.csv").write_text("\n".join(rows) + "\n")

    # White noise of NOISE_DENSITY to 20 GHz, more at high codes
    noise_freq = np.logspace(6, np.log10(2e10), 87)
    for gain in (0, 1):
        for code in range(16):
            density = NOISE_DENSITY * (1 + code / 15) + 0 * noise_freq
            rows = ["freq_hz,v_per_rthz"] + [f"{f:.6e},{d:.9e}" for f, d in zip(noise_freq, density)]
            (folder / f"noise_code{code}_gain{gain}.csv").write_text("\n".join(rows) + "\n")
    point = {"photocurrent_a": 41.7e-6, "gain": 1, "code": 8, "dac_codes": [45, 61]}
    gain_dc = 560 * 0.7 * 10 ** (16 / 20)
    point["vdiff_v"] = [gain_dc * (41.7e-6 - (2e-6 * code - 64e-6)) for code in point["dac_codes"]]
    point_10 = dict(point, photocurrent_a=200e-6, gain=0, dac_codes=[124, 140])
    gain_low = 560 * 0.7 * 10 ** (10 / 20)
    point_10["vdiff_v"] = [gain_low * (200e-6 - (2e-6 * code - 64e-6)) for code in (124, 140)]
    values = {"clock_delay_s": 150e-12, "comparator_offset_v": 2e-3, "slicer_offset_v": 3e-3,
              "plate_capacitance_f": 35e-15, "plate_mismatch_a": 20e-9, "slicer_aperture_s": 50e-12,
              "bit_rate": BIT_RATE, "rc_trim": 8, "rc_ramps_s": [2.56e-6 * 1.05 ** (trim - 8)
                                                                  for trim in range(16)],
              "dc_transfer": {"10": point_10, "50": point},
              "corner": "tt", "vdd": 1.8, "temp": 27}
    values.update(scalars or {})
    (folder / "scalars.json").write_text(json.dumps(values))
    return folder


@pytest.fixture(scope="module")
def synthetic_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("synthetic")
    measure = write_synthetic(folder / "measure")
    report("running the model on synthetic blocks")
    result = corner.run(measure, folder / "out", "tt", "test_model", make_plots=False)
    return result, folder / "out"


# Channel and pattern

def test_channel_loss_at_625_mhz():
    report("channel loss at 625 MHz")
    assert abs(channel.loss_db(625e6, 10) - 2.0) < 0.05
    assert abs(channel.loss_db(625e6, 50) - 6.0) < 0.05
    fibre = channel.loss_db(312.5e6, 50) - channel.loss_db(312.5e6, 0)
    assert abs(fibre - 5.0 / 4) < 0.01


def test_levels_and_optical_power():
    report("photocurrent levels")
    assert channel.levels(50) == (16.7e-6, 66.7e-6)
    assert channel.levels(10) == (80e-6, 320e-6)
    assert abs(channel.extinction_db(10) - 6.02) < 0.05
    drop = channel.optical_power_dbm(10) - channel.optical_power_dbm(50)
    assert abs(drop - 0.17 * 40) < 0.05


def test_prbs7_period_and_weight():
    report("PRBS7 period and ones")
    bits = prbs.prbs7(381)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    for period in (1, 7, 63):
        assert bits[:127] != bits[period:period + 127]
    longest = max(len(run) for run in "".join(map(str, bits[:127] * 2)).split("0"))
    assert longest == 7
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=0)


def fourier_reference(bits, length_m, times):
    """Photocurrent by a direct Fourier series of the bits through the channel."""
    low, high = channel.levels(length_m)
    count = len(bits)
    period = count * UNIT
    harmonics = np.arange(1, 4 * count * 8)
    omega = 2 * np.pi * harmonics / period
    edges = np.arange(count) * UNIT
    coefficient = ((np.exp(-1j * omega[:, None] * edges) - np.exp(-1j * omega[:, None] * (edges + UNIT)))
                   / (1j * omega[:, None] * period)) @ np.asarray(bits, float)
    coefficient *= (high - low) * channel.transfer(harmonics / period, length_m)
    mean = low + (high - low) * np.mean(bits)
    phase = np.exp(1j * np.outer(times, omega))
    return mean + 2 * (phase @ coefficient).real


def read_pwl(path):
    table = np.loadtxt(path)
    return table[:, 0], table[:, 1]


def test_pwl_matches_fourier_of_transfer(tmp_path):
    report("PWL photocurrent against the channel's Fourier series")
    bits = [0] * 8 + [1] * 8 + prbs.prbs7(24)
    start = 20 * UNIT
    path = photocurrent.write_pwl(tmp_path / "iphoto.pwl", bits, 50, BIT_RATE, start, UNIT / 32)
    time, current = read_pwl(path)
    low, high = channel.levels(50)

    # Compare with the Fourier series of the framed pattern
    frame = [0] * photocurrent.GUARD_BITS + bits + [0] * photocurrent.GUARD_BITS
    origin = start - photocurrent.GUARD_BITS * UNIT
    pick = np.arange(1, time.size, 37)
    expected = fourier_reference(frame, 50, time[pick] - origin)
    assert np.max(np.abs(current[pick] - expected)) < 1e-3 * (high - low)

    # Check the start and the first rising edge
    assert time[0] == 0 and abs(current[0] - low) < 1e-12
    assert np.all(np.diff(time) > 0)
    rising = start + 8 * UNIT
    middle = 0.5 * (low + high)
    window = (time > rising - UNIT) & (time < rising + UNIT)
    crossing = np.interp(middle, current[window], time[window])
    # The wide Gaussian moves the mid crossing near the source pole's mean delay
    delay = 1 / (2 * math.pi * channel.SOURCE_POLE_HZ)
    assert abs(crossing - rising - delay) < 15e-12


def test_pwl_include_form(tmp_path):
    report("PWL as an include")
    path = photocurrent.write_pwl(tmp_path / "iphoto.inc", [1, 0, 1], 10, BIT_RATE, 20 * UNIT,
                                  UNIT / 8, element="iphoto 0 pd")
    lines = path.read_text().splitlines()
    assert lines[0] == "iphoto 0 pd pwl("
    assert lines[-1] == "+ )"
    assert all(line.startswith("+ ") for line in lines[1:])


# Eyes

def test_pda_eye_of_known_cursors():
    report("peak-distortion eye of known cursors")
    assert eye.pda_eye([0.1, 1.0, 0.3, -0.05], 1) == pytest.approx(1.0 - (0.1 + 0.3 + 0.05))
    assert eye.pda_eye([0.3, 1.0, 0.1, -0.05], 1) == pytest.approx(0.55)
    assert eye.pda_eye([0.2, 2.0, 0.6, -0.1], 1) == pytest.approx(1.1)


def test_pda_agrees_with_prbs7_pattern_eye():
    report("PRBS7 pattern eye against peak distortion")
    cursors = np.array([0.1, 1.0, 0.3, -0.05])
    bits = np.array(prbs.prbs7(127))
    levels = sum(value * np.roll(bits, k - 1) for k, value in enumerate(cursors))
    found = eye.pattern_eye(levels, bits, 1)
    assert found["height"] == pytest.approx(0.55)
    assert found["height"] == pytest.approx(eye.pda_eye(cursors, 1))
    assert found["centre_index"] == 0


@pytest.mark.parametrize("late", [False, True])
def test_pattern_eye_worst_levels_in_both_orders(late):
    report(f"pattern eye worst levels, late {late}")
    bits = np.array([1, 0, 1, 0, 1, 1, 0, 0])
    level = np.where(bits == 1, 1.0, 0.0)
    ones, zeros = np.nonzero(bits)[0], np.nonzero(bits == 0)[0]
    level[ones[-1] if late else ones[0]] = 0.7
    level[zeros[0] if late else zeros[-1]] = 0.2
    waveform = np.repeat(level, 4)
    found = eye.pattern_eye(waveform, bits, 4)
    assert found["height"] == pytest.approx(0.5)
    assert found["width_samples"] == 4


def test_eye_centre_of_delayed_nrz():
    report("eye centre of a delayed NRZ")
    bits = prbs.prbs7(127)
    delay = 0.8 * UNIT
    samples = 32

    def response(freq):
        return np.exp(-2j * np.pi * freq * delay) * np.exp(-(freq / 2.5e9) ** 2)

    waveform = photocurrent.periodic_waveform(bits, BIT_RATE, samples, response, -1.0, 1.0)
    found = eye.pattern_eye(waveform, bits, samples)
    assert abs(found["centre_index"] / samples - 1.3) < 1.5 / samples
    assert 1.5 < found["height"] <= 2.0

    # Clock pin leads the decision by the clock delay
    result = {"bit_rate": BIT_RATE, "clock_delay_s": 0.4 * UNIT,
              "lengths": {"50": {"gains": {"1": [{"centre_s": found["centre_index"] / samples * UNIT}]}}}}
    assert corner.clock_phase_s(result, 50, 0, 1) == pytest.approx(0.9 * UNIT, abs=1.5 * UNIT / samples)


def test_optimum_picks_largest_in_both_orders():
    report("optimum code order")
    assert eye.optimum_code([1.0, 3.0, 2.0]) == 1
    assert eye.optimum_code([2.0, 3.0, 1.0]) == 1
    assert eye.optimum_code([3.0, 2.0, 1.0]) == 0
    assert eye.optimum_code([1.0, 2.0, 3.0]) == 2


def test_optimum_ties_only_within_resolution():
    report(f"optimum ties within {eye.EYE_RESOLUTION_V * 1e3} mV")
    step = eye.EYE_RESOLUTION_V
    assert eye.optimum_code([0.1, 0.1 + 0.5 * step, 0.1 + 0.2 * step, 0.05]) == 1
    assert eye.optimum_code([0.05, 0.1, 0.1 + 0.5 * step, 0.1, 0.1 + 0.2 * step]) == 2
    assert eye.optimum_code([0.1, 0.1 + 1.2 * step, 0.1]) == 1
    assert eye.optimum_code([0.1 + 1.2 * step, 0.1, 0.1]) == 0
    assert eye.optimum_code([0.1, 0.1, 0.1 + 1.2 * step]) == 2
    with pytest.raises(ValueError):
        eye.optimum_code([0.1, float("nan"), 0.1])


def test_balance_code_and_end_stops():
    report("balance code")
    assert adapt.balance_code([1, 1, 0.9, 0.3, 0]) == (3, False)
    assert adapt.balance_code([1, 0.6, 0.4, 0.1, 0]) == (2, False)
    assert adapt.balance_code([1, 1, 1, 1]) == (3, True)
    assert adapt.balance_code([0.2, 0, 0, 0]) == (0, True)
    assert adapt.sign_changes([1, 1, 0.2, 0]) == 1
    assert adapt.sign_changes([1, 0.2, 0.8, 0]) == 3


def test_error_rate_of_known_eye():
    report("error-rate estimate of a clean eye")
    bits = np.array(prbs.prbs7(127))
    waveform = np.repeat(np.where(bits == 1, 10e-3, -10e-3), 8)
    found = eye.pattern_eye(waveform, bits, 8)
    rate = budget.log10_error_rate(waveform, bits, 8, found["centre_index"], 0.0, 2e-3, 0.0)
    assert rate == pytest.approx(math.log10(0.5 * math.erfc(5 / math.sqrt(2))), abs=1e-6)
    assert budget.q_for(1e-12) == pytest.approx(7.034, abs=0.001)


@pytest.mark.parametrize("swap", [False, True])
def test_budget_takes_worse_side(swap):
    report(f"voltage margin worst side, swap {swap}")
    bits = np.array(prbs.prbs7(127))
    ones, zeros = (20e-3, -10e-3) if not swap else (10e-3, -20e-3)
    waveform = np.repeat(np.where(bits == 1, ones, zeros), 8)
    found = eye.pattern_eye(waveform, bits, 8)
    summary = budget.budget(waveform, bits, 8, BIT_RATE, found, 1000.0, 2e-6, 1e-3, 0.0)
    assert summary["eye_mv"] == pytest.approx(30.0)
    assert summary["voltage_margin_mv"] == pytest.approx(
        min(summary["margin_one_mv"], summary["margin_zero_mv"]))
    assert summary["margin_one_mv"] == pytest.approx(summary["margin_zero_mv"], abs=1e-9)
    with pytest.raises(ValueError):
        budget.budget(waveform, bits, 8, BIT_RATE, found, 1000.0, 2e-6, 0.0)


def test_bathtub_closes_at_the_edges():
    report("bathtub of a band-limited eye")
    bits = prbs.prbs7(127)
    samples = 32

    def response(freq):
        return np.exp(-(freq / 1.0e9) ** 2)

    waveform = photocurrent.periodic_waveform(bits, BIT_RATE, samples, response, -10e-3, 10e-3)
    found = eye.pattern_eye(waveform, bits, samples)
    offsets, exponents = budget.bathtub(waveform, np.array(bits), samples, found["centre_index"],
                                        0.0, 1e-3, 0.01, 21)
    report(f"centre 1e{exponents[10]:.1f}, edges 1e{exponents[0]:.1f}")
    assert offsets[10] == pytest.approx(0.0)
    assert exponents[10] == pytest.approx(exponents.min())
    assert exponents[10] < -12 and exponents[0] > -3 and exponents[-1] > -3
    assert np.all(np.diff(exponents[:11]) <= 1e-9) and np.all(np.diff(exponents[10:]) >= -1e-9)


# Adaptation pieces

def test_sinc2_gain_over_band_path():
    report("sinc^2 gain")
    assert adapt.sinc2_gain() == pytest.approx(1.271, abs=0.001)
    assert adapt.sinc2_gain(0.2, 1e9) == pytest.approx(1.524, abs=0.001)


def test_square_law_fit():
    report("detector square-law fit")
    vin = np.linspace(-0.2, 0.2, 41)
    fit = adapt.square_law(vin, 3e-6 + 1e-6 * vin + 2e-4 * vin ** 2)
    assert fit["coefficient_a_per_v2"] == pytest.approx(2e-4, rel=1e-6)
    assert fit["error_db"] < 1e-6
    with pytest.raises(ValueError):
        adapt.square_law(vin, -2e-4 * vin ** 2)


def test_response_extrapolation():
    report("response extrapolation")
    freq = np.logspace(6, 9, 31)
    value = -100 / (1 + 1j * freq / 1e8)
    response = blocks.Response(freq, value)
    inside = response(np.array([3e7]))[0]
    assert abs(inside - (-100 / (1 + 1j * 0.3))) < 0.2
    assert response(np.array([0.0]))[0] == pytest.approx(value[0].real)
    above = response(np.array([1e10]))[0]
    assert abs(above) == pytest.approx(abs(value[-1]) / 10, rel=1e-6)


# Measurement folder faults

def test_missing_measurement_raises(tmp_path):
    report("missing measurement")
    measure = write_synthetic(tmp_path / "measure")
    (measure / "ctle_code7.csv").unlink()
    with pytest.raises(blocks.MeasurementError, match="ctle_code7"):
        blocks.Measurements(measure)
    with pytest.raises(blocks.MeasurementError):
        blocks.Measurements(tmp_path / "nowhere")


@pytest.mark.parametrize("name, text", [
    ("frontend.csv", "freq_hz,re,im\n1e6,abc,0\n1e7,1,0\n"),
    ("frontend.csv", "1e6,-560,0\n1e7,-560,0\n"),
    ("frontend.csv", "freq_hz,re,im\n1e6,-560\n1e7,-560,0\n"),
    ("frontend.csv", "freq_hz,re,im\n1e7,-560,0\n1e6,-560,0\n"),
    ("frontend.csv", "freq_hz,re,im\n1e6,560,0\n1e7,560,0\n"),
    ("postamp_gain1.csv", "freq_hz,re,im\n1e6,nan,0\n1e7,2,0\n"),
    ("detector.csv", "vin,iout\n0,0\n0.1,1\n0.2,4\n0.3,9\n0.4,16\n"),
    ("scalars.json", "{\"corner\": \"tt\"}"),
    ("scalars.json", "{not json"),
    ("noise_code3_gain1.csv", "freq_hz,v_per_rthz\n1e6,1e-9\n1e7,-1e-9\n"),
    ("noise_code3_gain1.csv", "freq,density\n1e6,1e-9\n1e7,1e-9\n"),
    ("filter_lp_gain0.csv", "freq_hz,re,im\n1e6,x,0\n1e7,1,0\n"),
])
def test_garbled_measurement_raises(tmp_path, name, text):
    report(f"garbled {name}")
    measure = write_synthetic(tmp_path / "measure")
    (measure / name).write_text(text)
    with pytest.raises(blocks.MeasurementError):
        blocks.Measurements(measure)


@pytest.mark.parametrize("key", ["comparator_offset_v", "slicer_offset_v", "plate_capacitance_f",
                                 "plate_mismatch_a", "slicer_aperture_s", "clock_delay_s", "bit_rate",
                                 "rc_trim", "rc_ramps_s", "dc_transfer"])
def test_missing_model_input_fails(tmp_path, key):
    report(f"model without {key}")
    measure = write_synthetic(tmp_path / "measure")
    values = json.loads((measure / "scalars.json").read_text())
    del values[key]
    (measure / "scalars.json").write_text(json.dumps(values))
    with pytest.raises(blocks.MeasurementError, match=key):
        blocks.Measurements(measure)


@pytest.mark.parametrize("key, value", [
    ("plate_capacitance_f", 0.0), ("plate_capacitance_f", "35f"), ("slicer_aperture_s", -5e-11),
    ("rc_trim", 16), ("rc_trim", 2.5), ("rc_ramps_s", [2.5e-6] * 15), ("rc_ramps_s", [2.5e-6] * 15 + [0.0]),
    ("comparator_offset_v", float("nan")), ("dc_transfer", {"50": {}}),
])
def test_garbled_model_input_fails(tmp_path, key, value):
    report(f"model with {key} = {value!r}")
    measure = write_synthetic(tmp_path / "measure", {key: value})
    with pytest.raises(blocks.MeasurementError):
        blocks.Measurements(measure)


def test_missing_noise_fails(tmp_path):
    report("model without the noise of one code")
    measure = write_synthetic(tmp_path / "measure")
    (measure / "noise_code15_gain0.csv").unlink()
    with pytest.raises(blocks.MeasurementError, match="noise_code15_gain0"):
        blocks.Measurements(measure)


def test_slicer_noise_in_the_aperture(tmp_path):
    report("noise within the slicer aperture")
    measure = write_synthetic(tmp_path / "measure", {"slicer_aperture_s": 100e-12})
    measurements = blocks.Measurements(measure)
    noise = corner.slicer_noise_v(measurements, 0, 1)
    # white noise through a 100 ps window has a noise bandwidth of 5 GHz
    assert noise == pytest.approx(NOISE_DENSITY * math.sqrt(5e9), rel=0.05)
    assert corner.slicer_noise_v(measurements, 15, 1) == pytest.approx(2 * noise, rel=1e-6)
    wide = blocks.Measurements(write_synthetic(tmp_path / "wide", {"slicer_aperture_s": 25e-12}))
    assert corner.slicer_noise_v(wide, 0, 1) == pytest.approx(2 * noise, rel=0.1)


def test_corner_mismatch_raises(tmp_path):
    report("corner mismatch")
    measure = write_synthetic(tmp_path / "measure", {"corner": "ss"})
    with pytest.raises(blocks.MeasurementError, match="corner"):
        corner.run(measure, tmp_path / "out", "tt", "test_model", make_plots=False)


# Synthetic end to end

def test_synthetic_optimum_grows_with_length(synthetic_run):
    result, _ = synthetic_run
    codes = result["optimum_codes"]
    report(f"optimum codes {codes}, balance codes {result['balance_codes']}")
    assert codes["50"] > codes["10"]
    assert result["lengths"]["10"]["gain"] == 0
    assert result["lengths"]["50"]["gain"] == 1


def test_synthetic_balance_changes_sign_once(synthetic_run):
    result, _ = synthetic_run
    for length in ("10", "50"):
        record = result["lengths"][length]
        ratios = [row["ratio_random"] for row in record["balance"]]
        report(f"{length} m ratio {ratios[0]:.3f} .. {ratios[-1]:.3f}, balance {record['balance_code']}")
        assert record["balance_sign_changes"] == 1
        assert not record["balance_at_limit"]
        assert np.all(np.diff(ratios) < 0)


def test_synthetic_full_swing_eye(synthetic_run):
    result, out = synthetic_run
    swing = 240e-6 * 560 * 0.7 * 10 ** (10 / 20)
    entry = corner.eye_at(out, 10, 15, 0)
    report(f"10 m code 15 gain low eye {entry['eye_mv']:.1f} mV against {1e3 * swing:.1f} mV")
    assert entry["eye_mv"] == pytest.approx(1e3 * swing, rel=0.01)
    assert 0 <= entry["centre_ui"] < 1
    assert corner.eye_at(result, 10, 15, 1)["eye_mv"] == pytest.approx(2 * entry["eye_mv"], rel=0.01)


def test_synthetic_tables(synthetic_run):
    result, out = synthetic_run
    for length in (10, 50):
        parsed = train.read_table(out / f"tables_{length}m.txt")
        low, high = channel.levels(length)
        report(f"{length} m tables, optimum {parsed['optimum']}")
        assert parsed["corner"] == "tt" and parsed["length_m"] == length
        assert parsed["bit_rate_mbps"] == 1250
        assert parsed["low_na"] == round(low * 1e9)
        assert parsed["optimum"] == result["optimum_codes"][str(length)]
        total = sum(parsed["cursor"][(0, k)] for k in range(-2, 7))
        assert total == pytest.approx((high - low) * 1e9, rel=0.02)
        main = parsed["cursor"][(0, 0)]
        assert main > max(abs(parsed["cursor"][(0, k)]) for k in range(-2, 7) if k)

        # Drift asks for a higher code below the balance and a lower one above it
        assert parsed["drift"][0][1] > 0 > parsed["drift"][15][1]
        assert all(parsed["drift"][code][2] > 0 for code in range(16))
        assert parsed["cmp_offset_uv"] == 2000
        word = 16 / BIT_RATE
        assert parsed["mismatch_uv"] == round(20e-9 * word / 35e-15 * 1e6)
        assert parsed["rc_ramp_ns"][8] == 2560 and parsed["rc_ramp_ns"][9] == 2688

        # Threshold offset carries the slicer's 3 mV through the chain's DC gain
        gain_dc = 560 * 0.7 * 10 ** ((16 if length == 50 else 10) / 20)
        assert parsed["offset_na"] == pytest.approx(3e-3 / gain_dc * 1e9, abs=1.5)
        assert parsed["dac_step_na"] == 2000


def test_lane_model_without_noise_matches(synthetic_run, tmp_path):
    result, out = synthetic_run
    measure = write_synthetic(tmp_path / "measure")
    for path in measure.glob("noise_code*.csv"):
        path.unlink()
    with pytest.raises(blocks.MeasurementError, match="noise_code"):
        corner.run(measure, tmp_path / "full", "tt", "test_model", make_plots=False)

    # Run 50 m alone without the noise, as the lane bench does
    report("model at 50 m without noise or budgets")
    lean = corner.run(measure, tmp_path / "lean", "tt", "test_model", make_plots=False, lengths=(50,),
                      budgets=False)
    assert list(lean["lengths"]) == ["50"]
    record, reference = lean["lengths"]["50"], result["lengths"]["50"]
    assert "budgets" not in record and "budgets" in reference
    assert record["gains"] == reference["gains"]
    assert record["optimum_code"] == reference["optimum_code"]
    assert record["balance_code"] == reference["balance_code"]
    assert (tmp_path / "lean" / "tables_50m.txt").read_text() == (out / "tables_50m.txt").read_text()
    assert not (tmp_path / "lean" / "tables_10m.txt").exists()
    entry = corner.eye_at(lean, 50, 15, 1)
    assert entry == corner.eye_at(result, 50, 15, 1)
    assert corner.clock_phase_s(lean, 50, 15, 1) == corner.clock_phase_s(result, 50, 15, 1)


class _FlatChain:
    def __init__(self, gain_dc):
        self.gain_dc = gain_dc

    def dc_gain(self, code, gain):
        return self.gain_dc


def _dc_point(step, offset, gain_dc, codes, photocurrent=41.7e-6):
    volts = [gain_dc * (photocurrent - (step * code - 64e-6 + offset)) for code in codes]
    return {"dc_transfer": {"50": {"photocurrent_a": photocurrent, "gain": 1, "code": 8,
                                   "dac_codes": list(codes), "vdiff_v": volts}}}


def test_dac_transfer_recovers_step_and_offset():
    from model import corner
    print("checking the DAC transfer on a known chain")
    scalars = _dc_point(2.08e-6, 23e-6, 2200.0, (45, 61))
    step, offset = corner.dac_transfer(scalars, _FlatChain(2200.0), 50)
    assert abs(step - 2.08e-6) < 1e-12
    assert abs(offset - 23e-6) < 1e-12

    # codes given high first, and a negative offset
    scalars = _dc_point(1.9e-6, -7e-6, 2200.0, (61, 45))
    step, offset = corner.dac_transfer(scalars, _FlatChain(2200.0), 50)
    assert abs(step - 1.9e-6) < 1e-12
    assert abs(offset + 7e-6) < 1e-12


def test_dac_transfer_rejects_wrong_signs_and_defaults():
    from model import corner
    from model.blocks import MeasurementError
    print("checking the DAC transfer's refusals")
    scalars = _dc_point(2e-6, 0.0, 2200.0, (45, 61))
    with pytest.raises(MeasurementError):
        corner.dac_transfer(scalars, _FlatChain(-2200.0), 50)
    backwards = _dc_point(-2e-6, 0.0, 2200.0, (45, 61))
    with pytest.raises(MeasurementError):
        corner.dac_transfer(backwards, _FlatChain(2200.0), 50)
    with pytest.raises(MeasurementError):
        corner.dac_transfer({}, _FlatChain(2200.0), 10)


# Logic tables

def table_inputs(**changes):
    inputs = {
        "run": "test_model", "corner": "ss", "length_m": 50, "bit_rate": 1.25e9, "low_a": 16.7e-6,
        "dac_step_a": 2.08e-6, "offset_a": -22.4e-6,
        "cursors_na": [[code, 50000 - code, 3, 2, 1, 0, -1, -2, -3] for code in range(16)],
        "drift_uv": [(120.4 - 10 * code, 118.6 - 10 * code, 40.2) for code in range(16)],
        "mismatch_uv": -35.4, "cmp_offset_uv": 1520.6,
        "rc_ramp_ns": [2000 + 100 * trim for trim in range(16)], "optimum": 11, "spread_codes": 23.6,
    }
    inputs.update(changes)
    return inputs


def test_tables_known_values(tmp_path):
    report("table writer known values")
    path = tables.write_tables(tmp_path / "tables_50m.txt", **table_inputs())
    lines = path.read_text().splitlines()
    assert lines[0] == "# generated by model/tables.py in test_model"
    parsed = train.read_table(path)
    assert parsed["corner"] == "ss" and parsed["bit_rate_mbps"] == 1250
    assert parsed["dac_step_na"] == 2080 and parsed["offset_na"] == -22400
    assert parsed["mismatch_uv"] == -35 and parsed["cmp_offset_uv"] == 1521
    assert parsed["drift"][0] == (120, 119, 40) and parsed["drift"][15] == (-30, -31, 40)
    assert parsed["rc_ramp_ns"][0] == 2000 and parsed["rc_ramp_ns"][15] == 3500
    assert parsed["cursor"][(3, -2)] == 3 and parsed["cursor"][(3, -1)] == 49997
    assert parsed["optimum"] == 11 and parsed["spread_codes"] == 24
    half = tables.write_tables(tmp_path / "half.txt", **table_inputs(bit_rate=625e6))
    assert train.read_table(half)["bit_rate_mbps"] == 625


@pytest.mark.parametrize("key, value", [
    ("drift_uv", [(1.0, 1.0, 1.0)] * 15), ("drift_uv", [(1.0, 1.0)] * 16),
    ("drift_uv", [(1.0, 1.0, -5.0)] * 16), ("drift_uv", [(1.0, float("nan"), 1.0)] * 16),
    ("rc_ramp_ns", [2000.0] * 15), ("rc_ramp_ns", [0.0] * 16), ("mismatch_uv", None),
    ("cmp_offset_uv", float("inf")), ("bit_rate", 1e9), ("dac_step_a", 0.0), ("optimum", 16),
    ("cursors_na", [[0] * 8] * 16),
])
def test_tables_refuse_bad_input(tmp_path, key, value):
    report(f"table writer refuses {key}")
    with pytest.raises((ValueError, TypeError)):
        tables.write_tables(tmp_path / "tables.txt", **table_inputs(**{key: value}))


def test_tables_need_every_input(tmp_path):
    report("table writer without the comparator offset")
    inputs = table_inputs()
    del inputs["cmp_offset_uv"]
    with pytest.raises(TypeError):
        tables.write_tables(tmp_path / "tables.txt", **inputs)


# Drift of the chopped detectors

class _FlatPath:
    """Chain and filter paths of constant gain, for a drift with a closed form."""

    def __init__(self, chain_gain, lowpass_gain, plate_f=35e-15, mismatch_a=10e-9):
        self.chain_gain = chain_gain
        flat = lambda value: (lambda freq: value + 0j * np.asarray(freq, dtype=float))  # noqa: E731
        self.filter_lp = [flat(lowpass_gain), flat(lowpass_gain)]
        self.filter_band = [flat(1.0), flat(1.0)]
        vin = np.linspace(-0.2, 0.2, 41)
        self.detector_vin, self.detector_iout = vin, 3e-4 * vin ** 2
        self.scalars = {"comparator_offset_v": 1e-3, "plate_capacitance_f": plate_f,
                        "plate_mismatch_a": mismatch_a}

    def response(self, length_m, code, gain):
        return lambda freq: self.chain_gain + 0j * np.asarray(freq, dtype=float)


@pytest.mark.parametrize("lowpass_gain", [1.3, 0.8])
def test_drift_per_word_known_answer(lowpass_gain):
    report(f"drift per word, low-pass gain {lowpass_gain}")
    path = _FlatPath(2000.0, lowpass_gain)
    balance = adapt.Balance(path, path, BIT_RATE)
    row = balance.evaluate(50, 0, 1)
    low, high = channel.levels(50)
    swing = 2000.0 * (high - low) / 2
    expected = 3e-4 * (lowpass_gain ** 2 - 1) * swing ** 2 * 16 / BIT_RATE / 35e-15
    # the NRZ series stops at four times the bit rate, which drops 2.6 % of a flat chain's power
    assert row["drift_prbs7_v"] == pytest.approx(expected, rel=0.03)
    assert row["drift_random_v"] == pytest.approx(expected, rel=0.03)
    assert row["drift_sigma_v"] < 0.02 * abs(expected)
    assert (row["up_random"] > 0.5) == (lowpass_gain > 1)
    assert balance.mismatch_v() == pytest.approx(10e-9 * 16 / BIT_RATE / 35e-15)
    assert balance.lowpass_gain(1) == pytest.approx(lowpass_gain)


# Low-pass gain search

def test_gain_search_crossing_known_answer():
    from model import gain_search
    report("balance crossing of known ratios")
    ratios = [1.2, 1.1, 1.0 + 1e-12, 0.9, 0.8]
    assert gain_search.crossing(ratios, 1.0) == pytest.approx(2.0, abs=1e-6)
    assert gain_search.crossing(ratios, (1 / 0.95) ** 0.5) == pytest.approx(2.5, abs=1e-6)
    assert gain_search.crossing(ratios, 0.5) == -0.5
    assert gain_search.crossing(ratios, 2.0) == 4.5
    assert gain_search.settled(ratios, (1 / 0.95) ** 0.5) == pytest.approx(2.0, abs=1e-6)
    assert gain_search.settled(ratios, 0.5) == 0.0
    assert gain_search.settled(ratios, 2.0) == 4.0


@pytest.mark.parametrize("order", [1, -1])
def test_gain_search_minimax_in_both_orders(order):
    from model import gain_search
    report(f"gain search over two corners, order {order}")
    ramp = [1.1 - 0.02 * code for code in range(16)]
    corners = [("tt", (ramp, 7)), ("ss", (ramp, 3))]
    scale, distances = gain_search.search(dict(corners[::order]))
    # the ramp crosses one at code 5 and settles at 4.5, so the best scale moves it to 5
    assert scale == pytest.approx(1.005, abs=0.001)
    assert distances["tt"] == pytest.approx(-2.0, abs=0.05)
    assert distances["ss"] == pytest.approx(2.0, abs=0.05)
    with pytest.raises(ValueError):
        gain_search.search({})
