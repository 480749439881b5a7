import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "qa" / "hv_only.py"
CASES = ROOT / "tests" / "cases" / "qa"


def run(*files, cwd=ROOT):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, files)], cwd=cwd, capture_output=True, text=True)
    return result.returncode, result.stdout


def verdicts(output):
    return {line.split()[1]: line.split()[0] for line in output.splitlines() if line.split()[0] in ("PASS", "FAIL")}


# Single netlists

@pytest.mark.parametrize("name", ["inv_schematic", "inv_extracted", "rf_thick", "tap", "fill"])
def test_good_netlist_passes(name):
    code, output = run(CASES / f"{name}.spice")
    assert code == 0, output
    assert output.splitlines()[-1] == "hv_only: PASS, 1 netlists"


@pytest.mark.parametrize("name, words", [
    ("thin_m", "MN0 is sg13_lv_nmos, a thin-oxide device"),
    ("thin_x", "X0 is sg13_lv_pmos, a thin-oxide device"),
    ("thin_continued", "mn0 is sg13_lv_nmos, a thin-oxide device"),
    ("rf_thin", "MN0 is rfnmos, a thin-oxide device"),
    ("other_model", "MN0 is nmos, not a thick-oxide MOS"),
    ("hierarchy_thin", "MN0 is sg13_lv_nmos"),
    ("unknown_subcircuit", "mystery_gate, which is neither a kit device nor a cell"),
])
def test_wrong_device_fails(name, words):
    code, output = run(CASES / f"{name}.spice")
    assert code == 1
    assert words in output
    assert output.splitlines()[-1] == "hv_only: FAIL, 1 of 1 netlists"


@pytest.mark.parametrize("name", ["good_then_bad", "bad_then_good"])
def test_one_bad_device_among_good_fails(name):
    code, output = run(CASES / f"{name}.spice")
    assert code == 1
    assert "MN1 is sg13_lv_nmos" in output


def test_comments_hide_no_device_and_count_none():
    code, output = run(CASES / "inv_extracted.spice")
    assert code == 0
    assert "2 MOS, all thick-oxide" in output


@pytest.mark.parametrize("name, words", [
    ("garbled_device", "MN0 has 5 words before its parameters, which no M line has"),
    ("garbled_extra_node", "MN0 has 7 words before its parameters, which no M line has"),
    ("garbled_words", "'this' starts no device line"),
    ("no_subckt", "no .subckt"),
    ("no_ends", "line 2: .subckt inv has no .ends"),
])
def test_unreadable_netlist_fails(name, words):
    code, output = run(CASES / f"{name}.spice")
    assert code == 1
    assert "can't be read" in output and words in output


def test_an_unreadable_netlist_is_not_judged_further():
    code, output = run(CASES / "stray_ends.spice")
    assert code == 1
    assert "can't be read: line 2: .ends without .subckt" in output and "thin-oxide" not in output


@pytest.mark.parametrize("name, more", [("thin_three", ""), ("thin_four", " (and 1 more)")])
def test_three_faults_are_named_and_the_rest_counted(name, more):
    code, output = run(CASES / f"{name}.spice")
    assert code == 1
    line = output.splitlines()[0]
    assert line.count("a thin-oxide device") == 3 and line.endswith(f"MN1 is sg13_lv_nmos, a thin-oxide device{more}")


def test_missing_netlist_fails():
    code, output = run(CASES / "inv_schematic.spice", CASES / "no_such_cell.spice")
    assert code == 1
    assert verdicts(output) == {str(CASES / "inv_schematic.spice"): "PASS", str(CASES / "no_such_cell.spice"): "FAIL"}
    assert output.splitlines()[-1] == "hv_only: FAIL, 1 of 2 netlists"


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.spice").write_text("")
    code, output = run(tmp_path / "empty.spice")
    assert code == 1 and "no .subckt" in output


def test_missing_include_fails(tmp_path):
    (tmp_path / "top.spice").write_text(".include parts.spice\n.subckt top A\n.ends top\n")
    code, output = run(tmp_path / "top.spice")
    assert code == 1 and "included file parts.spice is missing" in output


