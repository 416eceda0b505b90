import os
import shutil
import subprocess
from pathlib import Path

import pytest

from pulselane import spice

CASES = Path(__file__).resolve().parent / "cases"


def test_divider_written_by_ngspice(tmp_path):
    shutil.copy(CASES / "divider_wrdata.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "divider_wrdata.sp"], cwd=tmp_path, check=True,
                   capture_output=True, env=dict(os.environ, HOME=str(tmp_path)))
    time, source, time_again, divided = spice.read_wrdata(tmp_path / "divider_wrdata.txt")
    assert len(time) == 71
    assert time == time_again
    assert all(later > earlier for earlier, later in zip(time, time[1:]))
    assert time[-1] == pytest.approx(6e-9)
    for high, low in zip(source, divided):
        assert low == pytest.approx(high / 2, abs=1e-12)

    plateau = [high for moment, high in zip(time, source) if 2.1e-9 < moment < 3.9e-9]
    assert plateau and all(high == pytest.approx(1.0) for high in plateau)
    halfway = time.index(1.3e-9)
    assert source[halfway] == pytest.approx(0.3)


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    " 0.0 1.0\n 1e-9 nan?\n",
    " 0.0 1.0 0.0 2.0\n 1e-9 1.0\n",
    " 0.0 1.0\n 1e-9 nan\n",
    " 0.0 1.0\n 1e-9 inf\n",
    "Error: no such vector v(x)\n",
])
def test_empty_or_garbled_file(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        spice.read_wrdata(path)
