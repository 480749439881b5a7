#!/usr/bin/env python3
"""Rows of library cells placed side by side on the template's site, written as one GDS."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import tech  # noqa: E402
from cells import PCELLS  # noqa: E402
from draw import new_layout  # noqa: E402
from mt import cells as cell_list  # noqa: E402
from template import ROW_HEIGHT, SITE_WIDTH  # noqa: E402


class RowError(Exception):
    pass


def words(text):
    """'mt_tap mt_inv_4*3' as ['mt_tap', 'mt_inv_4', 'mt_inv_4', 'mt_inv_4']."""
    found = []
    for word in text.split():
        match = re.fullmatch(r"(mt_\w+?)(?:\*(\d+))?", word)
        if not match or match[2] == "0":
            raise RowError(f"cannot read {word!r} as CELL or CELL*COUNT")
        found += [match[1]] * int(match[2] or 1)
    return found


def read(path):
    """(rows, pitch): each row a (flipped, [cell, ...]) from the bottom up, and the tap pitch declared for them in um."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RowError(f"cannot read {path}: {error}") from None
    if set(data) != {"pitch", "row"} or not isinstance(data["pitch"], (int, float)) or not data["row"]:
        raise RowError(f"{path}: wants a pitch in um and [[row]] tables, each with flip and cells")
    rows = []
    for entry in data["row"]:
        if set(entry) != {"flip", "cells"}:
            raise RowError(f"{path}: a [[row]] has flip and cells, not {sorted(entry)}")
        rows.append((bool(entry["flip"]), words(entry["cells"])))
    return rows, float(data["pitch"])


def draw(rows, listed=None):
    """A layout whose top cell 'rows' holds one instance of each cell, row 0 at y = 0, a flipped row mirrored in x."""
    listed = listed or cell_list.read()
    layout = new_layout()
    top = layout.create_cell("rows")
    masters = {}
    for _, names in rows:
        for name in names:
            if name not in masters:
                if name not in listed:
                    raise RowError(f"{name} is not a cell of the list")
                cell = listed[name]
                masters[name] = PCELLS[cell.pcell](layout, name, **cell.parameters)

    for number, (flipped, names) in enumerate(rows):
        x = 0.0
        for name in names:
            master = masters[name]
            width = round(boundary(layout, master).width() * layout.dbu, 6)
            if flipped:
                place = db.DCplxTrans(1, 0, True, x, (number + 1) * ROW_HEIGHT)
            else:
                place = db.DCplxTrans(1, 0, False, x, number * ROW_HEIGHT)
            top.insert(db.DCellInstArray(master.cell_index(), place))
            x = round(x + width, 6)
    return layout


def boundary(layout, cell):
    """The cell's prBoundary, which starts at its origin and spans whole sites."""
    box = cell.bbox_per_layer(layout.layer(*tech.layer("prBoundary", "boundary")))
    if box.empty() or box.left != 0 or box.bottom != 0:
        raise RowError(f"{cell.name} has no prBoundary from its origin")
    sites = box.width() * layout.dbu / SITE_WIDTH
    if abs(sites - round(sites)) > 1e-6:
        raise RowError(f"{cell.name} is {box.width() * layout.dbu} um wide, not whole sites")
    return box


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("rows", help="a TOML description: pitch, and [[row]] tables with flip and cells")
    parser.add_argument("--out", help="the GDS to write")
    parser.add_argument("--pitch", action="store_true", help="print the declared tap pitch in um and draw nothing")
    args = parser.parse_args(argv)
    if not args.out and not args.pitch:
        parser.error("give --out, or --pitch")
    try:
        rows, pitch = read(args.rows)
        if args.pitch:
            print(f"{pitch:g}")
            return 0
        layout = draw(rows)
    except (RowError, cell_list.ListError) as error:
        print(f"rows: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.out)
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
