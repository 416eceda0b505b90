import math
import os
from dataclasses import dataclass, field
from typing import NamedTuple

import numpy as np

from . import agreement, measure, prbs, sources, spice, testbench

UI = 500e-12
BITRATE = 1.0 / UI
WORD_BITS = 8
WORD_PERIOD = WORD_BITS * UI
CLOCK_PERIOD = 2 * UI

CODE_BITS = 6
CODES = 1 << CODE_BITS

# bench sources
CLOCK_EDGE = 50e-12
CLOCK_SOURCE_OHMS = 100
WORD_EDGE = 60e-12
WORD_SOURCE_OHMS = 1000
WORD_LAUNCH = 200e-12
TX_RESET_RELEASE = 2.75e-9

# neighbour bit k leaves its driver input this long after victim bit k leaves the victim's;
# the link model reads it as lane_aggressor_delay_ps
LANE_AGGRESSOR_DELAY = 0.0

# the neighbours run PRBS of other polynomials, so that no shift of the victim's PRBS7
# matches a neighbour's stream and the compare cannot lock onto a wrong line
VICTIM_SEED = 0x7F

# words the lane sends, fixed so that the link model's block runs can write the same pattern
# before the lane's prerun; the compare needs about 22 at every corner
LANE_WORDS = 24
LANE_BITS = LANE_WORDS * WORD_BITS
NEIGHBOUR_STREAMS = {"data_left": (9, 0x1FF), "data_right": (15, 0x7FFF),
                     "clock_left": (9, 0x0F3), "clock_right": (15, 0x2B6D)}

# from the clock edge that raises the tx word clock to the clock edge that launches that
# word's bit 0: the serializer captures on the falling word clock two cycles later, and
# the mux sends bit 0 on the next rising clock
SERIALIZER_LATENCY = 3 * CLOCK_PERIOD

# data driver input to latch output through driver, channel and receiver, typical schematic
LINK_DELAY = 505e-12

# from the edge that samples a word's bit 0 to the rising clock_b edge that raises the rx
# word clock presenting that word: the sampler, its odd retiming latch, the capture flops
# on the divider phases and the word-clock retiming
DESERIALIZER_LATENCY = 8 * UI

# the divider's outputs are the complements of its counts, so the word clock rises two clock_b
# edges after the count's own rising edge
WORD_CLOCK_PHASE = 2 * CLOCK_PERIOD


@dataclass
class Corner:
    name: str
    vdd: float
    vdd_tx: float
    ground_shift: float
    temp: float


def corner_from_table(name):
    """The locked corner table's supplies, ground shift and temperature of the corner name."""
    table = spice.corners().get(name)
    if table is None:
        raise KeyError(f"unknown corner {name}")
    return Corner(name, table["vdd"], table["params"]["vdd_tx"], table["params"]["ground_shift"],
                  table["temp"])


def corner_from_environment(default="typical"):
    name = os.environ.get("SIGNOFF_CORNER", default)
    if "SIGNOFF_VDD" in os.environ:
        return Corner(name, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDD_TX"]),
                      float(os.environ["SIGNOFF_GROUND_SHIFT"]), float(os.environ["SIGNOFF_TEMP"]))
    return corner_from_table(name)


def wrap(value, period):
    """value folded into [-period/2, period/2)."""
    return (value + period / 2) % period - period / 2


def code_levels(code):
    return [(code >> bit) & 1 for bit in range(CODE_BITS)]


def includes(header, netlist):
    """Model, cell and slice include lines shared by every deck of the lane."""
    return "\n".join([
        f".include {header}",
        f".include {netlist}",
        f".include {spice.stdcell_spice()}",
        f".include {spice.ROOT / 'blocks' / 'slice.sp'}",
        f".include {spice.CHANNEL}",
    ])


