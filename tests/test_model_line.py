import pytest

from model_binary import clean_fields, figures, run, write_fields

UI = 500.0
STEP = 5.0
PATTERN = [0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1] * 3


def triangle(samples, start=100.0, peak=200.0, stop=300.0, height=200.0):
    values = []
    for index in range(samples):
        moment = index * STEP
        if start < moment <= peak:
            values.append(height * (moment - start) / (peak - start))
        elif peak < moment < stop:
            values.append(height * (stop - moment) / (stop - peak))
        else:
            values.append(0.0)
    return values


def text(values):
    return " ".join(f"{value:g}" for value in values)


def triangle_line(tmp_path, **changes):
    """A line whose isolated pulse is a 200 mV triangle from 100 to 300 ps, no crosstalk and no bias."""
    samples = int(10 * UI / STEP) + 1
    pulse = triangle(samples)
    fields = dict(clean_fields())
    fields.update({
        "response_step_ps": "5",
        "edge_rise_mv": text(pulse),
        "edge_fall_mv": text(-value for value in pulse),
        "fext_rise_mv": text([0.0] * samples),
        "fext_fall_mv": text([0.0] * samples),
        "bias_step_mv": "0",
        "bias_tau_ps": "100000000",
        "tx_edge_offset_ps": "0 0 0 0",
        "clock_duty_error_ps": "0",
        "rx_set_mv": "60",
        "rx_reset_mv": "60",
        "rx_overdrive_mv": "0 200",
        "rx_delay_rise_ps": "200 100",
        "rx_delay_fall_ps": "220 120",
        "lane_victim_bits": text(PATTERN),
        "lane_left_bits": text([0] * len(PATTERN)),
        "lane_right_bits": text([0] * len(PATTERN)),
    })
    fields.update({name: str(value) for name, value in changes.items()})
    return write_fields(tmp_path / "triangle.par", list(fields.items()))


def lane_edges(tmp_path, parameters, *options):
    out = tmp_path / "edges.csv"
    result = run("lane", "--parameters", parameters, "--out", out, *options)
    rows = [line.split(",") for line in out.read_text().splitlines()[1:]]
    return [(float(moment), int(level)) for moment, level in rows], figures(result.stdout)


def expected_edges(rise, fall, offsets=(0.0, 0.0, 0.0, 0.0)):
    edges, previous = [], 0
    for index, bit in enumerate(PATTERN):
        if bit != previous:
            moment = index * UI + offsets[2 * (index % 2) + (0 if bit else 1)] + (rise if bit else fall)
            edges.append((moment, bit))
        previous = bit
    return edges


def assert_edges(found, expected):
    assert [level for _, level in found] == [level for _, level in expected]
    for (moment, _), (target, _) in zip(found, expected):
        assert moment == pytest.approx(target, abs=1e-3)


def test_crossing_plus_delay_against_overdrive(tmp_path):
    # crossing of 60 mV at 130 ps, overdrive 140 mV: 130 ps rising and 150 ps falling delay
    found, figure = lane_edges(tmp_path, triangle_line(tmp_path))
    assert_edges(found, expected_edges(260.0, 280.0))
    assert figure["eye_ui"] == pytest.approx((UI - 20) / UI, abs=1e-6)


def test_each_edge_class_carries_its_offset(tmp_path):
    # offsets on the 5 ps response grid, so that the sampled peak stays exact
    offsets = (0.0, 5.0, 10.0, -5.0)
    found, _ = lane_edges(tmp_path, triangle_line(tmp_path, tx_edge_offset_ps="0 5 10 -5"))
    assert_edges(found, expected_edges(260.0, 280.0, offsets))
    found, _ = lane_edges(tmp_path, triangle_line(tmp_path, tx_edge_offset_ps="0 -5 10 5"))
    assert_edges(found, expected_edges(260.0, 280.0, (0.0, -5.0, 10.0, 5.0)))


def test_unequal_thresholds(tmp_path):
    # a 100 mV reset threshold crosses at 150 ps with 100 mV overdrive: 170 ps delay
    found, _ = lane_edges(tmp_path, triangle_line(tmp_path, rx_reset_mv=100))
    assert_edges(found, expected_edges(260.0, 320.0))


def test_bias_state_shifts_the_next_edge(tmp_path):
    # a rising edge leaves the bias 10 mV up, so the falling edge crosses -70 mV at 135 ps
    # with 130 mV overdrive (155 ps); the falling edge's own step brings it back to rest
    found, _ = lane_edges(tmp_path, triangle_line(tmp_path, bias_step_mv=10))
    assert_edges(found, expected_edges(260.0, 290.0))


def test_crosstalk_adds_to_the_victim(tmp_path):
    # a neighbour's rising edge 100 ps after the victim's adds a 50 mV triangle that
    # peaks with the victim's own; the peak, so the overdrive, rises by 50 mV
    samples = int(10 * UI / STEP) + 1
    fext = triangle(samples, 0.0, 100.0, 200.0, 50.0)
    parameters = triangle_line(tmp_path, fext_rise_mv=text(fext), fext_fall_mv=text(-v for v in fext),
                               lane_left_bits=text(PATTERN), lane_aggressor_delay_ps=100)
    found, _ = lane_edges(tmp_path, parameters)
    # rising: 60 mV crossed at 100 + 60/250*100 = 124 ps, overdrive 190 mV, delay 105 ps
    # falling: crossed at 124 ps, overdrive 190 mV, delay 125 ps
    assert_edges(found, expected_edges(229.0, 249.0))
