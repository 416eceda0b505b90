import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from capture import capture_timing  # noqa: E402

VDD = 1.0
STEP = 1e-12
STOP = 20e-9
EDGE = 50e-12


def wave(rises, falls, start_high=False, edge=EDGE, rise_edges=None):
    """Trapezoid with 50 % crossings at the given times; rise_edges gives the ramp of some
    rises by their index."""
    time = np.arange(0, STOP, STEP)
    widths = {rises[index]: width for index, width in (rise_edges or {}).items()}
    events = sorted([(moment, 1) for moment in rises] + [(moment, -1) for moment in falls])
    value = np.full(time.size, VDD if start_high else 0.0)
    level = VDD if start_high else 0.0
    for moment, direction in events:
        ramp_edge = widths.get(moment, edge) if direction > 0 else edge
        ramp = np.clip((time - (moment - ramp_edge / 2)) / ramp_edge, 0, 1)
        target = VDD if direction > 0 else 0.0
        mask = time >= moment - ramp_edge / 2
        value[mask] = level + (target - level) * ramp[mask]
        level = target
    return time, value


def square(first_rise, period, high, delay=0.0):
    rises = [first_rise + delay + period * k for k in range(int(STOP / period) + 1)
             if first_rise + delay + period * k < STOP - 1e-9]
    falls = [moment + high for moment in rises if moment + high < STOP - 1e-9]
    return rises, falls


def moved(moments, later):
    """moments with later[index] added to the one of each index given."""
    return [moment + later.get(index, 0.0) for index, moment in enumerate(moments)]


def waves(phase1_rise=300e-12, phase1_fall=350e-12, phase0_fall=280e-12, phase0_rise=600e-12,
          local0=420e-12, local1=380e-12, word=250e-12, even=150e-12, odd=170e-12, drop=None,
          later=None, word_rise_edges=None):
    """later maps a net to {index of its rising edge: extra delay}; word_rise_edges gives the
    ramp of some word-clock rises by their index."""
    later = later or {}
    launch = 1e-9 * np.arange(0, 20)
    divider = launch + 0.5e-9
    time, clock = wave(*square(0.0, 1e-9, 0.5e-9))
    _, clock_b = wave(*square(0.5e-9, 1e-9, 0.5e-9))
    # each net follows one clock_b edge of four, the capture edges of one word
    _, phase1 = wave(moved([d + phase1_rise for d in divider[1::4]], later.get("phase1", {})),
                     [d + phase1_fall for d in divider[3::4]])
    _, phase0 = wave([d + phase0_rise for d in divider[2::4]], [d + phase0_fall for d in divider[0::4]],
                     start_high=True)
    _, phase0_local = wave(moved([d + local0 for d in divider[0::4]], later.get("phase0_local", {})),
                           [d + local0 + 2e-9 for d in divider[0::4]])
    _, phase1_local = wave(moved([d + local1 for d in divider[3::4]], later.get("phase1_local", {})),
                           [d + local1 + 2e-9 for d in divider[3::4]])
    _, word_clock = wave(moved([d + word for d in divider[2::4]], later.get("word_clock", {})),
                         [d + word + 2e-9 for d in divider[2::4]], edge=100e-12, rise_edges=word_rise_edges)
    _, even_wave = wave([m + even for m in launch[0::2]], [m + even for m in launch[1::2]])
    _, odd_wave = wave([m + odd for m in launch[1::2]], [m + odd for m in launch[2::2]])
    result = {"clock": clock, "clock_b": clock_b, "phase0": phase0, "phase1": phase1,
              "phase0_local": phase0_local, "phase1_local": phase1_local,
              "word_clock": word_clock, "even": even_wave, "odd": odd_wave}
    if drop:
        result[drop] = np.zeros(time.size)
    return time, result


def test_known_delays_and_slacks():
    time, signals = waves()
    figures = capture_timing(time, signals, VDD, 6e-9)
    ps = {name: value * 1e12 for name, value in figures.items()}
    assert ps["phase1_rise_delay"] == pytest.approx(300, abs=0.5)
    assert ps["phase1_fall_delay"] == pytest.approx(350, abs=0.5)
    assert ps["phase0_fall_delay"] == pytest.approx(280, abs=0.5)
    assert ps["phase0_rise_delay"] == pytest.approx(600, abs=0.5)
    assert ps["word_clock_rise_delay"] == pytest.approx(250, abs=0.5)
    assert ps["phase1_slack"] == pytest.approx(200, abs=0.5)
    assert ps["phase0_local_slack"] == pytest.approx(80, abs=0.5)
    assert ps["phase1_local_slack"] == pytest.approx(120, abs=0.5)
    assert ps["word_clock_slack"] == pytest.approx(250, abs=0.5)
    # the earlier of even and odd sets the data slack
    assert ps["phase1_data_slack"] == pytest.approx(350, abs=0.5)
    assert ps["word_clock_rise_time"] == pytest.approx(80, abs=0.5)


