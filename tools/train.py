#!/usr/bin/env python3
"""Training of the CITRAL logic on a logic table, in Icarus."""

import argparse
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SOURCES = sorted(RTL.glob("*.sv")) + [RTL / "bench" / "lane_model.sv", RTL / "bench" / "train_tb.sv"]
CODES = 16
TRIMS = 16
TAPS = range(-2, 7)
SINGLE_RECORDS = ("corner", "length_m", "bit_rate_mbps", "low_na", "dac_step_na", "offset_na",
                  "optimum", "spread_codes", "mismatch_uv", "cmp_offset_uv")
RESULT_KEYS = ("dac", "code", "gain", "rc_trim", "half", "locked", "settled", "no_light", "cal_failed",
               "adapt_timeout", "code_at_limit", "optimum", "trim_end", "adapt_start", "words", "bits")
FLAGS = ("no_light", "cal_failed", "adapt_timeout", "code_at_limit")


class TableError(ValueError):
    pass


def _integers(fields, count, line_number):
    if len(fields) != count:
        raise TableError(f"line {line_number}: expected {count} values, found {len(fields)}")
    try:
        return [int(field) for field in fields]
    except ValueError as error:
        raise TableError(f"line {line_number}: {error}") from None


def _single(key, value, line_number):
    limits = {"length_m": (0, None), "low_na": (0, None), "dac_step_na": (1, None),
              "optimum": (0, CODES - 1), "spread_codes": (0, 255)}
    if key == "bit_rate_mbps" and value not in (1250, 625):
        raise TableError(f"line {line_number}: bit_rate_mbps must be 1250 or 625")
    low, high = limits.get(key, (None, None))
    if (low is not None and value < low) or (high is not None and value > high):
        raise TableError(f"line {line_number}: {key} {value} out of range")


def read_table(path):
    """Read a logic table; a missing, repeated, out-of-range or garbled record fails."""
    table = {"cursor": {}, "drift": {}, "rc_ramp_ns": {}}
    for line_number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        key, values = fields[0], fields[1:]

        if key == "corner":
            if len(values) != 1:
                raise TableError(f"line {line_number}: corner needs one name")
            value = values[0]
        elif key in SINGLE_RECORDS:
            (value,) = _integers(values, 1, line_number)
            _single(key, value, line_number)
        elif key == "cursor":
            code, tap, value = _integers(values, 3, line_number)
            if not 0 <= code < CODES or tap not in TAPS:
                raise TableError(f"line {line_number}: cursor {code} {tap} out of range")
            index = (code, tap)
        elif key == "drift":
            code, prbs7_uv, random_uv, sigma_uv = _integers(values, 4, line_number)
            if not 0 <= code < CODES or sigma_uv < 0:
                raise TableError(f"line {line_number}: drift record out of range")
            index, value = code, (prbs7_uv, random_uv, sigma_uv)
        elif key == "rc_ramp_ns":
            trim, value = _integers(values, 2, line_number)
            if not 0 <= trim < TRIMS or value <= 0:
                raise TableError(f"line {line_number}: rc_ramp_ns record out of range")
            index = trim
        else:
            raise TableError(f"line {line_number}: unknown record {key}")

        # Store, refusing a repeat
        if key in ("cursor", "drift", "rc_ramp_ns"):
            if index in table[key]:
                raise TableError(f"line {line_number}: repeated {key} record")
            table[key][index] = value
        else:
            if key in table:
                raise TableError(f"line {line_number}: repeated {key} record")
            table[key] = value

    # Check completeness
    for key in SINGLE_RECORDS:
        if key not in table:
            raise TableError(f"{path}: no {key} record")
    expected = {"cursor": CODES * len(TAPS), "drift": CODES, "rc_ramp_ns": TRIMS}
    for key, count in expected.items():
        if len(table[key]) != count:
            raise TableError(f"{path}: {len(table[key])} {key} records, expected {count}")
    return table


def settle_words(trace, optimum, total_words):
    """Words until the code last entered, and then stayed within, one code of the optimum.

    A run that ends outside that band returns total_words + 1, so it can never pass as settled.
    """
    if not trace:
        raise ValueError("empty code trace")
    settle = 0
    inside = True
    for word, code in trace:
        now_inside = abs(code - optimum) <= 1
        if now_inside and not inside:
            settle = word
        inside = now_inside
    return settle if inside else total_words + 1


def trace_from(trace, start_word):
    """The code trace with words counted from start_word, starting with the code then in force."""
    if start_word < 0:
        raise ValueError("the adaptation never started")
    shifted = [(0, trace[0][1])]
    for word, code in trace:
        if word <= start_word:
            shifted[0] = (0, code)
        else:
            shifted.append((word - start_word, code))
    return shifted


