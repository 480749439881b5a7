#!/usr/bin/env python3
"""Latch-up test arrays after the latch-up thesis (chapter 6, section 6.2), and their injection cell mt_inj.

structures/arrays.toml describes each array, and both its layout and its schematic are written from that description.
doc/arrays.md gives the geometry.
"""

import argparse
import dataclasses
import math
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import reach  # noqa: E402
import rows  # noqa: E402
import tech  # noqa: E402
from cells import PCELLS as ROW_PCELLS, frame  # noqa: E402
from draw import Drawing, new_layout  # noqa: E402
from mt import ROOT, shown  # noqa: E402
from mt import cells as cell_list  # noqa: E402
from template import (M1_PITCH, M2_PITCH, NWELL_EDGE, NWELL_OVERHANG, RAIL_WIDTH, ROW_HEIGHT, SITE_WIDTH, TIE_HEIGHT, TIE_INSET,  # noqa: E402
                      TIE_WIDTH, snap)

DESCRIPTION = ROOT / "structures" / "arrays.toml"
TAP, FILL, TIE, INVERTER, INJ = "mt_tap", "mt_fill_1", "mt_tielo", "mt_inv_4", "mt_inj"
PORTS = ("VDD", "VSS", "INJ_P", "INJ_N")
# Distances are counted in half database units, as the tap QA check counts them
SCALE = 2

# Layers of the array's own wiring
RAIL, STRAP, BUS = "Metal1", "Metal2", "Metal3"

# Rule values; Via2 is drawn with Via1's, which Vn.a, Vn.b and Vn.c1 equal
rule = tech.rule
VIA_SIZE = rule("V1_a")
VIA_SPACE = rule("V1_b")
VIA_END = rule("V1_c1")
LU_LIMIT = min(rule("LU_a"), rule("LU_b"))

# Wiring sizes
CHAIN_Y = 4 * M1_PITCH
CHAIN_WIDTH = 0.30
STRAP_WIDTH = 0.60
BUS_WIDTH = 1.00
SIDE_GAP = 1.00
# Narrower than Mn.e's wide-metal width, so the plain Metal3 spacing holds
INJ_BUS_WIDTH = 0.38


class ArrayError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Array:
    name: str
    pitch: int  # Xp in sites
    h: float  # um from each contact line to the inverter row's NWell edge
    rows: int = 2
    periods: int = 4

    @property
    def pitch_um(self):
        return round(self.pitch * SITE_WIDTH, 6)


def refusal(pitch, h, rows, periods):
    """What is wrong with these parameters of an array, or None. A pitch too short for the cells fails in the drawing."""
    def whole(value):
        return isinstance(value, int) and not isinstance(value, bool)

    if not whole(pitch) or pitch < 2 or pitch % 2:
        return f"pitch = {pitch!r}: it takes an even count of sites"
    if not isinstance(h, (int, float)) or isinstance(h, bool) or h <= 0:
        return f"h = {h!r}: it takes a distance above 0 um"
    for name, value in (("rows", rows), ("periods", periods)):
        if not whole(value) or value < 1:
            return f"{name} = {value!r}: it takes one or more"
    return None


