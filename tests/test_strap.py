import pytest
from click.testing import CliRunner

from ascstack import DesignError
from ascstack.cli import main
from ascstack.currents import Conductor, check
from ascstack.layout.gds import GdsError, pins
from ascstack.prim import strap
from helpers import invoke, written

MIDDLE = "strap_m2_8m5"
STACK = "strap_m2_tm1_8m5"


def run(tmp_path, *words, env=None):
    return invoke(tmp_path, ("prim", "strap"), *words, env=env)


def cell(current=8.5e-3, layer="metal2", length=20000, to=None, name="s"):
    return strap.Strap(name, current, layer, length, to)


# refusals: a clear message, exit 1 and nothing written

BASE = ["--current", "8.5m", "--layer", "metal2", "--length", "20u"]


@pytest.mark.parametrize("words, message", [
    (["--current", "8.5", "--layer", "metal2", "--length", "20u"], "has no unit"),
    (["--current", "0m", "--layer", "metal2", "--length", "20u"], "must be positive"),
    (["--current", "-1m", "--layer", "metal2", "--length", "20u"], "not a number with a unit"),
    (["--current", "abc", "--layer", "metal2", "--length", "20u"], "not a number with a unit"),
    (["--current", "8.5m", "--layer", "metal9", "--length", "20u"], "unknown layer 'metal9'"),
    (["--current", "8.5m", "--layer", "via1", "--length", "20u"], "via1 is a cut layer"),
    (["--current", "8.5m", "--layer", "metal2", "--length", "20.002u"], "off the 5 nm drawing grid"),
    (["--current", "8.5m", "--layer", "metal2", "--length", "0u"], "must be positive"),
    (BASE + ["--to", "metal1"], "must be a metal above"),
    (BASE + ["--to", "metal2"], "must be a metal above"),
    (BASE + ["--to", "topvia1"], "is a cut layer"),
    (BASE + ["--kit", "nokit"], "unknown kit 'nokit'"),
    (["--current", "60.005m", "--layer", "metal2", "--length", "100u"], "Slt.c"),
    (["--current", "8.5m", "--layer", "metal2", "--length", "0.395u"], "under the 0.4 um"),
])
def test_bad_input_writes_nothing(tmp_path, words, message):
    result, build = run(tmp_path, *words)
    assert result.exit_code == 1
    assert message in result.output
    assert written(build) == []


def test_missing_options_are_refused(tmp_path):
    for left_out in ("--current", "--layer", "--length"):
        words = [word for index, word in enumerate(BASE)
                 if word != left_out and (index == 0 or BASE[index - 1] != left_out)]
        result, build = run(tmp_path, *words)
        assert result.exit_code != 0
        assert written(build) == []


# limits of the cell

def test_widest_strap_without_slits_is_a_limit():
    assert strap.plan(cell(current=60e-3, length=100000))[0] == 30000
    with pytest.raises(DesignError, match="Slt.c"):
        strap.plan(cell(current=60e-3 + 1e-9, length=100000))


def test_shortest_strap_is_a_limit():
    # two pins of M2.a, and Metal2 area M2.d (0.144 um2) over 0.2 um
    strap.plan(cell(current=0.6e-3, length=720))
    with pytest.raises(DesignError, match="under the 0.72 um"):
        strap.plan(cell(current=0.6e-3, length=715))
    strap.plan(cell(length=400))
    with pytest.raises(DesignError, match="under the 0.4 um"):
        strap.plan(cell(length=395))
    # a via stack needs its pad and the A pin clear of it
    pad = strap.plan(cell(to="topmetal1"))[2]
    strap.plan(cell(to="topmetal1", length=pad + 200))
    with pytest.raises(DesignError, match="pins and via pad"):
        strap.plan(cell(to="topmetal1", length=pad + 195))


