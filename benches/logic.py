#!/usr/bin/env python3
import argparse
import os
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from pulselane import logicbench  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# closed-loop cases through the C++ link model on the hand-written clean line, each one run
# of a model binary, longest first; every `case NAME passed|failed` line it prints is counted
MODEL_PARAMETERS = "tests/cases/model_clean.par"
MODEL_CASES = [
    ("pulselane_model", "slip_window"),
    ("pulselane_model", "open_line"),
    ("pulselane_model", "eye_position"),
    ("pulselane_model_random_sync", "synchroniser"),
    ("pulselane_model", "two_dies"),
    ("pulselane_model", "retrain_repaired"),
    ("pulselane_model", "settle"),
    ("pulselane_model", "swapped_lines"),
    ("pulselane_model", "long_trace"),
    ("pulselane_model", "apb_reset_repaired"),
    ("pulselane_model", "stuck_bit"),
    ("pulselane_model", "skewed_bit"),
    ("pulselane_model", "dead_lane"),
    ("pulselane_model", "normal"),
    ("pulselane_model", "two_open_lines"),
    ("pulselane_model", "dead_clock"),
]

# the cases in which training can't succeed and must end with its flag read back: a dead
# forwarded clock (watchdog), a tx that never leaves PRBS7 (slip search time-out) and two open
# lines, which no single repair covers
DEAD_LANE_CASES = ("dead_clock", "two_dies", "two_open_lines")


def run_model_case(model_folder, binary, case, folder):
    command = [str(Path(model_folder) / binary), "case", case, "--parameters", MODEL_PARAMETERS]
    try:
        ran = logicbench.run_limited(command, 1800, cwd=ROOT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise logicbench.BenchError(f"{shlex.join(command)} did not run: {error}") from error
    text = ran.stdout + ran.stderr
    (Path(folder) / f"{binary}_case_{case}.out").write_text(text)
    return text


def build_model(rtl, model_folder):
    """make model on the given tops; the plain and the random-synchroniser builds go side by side."""
    built = subprocess.run(["make", "-s", "-j4", "model", f"RTL_DIR={rtl}", f"MODEL_DIR={model_folder}"],
                           cwd=ROOT, capture_output=True, text=True)
    if built.returncode != 0:
        raise logicbench.BenchError(f"make model failed: {(built.stdout + built.stderr).strip()[-500:]}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "logic"))
    parser.add_argument("--jobs", type=int, default=6, help="benches and model cases at once")
    parser.add_argument("--rtl", default=str(logicbench.RTL), help="sources of the two tops")
    parser.add_argument("--only", default="",
                        help="comma-separated benches or model cases to run alone; the run then "
                             "prints no figures and exits non-zero on any failed case")
    args = parser.parse_args(argv)
    names = {bench.name for bench in logicbench.BENCH_LIST} | {"firmware"} | {case for _, case in MODEL_CASES}
    only = {name for name in args.only.split(",") if name}
    if only - names:
        print(f"logic bench: no bench or model case {', '.join(sorted(only - names))}", file=sys.stderr)
        return 1
    # gives way to the lane bench's block runs, which lie on sign-off's longest path
    os.nice(10)
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    rtl = Path(args.rtl).resolve()

    # the model is built on the same tops; another rtl folder gets its own build in the run
    # folder, and a failed build breaks every model case
    model_folder = ROOT / "build" / "model"
    if rtl != Path(logicbench.RTL).resolve():
        model_folder = (folder / "model").resolve()

    print(f"logic bench, {rtl} with the benches of tests/logic in Icarus and Verilator, run folder {folder}")
    broken = []
    outputs = {}
    def chosen(name):
        return not only or name in only

    model_cases = [(binary, case) for binary, case in MODEL_CASES if chosen(case)]
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        model = pool.submit(build_model, rtl, model_folder) if model_cases else None
        futures = {bench.name: pool.submit(logicbench.run_bench, bench, folder, rtl)
                   for bench in logicbench.BENCH_LIST if chosen(bench.name)}
        if chosen("firmware"):
            futures["firmware"] = pool.submit(logicbench.run_firmware_bench, folder, rtl)
        try:
            if model is not None:
                model.result()
            for binary, case in model_cases:
                futures[case] = pool.submit(run_model_case, model_folder, binary, case, folder)
        except logicbench.BenchError as error:
            broken.append(str(error))
        for name, future in futures.items():
            try:
                outputs[name] = future.result()
            except logicbench.BenchError as error:
                broken.append(str(error))

    passed = 0
    failed = []
    unknowns = None
    dead_flags = []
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
        if name in DEAD_LANE_CASES and float(figures.get("dead_lane_flag", 0)) == 1 and not bench_failed:
            dead_flags.append(name)
        print(f"{name}: {bench_passed} cases passed, {len(bench_failed)} failed")

    for name in failed:
        print(f"failed case {name}")
    for message in broken:
        print(f"broken bench: {message.replace('=', 'is')}")

    # a part of the bench run alone gives no figures, since sign-off would read them as the whole's
    if only:
        print(f"logic bench, {', '.join(sorted(only))} alone: {passed} cases passed, "
              f"{len(failed)} failed, {len(broken)} broken")
        return 1 if failed or broken else 0

    print(f"failures = {len(failed) + len(broken)}")
    print(f"cases = {passed + len(failed)}")
    if unknowns is not None:
        print(f"reset_unknowns = {unknowns}")
    print(f"dead_lane_flag = {int(all(case in dead_flags for case in DEAD_LANE_CASES))}")
    return 1 if broken or unknowns is None else 0


if __name__ == "__main__":
    sys.exit(main())
