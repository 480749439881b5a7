"""The examples in README.md's "Using the library" run as they are written there."""

import os
import re
import shlex
import shutil
import subprocess
import sys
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


def run(argv, folder=ROOT):
    assert shutil.which(argv[0]), f"{argv[0]} is not on the PATH"
    result = subprocess.run(argv, cwd=folder, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


# Setting up

def setting_up():
    match = re.search(r"^## Setting up\n(.*?)(?=^## |\Z)", README.read_text(), re.M | re.S)
    assert match, "README.md has no section '## Setting up'"
    return match[1]


def test_setting_up_installs_what_ci_installs():
    shown = [line.split("#")[0].split() for line in re.findall(r"^    (\S.*)$", setting_up(), re.M)]
    ci = (ROOT / ".ci" / "run").read_text()
    assert ["python3", "-m", "pip", "install", "-r", "requirements.txt"] in shown, shown
    assert re.search(r"^\s*python3 -m pip install (-\S+ )*-r requirements\.txt$", ci, re.M), ci
    assert ["apt-get", "install", "make", "rsync"] in shown, shown
    assert re.search(r"^\s*apt-get install (-\S+ )*make rsync$", ci, re.M), ci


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


def test_report_power_gives_figures_for_the_first_corner_only(tmp_path):
    corners = block("tcl", "define_corners")
    appended = block("tcl", "report_power -corner")
    named = re.findall(r"^report_power -corner (\S+)$", appended, re.M)
    assert named == ["typ", "slow", "fast"], appended
    files = dict(re.findall(r"^read_liberty -corner (\S+) (\S+)$", corners, re.M))

    single = block("tcl", "report_power\n")
    written = re.fullmatch(r"read_liberty (\S+)", single.splitlines()[0])
    assert written and written[1] == files["slow"], single
    alone = {}
    for corner, path in files.items():
        totals = power_totals(sta(single.replace(written[1], path), tmp_path))
        assert len(totals) == 1 and totals[0][3] > 0, (corner, totals)
        alone[corner] = totals[0]
    assert len(set(alone.values())) == 3, alone

    # As written, then with each of the other corners asked for first
    for first in named:
        order = [first] + [corner for corner in named if corner != first]
        lines = appended if first == named[0] else "".join(f"report_power -corner {corner}\n" for corner in order)
        totals = power_totals(sta(corners + "\n" + lines, tmp_path))
        assert len(totals) == 3, totals
        assert totals[0] == alone[first], (order, totals, alone)
        assert all(value == 0 for later in totals[1:] for value in later), (order, totals)


def test_switching_power_by_hand(tmp_path):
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
    (_, switching, _, _), = power_totals(sta(single, tmp_path))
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


def workspace(folder):
    """folder, with the project's views and cases linked in, for examples that write files."""
    for name in ("lib", "verilog", "tests"):
        (folder / name).symlink_to(ROOT / name)
    return folder


def stat_counts(output):
    """Cells by type in the last statistics that Yosys printed."""
    found = re.findall(r"^ +(\d+) cells\n((?: +\d+ +\S+\n)*)", output, re.M)
    assert found, f"no cell statistics in:\n{output}"
    total, rows = found[-1]
    counts = {cell: int(count) for count, cell in re.findall(r"^ +(\d+) +(\S+)$", rows, re.M)}
    assert sum(counts.values()) == int(total), f"the cells do not add up to {total}:\n{rows}"
    return counts


def test_yosys_places_tie_cells_and_buffers(tmp_path):
    folder = workspace(tmp_path)
    argv = yosys_command("hilomap")
    script = argv[argv.index("-p") + 1]
    written = re.search(r"write_verilog(?: -\w+)* ([^\s;]+)", script)
    assert written, script
    library = liberty.read(ROOT / re.search(r"abc -liberty ([^\s;]+)", script)[1])
    ours = {cell.name for cell in library.all("cell") if cell.attributes.get("dont_use") != "true"}

    code, output = run(argv, folder)
    assert code == 0, output
    shown = stat_counts(block("text", "mt_tielo"))
    assert stat_counts(output) == shown == {"mt_buf_2": 1, "mt_inv_1": 1, "mt_tiehi": 1, "mt_tielo": 1}, output

    netlist = (folder / written[1]).read_text()
    instances = re.findall(r"^\s*(\S+) \S+ \($", netlist, re.M)
    assert set(instances) <= ours and Counter(instances) == shown, netlist
    assert not re.search(r"^\s*assign\b", netlist, re.M), netlist

    # insbuf buffers every wire that abc and hilomap leave unless opt_clean has removed it first
    steps = "hilomap -hicell mt_tiehi HI -locell mt_tielo LO; opt_clean; insbuf"
    assert steps in script, script
    for changed, buffers in ((steps.replace("opt_clean; ", ""), 5), ("opt_clean; " + steps.replace("opt_clean; ", ""), 3)):
        code, output = run([word.replace(steps, changed) for word in argv], folder)
        assert code == 0, output
        assert stat_counts(output)["mt_buf_2"] == buffers, (changed, output)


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


# OpenROAD

def openroad_command():
    found = re.findall(r"run with `(openroad [^`]*)`", section())
    assert len(found) == 1, f"'Using the library' should show one openroad command, not {found}"
    return shlex.split(found[0])


def place(script, folder):
    path = folder / "place.tcl"
    path.write_text(script)
    argv = openroad_command()
    assert argv[-1] == "place.tcl", argv
    return run([*argv[:-1], str(path)])


def test_openroad_places_the_netlist(tmp_path):
    script = block("tcl", "detailed_placement")
    assert script.splitlines()[:2] == [
        "read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef", "read_lef lef/meter_taps.lef"]
    netlist = (ROOT / re.search(r"^read_verilog (\S+)$", script, re.M)[1]).read_text()
    instances = re.findall(r"^\s*(mt_\w+)\s+\w+\s*\(", netlist, re.M)
    assert len(instances) == 8, instances

    code, output = place(script, tmp_path)
    assert code == 0, output
    assert not re.search(r"\[(WARNING|ERROR)|^Error", output, re.M), output
    assert "Added 4 rows of 40 site mt_site" in output, output
    assert re.search(rf"^Total cells:\s+{len(instances)}$", output, re.M), output
    assert re.search(r"^Total Placement Failures:\s+0$", output, re.M), output


@pytest.mark.parametrize("site_first", [False, True])
def test_single_cell_files_in_name_order_fail_to_place(tmp_path, site_first):
    script = block("tcl", "detailed_placement")
    files = sorted((ROOT / "lef").glob("mt_*.lef"))
    site = ROOT / "lef" / "mt_site.lef"
    if site_first:
        files = [site] + [path for path in files if path != site]
    assert files.index(site) == (0 if site_first else 10)
    reads = "\n".join(f"read_lef {path.relative_to(ROOT)}" for path in files)
    code, output = place(script.replace("read_lef lef/meter_taps.lef", reads), tmp_path)
    if site_first:
        assert code == 0 and not re.search(r"\[(WARNING|ERROR)", output), output
        return
    assert code != 0, output
    assert len(re.findall(r"\[WARNING ODB-0186\] macro mt_\w+ references unknown site mt_site", output)) == 10, output
    assert "[WARNING IFP-0052]" in output and "[ERROR DPL-0036] Detailed placement failed." in output, output


# Icarus

def inline(command):
    assert f"`{command}`" in section(), f"'Using the library' does not show `{command}`"
    return shlex.split(command)


def simulate(folder, commands):
    output = ""
    for argv in commands:
        code, text = run(argv, folder)
        assert code == 0, text
        output += text
    return output


def commands(word):
    lines = block("sh", word).splitlines()
    assert [line.split()[0] for line in lines] == ["iverilog", "vvp"], lines
    return [shlex.split(line) for line in lines]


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


def test_icarus_uses_the_specify_delays(tmp_path):
    folder = workspace(tmp_path)
    steps = commands("chain_tb.v")
    assert "-gspecify" in steps[0]
    output = simulate(folder, steps)
    shown = block("text", "10.406 ns").splitlines()
    printed = [line for line in output.splitlines() if " ns a = " in line]
    assert printed == shown, output
    expected = chain_by_hand()
    assert delays(output) == expected and expected["rise"] != expected["fall"], (output, expected)

    # Without -gspecify the paths are ignored
    output = simulate(folder, [[word for word in argv if word != "-gspecify"] for argv in steps])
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


def test_icarus_takes_opensta_delays_with_tmax(tmp_path):
    folder = workspace(tmp_path)
    script = block("tcl", "write_sdf")
    (folder / "sdf.tcl").write_text(script)
    code, report = run(inline("sta -no_init -exit sdf.tcl"), folder)
    assert code == 0 and not re.search(r"^(Error|Warning)", report, re.M), report
    timed = edge_arrivals(report)
    sdf = (folder / "chain.sdf").read_text()

    # Every triple is min::max with an empty typical field, header and delays alike
    triples = re.findall(r"[( ]([\d.]*:[\d.]*:[\d.]*)\)", sdf)
    assert len(re.findall(r"\(IOPATH ", sdf)) == 2 and len(triples) == 9, sdf
    assert all(re.fullmatch(r"\d+\.\d{3}::\d+\.\d{3}", triple) for triple in triples), triples

    # Two cells, each rounded to 3 decimals in the SDF, and the report's 4 decimals
    tolerance = 2 * 0.0005 + 0.00005
    assert abs(timed["rise"] - timed["fall"]) > tolerance, timed
    steps = commands("chain_sdf_tb.v")
    assert "-Tmax" in steps[0]
    output = simulate(folder, steps)
    assert not re.search(r"error|warning", output, re.I), output
    annotated = delays(output)
    for edge in ("rise", "fall"):
        assert abs(annotated[edge] - timed[edge]) <= tolerance, (edge, annotated, timed)

    # Without -Tmax the models keep their own delays, and only the header complains
    output = simulate(folder, [[word for word in argv if word != "-Tmax"] for argv in steps])
    fixed = chain_by_hand()
    assert delays(output) == fixed, output
    assert all(abs(fixed[edge] - timed[edge]) > tolerance for edge in fixed), (fixed, timed)
    errors = re.findall(r"^.*(?:error|warning).*$", output, re.I | re.M)
    complaints = [re.fullmatch(r"SDF ERROR: chain\.sdf:(\d+): Chosen value not defined\.", line) for line in errors]
    assert errors and all(complaints), errors
    keywords = [sdf.splitlines()[int(line[1]) - 1].split()[0] for line in complaints]
    assert keywords == ["(VOLTAGE", "(TEMPERATURE"], keywords


def test_include_typ_fills_the_typical_field(tmp_path):
    folder = workspace(tmp_path)
    script = block("tcl", "write_sdf")
    (folder / "sdf.tcl").write_text(script.replace("write_sdf ", "write_sdf -include_typ "))
    code, report = run(inline("sta -no_init -exit sdf.tcl"), folder)
    assert code == 0, report
    sdf = (folder / "chain.sdf").read_text()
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
    path = ROOT / "lef" / "meter_taps.lef"
    for name, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1", path.read_text(), re.M | re.S):
        size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", body)
        assert size, f"{path}: {name} has no SIZE"
        assert name not in sizes, f"{path}: {name} twice"
        sizes[name] = (float(size[1]), float(size[2]))
    assert sizes, f"{path} holds no macro"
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
