import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from pulselane import lane, measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="folder of a lane run (holds lane.dat)")
    parser.add_argument("--png", required=True)
    parser.add_argument("--title", default="latch output, typical, schematic")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--start", type=float, default=20e-9, help="first time shown, seconds")
    arguments = parser.parse_args()

    time, probes = lane.read_probes(Path(arguments.run) / "lane.dat")
    data = probes["data_nrz"]
    keep = time >= arguments.start
    crossings = [moment for moment, _ in measure.crossings(time[keep], data[keep], arguments.vdd / 2)]
    width, centre = measure.eye_width(crossings, lane.UI)

    # fold two UI around the eye centre
    span = 2 * lane.UI
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    origin = time[keep][0] + ((centre - time[keep][0]) % lane.UI) - lane.UI
    phase = (time[keep] - origin) % span
    cuts = np.flatnonzero(np.diff(phase) < 0) + 1
    for segment_time, segment_value in zip(np.split(phase, cuts), np.split(data[keep], cuts)):
        axis.plot(segment_time * 1e12, segment_value, color="tab:blue", linewidth=0.5, alpha=0.6)
    axis.axhline(arguments.vdd / 2, color="grey", linewidth=0.5)
    axis.set_xlabel("time in two UI, ps")
    axis.set_ylabel("latch output, V")
    axis.set_title(f"{arguments.title}: eye {width / lane.UI:.3f} UI")
    axis.set_xlim(0, span * 1e12)
    figure.tight_layout()
    figure.savefig(arguments.png)
    print(f"eye_ui = {width / lane.UI:.4f}")


if __name__ == "__main__":
    main()
