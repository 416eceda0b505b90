#!/usr/bin/env python3

import argparse
import json
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from pulselane import crossed  # noqa: E402

# every bench here runs one ngspice process at a time, and the machine may be shared
JOBS = 2


def run_one(configuration, bench, corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", str(configuration), bench, "--corner", corner,
               "--out", str(folder / crossed.SIGNOFF_FOLDER), "-j", "1"]
    start = time.monotonic()
    with open(folder / "sim.log", "w") as log:
        try:
            process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            log.write(f"{error}\n")
            code, cpu = 127, 0.0
        else:
            # wait4 gives this run's own CPU time, apart from the run beside it
            _, status, usage = os.wait4(process.pid, 0)
            code = process.returncode = os.waitstatus_to_exitcode(status)
            cpu = usage.ru_utime + usage.ru_stime
    record = {"exit": code, "cpu_s": round(cpu, 1), "wall_s": round(time.monotonic() - start, 1)}
    (folder / crossed.STATUS).write_text(json.dumps(record) + "\n")
    print(f"{bench} at {corner}: exit {record['exit']}, {record['cpu_s']} CPU s, {record['wall_s']} s",
          flush=True)
    return record


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "runs" / "crossed"))
    parser.add_argument("--configuration", default=str(crossed.CONFIGURATION))
    parser.add_argument("--jobs", type=int, default=JOBS, choices=range(1, (os.cpu_count() or 1) + 1),
                        metavar="JOBS")
    parser.add_argument("--table-only", action="store_true", help="table the runs already in --out")
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    configuration = Path(args.configuration).resolve()

    corners, benches = crossed.read_configuration(configuration)
    if not args.table_only:
        if out.exists():
            shutil.rmtree(out)
        start = time.monotonic()
        with ThreadPoolExecutor(args.jobs) as pool:
            records = list(pool.map(lambda pair: run_one(configuration, *pair, out / pair[0] / pair[1]),
                                    [(bench, corner) for bench in benches for corner in corners]))
        cpu = sum(record["cpu_s"] for record in records)
        print(f"{len(records)} runs, {cpu:.0f} CPU s, {time.monotonic() - start:.0f} s")

    corners, rows = crossed.collect(out, configuration)
    text = crossed.render(corners, rows)
    out.mkdir(parents=True, exist_ok=True)
    (out / "table.rst").write_text(text)
    print(text, end="")
    failed = [row for row in rows if row.failed]
    if failed:
        print(f"{len(failed)} of {len(rows)} figures fail at some crossing")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
