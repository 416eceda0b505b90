#!/usr/bin/env python3

import argparse
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from pulselane import drift  # noqa: E402

CONFIGURATION = ROOT / "benches" / "drift.toml"
BENCH = "blocks"
MODEL = ROOT / "build" / "model" / "pulselane_model"
PARAMETERS = "parameters.txt"
STATUS = "status.json"
COLD_C = -40.0
HOT_C = 105.0
# the specification's total timing margin
MARGIN_MIN_UI = 0.3
# the re-centring's count window and its budget of logic clocks
RECENTRE_WINDOW = 64
RECENTRE_CLOCKS_MAX = 4000
# the model's traffic with the drift must agree with the walls of its traffic without it
AGREEMENT_PS = 1.0
MODEL_FIGURES = ("delay_code", "margin_ui", "margin_left_ui", "clock_drift_ps")


def temperature_label(temp):
    return f"{'m' if temp < 0 else ''}{abs(temp):g}C"


def timed(command, log):
    """Run command from the project's root with its output in log: (exit, CPU s of its whole tree, wall s)."""
    start = time.monotonic()
    with open(log, "w") as out:
        out.write(" ".join(map(str, command)) + "\n")
        out.flush()
        try:
            process = subprocess.Popen([str(part) for part in command], cwd=ROOT, stdout=out,
                                       stderr=subprocess.STDOUT)
        except OSError as error:
            out.write(f"{error}\n")
            return 127, 0.0, time.monotonic() - start
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime, time.monotonic() - start


# block runs

def block_folder(corner_folder, temp):
    return Path(corner_folder) / f"blocks_{temperature_label(temp)}"


def parameter_file(folder):
    """The one parameter file that the bench wrote under a signoff sim folder."""
    found = sorted(Path(folder).glob(f"spec/{BENCH}/*/{PARAMETERS}"))
    if len(found) != 1:
        raise drift.DriftError(f"{folder}: {len(found)} parameter files of the block runs, expected one")
    return found[0]


def block_run(corner, temp, corner_folder, reuse):
    """The model bench's block runs at the corner with the temperature alone changed."""
    folder = block_folder(corner_folder, temp)
    status = folder.parent / f"{folder.name}.{STATUS}"
    if reuse and status.exists():
        record = json.loads(status.read_text())
        if record.get("exit") != 0:
            raise drift.DriftError(f"{folder}: the block runs recorded there exited {record.get('exit')}")
        return parameter_file(folder), record, True
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIGURATION, BENCH, "--corner", corner, "--at", f"temp={temp:g}", "-j", "1",
               "--out", folder]
    code, cpu, wall = timed(command, folder.parent / f"{folder.name}.log")
    record = {"exit": code, "cpu_s": round(cpu, 1), "wall_s": round(wall, 1)}
    status.write_text(json.dumps(record) + "\n")
    print(f"block runs at {corner}, {temp:g} C: exit {code}, {record['cpu_s']} CPU s, {record['wall_s']} s",
          flush=True)
    if code != 0:
        raise drift.DriftError(f"the block runs at {corner}, {temp:g} C exited {code}, see {folder}.log")
    return parameter_file(folder), record, False


# model runs

@dataclass
class ModelRun:
    figures: dict = field(default_factory=dict)
    walls: list = field(default_factory=list)
    recentring: drift.Recentring = None
    cpu_s: float = 0.0
    wall_s: float = 0.0
    problem: str = ""


