#!/usr/bin/env python3
"""Direct operating point check"""

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import kit  # noqa: E402

RUNS = ROOT / "build" / "direct_op"
NFET = "sky130_fd_pr__nfet_01v8"
FALLBACKS = ("gmin stepping", "source stepping", "Transient op started", "singular matrix")

# Cut-down decks, each named after what it keeps
CASES = {
    "switch": "\n".join([
        "vsupply vdd 0 {vdd}",
        "isink vdd drain 20u",
        f"xswitch drain vdd 0 0 {NFET} w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    ]),
    "cascode": "\n".join([
        "vsupply vdd 0 {vdd}",
        "vgate gate 0 1.39",
        "ireference vdd ib 20u",
        f"xreference ib ib 0 0 {NFET} w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xload vdd out 0 sky130_fd_pr__res_high_po w=1.41 l=2.41",
        f"xinput out gate source 0 {NFET}_lvt w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58",
        f"xtail source ib 0 0 {NFET} w=52 l=0.5 ad=15.08 as=15.08 pd=104.58 ps=104.58",
    ]),
    "postamp_stage2": "\n".join([
        "vsupply vdd 0 {vdd}",
        "venable en 0 {vdd}",
        "vinp mid1p 0 1.39",
        "vinm mid1m 0 1.39",
        "ireference vdd ib 20u",
        f"xref ib ib refs 0 {NFET} w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        f"xrefen refs vdd 0 0 {NFET} w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        f"xt2a s2a ib t2a 0 {NFET} w=52 l=0.5 ad=15.08 as=15.08 pd=104.58 ps=104.58",
        f"xt2b s2b ib t2b 0 {NFET} w=52 l=0.5 ad=15.08 as=15.08 pd=104.58 ps=104.58",
        f"xe2a t2a en 0 0 {NFET} w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58",
        f"xe2b t2b en 0 0 {NFET} w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58",
        f"x2a outm mid1p s2a 0 {NFET}_lvt w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58",
        f"x2b outp mid1m s2b 0 {NFET}_lvt w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58",
        "xr2a vdd outm 0 sky130_fd_pr__res_high_po w=1.41 l=2.41",
        "xr2b vdd outp 0 sky130_fd_pr__res_high_po w=1.41 l=2.41",
        "xrs2 s2a s2b 0 sky130_fd_pr__res_high_po w=5.73 l=1.45",
    ]),
    "ctle": "\n".join([
        f".include {ROOT / 'ip' / 'ctle.spice'}",
        "vsupply vdd 0 {vdd}",
        "venable en 0 {vdd}",
        "vinp inp 0 0.864",
        "vinm inm 0 0.858",
        "ireference vdd ib 20u",
        "xctle inp inm outp outm 0 0 0 0 en ib vdd 0 ctle",
    ]),
}


class DirectError(RuntimeError):
    pass


def say(text):
    print(f"[direct_op] {text}", flush=True)


def deck(case, corner, temperature, nodesets=()):
    """One operating point with gmin, source and transient stepping all off."""
    header = kit.header(corner)
    if temperature is not None:
        header = re.sub(r"^\.temp .*$", f".temp {temperature:g}", header, flags=re.M)
    lines = ["CITRAL direct operating point", header, CASES[case]]
    if nodesets:
        lines.append(".nodeset " + " ".join(f"v({node})={value}" for node, value in nodesets))
    # optran is on by default in this ngspice; a zero step turns it off, so a failed
    # Newton run ends the analysis and prints its last two iterates.
    lines += [".options gminsteps=0 srcsteps=0", ".control", "set num_threads=1",
              "optran 1 0 0 0 1u 0", "op", "rusage totiter", ".endc", ".end", ""]
    return "\n".join(lines)


def read_direct(log):
    """Whether the operating point was found by Newton alone, its iterations, and the nodes
    that had not settled, largest step first, as (node, last, previous)."""
    iterations = re.findall(r"^Total iterations = (\d+)", log, re.M)
    if len(iterations) != 1:
        raise DirectError("no iteration count in the log")
    unsettled = []
    for match in re.finditer(r"^(\S+)\s+(\S+)\s+(\S+)\s+\*\s*$", log, re.M):
        if "#" in match.group(1):
            continue
        try:
            unsettled.append((match.group(1), float(match.group(2)), float(match.group(3))))
        except ValueError as error:
            raise DirectError(f"unreadable node line: {match.group(0)}") from error
    failed = "DC solution failed" in log or "simulation(s) aborted" in log
    if failed and not unsettled and "singular matrix" not in log:
        raise DirectError("failed run without its last iterates")
    direct = not failed and not any(mark in log for mark in FALLBACKS)
    unsettled.sort(key=lambda row: -abs(row[1] - row[2]))
    return {"direct": direct, "iterations": int(iterations[0]), "unsettled": unsettled}


def check(case, corner, temperature, nodesets=()):
    tag = f"{case}_{corner}_{temperature:g}" if temperature is not None else f"{case}_{corner}"
    log = kit.run(deck(case, corner, temperature, nodesets), RUNS / (tag + ("_nodeset" if nodesets else "")),
                  check=False)
    result = read_direct(log)
    where = f"{case} at {corner}" + (f", {temperature:g} C" if temperature is not None else "") + (" with nodesets" if nodesets else "")
    if result["direct"]:
        say(f"{where}: direct, {result['iterations']} iterations")
    else:
        steps = ", ".join(f"{node} {last:.4g} / {previous:.4g} V" for node, last, previous in result["unsettled"][:4])
        say(f"{where}: no direct solution in {result['iterations']} iterations, last two iterates {steps}")
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cases", nargs="*", default=list(CASES))
    parser.add_argument("--corner", default="tt", choices=("tt", "ss", "ff"))
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--nodeset", action="append", default=[], metavar="NODE=VOLTS")
    options = parser.parse_args()
    nodesets = [tuple(item.split("=", 1)) for item in options.nodeset]
    failures = 0
    for case in options.cases:
        if case not in CASES:
            parser.error(f"unknown case {case}")
        failures += not check(case, options.corner, options.temp, nodesets)["direct"]
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
