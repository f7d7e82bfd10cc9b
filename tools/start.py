#!/usr/bin/env python3
"""Front-end start after enable"""

import argparse
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import kit  # noqa: E402

AVERAGE_A = 41.7e-6
DAC_CODE = 53
ENABLE_AT = 5e-9
ENABLE_EDGE = 100e-12
STOP = 400e-9
STEP = 20e-12
TOLERANCE = 1e-3
LIMIT = 60e-9
# the transient's final value must agree with the operating point this closely
OPERATING_MATCH = 1e-3
NODES = ("tia_out", "rep_out")


class StartError(RuntimeError):
    pass


def say(text):
    print(f"[start] {text}", flush=True)


def settle_time(times, values, tolerance, start=0.0):
    """Time after start from which every later sample stays within tolerance of the last."""
    if len(times) != len(values) or len(times) < 2:
        raise StartError("waveform too short or columns unequal")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise StartError("time does not increase")
    final = values[-1]
    settled = times[0]
    for time, value in zip(times, values):
        if abs(value - final) > tolerance:
            settled = time
    if settled <= start:
        return 0.0
    return settled - start


def read_waveforms(path, names):
    """Columns of a wrdata file of several vectors on one time axis."""
    times = []
    columns = {name: [] for name in names}
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise StartError(f"{path}: bad line {line!r}") from None
        if len(numbers) != 2 * len(names):
            raise StartError(f"{path}: expected {2 * len(names)} columns in {line!r}")
        if any(numbers[2 * index] != numbers[0] for index in range(len(names))):
            raise StartError(f"{path}: time columns differ in {line!r}")
        times.append(numbers[0])
        for index, name in enumerate(names):
            columns[name].append(numbers[2 * index + 1])
    if len(times) < 2:
        raise StartError(f"{path}: no waveform")
    return times, columns


def start_deck(setting, vdd):
    import lane
    from runner import preamble
    levels = {f"dac{bit}": (DAC_CODE >> bit) & 1 for bit in range(8)}
    levels["gain"] = 1
    return "\n".join([
        preamble(setting, "CITRAL front-end start", lane=False),
        lane.photodiode(f"iphoto 0 pd_die dc {AVERAGE_A}"),
        f"vsupa vdda 0 dc {vdd}",
        f"vrstb rstb 0 dc {vdd}",
        lane.control_sources(vdd, levels),
        f"venable en_drive 0 dc {vdd} pulse(0 {vdd} {ENABLE_AT:g} {ENABLE_EDGE:g} "
        f"{ENABLE_EDGE:g} 1 2)",
        "renable en_drive en 1k",
        "xbias rstb ib_dac ib_ctle ib_post ib_filt ib_det1 ib_det2 ib_timer vdda 0 bias",
        "xfrontend pd vpd tia_out rep_out dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 en ib_dac vdda 0 "
        "rx_frontend",
        "vcode0 code0 0 0",
        "vcode1 code1 0 0",
        "vcode2 code2 0 0",
        f"vcode3 code3 0 {vdd}",
        "xctle tia_out rep_out ctle_outp ctle_outm code0 code1 code2 code3 en ib_ctle vdda 0 ctle",
        "xpostamp ctle_outp ctle_outm post_outp post_outm gain en ib_post vdda 0 postamp",
        "xload_filt ib_filt ib_filt 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 "
        "pd=4.58 ps=4.58",
        "xload_det1 ib_det1 ib_det1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 "
        "pd=4.58 ps=4.58",
        "xload_det2 ib_det2 ib_det2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 "
        "pd=4.58 ps=4.58",
        ".control",
        "set num_threads=1",
        "op",
        "print v(tia_out) v(rep_out)",
        f"tran {STEP:g} {STOP:g}",
        "wrdata start.txt " + " ".join(f"v({node})" for node in NODES),
        ".endc",
        ".end",
        "",
    ])


def run_corner(corner, work):
    from runner import spice
    import noise
    folder = work / corner
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header(corner))
    cells = folder / "cells.spice"
    cells.write_text(kit.cells())
    setting = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells)}

    # Start the front end at the 50 m point
    say(f"{corner}: en rises at {ENABLE_AT * 1e9:g} ns, DAC code {DAC_CODE}, "
        f"{AVERAGE_A * 1e6:g} uA of photocurrent, in {folder}")
    (folder / "start.txt").unlink(missing_ok=True)
    log = spice(start_deck(setting, kit.CORNERS[corner]["vdd"]), folder, "start")
    operating = noise.read_values(log)
    times, columns = read_waveforms(folder / "start.txt", NODES)

    # Check the end of the run against the operating point
    results = {}
    for node in NODES:
        name = f"v({node})"
        if name not in operating:
            raise StartError(f"{corner}: {name} not printed")
        if abs(columns[node][-1] - operating[name]) > OPERATING_MATCH:
            raise StartError(f"{corner}: {node} ends at {columns[node][-1]:.4f} V, "
                             f"away from its operating point {operating[name]:.4f} V")
        results[node] = settle_time(times, columns[node], TOLERANCE, ENABLE_AT)
    difference = [tia - rep for tia, rep in zip(columns["tia_out"], columns["rep_out"])]
    results["difference"] = settle_time(times, difference, TOLERANCE, ENABLE_AT)

    # Report
    for name, value in results.items():
        verdict = "within" if value <= LIMIT else "over"
        say(f"{corner}: {name} within {TOLERANCE * 1e3:g} mV of final {value * 1e9:.1f} ns "
            f"after en, {verdict} {LIMIT * 1e9:g} ns")
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(kit.CORNERS), action="append")
    parser.add_argument("--work", default=str(ROOT / "build" / "start"))
    arguments = parser.parse_args()
    failed = False
    for corner in arguments.corner or ["ss", "tt", "ff"]:
        results = run_corner(corner, pathlib.Path(arguments.work))
        failed = failed or any(value > LIMIT for value in results.values())
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StartError, RuntimeError, FileNotFoundError) as error:
        print(f"[start] failed: {error}", file=sys.stderr)
        sys.exit(1)
