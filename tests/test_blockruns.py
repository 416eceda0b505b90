import math

import numpy as np
import pytest

from pulselane import blockruns, lane

PS = 1e-12
NS = 1e-9


def write_columns(path, time, *values):
    rows = []
    for index, moment in enumerate(time):
        fields = []
        for value in values:
            fields += [f"{moment:.15e}", f"{value[index]:.15e}"]
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")


def ramp_pulse(time, start, polarity, height=0.4, rise=40 * PS, decay=100 * PS):
    """Linear rise over rise from start, then an exponential decay."""
    shape = np.where(time < start, 0.0, np.where(time < start + rise, (time - start) / rise,
                                                 np.exp(-np.clip(time - start - rise, 0, None) / decay)))
    return polarity * height * shape


# resampling

def test_resample_on_a_ramp():
    time = np.array([0.0, 0.37, 1.0]) * NS
    value = 2e9 * time
    grid = 0.1 * NS + 5 * PS * np.arange(11)
    assert blockruns.resample(time, value, 0.1 * NS, 5 * PS, 11) == pytest.approx(2e9 * grid, abs=1e-12)


def test_resample_outside_the_waveform_raises():
    time = np.linspace(0, 1 * NS, 11)
    with pytest.raises(ValueError):
        blockruns.resample(time, time, 0.95 * NS, 5 * PS, 20)
    with pytest.raises(ValueError):
        blockruns.resample(time, time, -1 * PS, 5 * PS, 3)


def test_resample_refuses_garbled_input():
    time = np.linspace(0, 1 * NS, 11)
    with pytest.raises(ValueError):
        blockruns.resample(time, time, 0.0, 5 * PS, 1)
    with pytest.raises(ValueError):
        blockruns.resample(time, np.full(11, np.nan), 0.0, 5 * PS, 3)
    with pytest.raises(ValueError):
        blockruns.resample(time[::-1], time, 0.0, 5 * PS, 3)


# pulse edges and duty cycle

def test_leading_edge_of_a_pulse_on_a_baseline():
    time = np.arange(0, 1000) * PS
    value = 0.3 + ramp_pulse(time, 100 * PS, 1)
    assert blockruns.leading_edge(time, value, 50 * PS, 500 * PS, 1) == pytest.approx(120 * PS, abs=0.01 * PS)
    falling = 0.3 + ramp_pulse(time, 100 * PS, -1)
    assert blockruns.leading_edge(time, falling, 50 * PS, 500 * PS, -1) == pytest.approx(120 * PS, abs=0.01 * PS)


def test_leading_edge_without_a_pulse_raises():
    time = np.arange(0, 1000) * PS
    value = 0.3 + ramp_pulse(time, 100 * PS, -1)
    with pytest.raises(ValueError):
        blockruns.leading_edge(time, value, 50 * PS, 500 * PS, 1)
    with pytest.raises(ValueError):
        blockruns.leading_edge(time, value, 50 * PS, 2 * NS, -1)


def test_half_period_shift_has_the_sign_of_the_late_edge():
    first = [k * NS + 200 * PS for k in range(4)]
    late = [moment + 500 * PS + 7 * PS for moment in first]
    early = [moment + 500 * PS - 3 * PS for moment in first]
    assert blockruns.half_period_shift(first, late, NS) == pytest.approx(7 * PS)
    assert blockruns.half_period_shift(first, early, NS) == pytest.approx(-3 * PS)
    assert blockruns.half_period_shift(late, first, NS) == pytest.approx(-7 * PS)


def test_half_period_shift_across_the_period_boundary():
    first = [k * NS + 495 * PS for k in range(3)] + [k * NS + 505 * PS for k in range(3, 6)]
    second = [moment + 500 * PS + 4 * PS for moment in first]
    assert blockruns.half_period_shift(first, second, NS) == pytest.approx(4 * PS)


def test_half_period_shift_refuses_missing_edges():
    with pytest.raises(ValueError):
        blockruns.half_period_shift([], [1 * NS], NS)
    with pytest.raises(ValueError):
        blockruns.half_period_shift([0.2 * NS], [math.nan], NS)


def ramp_step(time, wave, moment, before, level):
    """wave from moment - 20 ps on: a 40 ps ramp from before to level, 50 % at moment."""
    return np.where(time >= moment - 20 * PS, before + (level - before) * np.clip(
        (time - moment + 20 * PS) / (40 * PS), 0, 1), wave)


