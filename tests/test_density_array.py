import os

import klayout.db as db
import pytest
from click.testing import CliRunner

from ascstack import DesignError, density
from ascstack.cli import main as ascstack
from ascstack.layout.rules import GRID_NM, nm
from ascstack.prim import cascode

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

SMALL = density.Array("small_array", 2, 2, 2000, 3000, 600)

# least distance from the ring's Activ to each mask of the devices
CLEARANCES = {
    "Activ": nm("Act.b"),
    "N+Activ": nm("pSD.d") + nm("pSD.c1"),
    "gate": nm("pSD.j1") + nm("pSD.c1"),
    "GatPoly": nm("Gat.d"),
    "Cont": nm("Cnt.e"),
    "Metal1": nm("M1.b") - nm("Cnt.c"),
}


@pytest.fixture(scope="module")
def library():
    return density.load_library(PDK_ROOT)


@pytest.fixture(scope="module")
def drawn(library):
    return density.kit_array_areas(density.DRIVE_ARRAY)


def device_masks(layout, cell):
    activ = density.region(layout, cell, density.ACTIV)
    poly = density.region(layout, cell, density.GATPOLY)
    return {
        "Activ": activ,
        "N+Activ": activ - density.region(layout, cell, density.PSD),
        "gate": activ & poly,
        "GatPoly": poly,
        "Cont": density.region(layout, cell, density.CONT),
        "Metal1": density.region(layout, cell, density.METAL1),
    }


def bare_array(array):
    layout = db.Layout()
    layout.dbu = density.DBU
    cs = density.kit_mos(layout, array.row.wcs, array.pairs, array.length)
    cg = density.kit_mos(layout, array.row.wcg, array.pairs, array.length)
    row, _ = density.arrange(layout, "row", cs, cg, "stacked", False)
    bare, _ = density.stack(layout, "bare", row, array.rows)
    return layout, bare


# Areas by hand for 7 rows of nmosHV w = 80u and 112u, ng = 8, l = 0.6u, stacked:
#   Activ length = 8 x (0.6 + 2 Cnt.f + Cnt.a) + Cnt.a + 2 Cnt.c = 8 x 0.98 + 0.30 = 8.14 um
#   Activ height = 7 x (10 + 14) + 13 gaps of Gat.b + 2 Gat.c = 168 + 13 x 0.54 = 175.02 um
# bare: ThickGateOx TGO.a = 0.27 across, Gat.c + TGO.c = 0.52 along the gates
#   (8.14 + 0.54) x (175.02 + 1.04) = 8.68 x 176.06 = 1528.2008 um2
# ring: Act.b = 0.21 across, pSD.j1 + pSD.c1 = 0.43 along the gates, tap 0.30, TGO.a 0.27
#   (8.14 + 2 x 0.78) x (175.02 + 2 x 1.00) = 9.70 x 177.02 = 1717.094 um2
# in a row, 7 rows of 14 um: (2 x 8.14 + 0.21 + 1.56) x (98 + 6 x 0.54 + 2.00) = 1863.482 um2
def test_array_areas_by_hand(drawn):
    (ringed, ring_arrangement), (bare, bare_arrangement), layout = drawn
    assert ringed == pytest.approx(1717.094, abs=1e-6)
    assert ring_arrangement == "stacked, Gat.b, rows Gat.b, ring"
    assert bare == pytest.approx(1528.2008, abs=1e-6)
    assert bare_arrangement == "stacked, Gat.b, rows Gat.b"
    assert density.box_area(layout.cell("drive_array_kit_row")) == pytest.approx(1863.482, abs=1e-6)


