import os
import stat

import pytest

from ascstack import DesignError
from ascstack.modes import parse_currents, parse_modes
from ascstack.netlist import render
from ascstack.prim import array, cascode
from ascstack.layout.rules import RULES, nm
from ascstack.values import current_a
from helpers import invoke, written

MODES = "low=101,mid=110,full=111"


def run(tmp_path, *words, env=None):
    return invoke(tmp_path, ("prim", "array"), *words, env=env)


def cells(weights=(1, 2, 4), wcs=4000, wcg=None, fingers=1, length=600):
    return array.Array("a", tuple(weights), wcs, wcg or wcs, fingers, length)


# refusals: a clear message, exit 1 and nothing written

BASE = ["--cells", "1,2,4", "--wcs", "4u", "--fingers", "1"]


@pytest.mark.parametrize("words, message", [
    # weights
    (["--cells", "1,2,x", "--wcs", "4u", "--fingers", "1"], "'x' in --cells '1,2,x' is not a positive whole"),
    (["--cells", "1,2,0", "--wcs", "4u", "--fingers", "1"], "'0' in --cells"),
    (["--cells", "1,2,-4", "--wcs", "4u", "--fingers", "1"], "'-4' in --cells"),
    (["--cells", "1,2,2.5", "--wcs", "4u", "--fingers", "1"], "'2.5' in --cells"),
    (["--cells", "1,,4", "--wcs", "4u", "--fingers", "1"], "'' in --cells"),
    (["--cells", "1,2,2", "--wcs", "4u", "--fingers", "1"], "weight 2 is given twice"),
    (["--cells", "1,2", "--wcs", "4u", "--fingers", "1"], "gives 2 weights; the array has exactly 3"),
    (["--cells", "1,2,4,8", "--wcs", "4u", "--fingers", "1"], "gives 4 weights"),
    # every cascode refusal
    (["--cells", "1,2,4", "--wcs", "4u", "--fingers", "0"], "fingers must be a positive"),
    (["--cells", "1,2,4", "--wcs", "4u", "--fingers", "-2"], "fingers must be a positive"),
    (["--cells", "1,2,4", "--wcs", "4.002u", "--fingers", "1"], "off the 5 nm drawing grid"),
    (["--cells", "1,2,4", "--wcs", "6.005u", "--fingers", "2"], "CS width 6.005 um of one unit over 2 fingers"),
    (["--cells", "1,2,4", "--wcs", "6u", "--wcg", "9.005u", "--fingers", "2"], "CG width 9.005 um"),
    (["--cells", "1,2,4", "--wcs", "2u", "--fingers", "2"], "straps need"),
    (BASE + ["--l", "0.595u"], "under the rated 0.6 um"),
    (["--cells", "1,2,4", "--wcs", "4q", "--fingers", "1"], "unknown unit"),
    (BASE + ["--kit", "nokit"], "unknown kit 'nokit'"),
    (["--cells", "1,2,4", "--wcs", "4u", "--wcg", "3u", "--fingers", "1"], "CG width must be at least"),
    # modes
    (BASE + ["--current", "37m", "--modes", "low=000,full=111"], "code '000' of mode low enables no cell"),
    (BASE + ["--current", "37m", "--modes", "low=11,full=111"], "has 2 bits; the array needs 3 (EN4 EN2 EN1)"),
    (BASE + ["--current", "37m", "--modes", "low=1011"], "has 4 bits"),
    (BASE + ["--current", "37m", "--modes", "low=1a1"], "must hold only 0 and 1"),
    (BASE + ["--current", "37m", "--modes", "low=1 1"], "must hold only 0 and 1"),
    (BASE + ["--current", "37m", "--modes", "2low=101"], "mode name '2low' must start with a letter"),
    (BASE + ["--current", "37m", "--modes", "low-1=101"], "mode name 'low-1'"),
    (BASE + ["--current", "37m", "--modes", "=101"], "mode name ''"),
    (BASE + ["--current", "37m", "--modes", "low"], "entry 'low' is not NAME=VALUE"),
    (BASE + ["--current", "37m", "--modes", "low="], "entry 'low=' is not NAME=VALUE"),
    (BASE + ["--current", "37m", "--modes", "low=101,"], "has an empty entry"),
    (BASE + ["--current", "37m", "--modes", ""], "has an empty entry"),
    (BASE + ["--current", "37m", "--modes", "low=101,low=110"], "mode low is given twice"),
    (BASE + ["--current", "37m", "--modes", "low=101,mid=101"], "modes low and mid have the same code 101"),
    # currents
    (BASE + ["--modes", MODES], "--current and --modes go together"),
    (BASE + ["--current", "37m"], "--current and --modes go together"),
    (BASE + ["--current", "37", "--modes", MODES], "'37' has no unit"),
    (BASE + ["--current", "37x", "--modes", MODES], "unknown unit 'x'"),
    (BASE + ["--current", "37MA", "--modes", MODES], "unknown unit 'MA'"),
    (BASE + ["--current", "abc", "--modes", MODES], "is not a number with a unit"),
    (BASE + ["--current", "", "--modes", MODES], "is not a number with a unit"),
    (BASE + ["--current", "0m", "--modes", MODES], "must be positive"),
    (BASE + ["--current", "-3m", "--modes", MODES], "is not a number with a unit"),
    (BASE + ["--current", "low=20m,mid=30m", "--modes", MODES], "no current for mode full"),
    (BASE + ["--current", "low=20m,mid=30m,full=37m,top=40m", "--modes", MODES], "names mode top, which"),
    (BASE + ["--current", "low=20m,low=25m,mid=30m,full=37m", "--modes", MODES], "gives mode low twice"),
    (BASE + ["--current", "37m,low=20m", "--modes", MODES], "entry '37m' is not NAME=VALUE"),
    (BASE + ["--current", "low=20m,mid=30,full=37m", "--modes", MODES], "current of mode mid '30' has no unit"),
])
def test_bad_input_writes_nothing(tmp_path, words, message):
    result, build = run(tmp_path, *words)
    assert result.exit_code == 1
    assert message in result.output
    assert written(build) == []


