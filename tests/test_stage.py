import csv
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "stage.py"
CASES = ROOT / "tests" / "cases" / "stage"
PYTHON = sys.executable

# A fixed count of iterations, about half a second of CPU here, which prints the CPU time it took.
LOOP = """
import time
total = 0
for index in range(5_000_000):
    total += index * index
print(time.process_time())
"""

TREE = f"""
import subprocess, sys
spent = subprocess.run([sys.executable, "-c", {LOOP!r}], capture_output=True, text=True, check=True).stdout
open("spent.txt", "w").write(spent)
"""

ORPHAN = f"""
import os
if os.fork() == 0:
    if os.fork() == 0:
        import contextlib
        with open("spent.txt", "w") as handle, contextlib.redirect_stdout(handle):
            exec({LOOP!r})
    os._exit(0)
os.wait()
"""


def stage(folder, *argv):
    result = subprocess.run([PYTHON, str(SCRIPT), *argv], cwd=folder, capture_output=True, text=True)
    return result.returncode, result.stdout


def rows(folder):
    with (folder / "build" / "stages.csv").open(newline="") as handle:
        return list(csv.DictReader(handle))


def python_stage(folder, name, code):
    return stage(folder, name, "--", PYTHON, "-c", code)


# Timing

def test_cpu_of_the_whole_tree_is_counted(tmp_path):
    code, output = python_stage(tmp_path, "loop", TREE)
    assert code == 0, output
    row = rows(tmp_path)[0]
    spent, core, wall = float((tmp_path / "spent.txt").read_text()), float(row["core_min"]) * 60, float(row["wall_s"])
    assert spent > 0.05
    assert spent <= core <= spent + 1.0
    assert spent <= wall and core <= wall + 0.1


def test_cpu_of_an_orphan_is_counted(tmp_path):
    code, output = python_stage(tmp_path, "orphan", ORPHAN)
    assert code == 0, output
    spent, core = float((tmp_path / "spent.txt").read_text()), float(rows(tmp_path)[0]["core_min"]) * 60
    assert spent > 0.05
    assert spent <= core <= spent + 1.0


def test_whole_stage_is_the_run_when_none_is_reported(tmp_path):
    code, output = python_stage(tmp_path, "plain", "pass")
    assert code == 0
    row = rows(tmp_path)[0]
    assert row["stage"] == "plain" and row["longest_run_s"] == row["wall_s"]
    assert row["longest_run_what"].startswith("whole stage: ")
    assert "the whole stage, no tool reported its runs" in output


def test_old_runs_are_cleared(tmp_path):
    old = tmp_path / "build" / "runs" / "plain"
    old.mkdir(parents=True)
    (old / "runs.tsv").write_text("99\tlast time\n")
    python_stage(tmp_path, "plain", "pass")
    assert rows(tmp_path)[0]["longest_run_what"].startswith("whole stage: ")


# Exit codes

@pytest.mark.parametrize("program, expected", [
    ("import sys; sys.exit(3)", 3),
    ("import os, signal; os.kill(os.getpid(), signal.SIGTERM)", 128 + 15),
])
def test_exit_code_passes_through(tmp_path, program, expected):
    code, output = python_stage(tmp_path, "failing", program)
    assert code == expected
    assert f"exit {expected}" in output
    assert rows(tmp_path)[0]["stage"] == "failing"


def test_missing_command_fails(tmp_path):
    code, output = stage(tmp_path, "missing", "--", "no_such_command_anywhere")
    assert code == 127 and "cannot start" in output


def test_bad_stage_name_fails(tmp_path):
    code, _ = python_stage(tmp_path, "a/b", "pass")
    assert code == 2


def test_a_command_without_the_separator_is_a_usage_error(tmp_path):
    code, output = stage(tmp_path, "plain", "true")
    assert code == 2 and output.startswith("usage:")
    assert not (tmp_path / "build").exists()


def test_a_table_of_other_columns_fails_a_passing_command(tmp_path):
    (tmp_path / "build").mkdir()
    shutil.copy(CASES / "other_columns.csv", tmp_path / "build" / "stages.csv")
    code, output = python_stage(tmp_path, "plain", "pass")
    assert code == 1
    assert "has other columns than stage,wall_s" in output


# Reported runs

def reporting(lines, file="runs.tsv"):
    """A stage command that leaves the given lines in build/runs/report/FILE."""
    return f"open('build/runs/report/{file}', 'a').write({''.join(lines)!r})"


