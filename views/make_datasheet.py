#!/usr/bin/env python3
"""Write a one-page datasheet doc/cells/CELL.md for each cell of cells/cells.toml, and doc/cells/index.md."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from datasheet_figures import (FANOUT, against_chain, balance, cell_fo4, ff, fj, mean_delay, ps, significant,  # noqa: E402
                               switching_energy)
from datasheet_picture import delay_plot, layer_styles, layout_picture  # noqa: E402
from datasheet_readers import (EDGES, LATCH_UP, SheetError, Spec, TapPitch, directions, lef_size, liberty_cell,  # noqa: E402
                               max_transition, number, read_chain, read_corners, read_known_errors, read_liberty,
                               read_specs, read_tap_pitch, site_width)
from mt import cells as cell_list  # noqa: E402
from mt import kit, shown  # noqa: E402

KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_RULES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
CONFIG = ROOT / "signoff" / "mt.toml"
TAPCELL = ROOT / "block" / "platform" / "tapcell.tcl"
KNOWN_ERRORS = ROOT / "doc" / "cells" / "known_errors.toml"
CHAIN = ROOT / "doc" / "cells" / "chain.toml"
GENERATOR = "views/make_datasheet.py"
DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}
LIBERTY_FIGURES = {"logic": "Capacitance, delay, transition, internal energy, VDD, leakage, max_capacitance and max_transition",
                   "tie": "Leakage and max_transition", "tap": "Leakage and marks such as dont_use",
                   "fill": "Leakage and marks such as dont_use"}
USES = {"VDD": "power", "VSS": "ground"}


# Gathering

@dataclass
class Sheet:
    cell: object
    width: float
    height: float
    sites: int
    area: float
    pininfo: dict
    per_corner: dict  # {corner: Liberty cell}
    fo4: dict  # {corner: {(input, output): {edge: Point}}}
    transitions: dict  # {pin: {corner: (ns, where the Liberty gives it)}}
    kit_area: float = None
    kit_fo4: dict = None
    chain: list = field(default_factory=list)  # [Against] at the chain's corner
    spec: Spec = None
    tap: TapPitch = None


def gather(cell, corners, kit_library, kit_path, folders):
    lef, schematics, site = folders["lef"], folders["schematics"], folders["site"]
    width, height = lef_size(lef / f"{cell.name}.lef", cell.name)
    pininfo = directions(schematics / f"{cell.name}.cdl", cell)

    per_corner, timing, transitions = {}, {}, {}
    for corner in corners:
        found = liberty_cell(corner.library, corner.path, cell.name)
        area = number(found, "area", shown(corner.path))
        if abs(area - width * height) > 1e-3:
            raise SheetError(f"{shown(corner.path)} gives {cell.name} an area of {area:g} um2, its LEF {width:g} by {height:g} um")
        pins = sorted(pin.name for pin in found.all("pin"))
        if pins != sorted(cell.signals):
            raise SheetError(f"{shown(corner.path)} gives {cell.name} the pins {' '.join(pins) or 'none'}, "
                             f"the cell list {' '.join(cell.signals) or 'none'}")
        per_corner[corner.name] = found
        timing[corner.name] = cell_fo4(found, corner.path, energy=True)
        for pin in cell.signals:
            where = f"{shown(corner.path)}, cell {cell.name}"
            transitions.setdefault(pin, {})[corner.name] = max_transition(corner.library, found.one("pin", pin), where)
    if cell.kind == "logic" and not all(timing.values()):
        raise SheetError(f"{cell.name} is a logic cell with no timing arc in {' '.join(shown(corner.path) for corner in corners)}")

    sheet = Sheet(cell, width, height, round(width / site_width(site)), width * height, pininfo, per_corner, timing, transitions)
    if cell.kit:
        other = liberty_cell(kit_library, kit_path, cell.kit)
        sheet.kit_area = number(other, "area", shown(kit_path))
        sheet.kit_fo4 = cell_fo4(other, kit_path)
    return sheet


# Text

def describe(cell):
    if cell.kind == "tap":
        return "a well tap"
    if cell.kind == "fill":
        return "a filler"
    (output, function), = cell.functions.items()
    if cell.kind == "tie":
        return f"a tie-{'high' if function == '1' else 'low'} cell ({output} = {function})"
    kind = cell.stage or "logic cell"
    return f"{'an' if kind[0] in 'aeiou' else 'a'} {kind} ({output} = {function}) of drive {cell.drive:g}"


def table(head, rows):
    def cell(item):
        return str(item).replace("|", "\\|")

    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    return lines + ["| " + " | ".join(cell(item) for item in row) + " |" for row in rows]


def limit_words(spec):
    bound = "at most" if spec.bound == "max" else "at least"
    return f"{bound} {spec.limit:g} {spec.unit}".rstrip()


def spec_table(spec):
    corners = ", ".join(spec.corners) if spec.corners else "every corner"
    return table(["specification row", "what it holds", "limit", "corners", "bench"],
                 [[spec.name, spec.about, limit_words(spec), corners, spec.deck]])


def chain_lines(sheet, chain, errors):
    cell = sheet.cell
    (output,) = cell.outputs
    allowed = f"{errors.tolerance * 100:g} %"
    rows = [[f"{output} {row.edge} {row.figure}", ps(row.sheet), ps(row.chain), f"{100 * row.difference:+.1f} %",
             "past, a known error" if row.past else "within"] for row in sheet.chain]
    lines = ["## FO4 against a simulated chain", "",
             f"char/fo4.py simulates a chain of five {cell.name}, each loaded by four of its own kind, on the extracted netlist at "
             f"{chain.corner} and measures the third stage (Characterisation, section FO4 bench). The table sets this sheet's FO4 "
             "figures at that corner beside the stage's. For a transition, the chain's figure is the slew that the stage receives "
             "on that edge.", "",
             *table(["figure", "this sheet (ps)", "chain (ps)", "difference", f"against {allowed}"], rows), ""]
    past = [row for row in sheet.chain if row.past]
    if past:
        listing = joined([f"{output} {row.edge} {row.figure}" for row in past])
        lines += [f"The {listing} {'misses' if len(past) == 1 else 'miss'} the chain by more than the {allowed} that "
                  "tests/test_datasheet.py allows. Each is a known error of the Liberty and a listed miss of that test, and "
                  "Datasheets, section FO4 against a simulated chain, discusses the cause."]
    else:
        lines += [f"Every figure lies within the {allowed} that tests/test_datasheet.py allows."]
    lines[-1] += f" The chain's figures were printed by `{chain.run.replace('CELL', cell.name)}` at commit {chain.commit}."
    return lines + [""]


def balance_lines(sheet, names):
    spec = sheet.spec
    rows = []
    for name in names:
        (points,) = sheet.fo4[name].values()
        rows.append([name, ps(points["rise"].delay), ps(points["fall"].delay), f"{balance(points):.2f}"])
    return ["## Clock balance", "",
            "The balance of a clock buffer is |rise - fall| as a percentage of the mean of the two, here of the FO4 delays above.", "",
            *table(["corner", "FO4 rise (ps)", "FO4 fall (ps)", "balance (%)"], rows), "",
            *spec_table(spec), "",
            f"signoff judges the specification row on its own bench, where the driving {sheet.cell.name} carries only the stage under "
            "test, so the stage's input slew is shorter there than at the FO4 point of this sheet. "
            "Note that the balance takes the size of the difference alone, so for a balanced buffer a rise and a fall swapped "
            "in the tables would move it by nothing. tests/test_datasheet_simulated.py therefore compares each edge's delay "
            "with the bench's on its own.", ""]


def energy_lines(sheet, corners):
    rows = []
    for corner in corners:
        for (related, output), points in sheet.fo4[corner.name].items():
            arc = f"{related} to {output}, " if len(sheet.fo4[corner.name]) > 1 else ""
            for edge in EDGES:
                point = points[edge]
                rows.append([corner.name, f"{arc}{output} {edge}", f"{corner.vdd:.1f}", ff(point.load), fj(point.energy),
                             fj(point.load * corner.vdd ** 2 / 2), fj(switching_energy(point, corner.vdd))])
    return ["## Switching energy", "",
            "The switching energy of an output edge is the energy that power analysis counts for one transition, which is the "
            "Liberty's internal energy at the FO4 point (rise_power or fall_power) plus half of C V², with C the FO4 load and V "
            "the corner's VDD. "
            "A rising and a falling edge together add up to what VDD delivers over a whole cycle. "
            "Note that an edge's figure is not what VDD delivers during that edge, because VDD charges the load on the rising "
            "edge only. Only the sum of the two edges is the same.", "",
            *table(["corner", "output edge", "VDD (V)", "load (fF)", "internal energy (fJ)", "half C V² (fJ)",
                    "switching energy (fJ)"], rows), ""]


def cold_lines(states, corners, typical):
    """A sentence for each corner colder than the typical one, on where its leakage lies against the typical corner's."""
    (base,) = (corner for corner in corners if corner.name == typical)
    lines = []
    for corner in corners:
        if corner.temperature >= base.temperature:
            continue
        steps = {when: values[corner.name] - values[typical] for when, values in states.items()
                 if corner.name in values and typical in values}
        lower = [when for when, step in steps.items() if step < 0]
        higher = [when for when, step in steps.items() if step > 0]
        words = [f"Each corner's leakage is simulated at its own temperature, and {corner.name} is at {corner.temperature:g} C "
                 f"against {base.temperature:g} C at {typical}."]
        outweigh = f"so its higher VDD ({corner.vdd:g} V against {base.vdd:g} V) and faster devices outweigh the cold"
        if lower and not higher:
            words.append(f"The cold is why its leakage is lower than {typical}'s in every state.")
        elif lower:
            words.append(f"The cold is why its leakage is lower than {typical}'s {state_words(lower)}.")
            lead = state_words(higher)
            words.append(f"{lead[0].upper()}{lead[1:]} it leaks more than {typical} all the same, {outweigh} there.")
        elif higher:
            words.append(f"It leaks more than {typical} in every state, {outweigh}.")
        lines.append(" ".join(words))
    return lines + [""] if lines else []


