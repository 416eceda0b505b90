import argparse
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pulselane import deckcheck, lane, measure, prbs, sources, spice, testbench

ROOT = Path(__file__).resolve().parents[1]
UI = lane.UI
WORD = lane.WORD_PERIOD
PS = 1e-12


def _values(text):
    """(time, level) pairs of a PWL(...) text, levels as written."""
    items = re.fullmatch(r"PWL\((.*)\)", text).group(1).split()
    return [(float(time), level) for time, level in zip(items[0::2], items[1::2])]


# the level-following PWL

RAMP = sources.Ramp(2e-9, 3e-9, 1.2, 1.14, "vdd_tx")


def test_following_pwl_known_points():
    text = sources.following_pwl_text([(0.0, 0.0), (1e-9, 0.0), (1.05e-9, 1.0), (6e-9, 1.0), (6.05e-9, 0.0)], RAMP)
    assert text == "PWL(0 0 1e-09 0 1.05e-09 {vdd_tx} 2e-09 {vdd_tx} 5e-09 1.14 6e-09 1.14 6.05e-09 0)"


def test_following_pwl_level_inside_the_ramp():
    points = _values(sources.following_pwl_text([(0.0, 1.0), (3.5e-9, 1.0), (3.6e-9, 0.0)], RAMP))
    assert [time for time, _ in points] == pytest.approx([0, 2e-9, 3.5e-9, 3.6e-9, 5e-9])
    # half way through the ramp the supply is half way from 1.2 to 1.14
    assert float(points[2][1]) == pytest.approx(1.17, abs=1e-12)
    assert points[3][1] == "0" and points[4][1] == "0"


def test_ramp_starting_inside_an_edge():
    points = _values(sources.following_pwl_text([(0.0, 0.0), (1.95e-9, 0.0), (2.05e-9, 1.0)], RAMP))
    assert [time for time, _ in points] == pytest.approx([0, 1.95e-9, 2e-9, 2.05e-9, 5e-9])
    # the edge is half done at the ramp's start, and the supply has moved a sixtieth of its way after it
    assert float(points[2][1]) == pytest.approx(0.6, abs=1e-12)
    assert float(points[3][1]) == pytest.approx(1.2 - 0.06 / 60, abs=1e-12)
    assert float(points[4][1]) == pytest.approx(1.14, abs=1e-12)


def test_ramp_point_on_a_source_point_is_not_repeated():
    points = _values(sources.following_pwl_text([(0.0, 1.0), (2e-9, 1.0), (2.1e-9, 0.0)], RAMP))
    assert [time for time, _ in points] == pytest.approx([0, 2e-9, 2.1e-9, 5e-9])


def test_numeric_ramp_without_a_parameter():
    ramp = sources.Ramp(1e-9, 1e-9, 1.26, 1.14)
    assert sources.following_pwl_text([(0.0, 1.0)], ramp) == "PWL(0 1.26 1e-09 1.26 2e-09 1.14)"
    assert ramp.level(np.array([0.0, 1.5e-9, 9e-9])) == pytest.approx([1.26, 1.2, 1.14])


@pytest.mark.parametrize("points, message", [
    ([], "no points"),
    ([(0.0, 0.0), (1e-9, 1.5)], "outside 0 to 1"),
    ([(0.0, 0.0), (1e-9, -0.1)], "outside 0 to 1"),
    ([(0.0, 0.0), (1e-9, 1.0), (1e-9, 0.0)], "does not follow"),
    ([(0.0, 0.0), (2e-9, 1.0), (1e-9, 0.0)], "does not follow"),
    ([(-1e-9, 0.0)], "does not follow"),
    ([(0.0, float("nan"))], "not finite"),
    ([(0.0, "1")], "not a number"),
    ([(0.0,)], "not a \\(time, share\\) pair"),
])
def test_garbled_points_fail(points, message):
    with pytest.raises(ValueError, match=message):
        sources.following_pwl_text(points, RAMP)


@pytest.mark.parametrize("arguments, message", [
    ((-1e-9, 1e-9, 1.2, 1.14), "before time zero"),
    ((1e-9, 0.0, 1.2, 1.14), "not a positive time"),
    ((1e-9, 1e-9, float("inf"), 1.14), "not finite"),
    ((1e-9, 1e-9, 1.2, 1.14, "vdd tx"), "not a parameter name"),
])
def test_garbled_ramp_fails(arguments, message):
    with pytest.raises(ValueError, match=message):
        sources.Ramp(*arguments)


