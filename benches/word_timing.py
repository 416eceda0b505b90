#!/usr/bin/env python3
import argparse
import math
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import capture  # noqa: E402
import tx_timing  # noqa: E402
from pulselane import lane, measure, sources, spice, wordtiming  # noqa: E402

CORNERS = ("typical", "slow", "fast")
CELLS = list(dict.fromkeys(tx_timing.CELLS + capture.CELLS))

# word route from the logic's edge to the farthest block of the bundle: the 160 fF of tree wire
# that blocks/slice.sp gives each clock net to reach the seventeen blocks, half of it on Metal2
# and half on Metal3, at the ohms and farads per um of the flow platform's setRC.tcl
ROUTE_LENGTH_UM = 928.0
METAL2_OHMS_PER_UM, METAL2_FARADS_PER_UM = 2.53519, 1.69121e-16
METAL3_OHMS_PER_UM, METAL3_FARADS_PER_UM = 1.54329, 1.82832e-16
ROUTE_OHMS = ROUTE_LENGTH_UM * (METAL2_OHMS_PER_UM + METAL3_OHMS_PER_UM) / 2
ROUTE_FARADS = ROUTE_LENGTH_UM * (METAL2_FARADS_PER_UM + METAL3_FARADS_PER_UM) / 2

# logic input on each deserializer bit: the D pin of sg13g2_dfrbp_1 (1.65 fF) and the A pin of
# sg13g2_buf_4 (3.99 fF), the larger of the flow's slow and fast Liberty values
LOGIC_INPUT_FARADS = 5.7e-15

# tx search: the word's arrival before, or its departure after, the nominal falling word clock
SEARCH_LOW, SEARCH_HIGH, RESOLUTION = -300e-12, 700e-12, 2e-12
RUN_WORDS = 7
FIRST_EDGE_STOP = 8e-9

# every word is the complement of the one before, so each bit changes at every word edge
FIRST_WORD = [1, 1, 0, 1, 0, 0, 1, 0]

# serializer groups that must keep their slack while the word timing is searched; the pair
# selects are left out because they open as the word latches close, and the half-rate latches
# take the pair a half period later
KEPT_GROUPS = ("serializer_slave_capture", "serializer_half_capture", "serializer_half_select",
               "mux_even_select", "mux_odd_capture", "mux_odd_select")

# route lengths on the deserializer's outputs, from none to the estimate
RX_ROUTES_UM = (0.0, 100.0, 200.0, 435.0, ROUTE_LENGTH_UM)
RX_STOP = 32e-9
RX_START = 14e-9
RX_DATA_DELAY = 0.21e-9


def alternating_bits(words):
    bits = []
    for index in range(words):
        bits += FIRST_WORD if index % 2 == 0 else [1 - bit for bit in FIRST_WORD]
    return bits


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise ValueError(f"deck line {old!r} found {text.count(old)} times")
    return text.replace(old, new)


def with_route(deck):
    """The tx deck with each word source driving its serializer pin through the route."""
    for bit in range(lane.WORD_BITS):
        old = f"rword{bit} word{bit}_source word{bit} {lane.WORD_SOURCE_OHMS}\n"
        new = [f"rword{bit} word{bit}_source word{bit}_port {lane.WORD_SOURCE_OHMS}"]
        new += wordtiming.ladder_lines(f"route{bit}", f"word{bit}_port", f"word{bit}", "vss_tx",
                                       ROUTE_OHMS, ROUTE_FARADS)
        deck = replace_once(deck, old, "\n".join(new) + "\n")
    return deck


