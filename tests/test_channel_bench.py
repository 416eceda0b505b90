import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import channel  # noqa: E402
import termination  # noqa: E402

PS = 1e-12
TIMES = np.arange(0, 4000) * PS


def gaussian(height, centre, sigma, times=TIMES):
    return height * np.exp(-0.5 * ((times - centre) / sigma) ** 2)


def triangle(height, centre, half_base, times=TIMES):
    return height * np.clip(1 - np.abs(times - centre) / half_base, 0, None)


# loss

def test_loss_is_positive_and_read_at_the_frequency():
    frequencies = np.linspace(0, 10e9, 101)
    gains = -1.0 * frequencies / 1e9
    assert channel.loss_at(frequencies, gains, 3e9) == pytest.approx(3.0)
    assert channel.loss_at(frequencies, gains, 1.05e9) == pytest.approx(1.05)


def test_loss_outside_the_sweep_raises():
    frequencies = np.linspace(1e6, 10e9, 101)
    with pytest.raises(ValueError):
        channel.loss_at(frequencies, -frequencies / 1e9, 20e9)


# peak, width and tail

def test_peak_of_a_gaussian():
    moment, height = channel.peak(TIMES, gaussian(0.2, 1000 * PS, 80 * PS))
    assert height == pytest.approx(0.2)
    assert moment == pytest.approx(1000 * PS)


def test_peak_picks_the_larger_pulse_in_either_order():
    first = gaussian(0.2, 1000 * PS, 50 * PS) + gaussian(0.1, 2500 * PS, 50 * PS)
    second = gaussian(0.1, 1000 * PS, 50 * PS) + gaussian(0.2, 2500 * PS, 50 * PS)
    assert channel.peak(TIMES, first) == pytest.approx((1000 * PS, 0.2))
    assert channel.peak(TIMES, second) == pytest.approx((2500 * PS, 0.2))


def test_peak_in_a_window_and_of_negative_polarity():
    values = gaussian(0.2, 1000 * PS, 50 * PS) + gaussian(0.05, 2500 * PS, 50 * PS)
    assert channel.peak(TIMES, values, 2000 * PS, 3000 * PS) == pytest.approx((2500 * PS, 0.05))
    values = gaussian(0.2, 1000 * PS, 50 * PS) - gaussian(0.05, 2500 * PS, 50 * PS)
    assert channel.peak(TIMES, values, polarity=-1) == pytest.approx((2500 * PS, -0.05))
    with pytest.raises(ValueError):
        channel.peak(TIMES, values, 5000 * PS, 6000 * PS)


def test_width_of_a_gaussian():
    sigma = 85 * PS
    width = channel.half_height_width(TIMES, gaussian(0.2, 1500 * PS, sigma))
    assert width == pytest.approx(2 * math.sqrt(2 * math.log(2)) * sigma, rel=1e-3)


def test_width_of_a_triangle_on_a_baseline():
    values = 0.03 + triangle(0.2, 1500 * PS, 200 * PS)
    assert channel.half_height_width(TIMES, values, baseline=0.03) == pytest.approx(200 * PS, rel=1e-3)
    assert channel.half_height_width(TIMES, values) == pytest.approx(2 * 200 * PS * (1 - 0.085 / 0.2), rel=1e-3)


def test_width_of_a_pulse_that_never_returns_raises():
    values = np.where(TIMES > 1000 * PS, 0.2, 0.0)
    with pytest.raises(ValueError):
        channel.half_height_width(TIMES, values)


def test_tail_one_ui_after_the_peak_keeps_its_sign():
    pulse = gaussian(0.2, 1000 * PS, 60 * PS)
    step = np.where(TIMES > 1200 * PS, 1.0, 0.0)
    assert channel.tail(TIMES, pulse + 0.02 * step) == pytest.approx(0.02, abs=1e-6)
    assert channel.tail(TIMES, pulse - 0.015 * step) == pytest.approx(-0.015, abs=1e-6)
    late = np.where(TIMES > 1700 * PS, 1.0, 0.0)
    assert channel.tail(TIMES, pulse + 0.02 * late) == pytest.approx(0.0, abs=1e-6)


# wrong-polarity noise

