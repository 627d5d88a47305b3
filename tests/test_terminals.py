import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ascstack.sim import terminals

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "terminals"

ONE_DEVICE = """\
* one device
.subckt tile d g s b
XM1 d g s b sg13_hv_nmos w=1u l=0.6u
.ends tile
"""

ONE_DEVICE_DECK = """\
* deck
Xdut nd ng ns nb tile
.end
"""


# Run folders

def raw_text(voltages, currents=None, plot="Operating Point"):
    names = [(f"v({net})", "voltage", value) for net, value in voltages.items()]
    names += [(f"i({source})", "current", value) for source, value in (currents or {}).items()]
    lines = ["Title: * test deck", "Date: today", "Command: ngspice-45", f"Plotname: {plot}",
             "Flags: real", f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind, _) in enumerate(names)]
    lines.append("Values:")
    for index, (_, _, value) in enumerate(names):
        lines.append(f"{' 0' if index == 0 else ''}\t{value!r}")
    return "\n".join(lines) + "\n"


def make_run(folder, modes, cells=ONE_DEVICE, deck=ONE_DEVICE_DECK):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(deck)
    for mode, voltages in modes.items():
        (folder / f"terminals_{mode}.raw").write_text(raw_text(voltages, {"vsup": -1e-3}))
    return folder


def measure(capsys, folder, modes, top="Xdut"):
    code = terminals.main(["--top", top, "--modes", modes, "--dir", str(folder)])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, sign, value = line.partition(" = ")
        if sign:
            figures[name] = float(value)
    return code, figures, out, err


def fails(capsys, folder, modes, words, top="Xdut"):
    code, figures, out, err = measure(capsys, folder, modes, top)
    assert code != 0
    assert figures == {} and out == ""
    assert words in err


def terminal_levels(d, g, s, b):
    return {"nd": d, "ng": g, "ns": s, "nb": b}


# Each pair past the rating on its own

@pytest.mark.parametrize("kind, levels", [
    ("vgs", (3.0, 3.301, 0.0, 0.5)),
    ("vgd", (0.0, 3.301, 1.0, 1.0)),
    ("vgb", (1.0, 3.301, 1.0, 0.0)),
    ("vds", (3.301, 1.5, 0.0, 0.0)),
])
def test_each_pair_just_past_rating(capsys, tmp_path, kind, levels):
    folder = make_run(tmp_path, {"full": terminal_levels(*levels)})
    code, figures, out, _ = measure(capsys, folder, "full")
    assert code == 0
    assert figures[f"dc_{kind}_max"] == 3.301
    assert figures["dc_terminal_max"] == 3.301
    assert all(value <= 3.3 for name, value in figures.items() if name not in ("dc_terminal_max", f"dc_{kind}_max"))
    assert f"|V{kind[1:]}| 3.301000 V at xdut.xm1 (sg13_hv_nmos) in mode full" in out


def test_rating_itself_reads_exactly(capsys, tmp_path):
    folder = make_run(tmp_path, {"full": terminal_levels(3.3, 3.3, 0.0, 0.0)})
    code, figures, _, _ = measure(capsys, folder, "full")
    assert code == 0
    assert set(figures) == {"dc_terminal_max", "dc_vgs_max", "dc_vgd_max", "dc_vgb_max", "dc_vds_max"}
    assert figures["dc_terminal_max"] == 3.3
    assert figures["dc_vgs_max"] == 3.3 and figures["dc_vds_max"] == 3.3 and figures["dc_vgd_max"] == 0.0


# Greatest over devices and modes

TWO_DEVICES = """\
* two devices
.subckt tile d1 d2 g s
XM1 d1 g s 0 sg13_hv_nmos w=1u l=0.6u
XM2 d2 g s 0 sg13_hv_nmos w=1u l=0.6u
.ends tile
"""

TWO_DEVICES_DECK = """\
* deck
Xdut nd1 nd2 ng 0 tile
.end
"""


@pytest.mark.parametrize("device, mode", [("xm1", "a"), ("xm1", "b"), ("xm2", "a"), ("xm2", "b")])
def test_greatest_over_devices_and_modes(capsys, tmp_path, device, mode):
    drains = {("xm1", "a"): 2.0, ("xm1", "b"): 2.1, ("xm2", "a"): 2.2, ("xm2", "b"): 2.3}
    drains[(device, mode)] = 3.2
    modes = {name: {"nd1": drains[("xm1", name)], "nd2": drains[("xm2", name)], "ng": 1.0}
             for name in ("a", "b")}
    folder = make_run(tmp_path, modes, TWO_DEVICES, TWO_DEVICES_DECK)
    code, figures, out, _ = measure(capsys, folder, "a,b")
    assert code == 0
    assert figures["dc_terminal_max"] == 3.2
    assert figures["dc_vds_max"] == 3.2
    assert figures["dc_vgd_max"] == 2.2
    assert figures["dc_vgs_max"] == 1.0
    assert f"|Vds| 3.200000 V at xdut.{device} (sg13_hv_nmos) in mode {mode}," in out


