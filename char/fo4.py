#!/usr/bin/env python3
"""Simulate a fan-out-of-four chain of one inverter or buffer and compare its stage delay with the Liberty of the same corner."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from char import characterise, liberty, measure, spice  # noqa: E402
from char.spice import CharError  # noqa: E402
from mt import cells as cell_list  # noqa: E402

CELL = "mt_inv_1"
STAGES = 5
MEASURED = 3  # Its input comes from a real stage, and the stage after it is loaded as it is.
FANOUT = 4
INPUT_SLEW = 100e-12
SETTLE = 3e-9
# The measured stage has supplies of its own and drives its load through a zero-volt source, so that its charges show
PROBES = [f"v(n{MEASURED - 1})", f"v(n{MEASURED})", "i(vvdd_measured)", "i(vvss_measured)", "i(vload_measured)"]


def stage_pins(cell):
    """(input, output, inverting) of an inverter or buffer of the cell list."""
    try:
        found = cell_list.read().get(cell)
    except cell_list.ListError as error:
        raise CharError(str(error)) from None
    if found is None or found.stage is None:
        raise CharError(f"{cell} is no inverter or buffer of the cell list")
    return found.inputs[0], found.outputs[0], found.stage == "inverter"


def chain(ports, inputs, output, vdd, cell=CELL):
    """Instance lines: each stage drives the next one and FANOUT - 1 more of its own kind, whose outputs are left open."""
    def instance(name, driven_by, driving, supplies=("vdd", "vss")):
        nodes = {inputs[0]: driven_by, output: driving, "VDD": supplies[0], "VSS": supplies[1]}
        return f"x{name} {' '.join(nodes[port] for port in ports)} {cell}"

    lines = [f"vvdd_measured vdd_measured 0 {vdd:g}", "vvss_measured vss_measured 0 0",
             f"vload_measured n{MEASURED} n{MEASURED}_load 0"]
    for stage in range(1, STAGES + 1):
        driven_by = f"n{stage - 1}_load" if stage == MEASURED + 1 else f"n{stage - 1}"
        if stage == MEASURED:
            lines.append(instance(f"s{stage}", driven_by, f"n{stage}", ("vdd_measured", "vss_measured")))
            driving = f"n{stage}_load"
        else:
            lines.append(instance(f"s{stage}", driven_by, f"n{stage}"))
            driving = f"n{stage}"
        lines += [instance(f"s{stage}_{other}", driving, f"open{stage}_{other}") for other in range(1, FANOUT)]
    return lines


def simulate(corner, source, folder, cell=CELL):
    """{edge: (delay, input slew, energy, charge into the load)} of the measured stage's output edges, in s, J and C.

    The energy of an edge is VDD times the mean of the charge that the stage's VDD delivers and that its VSS takes in,
    which is how the characteriser splits a cycle's energy between the two edges.
    """
    input_pin, output, inverting = stage_pins(cell)
    ports = spice.ports(source, cell)
    if sorted(ports) != sorted([input_pin, output, "VDD", "VSS"]):
        raise CharError(f"{cell} has ports {' '.join(ports)}, not {input_pin}, {output}, VDD and VSS")
    folder = spice.fresh(folder)
    vdd, ramp = corner.vdd, round(measure.ramp_length(INPUT_SLEW), 15)
    fall = round(characterise.LEAD + ramp + SETTLE, 15)
    end = round(fall + ramp + SETTLE, 15)
    points = [(0, 0), (characterise.LEAD, 0), (characterise.LEAD + ramp, vdd), (fall, vdd), (fall + ramp, 0), (2 * end, 0)]
    body = characterise.template("fo4.sp").substitute(
        netlist=spice.prepared(source, folder), vdd=f"{vdd:g}", ramp=" ".join(f"{at:.15g} {volts:g}" for at, volts in points),
        stages="\n".join(chain(ports, [input_pin], output, vdd, cell)), options=characterise.OPTIONS, probes=" ".join(PROBES),
        step=f"{end / characterise.STEPS / 10:.4g}", end=f"{end:.15g}", longest=f"{end / characterise.STEPS:.4g}")
    done = spice.run(folder / "chain", f"FO4 chain of {cell}", corner, body)
    times, (before, after, current_vdd, current_vss, current_load) = spice.waves(done.folder / "fo4.txt", len(PROBES))

    # An inverter chain's stage input moves with the source for an odd stage, as an even count of inversions comes before it
    rising = MEASURED % 2 == 1 or not inverting
    found = {}
    for start, stop, input_rising in ((characterise.LEAD, fall, rising), (fall, end, not rising)):
        window = slice(measure.breakpoint_index(times, start, "fo4.txt"), measure.breakpoint_index(times, stop, "fo4.txt") + 1)
        what = f"stage {MEASURED} with its input {'rising' if input_rising else 'falling'}"
        output_rising = input_rising != inverting
        delay, _ = measure.edge(times[window], before[window], after[window], vdd, input_rising, output_rising, what)
        slew = measure.transition(times[window], before[window], vdd, input_rising, f"the input of {what}")
        supplied = measure.charge(times[window], -current_vdd[window])
        returned = measure.charge(times[window], current_vss[window])
        found["rise" if output_rising else "fall"] = (delay, slew, vdd * (supplied + returned) / 2,
                                                      abs(measure.charge(times[window], current_load[window])))
    return found


def predicted(library, capacitance_load, slews, cell=CELL):
    """{edge: delay} from the tables at each edge's measured input slew and FANOUT pin capacitances."""
    _, output, _ = stage_pins(cell)
    timing = library.one("cell", cell).one("pin", output).one("timing")
    found = {}
    for edge, kind in (("rise", "cell_rise"), ("fall", "cell_fall")):
        first, second, values = timing.one(kind).table()
        found[edge] = liberty.interpolate(first, second, values, slews[edge] / liberty.TIME, capacitance_load / liberty.CAPACITANCE) * liberty.TIME
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="a corner of signoff/mt.toml (default: the typical one)")
    parser.add_argument("--lib", help="the Liberty to compare with (default: lib/mt_CORNER.lib)")
    parser.add_argument("--cell", default=CELL, help=f"an inverter or buffer of the cell list (default: {CELL})")
    parser.add_argument("--schematic", action="store_true", help="simulate cells/CELL.cdl instead of the extracted netlist")
    parser.add_argument("--out", type=Path, help="the run folder (default: build/char/fo4/CELL/CORNER)")
    args = parser.parse_args(argv)
    try:
        if args.corner:
            (corner,) = spice.pick_corners(spice.corners(), [args.corner])
        else:
            corner = next((corner for corner in spice.corners() if corner.process == "tt"), None)
            if corner is None:
                raise CharError(f"{spice.CONFIG} has no typical (tt) corner")
        lib = args.lib or f"lib/mt_{corner.name}.lib"
        library = liberty.read(spice.ROOT / lib)
        input_pin, _, _ = stage_pins(args.cell)
        source = spice.netlist_path(args.cell, args.schematic)
        found = simulate(corner, source, args.out or characterise.BUILD / "fo4" / args.cell / corner.name, args.cell)
        delays = {edge: delay for edge, (delay, _, _, _) in found.items()}
        slews = {edge: slew for edge, (_, slew, _, _) in found.items()}
        capacitance = float(library.one("cell", args.cell).one("pin", input_pin).get("capacitance")) * liberty.CAPACITANCE
        table = predicted(library, FANOUT * capacitance, slews, args.cell)
        print(f"FO4 of {args.cell} at {corner.name} on {spice.shown(source)}; load {FANOUT} x {capacitance * 1e15:.4g} fF from {lib}")
        print(f"{'edge':6}{'input slew ps':>15}{'simulated ps':>14}{'Liberty ps':>12}{'difference':>12}")
        for edge in ("rise", "fall"):
            print(f"{edge:6}{slews[edge] * 1e12:15.1f}{delays[edge] * 1e12:14.1f}{table[edge] * 1e12:12.1f}{100 * (table[edge] / delays[edge] - 1):+11.1f}%")
        simulated, expected = sum(delays.values()) / 2, sum(table.values()) / 2
        print(f"{'mean':6}{'':15}{simulated * 1e12:14.1f}{expected * 1e12:12.1f}{100 * (expected / simulated - 1):+11.1f}%")
        print(f"{'edge':6}{'energy fJ':>15}{'load fF':>14}")
        for edge in ("rise", "fall"):
            _, _, energy, charge = found[edge]
            print(f"{edge:6}{energy * 1e15:15.1f}{charge / corner.vdd * 1e15:14.2f}")
    except CharError as error:
        print(f"fo4: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
