import csv
import math
import re
import resource
from pathlib import Path

import numpy as np

from . import lane, measure, sources, spice, testbench

UI = lane.UI
UI_PS = 500
STEP_PS = 5
RESPONSE_UI = 10
RESPONSE_SAMPLES = RESPONSE_UI * UI_PS // STEP_PS + 1
CODES = lane.CODES

RECEIVER_LOAD = "20f"
PAD_LOAD_OHMS = 50
PAD_LOAD = "200f"


class BlockRunError(RuntimeError):
    pass


# waveform measurements

def resample(time, value, start, step, count):
    """value at start, start + step, ... (count points), linear between simulator points."""
    time, value = measure._waveform(time, value)
    start = measure._number(start, "start")
    step = measure._number(step, "step")
    if step <= 0:
        raise ValueError(f"step {step} must be positive")
    if isinstance(count, bool) or not isinstance(count, int) or count < 2:
        raise ValueError(f"count {count!r} must be an integer of at least 2")
    grid = start + step * np.arange(count)
    if grid[0] < time[0] or grid[-1] > time[-1] * (1 + 1e-12):
        raise ValueError(f"samples {grid[0]:g} to {grid[-1]:g} s lie outside the waveform "
                         f"{time[0]:g} to {time[-1]:g} s")
    return np.interp(grid, time, value)


def first_crossing(time, value, level, edge, after):
    """First crossing of level in direction edge ('rise' or 'fall') later than after."""
    found = [moment for moment, _ in measure.crossings(time, value, level, edge) if moment > after]
    if not found:
        raise ValueError(f"no {edge} crossing of {level:g} after {after:g} s")
    return found[0]


def leading_edge(time, value, start, stop, polarity):
    """Half-height time on the leading side of the pulse of sign polarity in [start, stop].

    The height is taken from the value at start, which must be the settled level
    before the pulse.
    """
    time, value = measure._waveform(time, value)
    if polarity not in (1, -1):
        raise ValueError("polarity must be 1 or -1")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    baseline = float(np.interp(start, time, value))
    index = np.flatnonzero(inside)
    top = index[np.argmax(polarity * value[inside])]
    height = polarity * (value[top] - baseline)
    if height <= 0:
        raise ValueError(f"no pulse of polarity {polarity} between {start:g} and {stop:g} s")
    level = baseline + polarity * height / 2
    edge = "rise" if polarity == 1 else "fall"
    found = [moment for moment, _ in measure.crossings(time[:top + 1], value[:top + 1], level, edge)
             if moment >= start]
    if not found:
        raise ValueError(f"pulse at {time[top]:g} s has no leading edge after {start:g} s")
    return found[-1]


def half_height_width(time, value):
    """Full width at half height of the positive pulse around the largest value, from zero."""
    time, value = measure._waveform(time, value)
    top = int(np.argmax(value))
    if value[top] <= 0:
        raise ValueError("no positive pulse")
    half = value[top] / 2
    before = measure.crossings(time[:top + 1], value[:top + 1], half, "rise")
    after = measure.crossings(time[top:], value[top:], half, "fall")
    if not before or not after:
        raise ValueError("the pulse does not cross half its height on both sides")
    return after[0][0] - before[-1][0]


def _mean_phase(times, period):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0:
        raise ValueError("no edge times")
    if not np.all(np.isfinite(times)):
        raise ValueError("an edge time is not finite")
    reference = times[0]
    offsets = [lane.wrap(moment - reference, period) for moment in times]
    return reference + float(np.mean(offsets))


def half_period_shift(first, second, period):
    """How late the second edges fall against half a period after the first edges.

    Both are lists of edge times of a waveform of the given period; the result
    lies within half a period either way.
    """
    period = measure._number(period, "period")
    if period <= 0:
        raise ValueError(f"period {period} must be positive")
    return lane.wrap(_mean_phase(second, period) - _mean_phase(first, period) - period / 2, period)


def bias_recovery(time, bias, edge, ui, fit_start, fit_stop):
    """(rest, step, tau) of the bias node after an isolated edge at time edge.

    rest is the bias at the edge. The decay is fitted as an exponential of the
    bias less rest over [fit_start, fit_stop], and step is that exponential's
    value one ui after the edge, so that the fast settling of the decoupling
    just after the pulse does not shorten tau.
    """
    time, bias = measure._waveform(time, bias)
    if not time[0] <= edge < edge + ui <= fit_start < fit_stop <= time[-1]:
        raise ValueError("edge, one ui after it and the fit window must lie in order inside the waveform")
    rest = float(np.interp(edge, time, bias))
    inside = (time >= fit_start) & (time <= fit_stop)
    if np.count_nonzero(inside) < 3:
        raise ValueError("fewer than three samples in the fit window")
    excess = bias[inside] - rest
    sign = 1.0 if excess[0] > 0 else -1.0
    if np.any(sign * excess <= 0):
        raise ValueError("the bias returns through its rest value inside the fit window")
    slope, intercept = np.polyfit(time[inside] - (edge + ui), np.log(sign * excess), 1)
    # a decay of less than 1 % over the window is no decay that this window can time
    if slope >= 0 or -1.0 / slope > 100 * (fit_stop - fit_start):
        raise ValueError("the bias does not decay measurably in the fit window")
    return rest, sign * float(np.exp(intercept)), float(-1.0 / slope)