def duty_waves(data_shift, clock_shift, rise_extra=0.0, line_offsets=(0.0, 0.0, 0.0, 0.0), line_clock_shift=None,
               pad_shape=(80 * PS, 40 * PS, 50 * PS)):
    """Pad pulses and mux outputs of the duty deck.

    At the pad odd data edges and falling clock edges are moved; at the mux
    output each data edge by the offset of its class (even rising, even
    falling, odd rising, odd falling) and the clock's falling edges by
    line_clock_shift, the pad's clock_shift unless given. pad_shape is each pad
    pulse's delay after its bit start, rise and decay.
    """
    if line_clock_shift is None:
        line_clock_shift = clock_shift
    time = np.arange(0, int((lane.FIRST_CLOCK_EDGE + 26 * blockruns.UI) / PS)) * PS
    bits = blockruns.DUTY_PATTERN * blockruns.DUTY_REPEATS
    data = np.full(time.size, 0.1)
    line = np.zeros(time.size)
    clock = np.full(time.size, 0.1)
    clock_line = np.zeros(time.size)
    delay, rise, decay = pad_shape
    mux = 111 * PS
    for bit in range(1, len(bits)):
        start = blockruns.boundary_time(bit)
        if bits[bit] != bits[bit - 1]:
            polarity = 1 if bits[bit] else -1
            shift = data_shift if bit % 2 else 0.0
            shift += rise_extra if polarity == 1 else 0.0
            data += ramp_pulse(time, start + delay + shift, polarity, rise=rise, decay=decay)
        clock_polarity = 1 if bit % 2 == 0 else -1
        moment = start + delay + (clock_shift if clock_polarity == -1 else 0.0)
        clock += ramp_pulse(time, moment, clock_polarity, rise=rise, decay=decay)
    for bit in range(len(bits)):
        start = blockruns.boundary_time(bit) + mux
        level = 1.2 * bits[bit]
        before = 1.2 * bits[bit - 1] if bit else 0.0
        if level != before:
            offset = line_offsets[2 * (bit % 2) + (0 if bits[bit] else 1)]
            line = ramp_step(time, line, start + offset, before, level)
        odd = bit % 2
        clock_line = ramp_step(time, clock_line, start + (line_clock_shift if odd else 0.0),
                               1.2 * odd, 1.2 * (1 - odd))
    return time, data, clock, line, clock_line


def test_duty_errors_from_known_edges(tmp_path):
    waves = duty_waves(6 * PS, -4 * PS, rise_extra=9 * PS)
    write_columns(tmp_path / "duty.dat", *waves)
    found = blockruns.analyse_duty(tmp_path / "duty.dat", 1.2)
    # the extra delay of rising edges moves both classes alike and cancels
    assert found["tx_duty"] == pytest.approx(6 * PS, abs=0.05 * PS)
    assert found["tx_duty_rising"] == pytest.approx(6 * PS, abs=0.05 * PS)
    assert found["clock_duty"] == pytest.approx(-4 * PS, abs=0.05 * PS)
    assert found["mux_delay"] == pytest.approx(111 * PS, abs=0.05 * PS)
    assert found["mux_edge"] == pytest.approx(32 * PS, abs=0.05 * PS)
    assert found["tx_edge_offset"] == pytest.approx([0.0] * 4, abs=0.05 * PS)


def test_duty_errors_change_sign_with_the_edges(tmp_path):
    waves = duty_waves(-6 * PS, 4 * PS)
    write_columns(tmp_path / "duty.dat", *waves)
    found = blockruns.analyse_duty(tmp_path / "duty.dat", 1.2)
    assert found["tx_duty"] == pytest.approx(-6 * PS, abs=0.05 * PS)
    assert found["clock_duty"] == pytest.approx(4 * PS, abs=0.05 * PS)


