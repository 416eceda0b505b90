import pytest

from pulselane import agreement

UI = 500e-12
PS = 1e-12

# a latch output toggling from low: rises at 1.1 ns, falls at 2.1 ns, ...
TRANSISTOR = [(1.1e-9 + index * 1e-9, 1 if index % 2 == 0 else -1) for index in range(8)]


def shifted(edges, shifts):
    return [(moment + shift, sign) for (moment, sign), shift in zip(edges, shifts)]


def test_eye_error_is_a_share_of_the_transistor_eye():
    assert agreement.eye_error_pct(0.9, 0.8) == pytest.approx(12.5)
    assert agreement.eye_error_pct(0.8, 0.9) == pytest.approx(100 / 9)
    assert agreement.eye_error_pct(0.85, 0.85) == 0


def test_eye_error_without_a_transistor_eye_fails():
    with pytest.raises(ValueError):
        agreement.eye_error_pct(0.9, 0)
    with pytest.raises(ValueError):
        agreement.eye_error_pct(float("nan"), 0.9)


def test_model_origin_is_the_first_edge():
    assert agreement.first_edge_bit([0, 0, 0, 0, 0, 0, 1, 0]) == 6
    offsets = [0.0, 11 * PS, 7 * PS, -3 * PS]
    assert agreement.model_origin([0, 0, 1], UI, offsets) == pytest.approx(2 * UI)
    assert agreement.model_origin([0, 1], UI, offsets) == pytest.approx(UI + 7 * PS)
    assert agreement.model_origin([0, 1], UI, [0.0, 7 * PS, 11 * PS, -3 * PS]) == pytest.approx(UI + 11 * PS)
    with pytest.raises(ValueError):
        agreement.model_origin([0, 1], UI, [0.0, 7 * PS, 11 * PS])
    with pytest.raises(ValueError):
        agreement.first_edge_bit([0, 0, 0])
    with pytest.raises(ValueError):
        agreement.first_edge_bit([0, 2])


@pytest.mark.parametrize("shift", [12 * PS, -12 * PS])
def test_known_shift_gives_its_error_and_sign(shift):
    model = shifted(TRANSISTOR, [shift] * len(TRANSISTOR))
    pairs = agreement.match_edges(model, TRANSISTOR, 0.5e-9, 8.5e-9, UI / 2)
    assert len(pairs) == len(TRANSISTOR)
    mean, signed, largest = agreement.edge_errors(pairs)
    assert mean == pytest.approx(12 * PS)
    assert signed == pytest.approx(shift)
    assert largest == pytest.approx(shift)


@pytest.mark.parametrize("errors", [[3, -9, 5, 0, 0, 0, 0, 0], [5, 0, 0, 0, 0, 0, -9, 3]])
def test_largest_error_keeps_its_sign_in_either_order(errors):
    model = shifted(TRANSISTOR, [error * PS for error in errors])
    mean, signed, largest = agreement.edge_errors(agreement.match_edges(model, TRANSISTOR, 0.5e-9, 8.5e-9, UI / 2))
    assert mean == pytest.approx(17 / 8 * PS)
    assert signed == pytest.approx(-1 / 8 * PS)
    assert largest == pytest.approx(-9 * PS)


def test_missing_model_edge_fails():
    model = TRANSISTOR[:3] + TRANSISTOR[4:]
    with pytest.raises(ValueError, match="no edge for the transistor's falling edge at 4.1"):
        agreement.match_edges(model, TRANSISTOR, 0.5e-9, 8.5e-9, UI / 2)


def test_extra_model_edge_fails():
    model = sorted(TRANSISTOR + [(4.5e-9, 1), (4.6e-9, -1)])
    with pytest.raises(ValueError, match="edge at 4.5000 ns has no transistor edge"):
        agreement.match_edges(model, TRANSISTOR, 0.5e-9, 8.5e-9, UI / 2)


def test_edge_of_the_other_direction_or_too_far_is_no_match():
    flipped = [(moment, -sign) for moment, sign in TRANSISTOR]
    with pytest.raises(ValueError):
        agreement.match_edges(flipped, TRANSISTOR, 0.5e-9, 8.5e-9, UI / 2)
    late = shifted(TRANSISTOR, [300 * PS] * len(TRANSISTOR))
    with pytest.raises(ValueError):
        agreement.match_edges(late, TRANSISTOR, 0.5e-9, 8.5e-9, UI / 2)


