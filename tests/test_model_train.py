import math
import re
from pathlib import Path

import pytest

from model_binary import CLEAN, clean_fields, figures, run, write_fields
from test_model_line import triangle_line

FIGURES = ["margin_ui", "opening_ui", "training_clocks", "eye_ui", "delay_code", "repair", "dead_bits", "model_bits",
           "cpu_seconds_per_bit"] + [f"slip_bit{bit}" for bit in range(16)]


@pytest.fixture(scope="module")
def trained(tmp_path_factory):
    out = tmp_path_factory.mktemp("train")
    result = run("train", "--parameters", CLEAN, "--out", out)
    return result.stdout, figures(result.stdout), out


def test_every_figure_is_printed(trained):
    _, found, _ = trained
    assert sorted(found) == sorted(FIGURES)


def test_trained_figures_of_the_clean_line(trained):
    _, found, _ = trained
    assert found["dead_bits"] == 0
    assert found["repair"] == 31
    assert 0.5 < found["margin_ui"] < 1.0
    assert 0.8 < found["eye_ui"] < 1.0
    # the sweep alone is 64 codes of 273 clocks
    assert 64 * 273 <= found["training_clocks"] <= 50000
    assert found["model_bits"] >= 17 * 20000
    assert 0 <= found["delay_code"] <= 63


def test_slips_take_out_the_static_skew(trained):
    # bit l's skew is a whole number of UI, so its slip less that skew is one value for all bits
    text, found, _ = trained
    skews = {int(bit): int(ui) for bit, ui in re.findall(r"^\s+bit\s+(\d+):\s+(\d+) UI", text, re.MULTILINE)}
    assert sorted(skews) == list(range(16))
    assert len(set(skews.values())) > 4
    assert len({found[f"slip_bit{bit}"] - skews[bit] for bit in range(16)}) == 1


def test_assumptions_are_diagnostics(trained):
    text, _, _ = trained
    assert "random jitter 3.00 ps rms" in text
    assert "rx divider starts on clock_b edge" in text
    for line in text.splitlines():
        if "=" in line:
            assert re.match(r"^\w+ = \S+$", line), line


def test_plot_files(trained):
    _, found, out = trained
    bathtub = [line.split(",") for line in (out / "bathtub.csv").read_text().splitlines()]
    assert bathtub[0] == ["offset_ps", "envelope_error_rate", "envelope_bit"] + \
        [f"error_rate_bit{bit}" for bit in range(16)]
    rates = {float(row[0]): float(row[1]) for row in bathtub[1:]}
    assert rates[0.0] < 1e-12
    assert max(rates.values()) > 0.1
    for row in bathtub[1:]:
        bits = [float(value) for value in row[3:]]
        assert float(row[1]) == max(bits)
        assert bits[int(row[2])] == max(bits)

    trace = [line.split(",") for line in (out / "training_trace.csv").read_text().splitlines()]
    assert trace[0] == ["gearbox_clock", "word_clock", "code", "errors"]
    codes = {int(code) for _, _, code, _ in trace[1:]}
    assert codes == set(range(64))
    assert sum(int(errors) for _, _, _, errors in trace[1:]) > 0
    # one row for each 250 MHz gearbox clock, and the logic's 125 MHz word clock at half that count
    gearbox = [int(row[0]) for row in trace[1:]]
    assert gearbox == list(range(gearbox[0], gearbox[0] + len(gearbox)))
    words = [int(row[1]) for row in trace[1:]]
    assert all(later - earlier in (0, 1) for earlier, later in zip(words, words[1:]))
    # the logic's clock starts after its reset, a few gearbox clocks in
    start = words.index(1)
    assert start < 32
    assert abs((words[-1] - words[start]) - (gearbox[-1] - gearbox[start]) / 2) <= 1

    edges = [line.split(",") for line in (out / "lane_edges.csv").read_text().splitlines()]
    assert edges[0] == ["time_ps", "level"]
    levels = [int(level) for _, level in edges[1:]]
    assert all(first != second for first, second in zip(levels, levels[1:]))


def test_train_refuses_a_garbled_file(tmp_path):
    fields = [(name, "500 500" if name == "ui_ps" else value) for name, value in clean_fields()]
    result = run("train", "--parameters", write_fields(tmp_path / "garbled.par", fields), "--out", tmp_path,
                 check=False)
    assert result.returncode == 1
    assert "field ui_ps" in result.stderr