def test_following_pwl_needs_a_ramp():
    with pytest.raises(ValueError, match="not a Ramp"):
        sources.following_pwl_text([(0.0, 1.0)], (1e-9, 1e-9, 1.2, 1.14))


def test_pulse_points_are_the_lane_clock():
    # the next rise would start at 2.25 ns, after the stop
    points = sources.pulse_points(250e-12, 50e-12, 50e-12, 450e-12, 1e-9, 2.1e-9)
    expected = [(0, 0), (250e-12, 0), (300e-12, 1), (750e-12, 1), (800e-12, 0),
                (1250e-12, 0), (1300e-12, 1), (1750e-12, 1), (1800e-12, 0)]
    assert [time for time, _ in points] == pytest.approx([time for time, _ in expected], abs=1e-18)
    assert [share for _, share in points] == [share for _, share in expected]
    # the first rising 50 % point is the lane's FIRST_CLOCK_EDGE
    assert (points[1][0] + points[2][0]) / 2 == pytest.approx(lane.FIRST_CLOCK_EDGE, abs=1e-18)


def test_pulse_without_a_low_time_fails():
    with pytest.raises(ValueError, match="no low time"):
        sources.pulse_points(0.0, 50e-12, 50e-12, 900e-12, 1e-9, 5e-9)


# supplies and the lane deck with a move

def test_supplies_follow_only_the_named_supply():
    text = testbench.supplies(ramp=sources.Ramp(3e-8, 3e-8, 1.2, 1.14, "vdd"))
    lines = dict(line.split(" ", 1) for line in text.splitlines())
    assert lines["vsupply_rx"] == "vdd 0 PWL(0 {vdd} 3e-08 {vdd} 6e-08 1.14)"
    assert lines["vsupply_rx_neighbours"] == "vdd_neighbours 0 PWL(0 {vdd} 3e-08 {vdd} 6e-08 1.14)"
    assert lines["vsupply_tx"] == "vdd_tx vss_tx {vdd_tx}"
    assert lines["vground_tx"] == "vss_tx 0 {ground_shift}"
    assert testbench.supplies(ramp=None) == testbench.supplies()
    with pytest.raises(ValueError, match="not a supply"):
        testbench.supplies(ramp=sources.Ramp(3e-8, 3e-8, 0.0, 0.1, "ground_shift"))


CORNER = lane.Corner("typical", 1.2, 1.2, 0.0, 25)
MOVE_START = 30e-9
STOP = 100e-9


def _move_deck(supply, volts=1.14, code=0b100011):
    plan = lane.LanePlan(CORNER, code, 4.7e-9, 6.3e-9, STOP, prbs.prbs7(25 * 8), 7.5e-9,
                         lane.SupplyMove(supply, volts, MOVE_START, 30e-9))
    lines = lane.lane_deck(plan, "header.spice", "cells.spice").splitlines()
    return {line.split()[0]: line for line in lines if line and line[0] in "vr"}, lines


def _held_and_final(line, parameter, volts=1.14):
    """A source's levels away from the ramp's own points, which may fall inside an edge: {parameter}
    before the move and volts after it, where they are not 0."""
    points = _values(line.split(" ", 3)[3])
    stop = MOVE_START + 30e-9
    before = {level for time, level in points if time < MOVE_START and level != "0"}
    after = {level for time, level in points if time > stop and level != "0"}
    at_stop = [level for time, level in points if time == pytest.approx(stop, abs=1e-15)]
    assert any(time == pytest.approx(MOVE_START, abs=1e-15) for time, _ in points)
    assert len(at_stop) == 1 and 0 <= float(at_stop[0]) <= volts
    assert before <= {f"{{{parameter}}}"}
    assert after | {at_stop[0]} >= {f"{volts:g}"} and after <= {f"{volts:g}"}, line[:80]


def test_rx_move_deck_sources_follow_the_rx_supply():
    found, lines = _move_deck("vdd")
    assert "vdd moved to 1.14 V over 30 ns from 30.000 ns" in lines[0]
    for name in ("vsupply_rx", "vsupply_rx_neighbours", "vrx_reset", "vcode0", "vcode1", "vcode5"):
        _held_and_final(found[name], "vdd")
    for name in ("vcode2", "vcode3", "vcode4"):
        assert found[name].split()[3] == "0"
    # the TX side holds its own level
    assert found["vsupply_tx"].endswith(" {vdd_tx}")
    assert found["vclock"].split()[3].startswith("PULSE(")
    assert "1.14" not in found["vword0"] + found["vtx_reset"] + found["vdata_left"]
    assert "v(xslice.clock_b)" in next(line for line in lines if line.startswith("wrdata"))