def capacitance_deck(corner, header, netlist):
    swing = "{vdd_tx}"
    words = " ".join(["word0"] + ["vss_tx"] * (lane.WORD_BITS - 1))
    lines = [f"* serializer word input capacitance, {corner}",
             f".include {header}", f".include {netlist}",
             "vground_tx vss_tx 0 {ground_shift}", "vsupply_tx vdd_tx vss_tx {vdd_tx}",
             f"vdata data_source vss_tx {sources.pwl_text([0, 1, 0], 2e-9, lane.WORD_EDGE, 0, swing)}",
             "vpin data_source word0 0",
             "* both clocks high, so the word latch is transparent and its output swings",
             f"xserializer {words} vdd_tx vdd_tx even odd vdd_tx vss_tx serializer_8to2",
             ".options method=gear reltol=1e-3",
             ".tran 1p 6n 0 5p",
             ".control", "run", "rusage all",
             "wrdata capacitance.dat i(vpin) v(word0,vss_tx)",
             ".endc", ".end", ""]
    return "\n".join(lines)


def pin_capacitance(folder, corner, header, netlist, vdd_tx):
    spice.run(capacitance_deck(corner, header, netlist), folder, "capacitance")
    columns = spice.read_wrdata(folder / "capacitance.dat")
    if len(columns) != 4:
        raise ValueError(f"capacitance.dat: {len(columns)} columns, expected 4")
    time, current, pin = (np.asarray(columns[index]) for index in (0, 1, 3))
    edges = [moment for moment, _ in measure.crossings(time, pin, vdd_tx / 2)]
    if len(edges) != 2:
        raise ValueError(f"the serializer pin crosses mid-rail {len(edges)} times, not twice")
    return wordtiming.edge_capacitance(time, current, vdd_tx, edges, 0.9e-9)


class TxCorner:
    def __init__(self, corner, folder, header, netlist):
        self.corner = corner
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.vdd_tx = lane.corner_from_table(corner).vdd_tx
        self.loads = tx_timing.slice_loads()
        self.runs = 0

    def first_word_edge(self):
        probe = tx_timing.CLOCKS["quarter"][0]
        deck = tx_timing.tx_deck(self.corner, self.header, self.netlist, self.loads, [0] * lane.WORD_BITS,
                                 0.0, FIRST_EDGE_STOP, [probe], "first_edge.dat")
        folder = self.folder / "tx_first_edge"
        spice.run(deck, folder, "first_edge")
        time, waves = tx_timing.read_waves(folder / "first_edge.dat", [probe])
        rises = [moment for moment, sign in measure.crossings(time, waves[probe], self.vdd_tx / 2)
                 if sign > 0 and moment > lane.TX_RESET_RELEASE]
        if not rises:
            raise ValueError(f"{self.corner}: no word clock rise after the reset release")
        self.first_edge = rises[0]

    def evaluate(self, kind, offset):
        """(passed, figures) of one run with the words offset from the nominal falling word clock."""
        fall = self.first_edge + lane.WORD_PERIOD / 2
        launch = fall - offset if kind == "setup" else fall + offset - lane.WORD_PERIOD
        stop = self.first_edge + RUN_WORDS * lane.WORD_PERIOD
        bits = alternating_bits(math.ceil((stop - launch) / lane.WORD_PERIOD) + 2)
        name = f"{kind}_{round(offset * 1e13):+05d}"
        deck = tx_timing.tx_deck(self.corner, self.header, self.netlist, self.loads, bits, launch, stop,
                                 tx_timing.PROBES, f"{name}.dat")
        if kind == "setup":
            deck = with_route(deck)
        folder = self.folder / f"tx_{kind}"
        spice.run(deck, folder, name)
        self.runs += 1
        time, waves = tx_timing.read_waves(folder / f"{name}.dat", tx_timing.PROBES)
        (folder / f"{name}.dat").unlink()
        start = self.first_edge + tx_timing.START_WORDS * lane.WORD_PERIOD
        end = stop - lane.CLOCK_PERIOD
        errors, count = tx_timing.sent_bit_errors(time, waves, self.vdd_tx, bits, self.first_edge, start, end)
        if count < 3 * lane.WORD_PERIOD / lane.UI:
            raise ValueError(f"{name}: only {count} bits compared")
        passed, window = False, None
        if not errors:
            slacks = tx_timing.stage_slacks(time, waves, self.vdd_tx, start, end)
            passed = min(slacks[f"{group}_{side}"] for group in KEPT_GROUPS for side in ("setup", "hold")) > 0
        if passed:
            pins = {bit: waves[f"v(word{bit},vss_tx)"] for bit in range(lane.WORD_BITS)}
            window = wordtiming.data_window(time, waves[tx_timing.CLOCKS["quarter"][0]], pins,
                                            self.vdd_tx / 2, start, stop - lane.WORD_PERIOD)
        with open(folder / "search.txt", "a") as log:
            figures = f"setup {window[0] * 1e12:.3f} ps, hold {window[1] * 1e12:.3f} ps" if passed else ""
            log.write(f"{name}: {errors} bit errors, {'passes' if passed else 'fails'} {figures}\n")
        return passed, window

    def search(self, kind):
        _, (setup, hold) = wordtiming.search_boundary(lambda offset: self.evaluate(kind, offset),
                                                      SEARCH_LOW, SEARCH_HIGH, RESOLUTION)
        return setup if kind == "setup" else hold