def test_edge_offsets_at_the_mux_output_by_class(tmp_path):
    # the pad's shifts must not leak into the mux-output figures
    offsets = (5 * PS, 17 * PS, 7 * PS, -6 * PS)
    waves = duty_waves(-9 * PS, -4 * PS, line_offsets=offsets, line_clock_shift=6 * PS)
    write_columns(tmp_path / "duty.dat", *waves)
    found = blockruns.analyse_duty(tmp_path / "duty.dat", 1.2)
    assert found["tx_edge_offset"] == pytest.approx([0.0, 12 * PS, 2 * PS, -11 * PS], abs=0.05 * PS)
    assert found["clock_duty"] == pytest.approx(6 * PS, abs=0.05 * PS)
    assert found["clock_pad_duty"] == pytest.approx(-4 * PS, abs=0.05 * PS)
    assert found["tx_duty"] == pytest.approx(-9 * PS, abs=0.05 * PS)

    swapped = (-6 * PS, 7 * PS, 17 * PS, 5 * PS)
    write_columns(tmp_path / "duty.dat", *duty_waves(0.0, 0.0, line_offsets=swapped))
    found = blockruns.analyse_duty(tmp_path / "duty.dat", 1.2)
    assert found["tx_edge_offset"] == pytest.approx([0.0, 13 * PS, 23 * PS, 11 * PS], abs=0.05 * PS)


def test_pad_pulses_peaking_late_in_their_bit(tmp_path):
    # each pulse peaks 450 ps after its bit start, past 0.8 UI, as at slow
    waves = duty_waves(6 * PS, -4 * PS, pad_shape=(330 * PS, 120 * PS, 10 * PS))
    write_columns(tmp_path / "duty.dat", *waves)
    found = blockruns.analyse_duty(tmp_path / "duty.dat", 1.2)
    assert found["tx_duty"] == pytest.approx(6 * PS, abs=0.5 * PS)
    assert found["clock_pad_duty"] == pytest.approx(-4 * PS, abs=0.5 * PS)


def test_duty_with_a_missing_column_raises(tmp_path):
    time, data, clock, line, _ = duty_waves(0.0, 0.0)
    write_columns(tmp_path / "duty.dat", time, data, clock, line)
    with pytest.raises(ValueError):
        blockruns.analyse_duty(tmp_path / "duty.dat", 1.2)


# bias recovery

def bias_wave(step, tau, rest=0.61, edge=12.5 * NS):
    time = np.arange(0, 30000) * PS
    slow = step * np.exp(-(time - edge - blockruns.UI) / tau)
    fast = -0.2 * step * np.exp(-(time - edge - blockruns.UI) / (0.5 * NS))
    bias = np.where(time < edge + 300 * PS, rest, rest + slow + fast)
    return time, bias, edge


@pytest.mark.parametrize("step", [15e-3, -12e-3])
def test_bias_step_and_tau_of_a_known_decay(step):
    time, bias, edge = bias_wave(step, 120 * NS)
    rest, found_step, tau = blockruns.bias_recovery(time, bias, edge, blockruns.UI, edge + 5 * NS, edge + 12 * NS)
    assert rest == pytest.approx(0.61)
    assert found_step == pytest.approx(step, rel=2e-3)
    assert tau == pytest.approx(120 * NS, rel=2e-3)


def test_bias_that_does_not_decay_raises():
    time = np.arange(0, 30000) * PS
    edge = 12.5 * NS
    flat = np.where(time < edge + 300 * PS, 0.61, 0.625)
    with pytest.raises(ValueError):
        blockruns.bias_recovery(time, flat, edge, blockruns.UI, edge + 5 * NS, edge + 12 * NS)
    crossing = np.where(time < edge + 300 * PS, 0.61, 0.61 + 0.015 * np.cos((time - edge) / (4 * NS)))
    with pytest.raises(ValueError):
        blockruns.bias_recovery(time, crossing, edge, blockruns.UI, edge + 5 * NS, edge + 12 * NS)
    with pytest.raises(ValueError):
        blockruns.bias_recovery(time, flat, edge, blockruns.UI, edge + 12 * NS, edge + 5 * NS)


# edge responses