@pytest.mark.parametrize("weights", [(1, 2, 0), (1, 2, 2.0), (1, 2, True), (1, 2, -4), (4, 4, 1), (1, 2)])
def test_validate_refuses_bad_weights_from_callers(weights):
    with pytest.raises(DesignError):
        array.validate(cells(weights))


@pytest.mark.parametrize("text, amperes", [("37m", 0.037), ("37mA", 0.037), ("0.037A", 0.037),
                                           ("250u", 250e-6), ("37e-3A", 0.037), ("5n", 5e-9)])
def test_currents(text, amperes):
    assert current_a(text) == pytest.approx(amperes)


def test_codes_read_highest_weight_first():
    modes = parse_modes("low=101,mid=110,one=001", (1, 2, 4))
    assert modes == {"low": {4, 1}, "mid": {4, 2}, "one": {1}}
    # the order along the strip does not change how a code is read
    assert parse_modes("low=101", (4, 1, 2)) == {"low": {4, 1}}


def test_one_current_serves_every_mode():
    modes = parse_modes(MODES, (1, 2, 4))
    assert parse_currents("37m", modes) == pytest.approx({"low": 0.037, "mid": 0.037, "full": 0.037})
    assert parse_currents("full=37m,low=20m,mid=30m", modes) == \
        pytest.approx({"low": 0.020, "mid": 0.030, "full": 0.037})


# CG buses

def cg_buses(layout, design):
    top = design.strip.finger_cg + nm("Cnt.e")
    return sorted((x0, x1) for layer, x0, y0, x1, y1 in layout.shapes if layer == "metal1" and y0 == top)


@pytest.mark.parametrize("weights, fingers", [((1, 2, 4), 1), ((1, 2, 4), 2), ((4, 1, 2), 3)])
def test_one_bus_per_cell_at_m1_spacing(weights, fingers):
    design = cells(weights, fingers=fingers, wcs=4000 * fingers)
    layout = array.draw(design)
    buses = cg_buses(layout, design)
    assert len(buses) == 3
    assert all(right - left >= nm("M1.b") for (_, left), (right, _) in zip(buses, buses[1:]))
    labels = [(net, x0) for net, layer, x0, y0, x1, y1 in layout.ports if net.startswith("CG")]
    assert [net for net, _ in sorted(labels, key=lambda label: label[1])] == [f"CG{weight}" for weight in weights]


