#!/usr/bin/env python3
"""Bias reference loop check"""

import argparse
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import kit  # noqa: E402

TEMPERATURES = (-20, 85)
BREAK_FROM = "xctn2 pc gf sn2 vss"
BREAK_TO = "xctn2 pc gf_open sn2 vss"
RSTB_AT = 100e-9
STOP = 3e-6
STEPS = (1e-9, 0.2e-9)
# the logic raises en 64 words after rstb
WAIT = 64 * 12.8e-9


class LoopError(RuntimeError):
    pass


def say(text):
    print(f"[bias_loop] {text}", flush=True)


def margins(frequencies, magnitudes_db, phases_deg):
    """Unity-gain frequency, the least phase margin over every unity crossing, and the gain margin.

    The phase is unwrapped and starts near 0 degrees for negative feedback. The gain
    margin is the least distance below 0 dB where the phase crosses -180 degrees, and
    None if it never does inside the sweep.
    """
    count = len(frequencies)
    if count < 2 or len(magnitudes_db) != count or len(phases_deg) != count:
        raise LoopError("sweep too short or columns unequal")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise LoopError("frequency does not increase")
    if magnitudes_db[0] <= 0:
        raise LoopError(f"loop gain of {magnitudes_db[0]:.1f} dB at the first point")
    unity, phase_margin, gain_margin = None, None, None
    for index in range(1, count):
        low, high = magnitudes_db[index - 1], magnitudes_db[index]
        if (low > 0) != (high > 0):
            fraction = low / (low - high)
            phase = phases_deg[index - 1] + fraction * (phases_deg[index] - phases_deg[index - 1])
            if unity is None:
                unity = _interpolate_log(frequencies[index - 1], frequencies[index], fraction)
            margin = 180 + phase
            phase_margin = margin if phase_margin is None else min(phase_margin, margin)
        before, after = phases_deg[index - 1] + 180, phases_deg[index] + 180
        if (before > 0) != (after > 0):
            fraction = before / (before - after)
            level = low + fraction * (high - low)
            gain_margin = -level if gain_margin is None else min(gain_margin, -level)
    if unity is None:
        raise LoopError("loop gain never falls through 0 dB inside the sweep")
    return unity, phase_margin, gain_margin


def _interpolate_log(low, high, fraction):
    return math.exp(math.log(low) + fraction * (math.log(high) - math.log(low)))


def read_bode(path):
    frequencies, magnitudes, phases = [], [], []
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            frequency, magnitude, phase = float(fields[0]), float(fields[1]), float(fields[3])
        except (ValueError, IndexError):
            raise LoopError(f"unparsed line in {path}: {line!r}") from None
        frequencies.append(frequency)
        magnitudes.append(magnitude)
        phases.append(phase)
    return frequencies, magnitudes, phases


def loads():
    bench = (ROOT / "benches" / "bias.sp").read_text()
    return bench.split(".control")[0].split("\n", 1)[1]


def header(corner, temperature):
    text = kit.header(corner)
    line = f".temp {kit.CORNERS[corner]['temp']}"
    if line not in text:
        raise LoopError(f"no temperature line in the {corner} header")
    return text.replace(line, f".temp {temperature}")


def loop_deck(corner, temperature, cell):
    if cell.count(BREAK_FROM) != 1:
        raise LoopError(f"the bias cell holds no single '{BREAK_FROM}' to break the loop at")
    # Open the loop at the gate of xctn2 with an inductor that holds the DC point.
    opened = cell.replace(BREAK_FROM, BREAK_TO).replace(
        ".ends bias", "lopen gf gf_open 1e6\ncinject gf_open inject 1\nvinject inject 0 dc 0 ac 1\n.ends bias")
    return "\n".join([
        "CITRAL bias loop gain", header(corner, temperature), opened, loads(),
        ".control", "set num_threads=1", "op", "ac dec 50 1k 10g",
        "let loop = -v(xbias.gf)/v(xbias.gf_open)",
        "let magnitude = db(loop)", "let phase = 180/pi*cph(loop)",
        "wrdata bode.txt magnitude phase", ".endc", ".end", ""])


