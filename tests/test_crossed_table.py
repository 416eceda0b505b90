import json
import shutil

import pytest

from pulselane import crossed
from pulselane.crossed import Figure, Limit, Run, TableError

CORNERS = ["cold", "hot"]

CONFIGURATION = """kind = "models"
[[corner]]
name = "cold"
[[corner]]
name = "hot"
[[bench]]
name = "receiver"
deck = "benches/receiver.sp"
[[bench]]
name = "capture"
command = "python3 benches/capture.py"
"""

ROWS = """[[spec]]
name = "rx_sensitivity"
figure = "receiver.min_pulse_mv"
max = 80
[[spec]]
name = "rx_immunity"
figure = "receiver.immunity_mv"
min = 23.4
"""

FIGURES = (
    Figure("receiver", "set_mv"),
    Figure("receiver", "min_pulse_mv", row="rx_sensitivity"),
    Figure("receiver", "immunity_mv", row="rx_immunity"),
    Figure("capture", "worst slack_ps", ("first_slack_ps", "second_slack_ps"), limit=Limit("above", 0.0)),
)


def write_run(out, bench, corner, log, code=0, name="run.log"):
    folder = out / bench / corner
    logs = folder / crossed.SIGNOFF_FOLDER / "spec" / bench / corner
    logs.mkdir(parents=True)
    (logs / name).write_text(log)
    (folder / crossed.STATUS).write_text(json.dumps({"exit": code, "cpu_s": 1.0, "wall_s": 1.0}))


def receiver_log(set_mv, min_pulse, immunity):
    return f"No. of Data Rows : 673\nset_mv = {set_mv}\nmin_pulse_mv = {min_pulse}\nimmunity_mv = {immunity}\n"


def capture_log(first, second):
    return f"first_slack_ps = {first}\nsecond_slack_ps = {second}\nfigures from the schematic\n"


@pytest.fixture
def project(tmp_path):
    (tmp_path / "crossed.toml").write_text(CONFIGURATION)
    (tmp_path / "rows.toml").write_text(ROWS)
    out = tmp_path / "runs"
    write_run(out, "receiver", "cold", receiver_log(70.1, 70.1, 65.0))
    write_run(out, "receiver", "hot", receiver_log(81.9, 81.9, 30.2))
    write_run(out, "capture", "cold", capture_log(94.0, 80.1), name="command.log")
    write_run(out, "capture", "hot", capture_log(12.5, 40.0), name="command.log")
    return tmp_path


def collect(project):
    return crossed.collect(project / "runs", project / "crossed.toml", FIGURES, [project / "rows.toml"])


def by_figure(rows):
    return {(row.bench, row.figure): row for row in rows}


def test_known_table(project):
    corners, rows = collect(project)
    assert corners == CORNERS
    found = by_figure(rows)
    assert found["receiver", "set_mv"].cells == ["70.1", "81.9"]
    assert found["receiver", "set_mv"].result == "no limit"
    assert found["receiver", "set_mv"].limit == "none"
    assert found["receiver", "min_pulse_mv"].result == "FAIL at hot"
    assert found["receiver", "min_pulse_mv"].limit == "at most 80 (rx_sensitivity)"
    assert found["receiver", "immunity_mv"].result == "pass"
    assert found["receiver", "immunity_mv"].limit == "at least 23.4 (rx_immunity)"
    assert found["capture", "worst slack_ps"].cells == ["80.1", "12.5"]
    assert found["capture", "worst slack_ps"].result == "pass"
    assert [row.bench for row in rows] == ["receiver"] * 3 + ["capture"]


def test_rendered_table(project):
    corners, rows = collect(project)
    lines = crossed.render(corners, rows).splitlines()
    assert lines[0] == lines[2] == lines[-1]
    assert lines[1].split() == ["Bench", "Figure", "cold", "hot", "Limit", "Result"]
    assert len(lines) == 4 + len(rows)
    assert "FAIL at hot" in lines[4]


