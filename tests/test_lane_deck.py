import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from pulselane import deckcheck, lane, prbs, spice

CASES = Path(__file__).parent / "cases" / "deck"


def _cells_without(text, name):
    return re.sub(rf"\.subckt {name} .*?\.ends {name}\n", "", text, flags=re.S)


def _extracted_cells():
    """Stand-ins with the receiver as its extraction, the way a sign-off run gives them."""
    standins = _cells_without((CASES / "standin_cells.sp").read_text(), "pulse_receiver")
    return standins + (CASES / "extracted_receiver.sp").read_text()


def _netlists(folder, text=None):
    netlists = folder / "netlists"
    netlists.mkdir(parents=True, exist_ok=True)
    (netlists / "pulse_receiver.spice").write_text(text or (CASES / "extracted_receiver.sp").read_text())
    return netlists


def _apply(text, patch, edits=None):
    """A deck patch: '- start' drops the lines that begin so, '+ line' adds a line ahead of
    .options and '< line' adds one after the title; {cases} names the case folder."""
    lines = text.splitlines()
    body = [line for line in patch.read_text().splitlines() if not line.startswith("*")] if edits is None else edits
    assert body, f"{patch.name} holds no edit"
    for edit in body:
        action, line = edit[0], edit[2:].replace("{cases}", str(CASES))
        if action == "-":
            kept = [old for old in lines if not old.startswith(line + " ")]
            assert len(kept) < len(lines), f"{patch.name}: no line begins '{line}'"
            lines = kept
        elif action == "+":
            index = next(number for number, old in enumerate(lines) if old.startswith(".options"))
            lines.insert(index, line)
        elif action == "<":
            lines.insert(1, line)
        else:
            raise AssertionError(f"{patch.name}: unknown edit '{edit}'")
    return "\n".join(lines) + "\n"


TYPICAL = lane.corner_from_table("typical")


def _check(deck, drawn=(), extracted=None, corner=TYPICAL, move=None):
    return deckcheck.check_lane_deck(deck, drawn, extracted, corner=corner, move=move)


def _deck(tmp_path, cells_text, edit=None, name="lane.sp", probes=None, corner=TYPICAL, move=None):
    tmp_path.mkdir(parents=True, exist_ok=True)
    header = tmp_path / "header.spice"
    header.write_text(spice.header_text(corner.name))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells_text)
    plan = lane.LanePlan(corner, 20, 1e-9, 9.5e-9, 20e-9, prbs.prbs7(32), move=move)
    text = lane.lane_deck(plan, header, netlist, probes)
    if edit:
        text = edit(text)
    deck = tmp_path / name
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(text)
    return deck


def _sections(patch):
    """Edits of a planted case by file: None for the deck, else the '@ file [subcircuit]' line's fields."""
    sections, target = {}, None
    for line in patch.read_text().splitlines():
        if line.startswith("*"):
            continue
        if line.startswith("@ "):
            target = tuple(line[2:].split())
            sections[target] = []
            continue
        sections.setdefault(target, []).append(line)
    return sections


def _edit_file(path, subcircuit, edits, name):
    """'- start' drops the lines that begin so, '+ line' adds a line ahead of the subcircuit's .ends
    (at the end without a subcircuit)."""
    lines = path.read_text().splitlines()
    for edit in edits:
        action, line = edit[0], edit[2:]
        if action == "-":
            kept = [old for old in lines if not old.startswith(line + " ")]
            assert len(kept) < len(lines), f"{name}: no line of {path.name} begins '{line}'"
            lines = kept
        elif action == "+":
            index = lines.index(f".ends {subcircuit}") if subcircuit else len(lines)
            lines.insert(index, line)
        else:
            raise AssertionError(f"{name}: unknown edit '{edit}'")
    path.write_text("\n".join(lines) + "\n")