def start_deck(corner, temperature, cell, step):
    body = loads()
    if "vrstb rstb 0 {vdd}" not in body:
        raise LoopError("the bias bench holds no rstb source to ramp")
    body = body.replace("vrstb rstb 0 {vdd}",
                        f"vrstb rstb 0 pwl(0 0 {RSTB_AT} 0 {RSTB_AT + 1e-9} {{vdd}})")
    # Gear, as in the lane, because trapezoidal integration rings from step to step on the
    # stiff output nodes at a 1 ns step and reads about 1 % off the operating point.
    return "\n".join([
        "CITRAL bias start", header(corner, temperature), cell, body, ".option method=gear",
        ".control", "set num_threads=1", f"tran {step} {STOP}",
        f"meas tran dac_end find i(vdac) at={STOP}",
        f"meas tran ctle_end find i(vctle) at={STOP}",
        f"meas tran dac_wait find i(vdac) at={RSTB_AT + WAIT}",
        ".endc", ".end", ""])


def operating_deck(corner, temperature, cell):
    return "\n".join([
        "CITRAL bias operating point", header(corner, temperature), cell, loads(),
        ".control", "set num_threads=1", "op",
        "echo dac_op = $&i(vdac)", "echo ctle_op = $&i(vctle)", ".endc", ".end", ""])


def read_value(log, name):
    for line in log.splitlines():
        fields = line.replace("=", " ").split()
        if len(fields) >= 2 and fields[0] == name:
            try:
                return float(fields[1])
            except ValueError:
                break
    raise LoopError(f"no {name} in the log")


def check(corner, temperature, cell, folder):
    place = folder / f"{corner}_{temperature}"
    kit.run(loop_deck(corner, temperature, cell), place, "loop")
    unity, phase_margin, gain_margin = margins(*read_bode(place / "bode.txt"))
    gain_text = "none in the sweep" if gain_margin is None else f"{gain_margin:.1f} dB"
    say(f"{corner} at {temperature} C: unity gain at {unity / 1e6:.1f} MHz, "
        f"phase margin {phase_margin:.1f} deg, gain margin {gain_text}")
    log = kit.run(operating_deck(corner, temperature, cell), place, "operating")
    operating = {name: read_value(log, f"{name}_op") for name in ("dac", "ctle")}
    for step in STEPS:
        log = kit.run(start_deck(corner, temperature, cell, step), place, f"start_{step * 1e12:.0f}ps")
        errors = [100 * (read_value(log, f"{name}_end") - operating[name]) / operating[name]
                  for name in ("dac", "ctle")]
        early = 100 * (read_value(log, "dac_wait") - operating["dac"]) / operating["dac"]
        say(f"{corner} at {temperature} C: start-up with a {step * 1e12:.0f} ps step ends "
            f"{errors[0]:+.3f} % (ib_dac) and {errors[1]:+.3f} % (ib_ctle) from the operating point, "
            f"ib_dac {early:+.3f} % when en rises")
    return phase_margin, gain_margin


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--out", default=str(ROOT / "build" / "bias_loop"))
    arguments = parser.parse_args()
    cell = (ROOT / "ip" / "bias.spice").read_text()
    folder = pathlib.Path(arguments.out)
    worst = None
    for corner in arguments.corners:
        for temperature in TEMPERATURES:
            phase_margin, _ = check(corner, temperature, cell, folder)
            worst = phase_margin if worst is None else min(worst, phase_margin)
    say(f"least phase margin {worst:.1f} deg")


if __name__ == "__main__":
    try:
        main()
    except (LoopError, RuntimeError, FileNotFoundError, KeyError) as error:
        say(f"failed: {error}")
        sys.exit(1)
