import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from pulselane import deckcheck, lane, spice  # noqa: E402


# every drawn block must be simulated exactly as the extracted netlist that the run wrote
def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/lane")
    lanes = sorted(folder.rglob("lane.sp"))
    if not lanes:
        print(f"no lane deck under {folder}: the lane bench did not run")
        return 1
    drawn = deckcheck.drawn_blocks()
    failed = False
    for deck_path in lanes:
        prerun = deck_path.parent / "prerun" / "prerun.sp"
        if not prerun.exists():
            print(f"{deck_path}: no prerun deck at {prerun}")
            failed = True
            continue
        # sign-off runs the lane bench of each corner in a folder named after the corner
        try:
            corner = lane.corner_from_table(deck_path.parent.name)
        except KeyError as error:
            print(f"{deck_path}: {error.args[0]}, so its settings cannot be checked")
            failed = True
            continue
        for deck in (prerun, deck_path):
            try:
                blocks = deckcheck.check_lane_deck(deck, drawn, folder / "netlists", corner=corner)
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
            print(f"{deck}: transistors in every block ({len(blocks)} blocks{extracted}), the settings of "
                  f"the corner {corner.name}, log clean")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
