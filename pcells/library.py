"""The cells as KLayout PCells, in a library named meter_taps, for use in KLayout's editor and in scripts.

Load it with `klayout -e -rm pcells/library.py`. make_gds.py draws each cell of cells/cells.toml through the same
drawing functions, with the parameters that the list gives. A script draws a cell with create_cell below.
"""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

import arrays  # noqa: E402
import cells  # noqa: E402
import tech  # noqa: E402
from template import NMOS_BOTTOM, NMOS_TOP, PMOS_BOTTOM, PMOS_TOP  # noqa: E402

# Device widths: from one contact and its enclosure across to the template's band
NARROWEST = round(tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c"), 6)
NMOS_BAND = round(NMOS_TOP - NMOS_BOTTOM, 6)
PMOS_BAND = round(PMOS_TOP - PMOS_BOTTOM, 6)


def whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def width(name, value, band):
    if not number(value) or not NARROWEST - 1e-9 <= value <= band + 1e-9:
        return f"{name} = {value!r}: it takes {NARROWEST:g} to {band:g} um"
    return None


class Declaration(db.PCellDeclarationHelper):
    """A PCell that refuses, in coerce_parameters, the values that its drawing cannot take.

    KLayout calls coerce_parameters before produce, and the editor shows its error on the parameter page. An error
    here or in produce does not reach a script through Layout.create_cell, which returns an empty cell with the
    message on the error layer, so scripts draw with create_cell below.
    """

    def refusal(self):
        return None

    def coerce_parameters_impl(self):
        if fault := self.refusal():
            raise ValueError(f"{self.name()} refuses {fault}")


class Inverter(Declaration):
    def __init__(self):
        super().__init__()
        self.param("fingers", self.TypeInt, "Fingers (1, or an even count)", default=1)
        self.param("n_width", self.TypeDouble, "NMOS width of one finger (um)", default=round(NMOS_TOP - NMOS_BOTTOM, 3))
        self.param("p_width", self.TypeDouble, "PMOS width of one finger (um)", default=round(PMOS_TOP - PMOS_BOTTOM, 3))

    def display_text_impl(self):
        if self.fingers > 1:
            return f"mt_inv_{self.fingers}"
        return f"mt_inv (W {self.n_width:g}/{self.p_width:g})"

    def refusal(self):
        if not whole(self.fingers) or self.fingers != 1 and (self.fingers < 2 or self.fingers % 2):
            return f"fingers = {self.fingers!r}: it draws one finger or an even count from two up"
        if fault := width("n_width", self.n_width, NMOS_BAND) or width("p_width", self.p_width, PMOS_BAND):
            return fault
        # Several fingers are drawn at the template's full widths, so a narrower one would be dropped without a word
        for name, band in (("n_width", NMOS_BAND), ("p_width", PMOS_BAND)):
            if self.fingers > 1 and abs(getattr(self, name) - band) > 1e-9:
                return f"{name} = {getattr(self, name)!r} with {self.fingers} fingers: several fingers take the full {band:g} um"
        return None

    def produce_impl(self):
        cells.PCELLS["mt_inv"](self.layout, "mt_inv", self.fingers, self.n_width, self.p_width, cell=self.cell)


class Buffer(Declaration):
    def __init__(self):
        super().__init__()
        self.param("fingers", self.TypeInt, "Output fingers (even)", default=4)
        self.param("input_fingers", self.TypeInt, "Input fingers (1 or 2)", default=1)
        self.param("n_width", self.TypeDouble, "NMOS width of every finger (um)", default=round(NMOS_TOP - NMOS_BOTTOM, 3))

    def display_text_impl(self):
        return f"mt_buf {self.input_fingers}/{self.fingers} (Wn {self.n_width:g})"

    def refusal(self):
        if not whole(self.fingers) or self.fingers < 2 or self.fingers % 2:
            return f"fingers = {self.fingers!r}: it draws an even count of output fingers from two up"
        if not whole(self.input_fingers) or self.input_fingers not in (1, 2):
            return f"input_fingers = {self.input_fingers!r}: it draws one or two"
        return width("n_width", self.n_width, NMOS_BAND)

    def produce_impl(self):
        cells.PCELLS["mt_buf"](self.layout, "mt_buf", self.fingers, self.input_fingers, self.n_width, cell=self.cell)


class Tie(Declaration):
    def __init__(self):
        super().__init__()
        self.param("level", self.TypeInt, "Level (1 for HI, 0 for LO)", default=1)

    def display_text_impl(self):
        return "mt_tiehi" if self.level else "mt_tielo"

    def refusal(self):
        if not whole(self.level) or self.level not in (0, 1):
            return f"level = {self.level!r}: it drives 0 or 1"
        return None

    def produce_impl(self):
        cells.PCELLS["mt_tie"](self.layout, "mt_tie", self.level, cell=self.cell)


class Tap(Declaration):
    def display_text_impl(self):
        return "mt_tap"

    def produce_impl(self):
        cells.PCELLS["mt_tap"](self.layout, "mt_tap", cell=self.cell)


class Fill(Declaration):
    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeInt, "Sites", default=1)

    def display_text_impl(self):
        return f"mt_fill_{self.sites}"

    def refusal(self):
        if not whole(self.sites) or self.sites < 1:
            return f"sites = {self.sites!r}: it draws one site or more"
        return None

    def produce_impl(self):
        cells.PCELLS["mt_fill"](self.layout, "mt_fill", self.sites, cell=self.cell)