@pytest.mark.parametrize("mode_order", ["a,b", "b,a"])
def test_mode_order_does_not_change_figures(capsys, tmp_path, mode_order):
    modes = {"a": {"nd1": 3.1, "nd2": 0.5, "ng": 1.0}, "b": {"nd1": 0.5, "nd2": 3.25, "ng": 1.0}}
    folder = make_run(tmp_path, modes, TWO_DEVICES, TWO_DEVICES_DECK)
    code, figures, out, _ = measure(capsys, folder, mode_order)
    assert code == 0
    assert figures["dc_terminal_max"] == 3.25
    assert "at xdut.xm2 (sg13_hv_nmos) in mode b," in out


# Sign

PMOS_AND_NMOS = """\
* one pmos, one nmos
.subckt tile dp gp sp dn gn
XP1 dp gp sp sp sg13_hv_pmos w=1u l=0.5u
XN1 dn gn 0 0 sg13_hv_nmos w=1u l=0.6u
.ends tile
"""

PMOS_AND_NMOS_DECK = """\
* deck
Xdut ndp ngp nsp ndn ngn tile
.end
"""


@pytest.mark.parametrize("pmos_source, nmos_gate, winner", [
    (3.301, 3.0, "xdut.xp1 (sg13_hv_pmos)"),
    (3.0, 3.301, "xdut.xn1 (sg13_hv_nmos)"),
])
def test_pmos_reads_magnitude(capsys, tmp_path, pmos_source, nmos_gate, winner):
    levels = {"ndp": 1.0, "ngp": 0.0, "nsp": pmos_source, "ndn": 1.0, "ngn": nmos_gate}
    folder = make_run(tmp_path, {"full": levels}, PMOS_AND_NMOS, PMOS_AND_NMOS_DECK)
    code, figures, out, _ = measure(capsys, folder, "full")
    assert code == 0
    assert figures["dc_vgs_max"] == 3.301
    assert figures["dc_terminal_max"] == 3.301
    assert f"|Vgs| 3.301000 V at {winner}" in out


# Hierarchy

DEEP_CELLS = """\
* drive, two levels deep
.SUBCKT Drive OUT Bias VSS
XArrP OUT Bias Inner
+ Arr params: unused=1
* comment between the statements
R1 Inner VSS 1k
Xlow inner  gnd   ; trailing comment
+ Leaf
.ENDS Drive

.subckt arr drain_p gate_p mid_p
XM1 Drain_P GATE_P x 0 sg13_hv_nmos w = 1u
+ l={0.6u * 1}  $ inline comment
XM2 x gate_p mid_p vss sg13_hv_nmos w='2*1u' l=0.6u
XM3 x gate_p vglob 0 sg13_hv_nmos w=1u l=0.6u
.ends

.subckt leaf a b
XM9 a b a b sg13_hv_nmos w=1u l=0.6u
.ends
.global vglob
"""

DEEP_DECK = """\
* deck with its own top-level nets
Vsup top_d 0 3.3
XDUT top_d top_g 0 drive
.control
echo "a = $&b"
.endc
.end
"""


def test_flatten_names_nets_as_ngspice_does(tmp_path):
    (tmp_path / "cells.spice").write_text(DEEP_CELLS)
    (tmp_path / "run.sp").write_text(DEEP_DECK)
    devices, leaves = terminals.flatten("Xdut", tmp_path / "run.sp", tmp_path / "cells.spice")
    found = {device.path: device.nets for device in devices}
    assert found == {
        "xdut.xarrp.xm1": ["top_d", "top_g", "xdut.xarrp.x", "0"],
        "xdut.xarrp.xm2": ["xdut.xarrp.x", "top_g", "xdut.inner", "xdut.xarrp.vss"],
        "xdut.xarrp.xm3": ["xdut.xarrp.x", "top_g", "vglob", "0"],
        "xdut.xlow.xm9": ["xdut.inner", "0", "xdut.inner", "0"],
    }
    assert not leaves


