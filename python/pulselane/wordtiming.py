import math

import numpy as np

from . import measure


def ladder_lines(name, start, end, ground, ohms, farads, segments=10):
    """Deck lines of a distributed RC wire from start to end, as pi segments."""
    if segments < 1:
        raise ValueError(f"{segments} segments")
    if not (ohms > 0 and farads > 0):
        raise ValueError(f"wire of {ohms} ohm and {farads} F")
    nodes = [start] + [f"{name}_{index}" for index in range(1, segments)] + [end]
    lines = []
    for index in range(segments):
        lines.append(f"r{name}_{index} {nodes[index]} {nodes[index + 1]} {ohms / segments:.6g}")
        lines.append(f"c{name}_{index}a {nodes[index]} {ground} {farads / segments / 2:.6g}")
        lines.append(f"c{name}_{index}b {nodes[index + 1]} {ground} {farads / segments / 2:.6g}")
    return lines


def elmore_delay(ohms, farads, load):
    """Elmore delay of a distributed RC wire into a lumped load, which bounds its 50 % delay."""
    for value, name in ((ohms, "resistance"), (farads, "capacitance"), (load, "load")):
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"wire {name} {value!r}")
    return ohms * (farads / 2 + load)


def _changes(time, value, level):
    return np.array([moment for moment, _ in measure.crossings(time, value, level)])


def _edges(time, clock, level, edge, start, stop):
    edges = [moment for moment, _ in measure.crossings(time, clock, level, edge)]
    inside = [index for index, moment in enumerate(edges) if start <= moment <= stop]
    if not inside:
        raise ValueError(f"no {edge} clock edge from {start:g} to {stop:g} s")
    return edges, inside


def data_window(time, clock, pins, level, start, stop):
    """Largest setup and largest hold of the pins against the falling clock edges in [start, stop].

    The changes of a pin within half a period of an edge are taken: its setup is the time from
    the last of them to the edge, its hold the time from the edge to the first, so a change on
    the far side of the edge reads negative. Every pin must change near every edge.
    """
    edges, inside = _edges(time, clock, level, "fall", start, stop)
    setups, holds = [], []
    for name, value in pins.items():
        changes = _changes(time, value, level)
        for index in inside:
            edge = edges[index]
            low = (edges[index - 1] + edge) / 2 if index > 0 else -math.inf
            high = (edge + edges[index + 1]) / 2 if index + 1 < len(edges) else math.inf
            near = changes[(changes > low) & (changes < high)]
            if not near.size:
                raise ValueError(f"{name}: no change near the clock edge at {edge:g} s")
            setups.append(edge - near[-1])
            holds.append(near[0] - edge)
    return max(setups), max(holds)


def clock_to_output(time, clock, outputs, vdd, start, stop):
    """Shortest and longest clock-to-output of the outputs after the rising clock edges in [start, stop].

    Each output must change between every such edge and the next, and lie within 10 % of the
    rail it went to by the next edge. The shortest delay is taken from its first crossing, so
    that a glitch counts, and the longest from its last.
    """
    level = vdd / 2
    edges, inside = _edges(time, clock, level, "rise", start, stop)
    inside = [index for index in inside if index + 1 < len(edges)]
    if not inside:
        raise ValueError("no rising clock edge with a later one to close its period")
    shortest, longest = math.inf, -math.inf
    for name, value in outputs.items():
        crossings = measure.crossings(time, value, level)
        for index in inside:
            edge, following = edges[index], edges[index + 1]
            period = [(moment, sign) for moment, sign in crossings if edge < moment < following]
            if not period:
                raise ValueError(f"{name}: no change after the clock edge at {edge:g} s")
            settled = float(np.interp(following, time, value))
            if (settled < 0.9 * vdd) if period[-1][1] > 0 else (settled > 0.1 * vdd):
                raise ValueError(f"{name}: {settled:.3f} V at the clock edge at {following:g} s, "
                                 f"not within 10 % of the rail")
            shortest = min(shortest, period[0][0] - edge)
            longest = max(longest, period[-1][0] - edge)
    return shortest, longest


def transition(time, value, low, high, start):
    """Slowest 10 to 90 % transition of value after start, either direction."""
    swing = high - low
    if not swing > 0:
        raise ValueError(f"swing {swing!r}")
    steady = np.asarray(time) >= start
    return measure.slowest_transition(np.asarray(time)[steady], np.asarray(value)[steady], low, high)


def edge_capacitance(time, current, swing, edges, width):
    """Largest charge over one data edge, divided by the swing, of the edges given.

    current is the pin's current in A and each window runs from width before its edge to width after.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not swing > 0:
        raise ValueError(f"swing {swing!r}")
    if not edges:
        raise ValueError("no edges")
    values = []
    for edge in edges:
        if edge - width < time[0] or edge + width > time[-1]:
            raise ValueError(f"edge at {edge:g} s lies too close to the waveform's ends")
        inside = (time >= edge - width) & (time <= edge + width)
        points = time[inside]
        if points.size < 3:
            raise ValueError(f"too few samples around the edge at {edge:g} s")
        charge = float(np.sum(0.5 * (current[inside][1:] + current[inside][:-1]) * np.diff(points)))
        values.append(abs(charge) / swing)
    return max(values)


def search_boundary(evaluate, low, high, resolution):
    """Bisect for the smallest passing offset, failing at low and passing at high.

    evaluate(offset) returns (passed, figures). The figures of the passing run nearest the
    boundary are returned with its offset.
    """
    if not low < high or not resolution > 0:
        raise ValueError(f"search from {low} to {high} at {resolution}")
    passed, _ = evaluate(low)
    if passed:
        raise ValueError(f"passes at the low end {low}")
    passed, figures = evaluate(high)
    if not passed:
        raise ValueError(f"fails at the high end {high}")
    while high - low > resolution:
        middle = (low + high) / 2
        passed, result = evaluate(middle)
        if passed:
            high, figures = middle, result
        else:
            low = middle
    return high, figures


def worst(rows, figure, pick, corners):
    """Worst value of a figure over the corners of rows (corner, figure, value, unit), each needed."""
    values = {corner: value for corner, name, value, _ in rows if name == figure}
    missing = [corner for corner in corners if corner not in values]
    if missing:
        raise ValueError(f"no {figure} at {', '.join(missing)}")
    if any(not math.isfinite(values[corner]) for corner in corners):
        raise ValueError(f"{figure} is not finite")
    return pick(values[corner] for corner in corners)


def table_text(rows):
    lines = [f"{'corner':<10}{'figure':<36}{'value':>10}  unit"]
    for corner, figure, value, unit in rows:
        lines.append(f"{corner:<10}{figure:<36}{value:>10.3f}  {unit}")
    return "\n".join(lines) + "\n"
