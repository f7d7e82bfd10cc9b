#!/usr/bin/env python3
"""Reset of every flop in the synthesised logic"""

import argparse
import json
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Flop and latch cell types of yosys
RESET_TYPES = re.compile(
    r"\$_(DFF_[NP][NP][01]|DFFE_[NP][NP][01][NP]|SDFF_[NP][NP][01]|SDFFE_[NP][NP][01][NP]|"
    r"SDFFCE_[NP][NP][01][NP]|DFFSR_[NP][NP][NP]|DFFSRE_[NP][NP][NP][NP]|DLATCH_[NP][NP][01]|"
    r"DLATCHSR_[NP][NP][NP])_$|\$(adff|adffe|sdff|sdffe|sdffce|dffsr|dffsre|adlatch|dlatchsr)$")
BARE_TYPES = re.compile(
    r"\$_(DFF_[NP]|DFFE_[NP][NP]|ALDFF_[NP][NP]|ALDFFE_[NP][NP][NP]|DLATCH_[NP]|FF)_$|"
    r"\$(dff|dffe|aldff|aldffe|dlatch|ff)$")
GATE_TYPES = {
    "$_BUF_", "$_NOT_", "$_AND_", "$_NAND_", "$_OR_", "$_NOR_", "$_XOR_", "$_XNOR_", "$_ANDNOT_",
    "$_ORNOT_", "$_MUX_", "$_NMUX_", "$_MUX4_", "$_MUX8_", "$_MUX16_", "$_AOI3_", "$_OAI3_",
    "$_AOI4_", "$_OAI4_", "$_TBUF_", "$scopeinfo",
}

SECTION = re.compile(r"^#+\s*Flops without reset\s*$", re.IGNORECASE)

# Reset pins of each cell type, with the parameter that gives a coarse cell's polarity
FINE_RESET_PINS = {"DFF": ("R",), "DFFE": ("R",), "SDFF": ("R",), "SDFFE": ("R",), "SDFFCE": ("R",),
                   "DFFSR": ("S", "R"), "DFFSRE": ("S", "R"), "DLATCH": ("R",), "DLATCHSR": ("S", "R")}
COARSE_RESET_PINS = {"adff": (("ARST", "ARST_POLARITY"),), "adffe": (("ARST", "ARST_POLARITY"),),
                     "sdff": (("SRST", "SRST_POLARITY"),), "sdffe": (("SRST", "SRST_POLARITY"),),
                     "sdffce": (("SRST", "SRST_POLARITY"),), "adlatch": (("ARST", "ARST_POLARITY"),),
                     "dffsr": (("SET", "SET_POLARITY"), ("CLR", "CLR_POLARITY")),
                     "dffsre": (("SET", "SET_POLARITY"), ("CLR", "CLR_POLARITY")),
                     "dlatchsr": (("SET", "SET_POLARITY"), ("CLR", "CLR_POLARITY"))}

# Active-low reset nets of the logic: the chip reset and the synchronised reset
RESET_NETS = ("rstb", "rst_n")


def flop_kind(cell_type):
    """'reset' or 'bare' for a flop or latch, None for a gate; any other type stops the check."""
    if RESET_TYPES.match(cell_type):
        return "reset"
    if BARE_TYPES.match(cell_type):
        return "bare"
    if cell_type in GATE_TYPES:
        return None
    raise ValueError(f"unknown cell type {cell_type}")


def top_module(netlist):
    modules = netlist.get("modules") if isinstance(netlist, dict) else None
    if not isinstance(modules, dict) or not modules:
        raise ValueError("netlist holds no modules")
    tops = [name for name, module in modules.items() if module.get("attributes", {}).get("top")]
    if len(tops) == 1:
        return modules[tops[0]]
    if len(modules) == 1:
        return next(iter(modules.values()))
    raise ValueError(f"netlist holds {len(modules)} modules and no single top")


def bit_names(module):
    """Register name and index of every net bit, taking the deepest visible name."""
    names = {}
    for name, net in module.get("netnames", {}).items():
        if net.get("hide_name"):
            continue
        width = len(net["bits"])
        for index, bit in enumerate(net["bits"]):
            if not isinstance(bit, int):
                continue
            candidate = (name, index if width > 1 else None)
            known = names.get(bit)
            if known is None or (name.count("."), -len(name), name) > (known[0].count("."), -len(known[0]), known[0]):
                names[bit] = candidate
    return names


def reset_pins(cell):
    """Reset and set pins of a flop cell, each with the level that resets (True for high)."""
    cell_type = cell["type"]
    fine = re.match(r"\$_([A-Z]+)_([NP]+)[01]?[NP]*_$", cell_type)
    if fine:
        name, polarity = fine.group(1), fine.group(2)
        pins = FINE_RESET_PINS.get(name, ())
        # The polarity letters follow the clock or enable, then each set and reset pin
        levels = polarity[1:1 + len(pins)]
        return [(pin, level == "P") for pin, level in zip(pins, levels)]
    coarse = cell_type.lstrip("$")
    return [(pin, bool(int(str(cell["parameters"][polarity]), 2)))
            for pin, polarity in COARSE_RESET_PINS.get(coarse, ())]


def trace_reset(bit, drivers, reset_bits):
    """Whether a pin bit is a reset net through buffers and inverters, and with how many inversions."""
    inversions = 0
    seen = set()
    while bit not in reset_bits:
        cell = drivers.get(bit)
        if cell is None or bit in seen or cell["type"] not in ("$_BUF_", "$_NOT_"):
            return None
        seen.add(bit)
        inversions += cell["type"] == "$_NOT_"
        bit = cell["connections"]["A"][0]
    return inversions


