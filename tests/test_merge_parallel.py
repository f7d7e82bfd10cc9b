"""Parallel device merging tests"""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import merge_parallel  # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell a b vdd vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.15
X1 vss b a vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.15
X2 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.15
X3 vdd vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X4 vdd vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X5 vss vdd sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X6 a vdd vss sky130_fd_pr__res_high_po w=2 l=2.4
X7 vdd a vss sky130_fd_pr__res_high_po w=2 l=2.4
Cw0 a vss 1.5e-15
.ends
"""


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def test_swapped_fingers_merge_with_mean_junctions():
    lines, count, groups = merge_parallel.merge(NETLIST.splitlines())
    assert (count, groups) == (8, 5)
    fingers = [words for words in devices(lines) if "w=1" in words][0]
    assert fingers[1:5] == ["a", "b", "vss", "vss"]
    assert "m=2" in fingers and "mult=2" in fingers
    assert "ad=0.29" in fingers and "as=0.145" in fingers
    assert "pd=2.58" in fingers and "ps=1.29" in fingers


def test_unequal_widths_stay_apart():
    lines, _, _ = merge_parallel.merge(NETLIST.splitlines())
    wide = [words for words in devices(lines) if "w=2" in words and "nfet" in words[5]]
    assert len(wide) == 1 and not any(word.startswith("m=") for word in wide[0])


def test_mim_plates_keep_their_order():
    lines, _, _ = merge_parallel.merge(NETLIST.splitlines())
    mims = [words for words in devices(lines) if "cap_mim" in words[3]]
    assert sorted((words[1], words[2], words[-2]) for words in mims) == [("vdd", "vss", "m=2"), ("vss", "vdd", "l=5")]


def test_resistor_ends_merge_either_way():
    lines, _, _ = merge_parallel.merge(NETLIST.splitlines())
    resistors = [words for words in devices(lines) if "res_high_po" in words[4]]
    assert len(resistors) == 1 and "m=2" in resistors[0]


def test_wiring_passes_through():
    lines, _, _ = merge_parallel.merge(NETLIST.splitlines())
    assert "Cw0 a vss 1.5e-15" in lines and lines[-1] == ".ends"


def test_suffixes_scale():
    assert merge_parallel.value("2.755k") == pytest.approx(2755.0)
    assert merge_parallel.value("3meg") == pytest.approx(3e6)
    assert merge_parallel.value("4f") == pytest.approx(4e-15)


@pytest.mark.parametrize("line", [
    "X0 a b vss vss ad=0.29 w=1 l=0.15",
    "X0 a b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
    "X0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.1x5",
    "X0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2",
    "X0 a b sky130_fd_pr__diode_pw2nd_05v5 area=4",
])
def test_garbled_lines_fail(line):
    with pytest.raises(ValueError):
        merge_parallel.merge([".subckt cell a b vss", line, ".ends"])


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_parallel.py"), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0 and "missing" in result.stderr
