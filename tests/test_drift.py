import math
import os
import sys
import tomllib
from pathlib import Path

import pytest

from pulselane import drift, spice
from pulselane.drift import DriftError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import drift as drift_bench  # noqa: E402
import model_binary  # noqa: E402

CODE = 25


def end_text(rise_ps=lambda code: 1000 + 17 * code, fall_ps=lambda code: 1010 + 17 * code,
             receiver_rise=(420.0, 300.0, 270.0), receiver_fall=(430.0, 305.0, 260.0), centre=29.0,
             width=17.0, skip=(), extra=""):
    fields = {
        "ui_ps": "500",
        "rx_overdrive_mv": "10 60 180",
        "rx_delay_rise_ps": " ".join(f"{value:g}" for value in receiver_rise),
        "rx_delay_fall_ps": " ".join(f"{value:g}" for value in receiver_fall),
        "delay_rise_ps": " ".join(f"{rise_ps(code):g}" for code in range(64)),
        "delay_fall_ps": " ".join(f"{fall_ps(code):g}" for code in range(64)),
        "aperture_centre_ps": f"{centre:g}",
        "aperture_width_ps": f"{width:g}",
    }
    return "# test end\n" + "".join(f"{name} = {value}\n" for name, value in fields.items()
                                    if name not in skip) + extra


def end(**changes):
    return drift.read_end(end_text(**changes), "test")


HOT = end()


# reading the block runs' parameter file

def test_end_takes_the_full_pulse_delay_and_the_code_tables():
    assert HOT.receiver_rise_ps == 270.0 and HOT.receiver_fall_ps == 260.0
    assert HOT.delay_rise_ps[CODE] == 1425.0 and HOT.delay_fall_ps[CODE] == 1435.0
    assert (HOT.aperture_centre_ps, HOT.aperture_width_ps, HOT.ui_ps) == (29.0, 17.0, 500.0)


@pytest.mark.parametrize("text, named", [
    (end_text(skip=("delay_rise_ps",)), "no delay_rise_ps"),
    (end_text(skip=("aperture_centre_ps",)), "no aperture_centre_ps"),
    (end_text(skip=("rx_delay_fall_ps",)), "no rx_delay_fall_ps"),
    (end_text(rise_ps=lambda code: 1000 + code).replace(" 1063\n", "\n"), "63 values, expected 64"),
    (end_text().replace("aperture_centre_ps = 29", "aperture_centre_ps = 29 30"), "not one"),
    (end_text().replace("aperture_centre_ps = 29", "aperture_centre_ps = abc"), "not a number"),
    (end_text().replace("aperture_centre_ps = 29", "aperture_centre_ps = nan"), "not finite"),
    (end_text(extra="ui_ps = 500\n"), "repeated"),
    (end_text(extra="delay_rise_ps\n"), "not 'name = values'"),
    (end_text(receiver_rise=(420.0, 300.0)), "expected 3"),
    (end_text().replace("rx_overdrive_mv = 10 60 180", "rx_overdrive_mv = 10 180 60"), "increasing"),
    (end_text(fall_ps=lambda code: -5.0 if code == 40 else 1010.0), "positive"),
    ("", "no ui_ps"),
])
def test_missing_or_garbled_block_run_fails(text, named):
    with pytest.raises(DriftError, match=named):
        drift.read_end(text, "test")


# the drift: clock path less data path, change between the ends

def test_delay_line_alone_gives_its_own_change_at_the_code():
    # cold: the line is 124 ps faster at code 25, and differs elsewhere by other amounts
    cold = end(rise_ps=lambda code: 876 + 17 * code - 0.05 * (code - CODE) ** 2,
               fall_ps=lambda code: 886 + 17 * code - 0.05 * (code - CODE) ** 2)
    found = drift.drift(HOT, cold, CODE)
    assert all(value == pytest.approx(-124.0) for value in found.changes.values())
    assert found.ps == pytest.approx(-124.0)
    assert found.clock_changes == pytest.approx({"even": -124.0, "odd": -124.0})
    assert found.data_changes == pytest.approx({"rise": 0.0, "fall": 0.0})


def test_known_pair_of_path_delays():
    # hot at code 25: clock rise 1425, fall 1435, receiver 270 / 260, centre 29
    cold = end(rise_ps=lambda code: 1301 if code == CODE else 1000 + 17 * code,
               fall_ps=lambda code: 1311 if code == CODE else 1010 + 17 * code,
               receiver_rise=(400.0, 290.0, 250.0), receiver_fall=(410.0, 295.0, 245.0), centre=25.0)
    # even sampler: 250 + 1301 + 25 against 270 + 1425 + 29, -148; odd: 245 + 1311 + 25 against
    # 260 + 1435 + 29, -143; data rise -20, fall -15
    found = drift.drift(HOT, cold, CODE)
    assert found.clock_changes == pytest.approx({"even": -148.0, "odd": -143.0})
    assert found.data_changes == pytest.approx({"rise": -20.0, "fall": -15.0})
    assert found.changes == pytest.approx({("even", "rise"): -128.0, ("even", "fall"): -133.0,
                                           ("odd", "rise"): -123.0, ("odd", "fall"): -128.0})
    assert found.worst == ("even", "fall")
    assert found.ps == pytest.approx(-133.0)


