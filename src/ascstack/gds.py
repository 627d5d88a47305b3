"""Figures read back from a written GDS."""

from pathlib import Path


class GdsError(RuntimeError):
    pass


def bounding_box(path, cell):
    """Bounding box of every layer of a cell, in um (x0, y0, x1, y1)."""
    import klayout.db as db

    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise GdsError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GdsError(f"cannot read {path}: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise GdsError(f"{path} holds no cell {cell}")
    box = top.dbbox()
    if box.empty():
        raise GdsError(f"cell {cell} in {path} is empty")
    return box.left, box.bottom, box.right, box.top


def drawn_area(path, cell):
    x0, y0, x1, y1 = bounding_box(path, cell)
    return (x1 - x0) * (y1 - y0)