class LatchUpArray(Declaration):
    def __init__(self):
        super().__init__()
        self.param("pitch", self.TypeInt, "Tap pitch Xp (sites, even)", default=80)
        self.param("h", self.TypeDouble, "Contact line to NWell edge h (um)", default=15.0)
        self.param("rows", self.TypeInt, "Inverter rows", default=2)
        self.param("periods", self.TypeInt, "Tap pitches across", default=4)

    def display_text_impl(self):
        return f"mt_lu (Xp {self.pitch} sites, h {self.h:g} um)"

    def refusal(self):
        return arrays.refusal(self.pitch, self.h, self.rows, self.periods)

    def produce_impl(self):
        arrays.PCELLS["mt_lu"](self.layout, "mt_lu", self.pitch, self.h, self.rows, self.periods, cell=self.cell)


class Injector(Declaration):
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
LIBRARIES = {"meter_taps": DECLARATIONS, "meter_taps_structures": STRUCTURES}


def create_cell(layout, pcell, parameters=None):
    """The cell that PCell pcell of either library draws in layout, with the parameters given by name.

    Where Layout.create_cell would return an empty cell, or leave out a name that the PCell does not declare, this
    raises ValueError.
    """
    libraries = [name for name, declared in LIBRARIES.items() if pcell in declared]
    if not libraries:
        raise ValueError(f"no PCell {pcell!r} in {' or '.join(LIBRARIES)}")
    library = db.Library.library_by_name(libraries[0])
    if library is None:
        raise RuntimeError(f"library {libraries[0]} is not registered")
    declaration = library.layout().pcell_declaration(pcell)

    # Names and values, refused before any cell is made
    parameters = dict(parameters or {})
    declared = declaration.get_parameters()
    if unknown := sorted(str(name) for name in set(parameters) - {parameter.name for parameter in declared}):
        raise ValueError(f"{pcell} has no parameter {', '.join(unknown)}")
    declaration.coerce_parameters(library.layout(), [parameters.get(parameter.name, parameter.default)
                                                     for parameter in declared])

    # A drawing that fails past the checks leaves its message on the error layer, and its part-drawn cells are deleted
    existing = {cell.cell_index() for cell in layout.each_cell()}
    cell = layout.create_cell(pcell, libraries[0], parameters)
    errors = [text.text_string.splitlines()[0] for text in cell.shapes(layout.error_layer()).each()]
    if errors:
        if made := [other.cell_index() for other in layout.each_cell() if other.cell_index() not in existing]:
            layout.delete_cells(made)
        given = ", ".join(f"{name} = {value!r}" for name, value in parameters.items()) or "its defaults"
        raise ValueError(f"{pcell} with {given} draws no cell: {'; '.join(errors)}")
    return cell
