#!/usr/bin/env python3
"""Write build/gds/CELL.gds for each cell of cells/cells.toml, drawn by the PCell that the list names."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cells import PCELLS  # noqa: E402
from draw import new_layout  # noqa: E402
from mt import cells as cell_list  # noqa: E402


def mismatch(listed, drawings):
    """Faults between the list's cells and the PCells that exist."""
    faults = [f"{cell.name} names PCell {cell.pcell}, which pcells/cells.py does not draw"
              for cell in listed.values() if cell.pcell not in drawings]
    used = {cell.pcell for cell in listed.values()}
    faults += [f"PCell {name} draws no cell of the list" for name in drawings if name not in used]
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="default: every cell")
    parser.add_argument("--list", type=Path, default=cell_list.LIST, help="the cell list")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    try:
        listed = cell_list.read(args.list)
        wanted = cell_list.pick(listed, args.cells)
    except cell_list.ListError as error:
        print(f"make_gds: {error}", file=sys.stderr)
        return 1
    if faults := mismatch(listed, PCELLS):
        print("\n".join(f"make_gds: {fault}" for fault in faults), file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell in wanted:
        layout = new_layout()
        try:
            PCELLS[cell.pcell](layout, cell.name, **cell.parameters)
        except TypeError as error:
            print(f"make_gds: {cell.name}: PCell {cell.pcell} takes no such parameters {cell.parameters} ({error})", file=sys.stderr)
            return 1
        layout.write(str(out / f"{cell.name}.gds"))
        print(f"{out / cell.name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
