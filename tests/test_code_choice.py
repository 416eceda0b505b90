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


def test_two_crossings_take_the_one_nearer_the_middle():
    # 100 ps at code 0 and 12 ps a code: 250 ps lies between codes 12 and 13 (6 ps off
    # each) and 750 ps 2 ps from code 54; all three are within half a step of the best,
    # and code 13 is nearest the middle of the range
    delays = [100 * PS + code * 12 * PS for code in range(64)]
    code, error = lane.choose_code(delays)
    assert code == 13
    assert error == pytest.approx(6 * PS, abs=0.01 * PS)


def test_near_tie_goes_to_the_middle_of_the_range():
    # 1254 ps at code 0 and 13 ps a code: code 0 is 4 ps off, code 38 is 6 ps off,
    # within half a step, so the code with room both ways wins
    delays = [1254 * PS + code * 13 * PS for code in range(64)]
    code, error = lane.choose_code(delays)
    assert code == 38
    assert error == pytest.approx(-2 * PS, abs=0.01 * PS)


def test_single_crossing_at_the_end_of_the_range_is_taken():
    # 400 ps at code 0 and 5 ps a code never reaches 750 ps; code 63 is 35 ps short,
    # every other code further off, so the end code wins over the middle
    delays = [400 * PS + code * 5 * PS for code in range(64)]
    code, error = lane.choose_code(delays)
    assert code == 63
    assert error == pytest.approx(-35 * PS, abs=0.01 * PS)


def test_non_monotonic_table_fails():
    delays = [300 * PS + code * 10 * PS for code in range(64)]
    delays[10], delays[11] = delays[11], delays[10]
    with pytest.raises(ValueError, match="monotonic"):
        lane.choose_code(delays)


def test_wrong_table_length_fails():
    with pytest.raises(ValueError):
        lane.choose_code([0.0] * 63)


def test_wrap_range():
    ui = lane.UI
    assert lane.wrap(0.75 * ui, ui) == pytest.approx(-0.25 * ui)
    assert lane.wrap(-0.75 * ui, ui) == pytest.approx(0.25 * ui)
    assert lane.wrap(0.25 * ui, ui) == pytest.approx(0.25 * ui)
