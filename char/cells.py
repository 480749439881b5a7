"""The cells to characterise, from the cell list, with the index of their tables, and each cell's area."""

import dataclasses
import re
import tomllib
from pathlib import Path

from char import logic
from char.spice import ROOT, SUPPLIES, CharError
from mt import cells as cell_list

TABLES = ROOT / "char" / "tables.toml"
PHYSICAL = ("tap", "fill")


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    functions: dict  # {output: Liberty function}
    drive: float = 1
    footprint: str = ""
    physical: str = ""
    loads: tuple = ()  # farads

    @property
    def outputs(self):
        return list(self.functions)

    def inputs(self, ports):
        """The signal ports that are not outputs, in the netlist's order."""
        return [port for port in ports if port not in SUPPLIES and port not in self.functions]


@dataclasses.dataclass(frozen=True)
class Table:
    slews: tuple  # seconds
    loads: tuple  # farads, for a drive of 1
    cells: dict


def index(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"cannot read {path}: {error}") from None
    found = []
    for name in ("slews_ns", "loads_ff"):
        values = data.get(name)
        if not isinstance(values, list) or len(values) < 2 or not all(isinstance(value, (int, float)) and value > 0 for value in values):
            raise CharError(f"{path}: {name} must be a list of positive numbers")
        if any(b <= a for a, b in zip(values, values[1:])):
            raise CharError(f"{path}: {name} must rise")
        found.append(values)
    return found


def read(listed=None, tables=TABLES):
    """The table of every cell of the list; listed is {name: mt.cells.Cell}, by default the cell list."""
    slews, loads = index(tables)
    if listed is None:
        try:
            listed = cell_list.read()
        except cell_list.ListError as error:
            raise CharError(str(error)) from None
    found = {}
    for cell in listed.values():
        for text in cell.functions.values():
            logic.parse(text)
        physical = cell.kind if cell.kind in PHYSICAL else ""
        found[cell.name] = Cell(cell.name, dict(cell.functions), cell.drive, cell.footprint, physical,
                                tuple(value * cell.drive * 1e-15 for value in loads))
    return Table(tuple(value * 1e-9 for value in slews), tuple(value * 1e-15 for value in loads), found)


def pick(table, wanted):
    try:
        return cell_list.pick(table.cells, wanted)
    except cell_list.ListError as error:
        raise CharError(str(error)) from None


def lef_size(path, cell):
    text = re.sub(r"#[^\n]*", "", Path(path).read_text())
    macro = re.search(rf"(?s)\bMACRO\s+{re.escape(cell)}\b(.*?)\bEND\s+{re.escape(cell)}\b", text)
    if not macro:
        raise CharError(f"{path} has no MACRO {cell}")
    size = re.search(r"\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro[1])
    if not size:
        raise CharError(f"{path}: MACRO {cell} has no SIZE")
    return float(size[1]), float(size[2])


def gds_size(path, cell):
    import klayout.db

    layout = klayout.db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    layer = layout.find_layer(189, 4)
    if top is None or layer is None:
        raise CharError(f"{path} has no cell {cell} with a prBoundary (189/4)")
    box = top.dbbox_per_layer(layer)
    if box.empty():
        raise CharError(f"{path}: {cell} has no prBoundary (189/4) shape")
    return box.width(), box.height()


def area(cell):
    """um2, from lef/CELL.lef, or else from the prBoundary of build/gds/CELL.gds."""
    lef, gds = ROOT / "lef" / f"{cell}.lef", ROOT / "build/gds" / f"{cell}.gds"
    if lef.is_file():
        width, height = lef_size(lef, cell)
    elif gds.is_file():
        width, height = gds_size(gds, cell)
    else:
        raise CharError(f"no area for {cell}: neither lef/{cell}.lef nor build/gds/{cell}.gds exists")
    return round(width * height, 6)
