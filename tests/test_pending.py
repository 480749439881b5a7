"""The project's own rows of signoff/pending stay true: nothing listed as not built is built."""

import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


def rows(text):
    found = {}
    for line in text.splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            if len(reason.split()) < 3:
                raise ValueError(f"{key} needs its reason")
            found[key] = reason.strip()
    return found


def configuration():
    return tomllib.loads((ROOT / "signoff" / "mt.toml").read_text())


def plan_rows(kind):
    return [key.split(":", 2)[2] for key in rows((ROOT / "signoff" / "pending").read_text())
            if key.startswith(f"plan:{kind}:")]


def test_rows_have_reasons():
    assert rows((ROOT / "signoff" / "pending").read_text())


def test_a_row_without_reason_fails():
    with pytest.raises(ValueError):
        rows("plan:cell:mt_inv_2  later\n")


@pytest.mark.parametrize("cell", plan_rows("cell"))
def test_pending_cell_is_not_built(cell):
    from mt import cells
    assert cell not in configuration()["library"]["cells"]
    assert cell not in cells.read()
    assert not (ROOT / "cells" / f"{cell}.cdl").exists()


# A loop, because an empty parameter list would show up as a skipped test
def test_pending_corners_are_not_characterised():
    configured = [entry["name"] for entry in configuration().get("corner", [])]
    for corner in plan_rows("corner"):
        assert corner not in configured, corner
        assert not (ROOT / "lib" / f"mt_{corner}.lib").exists(), corner


def test_characterised_corners_have_no_row():
    assert not set(plan_rows("corner")) & {path.stem.removeprefix("mt_") for path in (ROOT / "lib").glob("mt_*.lib")}


@pytest.mark.parametrize("fault", plan_rows("fault"))
def test_pending_fault_is_not_entered(fault):
    assert fault not in [entry.get("name") for entry in configuration().get("fault", [])]


def test_built_cells_have_no_row():
    listed = set(plan_rows("cell"))
    assert not listed & set(configuration()["library"]["cells"])
