import argparse
import os
import sys
from dataclasses import dataclass

import klayout.db as db
import klayout.lay as lay

from finmatch.kit import KitError, get_kit

# LAYER STYLES

# Fill and frame colour and KLayout dither pattern of each SKY130 layer, in
# drawing order from the bottom up. Cuts go above the layers they join.
HOLLOW, SOLID = 1, 0
STYLES = [
    ((93, 44), 0xc0c0c0, HOLLOW),       # nsdm
    ((94, 20), 0xc0c0c0, HOLLOW),       # psdm
    ((95, 20), 0xc0c0c0, HOLLOW),       # npc
    ((64, 20), 0x8c8c8c, 3),            # nwell
    ((65, 20), 0x2ca02c, 9),            # diff
    ((65, 44), 0x8b5a2b, 13),           # tap
    ((66, 20), 0xd62728, 4),            # poly
    ((66, 13), 0xbcbd22, 12),           # poly resistor body
    ((79, 20), 0xe6ab02, HOLLOW),       # urpm
    ((66, 44), 0x505050, SOLID),        # licon
    ((67, 20), 0x9467bd, 8),            # li
    ((67, 44), 0x505050, SOLID),        # mcon
    ((68, 20), 0x1f77b4, 4),            # metal1
    ((68, 44), 0x505050, SOLID),        # via1
    ((69, 20), 0xe377c2, 8),            # metal2
    ((69, 44), 0x505050, SOLID),        # via2
    ((70, 20), 0x17becf, 4),            # metal3
    ((89, 44), 0x7f3fbf, 12),           # capm
    ((71, 20), 0xff7f0e, 8),            # metal4
    ((70, 44), 0x202020, SOLID),        # via3
]
STYLE = {layer: (colour, pattern) for layer, colour, pattern in STYLES}
RANK = {layer: rank for rank, (layer, _, _) in enumerate(STYLES)}
PIN = 16
PIN_STYLE = (0x000000, HOLLOW)
OTHER_STYLE = (0xa0a0a0, HOLLOW)

BACKGROUND = 0xffffff
LABEL_COLOUR = 0x000000

# Picture framing
MARGIN = 0.02               # of the cell's larger side, on every side
LABEL_PIXELS = 1 / 80       # label height as a share of the picture width
LABEL_MIN_PIXELS = 14

# Layers of a block's routes picture, by their names in the kit
ROUTE_LAYERS = ("metal3", "via3", "metal4", "mim")


class PictureError(Exception):
    pass


@dataclass
class Picture:
    path: str
    width: int
    height: int
    missing: tuple = ()     # asked labels with no text in the cell


def _order(layer):
    if layer in RANK:
        return (1, RANK[layer], 0)
    if layer[1] == PIN:
        return (2, *layer)
    return (0, *layer)


def _style(layer):
    if layer in STYLE:
        return STYLE[layer]
    if layer[1] == PIN:
        return PIN_STYLE
    return OTHER_STYLE


def _properties(colour, pattern, cellview):
    properties = lay.LayerProperties()
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = pattern
    properties.source_cellview = cellview
    return properties


# DRAWING

def _load(view, gds, cell_name):
    if not os.path.isfile(gds):
        raise PictureError(f"{gds}: no such file")
    try:
        index = view.load_layout(gds, True)
    except RuntimeError as error:
        raise PictureError(f"{gds}: cannot be read ({error})") from None
    layout = view.cellview(index).layout()

    if layout.cells() == 0:
        raise PictureError(f"{gds}: no cell")
    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) > 1:
            names = " ".join(sorted(top.name for top in tops))
            raise PictureError(f"{gds}: {len(tops)} top cells ({names}), name one with --cell")
        cell = tops[0]
    else:
        cell = layout.cell(cell_name)
        if cell is None:
            raise PictureError(f"{gds}: no cell {cell_name}")
    view.cellview(index).set_cell(cell.cell_index())
    return index, layout, cell


def _has_shapes(layout, cell, indexes):
    kinds = db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths
    for index in indexes:
        shapes = cell.begin_shapes_rec(index)
        shapes.shape_flags = kinds
        if not shapes.at_end():
            return True
    return False


def _add_labels(view, index, layout, cell, labels, frame, width):
    texts = []
    for layer in layout.layer_indexes():
        for shape in cell.shapes(layer).each(db.Shapes.STexts):
            if shape.text_string in labels:
                texts.append((shape.text_string, shape.text_pos))
    texts.sort(key=lambda text: (text[0], text[1].x, text[1].y))

    # Other texts
    for each in layout.each_cell():
        for layer in layout.layer_indexes():
            each.shapes(layer).clear(db.Shapes.STexts)

    # KLayout strokes its vector font one pixel wide whatever the layer's
    # width, so every label is drawn three pixels wide from offset copies, over
    # a white halo of wider copies that keeps it readable on hatched metal.
    pixel = frame.width() / width
    size = round(max(LABEL_MIN_PIXELS, width * LABEL_PIXELS) * pixel)
    halo = layout.layer(db.LayerInfo("picture label halo"))
    label = layout.layer(db.LayerInfo("picture label"))
    for target, reach in ((halo, 3), (label, 1)):
        shapes = cell.shapes(target)
        for string, position in texts:
            for dx in range(-reach, reach + 1):
                for dy in range(-reach, reach + 1):
                    if dx * dx + dy * dy > reach * reach + 1:
                        continue
                    shift = db.Trans(position.x + round(dx * pixel), position.y + round(dy * pixel))
                    text = db.Text(string, shift)
                    text.size = size
                    text.halign = db.HAlign.HAlignCenter
                    text.valign = db.VAlign.VAlignCenter
                    shapes.insert(text)

    view.insert_layer(view.end_layers(), _label_properties(index, halo, BACKGROUND))
    view.insert_layer(view.end_layers(), _label_properties(index, label, LABEL_COLOUR))
    found = {string for string, _ in texts}
    return tuple(sorted(set(labels) - found))


