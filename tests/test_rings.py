import random
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
from click.testing import CliRunner

from ascstack.checks import rings
from ascstack.cli import main as ascstack_main

ROOT = Path(__file__).resolve().parent.parent

# drawn sizes, nm
TAP = 300            # Cnt.a + 2 Cnt.c
CUT = 160            # Cnt.a
PITCH = 340          # Cnt.a + Cnt.b
PSD_OVER = 30        # pSD.c1
GRID = 5


class Drawing:
    def __init__(self, top="top"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)
        self.cores = 0

    def add(self, cell, name, shapes):
        cell.shapes(self.layout.layer(*rings.LAYERS[name])).insert(shapes)

    def cell(self, name):
        return self.layout.create_cell(name)

    def core(self):
        self.cores += 1
        return self.cell(f"core_{self.cores}")

    def place(self, child, x, y, rotation=0, mirror=False, parent=None):
        transform = db.Trans(rotation, mirror, x, y)
        (parent or self.top).insert(db.CellInstArray(child.cell_index(), transform))

    def write(self, path):
        self.layout.write(str(path))
        return path


def array(drawing, parent, x=0, y=0, fingers=12, width=4000, ties=True, oxide=True):
    """A new core_ cell placed in parent. Returns the box of strip and ties."""
    cell = drawing.core()
    drawing.place(cell, 0, 0, parent=parent)
    return strip(drawing, cell, x, y, fingers, width, ties, oxide)


def strip(drawing, cell, x=0, y=0, fingers=12, width=4000, ties=True, oxide=True):
    """Gates across one n+ strip, with a ptap tie at each end. Returns the box of strip and ties."""
    length = 2 * 340 + fingers * 600 + (fingers - 1) * 380
    drawing.add(cell, "Activ", db.Box(x, y, x + length, y + width))
    for index in range(fingers):
        left = x + 340 + index * 980
        drawing.add(cell, "GatPoly", db.Box(left, y - 180, left + 600, y + width + 180))
    box = db.Box(x, y, x + length, y + width)
    if ties:
        for left in (x - 210 - TAP, x + length + 210):
            tie = db.Box(left, y, left + TAP, y + width)
            drawing.add(cell, "Activ", tie)
            drawing.add(cell, "pSD", tie.enlarged(PSD_OVER, PSD_OVER))
            drawing.add(cell, "Metal1", tie.enlarged(-70, -70))
            for bottom in range(y + 70, y + width - 70 - CUT + 1, PITCH):
                drawing.add(cell, "Cont", db.Box(left + 70, bottom, left + 70 + CUT, bottom + CUT))
            box += tie
    if oxide:
        drawing.add(cell, "ThickGateOx", box.enlarged(270, 450))
    return box


def spaced(first, last, gap=None):
    """Contact left (or bottom) edges from first to last at PITCH, leaving gap = (start, end) bare."""
    if gap is None:
        return list(range(first, last - CUT + 1, PITCH))
    start, end = gap
    before = list(range(start - CUT, first - 1, -PITCH))[::-1]
    after = list(range(end, last - CUT + 1, PITCH))
    return before + after


def ring(drawing, cell, hole, activ_gap=None, metal_gap=None, psd_gap=None, bare_side=None,
         bare=None, width=TAP):
    """A ptap ring of the given width around hole, contacted at PITCH and strapped in Metal1."""
    outer = hole.enlarged(width, width)
    band = db.Region(outer) - db.Region(hole)

    activ = band - db.Region(activ_gap) if activ_gap else band
    drawing.add(cell, "Activ", activ)
    psd = db.Region(outer.enlarged(PSD_OVER, PSD_OVER)) - db.Region(hole.enlarged(-PSD_OVER, -PSD_OVER))
    drawing.add(cell, "pSD", psd - db.Region(psd_gap) if psd_gap else psd)
    drawing.add(cell, "Metal1", band - db.Region(metal_gap) if metal_gap else band)

    # bottom and top rows take the corners, left and right columns stop short of them
    inset = (width - CUT) // 2
    sides = {
        "bottom": [(x, outer.bottom + inset) for x in spaced(outer.left + inset, outer.right - inset,
                                                             bare if bare_side == "bottom" else None)],
        "top": [(x, hole.top + inset) for x in spaced(outer.left + inset, outer.right - inset)],
        "left": [(outer.left + inset, y) for y in spaced(hole.bottom + PITCH - CUT, hole.top - PITCH + CUT)],
        "right": [(hole.right + inset, y) for y in spaced(hole.bottom + PITCH - CUT, hole.top - PITCH + CUT)],
    }
    cuts = db.Region()
    for side, places in sides.items():
        if bare_side == side and bare is None:
            continue
        for x, y in places:
            cuts.insert(db.Box(x, y, x + CUT, y + CUT))
    for gap in (activ_gap, metal_gap):
        if gap:
            cuts = cuts.not_interacting(db.Region(gap))
    drawing.add(cell, "Cont", cuts)
    return outer


