import importlib.util
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
lane_bench = importlib.util.module_from_spec(_spec)
sys.modules["lane_bench"] = lane_bench
_spec.loader.exec_module(lane_bench)

UI = 500e-12
PS = 1e-12
# six zeros, then a transition on every bit: rising on even bits, falling on odd ones
BITS = [0] * 6 + [1, 0] * 40
DELAY = 600 * PS
VICTIM_EDGE = 3.21e-9
FIRST, LAST = 20, 70   # the transitions whose transistor edges lie in the compared span


def edge_time(bit, jitter):
    # from the victim's first edge (bit 6) at the driver input; late on rising, early on falling
    return (bit - 6) * UI + DELAY + (jitter if bit % 2 == 0 else -jitter)


def setup(tmp_path, model_jitter, transistor_jitter, outlier=100 * PS):
    # the model's edges cover the whole pattern; one of them, well before the span, is late by the
    # outlier, which narrows the eye of the whole pattern and must not reach eye_error_pct
    rows = []
    for bit in range(6, len(BITS)):
        moment = 6 * UI + edge_time(bit, model_jitter) + (outlier if bit == 8 else 0)
        rows.append(f"{moment / PS:.4f},{BITS[bit]}")
    (tmp_path / "lane_edges.csv").write_text("time_ps,level\n" + "\n".join(rows) + "\n")
    model = SimpleNamespace(output=tmp_path, values={"tx_edge_offset_ps": [0.0, 0.0, 0.0, 0.0]},
                            figures={"eye_ui": 0.8})
    plan = SimpleNamespace(sent_bits=BITS, victim_start=VICTIM_EDGE - 6 * UI)
    crossings = [(VICTIM_EDGE + edge_time(bit, transistor_jitter), 1 if BITS[bit] else -1)
                 for bit in range(FIRST, LAST + 1)]
    window = (crossings[0][0] - 100 * PS, crossings[-1][0] + 100 * PS)
    result = SimpleNamespace(crossings=crossings, victim_edge=VICTIM_EDGE, window=window,
                             eye_ui=(UI - 2 * transistor_jitter) / UI)
    return model, plan, result


def figure(text, name):
    return float(re.search(rf"^{name} = (\S+)$", text, re.MULTILINE).group(1))


@pytest.mark.parametrize("model_jitter, transistor_jitter, expected", [
    (15 * PS, 20 * PS, (0.94 - 0.92) / 0.92 * 100),
    (20 * PS, 15 * PS, (0.94 - 0.92) / 0.94 * 100),
])
def test_both_eyes_come_from_the_same_edges(tmp_path, model_jitter, transistor_jitter, expected):
    text = lane_bench.model_against_transistors(*setup(tmp_path, model_jitter, transistor_jitter))
    assert figure(text, "eye_error_pct") == pytest.approx(expected, abs=0.01)
    assert f"over the same {LAST - FIRST + 1} edges" in text
    assert figure(text, "edge_error_ps") == pytest.approx(abs(model_jitter - transistor_jitter) / PS, abs=0.01)


def test_transistor_eye_of_another_span_fails(tmp_path):
    model, plan, result = setup(tmp_path, 15 * PS, 20 * PS)
    result.eye_ui = 0.91
    with pytest.raises(ValueError, match="the two spans differ"):
        lane_bench.model_against_transistors(model, plan, result)


def test_missing_or_garbled_model_edges_fail(tmp_path):
    model, plan, result = setup(tmp_path, 15 * PS, 20 * PS)
    (tmp_path / "lane_edges.csv").write_text("time_ps,level\n3000,1\n3500,x\n")
    with pytest.raises(ValueError):
        lane_bench.model_against_transistors(model, plan, result)
    (tmp_path / "lane_edges.csv").unlink()
    with pytest.raises(FileNotFoundError):
        lane_bench.model_against_transistors(model, plan, result)
