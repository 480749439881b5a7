"""The Makefile's library targets rebuild only what changed, on a copy of the project with its built views."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILT = ["build/gds/*.gds", "build/extracted/*.spice", "build/lef/*.lef", "build/lib/*.lib", "build/verilog/*.v", "build/cdl/*.cdl",
         "build/char/*/*/result.json"]
RUNS = "build/runs/characterisation/ngspice.tsv"
CHANGED = "mt_tiehi"


# A make of the CI stages around this one must not lend it its flags
ALONE = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}


def make(folder, *targets):
    result = subprocess.run(["make", "--no-print-directory", *targets, "JOBS=2"], cwd=folder, capture_output=True, text=True,
                            env=ALONE, timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout + result.stderr


def runs(folder):
    """The ngspice runs of the last characterisation, as the folders they ran in."""
    return [line.split("\t")[1].split()[-1] for line in (folder / RUNS).read_text().splitlines()]


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    """A copy of the sources and of the built library, with their times, on which `make` has nothing to do."""
    if subprocess.run(["make", "-q", "all"], cwd=ROOT, capture_output=True, env=ALONE).returncode != 0:
        pytest.fail("the library in build/ is not up to date with its sources; run make first")
    folder = tmp_path_factory.mktemp("project")
    listed = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT, capture_output=True, text=True, check=True)
    paths = [Path(line) for line in listed.stdout.splitlines() if (ROOT / line).is_file()]
    paths += [path.relative_to(ROOT) for pattern in BUILT for path in sorted(ROOT.glob(pattern))]
    for path in paths:
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / path, folder / path)
    return folder


def test_a_second_make_does_nothing(project):
    output = make(project, "all")
    assert "Nothing to be done for 'all'" in output, output
    assert not (project / RUNS).exists()


def test_a_changed_schematic_extracts_that_cell_only(project):
    schematic = project / "cells" / f"{CHANGED}.cdl"
    schematic.write_text(schematic.read_text() + "* a comment that changes nothing drawn\n")
    output = make(project, "all")
    assert re.findall(r"signoff extract \S+ (\S+)", output) == [CHANGED], output
    # The extracted netlist is the same, so its stored results stand
    assert runs(project) == []
    assert "Nothing to be done for 'all'" in make(project, "all")


def test_a_changed_netlist_recharacterises_that_cell_only(project):
    netlist = project / "build/extracted" / f"{CHANGED}.spice"
    text = netlist.read_text()
    capacitance = re.search(r"^(Cw\d+ \S+ \S+ )(\S+)$", text, re.M)
    assert capacitance, f"{netlist.name} has no wire capacitance to change"
    netlist.write_text(text.replace(capacitance[0], f"{capacitance[1]}{float(capacitance[2]) * 1.5:.4g}"))
    libraries = sorted(project.glob("build/lib/*.lib"))
    before = {path: path.stat().st_mtime_ns for path in libraries}

    output = make(project, "all")
    assert "signoff extract" not in output and "make_lef.py" not in output, output
    ran = runs(project)
    # A tie cell has no input to sweep, so it has one leakage run a corner
    assert len(ran) == 3 and all(f"/{CHANGED}/" in folder for folder in ran), ran
    assert all(path.stat().st_mtime_ns > before[path] for path in libraries)
    assert "Nothing to be done for 'all'" in make(project, "all")


def test_the_makefile_names_the_corners_of_the_configuration():
    sys.path.insert(0, str(ROOT))
    from char import spice

    result = subprocess.run(["make", "-s", "--eval", "show:\n\t@echo $(CORNERS)\n\t@echo $(TYPICAL)", "show"], cwd=ROOT,
                            capture_output=True, text=True, env=ALONE)
    corners, typical = (line.split() for line in result.stdout.split("\n")[:2])
    assert corners == [corner.name for corner in spice.corners()], result.stderr
    assert typical == [corner.name for corner in spice.corners() if corner.process == "tt"]
