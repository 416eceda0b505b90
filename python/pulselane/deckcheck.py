import math
import os
import re
import tomllib
from pathlib import Path

from . import lane, testbench

ROOT = Path(__file__).resolve().parents[2]
CONFIGURATION = ROOT / "signoff" / "lane.toml"
PROJECT_FOLDERS = (ROOT / "blocks", ROOT / "channel")
RUN_FILES = ("header.spice", "cells.spice")

KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim", "cparasitic"}
KIT_CELL = re.compile(r"^sg13g2_[a-z0-9_]+$")
CHANNEL = "package_trace"

# the slice joins its blocks and loads clock trees and wires with a cparasitic from the net to a ground
SLICE_LOAD = "cparasitic"
SLICE_GROUNDS = ("vss_tx", "vss")

# the parameters that each kit capacitor may carry, every one a positive number
CAPACITOR_PARAMETERS = {"cparasitic": ("c",), "cap_cmim": ("w", "l", "m")}
REQUIRED_CAPACITOR_PARAMETERS = {"cparasitic": ("c",), "cap_cmim": ()}

# the corner's settings: .param lines and the supply sources' values (testbench.supplies),
# .temp, and the simulator options of the lane deck (lane.OPTIONS) and of the header, whose
# seed draws nothing in a lane deck, which runs no mismatch
SETTINGS = (".param", ".temp", ".option", ".options")
HEADER_OPTIONS = {"seed": "1"}

DOT_COMMANDS = {".param", ".option", ".options", ".tran", ".temp", ".end", ".title"}
CONTROL_COMMANDS = {"run", "rusage", "wrdata", "set", "echo", "print"}

# the blocks whose own netlist may hold a .nodeset
NODESET_SUBCIRCUITS = {"pulse_receiver"}

WORD_BITS = 8
CODE_BITS = 6
NEIGHBOURS = ("data_left", "data_right", "clock_left", "clock_right")

# each drawn block and the slice instances that must simulate its extracted netlist
DRAWN_INSTANCES = {"pulse_receiver": ("xdata_receiver", "xclock_receiver")}

SLICE_PORTS = (
    [f"word{bit}" for bit in range(WORD_BITS)]
    + ["clock_1g", "tx_reset_n", "tx_word_clock", "data_pad_tx", "clock_pad_tx", "data_pad_rx",
       "clock_pad_rx"]
    + [f"code{bit}" for bit in range(CODE_BITS)]
    + ["rx_reset_n"]
    + [f"rx_word{bit}" for bit in range(WORD_BITS)]
    + ["rx_word_clock", "vdd_tx", "vss_tx", "vdd", "vss"]
)


class DeckError(ValueError):
    pass


def _configuration():
    with open(CONFIGURATION, "rb") as handle:
        return tomllib.load(handle)


def blocks():
    """The IP's blocks: the cells that sign-off gives the lane bench."""
    configuration = _configuration()
    for bench in configuration.get("bench", []):
        if bench.get("name") == "lane":
            return tuple(bench["cell"])
    raise DeckError(f"{CONFIGURATION} has no lane bench")


def drawn_blocks():
    """Blocks that the lane configuration gives a layout, so sign-off simulates their extraction."""
    return tuple(cell["name"] for cell in _configuration().get("cell", []) if cell.get("layout"))


def expected_top():
    """Every top-level element of a lane deck: name -> (kind, nodes, subcircuit)."""
    elements = {
        "vground_tx": ("v", ("vss_tx", "0"), None),
        "vsupply_tx": ("v", ("vdd_tx", "vss_tx"), None),
        "vsupply_rx": ("v", ("vdd", "0"), None),
        "vsupply_tx_neighbours": ("v", ("vdd_tx_neighbours", "vss_tx"), None),
        "vsupply_rx_neighbours": ("v", ("vdd_neighbours", "0"), None),
    }

    # each bench source reaches its own input through its own resistor
    inputs = [(f"word{bit}", f"word{bit}", "vss_tx") for bit in range(WORD_BITS)]
    inputs += [("clock", "clock_1g", "vss_tx"), ("tx_reset", "tx_reset_n", "vss_tx"),
               ("rx_reset", "rx_reset_n", "0")]
    inputs += [(f"code{bit}", f"code{bit}", "0") for bit in range(CODE_BITS)]
    inputs += [(name, f"{name}_input", "vss_tx") for name in NEIGHBOURS]
    for name, node, reference in inputs:
        elements[f"v{name}"] = ("v", (f"{name}_source", reference), None)
        elements[f"r{name}"] = ("r", (f"{name}_source", node), None)

    slice_nodes = tuple(SLICE_PORTS[:-1]) + ("0",)
    elements["xslice"] = ("x", slice_nodes, "slice")
    for line in ("data", "clock"):
        nodes = (f"{line}_left_tx", f"{line}_pad_tx", f"{line}_right_tx", f"{line}_left_rx",
                 f"{line}_pad_rx", f"{line}_right_rx", "vss_tx", "0")
        elements[f"x{line}_channel"] = ("x", nodes, CHANNEL)
    for name in NEIGHBOURS:
        elements[f"x{name}_driver"] = (
            "x", (f"{name}_input", f"{name}_tx", "vdd_tx_neighbours", "vss_tx"), "tx_driver")
        elements[f"x{name}_termination"] = (
            "x", (f"{name}_rx", f"{name}_bias", "vdd_neighbours", "0"), "rx_termination")
    return elements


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


