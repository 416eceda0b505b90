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
    """Times where value crosses level, as (time, +1 rising or -1 falling).

    level is a number or a waveform on the same time points (a mid-rail that moves with its supply).
    """
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge {edge!r} is not 'rise', 'fall' or 'both'")
    time, value = _waveform(time, value)
    if np.ndim(level) != 0:
        _, level = _waveform(time, level)
        return crossings(time, value - level, 0.0, edge)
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


def errors_by_offset(received, pattern, least=None):
    """Bit errors of received against the repeated pattern, for each start offset.

    received must hold at least least bits, one pattern period unless given.
    """
    received = _bits(received, "received")
    pattern = _bits(pattern, "pattern")
    if least is None and received.size < pattern.size:
        raise ValueError(
            f"{received.size} received bits are fewer than one pattern period of {pattern.size}")
    if least is not None and received.size < least:
        raise ValueError(f"{received.size} received bits are fewer than the {least} needed")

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


def offset_change(before, after, period):
    """after less before, both offsets into a pattern of period bits, folded into
    -(period // 2) to period // 2 (-63 to 63 for PRBS7)."""
    for value, name in ((before, "before"), (after, "after"), (period, "period")):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise ValueError(f"{name} {value!r} is not a whole number")
    if period < 1:
        raise ValueError(f"period {period} must be positive")
    half = period // 2
    return int((after - before + half) % period - half)


def _moments(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"no {name}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"a time of the {name} is not finite")
    if np.any(np.diff(values) < 0):
        raise ValueError(f"the {name} are not in time order")
    return values


def sampling_place(data_crossings, sampling_edges):
    """(lead, lag) of sampling edges in the data eye, in seconds.

    lead is the least time from a data crossing to the sampling edge after it
    and lag the least time from a sampling edge to the data crossing after it,
    over every sampling edge given. Every edge needs a crossing on each side.
    """
    data = _moments(data_crossings, "data crossings")
    edges = _moments(sampling_edges, "sampling edges")
    if data[0] > edges[0]:
        raise ValueError(f"no data crossing before the sampling edge at {edges[0]:g} s")
    if data[-1] <= edges[-1]:
        raise ValueError(f"no data crossing after the sampling edge at {edges[-1]:g} s")
    following = np.searchsorted(data, edges, side="right")
    return float(np.min(edges - data[following - 1])), float(np.min(data[following] - edges))


def tracked_delays(sources, arrivals, nominal, tolerance):
    """(arrival time, delay) of each arrival crossing from its source crossing, in time order.

    sources and arrivals are (time, +1 or -1) crossings. Each arrival is paired
    with the source crossing of the same direction nearest to it less the delay
    expected for that direction, which must lie within tolerance of it. The
    first arrival of a direction expects nominal[direction] and every later one
    the delay found for the one before, so a path longer than a clock period
    pairs the right cycle while its delay moves by less than tolerance from
    one arrival to the next.
    """
    tolerance = _number(tolerance, "tolerance")
    if tolerance <= 0:
        raise ValueError(f"tolerance {tolerance} must be positive")
    arrivals = list(arrivals)
    if not arrivals:
        raise ValueError("no arrival crossings")
    by_direction = {}
    for moment, sign in sources:
        if sign not in (1, -1):
            raise ValueError(f"source crossing direction {sign!r} is not +1 or -1")
        by_direction.setdefault(sign, []).append(_number(moment, "source crossing"))
    checked = []
    for moment, sign in arrivals:
        moment = _number(moment, "arrival crossing")
        if sign not in (1, -1):
            raise ValueError(f"arrival crossing direction {sign!r} is not +1 or -1")
        if sign not in nominal:
            raise ValueError(f"no nominal delay for direction {sign!r}")
        checked.append((moment, sign))
    expected = {sign: _number(value, "nominal delay") for sign, value in nominal.items()}
    found = []
    for moment, sign in sorted(checked):
        candidates = by_direction.get(sign)
        if not candidates:
            raise ValueError(f"no source crossing of direction {sign}")
        target = moment - expected[sign]
        nearest = min(candidates, key=lambda source: abs(source - target))
        if abs(nearest - target) > tolerance:
            raise ValueError(f"the arrival at {moment:g} s has no source crossing within {tolerance:g} s "
                             f"of {expected[sign]:g} s before it")
        expected[sign] = moment - nearest
        found.append((moment, moment - nearest))
    return found


def mean_delay(sources, arrivals, nominal, tolerance):
    """Mean delay from source crossings to arrival crossings, in seconds, paired as tracked_delays pairs them."""
    return float(np.mean([delay for _, delay in tracked_delays(sources, arrivals, nominal, tolerance)]))