def read(path=DESCRIPTION):
    """[Array] of the description, in its order."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ArrayError(f"cannot read {shown(path)}: {error}") from None
    if set(data) != {"array"} or not data["array"]:
        raise ArrayError(f"{shown(path)}: wants [[array]] tables and nothing else")
    found = []
    for entry in data["array"]:
        if set(entry) - {"name", "pitch", "h", "rows", "periods"} or not {"name", "pitch", "h"} <= set(entry):
            raise ArrayError(f"{shown(path)}: an [[array]] has name, pitch, h and optionally rows and periods, "
                             f"not {sorted(entry)}")
        array = Array(**entry)
        if fault := refusal(array.pitch, array.h, array.rows, array.periods):
            raise ArrayError(f"{shown(path)}: {array.name} has {fault}")
        if array.name in {other.name for other in found}:
            raise ArrayError(f"{shown(path)}: {array.name} is described twice")
        found.append(array)
    return found


# Injection cell

def injector(layout, name=INJ, cell=None):
    """A ptap1 terminal in the NMOS band and an ntap1 terminal in the PMOS band, each as near the NWell edge as
    NW.f1 and NW.e1 allow, lifted by stacked vias to Metal3, where the array's INJ_P and INJ_N buses run."""
    width = 2 * SITE_WIDTH
    left, right = (width - TIE_WIDTH) / 2, (width + TIE_WIDTH) / 2
    centre = width / 2
    drawing = Drawing(layout, name, cell)
    # No pSD band: the ntap1 terminal takes the PMOS band
    frame(drawing, width, psd_top=None)

    ptap = (snap(NWELL_EDGE - rule("NW_f1") - TIE_HEIGHT), snap(NWELL_EDGE - rule("NW_f1")))
    ntap = (snap(NWELL_EDGE + rule("NW_e1")), snap(NWELL_EDGE + rule("NW_e1") + TIE_HEIGHT))
    if ptap[0] < TIE_INSET or ntap[1] > ROW_HEIGHT - TIE_INSET:
        raise ArrayError(f"{name}: a terminal is closer than TGO.a to the cell's edge")
    grow = rule("pSD_c1")
    drawing.box("pSD", left - grow, ptap[0] - grow, right + grow, ptap[1] + grow)
    for bottom, top in (ptap, ntap):
        drawing.box("Activ", left, bottom, right, top)
        low, high = drawing.contacts(left, right, bottom + rule("Cnt_c"), top - rule("Cnt_c"))
        middle = snap((low + high) / 2)
        pad = VIA_SIZE / 2 + VIA_END
        drawing.box("Metal1", centre - pad, low - rule("M1_c1"), centre + pad, high + rule("M1_c1"))
        stack(drawing, centre, middle)
    return drawing.cell


def stack(drawing, x, y):
    """Via1, a Metal2 pad and Via2 at (x, y), with a Metal3 pad for the bus that passes over."""
    half = VIA_SIZE / 2
    pad = half + VIA_END
    drawing.box("Via1", x - half, y - half, x + half, y + half)
    drawing.box("Metal2", x - pad, y - 2 * pad, x + pad, y + 2 * pad)
    drawing.box("Via2", x - half, y - half, x + half, y + half)
    drawing.box("Metal3", x - pad, y - 2 * pad, x + pad, y + 2 * pad)


# Placement

@dataclasses.dataclass
class Placed:
    cell: str
    x: float
    y: float
    flipped: bool = False

    def trans(self):
        if self.flipped:
            return db.DCplxTrans(1, 0, True, self.x, self.y + ROW_HEIGHT)
        return db.DCplxTrans(1, 0, False, self.x, self.y)


@dataclasses.dataclass
class Slot:
    placed: Placed
    worst: dict  # {'NMOS': um, 'PMOS': um} to the nearest tie or terminal of its well
    kept: bool


@dataclasses.dataclass
class Plan:
    array: Array
    width: float  # of the rows, without the side buses
    height: float
    p_apron: float
    n_apron: float
    tap_rows: list  # bottom y of each tap row, flipped
    inverter_rows: list  # bottom y of each inverter row
    cells: list  # every Placed, fills included
    chains: list  # for each inverter row, mt_tielo then the kept inverters, left to right
    slots: list  # every place where mt_tielo or an mt_inv_4 was considered

    def left_out(self):
        return [slot for slot in self.slots if not slot.kept]


def masters(layout):
    """{name: cell} of the cells an array places, drawn into layout."""
    listed = cell_list.read()
    found = {}
    for name in (TAP, FILL, TIE, INVERTER):
        entry = listed[name]
        found[name] = layout.cell(name) or ROW_PCELLS[entry.pcell](layout, name, **entry.parameters)
    found[INJ] = layout.cell(INJ) or injector(layout)
    return found


def sites(layout, cell):
    try:
        return round(rows.boundary(layout, cell).width() * layout.dbu / SITE_WIDTH)
    except rows.RowError as error:
        raise ArrayError(str(error)) from None


def centre_y(region, layout, where):
    """Middle of the one box of region, in um."""
    found = list(region.each())
    if len(found) != 1:
        raise ArrayError(f"{where}: wants one shape, finds {len(found)}")
    box = found[0].bbox()
    return (box.bottom + box.top) / 2 * layout.dbu