def interior_points(low, high, count):
    """count points evenly inside (low, high)."""
    if not low < high:
        raise ValueError(f"low {low} is not below high {high}")
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"count {count!r} must be a positive integer")
    return [low + (high - low) * (index + 1) / (count + 1) for index in range(count)]


def bracket(scales, toggled, low, high):
    """Narrowest (low, high) with no toggle at low and a toggle at high.

    scales and toggled are the tried scale factors and whether each toggled the
    latch; every toggle must lie above every scale that did not toggle.
    """
    scales = [float(scale) for scale in scales]
    if len(scales) != len(toggled) or not scales:
        raise ValueError("scales and results must be equal, non-empty lists")
    quiet = [scale for scale, flag in zip(scales, toggled) if not flag] + [low]
    toggling = [scale for scale, flag in zip(scales, toggled) if flag] + [high]
    new_low, new_high = max(quiet), min(toggling)
    if new_low >= new_high:
        raise BlockRunError(f"the latch toggles at scale {new_high:g} but not at {new_low:g} above it")
    return new_low, new_high


def overdrives(smallest, largest, count):
    """count overdrives from smallest to largest, evenly on a log scale."""
    if not 0 < smallest < largest:
        raise ValueError(f"overdrives {smallest} to {largest} must be positive and increasing")
    if isinstance(count, bool) or not isinstance(count, int) or count < 2:
        raise ValueError(f"count {count!r} must be an integer of at least 2")
    return [float(value) for value in np.geomspace(smallest, largest, count)]


def receiver_delay(time, pad, output, threshold, polarity, vdd, after):
    """Output 50 % crossing less the time the pad crosses polarity * threshold, after after."""
    edge = "rise" if polarity == 1 else "fall"
    if polarity not in (1, -1):
        raise ValueError("polarity must be 1 or -1")
    if threshold <= 0:
        raise ValueError(f"threshold {threshold} must be positive")
    pad_time = first_crossing(time, pad, polarity * threshold, edge, after)
    output_time = first_crossing(time, output, vdd / 2, edge, after)
    return output_time - pad_time


def aperture(windows):
    """(centre, width, setup, hold) of the window that holds every case's aperture.

    windows maps (case, 'setup') and (case, 'hold') to the bounds in ps, as the
    sampler aperture search returns them: data must settle setup before the clock
    edge and stay hold after it. The latest setup and hold of all cases are kept,
    so the window is [-setup, hold] after the clock edge.
    """
    cases = list(dict.fromkeys(key[0] for key in windows))
    if not cases:
        raise ValueError("no cases")
    for case in cases:
        for kind in ("setup", "hold"):
            value = windows.get((case, kind))
            if value is None:
                raise ValueError(f"case {case} has no {kind} bound")
            measure._number(value, f"{kind} of {case}")
    setup = max(windows[(case, "setup")] for case in cases)
    hold = max(windows[(case, "hold")] for case in cases)
    return (hold - setup) / 2, setup + hold, setup, hold


_SPACING = re.compile(r"^clock to clock_b rising edge spacing at code (\d+) is (\S+) ps$", re.MULTILINE)


