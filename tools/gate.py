#!/usr/bin/env python3
"""Run a signoff command and pass only if its last line is the verdict SIGNOFF PASS."""

import re
import subprocess
import sys

VERDICT = "SIGNOFF PASS"
USAGE = "usage: gate.py -- COMMAND ARGS..."


def verdict(lines):
    """The last line that is not blank, or None."""
    for line in reversed(lines):
        if line.strip():
            return line.strip()
    return None


def main(argv):
    if len(argv) < 2 or argv[0] != "--":
        print(USAGE, file=sys.stderr)
        return 2
    command = argv[1:]

    # Echo as it comes, because a whole run takes minutes
    lines = []
    try:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    except OSError as error:
        print(f"gate: FAIL, cannot start {command[0]}: {error.strerror}")
        return 127 if isinstance(error, FileNotFoundError) else 126
    for line in process.stdout:
        sys.stdout.write(line)
        sys.stdout.flush()
        lines.append(line.rstrip("\n"))
    code = process.wait()

    last = verdict(lines)
    if code != 0:
        print(f"gate: FAIL, {command[0]} exited with {code} (last line: {last})")
        return code if code > 0 else 128 - code
    if last is None or not re.fullmatch(rf"{VERDICT}(\s.*)?", last):
        print(f"gate: FAIL, the last line is {last!r}, not {VERDICT}")
        return 1
    print(f"gate: passed, {last}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
