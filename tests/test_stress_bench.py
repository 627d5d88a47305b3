"""The stress bench's CG drain-source peak against the node waveforms of a pcomp run at the same drive."""

import json

import pytest

from ascstack.block import drive as tile
from ascstack.sim import rawfile, stress
from helpers import NEAR_COMPRESSION, bench_values, run_deck


def test_cg_peak_is_the_drain_minus_the_mid_node(tmp_path):
    """Full mode at typ. The stress bench raises each feed so that the drain
    rests at VDD, while the pcomp bench leaves it a feed drop lower, so the
    pcomp run's drain-to-mid peak is shifted by that drop before it is compared.
    The mid node hardly follows the drain through the saturated CG, so the two
    agree within 10 mV."""
    build = tmp_path / "build"
    array, sized = tile.plan("1,2,4", "low=101,mid=110,full=111")
    tile.render(array, sized, build)
    tile.render_benches(array, sized, build)
    values = bench_values(array, sized)
    full = {"full": sized.modes["full"]}

    tile.render_stress(array, sized, build, values, NEAR_COMPRESSION, modes=full, name="stress_full")
    plan = json.loads((build / "benches" / "stress_full.json").read_text())
    run_deck(build, build / "benches" / "stress_full.sp", "typ", tmp_path / "stress")
    devices = stress.read_devices(plan, tmp_path / "stress" / stress.LISTING_FILE)
    rests, drive_dbm, peaks, _ = stress.measure_mode(plan, "full", devices, tmp_path / "stress" / "stress_full.raw")
    cg = [device.name for device in devices if (device.drain, device.source) == ("outp", "xdut.mid_p")]
    assert len(cg) == 7 * array.fingers
    stress_peak = max(peaks[name]["ds"] for name in cg)

    levels = dict(tile.PCOMP, levels_dbm=[tile.PCOMP["levels_dbm"][0], round(drive_dbm, 4)])
    tile.render_pcomp(array, sized, build, values, levels, modes=full, name="pcomp_at_drive")
    deck = build / "benches" / "pcomp_at_drive.sp"
    deck.write_text(deck.read_text().replace("write pcomp_full.raw", "write pcomp_full.raw v(outp) v(xdut.mid_p)"))
    run_deck(build, deck, "typ", tmp_path / "pcomp")
    plot = rawfile.read(tmp_path / "pcomp" / "pcomp_full.raw")

    period = 1 / levels["frequency"]
    start = (levels["periods"] + levels["settle"]) * period
    stop = 2 * levels["periods"] * period
    pcomp_peak = stress.peak(plot["time"], plot["v(outp)"], plot["v(xdut.mid_p)"], start, stop)
    drop = rests["outp"] - plot["v(outp)"][0]
    assert 0.005 < drop < 0.1
    assert stress_peak == pytest.approx(pcomp_peak + drop, abs=0.010)