def test_deep_device_sets_the_figure(capsys, tmp_path):
    levels = {"top_d": 3.3, "top_g": 1.0, "xdut.xarrp.x": 0.4, "xdut.inner": 0.1,
              "xdut.xarrp.vss": -0.05, "vglob": 0.2}
    high = dict(levels, **{"xdut.xarrp.vss": -2.4})
    folder = make_run(tmp_path, {"low": levels, "high": high}, DEEP_CELLS, DEEP_DECK)
    code, figures, out, _ = measure(capsys, folder, "low,high")
    assert code == 0
    assert figures["dc_vgb_max"] == pytest.approx(3.4, abs=1e-6)
    assert figures["dc_terminal_max"] == pytest.approx(3.4, abs=1e-6)
    assert "at xdut.xarrp.xm2 (sg13_hv_nmos) in mode high, gate top_g 1.000000 V against bulk xdut.xarrp.vss" in out


def test_undefined_cells_are_named(capsys, tmp_path):
    cells = ONE_DEVICE.replace(".ends tile", "XR1 d s rppd w=1u l=2u\nXR2 d s rppd w=1u l=2u\n.ends tile")
    folder = make_run(tmp_path, {"full": terminal_levels(1, 1, 0, 0)}, cells)
    code, _, out, _ = measure(capsys, folder, "full")
    assert code == 0
    assert "not descended: rppd (2)" in out


# Failures: netlist

def test_missing_netlist(capsys, tmp_path):
    folder = make_run(tmp_path, {"full": terminal_levels(1, 1, 0, 0)})
    (folder / "cells.spice").unlink()
    fails(capsys, folder, "full", "cells.spice is missing")


@pytest.mark.parametrize("text", ["", "* only a comment\n\n"])
def test_empty_netlist(capsys, tmp_path, text):
    folder = make_run(tmp_path, {"full": terminal_levels(1, 1, 0, 0)}, text)
    fails(capsys, folder, "full", "is empty")


@pytest.mark.parametrize("cells, words", [
    ("+ w=1u\n" + ONE_DEVICE, "continuation line"),
    (ONE_DEVICE.replace("w=1u", "w={1u"), "unbalanced"),
    (ONE_DEVICE.replace("w=1u", "w='1u"), "unbalanced"),
    (ONE_DEVICE.replace("w=1u", "w=1u}"), "unbalanced braces"),
    (ONE_DEVICE.replace("XM1 d g s b", "XM1 d g w=1u s b"), "follows the parameters"),
    (ONE_DEVICE.replace("XM1 d g s b sg13_hv_nmos w=1u l=0.6u", "XM1"), "names no subcircuit"),
    (".ends\n" + ONE_DEVICE, "no .subckt open"),
    (ONE_DEVICE.replace(".ends tile", ".ends other"), "closes .subckt tile"),
    (ONE_DEVICE.replace(".ends tile\n", ""), "has no .ends"),
    (ONE_DEVICE.replace("XM1", ".subckt inner a\n.ends\nXM1"), "inside .subckt"),
    (ONE_DEVICE + ONE_DEVICE, "defined again"),
    (ONE_DEVICE + "#bad line\n", "cannot parse"),
    (ONE_DEVICE.replace("XM1 d g s b", "XM1 d g s"), "not 4"),
    (ONE_DEVICE.replace(".subckt tile d g s b", ".subckt tile d g s b extra"), "has 5 ports"),
    (ONE_DEVICE.replace("XM1 d g s b sg13_hv_nmos", "Xloop d g s b tile"), "instantiates itself"),
    (ONE_DEVICE + ".subckt sg13_hv_nmos d g s b\n.ends\n", "the kit's own device"),
    (ONE_DEVICE + ".subckt\n", "names no subcircuit"),
    (ONE_DEVICE.replace("XM1", ".if (1)\nXM1").replace(".ends", ".endif\n.ends"), ".if blocks are not supported"),
])
def test_garbled_netlist(capsys, tmp_path, cells, words):
    folder = make_run(tmp_path, {"full": terminal_levels(1, 1, 0, 0)}, cells)
    fails(capsys, folder, "full", words)


def test_garbled_deck(capsys, tmp_path):
    folder = make_run(tmp_path, {"full": terminal_levels(1, 1, 0, 0)},
                      deck=ONE_DEVICE_DECK.replace(".end", ".control\nop\n"))
    fails(capsys, folder, "full", ".control has no .endc")


