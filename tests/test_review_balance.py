"""Balance run measurement tests"""

import json
import pathlib
import shutil
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import adapt_measure  # noqa: E402
import lane  # noqa: E402
import review_balance  # noqa: E402
from runner import BenchError  # noqa: E402

VDD = 1.8


def report(message):
    print(f"test_review_balance: {message}", flush=True)


def plate_run(rates, ups, offsets=None, step=0.05e-9):
    """Plates and decision of a run whose decisions integrate at given rates from given offsets."""
    count = len(rates)
    offsets = offsets or [0.0] * count
    time = numpy.arange(0, adapt_measure.word_start(count, 1), step)
    vdiff = numpy.zeros_like(time)
    decision = numpy.zeros_like(time)
    for index, (rate, up, offset) in enumerate(zip(rates, ups, offsets)):
        begin = adapt_measure.word_start(index, 2)
        end = adapt_measure.word_start(index + 1, 1)
        inside = (time >= begin) & (time < end)
        vdiff[inside] = offset + rate * (time[inside] - begin)
        strobed = adapt_measure.word_start(index, adapt_measure.WORDS) + 1e-9
        decision[(time >= strobed) & (time < end)] = VDD if up else 0.0
    return time, vdiff, decision


# decisions

def test_decision_known_answer():
    time, vdiff, decision = plate_run([2e4, -3e4], [True, False], offsets=[0.0, 0.004])
    first = review_balance.decision_at(time, vdiff, decision, 0, VDD)
    second = review_balance.decision_at(time, vdiff, decision, 1, VDD)
    report(f"decisions integrate {first['integrated_v'] * 1e3:+.2f} and {second['integrated_v'] * 1e3:+.2f} mV")
    assert first["integrated_v"] == pytest.approx(2e4 * first["length_s"], rel=1e-3)
    assert second["integrated_v"] == pytest.approx(-3e4 * second["length_s"], rel=1e-3)
    assert second["strobed_v"] == pytest.approx(0.004 - 3e4 * second["length_s"], abs=2e-4)
    assert first["up"] and not second["up"]


def test_decision_swapped_sign():
    time, vdiff, decision = plate_run([-2e4, 3e4], [False, True])
    found = [review_balance.decision_at(time, vdiff, decision, index, VDD) for index in range(2)]
    assert found[0]["integrated_v"] < 0 < found[1]["integrated_v"]
    assert not found[0]["up"] and found[1]["up"]


def test_decision_short_or_undecided_fails():
    time, vdiff, decision = plate_run([2e4], [True])
    with pytest.raises(BenchError):
        review_balance.decision_at(time, vdiff, decision, 1, VDD)
    with pytest.raises(BenchError):
        review_balance.decision_at(time, vdiff, numpy.full_like(time, VDD / 2), 0, VDD)
    with pytest.raises(BenchError):
        review_balance.decision_at(time, vdiff[:-3], decision, 0, VDD)


# flips

def test_flip_between_known_answer():
    assert review_balance.flip_between([13, 14, 15], [True, False, False]) == (13, 14)
    assert review_balance.flip_between([13, 14, 15], [True, True, False]) == (14, 15)
    assert review_balance.flip_between([13, 14], [True, True]) == (14, None)
    assert review_balance.flip_between([13, 14], [False, False]) == (None, 13)


def test_flip_between_rejects_wrong_turns():
    with pytest.raises(BenchError):
        review_balance.flip_between([13, 14, 15], [False, True, True])
    with pytest.raises(BenchError):
        review_balance.flip_between([13, 14, 15], [True, False, True])
    with pytest.raises(BenchError):
        review_balance.flip_between([14, 13], [True, False])
    with pytest.raises(BenchError):
        review_balance.flip_between([13], [True])


def test_flip_code_known_answer():
    flip, bracketed = review_balance.flip_code([13, 14], [0.006, -0.002], [True, False])
    report(f"flip at {flip:.3f}")
    assert flip == pytest.approx(13.75) and bracketed
    flip, bracketed = review_balance.flip_code([13, 14], [0.012, 0.004], [True, True])
    assert flip == pytest.approx(14.5) and not bracketed
    flip, bracketed = review_balance.flip_code([13, 14], [-0.004, -0.012], [False, False])
    assert flip == pytest.approx(12.5) and not bracketed


