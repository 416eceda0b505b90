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
