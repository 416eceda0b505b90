import math
import re

import numpy as np
import pytest

from pulselane import lane, measure, prbs

UI = lane.UI
WORD = lane.WORD_PERIOD
STEP = 5e-12
RAMP = 20e-12
FIRST_EDGE = 14e-9
WORD_EDGES = 21
STOP = FIRST_EDGE + WORD_EDGES * WORD
VDD = 1.2
VDD_TX = 1.3

# received stream: the pattern from OFFSET at word edge 0, one bit flipped
OFFSET = 30
FLIPPED_WORD = 7
FLIPPED_BIT = 3

# latch output: 1010 with every even edge JITTER late and every odd edge JITTER early
DATA_PHASE = 137e-12
JITTER = 30e-12
CLOCK_PHASE = 300e-12

# the victim's first edge at the driver input: bit 6 of the PRBS7, victim_start at zero
VICTIM_EDGE = 6 * UI + 17e-12

TX_CURRENT = -3e-3
RX_CURRENT = -5e-3

LOG = """Circuit: * lane
Total analysis time (seconds) = 123.4
Transient timepoints = 15200
Note: Simulation executed from .control section
"""


def _levels(time, edges, first):
    """Logic waveform from 0 or 1 that toggles at each edge with a linear ramp of RAMP."""
    points, values = [time[0]], [first]
    level = first
    for edge in edges:
        points += [edge - RAMP / 2, edge + RAMP / 2]
        values += [level, 1 - level]
        level = 1 - level
    points.append(time[-1])
    values.append(level)
    return np.interp(time, points, values)


def _words(time):
    pattern = prbs.prbs7(127)
    waves = np.zeros((lane.WORD_BITS, time.size))
    for edge in range(WORD_EDGES):
        bits = [pattern[(OFFSET + lane.WORD_BITS * edge + bit) % 127] for bit in range(lane.WORD_BITS)]
        if edge == FLIPPED_WORD:
            bits[FLIPPED_BIT] ^= 1
        begin = FIRST_EDGE + edge * WORD + 150e-12
        span = (time >= begin) & (time < begin + WORD)
        for bit in range(lane.WORD_BITS):
            waves[bit, span] = VDD * bits[bit]
    return waves


def _waveforms():
    time = np.arange(0, STOP + STEP / 2, STEP)
    clock_edges = sorted([FIRST_EDGE + edge * WORD for edge in range(WORD_EDGES)]
                         + [FIRST_EDGE + (edge + 0.5) * WORD for edge in range(WORD_EDGES)])
    count = int((STOP - 1e-9) / UI)
    data_edges = [DATA_PHASE + index * UI + (JITTER if index % 2 == 0 else -JITTER)
                  for index in range(1, count)]
    clock_nrz_edges = [CLOCK_PHASE + index * UI for index in range(1, count)]
    words = _words(time)
    ripple = 1e-3 * np.sin(2 * math.pi * time / WORD)
    waves = {
        "v(xslice.data_nrz)": VDD * _levels(time, data_edges, 0),
        "v(xslice.data_line)": VDD_TX * _levels(time, [VICTIM_EDGE, VICTIM_EDGE + UI], 0),
        "v(xslice.clock_nrz)": VDD * _levels(time, clock_nrz_edges, 0),
        "v(xslice.clock)": VDD * _levels(time, clock_nrz_edges, 1),
        "v(rx_word_clock)": VDD * _levels(time, clock_edges, 0),
        "i(vsupply_tx)": TX_CURRENT + ripple,
        "i(vsupply_rx)": RX_CURRENT - ripple,
    }
    for bit in range(lane.WORD_BITS):
        waves[f"v(rx_word{bit})"] = words[bit]
    return time, waves


def _plan():
    corner = lane.Corner("typical", VDD, VDD_TX, 0.0, 25)
    return lane.LanePlan(corner, 20, 1e-9, 9.5e-9, STOP, prbs.prbs7(64))


def _write(folder, drop=None):
    """lane.dat in the layout of the deck's own wrdata line: a time and a value column per vector."""
    deck = lane.lane_deck(_plan(), "header.spice", "cells.spice")
    vectors = re.search(r"^wrdata lane\.dat (.*)$", deck, re.MULTILINE).group(1).split()
    time, waves = _waveforms()
    columns = []
    for vector in vectors:
        if vector == drop:
            continue
        columns += [time, waves[vector]]
    path = folder / "lane.dat"
    np.savetxt(path, np.column_stack(columns))
    return path


