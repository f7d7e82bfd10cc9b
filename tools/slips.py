#!/usr/bin/env python3
"""Planted logic slips against the logic bench."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SLIPS = ROOT / "tests" / "slips"
BUILD = ROOT / "build" / "slips"
COPIED = ("rtl", "benches/logic.py", "tests/cases", "tools/flop_resets.py", "Makefile")
MARKER = "deliberate test bug"


class PatchError(Exception):
    """A patch that is not a patch, or that does not say it plants a bug."""


def copy_logic(folder, root=ROOT):
    """Copy the logic, its bench and the bench's tables into a fresh folder."""
    folder = pathlib.Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    for item in COPIED:
        source = root / item
        target = folder / item
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target)
        else:
            shutil.copy2(source, target)
    return folder


def _git_apply(patch, folder, check):
    # Keep git from finding the repository above the copy, where it would read the patch's paths
    # against the repository's root and skip them
    environment = dict(os.environ, GIT_CEILING_DIRECTORIES=str(pathlib.Path(folder).resolve().parent))
    command = ["git", "apply"] + (["--check"] if check else []) + [str(pathlib.Path(patch).resolve())]
    return subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)


def apply_patch(patch, folder):
    """Apply a patch to the copy: True when it applies, False when its context is not there."""
    patch = pathlib.Path(patch)
    lines = patch.read_text().splitlines()
    if not lines or MARKER not in lines[0].lower():
        raise PatchError(f"{patch.name} does not open with a line saying it is a deliberate test bug")

    # Check the whole patch first, so that a partial patch never leaves the copy half changed
    trial = _git_apply(patch, folder, check=True)
    if trial.returncode == 1 and ("does not apply" in trial.stderr or "No such file" in trial.stderr):
        return False
    if trial.returncode != 0:
        raise PatchError(f"{patch.name}: {trial.stderr.strip()}")
    run = _git_apply(patch, folder, check=False)
    if run.returncode != 0:
        raise PatchError(f"{patch.name}: {run.stderr.strip()}")
    return True


def bench_failures(text):
    """Failures that the logic bench printed, or None when it printed no count."""
    counts = re.findall(r"^failures = (\d+)$", text, re.MULTILINE)
    if len(counts) != 1:
        return None
    return int(counts[0])


def verdict(returncode, text):
    """Failures and verdict of one bench run on a slip."""
    failures = bench_failures(text)
    if returncode != 0 or failures is None:
        return failures, "caught (bench error)"
    return failures, "caught" if failures > 0 else "missed"


def run_slip(patch, folder):
    """Copy the logic, plant the slip and run the copy's own bench there."""
    copy_logic(folder)
    if not apply_patch(patch, folder):
        return None, "not applied"
    environment = dict(os.environ, SIGNOFF_DIR=str(pathlib.Path(folder).resolve() / "run"))
    run = subprocess.run([sys.executable, "benches/logic.py"], cwd=folder, env=environment,
                         capture_output=True, text=True)
    (pathlib.Path(folder) / "bench.log").write_text(run.stdout + run.stderr)
    return verdict(run.returncode, run.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("patches", nargs="*", type=pathlib.Path,
                        help="patches to plant (default: every patch in tests/slips)")
    args = parser.parse_args()
    patches = args.patches or sorted(SLIPS.glob("*.patch"))
    if not patches:
        print("slips: no patches found", file=sys.stderr)
        return 1

    rows = []
    for patch in patches:
        name = patch.stem
        print(f"slip {name}: running the logic bench in {BUILD / name}", flush=True)
        try:
            failures, result = run_slip(patch, BUILD / name)
        except PatchError as error:
            failures, result = None, f"error: {error}"
        print(f"slip {name}: {result}", flush=True)
        rows.append((name, failures, result))

    # Print the table
    width = max(len(name) for name, _, _ in rows)
    print(f"{'slip':<{width}}  failures  verdict")
    for name, failures, result in rows:
        count = "-" if failures is None else str(failures)
        print(f"{name:<{width}}  {count:>8}  {result}")
    return 0 if all(result.startswith("caught") for _, _, result in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