def read_delay_table(table_text, log_text):
    """(rise, fall) lists in ps over the 64 codes from the delay-line deck's table and log.

    The table's fall column ends at the clock's falling edge. The sampler and the
    divider take clock_b's rising edge, so the fall delays are moved by clock_b's
    lag behind the clock's fall, which the log gives at codes 0 and 63 through
    the rising-edge spacing of clock and clock_b (the input is high for exactly
    half of its 1 ns period). The lag is interpolated over the codes between.
    The table and the log may each join the runs of several parts of the code
    range.
    """
    rows = list(csv.DictReader(table_text.splitlines()))
    delays = {}
    for number, row in enumerate(rows, 2):
        try:
            code = int(row["code"])
            rise = float(row["rise_ps"])
            fall = float(row["fall_ps"])
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"delay table line {number} is not code,rise_ps,fall_ps") from None
        if not (math.isfinite(rise) and math.isfinite(fall)) or rise <= 0 or fall <= 0:
            raise ValueError(f"delay table line {number}: delays must be positive")
        if code in delays:
            raise ValueError(f"delay table repeats code {code}")
        delays[code] = (rise, fall)
    if sorted(delays) != list(range(CODES)):
        raise ValueError(f"delay table holds codes {sorted(delays)[:3]}..., not 0 to {CODES - 1}")

    spacings = {}
    for match in _SPACING.finditer(log_text):
        code = int(match.group(1))
        if code in spacings:
            raise ValueError(f"delay-line log gives the clock to clock_b spacing at code {code} twice")
        try:
            spacings[code] = float(match.group(2))
        except ValueError:
            raise ValueError(f"clock to clock_b spacing '{match.group(0)}' is not numeric") from None
    if sorted(spacings) != [0, CODES - 1]:
        raise ValueError(f"delay-line log gives the clock to clock_b spacing at codes {sorted(spacings)}, "
                         f"not at 0 and {CODES - 1}")
    spacing = [spacings[0], spacings[CODES - 1]]
    if not all(math.isfinite(value) for value in spacing):
        raise ValueError(f"clock to clock_b spacing {spacing} is not finite")
    rise = [delays[code][0] for code in range(CODES)]
    fall = [delays[code][1] for code in range(CODES)]
    half = lane.CLOCK_PERIOD * 1e12 / 2
    lag = [rise[code] + spacing[index] - half - fall[code] for index, code in enumerate((0, CODES - 1))]
    corrected = [fall[code] + lag[0] + (lag[1] - lag[0]) * code / (CODES - 1) for code in range(CODES)]
    return rise, corrected, lag


# parameter file

FIELDS = (
    "ui_ps", "response_step_ps", "edge_rise_mv", "edge_fall_mv", "fext_rise_mv", "fext_fall_mv",
    "bias_step_mv", "bias_tau_ps", "tx_edge_offset_ps", "clock_duty_error_ps", "rx_set_mv",
    "rx_reset_mv", "rx_overdrive_mv", "rx_delay_rise_ps", "rx_delay_fall_ps", "delay_rise_ps",
    "delay_fall_ps", "aperture_centre_ps", "aperture_width_ps", "lane_aggressor_delay_ps",
    "lane_victim_bits", "lane_left_bits", "lane_right_bits",
)
RESPONSES = ("edge_rise_mv", "edge_fall_mv", "fext_rise_mv", "fext_fall_mv")
RECEIVER_CURVES = ("rx_overdrive_mv", "rx_delay_rise_ps", "rx_delay_fall_ps")
TABLES = ("delay_rise_ps", "delay_fall_ps")
BITS = ("lane_victim_bits", "lane_left_bits", "lane_right_bits")


def _expected_lengths(values):
    lengths = {name: 1 for name in FIELDS}
    lengths["tx_edge_offset_ps"] = len(EDGE_CLASSES)
    step = values.get("response_step_ps")
    if step is None or np.size(step) != 1:
        raise ValueError("response_step_ps must be one number")
    step = float(np.ravel(step)[0])
    if not 1 <= step <= 10:
        raise ValueError(f"response_step_ps {step} lies outside 1 to 10")
    shortest = math.ceil(RESPONSE_UI * UI_PS / step) + 1
    response_length = np.size(values.get("edge_rise_mv", []))
    if response_length < shortest:
        raise ValueError(f"edge_rise_mv holds {response_length} values, fewer than 10 UI")
    for name in RESPONSES:
        lengths[name] = response_length
    curve_length = np.size(values.get("rx_overdrive_mv", []))
    if curve_length < 2:
        raise ValueError("rx_overdrive_mv needs at least two points")
    for name in RECEIVER_CURVES:
        lengths[name] = curve_length
    for name in TABLES:
        lengths[name] = CODES
    for name in BITS:
        length = np.size(values.get(name, []))
        if length < 1:
            raise ValueError(f"{name} is empty")
        lengths[name] = length
    return lengths


def _format(name, value):
    if name in BITS:
        if value not in (0, 1) or isinstance(value, float):
            raise ValueError(f"{name} holds {value!r}, not a bit")
        return str(int(value))
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} holds a value that is not finite")
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def parameter_text(values, comments=()):
    """Text of the parameter file, every field once, in the order of FIELDS."""
    unknown = sorted(set(values) - set(FIELDS))
    if unknown:
        raise ValueError(f"unknown fields {unknown}")
    missing = [name for name in FIELDS if name not in values]
    if missing:
        raise ValueError(f"missing fields {missing}")
    lengths = _expected_lengths(values)
    lines = [f"# {comment}" for comment in comments]
    for name in FIELDS:
        items = list(values[name]) if name in BITS else list(np.ravel(values[name]))
        if len(items) != lengths[name]:
            raise ValueError(f"{name} holds {len(items)} values, expected {lengths[name]}")
        lines.append(f"{name} = " + " ".join(_format(name, item) for item in items))
    return "\n".join(lines) + "\n"


