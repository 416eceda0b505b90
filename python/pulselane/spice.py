import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "lane.limits.toml"
BLOCKS = ROOT / "blocks"
CHANNEL = ROOT / "channel" / "package_trace.sp"


def pdk_root():
    path = os.environ.get("PDK_ROOT")
    if not path:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(path)


def models_dir():
    return pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def stdcell_spice():
    return pdk_root() / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def header_text(corner_name, mismatch=False, seed=1):
    corner = corners().get(corner_name)
    if corner is None:
        raise KeyError(f"unknown corner {corner_name}")
    process = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    hbt = corner.get("hbt", "typ")
    suffix = "_mismatch" if mismatch else ""
    models = models_dir()
    lines = [
        f"* {corner_name}",
        f".lib {models}/cornerMOSlv.lib mos_{process}{suffix}",
        f".lib {models}/cornerMOShv.lib mos_{process}{suffix}",
        f".lib {models}/cornerRES.lib res_{res}{suffix}",
        f".lib {models}/cornerCAP.lib cap_{cap}{suffix}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}{suffix}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".option seed={seed}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for name, value in corner.get("params", {}).items():
        lines.append(f".param {name}={value}")
    return "\n".join(lines) + "\n"


def cells_text(names=None):
    """Subcircuits of the named blocks (default every block but the slice)."""
    if names is None:
        names = sorted(p.stem for p in BLOCKS.glob("*.sp") if p.stem != "slice")
    parts = []
    for name in names:
        parts.append((BLOCKS / f"{name}.sp").read_text())
    return "\n".join(parts)


def spiceinit_text():
    osdi = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ngbehavior=hsa"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi '{osdi / name}'")
    return "\n".join(lines) + "\n"


def corner_files(folder, corner_name, cells=None, mismatch=False, seed=1):
    """Header and cells as sign-off would give them; returns their absolute paths."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text(header_text(corner_name, mismatch, seed))
    netlist.write_text(cells_text(cells))
    return header, netlist


# sign-off hands its header and cells over in $SIGNOFF_HEADER and $SIGNOFF_NETLIST; outside
# sign-off corner_files() writes the same two files from the locked corner table
def environment_files():
    """Header and cells from sign-off's environment, or None outside sign-off."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        return Path(header), Path(netlist)
    return None


class SimulationError(RuntimeError):
    pass


@dataclass
class Running:
    process: subprocess.Popen
    log: Path


def start(deck_text, folder, name="run", check=None):
    """Start one batch deck in folder and return at once; finish() waits for it.

    check, if given, is called with the deck's path before ngspice starts.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    if check is not None:
        check(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        process = subprocess.Popen(
            ["ngspice", "-b", deck.name],
            cwd=folder,
            stdout=out,
            stderr=subprocess.STDOUT,
            env=dict(os.environ, HOME=str(folder)),
        )
    return Running(process, log)


def finish(running, timeout=None):
    """Wait for a started deck; returns the log text, raises on any error."""
    try:
        returncode = running.process.wait(timeout=timeout)
    except subprocess.TimeoutExpired:
        running.process.kill()
        running.process.wait()
        raise
    text = running.log.read_text(errors="replace")
    if returncode != 0:
        raise SimulationError(f"ngspice exited {returncode}, see {running.log}")
    problem = log_problem(text)
    if problem:
        raise SimulationError(f"ngspice reported '{problem}', see {running.log}")
    return text


def cpu_seconds_from_stat(text, ticks_per_second):
    """User and system CPU seconds of one process from its /proc/PID/stat line."""
    # the command name is in parentheses and may hold spaces, so the fields count from its end
    end = text.rfind(")")
    fields = text[end + 1:].split() if end >= 0 else []
    if len(fields) < 13:
        raise ValueError(f"not a /proc stat line: {text[:80]!r}")
    user, system = fields[11], fields[12]
    if not (user.isdigit() and system.isdigit()):
        raise ValueError(f"not a /proc stat line: {text[:80]!r}")
    return (int(user) + int(system)) / ticks_per_second


def cpu_seconds(pid):
    """CPU seconds that a running process has used so far."""
    text = Path(f"/proc/{pid}/stat").read_text()
    return cpu_seconds_from_stat(text, os.sysconf("SC_CLK_TCK"))


def finish_reporting(running, report, every=60.0):
    """finish() that calls report(minutes, cpu_seconds) at every interval while the deck runs."""
    minutes = 0
    while True:
        try:
            running.process.wait(timeout=every)
            break
        except subprocess.TimeoutExpired:
            minutes += every / 60
            try:
                used = cpu_seconds(running.process.pid)
            except (OSError, ValueError):
                continue
            report(minutes, used)
    return finish(running)


def run(deck_text, folder, name="run", timeout=None, check=None):
    """Run one batch deck in folder; returns the log text, raises on any error.

    check, if given, is called with the deck's path before ngspice starts.
    """
    return finish(start(deck_text, folder, name, check), timeout)


# ngspice goes on after these warnings, but each means that the circuit simulated is not the
# one written (a second subcircuit definition is dropped, a line or parameter is skipped)
LOG_PROBLEMS = (
    r"^Error", r"\berror\b.*:", r"doAnalyses:", r"simulation\(s\) aborted",
    r"Timestep too small", r"measure .* failed",
    r"redefinition of", r"Illegal continuation line", r"excess parameter name",
    r"rest ignored", r"Cannot read instance name", r"unknown subckt", r"could not find",
)


def log_problem(text):
    """First line of an ngspice log that voids the run, or None."""
    for pattern in LOG_PROBLEMS:
        match = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
        if match:
            start = text.rfind("\n", 0, match.start()) + 1
            end = text.find("\n", match.start())
            return text[start:end if end >= 0 else None].strip()
    return None


def read_wrdata(path):
    """Columns of an ngspice wrdata file as a list of float lists (x, y pairs)."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(path)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number row") from None
        if not all(math.isfinite(field) for field in row):
            raise ValueError(f"{path}:{number}: value that is not finite")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no data")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise ValueError(f"{path}: ragged rows")
    return [list(column) for column in zip(*rows)]
