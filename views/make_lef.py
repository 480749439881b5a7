#!/usr/bin/env python3
"""Write the LEF abstract of each cell of cells/cells.toml, the site and, from a run over every cell, the library file."""

import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "pcells"))
sys.path.insert(0, str(ROOT))
import tech  # noqa: E402
from mt import cells as cell_list  # noqa: E402
from mt import shown  # noqa: E402
from template import ROW_HEIGHT, SITE_NAME, SITE_WIDTH  # noqa: E402

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
LABEL_PURPOSES = ["drawing", "pin", "label", "text"]

SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
CLASSES = {"logic": "CORE", "tap": "CORE WELLTAP", "fill": "CORE SPACER"}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT"}
HEADER = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']
LIBRARY = "meter_taps.lef"


class LefError(Exception):
    pass


def in_um(nm):
    return f"{nm / 1000:.3f}"


# Schematic

def read_schematic(path, cell):
    """(ports in order, {port: I, O or B}) of the CDL, which must agree with the cell list."""
    try:
        part = cell_list.schematic(path, cell)
    except cell_list.ListError as error:
        raise LefError(str(error)) from None
    return part.ports, part.pininfo


# Layout

class Drawing:
    def __init__(self, path, cell):
        if not path.is_file():
            raise LefError(f"no layout {shown(path)}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise LefError(f"cannot read {shown(path)}: {error}") from None
        self.cell = self.layout.cell(cell)
        if self.cell is None:
            raise LefError(f"{shown(path)} has no cell {cell}")
        self.scale = db.ICplxTrans(self.layout.dbu / 0.001)
        self.path = path

    def region(self, name, purpose="drawing"):
        index = self.layout.find_layer(*tech.layer(name, purpose))
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).transformed(self.scale)

    def texts(self, name):
        """(text, point in nm) on every layer of the metal that can carry a port's name."""
        found = []
        for purpose in LABEL_PURPOSES:
            index = self.layout.find_layer(*tech.layer(name, purpose))
            if index is None:
                continue
            shapes = self.cell.begin_shapes_rec(index)
            while not shapes.at_end():
                if shapes.shape().is_text():
                    text = shapes.shape().text.transformed(self.scale * shapes.trans())
                    found.append((text.string, db.Point(text.x, text.y)))
                shapes.next()
        return sorted(found, key=lambda entry: (entry[0], entry[1].x, entry[1].y))

    def outline(self):
        boundary = self.region("prBoundary", "boundary")
        if boundary.is_empty():
            number, datatype = tech.layer("prBoundary", "boundary")
            raise LefError(f"{shown(self.path)} has no prBoundary.boundary ({number}/{datatype}) box")
        box = boundary.bbox()
        if box.left != 0 or box.bottom != 0:
            raise LefError(f"{shown(self.path)}: the boundary starts at ({in_um(box.left)}, {in_um(box.bottom)}), not at the origin")
        site, row = round(SITE_WIDTH * 1000), round(ROW_HEIGHT * 1000)
        if box.width() % site or box.height() != row:
            raise LefError(f"{shown(self.path)}: the boundary is {in_um(box.width())} by {in_um(box.height())} um, not a whole number "
                           f"of {in_um(site)} um sites by the {in_um(row)} um row")
        return box


class Nets:
    """Everything connected through contacts and vias, with poly and the diffusion beside each gate as conductors."""

    def __init__(self, drawing):
        self.tracer = db.LayoutToNetlist(drawing.cell.name, 0.001)
        self.poly = drawing.region("GatPoly")
        self.active = drawing.region("Activ")
        self.metals = {name: drawing.region(name) for name in METALS}
        self.diffusion = self.active - self.poly
        held = [self.poly, self.diffusion, *self.metals.values()]
        for index, region in enumerate(held):
            self.tracer.register(region, f"conductor{index}")
            self.tracer.connect(region)

        below = held[:2]
        for cut_name, metal in zip(CUTS, self.metals.values()):
            cut = drawing.region(cut_name)
            self.tracer.register(cut, cut_name)
            self.tracer.connect(cut)
            for other in [*below, metal]:
                self.tracer.connect(cut, other)
            below = [metal]
            held.append(cut)
        # The regions must outlive the tracer, which refers to them.
        self.held = held
        self.tracer.extract_netlist()

    def at(self, metal, point):
        return self.tracer.probe_net(self.metals[metal], point)

    def metal_of(self, nets):
        found = {}
        for name, region in self.metals.items():
            found[name] = sum((self.tracer.shapes_of_net(net, region, True) for net in nets), db.Region()).merged()
        return found

    def gate_area(self, nets):
        """Gate poly over Activ on these nets, in nm2."""
        poly = sum((self.tracer.shapes_of_net(net, self.poly, True) for net in nets), db.Region())
        return (poly & self.active).area()

    def diffusion_area(self, nets):
        """Activ outside the gates on these nets, in nm2."""
        return sum((self.tracer.shapes_of_net(net, self.diffusion, True) for net in nets), db.Region()).merged().area()


