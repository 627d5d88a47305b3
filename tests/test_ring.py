import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
from click.testing import CliRunner

from ascstack import DesignError
from ascstack.cli import main
from ascstack.layout.gds import GdsError, extents, pins
from ascstack.layout.magic import Layout
from ascstack.prim import ring
from helpers import written

ACTIV, GATPOLY, CONT, METAL1, NWELL = (1, 0), (5, 0), (6, 0), (8, 0), (31, 0)


def invoke(*words):
    return CliRunner().invoke(main, ["prim", *words])


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """cascode_10f as make cells draws it, with both rings round it."""
    build = tmp_path_factory.mktemp("ring") / "build"
    result = invoke("cascode", "--wcs", "40u", "--fingers", "10", "--shared-diff",
                    "--name", "cascode_10f", "--build", str(build))
    assert result.exit_code == 0, result.output
    for kind in ring.KINDS:
        result = invoke("ring", "--around", "cascode_10f", "--kind", kind, "--build", str(build))
        assert result.exit_code == 0, result.output
    return build


@pytest.fixture
def inner_only(built, tmp_path):
    build = tmp_path / "build"
    for folder, suffix in (("mag", "mag"), ("gds", "gds"), ("spice", "spice")):
        (build / folder).mkdir(parents=True)
        shutil.copy(built / folder / f"cascode_10f.{suffix}", build / folder)
    return build


# refusals: a clear message, exit 1 and nothing written

@pytest.mark.parametrize("words, message", [
    (["--around", "cascode_10f", "--kind", "nwell"], "unknown ring kind 'nwell'"),
    (["--around", "cascode_99f", "--kind", "ptap"], "cell cascode_99f is not built"),
    (["--around", "cascode_10f", "--kind", "ptap", "--kit", "nokit"], "unknown kit 'nokit'"),
    (["--around", "cascode_10f", "--kind", "ntap", "--name", "cascode_10f"], "inner cell's name"),
])
def test_bad_input_writes_nothing(inner_only, words, message):
    before = written(inner_only)
    result = invoke("ring", *words, "--build", str(inner_only))
    assert result.exit_code == 1
    assert message in result.output
    assert written(inner_only) == before


@pytest.mark.parametrize("missing", ["mag/cascode_10f.mag", "gds/cascode_10f.gds", "spice/cascode_10f.spice"])
def test_partly_built_inner_is_refused(inner_only, missing):
    (inner_only / missing).unlink()
    before = written(inner_only)
    result = invoke("ring", "--around", "cascode_10f", "--kind", "ptap", "--build", str(inner_only))
    assert result.exit_code == 1
    assert f"missing {inner_only / missing}" in result.output
    assert written(inner_only) == before