def test_flip_code_follows_the_decisions():
    # a comparator offset that turns a small positive difference down keeps the flip inside the pair
    flip, bracketed = review_balance.flip_code([13, 14], [-0.001, -0.009], [True, False])
    assert flip == pytest.approx(13.0) and bracketed


def test_flip_code_rejects_rising_plates():
    with pytest.raises(BenchError):
        review_balance.flip_code([13, 14], [-0.002, 0.006], [False, True])
    with pytest.raises(BenchError):
        review_balance.flip_code([13, 14], [0.002, float("nan")], [True, False])


def test_within_one_code():
    assert review_balance.within_one_code(13.9, 13.2)
    assert not review_balance.within_one_code(14.3, 13.2)
    assert not review_balance.within_one_code(12.1, 13.2)


# model inputs

def test_model_signs_known_answer():
    record = json.loads((CASES / "model_balance_50m.json").read_text())["lengths"]["50"]
    balance, signs = review_balance.model_signs(record)
    assert balance == 14
    assert signs[13]["up"] and not signs[14]["up"] and not signs[15]["up"]
    assert signs[15]["decision_v"] == pytest.approx(-0.0204)
    assert review_balance.neighbourhood(balance, 16) == [13, 14, 15]


def test_model_signs_garbled_or_missing():
    record = json.loads((CASES / "model_balance_garbled.json").read_text())["lengths"]["50"]
    with pytest.raises(BenchError):
        review_balance.model_signs(record)
    with pytest.raises(BenchError):
        review_balance.model_signs({"balance_code": 3})
    with pytest.raises(BenchError):
        review_balance.model_signs({"balance": record["balance"], "balance_code": 9})


def test_neighbourhood_at_end_stops():
    assert review_balance.neighbourhood(15, 16) == [13, 14, 15]
    assert review_balance.neighbourhood(0, 16) == [0, 1, 2]
    assert review_balance.neighbourhood(8, 16) == [7, 8, 9]


def test_model_folder(tmp_path):
    with pytest.raises(BenchError):
        review_balance.model_folder(tmp_path)
    first, found = lane.FIRST_TRIM, lane.FIRST_TRIM + 1
    for trim in (first, found):
        (tmp_path / f"model_trim{trim}").mkdir()
        shutil.copy(CASES / "model_balance_50m.json", tmp_path / f"model_trim{trim}" / "model.json")
    assert review_balance.model_folder(tmp_path).name == f"model_trim{found}"
    (tmp_path / f"model_trim{first}" / "model.json").unlink()
    assert review_balance.model_folder(tmp_path).name == f"model_trim{found}"


def test_lane_case_passes_and_fails():
    record = json.loads((CASES / "model_balance_50m.json").read_text())["lengths"]["50"]
    balance, signs = review_balance.model_signs(record)

    def found(up):
        entry = {"integrated_v": 0.01 if up else -0.01, "strobed_v": 0.01 if up else -0.01, "up": up}
        return [entry, entry]

    lines, passed = review_balance.lane_case([13, 14, 15], [found(True), found(False), found(False)], signs,
                                             balance)
    assert passed and all(line.endswith("PASS") for line in lines)
    lines, passed = review_balance.lane_case([13, 14, 15], [found(False), found(False), found(True)], signs,
                                             balance)
    assert not passed and lines[0].endswith("FAIL") and lines[2].endswith("FAIL")


# decks

def test_adaptation_top_from_the_lane():
    text = review_balance.adaptation_top((ROOT / "ip" / "rx_lane.spice").read_text())
    lines = text.splitlines()
    report(f"adaptation top level: {len(lines)} lines, {lines[0]}")
    assert lines[0] == f".subckt rx_adaptation {review_balance.ADAPTATION_PORTS} vssa"
    assert not any(line.startswith(("xfrontend", "xctle ", "xpostamp", "xslicer", "xclock", "xdemux", "cwire_tia",
                                    "cwire_q", "cwire_clk")) for line in lines)
    assert any(line.startswith("xfilter post_outp post_outm lpp lpm bandp bandm ") for line in lines)
    for name in review_balance.ADAPTATION_BLOCKS + ("cwire_postp", "cwire_postm", "rspare_post"):
        assert any(line.split()[0] == name for line in lines[1:-1] if line.split())


