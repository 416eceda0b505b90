#!/usr/bin/env python3

import argparse
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from pulselane import drift, runs  # noqa: E402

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
# pl_recentre's PL_ERROR_RECENTRE_FAILURE: the present code fails
RECENTRE_FAILURE = 17

# the client's re-centring rules: after TEMPERATURE_RULE_C of temperature or SUPPLY_RULE_MV of vdd,
# whichever comes first, and the largest drift of each per unit in the runs of either sweep, since
# both can move the clock the same way before the rule calls for a re-centring
TEMPERATURE_RULE_C = 40.0
SUPPLY_RULE_MV = 10.0
TEMPERATURE_DRIFT_PS_PER_C = 0.943
SUPPLY_DRIFT_PS_PER_MV = 3.77


@dataclass(frozen=True)
class Sweep:
    name: str              # run folders NAME_CORNER
    key: str               # the corner entry that signoff sim's --at sets
    unit: str              # unit of a printed change
    scale: float           # printed unit per unit of the corner entry
    points: dict           # corner: the values run
    rule: float            # change after which the client re-centres
    share_ps: float        # drift that the other sweep's rule may add in the same direction
    retrain_allowed: bool  # a trained code that fails asks for a training, not a failed case

    def label(self, value):
        text = f"{value:g}".replace("-", "m").replace(".", "p")
        return f"{text}{'C' if self.key == 'temp' else 'V'}"

    def change(self, trained, run):
        return round(abs(run - trained) * self.scale, 6)


TEMPERATURE = Sweep("drift", "temp", "C", 1.0, {"slow": (HOT_C, COLD_C), "fast": (HOT_C, COLD_C)},
                    TEMPERATURE_RULE_C, SUPPLY_RULE_MV * SUPPLY_DRIFT_PS_PER_MV, False)
# the RX die's supply alone, over the specification's 1.14 to 1.26 V, each corner's own first
SUPPLY = Sweep("supply_drift", "vdd", "mV", 1000.0,
               {"typical": (1.2, 1.14, 1.26), "slow": (1.14, 1.2, 1.26), "fast": (1.26, 1.2, 1.14)},
               SUPPLY_RULE_MV, TEMPERATURE_RULE_C * TEMPERATURE_DRIFT_PS_PER_C, True)
SWEEPS = {"temperature": TEMPERATURE, "supply": SUPPLY}


# block runs

def block_folder(corner_folder, sweep, value):
    return Path(corner_folder) / f"blocks_{sweep.label(value)}"


def parameter_file(folder):
    """The one parameter file that the bench wrote under a signoff sim folder."""
    found = sorted(Path(folder).glob(f"spec/{BENCH}/*/{PARAMETERS}"))
    if len(found) != 1:
        raise drift.DriftError(f"{folder}: {len(found)} parameter files of the block runs, expected one")
    return found[0]


def block_run(corner, sweep, value, corner_folder, reuse):
    """The model bench's block runs at the corner with the sweep's entry alone changed."""
    folder = block_folder(corner_folder, sweep, value)
    where = f"{corner}, {sweep.key} {value:g}"
    status = folder.parent / f"{folder.name}.{STATUS}"
    if reuse and status.exists():
        record = json.loads(status.read_text())
        if record.get("exit") != 0:
            raise drift.DriftError(f"{folder}: the block runs recorded there exited {record.get('exit')}")
        return parameter_file(folder), record, True
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIGURATION, BENCH, "--corner", corner, "--at", f"{sweep.key}={value:g}",
               "-j", "1", "--out", folder]
    code, cpu, wall = runs.timed(command, folder.parent / f"{folder.name}.log", ROOT)
    record = {"exit": code, "cpu_s": round(cpu, 1), "wall_s": round(wall, 1)}
    status.write_text(json.dumps(record) + "\n")
    print(f"block runs at {where}: exit {code}, {record['cpu_s']} CPU s, {record['wall_s']} s", flush=True)
    if code != 0:
        raise drift.DriftError(f"the block runs at {where} exited {code}, see {folder}.log")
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
    code, run.cpu_s, run.wall_s = runs.timed(command, log, ROOT)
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


# one case: trained at one point, run at another

@dataclass
class Case:
    corner: str
    trained: float
    run: float
    name: str
    sweep: Sweep = TEMPERATURE
    code: int = None
    measured: drift.Drift = None
    path: list = field(default_factory=list)
    ui_ps: float = None
    margin_ui: float = None
    margin_left_trained_ui: float = None
    margin_left_ui: float = None
    predicted_ui: float = None
    allowed_ps: float = None
    retrain_change: float = None
    rule_drift_ps: float = None
    rule_margin_left_ui: float = None
    recentring: drift.Recentring = None
    outcome: str = ""
    cpu_s: float = 0.0
    problem: str = ""

    @property
    def change(self):
        return self.sweep.change(self.trained, self.run)

    @property
    def per_unit_ps(self):
        return self.measured.ps / self.change


