"""Direct operating point check tests"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import direct_op  # noqa: E402

CONVERGED = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
Total iterations = 9
"""

CYCLING = """DC solution failed -
Last Node Voltages
------------------
Node                                   Last Voltage        Previous Iter
----                                   ------------        -------------
vdd                                            1.89                 1.89
gate                                          0.864                0.864
source                                     0.0500              -0.20000 *
drain                                      0.393266             -1.00448 *
vsupply#branch                              -4e-05               -3e-05 *
Total iterations = 101
doAnalyses: Too many iterations without convergence
op simulation(s) aborted
"""


def test_a_direct_solution_is_read():
    print("reading a log of a direct solution")
    result = direct_op.read_direct(CONVERGED)
    assert result == {"direct": True, "iterations": 9, "unsettled": []}


def test_unsettled_nodes_come_largest_step_first():
    print("reading a failed run, its nodes in both orders")
    result = direct_op.read_direct(CYCLING)
    assert not result["direct"]
    assert result["iterations"] == 101
    assert result["unsettled"] == [("drain", 0.393266, -1.00448), ("source", 0.05, -0.2)]
    swapped = CYCLING.replace("source     ", "xsource    ").replace("drain      ", "xdrain     ")
    lines = swapped.splitlines()
    drain = next(index for index, line in enumerate(lines) if line.startswith("xdrain"))
    source = next(index for index, line in enumerate(lines) if line.startswith("xsource"))
    lines[drain], lines[source] = lines[source], lines[drain]
    result = direct_op.read_direct("\n".join(lines))
    assert [row[0] for row in result["unsettled"]] == ["xdrain", "xsource"]


def test_stepping_is_not_direct():
    print("reading a log that reached its answer by gmin stepping")
    log = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n" + CONVERGED
    assert not direct_op.read_direct(log)["direct"]
    log = "Note: Transient op started\nNote: Transient op finished successfully\n" + CONVERGED
    assert not direct_op.read_direct(log)["direct"]


def test_a_missing_or_garbled_log_fails():
    print("reading logs without an iteration count or with unreadable iterates")
    with pytest.raises(direct_op.DirectError):
        direct_op.read_direct("")
    with pytest.raises(direct_op.DirectError):
        direct_op.read_direct(CYCLING.replace("Total iterations = 101", ""))
    with pytest.raises(direct_op.DirectError):
        direct_op.read_direct(CYCLING.replace("0.393266", "0.39x266"))
    with pytest.raises(direct_op.DirectError):
        direct_op.read_direct("DC solution failed -\nTotal iterations = 101\n")


def test_the_lone_switch_cycles_at_ff_and_not_at_tt():
    print("solving the lone switch at tt and at ff")
    assert direct_op.check("switch", "tt", None)["direct"]
    result = direct_op.check("switch", "ff", None)
    assert not result["direct"]
    node, last, previous = result["unsettled"][0]
    assert node == "drain"
    assert sorted((last, previous)) == pytest.approx([-1.00448, 0.393266], abs=1e-3)


def test_a_nodeset_at_the_start_value_ends_the_cycle():
    print("solving the lone switch at ff with its drain set to 0 V for the first iterations")
    assert direct_op.check("switch", "ff", None, [("drain", "0")])["direct"]
