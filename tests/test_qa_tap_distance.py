import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "qa"))
sys.path.insert(0, str(ROOT / "pcells"))
sys.path.insert(0, str(ROOT))

import reach  # noqa: E402
import rows  # noqa: E402
import tap_distance  # noqa: E402
import tech  # noqa: E402
from template import ROW_HEIGHT  # noqa: E402

SCRIPT = ROOT / "qa" / "tap_distance.py"
CASES = ROOT / "tests" / "cases" / "tap_qa"
LIMIT = math.hypot(18.99, 1.14)
PITCH = {}


def run(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=ROOT, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def check(drawn, case):
    return run(drawn[0][case], "--pitch", PITCH[case])


def worst(output):
    """{well: worst um} from the check's table."""
    return {well: float(value) for well, value in re.findall(r"^(NMOS|PMOS)\s+\d+\s+([\d.]+)", output, re.M)}


def beyond(output):
    return re.findall(r"^(NMOS|PMOS)\s+([\d.]+)\s+mt_", output.split("beyond", 1)[1], re.M) if "beyond" in output else []


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Each case of tests/cases/tap_qa drawn into a GDS, and the cells' own GDS for a DEF."""
    folder = tmp_path_factory.mktemp("tap_qa")
    cells = folder / "cells"
    cells.mkdir()
    found = {}
    for case in sorted(CASES.glob("*.toml")):
        placed, _ = rows.read(case)
        layout = rows.draw(placed)
        layout.write(str(folder / f"{case.stem}.gds"))
        found[case.stem] = folder / f"{case.stem}.gds"
        PITCH[case.stem] = rows.read(case)[1]
        for cell in layout.each_cell():
            if cell.name != "rows":
                cell.write(str(cells / f"{cell.name}.gds"))
    return found, cells


# The cases

def test_a_row_at_the_limit_passes(drawn):
    code, output = check(drawn, "at_limit")
    assert code == 0, output
    # By hand: midway between tap columns, 19.2 - 0.21 across, 1.24 - 0.91 (NMOS) and 3.62 - 2.48 (PMOS) in y
    assert worst(output) == pytest.approx({"NMOS": math.hypot(18.99, 0.33), "PMOS": LIMIT}, abs=1e-3)


def test_a_column_a_site_too_far_fails_on_nmos_only(drawn):
    code, output = check(drawn, "nmos_far")
    assert code == 1
    assert [well for well, _ in beyond(output)] == ["NMOS"]
    # 81 sites between column centres: 19.44 - 0.21 across, 0.33 in y
    assert worst(output)["NMOS"] == pytest.approx(math.hypot(19.23, 0.33), abs=1e-3)
    assert worst(output)["PMOS"] < LIMIT
    assert "1 NMOS and 0 PMOS diffusions beyond" in output


def test_a_column_a_site_too_far_fails_on_pmos_only(drawn):
    code, output = check(drawn, "pmos_far")
    assert code == 1
    assert [well for well, _ in beyond(output)] == ["PMOS"]
    assert worst(output)["NMOS"] < LIMIT < worst(output)["PMOS"]
    assert "0 NMOS and 1 PMOS diffusions beyond" in output


@pytest.mark.parametrize("case, larger", [("shared_vdd", "NMOS"), ("shared_vss", "PMOS")])
def test_each_well_reports_its_own_worst(drawn, case, larger):
    code, output = check(drawn, case)
    assert code == 0, output
    smaller = {"NMOS": "PMOS", "PMOS": "NMOS"}[larger]
    assert worst(output)[larger] > worst(output)[smaller] + 1


def test_past_the_rule_flags_the_diffusions_at_both_midpoints(drawn):
    code, output = check(drawn, "past_rule")
    assert code == 1
    # 88 sites between column centres: 21.12 - 0.21 across
    assert worst(output) == pytest.approx({"NMOS": math.hypot(20.91, 0.33), "PMOS": math.hypot(20.91, 1.14)}, abs=1e-3)
    assert sorted(well for well, _ in beyond(output)) == ["NMOS"] * 3 + ["PMOS"] * 3


def test_a_layout_without_a_tap_fails(drawn):
    code, output = check(drawn, "no_tap")
    assert code == 1 and "no mt_tap" in output


def test_a_tap_without_its_ptap1_fails(drawn):
    layout, placements = tap_distance.from_gds(drawn[0]["at_limit"])
    tap = layout.cell("mt_tap")
    activ = layout.layer(*tech.layer("Activ"))
    for shape in list(tap.shapes(activ).each()):
        if shape.bbox().bottom < 1000:
            tap.shapes(activ).erase(shape)
    with pytest.raises(tap_distance.TapError, match="no ptap1"):
        tap_distance.judge(*tap_distance.gather(layout, placements))


@pytest.mark.parametrize("gone", ["NMOS", "PMOS"])
def test_a_layout_without_diffusions_of_one_well_fails(drawn, gone):
    # NMOS Activ lies in the lower half of a cell, PMOS Activ in the upper
    layout, placements = tap_distance.from_gds(drawn[0]["at_limit"])
    activ = layout.layer(*tech.layer("Activ"))
    for cell in layout.each_cell():
        if cell.name != "mt_tap":
            for shape in list(cell.shapes(activ).each()):
                if (shape.bbox().center().y * layout.dbu < ROW_HEIGHT / 2) == (gone == "NMOS"):
                    cell.shapes(activ).erase(shape)
    with pytest.raises(tap_distance.TapError, match=f"no {gone} diffusion"):
        tap_distance.gather(layout, placements)


def test_a_missing_gds_fails(tmp_path):
    code, output = run(tmp_path / "none.gds", "--pitch", 38.4)
    assert code == 1 and "no layout" in output


def test_a_garbled_def_fails(tmp_path, drawn):
    # The case is kept as text, because no DEF is committed, and read under a .def name
    (tmp_path / "garbled.def").write_text((CASES / "garbled_def.txt").read_text())
    code, output = run(tmp_path / "garbled.def", "--pitch", 38.4, "--gds-dir", drawn[1])
    assert code == 1 and "COMPONENTS declares 3" in output


def test_a_def_placing_a_cell_with_no_layout_fails(tmp_path, drawn):
    text = def_text([(0, ["mt_tap", "mt_nothing"])], drawn[1])
    (tmp_path / "rows.def").write_text(text)
    code, output = run(tmp_path / "rows.def", "--pitch", 38.4, "--gds-dir", drawn[1])
    assert code == 1 and "no layout" in output


# The limit

def test_a_pitch_past_the_rules_is_refused():
    assert tap_distance.limit(84 * 0.48)[0] < 20
    with pytest.raises(tap_distance.TapError, match="past LU.a and LU.b"):
        tap_distance.limit(85 * 0.48)


def test_the_limit_compares_at_its_last_unit():
    ceiling = tap_distance.squared_limit(LIMIT, 0.001)
    assert ceiling == (2 * 18990) ** 2 + (2 * 1140) ** 2
    at, past = (finding(squared) for squared in (ceiling, ceiling + 1))
    assert tap_distance.report([at, finding(0, "PMOS")], LIMIT, 0.001)[1] == []
    assert tap_distance.report([past, finding(0, "PMOS")], LIMIT, 0.001)[1] == [past]


def test_a_diffusion_too_near_the_limit_to_decide_fails():
    ceiling = tap_distance.squared_limit(LIMIT, 0.001)
    close = finding(ceiling - 1, undecided=ceiling + 1)
    _, found, undecided = tap_distance.report([close, finding(0, "PMOS")], LIMIT, 0.001)
    assert found == [] and undecided == [close]


def finding(squared, well="NMOS", undecided=0):
    return tap_distance.Finding(tap_distance.Diffusion(well, "mt_inv_1", "x", []), squared, (0, 0), undecided)


# Distance by branch and bound

def test_one_tie_gives_the_far_corner():
    box, tie = (0, 0, 100, 40), (200, 0, 220, 10)
    squared, point, undecided = reach.farthest(box, numpy.array([tie]))
    assert (squared, point, undecided) == (200 ** 2 + 30 ** 2, (0, 40), 0)


@pytest.mark.parametrize("order", [1, -1])
def test_two_ties_give_the_midline_in_either_order(order):
    ties = [(-20, 0, -10, 10), (1000, 0, 1010, 10)][::order]
    squared, point, _ = reach.farthest((0, 0, 900, 40), numpy.array(ties))
    assert point == (495, 40) and squared == 505 ** 2 + 30 ** 2


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_diffusion_of_a_well_is_reported_in_either_order(order):
    near, far = finding(100), finding(400)
    lines, _, _ = tap_distance.report([near, far][::order] + [finding(36, "PMOS")], 10, 0.001)
    assert worst("\n".join(lines)) == pytest.approx({"NMOS": 0.010, "PMOS": 0.003})


# DEF

def def_text(placed, cells):
    """A DEF that places each row as rows.draw does."""
    units = 1000
    entries = []
    for number, (flipped, names) in enumerate(placed):
        x = 0
        for index, name in enumerate(names):
            entries.append(f"    - r{number}_{index} {name} + PLACED ( {x} {round(number * ROW_HEIGHT * units)} ) "
                           f"{'FS' if flipped else 'N'} ;")
            if (Path(cells) / f"{name}.gds").exists():
                layout = db.Layout()
                layout.read(str(Path(cells) / f"{name}.gds"))
                x += rows.boundary(layout, layout.cell(name)).width()
    return "\n".join(["VERSION 5.8 ;", "DESIGN rows ;", f"UNITS DISTANCE MICRONS {units} ;",
                      f"COMPONENTS {len(entries)} ;", *entries, "END COMPONENTS", "END DESIGN", ""])


@pytest.mark.parametrize("case", ["at_limit", "nmos_far", "pmos_far"])
def test_the_def_of_a_case_measures_as_its_gds(tmp_path, drawn, case):
    placed, _ = rows.read(CASES / f"{case}.toml")
    (tmp_path / "rows.def").write_text(def_text(placed, drawn[1]))
    from_def = run(tmp_path / "rows.def", "--pitch", PITCH[case], "--gds-dir", drawn[1])
    from_gds = check(drawn, case)
    assert from_def[0] == from_gds[0]
    assert worst(from_def[1]) == worst(from_gds[1])


@pytest.mark.parametrize("orientation", ["N", "S", "FN", "FS"])
def test_each_row_orientation_places_the_outline_where_def_says(tmp_path, drawn, orientation):
    (tmp_path / "one.def").write_text("\n".join([
        "UNITS DISTANCE MICRONS 2000 ;", "COMPONENTS 1 ;",
        f"    - u1 mt_inv_1 + PLACED ( 20000 40000 ) {orientation} ;", "END COMPONENTS", ""]))
    layout, placements = tap_distance.from_def(tmp_path / "one.def", drawn[1])
    (_, cell, trans), = placements
    activ = db.Region(cell.shapes(layout.layer(*tech.layer("Activ"))))
    left, bottom, right, top = (round(value * 1000) for value in (0.31, 0.34, 1.59, 1.24))
    width, height = 1920, 4620
    # By hand from the DEF manual: the placed outline's lower left corner lies at ( 10 20 ) um whatever the flip
    expected = {"N": (left, bottom, right, top), "S": (width - right, height - top, width - left, height - bottom),
                "FN": (width - right, bottom, width - left, top), "FS": (left, height - top, right, height - bottom)}
    box = expected[orientation]
    assert db.Box(10000 + box[0], 20000 + box[1], 10000 + box[2], 20000 + box[3]) in \
        [polygon.transformed(trans).bbox() for polygon in activ.each()]


# Case descriptions

def test_a_row_reads_counts():
    assert rows.words("mt_tap mt_inv_4*2") == ["mt_tap", "mt_inv_4", "mt_inv_4"]


@pytest.mark.parametrize("text", ["mt_inv_4*", "mt_inv_4*0", "inv_4", "mt_inv_4 * 2"])
def test_a_garbled_row_is_refused(text):
    with pytest.raises(rows.RowError):
        rows.words(text)


@pytest.mark.parametrize("text", ['[[row]]\nflip = false\ncells = "mt_tap"\n', 'pitch = "wide"\n[[row]]\nflip = false\ncells = "mt_tap"\n',
                                  'pitch = 38.4\n[[row]]\ncells = "mt_tap"\n'])
def test_a_description_without_its_pitch_or_flip_is_refused(tmp_path, text):
    (tmp_path / "case.toml").write_text(text)
    with pytest.raises(rows.RowError):
        rows.read(tmp_path / "case.toml")


def test_a_cell_not_in_the_list_is_refused():
    with pytest.raises(rows.RowError, match="mt_nothing"):
        rows.draw([(False, ["mt_tap", "mt_nothing"])])


@pytest.mark.parametrize("order", [1, -1])
def test_a_diffusion_of_several_boxes_takes_its_worst_box_in_either_order(order):
    ties = {"NMOS": [(0, 0, 10, 10)], "PMOS": [(0, 0, 10, 10)]}
    near, far = (20, 0, 40, 10), (20, 100, 40, 110)
    pieces = [near, far][::order]
    found, = tap_distance.judge(ties, [tap_distance.Diffusion("NMOS", "mt_inv_1", "x", pieces)])
    assert found.squared == 30 ** 2 + 100 ** 2 and found.point == (40, 110)