def test_bus_spacing_is_a_limit(monkeypatch):
    # N = 1 puts the cell-of-1 bus, grown to M1.d, next to the cell-of-2 bus
    # across one drain column, which is the closest pair
    design = cells()
    buses = cg_buses(array.draw(design), design)
    closest = min(left - right for (_, right), (left, _) in zip(buses, buses[1:]))
    monkeypatch.setitem(RULES, "M1.b", closest / 1000)
    array.draw(design)
    monkeypatch.setitem(RULES, "M1.b", (closest + 5) / 1000)
    with pytest.raises(DesignError, match="CG buses CG1 and CG2 .* under M1.b"):
        array.draw(design)


def test_interleaved_cg_nets_are_refused():
    strip = cascode.Cascode("c", 12000, 12000, 3, 600, False)
    with pytest.raises(DesignError, match="must be neighbours"):
        cascode.draw(strip, ["A", "B", "A"])
    with pytest.raises(ValueError, match="2 CG nets for 3 fingers"):
        cascode.draw(strip, ["A", "B"])


def test_default_cg_net_draws_the_plain_cascode():
    strip = cascode.Cascode("c", 12000, 18000, 3, 600, False)
    assert cascode.draw(strip).shapes == cascode.draw(strip, ["GCG"] * 3).shapes
    assert cascode.draw(strip).ports == cascode.draw(strip, ["GCG"] * 3).ports


# Current per unit, worked for cells 1, 2, 4 of one 4 um finger pair each at
# 37 mA, strip order f0 (cell 1), f1 f2 (cell 2), f3 to f6 (cell 4). Fingers
# f0|f1, f2|f3 and f4|f5 share a drain column, and f6 has the end column.
#   CS finger, every mode       37 / 7                          = 5.2857 mA
#   low 101 (cells 4, 1):       CG unit and finger 37 / 5       = 7.4 mA
#     drain column f4|f5        2 x 7.4                         = 14.8 mA
#     mid strap f2|f3           f0: 5.2857 - 7.4 = -2.1143
#                               f1, f2 parked: + 2 x 5.2857     = 8.4571 mA
#   mid 110 (cells 4, 2):       CG unit and finger 37 / 6       = 6.1667 mA
#     drain column f2|f3        2 x 6.1667                      = 12.3333 mA
#     mid strap f0|f1           f0 parked: 5.2857               = 5.2857 mA
#   full 111:                   CG unit 37 / 7 = 5.2857, drain column 10.5714 mA, mid strap 0
HAND = {
    "low": {"units_on": 5, "cg_unit": 7.4, "cg_finger": 7.4, "drain_column": 14.8, "drain_strip": 14.8,
            "cs_finger": 37 / 7, "mid_strap": 8.4571},
    "mid": {"units_on": 6, "cg_unit": 6.1667, "cg_finger": 6.1667, "drain_column": 12.3333,
            "drain_strip": 12.3333, "cs_finger": 37 / 7, "mid_strap": 5.2857},
    "full": {"units_on": 7, "cg_unit": 5.2857, "cg_finger": 5.2857, "drain_column": 10.5714,
             "drain_strip": 10.5714, "cs_finger": 37 / 7, "mid_strap": 0.0},
}


def table(text=MODES, current="37m", design=None):
    design = design or cells()
    modes = parse_modes(text, design.weights)
    return array.current_table(design, modes, parse_currents(current, modes))


def test_current_per_unit_by_hand():
    rows, greatest = table()
    for mode, figures in HAND.items():
        assert rows[mode]["units_on"] == figures.pop("units_on")
        for key, value in figures.items():
            assert rows[mode][key] * 1e3 == pytest.approx(value, abs=1e-4), (mode, key)
    assert greatest["mid_strap"] == (pytest.approx(8.4571e-3, abs=1e-7), "low")
    assert greatest["drain_column"] == (pytest.approx(14.8e-3), "low")


def test_current_per_unit_follows_fingers():
    # two finger pairs per unit halve every finger and column figure, and
    # leave the mid strap alone, which depends only on units
    rows, _ = table(design=cells(fingers=2, wcs=8000))
    assert rows["low"]["cg_finger"] == pytest.approx(3.7e-3)
    assert rows["low"]["drain_column"] == pytest.approx(7.4e-3)
    assert rows["low"]["cs_finger"] == pytest.approx(37e-3 / 14)
    assert rows["low"]["mid_strap"] == pytest.approx(8.4571e-3, abs=1e-7)


