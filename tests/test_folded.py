import re
import shlex
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from ascstack import DesignError, currents
from ascstack.block import drive
from ascstack.cli import DEFAULT_CELLS, DEFAULT_MODES, array as array_command
from ascstack.layout.gds import pins
from ascstack.layout.rules import GRID_NM, nm
from ascstack.modes import parse_currents, parse_modes
from ascstack.prim import folded
from ascstack.prim.array import parse_weights
from ascstack.values import length_nm
from helpers import invoke, written

MODES = "low=101,mid=110,full=111"
CURRENT = "low=27m,mid=29m,full=32m"
DRIVE = ["--cells", "1,2,4", "--wcs", "80u", "--wcg", "112u", "--fingers", "8", "--name", "drive_array"]
SIZED = ["--current", CURRENT, "--modes", MODES]


def run(tmp_path, *words):
    return invoke(tmp_path, ("prim", "array"), *words)


def design(weights=(1, 2, 4), row=8, modes=MODES, current=CURRENT, wcs=80000, wcg=112000, fingers=8):
    named = parse_modes(modes, weights)
    return folded.Folded("drive_array", tuple(weights), wcs, wcg, fingers, 600, row, named,
                         parse_currents(current, named))


@pytest.fixture(scope="module")
def planned():
    cell = design()
    return cell, folded.plan(cell)


# refusals: a clear message, exit 1 and nothing written

@pytest.mark.parametrize("words, message", [
    # rows
    (DRIVE + ["--fold", "16"] + SIZED,
     "rows of 16 finger pairs cannot hold whole cells: the cell of 1 unit has 8 pairs"),
    (DRIVE + ["--fold", "3"] + SIZED, "rows of 3 finger pairs cannot hold whole cells"),
    (DRIVE + ["--fold", "0"] + SIZED, "--fold must be a positive whole number of finger pairs, not 0"),
    (DRIVE + ["--fold", "-8"] + SIZED, "--fold must be a positive whole number of finger pairs, not -8"),
    (["--cells", "1,3,4", "--wcs", "80u", "--wcg", "112u", "--fingers", "8", "--fold", "8"] + SIZED,
     "rows 3 and 4 share a CG contact row but hold the cells of 3 and 4 units"),
    (DRIVE + ["--fold", "4"] + SIZED, "rows 1 and 2 share a CG contact row but hold the cells of 1 and 2 units"),
    # fingers
    (DRIVE + ["--fold", "8", "--wcs", "80.02u"] + SIZED,
     "CS width 80.02 um of one unit over 8 fingers puts a finger off the 5 nm grid"),
    (DRIVE + ["--fold", "8", "--wcg", "112.02u"] + SIZED, "CG width 112.02 um of one unit over 8 fingers"),
    (DRIVE + ["--fold", "8", "--l", "0.595u"] + SIZED, "gate length 0.595 um is under the rated 0.6 um"),
    # modes and currents
    (DRIVE + ["--fold", "8"], "--fold needs --current and --modes"),
    (DRIVE + ["--fold", "8", "--current", "27m"], "--fold needs --current and --modes"),
    (DRIVE + ["--fold", "8", "--modes", MODES], "--fold needs --current and --modes"),
    (DRIVE + ["--fold", "8", "--current", CURRENT, "--modes", "low=000,mid=110,full=111"],
     "code '000' of mode low enables no cell"),
    (DRIVE + ["--fold", "8", "--current", "low=27m,mid=29m", "--modes", MODES], "no current for mode full"),
    (DRIVE + ["--fold", "8", "--current", "200m", "--modes", MODES],
     "Metal2 columns of 3.575 um (S) and 1.79 um (MID) leave -1.702 um between them, under 0.24 um; "
     "the currents need more metal than the finger pitch holds"),
    (DRIVE + ["--fold", "8", "--current", "42m", "--modes", MODES],
     "a drain strap of 8.4 um does not fit beside its CG contact row (8.26 um between the mid straps)"),
    (DRIVE + ["--fold", "8", "--sizes"] + SIZED, "--sizes is for the unfolded array"),
    # kit
    (DRIVE + ["--fold", "8", "--kit", "nokit"] + SIZED, "unknown kit 'nokit'"),
])
def test_bad_input_writes_nothing(tmp_path, words, message):
    result, build = run(tmp_path, *words)
    assert result.exit_code == 1
    assert message in result.output
    assert written(build) == []


