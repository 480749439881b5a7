"""README.md's examples, run as they are written there, in a clean copy of the project that they must leave clean."""

import importlib.util
import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
README = ROOT / "README.md"
PR_BOUNDARY = (189, 4)
sys.path.insert(0, str(ROOT / "pcells"))
sys.path.insert(0, str(ROOT))
import library  # noqa: E402,F401  registers the PCell library
from char import liberty, spice  # noqa: E402

# The clone's folder name that the README's script outside the root expects
CLONE = "meter-taps"


# The README's sections and its blocks

def chapter(title):
    match = re.search(rf"^## {re.escape(title)}\n(.*?)(?=^## |\Z)", README.read_text(), re.M | re.S)
    assert match, f"README.md has no section '## {title}'"
    return match[1]


def introduction():
    match = re.match(r"# [^\n]*\n(.*?)(?=^## )", README.read_text(), re.M | re.S)
    assert match, "README.md has no title or no section after its introduction"
    return match[1]


def section():
    return chapter("Using the library")


def setting_up():
    return chapter("Setting up")


def block(language, word, text=None):
    text = section() if text is None else text
    found = [body for kind, body in re.findall(r"^```(\w*)\n(.*?)^```", text, re.M | re.S)
             if kind == language and word in body]
    assert len(found) == 1, f"the README needs one {language} block with '{word}' here, not {len(found)}"
    return found[0]


def indented(command, text=None):
    text = section() if text is None else text
    lines = re.findall(r"^    (\S.*)$", text, re.M)
    found = [line for line in lines if line.split("#")[0].strip() == command]
    assert found, f"the README does not show '{command}' as an indented command here"
    return shlex.split(command)


def table(header, text=None):
    lines = (section() if text is None else text).splitlines()
    starts = [number for number, line in enumerate(lines) if re.fullmatch(header, line.strip())]
    assert len(starts) == 1, f"the README needs one table headed '{header}' here"
    rows = []
    for line in lines[starts[0] + 2:]:
        if not line.startswith("|"):
            break
        rows.append([cell.strip() for cell in line.strip().strip("|").split("|")])
    assert rows, f"the table headed '{header}' has no rows"
    return rows


# A clean copy of the project, and the commands run in it

def git(folder, *argv):
    result = subprocess.run(["git", *argv], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, f"git {' '.join(argv)} in {folder}: {result.stdout}{result.stderr}"
    return result.stdout


@pytest.fixture
def tree(tmp_path, monkeypatch):
    """The project's tracked files as they stand, committed in a repository of their own under tmp_path.

    Every command runs with an empty HOME, as on a new user's account. Afterwards `git status --porcelain` must
    show nothing, so an example that writes outside build/ fails its test.
    """
    copy = tmp_path / CLONE
    for name in filter(None, git(ROOT, "ls-files", "-z").split("\0")):
        source = ROOT / name
        if not source.exists() and not source.is_symlink():
            continue
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, target, follow_symlinks=False)
    assert (copy / "README.md").is_file(), f"git ls-files in {ROOT} gave no README.md"

    git(copy, "init", "-q")
    git(copy, "add", "-A")
    git(copy, "-c", "user.name=test_readme", "-c", "user.email=test_readme@localhost", "-c", "core.hooksPath=/dev/null",
        "commit", "-q", "--no-verify", "-m", "copy of the working tree")
    assert not leftovers(copy)

    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    yield copy

    left = leftovers(copy)
    assert not left, f"the README's examples left these in the tree:\n{left}"


def leftovers(copy):
    """What `git status --porcelain` shows, untracked files one by one."""
    return git(copy, "status", "--porcelain", "--untracked-files=all")


def test_leftovers_are_seen(tree):
    assert leftovers(tree) == ""
    build = make_build(tree)
    (build / "corners.tcl").write_text("# in build/\n")
    assert leftovers(tree) == ""

    # A file in the root, as the examples once wrote them, and a changed file
    (tree / "corners.tcl").write_text("# in the root\n")
    readme = tree / "README.md"
    readme.write_text(readme.read_text() + "\n")
    assert leftovers(tree).splitlines() == [" M README.md", "?? corners.tcl"]
    (tree / "corners.tcl").unlink()
    git(tree, "checkout", "README.md")


# Set by a make that runs pytest, and never by a shell where a user types the README's commands
MAKE_SETTINGS = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")


def run(argv, folder):
    assert shutil.which(argv[0]), f"{argv[0]} is not on the PATH"
    shell = {key: value for key, value in os.environ.items() if key not in MAKE_SETTINGS}
    result = subprocess.run(argv, cwd=folder, capture_output=True, text=True, timeout=120, env=shell)
    return result.returncode, result.stdout + result.stderr


def make_build(folder):
    code, output = run(indented("mkdir -p build"), folder)
    assert code == 0 and (folder / "build").is_dir(), output
    return folder / "build"


def saved_as(path):
    """The command that the README gives for a script that it says to save as path."""
    assert re.search(rf"[Ss]aved as {re.escape(path)}\b", section()), f"'Using the library' saves no script as {path}"
    found = re.findall(rf"run with `([^`]* {re.escape(path)})`", section())
    assert len(found) == 1, f"'Using the library' should give one command that runs {path}, not {found}"
    return shlex.split(found[0])


# The introduction: the cells, their PCells and what ABC can map

CELL_TABLE = r"\|\s*cell\s*\|\s*function\s*\|\s*size \(um\)\s*\|\s*PCell\s*\|\s*parameters\s*\|"


def cell_rows():
    rows = table(CELL_TABLE, introduction())
    assert all(len(row) == 5 for row in rows), f"garbled rows in the cell table: {rows}"
    names = [row[0] for row in rows]
    assert len(set(names)) == len(names), f"a cell twice in the cell table: {names}"
    return rows