def test_edge_responses_start_at_the_driver_input_crossing(tmp_path):
    time = np.arange(0, int(blockruns.EDGE_STOP / PS)) * PS
    ui = blockruns.UI
    events = {"victim_rise": blockruns.VICTIM_RISE_BIT * ui + 3 * PS,
              "victim_fall": blockruns.VICTIM_FALL_BIT * ui - 2 * PS,
              "left_rise": blockruns.LEFT_RISE_BIT * ui + 1 * PS,
              "left_fall": blockruns.LEFT_FALL_BIT * ui}

    def step(moment, rising):
        ramp = np.clip((time - moment + 20 * PS) / (40 * PS), 0, 1)
        return 1.2 * (ramp if rising else 1 - ramp)

    victim = np.where(time < events["victim_fall"] - 100 * PS, step(events["victim_rise"], True),
                      step(events["victim_fall"], False))
    left = np.where(time < events["left_fall"] - 100 * PS, step(events["left_rise"], True),
                    step(events["left_fall"], False))
    bias_time, bias, _ = bias_wave(15e-3, 120 * NS, edge=events["victim_rise"])
    bias = np.interp(time, bias_time, bias)
    difference = (ramp_pulse(time, events["victim_rise"] + 300 * PS, 1, 0.2)
                  + ramp_pulse(time, events["victim_fall"] + 300 * PS, -1, 0.2)
                  + ramp_pulse(time, events["left_rise"] + 300 * PS, 1, 0.005)
                  + ramp_pulse(time, events["left_fall"] + 300 * PS, -1, 0.005)
                  - 0.2e-3 * (time > events["victim_rise"] + 2 * NS))
    write_columns(tmp_path / "edge.dat", time, victim, left, bias + difference, bias)

    found = blockruns.analyse_edges(tmp_path / "edge.dat", 1.2)
    responses = found["responses"]
    for name, height, sign in (("edge_rise_mv", 200, 1), ("edge_fall_mv", 200, -1),
                               ("fext_rise_mv", 5, 1), ("fext_fall_mv", 5, -1)):
        response = responses[name]
        assert len(response) == blockruns.RESPONSE_SAMPLES
        assert np.max(sign * response) == pytest.approx(height, rel=1e-3)
        assert response[0] == 0.0
        # the ramp tops 340 ps after the crossing
        assert int(np.argmax(sign * response)) * blockruns.STEP_PS == 340
    assert found["bias_step"] == pytest.approx(15e-3, rel=2e-3)
    assert found["bias_tau"] == pytest.approx(120 * NS, rel=2e-3)


def test_edge_file_with_a_missing_probe_raises(tmp_path):
    time = np.arange(0, 100) * PS
    write_columns(tmp_path / "edge.dat", time, time, time, time)
    with pytest.raises(ValueError):
        blockruns.analyse_edges(tmp_path / "edge.dat", 1.2)


# receiver

def test_bracket_narrows_to_the_toggle():
    assert blockruns.bracket([0.25, 0.5, 0.75], [False, True, True], 0.0, 1.0) == (0.25, 0.5)
    assert blockruns.bracket([0.25, 0.5, 0.75], [False, False, False], 0.0, 1.0) == (0.75, 1.0)
    assert blockruns.bracket([0.75, 0.25, 0.5], [True, True, True], 0.0, 1.0) == (0.0, 0.25)


def test_bracket_refuses_a_toggle_below_a_quiet_scale():
    with pytest.raises(blockruns.BlockRunError):
        blockruns.bracket([0.25, 0.5, 0.75], [True, False, True], 0.0, 1.0)
    with pytest.raises(ValueError):
        blockruns.bracket([0.25, 0.5], [True], 0.0, 1.0)


def test_interior_points_and_overdrives():
    assert blockruns.interior_points(0.2, 0.6, 3) == pytest.approx([0.3, 0.4, 0.5])
    points = blockruns.overdrives(10.0, 160.0, 5)
    assert points == pytest.approx([10.0, 20.0, 40.0, 80.0, 160.0])
    with pytest.raises(ValueError):
        blockruns.overdrives(0.0, 100.0, 5)
    with pytest.raises(ValueError):
        blockruns.interior_points(0.6, 0.2, 3)


def receiver_waves(pad_cross, output_cross, polarity, threshold=0.03):
    time = np.arange(0, 3000) * PS
    pad = polarity * threshold * 2 * np.clip((time - pad_cross) / (100 * PS) + 0.5, 0, 1)
    ramp = np.clip((time - output_cross) / (40 * PS) + 0.5, 0, 1)
    output = 1.2 * (ramp if polarity == 1 else 1 - ramp)
    return time, pad, output


@pytest.mark.parametrize("polarity", [1, -1])
def test_receiver_delay_from_threshold_to_output(polarity):
    time, pad, output = receiver_waves(1200 * PS, 1450 * PS, polarity)
    delay = blockruns.receiver_delay(time, pad, output, 0.03, polarity, 1.2, 1.0 * NS)
    assert delay == pytest.approx(250 * PS, abs=0.01 * PS)
    time, pad, output = receiver_waves(1200 * PS, 1150 * PS, polarity)
    assert blockruns.receiver_delay(time, pad, output, 0.03, polarity, 1.2, 1.0 * NS) == pytest.approx(
        -50 * PS, abs=0.01 * PS)


