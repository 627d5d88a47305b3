import os
import stat

import pytest
from click.testing import CliRunner

from ascstack import DesignError
from ascstack.cli import main
from ascstack.layout.gds import GdsError, drawn_area
from ascstack.netlist import render
from ascstack.prim import cascode
from helpers import invoke, written


def run(tmp_path, *words, env=None):
    return invoke(tmp_path, ("prim", "cascode"), *words, env=env)


def cell(wcs=40000, wcg=None, fingers=10, length=600, shared=True):
    return cascode.Cascode("c", wcs, wcg or wcs, fingers, length, shared)


# refusals: a clear message, exit 1 and nothing written

@pytest.mark.parametrize("words, message", [
    (["--wcs", "40u", "--fingers", "0"], "fingers must be a positive"),
    (["--wcs", "40u", "--fingers", "-2"], "fingers must be a positive"),
    (["--wcs", "40.002u", "--fingers", "10"], "off the 5 nm drawing grid"),
    (["--wcs", "40.01u", "--fingers", "10"], "puts a finger off the 5 nm grid"),
    (["--wcs", "4u", "--fingers", "10"], "straps need"),
    (["--wcs", "40u", "--fingers", "10", "--l", "0.595u"], "under the rated 0.6 um"),
    (["--wcs", "40q", "--fingers", "10"], "unknown unit"),
    (["--wcs", "40u", "--fingers", "10", "--kit", "nokit"], "unknown kit 'nokit'"),
    (["--wcs", "40u", "--wcg", "30u", "--fingers", "10"], "CG width must be at least"),
])
def test_bad_input_writes_nothing(tmp_path, words, message):
    result, build = run(tmp_path, *words)
    assert result.exit_code == 1
    assert message in result.output
    assert written(build) == []


def test_refuses_gate_under_rated_length():
    with pytest.raises(DesignError, match="rated 0.6 um"):
        cascode.draw(cell(length=595))
    cascode.draw(cell(length=600))


def test_narrowest_finger_is_a_limit():
    for shared in (True, False):
        narrowest = cascode.narrowest_finger(shared)
        cascode.draw(cell(wcs=2 * narrowest, fingers=2, shared=shared))
        with pytest.raises(DesignError, match="straps need"):
            cascode.draw(cell(wcs=2 * (narrowest - 5), fingers=2, shared=shared))


# Rule-derived minimum, worked for 10 fingers of 4 um at 0.6 um, shared mid:
#   strip  = 2 x 0.34 ends + 10 x (0.6 + 0.25 + 0.6) + 9 x 0.38 inner = 18.60 um
#   width  = 18.60 + 2 x (0.30 tie + 0.21 space) + 2 x 0.27 TGO.a      = 20.16 um
#   height = 4 + 2 x (Cnt.e + Cnt.a + Cnt.d) = 4 + 2 x 0.37             =  4.74 um
#   area   = 20.16 x 4.74                                               = 95.5584 um2
# with 0.34 = Cnt.c + Cnt.a + Cnt.f, 0.38 = 2 Cnt.f + Cnt.a, 0.25 = Gat.b1,
# 0.30 = Cnt.a + 2 Cnt.c and 0.21 = Act.b.
def test_minimum_area_by_hand():
    assert cascode.strip_length(cell()) == 18600
    assert cascode.minimum_area(cell()) == pytest.approx(95.5584, abs=1e-6)


def test_minimum_area_grows_with_a_wider_cg():
    # the step needs Act.c + Gat.d = 0.30 um of mid diffusion instead of 0.25
    equal, wider = cell(fingers=2, wcs=4000), cell(fingers=2, wcs=4000, wcg=6000)
    assert cascode.strip_length(wider) - cascode.strip_length(equal) == 2 * 50


# schematic

def test_netlist_writes_each_finger(tmp_path):
    for shared, ports in ((True, "D GCG GCS S B"), (False, "D GCG MID GCS S B")):
        design = cell(fingers=3, wcs=6000, wcg=9000, shared=shared)
        path = render("cascode.spice.j2", tmp_path / "c.spice", cell=design, devices=cascode.devices(design))
        lines = path.read_text().splitlines()
        assert f".subckt c {ports}" in lines
        instances = [line for line in lines if line.startswith("X")]
        assert len(instances) == 6
        assert not any(" m=" in line for line in instances)
        assert sum("w=2u" in line for line in instances) == 3
        assert sum("w=3u" in line for line in instances) == 3
        mids = {line.split()[1] for line in instances if line.startswith("Xcs")}
        assert mids == ({"mid1", "mid2", "mid3"} if shared else {"MID"})