def test_missing_magic_fails(inner_only, tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = CliRunner().invoke(main, ["prim", "ring", "--around", "cascode_10f", "--kind", "ptap",
                                       "--build", str(inner_only)], env={"PATH": str(empty)})
    assert result.exit_code == 1
    assert "magic is not on PATH" in result.output


def crafted(path, shapes, texts=(), name="c"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.Box(*box))
    for layer, string, x, y in texts:
        cell.shapes(layout.layer(*layer)).insert(db.Text(string, x, y))
    layout.write(str(path))
    return path


THICK = [(ACTIV, (0, 0, 1000, 1000)), ((44, 0), (-270, -270, 1270, 1270))]
PIN_A = [((8, 0), (0, 0, 500, 200)), ((8, 2), (0, 0, 500, 200))]


@pytest.mark.parametrize("shapes, ports, message", [
    (THICK + PIN_A, "A", None),
    ([(ACTIV, (0, 0, 1000, 1000))] + PIN_A, "A", "thick-oxide NMOS cells only"),
    (THICK + [(NWELL, (-500, -500, 1500, 1500))] + PIN_A, "A", "thick-oxide NMOS cells only"),
    (THICK + PIN_A, "A B", "differ from its netlist"),
])
def test_unsuitable_inner_is_refused(tmp_path, shapes, ports, message):
    build = tmp_path / "build"
    for folder in ("mag", "gds", "spice"):
        (build / folder).mkdir(parents=True)
    (build / "mag" / "odd.mag").write_text("magic\ntech ihp-sg13g2\n<< end >>\n")
    (build / "spice" / "odd.spice").write_text(f".subckt odd {ports}\n.ends odd\n")
    crafted(build / "gds" / "odd.gds", shapes, [((8, 25), "A", 250, 100)], name="odd")
    if message is None:
        assert ring.plan("odd", "ptap", build).ports == ["A", "B"]
        return
    with pytest.raises(DesignError, match=message):
        ring.plan("odd", "ptap", build)


@pytest.fixture
def unlabelled_b(tmp_path):
    """A thick-oxide cell whose netlist has ports A and B, with only A labelled."""
    build = tmp_path / "build"
    for folder in ("mag", "gds", "spice"):
        (build / folder).mkdir(parents=True)
    (build / "mag" / "odd.mag").write_text("magic\ntech ihp-sg13g2\n<< end >>\n")
    (build / "spice" / "odd.spice").write_text(".subckt odd A B\n.ends odd\n")
    crafted(build / "gds" / "odd.gds", THICK + PIN_A, [((8, 25), "A", 250, 100)], name="odd")
    return build


def test_supplied_port_may_go_unlabelled(unlabelled_b):
    supplied = ring.plan("odd", "ptap", unlabelled_b, supplied=("B",))
    assert supplied.ports == ["A", "B"]
    assert [net for net, _, _ in supplied.inner.pins] == ["A"]
    with pytest.raises(DesignError, match=r"port labels of odd \(A\) differ from its netlist \(A B\)"):
        ring.plan("odd", "ptap", unlabelled_b)


def test_supplied_port_excuses_only_itself(unlabelled_b):
    (unlabelled_b / "spice" / "odd.spice").write_text(".subckt odd A B C\n.ends odd\n")
    with pytest.raises(DesignError, match="differ from its netlist"):
        ring.plan("odd", "ptap", unlabelled_b, supplied=("B",))


@pytest.mark.parametrize("kind, supplied, message", [
    ("ptap", ("NW",), "a ptap ring carries only B, not NW"),
    ("ptap", ("X",), "a ptap ring carries only B, not X"),
    ("ptap", ("B", "X"), "a ptap ring carries only B, not B X"),
    ("ntap", ("B",), "a ntap ring carries only NW, not B"),
])
def test_port_the_ring_does_not_carry_is_refused(unlabelled_b, kind, supplied, message):
    with pytest.raises(DesignError, match=re.escape(message)):
        ring.plan("odd", kind, unlabelled_b, supplied=supplied)


def test_pins_are_labels_over_pin_shapes(tmp_path):
    path = crafted(tmp_path / "c.gds", [((8, 0), (0, 0, 500, 200)), ((8, 2), (0, 0, 500, 200))],
                   [((8, 25), "A", 250, 100), ((8, 25), "inner", 900, 900)])
    assert pins(path, "c") == [("A", "metal1", (0, 0, 500, 200))]


def test_pin_off_metal_and_unreadable_gds_fail(tmp_path):
    path = crafted(tmp_path / "c.gds", [((5, 0), (0, 0, 500, 200)), ((5, 2), (0, 0, 500, 200))])
    with pytest.raises(GdsError, match="not on metal"):
        pins(path, "c")
    with pytest.raises(GdsError, match="no GDS"):
        extents(tmp_path / "none.gds", "c")
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x00\x03garbage" * 10)
    with pytest.raises(GdsError):
        pins(tmp_path / "garbled.gds", "c")
    with pytest.raises(GdsError, match="holds no cell d"):
        extents(path, "d")


def test_inner_may_be_given_as_its_layout(inner_only):
    by_layout = ring.plan(Layout("cascode_10f"), "ptap", inner_only)
    assert by_layout == ring.plan("cascode_10f", "ptap", inner_only)
    assert by_layout.name == "ring_ptap_cascode_10f"


# closed ring, read back from the GDS

def top_level(path, cell, layer):
    """Merged shapes of one layer drawn in the cell itself, and the cell's layout."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    return db.Region(top.shapes(layout.layer(*layer))).merged(), layout


def enclosing(region, box):
    """The polygons of a region that are a single closed loop round the box."""
    return [polygon for polygon in region.each()
            if polygon.holes() == 1 and hole(polygon).contains(box.p1) and hole(polygon).contains(box.p2)]


def hole(loop):
    return db.Polygon(list(loop.each_point_hole(0))).bbox()


def inner_box(build, inner, layer):
    layout = db.Layout()
    layout.read(str(build / "gds" / f"{inner}.gds"))
    return db.Region(layout.cell(inner).begin_shapes_rec(layout.layer(*layer))).bbox()


def test_closed_loop_helper_sees_a_grid_step_gap():
    whole = db.Region(db.Box(0, 0, 1000, 1000)) - db.Region(db.Box(300, 300, 700, 700))
    inside = db.Box(400, 400, 600, 600)
    assert len(enclosing(whole, inside)) == 1
    cut = whole - db.Region(db.Box(0, 500, 300, 505))
    assert enclosing(cut.merged(), inside) == []


@pytest.mark.parametrize("kind, layers", [("ptap", [ACTIV, METAL1]), ("ntap", [ACTIV, METAL1, NWELL])])
def test_ring_is_closed(built, kind, layers):
    name = f"ring_{kind}_cascode_10f"
    path = built / "gds" / f"{name}.gds"
    inner = inner_box(built, "cascode_10f", ACTIV)
    for layer in layers:
        region, _ = top_level(path, name, layer)
        assert len(enclosing(region, inner)) == 1, f"layer {layer} of {name} is not one closed loop"

    # cuts on every side of the band, none in its corners
    cuts, _ = top_level(path, name, CONT)
    loop = enclosing(top_level(path, name, ACTIV)[0], inner)[0]
    inside = hole(loop)
    sides = {"left": 0, "right": 0, "bottom": 0, "top": 0}
    for cut in cuts.each():
        box = cut.bbox()
        assert box.width() == box.height() == 160
        assert loop.bbox().contains(box.p1) and loop.bbox().contains(box.p2)
        found = {"left": box.right <= inside.left, "right": box.left >= inside.right,
                 "bottom": box.top <= inside.bottom, "top": box.bottom >= inside.top}
        assert sum(found.values()) == 1, f"cut {box} of {name} is in a corner or inside the ring"
        for side, there in found.items():
            sides[side] += there
    assert all(count > 10 for count in sides.values()), sides


# spacing to the inner cell, worked by hand for cascode_10f:
#   ptap  left, right   Act.b = 0.21 um from the end ties' Activ
#         bottom, top   Gat.d = 0.07 um from the gate contacts' poly
#   ntap  left, right   NW.e + NW.f1 = 0.24 + 0.62 um from the end ties' Activ
#         bottom, top   NW.e + NW.d1 = 0.24 + 0.62 um from the strip's Activ
# The bands are drawn to the 5 nm grid, so the cut case below is one step in.
EXPECTED = {
    "ptap": {"left": (ACTIV, 210), "right": (ACTIV, 210), "bottom": (GATPOLY, 70), "top": (GATPOLY, 70)},
    "ntap": {side: (ACTIV, 860) for side in ("left", "right", "bottom", "top")},
}


def gaps(build, name, inner, kind):
    """Space from the ring's inner Activ edge to the inner cell, side by side, nm."""
    region, layout = top_level(build / "gds" / f"{name}.gds", name, ACTIV)
    ring_box = hole(enclosing(region, inner_box(build, inner, ACTIV))[0])
    scale = round(layout.dbu * 1000)
    measured = {}
    for side, (layer, _) in EXPECTED[kind].items():
        box = inner_box(build, inner, layer)
        measured[side] = scale * {
            "left": box.left - ring_box.left,
            "right": ring_box.right - box.right,
            "bottom": box.bottom - ring_box.bottom,
            "top": ring_box.top - box.top,
        }[side]
    return measured


@pytest.mark.parametrize("kind", ring.KINDS)
def test_spacing_is_the_rule_minimum_on_every_side(built, kind):
    expected = {side: space for side, (_, space) in EXPECTED[kind].items()}
    assert gaps(built, f"ring_{kind}_cascode_10f", "cascode_10f", kind) == expected


def test_one_step_closer_is_seen(inner_only, monkeypatch):
    original = ring.inner_edges

    def cut(extents, kind):
        left, bottom, right, top = original(extents, kind)
        return left, bottom, right, top - 5

    monkeypatch.setattr(ring, "inner_edges", cut)
    ring.surround("cascode_10f", "ptap", inner_only, "cut")
    measured = gaps(inner_only, "cut", "cascode_10f", "ptap")
    assert measured == {"left": 210, "right": 210, "bottom": 70, "top": 65}


def test_planted_fault_cuts_one_side(inner_only, tmp_path):
    """tests/faults/ring_spacing_cut.patch, applied to a copy of src."""
    root = Path(__file__).resolve().parent.parent
    copy = tmp_path / "copy"
    shutil.copytree(root / "src", copy / "src")
    patch = root / "tests" / "faults" / "ring_spacing_cut.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    script = ("from ascstack.prim import ring\n"
              f"for kind in ring.KINDS: ring.surround('cascode_10f', kind, {str(inner_only)!r})\n")
    subprocess.run([sys.executable, "-c", script], check=True,
                   env={**os.environ, "PYTHONPATH": str(copy / "src")})
    assert gaps(inner_only, "ring_ptap_cascode_10f", "cascode_10f", "ptap")["top"] == 65
    assert gaps(inner_only, "ring_ntap_cascode_10f", "cascode_10f", "ntap") == \
        {side: space for side, (_, space) in EXPECTED["ntap"].items()}


