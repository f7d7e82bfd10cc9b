"""Reset check of the synthesised logic"""

import json
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import flop_resets  # noqa: E402

CASES = ROOT / "tests" / "cases"
LISTED = CASES / "flops_listed.md"
UNLISTED = CASES / "flops_unlisted.md"
GARBLED = CASES / "flops_garbled.md"


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    print("synthesising the flop kinds case", flush=True)
    path = tmp_path_factory.mktemp("flops") / "flop_kinds.json"
    subprocess.run(["yosys", "-q", "-p", f"read_slang {CASES / 'flop_kinds.sv'}; synth -top flop_kinds; write_json {path}"],
                   check=True, capture_output=True, text=True)
    return path


def _variant(tmp_path, netlist, change):
    data = json.loads(netlist.read_text())
    change(data["modules"]["flop_kinds"])
    path = tmp_path / "variant.json"
    path.write_text(json.dumps(data))
    return path


def test_synth_gives_the_known_kinds(netlist):
    found = flop_resets.flops(json.loads(netlist.read_text()))
    kinds = {flop_resets.flop_name(register, index): kind for register, index, kind, *_ in found}
    assert kinds == {"held[0]": "reset", "held[1]": "reset", "cleared[0]": "reset", "cleared[1]": "reset",
                     "sampled": "bare"}
    types = {cell_type for *_, cell_type, _ in found}
    assert any(cell_type.startswith("$_SDFF") for cell_type in types)
    assert any(cell_type.startswith("$_DFFE_PN0") for cell_type in types)


def test_listed_flop_passes(netlist):
    failures, figures = flop_resets.run(netlist, LISTED)
    assert failures == []
    assert figures == {"flops": 5, "flop_exceptions": 1}


def test_unlisted_flop_fails(netlist):
    failures, figures = flop_resets.run(netlist, UNLISTED)
    assert len(failures) == 1 and failures[0].startswith("sampled ")
    assert figures == {"flops": 5, "flop_exceptions": 0}


def test_listed_flop_with_a_reset_fails(tmp_path, netlist):
    readme = tmp_path / "readme.md"
    readme.write_text(LISTED.read_text().replace("`sampled`", "`held`"))
    failures, _ = flop_resets.run(netlist, readme)
    assert any(failure.startswith("held is listed") for failure in failures)
    assert any(failure.startswith("sampled ") for failure in failures)


def test_listed_flop_that_is_gone_fails(tmp_path, netlist):
    readme = tmp_path / "readme.md"
    readme.write_text(LISTED.read_text() + "| `spare` | no longer built |\n")
    failures, _ = flop_resets.run(netlist, readme)
    assert failures == ["spare is listed but is not a flop of the netlist"]


def test_flop_that_loses_its_reset_fails(tmp_path, netlist):
    def drop_reset(module):
        for cell in module["cells"].values():
            if cell["type"] == "$_DFFE_PN0P_":
                cell["type"] = "$_DFFE_PP_"
                del cell["connections"]["R"]
    failures, figures = flop_resets.run(_variant(tmp_path, netlist, drop_reset), LISTED)
    assert sorted(failure.split()[0] for failure in failures) == ["held[0]", "held[1]"]
    assert figures["flops"] == 5


def test_garbled_list_fails(netlist):
    with pytest.raises(ValueError):
        flop_resets.run(netlist, GARBLED)


def test_missing_and_garbled_netlists_fail(tmp_path, netlist):
    with pytest.raises(ValueError):
        flop_resets.run(tmp_path / "absent.json", LISTED)
    cut = tmp_path / "cut.json"
    cut.write_text(netlist.read_text()[:2000])
    with pytest.raises(ValueError):
        flop_resets.run(cut, LISTED)
    wrong = tmp_path / "wrong.json"
    wrong.write_text(json.dumps({"modules": {"flop_kinds": {"cells": {"a": {"type": "$_DFF_P_"}}}}}))
    with pytest.raises(ValueError):
        flop_resets.run(wrong, LISTED)
    with pytest.raises(ValueError):
        flop_resets.run(_variant(tmp_path, netlist, lambda module: module["cells"].clear()), LISTED)


