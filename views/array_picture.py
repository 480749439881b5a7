#!/usr/bin/env python3
"""Picture of one tap period of a latch-up array, the whole stack high, rendered from its GDS with the kit's layers."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "pcells"))

import tech  # noqa: E402
from mt import kit, shown  # noqa: E402

PIXELS_PER_UM = 12
MARGIN_UM = 1.0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--pitch", type=float, required=True, help="Xp in um; the picture spans the first period")
    parser.add_argument("--out", required=True, help="the PNG to write")
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        print(f"array_picture: no layout {args.gds}; make arrays draws it", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(args.gds, 0)
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    view.select_cell(top.cell_index(), 0)
    view.load_layer_props(str(kit.path(tech.LAYER_PROPERTIES)))
    view.set_config("text-visible", "false")
    view.max_hier()
    whole = top.dbbox()
    box = db.DBox(whole.left, whole.bottom, args.pitch + 1.0, whole.top).enlarged(MARGIN_UM, MARGIN_UM)
    view.zoom_box(box)
    pixels = view.get_pixels_with_options(round(box.width() * PIXELS_PER_UM), round(box.height() * PIXELS_PER_UM),
                                          0, 0, 0.0)
    Path(args.out).write_bytes(pixels.to_png_data())
    print(f"{shown(args.out)} from {shown(args.gds)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
