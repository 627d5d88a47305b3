"""The sp bench's stop on an operating point whose supply current the tile cannot draw."""

import re

import pytest

from helpers import drive_build, run_deck

FAKE = """* passive stand-in for the tile: a set supply current and a weak path from input to load
.subckt drive INP INN OUTP OUTN LOADP LOADN EN1 EN2 EN4 VDD VSS
Rsupply VDD VSS {ohms}
Rinp INP VSS 50
Rinn INN VSS 50
Rthrough_p INP LOADP 1k
Rthrough_n INN LOADN 1k
Rloadp LOADP VSS 50
Rloadn LOADN VSS 50
.ends drive
"""


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return drive_build(tmp_path_factory, "false_point")


@pytest.mark.parametrize("milliamps, printed", [(0.99, False), (1.01, True), (499, True), (501, False)])
def test_supply_current_outside_the_tile_s_range_stops_the_figures(build, tmp_path, milliamps, printed):
    folder = tmp_path / "run"
    folder.mkdir()
    netlist = folder / "fake.spice"
    netlist.write_text(FAKE.format(ohms=3.3 / (milliamps * 1e-3)))
    (build / "spice" / "drive.spice").rename(build / "spice" / "drive.spice.keep")
    try:
        (build / "spice" / "drive.spice").write_text(netlist.read_text())
        output = run_deck(build, build / "benches" / "drive_sp.sp", "typ", folder)
    finally:
        (build / "spice" / "drive.spice.keep").replace(build / "spice" / "drive.spice")
    supplies = [float(value) for value in re.findall(r"^\w+_supply_ma = (\S+)$", output, re.M)]
    assert supplies == pytest.approx([milliamps] * 3, rel=1e-3)
    assert ("s21_min_db = " in output) is printed
    assert ("s21_spread_db = " in output) is printed
    assert ("a false point" in output) is not printed
