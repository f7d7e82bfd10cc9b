"""Deck runner shared by the command benches."""

import os
import pathlib
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import kit  # noqa: E402

PREFIX = "bench"


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"[{PREFIX}] {text}", flush=True)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run through signoff: {', '.join(missing)} not set")
    setting = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not pathlib.Path(setting[name]).is_file():
            raise BenchError(f"{name} names no file: {setting[name]}")
    return setting


def run_counted(command, folder, name):
    """Exit code and CPU seconds of one child, with its output in name.out and name.err.

    The child is reaped with wait4 so that its own CPU time is known while
    other runs go on side by side.
    """
    with open(folder / f"{name}.out", "w") as out, open(folder / f"{name}.err", "w") as err:
        process = subprocess.Popen(command, cwd=folder, stdout=out, stderr=err)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def spice(deck, folder, name):
    """Run one deck with one thread in its own folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    started = time.time()
    returncode, cpu = run_counted(["ngspice", "-b", path.name], folder, name)
    parts = [folder / f"{name}.{kind}" for kind in ("out", "err")]
    log = "".join(part.read_text() for part in parts)
    (folder / f"{name}.log").write_text(log)
    for part in parts:
        part.unlink()
    failed = returncode != 0 or any(
        mark in log for mark in ("simulation(s) aborted", "Error: ", "ERROR", "doAnalyses: ",
                                 "timestep too small", "singular matrix"))
    if failed:
        tail = "\n".join(log.strip().splitlines()[-15:])
        raise BenchError(f"ngspice failed on {folder / name}.sp:\n{tail}")
    say(f"{name} ran in {time.time() - started:.1f} s, {cpu:.1f} CPU s")
    return log


def preamble(setting, title, lane=True):
    """Title, the corner's header and the cells, and the lane top level where it is used."""
    lines = [title, f".include {setting['SIGNOFF_HEADER']}", f".include {setting['SIGNOFF_NETLIST']}"]
    if lane:
        lines.append(f".include {ROOT / 'ip' / 'rx_lane.spice'}")
    return "\n".join(lines + [""])
