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
TAPS = range(-2, 7)
RESULT_KEYS = ("dac", "code", "gain", "rc_trim", "locked", "settled", "no_light", "cal_failed",
               "adapt_timeout", "code_at_limit", "optimum", "words", "bits")


class TableError(ValueError):
    pass


def _integers(fields, count, line_number):
    if len(fields) != count:
        raise TableError(f"line {line_number}: expected {count} values, found {len(fields)}")
    try:
        return [int(field) for field in fields]
    except ValueError as error:
        raise TableError(f"line {line_number}: {error}") from None


def read_table(path):
    """Read a logic table and check that every record is present and in range."""
    table = {"cursor": {}, "up": {}}
    for line_number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        key, values = fields[0], fields[1:]

        if key == "corner":
            if len(values) != 1:
                raise TableError(f"line {line_number}: corner needs one name")
            table["corner"] = values[0]
        elif key in ("length_m", "low_na", "optimum", "spread_codes", "offset_na"):
            (table[key],) = _integers(values, 1, line_number)
        elif key == "dac_step_na":
            (table[key],) = _integers(values, 1, line_number)
            if table[key] <= 0:
                raise TableError(f"line {line_number}: dac_step_na must be positive")
        elif key == "cursor":
            code, tap, value = _integers(values, 3, line_number)
            if not 0 <= code < CODES or tap not in TAPS:
                raise TableError(f"line {line_number}: cursor {code} {tap} out of range")
            table["cursor"][(code, tap)] = value
        elif key == "up":
            code, permille_prbs, permille_random = _integers(values, 3, line_number)
            if not 0 <= code < CODES or not 0 <= permille_prbs <= 1000 or not 0 <= permille_random <= 1000:
                raise TableError(f"line {line_number}: up record out of range")
            table["up"][code] = (permille_prbs, permille_random)
        else:
            raise TableError(f"line {line_number}: unknown record {key}")

    # Check completeness
    for key in ("low_na", "optimum"):
        if key not in table:
            raise TableError(f"{path}: no {key} record")
    if not 0 <= table["optimum"] < CODES:
        raise TableError(f"{path}: optimum {table['optimum']} out of range")
    if len(table["cursor"]) != CODES * len(TAPS):
        raise TableError(f"{path}: {len(table['cursor'])} cursor records, expected {CODES * len(TAPS)}")
    if len(table["up"]) != CODES:
        raise TableError(f"{path}: {len(table['up'])} up records, expected {CODES}")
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


def parse_output(text):
    trace = []
    result = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "trace":
            trace.append((int(fields[1]), int(fields[2])))
        elif len(fields) == 3 and fields[1] == "=" and fields[0] in RESULT_KEYS:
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


def train(tables_path, work_dir, data="prbs7", seed=1, offset_na=0, words=8192):
    """Train the logic on one table and return its codes, flags and settle figures."""
    if data not in ("prbs7", "random"):
        raise ValueError(f"data must be prbs7 or random, not {data}")
    table = read_table(tables_path)
    work_dir = pathlib.Path(work_dir).resolve()
    binary = compile_bench(work_dir)

    # Run the training bench
    command = ["vvp", "-n", str(binary), f"+table={pathlib.Path(tables_path).resolve()}",
               f"+data={data}", f"+seed={int(seed)}", f"+offset={int(offset_na)}", f"+words={int(words)}"]
    run = subprocess.run(command, cwd=work_dir, capture_output=True, text=True)
    (work_dir / f"train_{data}_{seed}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"training run failed ({run.returncode}): {run.stdout[-2000:]}{run.stderr[-2000:]}")
    result, trace = parse_output(run.stdout)
    if result["optimum"] != table["optimum"]:
        raise RuntimeError("the bench read a different optimum than the table holds")

    flags = {key: bool(result[key]) for key in ("no_light", "cal_failed", "adapt_timeout", "code_at_limit")}
    return {
        "dac": result["dac"],
        "code": result["code"],
        "gain": result["gain"],
        "rc_trim": result["rc_trim"],
        "settled": bool(result["settled"]),
        "locked": bool(result["locked"]),
        "settle_words": settle_words(trace, table["optimum"], result["words"]),
        "code_error": abs(result["code"] - table["optimum"]),
        "optimum": table["optimum"],
        "flags": flags,
        "trace": trace,
        "words": result["words"],
        "bits": result["bits"],
    }


def main():
    parser = argparse.ArgumentParser(description="Train the CITRAL logic on a logic table.")
    parser.add_argument("table")
    parser.add_argument("--work-dir", default=str(ROOT / "build" / "logic" / "train"))
    parser.add_argument("--data", choices=("prbs7", "random"), default="prbs7")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--offset-na", type=int, default=0)
    parser.add_argument("--words", type=int, default=8192)
    arguments = parser.parse_args()

    print(f"training on {arguments.table} ({arguments.data}, seed {arguments.seed})", flush=True)
    result = train(arguments.table, arguments.work_dir, arguments.data, arguments.seed,
                   arguments.offset_na, arguments.words)
    for key in ("dac", "code", "optimum", "code_error", "gain", "settled", "settle_words", "words", "bits"):
        print(f"{key} = {int(result[key])}")
    for key, value in result["flags"].items():
        print(f"{key} = {int(value)}")
    print("trace = " + " ".join(f"{word}:{code}" for word, code in result["trace"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
