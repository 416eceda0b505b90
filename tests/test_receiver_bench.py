import re
import shutil
from pathlib import Path

import pytest

from pulselane import spice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "receiver.sp"
WIDE = ROOT / "benches" / "receiver_wide.sp"
STANDIN = ROOT / "tests" / "cases" / "receiver_standin.sp"
DEFAULTS = ".param th_set=0.04 th_reset=0.07 delay=300p sense=1 integrate=0"
PAD_LOAD = ".param padload=0"
FAILED = "receiver bench failed, no figures"
INCLUDE = re.compile(r"(?m)^\.include (\S+)$")


def expanded(path):
    """The deck with its includes from benches/ written in, as sign-off reads it."""
    return INCLUDE.sub(lambda match: (path.parent / match.group(1)).read_text(), path.read_text())


def run_bench(tmp_path, th_set, th_reset, delay="300p", sense=1, drop=None, deck=DECK, integrate=0,
              pad_load=0):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the receiver bench cannot be checked")
    cells = STANDIN.read_text()
    assert DEFAULTS in cells and PAD_LOAD in cells
    cells = cells.replace(
        DEFAULTS, f".param th_set={th_set} th_reset={th_reset} delay={delay} sense={sense} integrate={integrate}")
    cells = cells.replace(PAD_LOAD, f".param padload={pad_load}")
    if drop:
        start = cells.index(f".subckt {drop} ")
        end = cells.index(f".ends {drop}") + len(f".ends {drop}")
        cells = cells[:start] + cells[end:]
    title, rest = expanded(deck).split("\n", 1)
    assert ".include" not in rest
    deck = title + "\n" + spice.header_text("typical") + cells + "\n" + rest
    log = spice.run(deck, tmp_path, "receiver")
    figures = {}
    for line in log.splitlines():
        match = re.fullmatch(r"(\w+) = (-?[0-9.]+(?:e[-+]?\d+)?)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, log


@pytest.mark.parametrize("th_set, th_reset", [(0.095, 0.042), (0.038, 0.081)])
def test_thresholds_in_both_orders(tmp_path, th_set, th_reset):
    figures, log = run_bench(tmp_path, th_set, th_reset)
    assert figures["set_mv"] == pytest.approx(th_set * 1000, abs=1.0)
    assert figures["reset_mv"] == pytest.approx(th_reset * 1000, abs=1.0)
    assert figures["min_pulse_mv"] == pytest.approx(max(th_set, th_reset) * 1000, abs=1.0)
    assert figures["immunity_mv"] == pytest.approx(min(th_set, th_reset) * 1000, abs=1.0)
    assert "did not set" not in log


# an integrator needs the same pulse area, 6 mV ns, so the wide deck must read half the threshold
@pytest.mark.parametrize("deck, threshold_mv", [(DECK, 40.0), (WIDE, 20.0)])
def test_pulse_width_of_each_deck(tmp_path, deck, threshold_mv):
    figures, log = run_bench(tmp_path, 0.04, 0.04, delay="50p", deck=deck, integrate=1)
    assert figures["set_mv"] == pytest.approx(threshold_mv, abs=1.0)
    assert figures["reset_mv"] == pytest.approx(threshold_mv, abs=1.0)


def test_pad_gain_below_the_large_pulse_is_aimed_at(tmp_path):
    # the load takes 4 % off a 40 mV pulse and almost nothing off the 0.6 V calibration pulse
    figures, log = run_bench(tmp_path, 0.042, 0.071, pad_load=0.002)
    assert "off its target" not in log
    assert figures["set_mv"] == pytest.approx(42.0, abs=1.0)
    assert figures["reset_mv"] == pytest.approx(71.0, abs=1.0)


def test_pad_gain_that_cannot_be_aimed_at_fails(tmp_path):
    # a 50 mS load that falls away steeply with the swing: the corrections overshoot (160.7 mV for a
    # 150 mV target after the third) and the run must fail
    figures, log = run_bench(tmp_path, 0.042, 0.071, pad_load=0.05)
    assert figures == {}
    assert FAILED in log


def test_set_after_one_ui_does_not_count(tmp_path):
    # the state moves at 40 mV, but the output crosses 700 ps after the pulse, inside the run
    figures, log = run_bench(tmp_path, 0.04, 0.04, delay="700p")
    assert figures == {"set_mv": 300, "reset_mv": 300, "min_pulse_mv": 300, "immunity_mv": 300}
    assert "receiver did not set, polarity 1" in log
    assert "receiver did not set, polarity -1" in log


def test_inverted_receiver_fails(tmp_path):
    figures, log = run_bench(tmp_path, 0.06, 0.06, sense=-1)
    assert figures == {}
    assert FAILED in log
    assert "output ends in the pulse state with no pulse" in log


def test_sets_without_pulse_fails(tmp_path):
    figures, log = run_bench(tmp_path, -0.01, 0.05)
    assert figures == {}
    assert FAILED in log


def test_stuck_low_fails(tmp_path):
    # never sets, so the negative pulse finds the output already low
    figures, log = run_bench(tmp_path, 1.0, 0.05)
    assert figures == {}
    assert "receiver did not set, polarity 1" in log
    assert "not in the opposite state before the pulse, polarity -1" in log


def test_only_figure_lines_carry_equals(tmp_path):
    _, log = run_bench(tmp_path, 0.06, 0.06)
    own = [line for line in log.splitlines() if "=" in line
           and not line.startswith(("Doing analysis at TEMP", "Warning: m=xx"))]
    assert sorted(line.split(" = ")[0] for line in own) == [
        "immunity_mv", "min_pulse_mv", "reset_mv", "set_mv"]


def test_missing_cell_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_bench(tmp_path, 0.06, 0.06, drop="rx_termination")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(pytest.fail.Exception):
        run_bench(tmp_path, 0.06, 0.06)
