import json
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIGURATION = ROOT / "benches" / "crossed.toml"
ROW_FILES = tuple(ROOT / "signoff" / name for name in ("lane.limits.toml", "lane.toml", "rx.limits.toml", "rx.toml"))
STATUS = "status.json"
SIGNOFF_FOLDER = "signoff"
BENCH_LOGS = ("run.log", "command.log")

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Limit:
    bound: str
    value: float
    row: str = ""

    def __post_init__(self):
        if self.bound not in ("min", "max", "above"):
            raise TableError(f"unknown bound {self.bound!r}")
        if not math.isfinite(self.value):
            raise TableError(f"limit {self.value!r} is not finite")

    def holds(self, value):
        if self.bound == "min":
            return value >= self.value
        if self.bound == "max":
            return value <= self.value
        return value > self.value

    def worst(self, values):
        return max(values) if self.bound == "max" else min(values)

    def text(self):
        words = {"min": "at least", "max": "at most", "above": "above"}[self.bound]
        text = f"{words} {self.value:g}"
        return f"{text} ({self.row})" if self.row else text


@dataclass(frozen=True)
class Figure:
    bench: str
    name: str
    printed: tuple = ()
    row: str = ""
    limit: Limit | None = None
    worse: str = ""

    def names(self):
        return self.printed or (self.name,)


# a figure printed under several names, or more than once, is taken at its worst value
FIGURES = (
    Figure("receiver", "set_mv"),
    Figure("receiver", "reset_mv"),
    Figure("receiver", "min_pulse_mv", row="rx_sensitivity"),
    Figure("receiver", "immunity_mv", row="rx_immunity"),
    Figure("receiver_wide", "set_mv"),
    Figure("receiver_wide", "reset_mv"),
    Figure("receiver_wide", "min_pulse_mv"),
    Figure("receiver_wide", "immunity_mv"),
    Figure("delay_line", "min_step_ps", row="delay_monotonic"),
    Figure("delay_line", "fall_min_step_ps", row="delay_fall_monotonic"),
    Figure("delay_line", "max_step_ps", row="delay_step"),
    Figure("delay_line", "fall_max_step_ps", row="delay_fall_step"),
    Figure("delay_line", "span_ps", row="delay_span"),
    Figure("delay_line", "shortest_phase_ps"),
    Figure("capture", "worst slack_ps",
           ("phase1_slack_ps", "phase0_local_slack_ps", "phase1_local_slack_ps", "word_clock_slack_ps"),
           limit=Limit("above", 0.0)),
    Figure("capture", "worst data_slack_ps",
           ("phase1_data_slack_ps", "phase0_local_data_slack_ps", "phase1_local_data_slack_ps",
            "word_clock_data_slack_ps"),
           limit=Limit("above", 0.0)),
    Figure("channel", "pulse_peak_mv"),
    Figure("channel", "pulse_width_ps"),
    Figure("channel", "noise_mv"),
    Figure("channel", "crosstalk_worst_mv"),
    Figure("channel", "noise_worst_mv"),
    Figure("termination", "bias_excursion_mv", worse="high"),
    Figure("termination", "min_pulse_mv", worse="low"),
    Figure("termination", "min_pulse_fixed_mv", worse="low"),
    Figure("tx_timing", "serializer_worst_slack_ps", limit=Limit("above", 0.0)),
    Figure("tx_timing", "mux_worst_slack_ps", limit=Limit("above", 0.0)),
    Figure("tx_timing", "word_clock_first_high_ps"),
    Figure("tx_timing", "tx_bit_errors", limit=Limit("max", 0.0)),
)


@dataclass(frozen=True)
class Ratio:
    """A figure of one bench over a figure of another, at the same crossing."""
    bench: str
    name: str
    numerator: tuple
    denominator: tuple
    limit: Limit


# the wide pulse is as wide as the worst crosstalk pulse at the pad, so its immunity is held against
# the worst-pattern noise
RATIOS = (
    Ratio("receiver_wide", "immunity / noise (nominal)", ("receiver_wide", "immunity_mv"),
          ("channel", "noise_worst_mv"), Limit("min", 1.5)),
)


# inputs

def read_configuration(path=CONFIGURATION):
    """(corner names, bench names) of a configuration, in their order there."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    corners = [corner.get("name") for corner in table.get("corner", [])]
    benches = [bench.get("name") for bench in table.get("bench", [])]
    for kind, names in (("corner", corners), ("bench", benches)):
        if not names:
            raise TableError(f"{path}: no {kind}")
        if not all(isinstance(name, str) and name for name in names) or len(set(names)) != len(names):
            raise TableError(f"{path}: every {kind} needs its own name")
    return corners, benches


def read_rows(paths=ROW_FILES):
    """Limits of the named [[spec]] rows of the sign-off configurations."""
    rows = {}
    for path in paths:
        try:
            with open(path, "rb") as handle:
                table = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}") from None
        for spec in table.get("spec", []):
            bounds = [bound for bound in ("min", "max") if bound in spec]
            if len(bounds) == 1:
                rows[spec["name"]] = Limit(bounds[0], float(spec[bounds[0]]), spec["name"])
    return rows


def with_limits(figures, rows):
    resolved = []
    for figure in figures:
        if figure.row:
            if figure.row not in rows:
                raise TableError(f"{figure.bench}.{figure.name}: no row {figure.row} with one bound")
            figure = Figure(figure.bench, figure.name, figure.printed, figure.row, rows[figure.row], figure.worse)
        resolved.append(figure)
    return resolved


def read_figures(text):
    """Every name = value line of a bench log, as {name: [value text, ...]}."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(match.group(2))
    return figures


