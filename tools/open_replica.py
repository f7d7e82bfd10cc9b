#!/usr/bin/env python3
"""Extracted front end with the replica loop opened"""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DEFAULT_IN = ROOT / "build" / "extracted" / "rx_frontend_merged.spice"
DEFAULT_OUT = ROOT / "build" / "extracted" / "rx_frontend_open_replica.spice"
NAME = "rx_frontend_open_replica"

# replica R_F in the schematic: xrf1 to xrf4 from rep_in to rep_fb, which is tied to rep_amp
REPLICA_IN = "xtia_rep_in"
REPLICA_AMP = "xtia_rep_amp"
SEGMENTS = 4
RESISTOR = "sky130_fd_pr__res_high_po"
OPEN_PORTS = ("loop_fb", REPLICA_AMP)


class OpenError(ValueError):
    pass


def devices(lines):
    """Index, name, nets and model of each device line inside the rx_frontend subcircuit."""
    found, inside = [], False
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "rx_frontend"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "xX":
            model = next((position for position, word in enumerate(words) if word.startswith("sky130_")), None)
            if model is None:
                raise OpenError(f"unparsed device line {line.strip()!r}")
            found.append((index, words[0], words[1:model], words[model]))
    return found


def replica_string(found):
    """The resistor segments from the replica input to its amplifier output, in order."""
    resistors = [device for device in found if device[3] == RESISTOR]
    string, net = [], REPLICA_IN
    while net != REPLICA_AMP:
        if len(string) > SEGMENTS:
            raise OpenError(f"the replica's R_F runs past {SEGMENTS} segments")
        used = {device[1] for device in string}
        following = [device for device in resistors if net in device[2][:2] and device[1] not in used]
        if net != REPLICA_IN:
            following = [device for device in following if net.startswith("net_")]
        if len(following) != 1:
            raise OpenError(f"{len(following)} resistor segments continue the replica's R_F at {net}")
        device = following[0]
        string.append(device)
        ends = device[2][:2]
        net = ends[1] if ends[0] == net else ends[0]
        if net != REPLICA_AMP and not net.startswith("net_"):
            raise OpenError(f"the replica's R_F reaches {net} before {REPLICA_AMP}")
    if len(string) != SEGMENTS:
        raise OpenError(f"the replica's R_F has {len(string)} segments, expected {SEGMENTS}")
    return string


def open_loop(text):
    """The netlist with a second subcircuit whose last replica R_F segment ends on loop_fb."""
    lines = text.splitlines()
    headers = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", "rx_frontend"]]
    if len(headers) != 1:
        raise OpenError(f"{len(headers)} rx_frontend subcircuits, expected one")
    last = replica_string(devices(lines))[-1]
    index, name, nets, _ = last

    # Rename the copy, add the two loop ports and move the segment's end
    words = lines[index].split()
    position = 1 + nets[:2].index(REPLICA_AMP)
    words[position] = OPEN_PORTS[0]
    lines[index] = " ".join(words)
    lines[headers[0]] = lines[headers[0]].replace(".subckt rx_frontend ", f".subckt {NAME} ", 1) \
        + " " + " ".join(OPEN_PORTS)
    end = next((position for position in range(headers[0], len(lines))
                if lines[position].split()[:1] == [".ends"]), None)
    if end is None:
        raise OpenError("the rx_frontend subcircuit has no end")
    body = lines[headers[0]:end + 1]
    body[-1] = f".ends {NAME}"
    return name, "\n".join([f"* written by tools/open_replica.py: rx_frontend with the replica loop opened "
                            f"between {name} and {REPLICA_AMP}"] + body) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=str(DEFAULT_IN))
    parser.add_argument("out", nargs="?", default=str(DEFAULT_OUT))
    arguments = parser.parse_args()
    source = pathlib.Path(arguments.netlist)
    if not source.is_file():
        print(f"open_replica: {source} is missing; make extracted writes it", file=sys.stderr)
        return 1
    try:
        name, text = open_loop(source.read_text())
    except OpenError as error:
        print(f"open_replica: {error}", file=sys.stderr)
        return 1
    pathlib.Path(arguments.out).write_text(text)
    print(f"open_replica: opened the replica loop at {name}, wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
