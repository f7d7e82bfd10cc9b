#!/usr/bin/env python3
"""Self-checking logic testbench in Icarus."""

import os
import pathlib
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import flop_resets  # noqa: E402

RTL = ROOT / "rtl"
SOURCES = sorted(RTL.glob("*.sv")) + [RTL / "bench" / "lane_model.sv", RTL / "bench" / "citral_tb.sv"]
CASES = ROOT / "tests" / "cases"
FIGURES = ("failures", "unknown_outputs", "dark_timeout", "cal_fail_flagged", "codes_held",
           "settle_words_10m", "settle_words_50m", "adapt_words_10m", "adapt_words_50m",
           "adapt_timeout_words", "bits")
NETLIST = ROOT / "build" / "rtl" / "citral_logic.json"
NETLIST_FIGURES = ("flops", "flop_exceptions")


def work_dir():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def parse_figures(text):
    """Pick the summary figures out of the testbench output; every one must be there exactly once."""
    figures = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=" and fields[0] in FIGURES:
            if fields[0] in figures:
                raise ValueError(f"figure {fields[0]} printed twice")
            figures[fields[0]] = int(fields[2])
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"testbench output lacks {', '.join(missing)}")
    return figures


def reset_check():
    """Synthesise the logic and fail each flop without a reset that the README does not list."""
    print("synthesising the logic for the reset check", flush=True)
    build = subprocess.run(["make", "-s", "rtl"], cwd=ROOT, capture_output=True, text=True)
    if build.returncode != 0:
        raise RuntimeError(f"make rtl failed:\n{build.stdout}{build.stderr}")
    try:
        faults, figures = flop_resets.run(NETLIST, RTL / "README.md")
    except ValueError as error:
        raise RuntimeError(f"reset check: {error}") from error
    for fault in faults:
        print(f"  FAIL flop_reset: {fault}", flush=True)
    verdict = "FAIL" if faults else "PASS"
    print(f"  {verdict} flop_resets: {figures['flops']} flops, {figures['flop_exceptions']} listed without reset",
          flush=True)
    return len(faults), figures


def run_bench(folder):
    binary = folder / "citral_tb.vvp"

    # Compile
    print(f"compiling {len(SOURCES)} sources into {binary}", flush=True)
    compile_run = subprocess.run(["iverilog", "-g2012", "-I", str(RTL / "bench"), "-o", str(binary)] + [str(s) for s in SOURCES],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{compile_run.stdout}{compile_run.stderr}")

    # Simulate and echo the testbench as it runs
    print("running the testbench", flush=True)
    lines = []
    with open(folder / "citral_tb.log", "w") as log:
        process = subprocess.Popen(["vvp", "-n", str(binary), f"+cases={CASES}"], cwd=folder,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            lines.append(line)
            if line.startswith(("case ", "PASS ", "FAIL ", "missed ")):
                print(f"  {line.rstrip()}", flush=True)
        process.wait()
    text = "".join(lines)
    if process.returncode != 0 or "FATAL" in text:
        raise RuntimeError(f"vvp failed ({process.returncode}):\n{text[-3000:]}")
    figures = parse_figures(text)

    # Check the resets of the synthesised flops, and count each fault as a failed check
    faults, netlist_figures = reset_check()
    figures["failures"] += faults
    figures.update(netlist_figures)
    return figures


def main():
    folder = work_dir()
    try:
        figures = run_bench(folder)
    except (RuntimeError, ValueError) as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name in FIGURES + NETLIST_FIGURES:
        print(f"{name} = {figures[name]}")
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
