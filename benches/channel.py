#!/usr/bin/env python3
import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from pulselane import prbs, sources, spice, testbench  # noqa: E402

UI = 500e-12
EDGE = 40e-12
SOURCE_OHMS = 50
DRIVER_INPUT_OHMS = 100
RECEIVER_LOAD = "20f"
LEFT_SEED = 0x25
RIGHT_SEED = 0x5A
EDGE_TIME = 3e-9
EDGE_STOP = EDGE_TIME + 4e-9
PATTERN_STEP = 1e-12
BLOCKS = ["tx_driver", "rx_termination", "pulse_receiver"]
PLOT = ROOT / "doc" / "img" / "channel_loss.png"

FFT_STEP = 50e6
FFT_TOP = 50e9
FFT_SAMPLE = 0.25e-12
TEST_PULSE = [(0.0, 0.0), (1.0e-9, 0.0), (1.02e-9, 1.0), (1.08e-9, 1.0), (1.10e-9, 0.0)]


# waveform checks

def as_waveform(times, values):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise ValueError("times and values must be equal one-dimensional arrays")
    if times.size < 3:
        raise ValueError("a waveform needs at least three samples")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise ValueError("times are not strictly increasing")
    return times, values


def read_columns(path, count):
    """Data columns of a wrdata file holding count vectors (x, y pairs), x taken once."""
    columns = spice.read_wrdata(path)
    if len(columns) != 2 * count:
        raise ValueError(f"{path}: {len(columns)} columns, expected {2 * count}")
    for index in range(2, len(columns), 2):
        if columns[index] != columns[0]:
            raise ValueError(f"{path}: column {index} has its own x axis")
    return [np.asarray(columns[0])] + [np.asarray(columns[index]) for index in range(1, len(columns), 2)]


# measurements

def loss_at(frequencies, gains_db, frequency):
    """Insertion loss in dB (positive) at frequency, interpolated."""
    frequencies, gains_db = as_waveform(frequencies, gains_db)
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise ValueError(f"{frequency:g} Hz lies outside the sweep")
    return -float(np.interp(frequency, frequencies, gains_db))


def peak(times, values, start=None, stop=None, polarity=1):
    """(time, value) of the largest value of polarity * values within [start, stop]."""
    times, values = as_waveform(times, values)
    if polarity not in (1, -1):
        raise ValueError("polarity must be 1 or -1")
    mask = np.ones(times.size, dtype=bool)
    if start is not None:
        mask &= times >= start
    if stop is not None:
        mask &= times <= stop
    if not mask.any():
        raise ValueError("no samples in the window")
    index = np.flatnonzero(mask)[np.argmax(polarity * values[mask])]
    return float(times[index]), float(values[index])


def value_at(times, values, moment):
    times, values = as_waveform(times, values)
    if not times[0] <= moment <= times[-1]:
        raise ValueError(f"{moment:g} s lies outside the waveform")
    return float(np.interp(moment, times, values))


def half_height_width(times, values, baseline=0.0):
    """Full width at half height of the positive pulse around the largest value."""
    times, values = as_waveform(times, values)
    top = int(np.argmax(values))
    half = baseline + 0.5 * (values[top] - baseline)
    if values[top] <= baseline:
        raise ValueError("no positive pulse")

    below = np.flatnonzero(values[:top] < half)
    if below.size == 0:
        raise ValueError("pulse starts above half height")
    left = below[-1]
    rising = times[left] + (half - values[left]) * (times[left + 1] - times[left]) / (values[left + 1] - values[left])

    below = np.flatnonzero(values[top:] < half)
    if below.size == 0:
        raise ValueError("pulse ends above half height")
    right = top + below[0]
    falling = times[right - 1] + (half - values[right - 1]) * (times[right] - times[right - 1]) / (values[right] - values[right - 1])
    return float(falling - rising)


def tail(times, values, delay=UI):
    """Value one delay after the largest value."""
    moment, _ = peak(times, values)
    return value_at(times, values, moment + delay)


