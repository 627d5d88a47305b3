"""Drawn area of the cascode cells against the same devices drawn with the kit's nmosHV PCells.

The CS and CG device of each row are drawn as two nmosHV instances with our
total width, finger count and gate length, once in a row and once stacked, each
at the least spacing that the layout rules allow, and the smaller arrangement
counts. The kit side is measured bare and with a ptap1 tie at each end drawn
like ours, and every area is the bounding box of all drawn layers.

The driver's folded array is drawn the same way, one CS and one CG instance
for each of its rows, the rows stacked at the least spacing and the whole
inside a closed ptap ring at the clearances of our ring generator.
"""

import os
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import click
import klayout.db as db

from ascstack import KIT, DesignError
from ascstack.layout.gds import GdsError, drawn_area
from ascstack.prim import cascode, ring
from ascstack.layout.rules import GRID_NM, nm, rated_length_nm
from ascstack.values import um

LIBRARY = "SG13_dev"

# one database unit is 1 nm, so rule values in nm need no scaling
DBU = 0.001

# GDS layers of SG13G2
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
THICK_GATE_OX = (44, 0)

# The cells of make cells, with the arguments that draw them
ROWS = [
    cascode.Cascode("cascode_2f", 4000, 4000, 2, 600, True),
    cascode.Cascode("cascode_10f", 40000, 40000, 10, 600, True),
    cascode.Cascode("cascode_10f_mid", 40000, 40000, 10, 600, False),
    cascode.Cascode("cascode_20f", 100000, 100000, 20, 600, True),
    cascode.Cascode("cascode_4f_wcg", 8000, 12000, 4, 600, False),
]

ARRANGEMENTS = ("row", "stacked")

# The driver's folded cell array, as its generator is to draw it
ARRAY_NAME = "drive_array"
ARRAY_ROWS = 7
ARRAY_PAIRS = 8             # finger pairs a row
ARRAY_FINGER_CS = 10000     # nm
ARRAY_FINGER_CG = 14000     # nm
ARRAY_LENGTH = 600          # nm


class DensityError(RuntimeError):
    pass


@dataclass(frozen=True)
class Array:
    name: str
    rows: int
    pairs: int          # finger pairs a row
    finger_cs: int      # nm
    finger_cg: int      # nm
    length: int         # nm

    @property
    def row(self):
        """One row of the array as a cascode cell."""
        return cascode.Cascode(f"{self.name}_row", self.pairs * self.finger_cs, self.pairs * self.finger_cg,
                               self.pairs, self.length, True)


DRIVE_ARRAY = Array(ARRAY_NAME, ARRAY_ROWS, ARRAY_PAIRS, ARRAY_FINGER_CS, ARRAY_FINGER_CG, ARRAY_LENGTH)


def command(cell):
    """The ascstack command that draws a row's cell."""
    if isinstance(cell, Array):
        return (f"{cell.rows} rows of {cell.pairs} finger pairs, CS {um(cell.finger_cs)} and CG "
                f"{um(cell.finger_cg)} a finger, l {um(cell.length)}, in a ptap ring")
    words = ["ascstack prim cascode", f"--wcs {um(cell.wcs)}"]
    if cell.wcg != cell.wcs:
        words.append(f"--wcg {um(cell.wcg)}")
    words.append(f"--fingers {cell.fingers}")
    if cell.length != rated_length_nm(cascode.DEVICE):
        words.append(f"--l {um(cell.length)}")
    if cell.shared_diff:
        words.append("--shared-diff")
    words.append(f"--name {cell.name}")
    return " ".join(words)


def ratio(ascstack, kit):
    """ascstack area over kit area."""
    if not ascstack > 0 or not kit > 0:
        raise DensityError(f"cannot take a ratio of areas {ascstack} and {kit} um2")
    return ascstack / kit


# Kit library

def library_folder(pdk_root):
    return Path(pdk_root) / KIT / "libs.tech" / "klayout" / "python"