def _label_properties(index, layer, colour):
    properties = _properties(colour, HOLLOW, index)
    properties.source_layer_index = layer
    return properties


def render(gds, png, cell=None, layers=None, width=1600, labels=(), window=None):
    """Draws a cell of a GDS file into a PNG and returns the picture's size.

    Every layer of the file is drawn unless layers lists the (layer, datatype)
    pairs to show. Texts are hidden except those whose string is in labels.
    A window (x0, y0, x1, y1 in um) draws that part of the cell alone.
    """
    if width < 1:
        raise PictureError(f"{png}: width {width} is not a picture width")
    view = lay.LayoutView()
    index, layout, top = _load(view, gds, cell)

    # Layers to show
    present = {}
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        present[(info.layer, info.datatype)] = layer
    wanted = present if layers is None else {tuple(layer): present[tuple(layer)]
                                             for layer in layers if tuple(layer) in present}
    if not _has_shapes(layout, top, present.values()):
        raise PictureError(f"{gds}: cell {top.name} has no shapes")
    if not _has_shapes(layout, top, wanted.values()):
        shown = " ".join(f"{layer}/{datatype}" for layer, datatype in sorted(layers))
        raise PictureError(f"{gds}: cell {top.name} has no shapes on {shown}")

    # Frame the whole cell, not the shown layers, to keep a block's two pictures aligned
    box = top.bbox()
    frame = box.enlarged(round(MARGIN * max(box.width(), box.height())))
    if window is not None:
        x0, y0, x1, y1 = (round(value / layout.dbu) for value in window)
        frame = db.Box(x0, y0, x1, y1)
        if x1 <= x0 or y1 <= y0:
            raise PictureError(f"{png}: window {' '.join(map(str, window))} is empty")
        if not frame.overlaps(box):
            raise PictureError(f"{gds}: window {' '.join(map(str, window))} misses cell {top.name}")
    height = max(1, round(width * frame.height() / frame.width()))

    view.clear_layers()
    for layer in sorted(wanted, key=_order):
        colour, pattern = _style(layer)
        properties = _properties(colour, pattern, index)
        properties.source_layer = layer[0]
        properties.source_datatype = layer[1]
        view.insert_layer(view.end_layers(), properties)
    missing = ()
    if labels:
        missing = _add_labels(view, index, layout, top, set(labels), frame, width)

    settings = {
        "background-color": f"#{BACKGROUND:06x}",
        "grid-visible": "false",
        "grid-show-ruler": "false",
        "text-visible": "true" if labels else "false",
        "text-font": "2",           # the vector font, which scales with the text size
        "apply-text-trans": "true",
        "text-color": "auto",
        "text-lazy-rendering": "false",
        "drop-small-cells": "false",
    }
    for name, value in settings.items():
        view.set_config(name, value)
    view.max_hier()
    view.zoom_fit()

    pixels = view.get_pixels_with_options(width, height, 0, 1, 0.0, frame.to_dtype(layout.dbu))
    blank = lay.PixelBuffer(width, height)
    blank.fill(0xff000000 | BACKGROUND)
    if pixels == blank:
        raise PictureError(f"{gds}: the picture of {top.name} is blank")

    folder = os.path.dirname(png)
    if folder:
        os.makedirs(folder, exist_ok=True)
    pixels.write_png(png)
    return Picture(png, width, height, missing)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a layout and its upper routes into two PNG pictures.")
    parser.add_argument("gds")
    parser.add_argument("full")
    parser.add_argument("routes")
    parser.add_argument("--kit", required=True, help="the kit whose metal3, via3, metal4 and MiM layers make the routes")
    parser.add_argument("--cell")
    parser.add_argument("--labels", nargs="*", default=[], metavar="NET", help="texts drawn on the routes picture")
    parser.add_argument("--window", nargs=4, type=float, metavar=("X0", "Y0", "X1", "Y1"), help="part of the cell, um")
    args = parser.parse_args(argv)

    try:
        kit = get_kit(args.kit)
    except KitError as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    layers = [(kit.layers[name].number, kit.layers[name].datatype) for name in ROUTE_LAYERS]
    try:
        pictures = [
            render(args.gds, args.full, cell=args.cell, window=args.window),
            render(args.gds, args.routes, cell=args.cell, layers=layers, labels=args.labels, window=args.window),
        ]
    except PictureError as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    for picture in pictures:
        print(f"{picture.path}: {picture.width} x {picture.height}")
        if picture.missing:
            print(f"{picture.path}: no text for {' '.join(picture.missing)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
