#!/usr/bin/env python3
"""Characterise the cells of cells/cells.toml at the corners of signoff/mt.toml into mt_CORNER.lib."""

import argparse
import concurrent.futures
import csv
import dataclasses
import hashlib
import json
import os
import re
import string
import sys
import time
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from char import cells, liberty, logic, measure, spice  # noqa: E402
from char.spice import ROOT, CharError  # noqa: E402

TEMPLATES = Path(__file__).resolve().parent / "templates"
BUILD = ROOT / "build/char"
# A stored result is reused only while the files that simulate and measure it, and the netlist, are unchanged
CHARACTERISER = sorted([Path(module.__file__).resolve() for module in (cells, logic, measure, spice)]
                       + [Path(__file__).resolve(), TEMPLATES / "arcs.sp", TEMPLATES / "leakage.sp"])
OPTIONS = "klu method=gear reltol=1e-4 chgtol=1e-17 trtol=0.15 abstol=1e-12"
# At ngspice's default gmin of 1e-12 S a junction can pass more than a thick-oxide transistor leaks.
LEAKAGE_OPTIONS = "klu gmin=1e-15 abstol=1e-16 vntol=1e-7 itl1=1000"
STEPS = 1000
LEAD = 0.2e-9
SETTLE, SETTLE_PER_FARAD = 2e-9, 40e-12 / 1e-15
NEAR_MAX = (0.94, 0.97, 1.0, 1.03, 1.06)
ROUNDS = 3
CAPACITANCE_SLEW = 50e-12
LEVEL_SLACK = 0.1
PROBES = ("v(in)", "v(out)", "i(vin)", "i(vvdd)", "i(vvss)")
# A tie cell has no path from VDD to VSS in its extracted netlist, so its run gives noise of either sign, some 1e-18 W.
# Below this it is written as zero. It lies under the 1e-15 S gmin of the leakage runs times VDD squared.
TIE_LEAKAGE_FLOOR = 1e-15


def node(port):
    return re.sub(r"\W", "_", port.lower())


def template(name):
    return string.Template((TEMPLATES / name).read_text())


def condition(inputs, levels):
    return " & ".join(name if level else f"!{name}" for name, level in zip(inputs, levels)) or "1"


def leakage_states(values, states, inputs, wanted, vdd, what):
    """[{"when", "watts"}] from the printed leak and out values of each state; wanted gives each state's output level."""
    found = []
    for at, levels in enumerate(states):
        volts, watts = values[f"out{at}"], values[f"leak{at}"]
        if abs(volts - wanted[at] * vdd) > LEVEL_SLACK * vdd:
            raise CharError(f"{what}: the output sits at {volts:.4g} V when {condition(inputs, levels)}, not at {wanted[at] * vdd:g} V")
        if not inputs and abs(watts) < TIE_LEAKAGE_FLOOR:
            watts = 0.0
        elif watts <= 0:
            raise CharError(f"{what}: the leakage when {condition(inputs, levels)} is {watts:.4g} W, not above zero")
        found.append({"when": condition(inputs, levels), "watts": watts})
    return found


def setup(cell, corner, slews):
    """A digest of everything but the netlist that a stored result depends on."""
    found = hashlib.sha256()
    for path in CHARACTERISER:
        found.update(path.name.encode() + b"\0" + path.read_bytes())
    found.update(repr((cell, corner, tuple(slews))).encode())
    return found.hexdigest()


def stored(cell, corner, table, schematic, build=BUILD):
    """The result of this cell at this corner in build, which must come from the netlist and the characteriser as they are now."""
    path = Path(build) / corner.name / cell.name / "result.json"
    if not path.is_file():
        raise CharError(f"{cell.name} has no result at {corner.name}; characterise it too (leave out --cells for all)")
    try:
        found = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CharError(f"{spice.shown(path)} is no result: {error}") from None
    source = spice.netlist_path(cell.name, schematic)
    if (found.get("netlist"), found.get("digest")) != (spice.shown(source), spice.digest(source)):
        raise CharError(f"the result of {cell.name} at {corner.name} comes from another netlist than {spice.shown(source)}; characterise it again")
    if found.get("setup") != setup(cell, corner, table.slews):
        raise CharError(f"the result of {cell.name} at {corner.name} comes from another characteriser, table or corner; characterise it again")
    return found