def state_words(states):
    return joined(["in the mean" if when == "mean" else f"when {when}" if when else "in any state" for when in states])


def joined(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def tested_load_lines(sheet):
    (output,) = sheet.cell.outputs
    return ["## Tested load", "",
            f"signoff holds {output} near its rail under the load that the specification row states, on the extracted netlists.", "",
            *spec_table(sheet.spec), ""]


def tap_lines(tap):
    rows = []
    for well, (_, tie) in LATCH_UP.items():
        rule, limit = tap.rules[well]
        rows.append([well, tie, f"{tap.worst[well]:.3f}", rule.replace("_", "."), f"{limit:g}"])
    return ["## Tap pitch", "",
            f"In the routed block, tapcell places a column of mt_tap every {tap.distance:g} um (its -distance in "
            f"{shown(tap.tapcell)}) and staggers alternate rows by that distance, so each row is tapped every {tap.pitch:g} um. "
            "A row tapped at that pitch leaves no diffusion farther from a tie of its own well than the distances below, "
            "which the kit's latch-up rules must allow.", "",
            *table(["diffusion", "tie", "farthest (um)", "rule", "limit (um)"], rows), "",
            "The farthest point lies midway between two tap columns (Tap-distance QA, section The limit). "
            "A neighbouring row's column, staggered by half the pitch, brings most diffusions of a block much closer.", ""]


def sheet_text(sheet, corners, typical, chain, errors):
    cell, names = sheet.cell, [corner.name for corner in corners]
    lines = [f"<!-- Generated by {GENERATOR} (make datasheets); do not edit. -->", f"# {cell.name}", ""]
    drawn = ", ".join(f"{key} = {value}" for key, value in cell.parameters.items())
    lines += [f"{cell.name} is {describe(cell)} in the meter-taps 3.3 V thick-oxide library. "
              f"It is {sheet.width:.2f} by {sheet.height:.2f} um ({sheet.sites} site{'s' if sheet.sites > 1 else ''}) "
              f"and is drawn by the PCell {cell.pcell}{f' with {drawn}' if drawn else ''}.", ""]
    lines += [f"![Layout of {cell.name}]({cell.name}_layout.png)", ""]

    # Pins
    lines += ["## Pins", ""]
    inputs = [port for port in cell.ports if sheet.pininfo[port] == "I"]
    head = ["pin", "direction", "use"] + ([f"capacitance at {name} (fF)" for name in names] if inputs else [])
    rows = []
    for port in cell.ports:
        capacitances = [ff(number(sheet.per_corner[name].one("pin", port), "capacitance", cell.name)) if port in inputs else ""
                        for name in names] if inputs else []
        rows.append([port, DIRECTIONS[sheet.pininfo[port]], USES.get(port, "signal"), *capacitances])
    lines += table(head, rows) + [""]

    # Area
    lines += ["## Area", ""]
    rows = [[cell.name, f"{sheet.area:.3f}"]]
    if cell.kit:
        rows.append([f"{cell.kit} (kit)", f"{sheet.kit_area:.3f}"])
    lines += table(["cell", "area (um2)"], rows) + [""]
    if cell.kit:
        lines.append(f"{cell.name} takes {sheet.area / sheet.kit_area:.2f} times the area of {cell.kit}, the nearest cell of the kit's "
                     "1.2 V core library." + (f" {cell.kit_note}" if cell.kit_note else ""))
    else:
        lines.append(cell.kit_note or "The cell list names no kit cell to compare it with.")
    lines.append("")

    # FO4
    if any(sheet.fo4.values()):
        lines += ["## FO4 delay", "",
                  "The FO4 figures are read from the Liberty tables, interpolated, at one point for each output edge. "
                  f"The load is {FANOUT} times the cell's own input capacitance. The input slew is the cell's own output "
                  "transition at that load, so the tables are iterated until it settles. For an inverting cell the rising "
                  "output is driven by a falling input, whose slew is the falling output transition, and the other way round.", ""]
        rows = []
        for name in names:
            for (related, output), points in sheet.fo4[name].items():
                for edge in EDGES:
                    point = points[edge]
                    arc = f"{related} to {output}, " if len(sheet.fo4[name]) > 1 else ""
                    rows.append([name, f"{arc}{output} {edge}", ff(point.load), ps(point.slew), ps(point.delay), ps(point.transition)])
        lines += table(["corner", "output edge", "load (fF)", "input slew (ps)", "delay (ps)", "transition (ps)"], rows) + [""]
        if sheet.kit_fo4:
            kit_points = next(iter(sheet.kit_fo4.values()))
            ours = next(iter(sheet.fo4[typical].values()))
            lines += [f"{cell.kit}, read in the same way at the kit's typical corner (1.2 V, 25 C), has an FO4 delay of "
                      f"{ps(kit_points['rise'].delay)} ps rising and {ps(kit_points['fall'].delay)} ps falling. "
                      f"Our mean of rise and fall at {typical} is {mean_delay(ours) / mean_delay(kit_points):.2f} times the kit cell's.", ""]
        lines += [f"![Delay against load of {cell.name}]({cell.name}_delay.png)", "",
                  "The plot gives cell_rise and cell_fall against load at each corner, each at its FO4 input slew from the table above, "
                  "and marks the FO4 load.", ""]

    # Against the chain
    if sheet.chain:
        lines += chain_lines(sheet, chain, errors)

    # Clock balance
    if sheet.spec and sheet.cell.kind == "logic":
        lines += balance_lines(sheet, names)

    # Energy
    if any(sheet.fo4.values()):
        lines += energy_lines(sheet, corners)

    # Tap pitch
    if sheet.tap:
        lines += tap_lines(sheet.tap)

    # Leakage and limits
    if cell.kind in ("logic", "tie"):
        lines += ["## Leakage and load limits", ""]
        states = {}
        for name in names:
            for group in sheet.per_corner[name].all("leakage_power"):
                when = group.attributes.get("when", "")
                states.setdefault(when, {})[name] = number(group, "value", f"{cell.name} at {name}")
        rows = [[f"when {when}" if when else "any state", *(significant(states[when][name]) if name in states[when] else "" for name in names)]
                for when in states]
        states["mean"] = {name: number(sheet.per_corner[name], "cell_leakage_power", name) for name in names}
        rows.append(["cell_leakage_power", *(significant(states["mean"][name]) for name in names)])
        lines += table(["leakage", *(f"{name} (pW)" for name in names)], rows) + [""]
        lines += cold_lines(states, corners, typical)
        rows = []
        for output in cell.outputs:
            pins = [sheet.per_corner[name].one("pin", output) for name in names]
            if any("max_capacitance" in pin.attributes for pin in pins):
                rows.append([output, *(ff(number(pin, "max_capacitance", cell.name)) for pin in pins)])
        if rows:
            lines += table(["output", *(f"max_capacitance at {name} (fF)" for name in names)], rows) + [""]
        limits = []
        for pin, found in sheet.transitions.items():
            givers = list(dict.fromkeys(found[name][1] for name in names))
            limits.append([pin, *(significant(found[name][0] * 1000) for name in names), ", ".join(givers)])
        lines += table(["pin", *(f"max_transition at {name} (ps)" for name in names), "given by"], limits) + [""]
        notes = ["cell_leakage_power is the mean over the input states."]
        if rows:
            notes.append("max_capacitance is the load at which the slower output transition, with the input at the largest table slew, "
                         "reaches that slew, or the largest table load where it stays quicker.")
        notes.append("max_transition is the pin's own where the Liberty gives one, else the library's default_max_transition.")
        lines += [" ".join(notes), ""]
        if cell.kind == "tie" and sheet.spec:
            lines += tested_load_lines(sheet)
    else:
        marks = [key for key in ("dont_touch", "dont_use", "is_filler_cell") if sheet.per_corner[names[0]].attributes.get(key) == "true"]
        leakage = significant(number(sheet.per_corner[names[0]], "cell_leakage_power", cell.name))
        lines += ["## Leakage", "", f"A {cell.kind} cell is not simulated. Its Liberty entry gives a cell_leakage_power of {leakage} pW"
                  + (f" and marks it {' and '.join(marks)}." if marks else "."), ""]

    # Source
    sources = [f"This sheet was written by {GENERATOR} (`make datasheets`), which simulates nothing itself. "
               f"{LIBERTY_FIGURES[cell.kind]} are read from the Liberty files below, the size from lef/{cell.name}.lef and the pin "
               f"directions from the `*.PININFO` line of cells/{cell.name}.cdl."]
    if cell.kit:
        sources.append(f"The kit cell's figures are read from the kit's {Path(KIT_LIBERTY).name}.")
    if sheet.chain:
        sources.append(f"The chain's figures are read from {shown(chain.path)}, and the tolerance and the known errors from "
                       f"{shown(errors.path)}.")
    if sheet.spec:
        sources.append(f"The specification row is read from {shown(sheet.spec.config)}.")
    if sheet.tap:
        sources.append(f"The tap pitch is twice the -distance of {shown(sheet.tap.tapcell)}, the farthest distances come from "
                       f"`row_worst` in pcells/template.py and the rule values from the kit's {Path(sheet.tap.rules_path).name}.")
    lines += ["## Source of the figures", "", " ".join(sources), ""]
    lines += table(["Liberty file", "its first line"], [[shown(corner.path), corner.source] for corner in corners])
    return "\n".join(lines) + "\n"


def index_text(sheets, corners, typical):
    lines = [f"<!-- Generated by {GENERATOR} (make datasheets); do not edit. -->", "# Cell datasheets", "",
             "Every cell of the library has a one-page datasheet, generated from the committed LEF, Liberty and CDL. "
             "The table compares each cell with the nearest cell of the kit's core library, sg13g2_stdcell. "
             "Note that the kit's cells are 1.2 V thin-oxide cells, so this is a comparison of a 3.3 V thick-oxide library "
             "with the kit's core library and not of like with like. "
             f"Our FO4 delays are those of {typical}, and the kit's are read in the same way from its typical corner, "
             f"{Path(KIT_LIBERTY).stem}. Each sheet defines FO4.", ""]
    rows = []
    for sheet in sheets:
        cell = sheet.cell
        ours = next(iter(sheet.fo4[typical].values()), None)
        theirs = next(iter(sheet.kit_fo4.values()), None) if sheet.kit_fo4 else None
        rows.append([f"[{cell.name}]({cell.name}.md)", f"{sheet.area:.3f}", cell.kit or "none",
                     f"{sheet.kit_area:.3f}" if cell.kit else "", f"{sheet.area / sheet.kit_area:.2f}" if cell.kit else "",
                     f"{ps(ours['rise'].delay)} / {ps(ours['fall'].delay)}" if ours else "",
                     f"{ps(theirs['rise'].delay)} / {ps(theirs['fall'].delay)}" if theirs else "",
                     f"{mean_delay(ours) / mean_delay(theirs):.2f}" if ours and theirs else ""])
    lines += table(["cell", "area (um2)", "kit cell", "kit area (um2)", "area ratio", "FO4 rise / fall (ps)",
                    "kit FO4 rise / fall (ps)", "FO4 ratio"], rows) + [""]
    notes = [f"{sheet.cell.name}: {sheet.cell.kit_note}" for sheet in sheets if sheet.cell.kit_note]
    if notes:
        lines += ["Notes on the comparison:", "", *(f"- {note}" for note in notes), ""]
    lines += ["The FO4 ratio is that of the means of rise and fall. "
              f"The figures come from {', '.join(shown(corner.path) for corner in corners)} and the kit's Liberty, "
              f"and {GENERATOR} wrote this page without simulating anything."]
    return "\n".join(lines) + "\n"


# Running

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--list", type=Path, default=cell_list.LIST, help="the cell list")
    parser.add_argument("--lib", type=Path, nargs="+", default=sorted((ROOT / "lib").glob("mt_*.lib")), help="Liberty files, one a corner")
    parser.add_argument("--lef", type=Path, default=ROOT / "lef", help="folder of CELL.lef and mt_site.lef")
    parser.add_argument("--schematics", type=Path, default=ROOT / "cells", help="folder of CELL.cdl")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds", help="folder of CELL.gds")
    parser.add_argument("--kit-lib", type=Path, help="the kit's typical Liberty (default: the kit's own)")
    parser.add_argument("--kit-rules", type=Path, help="the kit's rule table with LU.a and LU.b (default: the kit's own)")
    parser.add_argument("--kit-layers", type=Path, help="the kit's layer properties for the pictures (default: the kit's own)")
    parser.add_argument("--config", type=Path, default=CONFIG, help="the signoff configuration whose spec rows the sheets state")
    parser.add_argument("--tapcell", type=Path, default=TAPCELL, help="the block's tapcell script, whose -distance sets the tap pitch")
    parser.add_argument("--chain", type=Path, default=CHAIN, help="the simulated FO4 chain's figures of every inverter and buffer")
    parser.add_argument("--known-errors", type=Path, default=KNOWN_ERRORS, help="the Liberty's known errors against the FO4 chain")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "cells")
    parser.add_argument("--text-only", action="store_true", help="write the Markdown and no pictures")
    args = parser.parse_args(argv)

    try:
        listed = cell_list.read(args.list)
        corners, typical = read_corners(args.lib)
        names = [corner.name for corner in corners]
        kit_path = args.kit_lib or kit.path(KIT_LIBERTY)
        kit_library = read_liberty(kit_path)
        chain = read_chain(args.chain, listed, names)
        errors = read_known_errors(args.known_errors, listed)
        specs = read_specs(args.config, listed, names)
        tap = read_tap_pitch(args.tapcell, args.kit_rules or kit.path(KIT_RULES))
        folders = {"lef": args.lef, "schematics": args.schematics, "site": args.lef / "mt_site.lef"}
        sheets = [gather(cell, corners, kit_library, kit_path, folders) for cell in listed.values()]
        for sheet in sheets:
            sheet.chain = against_chain(sheet, chain, errors)
            sheet.spec = specs.get(sheet.cell.name)
            sheet.tap = tap if sheet.cell.kind == "tap" else None
        layers = layer_styles(args.kit_layers) if not args.text_only else None

        args.out.mkdir(parents=True, exist_ok=True)
        for sheet in sheets:
            name = sheet.cell.name
            (args.out / f"{name}.md").write_text(sheet_text(sheet, corners, typical, chain, errors))
            if not args.text_only:
                layout_picture(args.gds / f"{name}.gds", name, layers, args.out / f"{name}_layout.png")
                if any(sheet.fo4.values()):
                    delay_plot(sheet, corners, args.out / f"{name}_delay.png")
            print(f"wrote {shown(args.out / f'{name}.md')}")
        (args.out / "index.md").write_text(index_text(sheets, corners, typical))
        print(f"wrote {shown(args.out / 'index.md')}")
    except (SheetError, cell_list.ListError, kit.KitError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
