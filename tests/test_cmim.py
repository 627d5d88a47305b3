import os
import re
from pathlib import Path

import klayout.db as db
import pytest
from click.testing import CliRunner

from ascstack import DesignError
from ascstack.cli import main
from ascstack.prim import cmim
from ascstack.layout.rules import nm
from helpers import written

MIM, VMIM, METAL5, TOPMETAL1 = (36, 0), (129, 0), (67, 0), (126, 0)
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def run(build, *words, env=None):
    return CliRunner().invoke(main, ["prim", "cmim", *words, "--build", str(build)], env=env)


def femto(side):
    """A request that the grid meets with exactly one unit of SIDE nm."""
    return f"{cmim.unit_farads(side) * 1e15:.6f}f"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """cmim_2p_4 and cmim_1p_1 as make cells draws them."""
    build = tmp_path_factory.mktemp("cmim") / "build"
    for words in (["--c", "2p", "--split", "4"], ["--c", "1p", "--split", "1"]):
        result = run(build, *words)
        assert result.exit_code == 0, result.output
    return build


# refusals: a clear message, exit 1 and nothing written

@pytest.mark.parametrize("words, message", [
    (["--c", "0p", "--split", "4"], "must be positive"),
    (["--c", "-2p", "--split", "4"], "must be positive"),
    (["--c", "2", "--split", "4"], "has no unit"),
    (["--c", "2k", "--split", "4"], "is not a capacitance"),
    (["--c", "2uH", "--split", "4"], "is not a capacitance"),
    (["--c", "2p5", "--split", "4"], "is not a capacitance"),
    (["--c", "", "--split", "4"], "is not a capacitance"),
    (["--c", "2p", "--split", "0"], "positive whole number"),
    (["--c", "2p", "--split", "-4"], "positive whole number"),
    (["--c", "2p", "--split", "4", "--kit", "nokit"], "unknown kit 'nokit'"),
    (["--c", femto(1635), "--split", "1"], "under the smallest cap_cmim unit"),
    (["--c", femto(75005), "--split", "1"], "over the largest cap_cmim unit"),
    (["--c", "9p", "--split", "1"], "over the largest cap_cmim unit"),
    (["--c", "10f", "--split", "4"], "under the smallest cap_cmim unit"),
])
def test_bad_input_writes_nothing(tmp_path, words, message):
    build = tmp_path / "build"
    result = run(build, *words)
    assert result.exit_code == 1
    assert message in result.output
    assert written(build) == []


@pytest.mark.parametrize("words", [["--c", "2p", "--split", "2.5"], ["--c", "2p", "--split", "four"],
                                   ["--split", "4"], ["--c", "2p"]])
def test_garbled_or_missing_option_writes_nothing(tmp_path, words):
    build = tmp_path / "build"
    result = run(build, *words)
    assert result.exit_code != 0
    assert written(build) == []


@pytest.mark.parametrize("split", [0, -1, 2.5, True, "4"])
def test_plan_takes_whole_positive_splits_only(split):
    with pytest.raises(DesignError, match="positive whole number"):
        cmim.plan(2e-12, split)


@pytest.mark.parametrize("text, farads", [("2p", 2e-12), ("2pF", 2e-12), ("2pf", 2e-12), ("500f", 5e-13),
                                          ("500fF", 5e-13), ("0.5e-12F", 5e-13), ("1n", 1e-9), (" 3u ", 3e-6)])
def test_capacitances(text, farads):
    assert cmim.capacitance_f(text) == pytest.approx(farads, rel=1e-12, abs=0)


# unit size limits

def test_size_limits_by_hand():
    # smallest: TM1.a = 1.64 um over MIM.a = 1.14 um, sqrt(MIM.f) = 1.1402 um
    # and TV1.a + 2 TV1.d = 1.26 um; largest: sqrt(MIM.g) = 75 um
    assert cmim.smallest_side() == 1640
    assert cmim.largest_side() == 75000


@pytest.mark.parametrize("side, ok", [(1635, False), (1640, True), (75000, True), (75005, False)])
def test_a_step_past_each_size_limit(side, ok):
    request = cmim.unit_farads(side)
    if ok:
        assert cmim.plan(request, 1).side == side
        assert cmim.plan(3 * request, 3).side == side
    else:
        with pytest.raises(DesignError, match="smallest|largest"):
            cmim.plan(request, 1)


def test_grid_side_picks_the_nearer_step_either_way():
    low, high = cmim.unit_farads(18200), cmim.unit_farads(18205)
    assert cmim.grid_side(low + 0.3 * (high - low)) == 18200
    assert cmim.grid_side(low + 0.7 * (high - low)) == 18205


