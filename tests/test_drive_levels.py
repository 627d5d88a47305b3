"""The op bench's on and park levels at the corners and the crossings of the operating range."""

import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from ascstack.block import drive as tile
from ascstack.sim import runner
from helpers import drive_build, run_deck

CONDITIONS = ["typ", "slow", "fast"] + [entry["name"] for entry in tile.CROSSINGS]
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def condition(name):
    entry = next((entry for entry in tile.CROSSINGS if entry["name"] == name), None)
    return name if entry is None else runner.Corner(**entry)


@pytest.fixture(scope="module")
def levels(tmp_path_factory):
    build = drive_build(tmp_path_factory, "levels")
    deck = build / "benches" / "drive_op.sp"

    def one(name):
        output = run_deck(build, deck, condition(name), build / "runs" / name)
        return name, {key: float(value) for key, value in FIGURE.findall(output)}

    with ThreadPoolExecutor(2) as pool:
        return dict(pool.map(one, CONDITIONS))


def test_every_condition_printed_every_level(levels):
    for name in CONDITIONS:
        for mode in ("low", "mid", "full"):
            for figure in ("von_v", "vpark_v", "mid_v", "vrep_v", "vmid_replica_v", "cs_headroom_v"):
                assert f"{mode}_{figure}" in levels[name], (name, mode, figure)


@pytest.mark.parametrize("name", CONDITIONS)
def test_taps_hold_their_share_of_the_replica(levels, name):
    _, sized = tile.plan("1,2,4", "low=101,mid=110,full=111")
    figures = levels[name]
    for mode in ("low", "mid", "full"):
        top, bottom = figures[f"{mode}_vrep_v"], figures[f"{mode}_vmid_replica_v"]
        span = top - bottom
        on_step = sized.low_step if mode == "low" else sized.on_step
        park_step = sized.low_step if mode == "low" else 0
        assert (top - figures[f"{mode}_von_v"]) / span == pytest.approx(on_step, abs=0.01), mode
        assert (figures[f"{mode}_vpark_v"] - bottom) / span == pytest.approx(sized.park_ratio - park_step,
                                                                            abs=0.01), mode


@pytest.mark.parametrize("name", CONDITIONS)
def test_levels_leave_the_cs_in_saturation_and_the_parked_cells_off(levels, name):
    figures = levels[name]
    for mode in ("low", "mid", "full"):
        assert figures[f"{mode}_cs_headroom_v"] > 0.1, mode
        # 0.3 V is left under the 3.3 V gate-bulk rating for the CG gate's own swing
        assert figures[f"{mode}_von_v"] < 3.0, mode
    for mode in ("low", "mid"):
        on = figures[f"{mode}_von_v"] - figures[f"{mode}_mid_v"]
        parked = figures[f"{mode}_vpark_v"] - figures[f"{mode}_mid_v"]
        assert 0 < parked < on - 0.25, mode
    assert figures["parked_fraction"] < 1e-3