@pytest.mark.parametrize("early, late", [(150e-12, 190e-12), (190e-12, 150e-12)])
def test_data_slack_takes_the_earlier_output(early, late):
    time, signals = waves(even=early, odd=late)
    figures = capture_timing(time, signals, VDD, 6e-9)
    assert figures["phase0_local_data_slack"] * 1e12 == pytest.approx(80 + 150, abs=0.5)


def test_late_capture_gives_negative_slack():
    time, signals = waves(local1=560e-12)
    figures = capture_timing(time, signals, VDD, 6e-9)
    assert figures["phase1_local_slack"] * 1e12 == pytest.approx(-60, abs=0.5)


@pytest.mark.parametrize("net", ["phase1", "phase0_local", "word_clock", "clock"])
def test_missing_edges_fail(net):
    time, signals = waves(drop=net)
    with pytest.raises(ValueError):
        capture_timing(time, signals, VDD, 6e-9)


# the capture edges that the figures read, after the start at 6 ns and 2 ns before the end:
# phase1 rises at 9.8, 13.8 and 17.8 ns (indices 2 to 4), phase0_local at 8.92, 12.92 and
# 16.92 ns (indices 2 to 4), phase1_local at 7.88, 11.88 and 15.88 ns (indices 1 to 3), the
# word clock at 6.75, 10.75 and 14.75 ns (indices 1 to 3); one word's edge is made later,
# first in the earliest of them and then in the last, so the worst is neither the first nor
# the last value alone
ONE_LATE = [
    ("phase1", 2, 4),
    ("phase0_local", 2, 4),
    ("phase1_local", 1, 3),
    ("word_clock", 1, 3),
]
NORMAL_SLACK = {"phase1": 200, "phase0_local": 80, "phase1_local": 120, "word_clock": 250}
NORMAL_DATA_SLACK = {"phase1": 350, "phase0_local": 230, "phase1_local": 270, "word_clock": 400}


@pytest.mark.parametrize("net, first, last", ONE_LATE)
@pytest.mark.parametrize("order", ["late word first", "late word last"])
def test_worst_slack_is_the_late_word_in_either_order(net, first, last, order):
    index = first if order == "late word first" else last
    time, signals = waves(later={net: {index: 60e-12}})
    figures = capture_timing(time, signals, VDD, 6e-9)
    assert figures[f"{net}_slack"] * 1e12 == pytest.approx(NORMAL_SLACK[net] - 60, abs=0.5)
    assert figures[f"{net}_data_slack"] * 1e12 == pytest.approx(NORMAL_DATA_SLACK[net] - 60, abs=0.5)
    # the other nets keep their slack
    for other in NORMAL_SLACK:
        if other != net:
            assert figures[f"{other}_slack"] * 1e12 == pytest.approx(NORMAL_SLACK[other], abs=0.5)


@pytest.mark.parametrize("order", ["late word first", "late word last"])
def test_worst_delay_is_the_late_word_in_either_order(order):
    # phase1 rises 300 ps after its clock_b edge and the word clock 250 ps, one word's 40 ps later
    phase1, word = (2, 1) if order == "late word first" else (4, 3)
    time, signals = waves(later={"phase1": {phase1: 40e-12}, "word_clock": {word: 40e-12}})
    figures = capture_timing(time, signals, VDD, 6e-9)
    assert figures["phase1_rise_delay"] * 1e12 == pytest.approx(340, abs=0.5)
    assert figures["word_clock_rise_delay"] * 1e12 == pytest.approx(290, abs=0.5)
    assert figures["phase1_fall_delay"] * 1e12 == pytest.approx(350, abs=0.5)


@pytest.mark.parametrize("index", [1, 4])
def test_slowest_word_clock_rise_in_either_order(index):
    # 10 to 90 % of a 100 ps ramp is 80 ps; one rise ramps over 150 ps, 120 ps; the rise time
    # reads every rise after the start, up to the one at 18.75 ns (index 4)
    time, signals = waves(word_rise_edges={index: 150e-12})
    figures = capture_timing(time, signals, VDD, 6e-9)
    assert figures["word_clock_rise_time"] * 1e12 == pytest.approx(120, abs=1)
