import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import tx_timing  # noqa: E402
from pulselane import lane  # noqa: E402

VDD = 1.0
STEP = 1e-12
STOP = 40e-9
EDGE = 50e-12
TIME = np.arange(0, STOP, STEP)

# clock periods and first rises of the three stages, ns
PERIODS = {"quarter": (4.0, 1.0), "half": (2.0, 1.5), "mux": (1.0, 1.25)}

# hold of each group in ps; each data node toggles this long after the edge that releases it
HOLDS = {"serializer_word_capture": 310, "serializer_slave_capture": 220, "serializer_pair_select": 130,
         "serializer_half_capture": 170, "serializer_half_select": 60, "mux_even_select": 90,
         "mux_odd_capture": 140, "mux_odd_select": 40}


def ramps(moments, start_high=False):
    """Trapezoid that toggles with its 50 % crossing at each moment."""
    value = np.full(TIME.size, VDD if start_high else 0.0)
    level = value[0]
    for moment in sorted(moments):
        target = VDD - level
        ramp = np.clip((TIME - (moment - EDGE / 2)) / EDGE, 0, 1)
        mask = TIME >= moment - EDGE / 2
        value[mask] = level + (target - level) * ramp[mask]
        level = target
    return value


def clock_moments(name):
    period, first = (value * 1e-9 for value in PERIODS[name])
    rises = list(np.arange(first, STOP - 1e-9, period))
    return rises, [moment + period / 2 for moment in rises]


def releases(clock, kind):
    rises, falls = clock_moments(clock)
    return {"capture_rise": rises, "capture_fall": falls, "select_high": falls, "select_low": rises}[kind]


def synthetic_waves(holds=HOLDS, odd_one=None):
    """Waves of every probe; odd_one (index into CHECKS, hold in ps) gives one check its own hold."""
    waves = {}
    for name, (true, complement) in tx_timing.CLOCKS.items():
        rises, falls = clock_moments(name)
        waves[true] = ramps(rises + falls)
        waves[complement] = VDD - waves[true]
    for index, (group, probe, clock, kind) in enumerate(tx_timing.CHECKS):
        hold = holds[group] if odd_one is None or odd_one[0] != index else odd_one[1]
        waves[probe] = ramps([moment + hold * 1e-12 for moment in releases(clock, kind)])
    for probe in tx_timing.REFERENCE_PROBES:
        waves[probe] = np.zeros(TIME.size)
    return waves


def expected_setup(group):
    clock, kind = next((clock, kind) for name, _, clock, kind in tx_timing.CHECKS if name == group)
    period = PERIODS[clock][0] * 1e3
    return (period if kind.startswith("capture") else period / 2) - HOLDS[group]


def figures_ps(waves):
    figures = tx_timing.stage_slacks(TIME, waves, VDD, 8e-9, STOP - 2e-9)
    return {name: value * 1e12 for name, value in figures.items()}


def test_known_setup_and_hold_of_every_group():
    ps = figures_ps(synthetic_waves())
    for group, hold in HOLDS.items():
        assert ps[f"{group}_hold"] == pytest.approx(hold, abs=0.5), group
        assert ps[f"{group}_setup"] == pytest.approx(expected_setup(group), abs=0.5), group
    assert ps["serializer_worst_slack"] == pytest.approx(60, abs=0.5)
    assert ps["mux_worst_slack"] == pytest.approx(40, abs=0.5)


@pytest.mark.parametrize("position", [0, -1])
def test_group_takes_its_worst_check_in_either_order(position):
    word_checks = [index for index, check in enumerate(tx_timing.CHECKS) if check[0] == "serializer_word_capture"]
    ps = figures_ps(synthetic_waves(odd_one=(word_checks[position], 250)))
    assert ps["serializer_word_capture_hold"] == pytest.approx(250, abs=0.5)
    assert ps["serializer_word_capture_setup"] == pytest.approx(4000 - 310, abs=0.5)


@pytest.mark.parametrize("holds, worst", [((90, 150), 90), ((150, 90), 90)])
def test_window_slack_takes_the_worst_window_in_either_order(holds, worst):
    falls = [2e-9, 6e-9]
    changes = [falls[0] + holds[0] * 1e-12, falls[1] + holds[1] * 1e-12]
    setup, hold = tx_timing.window_slack(changes, [(moment, moment) for moment in falls], 0.0, 10e-9)
    assert hold * 1e12 == pytest.approx(worst)
    assert setup * 1e12 == pytest.approx(4000 - holds[0])


def test_change_inside_a_select_window_is_charged_to_the_nearer_edge():
    spans = tx_timing.windows([1e-9, 5e-9], [3e-9, 7e-9], "select_high")
    assert spans == [(1e-9, 3e-9), (5e-9, 7e-9)]
    # late arrival 50 ps after the select opens, then early departure 70 ps before it closes
    setup, hold = tx_timing.window_slack([1.05e-9, 6.93e-9], spans, 0.0, 10e-9)
    assert setup * 1e12 == pytest.approx(-50)
    assert hold * 1e12 == pytest.approx(-70)


