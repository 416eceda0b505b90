import argparse
import importlib.util
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from pulselane import agreement, deckcheck, lane, measure, prbs, spice  # noqa: E402

# loaded by path, so that the model's source folder can never stand in for it, and registered
# so that the block runs' worker processes find its functions by name
_spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parent / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
sys.modules["model_bench"] = model_bench
_spec.loader.exec_module(model_bench)

ROOT = spice.ROOT
# the prerun runs beside the block runs at a fixed code, and the delay table moves its rx
# divider edges to the lane's code
PRERUN_CODE = 0
PRERUN_STOP = 10.5e-9
PRERUN_SETTLE = 4e-9
MUX_DELAY_SPREAD = 20e-12
RX_RESET_AFTER = 5e-9

# two words after the release the word read is PRBS7 over its whole eye and power window,
# and 16 words give 128 bits, every one of the 127 of a PRBS7 period and one more; the
# compare must keep every one of them
COMPARE_AFTER_WORDS = 2
COMPARE_WORDS = 16
LEAST_BITS = COMPARE_WORDS * lane.WORD_BITS
SAMPLE_DELAY = lane.WORD_PERIOD / 2

# a model edge more than half a UI from every transistor edge is a different bit's edge
EDGE_TOLERANCE = lane.UI / 2

# with a supply move, counted on from the compare's start: a window read before the move, the
# ramp, a settling time and a window after it of every bit of a PRBS7 period and one more
BEFORE_WORDS = 4
RAMP_TIME = 30e-9
SETTLE_WORDS = 2
AFTER_WORDS = 16
LEAST_BITS_BEFORE = BEFORE_WORDS * lane.WORD_BITS
LEAST_BITS_AFTER = AFTER_WORDS * lane.WORD_BITS


def diagnostic(line):
    # sign-off reads every name = value of the lane log as a lane figure
    print(line.replace("=", " is "))


def model_lines(text):
    """The model's output for the lane log: its figures as 'model NAME VALUE', the rest as it came."""
    lines = []
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip() and " " not in name.strip():
            lines.append(f"model {name.strip()} {value.strip()}")
        else:
            lines.append(f"model: {line.replace('=', ' is ')}")
    return lines


PRERUN_PROBES = [("tx_word_clock", "v(tx_word_clock)"), ("tx_clock_line", "v(xslice.clock_line)"),
                 ("divider_clock", "v(xslice.clock_b)")]


def deck_check(corner, move=None):
    """The check of a lane deck at corner, with a declared supply move if any; under sign-off
    every drawn block must be simulated as its extracted netlist."""
    def check(path):
        drawn = deckcheck.drawn_blocks() if spice.environment_files() else ()
        return deckcheck.check_lane_deck(path, drawn, corner=corner, move=move)
    return check


