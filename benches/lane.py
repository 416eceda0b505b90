"""Transistor lane bench: block runs, code choice, then the whole slice with PRBS7."""

import argparse
import csv
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from pulselane import deckcheck, lane, measure, prbs, spice  # noqa: E402

ROOT = spice.ROOT
PRERUN_STOP = 8e-9
PRERUN_SETTLE = 4e-9
MUX_DELAY_SPREAD = 20e-12
RX_RESET_AFTER = 5e-9

# two words after the release the word read is PRBS7 over its whole eye and power window,
# and 18 words give 144 bits, above the 127 of one PRBS7 period
COMPARE_AFTER_WORDS = 2
COMPARE_WORDS = 18
LEAST_BITS = 140
SAMPLE_DELAY = lane.WORD_PERIOD / 2


def delay_table(header, netlist, folder):
    """Delay from the delay-line input to the sampling clock at each code, this corner."""
    deck = (ROOT / "benches" / "delay_line.sp").read_text()
    title, body = deck.split("\n", 1)
    text = "\n".join([title, f".include {header}", f".include {netlist}", body])
    spice.run(text, folder, "delay_line")
    table = folder / "delay_table.csv"
    if not table.exists():
        raise FileNotFoundError(table)
    delays = {}
    with open(table) as handle:
        for row in csv.DictReader(handle):
            delays[int(row["code"])] = float(row["rise_ps"]) * 1e-12
    if sorted(delays) != list(range(lane.CODES)):
        raise ValueError(f"{table}: codes {sorted(delays)} are not 0 to {lane.CODES - 1}")
    return [delays[code] for code in range(lane.CODES)]