def _supplies(corner, ramp=None):
    return (f".param vdd={corner.vdd} vdd_tx={corner.vdd_tx} ground_shift={corner.ground_shift}\n"
            + testbench.supplies(ramp=ramp))


def _clock_source(ramp=None, stop=None):
    period = CLOCK_PERIOD
    if ramp is None:
        source = (f"PULSE(0 {{vdd_tx}} {period / 4:.6g} {CLOCK_EDGE:.6g} {CLOCK_EDGE:.6g} "
                  f"{period / 2 - CLOCK_EDGE:.6g} {period:.6g})")
    else:
        # the same pulse, as a PWL whose high level follows the TX supply
        points = sources.pulse_points(period / 4, CLOCK_EDGE, CLOCK_EDGE, period / 2 - CLOCK_EDGE, period, stop)
        source = sources.following_pwl_text(points, ramp)
    return f"vclock clock_source vss_tx {source}\nrclock clock_source clock_1g {CLOCK_SOURCE_OHMS}\n"


# first rising 50 % time of the tx clock source
FIRST_CLOCK_EDGE = CLOCK_PERIOD / 4 + CLOCK_EDGE / 2


def _level_source(name, node, reference, level, ohms, edge_time=None, final=None):
    if edge_time is None:
        return f"v{name} {name}_source {reference} {level}\nr{name} {name}_source {node} {ohms}\n"
    return (f"v{name} {name}_source {reference} PWL(0 {level} {edge_time:.6g} {level} "
            f"{edge_time + WORD_EDGE:.6g} {final})\nr{name} {name}_source {node} {ohms}\n")


def _following_source(name, node, reference, points, ohms, ramp):
    return (f"v{name} {name}_source {reference} {sources.following_pwl_text(points, ramp)}\n"
            f"r{name} {name}_source {node} {ohms}\n")


def first_word_edge(rises, falls):
    """First rise of the tx word clock after the reset release, which must open a full high
    phase and start the word grid."""
    if len(rises) < 2:
        raise ValueError(f"{len(rises)} tx word-clock rises after the reset release, at least 2 needed")
    first = rises[0]
    later = [moment for moment in falls if moment > first]
    if not later:
        raise ValueError("no tx word-clock fall after its first rise")
    high = later[0] - first
    if abs(high - WORD_PERIOD / 2) > UI / 2:
        raise ValueError(f"the tx word clock's first high phase lasts {high * 1e9:.3f} ns, "
                         f"not half a word period")
    if abs(rises[1] - first - WORD_PERIOD) > UI / 4:
        raise ValueError(f"the tx word clock's second rise comes {(rises[1] - first) * 1e9:.3f} ns "
                         f"after its first, not one word period")
    return first


def launch_edge(first_word_edge):
    """Clock source edge that launches the bit 0 of the word captured after first_word_edge."""
    cycles = math.floor((first_word_edge - FIRST_CLOCK_EDGE) / CLOCK_PERIOD)
    return FIRST_CLOCK_EDGE + cycles * CLOCK_PERIOD + SERIALIZER_LATENCY


def neighbour_bits(name, count):
    order, seed = NEIGHBOUR_STREAMS[name]
    return prbs.prbs(order, count, seed)


def lane_pattern(count):
    """(victim bits, left neighbour bits, right neighbour bits, aggressor delay in ps) of the lane.

    Bit k of each list is on its line at the same time, the neighbours' edges
    LANE_AGGRESSOR_DELAY after the victim's at the driver inputs.
    """
    return (prbs.prbs7(count, VICTIM_SEED), neighbour_bits("data_left", count),
            neighbour_bits("data_right", count), LANE_AGGRESSOR_DELAY * 1e12)


# a supply moved after training: from the corner's value at start to volts at start + ramp
MOVABLE_SUPPLIES = ("vdd", "vdd_tx")


class SupplyMove(NamedTuple):
    supply: str
    volts: float
    start: float
    ramp: float