def test_receiver_delay_without_an_output_edge_raises():
    time, pad, _ = receiver_waves(1200 * PS, 1450 * PS, 1)
    with pytest.raises(ValueError):
        blockruns.receiver_delay(time, pad, np.zeros(time.size), 0.03, 1, 1.2, 1.0 * NS)
    with pytest.raises(ValueError):
        blockruns.receiver_delay(time, pad, pad, 0.03, 1, 1.2, 2.5 * NS)


def latch_wave(before, after):
    time = np.array([0.0, blockruns.TEST_START, blockruns.TEST_START + 0.5 * NS, blockruns.RECEIVER_STOP])
    return time, np.array([before, before, after, after])


def test_latch_results_read_the_final_state():
    time, toggled = latch_wave(0.0, 1.2)
    _, quiet = latch_wave(0.0, 0.0)
    _, reset = latch_wave(1.2, 0.0)
    waves = [(None, toggled), (None, quiet), (None, reset)]
    assert blockruns.latch_results(time, waves, [1, 1, -1], 1.2) == [True, False, True]


def test_latch_results_count_a_late_output_as_quiet():
    time, late = latch_wave(0.0, 0.9)
    _, nearly = latch_wave(0.0, 1.0)
    _, late_reset = latch_wave(1.2, 0.3)
    assert blockruns.latch_results(time, [(None, late), (None, nearly), (None, late_reset)], [1, 1, -1],
                                   1.2) == [False, True, False]


def test_latch_results_refuse_an_unprepared_output():
    time, high = latch_wave(1.2, 1.2)
    with pytest.raises(blockruns.BlockRunError):
        blockruns.latch_results(time, [(None, high)], [1], 1.2)


# sampler aperture

def windows(even_setup, even_hold, odd_setup, odd_hold):
    return {("even", "setup"): even_setup, ("even", "hold"): even_hold,
            ("odd", "setup"): odd_setup, ("odd", "hold"): odd_hold}


def test_aperture_keeps_the_latest_setup_and_hold():
    centre, width, setup, hold = blockruns.aperture(windows(-20.0, 38.0, -30.0, 24.0))
    assert (setup, hold) == (-20.0, 38.0)
    assert width == pytest.approx(18.0)
    assert centre == pytest.approx(29.0)
    centre, width, setup, hold = blockruns.aperture(windows(-30.0, 24.0, -20.0, 38.0))
    assert (setup, hold, width, centre) == pytest.approx((-20.0, 38.0, 18.0, 29.0))


def test_aperture_takes_each_bound_from_its_own_case():
    centre, width, setup, hold = blockruns.aperture(windows(10.0, 5.0, 2.0, 30.0))
    assert (setup, hold) == (10.0, 30.0)
    assert centre == pytest.approx(10.0)
    centre, width, setup, hold = blockruns.aperture(windows(2.0, 30.0, 10.0, 5.0))
    assert (setup, hold, width) == pytest.approx((10.0, 30.0, 40.0))


def test_aperture_with_a_missing_bound_raises():
    found = windows(-20.0, 38.0, -30.0, 24.0)
    del found[("odd", "hold")]
    with pytest.raises(ValueError):
        blockruns.aperture(found)
    with pytest.raises(ValueError):
        blockruns.aperture({})
    with pytest.raises(ValueError):
        blockruns.aperture(windows(-20.0, math.nan, -30.0, 24.0))


# delay table

def table_text(rise, fall, skip=None):
    lines = ["code,rise_ps,fall_ps"]
    for code in range(blockruns.CODES):
        if code != skip:
            lines.append(f"{code},{rise(code)},{fall(code)}")
    return "\n".join(lines) + "\n"


LOG = ("clock to clock_b rising edge spacing at code 0 is 503 ps\n"
       "clock to clock_b rising edge spacing at code 63 is 498 ps\n")


