#!/usr/bin/env python3
"""Print the verdict of each named signoff run from its build/signoff/NAME/report.json, in the order given."""

import json
import sys
from pathlib import Path

REPORTS = Path("build/signoff")
VERDICTS = ("PASS", "OPEN", "FAIL", "PARTIAL", "ERROR")


def verdict(name, reports=REPORTS):
    path = reports / name / "report.json"
    try:
        found = json.loads(path.read_text()).get("verdict")
    except FileNotFoundError:
        raise ValueError(f"no report {path}; signoff run has not written one") from None
    except (json.JSONDecodeError, AttributeError) as error:
        raise ValueError(f"{path} is no report: {error}") from None
    if found not in VERDICTS:
        raise ValueError(f"{path} gives the verdict {found!r}")
    return f"SIGNOFF {found}"


def main(argv):
    if not argv:
        print("usage: verdicts.py NAME...", file=sys.stderr)
        return 2
    try:
        lines = [(name, verdict(name)) for name in argv]
    except ValueError as error:
        print(f"verdicts: FAIL, {error}")
        return 1
    width = max(len(name) for name, _ in lines)
    print("signoff verdicts (only SIGNOFF PASS is signed off)")
    for name, line in lines:
        print(f"{name:<{width}}  {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
