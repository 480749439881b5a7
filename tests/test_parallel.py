"""make pytest and the worker groups of tests/conftest.py, each on a small suite of its own."""

import os
import shutil
import subprocess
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


@pytest.fixture(scope="module")
def recipe():
    result = subprocess.run(["make", "-n", "--no-print-directory", "pytest", "JOBS=2"], cwd=ROOT, capture_output=True,
                            text=True, env=CLEAN, timeout=60)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.strip().splitlines()
    assert len(lines) == 1 and " -m pytest " in lines[0], lines
    return lines[0]


def suite(folder, files):
    """folder, holding the project's pytest configuration and conftest.py and a tests/ folder with the given files."""
    shutil.copy(ROOT / "pytest.ini", folder)
    (folder / "tests").mkdir()
    shutil.copy(ROOT / "tests" / "conftest.py", folder / "tests")
    for name, text in files.items():
        (folder / "tests" / name).write_text(text)
    return folder


def make_pytest(folder, recipe, **variables):
    """The exit code and output of the recipe, run in a shell as make runs it."""
    environment = CLEAN | {"PYTEST_ADDOPTS": f"--basetemp={folder / 'base'}"} | variables
    result = subprocess.run(["sh", "-c", recipe], cwd=folder, capture_output=True, text=True, env=environment, timeout=120)
    return result.returncode, result.stdout + result.stderr


def test_the_tests_run_in_workers(tmp_path, recipe):
    code, output = make_pytest(suite(tmp_path, {"test_shared.py": SHARED}), recipe)
    assert code == 0 and "1 passed" in output, output


def test_a_failure_fails(tmp_path, recipe):
    code, output = make_pytest(suite(tmp_path, {"test_shared.py": SHARED.replace('" in', '" not in')}), recipe)
    assert code != 0 and "1 failed" in output, output


def test_no_tests_fails(tmp_path, recipe):
    code, output = make_pytest(suite(tmp_path, {}), recipe)
    assert code != 0, output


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
