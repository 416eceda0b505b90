import math

import pytest

from model_binary import figures, run

SIGMA = math.sqrt(2) * 3.0
Q_1E12 = 7.034484
UI = 500.0


def write_rows(path, rows, header):
    path.write_text(header + "\n" + "".join(",".join(f"{value:.6f}" for value in row) + "\n" for row in rows))
    return path


def shared_clock(tmp_path, bits, count=400):
    """Decisions every other UI on the one clock that every bit shares, and around each decision
    an edge of each bit at the offsets given for it (ps, the earlier negative)."""
    decisions, edges = [], []
    for index in range(count):
        moment = 1000.0 + index * 2 * UI
        decisions.append((moment,))
        for bit, (before, after) in bits.items():
            edges.append((bit, moment + before))
            edges.append((bit, moment + after))
    return (write_rows(tmp_path / "decisions.csv", decisions, "time_ps"),
            write_rows(tmp_path / "edges.csv", edges, "bit,time_ps"))


def margin(tmp_path, bits, *options):
    decisions, edges = shared_clock(tmp_path, bits)
    result = run("margin", "--decisions", decisions, "--edges", edges, *options)
    return figures(result.stdout)


def skewed(skew):
    """A 400 ps eye centred on the decision, moved later by skew ps."""
    return (-200 + skew, 200 + skew)


# one bit's bathtub

def test_edge_pair_gives_the_gaussian_width(tmp_path):
    found = margin(tmp_path, {0: (-200, 200)})
    assert found["narrowest_width_ps"] == pytest.approx(400 - 2 * Q_1E12 * SIGMA, abs=0.05)
    assert found["opening_ps"] == pytest.approx(found["narrowest_width_ps"], abs=1e-9)
    assert found["margin_ps"] == pytest.approx(found["opening_ps"], abs=1e-9)


def test_aperture_and_jitter_scale(tmp_path):
    found = margin(tmp_path, {0: (-200, 200)}, "--aperture", 16.8, "--jitter-rms", 6)
    width = 400 - 2 * Q_1E12 * math.sqrt(2) * 6
    assert found["opening_ps"] == pytest.approx(width, abs=0.05)
    assert found["margin_ps"] == pytest.approx(width - 16.8, abs=0.05)
    assert found["margin_ui"] == pytest.approx((width - 16.8) / UI, abs=1e-4)
    assert found["narrowest_margin_ps"] == pytest.approx(width - 16.8, abs=0.05)


def test_width_is_taken_around_the_decision(tmp_path):
    # an eye off centre keeps its width, but a decision outside it reads no width; the bit's own
    # margin is then less than zero, the link's margin zero
    off_centre = margin(tmp_path, {0: (-60, 340)})
    assert off_centre["opening_ps"] == pytest.approx(400 - 2 * Q_1E12 * SIGMA, abs=0.05)
    assert off_centre["opening_left_ps"] == pytest.approx(-60 + Q_1E12 * SIGMA, abs=0.05)
    outside = margin(tmp_path, {0: (10, 410)}, "--aperture", 16.8)
    assert outside["narrowest_width_ps"] == 0
    assert outside["narrowest_margin_ps"] == pytest.approx(-16.8)
    assert outside["opening_ps"] == 0
    assert outside["margin_ps"] == 0


# the envelope of bits on one shared clock

# worked by hand: a bit whose eye is moved by s has its 1e-12 walls at -200 + s + q and
# 200 + s - q, with q = Q^-1(1e-12) sigma = 7.0345 x 4.2426 = 29.845 ps, so its own width is
# 400 - 2q = 340.31 ps whatever s is. The shared instant sees the later of the left walls and
# the earlier of the right walls: 400 - (s_late - s_early) - 2q.
Q_PS = Q_1E12 * SIGMA


