"""The examples in README.md's "Using the library" run as they are written there."""

import re
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
README = ROOT / "README.md"
PR_BOUNDARY = (189, 4)
sys.path.insert(0, str(ROOT / "pcells"))
sys.path.insert(0, str(ROOT))
import library  # noqa: E402,F401  registers the PCell library
from char import liberty, spice  # noqa: E402


# The README's section and its blocks

def section():
    match = re.search(r"^## Using the library\n(.*?)(?=^## |\Z)", README.read_text(), re.M | re.S)
    assert match, "README.md has no section '## Using the library'"
    return match[1]


def block(language, word):
    found = [body for kind, body in re.findall(r"^```(\w*)\n(.*?)^```", section(), re.M | re.S)
             if kind == language and word in body]
    assert len(found) == 1, f"'Using the library' needs one {language} block with '{word}', not {len(found)}"
    return found[0]


def indented(command):
    lines = re.findall(r"^    (\S.*)$", section(), re.M)
    found = [line for line in lines if line.split("#")[0].strip() == command]
    assert found, f"'Using the library' does not show '{command}' as an indented command"
    return shlex.split(command)


def table(header):
    lines = section().splitlines()
    starts = [number for number, line in enumerate(lines) if re.fullmatch(header, line.strip())]
    assert len(starts) == 1, f"'Using the library' needs one table headed '{header}'"
    rows = []
    for line in lines[starts[0] + 2:]:
        if not line.startswith("|"):
            break
        rows.append([cell.strip() for cell in line.strip().strip("|").split("|")])
    assert rows, f"the table headed '{header}' has no rows"
    return rows