def model_run(parameters, drift_ps, folder, recentre_window=None):
    """pulselane_model train with the clock path's drift after training, then pl_recentre when a window
    is given; a failed run is recorded."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    run = ModelRun()
    if not MODEL.exists():
        run.problem = f"{MODEL} is missing, build it with 'make model'"
        return run
    log = folder / "train.log"
    command = [MODEL, "train", "--parameters", parameters, "--out", folder, "--clock-drift-ps", f"{drift_ps:.2f}"]
    if recentre_window is not None:
        command += ["--recentre-window", str(recentre_window)]
    code, run.cpu_s, run.wall_s = timed(command, log)
    text = log.read_text(errors="replace")
    if code != 0:
        failures = [line for line in text.splitlines() if "failed:" in line]
        run.problem = failures[-1] if failures else f"the model exited {code}"
        return run
    if "traffic after training:" in text or "no common passing code" in text:
        # the model's own record of a closed eye: its margins read 0 and it writes no walls
        reason = [line for line in text.splitlines() if line.startswith(("traffic after", "training failed"))]
        run.problem = reason[0] if reason else "the trained link has no margin"
        return run
    run.figures = drift.model_figures(text, log, MODEL_FIGURES)
    if abs(run.figures["clock_drift_ps"] - round(drift_ps, 2)) > 0.005:
        raise drift.DriftError(f"{log}: the model applied {run.figures['clock_drift_ps']} ps, not {drift_ps:.2f}")
    walls = folder / "walls.csv"
    if not walls.exists():
        raise drift.DriftError(f"{walls} is missing")
    run.walls = drift.read_walls(walls.read_text(), walls)
    if recentre_window is not None:
        run.recentring = drift.read_recentring(text, log)
        if run.recentring.status != 0:
            reason = [line for line in text.splitlines() if line.startswith("re-centring with")]
            run.problem = reason[0] if reason else f"pl_recentre returned {run.recentring.status}"
    return run


# one case: trained at one end, run at the other

@dataclass
class Case:
    corner: str
    trained_c: float
    run_c: float
    name: str
    code: int = None
    measured: drift.Drift = None
    ui_ps: float = None
    margin_ui: float = None
    margin_left_trained_ui: float = None
    margin_left_ui: float = None
    predicted_ui: float = None
    allowed_ps: float = None
    retrain_c: float = None
    recentring: drift.Recentring = None
    cpu_s: float = 0.0
    problem: str = ""


def run_case(case, ends, parameters, folder):
    trained, run = ends[case.trained_c], ends[case.run_c]
    case.ui_ps = trained.ui_ps
    start = model_run(parameters[case.trained_c], 0.0, Path(folder) / "trained")
    case.cpu_s += start.cpu_s
    if start.problem:
        case.problem = f"the model trained at {case.trained_c:g} C without drift failed: {start.problem}"
        return case
    case.code = int(start.figures["delay_code"])
    case.margin_ui = start.figures["margin_ui"]
    case.margin_left_trained_ui = start.figures["margin_left_ui"]
    case.measured = drift.drift(trained, run, case.code)
    span = abs(case.run_c - case.trained_c)
    aperture = trained.aperture_width_ps
    need = MARGIN_MIN_UI * trained.ui_ps
    case.allowed_ps, case.retrain_c = drift.retrain_after(start.walls, case.measured.ps, span, aperture, need)
    case.predicted_ui = drift.least_margin_left(start.walls, case.measured.ps, aperture)[1] / trained.ui_ps
    if abs(case.measured.ps) > trained.ui_ps / 2:
        case.problem = f"the drift {case.measured.ps:.1f} ps is more than half a UI, which the model does not take"
        return case

    moved = model_run(parameters[case.trained_c], case.measured.ps, Path(folder) / "drifted", RECENTRE_WINDOW)
    case.cpu_s += moved.cpu_s
    case.recentring = moved.recentring
    if moved.problem and not moved.figures:
        case.margin_left_ui = 0.0
        case.problem = f"with the drift: {moved.problem}"
        return case
    if int(moved.figures["delay_code"]) != case.code:
        raise drift.DriftError(f"{folder}: the run with the drift trained code {moved.figures['delay_code']:g}, "
                               f"not {case.code}")
    case.margin_left_ui = moved.figures["margin_left_ui"]
    if abs(case.margin_left_ui - case.predicted_ui) * trained.ui_ps > 2 * AGREEMENT_PS:
        raise drift.DriftError(f"{folder}: margin left {case.margin_left_ui:.4f} UI with the drift against "
                               f"{case.predicted_ui:.4f} UI from the walls without it")
    # the code trained at one end need not hold the margin at the other; the re-centring must
    if moved.problem:
        case.problem = f"re-centring after the drift: {moved.problem}"
    elif case.recentring.margin_left_ui < MARGIN_MIN_UI:
        case.problem = (f"margin left {case.recentring.margin_left_ui:.4f} UI after re-centring is below "
                        f"{MARGIN_MIN_UI} UI")
    elif case.recentring.clocks > RECENTRE_CLOCKS_MAX:
        case.problem = (f"the re-centring took {case.recentring.clocks} logic clocks, more than "
                        f"{RECENTRE_CLOCKS_MAX}")
    return case


def case_lines(case):
    prefix = case.name
    lines = [f"case {prefix}: {case.corner}, trained at {case.trained_c:g} C, run at {case.run_c:g} C"]
    figures = [("trained_c", case.trained_c, "{:g}"), ("run_c", case.run_c, "{:g}")]
    if case.code is not None:
        figures.append(("delay_code", case.code, "{}"))
    if case.measured is not None:
        d = case.measured
        lines.append(f"  sampling offset changes, ps: " + ", ".join(
            f"{sampler} sampler against {edge} data {value:+.2f}" for (sampler, edge), value in d.changes.items()))
        lines.append(f"  clock path changes, ps: even {d.clock_changes['even']:+.2f}, odd {d.clock_changes['odd']:+.2f};"
                     f" data path changes, ps: rise {d.data_changes['rise']:+.2f}, fall {d.data_changes['fall']:+.2f}")
        lines.append(f"  worst: the {d.worst[0]} sampler against {d.worst[1]} data")
        figures += [("clock_path_change_ps", d.clock_changes[d.worst[0]], "{:.2f}"),
                    ("data_path_change_ps", d.data_changes[d.worst[1]], "{:.2f}"),
                    ("drift_ps", d.ps, "{:.2f}"), ("drift_ui", d.ps / case.ui_ps, "{:.4f}"),
                    ("margin_ui", case.margin_ui, "{:.4f}"),
                    ("margin_left_trained_ui", case.margin_left_trained_ui, "{:.4f}"),
                    ("margin_left_predicted_ui", case.predicted_ui, "{:.4f}")]
    if case.margin_left_ui is not None:
        figures.append(("margin_left_ui", case.margin_left_ui, "{:.4f}"))
    if case.allowed_ps is not None:
        figures.append(("allowed_drift_ps", case.allowed_ps, "{:.2f}"))
        if case.retrain_c is None:
            lines.append(f"  the whole {abs(case.run_c - case.trained_c):g} C keeps {MARGIN_MIN_UI} UI of margin left")
        else:
            figures.append(("retrain_after_c", case.retrain_c, "{:.1f}"))
            lines.append(f"  {MARGIN_MIN_UI} UI of margin left holds for {case.allowed_ps:.1f} ps of drift, "
                         f"{case.retrain_c:.1f} C at the drift per degree over the range")
    recentring = case.recentring
    if recentring is not None and recentring.status == 0:
        lines.append(f"  re-centred with a window of {RECENTRE_WINDOW} clocks from code {case.code} to code "
                     f"{recentring.code}, walls at codes {recentring.left} and {recentring.right}"
                     + (" (a side cut, estimated)" if recentring.estimated else "")
                     + f", {recentring.clocks} logic clocks")
        figures += [("recentre_code", recentring.code, "{}"), ("recentre_left", recentring.left, "{}"),
                    ("recentre_right", recentring.right, "{}"), ("recentre_clocks", recentring.clocks, "{}"),
                    ("recentred_margin_ui", recentring.margin_ui, "{:.4f}"),
                    ("recentred_margin_left_ui", recentring.margin_left_ui, "{:.4f}")]
    elif recentring is not None:
        figures.append(("recentre_status", recentring.status, "{}"))
    lines += [f"{prefix}_{name} = {form.format(value)}" for name, value, form in figures]
    lines.append(f"{prefix} result: {case.problem or 'holds'}")
    return lines


def table_lines(cases):
    """One row a case: the margin left at the other end before and after re-centring, and its cost."""
    def cell(value, form):
        return "failed" if value is None else form.format(value)

    lines = ["| corner | trained at C | run at C | drift ps | margin left before, UI | margin left after "
             "re-centring, UI | codes | walls | clocks |", "|---|---|---|---|---|---|---|---|---|"]
    for case in cases:
        recentring = case.recentring if case.recentring is not None and case.recentring.status == 0 else None
        lines.append("| " + " | ".join([
            case.corner, f"{case.trained_c:g}", f"{case.run_c:g}",
            cell(case.measured.ps if case.measured else None, "{:+.1f}"),
            cell(case.margin_left_ui, "{:.4f}"),
            cell(recentring.margin_left_ui if recentring else None, "{:.4f}"),
            f"{case.code} to {recentring.code}" if recentring else "failed",
            f"{recentring.left} to {recentring.right}" + (" estimated" if recentring.estimated else "")
            if recentring else "failed",
            cell(recentring.clocks if recentring else None, "{}"),
        ]) + " |")
    return lines


def corner_cases(corner, ends, parameters, folder, jobs):
    cases = [Case(corner, HOT_C, COLD_C, "hot_to_cold"), Case(corner, COLD_C, HOT_C, "cold_to_hot")]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda case: run_case(case, ends, parameters, Path(folder) / case.name), cases))


def compare(first, second, code):
    """The drift from the block runs of one parameter file to those of another at one code."""
    ends = [drift.read_end(Path(path).read_text(), path) for path in (first, second)]
    found = drift.drift(*ends, code)
    print(f"from {first} to {second} at code {code}")
    for (sampler, edge), value in found.changes.items():
        print(f"  {sampler} sampler against {edge} data {value:+.2f} ps")
    print(f"clock_path_change_ps = {found.clock_changes[found.worst[0]]:.2f}")
    print(f"data_path_change_ps = {found.data_changes[found.worst[1]]:.2f}")
    print(f"drift_ps = {found.ps:.2f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="clock-path drift against the data eye between -40 C and 105 C at a fixed delay code")
    parser.add_argument("--compare", nargs=2, metavar="PARAMETERS",
                        help="print the drift from one parameter file to another at --code, and run nothing")
    parser.add_argument("--code", type=int, help="delay code of --compare")
    parser.add_argument("--corners", default="slow,fast", help="corners of benches/drift.toml, commas between")
    parser.add_argument("--out", default=str(ROOT / "build" / "runs"), help="folder of the drift_CORNER runs")
    parser.add_argument("--jobs", type=int, default=2, choices=range(1, 3), metavar="JOBS",
                        help="model runs at once, 1 or 2")
    parser.add_argument("--reuse-blocks", action="store_true",
                        help="take the block runs already recorded in the run folders")
    args = parser.parse_args(argv)
    if args.compare:
        if args.code is None:
            parser.error("--compare needs --code")
        try:
            return compare(*args.compare, args.code)
        except (drift.DriftError, OSError) as error:
            print(f"drift compare failed: {error}", file=sys.stderr)
            return 1
    corners = [name.strip() for name in args.corners.split(",") if name.strip()]
    if not corners:
        parser.error("no corner")

    failed = 0
    start = time.monotonic()
    for corner in corners:
        folder = Path(args.out).resolve() / f"drift_{corner}"
        lines = []
        try:
            ends, parameters, cpu, wall = {}, {}, 0.0, 0.0
            for temp in (HOT_C, COLD_C):
                path, record, reused = block_run(corner, temp, folder, args.reuse_blocks)
                parameters[temp] = path
                ends[temp] = drift.read_end(path.read_text(), path)
                cpu += record["cpu_s"]
                wall += record["wall_s"]
                lines.append(f"block runs at {corner}, {temp:g} C: {path.relative_to(folder)}, "
                             f"{record['cpu_s']} CPU s, {record['wall_s']} s" + (", recorded earlier" if reused else ""))
            model_start = time.monotonic()
            cases = corner_cases(corner, ends, parameters, folder, args.jobs)
            for case in cases:
                lines += case_lines(case)
            lines += table_lines(cases)
            model_cpu = sum(case.cpu_s for case in cases)
            lines += [f"block_runs_cpu_s = {cpu:.1f}", f"block_runs_wall_s = {wall:.1f}",
                      f"model_cpu_s = {model_cpu:.1f}", f"model_wall_s = {time.monotonic() - model_start:.1f}"]
            failed += sum(1 for case in cases if case.problem)
        except (drift.DriftError, OSError, ValueError) as error:
            lines.append(f"drift at {corner} failed: {str(error).replace('=', ' is ')}")
            failed += 1
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "drift.txt").write_text("\n".join(lines) + "\n")
        print("\n".join(lines), flush=True)
    print(f"drift: {len(corners)} corners in {time.monotonic() - start:.0f} s, "
          f"{failed} cases or corners below {MARGIN_MIN_UI} UI or failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
