"""FO4 points, energy and balance of a cell, worked out from its Liberty tables."""

import math
from dataclasses import dataclass

from datasheet_readers import EDGES, FIGURES, SheetError, number, tables
from char import liberty
from mt import shown

FANOUT = 4
SETTLED_NS = 1e-6
ROUNDS = 200


@dataclass
class Point:
    """One edge of an FO4 stage, in ns and pF."""
    load: float
    slew: float
    delay: float
    transition: float
    energy: float = None  # internal energy in pJ, for our own cells


# Numbers

def significant(value, digits=3):
    """A figure to three significant digits, never in exponent form."""
    if value == 0:
        return "0"
    places = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{places}f}"


def ps(ns):
    return f"{ns * 1000:.1f}"


def ff(pf):
    return f"{pf * 1000:.2f}"


def fj(pj):
    return f"{pj * 1000:.1f}"


# FO4

def look_up(table, slew, load):
    return liberty.interpolate(*table, slew, load)


def fo4(timing, load, where):
    """{output edge: Point} of a stage loaded by FANOUT of its own inputs and driven by a stage of its own kind."""
    found = tables(timing, where)
    sense = timing.attributes.get("timing_sense")
    if sense not in ("positive_unate", "negative_unate"):
        raise SheetError(f"{where}: timing_sense {sense!r}, where FO4 needs positive_unate or negative_unate")

    # An inverting stage's output rises on a falling input, whose slew is the falling output transition of the stage before.
    feeding = {"rise": "fall", "fall": "rise"} if sense == "negative_unate" else {"rise": "rise", "fall": "fall"}
    transition = {edge: look_up(found[f"{edge}_transition"], found["cell_rise"][0][0], load) for edge in EDGES}
    for _ in range(ROUNDS):
        following = {edge: look_up(found[f"{edge}_transition"], transition[feeding[edge]], load) for edge in EDGES}
        settled = all(abs(following[edge] - transition[edge]) <= SETTLED_NS for edge in EDGES)
        transition = following
        if settled:
            break
    else:
        raise SheetError(f"{where}: the FO4 input slew does not settle in {ROUNDS} rounds")

    points = {}
    for edge in EDGES:
        slew = transition[feeding[edge]]
        for kind in (f"cell_{edge}", f"{edge}_transition"):
            first, second, _ = found[kind]
            if not (first[0] <= slew <= first[-1] and second[0] <= load <= second[-1]):
                raise SheetError(f"{where}: the FO4 point ({ps(slew)} ps, {ff(load)} fF) lies outside {kind}")
        points[edge] = Point(load, slew, look_up(found[f"cell_{edge}"], slew, load), transition[edge])
    return points


def arcs(cell, path):
    """[(input, output, timing)] of a Liberty cell."""
    pins = {pin.name: pin for pin in cell.all("pin")}
    found = []
    for output in pins.values():
        for timing in output.all("timing"):
            related = timing.attributes.get("related_pin")
            if related not in pins:
                raise SheetError(f"{shown(path)}: cell {cell.name} has a timing arc from {related!r}, which is no pin")
            found.append((related, output.name, timing))
    return found


def cell_fo4(cell, path, energy=False):
    """{(input, output): {edge: Point}} of every arc, with the internal energy at each point where asked."""
    pins = {pin.name: pin for pin in cell.all("pin")}
    found = {}
    for related, output, timing in arcs(cell, path):
        where = f"{shown(path)}, cell {cell.name}, arc {related} to {output}"
        load = FANOUT * number(pins[related], "capacitance", where)
        found[(related, output)] = points = fo4(timing, load, where)
        if energy:
            for edge, value in internal_energy(pins[output], related, points, where).items():
                points[edge].energy = value
    return found


def internal_energy(output, related, points, where):
    """{edge: pJ} of the output's internal_power tables for this arc, at each edge's FO4 point."""
    groups = [group for group in output.all("internal_power") if group.attributes.get("related_pin") == related]
    if len(groups) != 1:
        raise SheetError(f"{where}: {len(groups)} internal_power groups, not one")
    found = tables(groups[0], where, ("rise_power", "fall_power"))
    energies = {}
    for edge in EDGES:
        first, second, values = found[f"{edge}_power"]
        point = points[edge]
        if not (first[0] <= point.slew <= first[-1] and second[0] <= point.load <= second[-1]):
            raise SheetError(f"{where}: the FO4 point ({ps(point.slew)} ps, {ff(point.load)} fF) lies outside {edge}_power")
        energies[edge] = liberty.interpolate(first, second, values, point.slew, point.load)
    return energies


def switching_energy(point, vdd):
    """pJ of one output edge: the internal energy and half of C V2 of the load."""
    return point.energy + point.load * vdd ** 2 / 2


def balance(points):
    """|rise - fall| as a percentage of their mean."""
    return 200 * abs(points["rise"].delay - points["fall"].delay) / (points["rise"].delay + points["fall"].delay)


def mean_delay(points):
    return sum(point.delay for point in points.values()) / len(points)


@dataclass
class Against:
    """One FO4 figure of a sheet beside the simulated chain's, in ns."""
    figure: str
    edge: str
    sheet: float
    chain: float
    past: bool  # by more than the tolerance

    @property
    def difference(self):
        return self.sheet / self.chain - 1


def against_chain(sheet, chain, errors):
    """[Against] of one cell at the chain's corner. A figure past the tolerance must be a listed miss and a listed miss must
    be past it, so that a sheet never states an error that has gone or leaves one out."""
    name = sheet.cell.name
    listed = {(miss.figure, miss.edge) for miss in errors.misses if miss.cell == name}
    if name not in chain.stages:
        if listed:
            raise SheetError(f"{shown(errors.path)} lists a known error of {name}, of which {shown(chain.path)} has no stage")
        return []
    arcs_found = sheet.fo4[chain.corner]
    if len(arcs_found) != 1:
        raise SheetError(f"the chain of {name} needs one timing arc, and the cell has {len(arcs_found)}")
    (points,) = arcs_found.values()
    found = []
    for figure in FIGURES:
        for edge in EDGES:
            ours, theirs = getattr(points[edge], figure), chain.stages[name][figure][edge]
            row = Against(figure, edge, ours, theirs, abs(ours / theirs - 1) > errors.tolerance)
            words = (f"the {edge} {figure} of {name} at {chain.corner} is {ps(row.sheet)} ps against the chain's "
                     f"{ps(row.chain)} ps ({100 * row.difference:+.1f} %)")
            if row.past and (figure, edge) not in listed:
                raise SheetError(f"{words}, past {errors.tolerance * 100:g} %, and {shown(errors.path)} does not list it")
            if not row.past and (figure, edge) in listed:
                raise SheetError(f"{words}, within {errors.tolerance * 100:g} %, so it is no longer a known error")
            found.append(row)
    return found