def _kit_root():
    path = os.environ.get("PDK_ROOT")
    if not path:
        raise DeckError("PDK_ROOT is not set, so the kit's files cannot be told apart")
    return (Path(path) / "ihp-sg13g2").resolve()


def _inside(path, folder):
    try:
        path.relative_to(folder)
        return True
    except ValueError:
        return False


class _Reader:
    def __init__(self, deck):
        self.deck = Path(deck).resolve()
        self.kit = _kit_root()
        # the run's header and cells sit beside the deck, or one folder up for the prerun
        self.run_files = {(folder / name).resolve() for folder in (self.deck.parent, self.deck.parent.parent)
                          for name in RUN_FILES}
        self.seen = set()

    def origin(self, path):
        if _inside(path, self.kit):
            return "kit"
        if any(_inside(path, folder.resolve()) for folder in PROJECT_FOLDERS):
            return "project"
        if path in self.run_files:
            return "run"
        return None

    def read(self, path):
        path = Path(path).resolve()
        if path in self.seen:
            return []
        self.seen.add(path)
        if not path.exists():
            raise DeckError(f"included file {path} is missing")
        lines = []
        in_control = False
        for line in _logical_lines(path.read_text(errors="replace")):
            lower = line.lower()
            command = lower.split()[0]
            if command == ".control":
                in_control = True
                continue
            if command == ".endc":
                in_control = False
                continue
            if in_control:
                if command not in CONTROL_COMMANDS:
                    raise DeckError(f"{path.name}: control command '{command}' is not allowed in a lane deck")
                continue
            if command.startswith(".inc") or command.startswith(".lib"):
                lines.extend(self.include(path, line, command))
                continue
            lines.append((path, line))
        if in_control:
            raise DeckError(f"{path.name}: .control is not closed")
        return lines

    def include(self, parent, line, command):
        fields = line.split()
        if len(fields) < 2:
            raise DeckError(f"{parent.name}: '{line}' names no file")
        target = Path(fields[1].strip("'\""))
        if not target.is_absolute():
            target = parent.parent / target
        target = target.resolve()
        origin = self.origin(target)
        if origin is None:
            raise DeckError(f"{parent.name}: '{line}' reads a file outside the kit, the project's "
                            f"blocks and channel and the run's header and cells")
        if command.startswith(".lib"):
            if origin != "kit":
                raise DeckError(f"{parent.name}: '{line}' is a library outside the kit")
            return []
        if origin == "kit" and _inside(target, self.kit / "libs.tech"):
            return []
        return self.read(target)


