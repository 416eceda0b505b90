import math

import numpy as np
import pytest

from pulselane import measure, prbs

UI = 500e-12
PS = 1e-12


# crossings

def test_crossings_on_a_triangle():
    time = [0.0, 1.0, 2.0, 3.0]
    value = [0.0, 1.0, 0.0, 1.0]
    assert measure.crossings(time, value, 0.25) == [(0.25, 1), (1.75, -1), (2.25, 1)]
    assert measure.crossings(time, value, 0.25, edge="rise") == [(0.25, 1), (2.25, 1)]
    assert measure.crossings(time, value, 0.25, edge="fall") == [(1.75, -1)]


def test_crossing_interpolates_on_uneven_steps():
    found = measure.crossings([0.0, 1.0, 4.0], [0.0, 0.2, 1.0], 0.6)
    assert found == [(pytest.approx(2.5), 1)]
    found = measure.crossings([0.0, 3.0, 4.0], [1.0, 0.2, 0.0], 0.6)
    assert found == [(pytest.approx(1.5), -1)]


def test_sample_on_the_level_counts_once():
    assert measure.crossings([0, 1, 2], [0.0, 0.5, 1.0], 0.5) == [(1.0, 1)]
    assert measure.crossings([0, 1, 2], [1.0, 0.5, 0.0], 0.5) == [(1.0, -1)]
    assert measure.crossings([0, 1, 2, 3, 4], [0.0, 0.5, 0.5, 0.5, 1.0], 0.5) == [(2.0, 1)]


def test_touching_the_level_is_no_crossing():
    assert measure.crossings([0, 1, 2], [0.0, 0.5, 0.0], 0.5) == []
    assert measure.crossings([0, 1, 2], [0.5, 1.0, 0.0], 0.5) == [(1.5, -1)]
    assert measure.crossings([0, 1], [0.2, 0.3], 0.5) == []


@pytest.mark.parametrize("arguments", [
    ([0, 1, 2], [0, 1], 0.5, "both"),
    ([], [], 0.5, "both"),
    ([0], [1], 0.5, "both"),
    ([0, 1, 2], [0, math.nan, 1], 0.5, "both"),
    ([0, 2, 1], [0, 1, 0], 0.5, "both"),
    ([0, 1], [0, 1], "half", "both"),
    ([0, 1], [0, 1], 0.5, "up"),
])
def test_crossings_refuse_bad_input(arguments):
    with pytest.raises(ValueError):
        measure.crossings(*arguments)


# eye_width

def jittered_edges(phase, offsets, count=40):
    return [phase + index * UI + offsets[index % len(offsets)] for index in range(count)]


def test_eye_with_known_jitter():
    offsets = [-23 * PS, 5 * PS, 23 * PS, -10 * PS, 0.0]
    width, centre = measure.eye_width(jittered_edges(100 * PS, offsets), UI)
    assert width == pytest.approx(454 * PS, abs=1e-15)
    assert centre == pytest.approx(350 * PS, abs=1e-15)


def test_eye_when_crossings_straddle_the_fold():
    offsets = [-23 * PS, 5 * PS, 23 * PS, -10 * PS, 0.0]
    width, centre = measure.eye_width(jittered_edges(0.0, offsets), UI)
    assert width == pytest.approx(454 * PS, abs=1e-15)
    assert centre == pytest.approx(250 * PS, abs=1e-15)

    width, centre = measure.eye_width(jittered_edges(490 * PS, offsets), UI)
    assert width == pytest.approx(454 * PS, abs=1e-15)
    assert centre == pytest.approx(240 * PS, abs=1e-15)


def test_eye_scales_with_ui():
    offsets = [-23 * PS, 23 * PS]
    times = [index * 2 * UI + offsets[index % 2] for index in range(20)]
    width, centre = measure.eye_width(times, 2 * UI)
    assert width == pytest.approx(954 * PS, abs=1e-15)
    assert centre == pytest.approx(500 * PS, abs=1e-15)


