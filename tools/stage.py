#!/usr/bin/env python3
"""Wall time, core-minutes and longest single run of each CI stage."""

import csv
import ctypes
import json
import math
import os
import re
import resource
import shlex
import shutil
import subprocess
import sys
import time
from pathlib import Path

BUILD = Path("build")
TABLE = BUILD / "stages.csv"
COLUMNS = ["stage", "wall_s", "core_min", "longest_run_s", "longest_run_what"]
PR_SET_CHILD_SUBREAPER = 36

USAGE = """usage: stage.py NAME -- COMMAND ARGS...
       stage.py --summary

Runs COMMAND as the CI stage NAME and adds a row to build/stages.csv. A tool in the stage reports its runs
in .tsv (lines 'seconds<TAB>what'), .jsonl (what, seconds) or .csv (columns what and seconds) files that it
writes to build/runs/NAME/, where the Makefile points it. Without such reports the stage's command counts
as its one run."""


class Garbled(Exception):
    pass


# Runs that tools reported

def one_run(seconds, what, where):
    try:
        value = float(seconds)
    except (TypeError, ValueError):
        raise Garbled(f"{where}: '{seconds}' is no number of seconds") from None
    if not math.isfinite(value) or value < 0:
        raise Garbled(f"{where}: {seconds} is no run time")
    if not isinstance(what, str) or not what.strip():
        raise Garbled(f"{where}: the run has no name")
    return value, " ".join(what.split())


def read_runs(folder):
    runs = []
    for path in sorted(folder.iterdir()):
        text = path.read_text(errors="replace") if path.is_file() else None
        if path.suffix == ".tsv" and text is not None:
            for number, line in enumerate(text.splitlines(), 1):
                if line.strip():
                    seconds, _, what = line.partition("\t")
                    runs.append(one_run(seconds, what, f"{path}:{number}"))
        elif path.suffix == ".jsonl" and text is not None:
            for number, line in enumerate(text.splitlines(), 1):
                if line.strip():
                    try:
                        entry = json.loads(line)
                    except json.JSONDecodeError:
                        raise Garbled(f"{path}:{number}: not JSON") from None
                    if not isinstance(entry, dict):
                        raise Garbled(f"{path}:{number}: not an object with what and seconds")
                    runs.append(one_run(entry.get("seconds"), entry.get("what"), f"{path}:{number}"))
        elif path.suffix == ".csv" and text is not None:
            rows = csv.DictReader(text.splitlines())
            if not {"what", "seconds"} <= set(rows.fieldnames or []):
                raise Garbled(f"{path}: no what and seconds columns")
            for number, row in enumerate(rows, 2):
                runs.append(one_run(row["seconds"], row["what"], f"{path}:{number}"))
        else:
            raise Garbled(f"{path}: not a .tsv, .csv or .jsonl file of runs")
    return runs


def longest(runs):
    """The longest run, the first of equals."""
    best = None
    for seconds, what in runs:
        if best is None or seconds > best[0]:
            best = (seconds, what)
    return best


# Process tree

def become_subreaper():
    """Orphans of the command are handed to us rather than to init, so that their CPU time is counted too."""
    try:
        return ctypes.CDLL(None, use_errno=True).prctl(PR_SET_CHILD_SUBREAPER, 1, 0, 0, 0) == 0
    except (OSError, AttributeError):
        return False


def living_children():
    found = []
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            text = stat.read_text()
        except OSError:
            continue
        fields = text[text.rindex(")") + 2:].split()
        if int(fields[1]) == os.getpid():
            found.append(f"{stat.parent.name} {text[text.index('(') + 1:text.rindex(')')]}")
    return found


def wait_for_orphans():
    """Wait for every process the command left behind. The stage is over only when all of them are."""
    noted = False
    while True:
        try:
            pid, _ = os.waitpid(-1, os.WNOHANG)
        except ChildProcessError:
            return
        if pid:
            continue
        if not noted:
            left = living_children()
            print(f"note: waiting for what the command left running ({len(left)}: {', '.join(left[:5])})", flush=True)
            noted = True
        try:
            os.waitpid(-1, 0)
        except ChildProcessError:
            return


# Running a stage

def append_row(row):
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    fresh = not TABLE.exists() or TABLE.stat().st_size == 0
    if not fresh:
        with TABLE.open(newline="") as handle:
            if next(csv.reader(handle), None) != COLUMNS:
                raise Garbled(f"{TABLE} has other columns than {','.join(COLUMNS)}")
    with TABLE.open("a", newline="") as handle:
        writer = csv.writer(handle)
        if fresh:
            writer.writerow(COLUMNS)
        writer.writerow(row)


