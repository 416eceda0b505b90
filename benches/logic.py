#!/usr/bin/env python3
"""Logic bench: the Icarus reset test, the unit and link cases of rtl/ and the
training-code bench in Verilator, then the closed-loop cases of the link
model, all counted from their case lines."""

import argparse
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from pulselane import logicbench  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# closed-loop cases through the C++ link model, each one command; every
# `case NAME passed|failed` line it prints is counted
MODEL_CASES = [
    ["build/model/pulselane_model", "case", "normal", "--parameters", "tests/cases/model_clean.par"],
    ["build/model/pulselane_model", "case", "two_dies", "--parameters", "tests/cases/model_clean.par"],
    ["build/model/pulselane_model", "case", "slip_window", "--parameters", "tests/cases/model_clean.par"],
    ["build/model/pulselane_model", "case", "settle", "--parameters", "tests/cases/model_clean.par"],
    ["build/model/pulselane_model", "case", "dead_clock", "--parameters", "tests/cases/model_clean.par"],
    ["build/model/pulselane_model_random_sync", "case", "synchroniser", "--parameters",
     "tests/cases/model_clean.par"],
    ["build/model/pulselane_model", "case", "stuck_bit", "--parameters", "tests/cases/model_clean.par"],
    ["build/model/pulselane_model", "case", "dead_lane", "--parameters", "tests/cases/model_clean.par"],
    ["build/model/pulselane_model", "case", "eye_position", "--parameters", "tests/cases/model_clean.par"],
]

# the cases in which training can't succeed and must end on a time-out with its flag read back:
# a dead forwarded clock (watchdog) and a tx that never leaves PRBS7 (slip search time-out)
DEAD_LANE_CASES = ("dead_clock", "two_dies")


def run_model_case(command, folder):
    try:
        ran = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise logicbench.BenchError(f"{shlex.join(command)} did not run: {error}") from error
    text = ran.stdout + ran.stderr
    name = Path(command[0]).name + "_" + "_".join(c for c in command[1:3] if not c.startswith("-"))
    (Path(folder) / f"{name}.out").write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "logic"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--rtl", default=str(logicbench.RTL), help="sources of the two tops")
    args = parser.parse_args(argv)
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    rtl = Path(args.rtl).resolve()

    print(f"logic bench, {rtl} with the benches of tests/logic in Icarus and Verilator, run folder {folder}")
    broken = []
    passed = 0
    failed = []
    unknowns = None
    dead_flags = []

    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
        futures = {bench.name: pool.submit(logicbench.run_bench, bench, folder, rtl)
                   for bench in logicbench.BENCH_LIST}
        futures["firmware"] = pool.submit(logicbench.run_firmware_bench, folder, rtl)
        outputs = {}
        for name, future in futures.items():
            try:
                outputs[name] = future.result()
            except logicbench.BenchError as error:
                broken.append(str(error))

    # the model is built on the same tops; another rtl folder gets its own build in the run
    # folder, and a failed build breaks every model case
    model_folder = ROOT / "build" / "model"
    if rtl != Path(logicbench.RTL).resolve():
        model_folder = (folder / "model").resolve()
    built = subprocess.run(["make", "-s", "model", f"RTL_DIR={rtl}", f"MODEL_DIR={model_folder}"], cwd=ROOT,
                           capture_output=True, text=True)
    if built.returncode != 0:
        broken.append(f"make model failed: {(built.stdout + built.stderr).strip()[-500:]}")
    for command in MODEL_CASES if built.returncode == 0 else []:
        command = [str(model_folder / Path(command[0]).name)] + command[1:]
        try:
            outputs[shlex.join(command)] = run_model_case(command, folder)
        except logicbench.BenchError as error:
            broken.append(str(error))

    for name, text in outputs.items():
        try:
            bench_passed, bench_failed, figures = logicbench.count_cases(text, name)
            if name == "reset_test":
                unknowns = logicbench.reset_unknowns(text)
        except logicbench.BenchError as error:
            broken.append(str(error))
            continue
        passed += bench_passed
        failed += bench_failed
        if float(figures.get("dead_lane_flag", 0)) == 1 and not bench_failed:
            dead_flags.extend(case for case in DEAD_LANE_CASES if f" case {case} " in f" {name} ")
        print(f"{name}: {bench_passed} cases passed, {len(bench_failed)} failed")

    for name in failed:
        print(f"failed case {name}")
    for message in broken:
        print(f"broken bench: {message.replace('=', 'is')}")

    print(f"failures = {len(failed) + len(broken)}")
    print(f"cases = {passed + len(failed)}")
    if unknowns is not None:
        print(f"reset_unknowns = {unknowns}")
    print(f"dead_lane_flag = {int(all(case in dead_flags for case in DEAD_LANE_CASES))}")
    return 1 if broken or unknowns is None else 0


if __name__ == "__main__":
    sys.exit(main())