def _fields(line):
    """Fields of a netlist line: a braced or quoted expression stays one field, and
    'name = value' becomes 'name=value'."""
    fields, current, depth, quoted = [], "", 0, False
    for char in line:
        if char == "'":
            quoted = not quoted
        elif not quoted and char == "{":
            depth += 1
        elif not quoted and char == "}":
            depth -= 1
            if depth < 0:
                raise DeckError(f"unbalanced braces in '{line}'")
        if char.isspace() and depth == 0 and not quoted:
            if current:
                fields.append(current)
            current = ""
            continue
        current += char
    if depth or quoted:
        raise DeckError(f"unbalanced braces or quotes in '{line}'")
    if current:
        fields.append(current)
    joined = []
    for field in fields:
        if joined and (field.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += field
        else:
            joined.append(field)
    return joined


def _assignments(fields, where):
    """name -> value of fields that are all 'name=value'."""
    found = {}
    for field in fields:
        name, equals, value = field.partition("=")
        if not equals or not name or not value:
            raise DeckError(f"{where}: '{field}' is not a name=value assignment")
        found[name.lower()] = value
    return found


def _parse_lines(lines):
    top, subcircuits, sources, settings = [], {}, {}, []
    stack = []
    for source, line in lines:
        lower = line.lower()
        command = lower.split()[0]
        if command == ".subckt":
            fields = _fields(lower)
            if len(fields) < 2:
                raise DeckError(f"{source.name}: .subckt without a name")
            name = fields[1]
            if name in subcircuits:
                raise DeckError(f"{source.name}: subcircuit {name} is defined twice")
            if stack:
                raise DeckError(f"{source.name}: subcircuit {name} is nested in {stack[-1]}")
            stack.append(name)
            subcircuits[name] = []
            rest = [field for field in fields[2:] if field != "params:"]
            parameters = _assignments([field for field in rest if "=" in field], f"{source.name}: .subckt {name}")
            sources[name] = (source, [field for field in rest if "=" not in field], parameters)
            continue
        if command == ".ends":
            if not stack:
                raise DeckError(f"{source.name}: .ends without .subckt")
            stack.pop()
            continue
        # a block may start its own bistable nodes (the receiver's latch) from a known state; a
        # nodeset at the top level or in the bench's slice could choose any latch's start instead
        if command == ".nodeset":
            if not stack or stack[-1] not in NODESET_SUBCIRCUITS:
                where = f"subcircuit {stack[-1]}" if stack else "the top level"
                raise DeckError(f"{source.name}: a .nodeset in {where} can choose a latch's start state")
            continue
        if command.startswith("."):
            if command not in DOT_COMMANDS:
                raise DeckError(f"{source.name}: '{command}' is not allowed in a lane deck")
            if command in SETTINGS:
                settings.append((source, stack[-1] if stack else None, line))
            continue
        (subcircuits[stack[-1]] if stack else top).append(line)
    if stack:
        raise DeckError(f"subcircuit {stack[-1]} is not closed")
    return top, subcircuits, sources, settings


def _file_subcircuits(path):
    """Subcircuits of one netlist file, without following its includes."""
    path = Path(path)
    return _parse_lines([(path, line) for line in _logical_lines(path.read_text(errors="replace"))])[1]


def parse(path):
    """Top-level elements and subcircuits of a deck and its includes.

    Returns (top, subcircuits, sources, settings): top and each subcircuit's body
    as lists of element lines, the file, ports and parameters of each subcircuit,
    and each .param, .temp and .option line with its file and subcircuit (None at
    the top level).
    """
    reader = _Reader(path)
    top, subcircuits, sources, settings = _parse_lines(reader.read(path))

    # a kit name defined outside the kit would hide the kit's own device or cell
    for name, (source, _, _) in sources.items():
        if (name in KIT_DEVICES or KIT_CELL.match(name)) and reader.origin(source) != "kit":
            raise DeckError(f"{source.name}: {name} is a kit name defined outside the kit")
        if source == reader.deck:
            raise DeckError(f"the deck defines subcircuit {name} itself")
    return top, subcircuits, sources, settings


def _instance_target(line):
    fields = [field for field in _fields(line) if "=" not in field]
    if len(fields) < 2:
        raise DeckError(f"instance without a subcircuit name: {line}")
    return fields[-1].lower()


def _wire_capacitor(line):
    """A two-node capacitor of positive value, as extraction writes wiring."""
    fields = line.split()
    return (fields[0][0].lower() == "c" and len(fields) == 4 and "=" not in line
            and (_number(fields[3]) or 0) > 0)


def _floating_tie(line):
    """Sign-off's tie of a net that only wiring capacitors reach: at least 1e12 ohm to ground."""
    fields = line.split()
    return (fields[0].lower().startswith("rfloat") and len(fields) == 4 and fields[2] == "0"
            and (_number(fields[3]) or 0) >= 1e12)


def _check_capacitor(target, fields, where):
    """A kit capacitor carries only the parameters that size it, each a positive number."""
    parameters = _assignments([field for field in fields if "=" in field], where)
    allowed = CAPACITOR_PARAMETERS[target]
    for name, value in parameters.items():
        if name not in allowed:
            raise DeckError(f"{where}: {target} carries {name}={value}, and a {target} may carry only "
                            f"{', '.join(allowed)}")
        number = _signed_number(value)
        if number is None:
            raise DeckError(f"{where}: {target} {name}={value} is not a number")
        if number <= 0:
            raise DeckError(f"{where}: {target} {name}={value} makes a {'negative' if number < 0 else 'zero'} "
                            f"capacitor")
    missing = [name for name in REQUIRED_CAPACITOR_PARAMETERS[target] if name not in parameters]
    if missing:
        raise DeckError(f"{where}: {target} without {', '.join(missing)}")


def check_transistor_block(name, subcircuits, drawn=(), trail=()):
    """Every element below name is a kit device, a kit cell or another clean subcircuit.

    A drawn block is its extracted netlist: kit devices, wiring capacitors (at least one) and
    sign-off's ties of floating wiring.
    """
    if name not in subcircuits:
        raise DeckError(f"subcircuit {name} is not defined in the deck")
    wires = 0
    for line in subcircuits[name]:
        kind = line[0].lower()
        if kind == "c" and name in drawn and _wire_capacitor(line):
            wires += 1
            continue
        if kind == "c" and name in drawn and len(line.split()) == 4 and (_signed_number(line.split()[3]) or 0) < 0:
            raise DeckError(f"{' / '.join(trail + (name,))}: {line.split()[0]} is a negative capacitor ({line})")
        if kind == "r" and name in drawn and _floating_tie(line):
            continue
        if kind != "x":
            raise DeckError(f"{' / '.join(trail + (name,))}: element '{line.split()[0]}' is not a kit "
                            f"device or subcircuit ({line})")
        target = _instance_target(line)
        if target in CAPACITOR_PARAMETERS:
            _check_capacitor(target, _fields(line), f"{' / '.join(trail + (name,))}: {line.split()[0]}")
        if target in KIT_DEVICES:
            continue
        if KIT_CELL.match(target) and target not in subcircuits:
            raise DeckError(f"kit cell {target} used in {name} is not included")
        if name in drawn:
            raise DeckError(f"drawn block {name} instantiates {target}, which extraction never writes")
        check_transistor_block(target, subcircuits, drawn, trail + (name,))
    if name in drawn and wires == 0:
        raise DeckError(f"drawn block {name} carries no wiring capacitance, so it is not its extracted netlist")


def extracted_blocks(netlist):
    """Subcircuits of a cells file that carry wiring capacitance, as an extraction writes them."""
    subcircuits = _file_subcircuits(netlist)
    return sorted(name for name, lines in subcircuits.items() if any(_wire_capacitor(line) for line in lines))


def provenance(netlist):
    """Words for the figures' source: which blocks are extracted and which schematic."""
    drawn = extracted_blocks(netlist)
    if not drawn:
        return "schematic blocks"
    return f"extracted {', '.join(drawn)} with wiring capacitance, the other blocks schematic"


def _element_lines(subcircuit_lines):
    return sorted(" ".join(line.lower().split()) for line in subcircuit_lines)


def check_extracted(name, subcircuits, netlist):
    """The simulated subcircuit equals the extracted netlist that sign-off wrote for the block."""
    path = Path(netlist)
    if not path.exists():
        raise DeckError(f"no extracted netlist of {name} at {path}")
    extracted = _file_subcircuits(path)
    if name not in extracted:
        raise DeckError(f"{path} defines no subcircuit {name}")
    if _element_lines(subcircuits[name]) != _element_lines(extracted[name]):
        raise DeckError(f"the simulated {name} differs from its extracted netlist {path}")


def _number(text):
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)(meg|[fpnumkgt])?(ohms?)?", text.lower())
    if not match:
        return None
    try:
        value = float(match.group(1))
    except ValueError:
        return None
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
             "g": 1e9, "t": 1e12, None: 1.0}[match.group(2)]
    return value * scale