def wrong_polarity(times, values, split, edge=1, start=None, stop=None):
    """Largest pulse against the line state: edge-polarity before split, opposite after it.

    A rising victim edge (edge=1) leaves the receiver high after split and low
    before it, so a positive excursion before split and a negative one after it
    are both wrong. Returned as a positive size, zero if there is none.
    """
    times, values = as_waveform(times, values)
    if edge not in (1, -1):
        raise ValueError("edge must be 1 or -1")
    lower = times[0] if start is None else start
    upper = times[-1] if stop is None else stop
    if not lower < split < upper:
        raise ValueError("split must lie inside the window")
    before = (times >= lower) & (times < split)
    after = (times >= split) & (times <= upper)
    worst = 0.0
    if before.any():
        worst = max(worst, float(np.max(edge * values[before])))
    if after.any():
        worst = max(worst, float(np.max(-edge * values[after])))
    return worst


def pwl_samples(points, period, step):
    """A piecewise-linear source sampled on a uniform grid over one period."""
    points = np.asarray(points, dtype=float)
    grid = np.arange(int(round(period / step))) * step
    return grid, np.interp(grid, points[:, 0], points[:, 1])


def reconstruct(points, frequencies, transfer, period, step):
    """Time response to a PWL source from a transfer function sampled at k / period.

    frequencies must start at zero and run at a spacing of exactly 1 / period.
    Bins above the last frequency are taken as zero.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if frequencies.size != transfer.size or frequencies.size < 2:
        raise ValueError("frequencies and transfer must match and hold two points or more")
    if abs(frequencies[0]) > 1e-6 * frequencies[1]:
        raise ValueError("the sweep must start at zero")
    if not np.allclose(np.diff(frequencies), 1.0 / period, rtol=1e-6):
        raise ValueError("the sweep spacing must be 1 / period")

    grid, source = pwl_samples(points, period, step)
    spectrum = np.fft.rfft(source)
    count = min(spectrum.size, frequencies.size)
    response = np.zeros_like(spectrum)
    response[:count] = spectrum[:count] * transfer[:count]
    return grid, np.fft.irfft(response, n=grid.size)


def reconstruction_error_pct(times, values, reference_times, reference):
    """Largest difference of values from reference as a share of the reference peak."""
    times, values = as_waveform(times, values)
    reference_times, reference = as_waveform(reference_times, reference)
    inside = (times >= reference_times[0]) & (times <= reference_times[-1])
    if not inside.any():
        raise ValueError("the waveforms do not overlap")
    difference = values[inside] - np.interp(times[inside], reference_times, reference)
    scale = np.max(np.abs(reference))
    if scale == 0:
        raise ValueError("reference is zero")
    return float(100 * np.max(np.abs(difference)) / scale)


def pulse_start(times, values, moment, fraction=0.1):
    """Last time before moment where values stood below fraction of their value at moment."""
    times, values = as_waveform(times, values)
    index = int(np.searchsorted(times, moment))
    if index >= times.size or times[index] != moment:
        raise ValueError("moment must be a sample time")
    level = fraction * values[index]
    below = np.flatnonzero(values[:index] < level)
    if below.size == 0:
        raise ValueError("the pulse starts before the waveform")
    return float(times[below[-1]])


def edge_times(times, values, polarity=None):
    """Mid-level crossings of a source waveform as (time, +1 or -1)."""
    times, values = as_waveform(times, values)
    level = 0.5 * (values.min() + values.max())
    side = values > level
    found = []
    for index in np.flatnonzero(side[1:] != side[:-1]):
        direction = 1 if side[index + 1] else -1
        if polarity is not None and direction != polarity:
            continue
        fraction = (level - values[index]) / (values[index + 1] - values[index])
        found.append((float(times[index] + fraction * (times[index + 1] - times[index])), direction))
    return found


def crosstalk(times, values, quiet_times, quiet, start=None, stop=None):
    """values less the quiet run's, interpolated onto times, within [start, stop]."""
    times, values = as_waveform(times, values)
    quiet_times, quiet = as_waveform(quiet_times, quiet)
    lower = times[0] if start is None else start
    upper = times[-1] if stop is None else stop
    if not max(times[0], quiet_times[0]) <= lower < upper <= min(times[-1], quiet_times[-1]):
        raise ValueError("the window must lie inside both runs")
    inside = (times >= lower) & (times <= upper)
    return times[inside], values[inside] - np.interp(times[inside], quiet_times, quiet)


def crosstalk_noise(times, values, quiet_times, quiet, start=None, stop=None, edge=1):
    """Wrong-polarity noise of a run less the same victim pattern with quiet neighbours.

    The victim's own pulse cancels in the difference, and its peak in the quiet
    run splits the window into the parts where the receiver is low and high.
    """
    common, difference = crosstalk(times, values, quiet_times, quiet, start, stop)
    split, _ = peak(quiet_times, quiet, common[0], common[-1], edge)
    return wrong_polarity(common, difference, split, edge)


