import pytest

from pulselane import lane

PS = 1e-12


def test_linear_table_picks_half_ui():
    # 300 ps at code 0 and 10 ps a code: 750 ps, half a UI after a data edge one UI later, at code 45
    delays = [300 * PS + code * 10 * PS for code in range(64)]
    code, error = lane.choose_code(delays)
    assert code == 45
    assert abs(error) < 0.5 * PS


def test_aperture_centre_moves_the_code_the_right_way():
    delays = [300 * PS + code * 10 * PS for code in range(64)]
    # an aperture centred 40 ps after the clock edge needs the edge 40 ps earlier
    code, _ = lane.choose_code(delays, centre=40 * PS)
    assert code == 41
    code, _ = lane.choose_code(delays, centre=-40 * PS)
    assert code == 49


def test_wrap_finds_the_nearer_of_two_eyes():
    # 100 ps at code 0 and 12 ps a code: 250 ps at code 12.5, 750 ps at code 54.2
    delays = [100 * PS + code * 12 * PS for code in range(64)]
    code, error = lane.choose_code(delays)
    assert code in (12, 13, 54)
    assert abs(error) <= 6 * PS


def test_ties_go_to_the_middle_of_the_range():
    delays = [250 * PS] * 64
    code, error = lane.choose_code(delays)
    assert code == 32
    assert error == pytest.approx(0.0, abs=1e-15)


def test_wrong_table_length_fails():
    with pytest.raises(ValueError):
        lane.choose_code([0.0] * 63)


def test_wrap_range():
    ui = lane.UI
    assert lane.wrap(0.75 * ui, ui) == pytest.approx(-0.25 * ui)
    assert lane.wrap(-0.75 * ui, ui) == pytest.approx(0.25 * ui)
    assert lane.wrap(0.25 * ui, ui) == pytest.approx(0.25 * ui)