def parse_move(text):
    """(supply, volts) of a SUPPLY=VOLTS move, SUPPLY one of MOVABLE_SUPPLIES."""
    supply, equals, volts = str(text).partition("=")
    supply = supply.strip()
    if not equals or supply not in MOVABLE_SUPPLIES:
        raise ValueError(f"'{text}' is not SUPPLY=VOLTS with SUPPLY one of {', '.join(MOVABLE_SUPPLIES)}")
    try:
        value = float(volts)
    except ValueError:
        raise ValueError(f"'{volts.strip()}' in '{text}' is not a number of volts") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{supply} cannot move to {volts.strip()} V")
    return supply, value


def move_ramp(corner, move):
    """The sources.Ramp of a SupplyMove at corner, from the corner's value of the supply."""
    if move.supply not in MOVABLE_SUPPLIES:
        raise ValueError(f"{move.supply!r} is not one of {', '.join(MOVABLE_SUPPLIES)}")
    initial = corner.vdd if move.supply == "vdd" else corner.vdd_tx
    return sources.Ramp(move.start, move.ramp, initial, move.volts, move.supply)


def rx_supply(corner, move, time):
    """The RX supply at each of time, which only a move of vdd changes."""
    if move is None or move.supply != "vdd":
        return np.full(np.shape(time), float(corner.vdd))
    return move_ramp(corner, move).level(time)


@dataclass
class LanePlan:
    corner: Corner
    code: int
    word_launch: float
    rx_reset_release: float
    stop: float
    sent_bits: list = field(default_factory=list)
    victim_start: float = 0.0
    move: SupplyMove = None


# simulator settings of every lane deck, prerun included
OPTIONS = "method=gear reltol=1e-3 abstol=1e-10 vntol=1e-4 gmin=1e-10 rshunt=1e9 itl1=1000"


PROBES = [
    ("data_nrz", "v(xslice.data_nrz)"),
    ("data_line", "v(xslice.data_line)"),
    ("clock_nrz", "v(xslice.clock_nrz)"),
    ("sample_clock", "v(xslice.clock)"),
    ("rx_word_clock", "v(rx_word_clock)"),
] + [(f"rx_word{bit}", f"v(rx_word{bit})") for bit in range(WORD_BITS)] + [
    ("tx_current", "i(vsupply_tx)"),
    ("rx_current", "i(vsupply_rx)"),
]

# with a supply move the odd sampler's clock is read too
MOVE_PROBES = PROBES + [("sample_clock_b", "v(xslice.clock_b)")]