def _signed_number(text):
    sign = -1.0 if text.startswith("-") else 1.0
    value = _number(text[1:] if text[:1] in "+-" else text)
    return None if value is None else sign * value


_TOKEN = re.compile(r"\s*(?:(?P<number>(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?(?:meg|[fpnumkgt])?)(?![a-z0-9_])"
                    r"|(?P<name>[a-z_][a-z0-9_]*)|(?P<operator>[-+*/()]))")


def _evaluate(text, scope):
    """Value of a number, a parameter or an expression of numbers and parameters in + - * / and
    parentheses, braced or quoted; raises ValueError naming whatever else it holds."""
    text = text.strip().lower()
    if text[:1] + text[-1:] in ("{}", "''"):
        text = text[1:-1]
    tokens, position, stray = [], 0, None
    while text[position:].strip():
        match = _TOKEN.match(text, position)
        if not match:
            stray = text[position:].strip()[:1]
            break
        tokens.append((match.lastgroup, match.group(match.lastgroup)))
        position = match.end()
    for (kind, value), following in zip(tokens, tokens[1:]):
        if kind == "name" and following == ("operator", "("):
            raise ValueError(f"'{value}(' is a function or a probe, not a parameter")
    if stray:
        raise ValueError(f"'{stray}' is not a number, a parameter or an operator + - * /")
    if not tokens:
        raise ValueError("no value")
    index = 0

    def peek():
        return tokens[index] if index < len(tokens) else (None, None)

    def take():
        nonlocal index
        index += 1
        return tokens[index - 1]

    def primary():
        kind, value = take() if index < len(tokens) else (None, None)
        if kind == "number":
            return _number(value)
        if kind == "name":
            if value not in scope:
                raise ValueError(f"'{value}' is not a parameter")
            return scope[value]
        if (kind, value) == ("operator", "("):
            result = sum_()
            if peek() != ("operator", ")"):
                raise ValueError("unclosed parenthesis")
            take()
            return result
        if (kind, value) in (("operator", "-"), ("operator", "+")):
            return -primary() if value == "-" else primary()
        raise ValueError("an operator without its operand")

    def product():
        result = primary()
        while peek() in (("operator", "*"), ("operator", "/")):
            operator = take()[1]
            right = primary()
            if operator == "/" and right == 0:
                raise ValueError("division by zero")
            result = result * right if operator == "*" else result / right
        return result

    def sum_():
        result = product()
        while peek() in (("operator", "+"), ("operator", "-")):
            operator = take()[1]
            right = product()
            result = result + right if operator == "+" else result - right
        return result

    result = sum_()
    if index != len(tokens):
        raise ValueError(f"'{tokens[index][1]}' follows a complete value")
    return result