@pytest.mark.parametrize("top, deck, words", [
    ("Xnone", ONE_DEVICE_DECK, "no top-level instance Xnone"),
    ("Xdut", "* deck\n.subckt wrap a\nXdut a a a a tile\n.ends\n", "no top-level instance Xdut"),
    ("Xdut", "* deck\n.end\nXdut nd ng ns nb tile\n", "no top-level instance Xdut"),
    ("Xdut", ONE_DEVICE_DECK.replace(".end", "Xdut nd ng ns nb tile\n.end"), "appears 2 times"),
    ("Xdut", ONE_DEVICE_DECK.replace("tile", "drive"), "neither netlist defines"),
    ("Xdut", "Xdut nd ng ns nb tile\n", "run.sp is empty"),
])
def test_top_instance_not_found(capsys, tmp_path, top, deck, words):
    folder = make_run(tmp_path, {"full": terminal_levels(1, 1, 0, 0)}, deck=deck)
    fails(capsys, folder, "full", words, top=top)


@pytest.mark.parametrize("cells, deck", [
    (".subckt tile d g s b\nR1 d s 1k\n.ends\n", ONE_DEVICE_DECK),
    (ONE_DEVICE + ".subckt empty d g s b\n.ends\n", ONE_DEVICE_DECK.replace("tile", "empty")),
    (ONE_DEVICE.replace("sg13_hv_nmos", "sg13_lv_nmos"), ONE_DEVICE_DECK),
])
def test_no_hv_device(capsys, tmp_path, cells, deck):
    folder = make_run(tmp_path, {"full": terminal_levels(1, 1, 0, 0)}, cells, deck)
    fails(capsys, folder, "full", "no sg13_hv_nmos or sg13_hv_pmos under xdut")


# Failures: node voltages

def test_missing_mode_file(capsys, tmp_path):
    folder = make_run(tmp_path, {"low": terminal_levels(1, 1, 0, 0)})
    fails(capsys, folder, "low,full", "terminals_full.raw is missing")


def test_net_without_voltage(capsys, tmp_path):
    levels = terminal_levels(1, 1, 0, 0)
    del levels["nb"]
    folder = make_run(tmp_path, {"full": levels})
    fails(capsys, folder, "full", "no voltage for net nb, the bulk of xdut.xm1")


@pytest.mark.parametrize("value", ["nan", "-nan", "NaN", "inf"])
@pytest.mark.parametrize("net", ["ng", "unused"])
def test_nan(capsys, tmp_path, value, net):
    levels = dict(terminal_levels(1, 1, 0, 0), unused=0.5)
    levels[net] = 1234.5
    folder = make_run(tmp_path, {"full": levels})
    path = folder / "terminals_full.raw"
    path.write_text(path.read_text().replace("1234.5", value))
    fails(capsys, folder, "full", f"v({net}) is {value}")


GOOD = raw_text(terminal_levels(1.0, 2.0, 0.0, 0.0), {"vsup": -1e-3})
TWO_POINTS = GOOD.replace("No. Points: 1", "No. Points: 2") + GOOD.split("Values:\n")[1].replace(" 0\t", " 1\t", 1)


@pytest.mark.parametrize("text, words", [
    ("", "is empty"),
    ("\n\n", "is empty"),
    (GOOD.replace("\t2.0\n", "\t2.0x\n"), "is not a number"),
    (GOOD.replace("\t2.0\n", "\t2.0 3.0\n"), "one value of v(ng) expected"),
    (GOOD.replace("\t2.0\n", ""), "holds 0 of the 1 points that its header gives, and ends inside point 0"),
    (GOOD + "\t7.0\n", "text after the last of 1 points"),
    (GOOD.replace(" 0\t1.0", "1.0"), "point 0 expected"),
    (GOOD.replace("Values:", "Values"), "Values: expected"),
    (GOOD.replace("Values:", "Binary:"), "binary rawfile"),
    (GOOD.replace("\tv(ng)\tvoltage", "\tv(ng)"), "variable 1 expected"),
    (GOOD.split("\nVariables:")[0] + "\n", "no Variables section"),
    (GOOD.replace("No. Variables: 5", "No. Variables: five"), "garbles"),
    (GOOD.replace("Plotname: Operating Point\n", ""), "lacks"),
    (GOOD.replace("Operating Point", "Transient Analysis"), "not an operating point"),
    (GOOD.replace("No. Points: 1", "No. Points: 2"), "holds 1 of the 2 points that its header gives"),
    (TWO_POINTS, "holds 2 points, not one operating point"),
    (GOOD.replace("Flags: real", "Flags: complex"), "only real plots are read"),
    (GOOD.replace("Date: today", "a line of text"), "not a header line"),
    (GOOD.replace("v(nb)", "v(nd)"), "vector v(nd) is named twice"),
    (GOOD.replace("v(nb)", "nd"), "nd appears twice"),
])
def test_garbled_voltage_file(capsys, tmp_path, text, words):
    folder = make_run(tmp_path, {"full": terminal_levels(1, 1, 0, 0)})
    (folder / "terminals_full.raw").write_text(text)
    fails(capsys, folder, "full", words)


