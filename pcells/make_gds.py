#!/usr/bin/env python3
"""Write build/gds/CELL.gds for each row cell."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from cells import CELLS  # noqa: E402
from draw import new_layout  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="default: every cell")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args()
    unknown = sorted(set(args.cells) - set(CELLS))
    if unknown:
        parser.error(f"no PCell for {', '.join(unknown)}")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells or CELLS:
        layout = new_layout()
        CELLS[name](layout, name)
        layout.write(str(out / f"{name}.gds"))
        print(f"{out / name}.gds")


if __name__ == "__main__":
    main()