def _planted(tmp_path, monkeypatch, case, corner=TYPICAL):
    """A lane deck of the project's own blocks and channel at corner, with a planted case's edits
    made to copies of the deck, its header, blocks and channel; the check takes the copied
    folders for the project's."""
    patch = CASES / case if case else None
    assert patch is None or patch.read_text().startswith("* deliberate test bug")
    project = tmp_path / "project"
    for folder in ("blocks", "channel"):
        shutil.copytree(spice.ROOT / folder, project / folder)
    monkeypatch.setattr(deckcheck, "PROJECT_FOLDERS", (project / "blocks", project / "channel"))
    run = tmp_path / "run"
    sections = _sections(patch) if patch else {}
    for target, edits in sections.items():
        if target is not None and target[0].split("/")[0] in ("blocks", "channel"):
            _edit_file(project / target[0], target[1] if len(target) > 1 else None, edits, case)
    cells = "\n".join((project / "blocks" / f"{name}.sp").read_text() for name in deckcheck.blocks())

    def edit(text):
        text = text.replace(str(spice.ROOT / "blocks" / "slice.sp"), str(project / "blocks" / "slice.sp"))
        text = text.replace(str(spice.CHANNEL), str(project / "channel" / "package_trace.sp"))
        return _apply(text, patch, sections[None]) if None in sections else text

    deck = _deck(run, cells, edit, corner=corner)
    for target, edits in sections.items():
        if target is not None and target[0].startswith("run/"):
            _edit_file(run / target[0].split("/", 1)[1], None, edits, case)
    return deck


def test_transistor_standins_pass(tmp_path):
    deck = _deck(tmp_path, (CASES / "standin_cells.sp").read_text())
    assert _check(deck) == sorted(deckcheck.blocks())


def test_project_blocks_pass(tmp_path):
    deck = _deck(tmp_path, spice.cells_text(list(deckcheck.blocks())))
    assert _check(deck) == sorted(deckcheck.blocks())


@pytest.mark.parametrize("case, block, message", [
    ("behavioural_receiver.patch.sp", "pulse_receiver", "blatch"),
    ("ideal_delay.patch.sp", "delay_line", "tdelay"),
])
def test_behavioural_element_in_a_block_fails(tmp_path, case, block, message):
    cells = _cells_without((CASES / "standin_cells.sp").read_text(), block)
    deck = _deck(tmp_path, cells + (CASES / case).read_text())
    with pytest.raises(deckcheck.DeckError, match=message):
        _check(deck)


def test_missing_block_fails(tmp_path):
    cells = _cells_without((CASES / "standin_cells.sp").read_text(), "sampler")
    deck = _deck(tmp_path, cells)
    with pytest.raises(deckcheck.DeckError, match="sampler"):
        _check(deck)


def test_block_defined_twice_fails(tmp_path):
    text = (CASES / "standin_cells.sp").read_text()
    deck = _deck(tmp_path, text + (CASES / "behavioural_receiver.patch.sp").read_text())
    with pytest.raises(deckcheck.DeckError, match="twice"):
        _check(deck)


def test_element_between_blocks_at_top_fails(tmp_path):
    deck = _deck(tmp_path, (CASES / "standin_cells.sp").read_text(),
                 lambda text: text.replace(".options", "eshortcut data_pad_rx 0 data_pad_tx 0 1\n.options"))
    with pytest.raises(deckcheck.DeckError, match="eshortcut"):
        _check(deck)


def test_resistor_joining_ip_nets_fails(tmp_path):
    deck = _deck(tmp_path, (CASES / "standin_cells.sp").read_text(),
                 lambda text: text.replace(".options", "rbypass data_pad_tx data_pad_rx 1\n.options"))
    with pytest.raises(deckcheck.DeckError, match="rbypass"):
        _check(deck)


def test_missing_include_fails(tmp_path):
    deck = _deck(tmp_path, (CASES / "standin_cells.sp").read_text())
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(deckcheck.DeckError, match="missing"):
        _check(deck)


@pytest.mark.parametrize("case, message", [
    ("channels_removed.patch", "fake_word"),
    ("ideal_pad_pulse.patch", "vpad_pulse"),
    ("pad_to_supply.patch", "vpad_pin"),
    ("rotated_channel.patch", "xdata_channel is wired"),
    ("library_receiver.patch", "outside the kit"),
])
def test_planted_deck_fails(tmp_path, case, message):
    patch = CASES / case
    assert patch.read_text().startswith("* deliberate test bug")
    deck = _deck(tmp_path, (CASES / "standin_cells.sp").read_text(), lambda text: _apply(text, patch))
    with pytest.raises(deckcheck.DeckError, match=message):
        _check(deck)


