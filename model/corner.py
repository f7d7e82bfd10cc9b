"""Model run at one corner."""

import argparse
import json
import math
import pathlib
import sys

import numpy as np

from . import adapt, budget, channel, eye, plots, tables
from .blocks import CTLE_CODES, GAINS, Measurements, MeasurementError
from .chain import Chain
from .prbs import prbs7

LENGTHS = (10, 50)
SAMPLES_PER_BIT = 512
DAC_PEDESTAL_A = 64e-6
NOMINAL_DAC_STEP_A = 2e-6
GAIN_LOW_ABOVE_CODES = 60
BATHTUB_POINTS = 65


def log(message):
    print(f"model: {message}", flush=True)


def choose_gain(length_m):
    """Gain the logic picks from the calibration spread: low above 60 nominal DAC codes."""
    low, high = channel.levels(length_m)
    spread = (high - low) / NOMINAL_DAC_STEP_A
    return (0 if spread > GAIN_LOW_ABOVE_CODES else 1), spread


def slicer_noise_v(measurements, code, gain):
    """Rms noise at the slicer input within the slicer's aperture.

    The slicer integrates its input over the aperture, a rectangular window
    whose power response is sinc^2(f * aperture). Above the highest measured
    frequency nothing is added.
    """
    freq, density = measurements.noise[(code, gain)]
    aperture = float(measurements.scalars["slicer_aperture_s"])
    weight = np.sinc(freq * aperture) ** 2
    return math.sqrt(float(np.trapezoid(density ** 2 * weight, freq)))


def _eye_entry(chain, bits, length_m, code, gain, bit_rate):
    unit = 1.0 / bit_rate
    pulse = chain.pulse(length_m, code, gain, bit_rate, SAMPLES_PER_BIT)
    waveform = chain.pattern(bits, length_m, code, gain, bit_rate, SAMPLES_PER_BIT)
    found = eye.pattern_eye(waveform, bits, SAMPLES_PER_BIT)
    centre = found["centre_index"]
    delay_ui = centre / SAMPLES_PER_BIT
    entry = {
        "code": code,
        "eye_mv": 1e3 * found["height"],
        "pda_mv": 1e3 * eye.pda_from_pulse(pulse, SAMPLES_PER_BIT, centre),
        "centre_ui": delay_ui % 1.0,
        "delay_ui": delay_ui,
        "centre_s": delay_ui * unit,
        "width_ui": found["width_samples"] / SAMPLES_PER_BIT,
    }
    return entry, pulse, waveform, found


