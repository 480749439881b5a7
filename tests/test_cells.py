"""The cell list: its entries, its agreement with the schematics and signoff, and a new entry reaching every consumer."""

import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mt import cells, netlist  # noqa: E402

INVERTER = '''[[cell]]
name = "mt_inv_1"
kind = "logic"
ports = "A Y VDD VSS"
function = { Y = "!A" }
pcell = "mt_inv"
'''


def read_text(tmp_path, text):
    path = tmp_path / "cells.toml"
    path.write_text(text)
    return cells.read(path)


# Entries

def test_the_list_reads():
    listed = cells.read()
    assert list(listed)[:4] == ["mt_inv_1", "mt_inv_2", "mt_inv_4", "mt_inv_8"]
    buffer = listed["mt_buf_4"]
    assert (buffer.inputs, buffer.outputs, buffer.direction("X"), buffer.direction("VDD")) == (["A"], ["X"], "O", "B")


@pytest.mark.parametrize("change, words", [
    (("kind = \"logic\"", "kind = \"gate\""), "kind 'gate', not one of"),
    (("pcell = \"mt_inv\"", "pcell = \"mt_inv\"\nstrength = 2"), "unknown keys strength"),
    (("ports = \"A Y VDD VSS\"", "ports = \"A Y VSS VDD\""), "must end its ports with VDD VSS"),
    (("ports = \"A Y VDD VSS\"", "ports = \"A Y VDD\""), "must end its ports with VDD VSS"),
    (("ports = \"A Y VDD VSS\"", "ports = \"A A Y VDD VSS\""), "distinct port names"),
    (("function = { Y = \"!A\" }\n", ""), "logic cell, which needs function"),
    (("function = { Y = \"!A\" }", "function = { Z = \"!A\" }"), "function for Z, which is no signal port"),
    (("pcell = \"mt_inv\"\n", ""), "needs pcell"),
    (("name = \"mt_inv_1\"", "name = \"inv_1\""), "needs a name mt_"),
    (("pcell = \"mt_inv\"", "pcell = \"mt_inv\"\nkit = \"sg13g2 inv_1\""), "kit 'sg13g2 inv_1', which is no cell name"),
    (("pcell = \"mt_inv\"", "pcell = \"mt_inv\"\nkit_note = 1"), "kit_note that is not a string"),
])
def test_a_bad_entry_fails(tmp_path, change, words):
    with pytest.raises(cells.ListError, match=re.escape(words)):
        read_text(tmp_path, INVERTER.replace(*change))


def test_tap_and_fill_have_only_supplies(tmp_path):
    with pytest.raises(cells.ListError, match="tap cell, whose only ports are VDD VSS"):
        read_text(tmp_path, '[[cell]]\nname = "mt_tap"\nkind = "tap"\nports = "A VDD VSS"\npcell = "mt_tap"\n')


def test_a_tie_gives_a_constant(tmp_path):
    tie = '[[cell]]\nname = "mt_tiehi"\nkind = "tie"\nports = "HI VDD VSS"\nfunction = { HI = "%s" }\npcell = "mt_tie"\n'
    assert read_text(tmp_path, tie % "1")["mt_tiehi"].outputs == ["HI"]
    with pytest.raises(cells.ListError, match="function must be 0 or 1"):
        read_text(tmp_path, tie % "!A")


@pytest.mark.parametrize("kind, ports, functions, stage", [
    ("logic", ("A", "Y", "VDD", "VSS"), {"Y": "!A"}, "inverter"),
    ("logic", ("A", "X", "VDD", "VSS"), {"X": "A"}, "buffer"),
    ("logic", ("A", "B", "Y", "VDD", "VSS"), {"Y": "!(A&B)"}, None),
    ("logic", ("A", "Y", "Z", "VDD", "VSS"), {"Y": "!A", "Z": "A"}, None),
    ("tie", ("HI", "VDD", "VSS"), {"HI": "1"}, None),
])
def test_the_stage_of_a_cell(kind, ports, functions, stage):
    assert cells.Cell("mt_x", kind, ports, functions).stage == stage


def test_the_listed_inverters_and_buffers():
    listed = cells.read()
    assert sorted(name for name, cell in listed.items() if cell.stage == "inverter") == ["mt_inv_1", "mt_inv_2", "mt_inv_4", "mt_inv_8"]
    assert sorted(name for name, cell in listed.items() if cell.stage == "buffer") == \
        ["mt_buf_2", "mt_buf_4", "mt_buf_8", "mt_clkbuf_4", "mt_clkbuf_8"]


