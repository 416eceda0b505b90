import subprocess

import pytest

from pulselane import logicbench, logicsize

CASES = logicbench.ROOT / "tests" / "cases"


def bench(name):
    return next(b for b in logicbench.BENCH_LIST if b.name == name)


def test_case_lines_are_counted():
    text = "case a passed: fine\ncase b failed: code 3\ncase c passed\nfailures = 1\ncases = 3\n"
    passed, failed, figures = logicbench.count_cases(text, "text")
    assert passed == 2
    assert failed == ["b"]
    assert figures == {"failures": 1, "cases": 3}


def test_output_without_case_lines_fails():
    with pytest.raises(logicbench.BenchError, match="no case lines"):
        logicbench.count_cases("failures = 0\ncases = 0\n", "text")


def test_bench_figures_must_agree_with_its_lines():
    with pytest.raises(logicbench.BenchError, match="cases = 4"):
        logicbench.count_cases("case a passed\ncases = 4\n", "text")
    with pytest.raises(logicbench.BenchError, match="failures = 0"):
        logicbench.count_cases("case a failed: x\nfailures = 0\n", "text")


def test_repeated_figure_fails():
    with pytest.raises(logicbench.BenchError, match="twice"):
        logicbench.count_cases("case a passed\ncases = 1\ncases = 1\n", "text")


def test_reset_unknowns_must_be_printed_once():
    assert logicbench.reset_unknowns("reset_unknowns = 0\n") == 0
    assert logicbench.reset_unknowns("x\nreset_unknowns = 30\n") == 30
    with pytest.raises(logicbench.BenchError):
        logicbench.reset_unknowns("case reset_outputs passed\n")


def test_reset_test_passes_on_the_product(tmp_path):
    text = logicbench.run_bench(bench("reset_test"), tmp_path)
    assert logicbench.reset_unknowns(text) == 0
    passed, failed, _ = logicbench.count_cases(text, "reset_test")
    assert (passed, failed) == (1, [])


def test_reset_test_fails_on_a_register_without_reset(tmp_path):
    rtl = logicbench.copy_with_patch(CASES / "logic_reset_divider.patch", tmp_path)
    text = logicbench.run_bench(bench("reset_test"), tmp_path / "run", rtl=rtl)
    assert logicbench.reset_unknowns(text) > 0
    _, failed, _ = logicbench.count_cases(text, "reset_test")
    assert failed == ["reset_outputs"]


def test_settle_fault_is_caught(tmp_path):
    rtl = logicbench.copy_with_patch(CASES / "logic_fault_settle_at_step.patch", tmp_path)
    text = logicbench.run_bench(bench("sequencer"), tmp_path / "run", rtl=rtl)
    _, failed, _ = logicbench.count_cases(text, "sequencer")
    assert "sequencer_settle_from_63" in failed


def test_rx_repair_off_by_one_is_caught(tmp_path):
    rtl = logicbench.copy_with_patch(CASES / "logic" / "repair_rx_off_by_one.patch", tmp_path)
    text = logicbench.run_bench(bench("lane_repair"), tmp_path / "run", rtl=rtl)
    _, failed, _ = logicbench.count_cases(text, "lane_repair")
    assert failed == ["lane_repair_round_trip"]


def test_repair_taken_on_every_command_is_caught(tmp_path):
    rtl = logicbench.copy_with_patch(CASES / "logic" / "repair_on_every_command.patch", tmp_path)
    text = logicbench.run_bench(bench("sequencer"), tmp_path / "run", rtl=rtl)
    _, failed, _ = logicbench.count_cases(text, "sequencer")
    assert failed == ["sequencer_repair_commands"]


def test_missing_source_folder_fails(tmp_path):
    with pytest.raises(logicbench.BenchError, match="no SystemVerilog"):
        logicbench.run_bench(bench("code_choice"), tmp_path, rtl=tmp_path / "empty")


def test_tool_over_its_cpu_limit_fails():
    spin = ["python3", "-c", "while True: pass"]
    with pytest.raises(subprocess.TimeoutExpired, match="limit of 1 CPU seconds"):
        logicbench.run_limited(spin, 1)


def test_tool_within_its_cpu_limit_runs():
    ran = logicbench.run_limited(["python3", "-c", "print(sum(range(1000)))"], 5)
    assert ran.returncode == 0
    assert ran.stdout.strip() == "499500"


def test_missing_tool_under_a_limit_fails():
    ran = logicbench.run_limited(["no_such_tool_here"], 5)
    assert ran.returncode != 0