def read_parameter_text(text):
    """Fields of a parameter file as lists of floats; any unparsed or repeated line raises."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        body = line.split("#", 1)[0].strip()
        if not body:
            continue
        name, equals, rest = body.partition("=")
        name = name.strip()
        if not equals or not name:
            raise ValueError(f"line {number}: not 'name = values'")
        if name in values:
            raise ValueError(f"line {number}: {name} repeated")
        try:
            values[name] = [float(item) for item in rest.split()]
        except ValueError:
            raise ValueError(f"line {number}: {name} holds a value that is not a number") from None
        if not values[name]:
            raise ValueError(f"line {number}: {name} has no value")
    return values


def write_parameters(path, values, comments=()):
    Path(path).write_text(parameter_text(values, comments))


# decks

def _includes(header, netlist, channel=False):
    lines = [f".include {header}", f".include {netlist}"]
    if channel:
        lines.append(f".include {spice.CHANNEL}")
    return "\n".join(lines)


TX_SUPPLIES = """vground_tx vss_tx 0 {ground_shift}
vsupply_tx vdd_tx vss_tx {vdd_tx}
vsupply_rx vdd 0 {vdd}
"""


def _driver_input(name, bits):
    return testbench.driven_line(name, f"{name}_tx", bits, 0.0)


def _muxed_driver_input(name, bits):
    """The victim's driver fed by a mux_2to1 tied 1, 0, which forwards the source as the data
    mux forwards its selected bit, so the driver sees the lane's own input edges.

    The mux's odd latch is open only while its clock input is high, so before the first rise
    its held node floats; at fast the operating point left it high, so the output was high
    from the start and the first rise never came.
    The initial condition holds it at the odd input's level, vss_tx.
    """
    pwl = sources.pwl_text(bits, UI, testbench.AGGRESSOR_EDGE, 0, "{vdd_tx}", 0.0)
    return (f"v{name} {name}_source vss_tx {pwl}\n"
            f"r{name} {name}_source {name}_select {testbench.AGGRESSOR_SOURCE_OHMS}\n"
            f"x{name}_mux vdd_tx vss_tx {name}_select {name}_input vdd_tx vss_tx mux_2to1\n"
            f"x{name}_driver {name}_input {name}_tx vdd_tx vss_tx tx_driver\n"
            f".ic v(x{name}_mux.odd_held)={{ground_shift}}\n")


def _rx_pad(name):
    return (f"x{name}_termination {name}_rx {name}_bias vdd 0 rx_termination\n"
            f"x{name}_receiver {name}_rx {name}_output vdd 0 pulse_receiver\n"
            f"x{name}_load {name}_output 0 cparasitic c={RECEIVER_LOAD}\n")


# edge deck timing, in bits of the driver-input sources
LEFT_RISE_BIT = 1
LEFT_FALL_BIT = 13
VICTIM_RISE_BIT = 25
VICTIM_FALL_BIT = 49
EDGE_STOP = (VICTIM_FALL_BIT + RESPONSE_UI) * UI + 0.5e-9
BIAS_FIT_DELAY = 5e-9
EDGE_PROBES = ("v(victim_input,vss_tx)", "v(left_input,vss_tx)", "v(victim_rx)", "v(victim_bias)")


def _steps(rises, falls, count):
    level, bits = 0, []
    for bit in range(count):
        if bit in rises:
            level = 1
        if bit in falls:
            level = 0
        bits.append(level)
    return bits


def edge_deck(corner, header, netlist):
    count = VICTIM_FALL_BIT + RESPONSE_UI + 2
    victim = _steps({VICTIM_RISE_BIT}, {VICTIM_FALL_BIT}, count)
    left = _steps({LEFT_RISE_BIT}, {LEFT_FALL_BIT}, count)
    right = [0] * count
    parts = [f"* edge responses of driver, channel, termination and receiver, {corner}",
             _includes(header, netlist, channel=True), TX_SUPPLIES,
             _muxed_driver_input("victim", victim), _driver_input("left", left), _driver_input("right", right),
             "xtrace left_tx victim_tx right_tx left_rx victim_rx right_rx vss_tx 0 package_trace\n",
             _rx_pad("victim"), _rx_pad("left"), _rx_pad("right"),
             f""".options method=gear reltol=1e-4