@dataclass
class Run:
    figures: dict
    problem: str = ""


def read_run(folder, bench, corner):
    """A run folder's figures, or the reason that it counts as failed."""
    folder = Path(folder)
    try:
        status = json.loads((folder / STATUS).read_text())
    except (OSError, ValueError):
        return Run({}, "no status")
    code = status.get("exit") if isinstance(status, dict) else None
    if not isinstance(code, int) or isinstance(code, bool):
        return Run({}, "no status")
    if code != 0:
        return Run({}, f"exit {code}")

    logs = [folder / SIGNOFF_FOLDER / "spec" / bench / corner / name for name in BENCH_LOGS]
    texts = [path.read_text(errors="replace") for path in logs if path.exists()]
    if not texts:
        return Run({}, "no log")
    return Run(read_figures("\n".join(texts)))


# table

@dataclass
class Cell:
    text: str
    passed: bool


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def shown(value):
    return f"{value:.2f}" if abs(value) < 10 else f"{value:.1f}"


def figure_values(figure, run):
    """(values, "") of a figure in a run, or (None, the text of its failed cell)."""
    if run.problem:
        return None, "failed"
    texts = []
    for name in figure.names():
        if name not in run.figures:
            return None, "missing"
        texts += run.figures[name]
    values = [number(text) for text in texts]
    if None in values:
        return None, "garbled"
    return values, ""


def cell(figure, run):
    values, problem = figure_values(figure, run)
    if problem:
        return Cell(problem, False)

    if figure.limit is not None:
        value = figure.limit.worst(values)
        return Cell(shown(value), figure.limit.holds(value))
    if figure.worse:
        value = max(values) if figure.worse == "high" else min(values)
        return Cell(shown(value), True)
    if len(values) > 1:
        return Cell("repeated", False)
    return Cell(shown(values[0]), True)


def ratio_cell(ratio, top, bottom):
    """The ratio's cell from the numerator's run and the denominator's run at one crossing."""
    numerator, problem = figure_values(Figure(*ratio.numerator), top)
    if problem:
        return Cell(problem, False)
    denominator, problem = figure_values(Figure(*ratio.denominator), bottom)
    if problem:
        return Cell(problem, False)

    # each side at its worst, the smaller numerator and the larger denominator
    numerator, denominator = min(numerator), max(denominator)
    if denominator <= 0:
        return Cell(f"divisor {shown(denominator)}", False)
    value = numerator / denominator
    return Cell(f"{value:.2f}", ratio.limit.holds(value))


def bench_figures(bench, figures, runs):
    """The listed figures of a bench, or every figure that it printed when none is listed."""
    listed = [figure for figure in figures if figure.bench == bench]
    if listed:
        return listed
    names = []
    for run in runs:
        names += [name for name in run.figures if name not in names]
    if not names:
        return [Figure(bench, "no figure")]
    return [Figure(bench, name) for name in names]


@dataclass
class Row:
    bench: str
    figure: str
    cells: list
    limit: str
    result: str

    @property
    def failed(self):
        return self.result.startswith("FAIL")


def result_text(corners, cells, limit):
    failed = [corner for corner, entry in zip(corners, cells) if not entry.passed]
    if failed:
        return "FAIL at " + ", ".join(failed)
    return "pass" if limit else "no limit"


def table_rows(corners, benches, figures, runs, ratios=()):
    """runs maps (bench, corner) to a Run; a pair without one counts as a failed run."""
    def run(bench, corner):
        return runs.get((bench, corner), Run({}, "no run"))

    rows = []
    for bench in benches:
        found = [run(bench, corner) for corner in corners]
        for figure in bench_figures(bench, figures, found):
            cells = [cell(figure, entry) for entry in found]
            limit = figure.limit.text() if figure.limit else "none"
            rows.append(Row(bench, figure.name, [entry.text for entry in cells], limit,
                            result_text(corners, cells, figure.limit)))
        for ratio in ratios:
            if ratio.bench != bench:
                continue
            cells = [ratio_cell(ratio, run(ratio.numerator[0], corner), run(ratio.denominator[0], corner))
                     for corner in corners]
            rows.append(Row(bench, ratio.name, [entry.text for entry in cells], ratio.limit.text(),
                            result_text(corners, cells, ratio.limit)))
    return rows


def render(corners, rows):
    """An RST simple table of the rows."""
    header = ["Bench", "Figure", *corners, "Limit", "Result"]
    lines = [[row.bench, row.figure, *row.cells, row.limit, row.result] for row in rows]
    widths = [max(len(line[index]) for line in [header] + lines) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def joined(line):
        return "  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip()

    return "\n".join([rule, joined(header), rule, *map(joined, lines), rule]) + "\n"


def collect(out, configuration=CONFIGURATION, figures=FIGURES, row_files=ROW_FILES, ratios=RATIOS):
    corners, benches = read_configuration(configuration)
    figures = with_limits(figures, read_rows(row_files))
    runs = {(bench, corner): read_run(Path(out) / bench / corner, bench, corner)
            for bench in benches for corner in corners}
    return corners, table_rows(corners, benches, figures, runs, ratios)
