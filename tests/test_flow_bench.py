import shutil

import pytest

from pulselane import flowreports

CASES = flowreports.Path(__file__).resolve().parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def test_worst_slack_is_the_smallest_of_the_groups():
    assert flowreports.worst_slack(text("setup_met.rpt")) == pytest.approx(0.1234, abs=1e-6)


def test_violated_slack_keeps_its_sign():
    assert flowreports.worst_slack(text("hold_violated.rpt")) == pytest.approx(-0.0512, abs=1e-6)


@pytest.mark.parametrize("name, message", [
    ("no_paths.rpt", "no timed path"),
    ("garbled.rpt", "unreadable slack line"),
    ("sign_mismatch.rpt", "marked VIOLATED"),
])
def test_unreadable_timing_report_fails(name, message):
    with pytest.raises(flowreports.ReportError, match=message):
        flowreports.worst_slack(text(name), name)


def test_route_violations_are_the_last_count():
    assert flowreports.route_violations(text("route.log")) == 0
    assert flowreports.route_violations(text("route_left.log")) == 7


def test_route_log_without_a_count_fails():
    with pytest.raises(flowreports.ReportError, match="unreadable violation line"):
        flowreports.route_violations(text("route_garbled.log"))
    with pytest.raises(flowreports.ReportError, match="no violation count"):
        flowreports.route_violations(text("step.log"))


def test_synthesis_counts_flops_apart_from_latches():
    assert flowreports.synthesis_counts(text("synth_stat.txt")) == (2079, 644)


def test_garbled_synthesis_report_fails():
    with pytest.raises(flowreports.ReportError, match="unreadable cell line"):
        flowreports.synthesis_counts(text("synth_stat_garbled.txt"))
    with pytest.raises(flowreports.ReportError, match="no cell counts"):
        flowreports.synthesis_counts(text("route.log"))


def test_step_time_reads_hours_and_minutes():
    wall, cpu = flowreports.step_time(text("step.log"))
    assert wall == pytest.approx(3723.5)
    assert cpu == pytest.approx(7013.0)
    wall, cpu = flowreports.step_time(text("route.log"))
    assert wall == pytest.approx(62.51)
    assert cpu == pytest.approx(114.32)


def test_step_log_without_one_time_line_fails():
    with pytest.raises(flowreports.ReportError, match="0 time lines"):
        flowreports.step_time(text("route_left.log"))
    with pytest.raises(flowreports.ReportError, match="2 time lines"):
        flowreports.step_time(text("step.log") + text("route.log"))


def test_derate_is_the_smaller_of_early_and_late():
    assert flowreports.derate_pct(text("derate.sdc")) == pytest.approx(5.0)
    assert flowreports.derate_pct(text("derate_uneven.sdc")) == pytest.approx(3.0)
    with pytest.raises(flowreports.ReportError, match="no early and late"):
        flowreports.derate_pct(text("derate_late_only.sdc"))


def figures(setup_slow, hold_fast, violations):
    top = {"setup_slack_slow_ns": setup_slow, "hold_slack_slow_ns": 0.3, "setup_slack_fast_ns": 2.0,
           "hold_slack_fast_ns": hold_fast, "route_violations": violations, "derate_pct": 5.0}
    return top


@pytest.mark.parametrize("order", [("tx_top", "rx_top"), ("rx_top", "tx_top")])
def test_worst_of_two_tops_in_either_order(order):
    values = {"tx_top": figures(0.5, -0.02, 3), "rx_top": figures(-0.25, 0.04, 1)}
    result = flowreports.combined({top: values[top] for top in order})
    assert result["setup_slack_slow_ns"] == -0.25
    assert result["hold_slack_fast_ns"] == -0.02
    assert result["route_violations"] == 4
    assert result["tx_top_setup_slack_slow_ns"] == 0.5
    assert result["rx_top_hold_slack_fast_ns"] == 0.04


def make_run(work, top):
    paths = flowreports.folders(work, top)
    for folder in paths.values():
        folder.mkdir(parents=True)
    for corner in flowreports.CORNERS:
        shutil.copy(CASES / "setup_met.rpt", paths["reports"] / f"6_final_setup_{corner}.rpt")
        shutil.copy(CASES / "hold_violated.rpt", paths["reports"] / f"6_final_hold_{corner}.rpt")
    shutil.copy(CASES / "synth_stat.txt", paths["reports"] / "synth_stat.txt")
    shutil.copy(CASES / "derate.sdc", paths["results"] / "6_1_fill.sdc")
    for step in flowreports.STEP_LOGS:
        shutil.copy(CASES / "route.log", paths["logs"] / f"{step}.log")
    return paths


def test_whole_run_is_read(tmp_path):
    make_run(tmp_path, "tx_top")
    result = flowreports.top_figures(tmp_path, "tx_top")
    assert result["hold_slack_fast_ns"] == pytest.approx(-0.0512, abs=1e-6)
    assert result["flops"] == 644
    assert result["route_wall_s"] == pytest.approx(3 * 62.51)
    assert result["wall_s"] == pytest.approx(len(flowreports.STEP_LOGS) * 62.51)


@pytest.mark.parametrize("missing", ["6_final_hold_fast.rpt", "synth_stat.txt", "5_2_route.log", "6_1_fill.sdc"])
def test_missing_report_fails(tmp_path, missing):
    paths = make_run(tmp_path, "tx_top")
    next(folder / missing for folder in paths.values() if (folder / missing).exists()).unlink()
    with pytest.raises(flowreports.ReportError, match=missing):
        flowreports.top_figures(tmp_path, "tx_top")


def test_garbled_report_in_a_run_fails(tmp_path):
    paths = make_run(tmp_path, "tx_top")
    shutil.copy(CASES / "garbled.rpt", paths["reports"] / "6_final_setup_slow.rpt")
    with pytest.raises(flowreports.ReportError, match="6_final_setup_slow.rpt"):
        flowreports.top_figures(tmp_path, "tx_top")