@pytest.mark.parametrize("first, second, worst", [(30.0, -2.0, "-2.00"), (-2.0, 30.0, "-2.00")])
def test_worst_of_several_names_in_both_orders(project, first, second, worst):
    write_run(project / "runs", "capture", "spare", capture_log(first, second))
    figure = FIGURES[-1]
    run = crossed.read_run(project / "runs" / "capture" / "spare", "capture", "spare")
    assert crossed.cell(figure, run) == crossed.Cell(worst, False)


@pytest.mark.parametrize("limit, first, second, worst", [
    (Limit("max", 80.0), 85.0, 75.0, "85.0"), (Limit("max", 80.0), 75.0, 85.0, "85.0"),
    (Limit("min", 23.4), 20.0, 30.0, "20.0"), (Limit("min", 23.4), 30.0, 20.0, "20.0"),
])
def test_repeated_figure_is_taken_at_its_worst_in_both_orders(limit, first, second, worst):
    run = Run(crossed.read_figures(f"value_mv = {first}\nvalue_mv = {second}\n"))
    assert crossed.cell(Figure("bench", "value_mv", limit=limit), run) == crossed.Cell(worst, False)


@pytest.mark.parametrize("worse, first, second, shown", [
    ("high", 15.1, 16.0, "16.0"), ("high", 16.0, 15.1, "16.0"),
    ("low", 189.9, 200.5, "189.9"), ("low", 200.5, 189.9, "189.9"),
])
def test_repeated_figure_without_limit_in_both_orders(worse, first, second, shown):
    run = Run(crossed.read_figures(f"value_mv = {first}\nvalue_mv = {second}\n"))
    assert crossed.cell(Figure("bench", "value_mv", worse=worse), run) == crossed.Cell(shown, True)
    assert crossed.cell(Figure("bench", "value_mv"), run) == crossed.Cell("repeated", False)


def test_limits_at_their_bound():
    assert Limit("min", 1.0).holds(1.0) and not Limit("min", 1.0).holds(0.99)
    assert Limit("max", 30.0).holds(30.0) and not Limit("max", 30.0).holds(30.01)
    assert Limit("above", 0.0).holds(0.1) and not Limit("above", 0.0).holds(0.0)


def test_failed_run_fails_every_figure(project):
    write_run(project / "runs", "receiver", "hot2", receiver_log(60.0, 60.0, 60.0), code=1)
    run = crossed.read_run(project / "runs" / "receiver" / "hot2", "receiver", "hot2")
    assert run.problem == "exit 1"
    assert crossed.cell(Figure("receiver", "set_mv"), run) == crossed.Cell("failed", False)


@pytest.mark.parametrize("status", [None, "", "{", '{"exit": "0"}', "[0]", '{"exit": true}'])
def test_missing_or_garbled_status_fails(project, status):
    folder = project / "runs" / "receiver" / "hot"
    if status is None:
        (folder / crossed.STATUS).unlink()
    else:
        (folder / crossed.STATUS).write_text(status)
    row = by_figure(collect(project)[1])["receiver", "set_mv"]
    assert row.cells == ["70.1", "failed"]
    assert row.result == "FAIL at hot"


def test_missing_log_fails(project):
    (project / "runs" / "receiver" / "cold" / crossed.SIGNOFF_FOLDER / "spec" / "receiver" / "cold"
     / "run.log").unlink()
    row = by_figure(collect(project)[1])["receiver", "set_mv"]
    assert row.cells == ["failed", "81.9"]
    assert row.result == "FAIL at cold"


def test_missing_run_folder_fails(project):
    shutil.rmtree(project / "runs" / "capture" / "hot")
    row = by_figure(collect(project)[1])["capture", "worst slack_ps"]
    assert row.cells == ["80.1", "failed"]
    assert row.result == "FAIL at hot"


@pytest.mark.parametrize("text, shown", [("", "missing"), ("set_mv = abc\n", "garbled"),
                                         ("set_mv = nan\n", "garbled"), ("set_mv = inf\n", "garbled")])
def test_missing_or_garbled_figure_fails(text, shown):
    row = crossed.table_rows(["cold"], ["receiver"], [Figure("receiver", "set_mv")],
                             {("receiver", "cold"): Run(crossed.read_figures(text))})[0]
    assert row.cells == [shown]
    assert row.result == "FAIL at cold"