def _length(chain, balance, measurements, bits, length_m, bit_rate, out_dir, corner, run_name,
            make_plots):
    chosen, spread_dac = choose_gain(length_m)
    low, high = channel.levels(length_m)
    scalars = measurements.scalars
    record = {"gain": chosen, "low_a": low, "high_a": high, "gains": {}}
    cursors_na, spreads, kept = [], [], {}

    # Measure eyes at every code and gain
    for gain in GAINS:
        entries = []
        for code in range(CTLE_CODES):
            entry, pulse, waveform, found = _eye_entry(chain, bits, length_m, code, gain, bit_rate)
            entries.append(entry)
            if gain != chosen:
                continue
            dc_gain = chain.dc_gain(code, gain)
            row = eye.cursors_at(pulse, SAMPLES_PER_BIT, found["centre_index"],
                                 tables.CURSOR_FIRST, tables.CURSOR_LAST)
            cursors_na.append((row / dc_gain * 1e9).tolist())
            levels_a = found["levels"] / dc_gain
            spreads.append(float(np.quantile(levels_a, 0.75) - np.quantile(levels_a, 0.25))
                           / NOMINAL_DAC_STEP_A)
            kept[code] = (waveform, found, dc_gain)
        record["gains"][str(gain)] = entries
        log(f"{length_m} m gain {gain}: eye mV by code "
            + " ".join(f"{entry['eye_mv']:.2f}" for entry in entries))

    # Pick the eye-height optimum
    entries = record["gains"][str(chosen)]
    optimum = eye.optimum_code([entry["eye_mv"] / 1e3 for entry in entries])
    record["optimum_code"] = optimum
    log(f"{length_m} m: gain {chosen}, eye-height optimum at code {optimum} "
        f"(ties within {eye.EYE_RESOLUTION_V * 1e3:.1f} mV)")

    # Balance the spectrum at the chosen gain
    rows = [balance.evaluate(length_m, code, chosen) for code in range(CTLE_CODES)]
    up_random = [row["up_random"] for row in rows]
    code, at_limit = adapt.balance_code(up_random)
    record["balance"] = rows
    record["balance_code"] = code
    record["balance_at_limit"] = at_limit
    record["balance_sign_changes"] = adapt.sign_changes(up_random)
    gain_now = balance.lowpass_gain(chosen)
    record["lowpass_gain"] = gain_now
    # The loop settles on the lower code of the pair around the balance, so aim half a code above
    ratios = [row["ratio_random"] for row in rows]
    target = ratios[optimum] if optimum == len(ratios) - 1 else 0.5 * (ratios[optimum] + ratios[optimum + 1])
    record["lowpass_gain_for_optimum"] = gain_now / math.sqrt(target)
    log(f"{length_m} m: P_LPF/P_band by code "
        + " ".join(f"{row['ratio_random']:.3f}" for row in rows))
    log(f"{length_m} m: balance code {code}{' (end stop)' if at_limit else ''}, low-pass gain "
        f"{gain_now:.4f}, {record['lowpass_gain_for_optimum']:.4f} would balance at the optimum")

    # Budget every code at the chosen gain, where the noise was measured
    step, offset = dac_transfer(scalars, chain, length_m)
    if measurements.noise is not None:
        _budgets(record, kept, measurements, bits, length_m, chosen, optimum, step, bit_rate, out_dir,
                 corner, make_plots)

    # Write the logic tables
    record["spread_codes_dac"] = spread_dac
    record["spread_codes"] = spreads[optimum]
    point = scalars["dc_transfer"][str(int(length_m))]
    slicer_a = float(scalars["slicer_offset_v"]) / chain.dc_gain(point["code"], point["gain"])
    offset += slicer_a
    record["dac_step_a"] = step
    record["threshold_offset_a"] = offset
    log(f"{length_m} m: DAC step {step * 1e6:.3f} uA, threshold offset {offset * 1e6:+.2f} uA "
        f"at the photodiode, {slicer_a * 1e6:+.2f} uA of it from the slicer")
    drift_uv = [(1e6 * row["drift_prbs7_v"], 1e6 * row["drift_random_v"], 1e6 * row["drift_sigma_v"])
                for row in rows]
    name = f"tables_{int(length_m)}m.txt"
    tables.write_tables(out_dir / name, run_name, corner, length_m, bit_rate, low, step, offset,
                        cursors_na, drift_uv, 1e6 * balance.mismatch_v(),
                        1e6 * balance.comparator_offset_v,
                        [1e9 * ramp for ramp in scalars["rc_ramps_s"]], optimum, spreads[optimum])
    record["tables"] = name

    return record


