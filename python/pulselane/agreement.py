import math
from pathlib import Path

import numpy as np

from . import measure


def eye_error_pct(model_eye_ui, transistor_eye_ui):
    """|model - transistor| as a percentage of the transistor eye."""
    model = float(model_eye_ui)
    transistor = float(transistor_eye_ui)
    if not (math.isfinite(model) and math.isfinite(transistor)):
        raise ValueError("an eye width is not finite")
    if transistor <= 0:
        raise ValueError(f"transistor eye {transistor} is not positive")
    if model < 0:
        raise ValueError(f"model eye {model} is negative")
    return abs(model - transistor) / transistor * 100


def span_eyes(pairs, ui):
    """(model eye, transistor eye) in UI over the same edges: each from its own member of the
    matched (model, transistor) pairs, so both come from the same bit transitions of the same
    part of the pattern."""
    if len(pairs) < 2:
        raise ValueError(f"{len(pairs)} matched edges are too few for an eye")
    model, transistor = zip(*pairs)
    return measure.eye_width(model, ui)[0] / ui, measure.eye_width(transistor, ui)[0] / ui


def first_edge_bit(bits):
    """Index of the first bit that differs from a line resting low before bit 0."""
    for index, bit in enumerate(bits):
        if bit not in (0, 1) or isinstance(bit, float):
            raise ValueError(f"bit {index} is {bit!r}, not 0 or 1")
        if bit:
            return index
    raise ValueError("the victim bits hold no edge")


def model_origin(bits, ui, offsets):
    """Time of the victim's first edge at the driver input on the model's own time axis.

    The model counts time from the nominal start of victim bit 0 at the driver
    input and moves each edge of bit k from k ui by the offset of its class
    (even rising, even falling, odd rising, odd falling). The first edge rises.
    """
    offsets = [float(value) for value in offsets]
    if len(offsets) != 4 or not all(math.isfinite(value) for value in offsets):
        raise ValueError(f"{len(offsets)} edge offsets, expected 4 finite values")
    index = first_edge_bit(bits)
    return index * ui + offsets[2 * (index % 2)]


def model_link_delay(edges, bits, ui):
    """Mean delay in s from each victim transition to the model's latch-output edge that it makes.

    Transition k leaves the driver input at (its bit index) x ui on the model's
    time axis, and the model's edges, in order, answer the transitions in
    order. A count, direction or delay spread of more than half a UI that does
    not fit raises: then the edges do not follow the victim's bits.
    """
    transitions = []
    previous = 0
    for index, bit in enumerate(bits):
        if bit not in (0, 1) or isinstance(bit, float):
            raise ValueError(f"bit {index} is {bit!r}, not 0 or 1")
        if bit != previous:
            transitions.append((index, 1 if bit else -1))
        previous = bit
    if not transitions:
        raise ValueError("the victim bits hold no edge")
    if len(edges) != len(transitions):
        raise ValueError(f"{len(edges)} model edges for {len(transitions)} victim transitions")
    delays = []
    for (moment, sign), (index, direction) in zip(edges, transitions):
        if sign != direction:
            raise ValueError(f"the model's edge at {moment * 1e9:.4f} ns goes the other way to bit {index}'s")
        delays.append(moment - index * ui)
    if max(delays) - min(delays) > ui / 2:
        raise ValueError(f"the model's edge delays spread over {(max(delays) - min(delays)) * 1e12:.1f} ps, "
                         f"more than half a UI")
    return sum(delays) / len(delays)


def read_model_edges(path):
    """Edges of the model's lane_edges.csv as (time in s, +1 rising or -1 falling), in order."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].strip() != "time_ps,level":
        raise ValueError(f"{path}: first line is not 'time_ps,level'")
    edges = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) != 2 or fields[1].strip() not in ("0", "1"):
            raise ValueError(f"{path} line {number}: '{line}' is not time_ps,level")
        try:
            moment = float(fields[0])
        except ValueError:
            raise ValueError(f"{path} line {number}: time '{fields[0]}' is not a number") from None
        if not math.isfinite(moment):
            raise ValueError(f"{path} line {number}: time is not finite")
        direction = 1 if fields[1].strip() == "1" else -1
        if edges and moment < edges[-1][0]:
            raise ValueError(f"{path} line {number}: edge earlier than the one before")
        if edges and direction == edges[-1][1]:
            raise ValueError(f"{path} line {number}: two edges to the same level in a row")
        edges.append((moment, direction))
    if not edges:
        raise ValueError(f"{path}: no edges")
    return [(moment * 1e-12, direction) for moment, direction in edges]


def edge_near(crossings, expected, direction, tolerance):
    """The one crossing of the given direction within tolerance of expected."""
    found = [moment for moment, sign in crossings if sign == direction and abs(moment - expected) <= tolerance]
    if len(found) != 1:
        raise ValueError(f"{len(found)} crossings of direction {direction} within {tolerance:g} s "
                         f"of {expected:g} s, expected one")
    return found[0]


def match_edges(model, transistor, start, stop, tolerance):
    """(model, transistor) time pairs of the edges in [start, stop], one to one.

    Both lists hold (time, direction) on one time axis. Every transistor edge in
    the span must have a model edge of its own direction within tolerance, and
    every model edge at least tolerance inside the span must be so matched;
    nearer the ends a model edge may belong to a transistor edge outside the
    span. A missing or extra edge raises, naming it.
    """
    if not (start < stop and tolerance > 0):
        raise ValueError("the span must be ordered and the tolerance positive")
    candidates = [(moment, sign) for moment, sign in model if start - tolerance <= moment <= stop + tolerance]
    used = set()
    pairs = []
    for moment, sign in transistor:
        if not start <= moment <= stop:
            continue
        near = [(abs(other - moment), index) for index, (other, other_sign) in enumerate(candidates)
                if other_sign == sign and abs(other - moment) <= tolerance]
        if not near:
            raise ValueError(f"the model has no edge for the transistor's "
                             f"{'rising' if sign > 0 else 'falling'} edge at {moment * 1e9:.4f} ns")
        _, index = min(near)
        if index in used:
            raise ValueError(f"the model's edge at {candidates[index][0] * 1e9:.4f} ns matches two transistor edges")
        used.add(index)
        pairs.append((candidates[index][0], moment))
    for index, (moment, sign) in enumerate(candidates):
        if index not in used and start + tolerance <= moment <= stop - tolerance:
            raise ValueError(f"the model's {'rising' if sign > 0 else 'falling'} edge at {moment * 1e9:.4f} ns "
                             f"has no transistor edge")
    if not pairs:
        raise ValueError("no edges to compare in the span")
    return pairs


def edge_errors(pairs):
    """(mean absolute, mean signed, largest) of model less transistor time; largest keeps its sign."""
    if not pairs:
        raise ValueError("no edge pairs")
    errors = np.array([model - transistor for model, transistor in pairs], dtype=float)
    if not np.all(np.isfinite(errors)):
        raise ValueError("an edge time is not finite")
    largest = float(errors[int(np.argmax(np.abs(errors)))])
    return float(np.mean(np.abs(errors))), float(np.mean(errors)), largest