def test_neighbour_source_on_the_victim_input_fails(tmp_path):
    deck = _deck(tmp_path, (CASES / "standin_cells.sp").read_text(),
                 lambda text: text.replace("rdata_left data_left_source data_left_input",
                                           "rdata_left data_left_source word3"))
    with pytest.raises(deckcheck.DeckError, match="rdata_left is wired"):
        _check(deck)


def test_kit_device_defined_outside_the_kit_fails(tmp_path):
    text = (CASES / "standin_cells.sp").read_text()
    text += ".subckt sg13_lv_nmos d g s b w=1u l=1u\nrchannel d s 1k\n.ends sg13_lv_nmos\n"
    deck = _deck(tmp_path, text)
    with pytest.raises(deckcheck.DeckError, match="kit name"):
        _check(deck)


def test_control_command_that_alters_the_circuit_fails(tmp_path):
    deck = _deck(tmp_path, (CASES / "standin_cells.sp").read_text(),
                 lambda text: text.replace("run\n", "alter rword0 1m\nrun\n"))
    with pytest.raises(deckcheck.DeckError, match="alter"):
        _check(deck)


def test_include_from_elsewhere_fails(tmp_path):
    other = tmp_path / "elsewhere" / "extra.sp"
    other.parent.mkdir()
    other.write_text("* nothing\n")
    deck = _deck(tmp_path, (CASES / "standin_cells.sp").read_text(),
                 lambda text: text.replace(".options", f".include {other}\n.options"))
    with pytest.raises(deckcheck.DeckError, match="outside the kit"):
        _check(deck)


def test_prerun_deck_passes(tmp_path):
    probes = [("tx_word_clock", "v(tx_word_clock)"), ("divider_clock", "v(xslice.clock_b)")]
    deck = _deck(tmp_path, (CASES / "standin_cells.sp").read_text(), name="prerun/prerun.sp",
                 probes=probes)
    assert _check(deck) == sorted(deckcheck.blocks())


def _logged(deck, text="Note: Simulation executed from .control section\n"):
    deck.with_suffix(".log").write_text(text)
    return deck


def _script(folder):
    script = Path(__file__).parent / "check_lane_deck.py"
    return subprocess.run([sys.executable, str(script), str(folder)], capture_output=True, text=True)


