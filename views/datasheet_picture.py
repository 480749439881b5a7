"""The layout picture and the delay plot of a datasheet."""

import io
import re
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from datasheet_figures import arcs, look_up, ps
from datasheet_readers import EDGES, SheetError, tables
from mt import kit, shown
import tech

PICTURE_DPI = 100
INCHES_PER_UM = 0.6
PICTURE_MARGIN_UM = 0.3
PICTURE_COLOURS = 128
FILL_ALPHA, WIDE_ALPHA = 0.45, 0.12
GROUND = "black"
# Wells and implants cover much of a cell, so they get a light fill that leaves the devices readable
WIDE_LAYERS = ("NWell", "PWell", "nBuLay", "pSD", "nSD", "ThickGateOx")


@dataclass
class Style:
    name: str
    fill: str
    frame: str


def layer_styles(path=None):
    """{(layer, datatype): Style} of a layer properties file, the kit's unless another is given."""
    path = Path(path) if path else kit.path(tech.LAYER_PROPERTIES)
    if not path.is_file():
        raise SheetError(f"no layer properties {shown(path)}")
    try:
        entries = tech.properties(path)
    except ElementTree.ParseError as error:
        raise SheetError(f"cannot read {shown(path)}: {error}") from None
    found = {key: Style(name, fill, frame) for name, key, fill, frame in entries
             if all(re.fullmatch(r"#[0-9a-fA-F]{6}", colour or "") for colour in (fill, frame))}
    if not found:
        raise SheetError(f"{shown(path)} gives no layer with a name and colours")
    return found


@dataclass
class Drawn:
    style: Style
    key: tuple  # (layer, datatype)
    area: float  # um2
    polygons: list  # [[ring of (x, y) in um, hull first]]