def mapping():
    """PCell and parameter values of each library cell, from the introduction's cell table."""
    cells = {}
    for cell, _, _, pcell, text in cell_rows():
        values = {name: int(value) if value.lstrip("-").isdigit() else float(value)
                  for name, value in re.findall(r"(\w+) = (-?[\d.]+)", text)}
        assert values or text == "none", f"the row of {cell} gives no parameter values"
        cells[cell] = (pcell, values)
    return cells


def macros():
    sizes = {}
    path = ROOT / "lef" / "meter_taps.lef"
    for name, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1", path.read_text(), re.M | re.S):
        size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", body)
        assert size, f"{path}: {name} has no SIZE"
        assert name not in sizes, f"{path}: {name} twice"
        sizes[name] = (float(size[1]), float(size[2]))
    assert sizes, f"{path} holds no macro"
    return sizes


def test_table_covers_every_macro():
    assert set(mapping()) == set(macros())


def test_table_gives_the_macro_sizes():
    sizes = macros()
    for cell, _, size, _, _ in cell_rows():
        width_height = re.fullmatch(r"(\d+\.\d+) by (\d+\.\d+)", size)
        assert width_height, f"the size of {cell} reads '{size}'"
        assert (float(width_height[1]), float(width_height[2])) == sizes[cell], (cell, size, sizes[cell])


def test_table_is_the_cell_list():
    listed = tomllib.loads((ROOT / "cells" / "cells.toml").read_text())["cell"]
    assert mapping() == {entry["name"]: (entry["pcell"], entry.get("parameters", {})) for entry in listed}


def drawn_cells(path):
    layout = db.Layout()
    layout.read(str(path))
    boundary = layout.layer(*PR_BOUNDARY)
    found = {}
    for cell in layout.top_cells():
        box = cell.bbox_per_layer(boundary)
        found[cell.name] = tuple(round(value * layout.dbu, 3) for value in (box.left, box.bottom, box.right, box.top))
    return found


def test_script_outside_the_root_draws_a_library_cell(tree):
    script = block("python", "sys.path.insert", introduction())
    assert f'/ "{CLONE}" / "pcells"' in script, script
    call = re.search(r"^(\w+) = library\.create_cell\(layout, \"(\w+)\", (\{.*\})\)$", script, re.M)
    renamed = re.search(rf"^{call[1] if call else 'none'}\.name = \"(\w+)\"$", script, re.M)
    written = re.search(r"^layout\.write\(\"(\S+\.gds)\"\)$", script, re.M)
    assert call and renamed and written, script
    cell = renamed[1]
    assert mapping()[cell] == (call[2], eval(call[3], {})), f"the script draws {call[2]} {call[3]}, not {cell}"

    # Beside the clone, run from its own folder
    folder = tree.parent
    (folder / "draw.py").write_text(script)
    code, output = run(["python3", "draw.py"], folder)
    assert code == 0 and output == "", output
    assert drawn_cells(folder / written[1]) == {cell: (0, 0, *macros()[cell])}

    # Without the renaming the cell keeps the PCell's name
    (folder / "draw.py").write_text(script.replace(renamed[0] + "\n", ""))
    code, output = run(["python3", "draw.py"], folder)
    assert code == 0, output
    assert list(drawn_cells(folder / written[1])) == [call[2]]