def rx_deck(corner, header, netlist, length):
    """The capture bench's deck with alternating words, each bit loaded by length um of route and the logic."""
    extra = []
    end = "word" if length == 0 else "port"
    for bit in range(lane.WORD_BITS):
        if length:
            extra += wordtiming.ladder_lines(f"route{bit}", f"word{bit}", f"port{bit}", "0",
                                             length * ROUTE_OHMS / ROUTE_LENGTH_UM,
                                             length * ROUTE_FARADS / ROUTE_LENGTH_UM)
        extra.append(f"cinput{bit} {end}{bit} 0 {LOGIC_INPUT_FARADS:.6g}")
    nodes = [f"v({end}{bit})" for bit in range(lane.WORD_BITS)]
    deck = capture.DECK.format(corner=corner, header=header, netlist=netlist,
                               release=capture.RESET_RELEASE, release_end=capture.RESET_RELEASE + 60e-12,
                               loads=capture.slice_loads() + "\n" + "\n".join(extra), stop=RX_STOP,
                               vectors=" ".join(["v(word_clock)"] + nodes))
    bits = alternating_bits(math.ceil(RX_STOP / lane.WORD_PERIOD) + 1)
    data = sources.pwl_text(bits, lane.UI, lane.WORD_EDGE, 0, "{vdd}", RX_DATA_DELAY)
    return replace_once(deck, "vdata data_source 0 pulse(0 {vdd} 0.18n 60p 60p 0.94n 2n)",
                        f"vdata data_source 0 {data}"), nodes


def rx_run(corner, folder, header, netlist, length):
    """Shortest and longest clock-to-output and slowest transition at the logic's input."""
    vdd = lane.corner_from_table(corner).vdd
    deck, nodes = rx_deck(corner, header, netlist, length)
    folder = folder / f"rx_{length:.0f}um"
    spice.run(deck, folder, "capture")
    columns = spice.read_wrdata(folder / "capture.dat")
    if len(columns) != 2 * (len(nodes) + 1):
        raise ValueError(f"{folder}/capture.dat: {len(columns)} columns, expected {2 * (len(nodes) + 1)}")
    time = np.asarray(columns[0])
    outputs = {node: np.asarray(columns[2 * index + 3]) for index, node in enumerate(nodes)}
    try:
        shortest, longest = wordtiming.clock_to_output(time, np.asarray(columns[1]), outputs, vdd,
                                                       RX_START, RX_STOP)
    except ValueError as error:
        raise ValueError(f"{corner}, {length:.0f} um of route: {error}") from None
    slowest = max(wordtiming.transition(time, value, 0.0, vdd, RX_START) for value in outputs.values())
    return shortest, longest, slowest


def tx_rows(corner, setup, hold, capacitance):
    elmore = wordtiming.elmore_delay(ROUTE_OHMS, ROUTE_FARADS, capacitance)
    return [
        (corner, "tx_setup_at_pin", setup * 1e12, "ps"),
        (corner, "tx_hold_at_pin", hold * 1e12, "ps"),
        (corner, "tx_pin_capacitance", capacitance * 1e15, "fF"),
        (corner, "tx_route_elmore_delay", elmore * 1e12, "ps"),
        (corner, "tx_output_delay_max", (setup + elmore) * 1e9, "ns"),
        (corner, "tx_output_delay_min", -hold * 1e9, "ns"),
        (corner, "tx_port_load", (ROUTE_FARADS + capacitance) * 1e12, "pF"),
    ]


