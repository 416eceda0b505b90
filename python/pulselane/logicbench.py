import re
import signal
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "logic"
RANDOM_SYNCHRONISER = BENCHES / "synchroniser_random.sv"

CASE_LINE = re.compile(r"^case (\S+) (passed|failed)\b")
FIGURE_LINE = re.compile(r"^(\w+) = (-?\d+)$")


class BenchError(RuntimeError):
    """A bench that could not be built or run, or whose output is not understood."""


@dataclass
class Bench:
    name: str
    top: str
    sources: list
    plusargs: list = field(default_factory=list)
    random_synchroniser: bool = False


def rtl_sources(rtl, random_synchroniser=False):
    files = sorted(Path(rtl).glob("*.sv"))
    if not files:
        raise BenchError(f"no SystemVerilog sources in {rtl}")
    if random_synchroniser:
        files = [f for f in files if f.name != "synchroniser.sv"] + [RANDOM_SYNCHRONISER]
    return files


# the spread bench runs in four parts, its longest, and they start first
BENCH_LIST = [
    Bench("spread_low", "spread_test", ["spread_test.sv"], ["+first=0", "+last=10"]),
    Bench("spread_middle", "spread_test", ["spread_test.sv"], ["+first=11", "+last=21"]),
    Bench("spread_high", "spread_test", ["spread_test.sv"], ["+first=22", "+last=31"]),
    Bench("spread_edges", "spread_test", ["spread_test.sv"], ["+edges"]),
    Bench("reset_test", "reset_test", ["reset_test.sv"]),
    Bench("tx_pattern", "tx_pattern_test", ["tx_pattern_test.sv"]),
    Bench("code_choice", "code_choice_test", ["code_choice_test.sv"]),
    Bench("lane_repair", "lane_repair_test", ["lane_repair_test.sv"]),
    Bench("bit_slip", "bit_slip_test", ["bit_slip_test.sv"]),
    Bench("sequencer", "sequencer_test", ["sequencer_test.sv"]),
    Bench("code_crossing", "code_crossing_test", ["code_crossing_test.sv"], ["+seed=7"], True),
    Bench("watchdog", "watchdog_test", ["watchdog_test.sv"]),
    Bench("link", "link_test", ["link_test.sv"], ["+seed=3"]),
    Bench("marker", "marker_test", ["marker_test.sv"]),
    Bench("one_side", "one_side_test", ["one_side_test.sv"]),
    Bench("check", "check_test", ["check_test.sv"]),
    Bench("repair", "repair_test", ["repair_test.sv"]),
]


# each tool gets a budget of CPU seconds, which does not shrink when the machine is busy; the wall
# clock only catches a tool that hangs without using the processor
CPU_SECONDS = 1200
WALL_PER_CPU = 5


class CpuLimit(subprocess.TimeoutExpired):
    def __str__(self):
        return f"Command '{self.cmd}' stopped at its limit of {self.timeout} CPU seconds"


def run_limited(command, cpu_seconds=CPU_SECONDS, **options):
    """subprocess.run under a CPU time limit for the command and for each process it starts."""
    # prlimit sets the limit in the child itself, since a preexec_fn is unsafe beside the bench's threads
    limited = ["prlimit", f"--cpu={cpu_seconds}:{cpu_seconds + 5}", "--"] + [str(part) for part in command]
    ran = subprocess.run(limited, capture_output=True, text=True, timeout=WALL_PER_CPU * cpu_seconds, **options)
    if ran.returncode in (-signal.SIGXCPU, -signal.SIGKILL, 128 + signal.SIGXCPU, 128 + signal.SIGKILL):
        raise CpuLimit(command, cpu_seconds)
    return ran