LIBERTY_TEXT = """
library (tiny) {
  cell (sg13g2_inv_1) {
    pin (Y) { function : "!A"; }
  }
  cell ("sg13g2_dfrbpq_1") {
    ff (IQ, IQN) { next_state : "D"; clocked_on : "CLK"; }
  }
  cell (sg13g2_dlhq_1) {
    latch (IQ, IQN) { data_in : "D"; enable : "GATE"; }
  }
}
"""


def stat(top_cells, slip_cells, design_cells):
    return {
        "modules": {
            "\\top": {"num_cells_by_type": {"sg13g2_inv_1": top_cells, "bit_slip$top.lanes[0].selector": 1,
                                            "bit_slip$top.lanes[1].selector": 1}},
            "\\bit_slip$top.lanes[0].selector": {"num_cells_by_type": slip_cells},
            "\\bit_slip$top.lanes[1].selector": {"num_cells_by_type": slip_cells},
        },
        "design": {"num_cells": design_cells},
    }


def test_storage_cells_are_those_with_a_state_group():
    assert logicsize.storage_cells(LIBERTY_TEXT) == {"sg13g2_dfrbpq_1", "sg13g2_dlhq_1"}
    with pytest.raises(logicsize.SizeError, match="no cell groups"):
        logicsize.storage_cells("library (empty) { }")
    with pytest.raises(logicsize.SizeError, match="no flip-flop"):
        logicsize.storage_cells("cell (sg13g2_inv_1) { }")


def test_cells_and_flops_are_summed_over_instances():
    storage = {"sg13g2_dfrbpq_1"}
    slip = {"sg13g2_dfrbpq_1": 3, "sg13g2_inv_1": 4}
    table, totals = logicsize.module_rows(stat(2, slip, 16), storage)
    assert table == [("bit_slip", 2, 14, 6), ("top", 1, 2, 0)]
    assert totals == (16, 6)
    # the larger module is listed first whichever way round the sizes are
    table, _ = logicsize.module_rows(stat(20, slip, 34), storage)
    assert [row[0] for row in table] == ["top", "bit_slip"]


def test_statistics_that_do_not_add_up_fail():
    slip = {"sg13g2_dfrbpq_1": 3}
    with pytest.raises(logicsize.SizeError, match="add up to 8"):
        logicsize.module_rows(stat(2, slip, 9), {"sg13g2_dfrbpq_1"})
    with pytest.raises(logicsize.SizeError, match="unmapped"):
        logicsize.module_rows(stat(2, {"$_DFF_P_": 1}, 4), {"sg13g2_dfrbpq_1"})
    with pytest.raises(logicsize.SizeError, match="without"):
        logicsize.module_rows({"modules": {}}, {"sg13g2_dfrbpq_1"})


def test_size_of_a_source_that_does_not_elaborate_fails(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    (rtl / "rx_top.sv").write_text("module rx_top (input wire a); assign b = ; endmodule\n")
    with pytest.raises(logicsize.SizeError, match="yosys failed"):
        logicsize.synthesise("rx_top", rtl, logicsize.default_liberty(), tmp_path / "run")


def _run_bench(*arguments):
    return subprocess.run(["python3", str(logicbench.ROOT / "benches" / "logic.py"), *arguments],
                          cwd=logicbench.ROOT, capture_output=True, text=True, timeout=600)


def test_only_an_unknown_bench_fails(tmp_path):
    done = _run_bench("--only", "nosuchbench", "--out", str(tmp_path))
    assert done.returncode != 0
    assert "no bench or model case nosuchbench" in done.stderr


def test_only_the_sequencer_passes_clean_and_fails_the_planted_settle(tmp_path):
    clean = _run_bench("--only", "sequencer", "--out", str(tmp_path / "clean"))
    assert clean.returncode == 0, clean.stdout + clean.stderr
    assert "sequencer alone: 31 cases passed, 0 failed" in clean.stdout
    assert "failures =" not in clean.stdout

    rtl = tmp_path / "rtl"
    subprocess.run(["cp", "-r", str(logicbench.RTL), str(rtl)], check=True)
    patch = logicbench.ROOT / "tests" / "cases" / "logic_fault_settle_at_step.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    planted = _run_bench("--only", "sequencer", "--rtl", str(rtl), "--out", str(tmp_path / "planted"))
    assert planted.returncode != 0
    assert "failed case sequencer_settle_from_63" in planted.stdout