def prerun(corner, code, header, netlist, folder):
    """Short run of the whole slice: the tx word-clock phase, the tx mux delay and the rx
    divider's clock edges."""
    plan = lane.LanePlan(corner, code, lane.WORD_LAUNCH, 2 * PRERUN_STOP, PRERUN_STOP,
                         prbs.prbs7(4 * lane.WORD_BITS))
    probes = [("tx_word_clock", "v(tx_word_clock)"), ("tx_clock_line", "v(xslice.clock_line)"),
              ("divider_clock", "v(xslice.clock_b)")]
    text = lane.lane_deck(plan, header, netlist, probes, "prerun.dat")
    spice.run(text, folder, "prerun", check=deckcheck.check_lane_deck)
    time, waves = lane.read_probes(folder / "prerun.dat", probes)
    tx_middle = corner.ground_shift + corner.vdd_tx / 2
    tx_edges = [moment for moment, _ in measure.crossings(time, waves["tx_word_clock"], tx_middle, "rise")
                if moment > lane.TX_RESET_RELEASE]
    rx_edges = [moment for moment, _ in
                measure.crossings(time, waves["divider_clock"], corner.vdd / 2, "rise")
                if moment > PRERUN_SETTLE]
    if len(tx_edges) < 2 or len(rx_edges) < 2:
        raise ValueError("prerun: too few clock edges to time the word launch and the rx reset")

    # the clock mux is the data mux tied to 1, 0, so its delay from the clock source is the data's
    mux_edges = [moment for moment, _ in measure.crossings(time, waves["tx_clock_line"], tx_middle)
                 if moment > lane.TX_RESET_RELEASE]
    delays = [lane.wrap(moment - lane.FIRST_CLOCK_EDGE, lane.UI) for moment in mux_edges]
    if len(delays) < 4 or max(delays) - min(delays) > MUX_DELAY_SPREAD or min(delays) <= 0:
        raise ValueError(f"prerun: tx mux delays {delays} are not one steady delay")
    return tx_edges[0], rx_edges, sum(delays) / len(delays)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typical"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--reset-shift", type=float, default=0.0,
                        help="move the rx divider's reset release by this many seconds")
    parser.add_argument("--code", type=int, default=None, help="delay code instead of the chosen one")
    arguments = parser.parse_args()

    os.environ.setdefault("SIGNOFF_CORNER", arguments.corner)
    folder = Path(arguments.out or ROOT / "build" / "runs" / f"lane_{arguments.corner}")
    folder.mkdir(parents=True, exist_ok=True)
    corner = lane.corner_from_environment(arguments.corner)
    files = spice.environment_files()
    if files is None:
        files = spice.corner_files(folder, corner.name)
    header, netlist = files

    # block runs and the code
    if arguments.code is None:
        delays = delay_table(header, netlist, folder / "delay_line")
        code, phase_error = lane.choose_code(delays)
        print(f"delay code {code} chosen by the phase rule, phase error {phase_error * 1e12:.1f} ps")
        print(f"code_delay_ps = {delays[code] * 1e12:.1f}")
    else:
        code = arguments.code
        print(f"delay code {code} given on the command line, not chosen")

    first_word_edge, rx_edges, mux_delay = prerun(corner, code, header, netlist, folder / "prerun")
    period = (rx_edges[-1] - rx_edges[0]) / (len(rx_edges) - 1)
    cycles = round((RX_RESET_AFTER - rx_edges[0]) / period)
    release = rx_edges[0] + cycles * period + period / 2 + arguments.reset_shift
    divider_edge = rx_edges[0] + math.ceil((release - rx_edges[0]) / period) * period
    where = ("midway between delayed clock edges" if arguments.reset_shift == 0 else
             f"{arguments.reset_shift * 1e12:.0f} ps after the midpoint of two delayed clock edges")
    print(f"tx word clock rises at {first_word_edge * 1e9:.3f} ns; rx divider reset released at "
          f"{release * 1e9:.3f} ns, {where}")
    print(f"tx mux delay {mux_delay * 1e12:.1f} ps after the clock source edge")

    # whole transistor deck, long enough for COMPARE_WORDS words after the start
    launch = first_word_edge + lane.WORD_LAUNCH
    start = release + COMPARE_AFTER_WORDS * lane.WORD_PERIOD
    stop = start + COMPARE_WORDS * lane.WORD_PERIOD + SAMPLE_DELAY
    words = math.ceil((stop - launch) / lane.WORD_PERIOD)
    victim_start = lane.launch_edge(first_word_edge) + mux_delay
    bits = prbs.prbs7(words * lane.WORD_BITS, lane.VICTIM_SEED)
    plan = lane.LanePlan(corner, code, launch, release, stop, bits, victim_start)
    text = lane.lane_deck(plan, header, netlist)
    log = spice.run(text, folder, "lane", check=deckcheck.check_lane_deck)
    result = lane.analyse(plan, folder / "lane.dat", log, prbs.prbs7(prbs.PERIOD, lane.VICTIM_SEED),
                          start, SAMPLE_DELAY)
    window = lane.alignment_window(victim_start, divider_edge, COMPARE_AFTER_WORDS)

    print(f"errors = {result.errors}")
    print(f"bits = {result.bits}")
    print(f"alignment_bits = {result.offset}")
    print(f"alignment window {window[0]} to {window[1] % prbs.PERIOD} bits, from the launch, the reset release "
          f"and the block latencies")
    print("alignment predicted by the link model: not available, the model is not built yet")
    print(f"eye_ui = {result.eye_ui:.4f}")
    print(f"tx_power_mw = {result.tx_power * 1e3:.3f}")
    print(f"rx_power_mw = {result.rx_power * 1e3:.3f}")
    print(f"energy_pj_per_bit = {result.energy_pj_per_bit:.3f}")
    print(f"simulated_bits = {result.simulated_bits}")
    print(f"timepoints_per_bit = {result.timepoints / result.simulated_bits:.1f}")
    print(f"cpu_seconds_per_bit = {result.cpu_seconds / result.simulated_bits:.3f}")
    print(f"delay_code = {code}")
    print("figures from the schematic (transistor deck), corner " + corner.name)

    failures = []
    if result.bits < LEAST_BITS:
        failures.append(f"only {result.bits} bits compared, at least {LEAST_BITS} needed")
    if not lane.in_window(result.offset, window):
        failures.append(f"alignment {result.offset} lies outside the window {window[0]} to "
                        f"{window[1] % prbs.PERIOD}, "
                        f"so the compare did not lock onto the victim's own stream")
    for failure in failures:
        print(f"lane failed: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
