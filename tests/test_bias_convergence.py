"""Bias block DC convergence tests"""

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import bias_loop  # noqa: E402
import direct_op  # noqa: E402
import kit  # noqa: E402

RUNS = ROOT / "build" / "tests" / "bias_convergence"
POINTS = [("tt", 27), ("tt", -20), ("tt", 85), ("ss", 85), ("ss", -20), ("ff", -20), ("ff", 85)]


def direct_deck(corner, temperature, cell):
    """The bias bench's loads with gmin and source stepping off, its operating point and a sweep of ib_dac."""
    return "\n".join([
        "CITRAL bias direct convergence", bias_loop.header(corner, temperature), cell, bias_loop.loads(),
        ".options gminsteps=0 srcsteps=0",
        ".control", "set num_threads=1", "op", "echo dac_op = $&i(vdac)",
        "dc vdac -0.2 0.2 0.05", ".endc", ".end", ""])


def converged_directly(log):
    return all(mark not in log for mark in direct_op.FALLBACKS) and re.search(r"^dac_op = \S+", log, re.M) is not None


@pytest.mark.parametrize("corner, temperature", POINTS)
def test_operating_point_needs_no_stepping(corner, temperature):
    print(f"solving the bias block at {corner} and {temperature} C without gmin or source stepping")
    cell = (ROOT / "ip" / "bias.spice").read_text()
    log = kit.run(direct_deck(corner, temperature, cell), RUNS / f"{corner}_{temperature}")
    assert converged_directly(log)


def test_the_undegenerated_loop_is_caught():
    # The loop as it was before its second stage was degenerated: no direct solution at tt.
    print("solving the bias block with xctn2 undegenerated")
    cell = (ROOT / "ip" / "bias.spice").read_text()
    old = re.search(r"^xctn2 pc gf sn2 vss .*$", cell, re.M)
    assert old is not None
    cell = cell.replace(old.group(0), "xctn2 pc gf vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58")
    cell = re.sub(r"^xctrs .*$", "", cell, flags=re.M)
    log = kit.run(direct_deck("tt", 27, cell), RUNS / "undegenerated")
    assert not converged_directly(log)


def test_a_log_without_the_operating_point_fails():
    print("reading a log that holds no operating point")
    assert not converged_directly("Doing analysis at TEMP = 27\nNo. of Data Rows : 1\n")
    assert not converged_directly("dac_op = 1e-05\nNote: Starting dynamic gmin stepping\n")