def test_the_grid_meets_every_size_within_one_percent():
    """Halfway between two grid steps is the worst case, and it is worst at the
    smallest unit, at 0.30 %. The 1 % refusal is kept for a change of the
    limits or the model, and tested below with a tighter tolerance."""
    worst = 0.0
    for side in range(cmim.smallest_side(), cmim.smallest_side() + 200, 5):
        request = (cmim.unit_farads(side) + cmim.unit_farads(side + 5)) / 2
        worst = max(worst, abs(cmim.plan(request, 1).error))
    assert 0.0029 < worst < 0.0031


def test_a_request_the_grid_misses_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(cmim, "TOLERANCE", 0.002)
    request = (cmim.unit_farads(1640) + cmim.unit_farads(1645)) / 2
    build = tmp_path / "build"
    result = run(build, "--c", f"{request * 1e15:.6f}f", "--split", "1")
    assert result.exit_code == 1
    assert "gets no closer than" in result.output
    assert written(build) == []


# capacitance and arrangement

# One unit of cmim_2p_4, by hand, at cap_typ (1.5 fF/um2 and 0.04 fF/um):
#   side      (-0.16 + sqrt(0.16^2 + 6 x 500)) / 3 = 18.2042 um, 18.205 um on the grid
#   area      18.205^2 = 331.422025 um2, x 1.5 fF/um2  = 497.133038 fF
#   perimeter 4 x 18.205 = 72.82 um,     x 0.04 fF/um  =   2.912800 fF
#   unit                                                 500.045838 fF
#   four units 2000.18335 fF, 0.0092 % over 2 pF
def test_unit_by_hand():
    cell = cmim.plan(2e-12, 4)
    assert cell.side == 18205
    assert cell.unit_farads * 1e15 == pytest.approx(500.045838, abs=1e-6)
    assert cell.total_farads * 1e15 == pytest.approx(2000.18335, abs=1e-5)
    assert cell.error == pytest.approx(0.0000917, abs=1e-7)


@pytest.mark.parametrize("split, shape", [(1, (1, 1)), (2, (2, 1)), (4, (2, 2)), (5, (5, 1)),
                                          (6, (3, 2)), (9, (3, 3)), (12, (4, 3))])
def test_arrangement_fills_every_place(split, shape):
    assert cmim.arrangement(split) == shape


# Rule minimum of cmim_2p_4: 2 x 18.205 + MIM.b 0.6 + 2 x MIM.c 0.6 = 38.21 um a
# side, 1460.0041 um2.
def test_minimum_area_by_hand():
    assert cmim.minimum_area(cmim.plan(2e-12, 4)) == pytest.approx(1460.0041, abs=1e-6)


@pytest.mark.parametrize("farads, token", [(2e-12, "2p"), (1.5e-12, "1p5"), (5e-13, "500f"), (2.5e-15, "2f5")])
def test_default_names(farads, token):
    assert cmim.capacitance_token(farads) == token


def kit_figures():
    """Area (F/um2) and perimeter (F/um) capacitance of cap_cmim at cap_typ, from the kit's model files."""
    corners = (KIT_MODELS / "cornerCAP.lib").read_text()
    typical = re.search(r"\.LIB cap_typ\s*\n(.*?)\.ENDL cap_typ", corners, re.S).group(1)
    area = float(re.search(r"cap_carea\s*=\s*([0-9.eE+-]+)", typical).group(1))
    model = (KIT_MODELS / "capacitors_mod.lib").read_text()
    perimeter = float(re.search(r"\.model cmim_core C \(.*CJSW=([0-9.eE+-]+)", model).group(1))
    return area, perimeter


def read(path, name):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(name)
    return {layer: db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()
            for layer in (MIM, VMIM, METAL5, TOPMETAL1)}, layout.dbu


def netlist_units(path):
    units = []
    for line in path.read_text().splitlines():
        if line.startswith("X"):
            words = line.split()
            values = dict(word.split("=") for word in words[4:])
            units.append((words[1:4], round(float(values["w"][:-1]) * 1000), round(float(values["l"][:-1]) * 1000)))
    return units


@pytest.mark.parametrize("name, farads", [("cmim_2p_4", 2e-12), ("cmim_1p_1", 1e-12)])
def test_drawn_units_add_up_to_the_request(built, name, farads):
    area, perimeter = kit_figures()
    assert (area, perimeter) == (1.5e-15, 40e-18)
    shapes, dbu = read(built / "gds" / f"{name}.gds", name)
    total = sum(area * polygon.area() * dbu ** 2 + perimeter * polygon.perimeter() * dbu
                for polygon in shapes[MIM].each())
    assert total == pytest.approx(farads, rel=0.01, abs=0)
    assert total == pytest.approx(cmim.plan(farads, int(name.split("_")[-1])).total_farads, rel=1e-9, abs=0)


