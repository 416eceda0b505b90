import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import word_timing  # noqa: E402
from pulselane import lane, wordtiming  # noqa: E402

VDD = 1.0
STEP = 1e-12
STOP = 30e-9
EDGE = 50e-12
PERIOD = 4e-9
TIME = np.arange(0, STOP, STEP)


def wave(moments, start_high=False, edge=EDGE):
    """Trapezoid toggling with its 50 % crossing at each moment."""
    value = np.full(TIME.size, VDD if start_high else 0.0)
    level = value[0]
    for moment in sorted(moments):
        target = VDD - level
        ramp = np.clip((TIME - (moment - edge / 2)) / edge, 0, 1)
        mask = TIME >= moment - edge / 2
        value[mask] = level + (target - level) * ramp[mask]
        level = target
    return value


def word_clock(first_rise=1e-9, high=PERIOD / 2):
    rises = list(np.arange(first_rise, STOP - 1e-9, PERIOD))
    return rises, [moment + high for moment in rises], wave(rises + [moment + high for moment in rises])


# tx data window

def test_setup_is_taken_before_the_falling_edge():
    # a 2.5 ns high phase keeps the rising edges 1.5 ns from the falling ones, so a swapped
    # edge reads figures near 1.5 or 2.5 ns
    _, falls, clock = word_clock(high=2.5e-9)
    pins = {"late": wave([fall - 200e-12 for fall in falls]), "early": wave([fall - 300e-12 for fall in falls])}
    setup, hold = wordtiming.data_window(TIME, clock, pins, VDD / 2, 5e-9, 25e-9)
    assert setup * 1e12 == pytest.approx(300, abs=1)
    assert hold * 1e12 == pytest.approx(-200, abs=1)


def test_hold_is_taken_after_the_falling_edge():
    _, falls, clock = word_clock(high=2.5e-9)
    pins = {"short": wave([fall + 120e-12 for fall in falls]), "long": wave([fall + 260e-12 for fall in falls])}
    setup, hold = wordtiming.data_window(TIME, clock, pins, VDD / 2, 5e-9, 25e-9)
    assert hold * 1e12 == pytest.approx(260, abs=1)
    assert setup * 1e12 == pytest.approx(-120, abs=1)


def test_a_change_just_ahead_of_the_edge_is_a_negative_hold():
    _, falls, clock = word_clock()
    pins = {"bit": wave([fall - 40e-12 for fall in falls])}
    _, hold = wordtiming.data_window(TIME, clock, pins, VDD / 2, 5e-9, 25e-9)
    assert hold * 1e12 == pytest.approx(-40, abs=1)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_data_window_takes_the_largest_of_either_pin(order):
    _, falls, clock = word_clock()
    offsets = {"a": -250e-12, "b": 150e-12}
    pins = {name: wave([fall + offsets[name] for fall in falls]) for name in order}
    setup, hold = wordtiming.data_window(TIME, clock, pins, VDD / 2, 5e-9, 25e-9)
    assert setup * 1e12 == pytest.approx(250, abs=1)
    assert hold * 1e12 == pytest.approx(150, abs=1)


def test_data_window_fails_on_a_pin_that_never_changes():
    _, falls, clock = word_clock()
    pins = {"moving": wave([fall - 200e-12 for fall in falls]), "stuck": np.zeros(TIME.size)}
    with pytest.raises(ValueError, match="stuck"):
        wordtiming.data_window(TIME, clock, pins, VDD / 2, 5e-9, 25e-9)


def test_data_window_fails_without_a_falling_edge():
    _, falls, clock = word_clock()
    pins = {"pin": wave([fall - 200e-12 for fall in falls])}
    with pytest.raises(ValueError, match="no fall clock edge"):
        wordtiming.data_window(TIME, clock, pins, VDD / 2, 3.2e-9, 4.8e-9)


def test_data_window_fails_on_a_garbled_wave():
    _, falls, clock = word_clock()
    pin = wave([fall - 200e-12 for fall in falls])
    pin[1000] = math.nan
    with pytest.raises(ValueError):
        wordtiming.data_window(TIME, clock, {"pin": pin}, VDD / 2, 5e-9, 25e-9)


# rx clock to output

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_clock_to_output_takes_the_shortest_and_longest(order):
    # a 1.5 ns high phase puts the falling edges 1.5 ns after the rising ones
    rises, _, clock = word_clock(high=1.5e-9)
    delays = {"a": 180e-12, "b": 330e-12}
    outputs = {name: wave([rise + delays[name] for rise in rises]) for name in order}
    shortest, longest = wordtiming.clock_to_output(TIME, clock, outputs, VDD, 5e-9, 25e-9)
    assert shortest * 1e12 == pytest.approx(180, abs=1)
    assert longest * 1e12 == pytest.approx(330, abs=1)