def around(box, space=500):
    return box.enlarged(space, space + 450)


def check(path, cell=None, array_cells=rings.ARRAY_CELLS):
    return rings.check(str(path), cell, array_cells)


# closed rings

def test_closed_ring_passes(tmp_path):
    drawing = Drawing()
    ring(drawing, drawing.top, around(array(drawing, drawing.top)))
    passed, message = check(drawing.write(tmp_path / "a.gds"))
    assert passed, message
    assert message == "12 hv gates of core_1 inside 1 closed ptap ring"


def test_ring_touching_end_ties_passes(tmp_path):
    drawing = Drawing()
    box = array(drawing, drawing.top)
    # the ring's inner edge abuts both ties, so ring and ties merge into one polygon
    ring(drawing, drawing.top, db.Box(box.left, box.bottom - 950, box.right, box.top + 950))
    passed, message = check(drawing.write(tmp_path / "a.gds"))
    assert passed, message


@pytest.mark.parametrize("bridged", [False, True])
def test_two_arrays_in_one_ring_pass(tmp_path, bridged):
    drawing = Drawing()
    left = array(drawing, drawing.top)
    right = array(drawing, drawing.top, x=left.right + 2000)
    hole = around(left + right)
    ring(drawing, drawing.top, hole)
    if bridged:
        # a contacted ptap bar from the bottom arm to the top arm splits the hole in two
        middle = (left.right + right.left) // 2
        bar = db.Box(middle - TAP // 2, hole.bottom, middle + TAP // 2, hole.top)
        drawing.add(drawing.top, "Activ", bar)
        drawing.add(drawing.top, "pSD", bar.enlarged(PSD_OVER, 0))
        drawing.add(drawing.top, "Metal1", bar)
        for bottom in range(hole.bottom + 180, hole.top - 180 - CUT + 1, PITCH):
            drawing.add(drawing.top, "Cont", db.Box(middle - CUT // 2, bottom, middle + CUT // 2, bottom + CUT))
    passed, message = check(drawing.write(tmp_path / "a.gds"))
    assert passed, message
    assert message == "24 hv gates of core_1, core_2 inside 1 closed ptap ring"


def test_wide_ring_passes(tmp_path):
    drawing = Drawing()
    ring(drawing, drawing.top, around(array(drawing, drawing.top)), width=1000)
    passed, message = check(drawing.write(tmp_path / "a.gds"))
    assert passed, message


# a one-grid break in each layer of the ring

def gap_in_right_arm(hole, size=GRID):
    middle = (hole.bottom + hole.top) // 2 - 170
    return db.Box(hole.right - 10, middle, hole.right + 2 * TAP, middle + size)


@pytest.mark.parametrize("layer", ["activ_gap", "psd_gap", "metal_gap"])
def test_one_grid_gap_fails(tmp_path, layer):
    drawing = Drawing()
    hole = around(array(drawing, drawing.top))
    ring(drawing, drawing.top, hole, **{layer: gap_in_right_arm(hole)})
    passed, message = check(drawing.write(tmp_path / "a.gds"))
    assert not passed
    if layer == "metal_gap":
        assert "12 of 12 hv gates lie in a ptap ring whose Metal1 strap is not closed" in message
    else:
        assert "12 of 12 hv gates lie in no closed ptap ring" in message


@pytest.mark.parametrize("layer", ["NWell", "nBuLay", "PWell.block"])
def test_ring_leaving_the_substrate_fails(tmp_path, layer):
    drawing = Drawing()
    hole = around(array(drawing, drawing.top))
    ring(drawing, drawing.top, hole)
    drawing.add(drawing.top, layer, gap_in_right_arm(hole, size=620))
    passed, message = check(drawing.write(tmp_path / "a.gds"))
    assert not passed and "no closed ptap ring" in message


def test_ring_meeting_at_a_corner_point_fails(tmp_path):
    drawing = Drawing()
    hole = around(array(drawing, drawing.top))
    outer = ring(drawing, drawing.top, hole, activ_gap=db.Box(hole.left - TAP, hole.bottom - TAP,
                                                              hole.left, hole.bottom))
    # put the corner back as two squares, one on each arm, that meet at one point
    half = TAP // 2
    drawing.add(drawing.top, "Activ", db.Box(outer.left, outer.bottom + half, outer.left + half, outer.bottom + TAP))
    drawing.add(drawing.top, "Activ", db.Box(outer.left + half, outer.bottom, outer.left + TAP, outer.bottom + half))
    passed, message = check(drawing.write(tmp_path / "a.gds"))
    assert not passed and "no closed ptap ring" in message


# contacts

@pytest.mark.parametrize("side", ["right", "left", "top", "bottom"])
def test_contacts_missing_on_one_side_fail(tmp_path, side):
    drawing = Drawing()
    ring(drawing, drawing.top, around(array(drawing, drawing.top)), bare_side=side)
    passed, message = check(drawing.write(tmp_path / "a.gds"))
    assert not passed
    assert "lie in a ptap ring that is not contacted" in message
    assert f"no contact on the {side} side" in message


@pytest.mark.parametrize("stretch, passes", [(12000, True), (12000 + GRID, False)])
def test_contact_reach_limit(tmp_path, stretch, passes):
    # LU.d1 is 6 um, so a bare stretch of 12 um between two contacts is the longest allowed
    drawing = Drawing()
    hole = around(array(drawing, drawing.top))
    start = hole.left + 1000
    ring(drawing, drawing.top, hole, bare_side="bottom", bare=(start, start + stretch))
    passed, message = check(drawing.write(tmp_path / "a.gds"))
    assert passed == passes, message
    if not passes:
        assert "ptap further than 6 um from a contact" in message


def test_contacts_without_metal_do_not_count(tmp_path):
    drawing = Drawing()
    hole = around(array(drawing, drawing.top))
    outer = ring(drawing, drawing.top, hole)
    drawing.top.shapes(drawing.layout.layer(*rings.LAYERS["Metal1"])).clear()
    band = db.Region(outer) - db.Region(hole)
    arm = db.Region(db.Box(hole.right, hole.bottom, outer.right, hole.top))
    # the right arm keeps only a thin Metal1 track along its outer edge, clear of its
    # contacts, so the strap stays closed while those contacts have no metal over them
    track = arm & db.Region(db.Box(outer.right - 60, hole.bottom, outer.right, hole.top))
    drawing.add(drawing.top, "Metal1", (band - arm) + track)
    passed, message = check(drawing.write(tmp_path / "a.gds"))
    assert not passed
    assert "no contact on the right side" in message


# where the gates are

def test_no_ring_fails(tmp_path):
    drawing = Drawing()
    array(drawing, drawing.top)
    passed, message = check(drawing.write(tmp_path / "a.gds"))
    assert not passed
    assert message.startswith("12 of 12 hv gates lie in no closed ptap ring (first near 0.640, 2.000 um)")


def test_array_outside_ring_fails(tmp_path):
    drawing = Drawing()
    box = array(drawing, drawing.top)
    ring(drawing, drawing.top, around(box).moved(0, 8000))
    passed, message = check(drawing.write(tmp_path / "a.gds"))
    assert not passed and "12 of 12 hv gates lie in no closed ptap ring" in message


@pytest.mark.parametrize("ringed", [0, 1])
def test_one_of_two_arrays_ringed_fails(tmp_path, ringed):
    drawing = Drawing()
    boxes = [array(drawing, drawing.top, x=0, fingers=12), array(drawing, drawing.top, x=30000, fingers=4)]
    ring(drawing, drawing.top, around(boxes[ringed]))
    passed, message = check(drawing.write(tmp_path / "a.gds"))
    assert not passed
    loose = 4 if ringed == 0 else 12
    assert f"{loose} of 16 hv gates lie in no closed ptap ring" in message


def test_two_arrays_both_ringed_pass(tmp_path):
    drawing = Drawing()
    for x in (0, 30000):
        ring(drawing, drawing.top, around(array(drawing, drawing.top, x=x)))
    passed, message = check(drawing.write(tmp_path / "a.gds"))
    assert passed and message == "24 hv gates of core_1, core_2 inside 2 closed ptap rings"


def test_nested_rings_pass_when_the_outer_one_is_good(tmp_path):
    drawing = Drawing()
    hole = around(array(drawing, drawing.top))
    ring(drawing, drawing.top, hole, metal_gap=gap_in_right_arm(hole))
    ring(drawing, drawing.top, hole.enlarged(2000, 2000))
    passed, message = check(drawing.write(tmp_path / "a.gds"))
    assert passed, message
    assert message == "12 hv gates of core_1 inside 1 closed ptap ring"


# hierarchy

def unit(drawing):
    cell = drawing.cell("unit")
    return cell, array(drawing, cell)


@pytest.mark.parametrize("rotation, mirror", [(0, False), (1, False), (2, True)])
def test_placed_array_inside_top_ring_passes(tmp_path, rotation, mirror):
    drawing = Drawing()
    cell, box = unit(drawing)
    drawing.place(cell, 0, 0, rotation, mirror)
    placed = db.Trans(rotation, mirror, 0, 0) * box
    ring(drawing, drawing.top, around(placed))
    passed, message = check(drawing.write(tmp_path / "a.gds"))
    assert passed, message


@pytest.mark.parametrize("ringed", [0, 1])
def test_one_of_two_placements_ringed_fails(tmp_path, ringed):
    drawing = Drawing()
    cell, box = unit(drawing)
    for x in (0, 30000):
        drawing.place(cell, x, 0)
    ring(drawing, drawing.top, around(box.moved(30000 * ringed, 0)))
    passed, message = check(drawing.write(tmp_path / "a.gds"))
    assert not passed and "12 of 24 hv gates lie in no closed ptap ring" in message


def test_ringed_cell_placed_in_a_larger_top(tmp_path):
    drawing = Drawing()
    cell = drawing.cell("ringed")
    ring(drawing, cell, around(array(drawing, cell)))
    drawing.place(cell, 5000, 5000)
    path = drawing.write(tmp_path / "a.gds")
    for name in (None, "top", "ringed"):
        passed, message = check(path, name)
        assert passed, (name, message)


def test_cell_option(tmp_path):
    drawing = Drawing()
    ring(drawing, drawing.top, around(array(drawing, drawing.top)))
    bare = drawing.layout.create_cell("bare")
    array(drawing, bare)
    path = drawing.write(tmp_path / "a.gds")
    with pytest.raises(rings.RingError, match=r"has 2 top cells \(bare, top\), name one with --cell"):
        check(path)
    assert check(path, "top")[0]
    assert not check(path, "bare")[0]
    with pytest.raises(rings.RingError, match="holds no cell nothere"):
        check(path, "nothere")


# which gates count

def hv_pmos(drawing, cell, x, y, fingers=4, width=2000):
    """hv PMOS gates on a pSD strip in NWell, with no ring."""
    length = 2 * 340 + fingers * 600 + (fingers - 1) * 380
    box = db.Box(x, y, x + length, y + width)
    drawing.add(cell, "Activ", box)
    drawing.add(cell, "pSD", box.enlarged(PSD_OVER, PSD_OVER))
    drawing.add(cell, "NWell", box.enlarged(1000, 1000))
    drawing.add(cell, "ThickGateOx", box.enlarged(1200, 1200))
    for index in range(fingers):
        left = x + 340 + index * 980
        drawing.add(cell, "GatPoly", db.Box(left, y - 180, left + 600, y + width + 180))


@pytest.mark.parametrize("where", ["top", "bias"])
def test_hv_pmos_outside_ring_passes(tmp_path, where):
    drawing = Drawing()
    ring(drawing, drawing.top, around(array(drawing, drawing.top)))
    cell = drawing.top if where == "top" else drawing.cell("bias")
    hv_pmos(drawing, cell, 0, 20000)
    if where == "bias":
        drawing.place(cell, 0, 0, rotation=2, mirror=True)
    path = drawing.write(tmp_path / "a.gds")
    passed, message = check(path)
    assert passed and message == "12 hv gates of core_1 inside 1 closed ptap ring", message
    # taken whole, the layout shows the PMOS outside the ring
    passed, message = check(path, array_cells=["*"])
    assert not passed and "4 of 16 hv gates lie in no closed ptap ring" in message


def test_hv_nmos_outside_array_cell_passes(tmp_path):
    drawing = Drawing()
    ring(drawing, drawing.top, around(array(drawing, drawing.top)))
    strip(drawing, drawing.top, x=30000)
    passed, message = check(drawing.write(tmp_path / "a.gds"))
    assert passed and message == "12 hv gates of core_1 inside 1 closed ptap ring", message


@pytest.mark.parametrize("rotation, mirror", [(0, True), (2, True), (1, True), (3, False)])
def test_mirrored_placements_inside_one_ring_pass(tmp_path, rotation, mirror):
    drawing = Drawing()
    cell = drawing.core()
    box = strip(drawing, cell)
    turned = db.Trans(rotation, mirror, 0, 0) * box
    second = db.Trans(rotation, mirror, box.right + 2000 - turned.left, box.bottom - turned.bottom)
    for each in (db.Trans(), second):
        drawing.top.insert(db.CellInstArray(cell.cell_index(), each))
    ring(drawing, drawing.top, around(box + second * box))
    passed, message = check(drawing.write(tmp_path / "a.gds"))
    assert passed, message
    assert message == "24 hv gates of core_1 (2 placements) inside 1 closed ptap ring"


@pytest.mark.parametrize("loose", [0, 1])
def test_one_mirrored_placement_outside_ring_fails(tmp_path, loose):
    drawing = Drawing()
    cell = drawing.core()
    box = strip(drawing, cell)
    places = [db.Trans(0, True, 0, 0), db.Trans(2, False, 0, 30000)]
    for each in places:
        drawing.top.insert(db.CellInstArray(cell.cell_index(), each))
    ring(drawing, drawing.top, around(places[1 - loose] * box))
    passed, message = check(drawing.write(tmp_path / "a.gds"))
    assert not passed
    first = ["0.640, -2.000", "-11.420, 28.000"][loose]
    assert f"12 of 24 hv gates lie in no closed ptap ring (first near {first} um)" in message


@pytest.mark.parametrize("pitch, passes", [(0, True), (30000, False)])
def test_instance_array(tmp_path, pitch, passes):
    drawing = Drawing()
    cell = drawing.core()
    box = strip(drawing, cell)
    # two columns, the second on top of the first at a pitch of 0
    drawing.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, True, 0, 0),
                                        db.Vector(pitch, 0), db.Vector(0, 0), 2, 1))
    ring(drawing, drawing.top, around(db.Trans(0, True, 0, 0) * box))
    passed, message = check(drawing.write(tmp_path / "a.gds"))
    assert passed == passes, message
    if not passes:
        assert "12 of 24 hv gates lie in no closed ptap ring" in message


