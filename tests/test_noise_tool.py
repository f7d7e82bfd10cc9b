"""Noise breakdown tests"""

import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import kit  # noqa: E402
import noise  # noqa: E402

CASES = ROOT / "tests" / "cases"

BOLTZMANN = 1.380649e-23
KELVIN = 300.15

PRINT = """\
inoise_total = 5.0000000000e-06
inoise_total.m.xlane.xfrontend.xmain.xs1.xan.msky130_fd_pr__nfet_01v8 = 3.0000000000e-06
inoise_total.m.xlane.xfrontend.xmain.xs1.xan.msky130_fd_pr__nfet_01v8.id = 2.9000000000e-06
inoise_total.m.xlane.xfrontend.xmain.xs1.xan.msky130_fd_pr__nfet_01v8.1overf = 7.6000000000e-07
inoise_total_r.xlane.xfrontend.xrf.rbody = 4.0000000000e-06
inoise_total_r.xlane.xfrontend.xrf.rbody_thermal = 4.0000000000e-06
inoise_total_r.xlane.xfrontend.xrf.rbody_1overf = 0.0000000000e+00
"""


def test_values_read_and_partials_dropped():
    values = noise.read_values(PRINT)
    devices = noise.device_totals(values, "inoise_total")
    assert devices == {
        "m.xlane.xfrontend.xmain.xs1.xan.msky130_fd_pr__nfet_01v8": 3e-6,
        "r.xlane.xfrontend.xrf.rbody": 4e-6,
    }


def test_groups_add_as_powers():
    values = noise.read_values(PRINT)
    groups = noise.breakdown(noise.device_totals(values, "inoise_total"), values["inoise_total"])
    assert groups == [("R_F", pytest.approx(4e-6)), ("TIA inverters", pytest.approx(3e-6))]


@pytest.mark.parametrize("first, second", [(1e-6, 2e-6), (2e-6, 1e-6)])
def test_largest_first_in_both_orders(first, second):
    devices = {"m.xlane.xctle.xtailp.msky130_fd_pr__nfet_01v8_lvt": first,
               "m.xlane.xpostamp.xm1a.msky130_fd_pr__nfet_01v8_lvt": second}
    total = math.hypot(first, second)
    groups = noise.breakdown(devices, total)
    assert groups[0][1] == max(first, second) and groups[1][1] == min(first, second)
    top = noise.largest(devices, 1)
    assert top[0][1] == max(first, second)


def test_groups_of_named_devices():
    cases = {
        "r.xlane.xfrontend.xrf.rbody": "R_F",
        "m.xlane.xfrontend.xmain.xs2.xlp.msky130_fd_pr__pfet_01v8": "TIA inverters",
        "m.xlane.xfrontend.xdacm5.msky130_fd_pr__nfet_01v8": "input DAC",
        "m.xlane.xfrontend.xpedm.msky130_fd_pr__pfet_01v8_lvt": "pedestal",
        "r.xlane.xfrontend.xreplica.xrfilt.rbody": "replica and filter",
        "m.xlane.xctle.xtailm.msky130_fd_pr__nfet_01v8_lvt": "CTLE tails",
        "m.xlane.xbias.xcgn2.msky130_fd_pr__nfet_01v8": "bias",
        "d.xesdn.xd1.dsky130_fd_pr__diode_pw2nd_05v5": "pad ESD",
        "r_dac3": "bench sources and loads",
    }
    for device, group in cases.items():
        assert noise.group_of(device) == group, device


def test_sum_that_misses_the_total_fails():
    values = noise.read_values(PRINT)
    devices = noise.device_totals(values, "inoise_total")
    with pytest.raises(noise.NoiseError):
        noise.breakdown(devices, 2 * values["inoise_total"])


@pytest.mark.parametrize("text", [
    "inoise_total = 1.0e-06\ninoise_total_r1 = 1.0e-0x\n",
    "inoise_total = 1.0e-06\ninoise_total_r1 = -1.0e-06\n",
    "inoise_total = 1.0e-06\ninoise_total_r1 = nan\n",
])
def test_garbled_value_fails(text):
    with pytest.raises(noise.NoiseError):
        noise.read_values(text)


def test_missing_total_or_unknown_part_fails():
    with pytest.raises(noise.NoiseError):
        noise.device_totals({"inoise_total_r1": 1e-6}, "inoise_total")
    with pytest.raises(noise.NoiseError):
        noise.device_totals({"inoise_total": 1e-6, "inoise_total_r1": 1e-6,
                             "inoise_total_r1_shadow": 1e-7}, "inoise_total")


def test_flat_density():
    assert noise.density(1e-6, (0.0, 1e6)) == pytest.approx(1e-9)
    assert noise.density(2e-6, (10e6, 1e9)) == pytest.approx(2e-6 / math.sqrt(990e6))


