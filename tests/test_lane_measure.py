"""Lane measurement tests"""

import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import lane_measure  # noqa: E402

UI = 0.8e-9
VDD = 1.8


def prbs7(count=127):
    state = [1] * 7
    bits = []
    for _ in range(count):
        bit = state[6] ^ state[5]
        bits.append(state[6])
        state = [bit] + state[:6]
    return numpy.array(bits)


def pwl(time, change_times, levels, start_level, edge=50e-12):
    points_t = [time[0] - 1.0]
    points_v = [start_level]
    level = start_level
    for change, new_level in zip(change_times, levels):
        points_t += [change - edge / 2, change + edge / 2]
        points_v += [level, new_level]
        level = new_level
    points_t.append(time[-1] + 1.0)
    points_v.append(level)
    return numpy.interp(time, points_t, points_v)


def demux_outputs(bits, byte_count):
    """Synthetic byte0..byte7 and word_clk of the demultiplexer."""
    time = numpy.arange(0, (byte_count + 1) * 8 * UI, 10e-12)
    byte_period = 8 * UI

    # Change bytes at the byte-clock falling edge, toggle word_clk half a byte later
    loads = 2e-9 + numpy.arange(byte_count) * byte_period
    toggles = loads + byte_period / 2
    outputs = []
    for position in range(8):
        levels = VDD * bits[position:8 * byte_count:8]
        outputs.append(pwl(time, loads, levels, 0.0))
    clock_levels = VDD * (numpy.arange(byte_count) % 2 == 0)
    word_clk = pwl(time, toggles, clock_levels, 0.0)
    return time, outputs, word_clk, toggles


def centre_waveform(bits, bit_start, centre, amplitude, pre=0.0, post=0.0):
    """Piecewise-linear waveform through one point a UI at a known phase."""
    symbols = 2.0 * bits - 1.0
    values = amplitude * (symbols + post * numpy.roll(symbols, 1)
                          + pre * numpy.roll(symbols, -1))
    time = bit_start + numpy.arange(bits.size) * UI + centre
    return time, values


# Wrdata files

def test_read_vectors_real_wrdata():
    vectors = lane_measure.read_vectors(CASES / "wrdata_lane_short.txt")
    print("vectors:", list(vectors))
    assert list(vectors) == ["time", "v(a)", "v(b)", "i(v1)"]
    assert vectors["time"].size == 12
    assert vectors["v(a)"][2] == pytest.approx(1.44e-2)
    assert vectors["time"][-1] == pytest.approx(5.2e-11)
    assert vectors["i(v1)"][5] < 0


@pytest.mark.parametrize("name", ["wrdata_missing.txt", "wrdata_empty.txt",
                                  "wrdata_header_mismatch.txt", "wrdata_garbled.txt"])
def test_read_vectors_rejects_bad_files(name):
    print("reading", name)
    with pytest.raises(ValueError):
        lane_measure.read_vectors(CASES / name)


def test_read_vectors_rejects_header_only(tmp_path):
    path = tmp_path / "header_only.txt"
    path.write_text(" time v(q)\n")
    with pytest.raises(ValueError):
        lane_measure.read_vectors(path)


# Crossings

def test_crossings_direction_and_interpolation():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = numpy.array([0.0, 2.0, 0.0, 4.0, 0.0])
    rising = lane_measure.crossings(time, signal, 1.0, rising=True)
    falling = lane_measure.crossings(time, signal, 1.0, rising=False)
    print("rising", rising, "falling", falling)
    numpy.testing.assert_allclose(rising, [0.5, 2.25])
    numpy.testing.assert_allclose(falling, [1.5, 3.75])


# Demultiplexer bit stream

def test_bits_from_demux_rebuilds_stream():
    sent = prbs7(96)
    time, outputs, word_clk, toggles = demux_outputs(sent, 12)
    bits, captures = lane_measure.bits_from_demux(time, outputs, word_clk, VDD)
    print("bits", "".join(map(str, bits[:24])), "captures", len(captures))
    numpy.testing.assert_array_equal(bits, sent)

    # Check capture times and edge kinds
    assert len(captures) == 12
    numpy.testing.assert_allclose([c[0] for c in captures], toggles, atol=1e-12)
    assert [c[1] for c in captures] == [k % 2 == 0 for k in range(12)]

    # Confirm that swapped orders would not pass
    bytes_sent = sent.reshape(-1, 8)
    assert not numpy.array_equal(bytes_sent[:, ::-1].reshape(-1), sent)
    swapped = numpy.concatenate([bytes_sent[0::2], bytes_sent[1::2]]).reshape(-1)
    assert not numpy.array_equal(swapped, sent)