# Magic runs

def fake_magic(folder, body):
    path = folder / "magic"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return folder


def test_missing_magic_fails_and_names_run_folder(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result, build = run(tmp_path, "--wcs", "8u", "--fingers", "2", env={"PATH": str(empty)})
    assert result.exit_code == 1
    assert "magic is not on PATH" in result.output
    assert str(build / "runs" / "magic" / "cascode_2f") in result.output


@pytest.mark.parametrize("body, message", [("exit 3", "magic exited with 3"), ("exit 0", "magic wrote no")])
def test_failing_magic_fails_and_names_run_folder(tmp_path, body, message):
    folder = fake_magic(tmp_path, body)
    result, build = run(tmp_path, "--wcs", "8u", "--fingers", "2",
                        env={"PATH": f"{folder}:{os.environ['PATH']}"})
    assert result.exit_code == 1
    assert message in result.output
    assert str(build / "runs" / "magic" / "cascode_2f") in result.output


def test_unreadable_gds_fails(tmp_path):
    with pytest.raises(GdsError, match="no GDS"):
        drawn_area(tmp_path / "none.gds", "c")
    (tmp_path / "empty.gds").write_bytes(b"")
    with pytest.raises(GdsError, match="no GDS"):
        drawn_area(tmp_path / "empty.gds", "c")
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x00\x03garbage" * 10)
    with pytest.raises(GdsError):
        drawn_area(tmp_path / "garbled.gds", "c")


def gates_in_gds(path, name):
    """(w, l) in nm of every gate: GatPoly over Activ, one polygon each."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(name)
    activ = db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
    poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
    gates = []
    for polygon in (activ & poly).each_merged():
        box = polygon.bbox()
        assert polygon.is_box()
        gates.append((round(box.height() * layout.dbu * 1000), round(box.width() * layout.dbu * 1000)))
    return sorted(gates)


@pytest.mark.parametrize("words, fingers", [
    (["--wcs", "8u", "--fingers", "2", "--shared-diff"], 2),
    (["--wcs", "12u", "--fingers", "3"], 3),
    (["--wcs", "6u", "--wcg", "9u", "--fingers", "3"], 3),
    (["--wcs", "6u", "--wcg", "9u", "--fingers", "2", "--shared-diff", "--l", "0.8u"], 2),
])
def test_layout_and_netlist_agree(tmp_path, words, fingers):
    result, build = run(tmp_path, *words, "--name", "pair")
    assert result.exit_code == 0, result.output
    netlist = (build / "spice" / "pair.spice").read_text().splitlines()
    devices = []
    for line in netlist:
        if line.startswith("X"):
            values = dict(word.split("=") for word in line.split()[6:])
            devices.append((round(float(values["w"][:-1]) * 1000), round(float(values["l"][:-1]) * 1000)))
    assert len(devices) == 2 * fingers
    assert gates_in_gds(build / "gds" / "pair.gds", "pair") == sorted(devices)


def test_report_of_default_cell_is_within_five_percent(tmp_path):
    result, _ = run(tmp_path, "--wcs", "40u", "--fingers", "10", "--shared-diff", "--report")
    assert result.exit_code == 0, result.output
    figures = {}
    for line in result.output.splitlines()[1:]:
        label, number = line.split("  ", 1)
        figures[label.strip()] = float(number.split()[0])
    assert figures["rule minimum"] == pytest.approx(95.558, abs=1e-3)
    assert figures["drawn area"] == pytest.approx(figures["rule minimum"] * figures["drawn / minimum"], rel=1e-3)
    assert figures["drawn / minimum"] <= 1.05


def test_written_paths_share_one_form(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    result = CliRunner().invoke(main, ["prim", "cascode", "--wcs", "8u", "--fingers", "2", "--build", "out"])
    assert result.exit_code == 0, result.output
    name, gds, spice = result.output.split()
    assert (gds, spice) == ("out/gds/cascode_2f.gds", "out/spice/cascode_2f.spice")

    outside = tmp_path.parent / f"{tmp_path.name}-outside"
    result = CliRunner().invoke(main, ["prim", "cascode", "--wcs", "8u", "--fingers", "2", "--build", str(outside)])
    assert result.exit_code == 0, result.output
    _, gds, spice = result.output.split()
    assert gds == str(outside.resolve() / "gds" / "cascode_2f.gds")
    assert spice == str(outside.resolve() / "spice" / "cascode_2f.spice")