def planned_cells():
    keys = [line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    cells = [key.split(":", 2)[2] for key in keys if key.startswith("plan:cell:")]
    assert cells, "signoff/pending lists no planned cell"
    return keys, cells


def two_input_gates(cells):
    return {cell for cell in cells if re.match(r"mt_(n?and|x?n?or|mux|a?oi|ao|oa)\d", cell)}


def test_introduction_says_what_abc_can_map():
    text = introduction()
    assert "no two-input gate and no flip-flop" in text and "A register is left as Yosys's own flip-flop cell" in text
    assert "ABC failed with status 6" in text and "ABC failed with status 6" in block("text", "ABC failed")
    _, cells = planned_cells()
    gates = two_input_gates(cells)
    named = two_input_gates(re.findall(r"\bmt_\w+", text))
    assert gates and gates == named, f"signoff/pending plans {sorted(gates)}, the introduction names {sorted(named)}"


# Setting up

def test_setting_up_installs_what_ci_installs():
    shown = [line.split("#")[0].split() for line in re.findall(r"^    (\S.*)$", setting_up(), re.M)]
    ci = (ROOT / ".ci" / "run").read_text()
    assert ["python3", "-m", "pip", "install", "-r", "requirements.txt"] in shown, shown
    assert re.search(r"^\s*python3 -m pip install (-\S+ )*-r requirements\.txt$", ci, re.M), ci

    # Package lists before the first install, in the README as in CI
    update, install = ["apt-get", "update"], ["apt-get", "install", "make", "rsync"]
    assert update in shown and install in shown and shown.index(update) < shown.index(install), shown
    ci_update = re.search(r"^\s*apt-get update\b", ci, re.M)
    ci_install = re.search(r"^\s*apt-get install (-\S+ )*make rsync$", ci, re.M)
    assert ci_update and ci_install and ci_update.start() < ci_install.start(), ci


def test_setting_up_names_the_flow_folder_and_the_technology_lef():
    text = setting_up()
    makefile = (ROOT / "Makefile").read_text()
    for variable in ("PDK_ROOT", "FLOW_HOME"):
        assert os.environ.get(variable), f"{variable} is not set"

    tech = re.search(r"\$PDK_ROOT(/\S+\.lef)\b", text)
    assert tech, "'Setting up' does not give the technology LEF's path"
    assert Path(os.environ["PDK_ROOT"] + tech[1]).is_file(), tech[0]
    assert f"$(PDK_ROOT){tech[1]}" in makefile

    assert "`flow` folder of OpenROAD-flow-scripts" in text and "platforms/ihp-sg13g2" in text
    flow = Path(os.environ["FLOW_HOME"])
    assert flow.name == "flow" and (flow / "platforms" / "ihp-sg13g2" / "config.mk").is_file(), flow
    assert "$(FLOW_HOME)/platforms/ihp-sg13g2/" in makefile


def test_klayout_module_check(tree):
    text = setting_up()
    argv = indented('python3 -c "import klayout.db"', text)
    code, output = run(argv, tree)
    assert code == 0 and output == "", output

    # Without the site packages, which hold the module here, the check fails as the README says it does
    code, output = run([argv[0], "-S", *argv[1:]], tree)
    assert code != 0 and "ModuleNotFoundError" in output, output
    assert "ModuleNotFoundError" in text

    assert "requirements.txt does not install" in text
    required = [re.split(r"[\s<>=!~\[;]", line.strip())[0].lower()
                for line in (ROOT / "requirements.txt").read_text().splitlines() if line.strip() and not line.startswith("#")]
    assert required and "klayout" not in required, required


def test_lock_folder_and_the_locked_files():
    text = setting_up()
    named = set(re.findall(r"signoff/[\w.]+\.limits\.toml", text))
    locked = {f"signoff/{path.name}" for path in (ROOT / "signoff").glob("*.limits.toml")}
    assert locked and named == locked, f"'Setting up' names {sorted(named)}, signoff/ holds {sorted(locked)}"
    assert "beside the clone as ../shared" in text
    code, help_text = run(["signoff", "help"], ROOT)
    assert code == 0 and "../shared/lock" in help_text, help_text


def test_jobs_of_make_test():
    text = setting_up()
    makefile = (ROOT / "Makefile").read_text()
    assert re.search(r"^JOBS \?= \$\(shell nproc\)$", makefile, re.M), "the Makefile's JOBS does not default to nproc"
    assert "`nproc`" in text
    assert indented("make test JOBS=4", text) == ["make", "test", "JOBS=4"]

    # Every recipe that takes JOBS is named where the README says what JOBS sets
    takers = {"char/characterise.py": "the characteriser's ngspice runs", "pytest": "pytest's workers"}
    sentence = re.search(r"^`make` and `make test` run up to JOBS jobs at once, (.*?)\.", text, re.M)
    assert sentence, "'Setting up' does not say what JOBS sets"
    lines = [line for line in makefile.splitlines() if "$(JOBS)" in line]
    assert lines, "no recipe of the Makefile takes JOBS"
    for line in lines:
        kinds = [taker for taker in takers if taker in line]
        assert len(kinds) == 1, f"the README does not say that this line takes JOBS: {line.strip()}"
        assert takers[kinds[0]] in sentence[1], (line.strip(), sentence[0])


# OpenSTA

def sta(script, folder, name="corners.tcl"):
    build = make_build(folder)
    (build / name).write_text(script)
    argv = saved_as("build/corners.tcl")
    code, output = run([*argv[:-1], f"build/{name}"], folder)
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


def test_opensta_times_every_corner(tree):
    output = sta(block("tcl", "define_corners"), tree)
    timed = dict(arrivals(output))
    assert list(timed) == ["typ", "slow", "fast"], output
    assert timed["slow"] > timed["typ"] > timed["fast"], output
    assert "(mt_inv_1)" in output and "(mt_buf_4)" in output, output


def test_plain_read_liberty_times_with_the_file_read_last(tree):
    script = block("tcl", "define_corners")
    corners = dict(arrivals(sta(script, tree)))
    files = re.findall(r"^read_liberty -corner (\S+) (\S+)$", script, re.M)
    corners_of_configuration = [f"lib/mt_{corner.name}.lib" for corner in spice.corners()]
    assert [path for _, path in files] == corners_of_configuration, f"the script should read one Liberty file per corner:\n{script}"
    rest = [re.sub(r" -corner \S+", "", line) for line in script.splitlines()
            if not line.startswith(("define_corners", "read_liberty"))]

    for order in (files, files[::-1]):
        plain = [f"read_liberty {path}" for _, path in order] + rest
        timed = arrivals(sta("\n".join(plain) + "\n", tree, "plain.tcl"))
        last = order[-1][0]
        assert all(arrival == corners[last] for _, arrival in timed), (order, timed, corners)


def power_totals(output):
    """(internal, switching, leakage, total) in W of every report_power, in order."""
    lines = [line for line in output.splitlines() if line.startswith("Total ")]
    totals = []
    for line in lines:
        match = re.fullmatch(r"Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+[\d.]+%", line.strip())
        assert match, f"unparsed line '{line}'"
        totals.append(tuple(float(value) for value in match.groups()))
    assert totals, f"OpenSTA printed no power report:\n{output}"
    return totals


def test_report_power_gives_figures_for_the_first_corner_only(tree):
    corners = block("tcl", "define_corners")
    appended = block("tcl", "report_power -corner")
    assert "Appended to build/corners.tcl" in section()
    named = re.findall(r"^report_power -corner (\S+)$", appended, re.M)
    assert named == ["typ", "slow", "fast"], appended
    files = dict(re.findall(r"^read_liberty -corner (\S+) (\S+)$", corners, re.M))

    single = block("tcl", "report_power\n")
    written = re.fullmatch(r"read_liberty (\S+)", single.splitlines()[0])
    assert written and written[1] == files["slow"], single
    alone = {}
    for corner, path in files.items():
        totals = power_totals(sta(single.replace(written[1], path), tree, f"power_{corner}.tcl"))
        assert len(totals) == 1 and totals[0][3] > 0, (corner, totals)
        alone[corner] = totals[0]
    assert len(set(alone.values())) == 3, alone

    # As written, then with each of the other corners asked for first
    for first in named:
        order = [first] + [corner for corner in named if corner != first]
        lines = appended if first == named[0] else "".join(f"report_power -corner {corner}\n" for corner in order)
        totals = power_totals(sta(corners + "\n" + lines, tree))
        assert len(totals) == 3, totals
        assert totals[0] == alone[first], (order, totals, alone)
        assert all(value == 0 for later in totals[1:] for value in later), (order, totals)


def test_switching_power_by_hand(tree):
    single = block("tcl", "report_power\n")
    assert "0.1 times per clock period" in section()
    period = float(re.search(r"^create_clock .*-period (\S+)", single, re.M)[1]) * 1e-9
    load = float(re.search(r"^set_load (\S+) \[get_ports y\]$", single, re.M)[1]) * 1e-12
    path = re.search(r"^read_liberty (\S+)$", single, re.M)[1]
    library = liberty.read(ROOT / path)
    voltage = float(library.get("nom_voltage"))
    buffer_input = float(library.one("cell", "mt_buf_4").one("pin", "A").get("capacitance")) * 1e-12

    # Only nets driven by a cell count, so the net of port a adds nothing
    expected = 0.5 * (buffer_input + load) * voltage ** 2 * 0.1 / period
    (_, switching, _, _), = power_totals(sta(single, tree, "power.tcl"))
    assert abs(switching - expected) < 0.006 * expected, (switching, expected)


# Yosys

def yosys_command(word):
    lines = [line for line in block("sh", word).splitlines() if line.startswith("yosys ")]
    assert len(lines) == 1, f"the block with '{word}' should hold one yosys command"
    return shlex.split(lines[0])


def liberty_areas(path):
    areas = {cell.name: float(cell.get("area")) for cell in liberty.read(path).all("cell")}
    assert areas, f"{path}: no cells"
    return areas


def test_yosys_gives_the_netlist_area(tree):
    argv = yosys_command("stat -liberty")
    script = argv[argv.index("-p") + 1]
    netlist = (tree / re.search(r"read_verilog ([^\s;]+)", script)[1]).read_text()
    areas = liberty_areas(tree / re.search(r"stat -liberty ([^\s;]+)", script)[1])
    instances = re.findall(r"^\s*(mt_\w+)\s+\w+\s*\(", netlist, re.M)
    assert instances, "the netlist has no instances of library cells"

    code, output = run(argv, tree)
    assert code == 0, output
    area = re.search(r"Chip area for module '\\?\w+': ([\d.]+)", output)
    assert area, output
    assert abs(float(area[1]) - sum(areas[cell] for cell in instances)) < 1e-3, output


def test_abc_maps_the_inverter(tree):
    code, output = run(yosys_command("invert.v"), tree)
    assert code == 0, output
    for line in block("text", "mt_inv_1 cells").splitlines():
        assert line in output, f"missing '{line}' in:\n{output}"


def stat_counts(output):
    """Cells by type in the last statistics that Yosys printed."""
    found = re.findall(r"^ +(\d+) cells\n((?: +\d+ +\S+\n)*)", output, re.M)
    assert found, f"no cell statistics in:\n{output}"
    total, rows = found[-1]
    counts = {cell: int(count) for count, cell in re.findall(r"^ +(\d+) +(\S+)$", rows, re.M)}
    assert sum(counts.values()) == int(total), f"the cells do not add up to {total}:\n{rows}"
    return counts


def test_yosys_places_tie_cells_and_buffers(tree):
    make_build(tree)
    argv = yosys_command("hilomap")
    script = argv[argv.index("-p") + 1]
    written = re.search(r"write_verilog(?: -\w+)* ([^\s;]+)", script)
    assert written and written[1].startswith("build/"), script
    assert f"{written[1]} holds these four instances" in section()
    library = liberty.read(ROOT / re.search(r"abc -liberty ([^\s;]+)", script)[1])
    ours = {cell.name for cell in library.all("cell") if cell.attributes.get("dont_use") != "true"}

    code, output = run(argv, tree)
    assert code == 0, output
    shown = stat_counts(block("text", "mt_tielo"))
    assert stat_counts(output) == shown == {"mt_buf_2": 1, "mt_inv_1": 1, "mt_tiehi": 1, "mt_tielo": 1}, output

    netlist = (tree / written[1]).read_text()
    instances = re.findall(r"^\s*(\S+) \S+ \($", netlist, re.M)
    assert set(instances) <= ours and Counter(instances) == shown, netlist
    assert not re.search(r"^\s*assign\b", netlist, re.M), netlist

    # insbuf buffers every wire that abc and hilomap leave unless opt_clean has removed it first
    steps = "hilomap -hicell mt_tiehi HI -locell mt_tielo LO; opt_clean; insbuf"
    assert steps in script, script
    for changed, buffers in ((steps.replace("opt_clean; ", ""), 5), ("opt_clean; " + steps.replace("opt_clean; ", ""), 3)):
        code, output = run([word.replace(steps, changed) for word in argv], tree)
        assert code == 0, output
        assert stat_counts(output)["mt_buf_2"] == buffers, (changed, output)


def test_abc_fails_on_a_two_input_gate(tree):
    code, output = run(yosys_command("both.v"), tree)
    assert code != 0, output
    for line in block("text", "ABC failed").splitlines():
        assert line in output, f"missing '{line}' in:\n{output}"


def test_a_register_stays_a_yosys_cell(tree):
    code, output = run(yosys_command("register.v"), tree)
    assert code == 0, output
    shown = stat_counts(block("text", "$_DFF_P_"))
    assert stat_counts(output) == shown == {"$_DFF_P_": 1}, output
    assert not re.search(r"\bmt_\w+ cells", output), output


def test_the_planned_two_input_gates_are_named():
    keys, cells = planned_cells()
    gates = two_input_gates(cells)
    named = set(re.findall(r"\bplan:cell:(\w+)", section()))
    assert gates == named, f"signoff/pending plans {sorted(gates)}, the README names {sorted(named)}"
    for key in re.findall(r"\bplan:\w[\w:]*", section()):
        assert key in keys, f"README.md names {key}, which signoff/pending does not hold"


# OpenROAD

ROUTE = "build/route.tcl"


def route(script, folder, name="route.tcl"):
    build = make_build(folder)
    (build / name).write_text(script)
    argv = saved_as(ROUTE)
    return run([*argv[:-1], f"build/{name}"], folder)


def components(path, master):
    """(x, y) in um of every instance of master in a DEF."""
    text = path.read_text()
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    assert units, f"{path} gives no units"
    found = re.findall(rf"^\s*- \S+ {master} .*?\+ (?:FIXED|PLACED) \( (-?\d+) (-?\d+) \)", text, re.M)
    return sorted((int(x) / int(units[1]), int(y) / int(units[1])) for x, y in found)


def test_components_need_units_and_placements(tmp_path):
    path = tmp_path / "taps.def"
    path.write_text("UNITS DISTANCE MICRONS 1000 ;\nCOMPONENTS 2 ;\n"
                    "    - right mt_tap + SOURCE DIST + FIXED ( 42240 4620 ) FN ;\n"
                    "    - left mt_tap + SOURCE DIST + FIXED ( 4800 4620 ) N ;\nEND COMPONENTS\n")
    assert components(path, "mt_tap") == [(4.8, 4.62), (42.24, 4.62)]
    assert components(path, "mt_fill_1") == []
    path.write_text(path.read_text().replace("UNITS DISTANCE MICRONS 1000 ;\n", ""))
    with pytest.raises(AssertionError):
        components(path, "mt_tap")


def only_kit_warnings(output):
    """True when every warning is the router's about the kit's technology LEF."""
    warnings = re.findall(r"^\[WARNING (\S+)\] (.*)$", output, re.M)
    return all(code == "DRT-0349" and "LEF58_ENCLOSURE with no CUTCLASS is not supported" in text
               for code, text in warnings)


def test_only_kit_warnings_passes_the_router_on_the_kit_alone():
    kit = "[WARNING DRT-0349] LEF58_ENCLOSURE with no CUTCLASS is not supported. Skipping for layer Via1\n"
    assert only_kit_warnings("") and only_kit_warnings(kit + kit)
    assert not only_kit_warnings(kit + "[WARNING TAP-0001] something else\n")
    assert not only_kit_warnings("[WARNING DRT-0349] another message\n" + kit)


def rows_and_core(script):
    core = re.search(r"-core_area \{([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)\}", script)
    assert core, script
    left, bottom, right, top = map(float, core.groups())
    return left, bottom, right, top


def taps_by_row(path, script):
    left, bottom, _, _ = rows_and_core(script)
    rows = {}
    for x, y in components(path, "mt_tap"):
        rows.setdefault(round((y - bottom) / 4.62), []).append(round(x - left, 3))
    return rows


def test_openroad_taps_places_and_routes(tree):
    script = block("tcl", "detailed_route")
    assert script.splitlines()[:2] == [
        "read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef", "read_lef lef/meter_taps.lef"]
    assert re.search(r"^tapcell -distance 19\.2 -tapcell_master mt_tap -endcap_master mt_tap$", script, re.M), script
    platform = (ROOT / "block" / "platform" / "tapcell.tcl").read_text()
    assert re.search(r"^tapcell -distance 19\.2 -tapcell_master mt_tap -endcap_master mt_tap$", platform, re.M), platform
    netlist = (ROOT / re.search(r"^read_verilog (\S+)$", script, re.M)[1]).read_text()
    instances = re.findall(r"^\s*(mt_\w+)\s+\w+\s*\(", netlist, re.M)
    assert len(instances) == 8, instances
    written = re.search(r"^write_def (\S+)$", script, re.M)
    assert written and written[1].startswith("build/"), script

    code, output = route(script, tree)
    assert code == 0, output
    assert not re.search(r"\[ERROR|^Error", output, re.M) and only_kit_warnings(output), output
    assert "Added 4 rows of 80 site mt_site" in output, output
    assert re.search(rf"^Total cells:\s+{len(instances)}$", output, re.M), output
    assert re.search(r"^Total Placement Failures:\s+0$", output, re.M), output
    violations = re.findall(r"Number of violations = (\d+)\.", output)
    assert violations and violations[-1] == "0", output

    # The tap counts as the README gives them, and where the taps stand
    shown = block("text", "TAP-0004")
    assert all(line in output for line in shown.splitlines()), output
    counts = [int(number) for number in re.findall(r"Inserted (\d+) (?:endcaps|tapcells)\.", shown)]
    taps = taps_by_row(tree / written[1], script)
    total = sum(len(row) for row in taps.values())
    assert len(counts) == 2 and total == sum(counts), (counts, taps)
    assert f"{written[1]} therefore holds {total} mt_tap" in section()
    left, _, right, _ = rows_and_core(script)
    ends = [0.0, round(right - left - macros()["mt_tap"][0], 3)]
    assert "one 19.2 um from the core's left edge in the first, third and fourth rows" in section()
    assert taps == {0: ends[:1] + [19.2] + ends[1:], 1: ends, 2: ends[:1] + [19.2] + ends[1:],
                    3: ends[:1] + [19.2] + ends[1:]}, taps


def test_tapcell_without_endcaps_leaves_the_row_ends(tree):
    script = block("tcl", "detailed_route")
    assert "`-endcap_master` must be given" in section()
    plain = script.replace(" -endcap_master mt_tap", "")
    assert plain != script
    code, output = route(plain, tree, "no_endcaps.tcl")
    assert code == 0, output
    assert re.search(r"^\[INFO TAP-0005\] Inserted 3 tapcells\.$", output, re.M), output
    assert "endcaps" not in output and not re.search(r"\[(WARNING|ERROR) TAP", output), output
    assert "inserts only the three taps inside the rows, and the second row gets none" in section()
    written = re.search(r"^write_def (\S+)$", script, re.M)[1]
    assert taps_by_row(tree / written, script) == {0: [19.2], 2: [19.2], 3: [19.2]}


@pytest.mark.parametrize("site_first", [False, True])
def test_single_cell_files_in_name_order_fail_to_place(tree, site_first):
    script = block("tcl", "detailed_route")
    files = sorted((ROOT / "lef").glob("mt_*.lef"))
    site = ROOT / "lef" / "mt_site.lef"
    if site_first:
        files = [site] + [path for path in files if path != site]
    assert files.index(site) == (0 if site_first else 10)
    reads = "\n".join(f"read_lef {path.relative_to(ROOT)}" for path in files)
    code, output = route(script.replace("read_lef lef/meter_taps.lef", reads), tree, "single_files.tcl")
    if site_first:
        assert code == 0 and not re.search(r"\[ERROR", output) and only_kit_warnings(output), output
        return
    assert code != 0, output
    assert len(re.findall(r"\[WARNING ODB-0186\] macro mt_\w+ references unknown site mt_site", output)) == 10, output
    assert "[WARNING IFP-0052]" in output and "[ERROR DPL-0036] Detailed placement failed." in output, output


# Icarus

def simulate(folder, commands):
    make_build(folder)
    output = ""
    for argv in commands:
        code, text = run(argv, folder)
        assert code == 0, text
        output += text
    return output


def commands(word):
    lines = block("sh", word).splitlines()
    assert [line.split()[0] for line in lines] == ["iverilog", "vvp"], lines
    steps = [shlex.split(line) for line in lines]
    compiled = steps[0][steps[0].index("-o") + 1]
    assert compiled.startswith("build/") and steps[1][-1] == compiled, steps
    return steps


def delays(output):
    """The time from each edge of a to the change of y that follows it, in ns, by the edge of a."""
    lines = [(float(time), a, y) for time, a, y in re.findall(r"^(\d+\.\d+) ns a = ([01x]) y = ([01x])$", output, re.M)]
    assert lines, f"the testbench printed nothing:\n{output}"
    found = {}
    for at, (before, edge) in enumerate(zip(lines, lines[1:])):
        if edge[1] == before[1]:
            continue
        kind = {"1": "rise", "0": "fall"}[edge[1]]
        if edge[2] != before[2]:
            found[kind] = 0.0
            continue
        later = lines[at + 2] if at + 2 < len(lines) else None
        assert later and later[1] == edge[1] and later[2] != edge[2], f"y does not follow the {kind} of a at {edge[0]} ns:\n{output}"
        found[kind] = round(later[0] - edge[0], 6)
    assert set(found) == {"rise", "fall"}, output
    return found


def specify_delays(cell):
    """(rise, fall) of the one specify path of a cell's model."""
    text = (ROOT / "verilog" / f"{cell}.v").read_text()
    paths = re.findall(r"^\s*\((\w+) => (\w+)\) = \((\d+\.\d+), (\d+\.\d+)\);$", text, re.M)
    assert len(paths) == 1, f"{cell}.v has {len(paths)} specify paths, not one"
    return float(paths[0][2]), float(paths[0][3])


def chain_by_hand():
    """Delay of the chain from the models, each rounded to their 1 ps as Icarus does."""
    cells = re.findall(r"^\s*(mt_\w+) \w+ \(", (ROOT / "tests" / "cases" / "readme" / "chain.v").read_text(), re.M)
    assert cells == ["mt_inv_1", "mt_buf_4"], cells
    (inverter_rise, inverter_fall), (buffer_rise, buffer_fall) = map(specify_delays, cells)
    return {"rise": round(round(inverter_fall, 3) + round(buffer_fall, 3), 6),
            "fall": round(round(inverter_rise, 3) + round(buffer_rise, 3), 6)}


def test_specify_delays_are_the_stated_liberty_entries():
    text = section()
    stated = re.search(r"(mt_\w+), for example, has `\((\w+) => (\w+)\) = \((\S+), (\S+)\)`", text)
    assert stated, "'Using the library' gives no example of a specify path"
    assert "at 0.1 ns input slew" in text and "nearest four times the cell's own input capacitance" in text
    cell, source, target = stated[1], stated[2], stated[3]
    assert specify_delays(cell) == (float(stated[4]), float(stated[5]))

    library = liberty.read(ROOT / "lib" / "mt_typ_3p30V_25C.lib").one("cell", cell)
    capacitance = float(library.one("pin", source).get("capacitance"))
    timing = library.one("pin", target).one("timing")
    for kind, value in zip(("cell_rise", "cell_fall"), specify_delays(cell)):
        slews, loads, values = timing.one(kind).table()
        row, column = abs(slews - 0.1).argmin(), abs(loads - 4 * capacitance).argmin()
        assert round(float(values[row, column]), 4) == value, (kind, value)


def test_icarus_uses_the_specify_delays(tree):
    steps = commands("chain_tb.v")
    assert "-gspecify" in steps[0]
    output = simulate(tree, steps)
    shown = block("text", "10.406 ns").splitlines()
    printed = [line for line in output.splitlines() if " ns a = " in line]
    assert printed == shown, output
    expected = chain_by_hand()
    assert delays(output) == expected and expected["rise"] != expected["fall"], (output, expected)

    # Without -gspecify the paths are ignored
    output = simulate(tree, [[word for word in argv if word != "-gspecify"] for argv in steps])
    assert delays(output) == {"rise": 0.0, "fall": 0.0}, output


def edge_arrivals(output):
    """OpenSTA's data arrival time by the edge of port a that starts the path."""
    found = {}
    for report in output.split("Startpoint:")[1:]:
        edge = re.search(r"([\^v]) a \(in\)$", report, re.M)
        arrival = re.search(r"^\s+(\d+\.\d+)\s+data arrival time", report, re.M)
        assert edge and arrival, f"a path report without its edge or arrival time:\n{report}"
        found[{"^": "rise", "v": "fall"}[edge[1]]] = float(arrival[1])
    assert set(found) == {"rise", "fall"}, output
    return found


def write_sdf(folder, script):
    """OpenSTA's report of the README's sdf.tcl, run as written, and the path of the SDF that it writes."""
    build = make_build(folder)
    (build / "sdf.tcl").write_text(script)
    code, report = run(saved_as("build/sdf.tcl"), folder)
    assert code == 0 and not re.search(r"^(Error|Warning)", report, re.M), report
    written = re.search(r"^write_sdf(?: -\w+)* (\S+)$", script, re.M)
    assert written and written[1].startswith("build/"), script
    testbench = (ROOT / "tests" / "cases" / "readme" / "chain_sdf_tb.v").read_text()
    assert f'$sdf_annotate("{written[1]}", dut);' in testbench, f"chain_sdf_tb.v does not read {written[1]}"
    return report, written[1]


def test_icarus_takes_opensta_delays_with_tmax(tree):
    report, sdf_path = write_sdf(tree, block("tcl", "write_sdf"))
    timed = edge_arrivals(report)
    sdf = (tree / sdf_path).read_text()

    # Every triple is min::max with an empty typical field, header and delays alike
    triples = re.findall(r"[( ]([\d.]*:[\d.]*:[\d.]*)\)", sdf)
    assert len(re.findall(r"\(IOPATH ", sdf)) == 2 and len(triples) == 9, sdf
    assert all(re.fullmatch(r"\d+\.\d{3}::\d+\.\d{3}", triple) for triple in triples), triples

    # Two cells, each rounded to 3 decimals in the SDF, and the report's 4 decimals
    tolerance = 2 * 0.0005 + 0.00005
    assert abs(timed["rise"] - timed["fall"]) > tolerance, timed
    steps = commands("chain_sdf_tb.v")
    assert "-Tmax" in steps[0]
    output = simulate(tree, steps)
    assert not re.search(r"error|warning", output, re.I), output
    annotated = delays(output)
    for edge in ("rise", "fall"):
        assert abs(annotated[edge] - timed[edge]) <= tolerance, (edge, annotated, timed)

    # Without -Tmax the models keep their own delays, and only the header complains
    output = simulate(tree, [[word for word in argv if word != "-Tmax"] for argv in steps])
    fixed = chain_by_hand()
    assert delays(output) == fixed, output
    assert all(abs(fixed[edge] - timed[edge]) > tolerance for edge in fixed), (fixed, timed)
    errors = re.findall(r"^.*(?:error|warning).*$", output, re.I | re.M)
    complaints = [re.fullmatch(rf"SDF ERROR: {re.escape(sdf_path)}:(\d+): Chosen value not defined\.", line) for line in errors]
    assert errors and all(complaints), errors
    keywords = [sdf.splitlines()[int(line[1]) - 1].split()[0] for line in complaints]
    assert keywords == ["(VOLTAGE", "(TEMPERATURE"], keywords


def test_include_typ_fills_the_typical_field(tree):
    script = block("tcl", "write_sdf")
    _, sdf_path = write_sdf(tree, script.replace("write_sdf ", "write_sdf -include_typ "))
    sdf = (tree / sdf_path).read_text()
    triples = re.findall(r"\((\d+\.\d+):(\d+\.\d+):(\d+\.\d+)\)", " ".join(re.findall(r"\(IOPATH .*$", sdf, re.M)))
    assert len(triples) == 4, sdf
    assert all(abs(float(typical) - (float(low) + float(high)) / 2) <= 0.0005 for low, typical, high in triples), triples


# KLayout

def registration():
    match = re.search(r"registers a library named (\w+) with \w+ PCells: (.*?)\.\s", section(), re.S)
    assert match, "'Using the library' does not say which library and PCells pcells/library.py registers"
    pcells = {name: set(re.findall(r"\w+", inner)) - {"parameters", "and"}
              for name, inner in re.findall(r"(mt_\w+)(?: \(([^)]*)\))?", match[2])}
    return match[1], pcells


def test_klayout_loads_the_library(tree):
    name, pcells = registration()
    argv = indented("klayout -e -rm pcells/library.py")
    check = tree.parent / "check.py"
    check.write_text(
        "import pya\n"
        f"library = pya.Library.library_by_name({name!r})\n"
        "for pcell in sorted(library.layout().pcell_names()):\n"
        "    declaration = library.layout().pcell_declaration(pcell)\n"
        "    print('pcell', pcell, *sorted(parameter.name for parameter in declaration.get_parameters()))\n")

    # Batch mode instead of the editor, so that no display is needed
    code, output = run([word if word != "-e" else "-b" for word in argv] + ["-r", str(check)], tree)
    assert code == 0, output
    loaded = {words[1]: set(words[2:]) for words in map(str.split, output.splitlines()) if words[:1] == ["pcell"]}
    assert loaded == pcells, output
    assert {pcell for pcell, _ in mapping().values()} == set(pcells)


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

def test_make_test_runs_the_three_configurations():
    makefile = (ROOT / "Makefile").read_text()
    configurations = dict(re.findall(r"^(CONFIG|CENTRAL_CONFIG|STRUCTURES_CONFIG) := (\S+)$", makefile, re.M))
    assert set(configurations) == {"CONFIG", "CENTRAL_CONFIG", "STRUCTURES_CONFIG"}, configurations
    recipe = re.search(r"^test:\n((?:\t.*\n)+)", makefile, re.M)
    assert recipe, "the Makefile has no test target"
    assert "$(MAKE) signoff-central" in recipe[1] and "signoff run $(CONFIG)" in recipe[1]
    assert "signoff run $(STRUCTURES_CONFIG)" in recipe[1]
    assert re.search(r"^signoff-central:\n\t\$\(PYTHON\) tools/gate\.py -- signoff run \$\(CENTRAL_CONFIG\)$", makefile, re.M)
    sentence = re.search(r"`make test` runs signoff three times, (.*?)\.\s", section())
    assert sentence, "'Signoff and open items' does not say which runs make test makes"
    named = re.findall(r"\((signoff/\w+\.toml)\)", sentence[1])
    order = [configurations[key] for key in ("CENTRAL_CONFIG", "CONFIG", "STRUCTURES_CONFIG")]
    assert named == order, (named, order)


# The targets of the list that need no build first, in the order a user would type them
@pytest.mark.parametrize("targets", [["pin-access"], ["arrays", "array-qa"], ["datasheets"]])
def test_make_targets_that_need_no_build(tree, targets):
    for target in targets:
        code, output = run(indented(f"make {target}", setting_up()), tree)
        assert code == 0, output


def test_make_tap_qa_case_checks_the_at_limit_case(tree):
    argv = indented("make tap-qa-case CASE=at_limit", setting_up())
    code, output = run(argv, tree)
    assert code == 0, output
    assert "every NMOS and PMOS diffusion lies within 19.024 um of a tie of mt_tap" in output
    assert re.search(r"^NMOS\s+\d+\s+18\.993\s", output, re.M) and re.search(r"^PMOS\s+\d+\s+19\.024\s", output, re.M), output


def test_make_tap_qa_case_fails_the_case_a_site_too_far(tree):
    sentence = re.search(r"so `(make tap-qa-case CASE=nmos_far)` fails on one NMOS diffusion ([\d.]+) um", chapter("Routed block"))
    assert sentence, "the README does not say what make tap-qa-case gives on nmos_far"
    code, output = run(shlex.split(sentence[1]), tree)
    assert code != 0
    assert re.search(rf"^NMOS\s+\d+\s+{re.escape(sentence[2])}\s", output, re.M), output
    assert "1 NMOS and 0 PMOS diffusions beyond 19.024 um of a tie" in output


def test_open_items_are_shown_by_make_pending(tree):
    argv = indented("make pending")
    code, output = run(argv, tree)
    assert code == 0, output
    assert output == (tree / "signoff" / "pending").read_text(), output
    assert "signoff/pending" in section()


def verdict_names():
    path = ROOT / "tools" / "verdicts.py"
    specification = importlib.util.spec_from_file_location("verdicts", path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return [f"SIGNOFF {verdict}" for verdict in module.VERDICTS]


def help_verdicts(help_text):
    """Each verdict that `signoff help` names under 'The verdict', with the exit code it gives or None."""
    part = re.search(r"^## The verdict\n(.*?)(?=^## |\Z)", help_text, re.M | re.S)
    assert part, f"signoff help has no section 'The verdict':\n{help_text}"
    pieces = re.split(r"(SIGNOFF [A-Z]+)", part[1])
    found = {}
    for name, text in zip(pieces[1::2], pieces[2::2]):
        stated = re.search(r"exit (\d)", text, re.I)
        found[name] = int(stated[1]) if stated else None
    assert found, part[1]
    return found


def test_help_verdicts_reads_exit_codes():
    text = "## The verdict\nThe last line is one of:\n- SIGNOFF PASS: passed.\n- SIGNOFF OPEN: pending. Exit 0.\n" \
           "- SIGNOFF FAIL (exit 1), or SIGNOFF ERROR for a bad file (exit 2).\n\n## Configuration\nexit 3\n"
    assert help_verdicts(text) == {"SIGNOFF PASS": None, "SIGNOFF OPEN": 0, "SIGNOFF FAIL": 1, "SIGNOFF ERROR": 2}
    for garbled in ("## Verdicts\n- SIGNOFF PASS: passed.\n", "## The verdict\nnone here\n"):
        with pytest.raises(AssertionError):
            help_verdicts(garbled)


def test_verdicts_agree_with_signoff_help():
    code, help_text = run(["signoff", "help"], ROOT)
    assert code == 0, help_text
    stated = help_verdicts(help_text)
    rows = table(r"\|\s*verdict\s*\|\s*meaning\s*\|\s*exit code\s*\|")
    shown = [row[0] for row in rows]
    assert set(shown) == set(stated) == set(verdict_names()), (shown, stated, verdict_names())
    assert shown[:2] == ["SIGNOFF PASS", "SIGNOFF OPEN"], shown
    for verdict, meaning, exit_code in rows:
        # tools/gate.py fails a run that exits other than 0, so PASS exits 0 where the help states no code
        expected = stated[verdict] if stated[verdict] is not None else 0
        assert exit_code == str(expected), (verdict, exit_code, expected)
    partial = dict((row[0], row[1]) for row in rows)["SIGNOFF PARTIAL"]
    assert "`--only`" in partial and "`--early`" in partial, partial

    gate = (ROOT / "tools" / "gate.py").read_text()
    assert re.search(r'^VERDICT = "SIGNOFF PASS"$', gate, re.M)
    assert "tools/gate.py, which passes SIGNOFF PASS only" in section()
