#!/usr/bin/env python3
# Layout floorplan picture

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PIXELS = 1200
MARGIN_PIXELS = 24
MAX_HEIGHT_PIXELS = 1200
BACKGROUND = "#ffffff"
INK = 0x202020
SOLID = 0
HOLLOW = 1

# name, GDS layer, datatype, colour, dither pattern
LAYERS = [
    ("dnwell", 64, 18, 0x8c8c8c, HOLLOW),
    ("nwell", 64, 20, 0xc8b478, 3),
    ("diff", 65, 20, 0x2ca02c, 2),
    ("tap", 65, 44, 0x0b6e3a, 2),
    ("poly", 66, 20, 0xd62728, 2),
    ("li1", 67, 20, 0x7b3fa0, 5),
    ("met1", 68, 20, 0x1f5fbf, 9),
    ("met2", 69, 20, 0x9a9a00, 5),
    ("met3", 70, 20, 0x17becf, 9),
    ("met4", 71, 20, 0xff7f0e, 5),
    ("met5", 72, 20, 0xa0522d, 9),
    ("capm", 89, 44, 0x101010, 13),
]
CAPTION_LAYER = "layout_plot_caption"
LABEL_LAYERS = [(67, 5), (68, 5), (69, 5), (70, 5), (71, 5), (72, 5)]


class PlotError(Exception):
    pass


def say(text):
    print(f"layout plot: {text}", flush=True)


# Layout

def read_layout(path):
    if not os.path.isfile(path):
        raise PlotError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        raise PlotError(f"cannot read {path}: {str(problem).splitlines()[0]}")
    tops = layout.top_cells()
    if not tops:
        raise PlotError(f"{path} has no top cell")

    # Take the largest of several top cells, so that a stray unused cell does not hide the design
    top = max(tops, key=lambda cell: cell.dbbox().area())
    if top.dbbox().empty():
        raise PlotError(f"top cell {top.name} of {path} is empty")
    return layout, top


def add_text(layout, cell, layer, text, x, y, height):
    generator = db.TextGenerator.default_generator()
    glyphs = generator.text(text, layout.dbu, height / generator.dheight())
    cell.shapes(layer).insert(glyphs.moved(db.Point(round(x / layout.dbu), round(y / layout.dbu))))
    return glyphs.bbox().width() * layout.dbu


def add_caption(layout, top, present, lines):
    """Title above the cell, legend and caption below, drawn as shapes of the top cell."""
    box = top.dbbox()
    height = max(box.width(), box.height()) / 90
    ink = layout.layer(db.LayerInfo(CAPTION_LAYER))

    # Draw the title above
    add_text(layout, top, ink, lines[0], box.left, box.top + 1.5 * height, 1.5 * height)

    # Draw the legend below, a swatch on each layer
    x = box.left
    y = box.bottom - 2.5 * height
    right = box.left + 90 * height
    for name, number, datatype, _, _ in present:
        if x + 8 * height > right:
            x = box.left
            y -= 2.0 * height
        layer = layout.layer(number, datatype)
        top.shapes(layer).insert(db.DBox(x, y, x + 1.6 * height, y + height))
        x += 2.0 * height
        x += add_text(layout, top, ink, name, x, y, height) + 1.5 * height

    # Draw the caption below the legend
    for number, line in enumerate(lines[1:], 1):
        add_text(layout, top, ink, line, box.left, y - 2.0 * height * number, height)


# Picture

def style(node, colour, pattern):
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    node.width = 1
    node.visible = True


def draw(layout, top, present, out):
    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    index = view.show_layout(layout, False)
    view.select_cell(top.cell_index(), index)
    view.clear_layers()

    # Stack the layers, then labels and caption
    for name, number, datatype, colour, pattern in present:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.name = name
        style(node, colour, pattern)
        view.insert_layer(view.end_layers(), node)
    for number, datatype in LABEL_LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        style(node, INK, HOLLOW)
        view.insert_layer(view.end_layers(), node)
    node = lay.LayerPropertiesNode()
    node.source = f"{CAPTION_LAYER}@1"
    style(node, INK, SOLID)
    view.insert_layer(view.end_layers(), node)

    # Frame the cell and its caption with a margin
    view.max_hier()
    box = top.dbbox()
    inner = WIDTH_PIXELS - 2 * MARGIN_PIXELS
    scale = max(box.width(), box.height() * WIDTH_PIXELS / MAX_HEIGHT_PIXELS) / inner
    height_pixels = round(box.height() / scale) + 2 * MARGIN_PIXELS
    box = db.DBox(box.center().x - WIDTH_PIXELS * scale / 2, box.center().y - height_pixels * scale / 2,
                  box.center().x + WIDTH_PIXELS * scale / 2, box.center().y + height_pixels * scale / 2)

    # Write beside the target first, so that a failed run leaves no picture
    partial = out + ".partial.png"
    try:
        view.save_image_with_options(partial, WIDTH_PIXELS, height_pixels, 1, 1, 0, box, False)
    except RuntimeError as problem:
        if os.path.exists(partial):
            os.remove(partial)
        raise PlotError(f"cannot write {out}: {str(problem).splitlines()[0]}")
    if not os.path.isfile(partial) or os.path.getsize(partial) == 0:
        raise PlotError(f"KLayout wrote no picture for {out}")
    os.replace(partial, out)
    return height_pixels


def main(argv):
    parser = argparse.ArgumentParser(description="Floorplan picture of the top cell of a GDS file")
    parser.add_argument("gds", help="the GDS file, such as build/layout/osc_core.gds")
    parser.add_argument("png", help="the picture to write")
    parser.add_argument("--commit", required=True, help="the commit that the layout was drawn at")
    parser.add_argument("--source", help="the script that drew the layout, layout/<cell>.tcl by default")
    arguments = parser.parse_args(argv)

    try:
        say(f"reading {arguments.gds}")
        layout, top = read_layout(arguments.gds)
        box = top.dbbox()
        source = arguments.source or f"layout/{top.name}.tcl"
        present = [entry for entry in LAYERS if layout.find_layer(entry[1], entry[2]) is not None]
        if not present:
            raise PlotError(f"top cell {top.name} has none of the floorplan layers")
        say(f"top cell {top.name}, {box.width():.2f} x {box.height():.2f} um, "
            f"{len(present)} of {len(LAYERS)} floorplan layers")

        lines = [f"{top.name}, {box.width():.2f} x {box.height():.2f} um",
                 f"drawn by {source} at {arguments.commit}"]
        add_caption(layout, top, present, lines)
        height = draw(layout, top, present, arguments.png)
        say(f"wrote {arguments.png}, {WIDTH_PIXELS} x {height} pixels, {os.path.getsize(arguments.png)} bytes")
    except PlotError as problem:
        print(f"layout plot failed: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
