import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def make_dry(goal, pdk_root):
    environment = {key: value for key, value in os.environ.items() if key not in ("PDK_ROOT", "MAKEFLAGS", "MAKELEVEL")}
    if pdk_root is not None:
        environment["PDK_ROOT"] = pdk_root
    return subprocess.run(["make", "-n", goal], cwd=ROOT, env=environment, capture_output=True, text=True)


def test_make_stops_without_pdk_root():
    done = make_dry("lane", None)
    assert done.returncode != 0
    assert "PDK_ROOT is not set" in done.stderr
    assert done.stdout == ""


def test_make_stops_without_kit_under_pdk_root(tmp_path):
    done = make_dry("test", str(tmp_path / "nokit"))
    assert done.returncode != 0
    assert "holds no ihp-sg13g2 kit" in done.stderr
    assert done.stdout == ""


def test_make_goes_on_with_the_kit():
    done = make_dry("channel", os.environ["PDK_ROOT"])
    assert done.returncode == 0, done.stderr
    assert "benches/channel.py" in done.stdout


def test_clean_needs_no_kit():
    done = make_dry("clean", None)
    assert done.returncode == 0, done.stderr


def test_pytest_stops_without_pdk_root(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    done = subprocess.run(["python3", "-m", "pytest", "-q", "-p", "no:cacheprovider", str(ROOT / "tests" / "test_prbs.py")],
                          cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "PDK_ROOT is not set" in done.stdout + done.stderr
