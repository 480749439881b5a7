"""SPICE and CDL netlists: subcircuits with their ports, pin directions and devices.

Reads what ngspice reads (continuation lines, comments, .control blocks, project includes) and what CDL adds:
*.PININFO lines, and $[model] and $SUB=net words, which are kept as words rather than taken as comments.
"""

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from mt import kit

# Words before the parameters that each device letter may have: least and most, with its name
SHAPES = {"M": (6, 6), "X": (3, None), "R": (3, 5), "C": (3, 5), "L": (3, 5), "D": (4, 5), "Q": (5, 7)}
DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}

WORD = re.compile(r"""(?:'[^']*'|"[^"]*"|\{[^}]*\}|\S)+""")
PININFO = re.compile(r"\*\.PININFO\b(.*)", re.I)


@dataclass
class Device:
    where: str
    name: str
    nodes: list
    model: str  # lower case; empty for a plain R, C or L
    parameters: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    where: str = ""
    pininfo: dict = field(default_factory=dict)  # {port: "I", "O" or "B"}
    devices: list = field(default_factory=list)


@dataclass
class Netlist:
    path: Path
    subcircuits: dict = field(default_factory=dict)  # by lower-case name
    loose: list = field(default_factory=list)
    errors: list = field(default_factory=list)

    def subcircuit(self, name):
        return self.subcircuits.get(name.lower())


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
            if not re.match(r"\$(\[|\w+=)", line[index:]):
                return line[:index]
    return line


def cards(path, errors, parents=()):
    """(where, text) for each card, continuation lines joined and project includes read in.

    A *.PININFO comment is kept as a card of its own.
    """
    found, control = [], False
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        where = f"{path}:{number}"
        text = raw.strip()
        if PININFO.match(text):
            found.append((where, text))
            continue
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
            if not found or PININFO.match(found[-1][1]):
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
        if kit.holds(name):
            continue
        other = path.parent / name if (path.parent / name).exists() else Path(name)
        if not other.is_file():
            errors.append(f"{where}: included file {match[2]} is missing")
        elif other.resolve() in parents or other.resolve() == path.resolve():
            errors.append(f"{where}: {match[2]} includes itself")
        else:
            whole += cards(other, errors, (*parents, path.resolve()))
    return whole


# Reading

def read(path):
    """The netlist of one file. Whatever cannot be read is in .errors, and a missing file is an error too."""
    path = Path(path)
    netlist = Netlist(path)
    if not path.is_file():
        netlist.errors.append("missing")
        return netlist

    open_subcircuits = []
    for where, text in cards(path, netlist.errors):
        if match := PININFO.match(text):
            if not open_subcircuits:
                netlist.errors.append(f"{where}: *.PININFO outside a .subckt")
            else:
                read_pininfo(where, match[1], open_subcircuits[-1], netlist.errors)
            continue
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
            ports = [word for word in words[2:] if "=" not in word]
            open_subcircuits.append(Subcircuit(words[1], ports, where))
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


def read_pininfo(where, text, part, errors):
    for word in text.split():
        name, colon, direction = word.rpartition(":")
        if not colon or direction.upper() not in DIRECTIONS or not name:
            errors.append(f"{where}: '{word}' is no PIN:I, PIN:O or PIN:B")
        elif name not in part.ports:
            errors.append(f"{where}: *.PININFO names {name}, which is no port of {part.name}")
        elif name in part.pininfo:
            errors.append(f"{where}: *.PININFO names {name} twice")
        else:
            part.pininfo[name] = direction.upper()


def parse_device(where, words, errors):
    name, letter = words[0], words[0][0].upper()
    if letter not in SHAPES:
        errors.append(f"{where}: '{name}' starts no device line that is read here")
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
    nodes = positional[1:-1] if letter in "MX" else positional[1:3]
    parameters = dict(word.split("=", 1) for word in words[len(positional):])
    return Device(where, name, nodes, model.lower(), parameters)


def subcircuit(path, name):
    """One subcircuit of a file that must read cleanly. Raises ValueError with the first fault."""
    netlist = read(path)
    if netlist.errors:
        raise ValueError(f"{path} can't be read: {netlist.errors[0]}")
    part = netlist.subcircuit(name)
    if part is None:
        raise ValueError(f"{path} has no .subckt {name}")
    return part
