# Layout pictures

import os
import sys
from pathlib import Path

import klayout.lay as lay

from pisgrid.checks.layout import LayoutError, read_layout

WIDTH = 1000
MARGIN = 0.03
LAYER_PROPERTIES = Path("ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


class PictureError(Exception):
    pass


def find_layer_properties():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        return None
    path = Path(root) / LAYER_PROPERTIES
    return path if path.is_file() else None


def render(gds, png, properties=None, width=WIDTH):
    """Draw the cell named as the GDS file, all levels, into a PNG about width pixels wide."""
    gds = Path(gds)
    try:
        layout, cell = read_layout(gds, gds.stem)
    except LayoutError as error:
        raise PictureError(str(error)) from None

    # extent of the cell
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PictureError(f"{gds}: cell {gds.stem} holds no shapes")

    # set up the view
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(str(gds), True)
    view.cellview(index).cell = view.cellview(index).layout().cell(gds.stem)
    if properties is not None:
        view.load_layer_props(str(properties))
    view.max_hier()

    # draw the cell with a small margin, keeping its aspect ratio
    target = box.enlarged(box.width() * MARGIN, box.height() * MARGIN)
    height = max(1, round(width * target.height() / target.width()))
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 2, 0, target, False)
    if not png.is_file() or png.stat().st_size == 0:
        raise PictureError(f"{png}: not written")
    return width, height


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python -m pisgrid.pictures OUTDIR GDS...", file=sys.stderr)
        return 2
    folder, layouts = Path(argv[0]), argv[1:]

    properties = find_layer_properties()
    if properties is None:
        print("pictures: no layer properties of the kit found, drawing in KLayout's default colours")
    else:
        print(f"pictures: colours from {properties}")

    failed = 0
    for gds in layouts:
        png = folder / f"{Path(gds).stem}.png"
        try:
            width, height = render(gds, png, properties)
        except PictureError as error:
            print(f"pictures: ERROR {error}")
            failed += 1
            continue
        print(f"pictures: {gds} -> {png} ({width} x {height} px)")

    if failed:
        print(f"pictures: FAIL, {failed} of {len(layouts)} not drawn")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
