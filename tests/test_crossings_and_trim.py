import itertools
import math
import os
from pathlib import Path

import pytest
from click.testing import CliRunner

from ascstack import DesignError, modes as mode_table
from ascstack.block import drive as tile
from ascstack.cli import main
from ascstack.design.bias import Bias, Rppd
from ascstack.sim import runner
from helpers import invoke, written
from test_drive_hierarchy import flatten

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "drive.limits.toml"
KIT_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODES = "low=101,mid=110,full=111"
TRIM_NETS = ("xtrim", "xrtrim", "xfull_select", "full_on", "drive_nor")


def every_corner():
    return runner.with_crossings(runner.read_corners(LIMITS), tile.CROSSINGS)


def sim(*arguments):
    return CliRunner().invoke(main, ["sim", "drive", *map(str, arguments)])


def subckt(text, name):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ends"))
    return lines[start], [line for line in lines[start + 1:end] if line and not line.startswith("*")]


def instances(text):
    _, body = subckt(text, "drive")
    return {line.split()[0]: line.split()[1:] for line in body}


def rendered(folder, modes=MODES, **design):
    array, bias = tile.plan("1,2,4", modes, **design)
    return tile.render(array, bias, folder).read_text()


def modes_with_every(modes, select):
    return [name for name, cells in modes.items() if all(weight in cells for weight in select)]


# Crossings by name

def test_crossings_are_the_eight_named_ones():
    assert [entry["name"] for entry in tile.CROSSINGS] == [
        "ss_cold", "ff_hot_low", "ss_hot_high", "ff_hot_high",
        "least_current", "most_current", "tt_hot_low", "tt_hot_high"]


@pytest.mark.parametrize("entry", tile.CROSSINGS, ids=lambda entry: entry["name"])
def test_each_crossing_is_picked_by_name(entry):
    [corner] = runner.pick_corners(entry["name"], every_corner())
    assert corner.name == entry["name"]
    assert (corner.process, corner.vdd, corner.temp) == (entry["process"], entry["vdd"], entry["temp"])
    assert (corner.res, corner.cap) == (entry.get("res", "typ"), entry.get("cap", "typ"))


def test_locked_corners_come_first_and_stay_as_they_were():
    locked = runner.read_corners(LIMITS)
    every = runner.with_crossings(locked, tile.CROSSINGS)
    assert list(every) == [*locked, *(entry["name"] for entry in tile.CROSSINGS)]
    assert list(locked) == ["typ", "slow", "fast"]
    assert runner.typical_corner(locked).name == "typ"


def test_crossings_lie_in_the_operating_range_and_in_no_locked_corner():
    locked = runner.read_corners(LIMITS).values()
    conditions = {(corner.process, corner.vdd, corner.temp, corner.res, corner.cap) for corner in locked}
    for entry in tile.CROSSINGS:
        corner = every_corner()[entry["name"]]
        assert 3.0 <= corner.vdd <= 3.6 and -40 <= corner.temp <= 85, corner
        assert (corner.process, corner.vdd, corner.temp, corner.res, corner.cap) not in conditions, corner


def test_mixed_list_of_corners_and_crossings_keeps_its_order():
    chosen = runner.pick_corners("most_current,typ,ss_cold", every_corner())
    assert [corner.name for corner in chosen] == ["most_current", "typ", "ss_cold"]


def test_unknown_name_lists_the_corners_and_crossings():
    every = every_corner()
    with pytest.raises(runner.SimError) as refused:
        runner.pick_corners("ss_cold,nocorner", every)
    assert str(refused.value) == f"unknown corner nocorner; the known corners and crossings are {', '.join(every)}"


@pytest.mark.parametrize("entries, message", [
    ([dict(name="slow", process="ss", vdd=3.0, temp=-40)], "crossing slow has the name of a corner"),
    ([dict(name="typ", process="tt", vdd=3.3, temp=27)], "crossing typ has the name of a corner"),
    ([*tile.CROSSINGS, tile.CROSSINGS[0]], "crossing ss_cold has the name of a corner"),
], ids=["locked_slow", "locked_typ", "crossing_twice"])
def test_crossing_with_a_name_already_defined_is_refused(entries, message):
    with pytest.raises(runner.SimError, match=message):
        runner.with_crossings(runner.read_corners(LIMITS), entries)


@pytest.mark.parametrize("entry, message", [
    (dict(name="bad", process="xx", vdd=3.3, temp=27), "crossing 9 (bad): process 'xx' is none of tt, ss, ff"),
    (dict(name="bad", process="tt", vdd="3.3", temp=27), "crossing 9 (bad): vdd '3.3' is not a number"),
    (dict(name="bad", process="tt", vdd=3.3), "crossing 9 (bad): temp None is not a number"),
    (dict(name="bad", process="tt", vdd=3.3, temp=27, res="high"), "crossing 9 (bad): res 'high' is none of"),
    (dict(name="bad", process="tt", vdd=3.3, temp=27, hbt="typ"), "crossing 9 has hbt"),
    (dict(name="9bad", process="tt", vdd=3.3, temp=27), "crossing 9: name '9bad' cannot name a run folder"),
], ids=["process", "vdd", "temp", "res", "key", "name"])
def test_garbled_crossing_is_refused(entry, message):
    with pytest.raises(runner.SimError) as refused:
        runner.with_crossings(runner.read_corners(LIMITS), [*tile.CROSSINGS, entry])
    assert message in str(refused.value)