def load_library(pdk_root):
    """Register the kit's SG13_dev PCell library in this process and return it."""
    folder = library_folder(pdk_root)
    package = folder / "sg13g2_pycell_lib" / "__init__.py"
    api = folder / "pycell4klayout-api" / "source" / "python"
    if not package.is_file() or not (api / "cni").is_dir():
        raise DensityError(f"no KLayout PCell library of {KIT} under {folder}")

    loaded = sys.modules.get("sg13g2_pycell_lib")
    if loaded is not None and Path(loaded.__file__).resolve() != package.resolve():
        raise DensityError(f"the PCell library is already loaded from {Path(loaded.__file__).parent}, "
                           f"not from {package.parent}")
    if loaded is None:
        for path in (str(folder), str(api)):
            if path not in sys.path:
                sys.path.append(path)
        # The kit writes its preprocessed modules under fixed names in the
        # temporary folder, so a private one keeps parallel runs apart.
        saved = tempfile.tempdir
        try:
            with tempfile.TemporaryDirectory(prefix="ascstack-density-") as private:
                tempfile.tempdir = private
                import sg13g2_pycell_lib  # noqa: F401
        except (Exception, SystemExit) as error:
            sys.modules.pop("sg13g2_pycell_lib", None)
            raise DensityError(f"the PCell library under {folder} did not load: "
                               f"{type(error).__name__}: {error}") from None
        finally:
            tempfile.tempdir = saved

    library = db.Library.library_by_name(LIBRARY)
    if library is None:
        raise DensityError(f"the PCell library under {folder} registered no {LIBRARY} library")
    if abs(library.layout().dbu - DBU) > 1e-9:
        raise DensityError(f"{LIBRARY} draws in units of {library.layout().dbu} um, not {DBU}")
    missing = {"nmosHV", "ptap1"} - set(library.layout().pcell_names())
    if missing:
        raise DensityError(f"{LIBRARY} has no PCell {', '.join(sorted(missing))}")
    return library


# Wholeness of the drawn instances

