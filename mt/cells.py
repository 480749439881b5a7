#!/usr/bin/env python3
"""The library's cell list, cells/cells.toml, which the Makefile, the PCells, the characteriser and every view read."""

import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mt import ROOT, netlist, shown  # noqa: E402

LIST = ROOT / "cells" / "cells.toml"
KINDS = ("logic", "tap", "fill", "tie")
SUPPLIES = ("VDD", "VSS")
KEYS = {"name", "kind", "ports", "function", "drive", "footprint", "pcell", "parameters", "central", "kit", "kit_note"}


class ListError(Exception):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str
    ports: tuple  # the schematic's order, which CDL, LEF and Verilog share
    functions: dict = field(default_factory=dict)  # {output: Liberty function}
    drive: float = 1
    footprint: str = ""
    pcell: str = ""
    parameters: dict = field(default_factory=dict)
    central: bool = False
    kit: str = ""  # the kit's nearest cell, for the datasheets
    kit_note: str = ""

    @property
    def outputs(self):
        return [port for port in self.ports if port in self.functions]

    @property
    def inputs(self):
        return [port for port in self.ports if port not in SUPPLIES and port not in self.functions]

    @property
    def signals(self):
        return [port for port in self.ports if port not in SUPPLIES]

    @property
    def stage(self):
        """'inverter' or 'buffer' for a logic cell whose one output is !A or A of its one input, else None."""
        if self.kind != "logic" or len(self.inputs) != 1 or len(self.outputs) != 1:
            return None
        function = self.functions[self.outputs[0]].replace(" ", "")
        return {f"!{self.inputs[0]}": "inverter", self.inputs[0]: "buffer"}.get(function)

    def direction(self, port):
        """I, O or B, as *.PININFO writes it."""
        return "B" if port in SUPPLIES else "O" if port in self.functions else "I"


