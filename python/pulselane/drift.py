import csv
import math
import re
from dataclasses import dataclass

from . import blockruns

CODES = blockruns.CODES

# the two samplers, each on its own clock edge out of the clock receiver, and the two data edges
SAMPLERS = ("even", "odd")
DATA_EDGES = ("rise", "fall")
PAIRS = tuple((sampler, edge) for sampler in SAMPLERS for edge in DATA_EDGES)

WALL_COLUMNS = ("bit", "left_ps", "right_ps")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class DriftError(ValueError):
    pass


# block-run results

@dataclass(frozen=True)
class End:
    """The figures of one temperature's block runs that time the clock path and the data path."""
    source: str
    ui_ps: float
    delay_rise_ps: tuple
    delay_fall_ps: tuple
    aperture_centre_ps: float
    aperture_width_ps: float
    receiver_rise_ps: float
    receiver_fall_ps: float


def _single(fields, name, source):
    values = fields.get(name)
    if values is None:
        raise DriftError(f"{source}: no {name}")
    if len(values) != 1:
        raise DriftError(f"{source}: {name} holds {len(values)} values, not one")
    if not math.isfinite(values[0]):
        raise DriftError(f"{source}: {name} is not finite")
    return values[0]


def _series(fields, name, source, length=None):
    values = fields.get(name)
    if values is None:
        raise DriftError(f"{source}: no {name}")
    if length is not None and len(values) != length:
        raise DriftError(f"{source}: {name} holds {len(values)} values, expected {length}")
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise DriftError(f"{source}: {name} holds a value that is not a positive number")
    return tuple(values)


def read_end(text, source):
    """The End of one parameter file's text; a missing, repeated or garbled field raises DriftError.

    The receiver's delay is the one at the largest overdrive of its table, the full pulse, which
    both the clock's receiver and the data's receiver see.
    """
    try:
        fields = blockruns.read_parameter_text(text)
    except ValueError as error:
        raise DriftError(f"{source}: {error}") from None
    ui = _single(fields, "ui_ps", source)
    if ui <= 0:
        raise DriftError(f"{source}: ui_ps {ui:g} is not positive")
    overdrive = _series(fields, "rx_overdrive_mv", source)
    if len(overdrive) < 2 or any(later <= earlier for earlier, later in zip(overdrive, overdrive[1:])):
        raise DriftError(f"{source}: rx_overdrive_mv needs at least two increasing values")
    rise = _series(fields, "rx_delay_rise_ps", source, len(overdrive))
    fall = _series(fields, "rx_delay_fall_ps", source, len(overdrive))
    width = _single(fields, "aperture_width_ps", source)
    if width < 0:
        raise DriftError(f"{source}: aperture_width_ps {width:g} is negative")
    return End(
        source=source,
        ui_ps=ui,
        delay_rise_ps=_series(fields, "delay_rise_ps", source, CODES),
        delay_fall_ps=_series(fields, "delay_fall_ps", source, CODES),
        aperture_centre_ps=_single(fields, "aperture_centre_ps", source),
        aperture_width_ps=width,
        receiver_rise_ps=rise[-1],
        receiver_fall_ps=fall[-1],
    )


