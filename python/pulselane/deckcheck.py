"""Reads a lane deck as simulated and proves that the IP's blocks are transistors."""

import re
from pathlib import Path

BLOCKS = (
    "tx_clock_divider", "serializer_8to2", "mux_2to1", "tx_driver",
    "rx_termination", "pulse_receiver", "delay_line", "clock_buffer",
    "sampler", "rx_clock_divider", "deserializer_2to8",
)
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim", "cparasitic"}
KIT_CELL = re.compile(r"^sg13g2_[a-z0-9_]+$")
CHANNEL_ELEMENTS = set("rlck")
BENCH_ELEMENTS = set("vr")


class DeckError(ValueError):
    pass


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(" ;", 1)[0].split("\t;", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise DeckError("continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def _read_with_includes(path, seen=None):
    path = Path(path)
    seen = set() if seen is None else seen
    if path in seen:
        return []
    seen.add(path)
    if not path.exists():
        raise DeckError(f"included file {path} is missing")
    lines = []
    in_control = False
    for line in _logical_lines(path.read_text(errors="replace")):
        lower = line.lower()
        if lower.startswith(".control"):
            in_control = True
            continue
        if lower.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue
        if lower.startswith(".include") or lower.startswith(".inc "):
            target = line.split(None, 1)[1].strip().strip("'\"")
            if "/libs.tech/ngspice/models" in target:
                continue
            lines.append((path, f"* include {target}"))
            lines.extend(_read_with_includes(target, seen))
            continue
        if lower.startswith(".lib"):
            continue
        lines.append((path, line))
    return lines


def parse(path):
    """Top-level elements and subcircuits (name -> element lines) of a deck and its includes."""
    top, subcircuits = [], {}
    stack = []
    for source, line in _read_with_includes(path):
        if line.startswith("* include"):
            continue
        lower = line.lower()
        if lower.startswith(".subckt"):
            name = lower.split()[1]
            if name in subcircuits:
                raise DeckError(f"{source}: subcircuit {name} is defined twice")
            stack.append(name)
            subcircuits[name] = []
            continue
        if lower.startswith(".ends"):
            if not stack:
                raise DeckError(f"{source}: .ends without .subckt")
            stack.pop()
            continue
        if lower.startswith("."):
            continue
        (subcircuits[stack[-1]] if stack else top).append(line)
    if stack:
        raise DeckError(f"subcircuit {stack[-1]} is not closed")
    return top, subcircuits


def _instance_target(line):
    fields = [field for field in line.split() if "=" not in field]
    if len(fields) < 2:
        raise DeckError(f"instance without a subcircuit name: {line}")
    return fields[-1].lower()


def check_transistor_block(name, subcircuits, trail=()):
    """Every element below name is a kit device, a kit cell or another clean subcircuit."""
    if name not in subcircuits:
        raise DeckError(f"subcircuit {name} is not defined in the deck")
    for line in subcircuits[name]:
        kind = line[0].lower()
        if kind != "x":
            raise DeckError(f"{' / '.join(trail + (name,))}: element '{line.split()[0]}' is not a kit "
                            f"device or subcircuit ({line})")
        target = _instance_target(line)
        if target in KIT_DEVICES:
            continue
        if KIT_CELL.match(target):
            if target not in subcircuits:
                raise DeckError(f"kit cell {target} used in {name} is not included")
            check_transistor_block(target, subcircuits, trail + (name,))
            continue
        check_transistor_block(target, subcircuits, trail + (name,))


def _bench_node(node):
    node = node.lower()
    return node.endswith("_source") or node in ("vdd", "vdd_tx", "vss_tx", "vdd_tx_neighbours",
                                                   "vdd_neighbours")


def check_lane_deck(path):
    """Raises DeckError unless the deck's slice is all transistors; returns the blocks found."""
    top, subcircuits = parse(path)
    if "slice" not in subcircuits:
        raise DeckError("the deck holds no slice")
    instances = {}
    for line in subcircuits["slice"]:
        if line[0].lower() != "x":
            raise DeckError(f"slice: element '{line.split()[0]}' between blocks ({line})")
        target = _instance_target(line)
        if target in KIT_DEVICES:
            continue
        instances.setdefault(target, []).append(line.split()[0])
    missing = [block for block in BLOCKS if block not in instances]
    if missing:
        raise DeckError(f"slice lacks the blocks {', '.join(missing)}")
    unknown = [name for name in instances if name not in BLOCKS]
    if unknown:
        raise DeckError(f"slice instantiates {', '.join(unknown)}, which are not blocks of the IP")
    for block in BLOCKS:
        check_transistor_block(block, subcircuits)

    # the channel is the package's own passive model
    if "package_trace" not in subcircuits:
        raise DeckError("the deck holds no package_trace")
    pending = ["package_trace"]
    while pending:
        name = pending.pop()
        for line in subcircuits[name]:
            kind = line[0].lower()
            if kind == "x":
                pending.append(_instance_target(line))
            elif kind not in CHANNEL_ELEMENTS:
                raise DeckError(f"{name}: element '{line.split()[0]}' in the channel model")

    # top level: bench sources with their resistors, the slice, channels and bench loads
    for line in top:
        kind = line[0].lower()
        if kind == "x":
            target = _instance_target(line)
            if target not in ("slice", "package_trace", "tx_driver", "rx_termination"):
                raise DeckError(f"top level instantiates {target}")
        elif kind not in BENCH_ELEMENTS:
            raise DeckError(f"top level element '{line.split()[0]}' is not a source or resistor")
        elif not any(_bench_node(node) for node in line.split()[1:3]):
            raise DeckError(f"top level element '{line.split()[0]}' joins two nets of the IP ({line})")
    return sorted(instances)
