#!/usr/bin/env python3
import argparse
import csv
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from pulselane import blockruns  # noqa: E402

MODEL = ROOT / "build" / "model" / "pulselane_model"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# the specification's margin and training-time rows
MARGIN_MIN_UI = 0.3
TRAINING_MAX_CLOCKS = 50000


class ReviewError(RuntimeError):
    pass


# receiver samples

def receiver_thresholds(text, source):
    """set_mv and reset_mv of one receiver bench log."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in ("set_mv", "reset_mv"):
            continue
        name, value = match.groups()
        if name in found:
            raise ReviewError(f"{source}: {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise ReviewError(f"{source}: {name} '{value}' is not a number") from None
        if not (math.isfinite(found[name]) and found[name] > 0):
            raise ReviewError(f"{source}: {name} {value} is not a threshold")
    missing = [name for name in ("set_mv", "reset_mv") if name not in found]
    if missing:
        raise ReviewError(f"{source}: no {' or '.join(missing)}")
    return found["set_mv"], found["reset_mv"]


def read_samples(folder, corner, count):
    """Thresholds of samples 1 to count, from the run.log of each CORNER_sample_N folder."""
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    samples = {}
    for path in Path(folder).glob(f"{corner}_sample_*"):
        match = pattern.match(path.name)
        if not match:
            continue
        log = path / "run.log"
        if not log.is_file():
            raise ReviewError(f"{log} is missing")
        samples[int(match.group(1))] = receiver_thresholds(log.read_text(errors="replace"), log)
    expected = set(range(1, count + 1))
    if set(samples) != expected:
        missing = sorted(expected - set(samples))
        extra = sorted(set(samples) - expected)
        raise ReviewError(f"{folder}: {corner} samples missing {missing}, unexpected {extra}")
    return samples


def widest_split(samples, sign=0):
    """The sample whose set and reset thresholds lie furthest apart, the lowest number on a tie.

    A sign of +1 or -1 looks only at samples whose set threshold lies above or below their reset.
    """
    chosen = [index for index in sorted(samples) if sign * (samples[index][0] - samples[index][1]) >= 0]
    if sign:
        chosen = [index for index in chosen if samples[index][0] != samples[index][1]]
    if not chosen:
        raise ReviewError("no receiver sample to choose from")
    return max(chosen, key=lambda index: abs(samples[index][0] - samples[index][1]))


def parameter_values(path, names):
    """Single values of the named fields of a parameter file."""
    fields = blockruns.read_parameter_text(Path(path).read_text())
    missing = [name for name in names if name not in fields]
    if missing:
        raise ReviewError(f"{path}: no {', '.join(missing)}")
    several = [name for name in names if len(fields[name]) != 1]
    if several:
        raise ReviewError(f"{path}: {', '.join(several)} not a single value")
    return {name: fields[name][0] for name in names}


# model runs

@dataclass
class Run:
    label: str
    options: list
    code: int = None
    estimated: bool = None
    margin_ui: float = None
    eye_ui: float = None
    training_clocks: int = None
    model_bits: int = None
    problem: str = ""


def judge(run, output, returncode):
    """Fill run from the model's output and name the first way it fails, if any."""
    figures = {}
    status = None
    for line in output.splitlines():
        if line.startswith("training status "):
            status = line
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                run.problem = f"model output '{line}' is not a figure"
                return run

    run.margin_ui = figures.get("margin_ui")
    run.eye_ui = figures.get("eye_ui")
    if "delay_code" in figures:
        run.code = int(figures["delay_code"])
    if "training_clocks" in figures:
        run.training_clocks = int(figures["training_clocks"])
    if "model_bits" in figures:
        run.model_bits = int(figures["model_bits"])
    if status is not None:
        run.estimated = "estimated centre" in status

    if returncode != 0:
        failures = [line for line in output.splitlines() if "failed:" in line]
        run.problem = failures[-1] if failures else f"the model exited {returncode}"
    elif status is None:
        run.problem = "the model printed no training status"
    elif "no common passing code" in output:
        run.problem = "no common passing code"
    elif None in (run.margin_ui, run.eye_ui, run.code, run.training_clocks, run.model_bits):
        run.problem = "a figure is missing from the model's output"
    elif run.margin_ui < MARGIN_MIN_UI:
        run.problem = f"margin {run.margin_ui:.4f} UI is below {MARGIN_MIN_UI} UI"
    elif run.training_clocks > TRAINING_MAX_CLOCKS:
        run.problem = f"training took {run.training_clocks} clocks, over {TRAINING_MAX_CLOCKS}"
    return run


def train(run, parameters, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not MODEL.exists():
        run.problem = f"{MODEL} is missing, build it with 'make model'"
        return run
    command = [str(MODEL), "train", "--parameters", str(parameters), "--out", str(folder), *run.options]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "train.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    return judge(run, result.stdout + result.stderr, result.returncode)


def train_all(runs, parameters, out, jobs):
    folders = [Path(out) / re.sub(r"\W+", "_", run.label).strip("_") for run in runs]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda pair: train(pair[0], parameters, pair[1]), zip(runs, folders)))


