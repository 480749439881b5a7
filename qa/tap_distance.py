#!/usr/bin/env python3
"""Flag every NMOS and PMOS diffusion of a placed layout that lies farther than the declared limit from a tie of mt_tap.

The limit is the farthest a diffusion can lie from its tie in a row tapped every PITCH (doc/tap_qa.md).
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "pcells"))

import reach  # noqa: E402
import rows  # noqa: E402
import tech  # noqa: E402
import template  # noqa: E402

TAP = "mt_tap"
WELLS = ("NMOS", "PMOS")
TIE = {"NMOS": "ptap1", "PMOS": "ntap1"}
# Coordinates are counted in half database units, so that the midline between two ties on the grid is a box edge
SCALE = 2
# DEF orientations of a row, as KLayout's rotation and mirror codes, with the offset in widths and heights
ORIENTATIONS = {"N": (db.Trans.R0, 0, 0), "S": (db.Trans.R180, 1, 1), "FN": (db.Trans.M90, 1, 0), "FS": (db.Trans.M0, 0, 1)}


class TapError(Exception):
    pass


@dataclass
class Diffusion:
    well: str
    cell: str
    instance: str
    boxes: list  # (left, bottom, right, top) in half database units


@dataclass
class Finding:
    diffusion: Diffusion
    squared: int  # largest squared distance found, to the point below
    point: tuple
    undecided: int  # squared bound left over where boxes could not be split further, 0 if none


def limit(pitch):
    """The declared limit in um for a row tapped every pitch, and the worst of each well it comes from."""
    worst = template.row_worst(pitch)
    rule = min(tech.rule("LU_a"), tech.rule("LU_b"))
    if max(worst.values()) > rule:
        raise TapError(f"a row tapped every {pitch:g} um leaves a diffusion {max(worst.values()):.3f} um from its tie, "
                       f"past LU.a and LU.b ({rule:g} um)")
    return max(worst.values()), worst


# Layout

def layer(layout, name):
    return layout.layer(*tech.layer(name))


def boxes(region, trans, where):
    """The region's polygons, placed by trans, as boxes in half database units."""
    try:
        return reach.boxes(region, trans, SCALE, where)
    except reach.ReachError as error:
        raise TapError(str(error)) from None


def own(cell, layout, tie_cells=(TAP,)):
    """(ptap1, ntap1) of a cell that holds ties, or (NMOS, PMOS) diffusions of any other cell, from its own shapes."""
    try:
        return reach.ties(cell, layout) if cell.name in tie_cells else reach.diffusions(cell, layout)
    except reach.ReachError as error:
        raise TapError(str(error)) from None


def gather(layout, placements, tie_cells=(TAP,)):
    """Ties {well: [box]} and diffusions [Diffusion] of the placed cells, each placement a (name, cell, trans).

    Only the cells named in tie_cells give ties.
    """
    ties, diffusions, cache, taps = {well: [] for well in WELLS}, [], {}, 0
    for name, cell, trans in placements:
        if cell.cell_index() not in cache:
            cache[cell.cell_index()] = own(cell, layout, tie_cells)
        first, second = cache[cell.cell_index()]
        if cell.name in tie_cells:
            taps += 1
            ties["NMOS"] += boxes(first, trans, name)
            ties["PMOS"] += boxes(second, trans, name)
            continue
        for well, region in zip(WELLS, (first, second)):
            for polygon in region.each():
                diffusions.append(Diffusion(well, cell.name, name, boxes(db.Region(polygon), trans, name)))
    if not taps:
        raise TapError(f"the layout holds no {' or '.join(tie_cells)}")
    for well in WELLS:
        if not any(diffusion.well == well for diffusion in diffusions):
            raise TapError(f"the layout holds no {well} diffusion")
    return ties, diffusions


def from_gds(path, top=None):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise TapError(f"cannot read {path}: {error}") from None
    tops = [cell for cell in layout.top_cells() if top in (None, cell.name)]
    if len(tops) != 1:
        raise TapError(f"{path}: {'no top cell ' + top if top else 'not one top cell but ' + str(len(tops))}")
    placements = [("top", tops[0], db.ICplxTrans())]
    for found in tops[0].begin_instances_rec():
        cell = layout.cell(found.inst_cell().cell_index())
        trans = found.trans() * found.inst_trans()
        placements.append((f"{cell.name} at ({trans.disp.x * layout.dbu:.3f}, {trans.disp.y * layout.dbu:.3f})",
                           cell, trans))
    return layout, placements


def read_def(text):
    """(units, [(instance, master, x, y, orientation)]) from a DEF's COMPONENTS."""
    units = re.search(r"^\s*UNITS DISTANCE MICRONS (\d+)\s*;", text, re.M)
    section = re.search(r"^\s*COMPONENTS (\d+)\s*;(.*?)^\s*END COMPONENTS", text, re.M | re.S)
    if not units or not section:
        raise TapError("no UNITS DISTANCE MICRONS or COMPONENTS section")
    entries = [entry.strip() for entry in section[2].split(";") if entry.strip()]
    if len(entries) != int(section[1]):
        raise TapError(f"COMPONENTS declares {section[1]} and holds {len(entries)}")
    found = []
    for entry in entries:
        match = re.fullmatch(r"- (\S+) (\S+)\b.*?\+ (?:PLACED|FIXED|COVER) \( (-?\d+) (-?\d+) \) (\w+).*", entry, re.S)
        if not match:
            raise TapError(f"cannot read the component {entry.split(chr(10))[0][:80]!r}")
        name, master, x, y, orientation = match.groups()
        found.append((name, master, int(x), int(y), orientation))
    return int(units[1]), found