# The shared drain strap of rows 3 and 4 has 8.26 um between the mid
# straps, which carries 16.52 mA, so 16 CG fingers of the cell of 4 take
# it at 41.3 mA through the 40 fingers of low mode.
def test_drain_strap_room_is_a_limit():
    folded.plan(design(current="low=41.3m,mid=29m,full=32m"))
    with pytest.raises(DesignError, match="a drain strap of 8.27 um does not fit"):
        folded.plan(design(current="low=41.35m,mid=29m,full=32m"))


@pytest.mark.parametrize("changes, message", [
    (dict(modes={}), "needs --modes and --current"),
    (dict(modes={"low": set()}), "mode low enables no cell of the array"),
    (dict(modes={"low": {8}}), "mode low enables no cell of the array"),
    (dict(modes={"low": {1, 4}}, currents={}), "no current for mode low"),
    (dict(weights=(1, 2)), "gives 2 weights"),
    (dict(row=True), "--fold must be a positive whole number"),
    (dict(row=8.0), "--fold must be a positive whole number"),
])
def test_validate_refuses_callers(changes, message):
    with pytest.raises(DesignError, match=re.escape(message)):
        folded.validate(replace(design(), **changes))


# Rows, from the bottom: the cell of 1, two rows of the cell of 2 and four
# of the cell of 4. Even rows face down, so CS contact rows are shared by
# rows 0-1, 2-3 and 4-5, and CG contact rows by rows 1-2, 3-4 and 5-6.

def test_rows_of_the_drive_array(planned):
    cell, layout_plan = planned
    placed = layout_plan.rows
    assert [row.weight for row in placed] == [1, 2, 2, 4, 4, 4, 4]
    assert [row.down for row in placed] == [True, False] * 3 + [True]
    assert folded.boundaries(len(placed)) == ["CS", "CG"] * 3
    assert folded.edge_kinds(len(placed)) == ("CG", "CS")
    assert [row.cs_shared for row in placed] == [True] * 6 + [False]
    for row, upper in zip(placed, placed[1:]):
        kind = "CS" if row.index % 2 == 0 else "CG"
        assert upper.y - row.y == cell.finger_cg + folded.gap(kind)

    # drain straps: the lone CG row under row 0, then each shared CG row
    beside = [tuple(row.index for row in strap.beside) for strap in layout_plan.straps]
    assert beside == [(0,), (1, 2), (3, 4), (5, 6)]
    for strap in layout_plan.straps:
        assert len({row.weight for row in strap.beside}) == 1


def test_smallest_cell_goes_to_the_bottom_whatever_the_order():
    assert design(weights=(4, 1, 2)).row_weights == [1, 2, 2, 4, 4, 4, 4]
    assert design(weights=(2, 4, 8), fingers=8, row=16, wcs=160000, wcg=224000).row_weights == \
        [2, 4, 4, 8, 8, 8, 8]