@pytest.mark.parametrize("ringed", [True, False])
def test_nested_placement(tmp_path, ringed):
    drawing = Drawing()
    side = drawing.cell("side")
    cell = drawing.core()
    box = strip(drawing, cell)
    inner = db.Trans(1, True, 3000, 0)
    outer = db.Trans(2, True, 50000, 0)
    side.insert(db.CellInstArray(cell.cell_index(), inner))
    drawing.top.insert(db.CellInstArray(side.cell_index(), outer))
    if ringed:
        ring(drawing, side, around(inner * box))
    else:
        ring(drawing, drawing.top, around(outer * inner * box).moved(0, 60000))
    passed, message = check(drawing.write(tmp_path / "a.gds"))
    if ringed:
        assert passed and message == "12 hv gates of core_1 inside 1 closed ptap ring", message
    else:
        assert not passed and "12 of 12 hv gates lie in no closed ptap ring" in message


# array cell option

def named(drawing, name, x=0, ringed=True):
    cell = drawing.cell(name)
    drawing.place(cell, 0, 0)
    box = strip(drawing, cell, x=x)
    if ringed:
        ring(drawing, drawing.top, around(box))
    return box


def test_array_cell_option(tmp_path):
    drawing = Drawing()
    named(drawing, "strip_a")
    path = drawing.write(tmp_path / "a.gds")
    assert check(path) == (False, "no array cell (core_*) in cell top")
    for patterns in (["strip_a"], ["str*"], ["nothere", "strip_?"]):
        passed, message = check(path, array_cells=patterns)
        assert passed and message == "12 hv gates of strip_a inside 1 closed ptap ring", (patterns, message)
    assert check(path, array_cells="strip_a")[0]
    # names are matched whole and with case
    assert check(path, array_cells=["strip"]) == (False, "no array cell (strip) in cell top")
    assert not check(path, array_cells=["STRIP_A"])[0]
    assert not check(path, array_cells=[])[0]


