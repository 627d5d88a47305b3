"""The closed-ring rule for cell arrays, in KLayout Python.

The array is taken by its cells (core_* by default) in the GDS hierarchy.
Every hv MOS gate of every placement of an array cell (its GatPoly over its
Activ, under ThickGateOx) must lie in a hole of one merged ptap polygon, and in
a hole of the Metal1 drawn over that same polygon. Ring shapes are taken flat
from the whole checked cell, and hv gates outside array cells are not held to
the rule. The ring must carry contacts under its strap on each of its four
sides, and no part of it may lie further than LU.d1 from such a contact,
measured inside the ring.
"""

import argparse
import sys
from collections import Counter
from fnmatch import fnmatchcase
from pathlib import Path

import klayout.db as db

from ascstack.layout.rules import RULES

# GDS layer and datatype of each drawing layer, from the SG13G2 Layout Rules,
# section 2, which the kit's KLayout layer properties repeat
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "ThickGateOx": (44, 0),
    "PWell.block": (46, 21),
}

ARRAY_CELLS = ("core_*",)

# Contact reach is grown in steps shorter than Act.b, so that it cannot jump
# a legal Activ space or notch of the ring.
STEP_UM = 0.2


class RingError(RuntimeError):
    pass


def load(path, cell=None):
    path = Path(path)
    if not path.exists():
        raise RingError("no such file")
    if not path.is_file():
        raise RingError("not a file")
    if path.stat().st_size == 0:
        raise RingError("empty file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unknown error"
        raise RingError(f"cannot read GDS ({reason})") from None

    if cell is not None:
        top = layout.cell(cell)
        if top is None:
            raise RingError(f"holds no cell {cell}")
        return layout, top
    tops = list(layout.each_top_cell())
    if not tops:
        raise RingError("holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(layout.cell(index).name for index in tops))
        raise RingError(f"has {len(tops)} top cells ({names}), name one with --cell")
    return layout, layout.cell(tops[0])


def flat(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def placements(layout, top, globs):
    """(cell, transformation into top) of every instance of a matching cell, top included."""
    def matches(cell):
        return any(fnmatchcase(cell.name, glob) for glob in globs)

    found = []
    if matches(top):
        found.append((top, db.ICplxTrans()))
    targets = [index for index in top.called_cells() if matches(layout.cell(index))]
    if not targets:
        return found
    walk = top.begin_instances_rec()
    walk.targets = targets
    while not walk.at_end():
        found.append((walk.inst_cell(), walk.trans() * walk.inst_trans()))
        walk.next()
    return found


def array_gates(layout, top, globs, oxide):
    """Merged hv gates of all array placements, in top's coordinates, and their cells."""
    found = placements(layout, top, globs)
    if not found:
        return None, f"no array cell ({', '.join(globs)}) in cell {top.name}"

    local = {}
    gates = db.Region()
    empty = Counter()
    for cell, trans in found:
        if cell.cell_index() not in local:
            local[cell.cell_index()] = flat(layout, cell, "GatPoly") & flat(layout, cell, "Activ")
        # the oxide may be drawn outside the array cell, so it comes from the flat top
        placed = local[cell.cell_index()].transformed(trans) & oxide
        if placed.is_empty():
            empty[cell.name] += 1
        gates += placed

    if empty:
        total = Counter(cell.name for cell, _ in found)
        faults = []
        for name in sorted(empty):
            if empty[name] == total[name]:
                faults.append(f"array cell {name} holds no hv gate (GatPoly over Activ under ThickGateOx)")
            else:
                faults.append(f"{empty[name]} of {total[name]} placements of array cell {name} hold no hv gate")
        return None, "; ".join(faults)

    counts = Counter(cell.name for cell, _ in found)
    cells = ", ".join(name if count == 1 else f"{name} ({count} placements)"
                      for name, count in sorted(counts.items()))
    return gates.merged(), cells


def holes(polygon):
    hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
    return hull - db.Region(polygon)


def hole_list(polygon):
    return [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


def strap_holes(metal, ring):
    """Holes of the Metal1 that lies over the ring."""
    strap = metal & ring
    strap.min_coherence = True
    found = db.Region()
    for polygon in strap.merged().each():
        if polygon.holes():
            found += holes(polygon)
    return found


def reach(seeds, ring, distance, step_size):
    """The part of the ring within distance of the seeds, measured inside it."""
    grown = seeds & ring
    left = distance
    while left > 0:
        step = min(step_size, left)
        grown = grown.sized(step) & ring
        left -= step
    return grown


def open_sides(hole, ring_box, ring, contacts):
    """Sides of the ring beside a hole, corners left out, that hold no contact."""
    box = hole.bbox()
    arms = {
        "left": db.Box(ring_box.left, box.bottom, box.left, box.top),
        "right": db.Box(box.right, box.bottom, ring_box.right, box.top),
        "bottom": db.Box(box.left, ring_box.bottom, box.right, box.bottom),
        "top": db.Box(box.left, box.top, box.right, ring_box.top),
    }
    return [side for side, arm in arms.items() if (contacts & ring & db.Region(arm)).is_empty()]


def near(region, dbu):
    centre = region.bbox().center()
    return f"{centre.x * dbu:.3f}, {centre.y * dbu:.3f} um"


def check(path, cell=None, array_cells=ARRAY_CELLS):
    """Returns (passed, message) for one GDS. Unreadable input raises RingError."""
    layout, top = load(path, cell)
    dbu = layout.dbu
    layer = {name: flat(layout, top, name) for name in LAYERS}

    if isinstance(array_cells, str):
        array_cells = (array_cells,)
    gates, cells = array_gates(layout, top, tuple(array_cells), layer["ThickGateOx"])
    if gates is None:
        return False, cells

    ptap = (layer["Activ"] & layer["pSD"]) - layer["NWell"] - layer["nBuLay"] \
        - layer["PWell.block"] - layer["GatPoly"]
    # a ring whose parts meet only at a corner point is not closed
    ptap.min_coherence = True
    metal = layer["Metal1"]
    contacts = layer["Cont"] & metal
    limit = round(RULES["LU.d1"] / dbu)
    step = max(1, round(STEP_UM / dbu))

    ringed = db.Region()
    passed = db.Region()
    unstrapped = db.Region()
    uncontacted = db.Region()
    notes = []
    good_rings = 0
    for polygon in ptap.merged().each():
        if not polygon.holes():
            continue
        ring = db.Region(polygon)
        inside = gates.inside(holes(polygon))
        if inside.is_empty():
            continue
        ringed += inside

        strapped = inside.inside(strap_holes(metal, ring))
        unstrapped += inside - strapped

        seeds = contacts & ring
        faults = []
        far = ring - reach(seeds, ring, limit, step)
        if not far.is_empty():
            faults.append(f"ptap further than {RULES['LU.d1']:g} um from a contact near {near(far, dbu)}")
        for hole in hole_list(polygon):
            if inside.inside(db.Region(hole)).is_empty():
                continue
            sides = open_sides(hole, polygon.bbox(), ring, seeds)
            if sides:
                faults.append(f"no contact on the {' and '.join(sides)} side of the ring "
                              f"around {near(db.Region(hole), dbu)}")
        if faults:
            uncontacted += inside
            notes += faults
        elif not strapped.is_empty():
            passed += strapped
            good_rings += 1

    total = gates.count()
    if gates.interacting(passed).count() == total:
        plural = "s" if good_rings != 1 else ""
        return True, f"{total} hv gates of {cells} inside {good_rings} closed ptap ring{plural}"

    reasons = []
    loose = gates.not_interacting(ringed)
    if not loose.is_empty():
        first = db.Region(min(loose.each(), key=lambda gate: (gate.bbox().left, gate.bbox().bottom)))
        reasons.append(f"{loose.count()} of {total} hv gates lie in no closed ptap ring "
                       f"(first near {near(first, dbu)})")
    open_strap = gates.interacting(unstrapped).not_interacting(passed)
    if not open_strap.is_empty():
        reasons.append(f"{open_strap.count()} of {total} hv gates lie in a ptap ring whose Metal1 strap is not closed")
    bare = gates.interacting(uncontacted).not_interacting(passed)
    if not bare.is_empty():
        reasons.append(f"{bare.count()} of {total} hv gates lie in a ptap ring that is not contacted "
                       f"({'; '.join(dict.fromkeys(notes))})")
    return False, "; ".join(reasons)


def globs(values):
    found = [word.strip() for value in values for word in value.split(",")]
    return tuple(word for word in found if word)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m ascstack.checks.rings",
        description="Check that every hv MOS gate of the array cells sits inside a closed, contacted "
                    "and strapped ptap ring. A GDS whose checked cell holds no array cell fails.")
    parser.add_argument("gds", nargs="+", metavar="GDS")
    parser.add_argument("--cell", default=None, help="cell to check (default: the only top cell)")
    parser.add_argument("--array-cell", action="append", default=[], metavar="GLOB",
                        help="name pattern of the array cells, whose placements anywhere below the "
                             "checked cell are held to the rule; repeat or separate with commas "
                             f"(default: {','.join(ARRAY_CELLS)})")
    args = parser.parse_args(argv)
    array_cells = globs(args.array_cell) if args.array_cell else ARRAY_CELLS
    if not array_cells:
        parser.error("--array-cell names no pattern")

    failed = 0
    for path in args.gds:
        try:
            passed, message = check(path, args.cell, array_cells)
        except RingError as error:
            passed, message = False, str(error)
        except Exception as error:  # a crash is a failure, never a pass
            passed, message = False, f"check crashed ({type(error).__name__}: {error})"
        print(f"{path}: {'pass' if passed else 'FAIL'}, {message}")
        failed += not passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