# Current table, worked for low mode (code 101: cells 4 and 1 on) at 27 mA.
# Every one of the 56 CS fingers carries 27/56 = 0.48214 mA in every mode.
#   CG finger             27 / (5 units x 8)                        = 0.675 mA
#   drain column          two CG fingers                            = 1.35 mA
#   source column         two CS fingers, 2 x 27/56                 = 0.96429 mA
#   mid column            one finger pair; parked cell 2 gives 27/56 = 0.48214 mA
#                         (an on pair gives 0.675 - 0.48214 = 0.19286)
#   drain straps          row 0 (cell 1): 8 x 0.675                 = 5.4 mA
#                         rows 1-2 (cell 2 parked)                  = 0
#                         rows 3-4 and 5-6 (cell 4): 16 x 0.675     = 10.8 mA
#   Via2 on a shared strap's column: two rows' columns, 2 x 1.35    = 2.7 mA
#                         (taken for the parked rows 1-2 as well, since the
#                         code uses the mode's greatest column everywhere)
#   source strap          8 x 27/56                                 = 3.85714 mA
#   mid strap and Via3    a parked row, 8 x 27/56                   = 3.85714 mA
#   Metal1 between cuts   2 x 1.35 mA / 33 Via1 cuts                = 0.081818 mA
# Mid crossing: a row draws 8 x 27/56 through its CS fingers and gets 8 x
# 0.675 from its CG fingers if on, so rows 0 to 6 hand the crossing
# -1.54286, +3.85714, +3.85714, then -1.54286 four times. The running sum
# from the bottom peaks between rows 2 and 3 at
#   16 x 27/56 - 8 x (0.675 - 27/56) = 7.71429 - 1.54286            = 6.17143 mA
LOW = {
    "straps": [5.4, 0.0, 10.8, 10.8], "strap_columns": [1.35, 2.7, 2.7, 2.7],
    "drain_contacts": 1.35, "drain_metal1": 2 * 1.35 / 33, "drain_via1": 1.35, "drain_metal2": 1.35,
    "drain_via2": 2.7, "drain_strap": 10.8,
    "source_contacts": 0.96429, "source_metal1": 2 * 0.96429 / 24, "source_via1": 0.96429,
    "source_metal2": 0.96429, "source_via2": 0.96429, "source_strap": 3.85714,
    "mid_contacts": 0.48214, "mid_metal1": 2 * 0.48214 / 24, "mid_via1": 0.48214, "mid_metal2": 0.48214,
    "mid_via2": 0.48214, "mid_strap": 3.85714, "mid_via3": 3.85714, "mid_crossing": 6.17143,
}

MID_KEYS = [key for key in LOW if key.startswith("mid_")]


def test_low_mode_by_hand(planned):
    _, layout_plan = planned
    assert layout_plan.cuts == {"D": 33, "S": 24, "MID": 24}
    figures = layout_plan.table["low"]
    assert figures["units_on"] == 5
    assert figures["current"] == pytest.approx(27e-3)
    for key, value in LOW.items():
        amps = figures[key]
        milliamps = [part * 1e3 for part in amps] if isinstance(amps, list) else amps * 1e3
        assert milliamps == pytest.approx(value, abs=1e-5), key


def test_mid_and_full_modes_by_hand(planned):
    # mid mode (cells 4 and 2 on) at 29 mA: the parked row 0 gets
    # 8 x 29/56 = 4.14286 mA through the crossing below row 1
    _, layout_plan = planned
    mid = layout_plan.table["mid"]
    assert mid["mid_crossing"] * 1e3 == pytest.approx(8 * 29 / 56, abs=1e-9)
    assert mid["mid_strap"] * 1e3 == pytest.approx(8 * 29 / 56, abs=1e-9)
    assert mid["straps"] == pytest.approx([0.0, 16 * 29e-3 / 48, 16 * 29e-3 / 48, 16 * 29e-3 / 48])
    full = layout_plan.table["full"]
    for key in MID_KEYS:
        assert full[key] == 0, key
    assert full["straps"] == pytest.approx([8 * 32e-3 / 56, 16 * 32e-3 / 56, 16 * 32e-3 / 56, 16 * 32e-3 / 56])