def read(path=LIST):
    """{name: Cell} in the list's order."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ListError(f"cannot read {shown(path)}: {error}") from None
    if set(data) - {"cell"}:
        raise ListError(f"{shown(path)}: unknown tables {', '.join(sorted(set(data) - {'cell'}))}")
    found = {}
    for entry in data.get("cell", []):
        cell = one(entry, shown(path))
        if cell.name in found:
            raise ListError(f"{shown(path)}: {cell.name} is listed twice")
        found[cell.name] = cell
    if not found:
        raise ListError(f"{shown(path)} lists no [[cell]]")
    return found


def one(entry, where):
    name = entry.get("name", "")
    if not isinstance(name, str) or not re.fullmatch(r"mt_[a-z0-9_]+", name):
        raise ListError(f"{where}: each [[cell]] needs a name mt_..., not {name!r}")
    if unknown := set(entry) - KEYS:
        raise ListError(f"{where}: {name} has unknown keys {', '.join(sorted(unknown))}")
    kind = entry.get("kind")
    if kind not in KINDS:
        raise ListError(f"{where}: {name} has kind {kind!r}, not one of {', '.join(KINDS)}")

    ports = entry.get("ports", "")
    ports = ports.split() if isinstance(ports, str) else []
    if not ports or len(set(ports)) != len(ports) or not all(re.fullmatch(r"[A-Za-z]\w*", port) for port in ports):
        raise ListError(f"{where}: {name} needs ports, a string of distinct port names")
    if [port for port in ports if port in SUPPLIES] != list(SUPPLIES) or ports[-2:] != list(SUPPLIES):
        raise ListError(f"{where}: {name} must end its ports with {' '.join(SUPPLIES)}")

    functions = entry.get("function", {})
    if not isinstance(functions, dict):
        raise ListError(f"{where}: {name} has a function that is not a table of outputs")
    if (kind in ("logic", "tie")) != bool(functions):
        raise ListError(f"{where}: {name} is a {kind} cell, which {'needs' if kind in ('logic', 'tie') else 'has no'} function")
    if stray := [output for output in functions if output not in ports or output in SUPPLIES]:
        raise ListError(f"{where}: {name} gives a function for {', '.join(stray)}, which is no signal port")
    if kind == "tie" and not all(text in ("0", "1") for text in functions.values()):
        raise ListError(f"{where}: {name} is a tie cell, whose function must be 0 or 1")
    if kind in ("tap", "fill") and ports != list(SUPPLIES):
        raise ListError(f"{where}: {name} is a {kind} cell, whose only ports are {' '.join(SUPPLIES)}")

    drive = entry.get("drive", 1)
    if isinstance(drive, bool) or not isinstance(drive, (int, float)) or drive <= 0:
        raise ListError(f"{where}: {name} has drive {drive!r}")
    pcell = entry.get("pcell", "")
    parameters = entry.get("parameters", {})
    if not isinstance(pcell, str) or not pcell or not isinstance(parameters, dict):
        raise ListError(f"{where}: {name} needs pcell, the name of the PCell that draws it, and parameters as a table")
    central = entry.get("central", False)
    if not isinstance(central, bool):
        raise ListError(f"{where}: {name} has central = {central!r}, not true or false")

    kit, note = entry.get("kit", ""), entry.get("kit_note", "")
    if not isinstance(kit, str) or kit and not re.fullmatch(r"[A-Za-z]\w*", kit):
        raise ListError(f"{where}: {name} has kit {kit!r}, which is no cell name")
    if not isinstance(note, str):
        raise ListError(f"{where}: {name} has a kit_note that is not a string")
    return Cell(name, kind, tuple(ports), dict(functions), drive, entry.get("footprint", ""), pcell, dict(parameters), central, kit, note)


def central(cells):
    """{name: Cell} of the central cells, which are built, characterised, routed and signed off first."""
    found = {name: cell for name, cell in cells.items() if cell.central}
    if not found:
        raise ListError("the cell list marks no cell central = true")
    return found


def pick(cells, wanted):
    """The wanted cells of the list, or every cell."""
    if not wanted:
        return list(cells.values())
    if unknown := [name for name in wanted if name not in cells]:
        raise ListError(f"{', '.join(unknown)} is not in the cell list")
    return [cells[name] for name in wanted]


def schematic_faults(cell, part):
    """Where a schematic's .subckt disagrees with the list: port order and *.PININFO."""
    faults = []
    if list(part.ports) != list(cell.ports):
        faults.append(f".subckt {part.name} has ports {' '.join(part.ports)}, the list {' '.join(cell.ports)}")
    for port in cell.ports:
        given = part.pininfo.get(port)
        if given is None:
            faults.append(f"*.PININFO gives no direction for {port}")
        elif given != cell.direction(port):
            faults.append(f"*.PININFO gives {port}:{given}, the list {port}:{cell.direction(port)}")
    return faults


def schematic(path, cell):
    """The cell's .subckt in the CDL at path, which must agree with the list."""
    if not Path(path).is_file():
        raise ListError(f"no schematic {shown(path)}")
    try:
        part = netlist.subcircuit(path, cell.name)
    except ValueError as error:
        raise ListError(str(error)) from None
    if faults := schematic_faults(cell, part):
        raise ListError(f"{shown(path)}: {'; '.join(faults)}")
    return part


USAGE = "usage: mt/cells.py names [--central | --rest]"


def main(argv):
    """`cells.py names` prints the cell names for the Makefile: all of them, the central ones or the rest."""
    part = argv[1] if len(argv) == 2 else None
    if argv[:1] != ["names"] or len(argv) > 2 or part not in (None, "--central", "--rest"):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        listed = read()
        if part == "--central":
            listed = central(listed)
        elif part == "--rest":
            listed = {name: cell for name, cell in listed.items() if not cell.central}
        print(" ".join(listed))
    except ListError as error:
        print(f"cells: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