def test_bits_from_demux_output_order_matters():
    sent = prbs7(96)
    time, outputs, word_clk, _ = demux_outputs(sent, 12)
    bits, _ = lane_measure.bits_from_demux(time, outputs[::-1], word_clk, VDD)
    assert not numpy.array_equal(bits, sent)
    numpy.testing.assert_array_equal(bits.reshape(-1, 8), sent.reshape(-1, 8)[:, ::-1])


def test_bits_from_demux_needs_eight_outputs():
    sent = prbs7(96)
    time, outputs, word_clk, _ = demux_outputs(sent, 12)
    with pytest.raises(ValueError):
        lane_measure.bits_from_demux(time, outputs[:7], word_clk, VDD)


# Alignment and error count

def test_align_known_errors_at_known_offset():
    pattern = prbs7()
    received = pattern[(37 + numpy.arange(200)) % 127].copy()
    for index in (5, 50, 150):
        received[index] ^= 1
    offset, errors = lane_measure.align(received, pattern)
    print("offset", offset, "errors", errors)
    assert (offset, errors) == (37, 3)


def test_align_shifted_stream():
    pattern = prbs7()
    received = pattern[(90 + numpy.arange(127)) % 127]
    assert lane_measure.align(received, pattern) == (90, 0)


def test_align_inverted_stream_has_no_alignment():
    pattern = prbs7()
    received = 1 - pattern[(12 + numpy.arange(127)) % 127]
    offset, errors = lane_measure.align(received, pattern)
    print("inverted: offset", offset, "errors", errors)
    assert offset is None
    assert errors == 127


def test_align_quarter_limit():
    pattern = prbs7()
    received = pattern[(60 + numpy.arange(127)) % 127].copy()
    received[:31] ^= 1
    assert lane_measure.align(received, pattern) == (60, 31)
    received[31:33] ^= 1
    assert lane_measure.align(received, pattern) == (None, 127)


def test_align_empty_stream():
    assert lane_measure.align([], prbs7()) == (None, 0)


def test_compare_skips_settling():
    pattern = prbs7()
    received = numpy.concatenate([numpy.zeros(40, int),
                                  pattern[(21 + numpy.arange(127)) % 127]])
    received[40 + 100] ^= 1
    result = lane_measure.compare(received, pattern, 40)
    print(result)
    assert result == {"errors": 1, "bits": 127, "offset": 21}


# Eye height and chain delay

def test_eye_height_late_centre_with_isi():
    bits = numpy.tile(prbs7(), 2)
    centre = 40 / 64 * UI
    time, vdiff = centre_waveform(bits, 1e-9, centre, 0.1, pre=0.1, post=0.2)
    eye = lane_measure.eye_height(time, vdiff, 1e-9, UI, bits)
    print("height", eye["height_v"], "centre", eye["centre_s"])
    assert eye["height_v"] == pytest.approx(0.14, abs=1e-9)
    assert eye["centre_s"] == pytest.approx(centre, abs=1e-13)
    assert eye["heights"].size == 64
    assert numpy.argmax(eye["heights"]) == 40


def test_eye_height_early_centre():
    bits = numpy.tile(prbs7(), 2)
    centre = 20 / 64 * UI
    time, vdiff = centre_waveform(bits, 1e-9, centre, 0.05, post=0.25)
    eye = lane_measure.eye_height(time, vdiff, 1e-9, UI, bits)
    assert eye["height_v"] == pytest.approx(0.075, abs=1e-9)
    assert eye["centre_s"] == pytest.approx(centre, abs=1e-13)


def test_eye_height_closed_eye_is_negative():
    bits = numpy.tile(prbs7(), 2)
    time, vdiff = centre_waveform(bits, 1e-9, 32 / 64 * UI, 0.1, pre=0.5, post=0.7)
    eye = lane_measure.eye_height(time, vdiff, 1e-9, UI, bits)
    print("closed eye", eye["height_v"])
    assert eye["height_v"] == pytest.approx(-0.04, abs=1e-9)


@pytest.mark.parametrize("levels", [[0.3, -0.25, 0.2, -0.1, 0.4, -0.3],
                                    [0.2, -0.1, 0.3, -0.25, 0.4, -0.3],
                                    [0.4, -0.3, 0.3, -0.25, 0.2, -0.1]])