def lane_deck(plan, header, netlist, probes=None, data="lane.dat"):
    corner = plan.corner
    bits = plan.sent_bits
    title = f"* iglpulselane transistor lane, {corner.name}, code {plan.code}"
    ramp = None
    if plan.move is None:
        probes = PROBES if probes is None else probes
    else:
        probes = MOVE_PROBES if probes is None else probes
        move = plan.move
        ramp = move_ramp(corner, move)
        title += (f", {move.supply} moved to {move.volts:g} V over {move.ramp * 1e9:g} ns "
                  f"from {move.start * 1e9:.3f} ns")
    tx_ramp = ramp if ramp is not None and ramp.name == "vdd_tx" else None
    rx_ramp = ramp if ramp is not None and ramp.name == "vdd" else None
    lines = [title, includes(header, netlist), _supplies(corner, ramp),
             _clock_source(tx_ramp, plan.stop)]

    # tx word, launched after each rising edge of the tx word clock
    word_bits = [bits[bit::WORD_BITS] for bit in range(WORD_BITS)]
    for bit in range(WORD_BITS):
        if tx_ramp is None:
            pwl = sources.pwl_text(word_bits[bit], WORD_PERIOD, WORD_EDGE, 0, "{vdd_tx}", plan.word_launch)
        else:
            pwl = sources.following_pwl_text(
                sources.nrz_points(word_bits[bit], WORD_PERIOD, WORD_EDGE, plan.word_launch), tx_ramp)
        lines.append(f"vword{bit} word{bit}_source vss_tx {pwl}")
        lines.append(f"rword{bit} word{bit}_source word{bit} {WORD_SOURCE_OHMS}")

    # resets and delay code
    if tx_ramp is None:
        lines.append(_level_source("tx_reset", "tx_reset_n", "vss_tx", 0, WORD_SOURCE_OHMS,
                                   TX_RESET_RELEASE, "{vdd_tx}"))
    else:
        lines.append(_following_source("tx_reset", "tx_reset_n", "vss_tx", _release_points(TX_RESET_RELEASE),
                                       WORD_SOURCE_OHMS, tx_ramp))
    if rx_ramp is None:
        lines.append(_level_source("rx_reset", "rx_reset_n", "0", 0, WORD_SOURCE_OHMS,
                                   plan.rx_reset_release, "{vdd}"))
    else:
        lines.append(_following_source("rx_reset", "rx_reset_n", "0", _release_points(plan.rx_reset_release),
                                       WORD_SOURCE_OHMS, rx_ramp))
    for bit, level in enumerate(code_levels(plan.code)):
        if level and rx_ramp is not None:
            lines.append(_following_source(f"code{bit}", f"code{bit}", "0", [(0.0, 1.0)], WORD_SOURCE_OHMS,
                                           rx_ramp))
        else:
            lines.append(_level_source(f"code{bit}", f"code{bit}", "0", "{vdd}" if level else 0,
                                       WORD_SOURCE_OHMS))

    # the slice and its two channels
    word_ports = " ".join(f"word{bit}" for bit in range(WORD_BITS))
    rx_ports = " ".join(f"rx_word{bit}" for bit in range(WORD_BITS))
    code_ports = " ".join(f"code{bit}" for bit in range(CODE_BITS))
    lines.append(f"xslice {word_ports} clock_1g tx_reset_n tx_word_clock data_pad_tx clock_pad_tx "
                 f"data_pad_rx clock_pad_rx {code_ports} rx_reset_n {rx_ports} rx_word_clock "
                 f"vdd_tx vss_tx vdd 0 slice")
    lines.append("xdata_channel data_left_tx data_pad_tx data_right_tx data_left_rx data_pad_rx "
                 "data_right_rx vss_tx 0 package_trace")
    lines.append("xclock_channel clock_left_tx clock_pad_tx clock_right_tx clock_left_rx "
                 "clock_pad_rx clock_right_rx vss_tx 0 package_trace")

    # neighbours through real drivers, terminated as the victim, edges set against the victim's
    count = len(bits) + WORD_BITS
    for name in NEIGHBOUR_STREAMS:
        lines.append(testbench.driven_line(name, f"{name}_tx", neighbour_bits(name, count),
                                         plan.victim_start + LANE_AGGRESSOR_DELAY,
                                         supply="vdd_tx_neighbours", ramp=tx_ramp))
        lines.append(testbench.termination(name, f"{name}_rx", supply="vdd_neighbours"))

    vectors = " ".join(expression for _, expression in probes)
    # The whole slice's operating point at slow failed every ngspice fallback with the default
    # gmin of 1e-12 S; 1e-10 S across each junction lets gmin stepping finish and adds no
    # current of note. With the extracted receiver the plain solve and the stepping failed
    # again at some codes, and a 1 Gohm shunt from every node to ground, about 1 nA a node,
    # lets dynamic gmin stepping finish at codes 0, 25 and 34.
    # The Newton tolerances abstol and vntol are loosened to save iterations. The 10 ps step
    # that .tran sets also caps the time step, and it must stay, because a 20 ps cap moved the
    # latch-output edges by up to 2.5 ps at typical. At typical, method=trap, trtol=14 and
    # behavioural bench sources without breakpoints each moved the edge error by 0.5 to 1.1 ps
    # for 4 to 21 % fewer Newton iterations, and maxord=3 changed no time point.
    lines.append(f"""
.options {OPTIONS}
.tran 10p {plan.stop:.6g}
.control
run
rusage all
wrdata {data} {vectors}
.endc
.end
""")
    return "\n".join(lines)