def check_top(top):
    """The top level against the exact list of the lane's elements and their nodes."""
    expected = expected_top()
    found = {}
    for line in top:
        name = line.split()[0].lower()
        if name in found:
            raise DeckError(f"top level element {name} appears twice")
        found[name] = line
    extra = sorted(set(found) - set(expected))
    if extra:
        raise DeckError(f"top level element {extra[0]} is not part of the lane bench ({found[extra[0]]})")
    missing = sorted(set(expected) - set(found))
    if missing:
        raise DeckError(f"top level lacks {', '.join(missing)}")

    for name, (kind, nodes, target) in expected.items():
        line = found[name]
        fields = line.lower().split()
        if kind == "x":
            if any("=" in field for field in fields):
                raise DeckError(f"{name} carries parameters ({line})")
            if fields[-1] != target:
                raise DeckError(f"{name} instantiates {fields[-1]}, not {target}")
            if tuple(fields[1:-1]) != nodes:
                raise DeckError(f"{name} is wired to {' '.join(fields[1:-1])}, not {' '.join(nodes)}")
            continue
        if tuple(fields[1:3]) != nodes:
            raise DeckError(f"{name} is wired to {' '.join(fields[1:3])}, not {' '.join(nodes)}")
        if kind == "r":
            if len(fields) != 4 or not (_number(fields[3]) or 0) > 0:
                raise DeckError(f"{name} is not a plain positive resistor ({line})")


def _value(text, scope, where):
    number = _signed_number(text)
    if number is not None:
        return number
    try:
        return _evaluate(text, scope)
    except ValueError as error:
        raise DeckError(f"{where}: value {text} is not a number or a parameter ({error})") from None


def _instance_scope(fields, sources, caller, globals_, where):
    """Parameters inside the instance on fields: its subcircuit's defaults, then the instance's own."""
    positional = [field for field in fields if "=" not in field]
    target = positional[-1].lower()
    if target not in sources:
        raise DeckError(f"subcircuit {target} is not defined in the deck")
    _, ports, defaults = sources[target]
    if len(positional) - 2 != len(ports):
        raise DeckError(f"{where}: {len(positional) - 2} nodes for the {len(ports)} ports of {target}")
    scope = dict(globals_)
    for name, value in defaults.items():
        scope[name] = _value(value, globals_, f"{target}: default of {name}")
    for name, value in _assignments([field for field in fields if "=" in field], where).items():
        if name not in defaults:
            raise DeckError(f"{where}: {target} declares no parameter {name}")
        scope[name] = _value(value, caller, where)
    return target, scope