def test_greatest_over_the_modes_by_hand(planned):
    _, layout_plan = planned
    most = layout_plan.greatest
    assert most["drain_strap"] == (pytest.approx(10.8e-3), "low")
    assert most["source_strap"] == (pytest.approx(4 * 32e-3 / 28), "full")
    assert most["mid_strap"] == (pytest.approx(8 * 29e-3 / 56), "mid")
    assert most["mid_crossing"] == (pytest.approx(6.17143e-3, abs=1e-8), "low")
    # each strap takes its own greatest, from whichever mode gives it
    assert [strap.current for strap in layout_plan.straps] == \
        pytest.approx([5.4e-3, 16 * 29e-3 / 48, 10.8e-3, 10.8e-3])


def test_greatest_in_both_orders_and_first_on_a_tie():
    assert folded.greatest({"a": {"x": 1.0}, "b": {"x": 2.0}}, "x") == (2.0, "b")
    assert folded.greatest({"b": {"x": 2.0}, "a": {"x": 1.0}}, "x") == (2.0, "b")
    assert folded.greatest({"a": {"x": 2.0}, "b": {"x": 1.0}}, "x") == (2.0, "a")
    assert folded.greatest({"a": {"x": 1.0}, "b": {"x": 1.0}}, "x") == (1.0, "a")
    assert folded.greatest({"b": {"x": 1.0}, "a": {"x": 1.0}}, "x") == (1.0, "b")


def test_mode_order_does_not_change_the_plan(planned):
    _, layout_plan = planned
    reordered = folded.plan(design(modes="full=111,mid=110,low=101"))
    assert reordered.greatest == layout_plan.greatest
    assert reordered.straps == layout_plan.straps


# The strap check

def conductor(layout_plan, cell, key, index=-1):
    found = [(text, drawn, amps) for name, text, drawn, amps in folded.conductors(layout_plan, cell) if name == key]
    return found[index]


def with_strap(layout_plan, index, **changes):
    straps = list(layout_plan.straps)
    straps[index] = replace(straps[index], **changes)
    return replace(layout_plan, straps=tuple(straps))


def test_every_metal_is_the_least_for_its_current(planned):
    cell, layout_plan = planned
    for key, text, drawn, amps in folded.conductors(layout_plan, cell):
        assert currents.carried(drawn) >= currents.nanoamps(amps), text
        if drawn.layer in ("metal2", "metal3", "metal4"):
            assert drawn == currents.size(amps, drawn.layer), text


# One conductor of each kind drawn at the least size for its current, then
# one grid step or one cut less. Strap 2 is the drain strap of rows 3 and 4.
def least(current, layer):
    return currents.size(current, layer)


STRAP = 2

DRAWN = {
    "drain column, Via1": lambda p, less: replace(p, cuts={**p.cuts, "D": least(1.35e-3, "via1").cuts - less}),
    "drain column, Metal2": lambda p, less: replace(
        p, widths={**p.widths, "D": least(1.35e-3, "metal2").width - less * GRID_NM}),
    "drain columns, Via2 to their strap at y = 57.74 um": lambda p, less: with_strap(
        p, STRAP, cut_high=p.straps[STRAP].cut_low + nm("Vn.a")
        + (least(2.7e-3, "via2").cuts - 1) * (nm("Vn.a") + nm("Vn.b")) - less * GRID_NM),
    "drain strap, Metal3 at y = 57.74 um": lambda p, less: with_strap(
        p, STRAP, high=p.straps[STRAP].low + least(10.8e-3, "metal3").width - less * GRID_NM),
    "source strap, Metal3": lambda p, less: replace(
        p, source_height=least(4 * 32e-3 / 28, "metal3").width - less * GRID_NM),
    "mid strap of a row, Metal3": lambda p, less: replace(
        p, mid_height=least(8 * 29e-3 / 56, "metal3").width - less * GRID_NM),
    "mid-node crossing, Metal4": lambda p, less: replace(
        p, crossing=(p.crossing[0], p.crossing[0] + least(6.17143e-3, "metal4").width - less * GRID_NM)),
}


