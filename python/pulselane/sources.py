import math
import re

_PARAMETER = re.compile(r"^\{[^{}\s]+\}$")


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


def pwl_text(bits, ui, rise, low, high, delay=0.0):
    """PWL(...) text of an NRZ source, bit k from delay + k*ui to delay + (k+1)*ui.

    Each change of level is a linear edge of rise seconds (0 to 100 %) centred
    on the bit boundary, so the 50 % point lies exactly on delay + k*ui. The
    source sits at the level of the first bit from time zero, with no edge at
    delay, and holds the last bit after the end.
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

    levels = (_level_text(low), _level_text(high))
    points = [(0.0, levels[bits[0]])]
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        boundary = delay + index * ui
        points.append((boundary - rise / 2, levels[bits[index - 1]]))
        points.append((boundary + rise / 2, levels[bits[index]]))

    end = delay + len(bits) * ui
    if end > points[-1][0]:
        points.append((end, levels[bits[-1]]))

    body = " ".join(f"{_time_text(time)} {level}" for time, level in points)
    return f"PWL({body})"
