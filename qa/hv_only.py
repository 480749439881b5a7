#!/usr/bin/env python3
"""Every MOS device of a 3.3 V cell must be thick-oxide, in its schematic and in its extracted netlist."""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# rfnmoshv and rfpmoshv are the RF layouts of the thick-oxide pair. The kit's LVS deck writes them out as
# sg13_hv_nmos and sg13_hv_pmos with rfmode=1, so we accept them. The nmoscl clamps are thin-oxide NMOS.
THICK = {"sg13_hv_nmos", "sg13_hv_pmos", "rfnmoshv", "rfpmoshv"}
THIN = {"sg13_lv_nmos", "sg13_lv_pmos", "rfnmos", "rfpmos", "nmoscl_2", "nmoscl_4"}

# The kit's devices that contain no MOS gate we could judge. sg13_hv_svaricap is a MOS varactor, but it is a
# capacitor to the circuit and only exists on thick oxide.
NOT_MOS = {
    "ptap1", "ntap1", "rsil", "rppd", "rhigh", "lvsres", "rparasitic", "cparasitic",
    "cap_cmim", "cap_rfcmim", "rfcmim", "sg13_hv_svaricap",
    "dantenna", "dpantenna", "schottky_nbl1", "isolbox", "ddnwpsub", "dpwdnw",
    "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv",
    "idiodevdd_2kv", "idiodevdd_4kv", "idiodevss_2kv", "idiodevss_4kv",
    "npn13g2", "npn13g2l", "npn13g2v", "npn13g2_5t", "npn13g2l_5t", "npn13g2v_5t", "pnpmpa",
    "bondpad", "inductor2", "inductor3",
}

# Positional words (name, nodes, value or model) that each device letter may have
SHAPES = {"M": (6, 6), "X": (3, None), "R": (3, 5), "C": (3, 5), "L": (3, 5), "D": (4, 5), "Q": (5, 7)}

WORD = re.compile(r"""(?:'[^']*'|"[^"]*"|\{[^}]*\}|\S)+""")


@dataclass
class Device:
    where: str
    name: str
    model: str


@dataclass
class Subcircuit:
    name: str
    devices: list = field(default_factory=list)
    where: str = ""


@dataclass
class Netlist:
    path: Path
    subcircuits: dict = field(default_factory=dict)
    loose: list = field(default_factory=list)
    errors: list = field(default_factory=list)


# Cards

def strip_comment(line):
    """The line without its end-of-line comment, as ngspice cuts it outside .control."""
    quote = None
    for index, char in enumerate(line):
        if quote:
            quote = None if char == quote else quote
        elif char in "'\"":
            quote = char
        elif char == ";" or line.startswith("//", index):
            return line[:index]
        elif char == "$" and index and line[index - 1] in " \t,":
            # CDL writes $[model] and $SUB=net, which are words, not comments.
            if not re.match(r"\$(\[|\w+=)", line[index:]):
                return line[:index]
    return line


def is_kit_file(name):
    root = os.environ.get("PDK_ROOT")
    return "/libs.tech/" in name or bool(root) and Path(name).resolve().is_relative_to(Path(root).resolve())


def cards(path, errors, parents=()):
    """(where, text) for each card of the file, continuation lines joined and project includes read in."""
    found, control = [], False
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        where = f"{path}:{number}"
        text = raw.strip()
        if not text or text[0] == "*":
            continue
        text = strip_comment(text).strip()
        if not text:
            continue
        low = text.lower()
        if control:
            control = not low.startswith(".endc")
            continue
        if low.startswith(".control"):
            control = True
        elif text[0] == "+":
            if not found:
                errors.append(f"{where}: continuation line with nothing to continue")
            else:
                found[-1] = (found[-1][0], found[-1][1] + " " + text[1:].strip())
        elif re.match(r"\.end\s*$", low):
            break
        else:
            found.append((where, text))

    whole = []
    for where, text in found:
        match = re.match(r"""\.(inc\w*|lib)\s+['"]?([^'"\s]+)['"]?(\s+\S+)?\s*$""", text, re.I)
        if not match or match[1].lower() == "lib" and not match[3]:
            whole.append((where, text))
            continue
        name = os.path.expandvars(match[2])
        if is_kit_file(name):
            continue
        other = path.parent / name if (path.parent / name).exists() else Path(name)
        if not other.is_file():
            errors.append(f"{where}: included file {match[2]} is missing")
        elif other.resolve() in parents or other.resolve() == path.resolve():
            errors.append(f"{where}: {match[2]} includes itself")
        else:
            whole += cards(other, errors, (*parents, path.resolve()))
    return whole