def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def check_mos(layout, cell, finger, fingers, length):
    """Refuse an nmosHV instance that is not a whole device of these sizes.

    The PCells go on without complaint where a finger under 0.3 um is no
    multiple of 10 nm, and leave out the source and drain contacts, so every
    gate, diffusion and contact is counted.
    """
    activ = region(layout, cell, ACTIV)
    poly = region(layout, cell, GATPOLY)
    contacts = region(layout, cell, CONT)
    metal1 = region(layout, cell, METAL1)
    oxide = region(layout, cell, THICK_GATE_OX)
    described = f"nmosHV w={um(finger * fingers)} ng={fingers} l={um(length)}"
    if activ.is_empty() or poly.is_empty():
        raise DensityError(f"{described} drew no Activ or GatPoly")

    gates = (activ & poly).merged()
    if gates.count() != fingers:
        raise DensityError(f"{described} drew {gates.count()} gates")
    for gate in gates.each():
        box = gate.bbox()
        if not gate.is_box() or box.width() != length or box.height() != finger:
            raise DensityError(f"{described} drew a gate of {um(box.width())} by {um(box.height())}, "
                               f"not {um(length)} by {um(finger)}")
    if not (gates - oxide).is_empty():
        raise DensityError(f"{described} left a gate outside ThickGateOx")

    diffusions = (activ - poly).merged()
    if diffusions.count() != fingers + 1:
        raise DensityError(f"{described} drew {diffusions.count()} source and drain regions, "
                           f"not {fingers + 1}")
    expected = max(1, (finger - 2 * nm("Cnt.c") + nm("Cnt.b")) // (nm("Cnt.a") + nm("Cnt.b")))
    for diffusion in diffusions.each():
        found = contacts.interacting(db.Region(diffusion)).count()
        if found != expected:
            raise DensityError(f"{described} drew {found} contacts in a source or drain column, "
                               f"not {expected}")
    if not (contacts - activ).is_empty() or not (contacts - metal1).is_empty():
        raise DensityError(f"{described} drew a contact off Activ or off Metal1")


def check_tie(layout, cell, width, height):
    activ = region(layout, cell, ACTIV)
    contacts = region(layout, cell, CONT)
    metal1 = region(layout, cell, METAL1)
    implant = region(layout, cell, PSD)
    described = f"ptap1 w={um(width)} l={um(height)}"
    box = activ.bbox()
    if activ.is_empty() or box.width() != width or box.height() != height:
        raise DensityError(f"{described} drew Activ of {um(box.width())} by {um(box.height())}")
    if contacts.is_empty() or not (contacts - activ).is_empty() or not (contacts - metal1).is_empty():
        raise DensityError(f"{described} drew no contacts, or contacts off Activ or Metal1")
    if not (activ - implant).is_empty():
        raise DensityError(f"{described} left Activ outside pSD")


def kit_mos(layout, width, fingers, length):
    cell = layout.create_cell("nmosHV", LIBRARY, {"w": um(width), "ng": fingers, "l": um(length)})
    if cell is None:
        raise DensityError(f"{LIBRARY} drew no nmosHV")
    check_mos(layout, cell, width // fingers, fingers, length)
    return cell


def kit_tie(layout, width, height):
    # ptap1 draws w across and l up
    cell = layout.create_cell("ptap1", LIBRARY, {"w": um(width), "l": um(height)})
    if cell is None:
        raise DensityError(f"{LIBRARY} drew no ptap1")
    check_tie(layout, cell, width, height)
    return cell


# Arrangement

def _up(value):
    return -(-value // GRID_NM) * GRID_NM


def reach(layout, cell, layer, side):
    """How far a layer reaches past the cell's Activ on one side, in dbu."""
    activ = region(layout, cell, ACTIV).bbox()
    shapes = region(layout, cell, layer)
    if activ.empty() or shapes.is_empty():
        raise DensityError(f"{cell.name} has no Activ or no {layer[0]}/{layer[1]}")
    box = shapes.bbox()
    return {"left": activ.left - box.left, "right": box.right - activ.right,
            "bottom": activ.bottom - box.bottom, "top": box.top - activ.top}[side]


def least_gap(layout, first, second, kind):
    """Activ to Activ gap between two instances, and the rule that sets it.

    In a row the second instance is placed right of the first, stacked above it.
    """
    far, near = ("right", "left") if kind == "row" else ("top", "bottom")
    poly_first, poly_second = (reach(layout, first, GATPOLY, far), reach(layout, second, GATPOLY, near))
    metal_first, metal_second = (reach(layout, first, METAL1, far), reach(layout, second, METAL1, near))
    bounds = [
        (nm("Act.b"), "Act.b"),
        (nm("Gat.b") + poly_first + poly_second, "Gat.b"),
        (nm("Gat.d") + poly_first, "Gat.d"),
        (nm("Gat.d") + poly_second, "Gat.d"),
        (nm("M1.b") + metal_first + metal_second, "M1.b"),
    ]
    gap, rule = max(bounds, key=lambda bound: bound[0])
    return _up(gap), rule


def arrange(layout, name, cs, cg, kind, ties):
    """Place the CS and CG instance, and a tie at each end, in a new top cell."""
    top = layout.create_cell(name)
    cs_activ = region(layout, cs, ACTIV).bbox()
    cg_activ = region(layout, cg, ACTIV).bbox()
    gap, rule = least_gap(layout, cs, cg, kind)
    top.insert(db.CellInstArray(cs.cell_index(), db.Trans(-cs_activ.left, -cs_activ.bottom)))
    if kind == "row":
        shift = db.Trans(cs_activ.width() + gap - cg_activ.left, -cg_activ.bottom)
    else:
        shift = db.Trans(-cg_activ.left, cs_activ.height() + gap - cg_activ.bottom)
    top.insert(db.CellInstArray(cg.cell_index(), shift))

    if ties:
        # Same tie as ours: Cnt.a + 2 Cnt.c wide, tap_space from the devices
        # and inside ThickGateOx by TGO.a. Each tie is as tall as the Activ
        # beside it, because a taller one would leave a strip of ThickGateOx
        # under TGO.f beside a shorter device.
        placed_cs = cs_activ.moved(-cs_activ.left, -cs_activ.bottom)
        placed_cg = cg_activ.transformed(shift)
        both = placed_cs + placed_cg
        left_side, right_side = (placed_cs, placed_cg) if kind == "row" else (both, both)
        width, space = cascode.tap_width(), cascode.tap_space()
        oxide = layout.layer(*THICK_GATE_OX)
        for left, beside in ((both.left - space - width, left_side), (both.right + space, right_side)):
            tie = kit_tie(layout, width, beside.height())
            top.insert(db.CellInstArray(tie.cell_index(), db.Trans(left, beside.bottom)))
            top.shapes(oxide).insert(db.Box(left - nm("TGO.a"), beside.bottom - nm("TGO.a"),
                                            left + width + nm("TGO.a"), beside.top + nm("TGO.a")))

    if region(layout, top, THICK_GATE_OX).merged().count() != 1:
        raise DensityError(f"{name}: the ThickGateOx of the devices and ties does not merge (TGO.e)")
    return top, rule


def box_area(cell):
    box = cell.dbbox()
    if box.empty():
        raise DensityError(f"{cell.name} is empty")
    return box.width() * box.height()


# Folded array

def mirrored(layout, cell):
    flipped = layout.create_cell(f"{cell.name}_mirrored")
    flipped.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.M0, 0, 0)))
    return flipped


