#!/usr/bin/env python3
"""Receive chain noise breakdown"""

import argparse
import math
import pathlib
import re
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import kit  # noqa: E402

BAND = (10e6, 1e9)
FULL = (1e6, 20e9)
POINTS_PER_DECADE = 20
SPOTS = (30e6, 100e6, 300e6, 1e9)
TOP = 12
# 50 m operating point, where the DAC removes 2 uA x 53 - 64 uA of the 41.7 uA average
AVERAGE_A = 41.7e-6
DAC_CODE = 53
CTLE_CODE = 8
GAIN_HIGH = 1
OUTPUT = "v(xlane.post_outp,xlane.post_outm)"
CONSISTENCY = 0.01

# Contributor groups, first match wins
GROUPS = (
    ("R_F", r"xlane\.xfrontend\.xrf\b"),
    ("TIA inverters", r"xlane\.xfrontend\.xmain\."),
    ("TIA enable", r"xlane\.xfrontend\.xen[np]\b"),
    ("input DAC", r"xlane\.xfrontend\.xdac"),
    ("pedestal", r"xlane\.xfrontend\.xped"),
    ("replica and filter", r"xlane\.xfrontend\.xreplica\."),
    ("CTLE tails", r"xlane\.xctle\.x(tail|en|ref)"),
    ("CTLE pair", r"xlane\.xctle\.xin"),
    ("CTLE loads", r"xlane\.xctle\.xload"),
    ("CTLE degeneration and bank", r"xlane\.xctle\.x(degen|sw|cap)"),
    ("postamplifier", r"xlane\.xpostamp\."),
    ("bias", r"xlane\.xbias\."),
    ("pad ESD", r"\bxesd[np]\b"),
    ("adaptation path", r"xlane\.x(filter|detector|compare)"),
    ("slicer, clock, demultiplexer", r"xlane\.x(slicer|clock|demux)"),
    ("bench sources and loads", r"^r[^.]*$"),
)

# Partial sources that ngspice lists under a device's own total
PARTS = {"1overf", "thermal", "id", "igb", "igd", "igs", "igidl", "igisl", "rbdb", "rbpb",
         "rbpd", "rbps", "rbsb", "rd", "rs", "rg", "shot", "flicker", "ib", "ic", "rb", "rc", "re"}


class NoiseError(RuntimeError):
    pass


def say(text):
    print(f"[noise] {text}", flush=True)


