#!/usr/bin/env python3
"""Write the routed block's structural Verilog: chains and fan-outs of every logic cell of the cell list, some headed by tie cells."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mt import cells  # noqa: E402
from mt.cells import ListError  # noqa: E402

TOP = "mt_block"
CHAINS = 2
DEPTH = 10
FANOUT = 8
MIXED_ROUNDS = 8


class Netlist:
    def __init__(self):
        self.inputs, self.outputs, self.wires, self.instances = [], [], [], []

    def wire(self, name):
        self.wires.append(name)
        return name

    def place(self, cell, name, pins):
        self.instances.append((cell.name, name, pins))

    def text(self):
        ports = self.inputs + self.outputs
        lines = ["// Written by block/make_block.py from cells/cells.toml; do not edit.", f"module {TOP} ("]
        lines += [f"  {port}{',' if at < len(ports) - 1 else ''}" for at, port in enumerate(ports)]
        lines += [");"]
        lines += [f"  input {port};" for port in self.inputs]
        lines += [f"  output {port};" for port in self.outputs]
        lines += [f"  wire {wire};" for wire in self.wires]
        for master, name, pins in self.instances:
            joined = ", ".join(f".{pin}({net})" for pin, net in pins.items())
            lines.append(f"  {master} {name} ({joined});")
        return "\n".join(lines + ["endmodule", ""])


def logic_cells(listed=None):
    """(cell, input, output) of every logic cell, each with one input and one output as the characteriser takes them."""
    found = []
    for cell in (listed or cells.read()).values():
        if cell.kind != "logic":
            continue
        if len(cell.inputs) != 1 or len(cell.outputs) != 1:
            raise ListError(f"{cell.name}: only cells with one input and one output are placed in the block")
        found.append((cell, cell.inputs[0], cell.outputs[0]))
    if not found:
        raise ListError("the cell list has no logic cell")
    return found


def tie_cells(listed=None):
    """(cell, output) of every tie cell of the list."""
    found = []
    for cell in (listed or cells.read()).values():
        if cell.kind == "tie":
            if cell.inputs or len(cell.outputs) != 1:
                raise ListError(f"{cell.name}: a tie cell is placed in the block only with one output and no input")
            found.append((cell, cell.outputs[0]))
    return found


def stage(netlist, cell, pin, output, name, net, driven=None):
    """One instance driven from net; returns the net on its output."""
    result = driven or netlist.wire(f"{name}_{output}")
    netlist.place(cell, name, {pin: net, output: result})
    return result


def build(logic, ties=()):
    """The block; with ties, the first chain of each logic cell starts at a tie cell, taken in turn, not at a port."""
    netlist = Netlist()

    for number, (cell, pin, output) in enumerate(logic):
        # Chains
        for chain in range(CHAINS):
            start, end = f"{cell.name}_chain_{chain}_in", f"{cell.name}_chain_{chain}_out"
            if chain == 0 and ties:
                tie, level = ties[number % len(ties)]
                netlist.wire(start)
                netlist.place(tie, f"{cell.name}_chain_{chain}_tie", {level: start})
            else:
                netlist.inputs.append(start)
            netlist.outputs.append(end)
            net = start
            for depth in range(DEPTH):
                last = depth == DEPTH - 1
                net = stage(netlist, cell, pin, output, f"{cell.name}_chain_{chain}_{depth}", net, driven=end if last else None)

        # Fan-out
        start = f"{cell.name}_fan_in"
        netlist.inputs.append(start)
        trunk = stage(netlist, cell, pin, output, f"{cell.name}_fan_root", start)
        for leaf in range(FANOUT):
            port = f"{cell.name}_fan_out_{leaf}"
            netlist.outputs.append(port)
            stage(netlist, cell, pin, output, f"{cell.name}_fan_{leaf}", trunk, driven=port)

    # One chain through every cell in turn, so that each drives each
    netlist.inputs.append("mixed_in")
    netlist.outputs.append("mixed_out")
    net, count = "mixed_in", MIXED_ROUNDS * len(logic)
    for index in range(count):
        cell, pin, output = logic[index % len(logic)]
        net = stage(netlist, cell, pin, output, f"mixed_{index}", net, driven="mixed_out" if index == count - 1 else None)
    return netlist


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/block/mt_block.v", help="the Verilog to write")
    parser.add_argument("--cells", nargs="+", help="cells of the cell list to place (default: all)")
    args = parser.parse_args(argv)
    try:
        listed = cells.read()
        chosen = {cell.name: cell for cell in cells.pick(listed, args.cells)}
        netlist = build(logic_cells(chosen), tie_cells(chosen))
    except ListError as error:
        print(f"make_block: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(netlist.text())
    masters = {}
    for master, _, _ in netlist.instances:
        masters[master] = masters.get(master, 0) + 1
    counts = ", ".join(f"{count} {master}" for master, count in masters.items())
    print(f"wrote {out}: {counts}, {len(netlist.inputs)} inputs, {len(netlist.outputs)} outputs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