def _release_points(release):
    return [(0.0, 0.0), (release, 0.0), (release + WORD_EDGE, 1.0)]


@dataclass
class LaneResult:
    errors: int
    bits: int
    offset: int
    eye_ui: float
    eye_phase: float
    tx_power: float
    rx_power: float
    energy_pj_per_bit: float
    timepoints: int
    cpu_seconds: float
    simulated_bits: int
    window: tuple = (0.0, 0.0)
    crossings: list = field(default_factory=list)
    victim_edge: float = 0.0


def alignment_window(victim_start, divider_edge, words_after_release, link_delay=LINK_DELAY):
    """Lowest and highest whole-UI alignment that the compare may find.

    Victim bit n leaves the data driver input at victim_start + n UI: the mux
    sends the first word's bit 0 SERIALIZER_LATENCY after the clock edge that
    raises the tx word clock, and victim_start adds the mux delay that the
    prerun measures. Bit n is at the data latch output from
    victim_start + LINK_DELAY + n UI.

    The delay code puts every sampling edge in the middle of a bit, so the edge
    at time s samples bit round((s - victim_start - LINK_DELAY) / UI - 1/2). The
    rounding holds while LINK_DELAY is off by less than half a UI less the
    code's phase error, which covers its spread over the corners.

    The rx divider starts on divider_edge, the first rising clock_b edge after
    the reset release, or one 1 GHz cycle later, and each rising word clock
    follows a rising clock_b edge by less than WORD_PERIOD - 1.5 ns. With the
    release midway between two clock_b edges, the first word compared, the
    first after release + words_after_release words, is thus presented by the
    rising clock_b edge at

        divider_edge + WORD_CLOCK_PHASE + words_after_release * WORD_PERIOD + k * CLOCK_PERIOD,

    with k = 0 or 1,

    and its bit 0 was sampled DESERIALIZER_LATENCY earlier. The alignment is
    therefore n or n + 2, with

        n = round((divider_edge + WORD_CLOCK_PHASE + words_after_release * WORD_PERIOD
                   - DESERIALIZER_LATENCY - victim_start - LINK_DELAY) / UI - 1/2)

    and both are taken modulo the PRBS7 period. Any other alignment means that
    the compare has matched something other than the victim's own stream.
    With link_delay from the link model in place of LINK_DELAY, the same
    sum is the model's prediction.
    """
    sample = divider_edge + WORD_CLOCK_PHASE + words_after_release * WORD_PERIOD - DESERIALIZER_LATENCY
    first = round((sample - victim_start - link_delay) / UI - 0.5)
    lowest = first % prbs.PERIOD
    return lowest, lowest + round(CLOCK_PERIOD / UI)


def in_window(offset, window, period=prbs.PERIOD):
    lowest, highest = window
    return (offset - lowest) % period <= highest - lowest


def read_probes(path, probes=None):
    probes = PROBES if probes is None else probes
    columns = spice.read_wrdata(path)
    if len(columns) != 2 * len(probes):
        raise ValueError(f"{path}: {len(columns)} columns, expected {2 * len(probes)}")
    time = np.asarray(columns[0])
    return time, {name: np.asarray(columns[2 * index + 1]) for index, (name, _) in enumerate(probes)}