@pytest.mark.parametrize("name", ["cmim_2p_4", "cmim_1p_1"])
def test_layout_units_equal_the_netlist(built, name):
    shapes, dbu = read(built / "gds" / f"{name}.gds", name)
    drawn = []
    for polygon in shapes[MIM].each():
        assert polygon.is_box()
        box = polygon.bbox()
        drawn.append((round(box.width() * dbu * 1000), round(box.height() * dbu * 1000)))
    units = netlist_units(built / "spice" / f"{name}.spice")
    assert sorted(drawn) == sorted((w, l) for _, w, l in units)
    assert len(units) == int(name.split("_")[-1])


@pytest.mark.parametrize("name", ["cmim_2p_4", "cmim_1p_1"])
def test_netlist_puts_the_top_plate_first(built, name):
    text = (built / "spice" / f"{name}.spice").read_text()
    assert f".subckt {name} PLUS MINUS" in text.splitlines()
    assert " m=" not in text
    for nodes, _, _ in netlist_units(built / "spice" / f"{name}.spice"):
        assert nodes == ["PLUS", "MINUS", "cap_cmim"]

    # PLUS is labelled on TopMetal1, over the vias to the MIM; MINUS on Metal5
    from ascstack.layout.gds import pins
    layers = {net: layer for net, layer, _ in pins(built / "gds" / f"{name}.gds", name)}
    assert layers == {"PLUS": "metal6", "MINUS": "metal5"}


def test_every_unit_has_vias_inside_both_plates(built):
    shapes, dbu = read(built / "gds" / "cmim_2p_4.gds", "cmim_2p_4")
    assert shapes[TOPMETAL1].count() == 1 and shapes[METAL5].count() == 1
    plate = shapes[TOPMETAL1].bbox()
    assert (shapes[MIM] - shapes[METAL5].sized(-round(nm("MIM.c") / 1000 / dbu))).is_empty()
    for unit in shapes[MIM].each():
        cuts = shapes[VMIM] & db.Region(unit.bbox())
        assert cuts.count() > 0
        inner = unit.bbox().enlarged(-round(nm("MIM.d") / 1000 / dbu))
        assert (cuts - db.Region(inner)).is_empty()
        assert (cuts - db.Region(plate.enlarged(-round(nm("TV1.d") / 1000 / dbu)))).is_empty()
    assert (shapes[VMIM] - shapes[MIM]).is_empty()


def test_smallest_unit_gets_a_via(tmp_path):
    build = tmp_path / "build"
    result = run(build, "--c", femto(1640), "--split", "1", "--name", "smallest")
    assert result.exit_code == 0, result.output
    shapes, dbu = read(build / "gds" / "smallest.gds", "smallest")
    assert shapes[VMIM].count() == 1
    assert shapes[MIM].bbox().width() * dbu == pytest.approx(1.64)


def test_report_of_cmim_2p_4(tmp_path):
    result = run(tmp_path / "build", "--c", "2p", "--split", "4", "--report")
    assert result.exit_code == 0, result.output
    figures = {}
    for line in result.output.splitlines()[2:]:
        label, number = line.split("  ", 1)
        figures[label.strip()] = float(number.split()[0])
    assert figures["total"] == pytest.approx(2000.183, abs=1e-3)
    assert figures["rule minimum"] == pytest.approx(1460.004, abs=1e-3)
    assert figures["drawn / minimum"] <= 1.05


def test_missing_magic_fails_and_names_run_folder(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    build = tmp_path / "build"
    result = run(build, "--c", "2p", "--split", "4", env={"PATH": str(empty)})
    assert result.exit_code == 1
    assert "magic is not on PATH" in result.output
    assert str(build / "runs" / "magic" / "cmim_2p_4") in result.output


@pytest.mark.parametrize("rule, value, side", [("MIM.a", 2.0, 2000), ("MIM.f", 5.0, 2240),
                                               ("TV1.d", 0.9, 2220), ("TM1.a", 1.7, 1700)])
def test_smallest_side_takes_the_binding_rule(monkeypatch, rule, value, side):
    from ascstack.layout import rules

    monkeypatch.setitem(rules.RULES, rule, value)
    assert cmim.smallest_side() == side