def test_tx_move_deck_sources_follow_the_tx_supply():
    found, lines = _move_deck("vdd_tx", 1.26)
    names = ["vsupply_tx", "vsupply_tx_neighbours", "vtx_reset", "vclock"]
    names += [f"vword{bit}" for bit in range(lane.WORD_BITS)] + [f"v{name}" for name in lane.NEIGHBOUR_STREAMS]
    for name in names:
        _held_and_final(found[name], "vdd_tx", 1.26)
    assert found["vsupply_rx"].endswith(" {vdd}") and found["vsupply_rx_neighbours"].endswith(" {vdd}")
    assert "1.26" not in found["vrx_reset"] + found["vcode0"]


def test_tx_move_clock_is_the_plain_pulse():
    found, _ = _move_deck("vdd_tx", 1.26)
    points = _values(found["vclock"].split(" ", 3)[3])
    rises = [(first[0] + second[0]) / 2 for first, second in zip(points, points[1:])
             if first[1] == "0" and second[1] != "0"]
    falls = [(first[0] + second[0]) / 2 for first, second in zip(points, points[1:])
             if first[1] != "0" and second[1] == "0"]
    assert rises[:3] == pytest.approx([lane.FIRST_CLOCK_EDGE + cycle * lane.CLOCK_PERIOD for cycle in range(3)])
    assert falls[0] - rises[0] == pytest.approx(lane.CLOCK_PERIOD / 2)
    assert all(second[0] - first[0] == pytest.approx(lane.CLOCK_EDGE) for first, second in zip(points, points[1:])
               if (first[1] == "0") != (second[1] == "0"))
    assert rises[-1] + lane.CLOCK_PERIOD >= STOP


def test_plain_deck_has_no_clock_b_probe():
    plan = lane.LanePlan(CORNER, 20, 1e-9, 9.5e-9, 20e-9, prbs.prbs7(32))
    text = lane.lane_deck(plan, "header.spice", "cells.spice")
    assert "clock_b" not in text and "PWL(0 {vdd}" not in text


@pytest.mark.parametrize("text, expected", [("vdd=1.14", ("vdd", 1.14)), ("vdd_tx=1.26", ("vdd_tx", 1.26))])
def test_move_argument(text, expected):
    assert lane.parse_move(text) == expected


@pytest.mark.parametrize("text", ["", "vdd", "vdd=", "vss=1.1", "vdd=abc", "vdd=-1", "vdd=nan", "ground_shift=0.1"])
def test_garbled_move_argument_fails(text):
    with pytest.raises(ValueError):
        lane.parse_move(text)