@pytest.mark.parametrize("skews", [(30, -50), (-50, 30)])
def test_opposite_skews_narrow_the_envelope(tmp_path, skews):
    late, early = (0, 1) if skews[0] > skews[1] else (1, 0)
    found = margin(tmp_path, {0: skewed(skews[0]), 1: skewed(skews[1])}, "--aperture", 16.8)
    # 400 - 80 - 59.69 = 260.31 ps, against 340.31 ps for either bit alone
    assert found["opening_ps"] == pytest.approx(260.31, abs=0.05)
    assert found["opening_left_ps"] == pytest.approx(-200 + 30 + Q_PS, abs=0.05)
    assert found["opening_right_ps"] == pytest.approx(200 - 50 - Q_PS, abs=0.05)
    assert found["opening_left_bit"] == late
    assert found["opening_right_bit"] == early
    assert found["narrowest_width_ps"] == pytest.approx(340.31, abs=0.05)
    assert found["opening_ps"] < found["narrowest_width_ps"] - 79
    assert found["margin_ps"] == pytest.approx(260.31 - 16.8, abs=0.05)
    assert found["margin_ui"] == pytest.approx((260.31 - 16.8) / UI, abs=1e-4)


@pytest.mark.parametrize("skews", [(10, 60), (60, 10)])
def test_unequal_skews_of_one_sign_in_either_order(tmp_path, skews):
    # 400 - 50 - 59.69 = 290.31 ps; the left wall is the later bit's, the right the earlier's
    found = margin(tmp_path, {0: skewed(skews[0]), 1: skewed(skews[1])})
    assert found["opening_ps"] == pytest.approx(290.31, abs=0.05)
    assert found["opening_left_ps"] == pytest.approx(-140 + Q_PS, abs=0.05)
    assert found["opening_right_ps"] == pytest.approx(210 - Q_PS, abs=0.05)
    assert found["opening_left_bit"] == (0 if skews[0] == 60 else 1)
    assert found["opening_right_bit"] == (0 if skews[0] == 10 else 1)


@pytest.mark.parametrize("narrow", [0, 1])
def test_narrowest_bit_is_still_named(tmp_path, narrow):
    bits = {narrow: (-150, 150), 1 - narrow: (-200, 200)}
    found = margin(tmp_path, bits, "--aperture", 10)
    assert found["narrowest_bit"] == narrow
    assert found["narrowest_width_ps"] == pytest.approx(300 - 2 * Q_PS, abs=0.05)
    # both eyes are centred, so the narrower one is the whole envelope
    assert found["opening_ps"] == pytest.approx(300 - 2 * Q_PS, abs=0.05)


@pytest.mark.parametrize("order", [0, 1])
def test_instant_outside_the_common_opening_gives_zero(tmp_path, order):
    # bit b is open from 10 + q to 410 - q, away from the decision; the other bit is open around it
    closed = order
    result = run("margin", *files(tmp_path, {closed: (10, 410), 1 - closed: (-200, 200)}), "--aperture", 16.8)
    found = figures(result.stdout)
    assert found["margin_ps"] == 0
    assert found["margin_ui"] == 0
    assert found["opening_ps"] == 0
    assert found["closed_bit"] == closed
    assert "outside the common opening" in result.stdout


def test_common_opening_away_from_the_instant_is_no_best_case(tmp_path):
    # both bits are open together from 20 + q to 410 - q, a wide common opening, but the shared
    # instant lies outside it, so the margin is zero and not that opening
    found = margin(tmp_path, {0: (10, 410), 1: (20, 420)}, "--aperture", 16.8)
    assert found["opening_ps"] == 0
    assert found["margin_ps"] == 0


def test_opening_narrower_than_the_aperture_gives_zero(tmp_path):
    # skews +165 and -165.3 leave 400 - 330.3 - 59.69 = 10.0 ps around the instant
    found = margin(tmp_path, {0: skewed(165), 1: skewed(-165.3)}, "--aperture", 16.8)
    assert found["opening_ps"] == pytest.approx(10.0, abs=0.05)
    assert found["opening_left_ps"] < 0 < found["opening_right_ps"]
    assert found["margin_ps"] == 0
    assert found["narrowest_margin_ps"] == pytest.approx(340.31 - 16.8, abs=0.05)