def test_mid_strap_counts_current_in_either_direction():
    # with the cell of 4 first, low mode sends 4 x (5.2857 - 7.4) = -8.4571 mA
    # back along the strap before the parked cell of 2 gives 10.5714 mA
    rows, _ = table(design=cells((4, 2, 1)))
    assert rows["low"]["mid_strap"] == pytest.approx(8.4571e-3, abs=1e-7)
    assert rows["mid"]["mid_strap"] == pytest.approx(37e-3 / 7, abs=1e-7)


def test_greatest_in_both_orders():
    rows = {"a": {"x": 1.0}, "b": {"x": 2.0}}
    assert array.greatest(rows, "x") == (2.0, "b")
    assert array.greatest(dict(reversed(rows.items())), "x") == (2.0, "b")
    assert array.greatest({"a": {"x": 2.0}, "b": {"x": 1.0}}, "x") == (2.0, "a")
    assert array.greatest({"a": {"x": 1.0}, "b": {"x": 1.0}}, "x") == (1.0, "a")


@pytest.mark.parametrize("text", ["low=101,full=111", "full=111,low=101"])
def test_greatest_over_modes_in_both_orders(text):
    # full carries more current, low concentrates it in fewer units
    _, greatest = table(text, "low=30m,full=37m")
    assert greatest["cs_finger"] == (pytest.approx(37e-3 / 7), "full")
    assert greatest["cg_unit"] == (pytest.approx(6e-3), "low")
    assert greatest["mid_strap"][1] == "low"


def test_cli_prints_the_table(tmp_path):
    result, _ = run(tmp_path, *BASE, "--current", "37m", "--modes", MODES)
    assert result.exit_code == 0, result.output
    lines = {line[:26].strip(): line[26:].split() for line in result.output.splitlines()[2:]}
    assert lines["code (EN4 EN2 EN1)"] == ["101", "110", "111"]
    assert lines["CG units on"] == ["5", "6", "7"]
    assert lines["mid-node strap"] == ["8.457", "5.286", "0.000", "8.457", "low"]
    assert lines["per drain contact column"] == ["14.800", "12.333", "10.571", "14.800", "low"]


# schematic

def test_netlist_writes_each_finger(tmp_path):
    design = cells((1, 2, 4), fingers=2, wcs=6000, wcg=9000)
    path = render("array.spice.j2", tmp_path / "a.spice", cell=design, groups=array.devices(design))
    lines = path.read_text().splitlines()
    assert ".subckt core_a D CG1 CG2 CG4 MID GCS S B" in lines
    instances = [line.split() for line in lines if line.startswith("X")]
    assert len(instances) == 28
    assert not any("m=" in word for line in instances for word in line)
    assert sum(line[2] == "GCS" and "w=3u" in line and line[1] == "MID" for line in instances) == 14
    for weight in (1, 2, 4):
        assert sum(line[2] == f"CG{weight}" and "w=4.5u" in line and line[3] == "MID" for line in instances) \
            == 2 * weight


# Magic runs

