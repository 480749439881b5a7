"""The routed block's netlist generator and its row check."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from block import check_rows, make_block  # noqa: E402
from mt import cells  # noqa: E402


def connections(text):
    """{net: [(instance, pin)]} and the ports of the written module."""
    inputs = re.findall(r"^\s*input (\w+);", text, re.M)
    outputs = re.findall(r"^\s*output (\w+);", text, re.M)
    nets = {}
    for master, name, pins in re.findall(r"^\s*(\w+) (\w+) \((.*)\);", text, re.M):
        for pin, net in re.findall(r"\.(\w+)\((\w+)\)", pins):
            nets.setdefault(net, []).append((master, name, pin))
    return inputs, outputs, nets


@pytest.fixture(scope="module")
def written():
    logic = make_block.logic_cells()
    return logic, make_block.build(logic, make_block.tie_cells()).text()


def outputs_of(logic):
    found = {cell.name: {output} for cell, _, output in logic}
    return found | {cell.name: {output} for cell, output in make_block.tie_cells()}


def test_every_logic_and_tie_cell_is_placed(written):
    logic, text = written
    wanted = {name for name, cell in cells.read().items() if cell.kind in ("logic", "tie")}
    assert {cell.name for cell, _, _ in logic} | {cell.name for cell, _ in make_block.tie_cells()} == wanted
    assert {master for master, _, _ in re.findall(r"^\s*(\w+) (\w+) \((.*)\);", text, re.M)} == wanted


def test_each_tie_drives_one_chain_instead_of_a_port(written):
    logic, text = written
    inputs, _, nets = connections(text)
    ties = {cell.name for cell, _ in make_block.tie_cells()}
    headed = [net for net, pins in nets.items() if any(master in ties for master, _, _ in pins)]
    assert len(headed) == len(logic)
    assert all(net.endswith("_chain_0_in") and net not in inputs and len(nets[net]) == 2 for net in headed)


def test_the_central_cells_alone_need_no_tie():
    central = {name: cell for name, cell in cells.read().items() if name in ("mt_inv_1", "mt_inv_4", "mt_buf_4")}
    text = make_block.build(make_block.logic_cells(central)).text()
    assert "mt_tie" not in text and "mt_inv_1_chain_0_in," in text


def test_a_tie_with_an_input_is_refused():
    odd = cells.Cell("mt_tiehi", "tie", ("A", "HI", "VDD", "VSS"), {"HI": "1"})
    with pytest.raises(cells.ListError, match="one output and no input"):
        make_block.tie_cells({"mt_tiehi": odd})


def test_no_tap_or_fill_in_the_netlist(written):
    _, text = written
    assert "mt_tap" not in text and "mt_fill" not in text


def test_every_net_has_one_driver_and_a_load(written):
    logic, text = written
    driving = outputs_of(logic)
    inputs, outputs, nets = connections(text)
    for net, pins in nets.items():
        drivers = [pin for master, _, pin in pins if pin in driving[master]] + ([net] if net in inputs else [])
        loads = [pin for master, _, pin in pins if pin not in driving[master]] + ([net] if net in outputs else [])
        assert len(drivers) == 1, f"{net} has {len(drivers)} drivers"
        assert loads, f"{net} drives nothing"
    assert set(inputs) | set(outputs) <= set(nets)


def test_every_input_pin_is_driven(written):
    logic, text = written
    inputs_of = {cell.name: {pin} for cell, pin, _ in logic}
    found = {}
    for master, name, pins in re.findall(r"^\s*(\w+) (\w+) \((.*)\);", text, re.M):
        found[name] = (master, {pin for pin, _ in re.findall(r"\.(\w+)\((\w+)\)", pins)})
    for name, (master, pins) in found.items():
        assert inputs_of.get(master, set()) <= pins, f"{name} leaves an input open"


def test_size_stays_small(written):
    _, text = written
    assert len(re.findall(r"^\s*mt_\w+ \w+ \(", text, re.M)) <= 400


# Row check

ROWS_CASES = ROOT / "tests" / "cases" / "rows"

ROWS = """VERSION 5.8 ;
UNITS DISTANCE MICRONS 1000 ;
ROW ROW_0 mt_site {x} 9240 N DO 200 BY 1 STEP 480 0 ;
TRACKS X 480 DO 220 STEP 480 LAYER Metal2 ;
TRACKS Y 420 DO 250 STEP 420 LAYER Metal1 ;
COMPONENTS {count} ;
{taps}END COMPONENTS
"""


def verdict(xs, start=9600):
    taps = "".join(f"    - TAP_{at} mt_tap + SOURCE DIST + FIXED ( {x} 9240 ) N ;\n" for at, x in enumerate(xs))
    placed = check_rows.read(ROWS.format(x=start, count=len(xs), taps=taps))
    return check_rows.judge(placed, 960)[1]


def test_taps_at_the_pitch_pass():
    # Row from 9.6 to 105.6 um: ends and a tap 38.4 um on, then the far end
    assert verdict([9600, 48000, 86400, 104640]) == []


def test_a_gap_over_the_pitch_fails():
    assert verdict([9600, 48480, 86400, 104640]) == ["ROW_0"]


def test_an_untapped_row_end_fails():
    # Last tap centre 19.68 um from the row's right end
    assert verdict([9600, 48000, 85440]) == ["ROW_0"]


def test_a_row_without_tap_fails():
    assert verdict([]) == ["ROW_0"]


def test_a_row_off_the_metal2_tracks_fails():
    assert verdict([9840, 48240, 86640, 104880], start=9840) == ["ROW_0"]


def test_other_cells_are_not_taps():
    text = ROWS.format(x=9600, count=1, taps="    - u1 mt_inv_1 + PLACED ( 9600 9240 ) N ;\n")
    assert check_rows.read(text).taps == []


def test_garbled_def_is_refused():
    with pytest.raises(check_rows.Garbled):
        check_rows.read("DESIGN x ;\n")


@pytest.mark.parametrize("name", ["tapped", "tapped_right_to_left", "offset_tracks"])
def test_a_tapped_row_passes(capsys, name):
    assert check_rows.main([str(ROWS_CASES / f"{name}.def")]) == 0
    assert "every one of 1 rows starts on the Metal1 and Metal2 tracks" in capsys.readouterr().out


def test_an_unplaced_tap_fails(capsys):
    assert check_rows.main([str(ROWS_CASES / "unplaced_tap.def")]) == 1
    assert "TAP_9 is not placed" in capsys.readouterr().err


def test_cell_with_two_outputs_is_refused():
    wide = cells.Cell("mt_inv_1", "logic", ("A", "Y", "Z", "VDD", "VSS"), {"Y": "!A", "Z": "A"})
    with pytest.raises(cells.ListError, match="one input and one output"):
        make_block.logic_cells({"mt_inv_1": wide})


# The central block

def test_the_central_block_places_only_central_cells(tmp_path, capsys):
    central = list(cells.central(cells.read()))
    assert make_block.main(["--out", str(tmp_path / "central.v"), "--cells", *central]) == 0
    text = (tmp_path / "central.v").read_text()
    masters = {master for master, _, _ in re.findall(r"^\s*(\w+) (\w+) \((.*)\);", text, re.M)}
    assert masters == {name for name in central if cells.read()[name].kind == "logic"}
    assert "mt_inv_1" in capsys.readouterr().out


@pytest.mark.parametrize("chosen, words", [(["mt_tap", "mt_fill_1"], "no logic cell"), (["mt_inv_1", "mt_nothing"], "not in the cell list")])
def test_a_block_of_no_logic_or_unknown_cells_fails(tmp_path, capsys, chosen, words):
    assert make_block.main(["--out", str(tmp_path / "block.v"), "--cells", *chosen]) == 1
    assert words in capsys.readouterr().err
    assert not (tmp_path / "block.v").exists()
