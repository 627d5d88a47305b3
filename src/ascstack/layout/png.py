"""PNG picture of a cell from its GDS, drawn by KLayout in the kit's colours."""

import os
import sys
from pathlib import Path

import click

from ascstack import KIT

PROPERTIES = Path("libs.tech") / "klayout" / "tech" / "sg13g2.lyp"
BACKGROUND = "#ffffff"

# Three samples a pixel keep the kit's stipples from aliasing into moire at
# the zoom of a whole array.
OVERSAMPLING = 3

MARGIN = 0.01       # of the larger side of the box, so the outline stays inside the picture
MAX_PIXELS = 16384  # along either side


class PictureError(RuntimeError):
    pass


def kit_properties():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / PROPERTIES


def parse_box(text):
    """x0,y0,x1,y1 in um as a tuple of floats, or PictureError."""
    parts = text.split(",")
    try:
        values = tuple(float(part) for part in parts)
    except ValueError:
        values = ()
    if len(values) != 4:
        raise PictureError(f"--box takes x0,y0,x1,y1 in um, not {text!r}")
    x0, y0, x1, y1 = values
    if x1 <= x0 or y1 <= y0:
        raise PictureError(f"--box {text} has no area; x1 must exceed x0 and y1 exceed y0")
    return values


def picture_size(width, box):
    """Pixels (width, height) of a picture of BOX, with the box's aspect."""
    if width < 1:
        raise PictureError(f"--width must be at least 1 pixel, not {width}")
    height = max(1, round(width * box.height() / box.width()))
    if max(width, height) > MAX_PIXELS:
        raise PictureError(f"a picture of {width} x {height} pixels exceeds {MAX_PIXELS} on a side; "
                           "choose a smaller --width or a --box")
    return width, height


def png_width(path):
    """Width in the header of a written PNG, or PictureError."""
    with open(path, "rb") as file:
        head = file.read(24)
    if len(head) < 24 or head[:8] != b"\x89PNG\r\n\x1a\n" or head[12:16] != b"IHDR":
        raise PictureError(f"{path} is not a PNG after writing")
    return int.from_bytes(head[16:20], "big")


def load_properties(view, path):
    """The kit's layer colours, or KLayout's own with a warning when the file does not load."""
    try:
        view.load_layer_props(str(path))
    except RuntimeError as error:
        click.echo(f"png: warning: {path} does not load ({error}); KLayout's default colours are used", err=True)
        return False
    return True


def draw(gds, cell, png, width, box=None):
    """Write a PNG of CELL in GDS, all hierarchy levels shown, zoomed to
    the cell or to BOX (um). Returns (width, height, properties loaded)."""
    import klayout.db as db
    import klayout.lay as lay

    gds, png = Path(gds), Path(png)
    if not gds.is_file() or gds.stat().st_size == 0:
        raise PictureError(f"no GDS at {gds}")

    # layout and cell
    view = lay.LayoutView()
    view.set_config("grid-visible", "false")
    view.set_config("background-color", BACKGROUND)
    try:
        index = view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise PictureError(f"cannot read {gds}: {error}") from None
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    if top is None:
        names = ", ".join(sorted(item.name for item in layout.top_cells())) or "none"
        raise PictureError(f"{gds} holds no cell {cell} (top cells: {names})")
    outline = top.dbbox()
    if outline.empty():
        raise PictureError(f"cell {cell} in {gds} is empty")
    view.select_cell(top.cell_index(), index)

    # colours, with every layer of the GDS shown even where the kit's file lacks it
    loaded = load_properties(view, kit_properties())
    view.add_missing_layers()
    view.max_hier()

    # the picture
    if box is None:
        target = outline.enlarged(MARGIN * max(outline.width(), outline.height()))
    else:
        target = db.DBox(*box)
        if not target.overlaps(outline):
            raise PictureError(f"--box {box} lies outside {cell} ({outline})")
    size = picture_size(width, target)
    try:
        png.parent.mkdir(parents=True, exist_ok=True)
        view.save_image_with_options(str(png), *size, 0, OVERSAMPLING, 0, target, False)
    except (OSError, RuntimeError) as error:
        raise PictureError(f"cannot write {png}: {error}") from None
    if not png.is_file() or png.stat().st_size == 0:
        raise PictureError(f"cannot write {png}: nothing was written")
    if png_width(png) != size[0]:
        raise PictureError(f"{png} is {png_width(png)} pixels wide, not {size[0]}")
    return (*size, loaded)


@click.command()
@click.argument("gds", type=click.Path(dir_okay=False))
@click.argument("cell")
@click.argument("png", type=click.Path(dir_okay=False))
@click.option("--width", default=800, show_default=True, type=int, help="picture width in pixels")
@click.option("--box", default=None, help="x0,y0,x1,y1 in um; the whole cell if not given")
def main(gds, cell, png, width, box):
    """Draw CELL of GDS into PNG in the kit's layer colours."""
    try:
        area = parse_box(box) if box is not None else None
        drawn_width, drawn_height, _ = draw(gds, cell, png, width, area)
    except PictureError as error:
        click.echo(f"png: {error}", err=True)
        sys.exit(1)
    click.echo(f"{png}: {cell} of {gds}, {drawn_width} x {drawn_height} pixels")


if __name__ == "__main__":
    main()