def test_included_thin_device_fails(tmp_path):
    (tmp_path / "parts.spice").write_text(".subckt part A B\nM0 A B B B sg13_lv_nmos w=1u l=1u\n.ends part\n")
    (tmp_path / "top.spice").write_text(".include parts.spice\n.subckt top A B\nX0 A B part\n.ends top\n")
    code, output = run(tmp_path / "top.spice")
    assert code == 1 and "a thin-oxide device" in output


# Default files

def library(folder, schematics, extracted):
    """A cell list of the schematics' names, their CDL copied from cases, and extracted netlists."""
    (folder / "cells").mkdir()
    (folder / "build" / "extracted").mkdir(parents=True)
    entries = [f'[[cell]]\nname = "{name}"\nkind = "fill"\nports = "VDD VSS"\npcell = "mt_fill"\n' for name in schematics]
    (folder / "cells" / "cells.toml").write_text("\n".join(entries))
    for name, case in schematics.items():
        shutil.copy(CASES / f"{case}.spice", folder / "cells" / f"{name}.cdl")
    for name, case in extracted.items():
        shutil.copy(CASES / f"{case}.spice", folder / "build" / "extracted" / f"{name}.spice")


def test_default_files_pass(tmp_path):
    library(tmp_path, {"mt_inv": "inv_schematic", "mt_tap": "tap"}, {"mt_inv": "inv_extracted", "mt_tap": "tap"})
    code, output = run(cwd=tmp_path)
    assert code == 0, output
    assert output.splitlines()[-1] == "hv_only: PASS, 4 netlists"


def test_missing_extracted_netlist_fails(tmp_path):
    library(tmp_path, {"mt_inv": "inv_schematic", "mt_tap": "tap"}, {"mt_inv": "inv_extracted"})
    code, output = run(cwd=tmp_path)
    assert code == 1
    assert verdicts(output)["build/extracted/mt_tap.spice"] == "FAIL"
    assert "missing" in output


def test_no_cell_list_fails(tmp_path):
    code, output = run(cwd=tmp_path)
    assert code == 1 and "cells/cells.toml: [Errno 2]" in output and output.splitlines()[-1] == "hv_only: FAIL, nothing checked"


def test_a_listed_cell_without_schematic_fails(tmp_path):
    library(tmp_path, {"mt_inv": "inv_schematic"}, {"mt_inv": "inv_extracted"})
    (tmp_path / "cells" / "cells.toml").write_text((tmp_path / "cells" / "cells.toml").read_text().replace("mt_inv", "mt_gone"))
    code, output = run(cwd=tmp_path)
    assert code == 1 and verdicts(output)["cells/mt_gone.cdl"] == "FAIL"


def test_extracted_thin_device_fails(tmp_path):
    library(tmp_path, {"mt_inv": "inv_schematic"}, {"mt_inv": "thin_x"})
    code, output = run(cwd=tmp_path)
    assert code == 1
    assert verdicts(output) == {"cells/mt_inv.cdl": "PASS", "build/extracted/mt_inv.spice": "FAIL"}


def test_thin_device_in_another_cell_fails(tmp_path):
    library(tmp_path, {"mt_inv": "thin_m", "mt_buf": "unknown_subcircuit"}, {"mt_inv": "inv_extracted", "mt_buf": "fill"})
    text = (tmp_path / "cells" / "mt_buf.cdl").read_text().replace("mystery_gate", "inv")
    (tmp_path / "cells" / "mt_buf.cdl").write_text(text)
    code, output = run(cwd=tmp_path)
    assert code == 1
    assert verdicts(output)["cells/mt_buf.cdl"] == "FAIL"
    assert "cells/mt_inv.cdl:3: MN0 is sg13_lv_nmos" in output


def test_kit_cells_extracted_are_named(tmp_path):
    library(tmp_path, {"mt_inv": "inv_schematic"}, {"mt_inv": "inv_extracted", "sg13g2_inv_1": "thin_m"})
    code, output = run(cwd=tmp_path)
    assert code == 0
    assert "left out, not in the cell list: sg13g2_inv_1" in output