# peak distortion

def samples_per_ui(step, ui=UI):
    if not step > 0:
        raise ValueError("the step must be positive")
    count = round(ui / step)
    if count < 1 or abs(ui / step - count) > 1e-6 * count:
        raise ValueError(f"a step of {step:g} s does not divide the unit interval")
    return count


def edge_response(times, values, moment, step, stop):
    """values on a uniform grid from one UI before moment to stop, less their mean over that UI."""
    times, values = as_waveform(times, values)
    begin = moment - UI
    if not (times[0] <= begin and stop <= times[-1] and moment < stop):
        raise ValueError("the waveform does not span the edge response")
    grid = begin + np.arange(int(np.floor((stop - begin) / step + 1e-6)) + 1) * step
    response = np.interp(grid, times, values)
    return grid, response - np.mean(response[grid < moment])


def as_response(values, least):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise ValueError(f"a response needs at least {least} samples")
    if not np.all(np.isfinite(values)):
        raise ValueError("response holds a value that is not finite")
    return values


def bit_response(edge, step, ui=UI):
    """e(t) - e(t - ui) of an edge response that is zero before its grid begins."""
    shift = samples_per_ui(step, ui)
    edge = as_response(edge, shift + 1)
    pulse = edge.copy()
    pulse[shift:] -= edge[:-shift]
    return pulse


def pattern_sum(pulse, step, ui=UI):
    """Sum over k of max(0, p(t - k ui)) at each sample of one UI.

    With an AC-coupled line the bits that set this sum at t give the worst
    excursion of either sign at t.
    """
    shift = samples_per_ui(step, ui)
    pulse = as_response(pulse, shift)
    padded = np.zeros(-(-pulse.size // shift) * shift)
    padded[:pulse.size] = np.clip(pulse, 0, None)
    return padded.reshape(-1, shift).sum(axis=0)


def worst_phase(sums):
    """Largest total of several pattern sums taken at the same phase of the UI."""
    sums = [as_response(values, 1) for values in sums]
    if not sums:
        raise ValueError("no pattern sum")
    if any(values.size != sums[0].size for values in sums):
        raise ValueError("the pattern sums lie on different grids")
    return float(np.max(np.sum(sums, axis=0)))


def undershoot(edge):
    """Largest dip below the settled level after the peak, as a positive size."""
    edge = as_response(edge, 1)
    return max(0.0, -float(np.min(edge[int(np.argmax(edge)):])))


def settle(edge, step, share=0.01, ui=UI):
    """Refuse an edge response that still moves by more than share of its largest size in its last UI.

    The pattern sum takes the response as zero after its grid ends.
    """
    shift = samples_per_ui(step, ui)
    edge = as_response(edge, shift)
    size = float(np.max(np.abs(edge)))
    if size == 0:
        raise ValueError("the edge response is zero")
    rest = float(np.max(np.abs(edge[-shift:])))
    if rest > share * size:
        raise ValueError(f"the edge response has not settled: {rest:.3g} V in its last UI against {size:.3g} V")


def pattern_noise(victim, aggressors, step, ui=UI):
    """(crosstalk, noise) of the worst bit patterns from edge responses on one uniform grid."""
    responses = [as_response(edge, 1) for edge in [victim, *aggressors]]
    if any(edge.size != responses[0].size for edge in responses):
        raise ValueError("the edge responses lie on different grids")
    worst = worst_phase([pattern_sum(bit_response(edge, step, ui), step, ui) for edge in responses[1:]])
    return worst, worst + undershoot(responses[0])


# decks

def passive_deck(title, analysis, saves, cpad):
    return f"""* {title}
.include {spice.CHANNEL}

vsource source 0 dc 0 ac 1 PWL({' '.join(f'{t:.6g} {v:.6g}' for t, v in TEST_PULSE)})
rsource source tx_victim 50
rnear_left tx_left 0 50
rnear_right tx_right 0 50
rfar_victim rx_victim 0 50
rfar_left rx_left 0 50
rfar_right rx_right 0 50
xtrace tx_left tx_victim tx_right rx_left rx_victim rx_right 0 0 package_trace cpad={cpad}

.control
{analysis}
wrdata {saves}
.endc
.end
"""


def lane_deck(title, header, cells, victim, left, right, stop):
    """The victim's driver, channel, termination and receiver between two driven neighbours.

    victim, left and right are (bits, delay) of each line's source at the driver input.
    """
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {cells}",
        f".include {spice.CHANNEL}",
        "",
        testbench.supplies(neighbours=False),
        testbench.driven_line("data", "tx_victim", *victim, edge=EDGE, ohms=DRIVER_INPUT_OHMS),
        testbench.driven_line("left", "tx_left", *left, edge=EDGE, ohms=DRIVER_INPUT_OHMS),
        testbench.driven_line("right", "tx_right", *right, edge=EDGE, ohms=DRIVER_INPUT_OHMS),
        "xtrace tx_left tx_victim tx_right rx_left rx_victim rx_right vss_tx 0 package_trace",
        "",
        testbench.termination("victim", "rx_victim"),
        "xreceiver rx_victim output vdd 0 pulse_receiver",
        f"xsampler_load output 0 cparasitic c={RECEIVER_LOAD}",
        testbench.termination("left", "rx_left"),
        testbench.termination("right", "rx_right"),
        ".control",
        f"tran 1p {stop:.6g} 0 2p",
        "wrdata waves.txt v(data_source) v(rx_victim) v(victim_bias) v(output) v(tx_victim)",
        ".endc",
        ".end",
        "",
    ])


