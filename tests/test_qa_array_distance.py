import math
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "pcells"))
sys.path.insert(0, str(ROOT))

import arrays  # noqa: E402
from cells import PCELLS  # noqa: E402
from draw import new_layout  # noqa: E402
from mt import cells as cell_list  # noqa: E402
from template import ROW_HEIGHT  # noqa: E402

SCRIPT = ROOT / "qa" / "array_distance.py"
CASES = ROOT / "tests" / "cases" / "arrays"


def run(*paths):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], cwd=ROOT, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def placed(case, folder):
    """The case's cells, each at its x and y in um and flipped about its row if asked, as a GDS in folder."""
    listed = cell_list.read()
    layout = new_layout()
    top = layout.create_cell("case")
    masters = {}
    for entry in tomllib.loads((CASES / f"{case}.toml").read_text())["cell"]:
        name = entry["name"]
        if name not in masters:
            masters[name] = (arrays.injector(layout) if name == arrays.INJ
                             else PCELLS[listed[name].pcell](layout, name, **listed[name].parameters))
        flip = entry.get("flip", False)
        place = db.DCplxTrans(1, 0, flip, entry["x"], entry["y"] + (ROW_HEIGHT if flip else 0))
        top.insert(db.DCellInstArray(masters[name].cell_index(), place))
    path = Path(folder) / f"{case}.gds"
    layout.write(str(path))
    return path


def worst(output):
    """{well: (um, cell)} from the report's lines."""
    found = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) > 3 and words[0] in ("NMOS", "PMOS") and words[1].isdigit():
            found[words[0]] = (float(words[2]), words[3])
    return found


# Hand values

def test_the_worst_in_each_well_is_the_hand_value(tmp_path):
    code, output = run(placed("both_within", tmp_path))
    assert code == 0, output
    found = worst(output)
    assert found["PMOS"][0] == pytest.approx(math.hypot(19.965, 1.14), abs=1e-3)
    assert found["NMOS"][0] == pytest.approx(math.hypot(19.965, 0.33), abs=1e-3)


def test_an_injection_cell_counts_as_a_tie(tmp_path):
    code, output = run(placed("terminal_only", tmp_path))
    assert code == 0, output
    found = worst(output)
    assert found["NMOS"][0] == pytest.approx(math.hypot(12.0, 0.26), abs=1e-3)
    assert found["PMOS"][0] == pytest.approx(math.hypot(12.0, 1.10), abs=1e-3)


# Each limit just passed, and the worst well in either order

@pytest.mark.parametrize("case, beyond, within", [("pmos_past", "PMOS", "NMOS"), ("nmos_past", "NMOS", "PMOS")])
def test_a_diffusion_just_past_20_um_fails_in_its_own_well(tmp_path, case, beyond, within):
    code, output = run(placed(case, tmp_path))
    assert code == 1, output
    found = worst(output)
    # The report prints three decimals, so 20.0003 um reads 20.000
    assert found[beyond][0] >= 20 > found[within][0]
    listed = output.split("beyond 20.000 um:")[1].split("array_distance:")[0].split()
    assert listed[0] == beyond and "1 diffusions beyond 20 um" in output


@pytest.mark.parametrize("case, larger, smaller", [("both_within", "PMOS", "NMOS"), ("nmos_within", "NMOS", "PMOS")])
def test_unequal_wells_just_within_pass_in_either_order(tmp_path, case, larger, smaller):
    code, output = run(placed(case, tmp_path))
    assert code == 0, output
    found = worst(output)
    assert 20 > found[larger][0] > found[smaller][0] + 0.02


def test_one_failing_array_fails_the_run(tmp_path):
    code, output = run(placed("both_within", tmp_path), placed("pmos_past", tmp_path))
    assert code == 1 and "1 of 2 layouts fail" in output


# Inputs that cannot be read

def test_a_missing_layout_fails(tmp_path):
    code, output = run(tmp_path / "absent.gds")
    assert code == 1 and "no layout" in output


def test_a_missing_layout_before_a_good_one_fails_alone(tmp_path):
    code, output = run(tmp_path / "absent.gds", placed("both_within", tmp_path))
    assert code == 1 and "1 of 2 layouts fail" in output
    assert "Traceback" not in output


def test_a_garbled_layout_fails():
    code, output = run(CASES / "garbled_gds.txt")
    assert code == 1 and "cannot read" in output


# The built arrays

def test_the_38p4_array_meets_the_hand_value(built_arrays):
    # Midway in effect between the tap column and the terminal: sqrt(14.06^2 + u^2) = 18.78 - u, where 14.06 um is
    # h less NW.f1 less half the ptap1 height, and 18.78 um lies between the near edges of tie and terminal
    u = (18.78 ** 2 - 14.06 ** 2) / (2 * 18.78)
    code, output = run(built_arrays / "mt_lu_xp38p4.gds")
    assert code == 0, output
    assert worst(output)["NMOS"][0] == pytest.approx(18.78 - u, abs=1e-3)