@pytest.mark.parametrize("ringed", ["strip_a", "strip_b"])
def test_array_cell_option_picks_the_cell(tmp_path, ringed):
    drawing = Drawing()
    for name, x in (("strip_a", 0), ("strip_b", 30000)):
        named(drawing, name, x, ringed=name == ringed)
    path = drawing.write(tmp_path / "a.gds")
    for name in ("strip_a", "strip_b"):
        passed, message = check(path, array_cells=[name])
        assert passed == (name == ringed), (name, message)
    passed, message = check(path, array_cells=["strip_a", "strip_b"])
    assert not passed and "12 of 24 hv gates lie in no closed ptap ring" in message


def test_array_cell_option_on_the_command_line(tmp_path, capsys):
    drawing = Drawing()
    named(drawing, "strip_a")
    named(drawing, "strip_b", x=30000, ringed=False)
    path = drawing.write(tmp_path / "a.gds")

    assert rings.main([str(path)]) == 1
    assert capsys.readouterr().out == f"{path}: FAIL, no array cell (core_*) in cell top\n"
    assert rings.main([str(path), "--array-cell", "strip_a"]) == 0
    assert capsys.readouterr().out == f"{path}: pass, 12 hv gates of strip_a inside 1 closed ptap ring\n"
    for option in (["--array-cell", "strip_a,strip_b"], ["--array-cell", "strip_a", "--array-cell", "strip_b"]):
        assert rings.main([str(path), *option]) == 1
        assert "12 of 24 hv gates lie in no closed ptap ring" in capsys.readouterr().out
    with pytest.raises(SystemExit) as stop:
        rings.main([str(path), "--array-cell", " , "])
    assert stop.value.code == 2