# Kit sections

def fake_kit(folder, res_sections):
    models = folder / runner.MODELS
    models.mkdir(parents=True)
    sections = {
        "cornerMOShv.lib": [f"mos_{process}" for process in runner.PROCESSES],
        "cornerMOSlv.lib": [f"mos_{process}" for process in runner.PROCESSES],
        "cornerRES.lib": [f"res_{name}" for name in res_sections],
        "cornerCAP.lib": [f"cap_{name}" for name in runner.RES_CAP],
    }
    for name, found in sections.items():
        lines = [f"* {name} of a kit that lacks some sections"]
        for section in found:
            lines += [f".LIB {section}", f".ENDL {section}"]
        (models / name).write_text("\n".join(lines) + "\n")
    return folder


def test_every_crossing_has_its_sections_in_the_kit():
    runner.check_sections(KIT_ROOT, list(every_corner().values()), 2)


def test_crossing_whose_res_section_the_kit_lacks_is_refused(tmp_path):
    root = fake_kit(tmp_path / "kit", ["typ", "wcs"])
    every = every_corner()
    runner.check_sections(root, [every["ss_cold"], every["tt_hot_low"]], 0)
    with pytest.raises(runner.SimError, match="corner ff_hot_low: the kit's cornerRES.lib has no section res_bcs"):
        runner.check_sections(root, [every["ss_cold"], every["ff_hot_low"]], 0)


# sim drive with crossings