def parse_output(text):
    trace = []
    result = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "trace":
            trace.append((int(fields[1]), int(fields[2])))
        elif len(fields) == 3 and fields[1] == "=" and fields[0] in RESULT_KEYS:
            if fields[0] in result:
                raise RuntimeError(f"training output repeats {fields[0]}")
            result[fields[0]] = int(fields[2])
    missing = [key for key in RESULT_KEYS if key not in result]
    if missing or not trace:
        raise RuntimeError(f"training output lacks {', '.join(missing) or 'the code trace'}")
    return result, trace


def compile_bench(work_dir):
    work_dir = pathlib.Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    binary = work_dir / "train_tb.vvp"
    command = ["iverilog", "-g2012", "-I", str(RTL / "bench"), "-o", str(binary)] + [str(source) for source in SOURCES]
    subprocess.run(command, check=True, capture_output=True, text=True)
    return binary


def train(tables_path, work_dir, data="prbs7", seed=1, stop_after_trim=False, offset_na=0, words=12288):
    """Train the logic on one table and return its codes, flags and settle figures.

    settle_words counts from the start of the adaptation, and bringup_words from reset release.
    """
    if data not in ("prbs7", "random"):
        raise ValueError(f"data must be prbs7 or random, not {data}")
    table = read_table(tables_path)
    work_dir = pathlib.Path(work_dir).resolve()
    binary = compile_bench(work_dir)

    # Run the training bench
    command = ["vvp", "-n", str(binary), f"+table={pathlib.Path(tables_path).resolve()}",
               f"+data={data}", f"+seed={int(seed)}", f"+offset={int(offset_na)}", f"+words={int(words)}"]
    if stop_after_trim:
        command.append("+stop_after_trim")
    run = subprocess.run(command, cwd=work_dir, capture_output=True, text=True)
    (work_dir / f"train_{data}_{seed}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout:
        raise RuntimeError(f"training run failed ({run.returncode}): {run.stdout[-2000:]}{run.stderr[-2000:]}")
    result, trace = parse_output(run.stdout)
    if result["optimum"] != table["optimum"]:
        raise RuntimeError("the bench read a different optimum than the table holds")
    if stop_after_trim and result["trim_end"] < 0:
        raise RuntimeError("the trim did not finish within the training run")

    flags = {key: bool(result[key]) for key in FLAGS}
    summary = {
        "dac": result["dac"],
        "code": result["code"],
        "gain": result["gain"],
        "rc_trim": result["rc_trim"],
        "half": result["half"],
        "settled": bool(result["settled"]),
        "locked": bool(result["locked"]),
        "optimum": table["optimum"],
        "code_error": abs(result["code"] - table["optimum"]),
        "flags": flags,
        "trace": trace,
        "trim_end": result["trim_end"],
        "adapt_start": result["adapt_start"],
        "words": result["words"],
        "bits": result["bits"],
    }
    summary.update(flags)

    summary.update(settle_figures(trace, table["optimum"], result["adapt_start"], words))
    return summary


def settle_figures(trace, optimum, adapt_start, bound):
    """Settle words from the adaptation start and from reset release.

    The run stops soon after lock, so a code that ends outside the band reports the run's
    word bound plus one, never the shorter length of the run.
    """
    if adapt_start < 0:
        return {"settle_words": bound + 1, "bringup_words": bound + 1}
    return {"settle_words": settle_words(trace_from(trace, adapt_start), optimum, bound),
            "bringup_words": settle_words(trace, optimum, bound)}


def main():
    parser = argparse.ArgumentParser(description="Train the CITRAL logic on a logic table.")
    parser.add_argument("table")
    parser.add_argument("--work-dir", default=str(ROOT / "build" / "logic" / "train"))
    parser.add_argument("--data", choices=("prbs7", "random"), default="prbs7")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--offset-na", type=int, default=0)
    parser.add_argument("--words", type=int, default=12288)
    parser.add_argument("--stop-after-trim", action="store_true")
    arguments = parser.parse_args()

    print(f"training on {arguments.table} ({arguments.data}, seed {arguments.seed})", flush=True)
    result = train(arguments.table, arguments.work_dir, arguments.data, arguments.seed,
                   arguments.stop_after_trim, arguments.offset_na, arguments.words)
    for key in ("dac", "code", "optimum", "code_error", "gain", "rc_trim", "half", "settled", "locked",
                "settle_words", "bringup_words", "adapt_start", "words", "bits") + FLAGS:
        print(f"{key} = {int(result[key])}")
    print("trace = " + " ".join(f"{word}:{code}" for word, code in result["trace"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