def read_values(text):
    """Every 'name = number' line of an ngspice print."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        name, value = match.groups()
        try:
            values[name] = float(value)
        except ValueError:
            raise NoiseError(f"unreadable value in line {line.strip()!r}") from None
        if not math.isfinite(values[name]) or values[name] < 0:
            raise NoiseError(f"{name} is {value}")
    return values


def device_totals(values, prefix):
    """Integrated noise of each device, without its partial sources, keyed by device name."""
    if prefix not in values:
        raise NoiseError(f"no {prefix} in the noise print")
    entries = {}
    for name, value in values.items():
        if name == prefix or not name.startswith(prefix):
            continue
        rest = name[len(prefix):]
        if rest[:1] not in "._":
            raise NoiseError(f"unparsed noise vector {name}")
        entries[rest[1:]] = value
    devices = {}
    for name, value in entries.items():
        splits = [name.rpartition(separator) for separator in "._"]
        owners = [(parent, part) for parent, _, part in splits if parent in entries]
        if any(part in PARTS for _, part in owners):
            continue
        if owners:
            raise NoiseError(f"unknown partial source {name}")
        devices[name] = value
    if not devices:
        raise NoiseError(f"no device contributions under {prefix}")
    return devices


def instance(device):
    """Instance path of a device name as ngspice prints it, without the model name."""
    fields = device.split(".")
    if len(fields) == 1:
        return device
    fields = fields[1:]
    if len(fields) > 1 and fields[-1].startswith(("msky130", "rsky130", "dsky130")):
        fields = fields[:-1]
    return ".".join(fields)


# Front-end groups of the extracted netlist by the nets that a device touches, first match wins
FRONTEND_NETS = (
    ("dummies", lambda nets: nets == {"vss"}),
    ("idle clamp", lambda nets: {"pd", "enb"} <= nets),
    ("pedestal", lambda nets: any(net.startswith("xdac_ped") for net in nets)),
    ("input DAC", lambda nets: any(net.startswith("xdac_") or net == "ib_dac" for net in nets)),
    ("replica and filter", lambda nets: any(net.startswith(("xtia_rep_", "xtia_xreplica_")) or net == "rep_out"
                                            for net in nets)),
    ("TIA inverters", lambda nets: any(net.startswith("xtia_xmain_") or net == "tia_out" for net in nets)),
    ("supply filter", lambda nets: nets <= {"vdd", "vss"}
     or any(net.startswith("xsupply") or net == "vdd_pin" for net in nets)),
    ("TIA enable", lambda nets: nets <= {"en", "enb", "vdd", "vss"}),
)
FRONTEND_PATH = re.compile(r"^xlane\.xfrontend\.(x\d+)\b")
frontend_devices = {}


def frontend_groups(text):
    """Group of every device of the extracted front end, keyed by its lower-case name."""
    groups, devices = {}, {}
    inside = False
    for line in text.splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "rx_frontend"
            continue
        if words[0] == ".ends":
            inside = False
            continue
        if not inside or not words[0].startswith("x"):
            continue
        model = next((index for index, word in enumerate(words) if word.startswith("sky130_")), None)
        if model is None or model < 2:
            raise NoiseError(f"unparsed front-end device {line.strip()!r}")
        devices[words[0]] = (words[model], words[1:model])
    if not devices:
        raise NoiseError("no rx_frontend devices in the extracted netlist")

    # Follow resistor strings through their unnamed nets to the named nets at their ends
    strings = {}
    for name, (model, nets) in devices.items():
        if model == "sky130_fd_pr__res_high_po":
            for net in nets[:2]:
                strings.setdefault(net, []).append(name)
    for name, (model, nets) in devices.items():
        if model == "sky130_fd_pr__res_high_po" and set(nets[:2]) == {"pd", "tia_out"}:
            groups[name] = "R_F"
            continue
        named = {net for net in nets if not net.startswith("net_")}
        if model == "sky130_fd_pr__res_high_po":
            waiting, seen = [net for net in nets[:2] if net.startswith("net_")], set()
            while waiting:
                net = waiting.pop()
                if net in seen:
                    continue
                seen.add(net)
                for other in strings.get(net, []):
                    for end in devices[other][1][:2]:
                        if end.startswith("net_"):
                            waiting.append(end)
                        else:
                            named.add(end)
        groups[name] = next((group for group, rule in FRONTEND_NETS if rule(named)), "front end, other")
    return groups


def group_of(device):
    path = instance(device)
    match = FRONTEND_PATH.match(path)
    if match and frontend_devices:
        if match[1] not in frontend_devices:
            raise NoiseError(f"{device} is not a device of the extracted front end")
        return frontend_devices[match[1]]
    for name, pattern in GROUPS:
        if re.search(pattern, path):
            return name
    return "other"


def breakdown(devices, total):
    """Root-sum-square of each group, largest first, after checking the sum against the total."""
    squares = sum(value * value for value in devices.values())
    if total <= 0:
        raise NoiseError("total noise is zero")
    if abs(math.sqrt(squares) / total - 1) > CONSISTENCY:
        raise NoiseError(f"device contributions add to {math.sqrt(squares):.4g}, "
                         f"not the total {total:.4g}")
    groups = {}
    for device, value in devices.items():
        name = group_of(device)
        groups[name] = groups.get(name, 0.0) + value * value
    return sorted(((name, math.sqrt(power)) for name, power in groups.items()),
                  key=lambda item: -item[1])


def largest(devices, count):
    return sorted(devices.items(), key=lambda item: -item[1])[:count]


def density(rms, band):
    """Flat density with the same power over the band."""
    return rms / math.sqrt(band[1] - band[0])


def read_spectrum(path):
    """Frequency with the output and input-referred densities, from a wrdata file of both."""
    rows = []
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise NoiseError(f"{path}: bad line {line!r}") from None
        if len(numbers) != 4 or numbers[0] != numbers[2]:
            raise NoiseError(f"{path}: expected two vectors on one frequency in {line!r}")
        if numbers[1] <= 0 or numbers[3] <= 0:
            raise NoiseError(f"{path}: density not positive in {line!r}")
        rows.append((numbers[0], numbers[1], numbers[3]))
    if len(rows) < 2:
        raise NoiseError(f"{path}: no spectrum")
    return rows


def spot(rows, frequency, column=2):
    """Log-log interpolation of one density column at one frequency."""
    for first, second in zip(rows, rows[1:]):
        f1, f2 = first[0], second[0]
        if f1 <= frequency <= f2:
            d1, d2 = first[column], second[column]
            weight = math.log(frequency / f1) / math.log(f2 / f1)
            return math.exp(math.log(d1) + weight * math.log(d2 / d1))
    raise NoiseError(f"{frequency:g} Hz is outside the spectrum")


def transimpedance(rows):
    """Chain gain from the photodiode to the output at the lowest frequency."""
    return rows[0][1] / rows[0][2]


def chain_deck(setting, vdd, code=CTLE_CODE):
    import lane
    from runner import preamble
    levels = lane.code_levels(DAC_CODE, code, GAIN_HIGH)
    return "\n".join([
        preamble(setting, "CITRAL receive chain noise"),
        lane.photodiode(f"iphoto 0 pd_die dc {AVERAGE_A} ac 1"),
        lane.supplies(vdd),
        f"vrstb rstb 0 dc {vdd}",
        "vclock clock_drive 0 dc 0",
        "rclock clock_drive clk_in 50",
        "vcmp adapt_cmp_load 0 dc 0",
        "rcmp adapt_cmp adapt_cmp_load 100k",
        lane.control_sources(vdd, levels),
        f"xlane {lane.LANE_PORTS} rx_lane",
        ".control",
        "set num_threads=1",
        "op",
        "print v(xlane.tia_out) v(xlane.rep_out) v(pd)",
        f"noise {OUTPUT} iphoto dec {POINTS_PER_DECADE} {FULL[0]:g} {FULL[1]:g} 1",
        "print all > full.txt",
        "setplot noise1",
        "wrdata spectrum.txt onoise_spectrum inoise_spectrum",
        f"noise {OUTPUT} iphoto dec {POINTS_PER_DECADE} {BAND[0]:g} {BAND[1]:g} 1",
        "print all > band.txt",
        ".endc",
        ".end",
        "",
    ])


def run_corner(corner, work, top, code=CTLE_CODE):
    from runner import spice
    folder = work / (corner if code == CTLE_CODE else f"{corner}_code{code}")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header(corner))
    cells = folder / "cells.spice"
    cells.write_text(kit.cells())
    frontend_devices.clear()
    frontend_devices.update(frontend_groups(kit.EXTRACTED_FRONTEND.read_text()))
    setting = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells)}
    vdd = kit.CORNERS[corner]["vdd"]

    # Run the chain at the 50 m point
    say(f"{corner}: chain at DAC code {DAC_CODE}, CTLE code {code}, gain high, in {folder}")
    for name in ("full.txt", "band.txt", "spectrum.txt"):
        (folder / name).unlink(missing_ok=True)
    log = spice(chain_deck(setting, vdd, code), folder, "chain")
    operating = read_values(log)
    for name in ("v(xlane.tia_out)", "v(xlane.rep_out)", "v(pd)"):
        if name not in operating:
            raise NoiseError(f"{corner}: {name} not printed")

    # Read the totals and the device terms
    for name in ("full.txt", "band.txt", "spectrum.txt"):
        if not (folder / name).is_file():
            raise NoiseError(f"{corner}: {name} was not written")
    full = read_values((folder / "full.txt").read_text())
    band = read_values((folder / "band.txt").read_text())
    slicer_devices = device_totals(full, "onoise_total")
    input_devices = device_totals(band, "inoise_total")
    slicer_total = full["onoise_total"]
    input_total = band["inoise_total"]
    slicer_groups = breakdown(slicer_devices, slicer_total)
    input_groups = breakdown(input_devices, input_total)
    spectrum = read_spectrum(folder / "spectrum.txt")

    # Report
    say(f"{corner}: tia_out {operating['v(xlane.tia_out)']:.4f} V, "
        f"rep_out {operating['v(xlane.rep_out)']:.4f} V, pd {operating['v(pd)']:.4f} V")
    say(f"{corner}: slicer input {1e3 * slicer_total:.2f} mV rms from {FULL[0] / 1e6:g} MHz "
        f"to {FULL[1] / 1e9:g} GHz, {1e3 * band['onoise_total']:.2f} mV rms from "
        f"{BAND[0] / 1e6:g} MHz to {BAND[1] / 1e9:g} GHz")
    say(f"{corner}: at the photodiode {1e6 * input_total:.3f} uA rms from {BAND[0] / 1e6:g} MHz "
        f"to {BAND[1] / 1e9:g} GHz, {1e12 * density(input_total, BAND):.1f} pA/rtHz")
    gain = transimpedance(spectrum)
    say(f"{corner}: chain transimpedance {gain / 1e3:.3f} kOhm at {spectrum[0][0] / 1e6:g} MHz, "
        f"so the slicer noise is {1e6 * slicer_total / gain:.3f} uA rms at the photodiode")
    say(f"{corner}: photodiode density " + ", ".join(
        f"{1e12 * spot(spectrum, frequency):.1f} pA/rtHz at {frequency / 1e6:g} MHz"
        for frequency in SPOTS))
    print(f"{'group':32s} {'uA rms':>8s} {'pA/rtHz':>8s} {'share':>6s} {'slicer mV':>10s}")
    slicer_by_group = dict(slicer_groups)
    for name, rms in input_groups:
        share = 100 * (rms / input_total) ** 2
        print(f"{name:32s} {1e6 * rms:8.3f} {1e12 * density(rms, BAND):8.1f} {share:5.1f}% "
              f"{1e3 * slicer_by_group.get(name, 0.0):10.2f}")
    print(f"{'device':48s} {'uA rms':>8s} {'pA/rtHz':>8s}")
    for device, rms in largest(input_devices, top):
        print(f"{instance(device):48s} {1e6 * rms:8.3f} {1e12 * density(rms, BAND):8.1f}")
    return {"slicer_mv": 1e3 * slicer_total, "input_ua": 1e6 * input_total,
            "equivalent_ua": 1e6 * slicer_total / gain,
            "groups": input_groups}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(kit.CORNERS), action="append")
    parser.add_argument("--code", type=int, choices=range(16), default=CTLE_CODE, metavar="0..15")
    parser.add_argument("--top", type=int, default=TOP)
    parser.add_argument("--work", default=str(ROOT / "build" / "noise"))
    arguments = parser.parse_args()
    corners = arguments.corner or ["tt", "ss", "ff"]
    results = {}
    for corner in corners:
        results[corner] = run_corner(corner, pathlib.Path(arguments.work), arguments.top,
                                     arguments.code)
    for corner, result in results.items():
        say(f"{corner}: {result['slicer_mv']:.2f} mV rms at the slicer input "
            f"({result['equivalent_ua']:.3f} uA rms over the chain's transimpedance), "
            f"{result['input_ua']:.3f} uA rms at the photodiode from {BAND[0] / 1e6:g} MHz "
            f"to {BAND[1] / 1e9:g} GHz")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (NoiseError, RuntimeError, FileNotFoundError) as error:
        print(f"[noise] failed: {error}", file=sys.stderr)
        sys.exit(1)