@pytest.mark.parametrize("text", DRAWN)
def test_drawn_size_just_under_its_current_is_refused(planned, text):
    cell, layout_plan = planned
    assert folded.check(DRAWN[text](layout_plan, 0), cell)
    with pytest.raises(DesignError, match=re.escape(text) + ": .* carries at most .* under the"):
        folded.check(DRAWN[text](layout_plan, 1), cell)


def test_contacts_one_cut_short_are_refused(planned, monkeypatch):
    # 1.35 mA on a drain column needs 5 contacts at 0.3 mA
    cell, layout_plan = planned
    monkeypatch.setattr(folded, "column_contacts", lambda net, cell: 5)
    assert folded.check(layout_plan, cell)
    monkeypatch.setattr(folded, "column_contacts", lambda net, cell: 4)
    with pytest.raises(DesignError, match=r"drain column, contacts: 4 Cont cuts carries at most 1.2 mA"):
        folded.check(layout_plan, cell)


@pytest.mark.parametrize("key", [key for key, _, _ in folded.CONDUCTORS])
def test_current_just_past_each_conductor_is_refused(planned, key):
    cell, layout_plan = planned
    text, drawn, _ = conductor(layout_plan, cell, key)
    limit = currents.carried(drawn) / 1e9

    def nudged(amps):
        if key == "drain_via2":
            return with_strap(layout_plan, -1, column_current=amps)
        if key == "drain_strap":
            return with_strap(layout_plan, -1, current=amps)
        return replace(layout_plan, greatest={**layout_plan.greatest, key: (amps, "low")})

    assert folded.check(nudged(limit), cell)
    with pytest.raises(DesignError, match=re.escape(text) + ": "):
        folded.check(nudged(limit + 1e-9), cell)


def test_garbled_current_fails(planned):
    cell, layout_plan = planned
    garbled = replace(layout_plan, greatest={**layout_plan.greatest, "mid_crossing": (float("nan"), "low")})
    with pytest.raises(DesignError, match="the current table gives nan A"):
        folded.check(garbled, cell)


def refused(layout_plan, cell):
    try:
        folded.check(layout_plan, cell)
    except DesignError:
        return True
    return False


def test_negative_current_fails(planned):
    cell, layout_plan = planned
    assert refused(replace(layout_plan, greatest={**layout_plan.greatest, "mid_crossing": (-6e-3, "low")}), cell)


def test_cell_that_no_mode_enables_is_refused():
    with pytest.raises(DesignError, match="no mode enables the cell of 2 units"):
        folded.plan(design(modes="low=101", current="27m"))


# Built with the command line, as make drive runs it

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    result, build = run(tmp_path_factory.mktemp("folded"), *DRIVE, "--fold", "8", *SIZED, "--report")
    assert result.exit_code == 0, result.output
    return build, result.output


def test_build_writes_the_array_and_its_core(built):
    build, _ = built
    assert (build / "gds" / "drive_array.gds").is_file()
    assert (build / "gds" / "core_drive_array.gds").is_file()


def test_netlist_holds_every_finger(built):
    build, _ = built
    lines = (build / "spice" / "drive_array.spice").read_text().splitlines()
    assert ".subckt drive_array D CG1 CG2 CG4 MID GCS S B" in lines
    devices = [line.split() for line in lines if line.startswith("X") and "sg13_hv_nmos" in line.split()]
    assert len(devices) == 112
    cs = [words for words in devices if words[2] == "GCS"]
    assert len(cs) == 56 and all("w=10u" in words and words[1:4] == ["MID", "GCS", "S"] for words in cs)
    for weight in (1, 2, 4):
        cg = [words for words in devices if words[2] == f"CG{weight}"]
        assert len(cg) == 8 * weight
        assert all("w=14u" in words and words[1] == "D" and words[3] == "MID" for words in cg)
    assert all("l=0.6u" in words for words in devices)


def test_pins_are_on_metal(built):
    build, _ = built
    found = pins(build / "gds" / "drive_array.gds", "drive_array")
    assert {net for net, _, _ in found} == {"D", "CG1", "CG2", "CG4", "MID", "GCS", "S", "B"}
    assert all(layer.startswith("metal") for _, layer, _ in found)


