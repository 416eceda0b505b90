#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from pulselane import lane, measure, prbs, sources, spice  # noqa: E402

CELLS = ["tx_clock_buffer", "tx_clock_divider", "serializer_8to2", "mux_2to1", "tx_driver"]
LOADED_NETS = {"clock_tx", "clock_500m", "tx_word_clock"}
PAD_LOAD_OHMS = 50
PAD_LOAD = "200f"

# 17 words hold every 7-bit run of the PRBS7 period; the checks start once the first word has
# reached the mux and stop a clock period before the end
WORDS = 17
START_WORDS = 2
FIRST_EDGE_STOP = 8e-9

# the true and complementary clocks of each stage, as the stage's devices see them
CLOCKS = {
    "quarter": ("v(tx_word_clock,vss_tx)", "v(xserializer.quarter_b,vss_tx)"),
    "half": ("v(clock_500m,vss_tx)", "v(xserializer.half_b,vss_tx)"),
    "mux": ("v(xdata_mux.clock_true,vss_tx)", "v(xdata_mux.clock_comp,vss_tx)"),
}


def serializer_checks():
    """(group, data probe, clock, kind) of every capture and select of the serializer and data mux.

    A capture closes on the named edge of its true clock. A select passes its data while its
    true clock is high or low.
    """
    checks = []
    for pair in range(4):
        checks.append(("serializer_word_capture", f"v(word{pair},vss_tx)", "quarter", "capture_fall"))
        checks.append(("serializer_word_capture", f"v(word{pair + 4},vss_tx)", "quarter", "capture_fall"))
        checks.append(("serializer_slave_capture", f"v(xserializer.pair{pair}_late_b,vss_tx)", "quarter",
                       "capture_rise"))
        checks.append(("serializer_pair_select", f"v(xserializer.pair{pair}_early_b,vss_tx)", "quarter",
                       "select_low"))
        checks.append(("serializer_pair_select", f"v(xserializer.pair{pair}_late_n,vss_tx)", "quarter",
                       "select_high"))
    for pair, edge in ((0, "rise"), (1, "rise"), (2, "fall"), (3, "fall")):
        checks.append(("serializer_half_capture", f"v(xserializer.pair{pair},vss_tx)", "half",
                       f"capture_{edge}"))
        phase = "high" if edge == "rise" else "low"
        checks.append(("serializer_half_select", f"v(xserializer.pair{pair}_held,vss_tx)", "half",
                       f"select_{phase}"))
    checks.append(("mux_even_select", "v(xdata_mux.even_b,vss_tx)", "mux", "select_high"))
    checks.append(("mux_odd_capture", "v(odd_tx,vss_tx)", "mux", "capture_fall"))
    checks.append(("mux_odd_select", "v(xdata_mux.odd_b,vss_tx)", "mux", "select_low"))
    return checks


CHECKS = serializer_checks()
# the divider's input clock and both mux outputs
REFERENCE_PROBES = ["v(clock_tx,vss_tx)", "v(data_line,vss_tx)", "v(clock_line,vss_tx)"]
PROBES = list(dict.fromkeys(REFERENCE_PROBES + [probe for pair in CLOCKS.values() for probe in pair]
                            + [probe for _, probe, _, _ in CHECKS]))


def slice_loads():
    """The wire and fan-out loads of blocks/slice.sp on the TX clock nets, as they stand there."""
    lines = []
    for line in (spice.BLOCKS / "slice.sp").read_text().splitlines():
        fields = line.split(";")[0].split()
        if len(fields) == 5 and fields[3] == "cparasitic" and fields[1] in LOADED_NETS:
            lines.append(" ".join(fields))
    if {line.split()[1] for line in lines} != LOADED_NETS:
        raise ValueError(f"blocks/slice.sp: loads of {', '.join(sorted(LOADED_NETS))} not all found")
    return "\n".join(lines)


