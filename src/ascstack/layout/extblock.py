"""EXTBlock (111/0) over the unsalicided poly resistors of a GDS that Magic wrote.

Magic's GDS of an rppd carries GatPoly, PolyRes, pSD and SalBlock but no
EXTBlock, and without it the kit reads no device there. We add it after
Magic, over every GatPoly shape that carries a resistor body, grown by
Rppd.d, and write the GDS back in place.
"""

import sys

from ascstack.layout.gds import GdsError, _read
from ascstack.layout.rules import nm

# drawing layers of the kit's layer map
ACTIV, GATPOLY, PSD, SALBLOCK, POLYRES, EXTBLOCK = (1, 0), (5, 0), (14, 0), (28, 0), (128, 0), (111, 0)


def _region(layout, top, layer):
    import klayout.db as db

    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def _to_dbu(layout, value_nm):
    return round(value_nm / (layout.dbu * 1000))


def resistors(layout, top):
    """Resistor bodies and the GatPoly that carries them.

    A body is GatPoly (PolyRes included) under pSD and SalBlock and clear of
    Activ, as the SG13G2 Layout Rules recognise an rppd (section 6.3). An
    rhigh, which adds nSD, is found too and needs the same enclosure (Rhi.e).
    """
    poly = (_region(layout, top, GATPOLY) + _region(layout, top, POLYRES)).merged()
    bodies = poly & _region(layout, top, PSD) & _region(layout, top, SALBLOCK)
    bodies = bodies.not_interacting(_region(layout, top, ACTIV))
    return bodies, poly.interacting(bodies)


def required(layout, top):
    """The EXTBlock that the rules ask for: Rppd.d round the carrying GatPoly,
    with gaps under EXTB.b between neighbours closed."""
    bodies, carriers = resistors(layout, top)
    if bodies.is_empty():
        raise GdsError(f"{top.name} holds no rppd body (GatPoly under pSD and SalBlock)")
    close = _to_dbu(layout, nm("EXTB.b")) // 2
    return bodies, carriers.sized(_to_dbu(layout, nm("Rppd.d"))).sized(close).sized(-close)


def add(path, cell):
    """Add the missing EXTBlock to the top cell and write the GDS in place.
    Returns the number of resistor bodies covered."""
    layout, top = _read(path, cell)
    bodies, need = required(layout, top)
    missing = need - _region(layout, top, EXTBLOCK)
    if not missing.is_empty():
        top.shapes(layout.layer(*EXTBLOCK)).insert(need)
        layout.write(str(path))
    return bodies.count()


def bare(path, cell):
    """Places where a resistor's GatPoly lacks EXTBlock at Rppd.d, as
    (x0, y0, x1, y1) in nm. Empty when every body is covered."""
    layout, top = _read(path, cell)
    bodies, carriers = resistors(layout, top)
    if bodies.is_empty():
        raise GdsError(f"{cell} in {path} holds no rppd body (GatPoly under pSD and SalBlock)")
    missing = carriers.sized(_to_dbu(layout, nm("Rppd.d"))) - _region(layout, top, EXTBLOCK)
    scale = layout.dbu * 1000
    return [tuple(round(value * scale) for value in (box.left, box.bottom, box.right, box.top))
            for box in (polygon.bbox() for polygon in missing.each())]


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) < 2 or len(arguments) % 2:
        print("usage: python -m ascstack.layout.extblock GDS CELL [GDS CELL ...]", file=sys.stderr)
        return 2
    failed = False
    for path, cell in zip(arguments[::2], arguments[1::2]):
        try:
            places = bare(path, cell)
        except GdsError as error:
            print(f"extblock: {error}", file=sys.stderr)
            failed = True
            continue
        for box in places:
            print(f"extblock: {cell}: no EXTBlock at Rppd.d round the rppd GatPoly in {box} nm", file=sys.stderr)
        if not places:
            print(f"extblock: {cell}: every rppd body has EXTBlock at Rppd.d")
        failed |= bool(places)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
