"""Checks every lane deck that a sign-off run simulated, and the prerun deck beside each.

Each drawn block must be simulated exactly as the extracted netlist that the run wrote.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from pulselane import deckcheck, spice  # noqa: E402


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/lane")
    lanes = sorted(folder.rglob("lane.sp"))
    if not lanes:
        print(f"no lane deck under {folder}: the lane bench did not run")
        return 1
    drawn = deckcheck.drawn_blocks()
    failed = False
    for lane in lanes:
        prerun = lane.parent / "prerun" / "prerun.sp"
        if not prerun.exists():
            print(f"{lane}: no prerun deck at {prerun}")
            failed = True
            continue
        for deck in (prerun, lane):
            try:
                blocks = deckcheck.check_lane_deck(deck, drawn, folder / "netlists")
            except deckcheck.DeckError as error:
                print(f"{deck}: {error}")
                failed = True
                continue
            log = deck.with_suffix(".log")
            problem = spice.log_problem(log.read_text(errors="replace")) if log.exists() else "no log"
            if problem:
                print(f"{deck}: the run is void, its log reads '{problem}'")
                failed = True
                continue
            extracted = f", {', '.join(drawn)} as extracted" if drawn else ""
            print(f"{deck}: transistors in every block ({len(blocks)} blocks{extracted}), log clean")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