def test_spectrum_read_and_spot(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text(" 1.0e6 2.0e-6 1.0e6 1.0e-9\n 1.0e8 2.0e-5 1.0e8 1.0e-8\n")
    rows = noise.read_spectrum(path)
    assert noise.transimpedance(rows) == pytest.approx(2000)
    assert noise.spot(rows, 1e7) == pytest.approx(math.sqrt(10) * 1e-9)
    assert noise.spot(rows, 1e7, column=1) == pytest.approx(math.sqrt(10) * 2e-6)
    with pytest.raises(noise.NoiseError):
        noise.spot(rows, 1e9)


@pytest.mark.parametrize("text", [
    " 1.0e6 2.0e-6 1.0e6 1.0e-9\n 1.0e8 2.0e-5 2.0e8 1.0e-8\n",
    " 1.0e6 2.0e-6 1.0e6 1.0e-9\n 1.0e8 2.0e-5 1.0e8\n",
    " 1.0e6 2.0e-6 1.0e6 1.0e-9\n 1.0e8 2.0e-5 1.0e8 x\n",
    " 1.0e6 2.0e-6 1.0e6 1.0e-9\n",
    "",
])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(path)


def test_two_resistors_on_ngspice(tmp_path):
    # Two resistors shunt a current source, so each one's input-referred noise
    # over the band is its own 4kT/R, and the gain is their parallel value.
    deck = """two resistors
iin 0 out dc 0 ac 1
r1 out 0 1k
r2 out 0 3k
.control
set num_threads=1
noise v(out) iin lin 11 1e6 1e8 1
print all > band.txt
setplot noise1
wrdata spectrum.txt onoise_spectrum inoise_spectrum
.endc
.end
"""
    (tmp_path / ".spiceinit").write_text(kit.SPICEINIT)
    (tmp_path / "two.sp").write_text(deck)
    print("running two resistors through ngspice noise")
    subprocess.run(["ngspice", "-b", "two.sp"], cwd=tmp_path, capture_output=True, check=True)
    values = noise.read_values((tmp_path / "band.txt").read_text())
    devices = noise.device_totals(values, "inoise_total")
    band = 1e8 - 1e6
    expected = {name: math.sqrt(4 * BOLTZMANN * KELVIN / resistance * band)
                for name, resistance in (("r1", 1e3), ("r2", 3e3))}
    assert devices == {name: pytest.approx(value, rel=0.01) for name, value in expected.items()}
    groups = noise.breakdown(devices, values["inoise_total"])
    assert groups == [("bench sources and loads", pytest.approx(math.hypot(*expected.values()),
                                                                rel=0.01))]
    rows = noise.read_spectrum(tmp_path / "spectrum.txt")
    assert noise.transimpedance(rows) == pytest.approx(750, rel=1e-3)


def test_extracted_front_end_groups_by_net():
    print("grouping the devices of a cut-down extracted front end")
    groups = noise.frontend_groups((CASES / "noise_frontend_extracted.spice").read_text())
    assert groups == {
        "x382": "R_F", "x26": "TIA inverters", "x0": "input DAC", "x83": "pedestal",
        "x2624": "replica and filter", "x2049": "replica and filter", "x1303": "idle clamp",
        "x85": "TIA enable", "x1": "supply filter", "x23": "dummies",
    }


def test_extracted_device_names_take_their_group(monkeypatch):
    monkeypatch.setattr(noise, "frontend_devices", {"x382": "R_F", "x0": "input DAC"})
    assert noise.group_of("r.xlane.xfrontend.x382.rbody") == "R_F"
    assert noise.group_of("m.xlane.xfrontend.x0.msky130_fd_pr__nfet_01v8") == "input DAC"
    assert noise.group_of("m.xlane.xctle.xtailm.msky130_fd_pr__nfet_01v8_lvt") == "CTLE tails"
    with pytest.raises(noise.NoiseError, match="not a device"):
        noise.group_of("m.xlane.xfrontend.x999.msky130_fd_pr__nfet_01v8")


def test_extracted_netlist_without_front_end_fails():
    with pytest.raises(noise.NoiseError, match="no rx_frontend devices"):
        noise.frontend_groups(".subckt other a b\nX1 a b sky130_fd_pr__res_high_po w=1 l=1\n.ends\n")


def test_missing_extracted_front_end_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="make extracted"):
        kit.cells(tmp_path / "rx_frontend_merged.spice")
    (tmp_path / "rx_frontend_merged.spice").write_text(".subckt rx_frontend\n.ends\n")
    text = kit.cells(tmp_path / "rx_frontend_merged.spice")
    assert "ip/rx_frontend.spice" not in text and "rx_lane.spice" not in text
    assert str(tmp_path / "rx_frontend_merged.spice") in text and "ip/ctle.spice" in text