def test_wrong_polarity_picks_the_larger_of_both_sides():
    victim = gaussian(0.2, 2000 * PS, 60 * PS)
    early = gaussian(0.010, 800 * PS, 40 * PS)
    late = gaussian(0.025, 3200 * PS, 40 * PS)
    assert channel.wrong_polarity(TIMES, victim + early - late, 1800 * PS) == pytest.approx(0.025)
    early = gaussian(0.025, 800 * PS, 40 * PS)
    late = gaussian(0.010, 3200 * PS, 40 * PS)
    assert channel.wrong_polarity(TIMES, victim + early - late, 1800 * PS) == pytest.approx(0.025)


def test_wrong_polarity_ignores_right_polarity():
    victim = gaussian(0.2, 2000 * PS, 60 * PS)
    early = -gaussian(0.030, 800 * PS, 40 * PS)
    late = gaussian(0.040, 3200 * PS, 40 * PS)
    assert channel.wrong_polarity(TIMES, victim + early + late, 1650 * PS) == pytest.approx(0.0, abs=1e-5)


def test_wrong_polarity_of_a_falling_edge():
    victim = -gaussian(0.2, 2000 * PS, 60 * PS)
    early = -gaussian(0.012, 800 * PS, 40 * PS)
    late = gaussian(0.007, 3200 * PS, 40 * PS)
    assert channel.wrong_polarity(TIMES, victim + early + late, 1800 * PS, edge=-1) == pytest.approx(0.012)


def test_pulse_start_walks_back_to_the_foot():
    values = triangle(0.2, 2000 * PS, 200 * PS)
    start = channel.pulse_start(TIMES, values, 2000 * PS, fraction=0.1)
    assert start == pytest.approx(1819 * PS, abs=1.5 * PS)
    with pytest.raises(ValueError):
        channel.pulse_start(TIMES, values, 2000.5 * PS)


# crosstalk against the run with quiet neighbours

VICTIM = gaussian(0.25, 2000 * PS, 70 * PS)
QUIET_TIMES = np.arange(0, 4000, 0.7) * PS
QUIET = gaussian(0.25, 2000 * PS, 70 * PS, QUIET_TIMES)


@pytest.mark.parametrize("centre", [2400 * PS, 2100 * PS])
def test_crosstalk_noise_is_the_crosstalk_and_not_the_victim_edge(centre):
    noisy = VICTIM - gaussian(0.0139, centre, 50 * PS)
    noise = channel.crosstalk_noise(TIMES, noisy, QUIET_TIMES, QUIET, start=200 * PS)
    assert noise == pytest.approx(0.0139, abs=1e-4)

    # wrong polarity before the foot of the pulse reads the victim's own edge just under 10 % of 250 mV
    moment, _ = channel.peak(TIMES, noisy)
    foot = channel.pulse_start(TIMES, noisy, moment)
    edge_read = channel.wrong_polarity(TIMES, noisy, foot, 1, start=200 * PS)
    assert edge_read != pytest.approx(0.0139, abs=1e-4)
    assert 0.020 < edge_read < 0.025


@pytest.mark.parametrize("early, late", [(0.011, 0.006), (0.006, 0.011)])
def test_crosstalk_noise_on_either_side_of_the_victim_peak(early, late):
    noisy = VICTIM + gaussian(early, 1400 * PS, 50 * PS) - gaussian(late, 2600 * PS, 50 * PS)
    assert channel.crosstalk_noise(TIMES, noisy, QUIET_TIMES, QUIET, start=200 * PS) == pytest.approx(0.011, abs=1e-4)


def test_crosstalk_of_the_right_polarity_is_not_noise():
    noisy = VICTIM - gaussian(0.020, 1400 * PS, 50 * PS) + gaussian(0.030, 2600 * PS, 50 * PS)
    assert channel.crosstalk_noise(TIMES, noisy, QUIET_TIMES, QUIET, start=200 * PS) == pytest.approx(0.0, abs=1e-4)


def test_crosstalk_of_a_falling_victim_edge():
    noisy = -VICTIM - gaussian(0.009, 1400 * PS, 50 * PS) + gaussian(0.004, 2600 * PS, 50 * PS)
    noise = channel.crosstalk_noise(TIMES, noisy, QUIET_TIMES, -QUIET, start=200 * PS, edge=-1)
    assert noise == pytest.approx(0.009, abs=1e-4)