# Geometry

def stretched(box, piece, bounds, upward):
    """The box grown along one axis as far as the piece covers its whole span."""
    if upward:
        gaps = [gap.bbox() for gap in (db.Region(db.Box(box.left, bounds.bottom, box.right, bounds.top)) - piece).each()]
        top = min([gap.bottom for gap in gaps if gap.bottom >= box.top], default=bounds.top)
        bottom = max([gap.top for gap in gaps if gap.top <= box.bottom], default=bounds.bottom)
        return db.Box(box.left, bottom, box.right, top)
    gaps = [gap.bbox() for gap in (db.Region(db.Box(bounds.left, box.bottom, bounds.right, box.top)) - piece).each()]
    right = min([gap.left for gap in gaps if gap.left >= box.right], default=bounds.right)
    left = max([gap.right for gap in gaps if gap.right <= box.left], default=bounds.left)
    return db.Box(left, box.bottom, right, box.top)


def rectangles(region, where):
    """Cover each merged polygon with the widest rectangles that fit in it, overlapping as they must."""
    found = set()
    for polygon in region.merged().each():
        if not polygon.is_rectilinear():
            raise LefError(f"the shape at ({in_um(polygon.bbox().center().x)}, {in_um(polygon.bbox().center().y)}) on {where} is not Manhattan")
        piece, bounds = db.Region(polygon), polygon.bbox()
        for mode, upward in ((db.Polygon.TD_htrapezoids, True), (db.Polygon.TD_vtrapezoids, False)):
            for slab in polygon.decompose_trapezoids(mode):
                found.add(stretched(slab.bbox(), piece, bounds, upward))
    kept = [box for box in found if not any(other != box and (other & box) == box for other in found)]
    return sorted(kept, key=lambda box: (box.bottom, box.left, box.top, box.right))


def shape_lines(metals, indent):
    lines = []
    for name in METALS:
        boxes = rectangles(metals[name], name)
        if boxes:
            lines.append(f"{indent}LAYER {name} ;")
            lines += [f"{indent}  RECT {in_um(box.left)} {in_um(box.bottom)} {in_um(box.right)} {in_um(box.top)} ;" for box in boxes]
    return lines


# Abstract

def macro_class(cell):
    if cell.kind == "tie":
        return "CORE TIEHIGH" if "1" in cell.functions.values() else "CORE TIELOW"
    return CLASSES[cell.kind]


def macro(cell, gds, spice):
    """The MACRO block of one cell of the list, as lines."""
    drawing = Drawing(gds, cell.name)
    box = drawing.outline()
    ports, directions = read_schematic(spice, cell)
    nets = Nets(drawing)

    labelled, places = {}, {}
    for metal in METALS:
        for text, point in drawing.texts(metal):
            if text not in ports:
                continue
            net = nets.at(metal, point)
            if net is None:
                raise LefError(f"the label {text} at ({in_um(point.x)}, {in_um(point.y)}) lies on no {metal}")
            labelled.setdefault(text, {})[net.cluster_id] = net
            places.setdefault(text, {}).setdefault(net.cluster_id, point)
    if missing := [port for port in ports if port not in labelled]:
        raise LefError(f"{shown(gds)} has no label on metal for the port{'s' if len(missing) > 1 else ''} {' '.join(missing)}")
    owners = {}
    for port in ports:
        for key in labelled[port]:
            if key in owners:
                raise LefError(f"the ports {owners[key]} and {port} are labelled on one net")
            owners[key] = port
    for port in ports:
        if len(labelled[port]) > 1:
            raise LefError(f"the pin {port} is labelled on {len(labelled[port])} nets that nothing in the cell joins, at "
                           f"{' and '.join(f'({in_um(point.x)}, {in_um(point.y)})' for point in places[port].values())}")

    lines = [
        f"MACRO {cell.name}",
        f"  CLASS {macro_class(cell)} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {in_um(box.width())} BY {in_um(box.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE_NAME} ;",
    ]

    covered = {name: db.Region() for name in METALS}
    for port in ports:
        own = list(labelled[port].values())
        metals = nets.metal_of(own)
        # Pin access and the antenna figures assume a pin of one Metal1 piece.
        if others := [name for name in METALS[1:] if not metals[name].is_empty()]:
            raise LefError(f"the pin {port} has shapes on {' and '.join(others)}, and pins are written on Metal1 only")
        if (pieces := metals["Metal1"].count()) > 1:
            centres = sorted((polygon.bbox().center() for polygon in metals["Metal1"].each()), key=lambda point: (point.x, point.y))
            raise LefError(f"the pin {port} is {pieces} Metal1 pieces, joined only below Metal1, around "
                           f"{' and '.join(f'({in_um(point.x)}, {in_um(point.y)})' for point in centres)}")
        for name in METALS:
            covered[name] += metals[name]
        if port in SUPPLIES:
            head = ["DIRECTION INOUT ;", f"USE {SUPPLIES[port]} ;", "SHAPE ABUTMENT ;"]
        else:
            head = [f"DIRECTION {DIRECTIONS[directions[port]]} ;", "USE SIGNAL ;"]
            if directions[port] == "O" and (area := nets.diffusion_area(own)):
                head.append(f"ANTENNADIFFAREA {area / 1e6:.4f} LAYER Metal1 ;")
            # The kit's LEF names the oxide before every gate area and none before a diffusion area.
            if area := nets.gate_area(own):
                head += ["ANTENNAMODEL OXIDE1 ;", f"  ANTENNAGATEAREA {area / 1e6:.4f} LAYER Metal1 ;"]
        lines += [f"  PIN {port}", *(f"    {line}" for line in head), "    PORT"]
        lines += shape_lines(metals, "      ")
        lines += ["    END", f"  END {port}"]

    rest = {name: nets.metals[name] - covered[name] for name in METALS}
    if obstruction := shape_lines(rest, "    "):
        lines += ["  OBS", *obstruction, "  END"]
    return lines + [f"END {cell.name}"]