def _code(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise DriftError(f"delay code {code!r} is not a whole number from 0 to {CODES - 1}")
    return code


def clock_delays(end, code):
    """Pad threshold crossing to each sampler's decision instant, ps: the clock's receiver, the
    delay line at the code with the clock buffer, and the sampler's aperture centre after its
    clock edge. The even sampler takes the clock's rise, the odd sampler clock_b's rise, which
    follows the receiver's falling output."""
    code = _code(code)
    return {
        "even": end.receiver_rise_ps + end.delay_rise_ps[code] + end.aperture_centre_ps,
        "odd": end.receiver_fall_ps + end.delay_fall_ps[code] + end.aperture_centre_ps,
    }


def data_delays(end):
    """Pad threshold crossing to the sampler's data input, ps, for each data edge."""
    return {"rise": end.receiver_rise_ps, "fall": end.receiver_fall_ps}


def sampling_offsets(end, code):
    """Each sampler's decision instant against each data edge's arrival at the sampler, ps."""
    clock, data = clock_delays(end, code), data_delays(end)
    return {(sampler, edge): clock[sampler] - data[edge] for sampler, edge in PAIRS}


def worst_change(changes):
    """The key of the largest change either way, the first in order on a tie."""
    if not changes:
        raise DriftError("no changes to pick the worst from")
    worst = None
    for key, value in changes.items():
        if not math.isfinite(value):
            raise DriftError(f"the change of {key} is not finite")
        if worst is None or abs(value) > abs(changes[worst]):
            worst = key
    return worst


@dataclass(frozen=True)
class Drift:
    code: int
    changes: dict        # (sampler, data edge): change of the sampling offset, ps
    worst: tuple         # the key of the largest change
    clock_changes: dict  # sampler: change of the clock path's delay alone, ps
    data_changes: dict   # data edge: change of the data path's delay, ps

    @property
    def ps(self):
        return self.changes[self.worst]


def drift(trained, run, code):
    """How far each sampler's decision moves against each data edge when the link trained at the
    end trained runs at the end run with the same code, ps; positive is later against the data."""
    before, after = sampling_offsets(trained, code), sampling_offsets(run, code)
    changes = {key: after[key] - before[key] for key in PAIRS}
    clock_before, clock_after = clock_delays(trained, code), clock_delays(run, code)
    data_before, data_after = data_delays(trained), data_delays(run)
    return Drift(
        code=code,
        changes=changes,
        worst=worst_change(changes),
        clock_changes={sampler: clock_after[sampler] - clock_before[sampler] for sampler in SAMPLERS},
        data_changes={edge: data_after[edge] - data_before[edge] for edge in DATA_EDGES},
    )


# margins from the model's walls

def read_walls(text, source):
    """(bit, left_ps, right_ps) rows of the model's walls.csv; the left wall lies before the
    decision (at most 0) and the right wall after it (at least 0)."""
    lines = text.splitlines()
    if not lines:
        raise DriftError(f"{source}: empty")
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or any(name not in reader.fieldnames for name in WALL_COLUMNS):
        raise DriftError(f"{source}: the header does not name {', '.join(WALL_COLUMNS)}")
    walls = []
    for number, row in enumerate(reader, 2):
        try:
            bit = int(row["bit"])
            left, right = float(row["left_ps"]), float(row["right_ps"])
        except (TypeError, ValueError):
            raise DriftError(f"{source} line {number}: not a bit and two walls") from None
        if not (math.isfinite(left) and math.isfinite(right)) or left > 0 or right < 0:
            raise DriftError(f"{source} line {number}: walls {left} and {right} do not lie either side of 0")
        walls.append((bit, left, right))
    if not walls:
        raise DriftError(f"{source}: no bit")
    if len({bit for bit, _, _ in walls}) != len(walls):
        raise DriftError(f"{source}: a bit is listed twice")
    return walls


def margin_left(left, right, aperture):
    """Twice the distance from the decision to its nearer wall, less the aperture, ps."""
    if left > 0 or right < 0:
        raise DriftError(f"walls {left} and {right} do not lie either side of the decision")
    return 2 * min(-left, right) - aperture


def least_margin_left(walls, shift, aperture):
    """(bit, margin left) of the bit that keeps the least once every decision moves shift ps later."""
    least = None
    for bit, left, right in walls:
        # the decision moves by shift, so its walls move by -shift against it; past a wall no
        # margin is left
        moved_left, moved_right = left - shift, right - shift
        value = (margin_left(moved_left, moved_right, aperture) if moved_left <= 0 <= moved_right
                 else -aperture)
        if least is None or value < least[1]:
            least = (bit, value)
    if least is None:
        raise DriftError("no bit to take the margin from")
    return least


def allowed_shift(walls, direction, aperture, need):
    """How far every decision may move in the direction (+1 later, -1 earlier) before some bit
    keeps less than need ps of margin left, ps; 0 when one keeps less already."""
    if direction not in (1, -1):
        raise DriftError("direction must be 1 or -1")
    if not walls:
        raise DriftError("no bit")
    half = (need + aperture) / 2
    # every bit holds need while its decision lies within half of both walls
    low = max(left + half for _, left, _ in walls)
    high = min(right - half for _, _, right in walls)
    if low > 0 or high < 0:
        return 0.0
    return high if direction > 0 else -low


def allowed_change(walls, path, aperture, need):
    """(allowed shift in ps, change) from the trained point before some bit keeps less than need ps
    of margin left. path lists (change, drift in ps) at the points run, outward from the trained
    point, and the drift is taken as linear between them; the change is None when the whole path
    keeps need. The allowed shift is the one in the direction of the drift at the path's end."""
    if not path:
        raise DriftError("no point to move to")
    changes = [change for change, _ in path]
    if not changes[0] > 0 or any(later <= earlier for earlier, later in zip(changes, changes[1:])):
        raise DriftError(f"changes {changes} do not grow from 0")
    end = path[-1][1]
    if all(drift_ps == 0 for _, drift_ps in path):
        return math.inf, None
    late = allowed_shift(walls, 1, aperture, need)
    early = allowed_shift(walls, -1, aperture, need)
    allowed = late if end > 0 else early
    previous_change, previous_drift = 0.0, 0.0
    for change, drift_ps in path:
        crossings = []
        # the first point of the segment where the drift leaves [-early, late]
        for limit, beyond in ((late, drift_ps > late), (-early, drift_ps < -early)):
            if beyond:
                fraction = (limit - previous_drift) / (drift_ps - previous_drift)
                crossings.append(previous_change + max(0.0, fraction) * (change - previous_change))
        if crossings:
            return allowed, min(crossings)
        previous_change, previous_drift = change, drift_ps
    return allowed, None


def drift_at(path, change):
    """The drift at a change along path, linear between its points and from 0 at the trained point."""
    if not change >= 0:
        raise DriftError(f"change {change} is negative")
    previous_change, previous_drift = 0.0, 0.0
    for point_change, drift_ps in path:
        if change <= point_change:
            return previous_drift + (drift_ps - previous_drift) * (change - previous_change) / (
                point_change - previous_change)
        previous_change, previous_drift = point_change, drift_ps
    raise DriftError(f"change {change} lies beyond the path's last point {previous_change}")


# the model's output

def model_figures(text, source, names):
    """The named figures of a model run's output; each must be printed once, as a number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise DriftError(f"{source}: {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise DriftError(f"{source}: {name} '{value}' is not a number") from None
        if not math.isfinite(found[name]):
            raise DriftError(f"{source}: {name} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise DriftError(f"{source}: no {', '.join(missing)}")
    return found


# the model's re-centring after the drift

RECENTRE_FIGURES = ("recentre_code", "recentre_left", "recentre_right", "recentre_estimated", "recentre_clocks",
                    "recentred_margin_ui", "recentred_margin_left_ui")


@dataclass(frozen=True)
class Recentring:
    status: int                  # pl_recentre's return, 0 for ok
    code: int = None
    left: int = None             # lowest and highest passing code seen
    right: int = None
    estimated: bool = False
    clocks: int = None           # logic clocks from the command to its end
    margin_ui: float = None      # envelope margin at the new code
    margin_left_ui: float = None


def _whole(value, name, source, low, high):
    if value != int(value) or not low <= value <= high:
        raise DriftError(f"{source}: {name} {value:g} is not a whole number from {low} to {high}")
    return int(value)


def read_recentring(text, source):
    """The re-centring that a model run printed after the drift; a missing, repeated or garbled figure,
    or walls that do not hold the new code, raise DriftError. A failed re-centring has its status alone."""
    status = _whole(model_figures(text, source, ("recentre_status",))["recentre_status"], "recentre_status",
                    source, 0, 255)
    if status != 0:
        printed = [name for name in RECENTRE_FIGURES if re.search(rf"^{name} = ", text, re.MULTILINE)]
        if printed:
            raise DriftError(f"{source}: re-centring status {status} with {', '.join(printed)} printed")
        return Recentring(status)
    found = model_figures(text, source, RECENTRE_FIGURES)
    code, left, right = (_whole(found[f"recentre_{name}"], f"recentre_{name}", source, 0, CODES - 1)
                         for name in ("code", "left", "right"))
    if not left <= code <= right:
        raise DriftError(f"{source}: re-centred code {code} lies outside its walls {left} and {right}")
    return Recentring(
        status=0,
        code=code,
        left=left,
        right=right,
        estimated=bool(_whole(found["recentre_estimated"], "recentre_estimated", source, 0, 1)),
        clocks=_whole(found["recentre_clocks"], "recentre_clocks", source, 1, 2 ** 17 - 1),
        margin_ui=found["recentred_margin_ui"],
        margin_left_ui=found["recentred_margin_left_ui"],
    )