# unreadable or unfit input

def test_array_cell_without_hv_gate_fails(tmp_path):
    drawing = Drawing()
    ring(drawing, drawing.top, around(array(drawing, drawing.top, oxide=False)))
    passed, message = check(drawing.write(tmp_path / "a.gds"))
    assert not passed
    assert message == "array cell core_1 holds no hv gate (GatPoly over Activ under ThickGateOx)"


@pytest.mark.parametrize("bare", [0, 1])
def test_one_of_two_array_cells_without_hv_gate_fails(tmp_path, bare):
    drawing = Drawing()
    for index, x in enumerate((0, 30000)):
        ring(drawing, drawing.top, around(array(drawing, drawing.top, x=x, oxide=index != bare)))
    passed, message = check(drawing.write(tmp_path / "a.gds"))
    assert not passed
    assert message == f"array cell core_{bare + 1} holds no hv gate (GatPoly over Activ under ThickGateOx)"


def test_placement_outside_the_oxide_fails(tmp_path):
    # the oxide is drawn in the top over one of two placements of the same array cell
    drawing = Drawing()
    cell = drawing.core()
    box = strip(drawing, cell, oxide=False)
    for x in (0, 30000):
        drawing.place(cell, x, 0)
        ring(drawing, drawing.top, around(box.moved(x, 0)))
    drawing.add(drawing.top, "ThickGateOx", box.enlarged(270, 450))
    passed, message = check(drawing.write(tmp_path / "a.gds"))
    assert not passed
    assert message == "1 of 2 placements of array cell core_1 hold no hv gate"