def test_lane_bench_refuses_a_garbled_move(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py"), "--move", "vdd=", "--out",
                             str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 2
    assert "--move" in result.stderr


def test_rx_supply_moves_only_with_vdd():
    time = np.array([0.0, MOVE_START, MOVE_START + 15e-9, 1e-6])
    moved = lane.rx_supply(CORNER, lane.SupplyMove("vdd", 1.14, MOVE_START, 30e-9), time)
    assert moved == pytest.approx([1.2, 1.2, 1.17, 1.14])
    assert lane.rx_supply(CORNER, lane.SupplyMove("vdd_tx", 1.14, MOVE_START, 30e-9), time) == pytest.approx([1.2] * 4)
    assert lane.rx_supply(CORNER, None, time) == pytest.approx([1.2] * 4)


# measurements

def test_crossings_against_a_moving_level():
    time = np.linspace(0, 10, 101)
    value = np.full(time.size, 0.5)
    level = 0.1 * time
    # the level passes 0.5 at 5, so the value falls through it there
    assert measure.crossings(time, value, level) == [(pytest.approx(5.0), -1)]
    assert measure.crossings(time, value, level, "rise") == []
    with pytest.raises(ValueError, match="values"):
        measure.crossings(time, value, level[:-1])


def test_short_window_compare():
    pattern = prbs.prbs7(127)
    received = [pattern[(40 + index) % 127] for index in range(32)]
    received[5] ^= 1
    errors = measure.errors_by_offset(received, pattern, least=8)
    assert int(np.argmin(errors)) == 40 and errors[40] == 1
    assert sorted(errors)[1] > 8
    with pytest.raises(ValueError, match="fewer than one pattern period"):
        measure.errors_by_offset(received, pattern)
    with pytest.raises(ValueError, match="fewer than the 33 needed"):
        measure.errors_by_offset(received, pattern, least=33)


@pytest.mark.parametrize("before, after, change", [
    (10, 12, 2), (12, 10, -2), (120, 3, 10), (3, 120, -10), (0, 63, 63), (0, 64, -63), (5, 5, 0),
])
def test_offset_change_wraps(before, after, change):
    assert measure.offset_change(before, after, 127) == change


def test_offset_change_refuses_garbled_input():
    with pytest.raises(ValueError):
        measure.offset_change(1.5, 2, 127)
    with pytest.raises(ValueError):
        measure.offset_change(1, 2, 0)


def test_sampling_place_known_answer():
    # data crossings every UI at 100 ps past the grid; sampling 230 ps after one, 270 ps before the next
    data = [100 * PS + index * UI for index in range(10)]
    edges = [330 * PS + index * UI for index in range(2, 7)]
    lead, lag = measure.sampling_place(data, edges)
    assert lead == pytest.approx(230 * PS) and lag == pytest.approx(270 * PS)


def test_sampling_place_takes_the_least_of_either_order():
    data = [0.0, UI, 2 * UI, 3 * UI, 4 * UI]
    # one edge early in its bit and one late: the lead comes from the first and the lag from the second
    lead, lag = measure.sampling_place(data, [UI + 60 * PS, 3 * UI + 410 * PS])
    assert (lead, lag) == (pytest.approx(60 * PS), pytest.approx(90 * PS))
    lead, lag = measure.sampling_place(data, [UI + 410 * PS, 3 * UI + 60 * PS])
    assert (lead, lag) == (pytest.approx(60 * PS), pytest.approx(90 * PS))


@pytest.mark.parametrize("data, edges, message", [
    ([], [1e-9], "no data crossings"),
    ([1e-9, 2e-9], [], "no sampling edges"),
    ([1e-9, 2e-9], [0.5e-9], "no data crossing before"),
    ([1e-9, 2e-9], [2.5e-9], "no data crossing after"),
    ([2e-9, 1e-9, 3e-9], [1.5e-9], "not in time order"),
    ([1e-9, float("nan")], [1.5e-9], "not finite"),
])
def test_sampling_place_fails_without_crossings_on_both_sides(data, edges, message):
    with pytest.raises(ValueError, match=message):
        measure.sampling_place(data, edges)


def _clock(first, count, period=lane.CLOCK_PERIOD):
    return sorted([(first + index * period, 1) for index in range(count)]
                  + [(first + (index + 0.5) * period, -1) for index in range(count)])


def test_mean_delay_over_more_than_a_period():
    receiver = _clock(0.3e-9, 10)
    arrivals = [(moment + (1730 * PS if sign > 0 else 1690 * PS), sign) for moment, sign in receiver[4:14]]
    nominal = {1: 1700 * PS, -1: 1700 * PS}
    assert measure.mean_delay(receiver, arrivals, nominal, 250 * PS) == pytest.approx(1710 * PS)
    # a nominal half a period out finds no crossing of its direction, nor does a swapped direction
    with pytest.raises(ValueError, match="no source crossing within"):
        measure.mean_delay(receiver, arrivals, {1: 1200 * PS, -1: 1200 * PS}, 250 * PS)
    with pytest.raises(ValueError, match="no source crossing within"):
        measure.mean_delay(receiver, [(moment, -sign) for moment, sign in arrivals], nominal, 250 * PS)


def test_tracked_delays_follow_a_path_that_moves_by_more_than_the_tolerance():
    # the delay falls from 1700 to 1300 ps in 20 ps steps, 400 ps in all against a tolerance of 250
    receiver = _clock(0.3e-9, 40)
    delays = [max(1300, 1700 - 20 * index) * PS for index in range(60)]
    arrivals = [(moment + delay, sign) for (moment, sign), delay in zip(receiver[4:64], delays)]
    found = measure.tracked_delays(receiver, list(reversed(arrivals)), {1: 1700 * PS, -1: 1700 * PS}, 250 * PS)
    assert [moment for moment, _ in found] == sorted(moment for moment, _ in arrivals)
    assert [delay for _, delay in found] == pytest.approx(delays)
    assert measure.mean_delay(receiver, arrivals[-10:], {1: 1300 * PS, -1: 1300 * PS}, 250 * PS) == \
        pytest.approx(1300 * PS)
    # a step of 400 ps between two arrivals is not followed
    jumped = arrivals[:10] + [(moment - 400 * PS, sign) for moment, sign in arrivals[10:20]]
    with pytest.raises(ValueError, match="no source crossing within"):
        measure.tracked_delays(receiver, jumped, {1: 1700 * PS, -1: 1700 * PS}, 250 * PS)


@pytest.mark.parametrize("receiver, arrivals, nominal, message", [
    ([(1e-9, 1)], [], {1: 1e-9}, "no arrival"),
    ([(1e-9, 1)], [(2e-9, 1)], {-1: 1e-9}, "no nominal delay"),
    ([(1e-9, -1)], [(2e-9, 1)], {1: 1e-9}, "no source crossing of direction 1"),
    ([(1e-9, 2)], [(2e-9, 1)], {1: 1e-9}, "not \\+1 or -1"),
    ([(1e-9, 1)], [(float("nan"), 1)], {1: 1e-9}, "not finite"),
])
def test_mean_delay_fails_on_missing_or_garbled_input(receiver, arrivals, nominal, message):
    with pytest.raises(ValueError, match=message):
        measure.mean_delay(receiver, arrivals, nominal, 250 * PS)


# the analysis of a record with the RX supply moved

STEP = 5e-12
EDGE = 20e-12
FIRST_WORD_EDGE = 9.3e-9
BEFORE = (11e-9, 11e-9 + 4 * WORD)
RAMP_START = BEFORE[1]
RAMP_STOP = RAMP_START + 30e-9
AFTER = (RAMP_STOP + 2 * WORD, RAMP_STOP + 18 * WORD)
RECORD_STOP = AFTER[1] + WORD / 2 + 50e-12
OFFSET = 21
SLIP = -3
FLIP_BEFORE = (1, 4)
FLIP_AFTER = (7, 2)
NRZ_PHASE = 140e-12
CLOCK_DELAY = 1680e-12
CLOCK_CHANGE = 23e-12
SKEW = 30e-12
DATA_PHASE = 70e-12


def _wave(time, edges, first, supply):
    """A logic wave from first that toggles at each edge with linear ramps of EDGE, high at the supply."""
    points, values, level = [time[0]], [first], first
    for edge in edges:
        points += [edge - EDGE / 2, edge + EDGE / 2]
        values += [level, 1 - level]
        level = 1 - level
    points.append(time[-1])
    values.append(level)
    return np.interp(time, points, values) * supply


def _record(path, move, clock_change=CLOCK_CHANGE, ramped=False):
    time = np.arange(0, RECORD_STOP + STEP / 2, STEP)
    plan = lane.LanePlan(CORNER, 20, 4.7e-9, 6.3e-9, RECORD_STOP, prbs.prbs7(64), 7.5e-9, move)
    supply = lane.rx_supply(CORNER, move, time)
    pattern = prbs.prbs7(127)

    word_edges = [FIRST_WORD_EDGE + index * WORD for index in range(int((RECORD_STOP - FIRST_WORD_EDGE) / WORD) + 1)]
    word_clock = _wave(time, sorted(word_edges + [edge + WORD / 2 for edge in word_edges]), 0, supply)
    words = np.zeros((lane.WORD_BITS, time.size))
    for index, edge in enumerate(word_edges):
        slip = SLIP if edge > RAMP_STOP else 0
        bits = [pattern[(OFFSET + lane.WORD_BITS * index + slip + bit) % 127] for bit in range(lane.WORD_BITS)]
        first_before = next(number for number, moment in enumerate(word_edges) if moment > BEFORE[0])
        first_after = next(number for number, moment in enumerate(word_edges) if moment > AFTER[0])
        if index == first_before + FLIP_BEFORE[0]:
            bits[FLIP_BEFORE[1]] ^= 1
        if index == first_after + FLIP_AFTER[0]:
            bits[FLIP_AFTER[1]] ^= 1
        span = (time >= edge + 150e-12) & (time < edge + 150e-12 + WORD)
        for bit in range(lane.WORD_BITS):
            words[bit, span] = bits[bit]
    words *= supply

    # the clock receiver toggles each UI; the sampling clock follows it by CLOCK_DELAY, CLOCK_CHANGE more
    # after the ramp, and clock_b rises SKEW after the clock falls
    count = int(RECORD_STOP / UI)
    nrz_edges = [NRZ_PHASE + index * UI for index in range(1, count)]
    if ramped:
        clock_edges = [edge + CLOCK_DELAY + clock_change * np.clip((edge - RAMP_START) / (RAMP_STOP - RAMP_START), 0, 1)
                       for edge in nrz_edges]
    else:
        clock_edges = [edge + CLOCK_DELAY + (clock_change if edge > RAMP_START else 0) for edge in nrz_edges]
    clock_edges = [edge for edge in clock_edges if edge < RECORD_STOP - EDGE]
    waves = {
        "v(xslice.data_nrz)": _wave(time, [DATA_PHASE + index * UI for index in range(1, count)], 0, supply),
        "v(xslice.data_line)": np.zeros(time.size),
        "v(xslice.clock_nrz)": _wave(time, nrz_edges, 0, supply),
        "v(xslice.clock)": _wave(time, clock_edges, 0, supply),
        "v(xslice.clock_b)": _wave(time, [edge + SKEW for edge in clock_edges if edge + SKEW < RECORD_STOP - EDGE],
                                   1, supply),
        "v(rx_word_clock)": word_clock,
        "i(vsupply_tx)": np.full(time.size, -3e-3),
        "i(vsupply_rx)": np.full(time.size, -5e-3),
    }
    for bit in range(lane.WORD_BITS):
        waves[f"v(rx_word{bit})"] = words[bit]
    columns = []
    for _, vector in lane.MOVE_PROBES:
        columns += [time, waves[vector]]
    np.savetxt(path, np.column_stack(columns))
    return plan, word_edges


LOG = "Total analysis time (seconds) = 600.0\nTransient timepoints = 40000\n"
NOMINAL = {1: 1700e-12, -1: 1710e-12}


@pytest.fixture(scope="module")
def moved(tmp_path_factory):
    path = tmp_path_factory.mktemp("move") / "lane.dat"
    plan, word_edges = _record(path, lane.SupplyMove("vdd", 1.14, RAMP_START, 30e-9))
    result = lane.analyse_move(plan, path, LOG, prbs.prbs7(127), BEFORE, AFTER, WORD / 2, NOMINAL)
    return result, word_edges


def test_move_windows_and_errors(moved):
    result, word_edges = moved
    first = next(index for index, moment in enumerate(word_edges) if moment > BEFORE[0])
    first_after = next(index for index, moment in enumerate(word_edges) if moment > AFTER[0])
    assert (result.bits_before, result.bits_after) == (32, 128)
    assert result.errors_before == 1
    assert result.alignment_before == (OFFSET + lane.WORD_BITS * first) % 127
    assert result.errors_after_best == 1
    assert result.alignment_after == (result.alignment_before + SLIP) % 127
    assert result.alignment_change == SLIP

    # at the trained alignment the slipped stream is compared against itself unslipped
    pattern = prbs.prbs7(127)
    start = OFFSET + lane.WORD_BITS * first_after
    received = [pattern[(start + SLIP + index) % 127] for index in range(128)]
    received[lane.WORD_BITS * FLIP_AFTER[0] + FLIP_AFTER[1]] ^= 1
    expected = sum(bit != pattern[(start + index) % 127] for index, bit in enumerate(received))
    assert expected > 40 and result.errors_after == expected

    # the words of the ramp and settling time carry the slip after the ramp's end
    between = [index for index, moment in enumerate(word_edges) if BEFORE[1] < moment <= AFTER[0]]
    assert result.bits_between == lane.WORD_BITS * len(between)
    assert result.errors_between > 0


def test_move_eye_place(moved):
    result, _ = moved
    lead = (NRZ_PHASE + CLOCK_DELAY - DATA_PHASE) % UI
    assert result.before_lead == pytest.approx(lead, abs=1 * PS)
    assert result.before_lag == pytest.approx(UI - lead - SKEW, abs=1 * PS)
    assert result.after_lead == pytest.approx(lead + CLOCK_CHANGE, abs=1 * PS)
    assert result.after_lag == pytest.approx(UI - lead - SKEW - CLOCK_CHANGE, abs=1 * PS)


def test_move_clock_path(moved):
    result, _ = moved
    assert result.clock_delay_before == pytest.approx(CLOCK_DELAY, abs=1 * PS)
    assert result.clock_path_change == pytest.approx(CLOCK_CHANGE, abs=0.5 * PS)
    assert (result.timepoints, result.cpu_seconds) == (40000, 600.0)


def test_move_clock_path_followed_through_a_ramp_longer_than_the_pairing(tmp_path):
    # 400 ps earlier over the ramp, more than the quarter period within which one pair is sought
    path = tmp_path / "lane.dat"
    plan, _ = _record(path, lane.SupplyMove("vdd", 1.26, RAMP_START, 30e-9), -400e-12, ramped=True)
    result = lane.analyse_move(plan, path, LOG, prbs.prbs7(127), BEFORE, AFTER, WORD / 2, NOMINAL)
    assert result.clock_delay_before == pytest.approx(CLOCK_DELAY, abs=1 * PS)
    assert result.clock_path_change == pytest.approx(-400e-12, abs=0.5 * PS)


def test_move_analysis_fails_without_the_clock_b_column(tmp_path):
    path = tmp_path / "lane.dat"
    plan, _ = _record(path, lane.SupplyMove("vdd", 1.14, RAMP_START, 30e-9))
    columns = np.loadtxt(path)
    np.savetxt(path, columns[:, :-2])
    with pytest.raises(ValueError, match="columns"):
        lane.analyse_move(plan, path, LOG, prbs.prbs7(127), BEFORE, AFTER, WORD / 2, NOMINAL)


def test_move_analysis_fails_when_a_window_lies_past_the_record(tmp_path):
    path = tmp_path / "lane.dat"
    plan, _ = _record(path, lane.SupplyMove("vdd", 1.14, RAMP_START, 30e-9))
    with pytest.raises(ValueError, match="no word read in the after window"):
        lane.analyse_move(plan, path, LOG, prbs.prbs7(127), BEFORE, (RECORD_STOP, RECORD_STOP + WORD), WORD / 2,
                          NOMINAL)
    with pytest.raises(ValueError, match="clock path through the move: .*no source crossing within"):
        lane.analyse_move(plan, path, LOG, prbs.prbs7(127), BEFORE, AFTER, WORD / 2, {1: 1200e-12, -1: 1210e-12})


# the lane bench's move run, with the model bench, the prerun, the deck's run and its reading
# stood in for; the deck itself is written and checked with its declared move

_spec = importlib.util.spec_from_file_location("lane_bench_move", ROOT / "benches" / "lane.py")
lane_bench = importlib.util.module_from_spec(_spec)
sys.modules["lane_bench_move"] = lane_bench
_spec.loader.exec_module(lane_bench)


class StandInModel:
    def __init__(self):
        self.figures = {"delay_code": 20, "eye_ui": 0.9}
        self.values = {"delay_rise_ps": [1000.0 + 17 * code for code in range(lane.CODES)],
                       "delay_fall_ps": [1010.0 + 17 * code for code in range(lane.CODES)]}
        self.pattern = [lane.lane_pattern(lane.LANE_BITS)[0]]
        self.stdout = "delay_code=20\n"
        self.stderr = ""


def _move_result(bits_before=32, bits_after=128):
    return lane.MoveResult(0, bits_before, 10, 3, bits_after, 12, 0, 2, 5, 72, 240e-12, 215e-12, 262e-12,
                           193e-12, 1.7e-9, 1.722e-9, 40000, 1800.0, 270)


def _move_run(tmp_path, monkeypatch, move=("vdd", 1.14), result=None, corner="typical"):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    corner = lane.corner_from_table(corner)
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(spice.header_text(corner.name))
    netlist.write_text((ROOT / "tests" / "cases" / "deck" / "standin_cells.sp").read_text())
    monkeypatch.setattr(lane_bench.model_bench, "measure_and_train", lambda *args, **kwargs: StandInModel())
    monkeypatch.setattr(lane_bench, "finish_prerun",
                        lambda *args: (3405.5e-12, [4.3e-9 + index * 1e-9 for index in range(6)], 271e-12))
    decks = []

    def start(text, folder, name, check=None):
        deck = Path(folder) / f"{name}.sp"
        deck.write_text(text)
        decks.append(check(deck))
        return deck
    monkeypatch.setattr(lane_bench.spice, "start", start)
    monkeypatch.setattr(lane_bench.spice, "finish_reporting", lambda running, report, every=60.0: "log")
    calls = []

    def analyse(plan, path, log, pattern, before, after, sample_delay, nominal):
        calls.append((plan, before, after, nominal))
        if isinstance(result, Exception):
            raise result
        return result or _move_result()
    monkeypatch.setattr(lane_bench.lane, "analyse_move", analyse)
    monkeypatch.setattr(lane_bench, "predicted_alignment", lambda *args: "model's predicted alignment 10 or 12")
    arguments = argparse.Namespace(code=None, reset_shift=0.0, move=move)
    code = lane_bench.lane_run(arguments, corner, header, netlist, tmp_path, None)
    return code, calls, decks


def _figures(output):
    found = {}
    for line in output.splitlines():
        name, equals, value = line.partition("=")
        if equals:
            assert " " not in name.strip(), f"a diagnostic with '=': {line}"
            found[name.strip()] = float(value)
    return found


def test_move_run_prints_every_figure(tmp_path, monkeypatch, capsys):
    code, calls, decks = _move_run(tmp_path, monkeypatch)
    output = capsys.readouterr().out
    assert code == 0, output
    figures = _figures(output)
    assert figures == {
        "errors_before": 0, "bits_before": 32, "alignment_bits": 10, "errors_after": 3, "bits_after": 128,
        "alignment_after_bits": 12, "errors_after_best": 0, "alignment_change_bits": 2,
        "before_lead_ps": 240.0, "before_lag_ps": 215.0, "after_lead_ps": 262.0, "after_lag_ps": 193.0,
        "clock_path_change_ps": 22.0, "delay_code": 20, "simulated_bits": 270, "timepoints_per_bit": 148.1,
        "cpu_seconds_per_bit": 6.667}
    assert "neither the alignment window check nor the model against transistors applies" in output
    assert decks and decks[0] == sorted(deckcheck.blocks())

    # the windows follow the release: two words, four before, the ramp and two words, sixteen after
    plan, before, after, nominal = calls[0]
    release = 4.3e-9 + 1e-9 + 0.5e-9
    assert before == pytest.approx((release + 2 * WORD, release + 6 * WORD))
    assert plan.move == lane.SupplyMove("vdd", 1.14, before[1], 30e-9)
    assert after == pytest.approx((before[1] + 30e-9 + 2 * WORD, before[1] + 30e-9 + 18 * WORD))
    assert plan.stop == pytest.approx(after[1] + WORD / 2)
    assert nominal == {1: pytest.approx(1340e-12), -1: pytest.approx(1350e-12)}
    assert plan.sent_bits == prbs.prbs7(len(plan.sent_bits), lane.VICTIM_SEED)
    assert len(plan.sent_bits) * UI >= plan.stop - plan.word_launch > lane.LANE_BITS * UI


def test_move_run_of_the_tx_supply_passes_its_deck_check(tmp_path, monkeypatch, capsys):
    code, calls, decks = _move_run(tmp_path, monkeypatch, ("vdd_tx", 1.26), corner="slow")
    assert code == 0
    text = (tmp_path / "lane.sp").read_text()
    assert "vsupply_tx vdd_tx vss_tx PWL(0 {vdd_tx} " in text and text.count(" 1.26") > 100
    assert "vdd_tx moved to 1.26 V" in text.splitlines()[0]


@pytest.mark.parametrize("bits_before, bits_after, message", [
    (24, 128, "only 24 bits compared before the move, at least 32 needed"),
    (32, 120, "only 120 bits compared after the move, at least 128 needed"),
])
def test_move_run_fails_too_few_bits(tmp_path, monkeypatch, capsys, bits_before, bits_after, message):
    code, _, _ = _move_run(tmp_path, monkeypatch, result=_move_result(bits_before, bits_after))
    assert code == 1
    assert f"lane failed: {message}" in capsys.readouterr().out


def test_move_run_fails_when_the_record_cannot_be_read(tmp_path, monkeypatch, capsys):
    code, _, _ = _move_run(tmp_path, monkeypatch, result=ValueError("no word read in the after window"))
    assert code == 1
    output = capsys.readouterr().out
    assert "lane failed: no word read in the after window" in output
    assert "errors_after" not in output