def case_path(sweep, values, trained, run):
    """The values run from trained to run, both included, in the order of the move."""
    low, high = sorted((trained, run))
    inside = sorted((value for value in values if low <= value <= high), reverse=run < trained)
    return [value for value in inside if value != trained]


def flag(case, problem):
    case.problem = f"{case.problem}; {problem}" if case.problem else problem


def run_case(case, ends, parameters, folder, values=None):
    sweep = case.sweep
    trained, run = ends[case.trained], ends[case.run]
    case.ui_ps = trained.ui_ps
    start = model_run(parameters[case.trained], 0.0, Path(folder) / "trained")
    case.cpu_s += start.cpu_s
    if start.problem:
        case.problem = f"the model trained at {sweep.key} {case.trained:g} without drift failed: {start.problem}"
        return case
    case.code = int(start.figures["delay_code"])
    case.margin_ui = start.figures["margin_ui"]
    case.margin_left_trained_ui = start.figures["margin_left_ui"]
    if case.margin_ui < MARGIN_MIN_UI:
        case.problem = f"the training at {sweep.key} {case.trained:g} keeps {case.margin_ui:.4f} UI, below {MARGIN_MIN_UI} UI"
        return case
    case.measured = drift.drift(trained, run, case.code)
    case.path = [(sweep.change(case.trained, value), drift.drift(trained, ends[value], case.code).ps)
                 for value in case_path(sweep, values or list(ends), case.trained, case.run)]
    aperture = trained.aperture_width_ps
    need = MARGIN_MIN_UI * trained.ui_ps
    case.allowed_ps, case.retrain_change = drift.allowed_change(start.walls, case.path, aperture, need)
    case.predicted_ui = drift.least_margin_left(start.walls, case.measured.ps, aperture)[1] / trained.ui_ps

    # the rule's change of this sweep with the other sweep's share in the same direction
    if sweep.rule <= case.change:
        along = drift.drift_at(case.path, sweep.rule)
        case.rule_drift_ps = along + math.copysign(sweep.share_ps, along)
        case.rule_margin_left_ui = drift.least_margin_left(start.walls, case.rule_drift_ps, aperture)[1] / trained.ui_ps
        if case.rule_margin_left_ui < MARGIN_MIN_UI:
            flag(case, f"{sweep.rule:g} {sweep.unit} with the other rule's {sweep.share_ps:.1f} ps leaves "
                       f"{case.rule_margin_left_ui:.4f} UI, below {MARGIN_MIN_UI} UI")

    if abs(case.measured.ps) > trained.ui_ps / 2:
        # the decisions land in a neighbouring bit, which the model's drift does not take
        case.margin_left_ui = 0.0
        if sweep.retrain_allowed:
            case.outcome = "retrain"
        else:
            flag(case, f"the drift {case.measured.ps:.1f} ps is more than half a UI, which the model does not take")
        return case

    moved = model_run(parameters[case.trained], case.measured.ps, Path(folder) / "drifted", RECENTRE_WINDOW)
    case.cpu_s += moved.cpu_s
    case.recentring = moved.recentring
    if moved.problem and not moved.figures:
        # bit errors at the trained code: no margin is left and re-centring has no passing code to start from
        case.margin_left_ui = 0.0
        if sweep.retrain_allowed:
            case.outcome = "retrain"
        else:
            flag(case, f"with the drift: {moved.problem}")
        return case
    if int(moved.figures["delay_code"]) != case.code:
        raise drift.DriftError(f"{folder}: the run with the drift trained code {moved.figures['delay_code']:g}, "
                               f"not {case.code}")
    case.margin_left_ui = moved.figures["margin_left_ui"]
    if abs(case.margin_left_ui - case.predicted_ui) * trained.ui_ps > 2 * AGREEMENT_PS:
        raise drift.DriftError(f"{folder}: margin left {case.margin_left_ui:.4f} UI with the drift against "
                               f"{case.predicted_ui:.4f} UI from the walls without it")
    # the code trained at one point need not hold the margin at the other; the re-centring must
    if moved.problem:
        if sweep.retrain_allowed and case.recentring is not None and case.recentring.status == RECENTRE_FAILURE:
            case.outcome = "retrain"
        else:
            flag(case, f"re-centring after the drift: {moved.problem}")
    elif case.recentring.margin_left_ui < MARGIN_MIN_UI:
        flag(case, f"margin left {case.recentring.margin_left_ui:.4f} UI after re-centring is below {MARGIN_MIN_UI} UI")
    elif case.recentring.clocks > RECENTRE_CLOCKS_MAX:
        flag(case, f"the re-centring took {case.recentring.clocks} logic clocks, more than {RECENTRE_CLOCKS_MAX}")
    else:
        case.outcome = "trained code" if case.margin_left_ui >= MARGIN_MIN_UI else "re-centred"
    return case