def test_delay_table_moves_the_fall_to_clock_b():
    text = table_text(lambda code: 1000 + 12 * code, lambda code: 1001 + 12 * code)
    rise, fall, lag = blockruns.read_delay_table(text, LOG)
    assert rise[0] == 1000 and rise[63] == 1000 + 12 * 63
    # clock_b rises at rise + spacing - 500 after the input's fall
    assert lag == pytest.approx([2.0, -3.0])
    assert fall[0] == pytest.approx(1003.0)
    assert fall[63] == pytest.approx(1001 + 12 * 63 - 3.0)
    assert fall[21] == pytest.approx(1001 + 12 * 21 + 2.0 - 5.0 * 21 / 63)


def test_delay_table_with_a_missing_code_or_garbled_row_raises():
    with pytest.raises(ValueError):
        blockruns.read_delay_table(table_text(lambda code: 1000, lambda code: 1000, skip=17), LOG)
    with pytest.raises(ValueError):
        blockruns.read_delay_table(table_text(lambda code: 1000, lambda code: "nan"), LOG)
    with pytest.raises(ValueError):
        blockruns.read_delay_table(table_text(lambda code: 1000, lambda code: "x"), LOG)
    with pytest.raises(ValueError):
        blockruns.read_delay_table(table_text(lambda code: 1000, lambda code: 1000), "no spacing here\n")


def test_delay_table_spacing_lines_missing_repeated_or_garbled_raise():
    table = table_text(lambda code: 1000, lambda code: 1000)
    code0, code63 = LOG.splitlines()
    for log in (code0, code63, LOG + code0, code0 + "\n" + code63.replace("498", "4x8"),
                code0.replace("503", "nan") + "\n" + code63):
        with pytest.raises(ValueError):
            blockruns.read_delay_table(table, log)


def test_delay_table_lag_reads_each_code_in_either_order():
    table = table_text(lambda code: 1000 + 12 * code, lambda code: 1001 + 12 * code)
    code0, code63 = LOG.splitlines()
    _, _, lag = blockruns.read_delay_table(table, code63 + "\n" + code0)
    assert lag == pytest.approx([2.0, -3.0])


def test_delay_parts_cover_every_code_once():
    assert blockruns.delay_parts(4) == [(0, 15), (16, 31), (32, 47), (48, 63)]
    assert blockruns.delay_parts(1) == [(0, 63)]
    for count in (3, 5, 7, 64):
        parts = blockruns.delay_parts(count)
        assert len(parts) == count
        assert [code for first, last in parts for code in range(first, last + 1)] == list(range(64))
    for count in (0, 65):
        with pytest.raises(ValueError):
            blockruns.delay_parts(count)


def test_joined_parts_keep_one_header_and_the_parts_in_order():
    full = table_text(lambda code: 1000 + code, lambda code: 2000 + code).splitlines()
    header, rows = full[0], full[1:]
    parts = [("\n".join([header] + rows[:16]) + "\n", "log one"),
             ("\n".join([header] + rows[16:]) + "\n", "log two")]
    table, log = blockruns.join_delay_parts(parts)
    assert table.splitlines() == full
    assert log == "log one\nlog two"
    with pytest.raises(ValueError):
        blockruns.join_delay_parts([parts[0], ("\n".join(rows[16:]) + "\n", "log two")])
    with pytest.raises(ValueError):
        blockruns.join_delay_parts([parts[0], ("", "log two")])


# parameter file

def full_values():
    samples = blockruns.RESPONSE_SAMPLES
    return {
        "ui_ps": 500,
        "response_step_ps": blockruns.STEP_PS,
        "edge_rise_mv": np.linspace(0, 1, samples),
        "edge_fall_mv": -np.linspace(0, 1, samples),
        "fext_rise_mv": np.zeros(samples),
        "fext_fall_mv": np.zeros(samples),
        "bias_step_mv": 15.4,
        "bias_tau_ps": 119000.0,
        "tx_edge_offset_ps": [0.0, 14.5, 1.9, 3.1],
        "clock_duty_error_ps": -3.5,
        "rx_set_mv": 29.3,
        "rx_reset_mv": 28.6,
        "rx_overdrive_mv": [10, 20, 40, 80, 160, 190],
        "rx_delay_rise_ps": [310, 270, 245, 227, 214, 206],
        "rx_delay_fall_ps": [314, 273, 240, 217, 201, 190],
        "delay_rise_ps": [1000 + 12 * code for code in range(64)],
        "delay_fall_ps": [1003 + 12 * code for code in range(64)],
        "aperture_centre_ps": 24.0,
        "aperture_width_ps": 12.0,
        "lane_aggressor_delay_ps": -51.1,
        "lane_victim_bits": [1, 0, 1, 1],
        "lane_left_bits": [0, 0, 1, 1, 0],
        "lane_right_bits": [1, 1, 0, 0, 1],
    }


