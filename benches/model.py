#!/usr/bin/env python3
import argparse
import multiprocessing
import os
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import sampler_aperture  # noqa: E402
from pulselane import blockruns, deckcheck, lane, spice, testbench  # noqa: E402

MODEL = ROOT / "build" / "model" / "pulselane_model"
PARAMETERS = "parameters.txt"

# the even flop alone, both data edges, to 2 ps
APERTURE_CASES = (("even", "rise"), ("even", "fall"))
APERTURE_RESOLUTION_PS = 2.0
APERTURE_RANGE_PS = (-64.0, 64.0)
APERTURE_STOP_PS = 2500.0


# sampler aperture

def aperture_deck(points, corner_name, vdd, header, netlist, wave_file):
    vdd_name = "{vdd}"
    edge = sampler_aperture.EDGE_PS
    period = sampler_aperture.PERIOD_PS
    ohms = sampler_aperture.SOURCE_OHMS
    start = 0.5 * period - 0.5 * edge
    high = 0.5 * period - edge
    lines = [f"* sampler aperture, even flop, {corner_name}, {len(points)} copies",
             f".include {header}", f".include {netlist}", f"vsupply vdd 0 {vdd_name}"]
    probes = []
    for index, point in enumerate(points):
        wave = " ".join(f"{time:.3f}p {value:.4f}"
                        for time, value in sampler_aperture.data_wave(point, vdd))
        lines += [
            f"vdata{index} data_source{index} 0 pwl({wave})",
            f"rdata{index} data_source{index} data{index} {ohms}",
            f"vclock{index} clock_source{index} 0 pulse(0 {vdd_name} {start}p {edge}p {edge}p {high}p {period}p)",
            f"rclock{index} clock_source{index} clock{index} {ohms}",
            f"vclockb{index} clock_b_source{index} 0 pulse({vdd_name} 0 {start}p {edge}p {edge}p {high}p {period}p)",
            f"rclockb{index} clock_b_source{index} clock_b{index} {ohms}",
            f"xdut{index} data{index} clock{index} clock_b{index} even{index} odd{index} vdd 0 sampler",
            f"xloade{index} even{index} 0 cparasitic c={sampler_aperture.LOAD_FF}f",
            f"xloado{index} odd{index} 0 cparasitic c={sampler_aperture.LOAD_FF}f",
        ]
        probes.append(f"v(even{index})")
    # a 10 ps step keeps the decisions of the 2 ps search; 20 ps moves the setup bound
    lines += [".control", f"tran 1p {APERTURE_STOP_PS}p 0 10p", f"wrdata {wave_file} " + " ".join(probes),
              ".endc", ".end", ""]
    return "\n".join(lines)


def aperture_search(corner, header, netlist, folder, costs):
    folder = Path(folder) / "aperture"
    count = [0]

    def evaluate(points):
        if any(point[0][0] != "even" for point in points):
            raise blockruns.BlockRunError("the short aperture deck holds the even flop alone")
        count[0] += 1
        name = f"aperture{count[0]}"
        deck = aperture_deck(points, corner.name, corner.vdd, header, netlist, f"{name}.dat")
        blockruns.timed_run(deck, folder, name, costs)
        columns = spice.read_wrdata(folder / f"{name}.dat")
        if len(columns) != 2 * len(points):
            raise blockruns.BlockRunError(f"{name}.dat: {len(columns)} columns for {len(points)} points")
        results = []
        for index, point in enumerate(points):
            times, values = columns[2 * index], columns[2 * index + 1]
            if abs(times[-1] - APERTURE_STOP_PS * 1e-12) > 5e-12:
                raise blockruns.BlockRunError(f"{name}.dat: waveform ends at {times[-1]:.3e} s")
            results.append(sampler_aperture.point_passes(point, times, values, values, corner.vdd))
        return results

    return sampler_aperture.search_windows(evaluate, APERTURE_RESOLUTION_PS, APERTURE_RANGE_PS, APERTURE_CASES)


# the two chains of runs, each in its own process

