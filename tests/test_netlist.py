"""The one netlist reader and kit locator: each SPICE and CDL form once, and what must fail."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mt import kit, netlist  # noqa: E402


def read(tmp_path, text, name="cell.cdl"):
    path = tmp_path / name
    path.write_text(text)
    return netlist.read(path)


def one(tmp_path, text):
    found = read(tmp_path, text)
    assert found.errors == []
    return found.subcircuit("inv")


# Forms

def test_cdl_as_the_kit_writes_it(tmp_path):
    part = one(tmp_path, ".SUBCKT inv Y A VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n"
                         "MN0 Y A VSS VSS sg13_hv_nmos m=1 w=740.00n l=130.00n ng=1\n.ENDS\n")
    assert part.ports == ["Y", "A", "VDD", "VSS"]
    assert part.pininfo == {"A": "I", "Y": "O", "VDD": "B", "VSS": "B"}
    device = part.devices[0]
    assert (device.name, device.nodes, device.model, device.parameters["w"]) == ("MN0", ["Y", "A", "VSS", "VSS"], "sg13_hv_nmos", "740.00n")


def test_ports_and_devices_continue_on_plus_lines(tmp_path):
    part = one(tmp_path, ".subckt inv A\n+ Y VDD VSS\nMN0 Y A VSS VSS sg13_hv_nmos\n+ w=0.9u l=0.6u\n.ends inv\n")
    assert part.ports == ["A", "Y", "VDD", "VSS"] and part.devices[0].parameters == {"w": "0.9u", "l": "0.6u"}


def test_comments_are_dropped(tmp_path):
    part = one(tmp_path, "* title\n.subckt inv A Y VDD VSS ; ports\nMN0 Y A VSS VSS sg13_hv_nmos w=1u l=1u $ a note\n"
                         "* MN1 Y A VSS VSS sg13_lv_nmos w=1u l=1u\n.ends inv\n")
    assert [device.name for device in part.devices] == ["MN0"] and part.ports == ["A", "Y", "VDD", "VSS"]


def test_cdl_dollar_words_are_kept(tmp_path):
    part = one(tmp_path, ".subckt inv A Y VDD VSS\nR0 A Y $[rppd] w=1u l=2u\nMN0 Y A VSS VSS $[sg13_hv_nmos] $SUB=VSS w=1u l=1u\n.ends inv\n")
    assert [device.model for device in part.devices] == ["", "sg13_hv_nmos"]
    assert part.devices[1].parameters["$SUB"] == "VSS"


def test_control_blocks_are_skipped(tmp_path):
    part = one(tmp_path, ".subckt inv A VDD VSS\n.ends inv\n.control\nlet x = 1\nM1 bad\n.endc\n")
    assert part.devices == []


def test_a_project_include_is_read_and_a_kit_file_is_not(tmp_path):
    (tmp_path / "parts.spice").write_text(".subckt inv A VDD VSS\n.ends inv\n")
    found = read(tmp_path, f".lib {kit.root()}/libs.tech/ngspice/models/cornerMOShv.lib mos_tt\n.include parts.spice\n")
    assert found.errors == [] and found.subcircuit("inv") is not None


# Faults

@pytest.mark.parametrize("text, words", [
    (".subckt inv A Y\nMN0 Y A sg13_hv_nmos w=1u\n.ends inv\n", "MN0 has 4 words before its parameters"),
    (".subckt inv A Y\nMN0 Y A A A sg13_hv_nmos w=1u junk\n.ends inv\n", "plain word among its parameters"),
    (".subckt inv A Y\nZ0 A Y\n.ends inv\n", "'Z0' starts no device line"),
    (".subckt inv A Y\n", ".subckt inv has no .ends"),
    (".ends inv\n", ".ends without .subckt"),
    ("+ A Y\n", "continuation line with nothing to continue"),
    ("*.PININFO A:I\n", "*.PININFO outside a .subckt"),
    (".subckt inv A Y\n*.PININFO A:I Y\n.ends inv\n", "'Y' is no PIN:I, PIN:O or PIN:B"),
    (".subckt inv A Y\n*.PININFO A:I Z:O\n.ends inv\n", "names Z, which is no port of inv"),
    (".subckt inv A Y\n*.PININFO A:I A:O\n.ends inv\n", "names A twice"),
    (".include nowhere.spice\n", "included file nowhere.spice is missing"),
    ("", "no .subckt"),
])
def test_a_garbled_card_fails(tmp_path, text, words):
    assert any(words in error for error in read(tmp_path, text).errors)


def test_a_missing_file_fails(tmp_path):
    assert netlist.read(tmp_path / "absent.cdl").errors == ["missing"]
    with pytest.raises(ValueError, match="can't be read: missing"):
        netlist.subcircuit(tmp_path / "absent.cdl", "inv")


def test_subcircuit_needs_its_name(tmp_path):
    read(tmp_path, ".subckt inv A\n.ends inv\n")
    with pytest.raises(ValueError, match="has no .subckt buf"):
        netlist.subcircuit(tmp_path / "cell.cdl", "buf")


# Kit

def test_the_kit_is_found():
    assert (kit.root() / "libs.tech").is_dir()
    assert kit.path("libs.tech/klayout/tech/sg13g2.lyp").is_file()


@pytest.mark.parametrize("value, words", [(None, "PDK_ROOT is not set"), ("/nokit", "holds no ihp-sg13g2")])
def test_no_kit_fails(monkeypatch, value, words):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(kit.KitError, match=words):
        kit.root()


def test_a_file_the_kit_lacks_fails():
    with pytest.raises(kit.KitError, match="the kit has no libs.tech/nokit.lyp"):
        kit.path("libs.tech/nokit.lyp")