def _check_channel(subcircuits, sources, globals_):
    """The channel holds resistors, inductors, their couplings and capacitors, each of a value
    that is a number or an expression of numbers and parameters, and positive."""
    def walk(name, scope, trail):
        if name in trail:
            raise DeckError(f"{' / '.join(trail)} instantiates {name} within itself")
        if name not in subcircuits:
            raise DeckError(f"subcircuit {name} is not defined in the deck")
        for line in subcircuits[name]:
            fields = _fields(line)
            kind = fields[0][0].lower()
            where = f"{' / '.join(trail + (name,))}: {fields[0]}"
            if kind == "x":
                walk(*_instance_scope(fields, sources, scope, globals_, where), trail + (name,))
            elif kind in "rlc":
                if len(fields) != 4:
                    raise DeckError(f"{where}: '{line}' is not two nodes and one value")
                text = fields[3]
                key, equals, rest = text.partition("=")
                if equals and re.fullmatch(r"[a-z_][a-z0-9_]*", key.lower()):
                    if key.lower() != kind:
                        raise DeckError(f"{where}: '{text}' is not the element's value")
                    text = rest
                value = _value(text, scope, where)
                if value <= 0:
                    sort = {"r": "resistor", "l": "inductor", "c": "capacitor"}[kind]
                    raise DeckError(f"{where}: a {'negative' if value < 0 else 'zero'} {sort} "
                                    f"({text} = {value:g})")
            elif kind == "k":
                if len(fields) != 4:
                    raise DeckError(f"{where}: '{line}' is not two inductors and one coupling")
                _value(fields[3], scope, where)
            else:
                raise DeckError(f"{name}: element '{fields[0]}' in the channel model")

    if CHANNEL not in subcircuits or CHANNEL not in sources:
        raise DeckError(f"the deck holds no {CHANNEL}")
    ports = sources[CHANNEL][1]
    walk(*_instance_scope(["x"] + ports + [CHANNEL], sources, globals_, globals_, CHANNEL), ())


def _supply_parameters():
    """Supply source -> the parameter that testbench.supplies gives it."""
    found = {}
    for line in testbench.supplies().splitlines():
        fields = line.split()
        match = re.fullmatch(r"\{([a-z_]+)\}", fields[3]) if len(fields) == 4 else None
        if not match:
            raise DeckError(f"supply line '{line}' of the lane's generator is not a source of one parameter")
        found[fields[0]] = match.group(1)
    return found


def corner_settings(corner):
    """(parameters, temperature, options) that a lane deck at corner must set: the lane deck's
    .param line and the header's, the header's .temp, lane.OPTIONS and the header's seed."""
    parameters = {"vdd": corner.vdd, "vdd_tx": corner.vdd_tx, "ground_shift": corner.ground_shift}
    options = dict(HEADER_OPTIONS)
    options.update(item.split("=", 1) for item in lane.OPTIONS.split())
    return parameters, corner.temp, options


def _same(text, expected):
    number, wanted = _signed_number(text), _signed_number(str(expected))
    if number is not None and wanted is not None:
        return number == wanted
    return text.lower() == str(expected).lower()