def test_a_cell_listed_twice_fails(tmp_path):
    with pytest.raises(cells.ListError, match="mt_inv_1 is listed twice"):
        read_text(tmp_path, INVERTER + "\n" + INVERTER)


@pytest.mark.parametrize("text, words", [("", "lists no"), ("[[cell]\n", "cannot read"), ("[tables]\nx = 1\n", "unknown tables")])
def test_an_empty_or_garbled_list_fails(tmp_path, text, words):
    with pytest.raises(cells.ListError, match=words):
        read_text(tmp_path, text)


def test_a_missing_list_fails(tmp_path):
    with pytest.raises(cells.ListError, match="cannot read"):
        cells.read(tmp_path / "absent.toml")


# Central cells

CENTRAL = ["mt_inv_1", "mt_inv_4", "mt_buf_4", "mt_tap", "mt_fill_1"]


def names(*options):
    result = subprocess.run([sys.executable, "mt/cells.py", "names", *options], cwd=ROOT, capture_output=True, text=True)
    return result.returncode, result.stdout.split(), result.stderr


def test_the_central_cells_are_marked_in_the_list():
    assert list(cells.central(cells.read())) == CENTRAL


def test_names_gives_the_central_cells_and_the_rest():
    everything, central, rest = names(), names("--central"), names("--rest")
    assert everything[0] == central[0] == rest[0] == 0
    assert central[1] == CENTRAL
    assert rest[1] == [name for name in everything[1] if name not in CENTRAL]


@pytest.mark.parametrize("options", [["--centre"], ["--central", "--rest"], ["--central", "names"]])
def test_names_with_a_wrong_option_fails(options):
    code, shown, error = names(*options)
    assert code == 2 and not shown and "usage" in error


def test_central_must_be_true_or_false(tmp_path):
    with pytest.raises(cells.ListError, match="central = 'yes', not true or false"):
        read_text(tmp_path, INVERTER + 'central = "yes"\n')


def test_a_list_without_central_cells_fails(tmp_path):
    listed = read_text(tmp_path, INVERTER + "central = false\n")
    with pytest.raises(cells.ListError, match="marks no cell central"):
        cells.central(listed)
    assert list(cells.central(read_text(tmp_path, INVERTER + "central = true\n"))) == ["mt_inv_1"]


# Agreement with the other views

@pytest.mark.parametrize("name", list(cells.read()))
def test_each_schematic_agrees_with_the_list(name):
    cell = cells.read()[name]
    assert cells.schematic_faults(cell, netlist.subcircuit(ROOT / "cells" / f"{name}.cdl", name)) == []


def test_signoff_judges_the_listed_cells():
    configuration = tomllib.loads((ROOT / "signoff" / "mt.toml").read_text())
    assert configuration["library"]["cells"] == list(cells.read())


def test_the_central_configuration_judges_the_central_cells():
    library = tomllib.loads((ROOT / "signoff" / "mt.toml").read_text())
    central = tomllib.loads((ROOT / "signoff" / "central.toml").read_text())
    assert central["library"]["cells"] == CENTRAL
    assert {key: value for key, value in central["library"].items() if key != "cells"} == \
        {key: value for key, value in library["library"].items() if key != "cells"}
    pairs = [(entry["committed"], entry["built"]) for entry in central["rebuilt"]]
    wanted = [("lef/mt_site.lef", "build/lef/mt_site.lef")]
    wanted += [(f"{folder}/{name}.{suffix}", f"build/{folder}/{name}.{suffix}") for folder, suffix in (("lef", "lef"), ("verilog", "v"))
               for name in CENTRAL]
    assert pairs == wanted
    locked = tomllib.loads((ROOT / "signoff" / "mt.limits.toml").read_text())
    assert [corner["lib"] for corner in central["corner"]] == [[f"build/lib/central/mt_{corner['name']}.lib"] for corner in locked["corner"]]
    # Every fault of the library's configuration on a central cell, and no other
    drawn = {fault["name"]: fault["build"].split()[2] for fault in library["fault"] if "build" in fault
             and fault["build"].startswith("python3 pcells/make_gds.py ")}
    assert [fault["name"] for fault in central["fault"]] == [name for name, cell in drawn.items() if cell in CENTRAL]