def test_edges_at_the_ends_of_the_span():
    # the transistor's edge at 1.1 ns lies outside the span, its model edge just inside: not extra
    model = shifted(TRANSISTOR, [20 * PS] * len(TRANSISTOR))
    pairs = agreement.match_edges(model, TRANSISTOR, 1.11e-9, 8.5e-9, UI / 2)
    assert len(pairs) == len(TRANSISTOR) - 1


def test_no_edge_in_the_span_fails():
    with pytest.raises(ValueError):
        agreement.match_edges(TRANSISTOR, TRANSISTOR, 20e-9, 30e-9, UI / 2)


def test_model_edge_file(tmp_path):
    path = tmp_path / "lane_edges.csv"
    path.write_text("time_ps,level\n3512.5,1\n4020,0\n")
    assert agreement.read_model_edges(path) == [(pytest.approx(3512.5 * PS), 1), (pytest.approx(4020 * PS), -1)]


@pytest.mark.parametrize("text", [
    "",
    "time,level\n3512.5,1\n",
    "time_ps,level\n3512.5,1\n4020,x\n",
    "time_ps,level\n3512.5\n",
    "time_ps,level\nnan,1\n",
    "time_ps,level\n3512.5,1\n4020,1\n",
    "time_ps,level\n4020,1\n3512.5,0\n",
    "time_ps,level\n",
])
def test_garbled_model_edge_file_fails(tmp_path, text):
    path = tmp_path / "lane_edges.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        agreement.read_model_edges(path)


def test_missing_model_edge_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        agreement.read_model_edges(tmp_path / "lane_edges.csv")


def test_edge_near_wants_exactly_one():
    crossings = [(1.0e-9, 1), (1.3e-9, -1), (2.0e-9, 1)]
    assert agreement.edge_near(crossings, 1.1e-9, 1, UI / 2) == 1.0e-9
    with pytest.raises(ValueError):
        agreement.edge_near(crossings, 3.0e-9, 1, UI / 2)
    with pytest.raises(ValueError):
        agreement.edge_near(crossings, 1.5e-9, 1, 0.6e-9)


# the model's link delay, for its predicted alignment

LINK_BITS = [0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0]
UI_S = 500e-12


def link_edges(delay, jitter=(0.0,)):
    edges, previous = [], 0
    for index, bit in enumerate(LINK_BITS):
        if bit != previous:
            edges.append((index * UI_S + delay + jitter[len(edges) % len(jitter)], 1 if bit else -1))
        previous = bit
    return edges


def test_model_link_delay_known_answer():
    assert agreement.model_link_delay(link_edges(650e-12), LINK_BITS, UI_S) == pytest.approx(650e-12)
    # a delay of more than one UI keeps its whole UI
    assert agreement.model_link_delay(link_edges(1130e-12, (-10e-12, 10e-12)), LINK_BITS, UI_S) == \
        pytest.approx(1130e-12, abs=2e-12)


def test_model_link_delay_refuses_edges_that_do_not_follow_the_bits():
    edges = link_edges(650e-12)
    with pytest.raises(ValueError):
        agreement.model_link_delay(edges[:-1], LINK_BITS, UI_S)
    with pytest.raises(ValueError):
        agreement.model_link_delay(edges + [(9e-9, -edges[-1][1])], LINK_BITS, UI_S)
    with pytest.raises(ValueError):
        agreement.model_link_delay([(moment, -sign) for moment, sign in edges], LINK_BITS, UI_S)
    with pytest.raises(ValueError):
        agreement.model_link_delay(link_edges(650e-12, (0.0, 300e-12)), LINK_BITS, UI_S)
    with pytest.raises(ValueError):
        agreement.model_link_delay([], [0, 0, 0], UI_S)
    with pytest.raises(ValueError):
        agreement.model_link_delay(edges, LINK_BITS[:-1] + [2], UI_S)


# both eyes over the same matched edges

def test_span_eyes_of_known_pairs():
    # model edges 15 ps either side of the bit grid, transistor edges 20 ps, 12 ps later
    pairs = [(index * UI + (15 if index % 2 else -15) * PS, index * UI + 12 * PS + (20 if index % 2 else -20) * PS)
             for index in range(10)]
    model, transistor = agreement.span_eyes(pairs, UI)
    assert model == pytest.approx(0.94)
    assert transistor == pytest.approx(0.92)
    swapped = agreement.span_eyes([(second, first) for first, second in pairs], UI)
    assert swapped == (pytest.approx(0.92), pytest.approx(0.94))


def test_span_eyes_need_two_pairs():
    with pytest.raises(ValueError):
        agreement.span_eyes([(1e-9, 1.01e-9)], UI)