def test_ring_rule_passes_on_the_array_only(built):
    build, _ = built
    command = [sys.executable, "-m", "ascstack.checks.rings"]
    result = subprocess.run([*command, str(build / "gds" / "drive_array.gds")], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "pass, 112 hv gates of core_drive_array inside 1 closed ptap ring" in result.stdout
    result = subprocess.run([*command, str(build / "gds" / "core_drive_array.gds")], capture_output=True, text=True)
    assert result.returncode == 1


def test_report(built, planned):
    _, output = built
    cell, layout_plan = planned
    lines = output.splitlines()
    figures = {}
    for line in lines:
        match = re.match(r"(drawn area|rule minimum|drawn / minimum)\s+([0-9.]+)", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    assert figures["rule minimum"] == pytest.approx(folded.minimum_area(cell), abs=1e-3)
    assert figures["drawn area"] == pytest.approx(figures["rule minimum"] * figures["drawn / minimum"], rel=1e-3)
    assert figures["drawn / minimum"] <= 1.05

    # one line per figure of the current table, a column per mode
    for key, text, _ in folded.CONDUCTORS:
        rows = [line for line in lines if re.fullmatch(rf"{re.escape(text)}(\s+[0-9.]+){{3}}", line)]
        assert len(rows) == 1, text
        assert [float(value) for value in rows[0][len(text):].split()] == \
            pytest.approx([layout_plan.table[mode][key] * 1e3 for mode in ("low", "mid", "full")], abs=5e-4)

    # and one per drawn conductor
    drawn = [line for line in lines if re.search(r"(cuts?|um wide)\s+[0-9.]+\s+[0-9.]+$", line)]
    listed = folded.conductors(layout_plan, cell)
    # four kinds on each of three columns, Via2 and Metal3 on four drain
    # straps, Via2 and Metal3 on the source and mid straps, Via3, Metal4
    assert len(drawn) == len(listed) == 12 + 8 + 4 + 2
    for line, (_, text, conductor_drawn, amps) in zip(drawn, listed):
        assert line.startswith(text) and str(conductor_drawn) in line
        assert float(line.split()[-2]) == pytest.approx(amps * 1e3, abs=5e-4)


# make drive

def makefile_words(target):
    text = (Path(__file__).resolve().parent.parent / "Makefile").read_text().replace("\\\n", " ")
    recipe = re.search(rf"^{target}:.*\n((?:\t.*\n)+)", text, re.M)
    assert recipe, f"no target {target} in the Makefile"
    return [shlex.split(line) for line in recipe.group(1).splitlines()]


def options(words):
    found = {}
    for index, word in enumerate(words):
        if word.startswith("--"):
            following = words[index + 1] if index + 1 < len(words) else ""
            found[word] = following if not following.startswith("--") else True
    return found


def test_make_drive_draws_the_schematic_array():
    commands = makefile_words("drive")
    block = [words for words in commands if words[1:3] == ["block", "drive"]]
    arrays = [words for words in commands if words[1:3] == ["prim", "array"]]
    assert len(block) == 1 and len(arrays) == 1
    assert not {"--cells", "--modes"} & set(options(block[0]))

    drawn = options(arrays[0])
    schematic = drive.plan(DEFAULT_CELLS, DEFAULT_MODES)[0]
    length = next(param.default for param in array_command.params if param.name == "length")
    assert parse_weights(drawn["--cells"]) == schematic.weights
    assert length_nm(drawn["--wcs"]) == schematic.wcs
    assert length_nm(drawn["--wcg"]) == schematic.wcg
    assert int(drawn["--fingers"]) == schematic.fingers
    assert length_nm(drawn.get("--l", length)) == schematic.length
    assert drawn["--name"] == schematic.name
    assert drawn["--modes"] == DEFAULT_MODES