def _analyse(path, log=LOG):
    start = FIRST_EDGE + 0.5 * WORD
    return lane.analyse(_plan(), path, log, prbs.prbs7(127), start, WORD / 2)


@pytest.fixture(scope="module")
def result(tmp_path_factory):
    return _analyse(_write(tmp_path_factory.mktemp("lane")))


def test_errors_bits_and_alignment(result):
    # edges 1 to 20 are read, so word edge 7 is the seventh word compared
    assert result.errors == 1
    assert result.bits == 20 * lane.WORD_BITS
    assert result.offset == OFFSET + lane.WORD_BITS


def test_eye_is_read_on_the_data_latch(result):
    assert result.eye_ui == pytest.approx((UI - 2 * JITTER) / UI, abs=1e-3)
    assert result.eye_phase == pytest.approx((DATA_PHASE + UI / 2) % UI, abs=1e-12)


def test_data_edges_of_the_eye_span_keep_their_direction(result):
    start, stop = result.window
    assert stop - start > 100 * UI
    edges = [(DATA_PHASE + index * UI + (JITTER if index % 2 == 0 else -JITTER), 1 if index % 2 else -1)
             for index in range(1, int((STOP - 1e-9) / UI))]
    expected = [(moment, sign) for moment, sign in edges if start <= moment <= stop]
    assert [sign for _, sign in result.crossings] == [sign for _, sign in expected]
    assert [moment for moment, _ in result.crossings] == pytest.approx([moment for moment, _ in expected],
                                                                       abs=1e-13)


def test_victim_edge_is_the_driver_input_crossing(result):
    assert result.victim_edge == pytest.approx(VICTIM_EDGE, abs=1e-13)


def test_power_of_each_supply_and_energy(result):
    assert result.tx_power == pytest.approx(-TX_CURRENT * VDD_TX, rel=1e-3)
    assert result.rx_power == pytest.approx(-RX_CURRENT * VDD, rel=1e-3)
    energy = (-TX_CURRENT * VDD_TX - RX_CURRENT * VDD) * UI
    assert result.energy_pj_per_bit == pytest.approx(energy * 1e12, rel=1e-3)


def test_run_figures(result):
    assert result.timepoints == 15200
    assert result.cpu_seconds == pytest.approx(123.4)
    assert result.simulated_bits == round(STOP / UI)


def test_missing_rusage_fails(tmp_path):
    path = _write(tmp_path)
    log = "\n".join(line for line in LOG.splitlines() if "time" not in line.lower())
    with pytest.raises(ValueError, match="rusage|timepoints"):
        _analyse(path, log)


def test_missing_column_fails(tmp_path):
    path = _write(tmp_path, drop="i(vsupply_rx)")
    with pytest.raises(ValueError, match="columns"):
        _analyse(path)


# alignment window

PS = 1e-12


def test_window_of_the_typical_lane():
    # typical schematic: victim bit 0 at the driver input at 7545.6 ps, release midway before
    # the clock_b edge at 6234 ps, two words to the compare; the lane found 8
    window = lane.alignment_window(7545.6 * PS, 6234 * PS, 2)
    assert window == (8, 10)
    assert lane.in_window(8, window) and lane.in_window(10, window)
    assert not lane.in_window(7, window) and not lane.in_window(11, window)


def test_window_follows_launch_release_and_words():
    base = lane.alignment_window(7545.6 * PS, 6234 * PS, 2)[0]
    assert lane.alignment_window(7545.6 * PS + UI, 6234 * PS, 2)[0] == base - 1
    assert lane.alignment_window(7545.6 * PS, 6234 * PS + 2 * UI, 2)[0] == base + 2
    assert lane.alignment_window(7545.6 * PS, 6234 * PS, 3)[0] == base + lane.WORD_BITS
    assert lane.alignment_window(7545.6 * PS, 6234 * PS, 1)[0] == base - lane.WORD_BITS


