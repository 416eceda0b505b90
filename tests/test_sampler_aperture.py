import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("sampler_aperture", ROOT / "benches" / "sampler_aperture.py")
aperture = importlib.util.module_from_spec(spec)
spec.loader.exec_module(aperture)

EVEN_RISE = ("even", "rise")
EVEN_FALL = ("even", "fall")
ODD_RISE = ("odd", "rise")
ODD_FALL = ("odd", "fall")


def standin(windows):
    """Pass predicate of a flop with known setup and hold per case."""
    calls = []

    def evaluate(points):
        calls.append(len(points))
        return [offset >= windows[(case, kind)] for case, kind, offset in points]

    evaluate.calls = calls
    return evaluate


def known(setup, hold, others=(5.0, 3.0)):
    windows = {}
    for case in aperture.CASES:
        windows[(case, "setup")], windows[(case, "hold")] = others
    windows[(ODD_FALL, "setup")] = setup
    windows[(ODD_FALL, "hold")] = hold
    return windows


def test_bisection_finds_setup_and_hold():
    found = aperture.search_windows(standin(known(17.0, 9.0)))
    assert 17.0 <= found[(ODD_FALL, "setup")] <= 17.5
    assert 9.0 <= found[(ODD_FALL, "hold")] <= 9.5
    case, width, setup, hold = aperture.worst_case(found)
    assert case == ODD_FALL
    assert 26.0 <= width <= 27.0
    assert 17.0 <= setup <= 17.5 and 9.0 <= hold <= 9.5


def test_mirrored_case_keeps_setup_and_hold_apart():
    found = aperture.search_windows(standin(known(9.0, 17.0)))
    case, width, setup, hold = aperture.worst_case(found)
    assert case == ODD_FALL
    assert 9.0 <= setup <= 9.5
    assert 17.0 <= hold <= 17.5


def test_negative_offsets_are_found():
    found = aperture.search_windows(standin(known(-12.0, 40.0)))
    assert -12.0 <= found[(ODD_FALL, "setup")] <= -11.5
    case, width, setup, hold = aperture.worst_case(found)
    assert 28.0 <= width <= 29.0


@pytest.mark.parametrize("order", [(EVEN_RISE, EVEN_FALL), (EVEN_FALL, EVEN_RISE)])
def test_worst_case_in_both_orders(order):
    narrow, wide = order
    windows = {
        (narrow, "setup"): 20.0, (narrow, "hold"): 2.0,
        (wide, "setup"): 4.0, (wide, "hold"): 21.0,
    }
    case, width, setup, hold = aperture.worst_case(windows)
    assert case == wide
    assert (width, setup, hold) == (25.0, 4.0, 21.0)


def test_range_that_never_fails_raises():
    windows = known(17.0, 9.0)
    windows[(EVEN_RISE, "hold")] = -500.0
    with pytest.raises(aperture.BenchError):
        aperture.search_windows(standin(windows))


def test_range_that_never_passes_raises():
    windows = known(17.0, 9.0)
    windows[(ODD_RISE, "setup")] = 900.0
    with pytest.raises(aperture.BenchError):
        aperture.search_windows(standin(windows))


def edge_wave(vdd, delay_ps, rising, edge_ps):
    """Output waveform switching delay_ps after the capture edge."""
    times, values = [], []
    switch = (edge_ps + delay_ps) * 1e-12
    for step in range(0, int(aperture.STOP_PS) + 1):
        time = step * 1e-12
        fraction = min(max((time - switch) / 40e-12 + 0.5, 0.0), 1.0)
        level = fraction if rising else 1.0 - fraction
        times.append(time)
        values.append(level * vdd)
    return times, values


@pytest.mark.parametrize("flop", ["even", "odd"])
def test_clock_to_q_limit_decides(flop):
    edge = aperture.EVEN_EDGE_PS if flop == "even" else aperture.ODD_EDGE_PS
    point = ((flop, "rise"), "setup", 0.0)
    fast_times, fast = edge_wave(1.2, 120.0, True, edge)
    slow_times, slow = edge_wave(1.2, aperture.CLOCK_TO_Q_LIMIT_PS + 30.0, True, edge)
    assert aperture.point_passes(point, fast_times, fast, fast, 1.2)
    assert not aperture.point_passes(point, slow_times, slow, slow, 1.2)


def test_wrong_polarity_fails():
    times, values = edge_wave(1.2, 120.0, False, aperture.EVEN_EDGE_PS)
    assert not aperture.point_passes((EVEN_RISE, "setup", 0.0), times, values, values, 1.2)
    assert aperture.point_passes((EVEN_FALL, "setup", 0.0), times, values, values, 1.2)


def test_missing_waveform_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        aperture.decide(tmp_path / "absent.dat", [(EVEN_RISE, "setup", 0.0)], 1.2)


def test_garbled_waveform_raises(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("0.0 0.0 0.0 0.0\n1e-12 nan? 1e-12 0.0\n")
    with pytest.raises(ValueError):
        aperture.decide(path, [(EVEN_RISE, "setup", 0.0)], 1.2)


def test_short_waveform_raises(tmp_path):
    path = tmp_path / "short.dat"
    rows = [f"{step * 1e-12} 0 {step * 1e-12} 0" for step in range(200)]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(aperture.BenchError):
        aperture.decide(path, [(EVEN_RISE, "setup", 0.0)], 1.2)


def test_column_count_must_match(tmp_path):
    path = tmp_path / "columns.dat"
    path.write_text("0 0 0 0\n1e-12 0 1e-12 0\n")
    with pytest.raises(aperture.BenchError):
        aperture.decide(path, [(EVEN_RISE, "setup", 0.0), (EVEN_FALL, "hold", 0.0)], 1.2)
