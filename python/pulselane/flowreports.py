import re
from pathlib import Path

PLATFORM = "ihp-sg13g2"
VARIANT = "lane"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# stage of each step log, by the number that starts its name
STAGES = {"1": "synth", "2": "floorplan", "3": "place", "4": "cts", "5": "route", "6": "final"}

# the logs that a run to the final report must leave, each with its time line
STEP_LOGS = (
    "1_1_yosys_canonicalize", "1_2_yosys", "1_synth",
    "2_1_floorplan", "2_2_floorplan_macro", "2_3_floorplan_tapcell", "2_4_floorplan_pdn",
    "3_1_place_gp_skip_io", "3_2_place_iop", "3_3_place_gp", "3_4_place_resized", "3_5_place_dp",
    "4_1_cts", "5_1_grt", "5_2_route", "5_3_fillcell", "6_1_fill", "6_report",
)

FLOP_CELL = re.compile(r"^sg13g2_s?df\w*$")
SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
VIOLATIONS_LINE = re.compile(r"Number of violations = (\d+)\.?\s*$")
TIME_LINE = re.compile(r"Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. "
                       r"CPU time: user (\d+(?:\.\d+)?) sys (\d+(?:\.\d+)?) ")
DERATE_LINE = re.compile(r"^\s*set_timing_derate\b(.*)$")


class ReportError(RuntimeError):
    pass


def folders(work, top):
    """Logs, reports and results of one top's run under WORK_HOME = work."""
    tail = Path(PLATFORM) / top / VARIANT
    return {kind: Path(work) / kind / tail for kind in ("logs", "reports", "results")}


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror or error}") from error


def worst_slack(text, name="report"):
    """Worst slack, ns, of an OpenSTA report_checks report; every slack line must parse."""
    slacks = []
    for line in text.splitlines():
        if "slack (" not in line:
            continue
        found = SLACK_LINE.match(line)
        if not found:
            raise ReportError(f"{name}: unreadable slack line: {line.strip()}")
        value = float(found.group(1))
        if (found.group(2) == "VIOLATED") != (value < 0):
            raise ReportError(f"{name}: slack {value} marked {found.group(2)}")
        slacks.append(value)
    if not slacks:
        raise ReportError(f"{name}: no timed path")
    return min(slacks)


def route_violations(text, name="log"):
    """Violations left by the detailed router: its last count in the step log."""
    counts = []
    for line in text.splitlines():
        if "Number of violations" in line:
            found = VIOLATIONS_LINE.search(line)
            if not found:
                raise ReportError(f"{name}: unreadable violation line: {line.strip()}")
            counts.append(int(found.group(1)))
    if not counts:
        raise ReportError(f"{name}: no violation count")
    return counts[-1]


def synthesis_counts(text, name="synth_stat.txt"):
    """Cells and flops of the top after synthesis, from Yosys' stat report."""
    cells = None
    flops = 0
    cell_types = 0
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[2] == "cells":
            if cells is not None:
                raise ReportError(f"{name}: more than one cell total")
            cells = int(fields[0])
        elif len(fields) == 3 and fields[2].startswith("sg13g2_"):
            if not fields[0].isdigit():
                raise ReportError(f"{name}: unreadable cell line: {line.strip()}")
            cell_types += 1
            if FLOP_CELL.match(fields[2]):
                flops += int(fields[0])
    if cells is None or cell_types == 0:
        raise ReportError(f"{name}: no cell counts")
    return cells, flops


def step_time(text, name="log"):
    """Wall and CPU seconds of one step from the time line that the flow appends to its log."""
    found = [TIME_LINE.search(line) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise ReportError(f"{name}: {len(found)} time lines, expected 1")
    hours, minutes, seconds, user, system = found[0].groups()
    wall = 3600 * int(hours or 0) + 60 * int(minutes) + float(seconds)
    return wall, float(user) + float(system)


def stage_times(log_folder):
    """Wall and CPU seconds of each stage, summed over its step logs."""
    times = {}
    for step in STEP_LOGS:
        wall, cpu = step_time(read(Path(log_folder) / f"{step}.log"), f"{step}.log")
        stage = STAGES[step[0]]
        total_wall, total_cpu = times.get(stage, (0.0, 0.0))
        times[stage] = (total_wall + wall, total_cpu + cpu)
    return times


def derate_pct(text, name="sdc"):
    """Smallest early and late derate of the SDC as the flow wrote it, in percent."""
    early = []
    late = []
    for line in text.splitlines():
        found = DERATE_LINE.match(line)
        if not found:
            continue
        words = found.group(1).split()
        numbers = []
        for word in words:
            try:
                numbers.append(float(word))
            except ValueError:
                continue
        if len(numbers) != 1 or ("-early" in words) == ("-late" in words):
            raise ReportError(f"{name}: unreadable derate line: {line.strip()}")
        if "-early" in words:
            early.append(100.0 * (1.0 - numbers[0]))
        else:
            late.append(100.0 * (numbers[0] - 1.0))
    if not early or not late:
        raise ReportError(f"{name}: no early and late derate")
    return min(early + late)


def top_figures(work, top):
    """Every figure of one top's run, keyed without the top's name."""
    paths = folders(work, top)
    figures = {}
    for corner in CORNERS:
        for check in CHECKS:
            report = paths["reports"] / f"6_final_{check}_{corner}.rpt"
            figures[f"{check}_slack_{corner}_ns"] = worst_slack(read(report), report.name)
    figures["route_violations"] = route_violations(read(paths["logs"] / "5_2_route.log"), "5_2_route.log")
    figures["derate_pct"] = derate_pct(read(paths["results"] / "6_1_fill.sdc"), "6_1_fill.sdc")
    cells, flops = synthesis_counts(read(paths["reports"] / "synth_stat.txt"))
    figures["cells"] = cells
    figures["flops"] = flops
    times = stage_times(paths["logs"])
    for stage, (wall, cpu) in times.items():
        figures[f"{stage}_wall_s"] = wall
        figures[f"{stage}_cpu_s"] = cpu
    figures["wall_s"] = sum(wall for wall, _ in times.values())
    figures["cpu_s"] = sum(cpu for _, cpu in times.values())
    return figures


def combined(per_top):
    """Figures of both tops: the worst slack and derate of the two, violations summed, and each top's own."""
    figures = {}
    for corner in CORNERS:
        for check in CHECKS:
            name = f"{check}_slack_{corner}_ns"
            figures[name] = min(top[name] for top in per_top.values())
    figures["route_violations"] = sum(top["route_violations"] for top in per_top.values())
    figures["derate_pct"] = min(top["derate_pct"] for top in per_top.values())
    for top_name, top in per_top.items():
        for name, value in top.items():
            figures[f"{top_name}_{name}"] = value
    return figures