def test_eye_height_picks_worst_in_any_order(levels):
    bits = numpy.array([1, 0, 1, 0, 1, 0])
    starts = 1e-9 + numpy.arange(bits.size) * UI
    time = numpy.ravel(numpy.column_stack([starts + 0.01 * UI, starts + 0.99 * UI]))
    time = numpy.concatenate([[0.0], time, [time[-1] + UI]])
    vdiff = numpy.repeat(levels, 2)
    vdiff = numpy.concatenate([[levels[0]], vdiff, [levels[-1]]])
    eye = lane_measure.eye_height(time, vdiff, 1e-9, UI, bits)
    assert eye["height_v"] == pytest.approx(0.2 - (-0.1))
    assert eye["centre_s"] == pytest.approx(0.5 * UI, abs=UI / 64)


def test_eye_height_needs_both_symbols():
    bits = numpy.ones(20, int)
    time, vdiff = centre_waveform(bits, 1e-9, 0.5 * UI, 0.1)
    with pytest.raises(ValueError):
        lane_measure.eye_height(time, vdiff, 1e-9, UI, bits)


def test_sample_error_ui_sign_and_wrap():
    assert lane_measure.sample_error_ui(0.6e-9, 0.4e-9, UI) == pytest.approx(0.25)
    assert lane_measure.sample_error_ui(0.4e-9, 0.6e-9, UI) == pytest.approx(-0.25)
    assert lane_measure.sample_error_ui(0.1e-9, 0.7e-9, UI) == pytest.approx(0.25)
    assert lane_measure.sample_error_ui(1.3e-9, 0.1e-9, UI) == pytest.approx(0.5)
    assert lane_measure.sample_error_ui(0.0, 0.4e-9, UI) == pytest.approx(0.5)


@pytest.mark.parametrize("delay_ui", [5 + 24 / 64, 3.0, 0.75])
def test_chain_delay_known_delay(delay_ui):
    bits = numpy.tile(prbs7(), 2)
    delay = delay_ui * UI
    time, vdiff = centre_waveform(bits, 1e-9 + delay, 0.5 * UI, 0.1)
    found = lane_measure.chain_delay(time, vdiff, 1e-9, UI, bits)
    print("delay", delay_ui, "found", found / UI)
    assert found == pytest.approx(delay, abs=UI / 64)

    # Check that the found delay centres the eye
    eye = lane_measure.eye_height(time, vdiff, 1e-9 + found, UI, bits)
    assert eye["centre_s"] == pytest.approx(0.5 * UI, abs=UI / 32)
    assert eye["height_v"] == pytest.approx(0.2, rel=0.05)


def test_chain_delay_with_isi_and_offset_bits():
    bits = numpy.tile(prbs7(), 2)
    delay = (7 + 10 / 64) * UI
    time, vdiff = centre_waveform(bits, 1e-9 + delay, 0.5 * UI, 0.1, pre=0.1, post=0.2)
    found = lane_measure.chain_delay(time, vdiff, 1e-9, UI, bits)
    assert found == pytest.approx(delay, abs=UI / 16)
    later = lane_measure.chain_delay(time, vdiff, 1e-9 - UI, UI, bits)
    assert later == pytest.approx(delay + UI, abs=UI / 16)


# Latency

def test_latency_ui_known_answer():
    assert lane_measure.latency_ui(10e-9, 30e-9, UI) == pytest.approx(25.0)
    with pytest.raises(ValueError):
        lane_measure.latency_ui(30e-9, 10e-9, UI)


def test_word_load_times_are_rising_edges():
    sent = prbs7(48)
    time, _, word_clk, toggles = demux_outputs(sent, 6)
    loads = lane_measure.word_load_times(time, word_clk, VDD)
    numpy.testing.assert_allclose(loads, toggles[0::2], atol=1e-12)