def test_one_missing_name_of_a_worst_fails(project):
    run = Run(crossed.read_figures("first_slack_ps = 50.0\n"))
    figure = FIGURES[-1]
    assert crossed.cell(figure, run) == crossed.Cell("missing", False)


def test_unlisted_bench_shows_all_it_printed():
    runs = {("timing", "cold"): Run(crossed.read_figures("worst_ps = 1.5\nother_ps = 2.0\n")),
            ("timing", "hot"): Run(crossed.read_figures("worst_ps = 1.25\n"))}
    rows = crossed.table_rows(["cold", "hot"], ["timing"], FIGURES, runs)
    assert [(row.figure, row.cells, row.result) for row in rows] == [
        ("worst_ps", ["1.50", "1.25"], "no limit"), ("other_ps", ["2.00", "missing"], "FAIL at hot")]


def test_unlisted_bench_with_no_figure_fails():
    runs = {("timing", "cold"): Run({}, "exit 1")}
    rows = crossed.table_rows(["cold"], ["timing"], FIGURES, runs)
    assert [(row.figure, row.cells, row.result) for row in rows] == [("no figure", ["failed"], "FAIL at cold")]


def test_unknown_row_is_refused():
    with pytest.raises(TableError):
        crossed.with_limits([Figure("receiver", "min_pulse_mv", row="no_such_row")], {})


@pytest.mark.parametrize("text", ["", "kind = \"models\"\n[[corner]]\nname = \"a\"\n", "[[corner]\n",
                                  "[[corner]]\nname = \"a\"\n[[corner]]\nname = \"a\"\n[[bench]]\nname = \"b\"\n"])
def test_garbled_configuration_is_refused(tmp_path, text):
    path = tmp_path / "crossed.toml"
    path.write_text(text)
    with pytest.raises(TableError):
        crossed.read_configuration(path)


def test_project_rows_give_the_limits():
    figures = {(figure.bench, figure.name): figure
               for figure in crossed.with_limits(crossed.FIGURES, crossed.read_rows())}
    assert figures["receiver", "min_pulse_mv"].limit == Limit("max", 80.0, "rx_sensitivity")
    assert figures["receiver", "immunity_mv"].limit == Limit("min", 23.4, "rx_immunity")
    assert figures["delay_line", "span_ps"].limit == Limit("min", 550.0, "delay_span")
    assert figures["delay_line", "fall_max_step_ps"].limit == Limit("max", 30.0, "delay_fall_step")
    for name in ("set_mv", "reset_mv", "min_pulse_mv", "immunity_mv"):
        assert figures["receiver_wide", name].limit is None


def test_configuration_benches_are_listed():
    corners, benches = crossed.read_configuration()
    assert len(corners) == 6
    listed = {figure.bench for figure in crossed.FIGURES}
    assert listed <= set(benches)


# wide-pulse immunity over the worst-pattern noise at each crossing

RATIO_CONFIGURATION = """kind = "models"
[[corner]]
name = "cold"
[[corner]]
name = "hot"
[[bench]]
name = "channel"
command = "python3 benches/channel.py"
[[bench]]
name = "receiver_wide"
deck = "benches/receiver_wide.sp"
"""

RATIO = "immunity / noise (nominal)"


def channel_log(noise_worst):
    return f"noise_mv = 13.4\ncrosstalk_worst_mv = 13.8\nnoise_worst_mv = {noise_worst}\n"


def ratio_project(tmp_path, cold, hot):
    """cold and hot are (immunity, noise) of each crossing."""
    (tmp_path / "crossed.toml").write_text(RATIO_CONFIGURATION)
    (tmp_path / "rows.toml").write_text(ROWS)
    for corner, (immunity, noise) in (("cold", cold), ("hot", hot)):
        write_run(tmp_path / "runs", "receiver_wide", corner, receiver_log(60.0, 60.0, immunity))
        write_run(tmp_path / "runs", "channel", corner, channel_log(noise), name="command.log")
    return tmp_path


def ratio_row(project):
    return by_figure(collect(project)[1])["receiver_wide", RATIO]