@pytest.mark.parametrize("phases, width, centre", [
    ([0, 100, 400], 300, 250),
    ([0, 300, 400], 300, 150),
    ([100, 150, 200], 400, 400),
    ([200, 150, 100], 400, 400),
])
def test_eye_picks_the_widest_gap(phases, width, centre):
    times = [phase * PS + index * UI for index, phase in enumerate(phases)]
    found_width, found_centre = measure.eye_width(times, UI)
    assert found_width == pytest.approx(width * PS, abs=1e-15)
    assert found_centre == pytest.approx(centre * PS, abs=1e-15)


def test_eye_from_a_sampled_waveform():
    bits = prbs.prbs7(60)
    jitter = [-12 * PS, 7 * PS, 18 * PS, -3 * PS]
    rise = 60 * PS
    corners_time, corners_value = [0.0], [float(bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            edge = index * UI + jitter[index % len(jitter)]
            corners_time += [edge - rise / 2, edge + rise / 2]
            corners_value += [float(bits[index - 1]), float(bits[index])]
    corners_time.append(len(bits) * UI)
    corners_value.append(float(bits[-1]))

    # uneven sampling, as ngspice steps
    time = np.cumsum(np.tile([1.7, 9.3, 4.1, 13.0], 2000) * PS)
    time = time[time < len(bits) * UI]
    value = np.interp(time, corners_time, corners_value)

    edges = measure.crossings(time, value, 0.5)
    assert len(edges) == sum(bits[index] != bits[index - 1] for index in range(1, len(bits)))
    width, _ = measure.eye_width([moment for moment, _ in edges], UI)
    assert width == pytest.approx(UI - 30 * PS, abs=0.1 * PS)


@pytest.mark.parametrize("times, ui", [
    ([], UI),
    ([1e-9], UI),
    ([1e-9, 2e-9], 0.0),
    ([1e-9, math.inf], UI),
    ([[1e-9, 1], [2e-9, -1]], UI),
])
def test_eye_refuses_bad_input(times, ui):
    with pytest.raises(ValueError):
        measure.eye_width(times, ui)


# compare_bits

PATTERN = prbs.prbs7(127)


def repeated(offset, count):
    return [PATTERN[(offset + index) % 127] for index in range(count)]


@pytest.mark.parametrize("offset", [0, 5, 64, 126])
def test_exact_copy_is_found_at_its_offset(offset):
    assert measure.compare_bits(repeated(offset, 150), PATTERN) == (0, 150, offset)
    assert measure.compare_bits(repeated(offset, 127), PATTERN) == (0, 127, offset)


@pytest.mark.parametrize("offset", [0, 77, 126])
def test_single_and_burst_errors_are_counted(offset):
    received = repeated(offset, 150)
    received[17] ^= 1
    assert measure.compare_bits(received, PATTERN) == (1, 150, offset)
    for index in range(90, 95):
        received[index] ^= 1
    assert measure.compare_bits(received, PATTERN) == (6, 150, offset)
    received[0] ^= 1
    received[149] ^= 1
    assert measure.compare_bits(received, PATTERN) == (8, 150, offset)


def test_inverted_stream_never_passes():
    received = [1 - bit for bit in repeated(9, 127)]
    errors = measure.errors_by_offset(received, PATTERN)
    assert errors[9] == 127
    # the complement of a PRBS7 is no shift of it, so every other alignment is 63 of 127 wrong
    assert all(count == 63 for index, count in enumerate(errors) if index != 9)
    errors, compared, _ = measure.compare_bits(received, PATTERN)
    assert (errors, compared) == (63, 127)

    errors, compared, _ = measure.compare_bits([1 - bit for bit in repeated(40, 254)], PATTERN)
    assert (errors, compared) == (126, 254)


def test_stuck_stream_gives_half_errors():
    assert measure.compare_bits([0] * 127, PATTERN) == (64, 127, 0)
    assert measure.compare_bits([1] * 127, PATTERN) == (63, 127, 0)
    errors, compared, _ = measure.compare_bits([0] * 300, PATTERN)
    assert compared == 300 and 140 < errors < 160


@pytest.mark.parametrize("received", [
    repeated(0, 126),
    [],
    repeated(0, 126) + [2],
    [0.0, 1.0] * 70,
])
def test_compare_refuses_bad_input(received):
    with pytest.raises(ValueError):
        measure.compare_bits(received, PATTERN)


def test_compare_refuses_empty_pattern():
    with pytest.raises(ValueError):
        measure.compare_bits([0, 1], [])


# unpack_words

def test_unpack_is_the_inverse_of_words():
    assert measure.unpack_words([0x01]) == [1, 0, 0, 0, 0, 0, 0, 0]
    assert measure.unpack_words([0x80]) == [0, 0, 0, 0, 0, 0, 0, 1]
    assert measure.unpack_words([0x40, 0x30]) == prbs.prbs7(16)
    bits = prbs.prbs7(127 * 8)
    assert measure.unpack_words(prbs.words(bits)) == bits
    assert measure.unpack_words(prbs.words(bits[:120], width=4), width=4) == bits[:120]


@pytest.mark.parametrize("words", [[], [256], [-1], [1.0], ["7"], [True]])
def test_unpack_refuses_bad_input(words):
    with pytest.raises(ValueError):
        measure.unpack_words(words)


# average_power and energy_per_bit

def test_power_of_a_constant_supply():
    time = [0.0, 1e-9, 3e-9, 10e-9]
    assert measure.average_power(time, [-10e-3] * 4, 1.2, 0.0, 10e-9) == pytest.approx(12e-3)
    assert measure.average_power(time, [10e-3] * 4, 1.2, 0.0, 10e-9) == pytest.approx(-12e-3)
    assert measure.average_power(time, [-10e-3] * 4, -1.2, 0.0, 10e-9) == pytest.approx(-12e-3)


def square_wave():
    first = np.linspace(0.0, 5e-9, 51)
    second = np.linspace(5e-9, 10e-9, 6)
    time = np.concatenate((first, second))
    current = np.concatenate((np.full(51, -1e-3), np.full(6, -3e-3)))
    return time, current


@pytest.mark.parametrize("start, stop, power", [
    (0.0, 10e-9, 2.4e-3),
    (0.0, 5e-9, 1.2e-3),
    (5e-9, 10e-9, 3.6e-3),
    (2.5e-9, 7.5e-9, 2.4e-3),
    (4.05e-9, 5.55e-9, 1.2 * (0.95 * 1e-3 + 0.55 * 3e-3) / 1.5),
])
def test_power_of_an_unevenly_sampled_square_wave(start, stop, power):
    time, current = square_wave()
    assert measure.average_power(time, current, 1.2, start, stop) == pytest.approx(power, rel=1e-9)


def test_power_of_a_ramp_between_samples():
    time = [0.0, 0.3e-9, 1e-9]
    current = [0.0, -0.6e-3, -2e-3]
    assert measure.average_power(time, current, 1.2, 0.0, 1e-9) == pytest.approx(1.2e-3)
    assert measure.average_power(time, current, 1.2, 0.15e-9, 0.65e-9) == pytest.approx(0.96e-3)


def test_power_with_a_voltage_waveform():
    time = [0.0, 1e-9, 1e-9, 2e-9]
    voltage = [1.0, 1.0, 1.2, 1.2]
    assert measure.average_power(time, [-1e-3] * 4, voltage, 0.0, 2e-9) == pytest.approx(1.1e-3)


@pytest.mark.parametrize("arguments", [
    ([0.0, 1e-9], [-1e-3, -1e-3], 1.2, 1e-9, 0.0),
    ([0.0, 1e-9], [-1e-3, -1e-3], 1.2, 0.0, 2e-9),
    ([0.0, 1e-9], [-1e-3, -1e-3], 1.2, -1e-9, 1e-9),
    ([0.0, 1e-9], [-1e-3], 1.2, 0.0, 1e-9),
    ([], [], 1.2, 0.0, 1e-9),
    ([0.0, 1e-9], [-1e-3, math.nan], 1.2, 0.0, 1e-9),
    ([0.0, 1e-9], [-1e-3, -1e-3], "vdd", 0.0, 1e-9),
    ([0.0, 1e-9], [-1e-3, -1e-3], [1.2], 0.0, 1e-9),
])
def test_power_refuses_bad_input(arguments):
    with pytest.raises(ValueError):
        measure.average_power(*arguments)


def test_energy_per_bit():
    assert measure.energy_per_bit(18e-3, 2e9) == pytest.approx(9e-12)
    assert measure.energy_per_bit(4e-3, 2e9) == pytest.approx(2e-12)
    for bitrate in (0.0, -2e9, "2G", math.nan):
        with pytest.raises(ValueError):
            measure.energy_per_bit(18e-3, bitrate)
    with pytest.raises(ValueError):
        measure.energy_per_bit(None, 2e9)


# read_rusage

RUSAGE_ALL = """
No. of Data Rows : 1062
Total elapsed time (seconds) = 0.006
Total iterations = 2125
Transient iterations = 2122
Circuit Equations = 4
Transient timepoints = 1062
Accepted timepoints = 1062
Rejected timepoints = 0
Total analysis time (seconds) = 0.00248894
Matrix load time = 0.00040603
Transient analysis time = 0.00239652
Transient iterations for the last time point = 0
"""

RUSAGE_TRANSIENT = """
No. of Data Rows : 1062
Transient analysis time = 0.00240303

Transient iterations = 2122

Transient timepoints = 1062
"""


def test_rusage_all():
    assert measure.read_rusage(RUSAGE_ALL) == (1062, pytest.approx(0.00248894))


def test_rusage_falls_back_to_transient_time():
    assert measure.read_rusage(RUSAGE_TRANSIENT) == (1062, pytest.approx(0.00240303))


def test_rusage_takes_the_last_report():
    text = RUSAGE_ALL + RUSAGE_ALL.replace("1062", "40117").replace("0.00248894", "812.5")
    assert measure.read_rusage(text) == (40117, pytest.approx(812.5))


@pytest.mark.parametrize("text", [
    "",
    "Total analysis time (seconds) = 0.00320359\nTotal elapsed time (seconds) = 0.006\n",
    "Transient timepoints = 1062\n",
    RUSAGE_ALL.replace("= 1062\nAccepted", "= many\nAccepted"),
    RUSAGE_ALL.replace("0.00248894", "n/a").replace("0.00239652", "n/a"),
    RUSAGE_ALL.replace("Transient timepoints = 1062", "Transient timepoints = 0"),
])
def test_rusage_refuses_missing_or_garbled_lines(text):
    with pytest.raises(ValueError):
        measure.read_rusage(text)


def test_rusage_needs_text():
    with pytest.raises(TypeError):
        measure.read_rusage(RUSAGE_ALL.encode())


# sample_levels

def test_levels_on_rising_and_falling_parts():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    value = [0.0, 1.2, 1.2, 0.0, 0.0]
    assert measure.sample_levels(time, value, [0.4, 0.6, 2.4, 2.6, 4.0], 0.6) == [0, 1, 1, 0, 0]
    assert measure.sample_levels(time, value, [0.6, 0.4], 0.6) == [1, 0]
    assert measure.sample_levels(time, value, [2.55], 0.6) == [0]


@pytest.mark.parametrize("times, threshold", [
    ([], 0.6),
    ([5.0], 0.6),
    ([-0.1], 0.6),
    ([0.5], 0.6),
    ([1.0], "vdd/2"),
    ([math.nan], 0.6),
])
def test_levels_refuse_bad_input(times, threshold):
    with pytest.raises(ValueError):
        measure.sample_levels([0.0, 1.0, 2.0], [0.0, 1.2, 1.2], times, threshold)