def reset_source(cell, drivers, reset_bits, names):
    """None when the flop's reset pins assert with the reset, else a description of the pin that does not.

    A set or reset pin tied to its inactive level is left out, and at least one pin must be the reset."""
    driven = 0
    for pin, high in reset_pins(cell):
        bit = cell["connections"][pin][0]
        if bit == ("0" if high else "1"):
            continue
        inversions = trace_reset(bit, drivers, reset_bits)
        if inversions is None:
            net = flop_name(*names[bit]) if bit in names else f"net bit {bit}"
            return f"its {pin} pin is driven by {net}, not by the reset"
        if high != bool(inversions % 2):
            return f"its {pin} pin asserts when the reset is released"
        driven += 1
    if not driven:
        return "no pin of it is driven by the reset"
    return None


def flops(netlist, reset_names=RESET_NETS):
    """Every flop bit as (register, bit index, kind, cell type, source).

    The kind is 'reset', 'bare', or 'foreign' for a reset pin that is not driven by the reset."""
    module = top_module(netlist)
    names = bit_names(module)
    reset_bits = {bit for name, net in module.get("netnames", {}).items()
                  if name.split(".")[-1] in reset_names for bit in net["bits"] if isinstance(bit, int)}
    drivers = {}
    for cell in module.get("cells", {}).values():
        if cell["type"] in ("$_BUF_", "$_NOT_"):
            drivers[cell["connections"]["Y"][0]] = cell

    found = []
    for cell_name, cell in module.get("cells", {}).items():
        kind = flop_kind(cell["type"])
        if kind is None:
            continue
        source = cell.get("attributes", {}).get("src", "")
        if kind == "reset":
            foreign = reset_source(cell, drivers, reset_bits, names)
            if foreign:
                kind = "foreign"
                source = f"{source}; {foreign}"
        outputs = cell["connections"]["Q"]
        for index, bit in enumerate(outputs):
            register, bit_index = names.get(bit, (cell_name, index if len(outputs) > 1 else None))
            found.append((register, bit_index, kind, cell["type"], source))
    if not found:
        raise ValueError("netlist holds no flops")
    return found


def read_netlist(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing (run make rtl)")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not JSON: {error}") from error


def listed_flops(readme_text):
    """Registers that the README lists without a reset, each with its reason."""
    lines = readme_text.splitlines()
    starts = [number for number, line in enumerate(lines) if SECTION.match(line.strip())]
    if not starts:
        return {}
    if len(starts) > 1:
        raise ValueError("the README lists flops without reset twice")

    # Read the table under the heading, up to the next heading
    rows = []
    for line in lines[starts[0] + 1:]:
        text = line.strip()
        if text.startswith("#"):
            break
        if text.startswith("|"):
            rows.append(text)
    if len(rows) < 3:
        raise ValueError("the README's list of flops without reset has no rows")
    header = [field.strip().lower() for field in rows[0].strip("|").split("|")]
    if header != ["flop", "reason"] or not re.fullmatch(r"\|[\s:|-]+\|", rows[1]):
        raise ValueError(f"unparsed table head: {rows[0]}")

    listed = {}
    for row in rows[2:]:
        fields = [field.strip() for field in row.strip("|").split("|")]
        if len(fields) != 2 or not fields[1]:
            raise ValueError(f"unparsed row: {row}")
        name = fields[0].strip("`")
        if not re.fullmatch(r"[A-Za-z_][\w.]*", name):
            raise ValueError(f"unparsed flop name: {row}")
        if name in listed:
            raise ValueError(f"{name} listed twice")
        listed[name] = fields[1]
    return listed


def flop_name(register, index):
    return register if index is None else f"{register}[{index}]"


def check(found, listed):
    """Failure lines and figures of the check."""
    failures = []
    excused = 0
    registers = {register for register, *_ in found}
    listed_kinds = {}
    for register, index, kind, cell_type, source in found:
        if register in listed:
            listed_kinds.setdefault(register, set()).add(kind)
            if kind != "reset":
                excused += 1
        elif kind == "bare":
            failures.append(f"{flop_name(register, index)} ({cell_type}, {source}) has no reset and is not listed")
        elif kind == "foreign":
            failures.append(f"{flop_name(register, index)} ({cell_type}, {source}) and is not listed")

    # Every listed register must exist and lack its reset
    for register in listed:
        if register not in registers:
            failures.append(f"{register} is listed but is not a flop of the netlist")
        elif "reset" in listed_kinds[register]:
            failures.append(f"{register} is listed without a reset but has one")
    return failures, {"flops": len(found), "flop_exceptions": excused}


def run(netlist_path, readme_path):
    netlist = read_netlist(netlist_path)
    try:
        found = flops(netlist)
    except (KeyError, TypeError, AttributeError) as error:
        raise ValueError(f"garbled netlist: {error!r}") from error
    readme_path = pathlib.Path(readme_path)
    if not readme_path.is_file():
        raise ValueError(f"{readme_path} is missing")
    return check(found, listed_flops(readme_path.read_text()))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", type=pathlib.Path, default=ROOT / "build" / "rtl" / "citral_logic.json")
    parser.add_argument("--readme", type=pathlib.Path, default=ROOT / "rtl" / "README.md")
    arguments = parser.parse_args()
    try:
        failures, figures = run(arguments.netlist, arguments.readme)
    except ValueError as error:
        print(f"FAIL flop_resets: {error}")
        return 1
    for failure in failures:
        print(f"FAIL flop_reset: {failure}")
    verdict = "FAIL" if failures else "PASS"
    print(f"{verdict} flop_resets: {figures['flops']} flops, {figures['flop_exceptions']} listed without reset, "
          f"{len(failures)} faults")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