def test_clock_to_output_by_data_edge():
    rises, _, clock = word_clock()
    moments = [rise + (140e-12 if index % 2 == 0 else 410e-12) for index, rise in enumerate(rises)]
    shortest, longest = wordtiming.clock_to_output(TIME, clock, {"bit": wave(moments)}, VDD, 5e-9, 25e-9)
    assert (shortest * 1e12, longest * 1e12) == (pytest.approx(140, abs=1), pytest.approx(410, abs=1))


def test_clock_to_output_counts_a_glitch_in_the_shortest():
    rises, _, clock = word_clock()
    moments = []
    for rise in rises:
        moments += [rise + 60e-12, rise + 120e-12, rise + 300e-12]
    shortest, longest = wordtiming.clock_to_output(TIME, clock, {"bit": wave(moments, edge=20e-12)}, VDD,
                                                   5e-9, 25e-9)
    assert shortest * 1e12 == pytest.approx(60, abs=1)
    assert longest * 1e12 == pytest.approx(300, abs=1)


def test_clock_to_output_fails_on_a_missing_change():
    rises, _, clock = word_clock()
    moments = [rise + 200e-12 for rise in rises if not 12e-9 < rise < 14e-9]
    with pytest.raises(ValueError, match="no change"):
        wordtiming.clock_to_output(TIME, clock, {"bit": wave(moments)}, VDD, 5e-9, 25e-9)


def test_clock_to_output_fails_on_an_output_that_does_not_reach_the_rail():
    rises, _, clock = word_clock()
    moments = [rise + 200e-12 for rise in rises]
    value = wave(moments)
    # the rise after the clock edge at 9 ns stops at 0.7 of the supply until the next edge
    stalled = (TIME >= moments[2]) & (TIME < rises[3])
    value[stalled] = np.minimum(value[stalled], 0.7 * VDD)
    with pytest.raises(ValueError, match="within 10 %"):
        wordtiming.clock_to_output(TIME, clock, {"bit": value}, VDD, 5e-9, 25e-9)


# transitions, charge and the wire

@pytest.mark.parametrize("edges", [(100e-12, 200e-12), (200e-12, 100e-12)])
def test_transition_is_the_slowest_edge(edges):
    value = wave([5e-9], edge=edges[0])
    value = np.where(TIME < 10e-9, value, wave([5e-9, 12e-9], edge=edges[1]))
    assert wordtiming.transition(TIME, value, 0.0, VDD, 1e-9) * 1e12 == pytest.approx(160, abs=1)


@pytest.mark.parametrize("farads", [(2e-15, 3e-15), (3e-15, 2e-15)])
def test_edge_capacitance_from_the_charge_of_each_edge(farads):
    current = np.zeros(TIME.size)
    edges = [5e-9, 9e-9]
    for edge, capacitance in zip(edges, farads):
        inside = (TIME >= edge - 30e-12) & (TIME < edge + 30e-12)
        current[inside] = capacitance * VDD / 60e-12 * (1 if edge == edges[0] else -1)
    assert wordtiming.edge_capacitance(TIME, current, VDD, edges, 1e-9) * 1e15 == pytest.approx(3.0, rel=0.02)


def test_edge_capacitance_fails_near_the_end():
    with pytest.raises(ValueError, match="ends"):
        wordtiming.edge_capacitance(TIME, np.zeros(TIME.size), VDD, [STOP - 0.5e-9], 1e-9)


def test_elmore_delay_of_a_wire_into_a_load():
    assert wordtiming.elmore_delay(1000.0, 100e-15, 10e-15) * 1e12 == pytest.approx(60.0)
    with pytest.raises(ValueError):
        wordtiming.elmore_delay(-1.0, 100e-15, 0.0)
    with pytest.raises(ValueError):
        wordtiming.elmore_delay(1000.0, math.nan, 0.0)


def test_ladder_carries_the_whole_wire_from_start_to_end():
    lines = wordtiming.ladder_lines("route0", "near", "far", "gnd", 1800.0, 150e-15, segments=10)
    resistors = [line.split() for line in lines if line.startswith("r")]
    capacitors = [line.split() for line in lines if line.startswith("c")]
    assert sum(float(fields[3]) for fields in resistors) == pytest.approx(1800.0)
    assert sum(float(fields[3]) for fields in capacitors) == pytest.approx(150e-15)
    assert resistors[0][1] == "near" and resistors[-1][2] == "far"
    assert all(first[2] == second[1] for first, second in zip(resistors, resistors[1:]))
    assert all(fields[2] == "gnd" for fields in capacitors)


# search and worst corners

