"""Tests of the slip runner."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import slips  # noqa: E402

VOTES = ROOT / "tests" / "slips" / "step_votes_three.patch"
FAULT = ROOT / "tests" / "faults" / "det_swap_per_decision.patch"


@pytest.fixture
def copy(tmp_path):
    return slips.copy_logic(tmp_path / "copy")


def test_copy_holds_the_bench(copy):
    assert (copy / "benches" / "logic.py").is_file()
    assert (copy / "rtl" / "bench" / "citral_tb.sv").is_file()
    assert (copy / "tests" / "cases" / "tables_50m.txt").is_file()


def test_slip_applies_to_the_copy_only(copy):
    print("applying the vote slip", flush=True)
    assert slips.apply_patch(VOTES, copy)
    assert "STEP_VOTES       = 3," in (copy / "rtl" / "ctle_adaptation.sv").read_text()
    assert "STEP_VOTES       = 4," in (ROOT / "rtl" / "ctle_adaptation.sv").read_text()


def test_patch_without_its_context_is_told_apart(copy):
    assert slips.apply_patch(VOTES, copy)

    # The same slip again finds its context gone
    print("applying the vote slip twice", flush=True)
    assert slips.apply_patch(VOTES, copy) is False


def test_patch_on_a_missing_file_does_not_apply(copy, tmp_path):
    moved = tmp_path / "moved.patch"
    moved.write_text(VOTES.read_text().replace("rtl/ctle_adaptation.sv", "rtl/ctle_missing.sv"))
    assert slips.apply_patch(moved, copy) is False


def test_every_slip_and_the_logic_fault_apply(tmp_path):
    patches = sorted((ROOT / "tests" / "slips").glob("*.patch")) + [FAULT]
    assert len(patches) == 11
    for patch in patches:
        print(f"checking {patch.name}", flush=True)
        assert slips.apply_patch(patch, slips.copy_logic(tmp_path / patch.stem)), patch.name


def test_garbled_patches_fail(copy, tmp_path):
    text = VOTES.read_text()
    lines = text.splitlines()
    variants = {
        "no_hunk": "Deliberate test bug: nothing but words.\n",
        "truncated": "\n".join(lines[: lines.index(next(line for line in lines if line.startswith("@@"))) + 2]) + "\n",
        "bad_header": text.replace("@@ -3,7 +3,7 @@", "@@ -3,x +3,7 @@"),
        "no_marker": text.replace("Deliberate test bug", "Planted change"),
        "empty": "",
    }
    for name, content in variants.items():
        assert content != text, name
        path = tmp_path / f"{name}.patch"
        path.write_text(content)
        print(f"garbled patch {name}", flush=True)
        with pytest.raises(slips.PatchError):
            slips.apply_patch(path, copy)


def test_failures_from_the_bench_output():
    assert slips.bench_failures("case reset\nfailures = 3\nbits = 10\n") == 3
    assert slips.bench_failures("failures = 0\n") == 0
    assert slips.bench_failures("failures = 2\nfailures = 0\n") is None
    assert slips.bench_failures("failures = two\n") is None
    assert slips.bench_failures("") is None


def test_verdicts():
    assert slips.verdict(0, "failures = 4\n") == (4, "caught")
    assert slips.verdict(0, "failures = 0\n") == (0, "missed")
    assert slips.verdict(1, "failures = 0\n") == (0, "caught (bench error)")
    assert slips.verdict(0, "logic bench error\n") == (None, "caught (bench error)")
