import re
from pathlib import Path

import pytest

from pulselane import deckcheck, lane, prbs, spice

CASES = Path(__file__).parent / "cases" / "deck"


def _cells_without(text, name):
    return re.sub(rf"\.subckt {name} .*?\.ends {name}\n", "", text, flags=re.S)


def _deck(tmp_path, cells_text, edit=None):
    header = tmp_path / "header.spice"
    header.write_text(spice.header_text("typical"))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells_text)
    corner = lane.Corner("typical", 1.2, 1.2, 0.0, 25)
    plan = lane.LanePlan(corner, 20, 1e-9, 9.5e-9, 20e-9, prbs.prbs7(32))
    text = lane.lane_deck(plan, header, netlist)
    if edit:
        text = edit(text)
    deck = tmp_path / "lane.sp"
    deck.write_text(text)
    return deck


def test_transistor_standins_pass(tmp_path):
    deck = _deck(tmp_path, (CASES / "standin_cells.sp").read_text())
    assert deckcheck.check_lane_deck(deck) == sorted(deckcheck.BLOCKS)


def test_project_blocks_pass(tmp_path):
    deck = _deck(tmp_path, spice.cells_text(list(deckcheck.BLOCKS)))
    assert deckcheck.check_lane_deck(deck) == sorted(deckcheck.BLOCKS)


@pytest.mark.parametrize("case, block, message", [
    ("behavioural_receiver.patch.sp", "pulse_receiver", "blatch"),
    ("ideal_delay.patch.sp", "delay_line", "tdelay"),
])
def test_behavioural_element_in_a_block_fails(tmp_path, case, block, message):
    cells = _cells_without((CASES / "standin_cells.sp").read_text(), block)
    deck = _deck(tmp_path, cells + (CASES / case).read_text())
    with pytest.raises(deckcheck.DeckError, match=message):
        deckcheck.check_lane_deck(deck)


def test_missing_block_fails(tmp_path):
    cells = _cells_without((CASES / "standin_cells.sp").read_text(), "sampler")
    deck = _deck(tmp_path, cells)
    with pytest.raises(deckcheck.DeckError, match="sampler"):
        deckcheck.check_lane_deck(deck)


def test_block_defined_twice_fails(tmp_path):
    text = (CASES / "standin_cells.sp").read_text()
    deck = _deck(tmp_path, text + (CASES / "behavioural_receiver.patch.sp").read_text())
    with pytest.raises(deckcheck.DeckError, match="twice"):
        deckcheck.check_lane_deck(deck)


def test_element_between_blocks_at_top_fails(tmp_path):
    deck = _deck(tmp_path, (CASES / "standin_cells.sp").read_text(),
                 lambda text: text.replace(".options", "eshortcut data_pad_rx 0 data_pad_tx 0 1\n.options"))
    with pytest.raises(deckcheck.DeckError, match="eshortcut"):
        deckcheck.check_lane_deck(deck)


def test_resistor_joining_ip_nets_fails(tmp_path):
    deck = _deck(tmp_path, (CASES / "standin_cells.sp").read_text(),
                 lambda text: text.replace(".options", "rbypass data_pad_tx data_pad_rx 1\n.options"))
    with pytest.raises(deckcheck.DeckError, match="rbypass"):
        deckcheck.check_lane_deck(deck)


def test_missing_include_fails(tmp_path):
    deck = _deck(tmp_path, (CASES / "standin_cells.sp").read_text())
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(deckcheck.DeckError, match="missing"):
        deckcheck.check_lane_deck(deck)


def test_no_deck_fails(tmp_path):
    import subprocess, sys
    script = Path(__file__).parent / "check_lane_deck.py"
    result = subprocess.run([sys.executable, str(script), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "did not run" in result.stdout
