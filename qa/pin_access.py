#!/usr/bin/env python3
"""On-grid Metal2 access points of every signal pin, from the LEF abstracts, and their match with OpenROAD's."""

import argparse
import re
import sys
from collections import Counter
from decimal import Decimal, InvalidOperation
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "pcells"))
sys.path.insert(0, str(ROOT))
import tech  # noqa: E402
from mt import cells as cell_list  # noqa: E402

TRACKS = ROOT / "block" / "platform" / "make_tracks.tcl"
SUPPLIES = {"POWER", "GROUND"}
TARGET = 90
LEAST = 2


class InputError(Exception):
    pass


def nm(word, where):
    try:
        value = Decimal(word) * 1000
    except InvalidOperation:
        raise InputError(f"{where}: '{word}' is not a number") from None
    if value != value.to_integral_value():
        raise InputError(f"{where}: {word} is off the 1 nm grid")
    return int(value)


# Track grid

def read_tracks(path):
    """(Metal2 x offset, x pitch, Metal1 y offset, y pitch) in nm."""
    if not path.is_file():
        raise InputError(f"no track file {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words or words[0] != "make_tracks":
            continue
        where = f"{path}:{number}"
        if len(words) < 2 or len(words) % 2:
            raise InputError(f"{where}: make_tracks needs a layer and option pairs")
        options = dict(zip(words[2::2], words[3::2]))
        if words[1] in found:
            raise InputError(f"{where}: {words[1]} is given twice")
        found[words[1]] = (options, where)

    def value(layer, option):
        if layer not in found:
            raise InputError(f"{path}: no make_tracks line for {layer}")
        options, where = found[layer]
        if option not in options:
            raise InputError(f"{where}: {layer} has no {option}")
        return nm(options[option], where)

    grid = (value("Metal2", "-x_offset"), value("Metal2", "-x_pitch"),
            value("Metal1", "-y_offset"), value("Metal1", "-y_pitch"))
    if grid[1] <= 0 or grid[3] <= 0:
        raise InputError(f"{path}: a track pitch is not positive")
    return grid


# LEF

class Macro:
    def __init__(self, name, where):
        self.name, self.where = name, where
        self.size = None
        self.pins = {}
        self.uses = {}
        self.obstructions = []


def tokens(path):
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        for word in re.findall(r'"[^"]*"|;|[^\s;]+', line.split("#")[0]):
            yield word, f"{path}:{number}"


class Reader:
    def __init__(self, path):
        self.path = path
        self.stream = tokens(path)

    def next(self):
        try:
            return next(self.stream)
        except StopIteration:
            raise InputError(f"{self.path}: ends inside a block") from None

    def statement(self):
        words = []
        while (token := self.next())[0] != ";":
            words.append(token[0])
        return words

    def shapes(self, target):
        """LAYER and RECT statements up to the block's END, Metal1 rects kept."""
        layer = None
        while True:
            word, where = self.next()
            if word == "END":
                return
            if word == "LAYER":
                words = self.statement()
                layer = words[0] if words else None
            elif word == "RECT":
                words = self.statement()
                # LEF 5.8 may name the shape's mask ahead of its corners (RECT MASK 1 x1 y1 x2 y2)
                if len(words) == 6 and words[0] == "MASK":
                    if not re.fullmatch(r"[1-9]\d*", words[1]):
                        raise InputError(f"{where}: '{words[1]}' is not a mask number")
                    words = words[2:]
                if len(words) != 4:
                    raise InputError(f"{where}: a RECT needs four numbers, not '{' '.join(words)}'")
                if layer is None:
                    raise InputError(f"{where}: RECT before any LAYER")
                left, bottom, right, top = (nm(word, where) for word in words)
                if left >= right or bottom >= top:
                    raise InputError(f"{where}: the RECT is empty or reversed")
                if layer == "Metal1":
                    target.append((left, bottom, right, top))
            elif word in ("POLYGON", "VIA"):
                raise InputError(f"{where}: {word} is not read by this check")
            else:
                self.statement()

    def pin(self, macro, name):
        use, rects = "SIGNAL", []
        while True:
            word, where = self.next()
            if word == "END":
                if self.next()[0] != name:
                    raise InputError(f"{where}: END of pin {name} names another pin")
                break
            if word == "USE":
                use = " ".join(self.statement())
            elif word == "PORT":
                self.shapes(rects)
            else:
                self.statement()
        if name in macro.pins:
            raise InputError(f"{where}: {macro.name} has two pins {name}")
        macro.pins[name], macro.uses[name] = rects, use

    def macro(self, name, where):
        macro = Macro(name, where)
        while True:
            word, where = self.next()
            if word == "END":
                if self.next()[0] != name:
                    raise InputError(f"{where}: END of {name} names another macro")
                break
            if word == "SIZE":
                words = self.statement()
                if len(words) != 3 or words[1] != "BY":
                    raise InputError(f"{where}: SIZE should read 'SIZE width BY height ;'")
                macro.size = (nm(words[0], where), nm(words[2], where))
            elif word == "PIN":
                self.pin(macro, self.next()[0])
            elif word == "OBS":
                self.shapes(macro.obstructions)
            else:
                self.statement()
        if macro.size is None:
            raise InputError(f"{macro.where}: {name} has no SIZE")
        return macro

    def library(self):
        macros, site = [], False
        for word, where in self.stream:
            if word == "MACRO":
                macros.append(self.macro(self.next()[0], where))
            elif word == "SITE":
                self.next()
                site = True
                while self.next()[0] != "END":
                    pass
                self.next()
            elif word == "END":
                if self.next()[0] == "LIBRARY":
                    break
            elif word != ";":
                self.statement()
        return macros, site


def read_lefs(paths):
    macros = {}
    for path in paths:
        if not path.is_file():
            raise InputError(f"no LEF {path}")
        found, site = Reader(path).library()
        if not found and not site:
            raise InputError(f"{path} holds no MACRO")
        for macro in found:
            if macro.name in macros:
                raise InputError(f"{macro.where}: {macro.name} is defined twice")
            macros[macro.name] = macro
    return macros


# Geometry, in nm

def pads():
    """Metal1 pads of a Via1 with V1.c all round and V1.c1 at two opposite ends, in both orientations."""
    cut = nm(str(tech.rule("V1_a")), "V1.a")
    side = cut + 2 * nm(str(tech.rule("V1_c")), "V1.c")
    end = cut + 2 * nm(str(tech.rule("V1_c1")), "V1.c1")
    return [(side, end), (end, side)]


def covered(box, rects):
    """Whether the union of the rects covers the box, tested on the grid of their edges."""
    xs = sorted({box[0], box[2], *(r[0] for r in rects), *(r[2] for r in rects)})
    ys = sorted({box[1], box[3], *(r[1] for r in rects), *(r[3] for r in rects)})
    xs = [x for x in xs if box[0] <= x <= box[2]]
    ys = [y for y in ys if box[1] <= y <= box[3]]
    for left, right in zip(xs, xs[1:]):
        for bottom, top in zip(ys, ys[1:]):
            if not any(r[0] <= left and right <= r[2] and r[1] <= bottom and top <= r[3] for r in rects):
                return False
    return True


def clear(box, others, space):
    """Euclidean spacing, as the kit's M1.b deck measures it."""
    for other in others:
        dx = max(0, other[0] - box[2], box[0] - other[2])
        dy = max(0, other[1] - box[3], box[1] - other[3])
        if dx * dx + dy * dy < space * space:
            return False
    return True


def on_grid(low, high, offset, pitch):
    first = offset + -((offset - low) // pitch) * pitch
    return list(range(first, high + 1, pitch))


def count(macros, grid):
    """{(macro, pin): [(x, y), ...]} for every pin but the supplies."""
    x_offset, x_pitch, y_offset, y_pitch = grid
    # M1.e and M1.f need a parallel run above 1 um, which no pad has, so M1.b is the only spacing.
    space = nm(str(tech.rule("M1_b")), "M1.b")
    shapes = pads()
    found = {}
    for macro in macros.values():
        width, height = macro.size
        if (width - 2 * x_offset) % x_pitch or (height - 2 * y_offset) % y_pitch:
            raise InputError(f"{macro.where}: {macro.name} is {width / 1000:.3f} by {height / 1000:.3f}, "
                             "so its tracks move when the row flips it")
        for name, rects in macro.pins.items():
            if macro.uses[name] in SUPPLIES:
                continue
            others = macro.obstructions + [r for other, more in macro.pins.items() if other != name for r in more]
            points = []
            for x in on_grid(0, width, x_offset, x_pitch):
                for y in on_grid(0, height, y_offset, y_pitch):
                    for across, along in shapes:
                        pad = (x - across // 2, y - along // 2, x + across // 2, y + along // 2)
                        inside = pad[0] >= 0 and pad[1] >= 0 and pad[2] <= width and pad[3] <= height
                        if inside and covered(pad, rects) and clear(pad, others, space):
                            points.append((x, y))
                            break
            found[(macro.name, name)] = points
    return found


def um(point):
    return f"{point[0] / 1000:.3f},{point[1] / 1000:.3f}"


def note(macros, macro, pin):
    return "" if macros[macro].pins[pin] else ", no Metal1 shape"


def report(found, macros):
    if not found:
        raise InputError("no signal pin to count")
    width = max(len(f"{macro}/{pin}") for macro, pin in found)
    for (macro, pin), points in sorted(found.items()):
        print(f"{macro}/{pin:<{width - len(macro) - 1}}  {len(points)}  {' '.join(map(um, points))}".rstrip())

    short = [key for key, points in sorted(found.items()) if len(points) < LEAST]
    enough = len(found) - len(short)
    print(f"pins with {LEAST} or more points: {enough} of {len(found)} ({100 * enough / len(found):.1f} %), target {TARGET} %")
    print("short of two: " + (", ".join(f"{macro}/{pin} ({len(found[(macro, pin)])}{note(macros, macro, pin)})"
                                         for macro, pin in short) or "none"))
    passed = 100 * enough >= TARGET * len(found)
    print(f"pin_access: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


# OpenROAD's access points

# OpenROAD's pin-access step tries every on-grid crossing of a pin before anything else and stops as soon as a pin has
# three well-spaced points, so its early stop only cuts off the off-grid points. Agreement therefore means that, in
# every orientation class of a master, OpenROAD's on-grid via points of a pin are exactly ours, and its off-grid
# points are listed but not compared.

ORIENTATIONS = {"R0": (1, 1), "MX": (1, -1), "MY": (-1, 1), "R180": (-1, -1)}


def read_dump(path):
    """Grid, classes and access points from qa/openroad_points.tcl."""
    if not path.is_file():
        raise InputError(f"no OpenROAD dump {path}")
    source, grid, classes, skipped, points = "", {}, {}, set(), []
    shapes = {"grid": 5, "class": 7, "skip": 4, "ap": 7}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        where = f"{path}:{number}"
        if not words or words[0].startswith("#"):
            source = source or line.lstrip("# ")
            continue
        if words[0] not in shapes or len(words) != shapes[words[0]]:
            raise InputError(f"{where}: not a line of the dump: '{line}'")
        try:
            if words[0] == "grid":
                grid[(words[1], words[2])] = (int(words[3]), int(words[4]))
            elif words[0] == "class":
                master, index, orient = words[1], int(words[2]), words[3]
                if orient not in ORIENTATIONS:
                    raise InputError(f"{where}: orientation {orient} is not read by this check")
                classes[(master, index)] = (orient, int(words[4]), int(words[5]), int(words[6]))
            elif words[0] == "skip":
                skipped.add((words[1], int(words[2]), words[3]))
            else:
                if words[6] not in ("via", "planar", "none"):
                    raise InputError(f"{where}: access '{words[6]}' is none of via, planar and none")
                points.append((words[1], words[2], int(words[3]), int(words[4]), words[5], words[6]))
        except ValueError:
            raise InputError(f"{where}: a number is garbled in '{line}'") from None
    for key in (("Metal1", "y"), ("Metal2", "x")):
        if key not in grid:
            raise InputError(f"{path}: no {key[0]} {key[1]} grid")
    if not classes:
        raise InputError(f"{path}: no instance classes, so the block holds none of the cells")
    return source, grid, classes, skipped, points


def listed(points):
    return " ".join(um(point) + (f" x{number}" if number > 1 else "") for point, number in sorted(points.items())) or "none"


def oriented(point, orient, size):
    """A master point in OpenROAD's frame of an instance class: flipped, with the cell's corner at 0."""
    sx, sy = ORIENTATIONS[orient]
    return (point[0] if sx > 0 else size[0] - point[0], point[1] if sy > 0 else size[1] - point[1])


def compare(found, macros, grid, dump):
    source, block_grid, classes, skipped, stored = dump
    x_offset, x_pitch, y_offset, y_pitch = grid
    faults = []
    print(f"OpenROAD's points: {source or 'no source line'}")

    # Tracks and placement
    ours = {"x": (x_offset % x_pitch, x_pitch), "y": (y_offset % y_pitch, y_pitch)}
    for (layer, axis), (origin, pitch) in sorted(block_grid.items()):
        if pitch <= 0 or (origin % pitch, pitch) != ours[axis]:
            faults.append(f"the block's {layer} tracks in {axis} (origin {origin}, pitch {pitch}) are not those of "
                          f"make_tracks.tcl (offset {ours[axis][0]}, pitch {ours[axis][1]})")
    for (master, index), (orient, x, y, instances) in sorted(classes.items()):
        if master in macros and (x % x_pitch or y % y_pitch):
            faults.append(f"{master} class {index} ({orient}) has its corner at ({x}, {y}), off the track grid")
    if left := sorted({master for master, _ in classes if master not in macros}):
        print(f"note: in the block without a LEF here, left out: {', '.join(left)}")
    if absent := sorted({master for master, _ in found} - {master for master, _ in classes}):
        print(f"note: not in the block: {', '.join(absent)}")

    # Points of each pin
    on, off = {}, {}
    for master, pin, x, y, layer, access in stored:
        grid_point = (x - x_offset) % x_pitch == 0 and (y - y_offset) % y_pitch == 0
        kept = on if layer == "Metal1" and access == "via" and grid_point else off
        kept.setdefault((master, pin), Counter())[(x, y)] += 1

    for master, pin in sorted(set(on) | set(off)):
        if master in macros and (master, pin) not in found:
            faults.append(f"{master}/{pin}: OpenROAD has points on a pin that the LEF here lacks or calls a supply")

    for (master, pin), points in sorted(found.items()):
        indices = sorted(index for name, index in classes if name == master)
        if not indices:
            continue
        used = [index for index in indices if (master, index, pin) not in skipped]
        size = macros[master].size
        expected = Counter(oriented(point, classes[(master, index)][0], size) for index in used for point in points)
        got = on.get((master, pin), Counter())
        print(f"{master}/{pin}: ours {len(points)} a class, classes "
              f"{', '.join(f'{index} ({classes[(master, index)][0]})' for index in used) or 'none'}")
        if unused := [index for index in indices if index not in used]:
            print(f"  dangling in classes {', '.join(map(str, unused))}, where OpenROAD looks for no points")
        print(f"  ours      {listed(expected)}")
        print(f"  OpenROAD  {listed(got)}")
        print(f"  OpenROAD off the grid, not compared  {listed(off.get((master, pin), Counter()))}")
        if missing := expected - got:
            faults.append(f"{master}/{pin}: OpenROAD lacks {listed(missing)}")
        if extra := got - expected:
            faults.append(f"{master}/{pin}: only OpenROAD has {listed(extra)}")

    for fault in faults:
        print(f"DISAGREE {fault}")
    print(f"pin_access compare: {f'FAIL, {len(faults)} disagreements' if faults else 'PASS'}")
    return 1 if faults else 0


# Command line

def default_lefs():
    return [ROOT / "lef" / f"{name}.lef" for name in cell_list.read()]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("lefs", nargs="*", type=Path, help="LEF files (default: lef/CELL.lef of every listed cell)")
    parser.add_argument("--tracks", type=Path, default=TRACKS, help="the block's make_tracks file")
    parser.add_argument("--compare", type=Path, metavar="DUMP", help="access points written by qa/openroad_points.tcl")
    options = parser.parse_args(argv)

    try:
        grid = read_tracks(options.tracks)
        macros = read_lefs(options.lefs or default_lefs())
        found = count(macros, grid)
        if options.compare:
            return compare(found, macros, grid, read_dump(options.compare))
        return report(found, macros)
    except (InputError, KeyError, RuntimeError, cell_list.ListError) as error:
        print(f"pin_access: can't run: {error.args[0] if error.args else error}")
        return 2


if __name__ == "__main__":
    sys.exit(main())
