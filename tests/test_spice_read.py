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


def test_cpu_seconds_from_stat_counts_user_and_system():
    # pid (comm) state ppid pgrp session tty tpgid flags minflt cminflt majflt cmajflt utime stime
    line = "4242 (ngspice) R 1 4242 4242 0 -1 4194304 10 0 0 0 250 50 0 0 20 0 1 0 100 0 0"
    assert spice.cpu_seconds_from_stat(line, 100) == 3.0
    swapped = line.replace(" 250 50 ", " 50 250 ")
    assert spice.cpu_seconds_from_stat(swapped, 100) == 3.0
    assert spice.cpu_seconds_from_stat(line.replace(" 250 50 ", " 250 150 "), 100) == 4.0


def test_cpu_seconds_from_stat_reads_past_a_name_with_spaces():
    line = "7 (a b) c)) S 1 7 7 0 -1 0 0 0 0 0 120 30 0 0 20 0 1 0 5 0 0"
    assert spice.cpu_seconds_from_stat(line, 100) == 1.5


@pytest.mark.parametrize("line", ["", "4242 (ngspice) R 1 2 3", "4242 (ngspice) R 1 4242 4242 0 -1 0 0 0 0 0 x 50 0"])
def test_cpu_seconds_from_stat_refuses_garbled_lines(line):
    with pytest.raises(ValueError):
        spice.cpu_seconds_from_stat(line, 100)


def test_cpu_seconds_of_this_process():
    sum(value * value for value in range(200000))
    times = os.times()
    used = spice.cpu_seconds(os.getpid())
    assert abs(used - (times.user + times.system)) < 0.1


def test_cpu_seconds_of_no_process():
    with pytest.raises(OSError):
        spice.cpu_seconds(2 ** 22 + 12345)


def test_finish_reporting_reports_while_the_run_lasts(tmp_path):
    log = tmp_path / "busy.log"
    with open(log, "w") as out:
        process = subprocess.Popen(["python3", "-c", "import time\nend = time.time() + 1.2\nwhile time.time() < end: pass\nprint('done')"],
                                   stdout=out, stderr=subprocess.STDOUT)
    reports = []
    text = spice.finish_reporting(spice.Running(process, log), lambda minutes, used: reports.append((minutes, used)),
                                  every=0.3)
    assert "done" in text
    assert len(reports) >= 2
    assert [minutes for minutes, _ in reports] == pytest.approx([0.005 * (index + 1) for index in range(len(reports))])
    used = [seconds for _, seconds in reports]
    assert used == sorted(used) and used[-1] > 0


def test_finish_reporting_fails_as_finish_does(tmp_path):
    log = tmp_path / "failed.log"
    with open(log, "w") as out:
        process = subprocess.Popen(["python3", "-c", "raise SystemExit(3)"], stdout=out, stderr=subprocess.STDOUT)
    with pytest.raises(spice.SimulationError):
        spice.finish_reporting(spice.Running(process, log), lambda minutes, used: None, every=0.3)
