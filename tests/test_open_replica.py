"""Open replica netlist tests"""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import open_replica  # noqa: E402

CASE = ROOT / "tests" / "cases" / "open_replica_extracted.spice"


def test_last_segment_ends_on_the_new_port():
    print("opening the replica of a cut-down extracted front end")
    name, text = open_replica.open_loop(CASE.read_text())
    lines = text.splitlines()
    assert name == "X1112"
    assert lines[1] == (".subckt rx_frontend_open_replica pd tia_out rep_out dac0 dac1 dac2 dac3 dac4 dac5 "
                        "dac6 dac7 en ib_dac vdd_pin vss loop_fb xtia_rep_amp")
    assert "X1112 net_71_56_221_29 loop_fb vss sky130_fd_pr__res_high_po w=2 l=2.4" in lines
    # the shunt string, the amplifier and the wiring stay on the amplifier's output
    assert "X1521 net_94_16_228_09 xtia_rep_amp vss sky130_fd_pr__res_high_po w=1 l=25" in lines
    assert "C12 xtia_rep_amp vss 19.1f" in lines
    assert lines[-1] == ".ends rx_frontend_open_replica"
    assert sum(line.startswith(".subckt") for line in lines) == 1


def test_segment_order_follows_the_string():
    found = open_replica.devices(CASE.read_text().splitlines())
    assert [device[1] for device in open_replica.replica_string(found)] == ["X2624", "X2049", "X1672", "X1112"]


@pytest.mark.parametrize("old, new, message", [
    ("X1672 net_67_16_218_69 net_71_56_221_29", "X1672 net_67_16_218_69 xtia_rep_amp", "3 segments"),
    ("X2049 net_67_16_218_69 net_71_56_216_09", "X2049 net_67_16_218_69 xtia_rep_in", "continue"),
    ("X2624 net_71_56_216_09 xtia_rep_in", "X2624 net_71_56_216_09 xtia_rep_other", "continue"),
    (".subckt rx_frontend ", ".subckt other_block ", "0 rx_frontend"),
])
def test_broken_string_fails(old, new, message):
    text = CASE.read_text()
    assert old in text
    with pytest.raises(open_replica.OpenError, match=message):
        open_replica.open_loop(text.replace(old, new, 1))


def test_extra_branch_fails():
    text = CASE.read_text().replace(".ends", "X9 net_67_16_218_69 xtia_rep_out vss sky130_fd_pr__res_high_po w=2 l=2.4\n.ends")
    with pytest.raises(open_replica.OpenError, match="2 resistor segments"):
        open_replica.open_loop(text)


def test_missing_netlist_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "open_replica.py"), str(tmp_path / "none.spice"),
                          str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert run.returncode == 1 and "make extracted" in run.stderr
    assert not (tmp_path / "out.spice").exists()