def test_a_clock_path_that_slows_moves_the_sampling_instant_late():
    slower = end(rise_ps=lambda code: 1030 + 17 * code, fall_ps=lambda code: 1040 + 17 * code)
    assert drift.drift(HOT, slower, CODE).ps == pytest.approx(30.0)
    # and back the other way
    assert drift.drift(slower, HOT, CODE).ps == pytest.approx(-30.0)


def test_a_data_path_that_slows_moves_the_sampling_instant_early():
    # a slower data receiver slows the clock's receiver alike; a later aperture centre does not
    slower = end(centre=9.0)
    assert drift.drift(HOT, slower, CODE).ps == pytest.approx(-20.0)


def test_a_receiver_change_common_to_both_paths_cancels():
    faster = end(receiver_rise=(400.0, 280.0, 250.0), receiver_fall=(410.0, 285.0, 240.0))
    assert drift.drift(HOT, faster, CODE).ps == pytest.approx(0.0, abs=1e-9)


def test_code_out_of_range_fails():
    for code in (-1, 64, 2.0, True):
        with pytest.raises(DriftError, match="delay code"):
            drift.drift(HOT, HOT, code)


@pytest.mark.parametrize("changes, worst", [
    ({"a": -5.0, "b": 7.0}, "b"),
    ({"b": 7.0, "a": -5.0}, "b"),
    ({"a": -9.0, "b": 7.0}, "a"),
    ({"b": 7.0, "a": -9.0}, "a"),
    ({"a": 3.0, "b": -3.0}, "a"),
    ({"b": -3.0, "a": 3.0}, "b"),
])
def test_worst_change_in_both_orders(changes, worst):
    assert drift.worst_change(changes) == worst


def test_worst_change_of_nothing_or_nan_fails():
    with pytest.raises(DriftError):
        drift.worst_change({})
    with pytest.raises(DriftError, match="not finite"):
        drift.worst_change({"a": 1.0, "b": math.nan})


# margins from the walls

WALLS = "bit,left_ps,right_ps,width_ps,margin_ps,margin_left_ps\n3,-184,218,402,385,351\n9,-200,190,390,373,363\n"


def test_walls_of_the_model():
    assert drift.read_walls(WALLS, "walls") == [(3, -184.0, 218.0), (9, -200.0, 190.0)]


@pytest.mark.parametrize("text, named", [
    ("", "empty"),
    ("bit,left_ps\n3,-184\n", "header"),
    ("bit,left_ps,right_ps\n", "no bit"),
    ("bit,left_ps,right_ps\n3,abc,218\n", "line 2"),
    ("bit,left_ps,right_ps\n3,-184\n", "line 2"),
    ("bit,left_ps,right_ps\n3,10,218\n", "either side"),
    ("bit,left_ps,right_ps\n3,-184,-2\n", "either side"),
    ("bit,left_ps,right_ps\n3,-184,218\n3,-100,100\n", "twice"),
])
def test_garbled_walls_fail(text, named):
    with pytest.raises(DriftError, match=named):
        drift.read_walls(text, "walls")


def test_margin_left_is_twice_the_nearer_wall_less_the_aperture():
    assert drift.margin_left(-184.0, 218.0, 17.0) == pytest.approx(351.0)
    assert drift.margin_left(-218.0, 184.0, 17.0) == pytest.approx(351.0)
    with pytest.raises(DriftError):
        drift.margin_left(5.0, 218.0, 17.0)


@pytest.mark.parametrize("walls", [
    [(3, -184.0, 218.0), (9, -200.0, 190.0)],
    [(9, -200.0, 190.0), (3, -184.0, 218.0)],
])
def test_least_margin_left_in_both_orders(walls):
    # no shift: bit 3 keeps 2 * 184 - 17 = 351, bit 9 2 * 190 - 17 = 363
    assert drift.least_margin_left(walls, 0.0, 17.0) == (3, pytest.approx(351.0))
    # 100 ps later: bit 3 keeps 2 * 118 - 17 = 219, bit 9 2 * 90 - 17 = 163
    assert drift.least_margin_left(walls, 100.0, 17.0) == (9, pytest.approx(163.0))
    # 100 ps earlier: bit 3 keeps 2 * 84 - 17 = 151, bit 9 2 * 100 - 17 = 183
    assert drift.least_margin_left(walls, -100.0, 17.0) == (3, pytest.approx(151.0))
    # past a wall no margin is left
    assert drift.least_margin_left(walls, 195.0, 17.0) == (9, pytest.approx(-17.0))


