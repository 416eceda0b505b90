import math
import re

import numpy as np


def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1:
        raise ValueError("time and value must be one-dimensional")
    if time.size != value.size:
        raise ValueError(f"{time.size} time points but {value.size} values")
    if time.size < 2:
        raise ValueError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not monotonic")
    return time, value


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} {value!r} is not finite")
    return value


def _bits(bits, name):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty list of bits")
    if array.dtype.kind not in "biu" or np.any((array != 0) & (array != 1)):
        raise ValueError(f"{name} holds a value other than 0 or 1")
    return array.astype(np.int8)


def crossings(time, value, level, edge="both"):
    """Times where value crosses level, as (time, +1 rising or -1 falling)."""
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge {edge!r} is not 'rise', 'fall' or 'both'")
    time, value = _waveform(time, value)
    level = _number(level, "level")

    # samples lying on the level are skipped, and a crossing is only counted
    # between two samples of opposite side, so a touch is never counted twice
    side = np.sign(value - level)
    off_level = np.flatnonzero(side)
    before, after = off_level[:-1], off_level[1:]
    change = side[before] != side[after]
    before, after = before[change], after[change]
    direction = side[after].astype(int)
    if edge != "both":
        keep = direction == (1 if edge == "rise" else -1)
        before, after, direction = before[keep], after[keep], direction[keep]

    # a run of samples on the level crosses at its middle
    moment = 0.5 * (time[before + 1] + time[after - 1])
    adjacent = after == before + 1
    first, second = before[adjacent], after[adjacent]
    fraction = (level - value[first]) / (value[second] - value[first])
    moment[adjacent] = time[first] + fraction * (time[second] - time[first])
    return [(float(when), int(sign)) for when, sign in zip(moment, direction)]


def slowest_transition(time, value, low, high):
    """Slowest 10 to 90 % transition of either direction of value between low and high."""
    swing = high - low
    marks = {fraction: crossings(time, value, low + fraction * swing) for fraction in (0.1, 0.9)}
    slowest = []
    for moment, sign in crossings(time, value, low + swing / 2):
        first, last = (0.1, 0.9) if sign > 0 else (0.9, 0.1)
        before = [when for when, direction in marks[first] if direction == sign and when <= moment]
        after = [when for when, direction in marks[last] if direction == sign and when >= moment]
        if before and after:
            slowest.append(after[0] - before[-1])
    if not slowest:
        raise ValueError("no complete transition")
    return max(slowest)


def eye_width(crossing_times, ui):
    """Widest crossing-free span of the crossings folded modulo ui.

    Returns (width, centre), both in seconds, centre as a phase in [0, ui).
    """
    ui = _number(ui, "ui")
    if ui <= 0:
        raise ValueError(f"ui {ui} must be positive")
    times = np.asarray(crossing_times, dtype=float)
    if times.ndim != 1:
        raise ValueError("crossing times must be a flat list of times")
    if times.size < 2:
        raise ValueError(f"{times.size} crossings are too few for an eye")
    if not np.all(np.isfinite(times)):
        raise ValueError("a crossing time is not finite")

    phases = np.sort(np.mod(times, ui))
    gaps = np.diff(np.append(phases, phases[0] + ui))
    widest = int(np.argmax(gaps))
    width = float(gaps[widest])
    centre = float(np.mod(phases[widest] + width / 2, ui))
    return width, centre


def errors_by_offset(received, pattern):
    """Bit errors of received against the repeated pattern, for each start offset."""
    received = _bits(received, "received")
    pattern = _bits(pattern, "pattern")
    if received.size < pattern.size:
        raise ValueError(
            f"{received.size} received bits are fewer than one pattern period of {pattern.size}")

    offsets = np.arange(pattern.size)
    index = (offsets[:, None] + np.arange(received.size)[None, :]) % pattern.size
    return np.count_nonzero(pattern[index] != received[None, :], axis=1)


def compare_bits(received, pattern):
    """(errors, compared, offset) at the whole-bit alignment with the fewest errors.

    offset is the index into pattern of received[0]. Ties go to the lowest offset.
    """
    errors = errors_by_offset(received, pattern)
    offset = int(np.argmin(errors))
    return int(errors[offset]), len(received), offset


def unpack_words(words, width=8):
    """Bits of each word, bit 0 (data0) first."""
    if isinstance(width, bool) or not isinstance(width, int) or width < 1:
        raise ValueError(f"width {width!r} must be a positive integer")
    words = list(words)
    if not words:
        raise ValueError("no words")

    bits = []
    for number, word in enumerate(words):
        if isinstance(word, bool) or not isinstance(word, (int, np.integer)):
            raise ValueError(f"word {number} is {word!r}, not an integer")
        if not 0 <= word < 1 << width:
            raise ValueError(f"word {number} is {word}, outside {width} bits")
        bits.extend((int(word) >> index) & 1 for index in range(width))
    return bits


