"""Figures read back from a written GDS."""

from pathlib import Path


# Layer numbers of the kit's layer map, drawing purpose
MASKS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "pSD": 14, "NWell": 31, "ThickGateOx": 44}

# Magic layer of each metal, by GDS layer number, for pins (purpose 2) and
# their labels (purpose 25)
PIN_METALS = {8: "metal1", 10: "metal2", 30: "metal3", 50: "metal4", 67: "metal5",
              126: "metal6", 134: "metal7"}
PIN, LABEL = 2, 25


class GdsError(RuntimeError):
    pass


def _read(path, cell):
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
    return layout, top


def _nm(layout, box):
    scale = layout.dbu * 1000
    return tuple(round(value * scale) for value in (box.left, box.bottom, box.right, box.top))


def bounding_box(path, cell):
    """Bounding box of every layer of a cell, in um (x0, y0, x1, y1)."""
    layout, top = _read(path, cell)
    box = top.dbbox()
    if box.empty():
        raise GdsError(f"cell {cell} in {path} is empty")
    return box.left, box.bottom, box.right, box.top


def drawn_area(path, cell):
    x0, y0, x1, y1 = bounding_box(path, cell)
    return (x1 - x0) * (y1 - y0)


def extents(path, cell):
    """Bounding box in nm of each mask of a cell and its subcells, and of the
    derived layers N+Activ, P+Activ, gate (Activ under GatPoly) and thin Activ
    (outside ThickGateOx). Masks that the cell lacks are left out."""
    import klayout.db as db

    layout, top = _read(path, cell)
    regions = {name: db.Region(top.begin_shapes_rec(layout.layer(number, 0)))
               for name, number in MASKS.items()}
    regions["N+Activ"] = regions["Activ"] - regions["pSD"]
    regions["P+Activ"] = regions["Activ"] & regions["pSD"]
    regions["gate"] = regions["Activ"] & regions["GatPoly"]
    regions["thin Activ"] = regions["Activ"] - regions["ThickGateOx"]
    return {name: _nm(layout, region.bbox()) for name, region in regions.items() if not region.is_empty()}


def pins(path, cell):
    """Ports at a cell's top level as (net, Magic layer, box in nm): labels
    over a pin shape. Labels with no pin shape under them are not ports."""
    import klayout.db as db

    layout, top = _read(path, cell)
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == PIN and info.layer not in PIN_METALS and not top.shapes(index).is_empty():
            raise GdsError(f"{cell} has a port on layer {info.layer}/{info.datatype}, not on metal")
        if info.datatype != LABEL or info.layer not in PIN_METALS:
            continue
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            text = shape.text
            point = db.Box(text.x, text.y, text.x, text.y)
            for pin in top.shapes(layout.layer(info.layer, PIN)).each_overlapping(point):
                found.append((text.string, PIN_METALS[info.layer], _nm(layout, pin.bbox())))
                break
    return found