def test_unknown_cell_type_fails(tmp_path, netlist):
    def rename(module):
        next(iter(module["cells"].values()))["type"] = "sky130_fd_sc_hd__dfxtp_1"
    with pytest.raises(ValueError):
        flop_resets.run(_variant(tmp_path, netlist, rename), LISTED)


def test_command_reports_figures_and_verdict(netlist):
    for readme, code in ((LISTED, 0), (UNLISTED, 1)):
        run = subprocess.run([sys.executable, str(ROOT / "tools" / "flop_resets.py"), str(netlist), "--readme", str(readme)],
                             capture_output=True, text=True)
        print(run.stdout, flush=True)
        assert run.returncode == code
        assert "flops = 5" in run.stdout
        assert ("PASS flop_resets" in run.stdout) == (code == 0)


# Reset pins driven by another net

@pytest.fixture(scope="module")
def read_port(tmp_path_factory):
    print("synthesising the read port case", flush=True)
    path = tmp_path_factory.mktemp("flops") / "flop_read_port.json"
    subprocess.run(["yosys", "-q", "-p", f"read_slang {CASES / 'flop_read_port.sv'}; synth -top flop_read_port; "
                    f"write_json {path}"], check=True, capture_output=True, text=True)
    return path


def _read_port_variant(tmp_path, read_port, change):
    data = json.loads(read_port.read_text())
    change(data["modules"]["flop_read_port"])
    path = tmp_path / "read_port.json"
    path.write_text(json.dumps(data))
    return path


def _reset_bit(module):
    return module["netnames"]["rst_n"]["bits"][0]


def test_synchronous_clear_from_the_address_fails(read_port):
    print("checking a read port whose zero default became a synchronous clear", flush=True)
    found = flop_resets.flops(json.loads(read_port.read_text()))
    kinds = {flop_resets.flop_name(register, index): (kind, cell_type) for register, index, kind, cell_type, _ in found}
    assert {kinds[f"read[{bit}]"] for bit in range(4)} == {("foreign", "$_SDFF_PN0_")}
    assert {kinds[f"stored[{bit}]"][0] for bit in range(4)} == {"reset"}
    failures, figures = flop_resets.run(read_port, LISTED)
    assert sorted(failure.split()[0] for failure in failures) == \
        ["read[0]", "read[1]", "read[2]", "read[3]", "sampled"]
    assert all("not by the reset" in failure for failure in failures if failure.startswith("read"))
    assert figures == {"flops": 8, "flop_exceptions": 0}


def test_synchronous_clear_from_the_reset_passes(tmp_path, read_port):
    def to_reset(module):
        for cell in module["cells"].values():
            if cell["type"] == "$_SDFF_PN0_":
                cell["connections"]["R"] = [_reset_bit(module)]
    found = flop_resets.flops(json.loads(_read_port_variant(tmp_path, read_port, to_reset).read_text()))
    assert {kind for _, _, kind, _, _ in found} == {"reset"}


def test_reset_through_an_inverter_keeps_its_polarity(tmp_path, read_port):
    def through_inverter(module, cell_type):
        inverted = 9999
        module["cells"]["reset_inverter"] = {"type": "$_NOT_", "connections": {"A": [_reset_bit(module)],
                                                                               "Y": [inverted]}}
        for cell in module["cells"].values():
            if cell["type"] == "$_SDFF_PN0_":
                cell["type"] = cell_type
                cell["connections"]["R"] = [inverted]

    print("checking a reset through an inverter, with each polarity of the flop", flush=True)
    right = _read_port_variant(tmp_path, read_port, lambda module: through_inverter(module, "$_SDFF_PP0_"))
    kinds = {kind for _, _, kind, _, _ in flop_resets.flops(json.loads(right.read_text()))}
    assert kinds == {"reset"}
    wrong = _read_port_variant(tmp_path, read_port, lambda module: through_inverter(module, "$_SDFF_PN0_"))
    found = flop_resets.flops(json.loads(wrong.read_text()))
    assert [source for register, _, kind, _, source in found if register == "read"][0].endswith(
        "asserts when the reset is released")
    assert {kind for register, _, kind, _, _ in found if register == "read"} == {"foreign"}