def test_crosstalk_window_outside_either_run_raises():
    noisy = VICTIM - gaussian(0.0139, 2400 * PS, 50 * PS)
    short = QUIET_TIMES < 3000 * PS
    with pytest.raises(ValueError, match="inside both runs"):
        channel.crosstalk_noise(TIMES, noisy, QUIET_TIMES[short], QUIET[short], start=200 * PS)
    with pytest.raises(ValueError, match="inside both runs"):
        channel.crosstalk_noise(TIMES, noisy, QUIET_TIMES, QUIET, start=200 * PS, stop=5000 * PS)


def test_garbled_crosstalk_input_raises():
    noisy = VICTIM - gaussian(0.0139, 2400 * PS, 50 * PS)
    garbled = noisy.copy()
    garbled[2400] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        channel.crosstalk_noise(TIMES, garbled, QUIET_TIMES, QUIET, start=200 * PS)
    with pytest.raises(ValueError):
        channel.crosstalk_noise(TIMES, noisy, QUIET_TIMES, QUIET[:-1], start=200 * PS)
    with pytest.raises(ValueError):
        channel.crosstalk_noise(TIMES[::-1], noisy, QUIET_TIMES, QUIET, start=200 * PS)


# peak distortion, hand-worked on a 100 ps grid, five samples to the UI

STEP = 100 * PS
EDGE = np.array([0, 0, 0, 0, 0, 6, 3, 1, -1, -2, -1, 0, 0, 0, 0, 0, 0, 0, 0, 0], dtype=float)
PULSE = np.array([0, 0, 0, 0, 0, 6, 3, 1, -1, -2, -7, -3, -1, 1, 2, 1, 0, 0, 0, 0], dtype=float)
SUM = [7, 3, 1, 1, 2]


def test_bit_response_of_an_edge():
    assert channel.bit_response(EDGE, STEP) == pytest.approx(PULSE)
    assert channel.bit_response(EDGE, STEP).sum() == pytest.approx(0.0)


def test_pattern_sum_of_a_bit_response():
    assert channel.pattern_sum(PULSE, STEP) == pytest.approx(SUM)
    assert channel.pattern_sum(-PULSE, STEP) == pytest.approx(SUM)
    assert channel.pattern_sum(PULSE[:17], STEP) == pytest.approx(SUM)


def test_pattern_sum_adds_every_ui():
    single = np.zeros(20)
    single[[5, 10]] = [4, -4]
    double = np.zeros(20)
    double[[5, 10, 15]] = [4, 4, -8]
    assert channel.pattern_sum(single, STEP)[0] == pytest.approx(4)
    assert channel.pattern_sum(double, STEP)[0] == pytest.approx(8)
    assert channel.worst_phase([channel.pattern_sum(double, STEP)]) == pytest.approx(
        2 * channel.worst_phase([channel.pattern_sum(single, STEP)]))


@pytest.mark.parametrize("left, right", [(1.0, 0.5), (0.5, 1.0)])
def test_worst_phase_of_two_unequal_aggressors(left, right):
    sums = [left * np.array(SUM, dtype=float), right * np.roll(SUM, 2)]
    assert channel.worst_phase(sums) == pytest.approx(7.5)
    shifted = np.roll(EDGE, 2)
    _, noise = channel.pattern_noise(np.zeros(20), [left * EDGE, right * shifted], STEP)
    assert noise == pytest.approx(7.5)


def test_pattern_noise_adds_the_victim_undershoot():
    victim = np.array([0, 0, 0, 0, 0, 10, 4, 0, -1.5, -0.5] + [0] * 10)
    crosstalk, noise = channel.pattern_noise(victim, [EDGE, 2 * EDGE], STEP)
    assert crosstalk == pytest.approx(21.0)
    assert noise == pytest.approx(22.5)


def test_undershoot_after_the_peak_only():
    assert channel.undershoot([0, 0, 10, 4, -1.5, -0.5, 0]) == pytest.approx(1.5)
    assert channel.undershoot([0, -3, 10, 4, -1.5, -0.5, 0]) == pytest.approx(1.5)
    assert channel.undershoot([0, -3, 10, 4, 1, 0.5, 0]) == pytest.approx(0.0)


def test_peak_distortion_grids_that_do_not_fit_raise():
    with pytest.raises(ValueError, match="different grids"):
        channel.worst_phase([np.ones(5), np.ones(4)])
    with pytest.raises(ValueError, match="different grids"):
        channel.pattern_noise(EDGE, [EDGE, EDGE[:-1]], STEP)
    with pytest.raises(ValueError, match="does not divide"):
        channel.bit_response(EDGE, 120 * PS)
    with pytest.raises(ValueError, match="at least 6 samples"):
        channel.bit_response(EDGE[:5], STEP)
    with pytest.raises(ValueError, match="at least 5 samples"):
        channel.pattern_sum(PULSE[:4], STEP)
    with pytest.raises(ValueError):
        channel.worst_phase([])