@pytest.mark.parametrize("kind", density.ARRANGEMENTS)
def test_ring_is_closed_and_at_its_clearances(drawn, kind):
    layout = drawn[2]
    ring = layout.cell(f"drive_array_kit_{kind}_ring")
    devices = layout.cell(f"drive_array_kit_{kind}_bare")
    activ = density.region(layout, ring, density.ACTIV).merged()
    polygons = list(activ.each())
    assert len(polygons) == 1 and polygons[0].holes() == 1
    hole = db.Polygon(list(polygons[0].each_point_hole(0)))
    assert hole.is_box()

    found = device_masks(layout, devices)
    assert density.region(layout, devices, density.ACTIV).count() > 0
    for name, shapes in found.items():
        assert (shapes - db.Region(hole)).is_empty(), name
        assert (activ & shapes.sized(CLEARANCES[name] - 1)).is_empty(), name

    # every side stands at the least distance of some mask
    inside, outside = hole.bbox(), activ.bbox()
    sides = [db.Box(outside.left, inside.bottom, inside.left, inside.top),
             db.Box(inside.right, inside.bottom, outside.right, inside.top),
             db.Box(inside.left, outside.bottom, inside.right, inside.bottom),
             db.Box(inside.left, inside.top, inside.right, outside.top)]
    for side in sides:
        band = activ & db.Region(side)
        assert not band.is_empty()
        assert any(not (band & shapes.sized(CLEARANCES[name] + GRID_NM)).is_empty()
                   for name, shapes in found.items()), side


def test_ring_is_inside_thick_oxide(drawn):
    layout = drawn[2]
    top = layout.cell("drive_array_kit_stacked")
    oxide = density.region(layout, top, density.THICK_GATE_OX).merged()
    ring = density.region(layout, layout.cell("drive_array_kit_stacked_ring"), density.ACTIV)
    assert oxide.count() == 1
    assert (ring.sized(nm("TGO.a")) - oxide).is_empty()


@pytest.mark.parametrize("smaller, larger", [
    (density.Array("drive_array", 6, 8, 10000, 14000, 600), density.DRIVE_ARRAY),
    (density.DRIVE_ARRAY, density.Array("drive_array", 8, 8, 10000, 14000, 600)),
    (density.Array("drive_array", 7, 6, 10000, 14000, 600), density.DRIVE_ARRAY),
])
def test_kit_area_grows_with_the_array(library, smaller, larger):
    (small_ringed, _), (small_bare, _), _ = density.kit_array_areas(smaller)
    (large_ringed, _), (large_bare, _), _ = density.kit_array_areas(larger)
    assert small_ringed < large_ringed
    assert small_bare < large_bare


def test_one_row_has_no_row_gap(library):
    (ringed, arrangement), _, _ = density.kit_array_areas(density.Array("one_row", 1, 8, 10000, 14000, 600))
    assert arrangement == "stacked, Gat.b, ring"
    assert ringed == pytest.approx(9.70 * (24.54 + 2.0), abs=1e-6)


# the ring check, just inside and just past each clearance

def test_ring_at_its_edges_passes(library):
    layout, bare = bare_array(SMALL)
    ring = density.kit_ring(layout, "ring", density.ring_edges(layout, bare))
    density.check_ring(layout, ring, bare)


@pytest.mark.parametrize("side, rule", [(0, "Activ"), (1, "gate"), (2, "Activ"), (3, "gate")])
def test_ring_one_grid_too_near_fails(library, side, rule):
    layout, bare = bare_array(SMALL)
    edges = list(density.ring_edges(layout, bare))
    edges[side] += GRID_NM if side < 2 else -GRID_NM
    ring = density.kit_ring(layout, "ring", edges)
    with pytest.raises(density.DensityError, match=f"nearer than .* to {rule} of bare"):
        density.check_ring(layout, ring, bare)


def test_open_ring_fails(library):
    layout, bare = bare_array(SMALL)
    left, bottom, right, top = density.ring_edges(layout, bare)
    ring = density.kit_ring(layout, "ring", (left, bottom, right, top))
    activ = ring.shapes(layout.layer(*density.ACTIV))
    activ.clear()
    width = cascode.tap_width()
    activ.insert(db.Region(db.Box(left - width, bottom - width, right + width, top + width))
                 - db.Region(db.Box(left, bottom, right, top + width)))
    for instance in list(ring.each_inst()):
        if instance.trans.disp.y == top:
            instance.delete()
    with pytest.raises(density.DensityError, match="not one closed band"):
        density.check_ring(layout, ring, bare)