def test_bathtub_file_holds_the_envelope_and_each_bit(tmp_path):
    decisions, edges = shared_clock(tmp_path, {0: skewed(30), 1: skewed(-50)})
    out = tmp_path / "bathtub.csv"
    run("margin", "--decisions", decisions, "--edges", edges, "--out", out)
    lines = out.read_text().splitlines()
    assert lines[0] == "offset_ps,envelope_error_rate,envelope_bit,error_rate_bit0,error_rate_bit1"
    rows = {float(row[0]): [float(value) for value in row[1:]] for row in (line.split(",") for line in lines[1:])}
    assert rows[0.0][0] < 1e-100
    # 130 ps: inside bit 0's eye (right edge 230 ps), 20 ps before bit 1's right edge at 150 ps
    envelope, bit, bit0, bit1 = rows[130.0]
    expected = 0.5 * math.erfc((150 - 130) / SIGMA / math.sqrt(2))
    assert bit1 == pytest.approx(expected, rel=1e-3)
    assert (envelope, bit) == (bit1, 1)
    assert bit0 < 1e-50
    # -150 ps: 20 ps after bit 0's left edge at -170 ps, inside bit 1's eye (left edge -250 ps)
    envelope, bit, bit0, bit1 = rows[-150.0]
    assert bit0 == pytest.approx(expected, rel=1e-3)
    assert (envelope, bit) == (bit0, 0)
    for values in rows.values():
        assert values[0] == max(values[2:])


# missing or garbled input

def files(tmp_path, bits):
    return ["--decisions", *shared_clock(tmp_path, bits)[:1], "--edges", tmp_path / "edges.csv"]


@pytest.mark.parametrize("which, text, message", [
    ("edges", "bit,time_ps\n0,12.5,7\n", "3 values, expected 2"),
    ("edges", "bit,time_ps\n0,later\n", "not a number"),
    ("edges", "bit,time_ps\n0.5,12.5\n", "is not a bit"),
    ("edges", "bit,time_ps\n0,nan\n", "not a number"),
    ("edges", "bit,time_ps\n", "no data"),
    ("decisions", "time_ps\n1000,0\n", "2 values, expected 1"),
    ("decisions", "time_ps\n1000\nsoon\n", "not a number"),
    ("decisions", "time_ps\n", "no data"),
])
def test_margin_refuses_garbled_input(tmp_path, which, text, message):
    decisions, edges = shared_clock(tmp_path, {0: (-200, 200), 1: (-200, 200)})
    (decisions if which == "decisions" else edges).write_text(text)
    result = run("margin", "--decisions", decisions, "--edges", edges, check=False)
    assert result.returncode == 1
    assert message in result.stderr
    assert "margin_ui" not in result.stdout


@pytest.mark.parametrize("which", ["decisions", "edges"])
def test_margin_refuses_a_missing_file(tmp_path, which):
    decisions, edges = shared_clock(tmp_path, {0: (-200, 200)})
    missing = decisions if which == "decisions" else edges
    missing.unlink()
    result = run("margin", "--decisions", decisions, "--edges", edges, check=False)
    assert result.returncode == 1
    assert "cannot be read" in result.stderr
    assert "margin_ui" not in result.stdout


def test_margin_needs_both_files(tmp_path):
    decisions, _ = shared_clock(tmp_path, {0: (-200, 200)})
    result = run("margin", "--decisions", decisions, check=False)
    assert result.returncode == 1
    assert "--edges is required" in result.stderr


# eye

def eye(tmp_path, times, *options):
    path = tmp_path / "crossings.csv"
    path.write_text("time_ps\n" + "".join(f"{moment:.6f}\n" for moment in times))
    return run("eye", "--edges", path, *options, check=False)


def test_eye_of_a_known_edge_set(tmp_path):
    # crossings at +20 and -30 ps around each UI boundary leave 450 ps open
    times = [index * UI + (20, -30, 0)[index % 3] for index in range(60)]
    found = figures(eye(tmp_path, times).stdout)
    assert found["eye_ps"] == pytest.approx(450)
    assert found["eye_ui"] == pytest.approx(0.9)
    assert found["eye_centre_ps"] == pytest.approx(245)


def test_eye_folds_on_the_given_ui(tmp_path):
    times = [index * 400 + (10 if index % 2 else 0) for index in range(40)]
    found = figures(eye(tmp_path, times, "--ui", 400).stdout)
    assert found["eye_ps"] == pytest.approx(390)


def test_eye_needs_two_crossings(tmp_path):
    result = eye(tmp_path, [10.0])
    assert result.returncode == 1
    assert "too few" in result.stderr