def reusable(cell, corner, table, schematic, build=BUILD):
    try:
        stored(cell, corner, table, schematic, build)
    except CharError:
        return False
    return True


class Bench:
    """One logic cell at one corner, run in its own folder."""

    def __init__(self, cell, corner, table, schematic=False, build=BUILD):
        self.cell, self.corner, self.slews, self.loads = cell, corner, table.slews, cell.loads
        self.what = f"{cell.name} at {corner.name}"
        self.source = spice.netlist_path(cell.name, schematic)
        self.ports = spice.ports(self.source, cell.name)
        missing = [port for port in (*spice.SUPPLIES, *cell.outputs) if port not in self.ports]
        if missing:
            raise CharError(f"{self.source.name} has no port {', '.join(missing)} in .subckt {cell.name}")
        self.inputs = cell.inputs(self.ports)
        self.trees = {output: logic.parse(text) for output, text in cell.functions.items()}
        for output, tree in self.trees.items():
            strangers = [name for name in logic.names(tree) if name not in self.inputs]
            if strangers:
                raise CharError(f"{cell.name}: the function of {output} names {', '.join(strangers)}, which is no input port")
        if len(self.inputs) > 1 or len(cell.outputs) != 1:
            raise CharError(f"{cell.name} has inputs ({' '.join(self.inputs) or 'none'}) and outputs ({' '.join(cell.outputs) or 'none'}); "
                            "only cells with one output and at most one input are characterised")
        self.output = cell.outputs[0]
        if self.inputs and self.level([0]) == self.level([1]):
            raise CharError(f"{cell.name}: {self.output} = {cell.functions[self.output]} does not follow the input {self.inputs[0]}, so it has no arc to time")
        self.setup = setup(cell, corner, table.slews)
        self.folder = spice.fresh(Path(build) / corner.name / cell.name)
        self.netlist = spice.prepared(self.source, self.folder)
        self.runs = []

    def level(self, levels):
        return logic.evaluate(self.trees[self.output], dict(zip(self.inputs, levels)))

    def deck(self, name, **values):
        nodes = " ".join("in" if port in self.inputs else "out" if port == self.output else node(port) for port in self.ports)
        return template(name).substitute(netlist=self.netlist, nodes=nodes, cell=self.cell.name, vdd=f"{self.corner.vdd:g}", **values)

    def run(self, name, body):
        found = spice.run(self.folder / name, f"{self.what}: {name}", self.corner, body)
        self.runs.append(found)
        return found

    # Delay, slew, energy and capacitance

    def timeline(self, slew, load):
        """(the input's PWL points, when its fall starts, the end)."""
        # Times are kept to whole femtoseconds, so that the windows below fall on the breakpoints that ngspice sees.
        ramp = round(measure.ramp_length(slew), 15)
        settle = round(SETTLE + SETTLE_PER_FARAD * load / self.cell.drive, 15)
        fall = round(LEAD + ramp + settle, 15)
        end = round(fall + ramp + settle, 15)
        vdd = self.corner.vdd
        points = [(0, 0), (LEAD, 0), (LEAD + ramp, vdd), (fall, vdd), (fall + ramp, 0), (2 * end, 0)]
        return " ".join(f"{round(at, 15):.15g} {volts:g}" for at, volts in points), fall, end

    def sweep(self, name, slew, loads):
        """[{"rise": (delay, slew, energy), "fall": ..., "capacitance": [input rising, input falling]}], one for each load."""
        if not self.inputs:
            raise CharError(f"{self.cell.name} has no input to sweep")
        low, high = self.level([0]), self.level([1])
        steps = []
        for at, load in enumerate(loads):
            points, _, end = self.timeline(slew, load)
            longest = end / STEPS
            steps += [f"alter @vin[pwl] = [ {points} ]", f"alter cload = {load:.6g}",
                      f"tran {longest / 10:.4g} {end:.15g} 0 {longest:.4g}", f"wrdata wave{at}.txt {' '.join(PROBES)}", "destroy all"]
        done = self.run(name, self.deck("arcs.sp", ramp=self.timeline(slew, loads[0])[0], options=OPTIONS,
                                        probes=" ".join(PROBES), steps="\n".join(steps)))
        return [self.measure(done.folder / f"wave{at}.txt", slew, load, low, high) for at, load in enumerate(loads)]

    def measure(self, path, slew, load, low, high):
        vdd = self.corner.vdd
        times, (volts_in, volts_out, current_in, current_vdd, current_vss) = spice.waves(path, len(PROBES))
        _, fall, end = self.timeline(slew, load)
        found = {"capacitance": []}
        for rising, start, stop, before, after in ((True, LEAD, fall, low, high), (False, fall, end, high, low)):
            window = slice(measure.breakpoint_index(times, start, path), measure.breakpoint_index(times, stop, path) + 1)
            what = f"{self.what}, slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF, {self.inputs[0]} {'rising' if rising else 'falling'}"
            outputs = volts_out[window]
            for level, volts, when in ((before, outputs[0], "before"), (after, outputs[-1], "after")):
                if (volts > vdd / 2) != bool(level):
                    raise CharError(f"{self.output} sits at {volts:.4g} V {when} {what}, so it does not follow the input as "
                                    f"{self.output} = {self.cell.functions[self.output]} says")
            measure.settled(outputs[:1], before * vdd, vdd, f"{self.output} before {what}")
            measure.settled(outputs, after * vdd, vdd, f"{self.output} after {what}")
            delay, transition = measure.edge(times[window], volts_in[window], outputs, vdd, rising, after > before, what)
            supplied, returned = (measure.charge(times[window], sign * current[window]) for sign, current in ((-1, current_vdd), (1, current_vss)))
            found["rise" if after else "fall"] = (delay, transition, measure.internal_energy(supplied, returned, vdd, load))
            found["capacitance"].append(abs(measure.charge(times[window], -current_in[window])) / vdd)
        return found

    # Leakage

    def leakage(self):
        """[{"when": condition, "watts": power from every source}] for each input state."""
        vdd, states = self.corner.vdd, [[level] for level in (0, 1)] if self.inputs else [[]]
        lines = []
        for at, levels in enumerate(states):
            power = f"-({vdd:g} * i(vvdd))" + (f" - ({levels[0] * vdd:g} * i(vin))" if levels else "")
            if levels:
                lines.append(f"alter vin dc = {levels[0] * vdd:g}")
            lines += ["op", f"let leak{at} = {power}", f"let out{at} = v(out)", f"print leak{at}", f"print out{at}"]
        sources = "vin in 0 0" if self.inputs else ""
        done = self.run("leakage", self.deck("leakage.sp", sources=sources, options=LEAKAGE_OPTIONS, states="\n".join(lines)))
        values = spice.printed(done.log, [f"{kind}{at}" for at in range(len(states)) for kind in ("leak", "out")])
        return leakage_states(values, states, self.inputs, [self.level(levels) for levels in states], vdd, self.what)

    # Maximum load

    def max_capacitance(self, last_row):
        """The load at which the slower output transition, at the largest table slew, reaches that slew, or else the largest table load."""
        target = slew = self.slews[-1]
        loads, transitions = self.loads, [measure.slower(point) for point in last_row]
        # Past the largest load STA would extrapolate, so a cell still quicker than max_transition there stops at that load.
        if transitions[-1] < target:
            return self.loads[-1]
        for round_ in range(1, ROUNDS + 1):
            guess = self.searched(measure.estimate, loads, transitions, target)
            loads = [guess * factor for factor in NEAR_MAX]
            transitions = [measure.slower(point) for point in self.sweep(f"maxcap{round_}", slew, loads)]
            found = self.searched(measure.bracket, loads, transitions, target)
            if found is not None:
                return min(found, self.loads[-1])
        raise CharError(f"{self.what}: the max_capacitance search found no load that brings the output transition to "
                        f"{target * 1e12:.4g} ps in {ROUNDS} rounds; the last gave {transitions[0] * 1e12:.4g} to "
                        f"{transitions[-1] * 1e12:.4g} ps at {loads[0] * 1e15:.4g} to {loads[-1] * 1e15:.4g} fF")

    def searched(self, step, loads, transitions, target):
        try:
            return step(loads, transitions, target)
        except CharError as error:
            raise CharError(f"{self.what}: the max_capacitance search stops, because {error}") from None

    def result(self, rows, leakage, max_capacitance):
        found = {"cell": self.cell.name, "corner": self.corner.name, "netlist": spice.shown(self.source), "digest": spice.digest(self.source),
                 "setup": self.setup, "leakage": leakage, "inputs": {}, "outputs": {self.output: {"function": self.cell.functions[self.output], "arcs": []}}}
        if not self.inputs:
            return found
        table = {kind: [[point[edge][part] for point in row] for row in rows]
                 for kind, edge, part in (("cell_rise", "rise", 0), ("rise_transition", "rise", 1), ("rise_power", "rise", 2),
                                          ("cell_fall", "fall", 0), ("fall_transition", "fall", 1), ("fall_power", "fall", 2))}
        sense = "positive_unate" if self.level([1]) > self.level([0]) else "negative_unate"
        rising, falling = rows[measure.nearest(self.slews, CAPACITANCE_SLEW)][0]["capacitance"]
        found["inputs"][self.inputs[0]] = {"rise_capacitance": rising, "fall_capacitance": falling}
        found["outputs"][self.output] |= {"max_capacitance": max_capacitance, "arcs": [
            {"related": self.inputs[0], "sense": sense, "slews": list(self.slews), "loads": list(self.loads), **table}]}
        return found


