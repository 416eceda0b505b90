import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

STAGES = ("build", "test", "signoff-lane", "signoff-rx")


class StageError(Exception):
    pass


def run(name, command, folder):
    """Run one stage, record its wall time and the CPU time of its whole process tree."""
    if not command:
        raise StageError(f"stage {name} has no command")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        process = subprocess.Popen(command)
    except OSError as error:
        raise StageError(f"stage {name} did not start: {error}") from error

    # wait4 returns the child's usage with that of every descendant it waited for
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - start
    cpu = usage.ru_utime + usage.ru_stime
    (folder / f"{name}.txt").write_text(f"{name} {wall:.1f} {cpu:.1f} {process.returncode}\n")
    return process.returncode


def read(folder):
    """Records of the stages found in folder, by name: (wall s, CPU s, exit status)."""
    records = {}
    for path in sorted(Path(folder).glob("*.txt")):
        fields = path.read_text().split()
        try:
            name, wall, cpu, code = fields
            records[name] = (float(wall), float(cpu), int(code))
        except ValueError as error:
            raise StageError(f"{path}: not a stage record: {' '.join(fields)!r}") from error
        if name != path.stem:
            raise StageError(f"{path}: record names stage {name}")
    return records


def table(records, stages=STAGES):
    lines = [f"{'stage':<14} {'wall s':>8} {'CPU s':>9} {'CPU/wall':>8}  exit"]
    for name in stages:
        if name not in records:
            lines.append(f"{name:<14} {'not run':>8}")
            continue
        wall, cpu, code = records[name]
        ratio = cpu / wall if wall > 0 else 0.0
        lines.append(f"{name:<14} {wall:8.1f} {cpu:9.1f} {ratio:8.2f}  {code}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="stagetime")
    parser.add_argument("--out", required=True, help="folder of the stage records")
    parser.add_argument("--name", help="stage to run")
    parser.add_argument("--table", action="store_true", help="print the table of the recorded stages")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args(argv)
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    try:
        if args.table:
            print(table(read(args.out)))
            return 0
        if not args.name:
            parser.error("--name or --table is needed")
        return run(args.name, command, args.out)
    except StageError as error:
        print(f"stagetime: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
