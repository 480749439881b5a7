"""The characteriser's cell table, and each cell's area from its LEF or GDS."""

import dataclasses
import re
import tomllib
from pathlib import Path

from char import logic
from char.spice import ROOT, SUPPLIES, CharError

TABLE = Path("char/cells.toml")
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


def read(path=TABLE):
    path = ROOT / path
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"cannot read {path}: {error}") from None
    tables = data.get("tables", {})
    slews, loads = tables.get("slews_ns"), tables.get("loads_ff")
    for name, index in (("slews_ns", slews), ("loads_ff", loads)):
        if not isinstance(index, list) or len(index) < 2 or not all(isinstance(value, (int, float)) and value > 0 for value in index):
            raise CharError(f"{path}: [tables] {name} must be a list of positive numbers")
        if any(b <= a for a, b in zip(index, index[1:])):
            raise CharError(f"{path}: [tables] {name} must rise")
    found = {}
    for entry in data.get("cell", []):
        name = entry.get("name", "")
        if not re.fullmatch(r"[A-Za-z]\w*", name) or name in found:
            raise CharError(f"{path}: each [[cell]] needs a name of its own, not {name!r}")
        unknown = set(entry) - {"name", "function", "drive", "footprint", "physical", "loads_ff"}
        if unknown:
            raise CharError(f"{path}: {name} has unknown keys {', '.join(sorted(unknown))}")
        physical = entry.get("physical", "")
        if physical and physical not in PHYSICAL:
            raise CharError(f"{path}: {name} has physical = {physical!r}, not one of {', '.join(PHYSICAL)}")
        functions = entry.get("function", {})
        if bool(physical) == bool(functions):
            raise CharError(f"{path}: {name} needs either a function or physical, not both or neither")
        for output, text in functions.items():
            logic.parse(text)
        drive = entry.get("drive", 1)
        if not isinstance(drive, (int, float)) or drive <= 0:
            raise CharError(f"{path}: {name} has drive {drive!r}")
        own = entry.get("loads_ff", [value * drive for value in loads])
        found[name] = Cell(name, dict(functions), drive, entry.get("footprint", ""), physical, tuple(value * 1e-15 for value in own))
    if not found:
        raise CharError(f"{path} lists no [[cell]]")
    return Table(tuple(value * 1e-9 for value in slews), tuple(value * 1e-15 for value in loads), found)


def pick(table, wanted):
    if not wanted:
        return list(table.cells.values())
    unknown = [name for name in wanted if name not in table.cells]
    if unknown:
        raise CharError(f"{', '.join(unknown)} is not in {TABLE}")
    return [table.cells[name] for name in wanted]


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
