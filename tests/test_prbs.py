import re

import pytest

from pulselane import prbs, sources


def rotations(bits):
    return {tuple(bits[shift:] + bits[:shift]) for shift in range(len(bits))}


# prbs7

def test_first_bits_for_default_seed():
    # worked by hand from s[n] = s[n-6] xor s[n-7] with seven ones before s[0]
    assert prbs.prbs7(16) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]


def test_period_and_balance():
    bits = prbs.prbs7(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    for shift in range(1, 127):
        assert bits[shift:shift + 127] != bits[:127], f"repeats after {shift}"


def test_recurrence_is_x7_x6_1():
    bits = prbs.prbs7(300, seed=0x35)
    for index in range(7, len(bits)):
        assert bits[index] == bits[index - 6] ^ bits[index - 7]


def test_longest_runs():
    bits = prbs.prbs7(127 * 2)
    text = "".join(map(str, bits))
    assert max(len(run) for run in re.findall("1+", text)) == 7
    assert max(len(run) for run in re.findall("0+", text)) == 6


def test_seed_is_the_seven_bits_before_the_first():
    bits = prbs.prbs7(60)
    state = sum(bit << (6 - index) for index, bit in enumerate(bits[33:40]))
    assert prbs.prbs7(20, seed=state) == bits[40:]


def test_seeds_give_shifted_sequences():
    reference = prbs.prbs7(127)
    shifts = rotations(reference)
    seen = set()
    for seed in range(1, 128):
        bits = tuple(prbs.prbs7(127, seed=seed))
        assert bits in shifts
        seen.add(bits)
    assert len(seen) == 127
    assert prbs.prbs7(127, seed=0x01) != reference


@pytest.mark.parametrize("seed", [0, 0x80, -1, 0x100])
def test_bad_seed_raises(seed):
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=seed)


def test_bad_count_raises():
    with pytest.raises(ValueError):
        prbs.prbs7(-1)
    with pytest.raises(TypeError):
        prbs.prbs7(4, seed="7f")


@pytest.mark.parametrize("order, tap, period", [(9, 5, 511), (15, 14, 32767)])
def test_longer_polynomials(order, tap, period):
    bits = prbs.prbs(order, period + 40, seed=0x5A)
    for index in range(order, len(bits)):
        assert bits[index] == bits[index - tap] ^ bits[index - order]
    assert bits[period:] == bits[:40]
    assert sum(bits[:period]) == (period + 1) // 2
    assert bits[1:1 + 40] != bits[:40]


def test_longer_polynomial_refuses_bad_input():
    with pytest.raises(ValueError):
        prbs.prbs(8, 10, seed=1)
    with pytest.raises(ValueError):
        prbs.prbs(9, 10, seed=0x200)
    with pytest.raises(ValueError):
        prbs.prbs(15, 10, seed=0)


# words

def test_words_put_first_bit_in_bit_zero():
    assert prbs.words([1, 0, 0, 0, 0, 0, 0, 0]) == [0x01]
    assert prbs.words([0, 0, 0, 0, 0, 0, 0, 1]) == [0x80]
    assert prbs.words(prbs.prbs7(16)) == [0x40, 0x30]
    assert prbs.words([1, 1, 0, 1], width=2) == [0x3, 0x2]


def test_words_refuse_bad_input():
    with pytest.raises(ValueError):
        prbs.words([1, 0, 1])
    with pytest.raises(ValueError):
        prbs.words([0, 1, 2, 0, 0, 0, 0, 0])
    with pytest.raises(ValueError):
        prbs.words([])


# pwl_text

def parse_pwl(text, parameters):
    match = re.fullmatch(r"PWL\((.*)\)", text)
    assert match, text
    fields = match.group(1).split()
    assert len(fields) % 2 == 0
    points = []
    for time, level in zip(fields[::2], fields[1::2]):
        level = parameters[level] if level.startswith("{") else float(level)
        points.append((float(time), level))
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    return points


def level_at(points, moment):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= moment <= t1:
            return v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
    return points[-1][1]


def midpoint_crossings(points, middle):
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - middle) * (v1 - middle) < 0:
            found.append((t0 + (middle - v0) * (t1 - t0) / (v1 - v0), 1 if v1 > v0 else -1))
    return found


def test_pwl_levels_and_crossings():
    ui, rise, delay = 500e-12, 60e-12, 1e-9
    bits = [1, 1, 0, 1, 0, 0, 0, 1]
    points = parse_pwl(sources.pwl_text(bits, ui, rise, 0.1, "{vdd_tx}", delay), {"{vdd_tx}": 1.2})

    assert points[0] == (0.0, 1.2)
    for index, bit in enumerate(bits):
        assert level_at(points, delay + (index + 0.5) * ui) == pytest.approx(1.2 if bit else 0.1)

    expected = [(delay + 2 * ui, -1), (delay + 3 * ui, 1), (delay + 4 * ui, -1), (delay + 7 * ui, 1)]
    found = midpoint_crossings(points, 0.65)
    assert [direction for _, direction in found] == [direction for _, direction in expected]
    for (time, _), (want, _) in zip(found, expected):
        assert time == pytest.approx(want, abs=1e-16)


def test_pwl_edge_is_full_swing_rise():
    points = parse_pwl(sources.pwl_text([0, 1], 500e-12, 40e-12, 0, 1), {})
    assert points == [(0.0, 0.0), (pytest.approx(480e-12), 0.0),
                      (pytest.approx(520e-12), 1.0), (pytest.approx(1e-9), 1.0)]
    assert level_at(points, 490e-12) == pytest.approx(0.25)


def test_pwl_refuses_bad_input():
    with pytest.raises(ValueError):
        sources.pwl_text([], 500e-12, 40e-12, 0, 1)
    with pytest.raises(ValueError):
        sources.pwl_text([0, 2], 500e-12, 40e-12, 0, 1)
    with pytest.raises(ValueError):
        sources.pwl_text([0, 1], 500e-12, 500e-12, 0, 1)
    with pytest.raises(ValueError):
        sources.pwl_text([0, 1], 500e-12, 0, 0, 1)
    with pytest.raises(ValueError):
        sources.pwl_text([0, 1], 500e-12, 40e-12, 0, "vdd")
    with pytest.raises(ValueError):
        sources.pwl_text([0, 1], 500e-12, 40e-12, 0, 1, delay=-1e-9)