.control
tran 1p {EDGE_STOP:.6g} 0 20p
wrdata edge.dat {' '.join(EDGE_PROBES)}
.endc
.end
"""]
    return "\n".join(parts)


def analyse_edges(path, vdd_tx):
    """Responses in mV on the STEP_PS grid and the bias recovery from the edge deck's waveforms.

    Pad minus bias carries a slow tail of a fraction of a millivolt after each
    edge (the receiver's self-bias pulls the pad toward its own trip point while
    the bias is away from rest), which the next edge's response must not hold.
    """
    columns = spice.read_wrdata(path)
    if len(columns) != 2 * len(EDGE_PROBES):
        raise ValueError(f"{path}: {len(columns)} columns, expected {2 * len(EDGE_PROBES)}")
    time = np.asarray(columns[0])
    victim_input, left_input, pad, bias = (np.asarray(columns[index]) for index in (1, 3, 5, 7))
    difference = pad - bias
    half = vdd_tx / 2

    moments = {
        "edge_rise_mv": first_crossing(time, victim_input, half, "rise", (VICTIM_RISE_BIT - 0.5) * UI),
        "edge_fall_mv": first_crossing(time, victim_input, half, "fall", (VICTIM_FALL_BIT - 0.5) * UI),
        "fext_rise_mv": first_crossing(time, left_input, half, "rise", (LEFT_RISE_BIT - 0.5) * UI),
        "fext_fall_mv": first_crossing(time, left_input, half, "fall", (LEFT_FALL_BIT - 0.5) * UI),
    }
    # each response is taken from the level at its own edge, so the slow tail
    # that the edge before leaves is not counted twice
    responses = {}
    for name, moment in moments.items():
        samples = resample(time, difference, moment, STEP_PS * 1e-12, RESPONSE_SAMPLES)
        responses[name] = 1e3 * (samples - samples[0])

    rise = moments["edge_rise_mv"]
    rest, step, tau = bias_recovery(time, bias, rise, UI, rise + BIAS_FIT_DELAY,
                                    moments["edge_fall_mv"] - 0.1e-9)
    raw_step = float(np.interp(rise + UI, time, bias)) - rest
    fall = moments["edge_fall_mv"]
    fall_step = float(np.interp(fall + UI, time, bias) - np.interp(fall, time, bias))
    return {
        "responses": responses,
        "moments": moments,
        "bias_rest": rest,
        "bias_step": step,
        "bias_tau": tau,
        "bias_raw_step": raw_step,
        "bias_fall_raw_step": fall_step,
    }


# tx duty deck: the mux and driver for data and for the forwarded clock

DUTY_PATTERN = [0, 1, 1, 0, 0, 0, 1, 1]
DUTY_REPEATS = 3
DUTY_SKIP_BITS = len(DUTY_PATTERN)
SELECT_CHANGE = 25e-12
DUTY_PROBES = ("v(data_pad,vss_tx)", "v(clock_pad,vss_tx)", "v(data_line,vss_tx)", "v(clock_line,vss_tx)")
EDGE_CLASSES = ((0, 1), (0, -1), (1, 1), (1, -1))


def duty_deck(corner, header, netlist):
    bits = DUTY_PATTERN * DUTY_REPEATS
    even = bits[0::2]
    odd = bits[1::2]
    period = lane.CLOCK_PERIOD
    stop = lane.FIRST_CLOCK_EDGE + len(bits) * UI + UI
    lines = [f"* mux and driver edges at the mux output and the tx pad, data and forwarded clock, {corner}",
             _includes(header, netlist), TX_SUPPLIES,
             f"vclock clock_source vss_tx PULSE(0 {{vdd_tx}} {period / 4:.6g} {lane.CLOCK_EDGE:.6g} "
             f"{lane.CLOCK_EDGE:.6g} {period / 2 - lane.CLOCK_EDGE:.6g} {period:.6g})",
             f"rclock clock_source clock_1g {lane.CLOCK_SOURCE_OHMS}"]
    # even and odd change in the middle of the clock's low phase, as the serializer's do
    for name, half in (("even", even), ("odd", odd)):
        pwl = sources.pwl_text(half, period, lane.WORD_EDGE, 0, "{vdd_tx}", SELECT_CHANGE)
        lines.append(f"v{name} {name}_source vss_tx {pwl}")
        lines.append(f"r{name} {name}_source {name} {lane.WORD_SOURCE_OHMS}")
    lines += [
        "* the divider loads clock_1g as in the slice",
        "xtx_divider clock_1g vdd_tx clock_500m clock_250m vdd_tx vss_tx tx_clock_divider",
        "xdata_mux even odd clock_1g data_line vdd_tx vss_tx mux_2to1",
        "xclock_mux vdd_tx vss_tx clock_1g clock_line vdd_tx vss_tx mux_2to1",
        "xdata_driver data_line data_pad vdd_tx vss_tx tx_driver",
        "xclock_driver clock_line clock_pad vdd_tx vss_tx tx_driver",
        "* each pad sees the line's impedance and its pad capacitance",
        f"rdata_line data_pad vss_tx {PAD_LOAD_OHMS}",
        f"xdata_pad data_pad vss_tx cparasitic c={PAD_LOAD}",
        f"rclock_line clock_pad vss_tx {PAD_LOAD_OHMS}",
        f"xclock_pad clock_pad vss_tx cparasitic c={PAD_LOAD}",
        ".options method=gear reltol=1e-4",
        ".control",
        f"tran 1p {stop:.6g} 0 10p",
        f"wrdata duty.dat {' '.join(DUTY_PROBES)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def boundary_time(bit):
    """Nominal start of bit at the mux select: even bits on the clock's rise, odd on its fall."""
    return lane.FIRST_CLOCK_EDGE + bit * UI