def from_def(path, gds_dir):
    try:
        units, components = read_def(Path(path).read_text())
    except OSError as error:
        raise TapError(f"cannot read {path}: {error}") from None
    layout = db.Layout()
    layout.dbu = 0.001
    masters = {}
    for master in sorted({component[1] for component in components}):
        source = Path(gds_dir) / f"{master}.gds"
        if not source.is_file():
            raise TapError(f"no layout {source} for {master}")
        layout.read(str(source))
        masters[master] = layout.cell(master)
        if masters[master] is None:
            raise TapError(f"{source} holds no cell {master}")

    placements = []
    for name, master, x, y, orientation in components:
        if orientation not in ORIENTATIONS:
            raise TapError(f"{name}: orientation {orientation} is not one of a row's")
        cell = masters[master]
        try:
            outline = rows.boundary(layout, cell)
        except rows.RowError as error:
            raise TapError(str(error)) from None
        rotation, across, up = ORIENTATIONS[orientation]
        scale = 1 / (units * layout.dbu)
        placements.append((name, cell, db.ICplxTrans(db.Trans(rotation, round(x * scale) + across * outline.width(),
                                                              round(y * scale) + up * outline.height()))))
    return layout, placements


# Distance

def judge(ties, diffusions):
    """One Finding per diffusion, measured to the ties of its own well."""
    arrays = {well: numpy.array(ties[well], dtype=numpy.int64).reshape(-1, 4) for well in WELLS}
    findings = []
    for diffusion in diffusions:
        if not len(arrays[diffusion.well]):
            raise TapError(f"the layout holds {TAP} but no {TIE[diffusion.well]} in it, so no {diffusion.well} "
                           f"diffusion has a tie")
        worst = None
        for box in diffusion.boxes:
            squared, point, undecided = reach.farthest(box, arrays[diffusion.well])
            if worst is None or squared > worst.squared:
                worst = Finding(diffusion, squared, point, max(undecided, worst.undecided if worst else 0))
            else:
                worst.undecided = max(worst.undecided, undecided)
        findings.append(worst)
    return findings


def squared_limit(limit_um, dbu):
    value = (limit_um / dbu * SCALE) ** 2
    # On the grid the squared limit is a whole number: drop the float's error so that a point at the limit compares equal
    return round(value) if abs(value - round(value)) < 1e-3 else value


def report(findings, limit_um, dbu):
    """Lines to print and the count of diffusions beyond the limit; a diffusion too near the limit to decide fails."""
    unit = dbu / SCALE
    ceiling = squared_limit(limit_um, dbu)
    lines = [f"{'well':5} {'diffusions':>10} {'worst_um':>9}  {'cell':12} {'x_um':>9} {'y_um':>9}  instance"]
    beyond, undecided = [], []
    for well in WELLS:
        own_well = [finding for finding in findings if finding.diffusion.well == well]
        worst = max(own_well, key=lambda finding: finding.squared)
        x, y = worst.point
        lines.append(f"{well:5} {len(own_well):10} {math.sqrt(worst.squared) * unit:9.3f}  {worst.diffusion.cell:12} "
                     f"{x * unit:9.3f} {y * unit:9.3f}  {worst.diffusion.instance}")
        beyond += [finding for finding in own_well if finding.squared > ceiling]
        undecided += [finding for finding in own_well if finding.squared <= ceiling < finding.undecided]
    if beyond:
        lines.append(f"beyond {limit_um:.3f} um:")
    for finding in sorted(beyond, key=lambda finding: -finding.squared):
        x, y = finding.point
        lines.append(f"{finding.diffusion.well:5} {'':10} {math.sqrt(finding.squared) * unit:9.3f}  "
                     f"{finding.diffusion.cell:12} {x * unit:9.3f} {y * unit:9.3f}  {finding.diffusion.instance}")
    for finding in undecided:
        lines.append(f"{finding.diffusion.well:5} undecided: {finding.diffusion.instance} lies within a database unit "
                     f"of the limit")
    return lines, beyond, undecided


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layout", help="a placed GDS, or a DEF whose cells' layouts lie in --gds-dir")
    parser.add_argument("--pitch", type=float, required=True, help="the declared tap pitch in um")
    parser.add_argument("--gds-dir", default=str(ROOT / "build" / "gds"), help="CELL.gds of each cell a DEF places")
    parser.add_argument("--top", help="the GDS's top cell, where it has more than one")
    args = parser.parse_args(argv)
    try:
        limit_um, worst = limit(args.pitch)
        if not Path(args.layout).is_file():
            raise TapError(f"no layout {args.layout}")
        if args.layout.lower().endswith(".def"):
            layout, placements = from_def(args.layout, args.gds_dir)
        else:
            layout, placements = from_gds(args.layout, args.top)
        findings = judge(*gather(layout, placements))
    except TapError as error:
        print(f"tap_distance: {args.layout}: {error}", file=sys.stderr)
        return 1

    print(f"limit {limit_um:.3f} um for a row tapped every {args.pitch:g} um (NMOS {worst['NMOS']:.3f}, "
          f"PMOS {worst['PMOS']:.3f})")
    lines, beyond, undecided = report(findings, limit_um, layout.dbu)
    print("\n".join(lines))
    if beyond or undecided:
        counts = {well: sum(finding.diffusion.well == well for finding in beyond) for well in WELLS}
        print(f"tap_distance: {counts['NMOS']} NMOS and {counts['PMOS']} PMOS diffusions beyond {limit_um:.3f} um of "
              f"a tie of {TAP}, {len(undecided)} undecided", file=sys.stderr)
        return 1
    print(f"every NMOS and PMOS diffusion lies within {limit_um:.3f} um of a tie of {TAP}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