def test_closed_eye_reads_zero_margin_and_no_training_time(tmp_path):
    # falling outputs 420 ps behind rising ones swallow every single zero, so no code passes
    fields = [(name, "600 560 535 520 510 505" if name == "rx_delay_fall_ps" else value)
              for name, value in clean_fields()]
    result = run("train", "--parameters", write_fields(tmp_path / "closed.par", fields), "--out", tmp_path)
    found = figures(result.stdout)
    assert found["margin_ui"] == 0
    assert "training_clocks" not in found
    assert "delay_code" not in found
    assert "no common passing code" in result.stdout



def test_a_line_failing_on_all_but_one_bit_reads_zero_margin(tmp_path):
    # a weak driver nmos: with skew seed 2 only bit 13 passes the sweep, which leaves sixteen dead
    # lines, no repair and no passing code
    parameters = Path(__file__).parent / "cases" / "weak_fall_slow.par"
    result = run("train", "--parameters", parameters, "--out", tmp_path, "--skew-seed", 2)
    found = figures(result.stdout)
    assert found["margin_ui"] == 0
    assert found["dead_bits"] == 0x1FFFF & ~(1 << 13)
    assert "training_clocks" not in found
    assert "delay_code" not in found
    assert "no common passing code at any of the 64 codes, with or without a repair" in result.stdout
    assert "no error" not in result.stdout


def gaussian_inverse(rate):
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if 0.5 * math.erfc(middle / math.sqrt(2)) > rate else (low, middle)
    return (low + high) / 2


def skew_spread_ps(text):
    """Latest less earliest fraction of a UI in the static skews that the run prints."""
    fractions = [float(value) for value in re.findall(r"^\s+bit\s+\d+:\s+\d+ UI\s+([-+]\d+\.\d+) ps$", text,
                                                      re.MULTILINE)]
    assert len(fractions) == 16
    return max(fractions) - min(fractions)


def bit_walls(text):
    """{bit: (left, right)} of the 1e-12 walls that the run prints for each bit, ps."""
    walls = {int(bit): (float(left), float(right)) for bit, left, right in re.findall(
        r"^  bit\s+(\d+): 1e-12 width [\d.]+ ps, walls at ([-+][\d.]+) and ([-+][\d.]+) ps, margin", text,
        re.MULTILINE)}
    assert sorted(walls) == list(range(16))
    return walls


def envelope_margin_ui(text, aperture=16.8):
    """The bits' common opening at the shared instant from their printed walls, less the aperture."""
    walls = bit_walls(text).values()
    return (min(right for _, right in walls) - max(left for left, _ in walls) - aperture) / 500


def narrowest_margin_ui(text):
    found = re.search(r"^narrowest bit \d+ on its own: width [\d.]+ ps, margin ([-\d.]+) UI$", text, re.MULTILINE)
    return float(found.group(1))


def triangle_margin_ui(spacing):
    # the triangle line has no ISI, crosstalk or bias: rising latch edges 260 ps and falling
    # 280 ps after the bit edge, and the odd sampler decides spacing ps away from its place one
    # UI after the even sampler, against one shared code; each wall is set by a quarter of the
    # edges (one polarity) seen by half the decisions (one sampler), so the 1e-12 rate is 8e-12
    # at the edge
    sigma = math.sqrt(2) * 3
    # edges; this is each bit's own margin
    width = (500 - 20) - abs(spacing) - 2 * sigma * gaussian_inverse(8e-12)
    return (width - 16.8) / 500


def check_triangle_margin(text, spacing):
    """Each bit alone has the triangle line's margin, and margin_ui is the envelope of the bits.

    The skews' fractions of a UI move each bit's bathtub against the shared instant, so the
    envelope is narrower than any bit by their spread, within the 2.5 ps by which the pulse's
    peak on the 5 ps response grid moves the receiver delay on either wall.
    """
    found = figures(text)
    assert narrowest_margin_ui(text) == pytest.approx(triangle_margin_ui(spacing), abs=0.002)
    assert found["margin_ui"] == pytest.approx(envelope_margin_ui(text), abs=1e-4)
    narrowing = (narrowest_margin_ui(text) - found["margin_ui"]) * 500
    assert narrowing == pytest.approx(skew_spread_ps(text), abs=5.0)
    assert skew_spread_ps(text) > 10


@pytest.mark.parametrize("duty", [0, 100])
def test_margin_of_a_line_without_isi(tmp_path, duty):
    # clock_b comes 20 ps (receiver) plus 3 ps (delay table) plus the duty error after its place
    parameters = triangle_line(tmp_path, clock_duty_error_ps=duty)
    result = run("train", "--parameters", parameters, "--out", tmp_path)
    check_triangle_margin(result.stdout, 20 + 3 + duty)


