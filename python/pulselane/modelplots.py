import csv
import math
from pathlib import Path


class PlotError(ValueError):
    pass


def _rows(path, columns):
    path = Path(path)
    if not path.exists():
        raise PlotError(f"{path} is missing")
    with open(path) as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or any(column not in reader.fieldnames for column in columns):
            raise PlotError(f"{path}: expected the columns {', '.join(columns)}")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                values = [float(row[column]) for column in columns]
            except (TypeError, ValueError) as error:
                raise PlotError(f"{path} line {number}: {error}") from error
            if not all(math.isfinite(value) for value in values):
                raise PlotError(f"{path} line {number}: a value is not finite")
            rows.append(values)
    if not rows:
        raise PlotError(f"{path} holds no rows")
    return rows


def read_trace(path):
    """(125 MHz word clocks, applied codes, errors) of training_trace.csv, one row for each
    8-bit deserializer word."""
    rows = _rows(path, ("word_clock", "code", "errors"))
    return [row[0] for row in rows], [row[1] for row in rows], [row[2] for row in rows]


def read_bathtub(path):
    """(decision offsets in ps, envelope error rates) of bathtub.csv, in offset order.

    The envelope is the highest of the bits' estimated rates at each offset from
    the trained instant that the shared clock gives every bit.
    """
    rows = sorted(_rows(path, ("offset_ps", "envelope_error_rate")))
    return [row[0] for row in rows], [row[1] for row in rows]


def read_bit_bathtubs(path):
    """{bit: estimated error rates} of bathtub.csv, in the offset order of read_bathtub; an envelope
    that is not the highest of them is an error."""
    path = Path(path)
    if not path.exists():
        raise PlotError(f"{path} is missing")
    with open(path) as handle:
        names = next(csv.reader(handle), None)
    columns = [name for name in names or [] if name.startswith("error_rate_bit")]
    if not columns:
        raise PlotError(f"{path}: no column of a bit's error rate")
    bits = []
    for name in columns:
        suffix = name[len("error_rate_bit"):]
        if not suffix.isdigit():
            raise PlotError(f"{path}: column {name} names no bit")
        bits.append(int(suffix))
    rows = sorted(_rows(path, ("offset_ps", "envelope_error_rate", *columns)))
    for row in rows:
        if row[1] != max(row[2:]):
            raise PlotError(f"{path}: the envelope at {row[0]:g} ps is {row[1]:g}, not the highest bit's "
                            f"{max(row[2:]):g}")
    return {bit: [row[2 + index] for row in rows] for index, bit in enumerate(bits)}


def opening(offsets, rates, target=1e-12):
    """(left, right) offsets between which the rate stays at or below target, around offset 0.

    Each wall is interpolated in log rate between the last sample inside and the
    first outside. An opening that reaches the end of the sweep, or a rate above
    target at offset 0, is an error.
    """
    if len(offsets) != len(rates) or len(offsets) < 3:
        raise PlotError("a bathtub needs at least three points of offset and rate")
    centre = min(range(len(offsets)), key=lambda index: abs(offsets[index]))
    if rates[centre] > target:
        raise PlotError(f"the rate at the decision instant is {rates[centre]:.3g}, above {target:g}")

    def wall(step):
        index = centre
        while 0 <= index + step < len(offsets):
            if rates[index + step] > target:
                inside, outside = index, index + step
                low = math.log10(max(rates[inside], 1e-300))
                high = math.log10(rates[outside])
                share = (math.log10(target) - low) / (high - low) if high > low else 0.0
                return offsets[inside] + share * (offsets[outside] - offsets[inside])
            index += step
        raise PlotError("the bathtub does not close within the sweep")

    return wall(-1), wall(1)
