"""Idle front-end voltage listing tests"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import idle_terminals  # noqa: E402

DEVICES = (CASES / "idle_devices_known.txt").read_text()
NODES = (CASES / "idle_nodes_known.txt").read_text()


def write_run(folder, length, devices=DEVICES, nodes=NODES):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"idle_devices_{length}.txt").write_text(devices)
    (folder / f"idle_nodes_{length}.txt").write_text(nodes)


def test_worst_pair_is_gate_to_drain():
    print("reading a listing whose worst front-end pair is a gate to drain")
    # xdacen has vgs 0.9 and vds -1.1, so 2.0 V from gate to drain. The clamp's 1.8 V
    # comes next, and the bias device's 2.5 V lies outside the front end.
    devices = idle_terminals.parse_devices(DEVICES)
    assert len(devices) == 5
    value, name, pair = idle_terminals.worst_terminal(devices)
    assert value == pytest.approx(2.0, abs=1e-9)
    assert (name, pair) == ("m.xfe.xdacen.msky130_", "vgd")


def test_body_pairs_of_a_truncated_name():
    print("reading the replica device, whose name the listing cut short")
    devices = idle_terminals.parse_devices(DEVICES)
    value, name, pair = idle_terminals.worst_terminal(devices[-1:])
    assert value == pytest.approx(1.35, abs=1e-9)
    assert name == "m.xfe.xreplica.xamp.x"
    assert pair in ("vgb", "vdb")


def test_node_range_of_the_front_end():
    print("reading the nodes, with a higher bias node and a lower device-internal node")
    (high, high_name), (low, low_name) = idle_terminals.node_range(idle_terminals.parse_nodes(NODES))
    assert (high, high_name) == (pytest.approx(2.58), "pd")
    assert (low, low_name) == (pytest.approx(-0.02), "xfe.dsum")


def test_worst_length_in_both_orders(tmp_path):
    print("reading two lengths, the 10 m listing higher, then the 50 m one")
    higher = DEVICES.replace("1.8 ", "2.2 ")
    higher_nodes = NODES.replace("2.5800000000e+00", "2.9000000000e+00")
    for order, (first, second) in enumerate([("10m", "50m"), ("50m", "10m")]):
        folder = tmp_path / f"order{order}"
        write_run(folder, first, higher, higher_nodes)
        write_run(folder, second)
        terminal, high, low = idle_terminals.read_folder(folder)
        assert terminal == (pytest.approx(2.2), "m.xfe.xclamp.msky130_", "vgs", first)
        assert high == (pytest.approx(2.9), "pd", first)
        assert low[0] == pytest.approx(-0.02)


def test_garbled_value_fails():
    print("reading a listing with a garbled voltage")
    with pytest.raises(ValueError, match="unparsed"):
        idle_terminals.parse_devices(DEVICES.replace("-1.1", "-1.1x"))
    with pytest.raises(ValueError, match="unparsed"):
        idle_terminals.parse_nodes(NODES.replace("pd = 2.58", "pd = 2,58"))


def test_missing_row_fails():
    print("reading a listing without its vbs row")
    text = "\n".join(line for line in DEVICES.splitlines() if "vbs" not in line)
    with pytest.raises(ValueError, match="lacks"):
        idle_terminals.parse_devices(text)


def test_missing_port_fails():
    print("reading nodes without pd")
    text = "\n".join(line for line in NODES.splitlines() if not line.startswith("pd "))
    with pytest.raises(ValueError, match="pd"):
        idle_terminals.node_range(idle_terminals.parse_nodes(text))


def test_missing_bias_pin_fails():
    print("reading nodes without the photodiode bias pin vpd")
    text = "\n".join(line for line in NODES.splitlines() if not line.startswith("vpd "))
    with pytest.raises(ValueError, match="vpd"):
        idle_terminals.node_range(idle_terminals.parse_nodes(text))


def test_no_front_end_device_fails():
    print("reading a listing of bias devices alone")
    with pytest.raises(ValueError, match="no front-end device"):
        idle_terminals.worst_terminal(idle_terminals.parse_devices(DEVICES.replace("m.xfe.", "m.xbias.")))


def test_missing_files_fail(tmp_path, monkeypatch, capsys):
    print("running the script on an empty folder and on one without its node listing")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert idle_terminals.main() == 1
    (tmp_path / "idle_devices_10m.txt").write_text(DEVICES)
    assert idle_terminals.main() == 1
    assert "idle_terminal_v" not in capsys.readouterr().out


def test_script_prints_the_figures(tmp_path, monkeypatch, capsys):
    print("running the script on one length")
    write_run(tmp_path, "10m")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert idle_terminals.main() == 0
    out = capsys.readouterr().out
    assert "idle_terminal_v = 2.0000" in out
    assert "idle_node_high_v = 2.5800" in out
    assert "idle_node_low_v = -0.0200" in out


def test_extracted_names():
    # An extracted front end is flat, so its devices are numbered under the instance and
    # its inner nets carry the schematic's path joined by underscores.
    print("reading listings with the device and net names of an extracted front end")
    devices = idle_terminals.parse_devices((CASES / "idle_devices_extracted.txt").read_text())
    nodes = idle_terminals.parse_nodes((CASES / "idle_nodes_extracted.txt").read_text())
    value, name, pair = idle_terminals.worst_terminal(devices)
    assert (value, name, pair) == (pytest.approx(1.9, abs=1e-9), "m.xfe.x12.msky130_fd_", "vgd")
    (high, high_name), (low, low_name) = idle_terminals.node_range(nodes)
    assert (high, high_name) == (pytest.approx(2.53), "tia_out")
    assert (low, low_name) == (pytest.approx(-0.03), "xfe.xmain_n1")