def characterise(benches, jobs):
    """{bench: result}. The table and leakage runs of every bench go side by side, then the maximum-load searches."""
    timed = [bench for bench in benches if bench.inputs]
    with concurrent.futures.ThreadPoolExecutor(max(1, jobs)) as pool:
        sweeps = {(bench, at): pool.submit(bench.sweep, f"slew{at}", slew, bench.loads) for bench in timed for at, slew in enumerate(bench.slews)}
        leakages = {bench: pool.submit(bench.leakage) for bench in benches}
        rows = {bench: [sweeps[bench, at].result() for at in range(len(bench.slews))] if bench in timed else [] for bench in benches}
        leakage = {bench: future.result() for bench, future in leakages.items()}
        limits = {bench: pool.submit(bench.max_capacitance, rows[bench][-1]) for bench in timed}
        return {bench: bench.result(rows[bench], leakage[bench], limits[bench].result() if bench in limits else None) for bench in benches}


def summary(runs):
    """(runs, their wall seconds summed, their CPU seconds summed, the longest run's wall seconds)."""
    if not runs:
        raise CharError("no ngspice run to sum up")
    return len(runs), sum(run.wall for run in runs), sum(run.cpu for run in runs), max(run.wall for run in runs)


def timing(benches, path, runs):
    """A table of each cell and corner, and every ngspice run as a line 'seconds<TAB>what' in runs."""
    lines = [["cell", "corner", "runs", "wall_s", "cpu_s", "longest_run_s"]]
    for bench in benches:
        count, wall, cpu, longest = summary(bench.runs)
        lines.append([bench.cell.name, bench.corner.name, count, f"{wall:.2f}", f"{cpu:.2f}", f"{longest:.2f}"])
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        csv.writer(stream).writerows(lines)
    runs.parent.mkdir(parents=True, exist_ok=True)
    runs.write_text("".join(f"{run.wall:.3f}\tngspice {spice.shown(run.folder)}\n" for bench in benches for run in bench.runs))
    widths = [max(len(str(line[at])) for line in lines) for at in range(len(lines[0]))]
    for line in lines:
        print("  ".join(str(value).ljust(width) for value, width in zip(line, widths)).rstrip())