def test_binary_bytes(capsys, tmp_path):
    folder = make_run(tmp_path, {"full": terminal_levels(1, 1, 0, 0)})
    (folder / "terminals_full.raw").write_bytes(GOOD.encode() + b"\x93\xff\x00")
    fails(capsys, folder, "full", "not an ASCII rawfile")


def test_identical_modes(capsys, tmp_path):
    levels = terminal_levels(1, 1, 0, 0)
    folder = make_run(tmp_path, {"low": levels, "full": levels})
    fails(capsys, folder, "low,full", "modes low and full hold the same node voltages")


# Failures: command line

@pytest.mark.parametrize("modes, words", [("low,low", "names a mode twice"), ("low,", "mode name ''"),
                                          ("1st", "must start with a letter"), ("lo w", "must start")])
def test_bad_modes(capsys, tmp_path, modes, words):
    folder = make_run(tmp_path, {"low": terminal_levels(1, 1, 0, 0)})
    fails(capsys, folder, modes, words)


def test_no_run_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = terminals.main(["--top", "Xdut", "--modes", "full"])
    out, err = capsys.readouterr()
    assert code != 0 and out == ""
    assert "SIGNOFF_DIR is not set" in err


def test_run_folder_from_signoff(capsys, monkeypatch, tmp_path):
    folder = make_run(tmp_path, {"full": terminal_levels(1, 2, 0, 0)})
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = terminals.main(["--top", "Xdut", "--modes", "full"])
    out, _ = capsys.readouterr()
    assert code == 0
    assert "dc_terminal_max = 2.000000" in out


# One real ngspice run

def test_ngspice_run_against_hand_calculation(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH; this test needs it")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    assert spiceinit.is_file(), f"no kit .spiceinit at {spiceinit}"

    for name in ("run.sp", "cells.spice"):
        shutil.copy(CASES / "ngspice" / name, tmp_path / name)
    shutil.copy(spiceinit, tmp_path / ".spiceinit")
    env = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2")
    simulation = subprocess.run([ngspice, "-b", "run.sp"], cwd=tmp_path, env=env,
                                capture_output=True, text=True, timeout=300)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    assert "rror" not in simulation.stdout + simulation.stderr

    # bare interpreter, no site-packages, as signoff's post step runs it
    env["PYTHONPATH"] = str(ROOT / "src")
    result = subprocess.run(
        [sys.executable, "-S", "-m", "ascstack.sim.terminals", "--top", "Xdut", "--modes", "low,high",
         "--dir", str(tmp_path)], cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, sign, value = line.partition(" = ")
        if sign:
            figures[name] = float(value)

    # applied voltages
    supply, low = 3.0, 0.2
    mid = {"low": 2.0 / 2, "high": 6.8 / 2}
    # xm1: drain supply, gate mid, source low, bulk 0
    # xm2 (pmos): drain 0, gate low, source and bulk supply
    expected = {
        "dc_vgs_max": max(max(abs(mid[mode] - low) for mode in mid), abs(low - supply)),
        "dc_vgd_max": max(max(abs(mid[mode] - supply) for mode in mid), abs(low - 0.0)),
        "dc_vgb_max": max(max(abs(mid[mode] - 0.0) for mode in mid), abs(low - supply)),
        "dc_vds_max": max(abs(supply - low), abs(0.0 - supply)),
    }
    expected["dc_terminal_max"] = max(expected.values())
    assert expected == pytest.approx({"dc_vgs_max": 3.2, "dc_vgd_max": 2.0, "dc_vgb_max": 3.4,
                                      "dc_vds_max": 3.0, "dc_terminal_max": 3.4})
    assert figures == pytest.approx(expected, abs=2e-6)
    assert "|Vgb| 3.4" in result.stdout
    assert "at xdut.xhalf.xm1 (sg13_hv_nmos) in mode high, gate xdut.xhalf.mid" in result.stdout
