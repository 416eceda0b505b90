import argparse
import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pulselane import lane, spice

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
lane_bench = importlib.util.module_from_spec(_spec)
sys.modules["lane_bench"] = lane_bench
_spec.loader.exec_module(lane_bench)

CORNER = lane.Corner("typical", 1.2, 1.2, 0.0, 27.0)
STEP = 1e-12
MUX_DELAY = 271e-12
WORD_EDGE = 4.563e-9
DIVIDER_EDGE = 4.3e-9


def square(time, first_rise, period, high):
    phase = np.mod(time - first_rise, period)
    return np.where((time >= first_rise) & (phase < period / 2), high, 0.0)


def write_prerun(folder, word=None):
    # rising edges at first_rise + k period; the ramps are one step long, so crossings fall half a step in
    time = np.arange(0, lane_bench.PRERUN_STOP, STEP)
    waves = [square(time, WORD_EDGE, 4e-9, 1.2) if word is None else word(time),
             square(time, lane.FIRST_CLOCK_EDGE + MUX_DELAY, lane.CLOCK_PERIOD, 1.2),
             square(time, DIVIDER_EDGE, lane.CLOCK_PERIOD, 1.2)]
    columns = [value for wave in waves for value in (time, wave)]
    np.savetxt(folder / "prerun.dat", np.column_stack(columns), fmt="%.6e")


def finished(folder, command="true", log="no problem\n"):
    (folder / "prerun.log").write_text(log)
    process = subprocess.Popen([command])
    process.wait()
    return spice.Running(process, folder / "prerun.log")


def test_prerun_edges_and_the_code_shift(tmp_path):
    write_prerun(tmp_path)
    word, rx, mux = lane_bench.finish_prerun(finished(tmp_path), CORNER, tmp_path, 37e-12)
    assert word == pytest.approx(WORD_EDGE, abs=2 * STEP)
    assert mux == pytest.approx(MUX_DELAY, abs=2 * STEP)
    # rx edges after the settling time, each moved later by the shift
    assert rx[0] == pytest.approx(DIVIDER_EDGE + 37e-12, abs=2 * STEP)
    assert rx[1] - rx[0] == pytest.approx(lane.CLOCK_PERIOD, abs=2 * STEP)
    _, earlier, _ = lane_bench.finish_prerun(finished(tmp_path), CORNER, tmp_path, -37e-12)
    assert earlier[0] == pytest.approx(DIVIDER_EDGE - 37e-12, abs=2 * STEP)


def test_failed_or_missing_prerun_fails(tmp_path):
    write_prerun(tmp_path)
    with pytest.raises(spice.SimulationError):
        lane_bench.finish_prerun(finished(tmp_path, "false"), CORNER, tmp_path)
    with pytest.raises(spice.SimulationError):
        lane_bench.finish_prerun(finished(tmp_path, log="Error: no such vector\n"), CORNER, tmp_path)
    (tmp_path / "prerun.dat").unlink()
    with pytest.raises(FileNotFoundError):
        lane_bench.finish_prerun(finished(tmp_path), CORNER, tmp_path)


def short_first_phase(time):
    # a rise one clock period early that falls after 1.1 ns, then the steady grid
    runt = (time >= WORD_EDGE - 1e-9) & (time < WORD_EDGE + 0.1e-9)
    return np.where(runt, 1.2, square(time, WORD_EDGE + 1e-9, 4e-9, 1.2))


def test_short_first_word_clock_phase_fails_the_prerun(tmp_path):
    write_prerun(tmp_path, short_first_phase)
    with pytest.raises(ValueError, match=r"prerun: .*first high phase lasts 1\.(099|100|101) ns"):
        lane_bench.finish_prerun(finished(tmp_path), CORNER, tmp_path)


def test_word_edge_is_the_first_rise():
    release = lane.TX_RESET_RELEASE
    rises = [release + 1.931e-9, release + 5.931e-9]
    falls = [release + 0.2e-9, release + 3.95e-9]
    assert lane.first_word_edge(rises, falls) == pytest.approx(release + 1.931e-9)


@pytest.mark.parametrize("rises, falls, message", [
    # a rise one clock period early with a short high phase, then the steady grid
    ([0.915e-9, 3.925e-9, 7.925e-9], [2.005e-9, 5.925e-9], "first high phase lasts 1.090 ns"),
    # a high phase too long by one clock period
    ([1.0e-9, 5.0e-9], [4.0e-9], "first high phase lasts 3.000 ns"),
    ([1.0e-9, 4.0e-9], [3.0e-9], "second rise comes 3.000 ns"),
    ([1.0e-9, 5.0e-9], [0.5e-9], "no tx word-clock fall"),
    ([1.0e-9], [3.0e-9], "1 tx word-clock rises"),
])
def test_word_edge_refuses_a_bad_first_phase(rises, falls, message):
    release = lane.TX_RESET_RELEASE
    with pytest.raises(ValueError, match=message):
        lane.first_word_edge([release + moment for moment in rises], [release + moment for moment in falls])


# the lane run's compare and its alignment window, with the model bench, the prerun, the deck's
# run and its reading stood in for; the deck itself is written and checked

