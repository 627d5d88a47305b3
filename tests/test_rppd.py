import os
import re
import shutil
import subprocess

import klayout.db as db
import pytest
from click.testing import CliRunner

from ascstack import DesignError
from ascstack.layout import extblock, magic
from ascstack.cli import main
from ascstack.layout.gds import GdsError, pins
from ascstack.prim import rppd
from helpers import written

# SG13G2 Process Specification, section 2.8, at res_typ: sheet resistance and
# metal-to-body resistance. The kit's rppd subcircuit and its model each add
# 6 nm to the drawn width.
SHEET = 260.0          # ohm/sq
HEAD = 35.0            # ohm um, at each end
WIDTH_DELTA = 0.012    # um

GATPOLY, CONT, PSD, EXTBLOCK, POLYRES, SALBLOCK = (5, 0), (6, 0), (14, 0), (111, 0), (128, 0), (28, 0)


def invoke(*words, env=None):
    return CliRunner().invoke(main, ["prim", "rppd", *words], env=env)


def by_hand(width, length):
    return SHEET * length / (width + WIDTH_DELTA) + 2 * HEAD / width


@pytest.fixture(scope="module")
def ladder(tmp_path_factory):
    """rppd_2k_1k_1k as make cells draws it."""
    build = tmp_path_factory.mktemp("rppd") / "build"
    result = invoke("--values", "2k,1k,1k", "--build", str(build))
    assert result.exit_code == 0, result.output
    return build


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def region(layout, top, layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def um(layout, value):
    return value * layout.dbu


# refusals: a clear message, exit 1 and nothing written

@pytest.mark.parametrize("words, message", [
    (["--values", ""], "--values is empty"),
    (["--values", "2k,,1k"], "value '' is not a resistance"),
    (["--values", "2k,abc"], "value 'abc' is not a resistance"),
    (["--values", "1k,0"], "value '0' must be positive"),
    (["--values", "-1k"], "value '-1k' must be positive"),
    (["--values", "2q"], "unknown unit 'q'"),
    (["--values", "1m"], "unknown unit 'm'"),
    (["--values", "1e400"], "value '1e400' is not a resistance"),
    (["--values", "70"], "under the head resistance of a 1 um rppd (70.0 ohm"),
    (["--values", "139", "--width", "0.5u"], "under the head resistance of a 0.5 um rppd (140.0 ohm"),
    (["--values", "71"], "under the 0.5 um of Rppd.e"),
    (["--values", "1k", "--width", "0.495u"], "under the rppd minimum of 0.5 um (Rppd.a)"),
    (["--values", "1k", "--width", "0.502u"], "off the 5 nm drawing grid"),
    (["--values", "1k", "--width", "-1u"], "not a number with a unit"),
    (["--values", "1k", "--kit", "nokit"], "unknown kit 'nokit'"),
])
def test_bad_input_writes_nothing(tmp_path, words, message):
    build = tmp_path / "build"
    result = invoke(*words, "--build", str(build))
    assert result.exit_code == 1
    assert message in result.output
    assert written(build) == []


@pytest.mark.parametrize("text, ohms", [("750", 750), ("2k", 2000), ("1.5K", 1500), ("1meg", 1e6),
                                        ("1e3", 1000), (" 2k ", 2000)])
def test_values(text, ohms):
    assert rppd.parse_value(text) == ohms


def test_default_names():
    assert rppd.default_name("2k,1k,1k") == "rppd_2k_1k_1k"
    assert rppd.default_name("1.5k") == "rppd_1p5k"


def test_head_and_body_limits():
    # 70 ohm is the two heads of a 1 um body; 70.5 ohm passes that but needs a
    # body far under Rppd.e
    with pytest.raises(DesignError, match="head resistance"):
        rppd.plan("r", 1000, (70.0,))
    with pytest.raises(DesignError, match="Rppd.e"):
        rppd.plan("r", 1000, (70.5,))

    # shortest body: 0.5 um draws, 0.495 um is refused
    assert rppd.plan("r", 1000, (by_hand(1.0, 0.5),)).lengths == (500,)
    with pytest.raises(DesignError, match="Rppd.e"):
        rppd.plan("r", 1000, (by_hand(1.0, 0.495),))

    assert rppd.plan("r", 500, (1000.0,)).width == 500
    with pytest.raises(DesignError, match="Rppd.a"):
        rppd.plan("r", 495, (1000.0,))
    with pytest.raises(DesignError, match="empty"):
        rppd.plan("r", 1000, ())


def test_one_segment_by_hand():
    # 1 kohm at 1 um: l = (1000 - 2 x 35) x 1.012 / 260 = 3.6198 um, drawn
    # 3.620 um on the grid, which gives 260 x 3.62 / 1.012 + 70 = 1000.04 ohm.
    ladder = rppd.plan("r", 1000, (1000.0,))
    assert ladder.lengths == (3620,)
    assert ladder.drawn_ohms(0) == pytest.approx(1000.04, abs=0.01)
    assert by_hand(1.0, 3.62) == pytest.approx(1000.04, abs=0.01)


def test_tie_is_tall_enough_for_psd_area():
    # At 0.5 um the tie's pSD would be 0.36 x 0.56 um, under pSD.k, so the
    # tie grows to 0.635 um of Activ and 0.36 x 0.695 = 0.2502 um2 of pSD.
    assert rppd.tie_height(rppd.plan("r", 500, (1000.0,))) == 635
    assert rppd.tie_height(rppd.plan("r", 1000, (1000.0,))) == 1000


@pytest.mark.parametrize("width", [500, 505, 755, 1000, 2000])
def test_every_shape_is_on_the_grid(width):
    layout = rppd.draw(rppd.plan("r", width, (1000.0, 2000.0)))
    corners = [value for shape in layout.shapes for value in shape[1:]]
    corners += [value for port in layout.ports for value in port[2:]]
    assert [value for value in corners if value % 5] == []


@pytest.mark.parametrize("extb_c, psd_b, space", [(0.40, 0.31, 610), (0.31, 0.45, 660)])
def test_tie_keeps_the_larger_space(monkeypatch, extb_c, psd_b, space):
    monkeypatch.setitem(rppd.RULES, "EXTB.c", extb_c)
    monkeypatch.setitem(rppd.RULES, "pSD.b", psd_b)
    assert rppd.tie_space() == space


def test_minimum_area_by_hand():
    # tie 0.30 + 0.03 pSD, 0.18 + 0.31 + 0.03 to the strip, heads of 0.43,
    # body 3.62, EXTBlock 0.18 past the end; SalBlock 0.2 past both sides
    ladder = rppd.plan("r", 1000, (1000.0,))
    assert rppd.minimum_area(ladder) == pytest.approx(5.51 * 1.4)


# the drawn ladder

def test_netlist_has_one_rppd_per_segment(ladder):
    text = (ladder / "spice" / "rppd_2k_1k_1k.spice").read_text()
    assert re.search(r"^\.subckt rppd_2k_1k_1k T0 T1 T2 T3 B$", text, re.M)
    devices = re.findall(r"^X\S+ .*$", text, re.M)
    assert devices == ["Xr1 T0 T1 B rppd w=1u l=7.51u",
                       "Xr2 T1 T2 B rppd w=1u l=3.62u",
                       "Xr3 T2 T3 B rppd w=1u l=3.62u"]
    assert "m=" not in text


def test_ports_are_labelled_on_metal(ladder):
    found = pins(ladder / "gds" / "rppd_2k_1k_1k.gds", "rppd_2k_1k_1k")
    assert sorted(net for net, _, _ in found) == ["B", "T0", "T1", "T2", "T3"]
    assert {layer for _, layer, _ in found} == {"metal1"}
    xs = {net: box[0] for net, _, box in found}
    assert xs["B"] < xs["T0"] < xs["T1"] < xs["T2"] < xs["T3"]


def drawn_segments(path):
    """(w, l) in um of each body from the left, l measured between the
    facing edges of the contact rows less Rppd.c at each end."""
    layout, top = read(path)
    bodies = sorted((polygon.bbox() for polygon in region(layout, top, POLYRES).each()),
                    key=lambda box: box.left)
    cuts = sorted({box.left: box for box in (polygon.bbox() for polygon in region(layout, top, CONT).each())
                   if region(layout, top, GATPOLY).interacting(db.Region(box)).count()}.items())
    rows = [box for _, box in cuts]
    segments = []
    for body in bodies:
        before = max((row for row in rows if row.right <= body.left), key=lambda row: row.right)
        after = min((row for row in rows if row.left >= body.right), key=lambda row: row.left)
        between = um(layout, after.left - before.right)
        assert um(layout, body.left - before.right) == pytest.approx(0.2)
        assert um(layout, after.left - body.right) == pytest.approx(0.2)
        segments.append((um(layout, body.height()), between - 2 * 0.2))
    return segments


def test_drawn_bodies_give_the_schematic_values(ladder):
    segments = drawn_segments(ladder / "gds" / "rppd_2k_1k_1k.gds")
    text = (ladder / "spice" / "rppd_2k_1k_1k.spice").read_text()
    schematic = [(float(w), float(l)) for w, l in re.findall(r"^X\S+ .* rppd w=(\S+)u l=(\S+)u$", text, re.M)]
    assert len(segments) == len(schematic) == 3
    for (width, length), (netlist_width, netlist_length), asked in zip(segments, schematic, (2000, 1000, 1000)):
        drawn = by_hand(width, length)
        assert drawn == pytest.approx(by_hand(netlist_width, netlist_length), rel=0.01)
        assert drawn == pytest.approx(asked, rel=0.01)


def test_every_body_has_extblock(ladder):
    path = ladder / "gds" / "rppd_2k_1k_1k.gds"
    assert extblock.bare(path, "rppd_2k_1k_1k") == []
    layout, top = read(path)
    poly = (region(layout, top, GATPOLY) + region(layout, top, POLYRES)).merged()
    assert (poly.sized(round(0.18 / layout.dbu)) - region(layout, top, EXTBLOCK)).is_empty()
    assert region(layout, top, EXTBLOCK).count() == 1


def test_magic_alone_leaves_extblock_out(ladder, tmp_path):
    layout, top = read(ladder / "gds" / "rppd_2k_1k_1k.gds")
    layout.clear_layer(layout.layer(*EXTBLOCK))
    path = tmp_path / "bare.gds"
    layout.write(str(path))
    assert len(extblock.bare(path, "rppd_2k_1k_1k")) == 1
    assert extblock.main([str(path), "rppd_2k_1k_1k"]) == 1

    # Magic's own GDS, before the step
    magic_gds = magic.run(rppd.draw(rppd.plan("rppd_2k_1k_1k", 1000, (2000.0, 1000.0, 1000.0))),
                          tmp_path / "build")
    layout, top = read(magic_gds)
    assert region(layout, top, EXTBLOCK).is_empty()
    assert len(extblock.bare(magic_gds, "rppd_2k_1k_1k")) == 1


def test_report_is_within_five_percent(tmp_path):
    result = invoke("--values", "2k,1k,1k", "--build", str(tmp_path / "build"), "--report")
    assert result.exit_code == 0, result.output
    figures = dict(re.findall(r"^(drawn area|rule minimum|drawn / minimum) +(\S+)", result.output, re.M))
    assert float(figures["rule minimum"]) == pytest.approx(24.864, abs=1e-3)
    assert float(figures["drawn / minimum"]) <= 1.05


def test_missing_magic_fails(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = invoke("--values", "1k", "--build", str(tmp_path / "build"), env={"PATH": str(empty)})
    assert result.exit_code == 1
    assert "magic is not on PATH" in result.output


def test_failed_step_leaves_no_gds(tmp_path, monkeypatch):
    def refuse(path, cell):
        raise GdsError(f"{cell} in {path} holds no rppd body")

    monkeypatch.setattr(extblock, "add", refuse)
    build = tmp_path / "build"
    result = invoke("--values", "1k", "--build", str(build))
    assert result.exit_code == 1
    assert "holds no rppd body" in result.output
    assert not (build / "gds" / "rppd_1k.gds").exists()
    assert not (build / "spice" / "rppd_1k.spice").exists()


# the EXTBlock step on GDS written here

def resistor_gds(path, strips, covered=(), name="top"):
    """Straight rppd strips 1 um wide, as Magic writes them, each (x0, length) in nm
    along y = 0; EXTBlock as the rules want it over the strips listed in covered."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for index, (x0, length) in enumerate(strips):
        x1 = x0 + 430 + length + 430
        top.shapes(layout.layer(*GATPOLY)).insert(db.Box(x0, 0, x0 + 430, 1000))
        top.shapes(layout.layer(*GATPOLY)).insert(db.Box(x1 - 430, 0, x1, 1000))
        top.shapes(layout.layer(*POLYRES)).insert(db.Box(x0 + 430, 0, x1 - 430, 1000))
        top.shapes(layout.layer(*SALBLOCK)).insert(db.Box(x0 + 430, -200, x1 - 430, 1200))
        top.shapes(layout.layer(*PSD)).insert(db.Box(x0 - 180, -180, x1 + 180, 1180))
        if index in covered:
            top.shapes(layout.layer(*EXTBLOCK)).insert(db.Box(x0 - 180, -180, x1 + 180, 1180))
    layout.write(str(path))
    return path


def test_bare_body_fails(tmp_path):
    # two strips, the second left without EXTBlock
    path = resistor_gds(tmp_path / "bare.gds", [(0, 2000), (6000, 2000)], covered=(0,))
    places = extblock.bare(path, "top")
    assert places == [(5820, -180, 9040, 1180)]
    assert extblock.main([str(path), "top"]) == 1


def test_covered_bodies_pass_in_either_order(tmp_path):
    for covered in ((0,), (1,)):
        path = resistor_gds(tmp_path / f"one_{covered[0]}.gds", [(0, 2000), (6000, 3000)], covered=covered)
        assert len(extblock.bare(path, "top")) == 1
    path = resistor_gds(tmp_path / "both.gds", [(0, 2000), (6000, 3000)], covered=(0, 1))
    assert extblock.bare(path, "top") == []
    assert extblock.main([str(path), "top"]) == 0


def test_enclosure_just_short_fails(tmp_path):
    path = resistor_gds(tmp_path / "short.gds", [(0, 2000)])
    layout, top = read(path)
    top.shapes(layout.layer(*EXTBLOCK)).insert(db.Box(-175, -180, 3040, 1180))
    layout.write(str(path))
    assert extblock.bare(path, "top") == [(-180, -180, -175, 1180)]


def test_add_covers_every_body_once(tmp_path):
    path = resistor_gds(tmp_path / "add.gds", [(0, 2000), (6000, 3000)])
    assert len(extblock.bare(path, "top")) == 2
    assert extblock.add(path, "top") == 2
    assert extblock.bare(path, "top") == []
    first = path.read_bytes()
    extblock.add(path, "top")
    assert path.read_bytes() == first


def test_add_closes_gaps_under_extb_b(tmp_path):
    # strips 3290 nm long; the second starts where the EXTBlock gap is 305 or 315 nm
    for gap, pieces in ((305, 1), (315, 2)):
        start = 3290 + 180 + gap + 180
        path = resistor_gds(tmp_path / f"gap_{gap}.gds", [(0, 2430), (start, 2430)])
        extblock.add(path, "top")
        layout, top = read(path)
        assert region(layout, top, EXTBLOCK).count() == pieces


@pytest.mark.parametrize("case", ["missing", "empty", "garbled", "no cell", "no body"])
def test_unusable_gds_fails(tmp_path, case):
    path = tmp_path / "case.gds"
    cell = "top"
    if case == "empty":
        path.write_bytes(b"")
    elif case == "garbled":
        path.write_bytes(b"\x00\x06\x00\x02\x00\x03garbage" * 10)
    elif case == "no cell":
        resistor_gds(path, [(0, 2000)])
        cell = "other"
    elif case == "no body":
        layout = db.Layout()
        top = layout.create_cell("top")
        top.shapes(layout.layer(*GATPOLY)).insert(db.Box(0, 0, 500, 4000))
        layout.write(str(path))
    with pytest.raises(GdsError):
        extblock.add(path, cell)
    with pytest.raises(GdsError):
        extblock.bare(path, cell)
    assert extblock.main([str(path), cell]) == 1
    assert extblock.main([str(path)]) == 2


# the drawn ladder in ngspice at res_typ

def test_ladder_simulates_to_the_asked_values(ladder, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    shutil.copy(f"{root}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")
    models = f"{root}/ihp-sg13g2/libs.tech/ngspice/models"
    netlist = ladder / "spice" / "rppd_2k_1k_1k.spice"
    (tmp_path / "run.sp").write_text(f"""rppd_2k_1k_1k at res_typ
.lib {models}/cornerRES.lib res_typ
.temp 27
.include {netlist}
Xladder t0 t1 t2 t3 0 rppd_2k_1k_1k
Itest 0 t0 dc 10u
Vend t3 0 dc 0
.control
op
echo "r1 = $&v(t0) $&v(t1)"
echo "r2 = $&v(t1) $&v(t2)"
echo "r3 = $&v(t2) $&v(t3)"
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120, env={**os.environ, "PDK_ROOT": root, "PDK": "ihp-sg13g2"})
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = {name: (float(high) - float(low)) / 10e-6
             for name, high, low in re.findall(r"^(r\d) = (\S+) (\S+)$", result.stdout, re.M)}
    assert set(found) == {"r1", "r2", "r3"}, result.stdout[-2000:]
    for name, asked in (("r1", 2000), ("r2", 1000), ("r3", 1000)):
        assert found[name] == pytest.approx(asked, rel=0.01)