def _budgets(record, kept, measurements, bits, length_m, chosen, optimum, step, bit_rate, out_dir,
             corner, make_plots):
    """Noise, error-rate and sensitivity budgets of every code, and the bathtub at the optimum."""
    noise = [slicer_noise_v(measurements, budget_code, chosen) for budget_code in range(CTLE_CODES)]
    record["noise_mv_rms"] = [1e3 * value for value in noise]
    record["budgets"] = []
    for budget_code in range(CTLE_CODES):
        waveform, found, dc_gain = kept[budget_code]
        summary = budget.budget(waveform, bits, SAMPLES_PER_BIT, bit_rate, found, dc_gain, step,
                                noise[budget_code])
        summary["code"] = budget_code
        summary["input_noise_ua_rms"] = 1e6 * noise[budget_code] / abs(dc_gain)
        record["budgets"].append(summary)
    log(f"{length_m} m: noise at the slicer, mV rms by code "
        + " ".join(f"{value * 1e3:.2f}" for value in noise))

    # Estimate the sensitivity at every code
    jitter_ui = budget.CLOCK_JITTER_S_RMS * bit_rate
    for budget_code in range(CTLE_CODES):
        waveform, found, _ = kept[budget_code]
        scale = budget.sensitivity_scale(waveform, bits, SAMPLES_PER_BIT, found,
                                         noise[budget_code], jitter_ui)
        power = channel.optical_power_dbm(length_m)
        summary = record["budgets"][budget_code]
        summary["optical_power_dbm"] = power
        summary["sensitivity_dbm_estimate"] = \
            None if math.isnan(scale) else power + 10 * math.log10(scale)
    summary = record["budgets"][optimum]
    exponent = summary["log10_error_rate_estimate"]
    rate = f"1e{exponent:.1f}" if exponent > -40 else "below 1e-40"
    log(f"{length_m} m: error rate estimate at code {optimum} {rate} with "
        f"{summary['noise_mv_rms']:.2f} mV rms noise and {summary['jitter_ps_rms']:.1f} ps rms "
        f"clock jitter")

    # Draw the eye and the bathtub at the optimum
    waveform, found, dc_gain = kept[optimum]
    threshold, _ = budget.calibrated_threshold(found["levels"], 0.0)
    offsets, exponents = budget.bathtub(waveform, bits, SAMPLES_PER_BIT, found["centre_index"],
                                        threshold, noise[optimum], jitter_ui, BATHTUB_POINTS)
    record["bathtub"] = {"offset_ui": offsets.tolist(), "log10_error_rate": exponents.tolist()}
    if make_plots:
        title = f"{corner}, {length_m} m, code {optimum}, gain {chosen}, model"
        plots.eye_png(out_dir / f"eye_{int(length_m)}m.png", waveform, SAMPLES_PER_BIT,
                      bit_rate, found["centre_index"], title)
        plots.bathtub_png(out_dir / f"bathtub_{int(length_m)}m.png", offsets, exponents,
                          f"{corner}, {length_m} m, code {optimum}, model estimate, "
                          f"{noise[optimum] * 1e3:.2f} mV and "
                          f"{budget.CLOCK_JITTER_S_RMS * 1e12:.0f} ps rms")


def run(measure_dir, out_dir, corner, run_name, make_plots=True, lengths=LENGTHS, budgets=True):
    """Model of the lane at one corner from its block measurements.

    Eye centres are delays after the ideal edge of the bit at the photodiode
    source, the instants that write_pwl gives each bit (start_s + i/bit_rate).
    Without budgets the noise is neither read nor needed, and the eyes, the
    balance and the logic tables are the same.
    """
    measurements = Measurements(measure_dir, noise=budgets)
    if str(measurements.scalars["corner"]) != str(corner):
        raise MeasurementError(f"scalars.json is for corner {measurements.scalars['corner']}, "
                               f"not {corner}")
    bit_rate = float(measurements.scalars["bit_rate"])
    out_dir = pathlib.Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    log(f"corner {corner}, measurements from {measure_dir}")

    # Plots need matplotlib, which the model itself does not
    if make_plots:
        try:
            plots.channel_loss_png(out_dir / "channel_loss.png")
        except ImportError:
            log("matplotlib missing, no plots written")
            make_plots = False

    chain = Chain(measurements)
    balance = adapt.Balance(chain, measurements, bit_rate)
    bits = prbs7(127)
    result = {
        "corner": corner,
        "run": run_name,
        "bit_rate": bit_rate,
        "samples_per_bit": SAMPLES_PER_BIT,
        "eye_resolution_v": eye.EYE_RESOLUTION_V,
        "clock_jitter_s_rms": budget.CLOCK_JITTER_S_RMS,
        "clock_delay_s": float(measurements.scalars["clock_delay_s"]),
        "scalars": measurements.scalars,
        "detector": balance.detector,
        "plate_capacitance_f": balance.plate_f,
        "sinc2_gain": adapt.sinc2_gain(),
        "lengths": {},
    }
    for length_m in lengths:
        result["lengths"][str(length_m)] = _length(chain, balance, measurements, bits, length_m,
                                                   bit_rate, out_dir, corner, run_name, make_plots)
    result["optimum_codes"] = {key: value["optimum_code"]
                               for key, value in result["lengths"].items()}
    result["balance_codes"] = {key: value["balance_code"]
                               for key, value in result["lengths"].items()}
    result["plots"] = make_plots

    (out_dir / "model.json").write_text(json.dumps(result, indent=1))
    log(f"wrote {out_dir / 'model.json'}")
    return result