def analyse_duty(path, vdd_tx):
    columns = spice.read_wrdata(path)
    if len(columns) != 2 * len(DUTY_PROBES):
        raise ValueError(f"{path}: {len(columns)} columns, expected {2 * len(DUTY_PROBES)}")
    time = np.asarray(columns[0])
    data_pad, clock_pad, data_line, clock_line = (np.asarray(columns[index]) for index in (1, 3, 5, 7))
    bits = DUTY_PATTERN * DUTY_REPEATS

    # data edges at the pad and at the mux output, by bit parity and direction
    pad_edges = {key: [] for key in EDGE_CLASSES}
    line_offsets = {key: [] for key in EDGE_CLASSES}
    mux_edges = []
    for bit in range(DUTY_SKIP_BITS, len(bits)):
        if bits[bit] == bits[bit - 1]:
            continue
        polarity = 1 if bits[bit] else -1
        start = boundary_time(bit)
        pad_edges[(bit % 2, polarity)].append(leading_edge(time, data_pad, start, start + UI, polarity))
        edge = "rise" if polarity == 1 else "fall"
        line_offsets[(bit % 2, polarity)].append(
            first_crossing(time, data_line, vdd_tx / 2, edge, start - 0.2 * UI) - start)
        low, high = (0.1, 0.9) if polarity == 1 else (0.9, 0.1)
        mux_edges.append(first_crossing(time, data_line, high * vdd_tx, edge, start - 0.2 * UI)
                         - first_crossing(time, data_line, low * vdd_tx, edge, start - 0.2 * UI))
    for key, found in line_offsets.items():
        if not found:
            raise ValueError(f"{path}: no data edges of parity {key[0]} and direction {key[1]}")
    period = lane.CLOCK_PERIOD
    rise_shift = half_period_shift(pad_edges[(0, 1)], pad_edges[(1, 1)], period)
    fall_shift = half_period_shift(pad_edges[(0, -1)], pad_edges[(1, -1)], period)
    delays = [float(np.mean(line_offsets[key])) for key in EDGE_CLASSES]

    # forwarded clock at the mux output and at the pad
    clock_rises, clock_falls, pad_rises, pad_falls = [], [], [], []
    for bit in range(DUTY_SKIP_BITS, len(bits)):
        start = boundary_time(bit)
        polarity = 1 if bit % 2 == 0 else -1
        edge = "rise" if polarity == 1 else "fall"
        (clock_rises if polarity == 1 else clock_falls).append(
            first_crossing(time, clock_line, vdd_tx / 2, edge, start - 0.2 * UI))
        (pad_rises if polarity == 1 else pad_falls).append(
            leading_edge(time, clock_pad, start, start + UI, polarity))
    return {
        "tx_edge_offset": [delay - delays[0] for delay in delays],
        "tx_duty": (rise_shift + fall_shift) / 2,
        "tx_duty_rising": rise_shift,
        "tx_duty_falling": fall_shift,
        "clock_duty": half_period_shift(clock_rises, clock_falls, period),
        "clock_pad_duty": half_period_shift(pad_rises, pad_falls, period),
        "edges": sum(len(found) for found in pad_edges.values()),
        "mux_delay": float(np.mean(sum(line_offsets.values(), []))),
        "mux_edge": float(np.mean(mux_edges)),
    }


# receiver decks: the termination and receiver driven with the scaled pad response

PWL_STEP = 10e-12
PREPULSE_STEP = 25e-12
PREPULSE_UI = 1.5
PULSE_UI = 2
PREPULSE_START = 0.1e-9
TEST_START = 1.0e-9
RECEIVER_STOP = TEST_START + 2.4e-9


def _pulse_points(response_mv, scale, start, step, length):
    stride = int(round(step * 1e12 / STEP_PS))
    values = np.asarray(response_mv)[::stride][:int(round(length / step)) + 1] * scale / 1e3
    times = start + step * np.arange(values.size)
    points = list(zip(times, values))
    points.append((times[-1] + step, 0.0))
    return points


def pad_source(response_mv, opposite_mv, scale):
    """PWL text of pad minus bias: the head of the full opposite pulse, then the scaled test pulse."""
    points = [(0.0, 0.0)]
    points += _pulse_points(opposite_mv, 1.0, PREPULSE_START, PREPULSE_STEP, PREPULSE_UI * UI)
    points += _pulse_points(response_mv, scale, TEST_START, PWL_STEP, PULSE_UI * UI)
    return "PWL(" + " ".join(f"{moment:.6g} {value:.6g}" for moment, value in points) + ")"


