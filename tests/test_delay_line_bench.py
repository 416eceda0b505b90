import csv
import re
import shutil
from pathlib import Path

import pytest

from pulselane import blockruns, spice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "delay_line.sp"
CASES = ROOT / "tests" / "cases"
STANDIN = CASES / "delay_line_standin.sp"
BUGS = CASES / "delay_line_bugs"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

# the stand-in's lines, ps
RISE = (300, [10, 21, 42, 84, 168, 300])
FALL = (330, [12, 25, 50, 100, 200, 405])
OUTPUT = "bout output vss v = max(v(rise, vss), v(fall, vss))"


def delays(base_and_weights):
    base, weights = base_and_weights
    return [base + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
            for code in range(64)]


def steps(values):
    return [later - earlier for earlier, later in zip(values, values[1:])]


def figures_of(log):
    figures = {}
    for line in log.splitlines():
        match = re.fullmatch(r"(\w+) = (-?[0-9.]+(?:e[-+]?\d+)?)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def apply_bug(deck, name):
    lines = (BUGS / f"{name}.txt").read_text().splitlines()
    assert lines[0].startswith("* deliberate test bug")
    old = lines[1].removeprefix("- ")
    new = lines[2].removeprefix("+ ")
    assert deck.count(old) == 1
    return deck.replace(old, new)


def run_bench(folder, table_only=False, bug=None, output=None, codes=None):
    deck = DECK.read_text()
    if bug:
        deck = apply_bug(deck, bug)
    if table_only:
        assert deck.count(".param code_step=1\n") == 1
        deck = deck.replace(".param code_step=1\n", ".param code_step=0\n")
    if codes:
        line = ".param first_code=0 last_code=63\n"
        assert deck.count(line) == 1
        deck = deck.replace(line, f".param first_code={codes[0]} last_code={codes[1]}\n")
    cells = STANDIN.read_text()
    if output:
        cells = cells.replace(OUTPUT, output)
    title, rest = deck.split("\n", 1)
    text = title + "\n" + spice.header_text("typical") + cells + "\n" + rest
    log = spice.run(text, folder, "delay_line")
    return figures_of(log), log


def expected_figures():
    rise = delays(RISE)
    fall = delays(FALL)
    return {
        "min_step_ps": min(steps(rise)),
        "max_step_ps": max(steps(rise)),
        "span_ps": rise[63] - rise[0],
        "fall_min_step_ps": min(steps(fall)),
        "fall_max_step_ps": max(steps(fall)),
    }


def check_figures(figures):
    expected = expected_figures()
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.5), name


def test_known_delays(tmp_path):
    figures, _ = run_bench(tmp_path)
    expected = expected_figures()
    # the planted step 31 to 32 goes backwards on the rising edge only
    assert expected["min_step_ps"] == -25
    assert expected["max_step_ps"] == 11
    assert expected["fall_min_step_ps"] == 12
    assert expected["fall_max_step_ps"] == 18
    check_figures(figures)

    with open(tmp_path / "delay_table.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert [int(row["code"]) for row in rows] == list(range(64))
    assert [float(row["rise_ps"]) for row in rows] == pytest.approx(delays(RISE), abs=0.5)
    assert [float(row["fall_ps"]) for row in rows] == pytest.approx(delays(FALL), abs=0.5)

    # The stand-in's binary lines switch with edges in flight, so the code step can glitch.
    # Without a glitch the shortest phase is the low phase at code 32, 500 ps less 135 ps.
    assert 0 < figures["shortest_phase_ps"] <= 365.5
    assert sorted(figures) == sorted(list(expected) + ["shortest_phase_ps"])


def test_table_alone(tmp_path):
    figures, log = run_bench(tmp_path, table_only=True)
    check_figures(figures)
    assert "shortest_phase_ps" not in figures
    assert "code step left out" in log


@pytest.mark.parametrize("bug", ["half_span", "step_sign", "fall_as_rise"])
def test_planted_bugs_are_caught(tmp_path, bug):
    figures, _ = run_bench(tmp_path, table_only=True, bug=bug)
    with pytest.raises(AssertionError):
        check_figures(figures)


def test_missing_edge_fails(tmp_path):
    stuck = "bout output vss v = v(code2, vss) > 0.5*v(vdd, vss) ? 0 : max(v(rise, vss), v(fall, vss))"
    with pytest.raises(spice.SimulationError):
        run_bench(tmp_path, output=stuck)
    log = (tmp_path / "delay_line.log").read_text()
    assert "clock edge missing at code 4" in log
    assert figures_of(log) == {}


def test_parts_join_to_the_whole_table(tmp_path):
    parts = []
    for first, last in ((0, 20), (21, 42), (43, 63)):
        folder = tmp_path / f"part{first}"
        figures, log = run_bench(folder, table_only=True, codes=(first, last))
        # a part prints no sweep figure: its steps would miss the codes at its edges
        assert figures == {}
        assert f"codes {first} to {last} timed alone: no sweep figures" in log
        parts.append(((folder / "delay_table.csv").read_text(), log))
    table, log = blockruns.join_delay_parts(parts)
    rows = list(csv.DictReader(table.splitlines()))
    assert [int(row["code"]) for row in rows] == list(range(64))
    assert [float(row["rise_ps"]) for row in rows] == pytest.approx(delays(RISE), abs=0.5)
    assert [float(row["fall_ps"]) for row in rows] == pytest.approx(delays(FALL), abs=0.5)
    rise, fall, lag = blockruns.read_delay_table(table, log)
    assert rise == pytest.approx(delays(RISE), abs=0.5)


def test_part_with_the_code_step_prints_no_figure(tmp_path):
    figures, log = run_bench(tmp_path, codes=(10, 63))
    assert figures == {}
    assert "the code step needs the whole table" in log


def test_codes_out_of_order_time_nothing(tmp_path):
    # with no transient run, ngspice exits non-zero
    with pytest.raises(spice.SimulationError):
        run_bench(tmp_path, table_only=True, codes=(40, 39))
    log = (tmp_path / "delay_line.log").read_text()
    assert figures_of(log) == {}
    assert "codes 40 to 39 are not a run within 0 to 63" in log
    assert (tmp_path / "delay_table.csv").read_text().strip() == "code,rise_ps,fall_ps"