# schematic and report

@pytest.mark.parametrize("kind, ports", [("ptap", "D GCG GCS S B"), ("ntap", "D GCG GCS S B NW")])
def test_netlist_instances_the_inner_cell(built, kind, ports):
    lines = (built / "spice" / f"ring_{kind}_cascode_10f.spice").read_text().splitlines()
    assert f".subckt ring_{kind}_cascode_10f {ports}" in lines
    assert "Xcascode_10f D GCG GCS S B cascode_10f" in lines
    assert ".subckt cascode_10f D GCG GCS S B" in lines
    assert not any(" m=" in line for line in lines)


# Rule minimum: the inner edges above, widened by the tap (Cnt.a + 2 Cnt.c =
# 0.30 um) and its outer margin on both sides, TGO.a = 0.27 um for ptap and
# NW.e = 0.24 um for ntap:
#   ptap  (20.04 + 1.14) x (4.88 + 1.14) = 21.18 x 6.02 = 127.5036 um2
#   ntap  (21.34 + 1.08) x (5.72 + 1.08) = 22.42 x 6.80 = 152.456 um2
# with 20.04 = 19.11 + 0.51 + 2 x 0.21, 4.88 = 4.37 + 0.37 + 2 x 0.07,
# 21.34 = 19.62 + 2 x 0.86 and 5.72 = 4.0 + 2 x 0.86.
@pytest.mark.parametrize("kind, minimum", [("ptap", 127.5036), ("ntap", 152.456)])
def test_report(inner_only, kind, minimum):
    result = invoke("ring", "--around", "cascode_10f", "--kind", kind, "--build", str(inner_only), "--report")
    assert result.exit_code == 0, result.output
    figures = {}
    for line in result.output.splitlines()[1:]:
        label, number = line.split("  ", 1)
        figures[label.strip()] = float(number.split()[0])
    assert figures["rule minimum"] == pytest.approx(minimum, abs=1e-3)
    assert figures["drawn area"] == pytest.approx(figures["rule minimum"] * figures["drawn / minimum"], rel=1e-3)
    assert figures["drawn / minimum"] <= 1.05

