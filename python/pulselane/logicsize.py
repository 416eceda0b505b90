import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

from pulselane import logicbench

ROOT = Path(__file__).resolve().parents[2]
KIT_CLOCK_ROOT = ROOT / "flow" / "clock_root.v"
TOPS = ("rx_top", "tx_top")
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CPU_SECONDS = 900

CELL_START = re.compile(r"^\s*cell\s*\(\s*\"?([\w$]+)\"?\s*\)", re.M)
STORAGE_GROUP = re.compile(r"^\s*(ff|latch|ff_bank|latch_bank)\s*\(", re.M)


class SizeError(RuntimeError):
    """A synthesis that did not run, or a report that is not understood."""


def default_liberty():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise SizeError("PDK_ROOT is not set, so the kit's Liberty file is unknown")
    return Path(kit) / LIBERTY


def storage_cells(liberty_text):
    """Names of the Liberty cells that hold state: those with an ff or latch group."""
    starts = [(match.start(), match.group(1)) for match in CELL_START.finditer(liberty_text)]
    if not starts:
        raise SizeError("no cell groups in the Liberty file")
    names = set()
    for index, (start, name) in enumerate(starts):
        end = starts[index + 1][0] if index + 1 < len(starts) else len(liberty_text)
        if STORAGE_GROUP.search(liberty_text, start, end):
            names.add(name)
    if not names:
        raise SizeError("no flip-flop or latch cells in the Liberty file")
    return names


def sources(rtl):
    """The tops' sources as the flow reads them: the kit buffer in place of the clock root."""
    files = [f for f in logicbench.rtl_sources(rtl) if f.name != "clock_root.sv"]
    return files + [KIT_CLOCK_ROOT]


def script(top, rtl, liberty, report):
    files = " ".join(str(f) for f in sources(rtl))
    return "\n".join([
        f"read_liberty -overwrite -setattr liberty_cell -lib {liberty}",
        f"read_slang -D SYNTHESIS --keep-hierarchy --compat=vcs --ignore-assertions --top {top} -I {rtl} {files}",
        "setattr -unset init",
        f"hierarchy -check -top {top}",
        f"synth -top {top}",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "opt_clean",
        f"tee -q -o {report} stat -json",
        "",
    ])


def synthesise(top, rtl, liberty, folder):
    """Runs Yosys on one top with its hierarchy kept; returns the parsed stat report."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / f"{top}_stat.json"
    if report.exists():
        report.unlink()
    commands = folder / f"{top}.ys"
    commands.write_text(script(top, Path(rtl).resolve(), liberty, report))
    try:
        ran = logicbench.run_limited(["yosys", "-m", "slang", "-q", "-l", str(folder / f"{top}.log"),
                                      "-s", str(commands)], CPU_SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SizeError(f"{top}: yosys did not run: {error}") from error
    if ran.returncode != 0:
        raise SizeError(f"{top}: yosys failed: {(ran.stdout + ran.stderr).strip()[-500:]}")
    if not report.exists():
        raise SizeError(f"{top}: yosys wrote no statistics")
    return json.loads(report.read_text())


def module_rows(stat, storage):
    """Cells and flops by source module, summed over the instances that slang gave names of their own.

    Returns rows of (module, instances, cells, flops) and the design's totals (cells, flops).
    """
    try:
        modules = stat["modules"]
        design_cells = stat["design"]["num_cells"]
    except (KeyError, TypeError) as error:
        raise SizeError(f"statistics without {error}") from error
    submodules = {name.lstrip("\\") for name in modules}
    rows = {}
    for name, numbers in modules.items():
        try:
            by_type = numbers["num_cells_by_type"]
        except KeyError as error:
            raise SizeError(f"{name}: statistics without cells by type") from error
        module = name.lstrip("\\").split("$", 1)[0]
        own = {kind: count for kind, count in by_type.items() if kind.lstrip("\\") not in submodules}
        unmapped = [kind for kind in own if kind.startswith("$")]
        if unmapped:
            raise SizeError(f"{name}: cells left unmapped: {', '.join(sorted(unmapped))}")
        cells = sum(own.values())
        flops = sum(count for kind, count in own.items() if kind in storage)
        instances, total_cells, total_flops = rows.get(module, (0, 0, 0))
        rows[module] = (instances + 1, total_cells + cells, total_flops + flops)
    table = sorted(((module, *numbers) for module, numbers in rows.items()), key=lambda row: -row[2])
    cells = sum(row[2] for row in table)
    flops = sum(row[3] for row in table)
    if cells != design_cells:
        raise SizeError(f"module cells add up to {cells}, but the design has {design_cells}")
    return table, (cells, flops)


def format_table(top, label, table, totals):
    lines = [f"{top}, {label}", f"{'module':<20} {'instances':>9} {'cells':>7} {'flops':>7}"]
    for module, instances, cells, flops in table:
        lines.append(f"{module:<20} {instances:>9} {cells:>7} {flops:>7}")
    lines.append(f"{'total':<20} {'':>9} {totals[0]:>7} {totals[1]:>7}")
    return "\n".join(lines)


def sources_of_commit(commit, folder):
    """The rtl/ folder of a commit, written out with git show; returns the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    listed = subprocess.run(["git", "ls-tree", "--name-only", commit, "rtl/"], cwd=ROOT,
                            capture_output=True, text=True)
    if listed.returncode != 0 or not listed.stdout.strip():
        raise SizeError(f"no rtl/ at {commit}: {listed.stderr.strip()}")
    for path in listed.stdout.split():
        shown = subprocess.run(["git", "show", f"{commit}:{path}"], cwd=ROOT, capture_output=True)
        if shown.returncode != 0:
            raise SizeError(f"git show {commit}:{path} failed")
        (folder / Path(path).name).write_bytes(shown.stdout)
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(prog="logicsize")
    parser.add_argument("--out", default=str(ROOT / "build" / "logic_size"))
    parser.add_argument("--rtl", default=str(logicbench.RTL), help="sources to report")
    parser.add_argument("--before", help="a commit whose rtl/ is reported too")
    parser.add_argument("--liberty", help="Liberty file for mapping (the kit's typical one)")
    parser.add_argument("--tops", nargs="+", default=list(TOPS))
    args = parser.parse_args(argv)
    folder = Path(args.out)
    try:
        liberty = Path(args.liberty) if args.liberty else default_liberty()
        storage = storage_cells(liberty.read_text())
        runs = []
        if args.before:
            runs.append((f"sources of {args.before}",
                         sources_of_commit(args.before, folder / f"rtl_{args.before}"), folder / args.before))
        rtl = Path(args.rtl).resolve()
        shown = rtl.relative_to(ROOT) if rtl.is_relative_to(ROOT) else rtl
        runs.append((f"sources in {shown}", rtl, folder / "rtl"))
        for label, rtl, run_folder in runs:
            for top in args.tops:
                table, totals = module_rows(synthesise(top, rtl, liberty, run_folder), storage)
                print(format_table(top, label, table, totals))
                print()
    except (OSError, SizeError, logicbench.BenchError) as error:
        print(f"logic size: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
