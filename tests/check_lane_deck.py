"""Checks every lane deck that a sign-off run simulated."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from pulselane import deckcheck  # noqa: E402


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/lane")
    decks = sorted(folder.rglob("lane.sp"))
    if not decks:
        print(f"no lane deck under {folder}: the lane bench did not run")
        return 1
    for deck in decks:
        blocks = deckcheck.check_lane_deck(deck)
        print(f"{deck}: transistors in every block ({len(blocks)} blocks)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