def tx_deck(corner, header, netlist, loads, bits, launch, stop, probes, data):
    lines = [f"* tx clock divider, serializer and data mux timing, {corner}",
             f".include {header}", f".include {netlist}",
             "vground_tx vss_tx 0 {ground_shift}", "vsupply_tx vdd_tx vss_tx {vdd_tx}"]

    # clock, reset and words from sources with real edges, as in the lane
    period = lane.CLOCK_PERIOD
    lines.append(f"vclock clock_source vss_tx PULSE(0 {{vdd_tx}} {period / 4:.6g} {lane.CLOCK_EDGE:.6g} "
                 f"{lane.CLOCK_EDGE:.6g} {period / 2 - lane.CLOCK_EDGE:.6g} {period:.6g})")
    lines.append(f"rclock clock_source clock_1g {lane.CLOCK_SOURCE_OHMS}")
    release = lane.TX_RESET_RELEASE
    lines.append(f"vreset reset_source vss_tx PWL(0 0 {release:.6g} 0 {release + lane.WORD_EDGE:.6g} "
                 f"{{vdd_tx}})")
    lines.append(f"rreset reset_source tx_reset_n {lane.WORD_SOURCE_OHMS}")
    for bit in range(lane.WORD_BITS):
        pwl = sources.pwl_text(bits[bit::lane.WORD_BITS], lane.WORD_PERIOD, lane.WORD_EDGE, 0, "{vdd_tx}", launch)
        lines.append(f"vword{bit} word{bit}_source vss_tx {pwl}")
        lines.append(f"rword{bit} word{bit}_source word{bit} {lane.WORD_SOURCE_OHMS}")

    # the tx die of the slice, each driver into the line and its pad
    words = " ".join(f"word{bit}" for bit in range(lane.WORD_BITS))
    lines += [
        "xtx_clock_buffer clock_1g clock_tx vdd_tx vss_tx tx_clock_buffer",
        "xtx_divider clock_tx tx_reset_n clock_500m tx_word_clock vdd_tx vss_tx tx_clock_divider",
        f"xserializer {words} clock_500m tx_word_clock even_tx odd_tx vdd_tx vss_tx serializer_8to2",
        "xdata_mux even_tx odd_tx clock_tx data_line vdd_tx vss_tx mux_2to1",
        "xclock_mux vdd_tx vss_tx clock_tx clock_line vdd_tx vss_tx mux_2to1",
        "xdata_driver data_line data_pad vdd_tx vss_tx tx_driver",
        "xclock_driver clock_line clock_pad vdd_tx vss_tx tx_driver",
        f"rdata_line data_pad vss_tx {PAD_LOAD_OHMS}",
        f"xdata_pad data_pad vss_tx cparasitic c={PAD_LOAD}",
        f"rclock_line clock_pad vss_tx {PAD_LOAD_OHMS}",
        f"xclock_pad clock_pad vss_tx cparasitic c={PAD_LOAD}",
        loads,
        ".options method=gear reltol=1e-3",
        f".tran 10p {stop:.6g}",
        ".control",
        "run",
        "rusage all",
        f"wrdata {data} {' '.join(probes)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_waves(path, probes):
    columns = spice.read_wrdata(path)
    if len(columns) != 2 * len(probes):
        raise ValueError(f"{path}: {len(columns)} columns, expected {2 * len(probes)}")
    return np.asarray(columns[0]), {probe: np.asarray(columns[2 * index + 1]) for index, probe in enumerate(probes)}


def clock_edges(time, true, complement):
    """Rising and falling instants of a clock pair, where the true clock crosses its complement."""
    edges = measure.crossings(time, np.asarray(true) - np.asarray(complement), 0.0)
    return [moment for moment, sign in edges if sign > 0], [moment for moment, sign in edges if sign < 0]


def windows(rises, falls, kind):
    """(ready, release) instants of a check: the data must be steady from ready until release."""
    if kind == "capture_rise":
        return [(moment, moment) for moment in rises]
    if kind == "capture_fall":
        return [(moment, moment) for moment in falls]
    if kind in ("select_high", "select_low"):
        opening, closing = (rises, falls) if kind == "select_high" else (falls, rises)
        pairs = []
        for moment in opening:
            later = [edge for edge in closing if edge > moment]
            if later:
                pairs.append((moment, later[0]))
        return pairs
    raise ValueError(f"unknown check kind {kind!r}")


def window_slack(changes, spans, start, stop):
    """Worst setup and hold of a data node over the windows that lie in [start, stop].

    Setup is the time from the data's last change to the window's ready instant, hold the
    time from its release instant to the next change. A change inside a window is charged
    to the nearer end, as a late arrival or an early departure, and gives a negative slack.
    """
    changes = np.sort(np.asarray(changes, dtype=float))
    setups, holds = [], []
    for ready, release in spans:
        if ready < start or release > stop:
            continue
        middle = (ready + release) / 2
        before = changes[changes <= middle]
        after = changes[changes > middle]
        if before.size:
            setups.append(ready - before[-1])
        if after.size:
            holds.append(after[0] - release)
    if not setups or not holds:
        raise ValueError("no data change on one side of the windows")
    return min(setups), min(holds)


def stage_slacks(time, waves, vdd, start, stop):
    """Worst setup and hold in seconds of each group of checks, and of the serializer and mux."""
    edges = {name: clock_edges(time, waves[true], waves[complement])
             for name, (true, complement) in CLOCKS.items()}
    for name, (rises, falls) in edges.items():
        if len([moment for moment in rises if start <= moment <= stop]) < 2:
            raise ValueError(f"clock {name}: too few edges from {start:g} to {stop:g} s")
    figures = {}
    for group, probe, clock, kind in CHECKS:
        changes = [moment for moment, _ in measure.crossings(time, waves[probe], vdd / 2)]
        try:
            setup, hold = window_slack(changes, windows(*edges[clock], kind), start, stop)
        except ValueError as error:
            raise ValueError(f"{probe}: {error}") from None
        for name, value in ((f"{group}_setup", setup), (f"{group}_hold", hold)):
            figures[name] = min(value, figures.get(name, value))
    for block in ("serializer", "mux"):
        figures[f"{block}_worst_slack"] = min(value for name, value in figures.items() if name.startswith(block))
    return figures


def divider_figures(time, waves, vdd, start):
    """Edges of the divider's outputs and the word clock's first high phase after the reset release."""
    level = vdd / 2
    clock = {sign: [moment for moment, direction in measure.crossings(time, waves["v(clock_tx,vss_tx)"], level)
                    if direction == sign] for sign in (1, -1)}
    figures = {}
    for name, probe, cause in (("clock_500m", CLOCKS["half"][0], -1), ("word_clock", CLOCKS["quarter"][0], 1)):
        steady = (time >= start)
        figures[f"{name}_transition"] = measure.slowest_transition(time[steady], waves[probe][steady], 0.0, vdd)
        delays = []
        for moment, _ in measure.crossings(time, waves[probe], level):
            earlier = [edge for edge in clock[cause] if edge < moment]
            if moment >= start and earlier:
                delays.append(moment - earlier[-1])
        if not delays:
            raise ValueError(f"no {name} edge after {start:g} s")
        figures[f"{name}_delay"] = max(delays)
    word = [(moment, sign) for moment, sign in measure.crossings(time, waves[CLOCKS["quarter"][0]], level)
            if moment > lane.TX_RESET_RELEASE]
    rises = [moment for moment, sign in word if sign > 0]
    falls = [moment for moment, sign in word if sign < 0 and rises and moment > rises[0]]
    if not rises or not falls:
        raise ValueError("the word clock never completes a high phase after the reset release")
    figures["word_clock_first_high"] = falls[0] - rises[0]
    return figures


def sent_bit_errors(time, waves, vdd, bits, first_word_edge, start, stop):
    """Errors and count of the bits at the data mux output from start to stop against the bits sent.

    Bit n leaves the mux one mux delay after lane.launch_edge(first_word_edge) + n UI, the
    delay taken from the clock mux, whose output follows the clock source by the same path.
    """
    level = vdd / 2
    edges = [moment for moment, _ in measure.crossings(time, waves["v(clock_line,vss_tx)"], level)
             if moment > start]
    delays = [(moment - lane.FIRST_CLOCK_EDGE) % lane.UI for moment in edges]
    if len(delays) < 4:
        raise ValueError("the clock mux output never toggles")
    origin = lane.launch_edge(first_word_edge) + float(np.mean(delays))
    indices = [index for index in range(len(bits))
               if start <= origin + (index + 0.5) * lane.UI <= stop]
    if not indices:
        raise ValueError("no sent bit leaves the mux inside the run")
    moments = [origin + (index + 0.5) * lane.UI for index in indices]
    levels = measure.sample_levels(time, waves["v(data_line,vss_tx)"], moments, level)
    return sum(level != bits[index] for level, index in zip(levels, indices)), len(indices)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "slow"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args()
    if not arguments.out:
        parser.error("--out is needed outside sign-off")

    # under sign-off the corner can be one that the locked table lacks
    folder = Path(arguments.out).resolve()
    os.environ.setdefault("SIGNOFF_CORNER", arguments.corner)
    vdd_tx = lane.corner_from_environment().vdd_tx
    header, netlist = spice.environment_files() or spice.corner_files(folder, arguments.corner, CELLS)
    loads = slice_loads()
    bits = prbs.prbs7(WORDS * lane.WORD_BITS, lane.VICTIM_SEED)

    # the word clock's first rise after the reset release, with the words held
    deck = tx_deck(arguments.corner, header, netlist, loads, [0] * lane.WORD_BITS, 0.0, FIRST_EDGE_STOP,
                   [CLOCKS["quarter"][0]], "first_edge.dat")
    spice.run(deck, folder, "first_edge")
    time, waves = read_waves(folder / "first_edge.dat", [CLOCKS["quarter"][0]])
    word = [(moment, sign) for moment, sign in measure.crossings(time, waves[CLOCKS["quarter"][0]], vdd_tx / 2)
            if moment > lane.TX_RESET_RELEASE]
    rises = [moment for moment, sign in word if sign > 0]
    if not rises:
        raise ValueError("no word clock rise after the reset release")
    first_word_edge = rises[0]

    # words launched after each rising word clock, as the lane launches them
    launch = first_word_edge + lane.WORD_LAUNCH
    stop = launch + WORDS * lane.WORD_PERIOD
    deck = tx_deck(arguments.corner, header, netlist, loads, bits, launch, stop, PROBES, "tx_timing.dat")
    spice.run(deck, folder, "tx_timing")
    time, waves = read_waves(folder / "tx_timing.dat", PROBES)
    start = first_word_edge + START_WORDS * lane.WORD_PERIOD
    end = stop - lane.CLOCK_PERIOD
    figures = stage_slacks(time, waves, vdd_tx, start, end)
    figures.update(divider_figures(time, waves, vdd_tx, start))
    errors, count = sent_bit_errors(time, waves, vdd_tx, bits, first_word_edge, start, end)

    for name, value in figures.items():
        print(f"{name}_ps = {value * 1e12:.1f}")
    print(f"tx_bit_errors = {errors}")
    print(f"tx_bits = {count}")
    print(f"first word clock rise {first_word_edge * 1e9:.3f} ns, words launched {lane.WORD_LAUNCH * 1e12:.0f} ps "
          f"after each rise, checks from {start * 1e9:.1f} to {end * 1e9:.1f} ns")
    print(f"figures from the schematic, corner {arguments.corner}, with the loads of blocks/slice.sp")
    return 0


if __name__ == "__main__":
    sys.exit(main())
