import numpy as np
import pytest

from pulselane import lane

VDD = 1.2
WORDS = [0x5A, 0xC3, 0x01, 0xFE, 0x77, 0x80]


def _waveforms(change_after=150e-12, first_edge=1e-9):
    period = lane.WORD_PERIOD
    time = np.arange(0, first_edge + period * len(WORDS), 10e-12)
    phase = (time - first_edge) % period
    clock = np.where((time >= first_edge) & (phase < period / 2), VDD, 0.0)
    probes = {name: np.zeros_like(time) for name, _ in lane.PROBES}
    probes["rx_word_clock"] = clock
    for index, word in enumerate(WORDS):
        start = first_edge + index * period + change_after
        span = (time >= start) & (time < start + period)
        for bit in range(lane.WORD_BITS):
            probes[f"rx_word{bit}"][span] = VDD * ((word >> bit) & 1)
    return time, probes


def _write(path, time, probes):
    columns = []
    for name, _ in lane.PROBES:
        columns.extend([time, probes[name]])
    np.savetxt(path, np.column_stack(columns))


def test_words_read_mid_period():
    time, probes = _waveforms()
    words, moments = lane.received_words(time, probes, VDD, 0.0, lane.WORD_PERIOD / 2)
    # the word launched after edge k is read in that same period
    assert words[:len(WORDS) - 1] == WORDS[:len(WORDS) - 1]
    assert moments[0] == pytest.approx(1e-9 + lane.WORD_PERIOD / 2, abs=20e-12)


def test_sampling_too_early_reads_the_previous_word():
    time, probes = _waveforms()
    words, _ = lane.received_words(time, probes, VDD, 0.0, 50e-12)
    assert words[1:len(WORDS)] == WORDS[:len(WORDS) - 1]


def test_start_skips_earlier_edges():
    time, probes = _waveforms()
    words, _ = lane.received_words(time, probes, VDD, 1e-9 + 2.5 * lane.WORD_PERIOD,
                                   lane.WORD_PERIOD / 2)
    assert words[0] == WORDS[3]


def test_no_edge_after_start_fails():
    time, probes = _waveforms()
    with pytest.raises(ValueError):
        lane.received_words(time, probes, VDD, time[-1], lane.WORD_PERIOD / 2)


def test_probe_file_round_trip(tmp_path):
    time, probes = _waveforms()
    path = tmp_path / "lane.dat"
    _write(path, time, probes)
    read_time, read = lane.read_probes(path)
    assert np.allclose(read_time, time)
    assert np.allclose(read["rx_word3"], probes["rx_word3"])


def test_probe_file_with_missing_column_fails(tmp_path):
    time, probes = _waveforms()
    path = tmp_path / "lane.dat"
    columns = []
    for name, _ in lane.PROBES[:-1]:
        columns.extend([time, probes[name]])
    np.savetxt(path, np.column_stack(columns))
    with pytest.raises(ValueError, match="columns"):
        lane.read_probes(path)


def test_missing_probe_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        lane.read_probes(tmp_path / "lane.dat")
