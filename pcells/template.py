"""The row template that every meter-taps row cell keeps. doc/template.md gives the reasons."""

import math
import re
from functools import lru_cache

from tech import kit, rule

GRID = rule("grid")
SITE_NAME = "mt_site"
TRACKS = 11

# 3.3 V gate lengths, after the SG13G2 Process Specification, sections 2.4 and 2.5
NMOS_LENGTH = 0.60
PMOS_LENGTH = 0.50


@lru_cache(maxsize=None)
def pitches():
    """{'Metal1': (direction, pitch, offset), ...} from the kit's technology LEF."""
    path = kit.path("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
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
# Tie straps and the tap's pSD band keep this much over M1.c and pSD.d1, as first drawn
TIE_MARGIN = 0.02
PTAP_BOTTOM = TIE_INSET
# The NWell tie sits low enough for a strip of pSD of pSD.a above it, so that pSD runs along the top edge
NTAP_BOTTOM = snap(ROW_HEIGHT - rule("pSD_a") - rule("pSD_d1") - TIE_MARGIN - TIE_HEIGHT)

# A row tapped at this pitch keeps every diffusion within LU.a and LU.b of a tie
TAP_PITCH = snap(80 * SITE_WIDTH)


def bands():
    return {"NMOS_BOTTOM": NMOS_BOTTOM, "NMOS_TOP": NMOS_TOP, "NWELL_EDGE": NWELL_EDGE, "PMOS_BOTTOM": PMOS_BOTTOM,
            "PMOS_TOP": PMOS_TOP, "PSD_EDGE": PSD_EDGE, "ROW_HEIGHT": ROW_HEIGHT, "NMOS_LENGTH": NMOS_LENGTH,
            "PMOS_LENGTH": PMOS_LENGTH, "TAP_PITCH": TAP_PITCH}


def row_worst(pitch, values=None):
    """{'NMOS': um, 'PMOS': um}: the farthest any point of a band lies from its tie in a row tapped every pitch.

    The point lies midway between two tap columns, at the band's edge farthest from the tie's span in y.
    doc/tap_qa.md gives the derivation.
    """
    values = values or bands()
    across = pitch / 2 - TIE_WIDTH / 2
    ptap = (PTAP_BOTTOM, PTAP_BOTTOM + TIE_HEIGHT)
    ntap = (NTAP_BOTTOM, NTAP_BOTTOM + TIE_HEIGHT)

    def apart(band, tie):
        return max(0.0, tie[0] - band[0], band[1] - tie[1])

    return {"NMOS": math.hypot(across, apart((values["NMOS_BOTTOM"], values["NMOS_TOP"]), ptap)),
            "PMOS": math.hypot(across, apart((values["PMOS_BOTTOM"], values["PMOS_TOP"]), ntap))}


def faults(values):
    """The template's own rules that a change of band could break, as a list of what fails."""
    slack = 1e-9
    found = []

    def need(name, value, limit):
        if value < limit - slack:
            found.append(f"{name}: {value:.3f} < {limit:g}")

    need("NW.d1 above the NMOS", values["NWELL_EDGE"] - values["NMOS_TOP"], rule("NW_d1"))
    need("NW.c1 below the PMOS", values["PMOS_BOTTOM"] - values["NWELL_EDGE"], rule("NW_c1"))
    need("pSD.j1 to the NMOS gate", values["PSD_EDGE"] - values["NMOS_TOP"], rule("pSD_j1"))
    need("pSD.i1 below the PMOS gate", values["PMOS_BOTTOM"] - values["PSD_EDGE"], rule("pSD_i1"))
    need("pSD.i1 above the PMOS gate", values["ROW_HEIGHT"] - values["PMOS_TOP"], rule("pSD_i1"))
    need("TGO.c below the NMOS gate", values["NMOS_BOTTOM"], rule("TGO_c"))
    need("TGO.c above the PMOS gate", values["ROW_HEIGHT"] - values["PMOS_TOP"], rule("TGO_c"))
    need("Gat.b between mirrored endcaps", 2 * (values["NMOS_BOTTOM"] - rule("Gat_c")), rule("Gat_b"))
    need("Gat.a3", values["NMOS_LENGTH"], rule("Gat_a3"))
    need("Gat.a4", values["PMOS_LENGTH"], rule("Gat_a4"))
    need("LU.a and LU.b at the tap pitch", min(rule("LU_a"), rule("LU_b")), max(row_worst(values["TAP_PITCH"], values).values()))
    return found


if faults(bands()):
    raise RuntimeError("the row template breaks: " + "; ".join(faults(bands())))
