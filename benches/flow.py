#!/usr/bin/env python3
"""Logic through the stock OpenROAD flow."""

import json
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
STAGES = "sky130hd/citral_logic/base"
LIB_DIR = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
LIBRARIES = {"slow": LIB_DIR / "sky130_fd_sc_hd__ss_100C_1v60.lib",
             "fast": LIB_DIR / "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
CHECKS = [(check, corner) for check in ("setup", "hold") for corner in ("slow", "fast")]

# Slow takes the kit's maximum RC rules and fast its minimum ones
RULES_DIR = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/openlane"
RC_RULES = {"slow": RULES_DIR / "rules.openrcx.sky130A.max.calibre",
            "fast": RULES_DIR / "rules.openrcx.sky130A.min.calibre"}

# Take three threads at most, because the flow shares CI with the other benches
THREADS = max(1, min(3, len(os.sched_getaffinity(0))))

VIOLATIONS = re.compile(r"Number of violations\s*=\s*(\S+?)\.?\s*$")
SLACK_ROW = re.compile(r"^(\S+) \(\S+\)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s*\(\w+\)\s*$")
SECTION = re.compile(r"^== (setup|hold) (\w+)$")
CAP_UNIT = re.compile(r"^\*C_UNIT\s+(\S+)\s+(PF|FF)\s*$")
NET_CAP = re.compile(r"^\*D_NET\s+\S+\s+(\S+)\s*$")
UNIT_PF = {"PF": 1.0, "FF": 1e-3}
LAYOUT_LINE = re.compile(r"^((max_delay/setup|min_delay/hold) group .+|Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+|No paths found\.)$")


def work_dir():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def route_violations(text):
    """Violation count of the detailed router's last iteration."""
    counts = []
    for line in text.splitlines():
        if "Number of violations" not in line:
            continue
        match = VIOLATIONS.search(line)
        if not match or not match.group(1).isdigit():
            raise ValueError(f"unreadable violation line: {line.strip()}")
        counts.append(int(match.group(1)))
    if not counts:
        raise ValueError("the route log has no violation count")
    return counts[-1]


def section_slacks(text):
    """Worst slack of each check and corner in the final timing report."""
    slacks = {}
    current = None
    for line in text.splitlines():
        stripped = line.strip()
        header = SECTION.match(stripped)
        if header:
            current = (header.group(1), header.group(2))
            if current in slacks:
                raise ValueError(f"{current[0]} at {current[1]} reported twice")
            slacks[current] = []
            continue
        if stripped == "== end":
            current = None
            continue
        if current is None:
            continue

        # Read endpoint rows, and refuse any line that is not part of the report's layout
        row = SLACK_ROW.match(stripped)
        if row:
            slacks[current].append(float(row.group(4)))
        elif not (stripped == "" or LAYOUT_LINE.match(stripped)):
            raise ValueError(f"unreadable line in the {current[0]} report at {current[1]}: {stripped}")

    # Check that every section is there and holds endpoints
    worst = {}
    for key in CHECKS:
        if key not in slacks:
            raise ValueError(f"the timing report has no {key[0]} section at {key[1]}")
        if not slacks[key]:
            raise ValueError(f"the {key[0]} section at {key[1]} has no endpoint")
        worst[key] = min(slacks[key])
    return worst


def wire_capacitance_pf(text):
    """Total capacitance of every net in a SPEF, in pF."""
    scale = None
    total = 0.0
    nets = 0
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("*C_UNIT"):
            unit = CAP_UNIT.match(stripped)
            if not unit:
                raise ValueError(f"unreadable capacitance unit: {stripped}")
            scale = float(unit.group(1)) * UNIT_PF[unit.group(2)]
        elif stripped.startswith("*D_NET"):
            net = NET_CAP.match(stripped)
            if not net or scale is None:
                raise ValueError(f"unreadable net line or no unit before it: {stripped}")
            try:
                total += float(net.group(1)) * scale
            except ValueError:
                raise ValueError(f"unreadable net capacitance: {stripped}") from None
            nets += 1
    if not nets:
        raise ValueError("the SPEF holds no nets")
    return total


def corner_wiring(capacitance):
    """Check that slow carries more wiring than fast, and return both."""
    if capacitance["slow"] <= capacitance["fast"]:
        raise ValueError(f"the slow SPEF holds {capacitance['slow']:.3f} pF, no more than the fast one's "
                         f"{capacitance['fast']:.3f} pF")
    return capacitance


def worst_over_corners(slacks, check):
    """Smallest slack of one check over the corners."""
    return min(slacks[(check, corner)] for corner in ("slow", "fast"))


def design_figures(report):
    """Cell count and standard-cell area after finish."""
    try:
        return int(report["finish__design__instance__count"]), float(report["finish__design__instance__area"])
    except KeyError as missing:
        raise ValueError(f"the final report has no {missing}") from None


def run_flow(folder):
    print(f"running the flow in {folder} with {THREADS} threads", flush=True)
    environment = dict(os.environ, FLOW_THREADS=str(THREADS))
    with open(folder / "flow.log", "w") as log:
        process = subprocess.Popen([str(FLOW / "run.sh"), str(folder)], cwd=ROOT, env=environment,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            if line.startswith(("Running ", "flow: ")):
                print(f"  {line.rstrip()}", flush=True)
        process.wait()
    if process.returncode != 0:
        raise RuntimeError(f"the flow failed ({process.returncode}), see {folder / 'flow.log'}")


def spef_path(folder, corner):
    return folder / f"6_final_{corner}.spef"


def run_extraction(folder):
    """Extract the routed layout at each RC corner, and return the wiring of each in pF."""
    capacitance = {}
    for corner, rules in RC_RULES.items():
        if not rules.is_file():
            raise ValueError(f"{rules} is missing")
        print(f"extracting the final layout with {rules.name} for {corner}", flush=True)
        spef = spef_path(folder, corner)
        spef.unlink(missing_ok=True)
        environment = dict(os.environ, CITRAL_RESULTS=str(folder / "results" / STAGES),
                           CITRAL_RC_RULES=str(rules), CITRAL_SPEF=str(spef))
        run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "extract.tcl")],
                             cwd=folder, env=environment, capture_output=True, text=True)
        (folder / f"extract_{corner}.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or not spef.is_file():
            raise RuntimeError(f"extraction for {corner} failed ({run.returncode}):\n{run.stderr[-2000:]}")
        capacitance[corner] = wire_capacitance_pf(spef.read_text())
    return corner_wiring(capacitance)


def run_timing(folder):
    print("timing the final layout at slow and fast", flush=True)
    environment = dict(os.environ, CITRAL_RESULTS=str(folder / "results" / STAGES),
                       CITRAL_SLOW_LIB=str(LIBRARIES["slow"]), CITRAL_FAST_LIB=str(LIBRARIES["fast"]),
                       CITRAL_SLOW_SPEF=str(spef_path(folder, "slow")),
                       CITRAL_FAST_SPEF=str(spef_path(folder, "fast")))
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "final_timing.tcl")],
                         cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "final_timing.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"final timing failed ({run.returncode}):\n{run.stderr[-2000:]}")
    return run.stdout


