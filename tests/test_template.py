import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "pcells"))

import template  # noqa: E402


def test_template_holds():
    assert template.faults(template.bands()) == []


@pytest.mark.parametrize("name, step, rule", [
    ("NWELL_EDGE", -0.005, "NW.d1"),
    ("PMOS_BOTTOM", -0.005, "NW.c1"),
    ("PMOS_TOP", 0.005, "pSD.i1 above"),
    ("NMOS_BOTTOM", -0.005, "TGO.c below"),
    ("NMOS_LENGTH", -0.155, "Gat.a3"),
    ("TAP_PITCH", 1.96, "LU.a"),
])
def test_just_past_a_limit_fails(name, step, rule):
    values = template.bands()
    values[name] = round(values[name] + step, 6)
    assert any(rule in fault for fault in template.faults(values))


# 84 sites leave the farthest PMOS point 19.98 um from its tie; past 40.355 um it is beyond 20 um
def test_at_the_limit_passes():
    values = template.bands()
    values["TAP_PITCH"] = 84 * 0.48
    assert template.faults(values) == []


# By hand: midway between columns 38.4 um apart, 19.2 - 0.21 across, and 1.24 - 0.91 (NMOS) or 3.62 - 2.48 (PMOS) in y
def test_row_worst_by_hand():
    worst = template.row_worst(38.4)
    assert worst["NMOS"] == pytest.approx((18.99 ** 2 + 0.33 ** 2) ** 0.5, abs=1e-9)
    assert worst["PMOS"] == pytest.approx((18.99 ** 2 + 1.14 ** 2) ** 0.5, abs=1e-9)


def test_grid_snaps():
    assert template.snap(0.1234) == 0.125
    assert template.ROW_HEIGHT == pytest.approx(11 * 0.42)