def move_argument(text):
    try:
        return lane.parse_move(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def start_prerun(corner, code, header, netlist, folder):
    """Short run of the whole slice at a delay code, started and left running: the tx
    word-clock phase, the tx mux delay and the rx divider's clock edges."""
    plan = lane.LanePlan(corner, code, lane.WORD_LAUNCH, 2 * PRERUN_STOP, PRERUN_STOP,
                         prbs.prbs7(4 * lane.WORD_BITS))
    text = lane.lane_deck(plan, header, netlist, PRERUN_PROBES, "prerun.dat")
    return spice.start(text, folder, "prerun", check=deck_check(corner))


def finish_prerun(running, corner, folder, clock_b_shift=0.0):
    """First tx word-clock edge, rx divider clock edges and tx mux delay of a started prerun.

    The divider's edges are moved by clock_b_shift, the delay table's difference of clock_b
    from the prerun's code to the lane's; the tx side does not depend on the code.
    """
    spice.finish(running)
    time, waves = lane.read_probes(Path(folder) / "prerun.dat", PRERUN_PROBES)
    tx_middle = corner.ground_shift + corner.vdd_tx / 2
    tx_edges = [(moment, sign) for moment, sign in measure.crossings(time, waves["tx_word_clock"], tx_middle)
                if moment > lane.TX_RESET_RELEASE]
    rx_edges = [moment for moment, _ in
                measure.crossings(time, waves["divider_clock"], corner.vdd / 2, "rise")
                if moment > PRERUN_SETTLE]
    if len(rx_edges) < 2:
        raise ValueError("prerun: too few rx divider clock edges to time the rx reset")
    try:
        word_edge = lane.first_word_edge([moment for moment, sign in tx_edges if sign > 0],
                                         [moment for moment, sign in tx_edges if sign < 0])
    except ValueError as error:
        raise ValueError(f"prerun: {error}") from None
    rx_edges = [moment + clock_b_shift for moment in rx_edges]

    # the clock mux is the data mux tied to 1, 0, so its delay from the clock source is the data's;
    # with the tx clock buffer ahead of it the delay is 200 to 385 ps, within one UI
    mux_edges = [moment for moment, _ in measure.crossings(time, waves["tx_clock_line"], tx_middle)
                 if moment > lane.TX_RESET_RELEASE]
    delays = [(moment - lane.FIRST_CLOCK_EDGE) % lane.UI for moment in mux_edges]
    if len(delays) < 4 or max(delays) - min(delays) > MUX_DELAY_SPREAD or min(delays) <= 0:
        raise ValueError(f"prerun: tx mux delays {delays} are not one steady delay")
    return word_edge, rx_edges, sum(delays) / len(delays)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--reset-shift", type=float, default=0.0,
                        help="move the rx divider's reset release by this many seconds")
    parser.add_argument("--code", type=int, default=None, choices=range(lane.CODES), metavar="CODE",
                        help="delay code instead of the trained one, for hand runs")
    parser.add_argument("--move", type=move_argument, default=None, metavar="SUPPLY=VOLTS",
                        help="move vdd (RX die) or vdd_tx (TX die) from the corner's value to VOLTS "
                             "after the code is trained, and compare the bits before and after")
    arguments = parser.parse_args()

    os.environ.setdefault("SIGNOFF_CORNER", arguments.corner)
    name = f"lane_{arguments.corner}"
    if arguments.move is not None:
        name += f"_{arguments.move[0]}_{arguments.move[1]:g}"
    folder = Path(arguments.out or ROOT / "build" / "runs" / name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = lane.corner_from_environment(arguments.corner)
    files = spice.environment_files()
    if files is None:
        files = spice.corner_files(folder, corner.name)
    header, netlist = files

    # a line at each step reaches sign-off's log as it is printed
    sys.stdout.reconfigure(line_buffering=True)
    if arguments.move is None:
        print(f"lane at {corner.name}: prerun, block runs and training on the link model, then the whole deck")
    else:
        print(f"lane at {corner.name} with {arguments.move[0]} moved to {arguments.move[1]:g} V: prerun, block "
              f"runs and training on the link model at the corner, then the whole deck")

    # the prerun at code 0 beside the model bench's block runs and training at this corner
    running = start_prerun(corner, PRERUN_CODE, header, netlist, folder / "prerun")
    try:
        return lane_run(arguments, corner, header, netlist, folder, running)
    finally:
        # a lane that fails before it reads the prerun leaves no ngspice behind
        if running.process.poll() is None:
            running.process.kill()
            running.process.wait()


def lane_run(arguments, corner, header, netlist, folder, running):
    try:
        model = model_bench.measure_and_train(corner, header, netlist, folder / "blocks", report=diagnostic)
    except (model_bench.ModelError, *model_bench.BENCH_ERRORS) as error:
        for line in model_lines(getattr(error, "stdout", "") + getattr(error, "stderr", "")):
            print(line)
        diagnostic(f"lane failed: model bench: {error}")
        return 1
    for line in model_lines(model.stdout + model.stderr):
        print(line)
    trained = model.figures.get("delay_code")
    if trained is None or trained != int(trained) or not 0 <= trained < lane.CODES:
        diagnostic(f"lane failed: the model gave no delay code (read {trained})")
        return 1
    if "eye_ui" not in model.figures:
        print("lane failed: the model gave no eye width")
        return 1
    trained = int(trained)
    if arguments.code is None:
        code = trained
        print(f"delay code {code} trained by the logic and the training code on the link model")
    else:
        code = arguments.code
        print(f"delay code {code} given on the command line, the model trained code {trained}")

    falls = model.values["delay_fall_ps"]
    clock_b_shift = (falls[code] - falls[PRERUN_CODE]) * 1e-12
    try:
        first_word_edge, rx_edges, mux_delay = finish_prerun(running, corner, folder / "prerun", clock_b_shift)
    except ValueError as error:
        diagnostic(f"lane failed: {error}")
        return 1
    print(f"prerun at code {PRERUN_CODE} beside the block runs; rx divider edges moved by "
          f"{clock_b_shift * 1e12:.1f} ps, clock_b's delay from code {PRERUN_CODE} to code {code} in the delay table")
    period = (rx_edges[-1] - rx_edges[0]) / (len(rx_edges) - 1)
    cycles = round((RX_RESET_AFTER - rx_edges[0]) / period)
    release = rx_edges[0] + cycles * period + period / 2 + arguments.reset_shift
    divider_edge = rx_edges[0] + math.ceil((release - rx_edges[0]) / period) * period
    where = ("midway between delayed clock edges" if arguments.reset_shift == 0 else
             f"{arguments.reset_shift * 1e12:.0f} ps after the midpoint of two delayed clock edges")
    print(f"tx word clock rises at {first_word_edge * 1e9:.3f} ns; rx divider reset released at "
          f"{release * 1e9:.3f} ns, {where}")
    print(f"tx mux delay {mux_delay * 1e12:.1f} ps after the clock source edge")
    move = getattr(arguments, "move", None)
    if move is not None:
        return move_run(move, corner, code, model, header, netlist, folder,
                        (first_word_edge, release, divider_edge, mux_delay))

    # whole transistor deck on the lane pattern, long enough for COMPARE_WORDS words after the start
    launch = first_word_edge + lane.WORD_LAUNCH
    start = release + COMPARE_AFTER_WORDS * lane.WORD_PERIOD
    stop = start + COMPARE_WORDS * lane.WORD_PERIOD + SAMPLE_DELAY
    needed = math.ceil((stop - launch) / lane.WORD_PERIOD)
    if needed > lane.LANE_WORDS:
        print(f"lane failed: the compare needs {needed} words, the lane pattern holds {lane.LANE_WORDS}")
        return 1
    print(f"lane pattern {lane.LANE_WORDS} words, the run reaches word {needed}")
    victim_start = lane.launch_edge(first_word_edge) + mux_delay
    bits = model.pattern[0]
    plan = lane.LanePlan(corner, code, launch, release, stop, bits, victim_start)
    log = run_deck(plan, header, netlist, folder, f"{needed} words", needed)
    result = lane.analyse(plan, folder / "lane.dat", log, prbs.prbs7(prbs.PERIOD, lane.VICTIM_SEED),
                          start, SAMPLE_DELAY)
    failures = []

    print(f"errors = {result.errors}")
    print(f"bits = {result.bits}")
    print(f"alignment_bits = {result.offset}")
    window = print_alignment(model, victim_start, divider_edge, failures)
    print(f"eye_ui = {result.eye_ui:.4f}")
    print(f"tx_power_mw = {result.tx_power * 1e3:.3f}")
    print(f"rx_power_mw = {result.rx_power * 1e3:.3f}")
    print(f"energy_pj_per_bit = {result.energy_pj_per_bit:.3f}")
    print(f"simulated_bits = {result.simulated_bits}")
    print(f"timepoints_per_bit = {result.timepoints / result.simulated_bits:.1f}")
    print(f"cpu_seconds_per_bit = {result.cpu_seconds / result.simulated_bits:.3f}")
    print(f"delay_code = {code}")
    print(f"figures from the transistor deck at {corner.name}: {deckcheck.provenance(netlist)}")

    if result.bits < LEAST_BITS:
        failures.append(f"only {result.bits} bits compared, at least {LEAST_BITS} needed")
    if not lane.in_window(result.offset, window):
        failures.append(f"alignment {result.offset} lies outside the window {window[0]} to "
                        f"{window[1] % prbs.PERIOD}, "
                        f"so the compare did not lock onto the victim's own stream")

    # model against transistors on the same pattern, both over the same edges
    try:
        print(model_against_transistors(model, plan, result))
    except (ValueError, FileNotFoundError) as error:
        failures.append(f"model against transistors: {error}")

    for failure in failures:
        diagnostic(f"lane failed: {failure}")
    return 1 if failures else 0


def move_run(move, corner, code, model, header, netlist, folder, prerun):
    """The lane deck at the trained code with one supply moved between two compared windows."""
    first_word_edge, release, divider_edge, mux_delay = prerun
    supply, volts = move
    initial = corner.vdd if supply == "vdd" else corner.vdd_tx
    launch = first_word_edge + lane.WORD_LAUNCH
    start = release + COMPARE_AFTER_WORDS * lane.WORD_PERIOD
    ramp_start = start + BEFORE_WORDS * lane.WORD_PERIOD
    after_start = ramp_start + RAMP_TIME + SETTLE_WORDS * lane.WORD_PERIOD
    after_stop = after_start + AFTER_WORDS * lane.WORD_PERIOD
    stop = after_stop + SAMPLE_DELAY
    needed = math.ceil((stop - launch) / lane.WORD_PERIOD)
    bits = prbs.prbs7(needed * lane.WORD_BITS, lane.VICTIM_SEED)
    victim_start = lane.launch_edge(first_word_edge) + mux_delay
    plan = lane.LanePlan(corner, code, launch, release, stop, bits, victim_start,
                         lane.SupplyMove(supply, volts, ramp_start, RAMP_TIME))
    print(f"{supply} moves from {initial:g} V to {volts:g} V from {ramp_start * 1e9:.3f} ns over "
          f"{RAMP_TIME * 1e9:g} ns; words read from {start * 1e9:.3f} to {ramp_start * 1e9:.3f} ns before the "
          f"move and from {after_start * 1e9:.3f} to {after_stop * 1e9:.3f} ns after it")
    log = run_deck(plan, header, netlist, folder, f"PRBS7 of {needed} words", needed)

    # the clock path's nominal delays from the delay table at the code pair its crossings
    nominal = {1: model.values["delay_rise_ps"][code] * 1e-12, -1: model.values["delay_fall_ps"][code] * 1e-12}
    try:
        result = lane.analyse_move(plan, folder / "lane.dat", log, prbs.prbs7(prbs.PERIOD, lane.VICTIM_SEED),
                                   (start, ramp_start), (after_start, after_stop), SAMPLE_DELAY, nominal)
    except (ValueError, FileNotFoundError) as error:
        diagnostic(f"lane failed: {error}")
        return 1
    failures = []

    print(f"errors_before = {result.errors_before}")
    print(f"bits_before = {result.bits_before}")
    print(f"alignment_bits = {result.alignment_before}")
    print(f"errors_after = {result.errors_after}")
    print(f"bits_after = {result.bits_after}")
    print(f"alignment_after_bits = {result.alignment_after}")
    print(f"errors_after_best = {result.errors_after_best}")
    print(f"alignment_change_bits = {result.alignment_change}")
    print("both alignments are given at the first bit of the window before the move")
    print(f"{result.errors_between} errors in the {result.bits_between} bits read during the ramp and the "
          f"settling time, at the alignment before the move")
    print(f"before_lead_ps = {result.before_lead * 1e12:.2f}")
    print(f"before_lag_ps = {result.before_lag * 1e12:.2f}")
    print(f"after_lead_ps = {result.after_lead * 1e12:.2f}")
    print(f"after_lag_ps = {result.after_lag * 1e12:.2f}")
    print(f"clock_path_change_ps = {result.clock_path_change * 1e12:.2f}")
    print(f"clock receiver output to sampling clock {result.clock_delay_before * 1e12:.1f} ps before the move and "
          f"{result.clock_delay_after * 1e12:.1f} ps after it; the delay table gives "
          f"{nominal[1] * 1e12:.1f} ps rising and {nominal[-1] * 1e12:.1f} ps falling to clock_b at code {code}")
    print(f"delay_code = {code}")
    print(f"simulated_bits = {result.simulated_bits}")
    print(f"timepoints_per_bit = {result.timepoints / result.simulated_bits:.1f}")
    print(f"cpu_seconds_per_bit = {result.cpu_seconds / result.simulated_bits:.3f}")
    print_alignment(model, victim_start, divider_edge, failures)
    print("with a supply move neither the alignment window check nor the model against transistors applies, "
          "so both are skipped")
    print(f"figures from the transistor deck at {corner.name}: {deckcheck.provenance(netlist)}")

    if result.bits_before < LEAST_BITS_BEFORE:
        failures.append(f"only {result.bits_before} bits compared before the move, at least {LEAST_BITS_BEFORE} needed")
    if result.bits_after < LEAST_BITS_AFTER:
        failures.append(f"only {result.bits_after} bits compared after the move, at least {LEAST_BITS_AFTER} needed")
    for failure in failures:
        diagnostic(f"lane failed: {failure}")
    return 1 if failures else 0


def run_deck(plan, header, netlist, folder, words, needed):
    """Write, check and run the lane deck of plan, reporting each minute; returns ngspice's log."""
    text = lane.lane_deck(plan, header, netlist)
    print(f"lane deck started: {words} to {plan.stop * 1e9:.1f} ns; at 3.5 to 5.5 CPU s a bit in earlier runs "
          f"it takes {3.5 * 8 * needed / 60:.0f} to {5.5 * 8 * needed / 60:.0f} CPU minutes")
    running = spice.start(text, folder, "lane", check=deck_check(plan.corner, plan.move))
    return spice.finish_reporting(running, lambda minutes, used: print(
        f"lane deck running for {minutes:.0f} min, {used:.0f} CPU s"))


def print_alignment(model, victim_start, divider_edge, failures):
    """Print the alignment window and the model's prediction of it; returns the window."""
    window = lane.alignment_window(victim_start, divider_edge, COMPARE_AFTER_WORDS)
    print(f"alignment window {window[0]} to {window[1] % prbs.PERIOD} bits, from the launch, the reset release "
          f"and the block latencies")
    try:
        print(predicted_alignment(model, victim_start, divider_edge))
    except (ValueError, FileNotFoundError) as error:
        failures.append(f"model's predicted alignment: {error}")
    return window


def predicted_alignment(model, victim_start, divider_edge):
    """Report line of the alignment that the link model predicts for this run.

    The window's sum is taken with the model's own data delay, from a bit
    leaving the driver input to the latch output, in place of the fixed
    estimate: the prediction that the design review's word-framing row asks to
    print beside the alignment that the compare finds.
    """
    edges = agreement.read_model_edges(model.output / "lane_edges.csv")
    delay = agreement.model_link_delay(edges, model.values["lane_victim_bits"], lane.UI)
    low, high = lane.alignment_window(victim_start, divider_edge, COMPARE_AFTER_WORDS, delay)
    return (f"model's predicted alignment {low} or {high % prbs.PERIOD} bits, from its data delay "
            f"{delay * 1e12:.1f} ps from driver input to latch output (the window takes "
            f"{lane.LINK_DELAY * 1e12:.0f} ps)")


def model_against_transistors(model, plan, result):
    """Report lines of the model's latch-output edges and eye against the transistor lane's data_nrz.

    Both are timed from the victim's first edge at the driver input: on
    transistors its measured 50 % crossing, in the model the time at which the
    model places that edge. The span is the transistor eye's, from two words
    before the first word read to half a word before the last. Every transistor
    edge in it is matched one to one with the model's edge of the same bit
    transition, and both eyes of eye_error_pct are taken over those pairs: the
    same victim bit, both edge directions, the same transitions of the pattern.
    The transistor eye over the pairs must be the lane's eye_ui.
    """
    model_edges = agreement.read_model_edges(model.output / "lane_edges.csv")
    origin = agreement.model_origin(plan.sent_bits, lane.UI,
                                    [value * 1e-12 for value in model.values["tx_edge_offset_ps"]])
    model_edges = [(moment - origin, sign) for moment, sign in model_edges]
    transistor_edges = [(moment - result.victim_edge, sign) for moment, sign in result.crossings]
    start, stop = (moment - result.victim_edge for moment in result.window)
    pairs = agreement.match_edges(model_edges, transistor_edges, start, stop, EDGE_TOLERANCE)
    mean, signed, largest = agreement.edge_errors(pairs)
    model_eye, transistor_eye = agreement.span_eyes(pairs, lane.UI)
    if abs(transistor_eye - result.eye_ui) > 1e-6:
        raise ValueError(f"the transistor eye over the {len(pairs)} matched edges is {transistor_eye:.6f} UI, "
                         f"not the lane's eye_ui {result.eye_ui:.6f} UI, so the two spans differ")
    return "\n".join([
        f"victim's first edge at the driver input {result.victim_edge * 1e9:.4f} ns, "
        f"{(result.victim_edge - plan.victim_start - agreement.first_edge_bit(plan.sent_bits) * lane.UI) * 1e12:.1f} ps "
        f"from the prerun's estimate; the common time origin of the edges below",
        f"edges compared {len(pairs)} from {start * 1e9:.3f} to {stop * 1e9:.3f} ns after that edge",
        f"eye_error_pct = {agreement.eye_error_pct(model_eye, transistor_eye):.2f}",
        f"model eye {model_eye:.4f} UI and transistor eye {transistor_eye:.4f} UI over the same {len(pairs)} "
        f"edges; the model's eye from 16 UI to the end of the pattern is {model.figures['eye_ui']:.4f} UI",
        f"edge_error_ps = {mean * 1e12:.2f}",
        f"edge error mean signed {signed * 1e12:.2f} ps (model later than transistors if positive), "
        f"largest {largest * 1e12:.2f} ps",
    ])


if __name__ == "__main__":
    sys.exit(main())