def receiver_deck(corner, header, netlist, copies, stop=RECEIVER_STOP):
    """copies is a list of (polarity, scale, response, opposite) tuples."""
    lines = [f"* pulse receiver against the scaled pad pulse, {corner}, {len(copies)} copies",
             _includes(header, netlist), "vsupply vdd 0 {vdd}"]
    probes = []
    for index, (_, scale, response, opposite) in enumerate(copies):
        # the pad is driven against the bias node, so the bias stays at rest
        lines += [
            f"xtermination{index} pad{index} bias{index} vdd 0 rx_termination",
            f"xreceiver{index} pad{index} output{index} vdd 0 pulse_receiver",
            f"xload{index} output{index} 0 cparasitic c={RECEIVER_LOAD}",
            f"vpad{index} pad{index} bias{index} {pad_source(response, opposite, scale)}",
        ]
        probes += [f"v(pad{index},bias{index})", f"v(output{index})"]
    lines += [".options method=gear reltol=1e-4", ".control", f"tran 1p {stop:.6g} 0 10p",
              f"wrdata receiver.dat {' '.join(probes)}", ".endc", ".end", ""]
    return "\n".join(lines)


def read_copies(path, count):
    columns = spice.read_wrdata(path)
    if len(columns) != 4 * count:
        raise ValueError(f"{path}: {len(columns)} columns, expected {4 * count}")
    time = np.asarray(columns[0])
    return time, [(np.asarray(columns[4 * index + 1]), np.asarray(columns[4 * index + 3]))
                  for index in range(count)]


def latch_results(time, waves, polarities, vdd):
    """Whether each copy's output toggled on its test pulse; the prepulse must have set it opposite.

    Toggled means within 20 % of the new rail at the end of the run. Near the
    threshold the latch can take well over a nanosecond to resolve at the slow
    corner, and an output still on its way at the end counts as not toggled.
    """
    results = []
    for index, ((_, output), polarity) in enumerate(zip(waves, polarities)):
        before = float(np.interp(TEST_START, time, output)) / vdd
        after = float(output[-1]) / vdd
        if polarity * (before - 0.5) > -0.3:
            raise BlockRunError(f"copy {index}: the prepulse left the output at {before:.2f} vdd")
        results.append(polarity * (after - 0.5) > 0.3)
    return results


# cpu accounting

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed_run(text, folder, name, costs):
    """spice.run, adding the deck's CPU seconds to costs[name]; one run at a time per process."""
    before = children_cpu()
    log = spice.run(text, folder, name)
    costs[name] = costs.get(name, 0.0) + children_cpu() - before
    return log


# runs

def run_edges(corner, header, netlist, folder, costs):
    folder = Path(folder) / "edges"
    timed_run(edge_deck(corner.name, header, netlist), folder, "edges", costs)
    return analyse_edges(folder / "edge.dat", corner.vdd_tx)


def run_duty(corner, header, netlist, folder, costs):
    folder = Path(folder) / "duty"
    timed_run(duty_deck(corner.name, header, netlist), folder, "duty", costs)
    return analyse_duty(folder / "duty.dat", corner.vdd_tx)


THRESHOLD_POINTS = 3
THRESHOLD_RESOLUTION_MV = 0.25
THRESHOLD_ROUNDS = 8
OVERDRIVE_COUNT = 6
SMALLEST_OVERDRIVE_MV = 10.0


def _receiver_run(corner, header, netlist, folder, name, copies, costs):
    run_folder = Path(folder) / name
    timed_run(receiver_deck(corner.name, header, netlist, copies), run_folder, name, costs)
    return read_copies(run_folder / "receiver.dat", len(copies))