def plan(array, layout, cells):
    """Where every cell of the array goes, with the inverters left out beyond LU.a and LU.b of every tie and terminal."""
    count = {name: sites(layout, cell) for name, cell in cells.items()}
    if (count[TAP] - count[INJ]) % 2:
        raise ArrayError(f"{TAP} and {INJ} differ by an odd number of sites, so {INJ} cannot sit midway")
    across = array.periods * array.pitch + count[TAP]
    width = round(across * SITE_WIDTH, 6)

    # Aprons put the tap rows' contact lines h from the inverter row's NWell edge
    ptap, ntap = reach.ties(cells[TAP], layout)
    ptap_line = ROW_HEIGHT - centre_y(ptap, layout, f"{TAP} ptap1")
    ntap_line = ROW_HEIGHT - centre_y(ntap, layout, f"{TAP} ntap1")
    p_apron = snap(array.h - NWELL_EDGE - (ROW_HEIGHT - ptap_line))
    n_apron = snap(array.h - (ROW_HEIGHT - NWELL_EDGE) - ntap_line)
    if p_apron <= 0 or n_apron <= 0:
        raise ArrayError(f"{array.name}: h = {array.h:g} um leaves no room for the aprons")

    tap_rows, inverter_rows, y = [], [], 0.0
    for _ in range(array.rows):
        tap_rows.append(y)
        inverter_rows.append(snap(y + ROW_HEIGHT + p_apron))
        y = snap(inverter_rows[-1] + ROW_HEIGHT + n_apron)
    tap_rows.append(y)
    height = snap(y + ROW_HEIGHT)

    placed = []
    tap_sites = [period * array.pitch for period in range(array.periods + 1)]
    for row in tap_rows:
        placed += row_of(count, across, [(site, TAP) for site in tap_sites], row, flipped=True)

    inj_sites = [period * array.pitch + array.pitch // 2 + (count[TAP] - count[INJ]) // 2 for period in range(array.periods)]
    ties = tie_boxes(layout, cells, [cell for cell in placed if cell.cell == TAP] +
                     [Placed(INJ, site * SITE_WIDTH, row) for row in inverter_rows for site in inj_sites])
    slots, chains = [], []
    for row in inverter_rows:
        fixed = [(0, TIE)] + [(site, INJ) for site in inj_sites]
        candidates = [(site, INVERTER) for site in inverter_sites(count, across, fixed)]
        considered = [Placed(name, round(site * SITE_WIDTH, 6), row) for site, name in [fixed[0]] + candidates]
        judged = [Slot(cell, worst(layout, cells[cell.cell], cell, ties), True) for cell in considered]
        for slot in judged:
            slot.kept = within(slot.worst)
        if not judged[0].kept:
            raise ArrayError(f"{array.name}: the {TIE} heading a row lies beyond {LU_LIMIT:g} um of every tie")
        slots += judged
        kept = [(round(slot.placed.x / SITE_WIDTH), slot.placed.cell) for slot in judged if slot.kept]
        row_cells = row_of(count, across, kept + fixed[1:], row)
        placed += row_cells
        chains.append([slot.placed for slot in judged if slot.kept])
    return Plan(array, width, height, p_apron, n_apron, tap_rows, inverter_rows, placed, chains, slots)


def within(worst):
    """Whether every well's farthest point lies within LU.a and LU.b."""
    return max(worst.values()) <= LU_LIMIT


def row_of(count, across, fixed, y, flipped=False):
    """The cells at their sites, with mt_fill_1 in every site between them."""
    taken, cells = {}, []
    for site, name in sorted(fixed):
        for number in range(site, site + count[name]):
            if number in taken or number >= across:
                raise ArrayError(f"{name} at site {site} overlaps {taken.get(number, 'the row end')}")
            taken[number] = name
        cells.append(Placed(name, round(site * SITE_WIDTH, 6), y, flipped))
    cells += [Placed(FILL, round(site * SITE_WIDTH, 6), y, flipped) for site in range(across) if site not in taken]
    return sorted(cells, key=lambda cell: cell.x)


def inverter_sites(count, across, fixed):
    """Sites of as many mt_inv_4 as fit between the fixed cells, each gap's group centred in it."""
    found = []
    ends = sorted((site, site + count[name]) for site, name in fixed) + [(across, across)]
    for (_, start), (stop, _) in zip(ends, ends[1:]):
        number = (stop - start) // count[INVERTER]
        first = start + (stop - start - number * count[INVERTER]) // 2
        found += [first + index * count[INVERTER] for index in range(number)]
    return found


def tie_boxes(layout, cells, placed):
    """{'NMOS': ptap1 boxes, 'PMOS': ntap1 boxes} of the placed taps and injection cells, in half database units."""
    found = {"NMOS": [], "PMOS": []}
    for cell in placed:
        ptap, ntap = reach.ties(cells[cell.cell], layout)
        trans = cell.trans().to_itrans(layout.dbu)
        found["NMOS"] += reach.boxes(ptap, trans, SCALE, cell.cell)
        found["PMOS"] += reach.boxes(ntap, trans, SCALE, cell.cell)
    return {well: numpy.array(boxes, dtype=numpy.int64).reshape(-1, 4) for well, boxes in found.items()}


def worst(layout, master, cell, ties):
    """{'NMOS': um, 'PMOS': um}: the farthest any point of the cell's diffusions lies from its nearest tie."""
    found = {}
    trans = cell.trans().to_itrans(layout.dbu)
    for well, region in zip(("NMOS", "PMOS"), reach.diffusions(master, layout)):
        squared = max(reach.farthest(box, ties[well])[0] for box in reach.boxes(region, trans, SCALE, master.name))
        found[well] = math.sqrt(squared) * layout.dbu / SCALE
    return found


# Layout

def draw(array, layout=None, cell=None):
    """(layout, plan): the array's top cell, named after it, with its cells, aprons, straps, buses and ports."""
    layout = layout or new_layout()
    cells = masters(layout)
    where = plan(array, layout, cells)
    drawing = Drawing(layout, array.name, cell)
    for cell in where.cells:
        drawing.cell.insert(db.DCellInstArray(cells[cell.cell].cell_index(), cell.trans()))

    # N aprons: NWell from the inverter row's edge to the next tap row's well
    for row, above in zip(where.inverter_rows, where.tap_rows[1:]):
        drawing.box("NWell", -NWELL_OVERHANG, row + NWELL_EDGE, where.width + NWELL_OVERHANG, above + ROW_HEIGHT - NWELL_EDGE)

    # Rails joined across each apron at every tap column
    tap_x = [cell.x + sites(layout, cells[TAP]) * SITE_WIDTH / 2 for cell in where.cells
             if cell.cell == TAP and cell.y == where.tap_rows[0]]
    for row, below, above in zip(where.inverter_rows, where.tap_rows, where.tap_rows[1:]):
        for x in tap_x:
            strap(drawing, x, below + ROW_HEIGHT, row)
            strap(drawing, x, row + ROW_HEIGHT, above)

    chain(drawing, layout, cells, where)
    sides(drawing, layout, cells, where)
    return layout, where


def vias(drawing, name, left, right, y):
    """As many vias as fit in a row between left and right, centred on y."""
    size, space = VIA_SIZE, VIA_SPACE
    number = int((right - left - 2 * VIA_END + space + 1e-9) // (size + space))
    if number < 1:
        raise ArrayError(f"no {name} fits between x = {left:g} and {right:g}")
    start = (left + right) / 2 - (number * size + (number - 1) * space) / 2
    for index in range(number):
        low = start + index * (size + space)
        drawing.box(name, low, y - size / 2, low + size, y + size / 2)


def strap(drawing, x, low, high):
    """Metal2 from the rail at y = low to the rail at y = high, with Via1 on both."""
    half, pad = STRAP_WIDTH / 2, VIA_SIZE / 2 + VIA_END
    drawing.box(STRAP, x - half, low - pad, x + half, high + pad)
    for y in (low, high):
        vias(drawing, "Via1", x - half, x + half, y)


def access(layout, master, net, y):
    """Metal2 track x of every Via1 that fits on the net's Metal1 at height y, in the cell's own um."""
    metal = reach.region(master, layout, "Metal1")
    labels = [text for text in master.shapes(layout.layer(*tech.layer("Metal1", "text"))).each() if text.text_string == net]
    if len(labels) != 1:
        raise ArrayError(f"{master.name}: wants one label {net}, finds {len(labels)}")
    label = labels[0].text_dpos
    pin = metal.interacting(db.Region(db.Box(db.DBox(label.x, label.y, label.x, label.y).enlarged(0.001, 0.001)
                                             .to_itype(layout.dbu))))
    found = []
    half = VIA_SIZE / 2
    for track in range(sites(layout, master) + 1):
        x = track * M2_PITCH
        for across, along in ((rule("V1_c"), VIA_END), (VIA_END, rule("V1_c"))):
            pad = db.DBox(x - half - across, y - half - along, x + half + across, y + half + along)
            if (db.Region(pad.to_itype(layout.dbu)) - pin).is_empty():
                found.append(round(x, 6))
                break
    if not found:
        raise ArrayError(f"{master.name}: no Via1 fits on {net} at y = {y:g}")
    return found


def chain(drawing, layout, cells, where):
    """Metal2 from each chain cell's output to the next inverter's input, on the Metal1 track of the inputs."""
    outputs = {TIE: max(access(layout, cells[TIE], "LO", CHAIN_Y)),
               INVERTER: max(access(layout, cells[INVERTER], "Y", CHAIN_Y))}
    first_input = min(access(layout, cells[INVERTER], "A", CHAIN_Y))
    half, pad = VIA_SIZE / 2, VIA_SIZE / 2 + VIA_END
    for row in where.chains:
        for driver, load in zip(row, row[1:]):
            start, end, y = driver.x + outputs[driver.cell], load.x + first_input, driver.y + CHAIN_Y
            for x in (start, end):
                drawing.box("Via1", x - half, y - half, x + half, y + half)
            drawing.box(STRAP, start - pad, y - CHAIN_WIDTH / 2, end + pad, y + CHAIN_WIDTH / 2)


def sides(drawing, layout, cells, where):
    """VSS bus on the left, VDD bus and the INJ_P and INJ_N collectors on the right, each labelled as a port."""
    half = RAIL_WIDTH / 2
    vss = sorted([row + ROW_HEIGHT for row in where.tap_rows] + list(where.inverter_rows))
    vdd = sorted(list(where.tap_rows) + [row + ROW_HEIGHT for row in where.inverter_rows])
    width = where.width

    spans = {"VSS": (-SIDE_GAP - BUS_WIDTH, -SIDE_GAP), "VDD": (width + SIDE_GAP, width + SIDE_GAP + BUS_WIDTH),
             "INJ_P": (width + 2 * SIDE_GAP + BUS_WIDTH, width + 2 * SIDE_GAP + 2 * BUS_WIDTH),
             "INJ_N": (width + 3 * SIDE_GAP + 2 * BUS_WIDTH, width + 3 * SIDE_GAP + 3 * BUS_WIDTH)}
    for net, rails in (("VSS", vss), ("VDD", vdd)):
        left, right = spans[net]
        for y in rails:
            drawing.box(RAIL, min(left, 0), y - half, max(right, width), y + half)
            vias(drawing, "Via1", left, right, y)
        port(drawing, net, left, rails[0] - half, right, rails[-1] + half)

    # Injection buses over each inverter row, at the terminals' heights
    inj = cells[INJ]
    ptap, ntap = reach.ties(inj, layout)
    heights = {"INJ_P": centre_y(ptap, layout, f"{INJ} ptap1"), "INJ_N": centre_y(ntap, layout, f"{INJ} ntap1")}
    first = min(cell.x for cell in where.cells if cell.cell == INJ)
    for net, offset in heights.items():
        left, right = spans[net]
        levels = [row + offset for row in where.inverter_rows]
        for y in levels:
            drawing.box(BUS, first, y - INJ_BUS_WIDTH / 2, right, y + INJ_BUS_WIDTH / 2)
            vias(drawing, "Via2", left, right, y)
        pad = VIA_SIZE / 2 + VIA_END
        port(drawing, net, left, levels[0] - pad, right, levels[-1] + pad)


def port(drawing, net, left, bottom, right, top):
    drawing.box(STRAP, left, bottom, right, top)
    drawing.box(STRAP, left, bottom, right, top, "pin")
    drawing.cell.shapes(drawing.index(STRAP, "text")).insert(
        db.DText(net, db.DTrans(snap((left + right) / 2), snap((bottom + top) / 2))))


# Schematic

def netlist(array, where, listed=None):
    """The array's CDL, with the subcircuits of the cells it places; fills hold no devices and are left out."""
    listed = listed or cell_list.read()
    lines = [f"* {array.name}: latch-up array, Xp = {array.pitch_um:g} um, h = {array.h:g} um, {array.rows} inverter "
             f"rows, {array.periods} periods",
             "* Generated by pcells/arrays.py from structures/arrays.toml. Each injection terminal is a tie: INJ_P",
             "* joins VSS through the substrate and INJ_N joins VDD through the NWell, so LVS cannot tell them apart.",
             f".SUBCKT {array.name} {' '.join(PORTS)}",
             "*.PININFO " + " ".join(f"{port}:B" for port in PORTS)]
    number = 0
    for cell in where.cells:
        if cell.cell == TAP:
            lines.append(f"X{number} VDD VSS {TAP}")
        elif cell.cell == INJ:
            lines.append(f"X{number} INJ_P INJ_N VDD VSS {INJ}")
        else:
            continue
        number += 1
    for row, cells in enumerate(where.chains):
        for index, cell in enumerate(cells):
            nets = {"LO": f"n{row}_0", "A": f"n{row}_{index - 1}", "Y": f"n{row}_{index}", "VDD": "VDD", "VSS": "VSS"}
            lines.append(f"X{number} {' '.join(nets[port] for port in listed[cell.cell].ports)} {cell.cell}")
            number += 1
    lines += [".ENDS", ""]

    for name in (TAP, TIE, INVERTER):
        lines += [(ROOT / "cells" / f"{name}.cdl").read_text().rstrip(), ""]
    width, length = f"{TIE_WIDTH:g}u", f"{TIE_HEIGHT:g}u"
    lines += [f"* {INJ}: a ptap1 terminal in the substrate and an ntap1 terminal in the NWell",
              f".SUBCKT {INJ} INJ_P INJ_N VDD VSS",
              "*.PININFO INJ_P:B INJ_N:B VDD:B VSS:B",
              f"R0 INJ_P sub! ptap1 w={width} l={length}",
              f"R1 INJ_N VDD ntap1 w={width} l={length}",
              ".ENDS"]
    return "\n".join(lines) + "\n"


def summary(layout, where):
    """One line of the array's size, its left-out cells and its worst distances."""
    box = layout.cell(where.array.name).dbbox()
    kept = [slot for slot in where.slots if slot.kept]
    worst = {well: max(slot.worst[well] for slot in kept) for well in ("NMOS", "PMOS")}
    return (f"{where.array.name}: Xp {where.array.pitch_um:g} um, {box.width():.2f} by {box.height():.2f} um, "
            f"{sum(cell.cell == INVERTER for row in where.chains for cell in row)} {INVERTER}, "
            f"{len(where.left_out())} left out, worst NMOS {worst['NMOS']:.3f} um, PMOS {worst['PMOS']:.3f} um")


# Drawing of each PCell, by the name pcells/library.py registers
PCELLS = {
    "mt_lu": lambda layout, name, pitch, h, rows, periods, cell=None: draw(Array(name, pitch, h, rows, periods), layout, cell),
    "mt_inj": injector,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("arrays", nargs="*", help="default: every array of the description")
    parser.add_argument("--description", default=str(DESCRIPTION))
    parser.add_argument("--out", default="build/structures", help="folder for NAME.gds and NAME.cdl")
    args = parser.parse_args(argv)
    try:
        described = read(args.description)
        wanted = [array for array in described if not args.arrays or array.name in args.arrays]
        if unknown := set(args.arrays) - {array.name for array in described}:
            raise ArrayError(f"{', '.join(sorted(unknown))} is not described in {shown(args.description)}")
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for array in wanted:
            layout, where = draw(array)
            layout.write(str(out / f"{array.name}.gds"))
            (out / f"{array.name}.cdl").write_text(netlist(array, where))
            print(summary(layout, where))
    except (ArrayError, reach.ReachError, cell_list.ListError) as error:
        print(f"arrays: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