def test_select_low_opens_on_the_fall():
    assert tx_timing.windows([1e-9, 5e-9], [3e-9, 7e-9], "select_low") == [(3e-9, 5e-9)]
    with pytest.raises(ValueError, match="kind"):
        tx_timing.windows([1e-9], [3e-9], "select_middle")


def test_stuck_data_or_clock_fails():
    waves = synthetic_waves()
    waves["v(xserializer.pair2_held,vss_tx)"] = np.zeros(TIME.size)
    with pytest.raises(ValueError, match="pair2_held"):
        figures_ps(waves)
    waves = synthetic_waves()
    waves[tx_timing.CLOCKS["half"][0]] = np.zeros(TIME.size)
    waves[tx_timing.CLOCKS["half"][1]] = np.full(TIME.size, VDD)
    with pytest.raises(ValueError, match="clock half"):
        figures_ps(waves)


def test_missing_probe_fails():
    waves = synthetic_waves()
    del waves["v(xdata_mux.odd_b,vss_tx)"]
    with pytest.raises(KeyError):
        figures_ps(waves)


def test_garbled_wave_file_fails(tmp_path):
    path = tmp_path / "tx_timing.dat"
    np.savetxt(path, np.column_stack([TIME[:10], TIME[:10], TIME[:10]]))
    with pytest.raises(ValueError, match="3 columns, expected 4"):
        tx_timing.read_waves(path, ["v(a)", "v(b)"])
    path.write_text("1e-12 0.5 1e-12 nan\n")
    with pytest.raises(ValueError):
        tx_timing.read_waves(path, ["v(a)", "v(b)"])


def divider_waves(first_high):
    """Clock at 1 GHz, clock_500m 230 ps after its falls and the word clock 260 ps after its rises."""
    rises = list(np.arange(0.5e-9, STOP - 0.5e-9, 1e-9))
    falls = [moment + 0.5e-9 for moment in rises]
    word_rises = [rises[3] + 0.26e-9 + 4e-9 * k for k in range(9)]
    word_falls = [word_rises[0] + first_high] + [moment + 2e-9 for moment in word_rises[1:]]
    half = [moment + 0.23e-9 for moment in falls[3:]]
    return {"v(clock_tx,vss_tx)": ramps(rises + falls), tx_timing.CLOCKS["half"][0]: ramps(half),
            tx_timing.CLOCKS["quarter"][0]: ramps(word_rises + word_falls)}


@pytest.mark.parametrize("first_high", [2e-9, 1.1e-9])
def test_divider_edges_and_the_first_high_phase(first_high):
    figures = tx_timing.divider_figures(TIME, divider_waves(first_high), VDD, 10e-9)
    assert figures["word_clock_first_high"] * 1e12 == pytest.approx(first_high * 1e12, abs=0.5)
    assert figures["clock_500m_delay"] * 1e12 == pytest.approx(230, abs=0.5)
    assert figures["word_clock_delay"] * 1e12 == pytest.approx(260, abs=0.5)
    # linear 50 ps ramps, 10 to 90 %
    assert figures["clock_500m_transition"] * 1e12 == pytest.approx(40, abs=1)


def test_bits_at_the_mux_output():
    first_word_edge = 3.7e-9
    origin = lane.launch_edge(first_word_edge) + 0.3e-9
    bits = [1, 0, 1, 1, 0, 0, 0, 1] * 8
    sent = [origin + index * lane.UI for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    clock_edges = [lane.FIRST_CLOCK_EDGE + 0.3e-9 + index * lane.UI for index in range(int(STOP / lane.UI) - 2)]
    waves = {"v(clock_line,vss_tx)": ramps(clock_edges), "v(data_line,vss_tx)": ramps(sent, start_high=True)}
    errors, count = tx_timing.sent_bit_errors(TIME, waves, VDD, bits, first_word_edge, 8e-9, STOP - 2e-9)
    # bits 3 to 62 have their middles from 8 to 38 ns
    assert (errors, count) == (0, 60)
    flipped = list(bits)
    flipped[30] ^= 1
    assert tx_timing.sent_bit_errors(TIME, waves, VDD, flipped, first_word_edge, 8e-9, STOP - 2e-9)[0] == 1
    late = {**waves, "v(data_line,vss_tx)": ramps([moment + lane.UI for moment in sent], start_high=True)}
    assert tx_timing.sent_bit_errors(TIME, late, VDD, bits, first_word_edge, 8e-9, STOP - 2e-9)[0] > 10


def test_slice_loads_of_the_three_clock_nets(tmp_path, monkeypatch):
    nets = {line.split()[1] for line in tx_timing.slice_loads().splitlines()}
    assert nets == {"clock_tx", "clock_500m", "tx_word_clock"}
    (tmp_path / "slice.sp").write_text("xa clock_tx vss_tx cparasitic c=600f ; load\n"
                                       "xb clock_500m vss_tx cparasitic c=720f ; load\n")
    monkeypatch.setattr(tx_timing.spice, "BLOCKS", tmp_path)
    with pytest.raises(ValueError, match="not all found"):
        tx_timing.slice_loads()