def stack(layout, name, row, count):
    """COUNT copies of a row cell stacked upward, every other one mirrored as
    the array's rows are. Each gap is the least that Act.b, Gat.b, Gat.d and
    M1.b allow between the rows' shapes. Returns the cell and the rules that
    set the gaps."""
    if count < 1:
        raise DensityError(f"{name}: an array needs at least one row, not {count}")
    top = layout.create_cell(name)
    cells = (row, mirrored(layout, row))
    gaps = [least_gap(layout, lower, upper, "stacked") for lower, upper in (cells, cells[::-1])]
    bottom, rules = 0, set()
    for index in range(count):
        cell = cells[index % 2]
        activ = region(layout, cell, ACTIV).bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(-activ.left, bottom - activ.bottom)))
        gap, rule = gaps[index % 2]
        bottom += activ.height() + gap
        if index < count - 1:
            rules.add(rule)
    return top, sorted(rules)


def masks(layout, cell):
    """The masks that the ring keeps clear of, named as in our ring generator."""
    activ = region(layout, cell, ACTIV)
    poly = region(layout, cell, GATPOLY)
    found = {
        "Activ": activ,
        "GatPoly": poly,
        "Cont": region(layout, cell, CONT),
        "Metal1": region(layout, cell, METAL1),
        "N+Activ": activ - region(layout, cell, PSD),
        "gate": activ & poly,
    }
    return {name: shapes for name, shapes in found.items() if not shapes.is_empty()}


def ring_edges(layout, inner):
    """Inner Activ edges (left, bottom, right, top) of a ptap ring round INNER.

    The clearances are those of our ring generator: Act.b to Activ, pSD.d and
    pSD.c1 to N+Activ, pSD.j1 and pSD.c1 to a gate, Gat.d to GatPoly, Cnt.e
    to Cont and M1.b less the Cnt.c inset to Metal1.
    """
    extents = {}
    for name, shapes in masks(layout, inner).items():
        box = shapes.bbox()
        extents[name] = (box.left, box.bottom, box.right, box.top)
    if "Activ" not in extents:
        raise DensityError(f"{inner.name} has no Activ to draw a ring round")
    return ring.inner_edges(extents, "ptap")


def kit_ring(layout, name, edges):
    """A closed ptap ring whose Activ band has the inner EDGES.

    The band is as wide as our tap and inside ThickGateOx by TGO.a, as our
    thick-oxide ring. A ptap1 on each side brings the contacts, and the band
    is drawn whole on Activ, pSD, Metal1 and ThickGateOx so that the
    uncontacted corners close it, as in our ring.
    """
    left, bottom, right, top = edges
    width, inset = cascode.tap_width(), nm("Cnt.c")
    if right - left < width or top - bottom < width:
        raise DensityError(f"{name}: a ring of {um(right - left)} by {um(top - bottom)} inside is too small")
    cell = layout.create_cell(name)
    sides = [(left - width, bottom, width, top - bottom), (right, bottom, width, top - bottom),
             (left, bottom - width, right - left, width), (left, top, right - left, width)]
    for x, y, across, up in sides:
        tie = kit_tie(layout, across, up)
        cell.insert(db.CellInstArray(tie.cell_index(), db.Trans(x, y)))

    outer = db.Box(left - width, bottom - width, right + width, top + width)
    hole = db.Box(left, bottom, right, top)
    # growth of the outer edge and of the hole
    bands = {
        ACTIV: (0, 0),
        PSD: (nm("pSD.c1"), -nm("pSD.c1")),
        METAL1: (-inset, inset),
        THICK_GATE_OX: (nm("TGO.a"), -nm("TGO.a")),
    }
    for layer, (out, into) in bands.items():
        band = db.Region(outer.enlarged(out, out)) - db.Region(hole.enlarged(into, into))
        cell.shapes(layout.layer(*layer)).insert(band)
    return cell


def check_ring(layout, ring_cell, inner):
    """Refuse a ring that is not one closed Activ band round every shape of
    INNER, or that comes nearer to a shape than our ring generator's
    clearances."""
    activ = region(layout, ring_cell, ACTIV).merged()
    polygons = list(activ.each())
    if len(polygons) != 1 or polygons[0].holes() != 1:
        raise DensityError(f"{ring_cell.name}: the ring's Activ is not one closed band")
    hole = db.Region(db.Polygon(list(polygons[0].each_point_hole(0))))

    found = masks(layout, inner)
    for name, shapes in found.items():
        if not (shapes - hole).is_empty():
            raise DensityError(f"{ring_cell.name}: {name} of {inner.name} lies outside the ring's hole")
    for name, space in ring.clearances("ptap").items():
        if name in found and not activ.separation_check(found[name], space).is_empty():
            raise DensityError(f"{ring_cell.name}: the ring's Activ is nearer than {um(space)} "
                               f"to {name} of {inner.name}")