def text(value, form="{}"):
    if value is None:
        return "-"
    if isinstance(value, bool):
        return "yes" if value else "no"
    return form.format(value)


def report(runs, out, parameters, header):
    rows = [[run.label, text(run.code), text(run.estimated),
             text(run.margin_ui, "{:.4f}"), text(run.eye_ui, "{:.4f}"), text(run.training_clocks),
             text(run.model_bits), run.problem or "pass"] for run in runs]
    names = ["run", "code", "estimated", "margin_ui", "eye_ui", "training_clocks", "model_bits", "result"]
    with open(Path(out) / "review.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(names)
        writer.writerows(rows)
    widths = [max(len(row[column]) for row in [names] + rows) for column in range(len(names))]
    lines = header + [f"parameter file {parameters}", ""]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in [names] + rows]
    (Path(out) / "review.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    failed = [run for run in runs if run.problem]
    for run in failed:
        print(f"review run {run.label} failed: {run.problem}", file=sys.stderr)
    return 1 if failed else 0


# the two reviews

def clock_receiver(args):
    samples = read_samples(args.samples, args.corner, args.count)
    nominal = parameter_values(args.parameters, ["rx_set_mv", "rx_reset_mv"])
    mean_set = sum(value[0] for value in samples.values()) / len(samples)
    mean_reset = sum(value[1] for value in samples.values()) / len(samples)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with open(out / "samples.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["sample", "set_mv", "reset_mv", "split_mv"])
        for index in sorted(samples):
            writer.writerow([index, *samples[index], f"{samples[index][0] - samples[index][1]:.1f}"])

    # The sign of the split decides which clock phase shortens, so the widest split of the other
    # sign is run too. The offsets runs move the parameter file's thresholds by the sample's
    # distance from the sample means, because the bench's 150 ps pulse reads higher thresholds
    # than the channel's pulse shape.
    worst = widest_split(samples)
    other = widest_split(samples, 1 if samples[worst][0] < samples[worst][1] else -1)
    header = [f"receiver samples from {args.samples}, {len(samples)} at {args.corner}",
              f"sample means: set {mean_set:.2f} mV, reset {mean_reset:.2f} mV",
              f"parameter file thresholds: set {nominal['rx_set_mv']:g} mV, reset {nominal['rx_reset_mv']:g} mV"]
    runs = [Run("parameter file", [])]
    for index, name in ((worst, "widest split"), (other, "widest split of the other sign")):
        set_mv, reset_mv = samples[index]
        offset_set = nominal["rx_set_mv"] + set_mv - mean_set
        offset_reset = nominal["rx_reset_mv"] + reset_mv - mean_reset
        header.append(f"{name}: sample {index}, set {set_mv:g} mV, reset {reset_mv:g} mV, "
                      f"offsets run set {offset_set:.2f} mV, reset {offset_reset:.2f} mV")
        runs.append(Run(f"sample {index} as printed",
                        ["--clock-set-mv", f"{set_mv:g}", "--clock-reset-mv", f"{reset_mv:g}"]))
        runs.append(Run(f"sample {index} offsets",
                        ["--clock-set-mv", f"{offset_set:.2f}", "--clock-reset-mv", f"{offset_reset:.2f}"]))
    runs = train_all(runs, args.parameters, out, args.jobs)
    return report(runs, out, args.parameters, header)


def skew(args):
    ui = parameter_values(args.parameters, ["ui_ps"])["ui_ps"]
    step = ui / args.steps
    runs = [Run(f"skew {index * step:g} ps", ["--clock-skew-ps", f"{index * step:g}"]) for index in range(args.steps)]
    runs = train_all(runs, args.parameters, args.out, args.jobs)
    header = [f"forwarded clock moved against every data bit in {args.steps} steps of {step:g} ps"]
    return report(runs, args.out, args.parameters, header)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    receiver = commands.add_parser("clock-receiver", help="the sample with the widest set-reset split on the clock")
    receiver.add_argument("--samples", required=True, help="folder of the receiver bench's sample runs")
    receiver.add_argument("--corner", default="slow")
    receiver.add_argument("--count", type=int, default=30)
    sweep = commands.add_parser("skew", help="the forwarded clock moved against the data over one UI")
    sweep.add_argument("--steps", type=int, default=10)
    for command in (receiver, sweep):
        command.add_argument("--parameters", required=True)
        command.add_argument("--out", required=True)
        command.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    if args.jobs < 1 or getattr(args, "steps", 1) < 1 or getattr(args, "count", 1) < 1:
        parser.error("--jobs, --steps and --count must be at least 1")
    try:
        return clock_receiver(args) if args.command == "clock-receiver" else skew(args)
    except (ReviewError, OSError, ValueError) as error:
        print(f"review runs failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
