import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "verdicts.py"
CASES = ROOT / "tests" / "cases" / "verdicts"


def report(folder, name, content):
    path = folder / "build" / "signoff" / name / "report.json"
    path.parent.mkdir(parents=True)
    path.write_text(content if isinstance(content, str) else json.dumps(content))


def verdicts(folder, *names):
    result = subprocess.run([sys.executable, str(SCRIPT), *names], cwd=folder, capture_output=True, text=True)
    return result.returncode, result.stdout.splitlines()


@pytest.mark.parametrize("names", [("mt-central", "mt"), ("mt", "mt-central")])
def test_each_run_in_the_order_given(tmp_path, names):
    report(tmp_path, "mt-central", {"name": "mt-central", "verdict": "PASS"})
    report(tmp_path, "mt", {"name": "mt", "verdict": "OPEN"})
    code, lines = verdicts(tmp_path, *names)
    assert code == 0
    wanted = {"mt-central": "SIGNOFF PASS", "mt": "SIGNOFF OPEN"}
    assert [line.split() for line in lines[1:]] == [[name, *wanted[name].split()] for name in names]


@pytest.mark.parametrize("names", [("a", "longer_name"), ("longer_name", "a")])
def test_verdicts_line_up_after_the_longest_name(tmp_path, names):
    shutil.copytree(CASES, tmp_path / "build" / "signoff")
    code, lines = verdicts(tmp_path, *names)
    assert code == 0
    assert [line.index("SIGNOFF") for line in lines[1:]] == [len("longer_name  ")] * 2


@pytest.mark.parametrize("content, words", [
    (None, "no report"),
    ("{\"verdict\": ", "is no report"),
    ("[]", "is no report"),
    ({"verdict": "PASSED"}, "gives the verdict 'PASSED'"),
    ({"name": "mt"}, "gives the verdict None"),
])
def test_a_missing_or_garbled_report_fails(tmp_path, content, words):
    report(tmp_path, "mt-central", {"verdict": "PASS"})
    if content is not None:
        report(tmp_path, "mt", content)
    code, lines = verdicts(tmp_path, "mt-central", "mt")
    assert code == 1 and words in lines[-1], lines


def test_no_name_is_a_usage_error(tmp_path):
    assert verdicts(tmp_path)[0] == 2