def received_words(time, probes, vdd, start, sample_delay):
    """RX words read sample_delay after each rising word-clock edge past start."""
    edges = [moment for moment, direction in
             measure.crossings(time, probes["rx_word_clock"], vdd / 2, "rise") if moment > start]
    moments = [edge + sample_delay for edge in edges if edge + sample_delay < time[-1]]
    if not moments:
        raise ValueError("no word-clock edge after the start of the compare window")
    levels = [measure.sample_levels(time, probes[f"rx_word{bit}"], moments, vdd / 2)
              for bit in range(WORD_BITS)]
    words = [sum(int(levels[bit][index]) << bit for bit in range(WORD_BITS))
             for index in range(len(moments))]
    return words, moments


def analyse(plan, data_path, log_text, pattern, start, sample_delay):
    time, probes = read_probes(data_path)
    vdd = plan.corner.vdd
    words, moments = received_words(time, probes, vdd, start, sample_delay)
    received = measure.unpack_words(words)
    errors, compared, offset = measure.compare_bits(received, pattern)

    # latch-output eye over the span of the compared bits, from two words before the first read
    window_start = moments[0] - WORD_PERIOD * 2
    window_stop = moments[-1] - WORD_PERIOD / 2
    data_edges = [(moment, sign) for moment, sign in measure.crossings(time, probes["data_nrz"], vdd / 2)
                  if window_start <= moment <= window_stop]
    width, phase = measure.eye_width([moment for moment, _ in data_edges], UI)

    # the victim's first edge at the driver input, the time origin shared with the link model
    first = agreement.first_edge_bit(plan.sent_bits)
    tx_middle = plan.corner.ground_shift + plan.corner.vdd_tx / 2
    victim_edge = agreement.edge_near(measure.crossings(time, probes["data_line"], tx_middle),
                                      plan.victim_start + first * UI, 1, UI / 2)

    # supply power over whole words
    power_stop = window_start + WORD_PERIOD * math.floor((window_stop - window_start) / WORD_PERIOD)
    tx_power = measure.average_power(time, probes["tx_current"], plan.corner.vdd_tx, window_start,
                                     power_stop)
    rx_power = measure.average_power(time, probes["rx_current"], plan.corner.vdd, window_start,
                                     power_stop)
    energy = measure.energy_per_bit(tx_power + rx_power, BITRATE)
    timepoints, seconds = measure.read_rusage(log_text)
    return LaneResult(errors, compared, offset, width / UI, phase, tx_power, rx_power, energy * 1e12,
                      timepoints, seconds, int(round(plan.stop / UI)), (window_start, window_stop),
                      data_edges, victim_edge)


@dataclass
class MoveResult:
    errors_before: int
    bits_before: int
    alignment_before: int
    errors_after: int
    bits_after: int
    alignment_after: int
    errors_after_best: int
    alignment_change: int
    errors_between: int
    bits_between: int
    before_lead: float
    before_lag: float
    after_lead: float
    after_lag: float
    clock_delay_before: float
    clock_delay_after: float
    timepoints: int
    cpu_seconds: float
    simulated_bits: int

    @property
    def clock_path_change(self):
        return self.clock_delay_after - self.clock_delay_before


def sampling_span(word_edges):
    """From first to last sampling edge of the bits that the words at word_edges present.

    A word's bit 0 is sampled DESERIALIZER_LATENCY before the clock_b edge that
    raises its word clock, so the span is right while the word clock follows
    that edge by less than half a UI, and off by a bit at the ends beyond that.
    """
    if not word_edges:
        raise ValueError("no word-clock edge")
    return (word_edges[0] - DESERIALIZER_LATENCY - UI / 2,
            word_edges[-1] - DESERIALIZER_LATENCY + WORD_PERIOD - UI / 2)


