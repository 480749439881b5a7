"""Corners, model cards, run folders and ngspice runs for the characteriser."""

import dataclasses
import hashlib
import os
import re
import shutil
import subprocess
import time
import tomllib
from pathlib import Path

import numpy as np

from mt import ROOT, kit, netlist, shown

CONFIG = Path("signoff/mt.toml")
PROCESSES = ("tt", "ss", "ff")
SUPPLIES = {"VDD": "vdd", "VSS": "0"}


class CharError(Exception):
    """A characterisation step that cannot give a trustworthy figure."""


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


def corners(path=CONFIG):
    """Every [[corner]] of the configuration and the files that it includes, merged by name as signoff merges them."""
    entries = corner_entries(ROOT / path)
    if not entries:
        raise CharError(f"{shown(ROOT / path)} and the files that it includes have no [[corner]]")
    found = []
    for entry in entries:
        missing = [key for key in ("process", "vdd", "temp") if key not in entry]
        if missing:
            raise CharError(f"{shown(ROOT / path)}: corner {entry['name']} lacks {', '.join(missing)}")
        if entry["process"] not in PROCESSES:
            raise CharError(f"{shown(ROOT / path)}: corner {entry['name']} has process {entry['process']!r}, not one of {', '.join(PROCESSES)}")
        found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ")))
    return found


# A configuration may give an included file's corner its Liberty files, and nothing else.
ADDABLE = {"lib", "extra_lib", "rcx"}