def test_pad_takes_the_widest_metal_in_either_order():
    # Metal2 is the widest of the stack here, TopMetal1's own minimum there
    width, height, pad, _, _ = strap.plan(cell(to="topmetal1"))
    assert (width, height, pad) == (4250, 4250, 2100)
    width, height, pad, _, _ = strap.plan(cell(current=1e-3, layer="metal4", to="topmetal1", length=5000))
    assert (width, height, pad) == (500, 1640, 1640)


def test_cut_arrays_hold_the_least_count():
    _, _, _, _, arrays = strap.plan(cell(to="topmetal1"))
    assert [(array.cut, array.count) for array in arrays] == [
        ("via2", 22), ("via3", 22), ("via4", 22), ("topvia1", 7)]
    for array in arrays:
        check(Conductor(array.cut, cuts=array.count), 8.5e-3)
        with pytest.raises(DesignError):
            check(Conductor(array.cut, cuts=array.count - 1), 8.5e-3)


def test_large_arrays_space_one_direction_wider():
    # V1.b1 holds once an array has more than 3 rows and more than 3 columns
    # four cuts across need 4 x 0.19 + 3 x 0.22 + 2 x 0.05 = 1.52 um
    assert strap.cut_array("via1", 16, 1520).pitch_along == 480
    assert strap.cut_array("via1", 12, 1520).pitch_along == 410
    assert strap.cut_array("via1", 16, 1515).pitch_along == 410
    assert strap.cut_array("topvia1", 16, 3780).pitch_along == 840
    with pytest.raises(DesignError, match="does not fit"):
        strap.cut_array("topvia2", 1, 1895)


@pytest.mark.parametrize("current, layer, to, name", [
    (8.5e-3, "metal2", None, "strap_m2_8m5"),
    (37e-3, "topmetal1", "topmetal2", "strap_tm1_tm2_37m"),
    (0.36e-3, "metal1", None, "strap_m1_0m36"),
    ("8.5m", "Metal2", "TopMetal1", "strap_m2_tm1_8m5"),
])
def test_default_names(current, layer, to, name):
    assert strap.default_name(current, layer, to) == name


# built cells (these need Magic and fail without it)

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    build = tmp_path_factory.mktemp("straps") / "build"
    runner = CliRunner()
    for words in (BASE, BASE + ["--to", "topmetal1"]):
        result = runner.invoke(main, ["prim", "strap", *words, "--build", str(build), "--report"])
        assert result.exit_code == 0, result.output
    return build


def test_built_strap_reads_back(built):
    gds = built / "gds" / f"{MIDDLE}.gds"
    assert strap.verify(gds, cell(name=MIDDLE)) == dict.fromkeys(strap.GDS_VIAS, 0)
    ends = sorted(box for _, _, box in pins(gds, MIDDLE))
    assert ends == [(0, 0, 200, 4250), (19800, 0, 20000, 4250)]


def test_built_stack_reads_back(built):
    gds = built / "gds" / f"{STACK}.gds"
    cuts = strap.verify(gds, cell(name=STACK, to="topmetal1"))
    assert cuts == {"via1": 0, "via2": 22, "via3": 22, "via4": 22, "topvia1": 7, "topvia2": 0}
    assert sorted(layer for _, layer, _ in pins(gds, STACK)) == ["metal2", "metal6"]


def test_netlist_is_the_port_only(built):
    lines = (built / "spice" / f"{MIDDLE}.spice").read_text().splitlines()
    body = [line for line in lines if line and not line.startswith("*")]
    assert body == [f".subckt {MIDDLE} A", f".ends {MIDDLE}"]


def test_report(tmp_path):
    result, _ = run(tmp_path, *BASE, "--to", "topmetal1", "--report")
    assert result.exit_code == 0, result.output
    assert "Metal2       4.250 um   carries    8.500 mA" in result.output
    assert "TopVia1          7 cuts   carries    9.800 mA" in result.output
    assert "drawn area" in result.output


