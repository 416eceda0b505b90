import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import driver_pulse  # noqa: E402


def _pulse(peak_mv, width_samples=40, count=1001, start=100):
    samples = np.zeros(count)
    shape = np.sin(np.linspace(0, np.pi, width_samples))
    samples[start:start + width_samples] = peak_mv * shape
    return samples


def test_equal_pulses_are_symmetric():
    rise, fall, symmetry = driver_pulse.pulse_symmetry(_pulse(213.6), _pulse(-213.6))
    assert rise == pytest.approx(213.6, rel=1e-3)
    assert fall == pytest.approx(-213.6, rel=1e-3)
    assert symmetry == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("rise_mv, fall_mv", [(200.0, -100.0), (100.0, -200.0)])
def test_half_height_pulse_reads_one_half_whichever_is_smaller(rise_mv, fall_mv):
    _, _, symmetry = driver_pulse.pulse_symmetry(_pulse(rise_mv), _pulse(fall_mv))
    assert symmetry == pytest.approx(0.5, abs=2e-3)


def test_undershoot_is_not_taken_for_the_peak():
    rise = _pulse(200.0) + _pulse(-8.0, start=140)
    fall = _pulse(-180.0) + _pulse(6.0, start=140)
    rise_peak, fall_peak, symmetry = driver_pulse.pulse_symmetry(rise, fall)
    assert rise_peak == pytest.approx(200.0, rel=1e-3)
    assert fall_peak == pytest.approx(-180.0, rel=1e-3)
    assert symmetry == pytest.approx(0.9, abs=2e-3)


@pytest.mark.parametrize("rise, fall", [
    (_pulse(-200.0), _pulse(-200.0)),
    (_pulse(200.0), _pulse(200.0)),
    (_pulse(-200.0), _pulse(200.0)),
    (np.zeros(1001), _pulse(-200.0)),
    (_pulse(200.0), np.array([])),
    (np.full(1001, np.nan), _pulse(-200.0)),
])
def test_wrong_sign_empty_or_garbled_response_fails(rise, fall):
    with pytest.raises(driver_pulse.PulseError):
        driver_pulse.pulse_symmetry(rise, fall)


def test_bench_without_a_corner_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "nocorner")
    assert driver_pulse.main(["--out", str(tmp_path)]) == 1
    assert "driver pulse bench failed" in capsys.readouterr().err