def front_chain(corner, header, netlist, folder):
    costs = {}
    edges = blockruns.run_edges(corner, header, netlist, folder, costs)
    receiver = blockruns.receiver_search(corner, header, netlist, edges["responses"], folder, costs)
    duty = blockruns.run_duty(corner, header, netlist, folder, costs)
    windows = aperture_search(corner, header, netlist, folder, costs)
    return {"edges": edges, "receiver": receiver, "duty": duty, "windows": windows, "costs": costs}


def delay_part(header, netlist, folder, first, last):
    table, log, costs = blockruns.run_delay_part(header, netlist, folder, first, last)
    return {"table": table, "log": log, "costs": costs}


def join_delay(parts):
    rise, fall, lag = blockruns.read_delay_table(*blockruns.join_delay_parts(
        [(part["table"], part["log"]) for part in parts]))
    costs = {name: seconds for part in parts for name, seconds in part["costs"].items()}
    return {"rise": rise, "fall": fall, "lag": lag, "costs": costs}


def run_blocks(corner, header, netlist, folder, jobs):
    """The front chain and the delay table's parts, jobs processes at once (1: in this process)."""
    ranges = blockruns.delay_parts()
    if jobs < 2:
        front = front_chain(corner, header, netlist, folder)
        return front, join_delay([delay_part(header, netlist, folder, *codes) for codes in ranges])
    with ProcessPoolExecutor(max_workers=jobs, mp_context=multiprocessing.get_context("fork")) as pool:
        delay = [pool.submit(delay_part, header, netlist, folder, *codes) for codes in ranges]
        front = pool.submit(front_chain, corner, header, netlist, folder)
        return front.result(), join_delay([part.result() for part in delay])


# report

def describe(corner, front, delay, pattern, origin="schematic blocks"):
    edges, receiver, duty, windows = front["edges"], front["receiver"], front["duty"], front["windows"]
    step = blockruns.STEP_PS
    lines = [f"block runs at {corner.name}, {origin} with the kit's corner models"]
    for name, label in (("edge_rise_mv", "rising edge"), ("edge_fall_mv", "falling edge"),
                        ("fext_rise_mv", "neighbour rising edge"), ("fext_fall_mv", "neighbour falling edge")):
        response = edges["responses"][name]
        high, low = int(np.argmax(response)), int(np.argmin(response))
        lines.append(f"{label} response peaks {response[high]:.1f} mV at {high * step} ps and "
                     f"{response[low]:.1f} mV at {low * step} ps, {response[-1]:.2f} mV at "
                     f"{(len(response) - 1) * step} ps")
    for name in ("edge_rise_mv", "edge_fall_mv"):
        response = edges["responses"][name]
        sign = 1 if name == "edge_rise_mv" else -1
        grid = np.arange(len(response)) * step * 1e-12
        try:
            width = 1e12 * blockruns.half_height_width(grid, sign * response)
        except ValueError as error:
            raise blockruns.BlockRunError(f"{name}: {error}") from None
        lines.append(f"{name.split('_')[1]} pulse width at half height {width:.1f} ps")
    lines.append(f"bias step {1e3 * edges['bias_step']:.2f} mV (fitted, one UI after the edge), "
                 f"{1e3 * edges['bias_raw_step']:.2f} mV read one UI after the rising edge, "
                 f"{1e3 * edges['bias_fall_raw_step']:.2f} mV after the falling edge")
    lines.append(f"bias recovery time constant {1e12 * edges['bias_tau']:.0f} ps")
    offsets = ", ".join(f"{1e12 * value:.2f}" for value in duty["tx_edge_offset"])
    lines.append(f"data edges at the mux output against the bit grid {offsets} ps (even rising, even falling, "
                 f"odd rising, odd falling; even rising is the reference)")
    lines.append(f"tx duty error at the pad {1e12 * duty['tx_duty']:.2f} ps (odd against even bits; "
                 f"{1e12 * duty['tx_duty_rising']:.2f} ps on rising, {1e12 * duty['tx_duty_falling']:.2f} ps "
                 f"on falling edges, {duty['edges']} edges)")
    lines.append(f"clock duty error {1e12 * duty['clock_duty']:.2f} ps at the mux output, "
                 f"{1e12 * duty['clock_pad_duty']:.2f} ps at the pad (falling edges late against half a period)")
    lines.append(f"mux delay {1e12 * duty['mux_delay']:.1f} ps from the clock source to the mux output, "
                 f"edges {1e12 * duty['mux_edge']:.1f} ps from 10 to 90 %, driver inputs of the edge run "
                 f"{0.8e12 * testbench.AGGRESSOR_EDGE:.1f} ps through {testbench.AGGRESSOR_SOURCE_OHMS} ohm")
    lines.append(f"receiver set threshold {receiver['set_mv']:.1f} mV, reset threshold {receiver['reset_mv']:.1f} mV "
                 f"(resolution {receiver['resolution_mv'][1]:.2f} and {receiver['resolution_mv'][-1]:.2f} mV)")
    for overdrive, rise, fall in zip(receiver["overdrive_mv"], receiver["delay_rise_ps"], receiver["delay_fall_ps"]):
        lines.append(f"receiver delay at {overdrive:.1f} mV overdrive {rise:.1f} ps rising, {fall:.1f} ps falling")
    for code in (0, 31, 32, 63):
        lines.append(f"delay line code {code} rise {delay['rise'][code]:.1f} ps, fall to clock_b "
                     f"{delay['fall'][code]:.1f} ps")
    lines.append(f"clock_b lags the clock's fall by {delay['lag'][0]:.1f} ps at code 0 and "
                 f"{delay['lag'][1]:.1f} ps at code 63")
    for case in APERTURE_CASES:
        lines.append(f"sampler {case[0]} {case[1]} setup {windows[(case, 'setup')]:.1f} ps, "
                     f"hold {windows[(case, 'hold')]:.1f} ps")
    centre, width, setup, hold = blockruns.aperture(windows)
    lines.append(f"aperture centre {centre:.1f} ps after the clock edge, width {width:.1f} ps")
    victim, left, right, delay_ps = pattern
    lines.append(f"lane pattern {len(victim)} victim bits, {len(left)} and {len(right)} neighbour bits, "
                 f"neighbours {delay_ps:.1f} ps after the victim at the driver inputs")
    return lines


