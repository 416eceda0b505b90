#!/usr/bin/env python3

import argparse
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from pulselane import spice  # noqa: E402

CASES = (("even", "rise"), ("even", "fall"), ("odd", "rise"), ("odd", "fall"))
KINDS = ("setup", "hold")
RESOLUTION_PS = 0.5
SEARCH_RANGE_PS = (-150.0, 250.0)

# The deserializer samples even and odd 640 to 780 ps after the clock edge that launched
# them (divider clocked from clock_b). A 350 ps limit keeps about half of that for the
# capture flop's setup and skew across sixteen bits.
CLOCK_TO_Q_LIMIT_PS = 350.0

EDGE_PS = 75.0
PERIOD_PS = 1000.0
EVEN_EDGE_PS = 1500.0
ODD_EDGE_PS = 2000.0
STOP_PS = 3400.0
SOURCE_OHMS = 100.0
LOAD_FF = 10.0


class BenchError(RuntimeError):
    pass


def search_windows(evaluate, resolution=RESOLUTION_PS, search_range=SEARCH_RANGE_PS, cases=CASES):
    """Smallest passing offset of every (case, kind) within resolution.

    evaluate takes a list of (case, kind, offset_ps) and returns one bool each.
    Pass must be monotonic: failing at the low end of the range, passing at the high end.
    """
    keys = [(case, kind) for case in cases for kind in KINDS]
    low, high = search_range
    ends = evaluate([(case, kind, low) for case, kind in keys] + [(case, kind, high) for case, kind in keys])
    if len(ends) != 2 * len(keys):
        raise BenchError("evaluate returned the wrong number of results")
    bounds = {}
    for index, key in enumerate(keys):
        if ends[index]:
            raise BenchError(f"{key} passes at {low} ps, widen the search range")
        if not ends[index + len(keys)]:
            raise BenchError(f"{key} fails at {high} ps, the flop never captures")
        bounds[key] = [low, high]

    while True:
        open_keys = [key for key in keys if bounds[key][1] - bounds[key][0] > resolution]
        if not open_keys:
            break
        middles = [0.5 * (bounds[key][0] + bounds[key][1]) for key in open_keys]
        results = evaluate([(key[0], key[1], middle) for key, middle in zip(open_keys, middles)])
        if len(results) != len(open_keys):
            raise BenchError("evaluate returned the wrong number of results")
        for key, middle, passed in zip(open_keys, middles, results):
            bounds[key][1 if passed else 0] = middle
    return {key: bounds[key][1] for key in keys}


def worst_case(windows):
    """(case, aperture, setup, hold) of the case with the widest setup plus hold."""
    worst = None
    for key in dict.fromkeys(key[0] for key in windows):
        setup = windows[(key, "setup")]
        hold = windows[(key, "hold")]
        if worst is None or setup + hold > worst[1]:
            worst = (key, setup + hold, setup, hold)
    if worst is None:
        raise BenchError("no cases")
    return worst


def data_wave(point, vdd):
    """PWL points (ps, V) of the data input for one test point."""
    (flop, polarity), kind, offset = point
    edge = EVEN_EDGE_PS if flop == "even" else ODD_EDGE_PS
    new = vdd if polarity == "rise" else 0.0
    old = vdd - new
    half = EDGE_PS / 2
    if kind == "setup":
        changes = [(edge - offset, new)]
    else:
        changes = [(edge - 500.0, new), (edge + offset, old)]
    points = [(0.0, old)]
    level = old
    for time, value in changes:
        points.append((time - half, level))
        points.append((time + half, value))
        level = value
    points.append((STOP_PS, level))
    return points