def test_parameter_file_holds_every_field_once_with_its_length(tmp_path):
    path = tmp_path / "parameters.txt"
    blockruns.write_parameters(path, full_values(), ["block runs at typical"])
    text = path.read_text()
    names = [line.split("=")[0].strip() for line in text.splitlines() if line and not line.startswith("#")]
    assert names == list(blockruns.FIELDS)
    found = blockruns.read_parameter_text(text)
    lengths = {name: len(values) for name, values in found.items()}
    samples = blockruns.RESPONSE_SAMPLES
    expected = {name: 1 for name in blockruns.FIELDS}
    expected["tx_edge_offset_ps"] = 4
    expected.update({name: samples for name in blockruns.RESPONSES})
    expected.update({name: 6 for name in blockruns.RECEIVER_CURVES})
    expected.update({"delay_rise_ps": 64, "delay_fall_ps": 64, "lane_victim_bits": 4, "lane_left_bits": 5,
                     "lane_right_bits": 5})
    assert lengths == expected
    assert found["delay_fall_ps"][63] == 1003 + 12 * 63
    assert found["tx_edge_offset_ps"] == [0.0, 14.5, 1.9, 3.1]
    assert found["edge_rise_mv"][samples - 1] == 1.0
    # plain decimals, no exponents
    for line in text.splitlines():
        if not line.startswith("#"):
            assert "e" not in line.split("=", 1)[1]


@pytest.mark.parametrize("change", [
    lambda values: values.pop("bias_tau_ps"),
    lambda values: values.update(extra_mv=1.0),
    lambda values: values.update(delay_rise_ps=list(range(63))),
    lambda values: values.update(rx_delay_fall_ps=[1, 2, 3]),
    lambda values: values.update(fext_fall_mv=np.zeros(blockruns.RESPONSE_SAMPLES - 1)),
    lambda values: values.update(edge_rise_mv=np.zeros(100), edge_fall_mv=np.zeros(100),
                                 fext_rise_mv=np.zeros(100), fext_fall_mv=np.zeros(100)),
    lambda values: values.update(rx_set_mv=math.nan),
    lambda values: values.update(lane_left_bits=[0, 2, 1]),
    lambda values: values.update(lane_right_bits=[]),
    lambda values: values.update(response_step_ps=20),
])
def test_parameter_file_refuses_a_wrong_field(change, tmp_path):
    values = full_values()
    change(values)
    with pytest.raises(ValueError):
        blockruns.write_parameters(tmp_path / "parameters.txt", values)
    assert not (tmp_path / "parameters.txt").exists()


def test_parameter_reader_refuses_garbled_lines():
    with pytest.raises(ValueError):
        blockruns.read_parameter_text("ui_ps = 500\nui_ps = 500\n")
    with pytest.raises(ValueError):
        blockruns.read_parameter_text("ui_ps 500\n")
    with pytest.raises(ValueError):
        blockruns.read_parameter_text("ui_ps = five\n")
    assert blockruns.read_parameter_text("# comment\nui_ps = 500 # ui\n") == {"ui_ps": [500.0]}


def test_half_height_width_of_a_triangle():
    time = np.arange(0, 1000) * PS
    triangle = 0.2 * np.clip(1 - np.abs(time - 400 * PS) / (120 * PS), 0, None)
    assert blockruns.half_height_width(time, triangle) == pytest.approx(120 * PS, abs=0.01 * PS)
    with pytest.raises(ValueError):
        blockruns.half_height_width(time, -triangle)


def test_pad_source_scales_the_response_after_the_opposite_pulse():
    samples = blockruns.RESPONSE_SAMPLES
    grid = np.arange(samples) * blockruns.STEP_PS
    response = 200 * np.exp(-0.5 * ((grid - 370) / 100) ** 2)
    text = blockruns.pad_source(response, -response, 0.25)
    numbers = [float(item) for item in text[len("PWL("):-1].split()]
    times, values = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.all(np.diff(times) > 0)
    test = blockruns.TEST_START + 340 * PS
    assert np.interp(test, times, values) == pytest.approx(0.25 * response[68] / 1e3, rel=1e-6)
    assert np.interp(blockruns.PREPULSE_START + 375 * PS, times, values) == pytest.approx(-response[75] / 1e3)
    assert np.interp(blockruns.PREPULSE_START + 775 * PS, times, values) == 0.0
    assert values[-1] == 0.0