def test_garbled_peak_distortion_input_raises():
    garbled = EDGE.copy()
    garbled[7] = np.inf
    with pytest.raises(ValueError, match="not finite"):
        channel.bit_response(garbled, STEP)
    with pytest.raises(ValueError, match="not finite"):
        channel.pattern_noise(garbled, [EDGE, EDGE], STEP)
    with pytest.raises(ValueError):
        channel.pattern_sum(PULSE.reshape(4, 5), STEP)


def test_edge_response_on_a_uniform_grid_from_its_baseline():
    times = np.sort(np.concatenate([TIMES, TIMES[:-1] + 0.3 * PS]))
    values = 0.55 + gaussian(0.2, 1300 * PS, 60 * PS, times)
    grid, response = channel.edge_response(times, values, 1000 * PS, 1 * PS, 3000 * PS)
    assert grid[0] == pytest.approx(500 * PS)
    assert grid[-1] == pytest.approx(3000 * PS)
    assert np.diff(grid) == pytest.approx(np.full(grid.size - 1, PS))
    assert response[:400] == pytest.approx(np.zeros(400), abs=1e-6)
    assert response.max() == pytest.approx(0.2, abs=1e-5)
    with pytest.raises(ValueError, match="does not span"):
        channel.edge_response(times, values, 300 * PS, 1 * PS, 3000 * PS)
    with pytest.raises(ValueError, match="does not span"):
        channel.edge_response(times, values, 1000 * PS, 1 * PS, 5000 * PS)


def test_edge_response_still_moving_is_refused():
    times = np.arange(0, 3000) * PS
    settled = gaussian(0.2, 1000 * PS, 60 * PS, times)
    channel.settle(settled, PS)
    slow = settled - 0.01 * np.exp(-np.clip(times - 1000 * PS, 0, None) / (2000 * PS)) * (times > 1000 * PS)
    with pytest.raises(ValueError, match="not settled"):
        channel.settle(slow, PS)
    with pytest.raises(ValueError, match="zero"):
        channel.settle(np.zeros(3000), PS)


# fft reconstruction

def test_reconstruction_against_a_time_domain_convolution():
    period = 20e-9
    step = 0.25 * PS
    sigma = 10 * PS
    delay = 300 * PS
    frequencies = np.arange(0, 1001) / period
    transfer = 0.5 * np.exp(-2 * (np.pi * sigma * frequencies) ** 2 - 2j * np.pi * frequencies * delay)
    grid, values = channel.reconstruct(channel.TEST_PULSE, frequencies, transfer, period, step)

    _, source = channel.pwl_samples(channel.TEST_PULSE, period, step)
    offsets = np.arange(-400, 401) * step
    kernel = np.exp(-0.5 * (offsets / sigma) ** 2)
    smoothed = np.convolve(source, kernel / kernel.sum(), mode="same")
    expected = 0.5 * np.interp(grid - delay, grid, smoothed)

    moment, height = channel.peak(grid, values)
    assert height == pytest.approx(0.5, abs=0.01)
    assert 1.02e-9 + delay <= moment <= 1.08e-9 + delay
    assert channel.reconstruction_error_pct(grid, values, grid, expected) < 0.5
    assert channel.reconstruction_error_pct(grid, values, grid, 2 * expected) > 40


def test_reconstruction_needs_a_grid_from_zero_at_one_over_period():
    period = 20e-9
    with pytest.raises(ValueError):
        channel.reconstruct(channel.TEST_PULSE, np.arange(1, 1001) / period, np.ones(1000), period, PS)
    with pytest.raises(ValueError):
        channel.reconstruct(channel.TEST_PULSE, np.arange(0, 1001) / (2 * period), np.ones(1001), period, PS)


def test_reconstruction_error_is_a_share_of_the_peak():
    reference = gaussian(0.2, 1500 * PS, 80 * PS)
    assert channel.reconstruction_error_pct(TIMES, reference + 0.004, TIMES, reference) == pytest.approx(2.0)
    assert channel.reconstruction_error_pct(TIMES, 2 * reference, TIMES, reference) == pytest.approx(100.0)
    assert channel.reconstruction_error_pct(TIMES, -reference, TIMES, reference) == pytest.approx(200.0)