def layout_shapes(gds, name, styles):
    """([Drawn] largest first, [(text, x, y)] in um, the cell's box) of one cell."""
    import klayout.db as db

    if not gds.is_file():
        raise SheetError(f"no layout {shown(gds)}; make gds draws it")
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(name):
        raise SheetError(f"{shown(gds)} has no cell {name}")
    top, scale = layout.cell(name), layout.dbu
    drawn, labels = [], []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        region = db.Region(top.begin_shapes_rec(index)).merged()
        texts = [shape.shape().text.transformed(shape.trans()) for shape in top.begin_shapes_rec(index) if shape.shape().is_text()]
        if region.is_empty() and not texts:
            continue
        if key not in styles:
            raise SheetError(f"{shown(gds)} draws on {key[0]}/{key[1]}, which the kit's layer properties do not name")
        if not region.is_empty():
            polygons = []
            for polygon in region.each():
                rings = [list(polygon.each_point_hull())] + [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
                polygons.append([[(point.x * scale, point.y * scale) for point in ring] for ring in rings])
            drawn.append(Drawn(styles[key], key, region.area() * scale ** 2, polygons))
        labels += [(text.string, text.x * scale, text.y * scale) for text in texts]
    drawn.sort(key=lambda item: (-item.area, item.key))
    return drawn, sorted(labels), top.dbbox()


def legend_name(item):
    return f"{item.style.name.removesuffix('.drawing')} ({item.key[0]}/{item.key[1]})"


def look(style):
    """The patch properties of one layer, which its shapes and its legend entry share."""
    from matplotlib import colors

    hollow = style.name.endswith((".boundary", ".pin"))
    hatch = "////" if style.name.endswith(".pin") else None
    alpha = WIDE_ALPHA if style.name.split(".")[0] in WIDE_LAYERS else FILL_ALPHA
    return {"facecolor": "none" if hollow else colors.to_rgba(style.fill, alpha), "edgecolor": style.frame, "hatch": hatch,
            "linewidth": 1.2 if hatch else 0.8}


def layout_figure(gds, name, styles):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import patches, patheffects, pyplot
    from matplotlib.path import Path as Outline

    drawn, labels, box = layout_shapes(gds, name, styles)
    across, up = ((size + 2 * PICTURE_MARGIN_UM) * INCHES_PER_UM for size in (box.width(), box.height()))
    left, bottom, legend = 0.45, 0.4, 2.2
    width, height = left + across + legend, bottom + up + 0.1
    figure = pyplot.figure(figsize=(width, height), dpi=PICTURE_DPI)
    axes = figure.add_axes([left / width, bottom / height, across / width, up / height])
    axes.set_facecolor(GROUND)

    handles = []
    for item in drawn:
        properties = look(item.style)
        for rings in item.polygons:
            points = [point for ring in rings for point in (*ring, ring[0])]
            codes = [code for ring in rings for code in (Outline.MOVETO, *[Outline.LINETO] * (len(ring) - 1), Outline.CLOSEPOLY)]
            axes.add_patch(patches.PathPatch(Outline(points, codes), gid=legend_name(item), **properties))
        handles.append(patches.Patch(label=legend_name(item), **properties))
    for text, x, y in labels:
        axes.text(x, y, text, color="white", fontsize=12, fontweight="bold", ha="center", va="center",
                  path_effects=[patheffects.withStroke(linewidth=3, foreground="black")])

    axes.set_xlim(box.left - PICTURE_MARGIN_UM, box.right + PICTURE_MARGIN_UM)
    axes.set_ylim(box.bottom - PICTURE_MARGIN_UM, box.top + PICTURE_MARGIN_UM)
    axes.set_aspect("equal")
    axes.tick_params(labelsize=7)
    axes.set_xlabel("um", fontsize=7)

    # The legend sits on the picture's own ground, so that a light fill such as ThickGateOx's looks as it does in the cell
    legend = figure.legend(handles=handles, loc="center left", bbox_to_anchor=((left + across + 0.1) / width, 0.5), fontsize=7,
                           facecolor=GROUND, edgecolor=GROUND, framealpha=1, labelcolor="white", title="layer (GDS number)",
                           title_fontsize=7)
    legend.get_title().set_color("white")
    return figure


def layout_picture(gds, name, styles, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from PIL import Image

    figure = layout_figure(gds, name, styles)

    # A palette of PICTURE_COLOURS keeps the file at a third of its size. Pillow writes no text chunk, so reruns are identical.
    rendered = io.BytesIO()
    figure.savefig(rendered, format="png")
    pyplot.close(figure)
    rendered.seek(0)
    with Image.open(rendered) as image:
        image.convert("RGB").quantize(PICTURE_COLOURS, Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE).save(path, optimize=True)


def delay_plot(sheet, corners, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot, ticker

    figure, axes = pyplot.subplots(figsize=(5.0, 3.2), dpi=100)
    colours = pyplot.rcParams["axes.prop_cycle"].by_key()["color"]
    for index, corner in enumerate(corners):
        colour = colours[index % len(colours)]
        cell = sheet.per_corner[corner.name]
        every = arcs(cell, corner.path)
        for related, output, timing in every:
            found = tables(timing, shown(corner.path))
            points = sheet.fo4[corner.name][(related, output)]
            arc = f"{related} to {output} " if len(every) > 1 else ""
            for edge, style in zip(EDGES, ("-", "--")):
                loads = found[f"cell_{edge}"][1]
                delays = [look_up(found[f"cell_{edge}"], points[edge].slew, load) for load in loads]
                axes.plot(loads * 1000, np.array(delays) * 1000, style, marker="o", markersize=3, color=colour,
                          label=f"{corner.name} {arc}{edge} ({ps(points[edge].slew)} ps in)")
                axes.plot([points[edge].load * 1000], [points[edge].delay * 1000], "x", color=colour)
    fo4_load = next(iter(sheet.fo4[corners[0].name].values()))["rise"].load
    axes.axvline(fo4_load * 1000, color="grey", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_yscale("log")
    for axis in (axes.xaxis, axes.yaxis):
        axis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axes.yaxis.set_minor_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}" if str(value)[0] in "25" else ""))
    axes.set_xlabel("load (fF)")
    axes.set_ylabel("delay (ps)")
    axes.set_title(f"{sheet.cell.name}: delay against load", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()

    # PNG metadata would carry the matplotlib version, so it is left out to keep reruns identical.
    figure.savefig(path, metadata={"Software": None})
    pyplot.close(figure)