def test_the_makefile_reads_the_list():
    result = subprocess.run(["make", "-s", "--eval", "show:\n\t@echo $(CELLS)\n\t@echo $(CENTRAL)", "show"],
                            cwd=ROOT, capture_output=True, text=True)
    everything, central = (line.split() for line in result.stdout.split("\n")[:2])
    assert everything == list(cells.read()), result.stderr
    assert central == CENTRAL


# A new entry, in a copy of the repository

FOLDERS = ["mt", "pcells", "char", "views", "block", "qa", "cells", "lef", "lib", "signoff"]
NEW = '''
[[cell]]
name = "mt_buf_6"
kind = "logic"
ports = "A X VDD VSS"
function = { X = "A" }
drive = 6
footprint = "buf"
pcell = "mt_buf"
parameters = { fingers = 6 }
'''


@pytest.fixture
def copy(tmp_path):
    for folder in FOLDERS:
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "Makefile", tmp_path)
    return tmp_path


def run(folder, *command):
    return subprocess.run(command, cwd=folder, capture_output=True, text=True)


def test_a_new_entry_reaches_every_consumer(copy):
    (copy / "cells" / "cells.toml").write_text((copy / "cells" / "cells.toml").read_text() + NEW)
    schematic = (copy / "cells" / "mt_buf_4.cdl").read_text().replace("mt_buf_4", "mt_buf_6")
    more = "".join(f"M{kind}{number} X n1 {rail} {rail} sg13_hv_{model} w={width} l={length} ng=1\n" for number in (5, 6)
                   for kind, rail, model, width, length in (("N", "VSS", "nmos", "0.9u", "0.6u"), ("P", "VDD", "pmos", "1.74u", "0.5u")))
    (copy / "cells" / "mt_buf_6.cdl").write_text(schematic.replace(".ENDS", more + ".ENDS"))

    result = run(copy, "make", "-s", "--eval", "show:\n\t@echo $(CELLS)", "show")
    assert "mt_buf_6" in result.stdout.split(), result.stderr

    result = run(copy, sys.executable, "pcells/make_gds.py", "mt_buf_6")
    assert result.returncode == 0, result.stderr
    result = run(copy, sys.executable, "views/make_lef.py", "mt_buf_6", "--jobs", "1")
    assert result.returncode == 0, result.stderr
    lef = (copy / "build" / "lef" / "mt_buf_6.lef").read_text()
    assert re.findall(r"^  PIN (\S+)$", lef, re.M) == ["A", "X", "VDD", "VSS"] and "CLASS CORE ;" in lef

    result = run(copy, sys.executable, "-c", "from char import cells; print(' '.join(cells.read().cells))")
    assert "mt_buf_6" in result.stdout.split(), result.stderr

    # A Liberty cell copied under the new name stands in for characterisation
    library = (copy / "lib" / "mt_typ_3p30V_25C.lib").read_text()
    (copy / "lib" / "mt_typ_3p30V_25C.lib").write_text(library.replace("cell (mt_buf_4)", "cell (mt_buf_6)"))
    result = run(copy, sys.executable, "views/make_verilog.py", "--lib", "lib/mt_typ_3p30V_25C.lib")
    assert result.returncode == 0, result.stderr
    assert "module mt_buf_6 (A, X);" in (copy / "build" / "verilog" / "mt_buf_6.v").read_text()

    result = run(copy, sys.executable, "block/make_block.py", "--out", "build/block/mt_block.v")
    assert result.returncode == 0, result.stderr
    assert re.search(r"^  mt_buf_6 ", (copy / "build" / "block" / "mt_block.v").read_text(), re.M)

    result = run(copy, sys.executable, "-c", "import sys; sys.path.insert(0, 'qa'); import hv_only; print(hv_only.default_files()[1])")
    assert "cells/mt_buf_6.cdl" in result.stdout, result.stderr


def test_an_entry_without_its_pcell_fails(copy):
    text = (copy / "cells" / "cells.toml").read_text()
    (copy / "cells" / "cells.toml").write_text(text + NEW.replace('pcell = "mt_buf"', 'pcell = "mt_nand"'))
    result = run(copy, sys.executable, "pcells/make_gds.py")
    assert result.returncode == 1
    assert "mt_buf_6 names PCell mt_nand, which pcells/cells.py does not draw" in result.stderr