def test_sim_drive_refuses_an_unknown_corner_and_names_the_crossings(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    build, out = tmp_path / "build", tmp_path / "out"
    result = sim("--bench", "op", "--corners", "nocorner", "--build", build, "--out", out)
    assert result.exit_code == 1, result.output
    assert "unknown corner nocorner; the known corners and crossings are typ, slow, fast" in result.output
    assert all(entry["name"] in result.output for entry in tile.CROSSINGS)
    assert not build.exists() and not out.exists()


@pytest.mark.parametrize("words, names", [
    ([], ["typ", "slow", "fast"]),
    (["--corners", "ss_cold,typ,tt_hot_high"], ["ss_cold", "typ", "tt_hot_high"]),
], ids=["default", "crossings"])
def test_sim_drive_runs_the_corners_it_is_given(tmp_path, monkeypatch, words, names):
    chosen = []

    # stop before any run folder is written
    def stop(benches, corners, *rest, **options):
        chosen.extend(corner.name for corner in corners)
        raise runner.SimError("stopped by the test")

    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(runner, "plan", stop)
    result = sim("--bench", "op", *words, "--build", tmp_path / "build", "--out", tmp_path / "out")
    assert result.exit_code == 1 and "stopped by the test" in result.output, result.output
    assert chosen == names


def test_sim_drive_mc_still_needs_the_locked_typical_corner(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    result = sim("--bench", "op", "--corners", "tt_hot_low", "--mc", "2",
                 "--build", tmp_path / "build", "--out", tmp_path / "out")
    assert result.exit_code == 1, result.output
    assert "typical corner typ, which --corners leaves out" in result.output
    assert not (tmp_path / "build").exists()


def test_sim_drive_refuses_a_full_trim_that_is_no_resistance(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    result = sim("--bench", "op", "--full-trim", "abc", "--build", tmp_path / "build", "--out", tmp_path / "out")
    assert result.exit_code == 1, result.output
    assert "--full-trim: value 'abc' is not a resistance" in result.output
    assert not (tmp_path / "build").exists()


# Full-mode select

def test_full_select_of_the_default_codes():
    _, bias = tile.plan("1,2,4", MODES, full_trim=1500.0)
    assert bias.full_select == [1, 2]


@pytest.mark.parametrize("order", list(itertools.permutations(MODES.split(","))), ids=",".join)
def test_full_select_is_the_same_in_any_mode_order(order):
    modes = mode_table.parse_modes(",".join(order), [1, 2, 4])
    assert Bias(modes=modes).full_select == [1, 2]


@pytest.mark.parametrize("text", [
    MODES,
    "full=111,low=101,mid=110",
    "low=010,mid=011,full=111",
    "mid=011,low=010,full=111",
    "low=001,mid=011,full=111",
    "mid=011,low=001,full=111",
])
def test_full_select_is_true_in_full_mode_alone(text):
    modes = mode_table.parse_modes(text, [1, 2, 4])
    select = Bias(modes=modes).full_select
    assert select == sorted(select) and set(select) <= modes["full"]
    assert modes_with_every(modes, select) == ["full"]


def test_one_enable_that_both_other_modes_lack_drives_an_inverter(tmp_path):
    modes = "mid=011,low=010,full=111"
    _, bias = tile.plan("1,2,4", modes, full_trim=1500.0)
    assert bias.full_select == [4]
    nets = instances(rendered(tmp_path, modes, full_trim=1500.0))
    assert nets["xfull_select"] == ["en4_b", "full_on", "vr", "VSS", "drive_inverter"]


@pytest.mark.parametrize("text", ["low=010,mid=011,full=111", "low=001,mid=011,full=111"])
def test_one_enable_suffices_in_either_mode_order(text):
    _, bias = tile.plan("1,2,4", text, full_trim=1500.0)
    assert bias.full_select == [4]


def test_mode_with_every_cell_of_full_mode_is_refused():
    with pytest.raises(DesignError, match="mode mid enables every cell that full mode does"):
        Bias(modes={"low": {1}, "mid": {1, 2, 4}, "full": {1, 2}}).full_select


def test_mode_with_every_cell_of_full_mode_is_refused_only_with_a_trim():
    tile.plan("1,2,4", "low=001,mid=111,full=011", shares_text="mid=1", full_trim=math.inf)
    with pytest.raises(DesignError, match="no enable singles out full mode for the input trim"):
        tile.plan("1,2,4", "low=001,mid=111,full=011", shares_text="mid=1", full_trim=1500.0)


# Trim in the netlist

@pytest.fixture(scope="module")
def trimmed(tmp_path_factory):
    return rendered(tmp_path_factory.mktemp("trimmed"), full_trim=1500.0)


def test_trim_draws_a_switch_and_an_rppd_on_each_side(trimmed):
    devices = {device.path: device for device in flatten(trimmed)}
    for side in ("p", "n"):
        switch, resistor = devices[f"xdut.xside_{side}.xtrim"], devices[f"xdut.xside_{side}.xrtrim"]
        assert (switch.model, *switch.nets) == \
            ("sg13_hv_nmos", f"xdut.gcs_{side}", "xdut.full_on", f"xdut.xside_{side}.trim", "vss")
        assert (resistor.model, *resistor.nets) == ("rppd", f"xdut.xside_{side}.trim", "xdut.vbias", "vss")
    nets = instances(trimmed)
    assert nets["xfull_select"] == ["en1_b", "en2_b", "full_on", "vr", "VSS", "drive_nor"]


def test_select_gates_have_the_ports_of_their_subcircuits(trimmed):
    for name in ("drive_nor", "drive_inverter"):
        header, body = subckt(trimmed, name)
        ports = header.split()[2:]
        used = [words for words in instances(trimmed).values() if words[-1] == name]
        assert used and all(len(words) - 1 == len(ports) for words in used)
    _, nor = subckt(trimmed, "drive_nor")
    assert [line.split()[0] for line in nor] == ["xpa", "xpb", "xna", "xnb"]


def test_trim_rppd_is_the_asked_resistance(trimmed):
    devices = {device.path: device for device in flatten(trimmed)}
    for side in ("p", "n"):
        values = dict(devices[f"xdut.xside_{side}.xrtrim"].parameters)
        assert Rppd(float(values["w"]), float(values["l"])).ohms == pytest.approx(1500, rel=0.01)


def test_no_trim_draws_none_of_it(tmp_path):
    text = rendered(tmp_path / "none", full_trim=math.inf)
    assert not [net for net in TRIM_NETS if net in text]


def test_default_trim_is_the_studies_1500_ohm(tmp_path):
    assert rendered(tmp_path / "plain") == rendered(tmp_path / "given", full_trim=1500.0)


@pytest.mark.parametrize("full_trim", [0, -5, float("nan"), -math.inf])
def test_trim_that_is_no_resistance_is_refused(full_trim):
    with pytest.raises(DesignError, match="full-mode trim .* ohm is not a positive resistance"):
        tile.plan("1,2,4", MODES, full_trim=full_trim)


def test_trim_under_the_end_resistance_is_refused():
    with pytest.raises(DesignError, match="1 ohm is under the end resistance of a 2 um rppd"):
        tile.plan("1,2,4", MODES, full_trim=1.0)


# block drive --full-trim

@pytest.mark.parametrize("value, drawn", [("none", False), ("1.5k", True)])
def test_block_drive_takes_full_trim(tmp_path, value, drawn):
    result, build = invoke(tmp_path, ("block", "drive"), "--full-trim", value)
    assert result.exit_code == 0, result.output
    text = (build / "spice" / "drive.spice").read_text()
    assert all((net in text) == drawn for net in TRIM_NETS)


@pytest.mark.parametrize("value, message", [
    ("abc", "--full-trim: value 'abc' is not a resistance"),
    ("0", "--full-trim: value '0' must be positive"),
    ("-1.5k", "--full-trim: value '-1.5k'"),
    ("10", "10 ohm is under the end resistance"),
])
def test_block_drive_refuses_a_full_trim_it_cannot_draw(tmp_path, value, message):
    result, build = invoke(tmp_path, ("block", "drive"), "--full-trim", value)
    assert result.exit_code == 1, result.output
    assert message in result.output
    assert written(build) == []
