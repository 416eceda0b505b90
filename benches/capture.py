#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from pulselane import lane, measure, spice  # noqa: E402

CELLS = ["clock_buffer", "sampler", "rx_clock_divider", "deserializer_2to8"]
RESET_RELEASE = 3.3e-9
START = 6e-9
STOP = 16e-9

# capture clocks at the flops of the drawn deserializer, each rising
CAPTURES = [
    ("phase1", "v(phase1)"),
    ("phase0_local", "v(xdeserializer.phase0_b)"),
    ("phase1_local", "v(xdeserializer.phase1_b)"),
    ("word_clock", "v(word_clock)"),
]
PROBES = [("clock", "v(clock)"), ("clock_b", "v(clock_b)"), ("phase0", "v(phase0)"), ("even", "v(even)"),
          ("odd", "v(odd)")] + CAPTURES

DECK = """* capture timing of the word path, {corner}
.include {header}
.include {netlist}

vsupply vdd 0 {{vdd}}

* clock source as in the delay line bench, then the real clock buffer
vclock source 0 pulse(0 {{vdd}} 0.2n 75p 75p 425p 1n)
rsource source input 200
xclock_buffer input clock clock_b vdd 0 clock_buffer

* 1100 data with its edges midway between clock edges, so even and odd both change on every
* launching edge
vdata data_source 0 pulse(0 {{vdd}} 0.18n 60p 60p 0.94n 2n)
rdata data_source data 1k
xsampler data clock clock_b even odd vdd 0 sampler

vreset reset_source 0 pwl(0 0 {release:.6g} 0 {release_end:.6g} {{vdd}})
rreset reset_source reset_n 1k
xrx_divider clock_b reset_n phase0 phase1 word_clock vdd 0 rx_clock_divider
xdeserializer even odd phase0 phase1 word_clock word0 word1 word2 word3 word4 word5 word6 word7
+ vdd 0 deserializer_2to8

{loads}
.options method=gear reltol=1e-3
.tran 10p {stop:.6g}
.control
run
rusage all
wrdata capture.dat {vectors}
.endc
.end
"""


def slice_loads():
    """The clock and word-path loads of blocks/slice.sp, with the node names of this deck."""
    names = {"clock", "clock_b", "phase0", "phase1", "rx_word_clock"}
    lines = []
    for line in (spice.BLOCKS / "slice.sp").read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[3] == "cparasitic" and fields[1] in names:
            node = "word_clock" if fields[1] == "rx_word_clock" else fields[1]
            lines.append(" ".join([fields[0], node, "0", "cparasitic", fields[4]]))
    if len(lines) < 5:
        raise ValueError("blocks/slice.sp: clock and word-path loads not found")
    return "\n".join(lines)


def rising(time, value, level, start):
    return [moment for moment, _ in measure.crossings(time, value, level, "rise") if moment >= start]


def capture_timing(time, waves, vdd, start):
    """Edge delays after the clock_b edge that causes them, and each capture's slack.

    A capture edge belongs to the last rising clock_b edge before it. Its slack is
    the time from the capture edge to the sampler's next launching edge, the first
    rising clock edge after that clock_b edge, and its data slack the time to the
    first change of even or odd after that launching edge. Every figure is the
    worst over the edges after start, in seconds.
    """
    level = vdd / 2
    divider = rising(time, waves["clock_b"], level, start - 2e-9)
    launch = rising(time, waves["clock"], level, start - 2e-9)
    if len(divider) < 2 or len(launch) < 2:
        raise ValueError("too few clock edges")

    def cause(moment):
        earlier = [edge for edge in divider if edge < moment]
        if not earlier:
            raise ValueError(f"no clock_b edge before {moment:g} s")
        return earlier[-1]

    def next_launch(moment):
        later = [edge for edge in launch if edge > moment]
        if not later:
            raise ValueError(f"no launching edge after {moment:g} s")
        return later[0]

    changes = sorted(moment for net in ("even", "odd")
                     for moment, _ in measure.crossings(time, waves[net], level))

    def next_change(moment):
        later = [edge for edge in changes if edge > next_launch(moment)]
        if not later:
            raise ValueError(f"no sampler output change after {moment:g} s")
        return later[0]

    figures = {}
    for name, edge in (("phase0_rise", "rise"), ("phase0_fall", "fall"), ("phase1_rise", "rise"),
                       ("phase1_fall", "fall"), ("word_clock_rise", "rise")):
        net = name.rsplit("_", 1)[0]
        edges = [moment for moment, _ in measure.crossings(time, waves[net], level, edge)
                 if start <= moment < time[-1] - 2e-9]
        if not edges:
            raise ValueError(f"no {edge} edge of {net} after {start:g} s")
        figures[f"{name}_delay"] = max(moment - cause(moment) for moment in edges)

    for name, _ in CAPTURES:
        edges = [moment for moment in rising(time, waves[name], level, start)
                 if moment < time[-1] - 2e-9]
        if not edges:
            raise ValueError(f"no rising edge of {name} after {start:g} s")
        figures[f"{name}_slack"] = min(next_launch(cause(moment)) - moment for moment in edges)
        figures[f"{name}_data_slack"] = min(next_change(cause(moment)) - moment for moment in edges)

    # 10 to 90 % rise of the word clock, the heaviest net
    time_array = np.asarray(time)
    rises = []
    for moment in rising(time, waves["word_clock"], level, start):
        low = [when for when, _ in measure.crossings(time, waves["word_clock"], 0.1 * vdd, "rise")
               if moment - 1e-9 < when <= moment]
        high = [when for when, _ in measure.crossings(time, waves["word_clock"], 0.9 * vdd, "rise")
                if moment <= when < moment + 1e-9]
        if low and high and high[0] < time_array[-1]:
            rises.append(high[0] - low[-1])
    if not rises:
        raise ValueError("word clock never completes a rise")
    figures["word_clock_rise_time"] = max(rises)
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "slow"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args()
    if not arguments.out:
        parser.error("--out is needed outside sign-off")

    # under sign-off the corner can be one that the locked table lacks, and its supply is read
    # from the environment with the header and cells
    folder = Path(arguments.out).resolve()
    os.environ.setdefault("SIGNOFF_CORNER", arguments.corner)
    vdd = lane.corner_from_environment().vdd
    header, netlist = spice.environment_files() or spice.corner_files(folder, arguments.corner, CELLS)

    vectors = " ".join(expression for _, expression in PROBES)
    deck = DECK.format(corner=arguments.corner, header=header, netlist=netlist,
                       release=RESET_RELEASE, release_end=RESET_RELEASE + 60e-12, loads=slice_loads(),
                       stop=STOP, vectors=vectors)
    try:
        spice.run(deck, folder, "capture")
        columns = spice.read_wrdata(folder / "capture.dat")
        if len(columns) != 2 * len(PROBES):
            raise ValueError(f"capture.dat: {len(columns)} columns, expected {2 * len(PROBES)}")
        time = columns[0]
        waves = {name: columns[2 * index + 1] for index, (name, _) in enumerate(PROBES)}
        figures = capture_timing(time, waves, vdd, START)
    except (OSError, ValueError, spice.SimulationError) as error:
        # sign-off reads any name = value in the log as a figure
        print(f"capture bench failed: {str(error).replace('=', ' is ')}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name}_ps = {value * 1e12:.1f}")
    print(f"figures from the schematic, corner {arguments.corner}, with the loads of blocks/slice.sp")
    return 0


if __name__ == "__main__":
    sys.exit(main())