@pytest.mark.parametrize("lines", [["2.5\tslow\n", "1.0\tfast\n"], ["1.0\tfast\n", "2.5\tslow\n"]])
def test_longest_of_two_runs(tmp_path, lines):
    code, output = python_stage(tmp_path, "report", reporting(lines))
    assert code == 0, output
    assert rows(tmp_path)[0]["longest_run_s"] == "2.500"
    assert rows(tmp_path)[0]["longest_run_what"] == "slow"
    assert "longest run 2.5 s (slow)" in output


@pytest.mark.parametrize("first, second", [
    (("a.jsonl", '{"what": "slow", "seconds": 2.5}\n'), ("b.tsv", "1.0\tfast\n")),
    (("a.tsv", "1.0\tfast\n"), ("b.csv", "what,seconds\nslow,2.5\n")),
])
def test_longest_of_runs_in_two_files(tmp_path, first, second):
    program = "; ".join(reporting([text], name) for name, text in (first, second))
    code, output = python_stage(tmp_path, "report", program)
    assert code == 0, output
    assert rows(tmp_path)[0]["longest_run_what"] == "slow"


@pytest.mark.parametrize("file, text", [
    ("runs.tsv", "abc\n"),
    ("runs.tsv", "-1\tnegative\n"),
    ("runs.tsv", "nan\tnot a number\n"),
    ("runs.tsv", "2.0\t\n"),
    ("runs.jsonl", "{not json\n"),
    ("runs.jsonl", '{"what": "no seconds"}\n'),
    ("runs.csv", "name,time\nslow,2.5\n"),
    ("notes.txt", "2.0\tslow\n"),
])
def test_garbled_runs_fail(tmp_path, file, text):
    code, output = python_stage(tmp_path, "report", reporting([text], file))
    assert code == 1
    assert "runs file garbled" in output
    assert not (tmp_path / "build" / "stages.csv").exists()


def test_runs_in_a_file_of_another_suffix_fail(tmp_path):
    code, output = python_stage(tmp_path, "report", reporting([(CASES / "notes.txt").read_text()], "notes.txt"))
    assert code == 1
    assert "notes.txt: not a .tsv, .csv or .jsonl file of runs" in output


def test_garbled_runs_keep_the_command_code(tmp_path):
    code, _ = python_stage(tmp_path, "report", reporting(["abc\n"]) + "; raise SystemExit(3)")
    assert code == 3


# Summary

def test_summary_adds_up(tmp_path):
    python_stage(tmp_path, "first", reporting(["1.5\tone\n"]).replace("report", "first"))
    python_stage(tmp_path, "second", reporting(["4.0\tfour\n"]).replace("report", "second"))
    code, output = stage(tmp_path, "--summary")
    assert code == 0, output
    lines = output.splitlines()
    assert lines[1].split()[0] == "first" and lines[2].split()[0] == "second"
    assert lines[3].split()[0] == "total" and lines[3].endswith("second: four")
    assert "longest run 4.0 s" in lines[4]


@pytest.mark.parametrize("central", [[("central.build", "1.5"), ("central.signoff-run", "4.0")],
                                     [("central.signoff-run", "4.0"), ("central.build", "1.5")]])
def test_summary_adds_up_each_half(tmp_path, central):
    table = [("install", "9.0"), *central, ("library.build", "2.0")]
    for name, seconds in table:
        python_stage(tmp_path, name, reporting([f"{seconds}\t{name} run\n"]).replace("report", name))
    code, output = stage(tmp_path, "--summary")
    assert code == 0, output
    lines = output.splitlines()
    assert [line.split()[0] for line in lines[1:8]] == [name for name, _ in table] + ["central.*", "library.*", "total"]
    walls = {line.split()[0]: float(line.split()[1]) for line in lines[1:8]}
    assert walls["central.*"] == pytest.approx(walls["central.build"] + walls["central.signoff-run"], abs=0.11)
    assert lines[5].endswith("central.signoff-run: central.signoff-run run") and " 4.0 " in lines[5]
    assert lines[6].endswith("library.build: library.build run")
    assert lines[7].endswith("install: install run")


def test_summary_without_table_fails(tmp_path):
    code, output = stage(tmp_path, "--summary")
    assert code == 1 and "missing" in output


@pytest.mark.parametrize("text", [
    "stage,wall,core\nx,1,2\n",
    "stage,wall_s,core_min,longest_run_s,longest_run_what\nx,1.0,fast,1.0,y\n",
    "stage,wall_s,core_min,longest_run_s,longest_run_what\n",
])
def test_garbled_table_fails(tmp_path, text):
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "stages.csv").write_text(text)
    code, output = stage(tmp_path, "--summary")
    assert code == 1 and "FAIL" in output
