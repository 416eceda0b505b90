import math

import pytest

from pulselane import modelplots


def tub(left_wall, right_wall, step=1.0, span=250):
    offsets = [float(offset) for offset in range(-span, span + 1)]
    rates = []
    for offset in offsets:
        # one decade per ps beyond each wall, 1e-12 exactly at the wall
        beyond = max(left_wall - offset, offset - right_wall, -20)
        rates.append(min(1.0, 10.0 ** (-12 + beyond)))
    return offsets, rates


def test_opening_of_a_known_bathtub():
    offsets, rates = tub(-180.0, 150.0)
    left, right = modelplots.opening(offsets, rates)
    assert left == pytest.approx(-180.0, abs=0.01)
    assert right == pytest.approx(150.0, abs=0.01)


def test_opening_is_not_symmetric_by_assumption():
    left, right = modelplots.opening(*tub(-100.0, 190.0))
    assert (left, right) == (pytest.approx(-100.0, abs=0.01), pytest.approx(190.0, abs=0.01))
    left, right = modelplots.opening(*tub(-190.0, 100.0))
    assert (left, right) == (pytest.approx(-190.0, abs=0.01), pytest.approx(100.0, abs=0.01))


def test_closed_at_the_decision_fails():
    offsets, rates = tub(10.0, 150.0)
    with pytest.raises(modelplots.PlotError):
        modelplots.opening(offsets, rates)


def test_open_to_the_end_fails():
    offsets, rates = tub(-400.0, 150.0)
    with pytest.raises(modelplots.PlotError):
        modelplots.opening(offsets, rates)


BATHTUB = ("offset_ps,envelope_error_rate,envelope_bit,error_rate_bit3,error_rate_bit7\n"
           "1,1e-20,3,1e-20,1e-30\n-1,2e-20,7,1e-25,2e-20\n0,1e-21,3,1e-21,1e-22\n")


def test_readers(tmp_path):
    (tmp_path / "bathtub.csv").write_text(BATHTUB)
    offsets, rates = modelplots.read_bathtub(tmp_path / "bathtub.csv")
    assert offsets == [-1, 0, 1] and rates == [2e-20, 1e-21, 1e-20]
    assert modelplots.read_bit_bathtubs(tmp_path / "bathtub.csv") == {3: [1e-25, 1e-21, 1e-20],
                                                                        7: [2e-20, 1e-22, 1e-30]}
    (tmp_path / "training_trace.csv").write_text("gearbox_clock,word_clock,code,errors\n3,1,0,0\n4,2,1,5\n")
    assert modelplots.read_trace(tmp_path / "training_trace.csv") == ([1, 2], [0, 1], [0, 5])


@pytest.mark.parametrize("text", ["", "offset_ps,rate\n1,2\n", "offset_ps,envelope_error_rate\n1,x\n",
                                  "offset_ps,envelope_error_rate\n1,nan\n",
                                  "offset_ps,error_rate,bit\n1,1e-20,3\n"])
def test_garbled_bathtub_fails(tmp_path, text):
    (tmp_path / "bathtub.csv").write_text(text)
    with pytest.raises(modelplots.PlotError):
        modelplots.read_bathtub(tmp_path / "bathtub.csv")


@pytest.mark.parametrize("text", [
    "offset_ps,envelope_error_rate,envelope_bit\n0,1e-21,3\n",
    "offset_ps,envelope_error_rate,envelope_bit,error_rate_bitx\n0,1e-21,3,1e-21\n",
    "offset_ps,envelope_error_rate,envelope_bit,error_rate_bit3\n0,1e-21,3,x\n",
    # an envelope below its highest bit, in either order of the bits
    "offset_ps,envelope_error_rate,envelope_bit,error_rate_bit3,error_rate_bit7\n0,1e-21,3,1e-21,1e-20\n",
    "offset_ps,envelope_error_rate,envelope_bit,error_rate_bit3,error_rate_bit7\n0,1e-21,7,1e-20,1e-21\n",
])
def test_garbled_bit_bathtubs_fail(tmp_path, text):
    (tmp_path / "bathtub.csv").write_text(text)
    with pytest.raises(modelplots.PlotError):
        modelplots.read_bit_bathtubs(tmp_path / "bathtub.csv")


def test_missing_file_fails(tmp_path):
    with pytest.raises(modelplots.PlotError):
        modelplots.read_trace(tmp_path / "training_trace.csv")
    with pytest.raises(modelplots.PlotError):
        modelplots.read_bit_bathtubs(tmp_path / "bathtub.csv")