def parameters(front, delay, pattern):
    edges, receiver, duty = front["edges"], front["receiver"], front["duty"]
    centre, width, _, _ = blockruns.aperture(front["windows"])
    victim, left, right, delay_ps = pattern
    values = {
        "ui_ps": blockruns.UI_PS,
        "response_step_ps": blockruns.STEP_PS,
        "bias_step_mv": 1e3 * edges["bias_step"],
        "bias_tau_ps": 1e12 * edges["bias_tau"],
        "tx_edge_offset_ps": [1e12 * value for value in duty["tx_edge_offset"]],
        "clock_duty_error_ps": 1e12 * duty["clock_duty"],
        "rx_set_mv": receiver["set_mv"],
        "rx_reset_mv": receiver["reset_mv"],
        "rx_overdrive_mv": receiver["overdrive_mv"],
        "rx_delay_rise_ps": receiver["delay_rise_ps"],
        "rx_delay_fall_ps": receiver["delay_fall_ps"],
        "delay_rise_ps": delay["rise"],
        "delay_fall_ps": delay["fall"],
        "aperture_centre_ps": centre,
        "aperture_width_ps": width,
        "lane_aggressor_delay_ps": delay_ps,
        "lane_victim_bits": victim,
        "lane_left_bits": left,
        "lane_right_bits": right,
    }
    values.update(edges["responses"])
    return values


# the bench's steps, shared with the lane bench

BENCH_ERRORS = (spice.SimulationError, blockruns.BlockRunError, sampler_aperture.BenchError, ValueError,
                FileNotFoundError)


class ModelError(RuntimeError):
    def __init__(self, message, stdout="", stderr=""):
        super().__init__(message)
        self.stdout = stdout
        self.stderr = stderr


@dataclass
class BenchRun:
    parameters: Path
    values: dict
    pattern: tuple
    costs: dict
    output: Path = None
    figures: dict = field(default_factory=dict)
    stdout: str = ""
    stderr: str = ""