def _declared_move(move):
    """(supply, volts, start, ramp) of a declared supply move, checked."""
    try:
        supply, volts, start, ramp = move
    except (TypeError, ValueError):
        raise DeckError(f"the declared move {move!r} is not (supply, volts, start, ramp)") from None
    movable = sorted(set(_supply_parameters().values()) - {"ground_shift"})
    if supply not in movable:
        raise DeckError(f"the declared move is of {supply!r}, not one of the supplies {', '.join(movable)}")
    for name, value in (("volts", volts), ("start", start), ("ramp", ramp)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DeckError(f"the declared move's {name} {value!r} is not a number")
    if volts <= 0 or start < 0 or ramp <= 0:
        raise DeckError(f"the declared move to {volts:g} V from {start:g} s over {ramp:g} s is not a move")
    return supply, float(volts), float(start), float(ramp)


# the times of a moved supply's PWL are written to 12 digits
MOVE_TIME_TOLERANCE = 1e-15
MOVE_VOLTS_TOLERANCE = 1e-9


def _check_supply_move(name, line, parameter, value, move, corner):
    """A moved supply is PWL(0 V0 start V0 start+ramp volts), V0 the corner's value or its parameter."""
    supply, volts, start, ramp = move
    body = " ".join(_fields(line)[3:])
    match = re.fullmatch(r"pwl\s*\((.*)\)", body, flags=re.IGNORECASE)
    if not match:
        raise DeckError(f"{name} is not a PWL source of the declared move of {supply} ({line})")
    items = match.group(1).replace(",", " ").split()
    if len(items) % 2:
        raise DeckError(f"{name}: the PWL's points are not pairs of time and value ({line})")
    points = list(zip(items[0::2], items[1::2]))
    expected = [0.0, start, start + ramp]
    if len(points) != len(expected):
        raise DeckError(f"{name} has {len(points)} PWL points, and the declared move of {supply} is held from 0 "
                        f"to {start:g} s and ends at {start + ramp:g} s, three points ({line})")
    for (time, level), moment, final in zip(points, expected, (False, False, True)):
        number = _signed_number(time)
        if number is None or abs(number - moment) > MOVE_TIME_TOLERANCE:
            raise DeckError(f"{name} has a PWL point at {time}, not at {moment:g} s of the declared move ({line})")
        if final:
            reached = _signed_number(level)
            if reached is None or abs(reached - volts) > MOVE_VOLTS_TOLERANCE:
                raise DeckError(f"{name} ends at {level}, not the declared move's {volts:g} V ({line})")
        elif level.lower() != f"{{{parameter}}}" and _signed_number(level) != value:
            raise DeckError(f"{name} holds {level} at {time}, not the corner {corner.name}'s "
                            f"{parameter} = {value:g} ({line})")


def check_settings(settings, top, corner, move=None):
    """Every .param, .temp and .option of the deck and the supply sources' values are the corner's,
    and each of the corner's settings is made.

    With a declared move, (supply, volts, start, ramp), the supply's sources must hold the corner's
    value to start and reach volts at start + ramp instead.
    """
    parameters, temperature, options = corner_settings(corner)
    if move is not None:
        move = _declared_move(move)
    made = set()
    for source, subcircuit, line in settings:
        fields = _fields(line.lower())
        command = fields[0]
        where = f"{source.name}: '{line}'"
        if subcircuit is not None:
            raise DeckError(f"{where} sits inside subcircuit {subcircuit}; the corner's settings belong "
                            f"to the top level")
        if command == ".temp":
            if len(fields) != 2 or _signed_number(fields[1]) != float(temperature):
                raise DeckError(f"{where} differs from the corner {corner.name}'s temperature {temperature:g} C")
            made.add(".temp")
            continue
        if len(fields) < 2:
            raise DeckError(f"{where} sets nothing")
        for field in fields[1:]:
            name, equals, value = field.partition("=")
            if command == ".param":
                if not equals or name not in parameters:
                    raise DeckError(f"{where} sets {name}, which is not one of the corner's parameters "
                                    f"{', '.join(parameters)}")
                number = _signed_number(value)
                if number is None:
                    raise DeckError(f"{where}: {name}={value} is not a number")
                if number != parameters[name]:
                    raise DeckError(f"{where}: {name}={value} differs from the corner {corner.name}'s "
                                    f"{parameters[name]:g}")
                made.add(("param", name))
            else:
                if not equals or name not in options:
                    raise DeckError(f"{where}: option {field} is not one of the lane's options "
                                    f"{' '.join(f'{key}={item}' for key, item in options.items())}")
                if not _same(value, options[name]):
                    raise DeckError(f"{where}: option {name}={value} differs from the lane's {name}={options[name]}")
                made.add(("option", name))
    missing = [f".param {name}" for name in parameters if ("param", name) not in made]
    missing += [] if ".temp" in made else [".temp"]
    missing += [f"option {name}" for name in options if name not in HEADER_OPTIONS and ("option", name) not in made]
    if missing:
        raise DeckError(f"the deck lacks {', '.join(missing)} of the corner {corner.name}, so ngspice "
                        f"would take its own default")

    found = {line.split()[0].lower(): line for line in top}
    for name, parameter in _supply_parameters().items():
        if name not in found:
            raise DeckError(f"top level lacks {name}")
        fields = _fields(found[name])
        if move is not None and parameter == move[0]:
            _check_supply_move(name, found[name], parameter, parameters[parameter], move, corner)
            continue
        if len(fields) != 4:
            declared = f"; the declared move is of {move[0]} alone" if move is not None else ""
            raise DeckError(f"{name} is not a plain DC source ({found[name]}){declared}")
        if fields[3].lower() != f"{{{parameter}}}" and _signed_number(fields[3]) != parameters[parameter]:
            raise DeckError(f"{name} is set to {fields[3]}, not the corner {corner.name}'s "
                            f"{parameter} = {parameters[parameter]:g} ({found[name]})")


def _check_slice_load(fields, line):
    """A cparasitic of the slice loads one net to vss_tx or vss with a positive capacitance."""
    nodes = [field for field in fields if "=" not in field][1:-1]
    where = f"slice: {fields[0]}"
    if len(nodes) != 2:
        raise DeckError(f"{where}: {len(nodes)} nodes on a {SLICE_LOAD} ({line})")
    if sum(node.lower() in SLICE_GROUNDS for node in nodes) != 1:
        raise DeckError(f"{where}: {SLICE_LOAD} from {nodes[0]} to {nodes[1]} is not a load of one net to "
                        f"{' or '.join(SLICE_GROUNDS)} ({line})")
    _check_capacitor(SLICE_LOAD, fields, where)


def check_lane_deck(path, drawn=(), extracted=None, *, corner, move=None):
    """Raises DeckError unless the deck is the lane bench around an all-transistor slice at corner
    (a lane.Corner).

    Each block in drawn must be simulated as an extracted netlist in every slice instance
    that DRAWN_INSTANCES lists, and, where extracted names a folder, equal the block's
    netlist there. Only a declared move, (supply, volts, start, ramp), lets a supply's
    sources leave the corner's value. Returns the blocks found in the slice.
    """
    names = blocks()
    top, subcircuits, sources, settings = parse(path)
    if "slice" not in subcircuits:
        raise DeckError("the deck holds no slice")
    ports = sources["slice"][1]
    if ports != SLICE_PORTS:
        raise DeckError(f"slice ports are {' '.join(ports)}, not {' '.join(SLICE_PORTS)}")

    # the slice holds its blocks, each on as many nets as it has ports and with no parameter, and
    # cparasitic loads
    instances = {}
    for line in subcircuits["slice"]:
        fields = _fields(line)
        if line[0].lower() != "x":
            raise DeckError(f"slice: element '{line.split()[0]}' between blocks ({line})")
        target = _instance_target(line)
        if target == SLICE_LOAD:
            _check_slice_load(fields, line)
            continue
        if target in KIT_DEVICES:
            raise DeckError(f"slice: {fields[0]} is a kit {target} between nets of the slice ({line}); the "
                            f"slice holds only its blocks and {SLICE_LOAD} loads")
        if target in names and target in sources:
            if any("=" in field for field in fields):
                raise DeckError(f"slice: block instance {fields[0]} carries parameters ({line})")
            count = len(fields) - 2
            if count != len(sources[target][1]):
                raise DeckError(f"slice: {fields[0]} gives {count} nodes to the {len(sources[target][1])} "
                                f"ports of {target}")
        instances.setdefault(target, []).append(line.split()[0].lower())
    missing = [block for block in names if block not in instances]
    if missing:
        raise DeckError(f"slice lacks the blocks {', '.join(missing)}")
    unknown = [name for name in instances if name not in names]
    if unknown:
        raise DeckError(f"slice instantiates {', '.join(unknown)}, which are not blocks of the IP")
    for block in names:
        check_transistor_block(block, subcircuits, drawn)
    for block in drawn:
        if block not in names:
            raise DeckError(f"drawn block {block} is not a block of the IP")
        absent = [name for name in DRAWN_INSTANCES.get(block, ()) if name not in instances[block]]
        if absent:
            raise DeckError(f"slice instances {', '.join(absent)} do not simulate the drawn {block}")
        if extracted is not None:
            check_extracted(block, subcircuits, Path(extracted) / f"{block}.spice")

    check_top(top)
    check_settings(settings, top, corner, move)

    # the channel is the package's own passive model, in the corner's parameters
    _check_channel(subcircuits, sources, corner_settings(corner)[0])
    return sorted(instances)