def test_window_from_the_model_link_delay():
    base = lane.alignment_window(7545.6 * PS, 6234 * PS, 2)
    assert lane.alignment_window(7545.6 * PS, 6234 * PS, 2, lane.LINK_DELAY) == base
    assert lane.alignment_window(7545.6 * PS, 6234 * PS, 2, lane.LINK_DELAY + UI)[0] == base[0] - 1
    assert lane.alignment_window(7545.6 * PS, 6234 * PS, 2, lane.LINK_DELAY - 2 * UI)[0] == base[0] + 2


def test_window_wraps_the_prbs7_period():
    lowest, highest = lane.alignment_window(7545.6 * PS, 6234 * PS + 118 * UI, 2)
    assert lowest == 126 and highest == 128
    assert lane.in_window(126, (lowest, highest))
    assert lane.in_window(0, (lowest, highest)) and lane.in_window(1, (lowest, highest))
    assert not lane.in_window(2, (lowest, highest)) and not lane.in_window(125, (lowest, highest))


# stimulus

def test_neighbours_differ_from_every_shift_of_the_victim():
    # the lane bench compares 16 words, 128 bits
    victim = prbs.prbs7(prbs.PERIOD, lane.VICTIM_SEED)
    compared = 128
    for name in lane.NEIGHBOUR_STREAMS:
        stream = lane.neighbour_bits(name, 400)
        for begin in range(0, len(stream) - compared, 7):
            errors = measure.errors_by_offset(stream[begin:begin + compared], victim)
            assert errors.min() >= 40, f"{name} from bit {begin}"


def test_compare_refuses_every_neighbour_stream():
    victim = prbs.prbs7(prbs.PERIOD, lane.VICTIM_SEED)
    for name in lane.NEIGHBOUR_STREAMS:
        errors, compared, _ = measure.compare_bits(lane.neighbour_bits(name, 128), victim)
        assert compared == 128 and errors >= 40, name


def test_prbs7_neighbours_would_pass_the_compare():
    # any seed of the victim's own polynomial is a shift of its stream
    victim = prbs.prbs7(prbs.PERIOD, lane.VICTIM_SEED)
    errors, _, offset = measure.compare_bits(prbs.prbs7(128, 0x35), victim)
    assert errors == 0 and offset != 0


def test_lane_pattern_is_what_the_deck_sends(tmp_path):
    victim, left, right, delay = lane.lane_pattern(64)
    assert victim == prbs.prbs7(64, 0x7F)
    assert left == lane.neighbour_bits("data_left", 64) and right == lane.neighbour_bits("data_right", 64)
    assert left != right and delay == lane.LANE_AGGRESSOR_DELAY * 1e12

    corner = lane.Corner("typical", VDD, VDD_TX, 0.0, 25)
    plan = lane.LanePlan(corner, 20, 1e-9, 9.5e-9, 40e-9, victim, 6.3845e-9)
    deck = lane.lane_deck(plan, "header.spice", "cells.spice")
    for name, bits in (("data_left", left), ("data_right", right)):
        line = next(line for line in deck.splitlines() if line.startswith(f"v{name} "))
        points = re.search(r"PWL\((.*)\)", line).group(1).split()
        times = [float(value) for value in points[::2]]
        # the first edge of each neighbour falls on a bit boundary of the victim's, at the delay
        change = next(index for index in range(1, len(bits)) if bits[index] != bits[index - 1])
        edge = (times[1] + times[2]) / 2
        assert edge == pytest.approx(plan.victim_start + lane.LANE_AGGRESSOR_DELAY + change * UI, abs=1e-15)


def test_launch_edge_is_three_cycles_after_the_word_clock_edge():
    # typical schematic: the tx word clock rose at 3405.5 ps, 124 ps after the clock source
    # edge at 3275 ps, and bit 0 left the mux on the source edge at 6275 ps
    assert lane.launch_edge(3405.5 * PS) == pytest.approx(6275 * PS, abs=1e-15)
    assert lane.launch_edge(3275.1 * PS) == pytest.approx(6275 * PS, abs=1e-15)
    assert lane.launch_edge(4274.9 * PS) == pytest.approx(6275 * PS, abs=1e-15)
    assert lane.launch_edge(4275.1 * PS) == pytest.approx(7275 * PS, abs=1e-15)