def rx_rows(corner, length, figures):
    shortest, longest, slowest = figures
    return [
        (corner, f"rx_clock_to_output_min_{length:.0f}um", shortest * 1e12, "ps"),
        (corner, f"rx_clock_to_output_max_{length:.0f}um", longest * 1e12, "ps"),
        (corner, f"rx_transition_{length:.0f}um", slowest * 1e12, "ps"),
    ]


def sdc_rows(rows, corners):
    """The word ports' figures for the SDCs, the worst corner for a max and the best for a min, and
    a failure for each that lacks a corner."""
    route = f"{ROUTE_LENGTH_UM:.0f}um"
    ports = [("all", "route_length", ROUTE_LENGTH_UM, "um"),
             ("all", "route_resistance", ROUTE_OHMS, "ohm"),
             ("all", "route_capacitance", ROUTE_FARADS * 1e15, "fF"),
             ("all", "logic_input_capacitance", LOGIC_INPUT_FARADS * 1e15, "fF")]
    failures = []
    for name, figure, pick, scale, unit in (
            ("tx_output_delay_max", "tx_output_delay_max", max, 1, "ns"),
            ("tx_output_delay_min", "tx_output_delay_min", min, 1, "ns"),
            ("tx_port_load", "tx_port_load", max, 1, "pF"),
            ("rx_input_delay_max", f"rx_clock_to_output_max_{route}", max, 1e-3, "ns"),
            ("rx_input_delay_min", "rx_clock_to_output_min_0um", min, 1e-3, "ns")):
        try:
            ports.append(("worst", name, wordtiming.worst(rows, figure, pick, corners) * scale, unit))
        except ValueError as error:
            failures.append(f"{name}: {error}")
    return ports, failures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=3)
    arguments = parser.parse_args()
    folder = Path(arguments.out).resolve()
    begun = clock.time()

    tx = {}
    files = {}
    for corner in arguments.corners:
        corner_folder = folder / corner
        files[corner] = spice.corner_files(corner_folder, corner, CELLS)
        tx[corner] = TxCorner(corner, corner_folder, *files[corner])

    try:
        with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            first = {corner: pool.submit(tx[corner].first_word_edge) for corner in arguments.corners}
            for job in first.values():
                job.result()
            searches = {(corner, kind): pool.submit(tx[corner].search, kind)
                        for kind in ("hold", "setup") for corner in arguments.corners}
            capacitances = {corner: pool.submit(pin_capacitance, folder / corner / "capacitance", corner,
                                                *files[corner], tx[corner].vdd_tx)
                            for corner in arguments.corners}
            rx = {(corner, length): pool.submit(rx_run, corner, folder / corner, *files[corner], length)
                  for corner in arguments.corners for length in RX_ROUTES_UM}
            rows, failures = [], []
            for corner in arguments.corners:
                rows += tx_rows(corner, searches[(corner, "setup")].result(), searches[(corner, "hold")].result(),
                                capacitances[corner].result())
                for length in RX_ROUTES_UM:
                    try:
                        rows += rx_rows(corner, length, rx[(corner, length)].result())
                    except ValueError as error:
                        failures.append(str(error))
    except (OSError, ValueError, spice.SimulationError) as error:
        print(f"word timing bench failed: {error}", file=sys.stderr)
        return 1

    ports, missing = sdc_rows(rows, arguments.corners)
    rows += ports
    failures += missing
    text = wordtiming.table_text(rows)
    (folder / "word_timing.txt").write_text(text + "".join(f"failed: {line}\n" for line in failures))
    print(text, end="")
    for line in failures:
        print(f"failed: {line}")
    runs = sum(corner.runs for corner in tx.values())
    print(f"tx runs {runs}, wall {clock.time() - begun:.0f} s, figures from the schematic, table in "
          f"{folder / 'word_timing.txt'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