def test_ratio_row_of_known_values(tmp_path):
    row = ratio_row(ratio_project(tmp_path, (30.0, 16.0), (24.0, 16.0)))
    assert row.cells == ["1.88", "1.50"]
    assert row.limit == "at least 1.5"
    assert row.result == "pass"


@pytest.mark.parametrize("cold, hot, cells, result", [
    ((23.9, 16.0), (24.0, 16.0), ["1.49", "1.50"], "FAIL at cold"),
    ((24.0, 16.0), (23.9, 16.0), ["1.50", "1.49"], "FAIL at hot"),
    ((40.0, 16.0), (40.0, 27.0), ["2.50", "1.48"], "FAIL at hot"),
    ((40.0, 27.0), (40.0, 16.0), ["1.48", "2.50"], "FAIL at cold"),
])
def test_ratio_fails_at_the_worse_crossing_in_either_order(tmp_path, cold, hot, cells, result):
    row = ratio_row(ratio_project(tmp_path, cold, hot))
    assert row.cells == cells
    assert row.result == result


def test_ratio_row_follows_the_wide_receiver_figures(tmp_path):
    rows = collect(ratio_project(tmp_path, (30.0, 16.0), (30.0, 16.0)))[1]
    wide = [row.figure for row in rows if row.bench == "receiver_wide"]
    assert wide == ["set_mv", "min_pulse_mv", "immunity_mv", RATIO]
    assert by_figure(rows)["receiver_wide", "immunity_mv"].result == "no limit"


@pytest.mark.parametrize("noise, shown", [("0.0", "divisor 0.00"), ("-3.1", "divisor -3.10"),
                                          ("abc", "garbled"), ("nan", "garbled")])
def test_ratio_with_a_bad_noise_fails(tmp_path, noise, shown):
    row = ratio_row(ratio_project(tmp_path, (30.0, 16.0), (30.0, noise)))
    assert row.cells == ["1.88", shown]
    assert row.result == "FAIL at hot"


def test_ratio_without_the_channel_figure_fails(tmp_path):
    project = ratio_project(tmp_path, (30.0, 16.0), (30.0, 16.0))
    log = project / "runs" / "channel" / "cold" / crossed.SIGNOFF_FOLDER / "spec" / "channel" / "cold" / "command.log"
    log.write_text("noise_mv = 13.4\ncrosstalk_worst_mv = 13.8\n")
    row = ratio_row(project)
    assert row.cells == ["missing", "1.88"]
    assert row.result == "FAIL at cold"


@pytest.mark.parametrize("bench", ["receiver_wide", "channel"])
def test_ratio_without_either_run_fails(tmp_path, bench):
    project = ratio_project(tmp_path, (30.0, 16.0), (30.0, 16.0))
    shutil.rmtree(project / "runs" / bench / "hot")
    row = ratio_row(project)
    assert row.cells == ["1.88", "failed"]
    assert row.result == "FAIL at hot"


def test_ratio_takes_each_side_at_its_worst():
    ratio = crossed.RATIOS[0]
    top = Run(crossed.read_figures("immunity_mv = 30.0\nimmunity_mv = 27.2\n"))
    bottom = Run(crossed.read_figures("noise_worst_mv = 16.0\nnoise_worst_mv = 17.0\n"))
    assert crossed.ratio_cell(ratio, top, bottom) == crossed.Cell("1.60", True)
    top = Run(crossed.read_figures("immunity_mv = 25.0\nimmunity_mv = 30.0\n"))
    assert crossed.ratio_cell(ratio, top, bottom) == crossed.Cell("1.47", False)


def test_project_ratio_reads_configured_benches():
    _, benches = crossed.read_configuration()
    for ratio in crossed.RATIOS:
        assert {ratio.bench, ratio.numerator[0], ratio.denominator[0]} <= set(benches)
    assert crossed.RATIOS[0].numerator == ("receiver_wide", "immunity_mv")
    assert crossed.RATIOS[0].denominator == ("channel", "noise_worst_mv")
    assert crossed.RATIOS[0].limit == Limit("min", 1.5)
    assert "nominal" in crossed.RATIOS[0].name
