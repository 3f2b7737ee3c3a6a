"""Draw a PNG of a built GDS with the kit's layer colours, a scale bar and its blocks named."""
import argparse
import fnmatch
import math
import os
import sys

import klayout.db as db
import klayout.lay as lay


def parse_block(text):
    """NAME=PATTERN or NAME=PATTERN@left|right, PATTERN a glob on the top cell's child cells."""
    if "=" not in text:
        raise ValueError(f"block '{text}' is not NAME=PATTERN")
    name, pattern = text.split("=", 1)
    side = ""
    if "@" in pattern:
        pattern, side = pattern.split("@", 1)
        if side not in ("left", "right"):
            raise ValueError(f"block '{text}': side must be left or right")
    if not name or not pattern:
        raise ValueError(f"block '{text}' is not NAME=PATTERN")
    return name, pattern, side


def block_box(top, pattern, side):
    """Union of the bounding boxes of the top cell's instances whose cell matches."""
    box = db.DBox()
    centre = top.dbbox().center().x
    for inst in top.each_inst():
        if not fnmatch.fnmatch(inst.cell.name, pattern):
            continue
        ibox = inst.dbbox()
        if side == "left" and ibox.center().x > centre:
            continue
        if side == "right" and ibox.center().x < centre:
            continue
        box += ibox
    return box


def scale_length(width):
    """A round length near a fifth of the layout's width."""
    target = width / 5.0
    power = 10 ** math.floor(math.log10(target))
    for step in (5, 2, 1):
        if step * power <= target:
            return step * power
    return power


def annotate(view, p1, p2, text, style, outline):
    ruler = lay.Annotation()
    ruler.p1 = p1
    ruler.p2 = p2
    ruler.fmt = text
    ruler.fmt_x = ""
    ruler.fmt_y = ""
    ruler.style = style
    ruler.outline = outline
    view.insert_annotation(ruler)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--block", action="append", default=[],
                        help="NAME=PATTERN[@left|@right], labelled over the union of matching instances")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"layout_png: no {args.gds}; run make layout first")
    try:
        blocks = [parse_block(text) for text in args.block]
    except ValueError as error:
        sys.exit(f"layout_png: {error}")
    layer_file = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

    view = lay.LayoutView()
    view.load_layout(args.gds, False)
    if os.path.isfile(layer_file):
        view.load_layer_props(layer_file)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("ruler-color", "#000000")

    top = view.active_cellview().layout().top_cell()
    box = top.dbbox()

    # names over their blocks, in a box drawn round each
    for name, pattern, side in blocks:
        area = block_box(top, pattern, side)
        if area.empty():
            sys.exit(f"layout_png: no instance of {pattern} for '{name}'")
        annotate(view, db.DPoint(area.left, area.top), db.DPoint(area.right, area.bottom), name,
                 lay.Annotation.StyleLine, lay.Annotation.OutlineBox)

    # scale bar under the layout
    length = scale_length(box.width())
    y = box.bottom - 0.04 * box.height()
    x = box.left
    annotate(view, db.DPoint(x, y), db.DPoint(x + length, y), f"{length:g} um",
             lay.Annotation.StyleRuler, lay.Annotation.OutlineDiag)

    margin = 0.08 * box.height()
    frame = db.DBox(box.left - 0.1 * box.width(), box.bottom - margin, box.right + 0.1 * box.width(),
                   box.top + 0.04 * box.height())
    view.zoom_box(frame)
    height = int(args.width * frame.height() / frame.width())
    view.save_image(args.png, args.width, height)
    print(f"{args.png}: {box.width():.1f} um x {box.height():.1f} um")


if __name__ == "__main__":
    main()
