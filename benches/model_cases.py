#!/usr/bin/env python3
"""Closed-loop logic cases on the link model: each training through the logic and the training code."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "pulselane_model"
RANDOM_SYNC_MODEL = ROOT / "build" / "model" / "pulselane_model_random_sync"
CLEAN_LINE = ROOT / "tests" / "cases" / "model_clean.par"

# (binary, case, parameter file)
CASES = [
    (MODEL, "normal", CLEAN_LINE),
    (MODEL, "two_dies", CLEAN_LINE),
    (MODEL, "slip_window", CLEAN_LINE),
    (MODEL, "settle", CLEAN_LINE),
    (MODEL, "dead_clock", CLEAN_LINE),
    (RANDOM_SYNC_MODEL, "synchroniser", CLEAN_LINE),
    (MODEL, "stuck_bit", CLEAN_LINE),
    (MODEL, "dead_lane", CLEAN_LINE),
]

RESULT = re.compile(r"^case (\w+) (passed|failed: .*)$", re.MULTILINE)


def commands():
    return [[str(binary), "case", name, "--parameters", str(parameters)] for binary, name, parameters in CASES]


def run_case(command):
    """(passed, dead_lane_flag or None, the case's own result line)."""
    name = command[2]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    found = [match for match in RESULT.finditer(result.stdout) if match.group(1) == name]
    if len(found) != 1:
        return False, None, f"case {name} failed: no result line (exit {result.returncode}) {result.stderr.strip()}"
    line = found[0].group(0)
    passed = found[0].group(2) == "passed" and result.returncode == 0
    flag = re.search(r"^dead_lane_flag = (\d+)$", result.stdout, re.MULTILINE)
    return passed, int(flag.group(1)) if flag else None, line


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-build", action="store_true", help="use the binaries as they are")
    arguments = parser.parse_args()
    if not arguments.no_build:
        subprocess.run(["make", "-s", "model"], cwd=ROOT, check=True)

    failures = 0
    dead_lane_flag = 0
    for command in commands():
        passed, flag, line = run_case(command)
        print(line, flush=True)
        failures += not passed
        if flag is not None:
            dead_lane_flag = flag
    print(f"model_case_failures = {failures}")
    print(f"dead_lane_flag = {dead_lane_flag}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