def deck_text(points, corner, wave_file):
    vdd = spice.corners()[corner]["vdd"]
    lines = [f"* sampler aperture, {corner}", spice.header_text(corner), spice.cells_text(["sampler"])]
    lines.append("vsupply vdd 0 {vdd}")
    start = 0.5 * PERIOD_PS - 0.5 * EDGE_PS
    high = 0.5 * PERIOD_PS - EDGE_PS
    probes = []
    for index, point in enumerate(points):
        wave = " ".join(f"{time:.3f}p {value:.4f}" for time, value in data_wave(point, vdd))
        lines += [
            f"vdata{index} data_source{index} 0 pwl({wave})",
            f"rdata{index} data_source{index} data{index} {SOURCE_OHMS}",
            f"vclock{index} clock_source{index} 0 pulse(0 {{vdd}} {start}p {EDGE_PS}p {EDGE_PS}p {high}p {PERIOD_PS}p)",
            f"rclock{index} clock_source{index} clock{index} {SOURCE_OHMS}",
            f"vclockb{index} clock_b_source{index} 0 pulse({{vdd}} 0 {start}p {EDGE_PS}p {EDGE_PS}p {high}p {PERIOD_PS}p)",
            f"rclockb{index} clock_b_source{index} clock_b{index} {SOURCE_OHMS}",
            f"xdut{index} data{index} clock{index} clock_b{index} even{index} odd{index} vdd 0 sampler",
            f"xloade{index} even{index} 0 cparasitic c={LOAD_FF}f",
            f"xloado{index} odd{index} 0 cparasitic c={LOAD_FF}f",
        ]
        if point[0][0] == "even":
            probes += [f"v(even{index})", f"v(even{index})"]
        else:
            probes += [f"v(xdut{index}.ol)", f"v(odd{index})"]
    lines += [
        ".control",
        f"tran 1p {STOP_PS}p 0 2p",
        f"wrdata {wave_file} " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def last_crossing(times, values, level, start, end):
    """Time of the last crossing of level between start and end, or None."""
    last = None
    for index in range(1, len(times)):
        if times[index] <= start or times[index - 1] >= end:
            continue
        before, after = values[index - 1] - level, values[index] - level
        if before == 0 or before * after < 0:
            fraction = before / (before - after)
            last = times[index - 1] + fraction * (times[index] - times[index - 1])
    return last


def point_passes(point, times, flop_out, port_out, vdd):
    """Decision and clock-to-Q of one point from its two waveforms (s, V)."""
    flop, polarity = point[0]
    edge = (EVEN_EDGE_PS if flop == "even" else ODD_EDGE_PS) * 1e-12
    new_high = polarity == "rise"
    limit = edge + CLOCK_TO_Q_LIMIT_PS * 1e-12
    window_end = edge + 0.9 * PERIOD_PS * 1e-12
    crossing = last_crossing(times, flop_out, 0.5 * vdd, edge, window_end)
    if crossing is None or crossing > limit:
        return False
    settled = flop_out[min(range(len(times)), key=lambda i: abs(times[i] - window_end))]
    if (settled < 0.8 * vdd) if new_high else (settled > 0.2 * vdd):
        return False
    # odd leaves through the retiming latch half a period later
    check = edge + (0.9 if flop == "even" else 1.3) * PERIOD_PS * 1e-12
    index = min(range(len(times)), key=lambda i: abs(times[i] - check))
    value = port_out[index]
    return value > 0.8 * vdd if new_high else value < 0.2 * vdd


def decide(wave_path, points, vdd):
    columns = spice.read_wrdata(wave_path)
    if len(columns) != 4 * len(points):
        raise BenchError(f"{wave_path}: {len(columns)} columns for {len(points)} points")
    results = []
    for index, point in enumerate(points):
        times = columns[4 * index]
        flop_out = columns[4 * index + 1]
        port_out = columns[4 * index + 3]
        if len(times) < 100 or abs(times[-1] - STOP_PS * 1e-12) > 5e-12:
            raise BenchError(f"{wave_path}: waveform ends at {times[-1]:.3e} s")
        results.append(point_passes(point, times, flop_out, port_out, vdd))
    return results


def spice_evaluator(corner, folder):
    vdd = spice.corners()[corner]["vdd"]
    count = [0]

    def evaluate(points):
        results = []
        for start in range(0, len(points), 8):
            batch = points[start:start + 8]
            count[0] += 1
            name = f"aperture{count[0]:03d}"
            spice.run(deck_text(batch, corner, f"{name}.dat"), folder, name)
            results += decide(Path(folder) / f"{name}.dat", batch, vdd)
        return results

    return evaluate


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--out", default="build/sampler_aperture")
    args = parser.parse_args()
    folder = Path(args.out) / args.corner
    windows = search_windows(spice_evaluator(args.corner, folder))
    case, aperture, setup, hold = worst_case(windows)

    with open(Path(args.out) / f"sampler_aperture_{args.corner}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["flop", "polarity", "setup_ps", "hold_ps", "aperture_ps"])
        for flop, polarity in CASES:
            setup_case = windows[((flop, polarity), "setup")]
            hold_case = windows[((flop, polarity), "hold")]
            writer.writerow([flop, polarity, f"{setup_case:.1f}", f"{hold_case:.1f}", f"{setup_case + hold_case:.1f}"])
            print(f"case {flop} {polarity}: setup {setup_case:.1f} ps, hold {hold_case:.1f} ps")

    print(f"schematic, corner {args.corner}, worst case {case[0]} {case[1]}, clock-to-Q limit {CLOCK_TO_Q_LIMIT_PS:.0f} ps")
    print(f"aperture_ps = {aperture:.1f}")
    print(f"setup_ps = {setup:.1f}")
    print(f"hold_ps = {hold:.1f}")


if __name__ == "__main__":
    main()