# edges and termination figures

def test_edge_times_and_polarity():
    bits = [0, 1, 1, 0, 1, 0]
    values = np.repeat(bits, 500).astype(float)
    times = np.arange(values.size) * PS
    edges = channel.edge_times(times, values)
    assert [polarity for _, polarity in edges] == [1, -1, 1, -1]
    assert [round(moment / PS) for moment, _ in edges] == [500, 1500, 2000, 2500]
    assert channel.edge_times(times, values, polarity=-1)[0][0] == pytest.approx(1499.5 * PS)


def test_bias_excursion_takes_either_sign():
    bias = 0.55 + gaussian(0.005, 1000 * PS, 100 * PS) - gaussian(0.012, 3000 * PS, 100 * PS)
    assert termination.bias_excursion(TIMES, bias) == pytest.approx(0.012)
    bias = 0.55 - gaussian(0.005, 1000 * PS, 100 * PS) + gaussian(0.012, 3000 * PS, 100 * PS)
    assert termination.bias_excursion(TIMES, bias) == pytest.approx(0.012)


def test_edge_pulses_signed_in_both_orders():
    values = gaussian(0.20, 1200 * PS, 60 * PS) - gaussian(0.15, 2700 * PS, 60 * PS)
    edges = [(1000 * PS, 1), (2500 * PS, -1)]
    assert termination.edge_pulses(TIMES, values, edges, 200 * PS) == pytest.approx([0.20, 0.15])
    values = gaussian(0.15, 1200 * PS, 60 * PS) - gaussian(0.20, 2700 * PS, 60 * PS)
    assert min(termination.edge_pulses(TIMES, values, edges, 200 * PS)) == pytest.approx(0.15)


def test_edge_pulse_of_the_wrong_sign_is_not_positive():
    values = -gaussian(0.05, 1200 * PS, 60 * PS)
    assert termination.edge_pulses(TIMES, values, [(1000 * PS, 1)], 200 * PS)[0] <= 0


def test_edge_without_a_full_window_raises():
    values = gaussian(0.2, 3900 * PS, 60 * PS)
    with pytest.raises(ValueError):
        termination.edge_pulses(TIMES, values, [(3800 * PS, 1)], 100 * PS)


def test_arrival_delay():
    values = gaussian(0.2, 1230 * PS, 60 * PS)
    assert termination.arrival_delay(TIMES, values, [(1000 * PS, 1)]) == pytest.approx(230 * PS)


# one pattern's figures: six edges after the lead bits, at 3.0, 3.5, 4.0, 5.0, 6.0 and 6.5 ns,
# rising and falling in turn, each with its pulse at the pad 200 ps later

SENT = [0] * termination.LEAD_BITS + [1, 0, 1, 1, 0, 0, 1, 0]
ARRIVAL = 200 * PS
BIAS = 0.55
PATTERN_TIMES = np.arange(0, (len(SENT) + 2) * 500) * PS


def pattern_waves(heights, shift=0.0, sent=SENT):
    """Source of sent, the pad's pulse of each edge with its height in the edge's sign on a bias
    that moves by shift from 1 to 1.5 ns and stays."""
    times = PATTERN_TIMES
    ui = termination.UI
    points, levels = [0.0], [1.2 * sent[0]]
    edges = []
    for index in range(1, len(sent)):
        if sent[index] != sent[index - 1]:
            points += [index * ui - 20 * PS, index * ui + 20 * PS]
            levels += [1.2 * sent[index - 1], 1.2 * sent[index]]
            edges.append((index * ui, 1 if sent[index] else -1))
    source = np.interp(times, points + [times[-1]], levels + [1.2 * sent[-1]])
    bias = BIAS + shift * np.clip((times - 1e-9) / 0.5e-9, 0, 1)
    pad = bias.copy()
    assert len(heights) == len(edges)
    for (moment, polarity), height in zip(edges, heights):
        pad += polarity * gaussian(height, moment + ARRIVAL, 60 * PS, times)
    return times, source, pad, bias


@pytest.mark.parametrize("small", [0, 5])
def test_pattern_pulse_is_the_smallest_in_either_order(small):
    heights = [0.20] * 6
    heights[small] = 0.12
    figures = termination.pattern_figures(*pattern_waves(heights), SENT)
    assert figures["edges"] == 6
    assert figures["pulse"] == pytest.approx(0.12, abs=1e-4)
    assert figures["pulse_fixed"] == pytest.approx(0.12, abs=1e-4)
    assert figures["overdrive"] == pytest.approx(0.12 - termination.THRESHOLD, abs=1e-4)
    assert figures["excursion"] == pytest.approx(0.0, abs=1e-12)