def run_bench(bench, folder, rtl=RTL, timeout=CPU_SECONDS):
    """Builds and runs one bench; returns its output text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{bench.name}.vvp"
    sources = [BENCHES / s for s in bench.sources] + rtl_sources(rtl, bench.random_synchroniser)
    build = ["iverilog", "-g2012", "-I", str(rtl), "-I", str(BENCHES), "-s", bench.top,
             "-o", str(image)] + [str(s) for s in sources]
    try:
        built = run_limited(build, timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{bench.name}: iverilog did not run: {error}") from error
    (folder / f"{bench.name}.build.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise BenchError(f"{bench.name}: iverilog failed: {built.stderr.strip()[:500]}")
    try:
        ran = run_limited(["vvp", "-n", str(image)] + bench.plusargs, timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{bench.name}: vvp did not finish: {error}") from error
    text = ran.stdout + ran.stderr
    (folder / f"{bench.name}.out").write_text(text)
    if ran.returncode != 0:
        raise BenchError(f"{bench.name}: vvp exited with {ran.returncode}")
    if "$finish called" not in text:
        raise BenchError(f"{bench.name}: the bench did not reach its end")
    return text


def run_firmware_bench(folder, rtl=RTL, timeout=CPU_SECONDS):
    """Builds the training-code bench with Verilator and runs it; returns its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    objects = folder / "firmware_obj"
    firmware = ROOT / "firmware"
    # the training code must build as strict C99 on its own; the bench links it as C++
    strict = ["gcc", "-std=c99", "-pedantic", "-Wall", "-Wextra", "-Werror", "-c",
              str(firmware / "pulselane.c"), "-o", str(folder / "pulselane_c99.o")]
    try:
        checked = run_limited(strict, timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"firmware: gcc did not run: {error}") from error
    if checked.returncode != 0:
        raise BenchError(f"firmware: not clean C99: {checked.stderr.strip()[:500]}")
    build = ["verilator", "--cc", "--exe", "--build", "-O1", "-j", "1", "-Wall",
             "-I" + str(rtl), "-I" + str(BENCHES), "--top-module", "firmware_link",
             "-CFLAGS", f"-std=c++17 -O1 -I{firmware}", "--Mdir", str(objects),
             str(BENCHES / "firmware_link.sv")] + [str(s) for s in rtl_sources(rtl)] + [
             str(BENCHES / "firmware_test.cpp"), str(firmware / "pulselane.c"), "-o", "firmware_test"]
    try:
        built = run_limited(build, timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"firmware: verilator did not run: {error}") from error
    (folder / "firmware.build.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise BenchError(f"firmware: verilator build failed: {built.stderr.strip()[-500:]}")
    try:
        ran = run_limited([str(objects / "firmware_test")], timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"firmware: the bench did not finish: {error}") from error
    text = ran.stdout + ran.stderr
    (folder / "firmware.out").write_text(text)
    if ran.returncode != 0:
        raise BenchError(f"firmware: the bench exited with {ran.returncode}")
    return text


def count_cases(text, source):
    """Returns (passed, failed, failed names) from `case NAME passed|failed` lines.

    A bench that prints its own failures and cases must agree with its case lines.
    """
    passed = 0
    failed = []
    figures = {}
    for line in text.splitlines():
        match = CASE_LINE.match(line.strip())
        if match:
            if match.group(2) == "passed":
                passed += 1
            else:
                failed.append(match.group(1))
            continue
        match = FIGURE_LINE.match(line.strip())
        if match:
            if match.group(1) in figures:
                raise BenchError(f"{source}: {match.group(1)} printed twice")
            figures[match.group(1)] = int(match.group(2))
    if passed + len(failed) == 0:
        raise BenchError(f"{source}: no case lines")
    if "cases" in figures and figures["cases"] != passed + len(failed):
        raise BenchError(f"{source}: cases = {figures['cases']} but {passed + len(failed)} case lines")
    if "failures" in figures and figures["failures"] != len(failed):
        raise BenchError(f"{source}: failures = {figures['failures']} but {len(failed)} failed lines")
    return passed, failed, figures


def reset_unknowns(text):
    values = [int(m.group(1)) for m in re.finditer(r"^reset_unknowns = (\d+)$", text, re.M)]
    if len(values) != 1:
        raise BenchError(f"reset test printed reset_unknowns {len(values)} times")
    return values[0]


def copy_with_patch(patch, folder, rtl=RTL):
    """Copies rtl/ into folder/rtl and applies a test patch there; returns the copy."""
    import shutil

    folder = Path(folder)
    copy = folder / "rtl"
    if copy.exists():
        shutil.rmtree(copy)
    shutil.copytree(rtl, copy)
    applied = subprocess.run(["patch", "-p1", "-s", "-i", str(Path(patch).resolve())], cwd=folder,
                             capture_output=True, text=True)
    if applied.returncode != 0:
        raise BenchError(f"patch {patch} did not apply: {applied.stdout}{applied.stderr}")
    return copy