def cell_file(block, gds, spice):
    first = f"# Generated by views/make_lef.py from {shown(gds)} and {shown(spice)}"
    return "\n".join([first, *HEADER, "", *block, "", "END LIBRARY", ""])


def site_lines():
    return [
        f"SITE {SITE_NAME}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {in_um(round(SITE_WIDTH * 1000))} BY {in_um(round(ROW_HEIGHT * 1000))} ;",
        f"END {SITE_NAME}",
    ]


def site():
    return "\n".join(["# Generated by views/make_lef.py from pcells/template.py", "VERSION 5.8 ;", "", *site_lines(),
                      "", "END LIBRARY", ""])


def library(macros, gds, schematics):
    """One file with the site ahead of every macro, so that a tool reading it meets mt_site before any cell uses it."""
    first = f"# Generated by views/make_lef.py from every cell's layout in {shown(gds)} and schematic in {shown(schematics)}"
    lines = [first, *HEADER, "", *site_lines(), ""]
    for block in macros:
        lines += [*block, ""]
    return "\n".join(lines + ["END LIBRARY", ""])


def macro_or_fault(job):
    cell, gds, spice = job
    try:
        return cell.name, macro(cell, gds, spice), None
    except (LefError, KeyError, RuntimeError) as error:
        return cell.name, None, str(error).strip("'\"")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cell names (default: every cell of the list)")
    parser.add_argument("--list", type=Path, default=cell_list.LIST, help="the cell list")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds", help="folder of CELL.gds")
    parser.add_argument("--schematics", type=Path, default=ROOT / "cells", help="folder of CELL.cdl")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "lef", help=f"folder for CELL.lef, the site and {LIBRARY}")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)

    try:
        listed = cell_list.read(args.list)
        cells = cell_list.pick(listed, args.cells)
    except cell_list.ListError as error:
        print(f"FAIL  {error}", file=sys.stderr)
        return 1
    jobs = [(cell, args.gds / f"{cell.name}.gds", args.schematics / f"{cell.name}.cdl") for cell in cells]

    if args.jobs > 1 and len(jobs) > 1:
        with ProcessPoolExecutor(min(args.jobs, len(jobs))) as pool:
            results = list(pool.map(macro_or_fault, jobs))
    else:
        results = [macro_or_fault(job) for job in jobs]

    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / f"{SITE_NAME}.lef").write_text(site())
    failed = False
    for cell, block, error in results:
        if error:
            print(f"FAIL  {cell}: {error}", file=sys.stderr)
            failed = True
        else:
            (args.out / f"{cell}.lef").write_text(cell_file(block, args.gds / f"{cell}.gds", args.schematics / f"{cell}.cdl"))
            print(f"wrote {shown(args.out / f'{cell}.lef')}")

    # A library file left from an earlier run would no longer match the cells just written, so a run over some
    # of the cells, or one where a cell failed, removes it.
    whole = args.out / LIBRARY
    if failed or {cell.name for cell in cells} != set(listed):
        if whole.exists():
            whole.unlink()
            print(f"removed {shown(whole)}, which only a clean run over every cell of the list writes")
        return int(failed)
    blocks = {cell: block for cell, block, _ in results}
    whole.write_text(library([blocks[name] for name in listed], args.gds, args.schematics))
    print(f"wrote {shown(whole)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
