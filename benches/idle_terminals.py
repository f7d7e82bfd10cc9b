"""Front-end voltages in idle"""

import itertools
import os
import pathlib
import re
import sys

INSTANCE = "xfe"
PORTS = ["pd", "vpd", "tia_out", "rep_out", "en", "ib_dac", "vdda"] + [f"dac{bit}" for bit in range(8)]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_devices(text):
    """List each device of a show listing with its vgs, vds and vbs."""
    devices = []
    group = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("BSIM4"):
            continue
        if words[0] == "device":
            group = [(name, {}) for name in words[1:]]
            devices += group
        elif words[0] == "model":
            if len(words) - 1 != len(group):
                raise ValueError(f"model line does not match the devices: {line}")
        elif words[0] in ("vgs", "vds", "vbs"):
            values = words[1:]
            if len(values) != len(group) or not all(re.fullmatch(NUMBER, value) for value in values):
                raise ValueError(f"unparsed line: {line}")
            for (name, voltages), value in zip(group, values):
                voltages[words[0]] = float(value)
        else:
            raise ValueError(f"unparsed line: {line}")
    for name, voltages in devices:
        if set(voltages) != {"vgs", "vds", "vbs"}:
            raise ValueError(f"device {name} lacks a terminal voltage")
    return devices


def parse_nodes(text):
    """Map every circuit node of a print listing to its voltage."""
    nodes = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(rf"\s*(\S+) = ({NUMBER})\s*", line)
        if not match:
            raise ValueError(f"unparsed line: {line}")
        if "#" not in match.group(1):
            nodes[match.group(1)] = float(match.group(2))
    return nodes


def terminal_pairs(voltages):
    """Voltage across every pair of a device's four terminals."""
    potential = {"s": 0.0, "g": voltages["vgs"], "d": voltages["vds"], "b": voltages["vbs"]}
    return {f"v{first}{second}": potential[first] - potential[second]
            for first, second in itertools.combinations("gdsb", 2)}


def worst_terminal(devices):
    """Largest voltage between two terminals of one front-end device."""
    worst = None
    for name, voltages in devices:
        if not name.startswith(f"m.{INSTANCE}."):
            continue
        for pair, value in terminal_pairs(voltages).items():
            if worst is None or abs(value) > worst[0]:
                worst = (abs(value), name, pair)
    if worst is None:
        raise ValueError("no front-end device in the listing")
    return worst


def node_range(nodes):
    """Highest and lowest front-end node, each with its name."""
    chosen = {name: value for name, value in nodes.items()
              if name.startswith(f"{INSTANCE}.") or name in PORTS}
    missing = [port for port in PORTS if port not in chosen]
    if missing:
        raise ValueError(f"front-end ports missing from the listing: {' '.join(missing)}")
    highest = max(chosen, key=chosen.get)
    lowest = min(chosen, key=chosen.get)
    return (chosen[highest], highest), (chosen[lowest], lowest)


def read_folder(folder):
    """Worst device voltage and node range over the idle listings of a run."""
    folder = pathlib.Path(folder)
    lengths = sorted(path.name[len("idle_devices_"):-len(".txt")]
                     for path in folder.glob("idle_devices_*.txt"))
    if not lengths:
        raise ValueError(f"no idle listing in {folder}")
    terminal = high = low = None
    for length in lengths:
        print(f"reading the idle listings at {length}")
        devices = parse_devices((folder / f"idle_devices_{length}.txt").read_text())
        nodes = parse_nodes((folder / f"idle_nodes_{length}.txt").read_text())
        value, name, pair = worst_terminal(devices)
        if terminal is None or value > terminal[0]:
            terminal = (value, name, pair, length)
        (high_value, high_name), (low_value, low_name) = node_range(nodes)
        if high is None or high_value > high[0]:
            high = (high_value, high_name, length)
        if low is None or low_value < low[0]:
            low = (low_value, low_name, length)
    return terminal, high, low


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        terminal, high, low = read_folder(folder)
    except (OSError, ValueError) as error:
        print(f"error: {error}")
        return 1
    print(f"worst device: {terminal[1]} {terminal[2]} at {terminal[3]}")
    print(f"highest node: {high[1]} at {high[2]}")
    print(f"lowest node: {low[1]} at {low[2]}")
    print(f"idle_terminal_v = {terminal[0]:.4f}")
    print(f"idle_node_high_v = {high[0]:.4f}")
    print(f"idle_node_low_v = {low[0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
