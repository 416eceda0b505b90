import sys

import pytest

from pulselane import stagetime

BURN = [sys.executable, "-c", "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end: pass"]
SLEEP = [sys.executable, "-c", "import time; time.sleep(0.4)"]


def test_cpu_of_a_grandchild_is_counted(tmp_path):
    # the burning process is a child of a shell, as a bench's simulator is of its runner
    command = ["sh", "-c", " ".join(f"'{part}'" for part in BURN)]
    assert stagetime.run("test", command, tmp_path) == 0
    wall, cpu, code = stagetime.read(tmp_path)["test"]
    assert 0.35 < cpu < 0.7
    assert wall >= cpu * 0.9
    assert code == 0


def test_sleeping_costs_wall_time_and_no_cpu(tmp_path):
    stagetime.run("build", SLEEP, tmp_path)
    wall, cpu, _ = stagetime.read(tmp_path)["build"]
    assert 0.35 < wall < 2.0
    assert cpu < 0.2


def test_exit_status_is_kept(tmp_path):
    assert stagetime.run("test", ["sh", "-c", "exit 3"], tmp_path) == 3
    assert stagetime.read(tmp_path)["test"][2] == 3


def test_table_lists_stages_in_order_and_those_not_run(tmp_path):
    (tmp_path / "signoff-rx.txt").write_text("signoff-rx 10.0 40.0 0\n")
    (tmp_path / "build.txt").write_text("build 100.0 50.0 0\n")
    lines = stagetime.table(stagetime.read(tmp_path)).splitlines()
    assert lines[1].split()[:4] == ["build", "100.0", "50.0", "0.50"]
    assert lines[2].split() == ["test", "not", "run"]
    assert lines[4].split()[:4] == ["signoff-rx", "10.0", "40.0", "4.00"]


def test_garbled_record_fails(tmp_path):
    (tmp_path / "test.txt").write_text("test ten 4.0 0\n")
    with pytest.raises(stagetime.StageError):
        stagetime.read(tmp_path)


def test_record_under_another_name_fails(tmp_path):
    (tmp_path / "test.txt").write_text("build 1.0 1.0 0\n")
    with pytest.raises(stagetime.StageError):
        stagetime.read(tmp_path)


def test_missing_command_fails(tmp_path):
    with pytest.raises(stagetime.StageError):
        stagetime.run("test", ["/nonexistent/command"], tmp_path)
    assert stagetime.main(["--out", str(tmp_path), "--name", "test"]) == 2