def case_lines(case):
    sweep = case.sweep
    prefix = case.name
    lines = [f"case {prefix}: {case.corner}, trained at {sweep.key} {case.trained:g}, run at {case.run:g}"]
    figures = [("trained", case.trained, "{:g}"), ("run", case.run, "{:g}")]
    if case.code is not None:
        figures.append(("delay_code", case.code, "{}"))
    if case.measured is not None:
        d = case.measured
        lines.append(f"  sampling offset changes, ps: " + ", ".join(
            f"{sampler} sampler against {edge} data {value:+.2f}" for (sampler, edge), value in d.changes.items()))
        lines.append(f"  clock path changes, ps: even {d.clock_changes['even']:+.2f}, odd {d.clock_changes['odd']:+.2f};"
                     f" data path changes, ps: rise {d.data_changes['rise']:+.2f}, fall {d.data_changes['fall']:+.2f}")
        lines.append(f"  worst: the {d.worst[0]} sampler against {d.worst[1]} data")
        lines.append("  drift along the move, ps: " + ", ".join(
            f"{change:g} {sweep.unit} {value:+.2f}" for change, value in case.path))
        figures += [("clock_path_change_ps", d.clock_changes[d.worst[0]], "{:.2f}"),
                    ("data_path_change_ps", d.data_changes[d.worst[1]], "{:.2f}"),
                    ("drift_ps", d.ps, "{:.2f}"), ("drift_ui", d.ps / case.ui_ps, "{:.4f}"),
                    (f"drift_ps_per_{sweep.unit.lower()}", case.per_unit_ps, "{:.3f}"),
                    ("margin_ui", case.margin_ui, "{:.4f}"),
                    ("margin_left_trained_ui", case.margin_left_trained_ui, "{:.4f}"),
                    ("margin_left_predicted_ui", case.predicted_ui, "{:.4f}")]
    elif case.margin_ui is not None:
        figures.append(("margin_ui", case.margin_ui, "{:.4f}"))
    if case.margin_left_ui is not None:
        figures.append(("margin_left_ui", case.margin_left_ui, "{:.4f}"))
    if case.allowed_ps is not None:
        figures.append(("allowed_drift_ps", case.allowed_ps, "{:.2f}"))
        if case.retrain_change is None:
            lines.append(f"  the whole {case.change:g} {sweep.unit} keeps {MARGIN_MIN_UI} UI of margin left")
        else:
            figures.append((f"retrain_after_{sweep.unit.lower()}", case.retrain_change, "{:.1f}"))
            lines.append(f"  {MARGIN_MIN_UI} UI of margin left holds for {case.allowed_ps:.1f} ps of drift, "
                         f"{case.retrain_change:.1f} {sweep.unit} along the drift of the points run")
    if case.rule_drift_ps is not None:
        lines.append(f"  at the rule's {sweep.rule:g} {sweep.unit} with the other rule's {sweep.share_ps:.1f} ps "
                     f"the decisions move {case.rule_drift_ps:+.1f} ps")
        figures += [("rule_drift_ps", case.rule_drift_ps, "{:.2f}"),
                    ("rule_margin_left_ui", case.rule_margin_left_ui, "{:.4f}")]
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
    if case.outcome == "retrain":
        lines.append("  the trained code fails at the new point, so the link must be trained again")
    lines += [f"{prefix}_{name} = {form.format(value)}" for name, value, form in figures]
    lines.append(f"{prefix} result: {case.problem or ('retrain' if case.outcome == 'retrain' else 'holds')}")
    return lines


