#!/usr/bin/env python3
# ============================================================================
# run_logic.py : calibration logic benches in Icarus
# ============================================================================
"""Runs the search bench once for each model parameter set, then the reset
test, and prints the searches that landed one LSB from the best code as
'search_misses = N' and the total of failed checks as 'failures = N'.

    python3 tb/run_logic.py SET [SET ...]

A SET is a folder holding model_params.svh, or a glob of such folders. Any
compile error, crash or unread bench output ends the run with a non-zero exit
and no failure count.
"""

import glob
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ["rtl/cal_fsm.sv"]
MODEL = ["model/im2_term.sv", "model/im2_det.sv", "model/rx_model.sv"]
SEARCH_BENCH = ["tb/cal_fsm_tb.sv"]
RESET_BENCH = ["tb/cal_fsm_reset_tb.sv"]

SUMMARY = re.compile(r"^failed checks: (\d+)$")
FAILURE = re.compile(r"^FAIL \w+: ")
MISS = re.compile(r"^miss: search \d+, code \d+, best code \d+, one LSB")


class BenchError(Exception):
    pass


def failed_checks(output):
    """The failure count that a bench prints last, checked against its FAIL lines."""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    lines = [line for line in lines if "$finish called" not in line]
    summaries = [SUMMARY.match(line) for line in lines]
    counted = [match for match in summaries if match]
    if len(counted) != 1 or not summaries[-1]:
        raise BenchError("the bench did not end with exactly one 'failed checks' line")
    total = int(counted[0][1])
    listed = sum(1 for line in lines if FAILURE.match(line))
    if listed != total:
        raise BenchError(f"the bench counts {total} failed checks but lists {listed}")
    return total


def search_misses(output):
    return sum(1 for line in output.splitlines() if MISS.match(line.strip()))


def parameter_sets(patterns):
    sets = []
    for pattern in patterns:
        if any(symbol in pattern for symbol in "*?["):
            found = sorted(glob.glob(str(ROOT / pattern)))
        else:
            found = [str(ROOT / pattern)]
        if not found:
            raise BenchError(f"no parameter set matches {pattern}")
        for folder in found:
            if not (Path(folder) / "model_params.svh").is_file():
                raise BenchError(f"{folder} holds no model_params.svh")
            sets.append(Path(folder))
    return sets


def run(command, label):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stdout.write(result.stdout + result.stderr)
        raise BenchError(f"{label}: {command[0]} exited with {result.returncode}")
    return result.stdout


def bench(label, work, sources, include=None):
    work.mkdir(parents=True, exist_ok=True)
    image = work / "bench.vvp"
    command = ["iverilog", "-g2012", "-o", str(image)]
    if include is not None:
        command += ["-I", str(include)]
    run(command + sources, label)
    output = run(["vvp", "-n", str(image)], label)
    for line in output.splitlines():
        if "$finish called" not in line:
            print(f"{label:<40} {line}")
    return failed_checks(output), search_misses(output)


def main(arguments):
    if not arguments:
        raise BenchError("usage: run_logic.py SET [SET ...]")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    total = 0
    misses = 0

    # Search around the model
    for folder in parameter_sets(arguments):
        label = str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder)
        failed, missed = bench(label, work / folder.parent.name / folder.name, DESIGN + MODEL + SEARCH_BENCH, folder)
        total += failed
        misses += missed

    # Reset test
    failed, _ = bench("reset", work / "reset", DESIGN + RESET_BENCH)
    total += failed

    print(f"search_misses = {misses}")
    print(f"failures = {total}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
