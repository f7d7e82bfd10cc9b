"""Tests of the flow bench's report readers."""

import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def read(name):
    return (CASES / name).read_text()


# Router count

def test_route_count_is_the_last_iteration():
    print("reading a route log that ends with 3 violations", flush=True)
    assert flow.route_violations(read("route_three_left.log")) == 3


def test_route_log_without_count_fails():
    with pytest.raises(ValueError, match="no violation count"):
        flow.route_violations(read("route_no_count.log"))


def test_garbled_route_count_fails():
    with pytest.raises(ValueError, match="unreadable violation line"):
        flow.route_violations(read("route_garbled.log"))


# Slacks

def test_slacks_at_each_corner():
    print("reading a timing report with setup worst at slow and hold worst at fast", flush=True)
    slacks = flow.section_slacks(read("timing_known.txt"))
    assert slacks == {("setup", "slow"): 0.23, ("setup", "fast"): 3.05,
                      ("hold", "slow"): 0.37, ("hold", "fast"): 0.11}


def test_worst_corner_is_picked():
    slacks = flow.section_slacks(read("timing_known.txt"))
    assert flow.worst_over_corners(slacks, "setup") == 0.23
    assert flow.worst_over_corners(slacks, "hold") == 0.11


def test_worst_corner_is_picked_in_the_other_order():
    print("reading a timing report with setup worst at fast, hold worst at slow and a violation", flush=True)
    slacks = flow.section_slacks(read("timing_swapped.txt"))
    assert flow.worst_over_corners(slacks, "setup") == -0.62
    assert flow.worst_over_corners(slacks, "hold") == 0.95


def test_missing_timing_section_fails():
    with pytest.raises(ValueError, match="no hold section at fast"):
        flow.section_slacks(read("timing_missing_section.txt"))


def test_timing_section_without_endpoints_fails():
    with pytest.raises(ValueError, match="setup section at fast has no endpoint"):
        flow.section_slacks(read("timing_empty_section.txt"))


def test_garbled_slack_fails():
    with pytest.raises(ValueError, match="unreadable line"):
        flow.section_slacks(read("timing_garbled.txt"))


def test_truncated_endpoint_line_fails():
    with pytest.raises(ValueError, match="unreadable line"):
        flow.section_slacks(read("timing_truncated.txt"))


def test_repeated_timing_section_fails():
    text = read("timing_known.txt")
    with pytest.raises(ValueError, match="reported twice"):
        flow.section_slacks(text + text)


# Cells and area

def test_cells_and_area():
    assert flow.design_figures(json.loads(read("final_report.json"))) == (3412, 30518.7)


def test_final_report_without_area_fails():
    with pytest.raises(ValueError, match="finish__design__instance__area"):
        flow.design_figures(json.loads(read("final_report_no_area.json")))


def test_missing_reports_fail(tmp_path):
    with pytest.raises(ValueError, match="5_2_route.log is missing"):
        flow.measure(tmp_path)


def test_missing_final_report_fails(tmp_path):
    logs = tmp_path / "logs" / flow.STAGES
    logs.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(read("route_three_left.log"))
    with pytest.raises(ValueError, match="6_report.json is missing"):
        flow.measure(tmp_path)


# Wiring at each RC corner

def test_spef_capacitance_is_summed_over_nets():
    print("summing a SPEF of three nets, 0.1645 pF in all", flush=True)
    assert flow.wire_capacitance_pf(read("spef_known.txt")) == pytest.approx(0.1645, abs=1e-9)


def test_spef_in_femtofarads_is_scaled():
    text = read("spef_known.txt").replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    assert flow.wire_capacitance_pf(text) == pytest.approx(0.1645e-3, abs=1e-12)


def test_spef_without_unit_or_nets_fails():
    text = read("spef_known.txt")
    with pytest.raises(ValueError, match="no unit"):
        flow.wire_capacitance_pf(text.replace("*C_UNIT 1 PF\n", ""))
    with pytest.raises(ValueError, match="no nets"):
        flow.wire_capacitance_pf(text.split("*D_NET")[0])


def test_garbled_spef_fails():
    text = read("spef_known.txt")
    with pytest.raises(ValueError, match="unreadable net capacitance"):
        flow.wire_capacitance_pf(text.replace("*D_NET *2 0.0375", "*D_NET *2 0.0.375"))
    with pytest.raises(ValueError, match="unreadable capacitance unit"):
        flow.wire_capacitance_pf(text.replace("*C_UNIT 1 PF", "*C_UNIT 1 NF"))


def test_slow_wiring_must_exceed_fast_in_either_order():
    assert flow.corner_wiring({"slow": 0.20, "fast": 0.16}) == {"slow": 0.20, "fast": 0.16}
    with pytest.raises(ValueError, match="no more than the fast"):
        flow.corner_wiring({"slow": 0.16, "fast": 0.20})
    with pytest.raises(ValueError, match="no more than the fast"):
        flow.corner_wiring({"slow": 0.18, "fast": 0.18})


def test_rc_rules_pair_slow_with_max_and_fast_with_min():
    assert flow.RC_RULES["slow"].name.endswith(".max.calibre")
    assert flow.RC_RULES["fast"].name.endswith(".min.calibre")


def test_missing_rules_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "RC_RULES", {"slow": tmp_path / "nokit.max.calibre",
                                           "fast": tmp_path / "nokit.min.calibre"})
    with pytest.raises(ValueError, match="nokit.max.calibre is missing"):
        flow.run_extraction(tmp_path)