@pytest.mark.parametrize("walls", [
    [(3, -184.0, 218.0), (9, -200.0, 190.0)],
    [(9, -200.0, 190.0), (3, -184.0, 218.0)],
])
def test_allowed_shift_and_retraining_in_both_orders(walls):
    # half of 150 + 17 is 83.5: later up to 190 - 83.5, earlier up to 184 - 83.5
    assert drift.allowed_shift(walls, 1, 17.0, 150.0) == pytest.approx(106.5)
    assert drift.allowed_shift(walls, -1, 17.0, 150.0) == pytest.approx(100.5)
    allowed, change = drift.allowed_change(walls, [(145.0, -125.0)], 17.0, 150.0)
    assert allowed == pytest.approx(100.5)
    assert change == pytest.approx(100.5 / 125.0 * 145.0)
    assert drift.allowed_change(walls, [(145.0, 50.0)], 17.0, 150.0) == (pytest.approx(106.5), None)


def test_no_allowance_when_the_trained_end_keeps_too_little():
    walls = [(0, -60.0, 300.0)]
    assert drift.allowed_shift(walls, 1, 17.0, 150.0) == 0.0
    assert drift.allowed_change(walls, [(145.0, 40.0)], 17.0, 150.0) == (0.0, 0.0)


# the model's figures

MODEL_OUTPUT = "delay_code = 25\nmargin_ui = 0.7360\nmargin_left_ui = 0.2400\nclock_drift_ps = -126.00\n"


def test_model_figures():
    assert drift.model_figures(MODEL_OUTPUT, "log", ("delay_code", "margin_left_ui")) == {
        "delay_code": 25.0, "margin_left_ui": 0.24}


@pytest.mark.parametrize("text, named", [
    (MODEL_OUTPUT.replace("margin_left_ui = 0.2400\n", ""), "no margin_left_ui"),
    (MODEL_OUTPUT + "margin_left_ui = 0.3\n", "twice"),
    (MODEL_OUTPUT.replace("0.2400", "0.24x"), "not a number"),
    (MODEL_OUTPUT.replace("0.2400", "nan"), "not finite"),
])
def test_garbled_model_output_fails(text, named):
    with pytest.raises(DriftError, match=named):
        drift.model_figures(text, "log", ("delay_code", "margin_ui", "margin_left_ui", "clock_drift_ps"))


# the bench

