#!/usr/bin/env python3
import argparse
import os
import signal
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from pulselane import flowreports  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TOPS = ("tx_top", "rx_top")

# both tops together, inside sign-off's own limit for the bench; rx_top took 32 minutes on eight
# threads of a machine busy with other work, and in CI its cores are shared with the transistor decks
TIME_LIMIT_S = 55 * 60


def run_flow(folder):
    """flow/run.sh into folder; the whole process group is stopped at the time limit."""
    command = [str(ROOT / "flow" / "run.sh"), str(folder)]
    process = subprocess.Popen(command, cwd=ROOT, start_new_session=True,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    try:
        output, _ = process.communicate(timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGTERM)
        process.communicate()
        raise flowreports.ReportError(f"the flow took longer than {TIME_LIMIT_S} s and was stopped")
    if process.returncode != 0:
        raise flowreports.ReportError(f"flow/run.sh exited with {process.returncode}: "
                                      f"{output.strip()[-400:]}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    default = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow_bench"
    parser.add_argument("--out", default=str(default), help="run folder, one WORK_HOME a top inside it")
    parser.add_argument("--read-only", action="store_true", help="read the reports of an earlier run in --out")
    args = parser.parse_args(argv)
    folder = Path(args.out).resolve()

    print(f"flow bench: tx_top and rx_top through {os.environ.get('FLOW_HOME', 'FLOW_HOME (unset)')}, "
          f"run folder {folder}")
    try:
        if not args.read_only:
            folder.mkdir(parents=True, exist_ok=True)
            run_flow(folder)
        per_top = {top: flowreports.top_figures(folder / top, top) for top in TOPS}
    except flowreports.ReportError as error:
        # sign-off reads any name = value in the output as a figure
        print(f"flow bench failed: {str(error).replace('=', 'is')}", file=sys.stderr)
        return 1

    for name, value in flowreports.combined(per_top).items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        elif name.endswith("_s"):
            print(f"{name} = {value:.1f}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