def test_script_checks_lane_and_prerun(tmp_path):
    cells = _extracted_cells()
    _netlists(tmp_path)
    _logged(_deck(tmp_path / "typical", cells))
    result = _script(tmp_path)
    assert result.returncode != 0 and "prerun" in result.stdout
    prerun = _deck(tmp_path / "typical", cells, name="prerun/prerun.sp")
    result = _script(tmp_path)
    assert result.returncode != 0 and "no log" in result.stdout
    _logged(prerun)
    result = _script(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "lane.sp" in result.stdout and "prerun.sp" in result.stdout


def test_script_refuses_a_planted_prerun(tmp_path):
    cells = _extracted_cells()
    _netlists(tmp_path)
    _logged(_deck(tmp_path / "typical", cells))
    _logged(_deck(tmp_path / "typical", cells, lambda text: _apply(text, CASES / "ideal_pad_pulse.patch"),
                  name="prerun/prerun.sp"))
    result = _script(tmp_path)
    assert result.returncode != 0
    assert "vpad_pulse" in result.stdout + result.stderr


def test_script_refuses_a_log_with_a_redefinition(tmp_path):
    cells = _extracted_cells()
    _netlists(tmp_path)
    _logged(_deck(tmp_path / "typical", cells), "Warning: redefinition of .subckt pulse_receiver, ignored\n")
    _logged(_deck(tmp_path / "typical", cells, name="prerun/prerun.sp"))
    result = _script(tmp_path)
    assert result.returncode != 0
    assert "redefinition" in result.stdout + result.stderr


def test_script_refuses_a_deck_of_no_known_corner(tmp_path):
    cells = _extracted_cells()
    _netlists(tmp_path)
    _logged(_deck(tmp_path / "warm", cells))
    _logged(_deck(tmp_path / "warm", cells, name="prerun/prerun.sp"))
    result = _script(tmp_path)
    assert result.returncode != 0
    assert "unknown corner warm" in result.stdout


def test_script_checks_the_settings_of_the_corner_in_the_folder_name(tmp_path):
    cells = _extracted_cells()
    _netlists(tmp_path)
    _logged(_deck(tmp_path / "slow", cells))
    _logged(_deck(tmp_path / "slow", cells, name="prerun/prerun.sp"))
    result = _script(tmp_path)
    assert result.returncode != 0
    assert "differs from the corner slow's temperature 105 C" in result.stdout
    slow = lane.corner_from_table("slow")
    _logged(_deck(tmp_path / "slow", cells, corner=slow))
    _logged(_deck(tmp_path / "slow", cells, name="prerun/prerun.sp", corner=slow))
    result = _script(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "the settings of the corner slow" in result.stdout


def test_no_deck_fails(tmp_path):
    script = Path(__file__).parent / "check_lane_deck.py"
    result = subprocess.run([sys.executable, str(script), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "did not run" in result.stdout


def test_redefined_subcircuit_voids_the_run(tmp_path):
    deck = """* second definition of a subcircuit
.subckt load a b
r1 a b 1k
.ends load
.subckt load a b
r1 a b 2k
.ends load
v1 n 0 1
x1 n 0 load
.control
op
.endc
.end
"""
    with pytest.raises(spice.SimulationError, match="redefinition"):
        spice.run(deck, tmp_path, "redefined")


@pytest.mark.parametrize("line", [
    "Warning: redefinition of .subckt pulse_receiver, ignored",
    "Illegal continuation line: ignored.",
    "Warning: excess parameter name \"wx\" ignored.",
    "Error: more than 1000 models in deck, rest ignored",
])
def test_log_problems_are_found(line):
    text = f"Circuit: * lane\n{line}\nNote: Simulation executed from .control section\n"
    assert spice.log_problem(text) == line


def test_clean_log_has_no_problem():
    text = ("Note: Compatibility modes selected: hs a\n"
            "OSDI(debug) n.x1.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax\n"
            "Note: Simulation executed from .control section\n")
    assert spice.log_problem(text) is None


def test_initial_condition_in_a_block_fails_and_a_nodeset_passes(tmp_path):
    cells = spice.cells_text(list(deckcheck.blocks()))
    assert ".nodeset" in cells
    forced = cells.replace(".nodeset v(q)=0", ".ic v(q)=0", 1)
    assert forced != cells
    with pytest.raises(deckcheck.DeckError, match=r"\.ic"):
        _check(_deck(tmp_path, forced))


def _pwl_edges(line):
    values = re.search(r"PWL\((.*)\)", line).group(1).split()
    times = [float(value) for value in values[0::2]]
    levels = values[1::2]
    return [(times[index] + times[index + 1]) / 2 for index in range(1, len(times) - 1)
            if levels[index] != levels[index + 1]]


def test_lane_pattern_is_what_the_deck_sends(tmp_path):
    victim, left, right, delay_ps = lane.lane_pattern(lane.LANE_BITS)
    assert victim == prbs.prbs7(lane.LANE_BITS, 0x7F)
    assert left == prbs.prbs(9, lane.LANE_BITS, 0x1FF)
    assert right == prbs.prbs(15, lane.LANE_BITS, 0x7FFF)
    assert delay_ps == 0

    corner = lane.Corner("typical", 1.2, 1.2, 0.0, 25)
    start = 3.3e-9
    plan = lane.LanePlan(corner, 20, 1e-9, 9.5e-9, 100e-9, victim, start)
    lines = lane.lane_deck(plan, tmp_path / "header.spice", tmp_path / "cells.spice").splitlines()
    for name, bits in (("data_left", left), ("data_right", right)):
        line = next(text for text in lines if text.startswith(f"v{name} "))
        expected = [start + delay_ps * 1e-12 + index * lane.UI for index in range(1, len(bits))
                    if bits[index] != bits[index - 1]]
        assert _pwl_edges(line)[:len(expected)] == pytest.approx(expected, abs=1e-15)
    for bit in range(lane.WORD_BITS):
        line = next(text for text in lines if text.startswith(f"vword{bit} "))
        column = victim[bit::lane.WORD_BITS]
        expected = [1e-9 + index * lane.WORD_PERIOD for index in range(1, len(column))
                    if column[index] != column[index - 1]]
        assert _pwl_edges(line) == pytest.approx(expected, abs=1e-15)


def test_deck_settings_keep_the_step_cap(tmp_path):
    corner = lane.Corner("typical", 1.2, 1.2, 0.0, 25)
    plan = lane.LanePlan(corner, 20, 1e-9, 9.5e-9, 20e-9, prbs.prbs7(32))
    for probes in (None, [("tx_word_clock", "v(tx_word_clock)")]):
        lines = lane.lane_deck(plan, tmp_path / "header.spice", tmp_path / "cells.spice", probes).splitlines()
        options = [line.split()[1:] for line in lines if line.startswith(".options")]
        assert len(options) == 1
        settings = dict(item.split("=") for item in options[0])
        assert settings == {"method": "gear", "reltol": "1e-3", "abstol": "1e-10", "vntol": "1e-4",
                            "gmin": "1e-10", "rshunt": "1e9", "itl1": "1000"}

        # no TMAX, so the 10 ps print step is also the largest time step
        assert [line.split() for line in lines if line.startswith(".tran")] == [[".tran", "10p", "2e-08"]]


def test_drawn_receiver_as_its_extraction_passes(tmp_path):
    deck = _deck(tmp_path, _extracted_cells())
    blocks = _check(deck, ("pulse_receiver",), _netlists(tmp_path))
    assert blocks == sorted(deckcheck.blocks())


def test_schematic_receiver_fails_where_it_is_drawn(tmp_path):
    deck = _deck(tmp_path, spice.cells_text(list(deckcheck.blocks())))
    with pytest.raises(deckcheck.DeckError, match="no wiring capacitance"):
        _check(deck, ("pulse_receiver",))


def test_wiring_capacitance_in_an_undrawn_block_fails(tmp_path):
    deck = _deck(tmp_path, _extracted_cells())
    with pytest.raises(deckcheck.DeckError, match="'Cw0' is not a kit device"):
        _check(deck)


def test_receiver_unlike_its_extraction_fails(tmp_path):
    deck = _deck(tmp_path, _extracted_cells())
    changed = (CASES / "extracted_receiver.sp").read_text().replace("w=3u l=0.13u", "w=1.5u l=0.13u")
    with pytest.raises(deckcheck.DeckError, match="differs from its extracted netlist"):
        _check(deck, ("pulse_receiver",), _netlists(tmp_path, changed))


def test_negative_wiring_capacitor_in_a_drawn_block_fails(tmp_path):
    negative = (CASES / "extracted_receiver.sp").read_text().replace("Cw1 first vss 4.83875e-15",
                                                                      "Cw1 first vss -4.83875e-15")
    standins = _cells_without((CASES / "standin_cells.sp").read_text(), "pulse_receiver")
    deck = _deck(tmp_path, standins + negative)
    with pytest.raises(deckcheck.DeckError, match="pulse_receiver: Cw1 is a negative capacitor"):
        _check(deck, ("pulse_receiver",), _netlists(tmp_path, negative))


def test_missing_extraction_fails(tmp_path):
    deck = _deck(tmp_path, _extracted_cells())
    with pytest.raises(deckcheck.DeckError, match="no extracted netlist"):
        _check(deck, ("pulse_receiver",), tmp_path / "netlists")


def test_floating_net_tie_passes_only_in_a_drawn_block(tmp_path):
    tied = (CASES / "extracted_receiver.sp").read_text().replace(
        ".ends pulse_receiver", "Rfloat0 net_0_1_18 0 1e15\n.ends pulse_receiver")
    standins = _cells_without((CASES / "standin_cells.sp").read_text(), "pulse_receiver")
    deck = _deck(tmp_path, standins + tied)
    _check(deck, ("pulse_receiver",), _netlists(tmp_path, tied))
    low = tied.replace("Rfloat0 net_0_1_18 0 1e15", "Rfloat0 net_0_1_18 0 1e3")
    deck = _deck(tmp_path, standins + low)
    with pytest.raises(deckcheck.DeckError, match="'Rfloat0' is not a kit device"):
        _check(deck, ("pulse_receiver",))


def test_drawn_block_missing_from_a_path_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(deckcheck.DRAWN_INSTANCES, "pulse_receiver", ("xdata_receiver", "xspare_receiver"))
    deck = _deck(tmp_path, _extracted_cells())
    with pytest.raises(deckcheck.DeckError, match="xspare_receiver do not simulate"):
        _check(deck, ("pulse_receiver",))


def test_lane_configuration_draws_the_receiver_in_both_paths():
    assert deckcheck.drawn_blocks() == ("pulse_receiver",)
    assert deckcheck.DRAWN_INSTANCES["pulse_receiver"] == ("xdata_receiver", "xclock_receiver")


def test_provenance_names_the_extracted_blocks(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(_extracted_cells())
    schematic = tmp_path / "schematic.spice"
    schematic.write_text((CASES / "standin_cells.sp").read_text())
    assert deckcheck.extracted_blocks(extracted) == ["pulse_receiver"]
    assert deckcheck.provenance(extracted).startswith("extracted pulse_receiver")
    assert deckcheck.provenance(schematic) == "schematic blocks"


# the slice, the channel, kit capacitors and the corner's settings

@pytest.mark.parametrize("corner", ["typical", "slow", "fast"])
def test_real_lane_decks_of_every_corner_pass(tmp_path, corner):
    corner = lane.corner_from_table(corner)
    cells = spice.cells_text(list(deckcheck.blocks()))
    for name, probes in (("lane.sp", None), ("prerun/prerun.sp", lane_bench_probes())):
        deck = _deck(tmp_path, cells, name=name, probes=probes, corner=corner)
        assert _check(deck, corner=corner) == sorted(deckcheck.blocks())
    drawn = _deck(tmp_path / "drawn", _extracted_cells(), corner=corner)
    assert _check(drawn, ("pulse_receiver",), _netlists(tmp_path / "drawn"), corner) == sorted(deckcheck.blocks())


def lane_bench_probes():
    return [("tx_word_clock", "v(tx_word_clock)"), ("tx_clock_line", "v(xslice.clock_line)"),
            ("divider_clock", "v(xslice.clock_b)")]


@pytest.mark.parametrize("deck_corner, checked_corner, message", [
    ("typical", "slow", "temperature 105 C"),
    ("slow", "fast", "temperature -40 C"),
    ("fast", "typical", "temperature 25 C"),
])
def test_deck_of_another_corner_fails(tmp_path, deck_corner, checked_corner, message):
    deck = _deck(tmp_path, spice.cells_text(list(deckcheck.blocks())), corner=lane.corner_from_table(deck_corner))
    with pytest.raises(deckcheck.DeckError, match=message):
        _check(deck, corner=lane.corner_from_table(checked_corner))


def test_copied_project_passes_unplanted(tmp_path, monkeypatch):
    assert _check(_planted(tmp_path, monkeypatch, None)) == sorted(deckcheck.blocks())


_PLANTED_CASES = [
    # the slice: blocks and positive cparasitic loads to ground only
    ("slice_rppd_between_pads.patch", r"slice: xbypass is a kit rppd"),
    ("slice_cmim_mux_to_receiver.patch", r"slice: xshortcut is a kit cap_cmim"),
    ("slice_negative_load.patch", r"slice: xmux_clock_load: cparasitic c=-640f makes a negative capacitor"),
    ("slice_load_between_nets.patch", r"slice: xcoupling: cparasitic from data_pad_tx to data_pad_rx is not a load"),
    ("slice_block_multiplier.patch", r"slice: block instance xdata_driver carries parameters"),
    ("slice_block_short_of_ports.patch", r"slice: xdata_receiver gives 3 nodes to the 4 ports of pulse_receiver"),
    # kit capacitors in the blocks
    ("block_negative_cparasitic.patch", r"delay_line: xwo: cparasitic c=-5f makes a negative capacitor"),
    ("block_cparasitic_initial_condition.patch", r"delay_line: xwo: cparasitic carries ic=1.2"),
    # the channel's values
    ("channel_behavioural_resistor.patch",
     r"trace_loss: rdc: value \{V\(in\) > 0.05 \? 0.15 : 1e6\} is not a number or a parameter"),
    ("channel_negative_capacitor.patch", r"trace_section: cmutual_left: a negative capacitor"),
    ("channel_negative_parameter.patch", r"trace_loss: cshunt: a negative capacitor"),
    ("channel_element_parameter.patch", r"trace_loss: rdc: .* is not two nodes and one value"),
    # the corner's settings
    ("param_later_supply.patch", r"vdd=1.3 differs from the corner typical's 1.2"),
    ("param_unknown.patch", r"sets vdd_rx, which is not one of the corner's parameters"),
    ("param_in_block.patch", r"'.param vdd=1.3' sits inside subcircuit pulse_receiver"),
    ("temp_changed.patch", r"'.temp 27' differs from the corner typical's temperature 25 C"),
    ("temp_missing.patch", r"lacks .temp of the corner typical"),
    ("options_changed.patch", r"option reltol=1e-2 differs from the lane's reltol=1e-3"),
    ("options_unknown.patch", r"option tnom=50 is not one of the lane's options"),
    ("supply_value.patch", r"vsupply_rx is set to 1.3, not the corner typical's vdd = 1.2"),
    ("supply_not_dc.patch", r"vsupply_tx is not a plain DC source"),
    ("plain_supply_pwl.patch", r"vsupply_rx is not a plain DC source \(vsupply_rx vdd 0 PWL\("),
    # a latch's start state chosen outside its block
    ("nodeset_top.patch", r"a \.nodeset in the top level can choose a latch's start state"),
    ("nodeset_in_slice.patch", r"a \.nodeset in subcircuit slice can choose a latch's start state"),
]


@pytest.mark.parametrize("case, message", _PLANTED_CASES)
def test_planted_fault_in_the_project_or_settings_fails(tmp_path, monkeypatch, case, message):
    deck = _planted(tmp_path, monkeypatch, case)
    with pytest.raises(deckcheck.DeckError, match=message):
        _check(deck)


def test_every_planted_deck_case_is_tested():
    tested = {case for case, _ in _PLANTED_CASES}
    tested |= {"channels_removed.patch", "ideal_pad_pulse.patch", "pad_to_supply.patch",
               "rotated_channel.patch", "library_receiver.patch"}
    tested |= {case for case, _, _ in _MOVE_CASES}
    assert {path.name for path in CASES.glob("*.patch")} == tested


# a supply moved after training, declared to the check

MOVE = lane.SupplyMove("vdd", 1.14, 12e-9, 5e-9)
MOVE_TX = lane.SupplyMove("vdd_tx", 1.26, 12e-9, 5e-9)


@pytest.mark.parametrize("corner", ["typical", "slow", "fast"])
@pytest.mark.parametrize("move", [MOVE, MOVE_TX])
def test_move_decks_pass_with_their_declared_move(tmp_path, corner, move):
    corner = lane.corner_from_table(corner)
    deck = _deck(tmp_path, spice.cells_text(list(deckcheck.blocks())), corner=corner, move=move)
    assert _check(deck, corner=corner, move=move) == sorted(deckcheck.blocks())
    assert _check(deck, corner=corner, move=tuple(move)) == sorted(deckcheck.blocks())


@pytest.mark.parametrize("move, declared, message", [
    (MOVE, None, r"vsupply_rx is not a plain DC source"),
    (MOVE_TX, None, r"vsupply_tx is not a plain DC source"),
    (MOVE, MOVE_TX, r"vsupply_tx is not a PWL source of the declared move of vdd_tx"),
    (MOVE_TX, MOVE, r"vsupply_tx is not a plain DC source .*; the declared move is of vdd alone"),
    (MOVE, MOVE._replace(volts=1.16), r"vsupply_rx ends at 1.14, not the declared move's 1.16 V"),
    (MOVE, MOVE._replace(start=11e-9), r"vsupply_rx has a PWL point at 1.2e-08, not at 1.1e-08 s"),
    (MOVE, MOVE._replace(ramp=6e-9), r"vsupply_rx has a PWL point at 1.7e-08, not at 1.8e-08 s"),
    (None, MOVE, r"vsupply_rx is not a PWL source of the declared move of vdd"),
])
def test_move_deck_against_another_declaration_fails(tmp_path, move, declared, message):
    deck = _deck(tmp_path, (CASES / "standin_cells.sp").read_text(), move=move)
    with pytest.raises(deckcheck.DeckError, match=message):
        _check(deck, move=declared)


@pytest.mark.parametrize("declared, message", [
    (("vss", 1.14, 12e-9, 5e-9), "not one of the supplies vdd, vdd_tx"),
    (("ground_shift", 0.1, 12e-9, 5e-9), "not one of the supplies"),
    (("vdd", 1.14, 12e-9, 0.0), "is not a move"),
    (("vdd", -1.0, 12e-9, 5e-9), "is not a move"),
    (("vdd", "1.14", 12e-9, 5e-9), "volts '1.14' is not a number"),
    (("vdd", 1.14, 12e-9), r"is not \(supply, volts, start, ramp\)"),
])
def test_garbled_declared_move_fails(tmp_path, declared, message):
    deck = _deck(tmp_path, (CASES / "standin_cells.sp").read_text(), move=MOVE)
    with pytest.raises(deckcheck.DeckError, match=message):
        _check(deck, move=declared)


@pytest.mark.parametrize("line, message", [
    ("vsupply_rx vdd 0 PWL(0 {vdd} 1.2e-08 {vdd} 1.5e-08 1.17 1.7e-08 1.14)", "4 PWL points"),
    ("vsupply_rx vdd 0 PWL(0 {vdd} 1.2e-08 {vdd} 1.7e-08)", "not pairs of time and value"),
    ("vsupply_rx vdd 0 PWL(0 {vdd} 1.2e-08 {vdd_tx} 1.7e-08 1.14)", r"holds \{vdd_tx\} at 1.2e-08"),
    ("vsupply_rx vdd 0 PWL(0 {vdd} 1.2e-08 {vdd} 1.7e-08 1.14) r=0", "not a PWL source"),
    ("vsupply_rx vdd 0 PULSE({vdd} 1.14 1.2e-08 5e-09 5e-09 1 2)", "not a PWL source"),
])
def test_garbled_moved_supply_fails(tmp_path, line, message):
    def edit(text):
        return "\n".join(line if old.startswith("vsupply_rx ") else old for old in text.splitlines()) + "\n"
    deck = _deck(tmp_path, (CASES / "standin_cells.sp").read_text(), edit, move=MOVE)
    with pytest.raises(deckcheck.DeckError, match=message):
        _check(deck, move=MOVE)


_MOVE_CASES = [
    ("move_supply_start.patch", MOVE, r"vsupply_rx holds 1.26 at 0, not the corner typical's vdd = 1.2"),
    ("move_other_supply.patch", MOVE, r"vsupply_tx is not a plain DC source .*; the declared move is of vdd alone"),
    # the plain deck's own supply faults still fail with a move of the other supply declared
    ("supply_not_dc.patch", MOVE, r"vsupply_tx is not a plain DC source"),
    ("supply_value.patch", MOVE_TX, r"vsupply_rx is set to 1.3, not the corner typical's vdd = 1.2"),
]


@pytest.mark.parametrize("case, move, message", _MOVE_CASES)
def test_planted_move_deck_fails(tmp_path, case, move, message):
    patch = CASES / case
    assert patch.read_text().startswith("* deliberate test bug")
    deck = _deck(tmp_path, (CASES / "standin_cells.sp").read_text(), lambda text: _apply(text, patch), move=move)
    with pytest.raises(deckcheck.DeckError, match=message):
        _check(deck, move=move)