def _inner_value(time, value, moment, side):
    # a repeated time point is a step, so at a window edge use the sample on the
    # inner side of the window, not whichever one np.interp would pick
    if side == "right":
        index = int(np.searchsorted(time, moment, side="right"))
        if time[index - 1] == moment:
            return value[index - 1]
    else:
        index = int(np.searchsorted(time, moment, side="left"))
        if time[index] == moment:
            return value[index]
    before, after = index - 1, index
    fraction = (moment - time[before]) / (time[after] - time[before])
    return value[before] + fraction * (value[after] - value[before])


def average_power(time, current, voltage, start, stop):
    """Average power delivered by a supply over [start, stop], positive when delivering.

    current is ngspice's i(vsource), which flows into the positive terminal and so
    is negative for a supply that delivers power. voltage is a number or a waveform
    on the same time points.
    """
    time, current = _waveform(time, current)
    if np.ndim(voltage) == 0:
        voltage = np.full(time.size, _number(voltage, "voltage"))
    else:
        _, voltage = _waveform(time, voltage)
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if not start < stop:
        raise ValueError(f"start {start} is not before stop {stop}")
    if start < time[0] or stop > time[-1]:
        raise ValueError(
            f"window {start} to {stop} lies outside the waveform {time[0]} to {time[-1]}")

    product = voltage * current
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([_inner_value(time, product, start, "right")], product[inside],
                             [_inner_value(time, product, stop, "left")]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    return float(-area / (stop - start))


def energy_per_bit(power, bitrate):
    """Joules per bit from watts and bits per second."""
    power = _number(power, "power")
    bitrate = _number(bitrate, "bitrate")
    if bitrate <= 0:
        raise ValueError(f"bitrate {bitrate} must be positive")
    return power / bitrate


_TIMEPOINTS = re.compile(r"^\s*Transient timepoints\s*=\s*(.*?)\s*$", re.MULTILINE)
_ANALYSIS_TIME = re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*(.*?)\s*$", re.MULTILINE)
_TRANSIENT_TIME = re.compile(r"^\s*Transient analysis time\s*=\s*(.*?)\s*$", re.MULTILINE)


def _last_value(pattern, text, kind, name):
    found = pattern.findall(text)
    if not found:
        return None
    try:
        value = kind(found[-1])
    except ValueError:
        raise ValueError(f"'{name}' reads '{found[-1]}', not a number") from None
    if value < 0 or not math.isfinite(value):
        raise ValueError(f"'{name}' reads {value}")
    return value


def read_rusage(log_text):
    """(transient time points, analysis CPU seconds) from an ngspice log.

    The log must come from 'rusage all' (or '.option acct'), because plain
    'rusage' prints no time point count. The total analysis time, which
    includes the operating point, is preferred over the transient time alone.
    The last report in the log is used.
    """
    if not isinstance(log_text, str):
        raise TypeError("log_text must be the text of an ngspice log")

    points = _last_value(_TIMEPOINTS, log_text, int, "Transient timepoints")
    if points is None:
        raise ValueError("log holds no 'Transient timepoints' line (run 'rusage all')")
    if points == 0:
        raise ValueError("log reports no transient time points")

    seconds = _last_value(_ANALYSIS_TIME, log_text, float, "Total analysis time")
    if seconds is None:
        seconds = _last_value(_TRANSIENT_TIME, log_text, float, "Transient analysis time")
    if seconds is None:
        raise ValueError("log holds no analysis time line")
    return points, seconds


def sample_levels(time, value, times, threshold):
    """Logic level (0 or 1) of value at each of times, against threshold."""
    time, value = _waveform(time, value)
    threshold = _number(threshold, "threshold")
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0:
        raise ValueError("times must be a non-empty list")
    if not np.all(np.isfinite(times)):
        raise ValueError("a sample time is not finite")
    if times.min() < time[0] or times.max() > time[-1]:
        raise ValueError("a sample time lies outside the waveform")

    levels = np.interp(times, time, value)
    # a value exactly on the threshold is no logic level, so refuse it rather than guess
    undecided = np.flatnonzero(levels == threshold)
    if undecided.size:
        raise ValueError(f"value sits on the threshold at {times[undecided[0]]} s")
    return [int(level > threshold) for level in levels]