def corner_inputs(folder, corner):
    given = spice.environment_files()
    if given:
        return given
    return spice.corner_files(folder, corner, BLOCKS)


# runs

def run_loss(folder, plot=False):
    folder = Path(folder) / "loss"
    analysis = "ac lin 2000 5e6 10e9"
    spice.run(passive_deck("victim trace alone, 50 ohm system", analysis,
                           "ac.txt vdb(rx_victim)+6.0206 vdb(rx_left)+6.0206", 0), folder, "loss")
    frequencies, insertion, far_end = read_columns(folder / "ac.txt", 2)
    if plot:
        write_plot(frequencies, insertion, far_end)
    return loss_at(frequencies, insertion, 1e9)


def run_fft(folder):
    folder = Path(folder) / "fft"
    period = 1.0 / FFT_STEP
    points = int(round(FFT_TOP / FFT_STEP)) + 1
    spice.run(passive_deck("victim pulse response, transient", f"tran 0.5p {period / 2:.6g} 0 1p",
                           "tran.txt v(rx_victim)", "200f"), folder, "tran")
    spice.run(passive_deck("victim transfer on the fft grid", f"ac lin {points} 0 {FFT_TOP:.6g}",
                           "ac.txt vr(rx_victim) vi(rx_victim)", "200f"), folder, "ac")
    times, response = read_columns(folder / "tran.txt", 1)
    frequencies, real, imaginary = read_columns(folder / "ac.txt", 2)
    grid, rebuilt = reconstruct(TEST_PULSE, frequencies, real + 1j * imaginary, period, FFT_SAMPLE)
    keep = grid <= times[-1]
    return reconstruction_error_pct(times, response, grid[keep], rebuilt[keep])


def run_edge(folder, corner, line="victim"):
    """Victim pad less bias with one rising edge on line and the other two lines quiet."""
    name = "edge" if line == "victim" else f"edge_{line}"
    folder = Path(folder) / f"{name}_{corner}"
    header, cells = corner_inputs(folder, corner)
    lines = {other: ([0], 0.0) for other in ("victim", "left", "right")}
    if line not in lines:
        raise ValueError(f"no line {line!r}")
    lines[line] = ([0, 1], EDGE_TIME - UI)
    spice.run(lane_deck(f"isolated rising edge on the {line} line, {corner}", header, cells, lines["victim"],
                        lines["left"], lines["right"], EDGE_STOP), folder, "edge")
    times, _, pad, bias, _, _ = read_columns(folder / "waves.txt", 5)
    return times, pad - bias


def edge_figures(times, difference):
    """(peak, width at half height, value one UI after the peak) of the victim's own edge."""
    window = times >= EDGE_TIME
    moment, height = peak(times[window], difference[window])
    width = half_height_width(times[window], difference[window])
    return height, width, value_at(times, difference, moment + UI)


