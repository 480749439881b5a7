#!/usr/bin/env python3
"""Every MOS device of a 3.3 V cell must be thick-oxide, in its schematic and in its extracted netlist."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mt import cells as cell_list  # noqa: E402
from mt.kit import NOT_MOS, THICK, THIN  # noqa: E402
from mt.netlist import Subcircuit, read  # noqa: E402


# Judging

@dataclass
class Verdict:
    mos: set = field(default_factory=set)
    faults: dict = field(default_factory=dict)

    def fault(self, text):
        self.faults[text] = None


def judge(netlist, library):
    verdict = Verdict()
    if netlist.errors:
        for error in netlist.errors:
            verdict.fault(f"can't be read: {error}")
        return verdict
    for part in [*netlist.subcircuits.values(), Subcircuit("", [], devices=netlist.loose)]:
        judge_devices(part.devices, netlist, library, verdict, (part.name.lower(),))
    return verdict


def judge_devices(devices, netlist, library, verdict, above):
    """Faults are kept once each, because a subcircuit of the file is met both on its own and where it is used."""
    for device in devices:
        model, letter = device.model, device.name[0].upper()
        if letter not in "MX" or model in NOT_MOS and letter == "X":
            continue
        if model in THICK:
            verdict.mos.add(device.where)
        elif model in THIN:
            verdict.mos.add(device.where)
            verdict.fault(f"{device.where}: {device.name} is {model}, a thin-oxide device")
        elif letter == "M":
            verdict.mos.add(device.where)
            verdict.fault(f"{device.where}: {device.name} is {model}, not a thick-oxide MOS of the kit")
        elif model in above:
            verdict.fault(f"{device.where}: {device.name} instantiates {model}, which holds itself")
        elif model in netlist.subcircuits:
            judge_devices(netlist.subcircuits[model].devices, netlist, library, verdict, (*above, model))
        elif model in library:
            other = library[model]
            if other.errors:
                verdict.fault(f"{device.where}: {device.name} instantiates {model} from {other.path}, which can't be read")
            else:
                judge_devices(other.subcircuits[model].devices, other, library, verdict, (*above, model))
        else:
            verdict.fault(f"{device.where}: {device.name} instantiates {model}, which is neither a kit device nor a cell")


def cell_library(paths):
    library = {}
    for path in paths:
        netlist = read(path)
        for key in netlist.subcircuits:
            library.setdefault(key, netlist)
    return library


# Files to check

def default_files():
    """The schematic of every cell of cells/cells.toml and its extracted netlist, and other extracted netlists found."""
    names = list(cell_list.read(Path("cells", "cells.toml")))
    schematics = [Path("cells", f"{name}.cdl") for name in names]
    extracted = {path.stem for path in Path("build", "extracted").glob("*.spice")}
    wanted = [Path("build", "extracted", f"{name}.spice") for name in names]
    return schematics, [*schematics, *wanted], sorted(extracted - set(names))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="*", type=Path, help="netlists (default: each listed cell's CDL and extracted netlist)")
    options = parser.parse_args(argv)

    try:
        schematics, files, others = default_files()
    except cell_list.ListError as error:
        print(f"FAIL cells/cells.toml  {error}")
        print("hv_only: FAIL, nothing checked")
        return 1
    if options.files:
        files, others = options.files, []
    if others:
        print(f"note: left out, not in the cell list: {', '.join(others)}")

    library = cell_library(schematics)
    failed = 0
    for path in files:
        verdict = judge(read(path), library)
        if verdict.faults:
            failed += 1
            faults = list(verdict.faults)
            more = f" (and {len(faults) - 3} more)" if len(faults) > 3 else ""
            print(f"FAIL {path}  {'; '.join(faults[:3])}{more}".replace(f"{path}:", "line "))
        else:
            print(f"PASS {path}  {f'{len(verdict.mos)} MOS, all thick-oxide' if verdict.mos else 'no MOS'}")

    if failed:
        print(f"hv_only: FAIL, {failed} of {len(files)} netlists")
        return 1
    print(f"hv_only: PASS, {len(files)} netlists")
    return 0


if __name__ == "__main__":
    sys.exit(main())