def test_drift_corners_are_the_locked_corners():
    with open(drift_bench.CONFIGURATION, "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    locked = spice.corners()
    assert set(corners) == {"typical", "slow", "fast"}
    for name, corner in corners.items():
        assert corner == locked[name]


def test_parameter_file_must_be_one(tmp_path):
    with pytest.raises(DriftError, match="0 parameter files"):
        drift_bench.parameter_file(tmp_path)
    for name in ("slow_temp_-40.0", "slow_temp_105.0"):
        (tmp_path / "spec" / "blocks" / name).mkdir(parents=True)
        (tmp_path / "spec" / "blocks" / name / "parameters.txt").write_text("")
    with pytest.raises(DriftError, match="2 parameter files"):
        drift_bench.parameter_file(tmp_path)


def fake_model(tmp_path, monkeypatch, output, walls=WALLS):
    script = tmp_path / "model.sh"
    script.write_text("#!/bin/sh\nout=$5\nmkdir -p $out\n"
                      f"printf '%s' '{walls}' > $out/walls.csv\n"
                      f"printf '%s' '{output}'\n")
    script.chmod(0o755)
    monkeypatch.setattr(drift_bench, "MODEL", script)


def test_model_run_reads_figures_and_walls(tmp_path, monkeypatch):
    fake_model(tmp_path, monkeypatch, MODEL_OUTPUT)
    run = drift_bench.model_run(tmp_path / "par", -126.0, tmp_path / "run")
    assert not run.problem
    assert run.figures["margin_left_ui"] == 0.24
    assert run.walls[0] == (3, -184.0, 218.0)


def test_model_run_records_a_closed_eye(tmp_path, monkeypatch):
    fake_model(tmp_path, monkeypatch, "traffic after training: bit 4 has 12 errors in 24000 traffic bits, so\n"
                                      "margin_ui = 0\nmargin_left_ui = 0\n")
    run = drift_bench.model_run(tmp_path / "par", -240.0, tmp_path / "run")
    assert "bit 4 has 12 errors" in run.problem


def test_model_run_with_garbled_output_or_walls_fails(tmp_path, monkeypatch):
    fake_model(tmp_path, monkeypatch, MODEL_OUTPUT.replace("margin_left_ui = 0.2400\n", ""))
    with pytest.raises(DriftError, match="no margin_left_ui"):
        drift_bench.model_run(tmp_path / "par", -126.0, tmp_path / "run")
    fake_model(tmp_path, monkeypatch, MODEL_OUTPUT, walls="bit,left_ps,right_ps\n3,x,218\n")
    with pytest.raises(DriftError, match="line 2"):
        drift_bench.model_run(tmp_path / "par", -126.0, tmp_path / "run2")
    fake_model(tmp_path, monkeypatch, MODEL_OUTPUT)
    with pytest.raises(DriftError, match="applied -126.0 ps, not -100.00"):
        drift_bench.model_run(tmp_path / "par", -100.0, tmp_path / "run3")


def test_model_run_that_exits_non_zero_is_recorded(tmp_path, monkeypatch):
    script = tmp_path / "model.sh"
    script.write_text("#!/bin/sh\necho 'train failed: training failed: slip time-out'\nexit 1\n")
    script.chmod(0o755)
    monkeypatch.setattr(drift_bench, "MODEL", script)
    run = drift_bench.model_run(tmp_path / "par", 0.0, tmp_path / "run")
    assert "slip time-out" in run.problem


# the model's own drift option

@pytest.mark.parametrize("edges, bit, nearest", [
    ("bit,time\n0,-100\n0,300\n1,-250\n1,120\n", 0, 100.0),
    ("bit,time\n0,-250\n0,120\n1,-100\n1,300\n", 1, 100.0),
])
def test_model_margin_left_of_known_walls(tmp_path, edges, bit, nearest):
    # one shared decision at 0; each 1e-12 wall lies 7.034 sigma of 4.24 ps inside its edge
    (tmp_path / "decisions.csv").write_text("time_ps\n0\n")
    (tmp_path / "edges.csv").write_text(edges)
    result = model_binary.run("margin", "--decisions", tmp_path / "decisions.csv", "--edges",
                              tmp_path / "edges.csv", "--aperture", "10")
    figures = model_binary.figures(result.stdout)
    wall = 7.034 * math.sqrt(2) * 3
    assert figures["margin_left_bit"] == bit
    assert figures["margin_left_ps"] == pytest.approx(2 * (nearest - wall) - 10, abs=0.2)


def test_model_drift_moves_the_decisions_after_training(tmp_path):
    runs = {}
    for shift in (0, 60):
        result = model_binary.run("train", "--parameters", model_binary.CLEAN, "--out", tmp_path / str(shift),
                                  "--clock-drift-ps", shift)
        runs[shift] = (model_binary.figures(result.stdout),
                       drift.read_walls((tmp_path / str(shift) / "walls.csv").read_text(), "walls"))
    assert runs[0][0]["delay_code"] == runs[60][0]["delay_code"]
    # a clock path 60 ps slower moves every decision 60 ps later, so each wall is 60 ps nearer on the right
    for (bit, left, right), (moved_bit, moved_left, moved_right) in zip(runs[0][1], runs[60][1]):
        assert bit == moved_bit
        assert moved_left == pytest.approx(left - 60, abs=0.05)
        assert moved_right == pytest.approx(right - 60, abs=0.05)
    expected = drift.least_margin_left(runs[0][1], 60.0, aperture(model_binary.CLEAN))[1] / 500
    assert runs[60][0]["margin_left_ui"] == pytest.approx(expected, abs=2e-4)
    assert runs[60][0]["margin_left_ui"] < runs[0][0]["margin_left_ui"] - 0.1


def aperture(path):
    return drift.read_end(Path(path).read_text(), path).aperture_width_ps


@pytest.mark.parametrize("options, named", [
    (["--clock-drift-ps", "300"], "half a UI"),
    (["--clock-drift-ps", "20", "--sweep-aggressor", "2"], "cannot be given together"),
])
def test_model_drift_option_out_of_range_fails(tmp_path, options, named):
    result = model_binary.run("train", "--parameters", model_binary.CLEAN, "--out", tmp_path, *options, check=False)
    assert result.returncode != 0
    assert named in result.stderr


FAKE_TRAIN = """#!/usr/bin/env python3
import sys
from pathlib import Path
arguments = dict(zip(sys.argv[2::2], sys.argv[3::2]))
shift = float(arguments["--clock-drift-ps"])
out = Path(arguments["--out"])
out.mkdir(parents=True, exist_ok=True)
walls = [(3, -184.0 - shift, 218.0 - shift), (9, -200.0 - shift, 190.0 - shift)]
out.joinpath("walls.csv").write_text("bit,left_ps,right_ps\\n" + "".join(f"{b},{l},{r}\\n" for b, l, r in walls))
least = min(2 * min(-l, r) - 17 for _, l, r in walls)
print("delay_code = 25")
print("margin_ui = 0.7800")
print(f"margin_left_ui = {least / 500:.4f}")
print(f"clock_drift_ps = {shift:.2f}")
if "--recentre-window" in arguments:
    # the new code leaves the decision RESIDUAL ps from the trained one, after CLOCKS clocks
    residual = RESIDUAL
    least = min(2 * min(-(l - residual), r - residual) - 17 for _, l, r in [(3, -184.0, 218.0), (9, -200.0, 190.0)])
    print("recentre_status = STATUS")
    if STATUS == 0:
        print(f"recentre_code = {25 - round(shift / 13)}")
        print("recentre_left = 10")
        print("recentre_right = 38")
        print("recentre_estimated = 0")
        print("recentre_clocks = CLOCKS")
        print("recentred_margin_ui = 0.7700")
        print(f"recentred_margin_left_ui = {least / 500:.4f}")
"""


def fake_train(tmp_path, monkeypatch, residual=4.0, status=0, clocks=2300):
    script = tmp_path / "model.py"
    script.write_text(FAKE_TRAIN.replace("RESIDUAL", repr(residual)).replace("STATUS", str(status))
                      .replace("CLOCKS", str(clocks)))
    script.chmod(0o755)
    monkeypatch.setattr(drift_bench, "MODEL", script)


def run_cold_case(tmp_path, cold_offset):
    cold = end(rise_ps=lambda code: 1000 + 17 * code + cold_offset, fall_ps=lambda code: 1010 + 17 * code + cold_offset)
    ends = {drift_bench.HOT_C: HOT, drift_bench.COLD_C: cold}
    parameters = {drift_bench.HOT_C: tmp_path / "hot.par", drift_bench.COLD_C: tmp_path / "cold.par"}
    return drift_bench.run_case(drift_bench.Case("slow", drift_bench.HOT_C, drift_bench.COLD_C, "hot_to_cold"),
                                ends, parameters, tmp_path / "case")


@pytest.mark.parametrize("cold_offset, margin_left, code", [
    # 124 ps faster when cold: decisions 124 ps earlier, bit 3 keeps 2 * (184 - 124) - 17 = 103 ps
    (-124.0, 103.0 / 500, 35),
    # 50 ps slower when cold: bit 9 keeps 2 * (190 - 50) - 17 = 263 ps
    (50.0, 263.0 / 500, 21),
])
def test_case_trained_hot_run_cold_and_recentred(tmp_path, monkeypatch, cold_offset, margin_left, code):
    # re-centred 4 ps late of the trained decision: bit 9 keeps 2 * (190 - 4) - 17 = 355 ps
    fake_train(tmp_path, monkeypatch)
    case = run_cold_case(tmp_path, cold_offset)
    assert case.code == CODE
    assert case.measured.ps == pytest.approx(cold_offset)
    assert case.margin_left_ui == pytest.approx(margin_left, abs=1e-4)
    assert case.predicted_ui == pytest.approx(margin_left, abs=1e-4)
    assert case.recentring == drift.Recentring(0, code, 10, 38, False, 2300, 0.77, 0.71)
    assert not case.problem
    lines = drift_bench.case_lines(case)
    assert f"hot_to_cold_drift_ps = {cold_offset:.2f}" in lines
    assert f"hot_to_cold_margin_left_ui = {margin_left:.4f}" in lines
    assert "hot_to_cold_recentred_margin_left_ui = 0.7100" in lines
    assert "hot_to_cold_recentre_clocks = 2300" in lines
    assert lines[-1] == "hot_to_cold result: holds"
    table = drift_bench.table_lines([case])
    assert table[2] == (f"| slow | 105 | -40 | {cold_offset:+.1f} | {margin_left:.4f} | 0.7100 | 25 to {code} | "
                        f"10 to 38 | 2300 | {'117.5' if cold_offset < 0 else 'whole move'} | "
                        f"{'re-centred' if cold_offset < 0 else 'trained code'} |")


@pytest.mark.parametrize("residual, status, clocks, named", [
    # 110 ps late of the centre after re-centring: bit 9 keeps 2 * (190 - 110) - 17 = 143 ps; 110 ps
    # early: bit 3 keeps 2 * (184 - 110) - 17 = 131 ps
    (110.0, 0, 2300, "0.2860 UI after re-centring is below 0.3 UI"),
    (-110.0, 0, 2300, "0.2620 UI after re-centring is below 0.3 UI"),
    (4.0, 0, 4001, "4001 logic clocks, more than 4000"),
    (4.0, 18, 2300, "re-centring after the drift"),
])
def test_recentring_that_misses_fails_the_case(tmp_path, monkeypatch, residual, status, clocks, named):
    fake_train(tmp_path, monkeypatch, residual, status, clocks)
    case = run_cold_case(tmp_path, -124.0)
    assert named in case.problem
    assert drift_bench.case_lines(case)[-1] == f"hot_to_cold result: {case.problem}"


def test_4000_clocks_are_within_the_budget(tmp_path, monkeypatch):
    fake_train(tmp_path, monkeypatch, clocks=4000)
    assert not run_cold_case(tmp_path, -124.0).problem


# the re-centring's figures

RECENTRED = ("recentre_status = 0\nrecentre_code = 28\nrecentre_left = 13\nrecentre_right = 43\n"
             "recentre_estimated = 1\nrecentre_clocks = 2629\nrecentred_margin_ui = 0.7219\n"
             "recentred_margin_left_ui = 0.7126\n")


def test_recentring_figures():
    assert drift.read_recentring(MODEL_OUTPUT + RECENTRED, "log") == drift.Recentring(
        0, 28, 13, 43, True, 2629, 0.7219, 0.7126)


def test_failed_recentring_has_its_status_alone():
    assert drift.read_recentring("recentre_status = 18\n", "log") == drift.Recentring(18)


@pytest.mark.parametrize("text, named", [
    ("", "no recentre_status"),
    (RECENTRED.replace("recentre_status = 0\n", ""), "no recentre_status"),
    (RECENTRED.replace("recentre_clocks = 2629\n", ""), "no recentre_clocks"),
    (RECENTRED + "recentre_code = 28\n", "twice"),
    (RECENTRED.replace("recentre_code = 28", "recentre_code = 28.5"), "not a whole number"),
    (RECENTRED.replace("recentre_code = 28", "recentre_code = 64"), "not a whole number"),
    (RECENTRED.replace("recentre_code = 28", "recentre_code = 44"), "outside its walls"),
    (RECENTRED.replace("recentre_code = 28", "recentre_code = 12"), "outside its walls"),
    (RECENTRED.replace("recentre_left = 13", "recentre_left = 30"), "outside its walls"),
    (RECENTRED.replace("recentre_estimated = 1", "recentre_estimated = 2"), "recentre_estimated"),
    (RECENTRED.replace("recentre_clocks = 2629", "recentre_clocks = 0"), "recentre_clocks"),
    (RECENTRED.replace("0.7126", "0.71x"), "not a number"),
    (RECENTRED.replace("recentre_status = 0", "recentre_status = 1.5"), "recentre_status"),
    ("recentre_status = 18\nrecentre_code = 28\n", "status 18 with recentre_code printed"),
])
def test_garbled_recentring_fails(text, named):
    with pytest.raises(DriftError, match=named):
        drift.read_recentring(text, "log")


def test_model_recentres_after_the_drift(tmp_path):
    # 120 ps of drift at 13.5 ps a code: the re-centring steps about nine codes down and restores
    # the margin left to within a code's step of the trained one
    trained = model_binary.figures(model_binary.run("train", "--parameters", model_binary.CLEAN, "--out",
                                                    tmp_path / "trained", "--clock-drift-ps", 0).stdout)
    result = model_binary.run("train", "--parameters", model_binary.CLEAN, "--out", tmp_path / "drifted",
                              "--clock-drift-ps", 120, "--recentre-window", 64)
    figures = model_binary.figures(result.stdout)
    recentring = drift.read_recentring(result.stdout, "model")
    assert figures["delay_code"] == trained["delay_code"]
    assert figures["margin_left_ui"] < trained["margin_left_ui"] - 0.4
    assert trained["delay_code"] - recentring.code == pytest.approx(120 / 13.5, abs=1.5)
    assert recentring.left <= recentring.code <= recentring.right
    assert recentring.margin_left_ui == pytest.approx(trained["margin_left_ui"], abs=2 * 13.5 / 500)
    assert 64 * 17 < recentring.clocks <= drift_bench.RECENTRE_CLOCKS_MAX
    walls = drift.read_walls((tmp_path / "drifted" / "walls_recentred.csv").read_text(), "walls")
    assert len(walls) == 16


@pytest.mark.parametrize("options, named", [
    (["--recentre-window", "64"], "needs --clock-drift-ps"),
    (["--clock-drift-ps", "20", "--recentre-window", "0"], "--recentre-window"),
    (["--clock-drift-ps", "20", "--recentre-window", "513"], "--recentre-window"),
    (["--clock-drift-ps", "20", "--recentre-window", "6.5"], "--recentre-window"),
])
def test_model_recentre_option_out_of_range_fails(tmp_path, options, named):
    result = model_binary.run("train", "--parameters", model_binary.CLEAN, "--out", tmp_path, *options, check=False)
    assert result.returncode != 0
    assert named in result.stderr


# a drift taken as linear between the points run

@pytest.mark.parametrize("walls", [
    [(3, -184.0, 218.0), (9, -200.0, 190.0)],
    [(9, -200.0, 190.0), (3, -184.0, 218.0)],
])
def test_allowed_change_along_points_in_both_orders(walls):
    # earlier up to 100.5 ps: -60 ps at 60 mV, -160 ps at 120 mV crosses at 60 + 40.5 / 100 * 60
    assert drift.allowed_change(walls, [(60.0, -60.0), (120.0, -160.0)], 17.0, 150.0) == (
        pytest.approx(100.5), pytest.approx(84.3))
    # the steep part first: -90 ps at 60 mV, -110 at 120 crosses at 60 + 10.5 / 20 * 60
    assert drift.allowed_change(walls, [(60.0, -90.0), (120.0, -110.0)], 17.0, 150.0) == (
        pytest.approx(100.5), pytest.approx(91.5))
    # later up to 106.5 ps, crossed on the first segment at 106.5 / 200 * 60
    assert drift.allowed_change(walls, [(60.0, 200.0), (120.0, 250.0)], 17.0, 150.0) == (
        pytest.approx(106.5), pytest.approx(31.95))
    # out and back within the walls keeps need over the whole move
    assert drift.allowed_change(walls, [(60.0, 90.0), (120.0, -50.0)], 17.0, 150.0) == (
        pytest.approx(100.5), None)


@pytest.mark.parametrize("path, named", [
    ([], "no point"),
    ([(0.0, 10.0)], "do not grow"),
    ([(60.0, 10.0), (60.0, 20.0)], "do not grow"),
    ([(60.0, 10.0), (30.0, 20.0)], "do not grow"),
])
def test_garbled_path_fails(path, named):
    with pytest.raises(DriftError, match=named):
        drift.allowed_change([(3, -184.0, 218.0)], path, 17.0, 150.0)


def test_drift_at_a_change_along_the_points():
    path = [(60.0, -60.0), (120.0, -160.0)]
    assert drift.drift_at(path, 10.0) == pytest.approx(-10.0)
    assert drift.drift_at(path, 90.0) == pytest.approx(-110.0)
    assert drift.drift_at(path, 120.0) == pytest.approx(-160.0)
    with pytest.raises(DriftError, match="beyond"):
        drift.drift_at(path, 121.0)
    with pytest.raises(DriftError, match="negative"):
        drift.drift_at(path, -1.0)


# the supply sweep

def test_supply_points_and_labels():
    supply = drift_bench.SUPPLY
    assert supply.label(1.14) == "1p14V" and supply.label(1.2) == "1p2V"
    assert drift_bench.TEMPERATURE.label(-40.0) == "m40C" and drift_bench.TEMPERATURE.label(105.0) == "105C"
    assert supply.change(1.14, 1.26) == pytest.approx(120.0) and supply.change(1.26, 1.2) == pytest.approx(60.0)
    # the specification's supply range at every locked corner, the corner's own value first
    for corner, values in supply.points.items():
        assert values[0] == spice.corners()[corner]["vdd"]
        assert sorted(values) == [1.14, 1.2, 1.26]


def test_case_path_runs_in_the_order_of_the_move():
    values = [1.14, 1.2, 1.26]
    assert drift_bench.case_path(drift_bench.SUPPLY, values, 1.14, 1.26) == [1.2, 1.26]
    assert drift_bench.case_path(drift_bench.SUPPLY, values, 1.26, 1.14) == [1.2, 1.14]
    assert drift_bench.case_path(drift_bench.SUPPLY, values, 1.2, 1.14) == [1.14]


def test_recentre_failure_is_the_training_code_status():
    text = (ROOT / "firmware" / "pulselane.h").read_text()
    body = text[text.index("typedef enum pl_status {"):text.index("} pl_status;")]
    names = [line.split()[0].rstrip(",") for line in body.splitlines()[1:] if line.strip().startswith("PL_")]
    assert names.index("PL_ERROR_RECENTRE_FAILURE") == drift_bench.RECENTRE_FAILURE


def run_supply_case(tmp_path, offsets, trained=1.14, run=1.26):
    """A supply case whose delay line moves by offsets[value] ps at each point against the trained one."""
    ends = {value: end(rise_ps=lambda code, shift=shift: 1000 + 17 * code + shift,
                       fall_ps=lambda code, shift=shift: 1010 + 17 * code + shift)
            for value, shift in offsets.items()}
    parameters = {value: tmp_path / f"{value}.par" for value in offsets}
    case = drift_bench.Case("slow", trained, run, "case", drift_bench.SUPPLY)
    return drift_bench.run_case(case, ends, parameters, tmp_path / "case", sorted(offsets))


def test_supply_move_past_half_a_ui_asks_for_a_training(tmp_path, monkeypatch):
    # 373 ps earlier at 1.26 V: every decision lands in the bit before, the model is not run with it
    fake_train(tmp_path, monkeypatch)
    case = run_supply_case(tmp_path, {1.14: 0.0, 1.2: -200.0, 1.26: -373.0})
    assert case.outcome == "retrain" and not case.problem
    assert case.recentring is None and case.margin_left_ui == 0.0
    assert case.per_unit_ps == pytest.approx(-373.0 / 120)
    # earlier allowance 100.5 ps is reached at 100.5 / 200 * 60 mV on the first segment
    assert case.retrain_change == pytest.approx(30.15)
    lines = drift_bench.case_lines(case)
    assert "case_drift_ps_per_mv = -3.108" in lines
    assert "case_retrain_after_mv = 30.1" in lines
    assert lines[-1] == "case result: retrain"
    assert drift_bench.table_lines([case])[2].endswith("| retrain | retrain | retrain | retrain | 30.1 | retrain |")


def test_temperature_move_past_half_a_ui_fails(tmp_path, monkeypatch):
    fake_train(tmp_path, monkeypatch)
    ends = {drift_bench.HOT_C: HOT, drift_bench.COLD_C: end(rise_ps=lambda code: 700 + 17 * code,
                                                            fall_ps=lambda code: 710 + 17 * code)}
    parameters = {drift_bench.HOT_C: tmp_path / "hot.par", drift_bench.COLD_C: tmp_path / "cold.par"}
    case = drift_bench.run_case(drift_bench.Case("slow", drift_bench.HOT_C, drift_bench.COLD_C, "hot_to_cold"),
                                ends, parameters, tmp_path / "case")
    # both the rule and the drift past half a UI are named
    assert "more than half a UI" in case.problem and "40 C with the other rule's" in case.problem


@pytest.mark.parametrize("status, retrain", [(drift_bench.RECENTRE_FAILURE, True), (18, False)])
def test_supply_recentring_that_finds_the_present_code_failing(tmp_path, monkeypatch, status, retrain):
    fake_train(tmp_path, monkeypatch, status=status)
    case = run_supply_case(tmp_path, {1.14: 0.0, 1.2: -100.0, 1.26: -150.0})
    if retrain:
        assert case.outcome == "retrain" and not case.problem
    else:
        assert "re-centring after the drift" in case.problem


def test_supply_rule_with_the_temperature_share(tmp_path, monkeypatch):
    # the rule's 10 mV at -2 ps/mV and the temperature rule's share, the same way
    fake_train(tmp_path, monkeypatch)
    case = run_supply_case(tmp_path, {1.14: 0.0, 1.2: -120.0, 1.26: -150.0})
    share = drift_bench.TEMPERATURE_RULE_C * drift_bench.TEMPERATURE_DRIFT_PS_PER_C
    assert drift_bench.SUPPLY_RULE_MV == 10.0
    assert case.rule_drift_ps == pytest.approx(-20.0 - share)
    # bit 3 keeps twice its 184 ps less the move, less the 17 ps aperture
    assert case.rule_margin_left_ui == pytest.approx((2 * (184 - 20.0 - share) - 17) / 500)
    assert not case.problem and case.outcome == "re-centred"
    # a later clock takes the share later too
    case = run_supply_case(tmp_path, {1.14: 0.0, 1.2: 120.0, 1.26: 150.0})
    assert case.rule_drift_ps == pytest.approx(20.0 + share)


def test_supply_rule_that_leaves_too_little_fails(tmp_path, monkeypatch):
    # 10 mV at -8 ps/mV and the share leave bit 3 less than 0.3 UI
    fake_train(tmp_path, monkeypatch)
    case = run_supply_case(tmp_path, {1.14: 0.0, 1.2: -480.0, 1.26: -600.0})
    share = drift_bench.TEMPERATURE_RULE_C * drift_bench.TEMPERATURE_DRIFT_PS_PER_C
    expected = (2 * (184 - 80.0 - share) - 17) / 500
    assert case.rule_margin_left_ui == pytest.approx(expected)
    assert f"leaves {expected:.4f} UI, below 0.3 UI" in case.problem
    assert drift_bench.case_lines(case)[-1] == f"case result: {case.problem}"