class Corner:
    name = "standin"
    vdd = 1.2
    vdd_tx = 1.2


def standin_latch(thresholds_mv, delay=200 * PS):
    """A receiver run that toggles when the pulse peak reaches its polarity's threshold."""
    runs = []

    def run(corner, header, netlist, folder, name, copies, costs):
        runs.append(len(copies))
        time = np.arange(0, int(blockruns.RECEIVER_STOP / PS) + 1) * PS
        waves = []
        for polarity, scale, response, _ in copies:
            grid = blockruns.TEST_START + np.arange(len(response)) * blockruns.STEP_PS * PS
            pad = np.interp(time, grid, np.asarray(response) * scale / 1e3, left=0.0, right=0.0)
            start = 0.0 if polarity == 1 else 1.2
            output = np.full(time.size, start)
            peak = np.max(polarity * pad) * 1e3
            if peak > thresholds_mv[polarity]:
                level = thresholds_mv[polarity] / 1e3
                crossing = blockruns.first_crossing(time, polarity * pad, level, "rise", blockruns.TEST_START)
                ramp = np.clip((time - crossing - delay) / (40 * PS) + 0.5, 0, 1)
                output = 1.2 * ramp if polarity == 1 else 1.2 * (1 - ramp)
            waves.append((pad, output))
        return time, waves

    run.runs = runs
    return run


def pulse_responses():
    grid = np.arange(blockruns.RESPONSE_SAMPLES) * blockruns.STEP_PS
    rise = 220 * np.exp(-0.5 * ((grid - 370) / 100) ** 2)
    return {"edge_rise_mv": rise, "edge_fall_mv": -0.98 * rise}


@pytest.mark.parametrize("set_mv, reset_mv", [(31.0, 27.5), (27.5, 31.0)])
def test_receiver_search_finds_each_threshold(monkeypatch, set_mv, reset_mv):
    run = standin_latch({1: set_mv, -1: reset_mv})
    monkeypatch.setattr(blockruns, "_receiver_run", run)
    found = blockruns.receiver_search(Corner(), "header", "cells", pulse_responses(), "folder", {})
    assert set_mv <= found["set_mv"] <= set_mv + blockruns.THRESHOLD_RESOLUTION_MV
    assert reset_mv <= found["reset_mv"] <= reset_mv + blockruns.THRESHOLD_RESOLUTION_MV
    assert found["overdrive_mv"][0] == pytest.approx(10.0)
    assert found["overdrive_mv"][-1] == pytest.approx(min(220 - found["set_mv"], 0.98 * 220 - found["reset_mv"]),
                                                      rel=1e-3)
    # the reported threshold lies up to the resolution above the true one, so its crossing is a little late
    assert found["delay_rise_ps"] == pytest.approx([200.0] * blockruns.OVERDRIVE_COUNT, abs=1.0)
    assert found["delay_fall_ps"] == pytest.approx([200.0] * blockruns.OVERDRIVE_COUNT, abs=1.0)
    assert len(run.runs) <= blockruns.THRESHOLD_ROUNDS + 1


def test_receiver_search_fails_when_the_full_pulse_does_not_toggle(monkeypatch):
    monkeypatch.setattr(blockruns, "_receiver_run", standin_latch({1: 30.0, -1: 250.0}))
    with pytest.raises(blockruns.BlockRunError):
        blockruns.receiver_search(Corner(), "header", "cells", pulse_responses(), "folder", {})


def test_edge_deck_feeds_only_the_victim_driver_from_a_mux(tmp_path):
    text = blockruns.edge_deck("typical", tmp_path / "header.spice", tmp_path / "cells.spice")
    assert "xvictim_mux vdd_tx vss_tx victim_select victim_input vdd_tx vss_tx mux_2to1" in text
    assert "xvictim_driver victim_input victim_tx" in text
    assert ".ic v(xvictim_mux.odd_held)={ground_shift}" in text
    assert "xleft_driver left_input left_tx" in text and "xleft_mux" not in text
