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
    ("TAP_PITCH", 1.61, "LU.a"),
])
def test_just_past_a_limit_fails(name, step, rule):
    values = template.bands()
    values[name] = round(values[name] + step, 6)
    assert any(rule in fault for fault in template.faults(values))


def test_at_the_limit_passes():
    values = template.bands()
    values["TAP_PITCH"] = 40.0
    assert template.faults(values) == []


def test_grid_snaps():
    assert template.snap(0.1234) == 0.125
    assert template.ROW_HEIGHT == pytest.approx(11 * 0.42)
