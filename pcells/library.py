"""The cells as KLayout PCells, in a library named meter_taps, for use in KLayout's editor.

Load it with `klayout -e -rm pcells/library.py`. make_gds.py draws each cell of cells/cells.toml through the same
drawing functions, with the parameters that the list gives.
"""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

import arrays  # noqa: E402
import cells  # noqa: E402
from template import NMOS_BOTTOM, NMOS_TOP, PMOS_BOTTOM, PMOS_TOP  # noqa: E402


class Inverter(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("fingers", self.TypeInt, "Fingers (1, or an even count)", default=1)
        self.param("n_width", self.TypeDouble, "NMOS width of one finger (um)", default=round(NMOS_TOP - NMOS_BOTTOM, 3))
        self.param("p_width", self.TypeDouble, "PMOS width of one finger (um)", default=round(PMOS_TOP - PMOS_BOTTOM, 3))

    def display_text_impl(self):
        if self.fingers > 1:
            return f"mt_inv_{self.fingers}"
        return f"mt_inv (W {self.n_width:g}/{self.p_width:g})"

    def produce_impl(self):
        cells.PCELLS["mt_inv"](self.layout, "mt_inv", self.fingers, self.n_width, self.p_width, cell=self.cell)


class Buffer(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("fingers", self.TypeInt, "Output fingers (even)", default=4)
        self.param("input_fingers", self.TypeInt, "Input fingers (1 or 2)", default=1)
        self.param("n_width", self.TypeDouble, "NMOS width of every finger (um)", default=round(NMOS_TOP - NMOS_BOTTOM, 3))

    def display_text_impl(self):
        return f"mt_buf {self.input_fingers}/{self.fingers} (Wn {self.n_width:g})"

    def produce_impl(self):
        cells.PCELLS["mt_buf"](self.layout, "mt_buf", self.fingers, self.input_fingers, self.n_width, cell=self.cell)


class Tie(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("level", self.TypeInt, "Level (1 for HI, 0 for LO)", default=1)

    def display_text_impl(self):
        return "mt_tiehi" if self.level else "mt_tielo"

    def produce_impl(self):
        cells.PCELLS["mt_tie"](self.layout, "mt_tie", self.level, cell=self.cell)


class Tap(db.PCellDeclarationHelper):
    def display_text_impl(self):
        return "mt_tap"

    def produce_impl(self):
        cells.PCELLS["mt_tap"](self.layout, "mt_tap", cell=self.cell)


class Fill(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeInt, "Sites", default=1)

    def display_text_impl(self):
        return f"mt_fill_{self.sites}"

    def produce_impl(self):
        cells.PCELLS["mt_fill"](self.layout, "mt_fill", self.sites, cell=self.cell)


class LatchUpArray(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("pitch", self.TypeInt, "Tap pitch Xp (sites, even)", default=80)
        self.param("h", self.TypeDouble, "Contact line to NWell edge h (um)", default=15.0)
        self.param("rows", self.TypeInt, "Inverter rows", default=2)
        self.param("periods", self.TypeInt, "Tap pitches across", default=4)

    def display_text_impl(self):
        return f"mt_lu (Xp {self.pitch} sites, h {self.h:g} um)"

    def produce_impl(self):
        arrays.PCELLS["mt_lu"](self.layout, "mt_lu", self.pitch, self.h, self.rows, self.periods, cell=self.cell)


class Injector(db.PCellDeclarationHelper):
    def display_text_impl(self):
        return "mt_inj"

    def produce_impl(self):
        arrays.PCELLS["mt_inj"](self.layout, "mt_inj", cell=self.cell)


DECLARATIONS = {"mt_inv": Inverter, "mt_buf": Buffer, "mt_tie": Tie, "mt_tap": Tap, "mt_fill": Fill}
STRUCTURES = {"mt_lu": LatchUpArray, "mt_inj": Injector}


class MeterTaps(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "meter-taps 3.3 V thick-oxide cells"
        if set(DECLARATIONS) != set(cells.PCELLS):
            raise RuntimeError(f"pcells/library.py declares {sorted(DECLARATIONS)}, pcells/cells.py draws {sorted(cells.PCELLS)}")
        for name, declaration in DECLARATIONS.items():
            self.layout().register_pcell(name, declaration())
        self.register("meter_taps")


class MeterTapsStructures(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "meter-taps test structures"
        if set(STRUCTURES) != set(arrays.PCELLS):
            raise RuntimeError(f"pcells/library.py declares {sorted(STRUCTURES)}, pcells/arrays.py draws {sorted(arrays.PCELLS)}")
        for name, declaration in STRUCTURES.items():
            self.layout().register_pcell(name, declaration())
        self.register("meter_taps_structures")


MeterTaps()
MeterTapsStructures()