def test_pattern_pulse_against_the_fixed_bias():
    # the bias rises 50 mV before the first edge: against the operating point each rising edge's
    # pulse looks 50 mV larger and each falling edge's 50 mV smaller
    figures = termination.pattern_figures(*pattern_waves([0.20, 0.18, 0.20, 0.20, 0.20, 0.20], 0.05), SENT)
    assert figures["excursion"] == pytest.approx(0.05, abs=1e-9)
    assert figures["pulse"] == pytest.approx(0.18, abs=1e-4)
    assert figures["pulse_fixed"] == pytest.approx(0.13, abs=1e-4)


@pytest.mark.parametrize("heights, shift, overdrive", [
    # the moving bias's pulse is the smaller: 0.10 against 0.15
    ([0.20, 0.20, 0.10, 0.20, 0.20, 0.20], 0.05, 0.10),
    # the fixed bias's pulse is the smaller: 0.15 against 0.20
    ([0.20] * 6, 0.05, 0.15),
])
def test_overdrive_takes_the_smaller_pulse_in_either_order(heights, shift, overdrive):
    figures = termination.pattern_figures(*pattern_waves(heights, shift), SENT)
    assert min(figures["pulse"], figures["pulse_fixed"]) == pytest.approx(overdrive, abs=1e-4)
    assert figures["overdrive"] == pytest.approx(overdrive - termination.THRESHOLD, abs=1e-4)


def test_pattern_with_another_edge_count_fails():
    waves = pattern_waves([0.20] * 6)
    with pytest.raises(ValueError, match="6 edges found"):
        termination.pattern_figures(*waves, SENT[:-1] + [1])


def _write_pattern(path, waves):
    times, source, pad, bias = waves
    columns = [times, source, times, pad, times, bias, times, pad, times, source]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


def test_pattern_read_from_its_file(tmp_path):
    waves = pattern_waves([0.20, 0.20, 0.20, 0.14, 0.20, 0.20])
    _write_pattern(tmp_path / "waves.txt", waves)
    figures = termination.read_pattern(tmp_path / "waves.txt", SENT)
    assert figures["pulse"] == pytest.approx(0.14, abs=1e-4)


def test_missing_or_garbled_pattern_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        termination.read_pattern(tmp_path / "waves.txt", SENT)
    _write_pattern(tmp_path / "waves.txt", pattern_waves([0.20] * 6))
    lines = (tmp_path / "waves.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "waves.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not a number"):
        termination.read_pattern(tmp_path / "waves.txt", SENT)
    (tmp_path / "waves.txt").write_text("\n".join(line.rsplit(" ", 2)[0] for line in lines[:50]) + "\n")
    with pytest.raises(ValueError, match="columns"):
        termination.read_pattern(tmp_path / "waves.txt", SENT)


# waveform files

def test_missing_waveform_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        channel.read_columns(tmp_path / "waves.txt", 2)


def test_garbled_waveform_file_raises(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 0.1 0 0.2\n1e-12 0.1 garbled 0.2\n")
    with pytest.raises(ValueError):
        channel.read_columns(path, 2)
    path.write_text("")
    with pytest.raises(ValueError):
        channel.read_columns(path, 2)


def test_waveform_file_with_the_wrong_columns_raises(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 0.1 0 0.2\n1e-12 0.1 1e-12 0.2\n")
    with pytest.raises(ValueError):
        channel.read_columns(path, 3)
    path.write_text("0 0.1 0 0.2\n1e-12 0.1 2e-12 0.2\n")
    with pytest.raises(ValueError):
        channel.read_columns(path, 2)


def test_waveform_file_is_read_by_column(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 0.1 0 0.2\n1e-12 0.3 1e-12 0.4\n")
    times, first, second = channel.read_columns(path, 2)
    assert list(times) == [0, 1e-12]
    assert list(first) == [0.1, 0.3]
    assert list(second) == [0.2, 0.4]


# channel model

def test_package_trace_loses_3_db_at_1_ghz(tmp_path):
    assert channel.run_loss(tmp_path) == pytest.approx(3.0, abs=0.1)
