import math

import pytest
from click.testing import CliRunner

from ascstack.cli import main
from test_sp_bench import built, figures, header, ngspice  # noqa: F401 (fixture)

MODES = {"low": "101", "mid": "110", "full": "111"}
CS_FINGERS = 56
CG_FINGERS = {1: range(1, 9), 2: range(9, 25), 4: range(25, 57)}
FREQUENCY = 2.45e9


def deck(build):
    """Per mode: the op data of one CS finger and one CG finger of the cell of
    4 (on in every mode), then the gate admittance at 2.45 GHz from INP
    through the on-tile coupling capacitors."""
    cs = "@n.xdut.xside_p.xarray.xcs1.nsg13_hv_nmos"
    cg = "@n.xdut.xside_p.xarray.xcg30.nsg13_hv_nmos"
    lines = ["input capacitance per mode", *header(build),
             "Xdut inp inn outp outn loadp loadn en1 en2 en4 vdd 0 drive",
             "Vsup vdd 0 3.3", "Ven1 en1 0 3.3", "Ven2 en2 0 3.3", "Ven4 en4 0 3.3",
             "Lchoke_p vdd outp 10n", "Lchoke_n vdd outn 10n",
             "Rload_p loadp 0 50", "Rload_n loadn 0 50",
             "Vin_p inp 0 dc 0 ac 0.5", "Vin_n inn 0 dc 0 ac -0.5",
             ".control", "set num_threads=1", "op"]
    for mode, code in MODES.items():
        for weight, bit in zip((4, 2, 1), code):
            lines.append(f"alter Ven{weight} dc = {'3.3' if bit == '1' else '0'}")
        lines.append("op")
        for device, prefix in ((cs, "cs"), (cg, "cg")):
            for name in ("gm", "gmb", "cgs", "cgd", "cgb", "cgsol", "cgdol"):
                lines.append(f'echo "{mode}_{prefix}_{name} = $&{device}[{name}]"')
        lines += [f"ac lin 1 {FREQUENCY} {FREQUENCY}",
                  "let current = -i(Vin_p)",
                  "let gate = v(xdut.gcs_p)",
                  "let admittance = current / gate",
                  "let susceptance = imag(admittance)",
                  f'echo "{mode}_gate_b = $&susceptance"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Miller estimate of the CS gate capacitance of one side, from op data:
#   C = N_cs (cgs + cgb + cgsol + (cgd + cgdol)(1 + A)),  A = N_cs gm_cs / (N_on (gm_cg + gmb_cg))
# where A is the low-frequency gain from the CS gate to the mid node, which
# the on CG devices load. Parked CGs add nothing to the mid node's conductance.
def miller(found, mode):
    on = sum(len(CG_FINGERS[weight]) for weight, bit in zip((4, 2, 1), MODES[mode]) if bit == "1")
    value = {name: found[name] for name in found if name.startswith(mode + "_")}
    gain = CS_FINGERS * value[f"{mode}_cs_gm"] / (on * (value[f"{mode}_cg_gm"] + value[f"{mode}_cg_gmb"]))
    per_finger = (value[f"{mode}_cs_cgs"] + value[f"{mode}_cs_cgb"] + value[f"{mode}_cs_cgsol"]
                  + (value[f"{mode}_cs_cgd"] + value[f"{mode}_cs_cgdol"]) * (1 + gain))
    return CS_FINGERS * per_finger, gain


# The Miller estimate holds the CS alone, so the tile is built without the
# full-mode input trim, whose switch adds its channel to the gate in full mode.
@pytest.fixture(scope="module")
def untrimmed(tmp_path_factory):
    build = tmp_path_factory.mktemp("untrimmed") / "build"
    result = CliRunner().invoke(main, ["block", "drive", "--build", str(build), "--full-trim", "none"])
    assert result.exit_code == 0, result.output
    return build


def gate_capacitance(build, folder):
    found = figures(ngspice(folder, deck(build)))
    return found, {mode: found[f"{mode}_gate_b"] / (2 * math.pi * FREQUENCY) for mode in MODES}


def test_trim_adds_its_switch_to_the_gate_in_full_mode_alone(built, untrimmed, tmp_path):  # noqa: F811
    (tmp_path / "trim").mkdir()
    (tmp_path / "none").mkdir()
    _, trimmed = gate_capacitance(built, tmp_path / "trim")
    _, plain = gate_capacitance(untrimmed, tmp_path / "none")
    # 40/0.6 um of channel at a few fF/um2 is some tens of fF
    assert 20e-15 < trimmed["full"] - plain["full"] < 150e-15
    for mode in ("low", "mid"):
        assert trimmed[mode] == pytest.approx(plain[mode], rel=0.02), mode


def test_cs_input_capacitance_per_mode_by_hand(untrimmed, tmp_path):
    found, measured = gate_capacitance(untrimmed, tmp_path)
    estimated = {mode: miller(found, mode) for mode in MODES}
    for mode in MODES:
        assert measured[mode] == pytest.approx(estimated[mode][0], rel=0.10), mode
    # fewer CG units on raise the mid node's gain and the Miller part, so the
    # gate capacitance grows from full to low, by a few per cent only
    assert estimated["low"][1] > estimated["full"][1]
    assert measured["low"] > measured["full"]
    assert measured["low"] / measured["full"] < 1.05