def test_missing_magic_fails(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result, build = run(tmp_path, *BASE, env={"PATH": str(empty)})
    assert result.exit_code == 1
    assert "magic is not on PATH" in result.output


# the read-back check on damaged layouts

def write_gds(path, name, shapes, labels):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for (number, purpose), boxes in shapes.items():
        index = layout.layer(number, purpose)
        for box in boxes:
            top.shapes(index).insert(db.Box(*box))
    for number, text, x, y in labels:
        top.shapes(layout.layer(number, 25)).insert(db.Text(text, x, y))
    layout.write(str(path))
    return path


def wire(width=4250, length=20000, gap=False, name="A", far=True):
    metal = [(0, 0, 9000, width), (9005 if gap else 9000, 0, length, width)]
    shapes = {(10, 0): metal, (10, 2): [(0, 0, 200, width)] + ([(length - 200, 0, length, width)] if far else [])}
    labels = [(10, name, 100, width // 2)] + ([(10, name, length - 100, width // 2)] if far else [])
    return shapes, labels


def test_read_back_passes_a_clean_wire(tmp_path):
    path = write_gds(tmp_path / "w.gds", "w", *wire())
    strap.verify(path, cell(name="w"))


@pytest.mark.parametrize("damage, message", [
    (dict(gap=True), "2 separate pieces"),
    (dict(width=4245), "narrower than the 4.25 um"),
    (dict(far=False), "needs a pin at each end"),
    (dict(name="B"), "has pins ['B']"),
])
def test_read_back_fails_a_damaged_wire(tmp_path, damage, message):
    path = write_gds(tmp_path / "w.gds", "w", *wire(**damage))
    with pytest.raises(GdsError, match=message.replace("[", r"\[").replace("]", r"\]")):
        strap.verify(path, cell(name="w"))


def test_read_back_fails_a_device_layer(tmp_path):
    shapes, labels = wire()
    shapes[(1, 0)] = [(1000, 1000, 2000, 2000)]
    path = write_gds(tmp_path / "w.gds", "w", shapes, labels)
    with pytest.raises(GdsError, match="layer 1/0"):
        strap.verify(path, cell(name="w"))


def stack(cuts=2, covered=True):
    # Metal1 to Metal2 at 0.8 mA: a Metal1 wire of 0.8 um and two Via1 cuts
    # in a Metal2 pad at the far end
    shapes = {(8, 0): [(0, 0, 5000, 800)], (8, 2): [(0, 0, 200, 800)],
              (10, 0): [(4000, 0, 5000, 800)] if covered else [(4000, 0, 4500, 800)],
              (10, 2): [(4000, 0, 5000, 800)],
              (19, 0): [(4100 + 410 * index, 300, 4290 + 410 * index, 490) for index in range(cuts)]}
    labels = [(8, "A", 100, 400), (10, "A", 4200, 400)]
    return shapes, labels


def test_read_back_of_a_stack(tmp_path):
    low = cell(current=0.8e-3, layer="metal1", length=5000, to="metal2", name="v")
    strap.verify(write_gds(tmp_path / "v.gds", "v", *stack()), low)
    with pytest.raises(DesignError, match="2 Via1 cuts carries at most|1 Via1 cut carries at most"):
        strap.verify(write_gds(tmp_path / "v1.gds", "v", *stack(cuts=1)), low)
    with pytest.raises(GdsError, match="not covered by Metal2"):
        strap.verify(write_gds(tmp_path / "v2.gds", "v", *stack(covered=False)), low)
    with pytest.raises(GdsError, match="no Via1 cut|separate pieces"):
        strap.verify(write_gds(tmp_path / "v3.gds", "v", *stack(cuts=0)), low)


def test_read_back_of_a_missing_or_unreadable_gds(tmp_path):
    with pytest.raises(GdsError, match="no GDS"):
        strap.verify(tmp_path / "none.gds", cell(name="w"))
    (tmp_path / "bad.gds").write_bytes(b"not a gds")
    with pytest.raises(GdsError, match="cannot read"):
        strap.verify(tmp_path / "bad.gds", cell(name="w"))
    path = write_gds(tmp_path / "w.gds", "other", *wire())
    with pytest.raises(GdsError, match="holds no cell w"):
        strap.verify(path, cell(name="w"))