def test_search_finds_the_boundary_and_returns_its_figures():
    offset, figures = wordtiming.search_boundary(lambda x: (x >= 123.4, x * 2), -300.0, 700.0, 2.0)
    assert 123.4 <= offset < 125.4
    assert figures == offset * 2


def test_search_fails_when_the_low_end_passes_or_the_high_end_fails():
    with pytest.raises(ValueError, match="low end"):
        wordtiming.search_boundary(lambda x: (True, x), -300.0, 700.0, 2.0)
    with pytest.raises(ValueError, match="high end"):
        wordtiming.search_boundary(lambda x: (False, None), -300.0, 700.0, 2.0)


@pytest.mark.parametrize("values", [(0.31, 0.52, 0.24), (0.24, 0.52, 0.31), (0.52, 0.24, 0.31)])
def test_worst_over_corners_in_any_order(values):
    rows = [(corner, "figure", value, "ns") for corner, value in zip(("typical", "slow", "fast"), values)]
    corners = ("typical", "slow", "fast")
    assert wordtiming.worst(rows, "figure", max, corners) == 0.52
    assert wordtiming.worst(rows, "figure", min, corners) == 0.24


def test_worst_fails_on_a_missing_corner_or_value():
    rows = [("typical", "figure", 0.3, "ns"), ("slow", "figure", 0.5, "ns")]
    with pytest.raises(ValueError, match="fast"):
        wordtiming.worst(rows, "figure", max, ("typical", "slow", "fast"))
    with pytest.raises(ValueError, match="not finite"):
        wordtiming.worst(rows + [("fast", "figure", math.nan, "ns")], "figure", max, ("typical", "slow", "fast"))


def test_table_lines():
    text = wordtiming.table_text([("slow", "tx_setup_at_pin", 123.456, "ps")])
    assert text.splitlines()[1].split() == ["slow", "tx_setup_at_pin", "123.456", "ps"]


# the bench's decks and port figures

def test_words_alternate_so_every_bit_changes_at_every_word():
    bits = word_timing.alternating_bits(4)
    words = [bits[index:index + lane.WORD_BITS] for index in range(0, len(bits), lane.WORD_BITS)]
    for first, second in zip(words, words[1:]):
        assert all(a != b for a, b in zip(first, second))


def test_route_goes_between_each_word_source_and_its_pin():
    from tx_timing import tx_deck
    deck = tx_deck("slow", "header.spice", "cells.spice", "", [0] * lane.WORD_BITS, 0.0, 8e-9, ["v(word0)"],
                   "out.dat")
    routed = word_timing.with_route(deck)
    for bit in range(lane.WORD_BITS):
        assert f"rword{bit} word{bit}_source word{bit}_port 1000" in routed
        assert f"rroute{bit}_9 route{bit}_9 word{bit} " in routed
    with pytest.raises(ValueError, match="found 0 times"):
        word_timing.with_route(deck.replace("rword3 ", "rword_three "))


@pytest.mark.parametrize("length", [0.0, 435.0])
def test_rx_deck_loads_each_word_bit(length):
    deck, nodes = word_timing.rx_deck("slow", "header.spice", "cells.spice", length)
    assert "pulse(0 {vdd} 0.18n" not in deck
    assert "vdata data_source 0 PWL(" in deck
    end = "port" if length else "word"
    assert nodes == [f"v({end}{bit})" for bit in range(lane.WORD_BITS)]
    for bit in range(lane.WORD_BITS):
        assert f"cinput{bit} {end}{bit} 0 " in deck
    resistors = [line.split() for line in deck.splitlines() if line.startswith("rroute0_")]
    expected = length * word_timing.ROUTE_OHMS / word_timing.ROUTE_LENGTH_UM
    assert sum(float(fields[3]) for fields in resistors) == pytest.approx(expected)


def test_port_figures_take_the_worst_corner_and_list_a_missing_one():
    corners = ("typical", "slow", "fast")
    rows = []
    for corner, scale in zip(corners, (1.0, 2.0, 0.5)):
        rows += [(corner, "tx_output_delay_max", 0.2 * scale, "ns"), (corner, "tx_output_delay_min", -0.1 * scale, "ns"),
                 (corner, "tx_port_load", 0.15 + 0.001 * scale, "pF"),
                 (corner, "rx_clock_to_output_min_0um", 150 * scale, "ps")]
    ports, failures = word_timing.sdc_rows(rows, corners)
    values = {name: value for _, name, value, _ in ports}
    assert values["tx_output_delay_max"] == pytest.approx(0.4)
    assert values["tx_output_delay_min"] == pytest.approx(-0.2)
    assert values["tx_port_load"] == pytest.approx(0.152)
    assert values["rx_input_delay_min"] == pytest.approx(0.075)
    assert "rx_input_delay_max" not in values
    assert len(failures) == 1 and "rx_input_delay_max" in failures[0]
