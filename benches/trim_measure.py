"""Filter trim measurements"""

import math
import pathlib

import numpy

import lane_deck
from runner import BenchError, preamble, say, spice

TRIMS = range(16)
START_S = 100e-9
# longer than the slowest ramp (trim 15 at ss), so a ramp that never ends is caught
STOP_S = 6.5e-6
REFERENCE_HZ = 20e6


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(rows) < 3:
        raise ValueError(f"{path}: fewer than two data rows")
    names = rows[0]
    try:
        values = numpy.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError:
        raise ValueError(f"{path}: non-numeric field") from None
    if values.ndim != 2 or values.shape[1] != len(names):
        raise ValueError(f"{path}: rows do not match the header")
    if not numpy.all(numpy.isfinite(values)):
        raise ValueError(f"{path}: non-finite value")
    return {name: values[:, column] for column, name in enumerate(names)}


def rising_edge(time, signal, level, after=-math.inf):
    """First time after `after` where signal rises through level, interpolated."""
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be 1-D arrays of one length")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(signal))):
        raise ValueError("waveform holds a non-finite value")
    if numpy.any(numpy.diff(time) <= 0):
        raise ValueError("time is not ascending")
    below = signal < level
    index = numpy.flatnonzero(below[:-1] & ~below[1:])
    for step in index:
        fraction = (level - signal[step]) / (signal[step + 1] - signal[step])
        crossing = time[step] + fraction * (time[step + 1] - time[step])
        if crossing > after:
            return crossing
    return None


def ramp_time(time, start, done, vdd):
    """Time from the rising edge of start to the rising edge of done."""
    level = vdd / 2
    if start[0] >= level or done[0] >= level:
        raise ValueError("start and done must begin low")
    begin = rising_edge(time, start, level)
    if begin is None:
        raise ValueError("start never rises")
    end = rising_edge(time, done, level, after=begin)
    if end is None:
        raise ValueError("done never rises after start")
    return end - begin


def check_ramps(ramps):
    """Ramp times must be finite, positive and rise with every trim step."""
    values = numpy.asarray(ramps, dtype=float)
    if values.shape != (len(TRIMS),):
        raise ValueError(f"{values.size} ramp times for {len(TRIMS)} trims")
    if not numpy.all(numpy.isfinite(values)) or numpy.any(values <= 0):
        raise ValueError("a ramp time is not a positive number")
    if numpy.any(numpy.diff(values) <= 0):
        raise ValueError("the ramp time does not rise with the trim")
    return [float(value) for value in values]


def pole_frequency(freq, response):
    """-3 dB frequency of a low-pass response, from its magnitude at REFERENCE_HZ referred to DC."""
    freq = numpy.asarray(freq, dtype=float)
    magnitude = numpy.abs(numpy.asarray(response))
    if freq.ndim != 1 or freq.shape != magnitude.shape or freq.size < 2:
        raise ValueError("frequency and response must be 1-D arrays of one length")
    if not (numpy.all(numpy.isfinite(freq)) and numpy.all(numpy.isfinite(magnitude))):
        raise ValueError("response holds a non-finite value")
    if numpy.any(numpy.diff(freq) <= 0):
        raise ValueError("frequency is not ascending")
    if not freq[0] <= REFERENCE_HZ < freq[-1]:
        raise ValueError("the sweep does not hold the reference frequency")

    reference = numpy.interp(math.log(REFERENCE_HZ), numpy.log(freq), magnitude)
    if reference <= 0:
        raise ValueError("no response at the reference frequency")

    # Refer the reference to DC through the pole found, which settles in a few passes
    pole = None
    for _ in range(4):
        passband = reference if pole is None else reference * math.hypot(1, REFERENCE_HZ / pole)
        pole = _fall_by_3db(freq, magnitude, passband / math.sqrt(2))
    return pole


def _fall_by_3db(freq, magnitude, target):
    above = freq > REFERENCE_HZ
    low = numpy.flatnonzero(above & (magnitude < target))
    if low.size == 0:
        raise ValueError("the response never falls by 3 dB")
    index = low[0]
    if magnitude[index - 1] < target:
        raise ValueError("the response falls by 3 dB at the reference frequency")

    # Interpolate in log frequency and dB
    left, right = 20 * math.log10(magnitude[index - 1]), 20 * math.log10(magnitude[index])
    fraction = (20 * math.log10(target) - left) / (right - left)
    return math.exp(math.log(freq[index - 1]) + fraction * (math.log(freq[index]) - math.log(freq[index - 1])))


def _levels(vdd, trim):
    return {f"rc_trim{bit}": vdd if (trim >> bit) & 1 else 0 for bit in range(4)}