@pytest.mark.xfail(strict=True, reason="listed miss: the receiver delay takes the pulse's peak from the 5 ps "
                   "response grid, so each bit's walls move with its skew's phase against the grid, by 1.3 ps "
                   "of narrowing here")
def test_envelope_narrows_by_the_skew_spread_to_a_picosecond(tmp_path):
    parameters = triangle_line(tmp_path)
    result = run("train", "--parameters", parameters, "--out", tmp_path)
    narrowing = (narrowest_margin_ui(result.stdout) - figures(result.stdout)["margin_ui"]) * 500
    assert narrowing == pytest.approx(skew_spread_ps(result.stdout), abs=1.0)


def test_skew_seed_moves_the_envelope_alone(tmp_path):
    # another seed draws other fractions; the envelope follows their spread, each bit stays
    parameters = triangle_line(tmp_path)
    result = run("train", "--parameters", parameters, "--out", tmp_path, "--skew-seed", 5)
    check_triangle_margin(result.stdout, 20 + 3)


@pytest.fixture(scope="module")
def triangle(tmp_path_factory):
    folder = tmp_path_factory.mktemp("triangle")
    parameters = triangle_line(folder)
    return parameters, figures(run("train", "--parameters", parameters, "--out", folder).stdout)


@pytest.mark.parametrize("set_mv, reset_mv, spacing", [(100, 20, 240 + 3 - 300), (20, 100, 320 + 3 - 220)])
def test_clock_thresholds_move_the_clock_edges_alone(tmp_path, triangle, set_mv, reset_mv, spacing):
    # On the clock line a 100 mV threshold is crossed at 150 ps with 100 mV of overdrive and a
    # 20 mV one at 110 ps with 180 mV, so clock_nrz rises at 300 or 220 ps and falls at 240 or
    # 320 ps. The data lines keep their 260 and 280 ps.
    parameters, _ = triangle
    result = run("train", "--parameters", parameters, "--out", tmp_path, "--clock-set-mv", set_mv,
                 "--clock-reset-mv", reset_mv)
    assert f"clock receiver thresholds set {set_mv:.2f} mV and reset {reset_mv:.2f} mV" in result.stdout
    check_triangle_margin(result.stdout, spacing)


@pytest.mark.parametrize("skew", [100, -100])
def test_clock_skew_moves_the_code(tmp_path, triangle, skew):
    # A later clock needs a shorter delay, 13 ps a code on average. At -100 ps the clock edges
    # are launched ahead of every data edge, which the lines' processing must allow for.
    parameters, base = triangle
    result = run("train", "--parameters", parameters, "--out", tmp_path, "--clock-skew-ps", skew)
    found = figures(result.stdout)
    assert f"forwarded clock launched {skew:+.1f} ps against every data bit" in result.stdout
    assert found["delay_code"] - base["delay_code"] == pytest.approx(-skew / 13, abs=1.5)
    assert found["margin_ui"] == pytest.approx(base["margin_ui"], abs=0.004)


def test_clock_skew_of_one_ui_keeps_the_code(tmp_path, triangle):
    # the slips take up the whole UI
    parameters, base = triangle
    found = figures(run("train", "--parameters", parameters, "--out", tmp_path, "--clock-skew-ps", 500).stdout)
    assert abs(found["delay_code"] - base["delay_code"]) <= 2
    assert found["margin_ui"] == pytest.approx(base["margin_ui"], abs=0.004)


@pytest.mark.parametrize("options, named", [
    (["--clock-skew-ps", "1000.5"], "--clock-skew-ps"),
    (["--clock-skew-ps", "-2000"], "--clock-skew-ps"),
    (["--clock-skew-ps", "late"], "--clock-skew-ps"),
    (["--clock-set-mv", "40"], "--clock-reset-mv"),
    (["--clock-reset-mv", "40"], "--clock-set-mv"),
    (["--clock-set-mv", "0.5", "--clock-reset-mv", "40"], "--clock-set-mv"),
    (["--clock-set-mv", "40", "--clock-reset-mv", "1001"], "--clock-reset-mv"),
    (["--clock-set-mv", "nan", "--clock-reset-mv", "40"], "--clock-set-mv"),
])
def test_clock_options_refuse_bad_values(tmp_path, options, named):
    result = run("train", "--parameters", CLEAN, "--out", tmp_path, *options, check=False)
    assert result.returncode == 1
    assert named in result.stderr