def test_ring_round_part_of_the_array_fails(library):
    layout, bare = bare_array(SMALL)
    left, bottom, right, top = density.ring_edges(layout, bare)
    ring = density.kit_ring(layout, "ring", (left, bottom, right, bottom + 5000))
    with pytest.raises(density.DensityError, match="outside the ring's hole"):
        density.check_ring(layout, ring, bare)


def test_bad_arrays_are_refused(library):
    with pytest.raises(density.DensityError, match="at least one row"):
        density.kit_array_areas(density.Array("drive_array", 0, 8, 10000, 14000, 600))
    with pytest.raises(density.DensityError, match="odd finger counts"):
        density.kit_array_areas(density.Array("drive_array", 7, 7, 10000, 14000, 600))
    with pytest.raises(DesignError, match="under the rated"):
        density.kit_array_areas(density.Array("drive_array", 7, 8, 10000, 14000, 500))


# our drawn array

def write_array(build, cs=10000, cg=14000, pairs=56, length=600):
    """Bare gates standing in for the array: one Activ and GatPoly box each."""
    layout = db.Layout()
    layout.dbu = density.DBU
    top = layout.create_cell("drive_array")
    for index, height in enumerate([cs] * pairs + [cg] * pairs):
        box = db.Box(2000 * index, 0, 2000 * index + length, height)
        top.shapes(layout.layer(*density.ACTIV)).insert(box)
        top.shapes(layout.layer(*density.GATPOLY)).insert(box)
    (build / "gds").mkdir(parents=True, exist_ok=True)
    layout.write(str(build / "gds" / "drive_array.gds"))
    return top.dbbox().area()


def test_missing_array_gds_fails(library, tmp_path):
    with pytest.raises(density.DensityError, match=f"no GDS at {tmp_path}/gds/drive_array.gds"):
        density.measure_array(density.DRIVE_ARRAY, tmp_path, library)


def test_missing_array_gds_fails_the_whole_command(library, tmp_path):
    build = tmp_path / "build"
    drawn = CliRunner().invoke(ascstack, ["prim", "cascode", "--wcs", "4u", "--fingers", "2",
                                          "--shared-diff", "--name", "cascode_2f", "--build", str(build)])
    assert drawn.exit_code == 0, drawn.output
    rows = [cell for cell in density.ROWS if cell.name == "cascode_2f"]
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(density, "ROWS", rows)
        result = CliRunner().invoke(density.main, ["--build", str(build), "--pdk-root", PDK_ROOT])
    assert result.exit_code == 1
    assert f"no GDS at {build}/gds/drive_array.gds" in result.output
    assert "cascode_2f " not in result.output


def test_garbled_array_gds_fails(tmp_path):
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "drive_array.gds").write_bytes(b"not a stream file\n" * 8)
    with pytest.raises(density.DensityError, match="cannot read"):
        density.array_area(tmp_path, density.DRIVE_ARRAY)


@pytest.mark.parametrize("change", [{"pairs": 55}, {"cs": 14000}, {"cg": 13990}, {"length": 650}])
def test_stale_array_gds_fails(tmp_path, change):
    write_array(tmp_path, **change)
    with pytest.raises(density.DensityError, match="does not hold 56 CS gates of 10u and 56 CG gates of 14u"):
        density.array_area(tmp_path, density.DRIVE_ARRAY)


def test_table_for_the_array(library, tmp_path):
    ours = write_array(tmp_path)
    result = CliRunner().invoke(density.main, ["--cell", "drive_array", "--build", str(tmp_path),
                                               "--pdk-root", PDK_ROOT])
    assert result.exit_code == 0, result.output
    line = result.output.splitlines()[-1]
    words = line.split()
    assert words[0] == "drive_array"
    assert float(words[1]) == pytest.approx(ours, abs=1e-3)
    assert float(words[2]) == pytest.approx(1717.094, abs=1e-3)
    assert float(words[3]) == pytest.approx(ours / 1717.094, abs=1e-3)
    assert line.endswith("7 rows of 8 finger pairs, CS 10u and CG 14u a finger, l 0.6u, in a ptap ring")
    assert (tmp_path / "density" / "drive_array_kit.gds").is_file()