def rc_ramps(setting, folder):
    """Ramp time of rc_timer at every trim, in seconds, driven and loaded as in the lane."""
    vdd = float(setting["SIGNOFF_VDD"])
    folder = pathlib.Path(folder)
    deck = [preamble(setting, "CITRAL rc_timer ramps", lane=False),
            f"vsupa vdda 0 dc {vdd}",
            f"vrstb rstb 0 dc {vdd}",
            f"ven en 0 dc {vdd}",
            "xbias rstb ib_dac ib_ctle ib_post ib_filt ib_det1 ib_det2 ib_timer vdda 0 bias",
            "rdac ib_dac 0 10k", "rctle ib_ctle 0 10k", "rpost ib_post 0 10k",
            "rdet1 ib_det1 0 10k", "rdet2 ib_det2 0 10k",
            "vpost post 0 dc 1.3",
            "xfilter post post lpp lpm bandp bandm rc_trim0 rc_trim1 rc_trim2 rc_trim3 0 0 en ib_filt vdda 0 "
            "adapt_filter",
            f"vstart start_drive 0 pwl(0 0 {START_S} 0 {START_S + 0.2e-9} {vdd})",
            "rstart start_drive start 1k",
            "xtimer start done rc_trim0 rc_trim1 rc_trim2 rc_trim3 ib_timer vdda 0 rc_timer",
            "cdone done 0 10f"]
    for name in _levels(vdd, 0):
        deck.append(f"v_{name} {name}_drive 0 dc 0")
        deck.append(f"r_{name} {name}_drive {name} 1k")
    deck += [".option method=gear",
             f".tran 1n {STOP_S} 0 5n",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames"]
    for trim in TRIMS:
        for name, level in _levels(vdd, trim).items():
            deck.append(f"alter v_{name} dc = {level}")
        deck += ["run", f"wrdata ramp_{trim}.txt v(start) v(done)", "destroy all"]
    deck += [".endc", ".end", ""]

    # Clear old waveforms so that a ramp that was not written can't be read
    for old in folder.glob("ramp_*.txt"):
        old.unlink()
    spice("\n".join(deck), folder, "ramps")

    # Measure every ramp from its waveform
    ramps = []
    for trim in TRIMS:
        try:
            table = read_table(folder / f"ramp_{trim}.txt")
            ramps.append(ramp_time(table["time"], table["v(start)"], table["v(done)"], vdd))
        except (KeyError, ValueError) as error:
            raise BenchError(f"rc_timer ramp at trim {trim}: {error}") from None
        say(f"rc_timer trim {trim}: {ramps[-1] * 1e9:.1f} ns")
    try:
        return check_ramps(ramps)
    except ValueError as error:
        raise BenchError(f"rc_timer ramps: {error}") from None


def filter_poles(setting, folder, trim, half=0):
    """Poles of both filter paths in the lane, driven by the postamplifier and loaded by the detectors."""
    vdd = float(setting["SIGNOFF_VDD"])
    folder = pathlib.Path(folder)
    average = 41.7e-6
    levels = lane_deck.code_levels(lane_deck.dac_for(average), lane_deck.ADAPT_CODE, 1, half)
    levels.update({f"rc_trim{bit}": (trim >> bit) & 1 for bit in range(4)})
    deck = [preamble(setting, "CITRAL filter poles"),
            lane_deck.photodiode(f"iphoto 0 pd_die dc {average} ac 1"),
            lane_deck.supplies(vdd),
            f"vrstb rstb 0 dc {vdd}",
            "vclock clock_drive 0 dc 0",
            "rclock clock_drive clk_in 50",
            "rcmp adapt_cmp 0 100k",
            lane_deck.control_sources(vdd, levels),
            f"xlane {lane_deck.LANE_PORTS} rx_lane",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "ac dec 100 1e6 5e9",
            "let post = v(xlane.post_outp)-v(xlane.post_outm)",
            "let lp = (v(xlane.lpp)-v(xlane.lpm))/post",
            "let band = (v(xlane.bandp)-v(xlane.bandm))/post",
            "let lp_mag = mag(lp)",
            "let band_mag = mag(band)",
            f"wrdata poles_trim{trim}_half{half}.txt lp_mag band_mag",
            ".endc", ".end", ""]
    name = f"poles_trim{trim}_half{half}"
    (folder / f"{name}.txt").unlink(missing_ok=True)
    spice("\n".join(deck), folder, name)
    try:
        table = read_table(folder / f"{name}.txt")
        poles = (pole_frequency(table["frequency"], table["lp_mag"]),
                 pole_frequency(table["frequency"], table["band_mag"]))
    except (KeyError, ValueError) as error:
        raise BenchError(f"filter poles at trim {trim}: {error}") from None
    say(f"filter trim {trim} half {half}: low-pass {poles[0] / 1e6:.1f} MHz, band {poles[1] / 1e6:.1f} MHz")
    return poles