def configuration(path, parents=()):
    """[(path, its TOML)] of a signoff configuration and of every file that it includes, the included ones first."""
    where = shown(path)
    if path.resolve() in parents:
        raise CharError(f"{where} includes itself")
    if not path.is_file():
        raise CharError(f"{where} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharError(f"{where} is not TOML: {error}") from None
    included = data.get("include", [])
    included = [included] if isinstance(included, str) else included
    if not isinstance(included, list) or not all(isinstance(other, str) for other in included):
        raise CharError(f"{where}: include must be a path or a list of paths")
    found = []
    for other in included:
        found += configuration(ROOT / other, (*parents, path.resolve()))
    return found + [(path, data)]


def corner_entries(path):
    """The corner tables of a configuration and its includes, each name once."""
    whole = {}
    for part, data in configuration(path):
        own = data.get("corner", [])
        if not isinstance(own, list) or not all(isinstance(entry, dict) for entry in own):
            raise CharError(f"{shown(part)}: corner must be written as [[corner]] tables")
        for entry in own:
            add_corner(whole, entry, shown(part))
    return list(whole.values())


def add_corner(whole, entry, where):
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise CharError(f"{where}: a [[corner]] has no name")
    earlier = whole.get(name)
    if earlier is None:
        whole[name] = dict(entry)
        return
    if added := sorted(entry.keys() - earlier.keys() - ADDABLE):
        raise CharError(f"{where}: corner {name} is named earlier, so it can only be given {', '.join(sorted(ADDABLE))} here, not {', '.join(added)}")
    if changed := sorted(key for key in entry.keys() & earlier.keys() if entry[key] != earlier[key]):
        raise CharError(f"{where}: corner {name} sets {', '.join(changed)} again, to another value")
    earlier.update(entry)


def pick_corners(available, wanted):
    if wanted in (None, [], ["all"]):
        return available
    names = {corner.name: corner for corner in available}
    unknown = [name for name in wanted if name not in names]
    if unknown:
        raise CharError(f"no corner {', '.join(unknown)} in the configuration; it has {', '.join(names)}")
    return [names[name] for name in wanted]


def kit_path(relative):
    try:
        return kit.path(relative)
    except kit.KitError as error:
        raise CharError(str(error)) from None


def model_cards(corner):
    """The same model sections that signoff loads for this corner."""
    folder = kit_path("libs.tech/ngspice/models")
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = [("MOSlv", f"mos_{corner.process}"), ("MOShv", f"mos_{corner.process}"), ("RES", f"res_{corner.res}"),
                ("CAP", f"cap_{corner.cap}"), ("HBT", f"hbt_{corner.hbt}"), ("DIO", f"dio_{diode}")]
    lines = [f".lib {folder}/corner{name}.lib {section}" for name, section in sections]
    return lines + [f".include {folder}/sg13g2_bondpad.lib", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]


def start_up_lines():
    osdi = sorted(kit_path("libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise CharError("the kit has no OSDI models under libs.tech/ngspice/osdi")
    return ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=15", *(f"osdi {path}" for path in osdi)]


# Netlists

def netlist_path(cell, schematic=False):
    path = ROOT / (f"cells/{cell}.cdl" if schematic else f"build/extracted/{cell}.spice")
    if not path.is_file():
        how = "it is hand-written" if schematic else f"run: signoff extract signoff/mt.toml {cell}"
        raise CharError(f"{shown(path)} is missing ({how})")
    return path


def ports(path, cell):
    try:
        return netlist.subcircuit(path, cell).ports
    except ValueError as error:
        raise CharError(str(error)) from None


def prepared(path, folder):
    """The netlist as ngspice runs it. Kit MOS devices are subcircuits, so an M line of a schematic becomes an X line."""
    text = path.read_text()
    lines = []
    for line in text.split("\n"):
        words = line.split()
        if words and words[0][0] in "Mm" and any(word.lower() in kit.MOS for word in words[1:] if "=" not in word):
            line = "X" + line
        lines.append(line)
    changed = "\n".join(lines)
    if changed == text:
        return path
    copy = Path(folder) / path.name
    copy.write_text(changed)
    return copy


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# Runs

@dataclasses.dataclass
class Run:
    folder: Path
    log: str
    wall: float
    cpu: float


ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                    r"Unable to open input file|could not find a valid modelname|^Too (few|many) parameters for subcircuit|"
                    r"doAnalyses: .*|unknown subckt", re.M)


def fresh(folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("\n".join(start_up_lines()) + "\n")
    return folder


def run(folder, title, corner, body):
    """Write deck.sp in a fresh folder and run it in ngspice. Raises CharError on any error line or exit code."""
    folder = fresh(folder)
    deck = folder / "deck.sp"
    deck.write_text("\n".join([f"* {title}", *model_cards(corner), body.rstrip(), ".end", ""]))
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    started = time.monotonic()
    with open(folder / "ngspice.log", "wb") as log:
        # Without stdbuf a message on stderr can land in the middle of a printed number.
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                   stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - started
    text = (folder / "ngspice.log").read_text(errors="replace")
    found = [line.strip() for line in text.split("\n") if ERRORS.search(line)]
    where = shown(folder)
    if found:
        raise CharError(f"ngspice failed in {where}: {found[0][:160]}")
    if process.returncode:
        raise CharError(f"ngspice exited with {process.returncode} in {where}")
    return Run(folder, text, wall, usage.ru_utime + usage.ru_stime)


def waves(path, columns):
    """(time, [each column]) of a wrdata file written with wr_singlescale: one time, then the columns."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"ngspice wrote no {path.name} in {path.parent}")
    try:
        data = np.array(path.read_text().split(), float)
    except ValueError:
        raise CharError(f"{path} holds something other than numbers") from None
    width = 1 + columns
    if data.size < 2 * width or data.size % width:
        raise CharError(f"{path} holds {data.size} numbers, not rows of {width}")
    data = data.reshape(-1, width)
    if not np.isfinite(data).all():
        raise CharError(f"{path} holds a value that is not finite")
    if (np.diff(data[:, 0]) <= 0).any():
        raise CharError(f"{path}: time does not rise")
    return data[:, 0], data[:, 1:].T


def printed(log, names):
    """{name: value} of the lines 'name = number' in an ngspice log; every name must be there, once."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
        if len(values) != 1:
            raise CharError(f"the ngspice log prints {name} {len(values)} times, not once")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise CharError(f"the ngspice log gives {name} = {values[0]!r}, which is no number") from None
        if not np.isfinite(found[name]):
            raise CharError(f"the ngspice log gives {name} = {values[0]}")
    return found