def _load(result_or_dir):
    if isinstance(result_or_dir, dict):
        return result_or_dir
    path = pathlib.Path(result_or_dir)
    if path.is_dir():
        path = path / "model.json"
    return json.loads(path.read_text())


def _entry(result, length_m, code, gain):
    try:
        record = result["lengths"][str(int(length_m))]
        return record["gains"][str(int(gain))][int(code)]
    except (KeyError, IndexError) as error:
        raise KeyError(f"no model eye for {length_m} m, code {code}, gain {gain}") from error


def dac_transfer(scalars, chain, length_m):
    """Input DAC step and threshold offset at the photodiode, from two operating points.

    The slicer input is Z (I_photo - I_threshold) with Z the chain's DC gain, and
    I_threshold = step * code - 64 uA + offset.
    """
    point = scalars.get("dc_transfer", {}).get(str(int(length_m)))
    if point is None:
        raise MeasurementError(f"no measured DC transfer at {length_m} m")
    gain_dc = chain.dc_gain(point["code"], point["gain"])
    if not gain_dc > 0:
        raise MeasurementError(f"chain DC gain {gain_dc} is not positive")
    (first, second), (v_first, v_second) = point["dac_codes"], point["vdiff_v"]
    step = (v_first - v_second) / (gain_dc * (second - first))
    if not step > 0:
        raise MeasurementError(f"the input DAC does not lower the slicer input ({step} A a code)")
    threshold = point["photocurrent_a"] - v_first / gain_dc
    return step, threshold - (step * first - DAC_PEDESTAL_A)


def eye_at(result_or_dir, length_m, code, gain):
    """PRBS7 eye height (mV) and eye centre (UI after the bit's edge) of one setting."""
    entry = _entry(_load(result_or_dir), length_m, code, gain)
    return {key: entry[key] for key in ("eye_mv", "centre_ui", "centre_s", "pda_mv", "width_ui")}


def clock_phase_s(result, length_m, code, gain):
    """Bench clock delay after a bit's edge at the photodiode, modulo one UI.

    The slicer decides clock_delay_s after the clock pin edge, so the pin
    leads the eye centre by that much.
    """
    result = _load(result)
    entry = _entry(result, length_m, code, gain)
    unit = 1.0 / result["bit_rate"]
    return (entry["centre_s"] - result["clock_delay_s"]) % unit


def main(argv=None):
    parser = argparse.ArgumentParser(description="CITRAL model at one corner")
    parser.add_argument("measure_dir")
    parser.add_argument("out_dir")
    parser.add_argument("corner")
    parser.add_argument("--no-plots", action="store_true")
    arguments = parser.parse_args(argv)
    run(arguments.measure_dir, arguments.out_dir, arguments.corner,
        f"python3 -m model.corner {arguments.measure_dir}", not arguments.no_plots)
    return 0


if __name__ == "__main__":
    sys.exit(main())