def test_oxide_drawn_over_the_placement_counts(tmp_path):
    drawing = Drawing()
    box = array(drawing, drawing.top, oxide=False)
    drawing.add(drawing.top, "ThickGateOx", box.enlarged(270, 450))
    ring(drawing, drawing.top, around(box))
    passed, message = check(drawing.write(tmp_path / "a.gds"))
    assert passed and message == "12 hv gates of core_1 inside 1 closed ptap ring", message


def test_empty_cell_is_no_array(tmp_path):
    drawing = Drawing()
    passed, message = check(drawing.write(tmp_path / "a.gds"))
    assert not passed and message == "no array cell (core_*) in cell top"


def test_ringed_gates_without_array_cell_fail(tmp_path):
    drawing = Drawing()
    ring(drawing, drawing.top, around(strip(drawing, drawing.top)))
    # an array cell that is not placed below the checked cell does not count
    strip(drawing, drawing.cell("core_loose"))
    path = drawing.write(tmp_path / "a.gds")
    passed, message = check(path, "top")
    assert not passed and message == "no array cell (core_*) in cell top"
    assert not check(path, "core_loose")[0]


def garbled(tmp_path):
    drawing = Drawing()
    ring(drawing, drawing.top, around(array(drawing, drawing.top)))
    whole = drawing.write(tmp_path / "whole.gds").read_bytes()
    noise = random.Random(7)
    cases = {
        "truncated.gds": whole[: len(whole) // 2],
        "noise.gds": bytes(noise.randrange(256) for _ in range(2048)),
        "text.gds": b"this is not a stream file\n",
    }
    for name, data in cases.items():
        (tmp_path / name).write_bytes(data)
    return list(cases)


def test_bad_files_fail(tmp_path):
    (tmp_path / "empty.gds").write_bytes(b"")
    for name in garbled(tmp_path):
        with pytest.raises(rings.RingError, match=r"^cannot read GDS \("):
            check(tmp_path / name)
    with pytest.raises(rings.RingError, match="^empty file$"):
        check(tmp_path / "empty.gds")
    with pytest.raises(rings.RingError, match="^no such file$"):
        check(tmp_path / "missing.gds")
    with pytest.raises(rings.RingError, match="^not a file$"):
        check(tmp_path)


# command line

def test_command_line(tmp_path, capsys):
    good = Drawing()
    ring(good, good.top, around(array(good, good.top)))
    good_path = good.write(tmp_path / "good.gds")
    bad = Drawing()
    array(bad, bad.top)
    bad_path = bad.write(tmp_path / "bad.gds")

    assert rings.main([str(good_path)]) == 0
    assert capsys.readouterr().out == f"{good_path}: pass, 12 hv gates of core_1 inside 1 closed ptap ring\n"

    for order in ([good_path, bad_path], [bad_path, good_path]):
        assert rings.main([str(path) for path in order]) == 1
        lines = capsys.readouterr().out.splitlines()
        assert len(lines) == 2
        verdict = {line.split(": ")[0]: line.split(": ", 1)[1].split(",")[0] for line in lines}
        assert verdict == {str(good_path): "pass", str(bad_path): "FAIL"}

    missing = tmp_path / "missing.gds"
    assert rings.main([str(good_path), str(missing)]) == 1
    assert capsys.readouterr().out.splitlines()[1] == f"{missing}: FAIL, no such file"


def test_crash_is_a_failure(tmp_path, monkeypatch, capsys):
    def broken(path, cell=None, array_cells=rings.ARRAY_CELLS):
        raise ZeroDivisionError("division by zero")

    monkeypatch.setattr(rings, "check", broken)
    assert rings.main([str(tmp_path / "a.gds")]) == 1
    assert capsys.readouterr().out == f"{tmp_path / 'a.gds'}: FAIL, check crashed (ZeroDivisionError: division by zero)\n"


def test_command_line_needs_a_file():
    with pytest.raises(SystemExit) as stop:
        rings.main([])
    assert stop.value.code == 2


def test_module_runs(tmp_path):
    drawing = Drawing()
    array(drawing, drawing.top)
    path = drawing.write(tmp_path / "a.gds")
    result = subprocess.run([sys.executable, "-m", "ascstack.checks.rings", str(path)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert result.stdout.startswith(f"{path}: FAIL, 12 of 12 hv gates lie in no closed ptap ring")


# make check-rings

def make_check_rings(build):
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    # a stamp newer than pyproject.toml stands in for the venv, so make runs this Python
    venv = build / "venv"
    venv.mkdir(exist_ok=True)
    (venv / "installed").touch()
    return subprocess.run(
        ["make", "-s", "-C", str(ROOT), "check-rings", f"BUILD={build}", f"VENV={venv}",
         f"PYTHON={sys.executable}"],
        capture_output=True, text=True, timeout=300)


def test_make_fails_without_array_gds(tmp_path):
    (tmp_path / "gds").mkdir()
    drawing = Drawing()
    ring(drawing, drawing.top, around(array(drawing, drawing.top)))
    drawing.write(tmp_path / "gds" / "cascode_10f.gds")
    result = make_check_rings(tmp_path)
    assert result.returncode != 0
    assert f"no array GDS in {tmp_path}/gds" in result.stdout + result.stderr


def ringed_drive_array(build):
    drive = Drawing("drive_array")
    ring(drive, drive.top, around(array(drive, drive.top)))
    drive.write(build / "gds" / "drive_array.gds")


def test_make_fails_without_the_drive_array(tmp_path):
    (tmp_path / "gds").mkdir()
    good = Drawing("array_good")
    ring(good, good.top, around(array(good, good.top)))
    good.write(tmp_path / "gds" / "array_good.gds")
    result = make_check_rings(tmp_path)
    assert result.returncode != 0
    assert "drive_array.gds: FAIL, no such file" in result.stdout


def test_make_checks_every_array_gds(tmp_path):
    (tmp_path / "gds").mkdir()
    ringed_drive_array(tmp_path)
    good = Drawing("array_good")
    ring(good, good.top, around(array(good, good.top)))
    good.write(tmp_path / "gds" / "array_good.gds")
    result = make_check_rings(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "array_good.gds: pass" in result.stdout
    assert "drive_array.gds: pass" in result.stdout

    bad = Drawing("array_bad")
    array(bad, bad.top)
    bad.write(tmp_path / "gds" / "array_bad.gds")
    result = make_check_rings(tmp_path)
    assert result.returncode != 0
    assert "array_bad.gds: FAIL" in result.stdout
    assert "array_good.gds: pass" in result.stdout


# the real cascode cell, drawn by Magic

@pytest.fixture(scope="module")
def cascode_10f(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    result = CliRunner().invoke(ascstack_main, ["prim", "cascode", "--wcs", "40u", "--fingers", "10",
                                                "--shared-diff", "--name", "cascode_10f", "--build", str(build)])
    if result.exit_code != 0:
        pytest.fail(f"cascode_10f was not built: {result.output}")
    return build / "gds" / "cascode_10f.gds"


def test_cascode_end_ties_are_no_ring(cascode_10f):
    passed, message = check(cascode_10f)
    assert not passed and message == "no array cell (core_*) in cell cascode_10f"
    passed, message = check(cascode_10f, array_cells=["cascode_10f"])
    assert not passed
    assert message == "20 of 20 hv gates lie in no closed ptap ring (first near 0.640, 2.000 um)"


@pytest.mark.parametrize("space", [500, 0])
def test_cascode_inside_a_drawn_ring_passes(tmp_path, cascode_10f, space):
    drawing = Drawing()
    drawing.layout.read(str(cascode_10f))
    cell = drawing.layout.cell("cascode_10f")
    drawing.place(cell, 0, 0)
    box = cell.bbox()
    # at a space of 0 the ring abuts the cell's own end ties
    activ = db.Region(cell.begin_shapes_rec(drawing.layout.layer(*rings.LAYERS["Activ"]))).bbox()
    hole = db.Box(activ.left - space, box.bottom - 500, activ.right + space, box.top + 500)
    ring(drawing, drawing.top, hole)
    passed, message = check(drawing.write(tmp_path / "a.gds"), "top", ["cascode_10f"])
    assert passed, message
    assert message == "20 hv gates of cascode_10f inside 1 closed ptap ring"