def test_a_pcell_without_an_entry_fails(copy):
    text = (copy / "cells" / "cells.toml").read_text()
    start = text.index('[[cell]]\nname = "mt_tap"')
    end = text.index("[[cell]]", start + 1)
    (copy / "cells" / "cells.toml").write_text(text[:start] + text[end:])
    result = run(copy, sys.executable, "pcells/make_gds.py")
    assert result.returncode == 1
    assert "PCell mt_tap draws no cell of the list" in result.stderr


def test_a_pcell_given_a_parameter_it_lacks_fails(copy):
    text = (copy / "cells" / "cells.toml").read_text()
    (copy / "cells" / "cells.toml").write_text(text + NEW.replace("{ fingers = 6 }", "{ gates = 6 }"))
    result = run(copy, sys.executable, "pcells/make_gds.py", "mt_buf_6")
    assert result.returncode == 1
    assert "PCell mt_buf takes no such parameters" in result.stderr


# Finger counts the PCells draw and refuse

def drawn(pcell, **parameters):
    sys.path.insert(0, str(ROOT / "pcells"))
    from cells import PCELLS
    from draw import new_layout
    layout = new_layout()
    return layout, PCELLS[pcell](layout, "probe", **parameters)


def metal(layout, cell):
    """The merged Metal1 polygons and {label: index of the polygon under it}."""
    import klayout.db as db
    sys.path.insert(0, str(ROOT / "pcells"))
    import tech
    polygons = list(db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("Metal1")))).merged().each())
    found = {}
    for text in cell.shapes(layout.layer(*tech.layer("Metal1", "text"))).each():
        point = text.text.trans.disp
        found[text.text.string] = next(number for number, polygon in enumerate(polygons) if polygon.inside(point))
    return polygons, found


@pytest.mark.parametrize("fingers", [2, 4, 6, 8, 10])
def test_an_inverter_of_even_fingers_keeps_its_input_apart(fingers):
    layout, cell = drawn("mt_inv", fingers=fingers)
    _, found = metal(layout, cell)
    assert set(found) >= {"A", "Y", "VDD", "VSS"}
    assert len({found[name] for name in ("A", "Y", "VDD", "VSS")}) == 4


@pytest.mark.parametrize("fingers", [0, -2, 3, 7])
def test_an_odd_or_too_small_finger_count_is_refused(fingers):
    with pytest.raises(ValueError, match=f"an even count of at least two, not {fingers}"):
        drawn("mt_inv", fingers=fingers)


def test_a_buffer_takes_one_or_two_input_fingers():
    layout, cell = drawn("mt_buf", fingers=8, input_fingers=2)
    _, found = metal(layout, cell)
    assert len({found[name] for name in ("A", "X", "VDD", "VSS")}) == 4
    with pytest.raises(ValueError, match="one or two fingers, not 3"):
        drawn("mt_buf", fingers=8, input_fingers=3)


def test_a_narrow_nmos_keeps_the_band_bottom_and_a_wide_one_is_refused():
    import klayout.db as db
    sys.path.insert(0, str(ROOT / "pcells"))
    import tech
    from template import NMOS_BOTTOM, NMOS_TOP
    layout, cell = drawn("mt_buf", fingers=4, n_width=0.77)
    active = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("Activ")))).merged()
    lowest = min(active.each(), key=lambda polygon: polygon.bbox().bottom).bbox()
    assert (lowest.bottom * layout.dbu, lowest.top * layout.dbu) == pytest.approx((NMOS_BOTTOM, NMOS_BOTTOM + 0.77))
    with pytest.raises(ValueError, match="wider than its band"):
        drawn("mt_buf", fingers=4, n_width=round(NMOS_TOP - NMOS_BOTTOM + 0.01, 3))


@pytest.mark.parametrize("level, port", [(1, "HI"), (0, "LO")])
def test_a_tie_keeps_its_gate_off_the_pin(level, port):
    import klayout.db as db
    sys.path.insert(0, str(ROOT / "pcells"))
    import tech
    layout, cell = drawn("mt_tie", level=level)
    polygons, found = metal(layout, cell)
    assert set(found) == {port, "VDD", "VSS"}
    assert len(set(found.values())) == 3

    region = {name: db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name)))) for name in ("Cont", "GatPoly")}
    gate_contacts = region["Cont"].interacting(region["GatPoly"])
    assert gate_contacts.count() == 1
    assert db.Region(polygons[found[port]]).interacting(gate_contacts).is_empty()
    with pytest.raises(ValueError, match="level 0 or 1, not 2"):
        drawn("mt_tie", level=2)
