import sys

from pulselane import runs


def test_exit_status_and_log(tmp_path):
    code, cpu, wall = runs.timed([sys.executable, "-c", "print('out'); raise SystemExit(3)"], tmp_path / "log",
                                 tmp_path)
    assert code == 3
    lines = (tmp_path / "log").read_text().splitlines()
    assert lines[0].startswith(sys.executable) and lines[1] == "out"
    assert wall >= 0 and cpu >= 0


def test_cpu_time_of_a_grandchild_is_counted(tmp_path):
    # a grandchild that spins for about 0.3 CPU s, waited for by its parent
    spin = "import time\\nend = time.process_time() + 0.3\\nwhile time.process_time() < end: pass"
    parent = f"import subprocess, sys; subprocess.run([sys.executable, '-c', '{spin}'], check=True)"
    code, cpu, _ = runs.timed([sys.executable, "-c", parent], tmp_path / "log", tmp_path)
    assert code == 0
    assert 0.25 < cpu < 5


def test_command_that_cannot_start(tmp_path):
    code, cpu, _ = runs.timed([str(tmp_path / "missing")], tmp_path / "log", tmp_path)
    assert (code, cpu) == (127, 0.0)
    assert "No such file" in (tmp_path / "log").read_text()


def test_environment_is_passed(tmp_path):
    code, _, _ = runs.timed([sys.executable, "-c", "import os; print(os.environ['RUNS_TEST'])"], tmp_path / "log",
                            tmp_path, env={"RUNS_TEST": "seen", "PATH": "/usr/bin"})
    assert code == 0
    assert (tmp_path / "log").read_text().splitlines()[1] == "seen"
