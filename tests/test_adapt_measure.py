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


def strobed_vectors(levels, threshold, share=0.5, step=0.05e-9):
    """Plate difference and decision of a comparator that decides on what the strobe leaves.

    The difference falls to share of its value at each strobe edge, and the decision is up when
    that is above the threshold. The flip referred to the plates is threshold / share.
    """
    edges = adapt_measure.strobe_edges(len(levels))
    stop = edges[-1] + adapt_measure.OFFSET_PERIOD_S
    time = numpy.arange(0, stop + step, step)
    vdiff = numpy.full_like(time, levels[0])
    decision = numpy.zeros_like(time)
    for edge, level in zip(edges, levels):
        vdiff[time >= edge - adapt_measure.OFFSET_HOLD_S + adapt_measure.EDGE] = level
        vdiff[time >= edge] = share * level
        vdiff[time >= edge + adapt_measure.WORD] = level
        decision[time >= edge + 2e-9] = VDD if share * level > threshold else 0.0
    return {"time": time, "vdiff": vdiff, "decision": decision}, edges, stop


def comparator(thresholds, share=0.5):
    """Stand-in for strobed_run with one threshold at the StrongARM for each det_swap state."""
    calls = []

    def one_state(levels, state):
        vectors, edges, stop = strobed_vectors(levels, thresholds[state], share)
        return adapt_measure.strobed_decisions(vectors, VDD, edges, stop)

    def run(name, levels, swaps):
        calls.append((name, list(swaps)))
        levels = numpy.asarray(levels, dtype=float)
        states = numpy.asarray(swaps, dtype=int)
        parts = [one_state(levels[states == state], state) for state in (0, 1) if numpy.any(states == state)]
        # Keep the order of the strobes, which holds every run of one state together
        if len(parts) == 2 and states[0] == 1:
            parts.reverse()
        return tuple(numpy.concatenate([part[index] for part in parts]) for index in range(3))

    return run, calls


def test_strobed_decisions_known_answer():
    levels = [-6e-3, -2e-3, 2e-3, 6e-3]
    vectors, edges, stop = strobed_vectors(levels, 1.5e-3, share=0.4)
    before, decided, kept = adapt_measure.strobed_decisions(vectors, VDD, edges, stop)
    report(f"before {before * 1e3} mV, kept {kept * 1e3} mV, decided {decided}")
    assert before == pytest.approx(levels, abs=1e-9)
    assert kept == pytest.approx(0.4 * numpy.asarray(levels), abs=1e-9)
    assert list(decided) == [False, False, False, True]


def test_strobed_decisions_short_run_fails():
    vectors, edges, stop = strobed_vectors([-2e-3, 2e-3], 0.0)
    short = {name: values[: len(values) // 2] for name, values in vectors.items()}
    with pytest.raises(BenchError):
        adapt_measure.strobed_decisions(short, VDD, edges, stop)


@pytest.mark.parametrize("gate, plates", [(1.0e-3, 2.0e-3), (-2.3e-3, -4.6e-3), (0.2e-3, 0.4e-3)])
def test_flips_referred_to_the_plates(gate, plates):
    run, calls = comparator((gate, gate), share=0.5)
    (low, high), brackets, share = adapt_measure.sample_flips(run)
    report(f"{gate * 1e3:+.2f} mV at the pair read as {low * 1e3:+.2f} and {high * 1e3:+.2f} mV at the plates")
    assert abs(low - plates) <= 0.3e-3 and abs(high - plates) <= 0.3e-3
    for bracket in brackets:
        assert min(bracket) <= plates <= max(bracket)
    assert share == pytest.approx([0.5, 0.5])
    assert [name for name, _ in calls] == ["coarse", "fine"]


def test_flips_follow_the_swap_state():
    for thresholds in ((0.8e-3, -5.6e-3), (-5.6e-3, 0.8e-3)):
        run, calls = comparator(thresholds, share=1.0)
        (low, high), _, _ = adapt_measure.sample_flips(run)
        report(f"thresholds {thresholds} read as {low * 1e3:+.2f} and {high * 1e3:+.2f} mV")
        assert abs(low - thresholds[0]) <= 0.3e-3
        assert abs(high - thresholds[1]) <= 0.3e-3
        assert adapt_measure.worst_offset([low, high]) == pytest.approx(5.6e-3, abs=0.3e-3)
        swaps = calls[-1][1]
        assert swaps[:len(swaps) // 2] == [0] * (len(swaps) // 2)
        assert swaps[len(swaps) // 2:] == [1] * (len(swaps) // 2)


def test_flip_outside_the_coarse_range_fails():
    run, _ = comparator((0.009, 0.009), share=0.5)
    with pytest.raises(BenchError):
        adapt_measure.sample_flips(run)


def test_flip_of_inverted_comparator_fails():
    def run(name, levels, swaps):
        before, decided, kept = comparator((0.0, 0.0))[0](name, levels, swaps)
        return before, ~decided, kept

    with pytest.raises(BenchError):
        adapt_measure.sample_flips(run)


def test_fine_levels_cover_the_bracket():
    levels = adapt_measure.fine_levels((-4e-3, 0.0))
    assert levels[0] < -4e-3 and levels[-1] > 0.0
    assert numpy.diff(levels).max() <= adapt_measure.OFFSET_RESOLUTION_V


def sources(deck, name):
    """Times and values of one pwl source in a deck."""
    line = next(line for line in deck.splitlines() if line.split()[0] == name)
    numbers = [float(value) for value in line[line.index("pwl(") + 4: line.rindex(")")].split()]
    return numpy.asarray(numbers[0::2]), numpy.asarray(numbers[1::2])


def test_offset_deck_floats_the_plates_through_each_strobe(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt adapt_comparator lpp lpm bandp bandm d1p d1m d2p d2m i1 i2 det_swap int_rst "
                       "strobe out vdd vss\n.ends adapt_comparator\n")
    setting = {"SIGNOFF_VDD": str(VDD), "SIGNOFF_NETLIST": str(netlist)}
    levels = [-3e-3, 1e-3, 4e-3]
    deck, edges, stop = adapt_measure.offset_deck(setting, tmp_path / "header.spice", netlist.read_text(),
                                                  levels, [0, 1, 1])
    strobe = sources(deck, "v_strobe")
    hold = sources(deck, "vhold")
    level = sources(deck, "vlevel")
    swap = sources(deck, "v_det_swap")
    for index, edge in enumerate(edges):
        inside = edge + adapt_measure.WORD / 2
        assert numpy.interp(edge - adapt_measure.EDGE, *hold) > VDD / 2
        assert numpy.interp(inside, *hold) < VDD / 2
        assert numpy.interp(inside, *strobe) == VDD
        assert numpy.interp(edge - adapt_measure.EDGE, *strobe) == 0.0
        assert numpy.interp(edge - adapt_measure.EDGE, *level) == pytest.approx(levels[index])
        assert numpy.interp(edge, *swap) == pytest.approx(VDD * [0, 1, 1][index])
    assert stop > edges[-1] + adapt_measure.WORD
