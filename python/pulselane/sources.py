import math
import re
from dataclasses import dataclass

import numpy as np

_PARAMETER = re.compile(r"^\{[^{}\s]+\}$")
_NAME = re.compile(r"^[a-z_][a-z0-9_]*$")

# breakpoints of two sources closer than this are one point, since ngspice refuses equal PWL times
MERGE_TIME = 1e-15


def _level_text(level):
    if isinstance(level, str):
        if not _PARAMETER.match(level):
            raise ValueError(f"level {level!r} is neither a number nor a braced parameter")
        return level
    if isinstance(level, bool) or not isinstance(level, (int, float)) or not math.isfinite(level):
        raise ValueError(f"level {level!r} is not a finite number")
    return f"{float(level):.12g}"


def _time_text(time):
    return f"{time:.12g}"


def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} {value!r} is not a number")
    if not math.isfinite(value):
        raise ValueError(f"{name} {value!r} is not finite")
    return float(value)


def nrz_points(bits, ui, rise, delay=0.0):
    """(time, bit) breakpoints of an NRZ waveform, bit k from delay + k*ui to delay + (k+1)*ui.

    Each change of level is a linear edge of rise seconds (0 to 100 %) centred
    on the bit boundary, so the 50 % point lies exactly on delay + k*ui. The
    waveform sits at the first bit from time zero, with no edge at delay, and
    holds the last bit after the end.
    """
    bits = list(bits)
    if not bits:
        raise ValueError("no bits")
    for index, bit in enumerate(bits):
        if bit not in (0, 1) or isinstance(bit, float):
            raise ValueError(f"bit {index} is {bit!r}, not 0 or 1")
    if not ui > 0:
        raise ValueError(f"ui {ui!r} must be positive")
    # equal PWL times are rejected by ngspice, so an edge must end before the next starts
    if not 0 < rise < ui:
        raise ValueError(f"rise {rise!r} must be positive and shorter than ui {ui!r}")
    if not delay >= 0:
        raise ValueError(f"delay {delay!r} must not be negative")

    points = [(0.0, bits[0])]
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        boundary = delay + index * ui
        points.append((boundary - rise / 2, bits[index - 1]))
        points.append((boundary + rise / 2, bits[index]))

    end = delay + len(bits) * ui
    if end > points[-1][0]:
        points.append((end, bits[-1]))
    return points


def pwl_text(bits, ui, rise, low, high, delay=0.0):
    """PWL(...) text of an NRZ source, bit k from delay + k*ui to delay + (k+1)*ui, with the
    edges of nrz_points."""
    points = nrz_points(bits, ui, rise, delay)
    levels = (_level_text(low), _level_text(high))
    body = " ".join(f"{_time_text(time)} {levels[bit]}" for time, bit in points)
    return f"PWL({body})"


def pulse_points(delay, rise, fall, width, period, stop):
    """(time, share) breakpoints of ngspice's PULSE(0 1 delay rise fall width period), from time
    zero to the first period that reaches stop."""
    delay, rise, fall, width, period, stop = (
        _finite(value, name) for value, name in
        ((delay, "delay"), (rise, "rise"), (fall, "fall"), (width, "width"), (period, "period"), (stop, "stop")))
    if delay < 0 or stop <= 0:
        raise ValueError(f"delay {delay!r} must not be negative and stop {stop!r} must be positive")
    if rise <= 0 or fall <= 0 or width <= 0:
        raise ValueError("rise, fall and width must be positive")
    if rise + width + fall >= period:
        raise ValueError(f"rise, width and fall ({rise + width + fall:g} s) leave no low time in the "
                         f"period {period:g} s")

    points = [(0.0, 0.0)] if delay > 0 else []
    cycle = 0
    while True:
        begin = delay + cycle * period
        points += [(begin, 0.0), (begin + rise, 1.0), (begin + rise + width, 1.0),
                   (begin + rise + width + fall, 0.0)]
        if begin + period >= stop:
            return points
        cycle += 1


@dataclass(frozen=True)
class Ramp:
    """A supply held at initial until start, then moved linearly to final over duration and held there.

    name is the supply's parameter, which stands for initial as {name} while the supply holds.
    """
    start: float
    duration: float
    initial: float
    final: float
    name: str = None

    def __post_init__(self):
        for field in ("start", "duration", "initial", "final"):
            _finite(getattr(self, field), field)
        if self.start < 0:
            raise ValueError(f"the ramp starts at {self.start!r}, before time zero")
        if self.duration <= 0:
            raise ValueError(f"the ramp lasts {self.duration!r} s, not a positive time")
        if self.name is not None and not (isinstance(self.name, str) and _NAME.match(self.name)):
            raise ValueError(f"{self.name!r} is not a parameter name")

    @property
    def stop(self):
        return self.start + self.duration

    def level(self, time):
        """The supply at each of time."""
        return np.interp(time, [self.start, self.stop], [self.initial, self.final])


def following_pwl_text(points, ramp):
    """PWL(...) text of a source whose level is a share of a supply that follows ramp.

    points are (time, share) breakpoints with times increasing from zero or later and shares
    from 0 (the source's ground) to 1 (the supply); the source holds its first share before the
    first point and its last after the last. The ramp's start and stop become points of their
    own unless a point lies within MERGE_TIME of them. A share of the supply is linear in
    each part, so inside an edge that overlaps the ramp the text is exact at the points and
    off by less than the product of the edge's and the ramp's changes between them.
    """
    if not isinstance(ramp, Ramp):
        raise ValueError(f"{ramp!r} is not a Ramp")
    points = list(points)
    if not points:
        raise ValueError("no points")
    times, shares = [], []
    for index, point in enumerate(points):
        try:
            time, share = point
        except (TypeError, ValueError):
            raise ValueError(f"point {index} {point!r} is not a (time, share) pair") from None
        time = _finite(time, f"time of point {index}")
        share = _finite(share, f"share of point {index}")
        if not 0 <= share <= 1:
            raise ValueError(f"point {index} has share {share:g}, outside 0 to 1")
        if time < 0 or (times and time <= times[-1]):
            raise ValueError(f"point {index} at {time:g} s does not follow the one before")
        times.append(time)
        shares.append(share)

    moments = list(times)
    for moment in (ramp.start, ramp.stop):
        if min(abs(moment - time) for time in times) > MERGE_TIME:
            moments.append(moment)
    moments.sort()

    body = []
    for moment in moments:
        share = float(np.interp(moment, times, shares))
        if share == 0:
            level = "0"
        elif share == 1 and moment <= ramp.start and ramp.name:
            level = f"{{{ramp.name}}}"
        else:
            level = _level_text(share * float(ramp.level(moment)))
        body.append(f"{_time_text(moment)} {level}")
    return f"PWL({' '.join(body)})"