TYPICAL = lane.corner_from_table("typical")
# typical schematic: the tx word clock rises at 3405.5 ps and the clock source's edge after
# 3275 ps launches the word's bit 0 three cycles later, at 6275 ps, and the mux adds 271 ps,
# so victim_start is 6546 ps. The rx divider's clock_b rises at 4.3 ns and each 1 ns after,
# so the reset is released at 5.8 ns and the divider starts on the edge at 6.3 ns. The
# first word compared is sampled from 6.3 + 2 + 2 x 4 - 4 = 12.3 ns, so its bit 0 is
# round((12300 - 6546 - 505) / 500 - 1/2) = 10 and the window is 10 to 12.
LANE_WORD_EDGE = 3405.5e-12
LANE_MUX_DELAY = 271e-12
LANE_RX_EDGES = [4.3e-9 + index * 1e-9 for index in range(6)]
LANE_WINDOW = (10, 12)


class StandInModel:
    def __init__(self, figures):
        self.figures = figures
        self.values = {"delay_fall_ps": [10.0 * code for code in range(lane.CODES)]}
        self.pattern = [lane.lane_pattern(lane.LANE_BITS)[0]]
        self.stdout = "delay_code=20\n"
        self.stderr = ""


def lane_run(tmp_path, monkeypatch, offset=LANE_WINDOW[0], bits=128, figures=None, prerun=None,
             analyse=True):
    """lane_run on stand-ins: a compare that finds offset over bits; returns (code, output)."""
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    header, netlist = spice.corner_files(tmp_path, "typical")
    model = StandInModel({"delay_code": 20, "eye_ui": 0.9} if figures is None else figures)
    monkeypatch.setattr(lane_bench.model_bench, "measure_and_train", lambda *args, **kwargs: model)

    def finish(running, corner, folder, shift):
        if prerun:
            raise ValueError(prerun)
        return LANE_WORD_EDGE, list(LANE_RX_EDGES), LANE_MUX_DELAY
    monkeypatch.setattr(lane_bench, "finish_prerun", finish)

    def start(text, folder, name, check=None):
        deck = Path(folder) / f"{name}.sp"
        deck.write_text(text)
        check(deck)
        return deck
    monkeypatch.setattr(lane_bench.spice, "start", start)
    monkeypatch.setattr(lane_bench.spice, "finish_reporting", lambda running, report, every=60.0: LOG)
    if analyse:
        result = lane.LaneResult(0, bits, offset, 0.9, 0.0, 7e-3, 7e-3, 7.0, 15000, 600.0, 159)
        monkeypatch.setattr(lane_bench.lane, "analyse", lambda *args: result)
    monkeypatch.setattr(lane_bench, "predicted_alignment", lambda *args: "model's predicted alignment")
    monkeypatch.setattr(lane_bench, "model_against_transistors",
                        lambda *args: "eye_error_pct = 1.00\nedge_error_ps = 5.00")

    arguments = argparse.Namespace(code=None, reset_shift=0.0)
    code = lane_bench.lane_run(arguments, TYPICAL, header, netlist, tmp_path, None)
    return code


LOG = "Total analysis time (seconds) = 600\nTransient timepoints = 15000\n"


@pytest.mark.parametrize("offset", [LANE_WINDOW[0], LANE_WINDOW[1]])
def test_lane_run_passes_an_alignment_at_either_end_of_its_window(tmp_path, monkeypatch, capsys, offset):
    assert lane_run(tmp_path, monkeypatch, offset) == 0
    output = capsys.readouterr().out
    assert f"alignment_bits = {offset}" in output
    assert f"alignment window {LANE_WINDOW[0]} to {LANE_WINDOW[1]} bits" in output
    assert "lane failed" not in output


@pytest.mark.parametrize("offset", [LANE_WINDOW[0] - 1, LANE_WINDOW[1] + 1, 60, 126])
def test_lane_run_fails_an_alignment_below_or_above_its_window(tmp_path, monkeypatch, capsys, offset):
    assert lane_run(tmp_path, monkeypatch, offset) == 1
    output = capsys.readouterr().out
    assert (f"lane failed: alignment {offset} lies outside the window {LANE_WINDOW[0]} to "
            f"{LANE_WINDOW[1]}") in output


def test_lane_run_fails_too_few_bits(tmp_path, monkeypatch, capsys):
    assert lane_run(tmp_path, monkeypatch, bits=127) == 1
    assert "lane failed: only 127 bits compared, at least 128 needed" in capsys.readouterr().out


@pytest.mark.parametrize("figures, message", [
    ({"eye_ui": 0.9}, "the model gave no delay code"),
    ({"delay_code": 20.5, "eye_ui": 0.9}, "the model gave no delay code"),
    ({"delay_code": 64, "eye_ui": 0.9}, "the model gave no delay code"),
    ({"delay_code": 20}, "the model gave no eye width"),
])
def test_lane_run_fails_without_the_model_figures(tmp_path, monkeypatch, capsys, figures, message):
    assert lane_run(tmp_path, monkeypatch, figures=figures) == 1
    assert message in capsys.readouterr().out


def test_lane_run_fails_a_bad_prerun(tmp_path, monkeypatch, capsys):
    assert lane_run(tmp_path, monkeypatch, prerun="prerun: too few rx divider clock edges") == 1
    assert "lane failed: prerun: too few rx divider clock edges" in capsys.readouterr().out


def test_lane_run_fails_without_the_lane_data(tmp_path, monkeypatch):
    with pytest.raises(FileNotFoundError):
        lane_run(tmp_path, monkeypatch, analyse=False)
