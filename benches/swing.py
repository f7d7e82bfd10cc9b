#!/usr/bin/env python3
"""CITRAL postamplifier swing at 10 m"""

import math
import pathlib
import resource
import sys
import time

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane_measure  # noqa: E402
import runner  # noqa: E402
from runner import BenchError, environment, preamble, say, spice  # noqa: E402
from model import channel, photocurrent, prbs  # noqa: E402

BIT_RATE = 1.25e9
UI = 1.0 / BIT_RATE
LENGTH = 10
SETTLE_BITS = 24
COMPARED_BITS = 127
SMALL = 0.1
# the top code has the most peaking, so its swing bounds every code the adaptation can pick
CTLE_CODE = 15
TRIM_CODES = (124, 140)


def chain(vdd, source, dac, code):
    """Front end, CTLE and postamplifier at low gain, loaded as in the lane."""
    lines = [
        source,
        "cphotodiode pd_die pd_return 3p",
        "lbond pd_die pd 1n",
        "lbond_vpd pd_return vpd 1n",
        "xesdn 0 pd sky130_fd_pr__diode_pw2nd_05v5_esd area=65 perim=32.2",
        "xesdp pd vdda sky130_fd_pr__diode_pd2nw_05v5_esd area=65 perim=32.2",
        f"vsupa vdda 0 dc {vdd}",
        f"vsupd vddd 0 dc {vdd}",
        f"vrstb rstb 0 dc {vdd}",
    ]
    levels = {f"dac{bit}": (dac >> bit) & 1 for bit in range(8)}
    levels.update({f"code{bit}": (code >> bit) & 1 for bit in range(4)})
    levels.update({"en": 1, "gain": 0})
    for name, level in levels.items():
        lines.append(f"v_{name} {name}_drive 0 dc {vdd if level else 0}")
        lines.append(f"r_{name} {name}_drive {name} 1k")
    lines += [
        "xbias rstb ib_dac ib_ctle ib_post ib_filt ib_det1 ib_det2 ib_timer vdda 0 bias",
        "xfrontend pd vpd tia_out rep_out dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 en ib_dac vdda 0 rx_frontend",
        "xctle tia_out rep_out ctle_outp ctle_outm code0 code1 code2 code3 en ib_ctle vdda 0 ctle",
        "xpostamp ctle_outp ctle_outm post_outp post_outm gain en ib_post vdda 0 postamp",
        # the slicer's clock is held low so that its kickback stays out of the swing
        "vclock clock_drive 0 dc 0",
        "rclock clock_drive clk_in 50",
        "xclock clk_in clk_bit rstb vddd 0 clock_buffer",
        "xslicer post_outp post_outm clk_bit q qb vddd 0 slicer",
        "cwire_tia tia_out 0 8f", "cwire_rep rep_out 0 8f",
        "cwire_ctlep ctle_outp 0 6f", "cwire_ctlem ctle_outm 0 6f",
        "cwire_postp post_outp 0 12f", "cwire_postm post_outm 0 12f",
        "cwire_q q 0 6f", "cwire_clk clk_bit 0 25f",
        # filter input pair, two 4 um lvt gates a side with 5 fF of wire
        "cfilter_p post_outp 0 15f", "cfilter_m post_outm 0 15f",
        "xload_filt ib_filt ib_filt 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xload_det1 ib_det1 ib_det1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xload_det2 ib_det2 ib_det2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    ]
    return "\n".join(lines)


def trim_dac(setting, folder, average):
    """DAC code that centres the postamplifier output at the average photocurrent."""
    vdd = float(setting["SIGNOFF_VDD"])
    deck = [preamble(setting, "CITRAL postamplifier swing trim", lane=False),
            chain(vdd, f"iphoto pd_return pd_die dc {average}", TRIM_CODES[0], CTLE_CODE),
            ".control"]
    for index, dac in enumerate(TRIM_CODES):
        for bit in range(8):
            deck.append(f"alter v_dac{bit} dc = {vdd if (dac >> bit) & 1 else 0}")
        deck += ["op", f"let trim_{index} = v(post_outp) - v(post_outm)", f"print trim_{index}"]
    deck += [".endc", ".end", ""]
    log = spice("\n".join(deck), folder, "trim")
    values = {}
    for line in log.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() in ("trim_0", "trim_1"):
            try:
                values[fields[0].strip()] = float(fields[1])
            except ValueError:
                raise BenchError(f"swing trim: unreadable line {line!r}") from None
    if len(values) != 2 or values["trim_0"] == values["trim_1"]:
        raise BenchError("swing trim: no DC transfer read")
    low, high = TRIM_CODES
    code = low + values["trim_0"] * (high - low) / (values["trim_0"] - values["trim_1"])
    return max(0, min(255, round(code)))


def scaled_pwl(source_path, target_path, average, scale):
    """The photocurrent with its swing about the average scaled."""
    lines = []
    for line in pathlib.Path(source_path).read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "+":
            amps = average + scale * (float(fields[2]) - average)
            lines.append(f"+ {fields[1]} {amps:.6e}")
        else:
            lines.append(line)
    pathlib.Path(target_path).write_text("\n".join(lines) + "\n")


def swing_run(setting, folder, name, pwl, dac, stop):
    vdd = float(setting["SIGNOFF_VDD"])
    save = "v(ctle_outp) v(ctle_outm) v(post_outp) v(post_outm)"
    deck = [preamble(setting, f"CITRAL postamplifier swing, {name}", lane=False),
            chain(vdd, f".include {pwl}", dac, CTLE_CODE),
            # gear at 20 ps keeps the runs comparable with the lane's
            ".option method=gear",
            f".tran 4p {stop} 0 20p",
            ".control",
            "set wr_singlescale", "set wr_vecnames",
            f"save {save}",
            "run",
            f"wrdata {name}.txt {save}",
            ".endc", ".end", ""]
    spice("\n".join(deck), folder, name)
    vectors = lane_measure.read_vectors(folder / f"{name}.txt")
    return (vectors["time"], vectors["v(ctle_outp)"] - vectors["v(ctle_outm)"],
            vectors["v(post_outp)"] - vectors["v(post_outm)"])


def peak_to_peak(time_s, values, start_s):
    time_s = numpy.asarray(time_s, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time_s.shape != values.shape or time_s.size < 2:
        raise BenchError("swing: waveform and time differ in length or are empty")
    if not numpy.all(numpy.isfinite(values)) or not numpy.all(numpy.isfinite(time_s)):
        raise BenchError("swing: waveform holds a value that is not finite")
    window = values[time_s >= start_s]
    if window.size < 2:
        raise BenchError("swing: the waveform ends before the compared window")
    return float(window.max() - window.min())


def compression_db(large, small, scale, start_s):
    """Gain loss of the large swing against the small one, in dB, from (time, input, output) runs."""
    large_in, large_out = (peak_to_peak(large[0], wave, start_s) for wave in large[1:])
    small_in, small_out = (peak_to_peak(small[0], wave, start_s) for wave in small[1:])
    if min(large_in, large_out, small_in, small_out) <= 0:
        raise BenchError("swing: a waveform has no swing")
    if not 0.5 * scale < small_in / large_in < 2 * scale:
        raise BenchError(f"swing: the small run's input is {small_in / large_in:.3f} of the large, "
                         f"not near {scale}")
    small_gain = small_out / small_in
    large_gain = large_out / large_in
    return 20 * math.log10(small_gain / large_gain), large_in, large_out, small_gain


def main():
    runner.PREFIX = "swing"
    started = time.time()
    try:
        setting = environment()
        work = pathlib.Path(setting["SIGNOFF_DIR"]) / "swing"
        low, high = channel.levels(LENGTH)
        average = 0.5 * (low + high)
        dac = trim_dac(setting, work, average)
        say(f"DAC code {dac} centres the postamplifier at {average * 1e6:.1f} uA")

        # write the 10 m photocurrent and its small copy
        start = 2e-9
        bits = prbs.prbs7(SETTLE_BITS + COMPARED_BITS)
        work.mkdir(parents=True, exist_ok=True)
        large_pwl = work / "large.pwl"
        small_pwl = work / "small.pwl"
        photocurrent.write_pwl(str(large_pwl), bits, LENGTH, BIT_RATE, start, UI / 16,
                               element="iphoto pd_return pd_die")
        scaled_pwl(large_pwl, small_pwl, average, SMALL)
        # stop 7 ps off the 50 ps grid of the photocurrent, because a PWL point at the stop time
        # left ngspice a final step too small to solve
        stop = start + (SETTLE_BITS + COMPARED_BITS + 0.5) * UI + 7e-12
        window = start + SETTLE_BITS * UI

        # run both swings
        say(f"running {SETTLE_BITS + COMPARED_BITS} bits at full swing, CTLE code {CTLE_CODE}, gain low")
        large = swing_run(setting, work, "large", large_pwl, dac, stop)
        say(f"running the same bits at {SMALL} of the swing")
        small = swing_run(setting, work, "small", small_pwl, dac, stop)
        loss, large_in, large_out, small_gain = compression_db(large, small, SMALL, window)
        say(f"postamplifier input {large_in * 1e3:.1f} mVppd, output {large_out * 1e3:.1f} mVppd, "
            f"small-signal gain {small_gain:.3f}")
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        figures = {
            "ctle_code": CTLE_CODE,
            "dac_code": dac,
            "input_mvppd": large_in * 1e3,
            "output_mvppd": large_out * 1e3,
            "small_signal_gain": small_gain,
            "linear_output_mvppd": small_gain * large_in * 1e3,
            "compression_db": abs(loss),
            "gain_change_db": loss,
            "bits": COMPARED_BITS,
            "cpu_seconds": usage.ru_utime + usage.ru_stime,
            "wall_seconds": time.time() - started,
        }
    except Exception as error:  # every failure must end the bench non-zero
        print(f"[swing] failed: {error}", file=sys.stderr, flush=True)
        return 1
    print(lane_measure.text_figures(figures), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