def test_failing_magic_fails_and_names_run_folder(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "magic"
    fake.write_text("#!/bin/sh\nexit 3\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    result, build = run(tmp_path, *BASE, env={"PATH": f"{folder}:{os.environ['PATH']}"})
    assert result.exit_code == 1
    assert "magic exited with 3" in result.output
    assert str(build / "runs" / "magic" / "core_array_1_2_4") in result.output


def read_gds(path, name):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(name)


def gates_in_gds(path, name):
    """(w, l) in nm of every gate: GatPoly over Activ, one polygon each."""
    import klayout.db as db

    layout, top = read_gds(path, name)
    activ = db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
    poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
    gates = []
    for polygon in (activ & poly).each_merged():
        box = polygon.bbox()
        assert polygon.is_box()
        gates.append((round(box.height() * layout.dbu * 1000), round(box.width() * layout.dbu * 1000)))
    return sorted(gates)


def gates_per_bus(path, name):
    """Gates reached by each labelled Metal1 net through their own poly and
    gate contacts. A gate that reaches two nets is counted under both."""
    import klayout.db as db

    layout, top = read_gds(path, name)
    region = lambda layer: db.Region(top.begin_shapes_rec(layout.layer(layer, 0))).merged()
    activ, poly, contacts, metal1 = region(1), region(5), region(6), region(8)
    labels = {}
    for shape in top.shapes(layout.layer(8, 25)).each():
        if shape.is_text():
            labels[shape.text.string] = shape.text.trans.disp
    counts = {}
    for gate_poly in poly.each():
        if (db.Region(gate_poly) & activ).is_empty():
            continue
        reached = metal1.interacting(contacts.interacting(db.Region(gate_poly)))
        for net, point in labels.items():
            if not reached.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty():
                counts[net] = counts.get(net, 0) + 1
    return counts


@pytest.mark.parametrize("words, fingers", [
    (BASE, 7),
    (["--cells", "1,2,4", "--wcs", "6u", "--wcg", "9u", "--fingers", "2"], 14),
    (["--cells", "4,1,2", "--wcs", "4.5u", "--fingers", "3", "--l", "0.8u"], 21),
])
def test_layout_and_netlist_agree(tmp_path, words, fingers):
    result, build = run(tmp_path, *words, "--name", "arr")
    assert result.exit_code == 0, result.output
    netlist = (build / "spice" / "arr.spice").read_text().splitlines()
    devices = []
    for line in netlist:
        if line.startswith("X") and "sg13_hv_nmos" in line.split():
            values = dict(word.split("=") for word in line.split()[6:])
            devices.append((round(float(values["w"][:-1]) * 1000), round(float(values["l"][:-1]) * 1000)))
    assert len(devices) == 2 * fingers
    assert gates_in_gds(build / "gds" / "arr.gds", "arr") == sorted(devices)


@pytest.mark.parametrize("weights, per_unit", [("1,2,4", 1), ("1,2,4", 2), ("4,1,2", 3)])
def test_each_cg_group_reaches_only_its_own_bus(tmp_path, weights, per_unit):
    result, build = run(tmp_path, "--cells", weights, "--wcs", f"{4 * per_unit}u", "--fingers", str(per_unit),
                        "--name", "arr")
    assert result.exit_code == 0, result.output
    counts = gates_per_bus(build / "gds" / "arr.gds", "arr")
    expected = {f"CG{weight}": int(weight) * per_unit for weight in weights.split(",")}
    expected["GCS"] = 7 * per_unit
    assert counts == expected


# Rule-derived minimum, worked for cells 1, 2, 4 of one 4 um finger pair:
#   strip  = 2 x 0.34 ends + 7 x (0.6 + 0.38 + 0.6) + 6 x 0.38 inner    = 14.02 um
#   width  = 14.02 + 2 x (0.30 tie + 0.21 space) + 2 x 0.27 TGO.a        = 15.58 um
#   height = 4 + 2 x (Cnt.e + Cnt.a + Cnt.d) = 4 + 2 x 0.37              =  4.74 um
#   area   = 15.58 x 4.74                                                = 73.8492 um2
# with the contacted mid diffusion 0.38 = 2 Cnt.f + Cnt.a.
def test_minimum_area_by_hand():
    assert cascode.strip_length(cells().strip) == 14020
    assert array.minimum_area(cells()) == pytest.approx(73.8492, abs=1e-6)


def test_report_is_within_five_percent(tmp_path):
    result, _ = run(tmp_path, *BASE, "--report")
    assert result.exit_code == 0, result.output
    figures = {}
    for line in result.output.splitlines()[1:]:
        label, number = line.split("  ", 1)
        figures[label.strip()] = float(number.split()[0])
    assert figures["strip minimum"] == pytest.approx(73.849, abs=1e-3)
    assert figures["strip drawn area"] == pytest.approx(73.849, abs=1e-3)
    assert figures["rule minimum"] == pytest.approx(99.932, abs=1e-3)
    assert figures["drawn area"] == pytest.approx(figures["rule minimum"] * figures["drawn / minimum"], rel=1e-3)
    assert figures["drawn / minimum"] <= 1.05


def test_built_array_sits_in_a_closed_ring(tmp_path):
    from ascstack.checks import rings

    result, build = run(tmp_path, *BASE)
    assert result.exit_code == 0, result.output
    assert rings.check(build / "gds" / "array_1_2_4.gds")[0]
    passed, message = rings.check(build / "gds" / "core_array_1_2_4.gds")
    assert not passed and "no closed ptap ring" in message