def kit_array(layout, array, cs, cg, kind):
    """The array's rows in one arrangement, bare and in a ptap ring.

    Returns the bare cell, the ringed cell and the rules that set the gaps.
    """
    base = f"{array.name}_kit_{kind}"
    row, rule = arrange(layout, f"{base}_row", cs, cg, kind, False)
    bare, row_rules = stack(layout, f"{base}_bare", row, array.rows)
    ring_cell = kit_ring(layout, f"{base}_ring", ring_edges(layout, bare))
    check_ring(layout, ring_cell, bare)

    ringed = layout.create_cell(base)
    for cell in (bare, ring_cell):
        ringed.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    if region(layout, ringed, THICK_GATE_OX).merged().count() != 1:
        raise DensityError(f"{base}: the ThickGateOx of the devices and ring does not merge (TGO.e)")
    rules = ", ".join([rule] + [f"rows {name}" for name in row_rules])
    return bare, ringed, f"{kind}, {rules}"


def validate_array(array):
    if array.rows < 1:
        raise DensityError(f"{array.name}: an array needs at least one row, not {array.rows}")
    cascode.validate(array.row)
    if array.pairs % 2:
        raise DensityError(f"{array.name}: odd finger counts are not measured")


def kit_array_areas(array):
    """Least (area, arrangement) of the array's kit drawing in its ring and
    bare, and the layout that holds every arrangement."""
    validate_array(array)
    layout = db.Layout()
    layout.dbu = DBU
    cs = kit_mos(layout, array.row.wcs, array.pairs, array.length)
    cg = kit_mos(layout, array.row.wcg, array.pairs, array.length)
    ringed, bare = [], []
    for kind in ARRANGEMENTS:
        bare_cell, ringed_cell, arrangement = kit_array(layout, array, cs, cg, kind)
        ringed.append((box_area(ringed_cell), f"{arrangement}, ring"))
        bare.append((box_area(bare_cell), arrangement))
    return smallest(ringed), smallest(bare), layout


# Measurement

@dataclass(frozen=True)
class Row:
    cell: cascode.Cascode | Array
    ascstack: float
    kit_ties: float
    ties_arrangement: str
    kit_bare: float
    bare_arrangement: str

    @property
    def ratio_ties(self):
        return ratio(self.ascstack, self.kit_ties)

    @property
    def ratio_bare(self):
        return ratio(self.ascstack, self.kit_bare)


def ascstack_area(build, cell):
    """Area of our GDS, after checking that it holds the row's gates."""
    path = Path(build) / "gds" / f"{cell.name}.gds"
    try:
        area = drawn_area(path, cell.name)
    except GdsError as error:
        raise DensityError(f"{error} (make cells draws it)") from None
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell.name)
    gates = (region(layout, top, ACTIV) & region(layout, top, GATPOLY)).merged()
    lengths = {gate.bbox().width() for gate in gates.each()}
    total = sum(gate.bbox().height() for gate in gates.each())
    if gates.count() != 2 * cell.fingers or lengths != {cell.length} or total != cell.wcs + cell.wcg:
        raise DensityError(f"{path} does not hold {2 * cell.fingers} gates of {um(cell.length)} and "
                           f"{um(cell.wcs + cell.wcg)} in all; rebuild it with: {command(cell)}")
    return area


def array_area(build, array):
    """Area of the array's GDS, after checking that it holds the array's gates."""
    path = Path(build) / "gds" / f"{array.name}.gds"
    try:
        area = drawn_area(path, array.name)
    except GdsError as error:
        raise DensityError(f"{error} (the folded array {array.name}, which density needs)") from None
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(array.name)
    gates = (region(layout, top, ACTIV) & region(layout, top, GATPOLY)).merged()
    sizes = sorted((gate.bbox().width(), gate.bbox().height()) for gate in gates.each())
    count = array.rows * array.pairs
    expected = sorted([(array.length, array.finger_cs)] * count + [(array.length, array.finger_cg)] * count)
    if sizes != expected:
        raise DensityError(f"{path} does not hold {count} CS gates of {um(array.finger_cs)} and {count} "
                           f"CG gates of {um(array.finger_cg)}, all {um(array.length)} long")
    return area


