"""`make tap-qa-case` on cases it cannot draw (tests/test_readme.py runs it on good ones), and rows.py --pitch."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "tap_qa"
COPIED = ("Makefile", "cells", "mt", "pcells", "qa", "tests/cases/tap_qa")


@pytest.fixture
def project(tmp_path):
    """The files that the target reads, in a run folder of the test's own."""
    for name in COPIED:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, tmp_path / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy(source, tmp_path / name)
    return tmp_path


def make(folder, case):
    result = subprocess.run(["make", "--no-print-directory", "tap-qa-case", f"CASE={case}", f"PYTHON={sys.executable}"],
                            cwd=folder, capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


# The target

def test_a_missing_case_fails(project):
    code, output = make(project, "absent")
    assert code != 0
    assert "cannot read tests/cases/tap_qa/absent.toml" in output


def test_a_case_without_its_pitch_fails(project):
    text = (CASES / "at_limit.toml").read_text()
    (project / "tests" / "cases" / "tap_qa" / "nopitch.toml").write_text(re.sub(r"^pitch = .*$", "", text, flags=re.M))
    code, output = make(project, "nopitch")
    assert code != 0
    assert "wants a pitch in um" in output


# The declared pitch

def rows(*args):
    result = subprocess.run([sys.executable, str(ROOT / "pcells" / "rows.py"), *map(str, args)], cwd=ROOT,
                            capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


@pytest.mark.parametrize("pitch", ["38.4", "19.2"])
def test_rows_prints_the_declared_pitch(tmp_path, pitch):
    text = re.sub(r"^pitch = .*$", f"pitch = {pitch}", (CASES / "at_limit.toml").read_text(), flags=re.M)
    (tmp_path / "case.toml").write_text(text)
    code, out, _ = rows(tmp_path / "case.toml", "--pitch")
    assert code == 0 and out.strip() == pitch


def test_rows_wants_an_output_or_the_pitch():
    code, _, err = rows(CASES / "at_limit.toml")
    assert code == 2 and "give --out, or --pitch" in err