def test_word_latency_uses_rising_load():
    sent_edges = 2e-9 + numpy.arange(300) * UI

    # Skew the falling edges so that a word paired the wrong way gives another latency
    captures = [(20e-9 + (k // 2) * 16 * UI + (k % 2) * 6.0e-9, k % 2 == 0) for k in range(8)]

    # Expect the word of captures 3 and 4, whose first bit is pattern bit 13
    latency = lane_measure.word_latency(captures, 16, 5, sent_edges, UI)
    expected = ((20e-9 + 2 * 16 * UI) - (2e-9 + 13 * UI)) / UI
    print("latency", latency, "expected", expected)
    assert latency == pytest.approx(41.5)
    assert latency == pytest.approx(expected)


def test_word_latency_first_capture_falling():
    sent_edges = 2e-9 + numpy.arange(300) * UI
    captures = [(20e-9 + k * 8 * UI, k % 2 == 1) for k in range(8)]
    latency = lane_measure.word_latency(captures, 0, 0, sent_edges, UI)
    assert latency == pytest.approx(((20e-9 + 8 * UI) - 2e-9) / UI)


def test_word_latency_without_alignment_fails():
    captures = [(20e-9 + k * 8 * UI, k % 2 == 0) for k in range(8)]
    with pytest.raises(ValueError):
        lane_measure.word_latency(captures, 16, None, numpy.arange(300) * UI, UI)


# Energy

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_energy_constant_current(sign):
    time = numpy.linspace(0, 100e-9, 501)
    current = numpy.full(time.size, sign * 10e-3)
    energy = lane_measure.energy_pj_per_bit(time, current, 1.8, 1.25e9, 20e-9, 80e-9)
    print("sign", sign, "energy", energy)
    assert energy == pytest.approx(14.4)


def test_energy_uses_uneven_time_steps():
    time = numpy.concatenate([numpy.linspace(0, 50e-9, 1001),
                              numpy.linspace(50.001e-9, 100e-9, 11)])
    current = numpy.where(time > 50e-9, -20e-3, 0.0)
    energy = lane_measure.energy_pj_per_bit(time, current, 1.8, 1.25e9, 0.0, 100e-9)
    assert energy == pytest.approx(14.4, rel=1e-3)


@pytest.mark.parametrize("window", [(-1e-9, 50e-9), (10e-9, 101e-9), (60e-9, 40e-9)])
def test_energy_rejects_window_outside_data(window):
    time = numpy.linspace(0, 100e-9, 101)
    with pytest.raises(ValueError):
        lane_measure.energy_pj_per_bit(time, numpy.full(101, 1e-3), 1.8, 1.25e9, *window)


# Plot and figures

def test_plot_eye_writes_png(tmp_path):
    import matplotlib.image

    bits = numpy.tile(prbs7(), 2)
    time, vdiff = centre_waveform(bits, 1e-9, 0.5 * UI, 0.1, post=0.2)
    path = lane_measure.plot_eye(time, vdiff, UI, 1e-9, tmp_path / "eye.png", "eye, tt")
    image = matplotlib.image.imread(path)
    print("image", image.shape)
    assert image.shape[:2] == (400, 640)
    with pytest.raises(ValueError):
        lane_measure.plot_eye(time[:2], vdiff[:2], UI, 1e-9, tmp_path / "short.png", "short")


def test_text_figures():
    text = lane_measure.text_figures({"errors": 0, "bits": numpy.int64(127),
                                      "eye_mv": -12.5, "energy_pj_per_bit": 14.4000001})
    print(text)
    assert text == "errors = 0\nbits = 127\neye_mv = -12.5\nenergy_pj_per_bit = 14.4\n"


@pytest.mark.parametrize("value", [None, float("nan"), float("inf"), True])
def test_text_figures_rejects_missing_values(value):
    with pytest.raises(ValueError):
        lane_measure.text_figures({"eye_mv": value})


# Slicer offset

def slicer_ramp(offset, span=6e-3, cycles=40, delay=0.35e-9):
    """Rising input ramp with the decision of every clock edge latched on q after delay."""
    step = 5e-12
    time = numpy.arange(0, (cycles + 4) * UI, step)
    start, stop = 2 * UI, (2 + cycles) * UI
    vdiff = numpy.interp(time, [start, stop], [-span, span])
    edges = numpy.arange(1, cycles + 4) * UI + 0.1 * UI
    clock = numpy.zeros_like(time)
    q = numpy.zeros_like(time)
    for edge in edges:
        clock[(time >= edge) & (time < edge + UI / 2)] = VDD
        decided = numpy.interp(edge, time, vdiff) > offset
        q[(time >= edge + delay) & (time < edge + UI + delay)] = VDD if decided else 0.0
    return time, vdiff, q, clock, start, stop


@pytest.mark.parametrize("offset", [2.1e-3, -3.4e-3])
def test_slicer_offset_known_answer(offset):
    print(f"slicer offset of {offset * 1e3:+.1f} mV", flush=True)
    time, vdiff, q, clock, start, stop = slicer_ramp(offset)
    found = lane_measure.slicer_offset(time, vdiff, q, clock, VDD, start, stop)
    resolution = 12e-3 / 40
    assert abs(found - offset) < resolution


def test_slicer_offset_inverted_decisions_fail():
    print("slicer offset with q inverted", flush=True)
    time, vdiff, q, clock, start, stop = slicer_ramp(1e-3)
    with pytest.raises(ValueError):
        lane_measure.slicer_offset(time, vdiff, VDD - q, clock, VDD, start, stop)


def test_slicer_offset_outside_ramp_fails():
    print("slicer offset beyond the ramp", flush=True)
    time, vdiff, q, clock, start, stop = slicer_ramp(9e-3)
    with pytest.raises(ValueError):
        lane_measure.slicer_offset(time, vdiff, q, clock, VDD, start, stop)


def test_slicer_offset_falling_input_fails():
    print("slicer offset on a falling ramp", flush=True)
    time, vdiff, q, clock, start, stop = slicer_ramp(1e-3)
    with pytest.raises(ValueError):
        lane_measure.slicer_offset(time, -vdiff, q, clock, VDD, start, stop)


def test_slicer_offset_garbled_input_fails():
    print("slicer offset with a non-finite sample", flush=True)
    time, vdiff, q, clock, start, stop = slicer_ramp(1e-3)
    vdiff[100] = numpy.nan
    with pytest.raises(ValueError):
        lane_measure.slicer_offset(time, vdiff, q, clock, VDD, start, stop)


# DC centre, plate currents and training summary

@pytest.mark.parametrize("codes", [(45, 61), (61, 45)])
def test_centre_dac_known_answer(codes):
    print(f"centre DAC from codes {codes}", flush=True)
    vdiff = [0.002 * (52.4 - code) for code in codes]
    assert lane_measure.centre_dac(codes, vdiff) == 52
    assert lane_measure.centre_dac(codes, [value + 0.02 for value in vdiff]) == 62
    assert lane_measure.centre_dac(codes, [0.002 * (300 - code) for code in codes]) == 255


def test_centre_dac_refuses_wrong_sign_and_garbage():
    print("centre DAC refusals", flush=True)
    with pytest.raises(ValueError):
        lane_measure.centre_dac((45, 61), [-0.01, 0.02])
    with pytest.raises(ValueError):
        lane_measure.centre_dac((45, 45), [0.01, 0.02])
    with pytest.raises(ValueError):
        lane_measure.centre_dac((45, 61), [float("nan"), 0.02])


def test_plate_mismatch_sign():
    print("plate mismatch", flush=True)
    assert lane_measure.plate_mismatch(5.02e-6, 5.0e-6, 5.0e-6, 5.0e-6) == pytest.approx(2e-8)
    assert lane_measure.plate_mismatch(5.0e-6, 5.0e-6, 5.02e-6, 5.0e-6) == pytest.approx(-2e-8)
    assert lane_measure.plate_mismatch(5.0e-6, 4.98e-6, 5.0e-6, 5.0e-6) == pytest.approx(2e-8)
    with pytest.raises(ValueError):
        lane_measure.plate_mismatch(5.0e-6, float("inf"), 5.0e-6, 5.0e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_training_in_both_orders(order):
    print(f"worst of training runs, order {order}", flush=True)
    runs = [{"code_error": 0, "settle_words": 1200, "settled": True, "locked": True, "adapt_timeout": False},
            {"code_error": 2, "settle_words": 3900, "settled": False, "locked": False, "adapt_timeout": True}]
    worst = lane_measure.worst_training(runs[::order])
    assert worst == {"code_error": 2, "settle_words": 3900, "settled": 0, "locked": 0, "adapt_timeout": 1}
    with pytest.raises(ValueError):
        lane_measure.worst_training([])


@pytest.mark.parametrize("model_mv, lane_mv, expected", [
    (150.4, 152.4, 1.3123),
    (100.0, 50.0, 100.0),
    (50.0, 100.0, 50.0),
])
def test_eye_error_known_answers(model_mv, lane_mv, expected):
    print(f"model eye {model_mv} mV against lane eye {lane_mv} mV", flush=True)
    assert lane_measure.eye_error_pct(model_mv, lane_mv) == pytest.approx(expected, rel=1e-3)


def test_eye_error_of_a_closed_or_garbled_eye():
    print("a closed transistor eye reads 1000 %, a missing one fails", flush=True)
    assert lane_measure.eye_error_pct(120.0, 0.0) == 1000.0
    assert lane_measure.eye_error_pct(120.0, -5.0) == 1000.0
    for model_mv, lane_mv in ((float("nan"), 100.0), (100.0, float("inf")), (None, 100.0)):
        with pytest.raises((ValueError, TypeError)):
            lane_measure.eye_error_pct(model_mv, lane_mv)
