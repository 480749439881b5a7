"""make pytest and the shared fixtures of tests/conftest.py, each on a small suite of its own."""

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


def make_pytest(folder, recipe):
    """The exit code and output of the recipe's lines, run as make runs them: each in a shell, up to the first failure."""
    output = ""
    for line in recipe:
        code, printed = run(folder, ["sh", "-c", line])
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


# One run a session

SHARING = """import os
import pytest
from conftest import once_a_session

def produce(folder):
    with open(os.environ["COUNT"], "a") as handle:
        handle.write("run\\n")
    if os.environ.get("BROKEN"):
        raise RuntimeError("the run failed")
    return "made in " + folder.name

@pytest.mark.parametrize("index", range(4))
def test_shared(tmp_path_factory, worker_id, index):
    with open(os.environ["ASKED"], "a") as handle:
        handle.write(worker_id + "\\n")
    assert once_a_session(tmp_path_factory, worker_id, "thing", produce) == "made in thing"
"""


@pytest.mark.parametrize("workers", [[], ["-n", "2"]])
def test_the_first_to_ask_runs_it_once(tmp_path, workers):
    folder = suite(tmp_path, {"test_sharing.py": SHARING})
    code, output = run(folder, [sys.executable, "-m", "pytest", "-q", *workers, "tests"], COUNT=str(tmp_path / "count"),
                       ASKED=str(tmp_path / "asked"))
    assert code == 0 and "4 passed" in output, output
    assert (tmp_path / "count").read_text() == "run\n"
    assert sorted(set((tmp_path / "asked").read_text().split())) == (["gw0", "gw1"] if workers else ["master"])


def test_a_failed_run_is_not_kept(tmp_path):
    folder = suite(tmp_path, {"test_sharing.py": SHARING})
    code, output = run(folder, [sys.executable, "-m", "pytest", "-q", "-n", "2", "tests"], COUNT=str(tmp_path / "count"),
                       ASKED=str(tmp_path / "asked"), BROKEN="1")
    assert code == 1 and "4 failed" in output, output
    assert (tmp_path / "count").read_text() == "run\n" * 4


READERS = """import pytest

@pytest.fixture
def clock_bench_printed():
    return "clkbuf typ_3p30V_25C: x=1"

def test_first(clock_bench_printed):
    pass

def test_second():
    pass

def test_third(clock_bench_printed):
    pass

def test_fourth():
    pass
"""


def test_the_clock_bench_readers_come_last(tmp_path):
    code, output = run(suite(tmp_path, {"test_readers.py": READERS}), [sys.executable, "-m", "pytest", "-q", "--co", "tests"])
    assert code == 0, output
    order = [line.split("::")[1] for line in output.splitlines() if "::" in line]
    assert order == ["test_second", "test_fourth", "test_first", "test_third"], output
