"""The pcomp bench against a second simulation: the sp bench's S21, an exact-drive transient and the
supply current read by ngspice itself."""

import json
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from ascstack.block import drive as tile
from ascstack.sim import pcomp
from helpers import NEAR_COMPRESSION, bench_values, run_deck

CORNERS = ("typ", "slow", "fast")

# the two lowest levels of the bench, enough for the small-signal gain
SMALL_SIGNAL = dict(tile.PCOMP, levels_dbm=tile.PCOMP["levels_dbm"][:2])


@pytest.fixture(scope="module")
def tile_build(tmp_path_factory):
    build = tmp_path_factory.mktemp("pcomp_bench") / "build"
    array, sized = tile.plan("1,2,4", "low=101,mid=110,full=111")
    tile.render(array, sized, build)
    tile.render_benches(array, sized, build)
    return build, array, sized


def printed(log):
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M)}


@pytest.fixture(scope="module")
def small_signal(tile_build, tmp_path_factory):
    """The two lowest pcomp levels and the sp bench at every corner, run side by side."""
    build, array, sized = tile_build
    tile.render_pcomp(array, sized, build, bench_values(array, sized), SMALL_SIGNAL, name="pcomp_small")
    folder = tmp_path_factory.mktemp("small_signal")
    runs = [(corner, deck, folder / corner / deck) for corner in CORNERS for deck in ("pcomp_small", "drive_sp")]
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        logs = list(pool.map(lambda run: run_deck(build, build / "benches" / f"{run[1]}.sp", run[0], run[2]), runs))
    return folder, {corner: printed(log) for (corner, deck, _), log in zip(runs, logs) if deck == "drive_sp"}


@pytest.mark.parametrize("corner", CORNERS)
def test_lowest_level_gain_is_the_sp_benchs_s21(tile_build, small_signal, corner):
    build, array, sized = tile_build
    folder, s21 = small_signal
    plan = pcomp.read_plan(build / "benches" / "pcomp_small.json")
    for mode in sized.modes:
        levels, _ = pcomp.measure_mode(plan, mode, folder / corner / "pcomp_small" / f"pcomp_{mode}.raw")
        assert levels[0].gain_db == pytest.approx(s21[corner][f"{mode}_s21_db"], abs=0.3), mode


def test_exact_drive_at_ocp1db_reads_one_db_and_the_supply_current(tile_build, tmp_path):
    """Full mode at typ: the bench's OCP1dB drive, applied alone, compresses 1 dB within 0.2 dB, and
    its supply power and output power agree with ngspice's own averages of i(Vsup) and the load's
    rms voltage."""
    build, array, sized = tile_build
    full = {"full": sized.modes["full"]}
    values = bench_values(array, sized)
    tile.render_pcomp(array, sized, build, values, NEAR_COMPRESSION, modes=full, name="pcomp_full")
    # one mode has no span, which read_plan would refuse
    plan = json.loads((build / "benches" / "pcomp_full.json").read_text())
    run_deck(build, build / "benches" / "pcomp_full.sp", "typ", tmp_path / "sweep")
    levels, quiescent = pcomp.measure_mode(plan, "full", tmp_path / "sweep" / "pcomp_full.raw")
    point = pcomp.compress(levels, quiescent)

    exact = dict(plan, levels_dbm=[plan["levels_dbm"][0], round(point.pin_dbm, 4)])
    tile.render_pcomp(array, sized, build, values, exact, modes=full, name="pcomp_exact")
    deck = build / "benches" / "pcomp_exact.sp"
    period = 1 / plan["frequency"]
    start, stop = (exact["periods"] + exact["settle"]) * period, 2 * exact["periods"] * period
    lines = deck.read_text().replace(
        "\nwrite pcomp_full.raw",
        f"\nmeas tran supply_a avg i(Vsup) from={start:.6e} to={stop:.6e}"
        f"\nlet load = v(loadp) - v(loadn)"
        f"\nmeas tran load_rms_v rms load from={start:.6e} to={stop:.6e}"
        f"\nwrite pcomp_full.raw")
    deck.write_text(lines)
    log = printed(run_deck(build, deck, "typ", tmp_path / "exact"))
    small, driven = pcomp.measure_mode(exact, "full", tmp_path / "exact" / "pcomp_full.raw")[0]

    assert small.gain_db - driven.gain_db == pytest.approx(1.0, abs=0.2)
    assert driven.pin_dbm == pytest.approx(point.pin_dbm, abs=0.01)

    supply_mw = 3.3 * -log["supply_a"] * 1e3
    assert driven.pdc_mw == pytest.approx(supply_mw, rel=0.005)
    # rms holds the harmonics too, which the output match keeps small
    assert driven.pout_dbm == pytest.approx(10 * math.log10(log["load_rms_v"] ** 2 / 100 * 1e3), abs=0.2)
    pae = 100 * (10 ** (driven.pout_dbm / 10) - 10 ** (driven.pin_dbm / 10)) / supply_mw
    assert pcomp._pae(driven) == pytest.approx(pae, rel=0.01)
