"""Antenna check parser and run tests"""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import antenna  # noqa: E402

CASES = ROOT / "tests" / "cases"


def cut(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


def test_clean_report_has_no_violation():
    print("reading the clean front end's report")
    assert antenna.parse((CASES / "antenna_clean.log").read_text()) == []


def test_violations_are_read_with_their_ratios():
    print("reading the report of the layout without the met3 hop")
    violations = antenna.parse((CASES / "antenna_violations.log").read_text())
    assert violations == [("input_dac_0", "metal2", 521.489, 400.0), ("input_dac_0", "metal2", 701.164, 400.0),
                          ("input_dac_0", "metal2", 781.506, 400.0)]


@pytest.mark.parametrize("old, new, message", [
    ("ANTENNA SCRIPT FINISHED\n", "", "0 lines 'ANTENNA SCRIPT FINISHED'"),
    ("antennacheck finished.\n", "", "0 lines 'antennacheck finished.'"),
    ("Running antenna checks.\n", "", "0 lines 'Running antenna checks.'"),
    ("ANTENNA CELL rx_frontend\n", "", "are not rx_frontend alone"),
    ("ANTENNA FEEDBACK 30\n", "", "no feedback count"),
    ("ANTENNA FEEDBACK 30\n", "ANTENNA FEEDBACK 0\n", "0 feedback areas against 3"),
    ("Effective antenna ratio 701.164 > limit 400\n", "", "gives no ratio"),
    ("Effective antenna ratio 701.164 > limit 400", "Effective antenna ratio 70x.164 > limit 400", "garbled ratio"),
    ("Antenna violation detected at plane metal2\nEffective antenna ratio 521.489",
     "Antenna error at plane metal2\nEffective antenna ratio 521.489", "unparsed line"),
    ("Reading extract file.", "Error: the cell was not read", "Magic stopped"),
])
def test_garbled_report_fails(old, new, message):
    text = cut((CASES / "antenna_violations.log").read_text(), old, new)
    with pytest.raises(antenna.AntennaError, match=message):
        antenna.parse(text)


def test_clean_report_with_feedback_fails():
    text = cut((CASES / "antenna_clean.log").read_text(), "ANTENNA FEEDBACK 0", "ANTENNA FEEDBACK 4")
    with pytest.raises(antenna.AntennaError, match="4 feedback areas against 0"):
        antenna.parse(text)


def test_garbled_case_fails():
    with pytest.raises(antenna.AntennaError):
        antenna.parse((CASES / "antenna_garbled.log").read_text())


def test_empty_output_fails():
    with pytest.raises(antenna.AntennaError):
        antenna.parse("")


@pytest.mark.parametrize("case, code", [("antenna_clean.log", 0), ("antenna_violations.log", 1),
                                        ("antenna_garbled.log", 2), ("no_such_antenna.log", 2)])
def test_exit_codes(case, code):
    print(f"running the check on {case}")
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "antenna.py"), "--log", str(CASES / case)],
                         capture_output=True, text=True)
    print(run.stdout)
    assert run.returncode == code


def test_extraction_without_transistors_fails(tmp_path):
    with pytest.raises(antenna.AntennaError, match="no transistors"):
        antenna.transistors(tmp_path)
    (tmp_path / "rx_frontend.ext").write_text("tech sky130A\ndevice rsubckt sky130_fd_pr__res_high_po 1 2\n")
    with pytest.raises(antenna.AntennaError, match="no transistors"):
        antenna.transistors(tmp_path)
    (tmp_path / "input_dac.ext").write_text("device msubckt sky130_fd_pr__nfet_01v8 1 2 3 4\n"
                                            "device msubckt sky130_fd_pr__pfet_01v8 1 2 3 4\n")
    assert antenna.transistors(tmp_path) == 2


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(antenna.shutil, "which", lambda name: None)
    with pytest.raises(antenna.AntennaError, match="not installed"):
        antenna.run(tmp_path / "rx_frontend.gds", "rx_frontend", tmp_path)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(antenna.AntennaError, match="missing"):
        antenna.run(tmp_path / "rx_frontend.gds", "rx_frontend", tmp_path)