def analyse_move(plan, data_path, log_text, pattern, before, after, sample_delay, clock_delays):
    """The windows before and after a supply move in a lane deck's record.

    before and after are the (start, stop] spans of the rising word-clock edges
    whose words each window reads, sample_delay after each edge. Both windows'
    alignments are given at the first bit of the before window. clock_delays
    maps +1 and -1 to the nominal delay from a rising and a falling clock
    receiver output to the same edge of the sampling clock. Every level is
    read against the RX supply's mid-rail at its moment.
    """
    time, probes = read_probes(data_path, MOVE_PROBES)
    middle = rx_supply(plan.corner, plan.move, time) / 2
    edges = [moment for moment, _ in measure.crossings(time, probes["rx_word_clock"], middle, "rise")
             if before[0] < moment <= after[1] and moment + sample_delay < time[-1]]
    windows = {}
    for name, (start, stop) in (("before", before), ("after", after)):
        windows[name] = [index for index, moment in enumerate(edges) if start < moment <= stop]
        if not windows[name]:
            raise ValueError(f"no word read in the {name} window, {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    moments = [moment + sample_delay for moment in edges]
    levels = [measure.sample_levels(time, probes[f"rx_word{bit}"] - middle, moments, 0.0)
              for bit in range(WORD_BITS)]
    words = [sum(levels[bit][index] << bit for bit in range(WORD_BITS)) for index in range(len(edges))]

    def bits_of(indices):
        return measure.unpack_words([words[index] for index in indices])

    # alignments, all at the before window's first bit
    period = len(pattern)
    first = windows["before"][0]
    errors = measure.errors_by_offset(bits_of(windows["before"]), pattern, least=WORD_BITS)
    alignment_before = int(np.argmin(errors))
    errors_before = int(errors[alignment_before])
    shift = (windows["after"][0] - first) * WORD_BITS
    errors = measure.errors_by_offset(bits_of(windows["after"]), pattern, least=WORD_BITS)
    errors_after = int(errors[(alignment_before + shift) % period])
    best = int(np.argmin(errors))
    errors_after_best = int(errors[best])
    alignment_after = (best - shift) % period
    between = list(range(windows["before"][-1] + 1, windows["after"][0]))
    errors_between = 0
    if between:
        errors = measure.errors_by_offset(bits_of(between), pattern, least=1)
        errors_between = int(errors[(alignment_before + (between[0] - first) * WORD_BITS) % period])

    # sampling edges in the latch-output eye, and the clock path's delay
    data = [moment for moment, _ in measure.crossings(time, probes["data_nrz"], middle)]
    sampling = sorted(moment for name in ("sample_clock", "sample_clock_b")
                      for moment, _ in measure.crossings(time, probes[name], middle, "rise"))
    receiver = measure.crossings(time, probes["clock_nrz"], middle)
    clock = measure.crossings(time, probes["sample_clock"], middle)
    spans = {name: sampling_span([edges[index] for index in indices]) for name, indices in windows.items()}
    # the clock path's delay is followed edge by edge through the move, which can change it by
    # more than the pairing's tolerance
    try:
        tracked = measure.tracked_delays(
            receiver, [(moment, sign) for moment, sign in clock if spans["before"][0] <= moment < spans["after"][1]],
            clock_delays, CLOCK_PERIOD / 4)
    except ValueError as error:
        raise ValueError(f"clock path through the move: {error}") from None
    places, delays = {}, {}
    for name, (low, high) in spans.items():
        try:
            places[name] = measure.sampling_place(data, [moment for moment in sampling if low <= moment < high])
            inside = [delay for moment, delay in tracked if low <= moment < high]
            if not inside:
                raise ValueError("no sampling clock crossing")
            delays[name] = float(np.mean(inside))
        except ValueError as error:
            raise ValueError(f"{name} window: {error}") from None

    timepoints, seconds = measure.read_rusage(log_text)
    return MoveResult(
        errors_before, len(windows["before"]) * WORD_BITS, alignment_before, errors_after,
        len(windows["after"]) * WORD_BITS, alignment_after, errors_after_best,
        measure.offset_change(alignment_before, alignment_after, period), errors_between,
        len(between) * WORD_BITS, *places["before"], *places["after"], delays["before"], delays["after"],
        timepoints, seconds, int(round(plan.stop / UI)))