def run_noise(folder, corner):
    """Wrong-polarity crosstalk at the victim's edge with PRBS7 on both neighbours."""
    count = 40
    edge_bit = count // 2
    victim = ([0] * edge_bit + [1] * (count - edge_bit), 0.0)
    quiet = ([0], 0.0)
    stop = count * UI + 2e-9
    runs = (("noise", "prbs", (prbs.prbs7(count, LEFT_SEED), 0.0), (prbs.prbs7(count, RIGHT_SEED), 0.0)),
            ("noise_quiet", "quiet", quiet, quiet))
    waves = []
    for name, kind, left, right in runs:
        run_folder = Path(folder) / f"{name}_{corner}"
        header, cells = corner_inputs(run_folder, corner)
        spice.run(lane_deck(f"victim edge with {kind} neighbours, {corner}", header, cells, victim, left, right,
                            stop), run_folder, "noise")
        times, _, pad, bias, _, _ = read_columns(run_folder / "waves.txt", 5)
        waves += [times, pad - bias]
    return crosstalk_noise(*waves, start=2e-9)


def run_pattern_noise(folder, corner, victim):
    """(crosstalk, noise) in the worst bit patterns, from the victim's and each neighbour's edge."""
    waves = [victim, run_edge(folder, corner, "left"), run_edge(folder, corner, "right")]
    responses = [edge_response(*wave, EDGE_TIME, PATTERN_STEP, EDGE_STOP)[1] for wave in waves]
    for response in responses:
        settle(response, PATTERN_STEP)
    return pattern_noise(responses[0], responses[1:], PATTERN_STEP)


def run_channel_alone(folder, stop=100e-9):
    """CPU seconds of a transient of the three-line channel with PRBS on every line."""
    folder = Path(folder) / "cpu"
    count = int(stop / UI)
    lines = []
    for name, seed in (("left", LEFT_SEED), ("victim", 0x7F), ("right", RIGHT_SEED)):
        lines.append(f"v{name} {name}_source 0 {sources.pwl_text(prbs.prbs7(count, seed), UI, EDGE, 0, 1.2, 0)}")
        lines.append(f"r{name} {name}_source {name}_drive {SOURCE_OHMS}")
        lines.append(f"c{name} {name}_drive tx_{name} 1p")
        lines.append(f"rfar_{name} rx_{name} 0 50")
    deck = "\n".join([
        "* channel alone, prbs on all three lines",
        f".include {spice.CHANNEL}",
        *lines,
        "xtrace tx_left tx_victim tx_right rx_left rx_victim rx_right 0 0 package_trace",
        ".control",
        f"tran 1p {stop:.6g} 0 2p",
        ".endc",
        ".end",
        "",
    ])
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(deck, folder, "cpu")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


# this writes doc/img/channel_loss.png when the bench runs with --plot
def write_plot(frequencies, insertion, far_end):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    gigahertz = frequencies / 1e9
    axes.plot(gigahertz, insertion, label="victim insertion loss")
    axes.plot(gigahertz, far_end, label="far-end crosstalk, one neighbour")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("gain (dB)")
    axes.set_xlim(0, gigahertz[-1])
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower left")
    axes.set_title("20 mm package trace, 50 ohm system, no pads")
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    # under sign-off the header and cells come with the run, and the corner only names it
    given = spice.environment_files()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"),
                        choices=None if given else sorted(spice.corners()))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "runs" / "channel")))
    parser.add_argument("--plot", action="store_true", help=f"write {PLOT.relative_to(ROOT)}")
    parser.add_argument("--cpu", action="store_true", help="time a 100 ns transient of the channel alone")
    args = parser.parse_args(argv)
    folder = Path(args.out)

    blocks = "blocks as sign-off gives them" if given else "schematic blocks"
    print(f"channel bench, corner {args.corner}, {blocks}, channel model channel/package_trace.sp")
    print(f"loss_db_1ghz = {run_loss(folder, args.plot):.3f}")
    print(f"pulse_fft_error_pct = {run_fft(folder):.3f}")

    victim = run_edge(folder, args.corner)
    height, width, after = edge_figures(*victim)
    print(f"pulse_peak_mv = {1e3 * height:.1f}")
    print(f"pulse_width_ps = {1e12 * width:.1f}")
    print(f"tail_mv = {1e3 * after:.1f}")
    print(f"noise_mv = {1e3 * run_noise(folder, args.corner):.1f}")
    crosstalk_worst, noise_worst = run_pattern_noise(folder, args.corner, victim)
    print(f"crosstalk_worst_mv = {1e3 * crosstalk_worst:.1f}")
    print(f"noise_worst_mv = {1e3 * noise_worst:.1f}")

    if args.cpu:
        print(f"channel_cpu_s_100ns = {run_channel_alone(folder):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
