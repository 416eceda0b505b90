#!/usr/bin/env python3

import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from pulselane import lane, runs  # noqa: E402
import drift as drift_bench  # noqa: E402

CONFIGURATION = "benches/supply_step.toml"
SIGNED_CONFIGURATION = "signoff/lane.toml"
BENCH = "lane"
SIGNOFF = ("signoff",)
OUT = ROOT / "build" / "runs" / "supply_step"
TABLE = "supply_step.txt"

# the re-centring rule's step of vdd, taken from the corner's own supply into the range
SMALL_STEP = drift_bench.SUPPLY_RULE_MV / 1000

# the lane of sign-off at the moved supply, trained there
RETRAINED_FIGURES = ("delay_code", "errors", "bits", "alignment_bits", "eye_ui")
FIGURES = ("delay_code", "errors_before", "bits_before", "alignment_bits", "errors_after", "bits_after",
           "alignment_after_bits", "errors_after_best", "alignment_change_bits", "before_lead_ps",
           "before_lag_ps", "after_lead_ps", "after_lag_ps", "clock_path_change_ps")
_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


@dataclass
class Case:
    corner: str
    supply: str
    start_volts: float
    volts: float
    retrained: bool = False
    figures: dict = field(default_factory=dict)
    exit: int = None
    cpu_s: float = 0.0
    wall_s: float = 0.0
    problem: str = ""

    @property
    def name(self):
        return f"{self.corner}_{self.supply}_{self.volts:g}".replace(".", "p") + ("_retrained" if self.retrained else "")

    @property
    def figure_names(self):
        return RETRAINED_FIGURES if self.retrained else FIGURES

    @property
    def move(self):
        return f"{self.supply}={self.volts:g}"


def corner_supply(corner, supply):
    """The locked corner's value of vdd or vdd_tx."""
    found = lane.corner_from_table(corner)
    return found.vdd if supply == "vdd" else found.vdd_tx


def all_cases():
    steps = [
        ("typical", "vdd", 1.14), ("typical", "vdd", 1.26),
        ("slow", "vdd", 1.26), ("slow", "vdd", corner_supply("slow", "vdd") + SMALL_STEP), ("slow", "vdd_tx", 1.26),
        ("fast", "vdd", 1.14), ("fast", "vdd", corner_supply("fast", "vdd") - SMALL_STEP), ("fast", "vdd_tx", 1.14),
    ]
    cases = [Case(corner, supply, corner_supply(corner, supply), round(volts, 6)) for corner, supply, volts in steps]
    # a training at the far end of the whole move of vdd
    return cases + [Case(corner, "vdd", corner_supply(corner, "vdd"), volts, retrained=True)
                    for corner, volts in (("slow", 1.26), ("fast", 1.14))]


def command(case, folder):
    if case.retrained:
        return [*SIGNOFF, "sim", SIGNED_CONFIGURATION, BENCH, "--corner", case.corner, "--at",
                f"{case.supply}={case.volts:g}", "--out", str(folder)]
    return [*SIGNOFF, "sim", CONFIGURATION, BENCH, "--corner", case.corner, "-D", f"move={case.move}",
            "--out", str(folder)]


def environment():
    """The project's environment first on PATH, as the Makefile sets it, so that the bench's python3
    is the one with the project's packages."""
    variables = dict(os.environ)
    variables["PATH"] = os.pathsep.join([str(ROOT / "build" / "venv" / "bin"), variables.get("PATH", "")])
    variables["PYTHONPATH"] = str(ROOT / "python")
    return variables


def read_figures(text, where):
    """The name = number lines of a bench log; a name printed twice with two values is refused."""
    figures = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            if name in FIGURES or name in RETRAINED_FIGURES:
                raise ValueError(f"{where}: {name} reads '{value}', not a number") from None
            continue
        if not math.isfinite(number):
            raise ValueError(f"{where}: {name} reads {value}")
        if name in figures and figures[name] != number:
            raise ValueError(f"{where}: {name} is printed twice, as {figures[name]:g} and {number:g}")
        figures[name] = number
    return figures


def bench_log(folder):
    """The lane bench's own log under a signoff sim folder."""
    found = sorted(Path(folder).glob(f"spec/{BENCH}/*/command.log"))
    if len(found) != 1:
        raise ValueError(f"{folder}: {len(found)} logs of the {BENCH} bench, expected one")
    return found[0]


