"""Parallel devices of an extracted netlist, merged"""

import argparse
import pathlib
import re
import sys

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
TERMINALS = {"nfet": 4, "pfet": 4, "res_": 3, "cap_mim": 2}
JUNCTIONS = ("ad", "as", "pd", "ps")


def value(text):
    """A SPICE number with its scale suffix."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def terminals(model):
    for part, count in TERMINALS.items():
        if part in model:
            return count
    raise ValueError(f"no rule for merging {model}")


def parse_device(line):
    """Name, nets, model and parameters of one device line."""
    words = line.split()
    models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
    if len(models) != 1:
        raise ValueError(f"unparsed device line: {line}")
    at = models[0]
    model = words[at]
    nets = words[1:at]
    if len(nets) != terminals(model):
        raise ValueError(f"{model} with {len(nets)} nets: {line}")
    parameters = {}
    for word in words[at + 1:]:
        key, equals, text = word.partition("=")
        if not equals:
            raise ValueError(f"unparsed parameter {word}: {line}")
        parameters[key.lower()] = value(text)
    if "m" in parameters or "mult" in parameters:
        raise ValueError(f"already multiplied: {line}")
    return words[0], nets, model, parameters


def group_key(nets, model, parameters):
    """Devices with the same key are in parallel; also tells whether the ends are swapped."""
    size = (round(parameters.get("w", 0.0), 6), round(parameters.get("l", 0.0), 6))
    if "cap_mim" in model:
        return (model, tuple(nets), size), False
    first, second = nets[0], nets[-2] if "fet" in model else nets[1]
    swapped = second < first
    if "fet" in model:
        ends = (nets[2], nets[1], nets[0], nets[3]) if swapped else tuple(nets)
    else:
        ends = (nets[1], nets[0], nets[2]) if swapped else tuple(nets)
    return (model, ends, size), swapped


def merge(lines):
    """Merge the parallel devices of a flat netlist; other lines pass through."""
    out, groups, order = [], {}, []
    for line in lines:
        if not line.strip() or not line.startswith(("X", "x")):
            out.append(line)
            continue
        name, nets, model, parameters = parse_device(line)
        key, swapped = group_key(nets, model, parameters)
        if swapped:
            parameters = dict(parameters)
            for drain, source in (("ad", "as"), ("pd", "ps")):
                if drain in parameters or source in parameters:
                    parameters[drain], parameters[source] = parameters.get(source, 0.0), parameters.get(drain, 0.0)
        if key not in groups:
            groups[key] = []
            order.append(key)
            out.append(key)
        groups[key].append((name, parameters))

    # write one line for each group, with the mean junctions of its members
    written = []
    for item in out:
        if not isinstance(item, tuple):
            written.append(item)
            continue
        model, nets, (w, l) = item
        members = groups[item]
        count = len(members)
        words = [members[0][0], *nets, model]
        first = members[0][1]
        for key in first:
            if key in JUNCTIONS:
                continue
            words.append(f"{key}={first[key]:.6g}")
        for key in JUNCTIONS:
            if any(key in parameters for _, parameters in members):
                mean = sum(parameters.get(key, 0.0) for _, parameters in members) / count
                words.append(f"{key}={mean:.6g}")
        if count > 1:
            words += [f"m={count}", f"mult={count}"]
        written.append(" ".join(words))
    return written, sum(len(members) for members in groups.values()), len(groups)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("out", type=pathlib.Path)
    arguments = parser.parse_args()
    if not arguments.netlist.is_file():
        sys.exit(f"merge_parallel: {arguments.netlist} is missing")
    lines = arguments.netlist.read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"merge_parallel: {arguments.netlist} holds no subcircuit")
    written, devices, groups = merge(lines)
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text("* written by tools/merge_parallel.py from " + arguments.netlist.name + "\n" + "\n".join(written) + "\n")
    print(f"merge_parallel: {devices} devices in {groups} groups, wrote {arguments.out}")


if __name__ == "__main__":
    main()
