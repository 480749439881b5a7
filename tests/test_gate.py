import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "gate.py"


def gate(program):
    """The gate around a Python program that stands in for signoff."""
    result = subprocess.run([sys.executable, str(SCRIPT), "--", sys.executable, "-c", program], capture_output=True, text=True)
    return result.returncode, result.stdout


VERDICT = "SIGNOFF PASS mt-central: 13 passed; not applicable: spec, goals"


@pytest.mark.parametrize("last", [VERDICT, "SIGNOFF PASS"])
def test_pass_goes_through(last):
    code, output = gate(f"print('PASS  drc'); print({last!r})")
    assert code == 0, output
    assert output.splitlines()[:2] == ["PASS  drc", last]
    assert output.splitlines()[-1] == f"gate: passed, {last}"


def test_trailing_blank_lines_are_ignored():
    assert gate("print('SIGNOFF PASS'); print(); print('  ')")[0] == 0


@pytest.mark.parametrize("last", [
    "SIGNOFF OPEN mt-central: 12 passed; open: drc",
    "SIGNOFF PARTIAL mt-central (not signed off): 1 passed",
    "SIGNOFF PASSED",
    "note: SIGNOFF PASS",
    "PASS  lock         1 of 1 items passed, 0 s",
])
def test_any_other_last_line_fails(last):
    code, output = gate(f"print({VERDICT!r}); print({last!r})")
    assert code == 1
    assert f"the last line is {last!r}" in output


def test_pass_with_an_exit_code_fails():
    code, output = gate(f"print({VERDICT!r}); raise SystemExit(2)")
    assert code == 2
    assert "exited with 2" in output


def test_no_output_fails():
    code, output = gate("pass")
    assert code == 1 and "the last line is None" in output


def test_a_killed_run_fails():
    code, output = gate("import os, signal; print('SIGNOFF PASS', flush=True); os.kill(os.getpid(), signal.SIGTERM)")
    assert code == 128 + 15 and "FAIL" in output


def test_a_missing_command_fails():
    result = subprocess.run([sys.executable, str(SCRIPT), "--", "no_such_command_anywhere"], capture_output=True, text=True)
    assert result.returncode == 127 and "cannot start" in result.stdout


def test_no_command_fails():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
    assert result.returncode == 2 and "usage" in result.stderr


# The CI order

def recipe(target):
    text = (ROOT / "Makefile").read_text().replace("\\\n", " ")
    body = re.search(rf"^{target}:.*\n((?:\t.*\n)+)", text, re.M)
    assert body, f"the Makefile has no recipe for {target}"
    return [line.strip() for line in body[1].splitlines()]


def test_the_central_half_runs_first_and_through_the_gate():
    stages = [re.match(r"\$\(STAGE\) (\S+) -- (.*)", line) for line in recipe("test")]
    names = [stage[1] for stage in stages if stage]
    central = [name for name in names if name.startswith("central.")]
    assert central and names[:len(central)] == central
    library = [name for name in names if name.startswith("library.")]
    assert names[len(central):] == library + ["structures.build", "structures.signoff-run"]
    assert names[len(central) - 1] == "central.signoff-run" and library[-1] == "library.signoff-run"
    assert stages[len(central) - 1][2] == "$(MAKE) signoff-central"
    assert recipe("signoff-central") == ["$(PYTHON) tools/gate.py -- signoff run $(CENTRAL_CONFIG)"]
    assert "CENTRAL_CONFIG := signoff/central.toml" in (ROOT / "Makefile").read_text()


def test_the_verdicts_come_last_in_the_order_run():
    lines = recipe("test")
    assert lines[-2] == "$(STAGE) --summary"
    names = lines[-1].split("tools/verdicts.py")[1].split()
    configs = ["signoff/central.toml", "signoff/mt.toml", "signoff/structures.toml"]
    assert names == [re.search(r'^name = "(.*)"', (ROOT / config).read_text(), re.M)[1] for config in configs]
