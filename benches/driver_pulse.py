#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from pulselane import blockruns, lane, spice  # noqa: E402


class PulseError(ValueError):
    pass


def pulse_symmetry(rise_mv, fall_mv):
    """(rise peak, fall peak, smaller over larger) of the pad pulses of a rising and a falling edge.

    The rising edge's pulse must be positive and the falling edge's negative; a pulse of the
    wrong sign or one that never leaves zero is an error.
    """
    rise = np.asarray(rise_mv, dtype=float)
    fall = np.asarray(fall_mv, dtype=float)
    if rise.size == 0 or fall.size == 0 or not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise PulseError("a response is empty or holds a value that is not a number")
    rise_peak = float(rise.max())
    fall_peak = float(fall.min())
    if rise_peak <= 0 or abs(float(rise.min())) > rise_peak:
        raise PulseError(f"the rising edge's pulse is not positive (from {rise.min():.3g} to {rise_peak:.3g} mV)")
    if fall_peak >= 0 or float(fall.max()) > abs(fall_peak):
        raise PulseError(f"the falling edge's pulse is not negative (from {fall_peak:.3g} to {fall.max():.3g} mV)")
    larger = max(rise_peak, -fall_peak)
    return rise_peak, fall_peak, min(rise_peak, -fall_peak) / larger


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)

    try:
        corner = lane.corner_from_environment(args.corner)
    except KeyError as error:
        print(f"driver pulse bench failed: {error.args[0]}", file=sys.stderr)
        return 1
    folder = Path(args.out or ROOT / "build" / "runs" / f"driver_pulse_{corner.name}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = spice.environment_files() or spice.corner_files(folder, corner.name)

    try:
        edges = blockruns.run_edges(corner, header, netlist, folder, {})
        rise, fall, symmetry = pulse_symmetry(edges["responses"]["edge_rise_mv"],
                                              edges["responses"]["edge_fall_mv"])
    except (PulseError, spice.SimulationError, blockruns.BlockRunError, OSError, KeyError, ValueError) as error:
        # sign-off reads any name = value in the output as a figure
        print(f"driver pulse bench failed: {str(error).replace('=', ' is ')}", file=sys.stderr)
        return 1

    print(f"rise_peak_mv = {rise:.2f}")
    print(f"fall_peak_mv = {fall:.2f}")
    print(f"symmetry = {symmetry:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
