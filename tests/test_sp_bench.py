import os
import re
import shutil
import subprocess

import pytest
from click.testing import CliRunner

from ascstack.block import drive as tile
from ascstack.cli import main
from ascstack.sim.balun import BALUN

MODELS = "ihp-sg13g2/libs.tech/ngspice/models"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    build = tmp_path_factory.mktemp("sp") / "build"
    result = CliRunner().invoke(main, ["block", "drive", "--build", str(build)])
    assert result.exit_code == 0, result.output
    return build


def ngspice(folder, text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    shutil.copy(f"{root}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=600, env={**os.environ, "PDK_ROOT": root, "PDK": "ihp-sg13g2"})
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    return result.stdout


def figures(log):
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)$", log, re.M)}


def header(built, sample=None):
    """The models and seeding of a signoff run at the typical corner: the
    mismatch sections and .option seed=N for a sample, as its run.sp shows."""
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    suffix = "_mismatch" if sample else ""
    lines = [f".lib {root}/{MODELS}/cornerMOShv.lib mos_tt{suffix}",
             f".lib {root}/{MODELS}/cornerRES.lib res_typ{suffix}",
             f".lib {root}/{MODELS}/cornerCAP.lib cap_typ{suffix}"]
    if sample:
        lines.append(f".option seed={sample}")
    lines += [".temp 27", ".param vdd=3.3", f".include {built / 'spice' / 'bench_parts.spice'}",
              f".include {built / 'spice' / 'drive.spice'}"]
    return lines


def test_sweep_holds_the_centre_and_ports_are_differential(built):
    deck = (built / "benches" / "drive_sp.sp").read_text()
    start, stop, points = 0.1e9, 10e9, tile.SWEEP["points"]
    step = (stop - start) / (points - 1)
    assert (2.45e9 - start) / step == pytest.approx(round((2.45e9 - start) / step))
    assert re.search(r"^Vport1 \S+ 0 dc 0 ac 1 portnum 1 z0 100$", deck, re.M)
    assert re.search(r"^Vport2 \S+ 0 dc 0 ac 0 portnum 2 z0 100$", deck, re.M)
    assert "reset" not in deck and "alterparam" not in deck
    # no series capacitor of the bench's own: LOADP and LOADN go straight to the balun
    assert re.search(r"^Xbalun2 port2 loadp loadn 0 ideal_balun$", deck, re.M)
    assert not re.search(r"^C", deck, re.M)


def test_balun_is_passive_and_transparent(tmp_path):
    # A lossy capacitive load must reflect less than it receives, and a
    # straight 100 ohm differential path must pass at 0 dB.
    deck = ["balun check", BALUN,
            "Vport1 port1 0 dc 0 ac 1 portnum 1 z0 100", "Xb1 port1 a_p a_n 0 ideal_balun",
            "Vport2 port2 0 dc 0 ac 0 portnum 2 z0 100", "Xb2 port2 b_p b_n 0 ideal_balun",
            "Rthrough_p a_p b_p 1m", "Rthrough_n a_n b_n 1m",
            ".control", "sp lin 3 1e9 3e9", "let s21 = db(S_2_1)", "let s11 = db(S_1_1)",
            "meas sp through find s21 at=2e9", "meas sp back find s11 at=2e9", ".endc", ".end"]
    found = figures(ngspice(tmp_path, "\n".join(deck) + "\n"))
    assert found["through"] == pytest.approx(0, abs=1e-3)
    assert found["back"] < -40

    deck = ["balun into a lossy capacitor", BALUN,
            "Vport1 port1 0 dc 0 ac 1 portnum 1 z0 100", "Xb1 port1 a_p a_n 0 ideal_balun",
            "Vport2 port2 0 dc 0 ac 0 portnum 2 z0 100", "Xb2 port2 b_p b_n 0 ideal_balun",
            "Rload a_p mid 7", "Cload mid a_n 0.9p", "Rother b_p b_n 100",
            ".control", "sp lin 3 1e9 3e9", "let s11 = db(S_1_1)",
            "meas sp back find s11 at=2e9", ".endc", ".end"]
    assert figures(ngspice(tmp_path, "\n".join(deck) + "\n"))["back"] < 0


def probe_draw(deck):
    """A copy of the bench that prints, after each mode's sweep, a figure that
    only mismatch moves: the threshold shift drawn for one CS finger."""
    probe = "@n.xdut.xside_p.xarray.xcs1.nsg13_hv_nmos[delvto]"
    out = []
    for line in deck.splitlines():
        out.append(line)
        match = re.match(r"^meas sp (\w+)_s21_db ", line)
        if match:
            out.append(f'echo "{match.group(1)}_delvto = $&{probe}"')
    return "\n".join(out)


def run_sample(built, folder, sample):
    deck = probe_draw((built / "benches" / "drive_sp.sp").read_text()).splitlines()
    folder.mkdir()
    return figures(ngspice(folder, "\n".join([deck[0], *header(built, sample), *deck[1:]]) + "\n"))


def test_a_sample_keeps_its_draw_across_the_modes(built, tmp_path):
    first = run_sample(built, tmp_path / "one", 1)
    second = run_sample(built, tmp_path / "two", 2)
    for found in (first, second):
        draws = [found[f"{mode}_delvto"] for mode in ("low", "mid", "full")]
        assert draws[0] != 0
        assert draws == [draws[0]] * 3
        assert found["s21_spread_db"] > 0
    assert first["low_delvto"] != second["low_delvto"]
    assert first["full_s21_db"] != second["full_s21_db"]


def test_bench_without_mismatch_prints_every_figure(built, tmp_path):
    deck = (built / "benches" / "drive_sp.sp").read_text().splitlines()
    found = figures(ngspice(tmp_path, "\n".join([deck[0], *header(built), *deck[1:]]) + "\n"))
    for mode in ("low", "mid", "full"):
        for name in ("s21_db", "s11_db", "s22_db", "mu_min"):
            assert f"{mode}_{name}" in found
    least = min(found[f"{mode}_s21_db"] for mode in ("low", "mid", "full"))
    greatest = max(found[f"{mode}_s21_db"] for mode in ("low", "mid", "full"))
    assert found["s21_min_db"] == pytest.approx(least, abs=1e-3)
    assert found["s21_spread_db"] == pytest.approx(greatest - least, abs=1e-3)
    assert found["mu_min"] == pytest.approx(min(found[f"{mode}_mu_min"] for mode in ("low", "mid", "full")),
                                            abs=1e-5)


def test_bench_refuses_modes_with_one_enable_code(built, tmp_path):
    # a copy whose mid mode repeats the low mode's code: no figure may stand
    deck = (built / "benches" / "drive_sp.sp").read_text()
    block = deck.split("* mode mid")[1].split("op\n")[0]
    broken = deck.replace(block, block.replace("alter Ven1 dc = 0", "alter Ven1 dc = $vsupply")
                                       .replace("alter Ven2 dc = $vsupply", "alter Ven2 dc = 0"))
    assert broken != deck
    lines = broken.splitlines()
    log = ngspice(tmp_path, "\n".join([lines[0], *header(built), *lines[1:]]) + "\n")
    found = figures(log)
    assert "s21_spread_db" not in found and "s21_min_db" not in found
    assert "two modes ran with the same enable code" in log


def test_sp_result_agrees_with_two_ac_runs(built, tmp_path):
    # The .sp sweep of the bench in full mode, written as Touchstone by a copy
    # of the deck, against scikit-rf's two-port from two independent .ac runs of
    # the same circuit: S21 within 0.1 dB and 1 degree at 2.45 GHz.
    from ascstack.sim import acpath, sparams

    deck = (built / "benches" / "drive_sp.sp").read_text()
    lines = deck.splitlines()
    circuit = acpath.circuit_of(deck)
    control = ["sp lin 199 0.1e9 10e9", "wrs2p full.s2p"]
    text = "\n".join([lines[0], *header(built), ".csparam Rbase=100", *lines[1:]])
    text = text[:text.index(".control")] + ".control\nset num_threads=1\nop\n" + "\n".join(control) + "\n.endc\n.end\n"
    folder = tmp_path / "sp"
    folder.mkdir()
    ngspice(folder, text)
    swept = sparams.to_network(sparams.read_touchstone(folder / "full.s2p", z0=100))

    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    second = acpath.two_port_from_ac(circuit, (("port1", "0"), ("port2", "0")), 100, "lin 199 0.1e9 10e9",
                                     tmp_path / "ac", header=header(built),
                                     spiceinit=f"{root}/ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    found = acpath.check_agreement(swept, second, 2.45e9, entries=("21",))
    print(f"S21 .sp against two .ac runs: {found['21'][0]:+.2e} dB, {found['21'][1]:+.2e} deg")