def run_case(case, out, reuse=False):
    folder = Path(out) / case.name
    log = Path(out) / f"{case.name}.log"
    status = Path(out) / f"{case.name}.status.json"
    if reuse and status.exists():
        record = json.loads(status.read_text())
        case.exit, case.cpu_s, case.wall_s = record["exit"], record["cpu_s"], record["wall_s"]
    else:
        case.exit, case.cpu_s, case.wall_s = runs.timed(command(case, folder), log, ROOT, environment())
        status.write_text(json.dumps({"exit": case.exit, "cpu_s": round(case.cpu_s, 1),
                                      "wall_s": round(case.wall_s, 1)}) + "\n")
        print(f"{case.name}: exit {case.exit}, {case.cpu_s:.0f} CPU s, {case.wall_s:.0f} s", flush=True)
    problems = [] if case.exit == 0 else [f"signoff sim exited {case.exit}, see {log}"]
    try:
        path = bench_log(folder)
        case.figures = read_figures(path.read_text(errors="replace"), path)
        missing = [name for name in case.figure_names if name not in case.figures]
        if missing:
            problems.append(f"no {', '.join(missing)} in {path}")
    except (ValueError, OSError) as error:
        problems.append(str(error))
    case.problem = "; ".join(problems)
    return case


def table_lines(cases):
    def cell(case, *names, form="{:g}"):
        if any(name not in case.figures for name in names):
            return "failed"
        return " / ".join(form.format(case.figures[name]) for name in names)

    lines = ["| case | corner | supply | from V | to V | code | errors / bits before | errors / bits after "
             "| alignment change, bits | errors at the best alignment after | lead / lag before, ps "
             "| lead / lag after, ps | clock path change, ps | CPU s | wall s |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for case in (case for case in cases if not case.retrained):
        lines.append("| " + " | ".join([
            case.name, case.corner, case.supply, f"{case.start_volts:g}", f"{case.volts:g}",
            cell(case, "delay_code"), cell(case, "errors_before", "bits_before"),
            cell(case, "errors_after", "bits_after"), cell(case, "alignment_change_bits", form="{:+g}"),
            cell(case, "errors_after_best"), cell(case, "before_lead_ps", "before_lag_ps", form="{:.1f}"),
            cell(case, "after_lead_ps", "after_lag_ps", form="{:.1f}"),
            cell(case, "clock_path_change_ps", form="{:+.2f}"), f"{case.cpu_s:.0f}", f"{case.wall_s:.0f}",
        ]) + " |")
    retrained = [case for case in cases if case.retrained]
    if retrained:
        lines += ["", "| case | corner | trained and run at vdd, V | code | errors / bits | eye, UI | CPU s | wall s |",
                  "|---|---|---|---|---|---|---|---|"]
        for case in retrained:
            lines.append("| " + " | ".join([
                case.name, case.corner, f"{case.volts:g}", cell(case, "delay_code"), cell(case, "errors", "bits"),
                cell(case, "eye_ui", form="{:.4f}"), f"{case.cpu_s:.0f}", f"{case.wall_s:.0f}"]) + " |")
    lines += [f"{case.name} failed: {case.problem}" for case in cases if case.problem]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="the transistor lane at its trained code with one supply moved over a ramp, case by case")
    names = [case.name for case in all_cases()]
    parser.add_argument("--cases", help=f"cases to run, commas between, of {', '.join(names)}")
    parser.add_argument("--jobs", type=int, default=4, help="runs at once")
    parser.add_argument("--out", default=str(OUT), help="folder of the case runs and the table")
    parser.add_argument("--reuse", action="store_true",
                        help="table the case runs already recorded in the folder, and run only the others")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    cases = all_cases()
    if args.cases:
        chosen = [name.strip() for name in args.cases.split(",") if name.strip()]
        unknown = [name for name in chosen if name not in names]
        if unknown or not chosen:
            parser.error(f"unknown cases {', '.join(unknown)}; the cases are {', '.join(names)}")
        cases = [case for case in cases if case.name in chosen]

    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        cases = list(pool.map(lambda case: run_case(case, out, args.reuse), cases))
    lines = table_lines(cases)
    (out / TABLE).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    failed = sum(1 for case in cases if case.problem)
    print(f"supply step: {len(cases)} cases, {failed} failed; table in {out / TABLE}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