def table_lines(cases):
    """One row a case: the margin left at the other point before and after re-centring, and its cost."""
    def cell(value, form):
        return "failed" if value is None else form.format(value)

    sweep = cases[0].sweep if cases else TEMPERATURE
    unit = "C" if sweep.key == "temp" else "V"
    lines = [f"| corner | trained at {unit} | run at {unit} | drift ps | margin left before, UI | margin left after "
             f"re-centring, UI | codes | walls | clocks | change keeping {MARGIN_MIN_UI} UI, {sweep.unit} | result |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for case in cases:
        recentring = case.recentring if case.recentring is not None and case.recentring.status == 0 else None
        retrain = case.outcome == "retrain"
        lines.append("| " + " | ".join([
            case.corner, f"{case.trained:g}", f"{case.run:g}",
            cell(case.measured.ps if case.measured else None, "{:+.1f}"),
            cell(case.margin_left_ui, "{:.4f}"),
            "retrain" if retrain else cell(recentring.margin_left_ui if recentring else None, "{:.4f}"),
            "retrain" if retrain else f"{case.code} to {recentring.code}" if recentring else "failed",
            "retrain" if retrain else f"{recentring.left} to {recentring.right}"
            + (" estimated" if recentring.estimated else "") if recentring else "failed",
            "retrain" if retrain else cell(recentring.clocks if recentring else None, "{}"),
            "whole move" if case.allowed_ps is not None and case.retrain_change is None
            else cell(case.retrain_change, "{:.1f}"),
            "failed" if case.problem else case.outcome,
        ]) + " |")
    return lines


def corner_cases(corner, sweep, ends, parameters, folder, jobs):
    values = list(sweep.points[corner])
    cases = [Case(corner, trained, run, f"{sweep.label(trained)}_to_{sweep.label(run)}", sweep)
             for trained in values for run in values if run != trained]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda case: run_case(case, ends, parameters, Path(folder) / case.name, values),
                             cases))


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
        description="clock-path drift against the data eye at a fixed delay code, over temperature or the RX supply")
    parser.add_argument("--sweep", choices=sorted(SWEEPS), default="temperature",
                        help="temperature (-40 C and 105 C) or supply (vdd 1.14, 1.2 and 1.26 V)")
    parser.add_argument("--compare", nargs=2, metavar="PARAMETERS",
                        help="print the drift from one parameter file to another at --code, and run nothing")
    parser.add_argument("--code", type=int, help="delay code of --compare")
    parser.add_argument("--corners", help="corners of benches/drift.toml, commas between; every corner of the sweep "
                                          "by default")
    parser.add_argument("--out", default=str(ROOT / "build" / "runs"), help="folder of the SWEEP_CORNER runs")
    parser.add_argument("--jobs", type=int, default=2, choices=range(1, 5), metavar="JOBS",
                        help="model runs at once, 1 to 4")
    parser.add_argument("--block-jobs", type=int, default=1, choices=range(1, 4), metavar="JOBS",
                        help="block runs of one corner at once, 1 to 3, each three ngspice processes")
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
    sweep = SWEEPS[args.sweep]
    corners = ([name.strip() for name in args.corners.split(",") if name.strip()] if args.corners
               else list(sweep.points))
    if not corners:
        parser.error("no corner")
    unknown = [corner for corner in corners if corner not in sweep.points]
    if unknown:
        parser.error(f"the {args.sweep} sweep has no corner {', '.join(unknown)}")

    failed = 0
    start = time.monotonic()
    for corner in corners:
        folder = Path(args.out).resolve() / f"{sweep.name}_{corner}"
        lines = []
        try:
            values = sweep.points[corner]
            with ThreadPoolExecutor(max_workers=args.block_jobs) as pool:
                runs = list(pool.map(lambda value: block_run(corner, sweep, value, folder, args.reuse_blocks),
                                     values))
            ends, parameters, cpu, wall = {}, {}, 0.0, 0.0
            for value, (path, record, reused) in zip(values, runs):
                parameters[value] = path
                ends[value] = drift.read_end(path.read_text(), path)
                cpu += record["cpu_s"]
                wall += record["wall_s"]
                lines.append(f"block runs at {corner}, {sweep.key} {value:g}: {path.relative_to(folder)}, "
                             f"{record['cpu_s']} CPU s, {record['wall_s']} s" + (", recorded earlier" if reused else ""))
            model_start = time.monotonic()
            cases = corner_cases(corner, sweep, ends, parameters, folder, args.jobs)
            for case in cases:
                lines += case_lines(case)
            lines += table_lines(cases)
            model_cpu = sum(case.cpu_s for case in cases)
            lines += [f"block_runs_cpu_s = {cpu:.1f}", f"block_runs_wall_s = {wall:.1f}",
                      f"model_cpu_s = {model_cpu:.1f}", f"model_wall_s = {time.monotonic() - model_start:.1f}"]
            failed += sum(1 for case in cases if case.problem)
        except (drift.DriftError, OSError, ValueError) as error:
            lines.append(f"{sweep.name} at {corner} failed: {str(error).replace('=', ' is ')}")
            failed += 1
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "drift.txt").write_text("\n".join(lines) + "\n")
        print("\n".join(lines), flush=True)
    print(f"{sweep.name}: {len(corners)} corners in {time.monotonic() - start:.0f} s, "
          f"{failed} cases or corners failed their rule or their runs")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
