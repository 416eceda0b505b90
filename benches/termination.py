#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import channel  # noqa: E402
from channel import UI, LEFT_SEED, RIGHT_SEED, ROOT  # noqa: E402
from pulselane import prbs, spice  # noqa: E402

THRESHOLD = 0.060
LEAD_BITS = 6
VICTIM_SEED = 0x7F
PATTERNS = {
    "1010": [1, 0] * 32,
    "prbs7": prbs.prbs7(127, VICTIM_SEED),
}


def bias_excursion(times, bias):
    """Largest deviation of the bias node from its value at time zero (the operating point)."""
    times, bias = channel.as_waveform(times, bias)
    return float(np.max(np.abs(bias - bias[0])))


def edge_pulses(times, values, edges, delay, ui=UI):
    """Signed peak of values for each edge, searched within half a UI of edge time plus delay.

    The peak is taken in the edge's own polarity and returned times that polarity,
    so a pulse of the right sign is positive and a missing one is zero or less.
    """
    times, values = channel.as_waveform(times, values)
    if not edges:
        raise ValueError("no edges")
    found = []
    for moment, polarity in edges:
        centre = moment + delay
        if centre - ui / 2 < times[0] or centre + ui / 2 > times[-1]:
            raise ValueError(f"edge at {moment:g} s has no full window in the waveform")
        _, height = channel.peak(times, values, centre - ui / 2, centre + ui / 2, polarity)
        found.append(polarity * height)
    return found


def arrival_delay(times, values, edges, ui=UI):
    """Delay from the first edge to its pulse peak, which must lie within one UI."""
    moment, polarity = edges[0]
    top, _ = channel.peak(times, values, moment, moment + ui, polarity)
    return top - moment


def run_pattern(folder, corner, name, bits):
    folder = Path(folder) / f"{corner}_{name}"
    header, cells = channel.corner_inputs(folder, corner)
    sent = [0] * LEAD_BITS + list(bits)
    count = len(sent)
    left = prbs.prbs7(count, LEFT_SEED)
    right = prbs.prbs7(count, RIGHT_SEED)
    stop = count * UI + 1e-9
    spice.run(channel.lane_deck(f"termination run, {name}, {corner}", header, cells, (sent, 0.0),
                                (left, 0.0), (right, 0.0), stop), folder, "termination")
    return {"bits": len(bits), **read_pattern(folder / "waves.txt", sent)}


def read_pattern(path, sent):
    """Figures of one pattern's run from its wrdata file of source, pad, bias, receiver output
    and TX pad."""
    times, source, pad, bias, _, _ = channel.read_columns(path, 5)
    return pattern_figures(times, source, pad, bias, sent)


def pattern_figures(times, source, pad, bias, sent):
    """Edges, bias excursion and the smallest pulse at the pad against the moving bias and
    against the bias's operating point, and the overdrive of the smaller of the two over
    THRESHOLD, in volts."""
    edges = channel.edge_times(times, source)
    if len(edges) != sum(1 for a, b in zip(sent, sent[1:]) if a != b):
        raise ValueError(f"{len(edges)} edges found in the source, pattern has a different count")

    delay = arrival_delay(times, pad - bias, edges)
    pulse = min(edge_pulses(times, pad - bias, edges, delay))
    pulse_fixed = min(edge_pulses(times, pad - bias[0], edges, delay))
    return {
        "edges": len(edges),
        "excursion": bias_excursion(times, bias),
        "pulse": pulse,
        "pulse_fixed": pulse_fixed,
        "overdrive": min(pulse, pulse_fixed) - THRESHOLD,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    # under sign-off the run is at its own corner, with the header and cells that come with it
    given = spice.environment_files()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER") if given else None,
                        choices=None if given else sorted(spice.corners()), help="one corner (default all three)")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "runs" / "termination")))
    args = parser.parse_args(argv)
    corners = [args.corner] if args.corner else ["typical", "slow", "fast"]
    blocks = "blocks as sign-off gives them" if given else "schematic blocks"

    for corner in corners:
        for name, bits in PATTERNS.items():
            result = run_pattern(args.out, corner, name, bits)
            print(f"corner {corner}, pattern {name}, {result['bits']} bits, {result['edges']} edges, "
                  f"{blocks}, neighbours on prbs7")
            print(f"bias_excursion_mv = {1e3 * result['excursion']:.1f}")
            print(f"min_pulse_mv = {1e3 * result['pulse']:.1f}")
            print(f"min_pulse_fixed_mv = {1e3 * result['pulse_fixed']:.1f}")
            print(f"min_overdrive_mv = {1e3 * result['overdrive']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