def run_stage(name, command):
    if not re.fullmatch(r"[A-Za-z0-9_.-]+", name):
        print(f"stage: '{name}' is no stage name (letters, digits, '_', '.', '-')")
        return 2

    folder = BUILD / "runs" / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    counted = become_subreaper()

    start = time.monotonic()
    try:
        process = subprocess.Popen(command)
    except OSError as error:
        print(f"stage {name}: cannot start {command[0]}: {error.strerror}")
        return 127 if isinstance(error, FileNotFoundError) else 126
    code = process.wait()
    if counted:
        wait_for_orphans()
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    core_minutes = (usage.ru_utime + usage.ru_stime) / 60
    code = 128 - code if code < 0 else code

    try:
        best = longest(read_runs(folder))
    except Garbled as error:
        print(f"stage {name}: FAIL, runs file garbled: {error}")
        return code or 1
    if best:
        seconds, what = best
        shown = what
    else:
        seconds, what = wall, " ".join(f"whole stage: {shlex.join(command)}".split())[:100]
        shown = "the whole stage, no tool reported its runs"

    try:
        append_row([name, f"{wall:.3f}", f"{core_minutes:.4f}", f"{seconds:.3f}", what])
    except Garbled as error:
        print(f"stage {name}: FAIL, {error}")
        return code or 1
    status = f", exit {code}" if code else ""
    unseen = "" if counted else " (orphaned processes not counted)"
    print(f"stage {name}: wall {wall:.1f} s, {core_minutes:.2f} core-min{unseen}, "
          f"longest run {seconds:.1f} s ({shown}){status}", flush=True)
    return code


# Summary of all stages

def read_table():
    if not TABLE.is_file():
        raise Garbled(f"{TABLE} is missing, no stage has run")
    rows = []
    with TABLE.open(newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != COLUMNS:
            raise Garbled(f"{TABLE} has other columns than {','.join(COLUMNS)}")
        for number, row in enumerate(reader, 2):
            try:
                stage, wall, core, seconds, what = row
                rows.append((stage, float(wall), float(core), float(seconds), what))
            except ValueError:
                raise Garbled(f"{TABLE}:{number}: not a stage row") from None
    if not rows:
        raise Garbled(f"{TABLE} holds no stage")
    return rows


def halves(rows):
    """{half: its rows}, in the order that the halves first ran."""
    found = {}
    for row in rows:
        half, dot, _ = row[0].partition(".")
        if dot:
            found.setdefault(half, []).append(row)
    return found


def subtotal(label, rows, width):
    """Wall time and core-minutes summed, and the longest run of all."""
    worst = max(rows, key=lambda row: row[3])
    return (f"{label:<{width}}  {sum(row[1] for row in rows):8.1f}  {sum(row[2] for row in rows):8.2f}  "
            f"{worst[3]:9.1f}  {worst[0]}: {worst[4]}")


def summary():
    try:
        rows = read_table()
    except Garbled as error:
        print(f"stage summary: FAIL, {error}")
        return 1

    width = max(len("stage"), *(len(row[0]) for row in rows))
    print(f"{'stage':<{width}}  {'wall s':>8}  {'core-min':>8}  {'longest s':>9}  longest run")
    for stage, wall, core, seconds, what in rows:
        print(f"{stage:<{width}}  {wall:8.1f}  {core:8.2f}  {seconds:9.1f}  {what}")

    # One line for each half, the stages named HALF.STAGE
    for half, members in halves(rows).items():
        print(subtotal(f"{half}.*", members, width))

    wall = sum(row[1] for row in rows)
    core = sum(row[2] for row in rows)
    worst = max(rows, key=lambda row: row[3])
    print(subtotal("total", rows, width))
    print(f"total: wall {wall / 60:.1f} min, {core:.2f} core-min ({core / 2:.2f} min on 2 cores), "
          f"longest run {worst[3]:.1f} s")
    return 0


def main(argv):
    if argv == ["--summary"]:
        return summary()
    if argv in (["-h"], ["--help"]):
        print(USAGE)
        return 0
    if len(argv) < 3 or argv[1] != "--":
        print(USAGE)
        return 2
    return run_stage(argv[0], argv[2:])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
