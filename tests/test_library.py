"""The PCell library as a script sees it: refused values raise, good ones draw the cells that `make gds` draws."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "pcells"))
sys.path.insert(0, str(ROOT))

import arrays  # noqa: E402
import cells  # noqa: E402
import library  # noqa: E402
from mt import cells as cell_list  # noqa: E402

ARRAY = "mt_lu_xp9p6"
ARRAY_PARAMETERS = {"pitch": 20, "h": 15.0, "rows": 2, "periods": 4}


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def names(layout):
    return [cell.name for cell in layout.each_cell()]


def flat(layout, cell):
    """{(layer, datatype): (merged polygons, texts)} of the cell and everything below it."""
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        polygons = sorted(str(polygon) for polygon in db.Region(cell.begin_shapes_rec(index)).merged().each())
        texts = sorted(str(text) for text in db.Texts(cell.begin_shapes_rec(index)).each())
        if polygons or texts:
            found[(info.layer, info.datatype)] = (polygons, texts)
    return found


def built(path, name):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    assert cell, f"{path} holds no cell {name}"
    return flat(layout, cell)


# Refused values

@pytest.mark.parametrize("name, band", [("n_width", 0.9), ("p_width", 1.74)])
def test_a_narrowed_width_with_several_fingers_is_refused(name, band):
    layout = new_layout()
    with pytest.raises(ValueError, match=re.escape(f"mt_inv refuses {name} = {band - 0.005!r} with 2 fingers")):
        library.create_cell(layout, "mt_inv", {"fingers": 2, name: band - 0.005})
    assert not library.create_cell(layout, "mt_inv", {"fingers": 2, name: band}).bbox().empty()


@pytest.mark.parametrize("pcell, name, value", [
    ("mt_inv", "fingers", 3),
    ("mt_inv", "fingers", 0),
    ("mt_inv", "n_width", 0.295),
    ("mt_inv", "n_width", 0.905),
    ("mt_inv", "p_width", 0.295),
    ("mt_inv", "p_width", 1.745),
    ("mt_buf", "fingers", 3),
    ("mt_buf", "fingers", 0),
    ("mt_buf", "input_fingers", 0),
    ("mt_buf", "input_fingers", 3),
    ("mt_buf", "n_width", 0.905),
    ("mt_tie", "level", -1),
    ("mt_tie", "level", 2),
    ("mt_fill", "sites", 0),
    ("mt_lu", "pitch", 21),
    ("mt_lu", "pitch", 0),
    ("mt_lu", "h", 0.0),
    ("mt_lu", "rows", 0),
    ("mt_lu", "periods", 0),
])
def test_a_refused_value_raises_and_names_the_parameter(pcell, name, value):
    layout = new_layout()
    with pytest.raises(ValueError, match=re.escape(f"{pcell} refuses {name} = {value!r}")):
        library.create_cell(layout, pcell, {name: value})
    assert names(layout) == []


@pytest.mark.parametrize("pcell, parameters", [
    ("mt_inv", {"fingers": 1}),
    ("mt_inv", {"fingers": 2}),
    ("mt_inv", {"n_width": 0.30, "p_width": 0.30}),
    ("mt_buf", {"fingers": 2, "input_fingers": 2}),
    ("mt_buf", {"n_width": 0.30}),
    ("mt_tie", {"level": 0}),
    ("mt_fill", {"sites": 1}),
    ("mt_lu", {"pitch": 8, "h": 15.0, "rows": 1, "periods": 1}),
])
def test_the_value_at_each_limit_draws(pcell, parameters):
    layout = new_layout()
    cell = library.create_cell(layout, pcell, parameters)
    assert not cell.bbox().empty()


# The width limits are the drawing's own, so the drawing functions fail just past them as well
@pytest.mark.parametrize("pcell, name, inside, past", [
    ("mt_inv", "n_width", 0.30, 0.295),
    ("mt_inv", "n_width", 0.90, 0.905),
    ("mt_inv", "p_width", 0.30, 0.295),
    ("mt_inv", "p_width", 1.74, 1.745),
    ("mt_buf", "n_width", 0.30, 0.295),
    ("mt_buf", "n_width", 0.90, 0.905),
])
def test_the_width_limits_are_the_drawings(pcell, name, inside, past):
    layout = new_layout()
    assert not cells.PCELLS[pcell](layout, "inside", **{name: inside}).bbox().empty()
    with pytest.raises(ValueError):
        cells.PCELLS[pcell](layout, "past", **{name: past})


# The pitch passes the checks but leaves no room for the cells, which only the drawing finds
def test_a_drawing_that_fails_raises_and_leaves_no_cell():
    layout = new_layout()
    with pytest.raises(ValueError, match=re.escape("mt_lu with pitch = 6 draws no cell: ArrayError: mt_inj at site 3 overlaps")):
        library.create_cell(layout, "mt_lu", {"pitch": 6})
    assert names(layout) == []
    assert library.create_cell(layout, "mt_lu", {"pitch": 8})


def test_a_failed_cell_made_before_is_kept():
    layout = new_layout()
    earlier = layout.create_cell("mt_lu", "meter_taps_structures", {"pitch": 6})
    with pytest.raises(ValueError, match="draws no cell"):
        library.create_cell(layout, "mt_lu", {"pitch": 6})
    assert names(layout) == [earlier.name]


@pytest.mark.parametrize("pcell, parameters, words", [
    ("mt_inv", {"fingers": "4"}, "refuses fingers = '4'"),
    ("mt_inv", {"fingers": 4.0}, "refuses fingers = 4.0"),
    ("mt_inv", {"fingers": None}, "refuses fingers = None"),
    ("mt_tie", {"level": True}, "refuses level = True"),
    ("mt_inv", {"n_width": "wide"}, "refuses n_width = 'wide'"),
    ("mt_inv", {"finger": 4}, "mt_inv has no parameter finger"),
    ("mt_tap", {"sites": 2}, "mt_tap has no parameter sites"),
    ("mt_nand", {}, "no PCell 'mt_nand'"),
])
def test_a_garbled_value_or_name_fails(pcell, parameters, words):
    with pytest.raises(ValueError, match=re.escape(words)):
        library.create_cell(new_layout(), pcell, parameters)


def test_the_declaration_refuses_for_a_script_too():
    declaration = db.Library.library_by_name("meter_taps").layout().pcell_declaration("mt_inv")
    with pytest.raises(ValueError, match=re.escape("mt_inv refuses fingers = 3")):
        declaration.coerce_parameters(new_layout(), [3, 0.9, 1.74])
    assert declaration.coerce_parameters(new_layout(), [4, 0.9, 1.74]) == [4, 0.9, 1.74]


# KLayout catches the error, so scripts need library.create_cell. This fails if a later KLayout raises instead
def test_klayouts_create_cell_returns_an_empty_cell():
    layout = new_layout()
    cell = layout.create_cell("mt_inv", "meter_taps", {"fingers": 3})
    assert all(cell.shapes(index).is_empty() for index in layout.layer_indexes())
    errors = [text.text_string for text in cell.shapes(layout.error_layer()).each()]
    assert len(errors) == 1 and "mt_inv refuses fingers = 3" in errors[0]


# Good values

@pytest.mark.parametrize("entry", cell_list.read().values(), ids=lambda entry: entry.name)
def test_good_values_draw_the_cell_of_make_gds(entry):
    layout = new_layout()
    cell = library.create_cell(layout, entry.pcell, entry.parameters)
    assert flat(layout, cell) == built(ROOT / "build" / "gds" / f"{entry.name}.gds", entry.name)


@pytest.mark.parametrize("pcell, parameters, name", [("mt_lu", ARRAY_PARAMETERS, ARRAY), ("mt_inj", {}, "mt_inj")])
def test_good_values_draw_the_array_of_make_arrays(built_arrays, pcell, parameters, name):
    layout = new_layout()
    cell = library.create_cell(layout, pcell, parameters)
    assert flat(layout, cell) == built(built_arrays / f"{ARRAY}.gds", name)


def test_the_array_parameters_are_the_description():
    described = {array.name: array for array in arrays.read()}[ARRAY]
    assert ARRAY_PARAMETERS == {key: getattr(described, key) for key in ARRAY_PARAMETERS}


# The editor

EDITOR = '''
import pya

application = pya.Application.instance()
try:
    window = pya.MainWindow.instance()
    window.create_layout(1)
    view = window.current_view()
    view.active_cellview().cell = view.active_cellview().layout().create_cell("TOP")
    application.set_config("edit-inst-lib-name", "meter_taps")
    application.set_config("edit-inst-cell-name", "mt_inv")
    view.switch_mode("instance")
    for _ in range(10):
        application.process_events()
    for value in ("3", "4"):
        for edit in window.findChildren("fingers"):
            edit.text = value
            for kind in (pya.QEvent.KeyPress, pya.QEvent.KeyRelease):
                pya.QCoreApplication.sendEvent(edit, pya.QKeyEvent(kind, pya.Qt.Key_Return.to_i(), pya.Qt.NoModifier))
        for _ in range(10):
            application.process_events()
        for widget in window.findChildren(""):
            if "QLabel" in type(widget).__name__ and "mt_inv" in widget.text:
                print("label", value, widget.text)
                widget.text = ""
        print("placing", value, application.get_config("edit-inst-pcell-parameters"))
finally:
    application.exit(0)
'''


# The editor's parameter page shows the refusal and keeps the last accepted values for placing
def test_the_editor_shows_the_refusal(tmp_path):
    assert shutil.which("klayout"), "klayout is not on the PATH"
    script = tmp_path / "editor.py"
    script.write_text(EDITOR)
    result = subprocess.run(["klayout", "-z", "-e", "-nc", "-rx", "-rm", "pcells/library.py", "-r", str(script)], cwd=ROOT,
                            capture_output=True, text=True, timeout=120, env={**os.environ, "QT_QPA_PLATFORM": "offscreen"})
    assert result.returncode == 0, result.stdout + result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith(("label", "placing"))]
    assert len(lines) == 3, result.stdout + result.stderr
    assert lines[0] == "label 3 ValueError: mt_inv refuses fingers = 3: it draws one finger or an even count from two up"
    assert lines[1].startswith("placing 3") and "fingers:#3" not in lines[1]
    assert lines[2].startswith("placing 4") and "fingers:#4" in lines[2]
