#!/usr/bin/env python3
"""Wall and CPU time of each ORFS step from its log, and with --runs a file of them, one run a step."""

import argparse
import re
import sys
from pathlib import Path

LINE = re.compile(r"Elapsed time: ([\d:.]+)\[h:\]min:sec\. CPU time: user ([\d.]+) sys ([\d.]+)")


def seconds(clock):
    total = 0.0
    for part in clock.split(":"):
        total = total * 60 + float(part)
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", help="the flow's log folder")
    parser.add_argument("--runs", type=Path, help="a file for 'seconds<TAB>what' lines, one a step")
    args = parser.parse_args(argv)
    steps = []
    for path in sorted(Path(args.logs).glob("*.log")):
        found = LINE.findall(path.read_text(errors="replace"))
        if found:
            wall = sum(seconds(clock) for clock, _, _ in found)
            cpu = sum(float(user) + float(system) for _, user, system in found)
            steps.append((path.stem, wall, cpu))
    if not steps:
        print(f"flow_times: no step log with a time in {args.logs}", file=sys.stderr)
        return 1

    print(f"{'step':24} {'wall_s':>8} {'cpu_s':>8}")
    for step, wall, cpu in steps:
        print(f"{step:24} {wall:8.1f} {cpu:8.1f}")
    if args.runs:
        args.runs.parent.mkdir(parents=True, exist_ok=True)
        args.runs.write_text("".join(f"{wall:.3f}\tORFS {step}\n" for step, wall, _ in steps))
    longest = max(steps, key=lambda step: step[1])
    print(f"{len(steps)} steps: wall {sum(step[1] for step in steps):.1f} s, cpu {sum(step[2] for step in steps):.1f} s, "
          f"longest {longest[0]} {longest[1]:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
