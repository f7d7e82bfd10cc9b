"""Net wiring sum tests"""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import net_wiring  # noqa: E402

NETLIST = """.subckt cell a b vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 a vss 2f
Cw1 b vss 1.5e-15
Cw2 a b 0.5f
.ends
"""


def test_known_sums():
    totals = net_wiring.wiring(NETLIST.splitlines())
    assert totals["a"] == pytest.approx(2.5)
    assert totals["b"] == pytest.approx(2.0)
    assert totals["vss"] == pytest.approx(3.5)


def test_order_of_the_ends_does_not_matter():
    swapped = NETLIST.replace("Cw2 a b 0.5f", "Cw2 b a 0.5f")
    assert net_wiring.wiring(swapped.splitlines()) == net_wiring.wiring(NETLIST.splitlines())


@pytest.mark.parametrize("line", ["Cw3 a vss", "Cw3 a vss 2x", "Cw3 a vss -1f"])
def test_garbled_capacitors_fail(line):
    with pytest.raises(ValueError):
        net_wiring.wiring((NETLIST + line).splitlines())


def test_no_wiring_fails():
    with pytest.raises(ValueError):
        net_wiring.wiring([".subckt cell a", ".ends"])


def test_missing_net_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(NETLIST)
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "net_wiring.py"), str(netlist), "a", "nowhere"],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "nowhere" in result.stderr
    assert "a = 2.5 fF" in result.stdout
