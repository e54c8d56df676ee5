#!/usr/bin/env python3
"""Logic bench: xo_search in Icarus around the model's amplitude table at tt."""

import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

# Time limits in seconds
MODEL_SECONDS = 1500
COMPILE_SECONDS = 60
MODEL_BENCH_SECONDS = 600
RESET_BENCH_SECONDS = 60

RTL = "rtl/xo_search.sv"
HARNESS_DIR = "tests/logic"
MODEL_BENCH = "benches/logic/tb_model.sv"
RESET_BENCH = "tests/logic/tb_reset.sv"

CASE_FIELDS = ("name crystal threshold_v full_drive wait_sel reset_at wait_sel_after "
               "change_at change_to code amp_low trials")


class BenchError(Exception):
    pass


def load_search(root):
    spec = importlib.util.spec_from_file_location("search", root / "model" / "search.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Model step

def make_table(root, work, path):
    """Run the model's block simulations at tt and have it write its table to `path`."""
    log = work / "model.log"
    with open(log, "w") as handle:
        try:
            result = subprocess.run([sys.executable, "model/nerite_model.py", "--table", str(path)],
                                    cwd=root, stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=MODEL_SECONDS)
        except subprocess.TimeoutExpired:
            raise BenchError(f"model did not finish in {MODEL_SECONDS} s (see {log})") from None
    if result.returncode != 0:
        raise BenchError(f"model exited with {result.returncode} (see {log})")
    if not path.is_file():
        raise BenchError(f"model wrote no table at {path}")


# Cases

def search_thresholds(amplitudes, trip):
    """Below the lowest peak, every midpoint between sorted peaks, above the highest, the trip."""
    peaks = sorted(set(amplitudes))
    levels = [peaks[0] - 0.01]
    levels += [(low + high) / 2 for low, high in zip(peaks, peaks[1:])]
    levels += [peaks[-1] + 0.01, trip]
    return levels


def make_case(search, name, amplitudes, threshold, wait_sel=0, crystal="live", invert=False,
              reset_at=-1, wait_sel_after=None, change_at=-1, change_to=0):
    if crystal == "dead":
        amplitudes = [0.0] * search.CODES
        full_drive = 0
    else:
        # The leg adds current to code 31, so the crystal swings at least as far as the
        # table's code 31. Above that the table cannot tell and we answer a fail.
        full_drive = int(amplitudes[search.CODES - 1] >= threshold)
    if invert:
        full_drive = 1 - full_drive
    trials, code, amp_low = search.run_search(lambda trial: amplitudes[trial] >= threshold)
    if (code, amp_low) != search.expected_lock(amplitudes, threshold):
        raise BenchError(f"case {name}: run_search and expected_lock disagree")
    if wait_sel_after is None:
        wait_sel_after = wait_sel
    fields = [name, crystal, repr(float(threshold)), full_drive, wait_sel, reset_at,
              wait_sel_after, change_at, change_to, code, int(amp_low), *trials]
    return " ".join(str(field) for field in fields)


def make_cases(search, amplitudes, trip):
    cases = []

    def add(name, threshold, **options):
        cases.append(make_case(search, name, amplitudes, threshold, **options))

    # Thresholds across the table, the second sweep with the full-drive answer inverted
    levels = search_thresholds(amplitudes, trip)
    for index, level in enumerate(levels):
        add(f"sweep_{index}", level)
    for index, level in enumerate(levels):
        add(f"inverted_{index}", level, wait_sel=1, invert=True)

    # A peak exactly at the threshold passes
    for code, peak in enumerate(amplitudes):
        add(f"at_peak_{code}", peak)

    # Code 31 just fails, and a dead crystal
    add("code31_fails", math.nextafter(amplitudes[-1], math.inf))
    add("dead", trip, crystal="dead")
    add("dead_wait_sel_2", trip, wait_sel=2, crystal="dead")

    # Reset during a search, in the full-drive wait, mid-trial and at a strobe
    add("reset_full_drive", trip, reset_at=10)
    add("reset_mid_trial", trip, reset_at=3 * 32 + 7)
    add("reset_at_strobe", trip, reset_at=3 * 32 - 1)
    add("reset_before_lock", trip, reset_at=6 * 32)
    add("reset_new_wait_sel", trip, wait_sel=2, reset_at=2 * 128 + 50, wait_sel_after=1)

    # wait_sel changed after its capture
    add("change_to_15", trip, change_at=2, change_to=15)
    add("change_mid_wait", trip, wait_sel=1, change_at=64 + 5, change_to=0)
    add("change_at_boundary", trip, wait_sel=2, change_at=3 * 128 + 2, change_to=3)
    add("change_late", trip, wait_sel=3, change_at=1000, change_to=2)

    # Long waits, once each
    add("wait_sel_11", trip, wait_sel=11)
    add("wait_sel_15", trip, wait_sel=15)
    return cases


def write_cases(path, cases, about):
    with open(path, "w") as handle:
        handle.write(f"# {about}\n# {CASE_FIELDS}\n")
        for line in cases:
            handle.write(line + "\n")


# Icarus

def compile_bench(root, work, top, source):
    image = work / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-I", HARNESS_DIR, "-s", top, "-o", str(image),
               RTL, source]
    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True,
                                timeout=COMPILE_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"iverilog {top} did not finish in {COMPILE_SECONDS} s") from None
    if result.returncode != 0:
        raise BenchError(f"iverilog {top} failed:\n{result.stdout}{result.stderr}")
    return image


def simulate(work, image, plusargs, seconds):
    log = work / f"{image.stem}.log"
    try:
        result = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=work,
                                capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{image.stem} did not finish in {seconds} s") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{image.stem} exited with {result.returncode} (see {log})")
    if "$finish called" not in text:
        raise BenchError(f"{image.stem} ended without $finish (see {log})")
    return text


def figure(text, name):
    values = re.findall(rf"^{re.escape(name)} = (\d+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
    return int(values[0])


def report_misses(text):
    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)


def run(root, work):
    search = load_search(root)
    table = work / "model_table.txt"
    make_table(root, work, table)
    try:
        amplitudes, trip = search.read_table(table)
    except ValueError as error:
        raise BenchError(f"model table: {error}") from None
    if not all(math.isfinite(value) for value in [*amplitudes, trip]):
        raise BenchError(f"model table {table} holds a value that is not a number")

    cases = make_cases(search, amplitudes, trip)
    cases_path = work / "logic_cases.txt"
    write_cases(cases_path, cases, f"cases on {table.name}, trip_v {trip}")

    model_image = compile_bench(root, work, "tb_model", MODEL_BENCH)
    reset_image = compile_bench(root, work, "tb_reset", RESET_BENCH)

    reset_log = simulate(work, reset_image, [], RESET_BENCH_SECONDS)
    reset_failures = figure(reset_log, "failures")
    x_outputs = figure(reset_log, "x_outputs")

    model_log = simulate(work, model_image, [f"+table={table}", f"+cases={cases_path}"],
                         MODEL_BENCH_SECONDS)
    model_failures = figure(model_log, "failures")
    ran = figure(model_log, "cases")
    if ran != len(cases):
        raise BenchError(f"tb_model ran {ran} of {len(cases)} cases")

    report_misses(reset_log)
    report_misses(model_log)
    return model_failures + reset_failures, x_outputs


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("logic_bench: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        failures, x_outputs = run(Path.cwd(), work)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"x_outputs = {x_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