def test_adaptation_top_rejects_other_lanes():
    lane_text = (ROOT / "ip" / "rx_lane.spice").read_text()
    with pytest.raises(BenchError):
        review_balance.adaptation_top((CASES / "rx_lane_no_postamp.spice").read_text())
    with pytest.raises(BenchError):
        review_balance.adaptation_top(lane_text.replace("xfilter post_outp post_outm", "xfilter ctle_outp ctle_outm"))
    with pytest.raises(BenchError):
        review_balance.adaptation_top("* nothing\n")


def test_postamp_load_known_answer():
    width, length = review_balance.postamp_load((ROOT / "ip" / "postamp.spice").read_text())
    report(f"postamplifier load w={width} l={length}")
    assert width > 0 and length > 0
    text = "XR2b vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=2.41\nXR2a vdd outm vss sky130_fd_pr__res_high_po w=2 l=5\n"
    assert review_balance.postamp_load(text) == (1.41, 2.41)
    with pytest.raises(BenchError):
        review_balance.postamp_load("XR2a vdd outm vss sky130_fd_pr__res_high_po w=2 l=5\n")
    with pytest.raises(BenchError):
        review_balance.postamp_load("XR2b vdd outp vss sky130_fd_pr__res_high_po w=x l=2\n")


def test_drive_pwl_known_answer():
    time = numpy.linspace(0, 10e-9, 1001)
    values = 0.9 + 0.1 * time / 10e-9
    text = review_balance.drive_pwl(time, values, 1e-9, 4e-9)
    points = [line.split()[1:] for line in text.splitlines()[1:-1]]
    assert len(points) == 5
    assert float(points[2][0]) == pytest.approx(2e-9)
    assert float(points[2][1]) == pytest.approx(0.92)
    with pytest.raises(BenchError):
        review_balance.drive_pwl(time, values, 1e-9, 20e-9)


def test_mismatch_runs_without_a_flip_fail():
    entry = {"integrated_v": -0.07, "strobed_v": -0.07, "up": False}
    figures = {}
    assert not review_balance.mismatch_runs(None, None, [13, 14, 15], [[entry, entry]] * 3, None, 2, 30,
                                            figures)
    assert figures["samples_run"] == 0


# decks

def test_lane_and_playback_start_settled(tmp_path):
    pwl = tmp_path / "photocurrent.pwl"
    pwl.write_text("0 1e-5\n1e-9 2e-5\n")
    setting = {"SIGNOFF_VDD": str(VDD), "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    decks = {
        "lane": review_balance.lane_deck(setting, pwl, 61, 14, 1, 6, 0.2e-9, 2),
        "playback": review_balance.adaptation_deck(setting, "header.spice", "top.spice",
                                                   {"post_p": "dc 1.3", "post_m": "dc 1.3"}, (1, 6), (1.41, 2.41),
                                                   0.02, 2),
    }
    for name, deck in decks.items():
        report(f"{name} deck: rstb lines {[line for line in deck.splitlines() if 'rstb_drive' in line]}")
        assert f"vrstb rstb_drive 0 dc {VDD}" in deck.splitlines()
        assert "rrstb rstb_drive rstb 1k" in deck.splitlines()
        assert not any(line.startswith("vrstb") and "pwl" in line for line in deck.splitlines())


def test_playback_splits_the_dc_and_drives_through_the_load():
    setting = {"SIGNOFF_VDD": str(VDD), "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    for offset in (0.02, -0.02):
        lines = review_balance.adaptation_deck(setting, "header.spice", "top.spice",
                                               {"post_p": "dc 1.31", "post_m": "dc 1.29"}, (1, 6), (1.41, 2.41),
                                               offset, 2).splitlines()
        report(f"{offset * 1e3:+.0f} mV: {[line for line in lines if line.startswith(('vdc', 'xload'))]}")
        assert f"vdc_p post_dc_p post_src_p dc {offset / 2}" in lines
        assert f"vdc_m post_dc_m post_src_m dc {-offset / 2}" in lines
        assert "xload_p post_dc_p post_outp 0 sky130_fd_pr__res_high_po w=1.41 l=2.41" in lines
        assert "xload_m post_dc_m post_outm 0 sky130_fd_pr__res_high_po w=1.41 l=2.41" in lines
        assert "vpost_p post_src_p 0 dc 1.31" in lines
