"""Wiring capacitance of each net of an extracted netlist"""

import argparse
import collections
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from merge_parallel import value  # noqa: E402


def wiring(lines):
    """Sum of every wiring capacitor on each net, in fF."""
    totals = collections.Counter()
    for line in lines:
        words = line.split()
        if not words or not words[0].lower().startswith("cw"):
            continue
        if len(words) != 4:
            raise ValueError(f"unparsed capacitor line: {line}")
        farads = value(words[3])
        if farads < 0:
            raise ValueError(f"negative capacitor: {line}")
        for net in set(words[1:3]):
            totals[net] += farads * 1e15
    if not totals:
        raise ValueError("no wiring capacitors found")
    return totals


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", type=pathlib.Path, default=pathlib.Path("build/extracted/rx_frontend.spice"))
    parser.add_argument("nets", nargs="*", default=["pd", "tia_out", "xtia_xmain_n1", "xtia_xmain_n2", "rep_out",
                                                    "xtia_rep_in", "xdac_dsum", "ib_dac", "enb", "vdd", "vdd_pin"])
    arguments = parser.parse_args()
    if not arguments.netlist.is_file():
        sys.exit(f"net_wiring: {arguments.netlist} is missing (run make extracted)")
    totals = wiring(arguments.netlist.read_text().splitlines())
    for net in arguments.nets:
        if net not in totals:
            sys.exit(f"net_wiring: no wiring on {net}")
        print(f"{net} = {totals[net]:.1f} fF")


if __name__ == "__main__":
    main()
