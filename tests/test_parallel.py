"""make pytest and the marker alone of tests/conftest.py, each on a small suite of its own."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# The runs below are of their own, so they must not take the settings of the pytest or make that runs this file
CLEAN = {key: value for key, value in os.environ.items()
         if not key.startswith(("PYTEST_", "MAKE")) and key not in ("MFLAGS", "MAKELEVEL")}

SHARED = """import os

def test_shared():
    assert "PYTEST_XDIST_WORKER" in os.environ
"""

ALONE = """import os
import pytest

@pytest.mark.alone
def test_alone():
    assert "PYTEST_XDIST_WORKER" not in os.environ
"""


@pytest.fixture(scope="module")
def recipe():
    result = subprocess.run(["make", "-n", "--no-print-directory", "pytest", "JOBS=2"], cwd=ROOT, capture_output=True,
                            text=True, env=CLEAN, timeout=60)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.strip().splitlines()
    assert len(lines) == 2 and all(" -m pytest " in line for line in lines), lines
    return lines


def suite(folder, files):
    """folder, holding the project's pytest configuration and conftest.py and a tests/ folder with the given files."""
    shutil.copy(ROOT / "pytest.ini", folder)
    (folder / "tests").mkdir()
    shutil.copy(ROOT / "tests" / "conftest.py", folder / "tests")
    for name, text in files.items():
        (folder / "tests" / name).write_text(text)
    return folder


def run(folder, argv, **variables):
    environment = CLEAN | {"PYTEST_ADDOPTS": f"--basetemp={folder / 'base'}"} | variables
    result = subprocess.run(argv, cwd=folder, capture_output=True, text=True, env=environment, timeout=120)
    return result.returncode, result.stdout + result.stderr


def make_pytest(folder, recipe, **variables):
    """The exit code and output of the recipe's lines, run as make runs them: each in a shell, up to the first failure."""
    output = ""
    for line in recipe:
        code, printed = run(folder, ["sh", "-c", line], **variables)
        output += printed
        if code:
            return code, output
    return 0, output


def test_workers_first_then_alone(tmp_path, recipe):
    code, output = make_pytest(suite(tmp_path, {"test_shared.py": SHARED, "test_alone.py": ALONE}), recipe)
    assert code == 0, output
    assert output.count("1 passed") == 2, output


def test_a_suite_with_nothing_alone_passes(tmp_path, recipe):
    code, output = make_pytest(suite(tmp_path, {"test_shared.py": SHARED}), recipe)
    assert code == 0, output
    assert "1 passed" in output and "1 deselected" in output, output


@pytest.mark.parametrize("files", [
    {"test_shared.py": SHARED.replace('" in', '" not in'), "test_alone.py": ALONE},
    {"test_shared.py": SHARED, "test_alone.py": ALONE.replace('" not in', '" in')},
    {"test_shared.py": SHARED, "test_alone.py": ALONE.replace("import pytest", "import pytest, nowhere")},
])
def test_a_failure_in_either_run_fails(tmp_path, recipe, files):
    code, output = make_pytest(suite(tmp_path, files), recipe)
    assert code != 0, output


def test_no_tests_fails(tmp_path, recipe):
    code, output = make_pytest(suite(tmp_path, {}), recipe)
    assert code != 0, output


def test_a_misspelt_marker_fails(tmp_path, recipe):
    code, output = make_pytest(suite(tmp_path, {"test_alone.py": ALONE.replace("mark.alone", "mark.alon")}), recipe)
    assert code != 0 and "'alon' not found in `markers`" in output, output


# A listed miss fails on its own, so it must be refused before it runs or its refusal would count as the miss
@pytest.mark.parametrize("text", [ALONE, ALONE.replace("@pytest.mark.alone", "@pytest.mark.alone\n@pytest.mark.xfail(strict=True)")])
def test_a_test_marked_alone_is_refused_in_a_worker(tmp_path, text):
    code, output = run(suite(tmp_path, {"test_alone.py": text}), [sys.executable, "-m", "pytest", "-q", "-n", "2", "tests"])
    assert code == 4 and "test_alone is marked alone and must not run in an xdist worker" in output, output


# One worker for the readers of each long simulation

READERS = """import os
import pytest

def counted(name):
    with open(os.environ["COUNT"], "a") as handle:
        handle.write(name + "\\n")
    return name

@pytest.fixture(scope="module")
def clock_bench_output():
    return counted("clock")

@pytest.fixture(scope="module")
def chains():
    found = {}
    def run(cell):
        if cell not in found:
            found[cell] = counted(cell)
        return found[cell]
    return run

@pytest.mark.parametrize("index", range(4))
def test_clock(clock_bench_output, index):
    assert clock_bench_output == "clock"

@pytest.mark.parametrize("cell", ["mt_inv_1", "mt_buf_2"])
@pytest.mark.parametrize("index", range(3))
def test_chain(chains, cell, index):
    assert chains(cell) == cell
"""


def test_each_long_simulation_runs_once(tmp_path, recipe):
    code, output = make_pytest(suite(tmp_path, {"test_readers.py": READERS}), recipe, COUNT=str(tmp_path / "count"))
    assert code == 0 and "10 passed" in output, output
    assert sorted((tmp_path / "count").read_text().split()) == ["clock", "mt_buf_2", "mt_inv_1"]