def run(argv):
    assert shutil.which(argv[0]), f"{argv[0]} is not on the PATH"
    result = subprocess.run(argv, cwd=ROOT, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


# OpenSTA

def sta(script, folder):
    path = folder / "corners.tcl"
    path.write_text(script)
    code, output = run(["sta", "-no_init", "-exit", str(path)])
    assert code == 0, output
    assert not re.search(r"^(Error|Warning)", output, re.M), output
    return output


def arrivals(output):
    found = []
    for report in output.split("Startpoint:")[1:]:
        corner = re.search(r"^Corner: (\S+)", report, re.M)
        arrival = re.search(r"^\s+(-?\d+\.\d+)\s+data arrival time", report, re.M)
        assert arrival, f"a path report without its data arrival time:\n{report}"
        found.append((corner[1] if corner else None, float(arrival[1])))
    assert found, f"OpenSTA reported no path:\n{output}"
    return found


def test_opensta_times_every_corner(tmp_path):
    output = sta(block("tcl", "define_corners"), tmp_path)
    timed = dict(arrivals(output))
    assert list(timed) == ["typ", "slow", "fast"], output
    assert timed["slow"] > timed["typ"] > timed["fast"], output
    assert "(mt_inv_1)" in output and "(mt_buf_4)" in output, output


def test_plain_read_liberty_times_with_the_file_read_last(tmp_path):
    script = block("tcl", "define_corners")
    corners = dict(arrivals(sta(script, tmp_path)))
    files = re.findall(r"^read_liberty -corner (\S+) (\S+)$", script, re.M)
    corners_of_configuration = [f"lib/mt_{corner.name}.lib" for corner in spice.corners()]
    assert [path for _, path in files] == corners_of_configuration, f"the script should read one Liberty file per corner:\n{script}"
    rest = [re.sub(r" -corner \S+", "", line) for line in script.splitlines()
            if not line.startswith(("define_corners", "read_liberty"))]

    for order in (files, files[::-1]):
        plain = [f"read_liberty {path}" for _, path in order] + rest
        timed = arrivals(sta("\n".join(plain) + "\n", tmp_path))
        last = order[-1][0]
        assert all(arrival == corners[last] for _, arrival in timed), (order, timed, corners)


# Yosys

def yosys_command(word):
    lines = [line for line in block("sh", word).splitlines() if line.startswith("yosys ")]
    assert len(lines) == 1, f"the block with '{word}' should hold one yosys command"
    return shlex.split(lines[0])


def liberty_areas(path):
    areas = {cell.name: float(cell.get("area")) for cell in liberty.read(path).all("cell")}
    assert areas, f"{path}: no cells"
    return areas


def test_yosys_gives_the_netlist_area():
    argv = yosys_command("stat -liberty")
    script = argv[argv.index("-p") + 1]
    netlist = (ROOT / re.search(r"read_verilog ([^\s;]+)", script)[1]).read_text()
    areas = liberty_areas(ROOT / re.search(r"stat -liberty ([^\s;]+)", script)[1])
    instances = re.findall(r"^\s*(mt_\w+)\s+\w+\s*\(", netlist, re.M)
    assert instances, "the netlist has no instances of library cells"

    code, output = run(argv)
    assert code == 0, output
    area = re.search(r"Chip area for module '\\?\w+': ([\d.]+)", output)
    assert area, output
    assert abs(float(area[1]) - sum(areas[cell] for cell in instances)) < 1e-3, output


def test_abc_maps_the_inverter():
    code, output = run(yosys_command("invert.v"))
    assert code == 0, output
    for line in block("text", "mt_inv_1 cells").splitlines():
        assert line in output, f"missing '{line}' in:\n{output}"


def test_abc_fails_on_a_two_input_gate():
    code, output = run(yosys_command("both.v"))
    assert code != 0, output
    for line in block("text", "ABC failed").splitlines():
        assert line in output, f"missing '{line}' in:\n{output}"


def test_the_planned_two_input_gates_are_named():
    keys = [line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    cells = [key.split(":", 2)[2] for key in keys if key.startswith("plan:cell:")]
    assert cells, "signoff/pending lists no planned cell"
    gates = {cell for cell in cells if re.match(r"mt_(n?and|x?n?or|mux|a?oi|ao|oa)\d", cell)}
    named = set(re.findall(r"\bplan:cell:(\w+)", section()))
    assert gates == named, f"signoff/pending plans {sorted(gates)}, the README names {sorted(named)}"
    for key in re.findall(r"\bplan:\w[\w:]*", section()):
        assert key in keys, f"README.md names {key}, which signoff/pending does not hold"


# KLayout

def registration():
    match = re.search(r"registers a library named (\w+) with \w+ PCells: (.*?)\.\s", section(), re.S)
    assert match, "'Using the library' does not say which library and PCells pcells/library.py registers"
    pcells = {name: set(re.findall(r"\w+", inner)) - {"parameters", "and"}
              for name, inner in re.findall(r"(mt_\w+)(?: \(([^)]*)\))?", match[2])}
    return match[1], pcells


def mapping():
    cells = {}
    for row in table(r"\|\s*PCell\s*\|\s*parameters\s*\|\s*library cell\s*\|"):
        assert len(row) == 3 and row[2] not in cells, f"garbled row {row}"
        pcell, text, cell = row
        values = {name: int(value) if value.lstrip("-").isdigit() else float(value)
                  for name, value in re.findall(r"(\w+) = (-?[\d.]+)", text)}
        assert values or text == "none", f"row {row} gives no parameter values"
        cells[cell] = (pcell, values)
    return cells


def macros():
    sizes = {}
    for path in sorted((ROOT / "lef").glob("*.lef")):
        for name, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1", path.read_text(), re.M | re.S):
            size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", body)
            assert size, f"{path}: {name} has no SIZE"
            sizes[name] = (float(size[1]), float(size[2]))
    assert sizes, "lef/ holds no macro"
    return sizes


def test_klayout_loads_the_library(tmp_path):
    name, pcells = registration()
    argv = indented("klayout -e -rm pcells/library.py")
    check = tmp_path / "check.py"
    check.write_text(
        "import pya\n"
        f"library = pya.Library.library_by_name({name!r})\n"
        "for pcell in sorted(library.layout().pcell_names()):\n"
        "    declaration = library.layout().pcell_declaration(pcell)\n"
        "    print('pcell', pcell, *sorted(parameter.name for parameter in declaration.get_parameters()))\n")

    # Batch mode instead of the editor, so that no display is needed
    code, output = run([word if word != "-e" else "-b" for word in argv] + ["-r", str(check)])
    assert code == 0, output
    loaded = {words[1]: set(words[2:]) for words in map(str.split, output.splitlines()) if words[:1] == ["pcell"]}
    assert loaded == pcells, output
    assert {pcell for pcell, _ in mapping().values()} == set(pcells)


def test_table_covers_every_macro():
    assert set(mapping()) == set(macros())


def test_table_is_the_cell_list():
    import tomllib
    listed = tomllib.loads((ROOT / "cells" / "cells.toml").read_text())["cell"]
    assert mapping() == {entry["name"]: (entry["pcell"], entry.get("parameters", {})) for entry in listed}


def test_pcells_draw_the_macro_sizes():
    name, _ = registration()
    pcells = db.Library.library_by_name(name)
    assert pcells, f"pcells/library.py registered no library {name}"
    layout = db.Layout()
    layout.dbu = 0.001
    boundary = layout.layer(*PR_BOUNDARY)
    sizes = macros()

    wrong = []
    for cell, (pcell, values) in mapping().items():
        declared = {parameter.name for parameter in pcells.layout().pcell_declaration(pcell).get_parameters()}
        assert set(values) <= declared, f"{pcell} has no parameter {set(values) - declared}"
        box = layout.create_cell(pcell, name, values).bbox_per_layer(boundary)
        drawn = tuple(round(value * layout.dbu, 3) for value in (box.left, box.bottom, box.right, box.top))
        if drawn != (0, 0, *sizes[cell]):
            wrong.append(f"{pcell} {values} draws {drawn}, {cell} is {sizes[cell]}")
    assert not wrong, "\n".join(wrong)


def test_the_script_example_draws():
    calls = re.findall(r"`(library\.create_cell\(layout, .*?\))`", section())
    assert len(calls) == 1, f"'Using the library' needs one library.create_cell example, not {len(calls)}"
    layout = db.Layout()
    layout.dbu = 0.001
    cell = eval(calls[0], {"library": library, "layout": layout})
    assert not cell.bbox().empty() and cell.shapes(layout.error_layer()).is_empty()


def test_gds_names_cells_after_the_pcell(tmp_path):
    name, pcells = registration()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    rows = mapping()
    for pcell, values in rows.values():
        top.insert(db.CellInstArray(layout.create_cell(pcell, name, values).cell_index(), db.Trans()))
    layout.write(str(tmp_path / "placed.gds"))

    streamed = db.Layout()
    streamed.read(str(tmp_path / "placed.gds"))
    names = sorted(cell.name for cell in streamed.each_cell() if cell.name != "top")
    assert len(names) == len(rows), names
    assert all(re.fullmatch(r"(mt_[a-z]+)(\$\d+)?", cell)[1] in pcells for cell in names), names
    assert {"mt_inv", "mt_inv$1"} <= set(names), names


# Signoff

def test_open_items_are_shown_by_make_pending():
    assert indented("make pending") == ["make", "pending"]
    makefile = (ROOT / "Makefile").read_text()
    assert re.search(r"^pending:\n\t@?cat signoff/pending$", makefile, re.M)
    assert re.search(r"^CONFIG := signoff/mt\.toml$", makefile, re.M)
    assert "signoff run $(CONFIG)" in makefile
    text = section()
    assert "signoff/pending" in text and "`signoff run signoff/mt.toml`" in text


def test_verdicts_agree_with_signoff_help():
    code, help_text = run(["signoff", "help"])
    assert code == 0, help_text
    rows = table(r"\|\s*verdict\s*\|\s*meaning\s*\|\s*exit code\s*\|")
    assert [row[0] for row in rows][:2] == ["SIGNOFF PASS", "SIGNOFF OPEN"]
    for verdict, _, exit_code in rows:
        line = re.search(rf"^- {verdict}\b.*$", help_text, re.M)
        assert line, f"signoff help has no verdict {verdict}"
        stated = re.search(r"exit (\d)", line[0], re.I)
        assert not stated or stated[1] == exit_code, line[0]
