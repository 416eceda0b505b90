import json
import sys
import tomllib
from pathlib import Path

import pytest

from pulselane import spice

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import supply_step  # noqa: E402

NAMES = ["typical_vdd_1p14", "typical_vdd_1p26", "slow_vdd_1p26", "slow_vdd_1p15", "slow_vdd_tx_1p26",
         "fast_vdd_1p14", "fast_vdd_1p25", "fast_vdd_tx_1p14", "slow_vdd_1p26_retrained",
         "fast_vdd_1p14_retrained"]


def _configuration(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


def test_supply_step_corners_are_the_locked_corners():
    corners = {corner["name"]: corner for corner in _configuration("benches/supply_step.toml")["corner"]}
    locked = spice.corners()
    assert set(corners) == {"typical", "slow", "fast"}
    for name, corner in corners.items():
        assert corner == locked[name]


def test_supply_step_simulates_the_lane_of_sign_off():
    configuration = _configuration("benches/supply_step.toml")
    lane = _configuration("signoff/lane.toml")
    for key in ("library", "cell", "spice"):
        assert configuration[key] == lane[key]
    bench = {bench["name"]: bench for bench in configuration["bench"]}["lane"]
    signed = {bench["name"]: bench for bench in lane["bench"]}["lane"]
    assert bench["cell"] == signed["cell"]
    assert bench["command"] == "python3 benches/lane.py --move $move"
    assert configuration["vars"] == {"move": ""}


def test_cases_and_their_moves():
    cases = supply_step.all_cases()
    assert [case.name for case in cases] == NAMES
    moves = {case.name: (case.corner, case.supply, case.start_volts, case.volts) for case in cases}
    assert moves["slow_vdd_1p15"] == ("slow", "vdd", 1.14, 1.15)
    assert moves["fast_vdd_1p25"] == ("fast", "vdd", 1.26, 1.25)
    assert moves["slow_vdd_tx_1p26"] == ("slow", "vdd_tx", 1.14, 1.26)
    assert moves["typical_vdd_1p26"] == ("typical", "vdd", 1.2, 1.26)
    command = supply_step.command(cases[4], Path("out"))
    assert command[1:] == ["sim", "benches/supply_step.toml", "lane", "--corner", "slow", "-D", "move=vdd_tx=1.26",
                           "--out", "out"]
    # the lane of sign-off itself, at the far end of the whole move
    retrained = {case.name: case for case in cases}["fast_vdd_1p14_retrained"]
    assert supply_step.command(retrained, Path("out"))[1:] == [
        "sim", "signoff/lane.toml", "lane", "--corner", "fast", "--at", "vdd=1.14", "--out", "out"]


# the driver on a stand-in for signoff sim, which writes the lane bench's log as sign-off would

STANDIN = """
import json, os, sys
from pathlib import Path
arguments = sys.argv[1:]
corner = arguments[arguments.index("--corner") + 1]
if "-D" in arguments:
    move = arguments[arguments.index("-D") + 1].split("=", 1)[1]
    figures = json.loads(os.environ["STANDIN_FIGURES"])
else:
    move = "trained at " + arguments[arguments.index("--at") + 1]
    figures = json.loads(os.environ["STANDIN_RETRAINED"])
out = Path(arguments[arguments.index("--out") + 1])
plan = json.loads(os.environ["STANDIN_PLAN"]).get(move, "ok")
log = out / "spec" / "lane" / corner / "command.log"
log.parent.mkdir(parents=True, exist_ok=True)
if plan == "missing":
    figures.pop("after_lag_ps" if "after_lag_ps" in figures else "eye_ui")
if plan == "garbled":
    figures["errors_after"] = "nan"
lines = ["lane at " + corner + " with " + move] + [f"{name} = {value}" for name, value in figures.items()]
if plan != "no log":
    log.write_text("\\n".join(lines) + "\\n")
print("lane " + corner + ": errors_before=0")
sys.exit(3 if plan == "exit" else 0)
"""

FIGURES = {"delay_code": 35, "errors_before": 0, "bits_before": 32, "alignment_bits": 8, "errors_after": 61,
           "bits_after": 128, "alignment_after_bits": 9, "errors_after_best": 0, "alignment_change_bits": 1,
           "before_lead_ps": 241.37, "before_lag_ps": 212.5, "after_lead_ps": 20.04, "after_lag_ps": 433.9,
           "clock_path_change_ps": -221.36}
RETRAINED = {"delay_code": 14, "errors": 0, "bits": 128, "alignment_bits": 9, "eye_ui": 0.9012}


@pytest.fixture
def standin(tmp_path, monkeypatch):
    script = tmp_path / "signoff_standin.py"
    script.write_text(STANDIN)
    monkeypatch.setattr(supply_step, "SIGNOFF", (sys.executable, str(script)))
    monkeypatch.setenv("STANDIN_FIGURES", json.dumps(FIGURES))
    monkeypatch.setenv("STANDIN_RETRAINED", json.dumps(RETRAINED))

    def run(plan, cases=None, jobs=2):
        monkeypatch.setenv("STANDIN_PLAN", json.dumps(plan))
        arguments = ["--out", str(tmp_path / "runs"), "--jobs", str(jobs)]
        if cases:
            arguments += ["--cases", cases]
        return supply_step.main(arguments)
    return run


def _rows(tmp_path):
    text = (tmp_path / "runs" / supply_step.TABLE).read_text()
    return {line.split(" | ")[0][2:]: line for line in text.splitlines() if line.startswith("| ") and "_" in line}


def test_driver_writes_one_row_a_case(tmp_path, standin, capsys):
    assert standin({}) == 0
    rows = _rows(tmp_path)
    assert list(rows) == NAMES
    assert rows["slow_vdd_tx_1p26"].startswith(
        "| slow_vdd_tx_1p26 | slow | vdd_tx | 1.14 | 1.26 | 35 | 0 / 32 | 61 / 128 | +1 | 0 | 241.4 / 212.5 "
        "| 20.0 / 433.9 | -221.36 | ")
    assert rows["fast_vdd_1p14_retrained"] == "| fast_vdd_1p14_retrained | fast | 1.14 | 14 | 0 / 128 | 0.9012 | " + \
        rows["fast_vdd_1p14_retrained"].split(" | 0.9012 | ")[1]
    output = capsys.readouterr().out
    assert "supply step: 10 cases, 0 failed" in output
    assert (tmp_path / "runs" / "typical_vdd_1p14.log").exists()


def test_bit_errors_alone_do_not_fail_the_driver(tmp_path, standin, monkeypatch):
    monkeypatch.setenv("STANDIN_FIGURES", json.dumps({**FIGURES, "errors_after": 64, "errors_after_best": 12}))
    assert standin({}, "fast_vdd_1p14") == 0
    assert " | 64 / 128 | +1 | 12 | " in _rows(tmp_path)["fast_vdd_1p14"]


@pytest.mark.parametrize("plan, message", [
    ("exit", "signoff sim exited 3"),
    ("missing", "no after_lag_ps in"),
    ("garbled", "errors_after reads nan"),
    ("no log", "0 logs of the lane bench"),
])
def test_a_failed_case_fails_the_driver(tmp_path, standin, capsys, plan, message):
    assert standin({"vdd=1.26": plan}, "typical_vdd_1p14,typical_vdd_1p26") == 1
    rows = _rows(tmp_path)
    assert list(rows) == ["typical_vdd_1p14", "typical_vdd_1p26"]
    assert "failed" not in rows["typical_vdd_1p14"]
    output = capsys.readouterr().out
    failures = [line for line in output.splitlines() if " failed: " in line]
    assert len(failures) == 1 and failures[0].startswith("typical_vdd_1p26 failed: ")
    assert message in failures[0]
    if plan != "exit":
        assert "| failed |" in rows["typical_vdd_1p26"]


def test_figure_printed_twice_with_two_values_fails():
    with pytest.raises(ValueError, match="printed twice"):
        supply_step.read_figures("errors_after = 1\nerrors_after = 2\n", "log")
    assert supply_step.read_figures("model delay_code 35\nerrors_after = 1\nerrors_after = 1\n", "log") == {
        "errors_after": 1.0}


def test_unknown_case_is_refused(standin):
    with pytest.raises(SystemExit) as stop:
        standin({}, "typical_vdd_1p16")
    assert stop.value.code == 2


def test_a_retrained_case_without_its_eye_fails_the_driver(tmp_path, standin, capsys):
    assert standin({"trained at vdd=1.26": "missing"}, "slow_vdd_1p26_retrained") == 1
    assert "| failed |" in _rows(tmp_path)["slow_vdd_1p26_retrained"]
    assert "slow_vdd_1p26_retrained failed: no eye_ui in" in capsys.readouterr().out


def test_reuse_tables_the_recorded_runs_without_running_them(tmp_path, standin, monkeypatch):
    assert standin({}, "typical_vdd_1p14") == 0
    first = _rows(tmp_path)["typical_vdd_1p14"]
    # a second run that would fail is not started, and the recorded run is tabled again
    monkeypatch.setattr(supply_step, "SIGNOFF", ("false",))
    assert supply_step.main(["--out", str(tmp_path / "runs"), "--cases", "typical_vdd_1p14", "--reuse"]) == 0
    assert _rows(tmp_path)["typical_vdd_1p14"] == first
    assert supply_step.main(["--out", str(tmp_path / "runs"), "--cases", "typical_vdd_1p14"]) == 1
