import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import review_runs  # noqa: E402
from review_runs import ReviewError, Run, judge, read_samples, receiver_thresholds, widest_split  # noqa: E402

BENCH_LOG = """No. of Data Rows : 673
set_mv = {set_mv}
reset_mv = {reset_mv}
min_pulse_mv = 59.8
immunity_mv = 58.3
ngspice-45 done
"""

TRAIN_OUTPUT = """model assumptions (not measured):
  forwarded clock launched +150.0 ps against every data bit
training status {status}
narrowest bit 3 on its own: width 392.50 ps, margin 0.7514 UI
opening_ui = 0.8361
margin_ui = {margin}
training_clocks = {clocks}
eye_ui = 0.9650
delay_code = 14
dead_bits = 0
model_bits = 4960256
cpu_seconds_per_bit = 2.1e-06
"""


def bench_log(set_mv, reset_mv):
    return BENCH_LOG.format(set_mv=set_mv, reset_mv=reset_mv)


def train_output(margin=0.8025, clocks=17611, status="0x0000008c sweep done done estimated centre"):
    return TRAIN_OUTPUT.format(margin=margin, clocks=clocks, status=status)


def write_samples(folder, values, corner="slow"):
    for index, (set_mv, reset_mv) in values.items():
        path = folder / f"{corner}_sample_{index}"
        path.mkdir(parents=True)
        (path / "run.log").write_text(bench_log(set_mv, reset_mv))
    return folder


def test_thresholds_of_a_bench_log():
    assert receiver_thresholds(bench_log(53.4, 65.2), "log") == (53.4, 65.2)


@pytest.mark.parametrize("text, named", [
    ("set_mv = 59.8\n", "reset_mv"),
    ("reset_mv = 58.3\n", "set_mv"),
    ("receiver bench failed, no figures\n", "set_mv"),
    (bench_log("abc", 58.3), "set_mv"),
    (bench_log(59.8, "nan"), "reset_mv"),
    (bench_log(59.8, 58.3) + "set_mv = 60.1\n", "twice"),
])
def test_garbled_bench_log_fails(text, named):
    with pytest.raises(ReviewError, match=named):
        receiver_thresholds(text, "log")


def test_samples_of_one_corner(tmp_path):
    write_samples(tmp_path, {1: (60, 58), 2: (53.4, 65.2), 3: (65, 54.2)})
    write_samples(tmp_path, {1: (40, 40)}, corner="fast")
    assert read_samples(tmp_path, "slow", 3) == {1: (60, 58), 2: (53.4, 65.2), 3: (65, 54.2)}


def test_missing_sample_fails(tmp_path):
    write_samples(tmp_path, {1: (60, 58), 3: (65, 54.2)})
    with pytest.raises(ReviewError, match=r"missing \[2\]"):
        read_samples(tmp_path, "slow", 3)


def test_missing_log_fails(tmp_path):
    write_samples(tmp_path, {1: (60, 58)})
    (tmp_path / "slow_sample_2").mkdir()
    with pytest.raises(ReviewError, match="run.log is missing"):
        read_samples(tmp_path, "slow", 2)


def test_widest_split_in_either_order():
    assert widest_split({1: (60, 58), 2: (53.4, 65.2), 3: (65, 54.2)}) == 2
    assert widest_split({1: (60, 58), 2: (65.2, 53.4), 3: (54.2, 65)}) == 2
    assert widest_split({1: (65, 54.2), 2: (53.4, 65.2)}) == 2
    assert widest_split({1: (53.4, 65.2), 2: (65, 54.2)}) == 1


def test_widest_split_of_one_sign():
    samples = {1: (60, 58), 2: (53.4, 65.2), 3: (65, 54.2), 4: (59, 59)}
    assert widest_split(samples, 1) == 3
    assert widest_split(samples, -1) == 2
    with pytest.raises(ReviewError):
        widest_split({1: (59, 59)}, 1)


def test_widest_split_tie_takes_the_lowest_number():
    assert widest_split({4: (50, 60), 2: (60, 50)}) == 2


def test_figures_of_a_train_run():
    found = judge(Run("skew 150 ps", []), train_output(), 0)
    assert (found.code, found.estimated, found.margin_ui, found.training_clocks) == (14, True, 0.8025, 17611)
    assert found.problem == ""
    assert judge(Run("skew 0 ps", []), train_output(status="0x0000000c sweep done done"), 0).estimated is False


@pytest.mark.parametrize("output, returncode, problem", [
    (train_output(margin=0.2999), 0, "below 0.3"),
    (train_output(clocks=50001), 0, "50001 clocks"),
    (train_output(), 1, "exited 1"),
    ("training status 0x00000010 failure\ntraining failed: no common passing code at any of the 64 codes\n"
     "margin_ui = 0\neye_ui = 0.9\ndead_bits = 0\n", 0, "no common passing code"),
    (train_output().replace("training status", "status"), 0, "no training status"),
    (train_output().replace("eye_ui = 0.9650\n", ""), 0, "missing"),
    (train_output().replace("= 0.9650", "= wide"), 0, "not a figure"),
])
def test_failed_train_run(output, returncode, problem):
    assert problem in judge(Run("run", []), output, returncode).problem


def test_margin_at_the_limit_passes():
    assert judge(Run("run", []), train_output(margin=0.3), 0).problem == ""


def test_missing_samples_fail_the_review(tmp_path, capsys):
    parameters = tmp_path / "parameters.txt"
    parameters.write_text("ui_ps = 500\nrx_set_mv = 41\nrx_reset_mv = 42\n")
    status = review_runs.main(["clock-receiver", "--samples", str(tmp_path / "none"), "--parameters",
                               str(parameters), "--out", str(tmp_path / "out")])
    assert status == 1
    assert "samples missing" in capsys.readouterr().err


def test_parameter_file_without_thresholds_fails(tmp_path):
    parameters = tmp_path / "parameters.txt"
    parameters.write_text("ui_ps = 500\nrx_set_mv = 41\n")
    with pytest.raises(ReviewError, match="rx_reset_mv"):
        review_runs.parameter_values(parameters, ["rx_set_mv", "rx_reset_mv"])