def read_figures(text):
    """The name = value lines of the model's output as numbers; anything else there is a diagnostic."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        name, equals, value = line.partition("=")
        if not equals:
            continue
        name = name.strip()
        try:
            figures[name] = float(value)
        except ValueError:
            raise ModelError(f"model output line {number} '{line}' is not name = number") from None
    return figures


def train(path, folder):
    """pulselane_model train on the parameter file, its figures and its output."""
    if not MODEL.exists():
        raise ModelError(f"{MODEL.relative_to(ROOT)} is missing, build it with 'make model'")
    output = Path(folder) / "model"
    result = subprocess.run([str(MODEL), "train", "--parameters", str(path), "--out", str(output)],
                            capture_output=True, text=True)
    return output, result


# the front chain beside the delay table's four parts
JOBS = 1 + blockruns.DELAY_PARTS

# in sign-off this bench gives way to the lane bench, which makes the same block runs ahead of
# the longest transistor run; the lane bench calls measure_and_train and keeps its own priority
NICE = 10


def measure_and_train(corner, header, netlist, folder, jobs=JOBS, report=print, model=True):
    """Block runs at the corner, the parameter file and, if model, the model's training run.

    Every line for the log goes through report. The model's own output is
    returned, not reported, so that each caller decides how its figures print.
    """
    folder = Path(folder)
    front, delay = run_blocks(corner, header, netlist, folder, jobs)
    pattern = lane.lane_pattern(lane.LANE_BITS)
    origin = deckcheck.provenance(netlist)
    for line in describe(corner, front, delay, pattern, origin):
        report(line)
    path = folder / PARAMETERS
    values = parameters(front, delay, pattern)
    blockruns.write_parameters(path, values, [
        f"block runs at {corner.name}, {origin} with the kit's corner models",
        f"lane pattern of {len(pattern[0])} bits, as the transistor lane sends it",
    ])
    costs = {**front["costs"], **delay["costs"]}
    for name, seconds in costs.items():
        report(f"cpu {name} {seconds:.1f} s")
    report(f"cpu block runs {sum(costs.values()):.1f} s in all")
    report(f"parameter file {path}")
    run = BenchRun(path, values, pattern, costs)
    if not model:
        return run

    run.output, result = train(path, folder)
    run.stdout, run.stderr = result.stdout, result.stderr
    if result.returncode != 0:
        last = (result.stderr.strip().splitlines() or ["no message"])[-1]
        raise ModelError(f"the model exited {result.returncode}: {last}", result.stdout, result.stderr)
    run.figures = read_figures(result.stdout)
    return run


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--params-only", action="store_true", help="stop after writing the parameter file")
    parser.add_argument("--nice", type=int, default=NICE, help="niceness added to this bench and its ngspice runs")
    parser.add_argument("--jobs", type=int, default=JOBS, choices=range(1, JOBS + 1), metavar="JOBS",
                        help=f"ngspice processes at once, 1 to {JOBS}")
    args = parser.parse_args(argv)
    os.nice(args.nice)

    if not args.params_only and not MODEL.exists():
        print(f"model bench failed: {MODEL.relative_to(ROOT)} is missing, build it with 'make model'",
              file=sys.stderr)
        return 1

    os.environ.setdefault("SIGNOFF_CORNER", args.corner)
    try:
        corner = lane.corner_from_environment(args.corner)
    except KeyError as error:
        print(f"model bench failed: {error.args[0]}", file=sys.stderr)
        return 1
    folder = Path(args.out or ROOT / "build" / "runs" / f"model_{corner.name}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = spice.environment_files() or spice.corner_files(folder, corner.name)

    try:
        run = measure_and_train(corner, header, netlist, folder, args.jobs, model=not args.params_only)
    except (ModelError, *BENCH_ERRORS) as error:
        sys.stdout.write(getattr(error, "stdout", ""))
        sys.stderr.write(getattr(error, "stderr", ""))
        # sign-off reads any name = value in the log as a figure
        print(f"model bench failed: {str(error).replace('=', ' is ')}", file=sys.stderr)
        return 1
    sys.stdout.write(run.stdout)
    sys.stderr.write(run.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
