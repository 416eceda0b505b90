import argparse
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from pulselane import modelplots  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="folder of a model run (holds training_trace.csv and bathtub.csv)")
    parser.add_argument("--trace-png", required=True)
    parser.add_argument("--bathtub-png", required=True)
    parser.add_argument("--label", default="slow corner, model")
    parser.add_argument("--ui", type=float, default=500.0, help="unit interval, ps")
    arguments = parser.parse_args()
    run = Path(arguments.run)

    clocks, codes, errors = modelplots.read_trace(run / "training_trace.csv")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True)
    upper.plot(clocks, codes, linewidth=0.8)
    upper.set_ylabel("applied code")
    lower.plot(clocks, errors, linewidth=0.6, color="tab:red")
    lower.set_ylabel("errors counted")
    lower.set_xlabel("word clocks (125 MHz); one point per 8-bit deserializer word")
    upper.set_title(textwrap.fill(f"training trace, {arguments.label}", 80), fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.trace_png, dpi=80)

    offsets, rates = modelplots.read_bathtub(run / "bathtub.csv")
    bits = modelplots.read_bit_bathtubs(run / "bathtub.csv")
    left, right = modelplots.opening(offsets, rates)
    figure, axes = plt.subplots(figsize=(6.4, 3.2))
    for bit_rates in bits.values():
        axes.semilogy(offsets, [max(rate, 1e-40) for rate in bit_rates], linewidth=0.4, color="grey", alpha=0.6)
    axes.semilogy(offsets, [max(rate, 1e-40) for rate in rates], linewidth=1.0, color="tab:blue")
    axes.axhline(1e-12, color="grey", linewidth=0.6, linestyle="--")
    axes.axvspan(left, right, color="tab:green", alpha=0.15)
    axes.set_ylim(1e-40, 1)
    axes.set_xlabel("decision offset from the trained instant, ps")
    axes.set_ylabel("estimated error rate")
    # every bit is decided at the trained instant of the shared clock; the envelope is the highest
    # of the bits' rates (grey) at each offset, so its opening is the bits' common opening
    axes.set_title(textwrap.fill(f"envelope of the {len(bits)} bits' bathtubs, {arguments.label}", 80) +
                   f"\nopening {(right - left) / arguments.ui:.3f} UI at 1e-12", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.bathtub_png, dpi=80)
    print(f"opening at 1e-12 from {left:.1f} to {right:.1f} ps")


if __name__ == "__main__":
    main()