def receiver_search(corner, header, netlist, responses, folder, costs):
    """Set and reset thresholds in mV and the delay against overdrive, both output edges.

    The thresholds are the smallest scaled pad pulse that toggles the latch.
    Each round tries a few evenly spaced scales inside the bracket left by the
    last, and the first round also checks that the full pulse toggles.
    """
    rise, fall = np.asarray(responses["edge_rise_mv"]), np.asarray(responses["edge_fall_mv"])
    shapes = {1: (rise, fall), -1: (fall, rise)}
    peaks = {1: float(np.max(rise)), -1: float(-np.min(fall))}
    if min(peaks.values()) <= 0:
        raise BlockRunError("an edge response has no pulse of its own sign")
    limits = {1: (0.0, 1.0), -1: (0.0, 1.0)}

    number = 0
    while True:
        open_polarities = [polarity for polarity in (1, -1)
                           if (limits[polarity][1] - limits[polarity][0]) * peaks[polarity] > THRESHOLD_RESOLUTION_MV]
        if not open_polarities:
            break
        number += 1
        if number > THRESHOLD_ROUNDS:
            raise BlockRunError(f"the thresholds are not within {THRESHOLD_RESOLUTION_MV} mV "
                                f"after {THRESHOLD_ROUNDS} rounds")
        plan = []
        for polarity in open_polarities:
            scales = interior_points(*limits[polarity], THRESHOLD_POINTS)
            if number == 1:
                scales.append(1.0)
            plan += [(polarity, scale) for scale in scales]
        time, waves = _receiver_run(corner, header, netlist, folder, f"threshold{number}",
                                    [(polarity, scale, *shapes[polarity]) for polarity, scale in plan], costs)
        toggled = latch_results(time, waves, [polarity for polarity, _ in plan], corner.vdd)
        for polarity in open_polarities:
            mine = [(scale, flag) for (sign, scale), flag in zip(plan, toggled) if sign == polarity]
            if number == 1 and not mine[-1][1]:
                raise BlockRunError(f"the full pad pulse of polarity {polarity} does not toggle the latch")
            limits[polarity] = bracket([scale for scale, _ in mine], [flag for _, flag in mine],
                                       *limits[polarity])
    thresholds = {polarity: limits[polarity][1] * peaks[polarity] for polarity in (1, -1)}

    largest = min(peaks[polarity] - thresholds[polarity] for polarity in (1, -1))
    if largest <= SMALLEST_OVERDRIVE_MV:
        raise BlockRunError(f"the full pulse overdrives the threshold by only {largest:.1f} mV")
    points = overdrives(SMALLEST_OVERDRIVE_MV, largest, OVERDRIVE_COUNT)
    plan = [(polarity, (thresholds[polarity] + overdrive) / peaks[polarity])
            for polarity in (1, -1) for overdrive in points]
    time, waves = _receiver_run(corner, header, netlist, folder, "overdrive",
                                [(polarity, scale, *shapes[polarity]) for polarity, scale in plan], costs)
    if not all(latch_results(time, waves, [polarity for polarity, _ in plan], corner.vdd)):
        raise BlockRunError("a pulse above the threshold did not toggle the latch")
    delays = {1: [], -1: []}
    for (polarity, _), (pad, output) in zip(plan, waves):
        delays[polarity].append(1e12 * receiver_delay(time, pad, output, thresholds[polarity] / 1e3, polarity,
                                                      corner.vdd, TEST_START))
    return {
        "set_mv": thresholds[1],
        "reset_mv": thresholds[-1],
        "resolution_mv": {polarity: (limits[polarity][1] - limits[polarity][0]) * peaks[polarity]
                          for polarity in (1, -1)},
        "overdrive_mv": points,
        "delay_rise_ps": delays[1],
        "delay_fall_ps": delays[-1],
    }


DELAY_PARTS = 4


def delay_parts(count=DELAY_PARTS):
    """The 64 codes as count runs of adjacent codes, (first, last) each, as even as they go."""
    if not 1 <= count <= CODES:
        raise ValueError(f"{count} parts of {CODES} codes")
    edges = [round(index * CODES / count) for index in range(count + 1)]
    return [(edges[index], edges[index + 1] - 1) for index in range(count)]


def delay_line_deck(header, netlist, first=0, last=CODES - 1):
    """Codes first to last of benches/delay_line.sp's table with the corner's models and cells,
    without the code-step runs, which the model does not read."""
    title, body = (spice.ROOT / "benches" / "delay_line.sp").read_text().split("\n", 1)
    for line, value in ((".param code_step=1\n", ".param code_step=0\n"),
                        (".param first_code=0 last_code=63\n", f".param first_code={first} last_code={last}\n")):
        if body.count(line) != 1:
            raise BlockRunError(f"benches/delay_line.sp: no single '{line.strip()}' line to set")
        body = body.replace(line, value)
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


def run_delay_part(header, netlist, folder, first, last):
    """One run of codes first to last: its table text, its log and its CPU seconds."""
    name = f"delay_line_{first}_{last}"
    folder = Path(folder) / name
    costs = {}
    log = timed_run(delay_line_deck(header, netlist, first, last), folder, name, costs)
    table = folder / "delay_table.csv"
    if not table.exists():
        raise FileNotFoundError(table)
    return table.read_text(), log, costs


def join_delay_parts(parts):
    """One table text and one log text from the parts' (table, log) pairs; each table keeps its
    header line, and only the first one's is kept."""
    tables, logs = [], []
    for index, (table, log) in enumerate(parts):
        lines = table.splitlines()
        if not lines or lines[0].strip() != "code,rise_ps,fall_ps":
            raise ValueError(f"delay table of part {index + 1} has no header line")
        tables.extend(lines if index == 0 else lines[1:])
        logs.append(log)
    return "\n".join(tables) + "\n", "\n".join(logs)
