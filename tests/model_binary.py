import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "pulselane_model"
CLEAN = ROOT / "tests" / "cases" / "model_clean.par"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

_built = []


def build():
    """make model once per session; a failed build fails the test."""
    if not _built:
        result = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise AssertionError(f"make model failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
        _built.append(True)
    return MODEL


def run(*arguments, check=True):
    result = subprocess.run([str(build()), *map(str, arguments)], cwd=ROOT, capture_output=True, text=True)
    if check and result.returncode != 0:
        raise AssertionError(f"model exited {result.returncode}:\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}")
    return result


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def clean_fields():
    """The clean test line as an ordered list of (name, value text)."""
    fields = []
    for line in CLEAN.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        name, value = line.split("=", 1)
        fields.append((name.strip(), value.strip()))
    return fields


def write_fields(path, fields):
    path.write_text("".join(f"{name} = {value}\n" for name, value in fields))
    return path
