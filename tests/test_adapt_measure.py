"""Adaptation path measurement tests"""

import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import adapt_measure  # noqa: E402
from runner import BenchError  # noqa: E402

VDD = 1.8
NETLIST = """* cells
.subckt adapt_filter inp inm lpp lpm bandp bandm rc_trim0 rc_trim1
+ rc_trim2 rc_trim3 half gain en ib vdd vss
.ends adapt_filter
.subckt power_detector inp inm out en ib vdd vss
.ends power_detector
"""


def report(message):
    print(f"test_adapt_measure: {message}", flush=True)


# Instances wired by port name

def test_ports_follow_continuation_lines():
    ports = adapt_measure.subckt_ports(NETLIST, "adapt_filter")
    assert ports == ["inp", "inm", "lpp", "lpm", "bandp", "bandm", "rc_trim0", "rc_trim1", "rc_trim2",
                     "rc_trim3", "half", "gain", "en", "ib", "vdd", "vss"]


def test_instance_wires_by_name():
    line = adapt_measure.instance(NETLIST, "power_detector", "xdet",
                                  {"inp": "a", "inm": "b", "out": "o", "en": "en", "ib": "ib",
                                   "vdd": "vdd", "vss": "0"})
    assert line == "xdet a b o en ib vdd 0 power_detector"


def test_instance_defaults_trim_and_gain():
    line = adapt_measure.instance(NETLIST, "adapt_filter", "xfilter",
                                  {"inp": "p", "inm": "p", "lpp": "1", "lpm": "2", "bandp": "3",
                                   "bandm": "4", "en": "en", "ib": "ib", "vdd": "vdd", "vss": "0"},
                                  adapt_measure.logic_default)
    assert line.split()[7:13] == ["0", "0", "0", "0", "0", "logic_high"]


def test_instance_missing_port_fails():
    with pytest.raises(BenchError):
        adapt_measure.instance(NETLIST, "power_detector", "xdet", {"inp": "a"})
    with pytest.raises(BenchError):
        adapt_measure.subckt_ports(NETLIST, "adapt_comparator")


# Mismatch header

HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include models.spice
.option seed=1
.temp 27
"""


def test_mismatch_header_switches_and_seeds():
    text = adapt_measure.mismatch_header(HEADER, 103)
    assert ".param MC_MM_SWITCH=1" in text
    assert ".param MC_PR_SWITCH=0" in text
    assert ".option seed=103" in text
    assert ".option seed=1\n" not in text
    assert text.count(".option seed") == 1


def test_mismatch_header_without_switch_fails():
    with pytest.raises(BenchError):
        adapt_measure.mismatch_header(HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"), 5)
    with pytest.raises(BenchError):
        adapt_measure.mismatch_header(HEADER + ".param MC_MM_SWITCH=0\n", 5)


# Detector sweep

def square_law_sweep(coefficient=1e-4, standing=3e-6):
    vin = numpy.linspace(-0.15, 0.15, 121)
    return vin, standing + coefficient * vin ** 2


def test_sweep_accepts_square_law():
    vin, iout = square_law_sweep()
    checked_vin, checked_iout = adapt_measure.check_sweep(vin, iout)
    assert numpy.array_equal(checked_vin, vin)
    assert checked_iout[-1] - checked_iout[60] == pytest.approx(1e-4 * 0.15 ** 2)


def test_sweep_rejects_falling_current_or_input():
    vin, iout = square_law_sweep()
    with pytest.raises(BenchError):
        adapt_measure.check_sweep(vin, -iout)
    with pytest.raises(BenchError):
        adapt_measure.check_sweep(vin[::-1], iout)
    with pytest.raises(BenchError):
        adapt_measure.check_sweep(vin[:3], iout[:3])
    broken = iout.copy()
    broken[10] = numpy.nan
    with pytest.raises(BenchError):
        adapt_measure.check_sweep(vin, broken)


def test_garbled_or_missing_file_fails(tmp_path):
    with pytest.raises(BenchError):
        adapt_measure.read(CASES / "wrdata_garbled.txt", ("time",))
    with pytest.raises(BenchError):
        adapt_measure.read(tmp_path / "none.txt", ("time",))
    with pytest.raises(BenchError):
        adapt_measure.read(CASES / "wrdata_header_mismatch.txt", ("time",))


def test_file_without_vector_fails(tmp_path):
    path = tmp_path / "detector.txt"
    path.write_text("vin iout\n0 1e-6\n0.01 1.1e-6\n")
    with pytest.raises(BenchError):
        adapt_measure.read(path, ("vin", "iout", "vsource"))


# Decision timing

def levels_at(source, times):
    """Value of a pwl() source string at the given times."""
    numbers = [float(value) for value in source[len("pwl("):-1].split()]
    return numpy.interp(times, numbers[0::2], numbers[1::2])


def test_control_waveforms_follow_the_logic():
    waves = adapt_measure.control_waveforms(VDD, 2)
    middles = [adapt_measure.word_start(0, word) + adapt_measure.WORD / 2 for word in range(1, 65)]
    reset = levels_at(waves["int_rst"], middles)
    swap = levels_at(waves["det_swap"], middles)
    strobe = levels_at(waves["strobe"], middles)
    assert list(numpy.nonzero(reset > VDD / 2)[0]) == [0, 32]
    assert list(numpy.nonzero(strobe > VDD / 2)[0]) == [31, 63]
    assert swap[0] == 0.0
    held = [index for index in range(63) if swap[index + 1] == swap[index]]
    assert held == [0, 16, 30, 32, 48, 62]
    assert numpy.all(numpy.isin(swap, [0.0, VDD]))


@pytest.mark.parametrize("decisions", [1, 2, 3])
def test_swap_window_is_balanced(decisions):
    levels = adapt_measure.swap_levels(decisions)
    for decision in range(decisions):
        window = levels[decision * 32 + 1: decision * 32 + 31]
        edges = sum(1 for first, second in zip(window, window[1:]) if first != second)
        report(f"decision {decision}: {window.count(0)} and {window.count(1)} words, {edges} swaps")
        assert len(window) == 30 and window.count(0) == window.count(1) == 15
        assert window[0] == window[-1] and edges == 28
    # the state that a decision starts in alternates
    assert [levels[decision * 32 + 1] for decision in range(decisions)] == [decision % 2 for decision in range(decisions)]


def test_control_waveforms_without_strobe():
    waves = adapt_measure.control_waveforms(VDD, 2, strobe=False)
    middles = [adapt_measure.word_start(0, word) + adapt_measure.WORD / 2 for word in range(1, 65)]
    assert numpy.all(levels_at(waves["strobe"], middles) == 0.0)


def decision_ramps(capacitance, current, offset=1e-3, step=0.05e-9):
    """Plate difference of three decisions: none, +current and -current on each plate."""
    stop = adapt_measure.word_start(3, 1)
    time = numpy.arange(0, stop, step)
    vdiff = numpy.zeros_like(time)
    for decision, sign in ((1, 1), (2, -1)):
        begin = adapt_measure.word_start(decision, 2)
        end = adapt_measure.word_start(decision, adapt_measure.WORDS + 1)
        inside = (time >= begin) & (time < end)
        # every plate takes the current, so the difference moves twice as fast
        vdiff[inside] = (2 * sign * current / capacitance) * (time[inside] - begin) + offset
    return time, vdiff


@pytest.mark.parametrize("capacitance", [50e-15, 185e-15, 400e-15])
def test_capacitance_known_answer(capacitance):
    current = adapt_measure.CAP_CURRENT_A
    time, vdiff = decision_ramps(capacitance, current)
    plus_v, length = adapt_measure.integrated(time, vdiff, 1)
    minus_v, _ = adapt_measure.integrated(time, vdiff, 2)
    found = adapt_measure.capacitance_from_decisions(plus_v, minus_v, current, length)
    report(f"{capacitance * 1e15:.0f} fF read as {found * 1e15:.2f} fF")
    assert found == pytest.approx(capacitance, rel=0.01)


def test_capacitance_swapped_sign_fails():
    current = adapt_measure.CAP_CURRENT_A
    time, vdiff = decision_ramps(185e-15, current)
    plus_v, length = adapt_measure.integrated(time, -vdiff, 1)
    minus_v, _ = adapt_measure.integrated(time, -vdiff, 2)
    with pytest.raises(BenchError):
        adapt_measure.capacitance_from_decisions(plus_v, minus_v, current, length)


def test_integrated_short_run_fails():
    time, vdiff = decision_ramps(185e-15, 20e-9)
    half = time.size // 2
    with pytest.raises(BenchError):
        adapt_measure.integrated(time[:half], vdiff[:half], 2)


# Comparator offset

def strobed_ramp(threshold, rising=True, count=40, step=0.5e-3, dither=()):
    vdiff = -0.01 + step * numpy.arange(count) + 0.1e-3
    if not rising:
        vdiff = vdiff[::-1]
    decisions = vdiff > threshold
    for index in dither:
        decisions[index] = not decisions[index]
    return vdiff, decisions


@pytest.mark.parametrize("threshold", [-4.3e-3, 0.0, 2.3e-3])
def test_flip_known_answer_both_directions(threshold):
    for rising in (True, False):
        vdiff, decisions = strobed_ramp(threshold, rising)
        found = adapt_measure.flip_voltage(vdiff, decisions)
        assert abs(found - threshold) <= 0.25e-3


def test_flip_tolerates_dither_near_threshold():
    vdiff, decisions = strobed_ramp(1.0e-3)
    crossing = int(numpy.argmax(decisions))
    vdiff, decisions = strobed_ramp(1.0e-3, dither=(crossing, crossing - 1))
    assert abs(adapt_measure.flip_voltage(vdiff, decisions) - 1.0e-3) <= 0.5e-3


def test_flip_rejects_garbled_ramps():
    vdiff, decisions = strobed_ramp(0.0)
    with pytest.raises(BenchError):
        adapt_measure.flip_voltage(vdiff, ~decisions)
    with pytest.raises(BenchError):
        adapt_measure.flip_voltage(vdiff, numpy.zeros_like(decisions))
    with pytest.raises(BenchError):
        adapt_measure.flip_voltage(numpy.concatenate([vdiff[:30], vdiff[30:][::-1]]), decisions)
    with pytest.raises(BenchError):
        adapt_measure.flip_voltage(vdiff[::4], decisions[::4])
    wide = decisions.copy()
    wide[5] = True
    with pytest.raises(BenchError):
        adapt_measure.flip_voltage(vdiff, wide)


def test_worst_offset_both_orders():
    offsets = [1.2e-3, -3.4e-3, 2.5e-3, 0.1e-3]
    assert adapt_measure.worst_offset(offsets) == pytest.approx(3.4e-3)
    assert adapt_measure.worst_offset(offsets[::-1]) == pytest.approx(3.4e-3)
    assert adapt_measure.worst_offset([-1e-3, 2e-3]) == pytest.approx(2e-3)
    assert adapt_measure.worst_offset([2e-3, -1e-3]) == pytest.approx(2e-3)


def test_worst_offset_rejects_no_sample():
    with pytest.raises(BenchError):
        adapt_measure.worst_offset([])
    with pytest.raises(BenchError):
        adapt_measure.worst_offset([1e-3, float("nan")])


def triangle_run(rising_flip, falling_flip, step=0.05e-9):
    """Plate difference and decision of a strobed triangle ramp with a given flip each way."""
    start = adapt_measure.OFFSET_SETTLE_S
    period = adapt_measure.OFFSET_STROBE_S
    strobes = adapt_measure.OFFSET_STROBES
    ramp = adapt_measure.OFFSET_RAMP_V
    turn = start + strobes * period
    stop = turn + strobes * period
    time = numpy.arange(0, stop + step, step)
    vdiff = numpy.interp(time, [0, start, turn, stop], [-ramp, -ramp, ramp, -ramp])
    decision = numpy.zeros_like(time)
    state = False
    for edge in numpy.arange(start + period / 2, stop, period):
        level = numpy.interp(edge, time, vdiff)
        state = level > (rising_flip if edge < turn else falling_flip)
        decision[time >= edge + 0.5e-9] = VDD if state else 0.0
    return {"time": time, "vdiff": vdiff, "decision": decision}, start, turn, stop


def test_ramp_offset_known_answer():
    vectors, start, turn, stop = triangle_run(3.1e-3, -1.2e-3)
    rising, falling = adapt_measure.ramp_offset(vectors, VDD, start, turn, stop)
    report(f"flips read as {rising * 1e3:+.2f} and {falling * 1e3:+.2f} mV")
    assert abs(rising - 3.1e-3) <= 0.3e-3
    assert abs(falling + 1.2e-3) <= 0.3e-3


def test_ramp_offset_swapped_polarity_fails():
    vectors, start, turn, stop = triangle_run(1e-3, 1e-3)
    vectors["decision"] = VDD - vectors["decision"]
    with pytest.raises(BenchError):
        adapt_measure.ramp_offset(vectors, VDD, start, turn, stop)


def test_ramp_offset_short_run_fails():
    vectors, start, turn, stop = triangle_run(1e-3, 1e-3)
    short = {name: values[: len(values) // 2] for name, values in vectors.items()}
    with pytest.raises(BenchError):
        adapt_measure.ramp_offset(short, VDD, start, turn, stop)