def smallest(areas):
    """The (area, arrangement) of least area."""
    if not areas:
        raise DensityError("no arrangement was drawn")
    return min(areas, key=lambda item: item[0])


def measure(cell, build, library, write=True):
    cascode.validate(cell)
    if cell.fingers % 2:
        # An odd count ends each PCell on a drain, so CS and CG could share
        # the mid column, which is not drawn here.
        raise DensityError(f"{cell.name}: odd finger counts are not measured")
    ours = ascstack_area(build, cell)

    layout = db.Layout()
    layout.dbu = DBU
    cs = kit_mos(layout, cell.wcs, cell.fingers, cell.length)
    cg = kit_mos(layout, cell.wcg, cell.fingers, cell.length)
    bare, tied = [], []
    for kind in ARRANGEMENTS:
        for ties, results in ((False, bare), (True, tied)):
            name = f"{cell.name}_kit_{kind}" + ("_ties" if ties else "")
            top, rule = arrange(layout, name, cs, cg, kind, ties)
            results.append((box_area(top), f"{kind}, {rule}"))
    if write:
        folder = Path(build) / "density"
        folder.mkdir(parents=True, exist_ok=True)
        layout.write(str(folder / f"{cell.name}_kit.gds"))

    kit_bare, bare_arrangement = smallest(bare)
    kit_ties, ties_arrangement = smallest(tied)
    return Row(cell, ours, kit_ties, ties_arrangement, kit_bare, bare_arrangement)


def measure_array(array, build, library, write=True):
    ours = array_area(build, array)
    (kit_ringed, ring_arrangement), (kit_bare, bare_arrangement), layout = kit_array_areas(array)
    if write:
        folder = Path(build) / "density"
        folder.mkdir(parents=True, exist_ok=True)
        layout.write(str(folder / f"{array.name}_kit.gds"))
    return Row(array, ours, kit_ringed, ring_arrangement, kit_bare, bare_arrangement)


def table(rows):
    header = ("cell", "ascstack um2", "kit um2", "ratio", "arrangement",
              "kit bare um2", "bare ratio", "arrangement", "command")
    lines = [header]
    for row in rows:
        lines.append((row.cell.name, f"{row.ascstack:.3f}", f"{row.kit_ties:.3f}", f"{row.ratio_ties:.3f}",
                      row.ties_arrangement, f"{row.kit_bare:.3f}", f"{row.ratio_bare:.3f}",
                      row.bare_arrangement, command(row.cell)))
    widths = [max(len(line[column]) for line in lines) for column in range(len(header) - 1)]
    return "\n".join("  ".join(text.ljust(width) for text, width in zip(line, widths)) + "  " + line[-1]
                     for line in lines)


@click.command()
@click.option("--build", default="build", show_default=True, type=click.Path(file_okay=False),
              help="folder holding gds/CELL.gds; the kit arrangements go to density/")
@click.option("--pdk-root", default=lambda: os.environ.get("PDK_ROOT", "/opt/pdk"),
              show_default="$PDK_ROOT", help="folder holding the kit")
@click.option("--cell", "names", multiple=True, help="measure only this row (repeatable)")
def main(build, pdk_root, names):
    """Area of each cell against the kit's nmosHV PCells."""
    rows = ROWS + [DRIVE_ARRAY]
    if names:
        known = {cell.name: cell for cell in ROWS + [DRIVE_ARRAY]}
        unknown = [name for name in names if name not in known]
        if unknown:
            click.echo(f"density: no row {', '.join(unknown)}; rows are {', '.join(known)}", err=True)
            sys.exit(1)
        rows = [known[name] for name in names]
    try:
        library = load_library(pdk_root)
        results = [measure_array(cell, build, library) if isinstance(cell, Array)
                   else measure(cell, build, library) for cell in rows]
    except (DensityError, DesignError) as error:
        click.echo(f"density: {error}", err=True)
        sys.exit(1)
    click.echo(f"kit: two nmosHV of {LIBRARY} and a ptap1 tie at each end, as ours; kit bare: no ties")
    if any(isinstance(cell, Array) for cell in rows):
        click.echo(f"{ARRAY_NAME}: two nmosHV a row, the rows stacked in a closed ptap ring as ours; "
                   "kit bare: no ring")
    click.echo("area: bounding box of every drawn layer; ratio: ascstack over kit")
    click.echo(table(results))


if __name__ == "__main__":
    main()
