"""The row template that every meter-taps row cell keeps. docs/template.md gives the reasons."""

import os
import re
from functools import lru_cache
from pathlib import Path

from tech import rule

GRID = rule("grid")
SITE_NAME = "mt_site"
TRACKS = 11

# Gate lengths of the 3.3 V devices, after the SG13G2 Process Specification, sections 2.4 and 2.5
NMOS_LENGTH = 0.60
PMOS_LENGTH = 0.50


@lru_cache(maxsize=None)
def pitches():
    """{'Metal1': (direction, pitch, offset), ...} from the kit's technology LEF."""
    path = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
    found = {}
    for name, body in re.findall(r"^LAYER (Metal\d)\s*$(.*?)^END \1", path.read_text(), re.M | re.S):
        words = dict(re.findall(r"^\s*(DIRECTION|PITCH|OFFSET)\s+(\S+)\s*;", body, re.M))
        found[name] = (words["DIRECTION"], float(words["PITCH"]), float(words.get("OFFSET", 0)))
    if "Metal1" not in found or "Metal2" not in found:
        raise RuntimeError(f"{path} gives no Metal1 and Metal2 pitch")
    return found


def snap(value):
    return round(round(value / GRID) * GRID, 6)


M1_PITCH = pitches()["Metal1"][1]
M2_PITCH = pitches()["Metal2"][1]
SITE_WIDTH = M2_PITCH
ROW_HEIGHT = snap(TRACKS * M1_PITCH)

RAIL_WIDTH = 0.30

# Vertical bands, in um from the VSS rail's centre line
NMOS_BOTTOM = rule("TGO_c")
NMOS_TOP = snap(NMOS_BOTTOM + 0.90)
NWELL_EDGE = snap(NMOS_TOP + rule("NW_d1"))
PMOS_BOTTOM = snap(NWELL_EDGE + rule("NW_c1"))
PMOS_TOP = snap(ROW_HEIGHT - rule("pSD_i1"))
PSD_EDGE = NWELL_EDGE

# NWell runs past the outline so that a row ends cleanly and the ntap1 keeps its NW.e1 enclosure
NWELL_OVERHANG = 0.35

# Ties in mt_tap
TIE_WIDTH = 0.42
TIE_HEIGHT = 0.64
TIE_INSET = rule("TGO_a")

# A row tapped at this pitch keeps every diffusion within LU.a and LU.b of a tie
TAP_PITCH = snap(80 * SITE_WIDTH)


def check():
    assert NWELL_EDGE - NMOS_TOP >= rule("NW_d1") - 1e-9
    assert PMOS_BOTTOM - NWELL_EDGE >= rule("NW_c1") - 1e-9
    assert PSD_EDGE - NMOS_TOP >= rule("pSD_j1") - 1e-9
    assert PMOS_BOTTOM - PSD_EDGE >= rule("pSD_i1") - 1e-9
    assert ROW_HEIGHT - PMOS_TOP >= rule("TGO_c") - 1e-9
    assert NMOS_BOTTOM - rule("Gat_c") >= rule("Gat_b") / 2 - 1e-9
    assert ROW_HEIGHT - PMOS_TOP - rule("Gat_c") >= rule("Gat_b") / 2 - 1e-9
    assert NMOS_LENGTH >= rule("Gat_a3") and PMOS_LENGTH >= rule("Gat_a4")
    assert TAP_PITCH / 2 <= min(rule("LU_a"), rule("LU_b"))


check()