# Reading a netlist

def read(path):
    netlist = Netlist(path)
    if not path.is_file():
        netlist.errors.append("missing")
        return netlist

    open_subcircuits = []
    for where, text in cards(path, netlist.errors):
        words = WORD.findall(re.sub(r"\s*=\s*", "=", text))
        words = [re.sub(r"^\$\[(.*)\]$", r"\1", word) for word in words if word.lower() not in ("params:", "/")]
        if not words:
            netlist.errors.append(f"{where}: nothing but keywords")
            continue
        first = words[0].lower()
        if first == ".subckt":
            if len(words) < 2 or "=" in words[1]:
                netlist.errors.append(f"{where}: .subckt without a name")
                continue
            open_subcircuits.append(Subcircuit(words[1], where=where))
        elif first == ".ends":
            if not open_subcircuits:
                netlist.errors.append(f"{where}: .ends without .subckt")
                continue
            part = open_subcircuits.pop()
            if part.name.lower() in netlist.subcircuits:
                netlist.errors.append(f"{where}: {part.name} is defined twice")
            netlist.subcircuits[part.name.lower()] = part
        elif first[0] == ".":
            continue
        else:
            device = parse_device(where, words, netlist.errors)
            if device:
                (open_subcircuits[-1].devices if open_subcircuits else netlist.loose).append(device)

    for part in open_subcircuits:
        netlist.errors.append(f"{part.where}: .subckt {part.name} has no .ends")
    if not netlist.subcircuits and not netlist.errors:
        netlist.errors.append("no .subckt")
    return netlist


def parse_device(where, words, errors):
    name, letter = words[0], words[0][0].upper()
    if letter not in SHAPES:
        errors.append(f"{where}: '{name}' starts no device line that this check reads")
        return None

    keyed = [index for index, word in enumerate(words) if "=" in word]
    positional = words[:keyed[0]] if keyed else words
    least, most = SHAPES[letter]
    if any("=" not in word for word in words[len(positional):]):
        errors.append(f"{where}: {name} has a plain word among its parameters")
        return None
    if len(positional) < least or most and len(positional) > most:
        errors.append(f"{where}: {name} has {len(positional)} words before its parameters, which no {letter} line has")
        return None
    if letter in "RCL" and len(positional) == 3 and not keyed:
        errors.append(f"{where}: {name} has no value")
        return None

    model = positional[-1] if letter in "MX" else ""
    if "=" in model or letter == "M" and re.fullmatch(r"[-+.\d].*", model):
        errors.append(f"{where}: {name} has no model")
        return None
    return Device(where, name, model.lower())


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
    for part in [*netlist.subcircuits.values(), Subcircuit("", netlist.loose)]:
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
    schematics = sorted(Path("cells").glob("*.spice"))
    extracted = {path.stem: path for path in sorted(Path("build", "extracted").glob("*.spice"))}
    wanted = [Path("build", "extracted", f"{path.stem}.spice") for path in schematics]
    others = sorted(set(extracted) - {path.stem for path in schematics})
    return schematics, [*schematics, *wanted], others


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="*", type=Path, help="netlists (default: cells/*.spice and their build/extracted/*.spice)")
    options = parser.parse_args(argv)

    schematics, files, others = default_files()
    if options.files:
        files, others = options.files, []
    elif not schematics:
        print("FAIL cells/  no schematics to check")
        print("hv_only: FAIL, nothing checked")
        return 1
    if others:
        print(f"note: left out, not cells of cells/: {', '.join(others)}")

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
