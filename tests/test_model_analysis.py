import math

import pytest

from model_binary import figures, run

SIGMA = math.sqrt(2) * 3.0
Q_1E12 = 7.034484
UI = 500.0


def write_rows(path, rows, header):
    path.write_text(header + "\n" + "".join(",".join(f"{value:.6f}" for value in row) + "\n" for row in rows))
    return path


def edge_pairs(tmp_path, bits):
    """decisions every UI, each with its own edges at the offsets given per bit."""
    decisions, edges = [], []
    for bit, (before, after) in bits.items():
        for index in range(400):
            moment = 1000.0 + index * 2 * UI
            decisions.append((bit, moment))
            edges.append((bit, moment + before))
            edges.append((bit, moment + after))
    return (write_rows(tmp_path / "decisions.csv", decisions, "bit,time_ps"),
            write_rows(tmp_path / "edges.csv", edges, "bit,time_ps"))


def margin(tmp_path, bits, *options):
    decisions, edges = edge_pairs(tmp_path, bits)
    return figures(run("margin", "--decisions", decisions, "--edges", edges, *options).stdout)


# bathtub

def test_edge_pair_gives_the_gaussian_width(tmp_path):
    found = margin(tmp_path, {0: (-200, 200)})
    assert found["width_ps"] == pytest.approx(400 - 2 * Q_1E12 * SIGMA, abs=0.05)
    assert found["margin_ps"] == pytest.approx(found["width_ps"], abs=1e-9)


def test_aperture_and_jitter_scale(tmp_path):
    found = margin(tmp_path, {0: (-200, 200)}, "--aperture", 16.8, "--jitter-rms", 6)
    width = 400 - 2 * Q_1E12 * math.sqrt(2) * 6
    assert found["width_ps"] == pytest.approx(width, abs=0.05)
    assert found["margin_ps"] == pytest.approx(width - 16.8, abs=0.05)
    assert found["margin_ui"] == pytest.approx((width - 16.8) / UI, abs=1e-4)


def test_width_is_taken_around_the_decision(tmp_path):
    # an eye off centre keeps its width, but a decision outside it reads no width
    off_centre = margin(tmp_path, {0: (-60, 340)})
    assert off_centre["width_ps"] == pytest.approx(400 - 2 * Q_1E12 * SIGMA, abs=0.05)
    outside = margin(tmp_path, {0: (10, 410)}, "--aperture", 16.8)
    assert outside["width_ps"] == 0
    assert outside["margin_ps"] == pytest.approx(-16.8)


def test_bathtub_file_holds_the_error_rate(tmp_path):
    decisions, edges = edge_pairs(tmp_path, {0: (-200, 200)})
    out = tmp_path / "bathtub.csv"
    run("margin", "--decisions", decisions, "--edges", edges, "--out", out)
    rows = [line.split(",") for line in out.read_text().splitlines()[1:]]
    rate = {float(offset): float(value) for offset, value, _ in rows}
    assert rate[0.0] < 1e-100
    expected = 0.5 * math.erfc((200 - 180) / SIGMA / math.sqrt(2))
    assert rate[180.0] == pytest.approx(expected, rel=1e-3)
    assert rate[-180.0] == pytest.approx(expected, rel=1e-3)


# worst bit

@pytest.mark.parametrize("narrow", [0, 1])
def test_margin_picks_the_worst_bit(tmp_path, narrow):
    bits = {narrow: (-150, 150), 1 - narrow: (-200, 200)}
    found = margin(tmp_path, bits, "--aperture", 10)
    assert found["worst_bit"] == narrow
    assert found["width_ps"] == pytest.approx(300 - 2 * Q_1E12 * SIGMA, abs=0.05)


def test_margin_refuses_garbled_input(tmp_path):
    decisions, edges = edge_pairs(tmp_path, {0: (-200, 200)})
    edges.write_text(edges.read_text() + "0,12.5,7\n")
    result = run("margin", "--decisions", decisions, "--edges", edges, check=False)
    assert result.returncode == 1
    assert "3 values, expected 2" in result.stderr
    edges.write_text("bit,time_ps\n0,later\n")
    result = run("margin", "--decisions", decisions, "--edges", edges, check=False)
    assert result.returncode == 1
    assert "not a number" in result.stderr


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
