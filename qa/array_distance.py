#!/usr/bin/env python3
"""Flag every NMOS and PMOS diffusion of a latch-up array that lies farther than LU.a and LU.b allow from every tie
and injection terminal of its well, measured from any point in a straight line."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import tap_distance  # noqa: E402
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "pcells"))
import tech  # noqa: E402

# The injection terminals of mt_inj are ties in the kit's sense
TIE_CELLS = ("mt_tap", "mt_inj")


def measure(path):
    """(findings, database unit) of the GDS's one top cell."""
    if not Path(path).is_file():
        raise tap_distance.TapError(f"no layout {path}")
    layout, placements = tap_distance.from_gds(path)
    return tap_distance.judge(*tap_distance.gather(layout, placements, TIE_CELLS)), layout.dbu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layouts", nargs="+", help="one GDS for each array")
    args = parser.parse_args(argv)
    limit = min(tech.rule("LU_a"), tech.rule("LU_b"))
    failed = 0
    for path in args.layouts:
        try:
            findings, dbu = measure(path)
        except tap_distance.TapError as error:
            print(f"array_distance: {path}: {error}", file=sys.stderr)
            failed += 1
            continue
        lines, beyond, undecided = tap_distance.report(findings, limit, dbu)
        print(f"{path}: limit {limit:g} um (LU.a and LU.b)")
        print("\n".join(lines))
        if beyond or undecided:
            print(f"array_distance: {path}: {len(beyond)} diffusions beyond {limit:g} um of every tie and terminal, "
                  f"{len(undecided)} undecided", file=sys.stderr)
            failed += 1
    if failed:
        print(f"array_distance: {failed} of {len(args.layouts)} layouts fail", file=sys.stderr)
        return 1
    print(f"every NMOS and PMOS diffusion of {len(args.layouts)} layouts lies within {limit:g} um of a tie or terminal")
    return 0


if __name__ == "__main__":
    sys.exit(main())