def assemble(table, corner, schematic, build=BUILD):
    """Every cell of the table at this corner: its stored result, which must be current, and its area."""
    found = []
    for cell in table.cells.values():
        entry = {"cell": cell.name, "area": cells.area(cell.name), "footprint": cell.footprint, "physical": cell.physical}
        if not cell.physical:
            entry |= stored(cell, corner, table, schematic, build)
        found.append(entry)
    return found


def choose(table, wanted, subset):
    """(the cells to simulate, the table that the Liberty files hold). wanted None is every cell, [] none."""
    chosen = [] if wanted == [] else cells.pick(table, wanted)
    if not subset:
        return chosen, table
    if not wanted:
        raise CharError("--subset needs the cells of the subset after --cells")
    names = {cell.name for cell in chosen}
    return chosen, dataclasses.replace(table, cells={name: cell for name, cell in table.cells.items() if name in names})


def straight_ramp_only(config=spice.CONFIG):
    """signoff drives its own input edge where [models] waveform is given, and ours is a straight ramp."""
    path = ROOT / config
    if path.is_file() and tomllib.loads(path.read_text()).get("models", {}).get("waveform"):
        raise CharError(f"{config} sets [models] waveform, and this characteriser drives a straight ramp")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", nargs="*", help="cells to simulate (default: all); the others come from their stored results, "
                        "and --cells with no name simulates none")
    parser.add_argument("--reuse", action="store_true", help="simulate a cell at a corner only where its stored result does not "
                        "come from its netlist and this characteriser as they are now")
    parser.add_argument("--subset", action="store_true", help="the Liberty files hold only the cells of --cells, not the whole list")
    parser.add_argument("--corners", nargs="+", default=["all"], help="corner names, or all")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="ngspice runs side by side")
    parser.add_argument("--config", default=str(spice.CONFIG), help="the configuration whose [[corner]] tables, with those of its includes, are read")
    parser.add_argument("--out", help="the folder for the Liberty files (default: build/lib)")
    parser.add_argument("--runs", type=Path, help="the file of ngspice run times (default: build/char/runs.tsv)")
    parser.add_argument("--timing", type=Path, help="the table of runs and seconds of each cell and corner (default: build/char/timing.csv)")
    parser.add_argument("--schematic", action="store_true",
                        help="simulate cells/CELL.cdl instead of the extracted netlist, and write to build/char/schematic")
    args = parser.parse_args(argv)
    try:
        straight_ramp_only(args.config)
        table = cells.read()
        chosen, table = choose(table, args.cells, args.subset)
        corners = spice.pick_corners(spice.corners(args.config), args.corners)
        for cell in chosen:
            cells.area(cell.name)
        started = time.monotonic()
        build = BUILD / "schematic" if args.schematic else BUILD
        wanted = [(cell, corner) for corner in corners for cell in chosen if not cell.physical]
        kept = [(cell, corner) for cell, corner in wanted if args.reuse and reusable(cell, corner, table, args.schematic, build)]
        benches = [Bench(cell, corner, table, args.schematic, build) for cell, corner in wanted if (cell, corner) not in kept]
        for bench, result in characterise(benches, args.jobs).items():
            (bench.folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
        output = ROOT / (args.out or ("build/char/schematic" if args.schematic else "build/lib"))
        output.mkdir(parents=True, exist_ok=True)
        source = "the schematics in cells/" if args.schematic else "the netlists of signoff extract"
        for corner in corners:
            path = output / f"mt_{corner.name}.lib"
            liberty.write(path, corner, table.slews, table.loads, assemble(table, corner, args.schematic, build), source)
            print(f"wrote {spice.shown(path)}")
        timing(benches, args.timing or build / "timing.csv", args.runs or build / "runs.tsv")
        print(f"{sum(len(bench.runs) for bench in benches)} ngspice runs in {time.monotonic() - started:.1f} s with {args.jobs} jobs"
              + (f", {len(kept)} stored results reused" if args.reuse else ""))
    except CharError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