def measure(folder):
    route_log = folder / "logs" / STAGES / "5_2_route.log"
    final_report = folder / "logs" / STAGES / "6_report.json"
    for path in (route_log, final_report):
        if not path.is_file():
            raise ValueError(f"{path} is missing")

    violations = route_violations(route_log.read_text())
    cells, area = design_figures(json.loads(final_report.read_text()))
    wiring = run_extraction(folder)
    slacks = section_slacks(run_timing(folder))
    return violations, cells, area, wiring, slacks


def main():
    folder = work_dir()
    start = time.monotonic()
    try:
        run_flow(folder)
        violations, cells, area, wiring, slacks = measure(folder)
    except (RuntimeError, ValueError, json.JSONDecodeError) as error:
        print(f"flow bench error: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    # Print the figures
    for check, corner in CHECKS:
        print(f"{check}_slack_{corner}_ns = {slacks[(check, corner)]:.3f}")
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {worst_over_corners(slacks, 'setup'):.3f}")
    print(f"hold_slack_ns = {worst_over_corners(slacks, 'hold'):.3f}")
    for corner in ("slow", "fast"):
        print(f"wire_cap_{corner}_pf = {wiring[corner]:.3f}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.0f}")
    print(f"wall_seconds = {time.monotonic() - start:.0f}")
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
