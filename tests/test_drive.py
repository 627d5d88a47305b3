import os
import re
import shutil
import subprocess

import pytest

from ascstack.block import drive as tile
from ascstack.design import match
from helpers import invoke, written
from test_drive_hierarchy import flatten, value_text

MODES = "low=101,mid=110,full=111"


def run(tmp_path, *words):
    return invoke(tmp_path, ("block", "drive"), *words)


@pytest.mark.parametrize("words, message", [
    (["--modes", "low=101,mid=110,turbo=111"], "unknown mode turbo"),
    (["--modes", "low=1011,mid=110,full=111"], "has 4 bits"),
    (["--modes", "low=10,mid=110,full=111"], "has 2 bits"),
    (["--modes", "low=1x1,mid=110,full=111"], "only 0 and 1"),
    (["--modes", "low=000,mid=110,full=111"], "enables no cell"),
    (["--modes", "low=101,mid=101,full=111"], "same code 101"),
    (["--modes", "mid=110,full=111"], "no code for mode low"),
    (["--modes", "low=101,low=110,full=111"], "given twice"),
    (["--cells", "1,2"], "exactly 1, 2 and 4 units"),
    (["--cells", "1,2,4,8"], "exactly 1, 2 and 4 units"),
    (["--cells", "1,2,-4"], "not a positive whole number"),
    (["--cells", "1,2,3"], "exactly 1, 2 and 4 units"),
    (["--cells", "1,2,2"], "exactly 1, 2 and 4 units"),
    (["--kit", "nokit"], "unknown kit 'nokit'"),
    (["--modes", "low=111,mid=110,full=101"], "negative mirror leg"),
    (["--drain-load", "x"], "--drain-load: value 'x' is not a resistance"),
    (["--drain-load", "-48"], "--drain-load: value '-48'"),
    (["--drain-load", "5"], "no series C and shunt inductor give 5 ohm at the drain"),
    (["--cg-bypass", "5"], "--cg-bypass '5' has no unit"),
    (["--cg-bypass", "0p"], "--cg-bypass '0p' must be positive"),
    (["--replica-fingers", "0"], "replica fingers 0 must be a whole number from 1 to 8"),
    (["--replica-fingers", "9"], "replica fingers 9 must be a whole number from 1 to 8"),
    (["--shares", "low"], "--shares entry 'low' is not mode=share"),
    (["--shares", "turbo=0.5"], "--shares names mode 'turbo'"),
    (["--shares", "low=0.8,low=0.9"], "--shares gives mode low twice"),
    (["--shares", "low=x"], "--shares: low=x is not a number"),
    (["--shares", "full=0.9"], "full mode sets the current"),
    (["--shares", "low=0"], "--shares: low=0 must lie above 0 and at most 1"),
    (["--shares", "low=1.01"], "--shares: low=1.01 must lie above 0 and at most 1"),
    (["--shares", "low=0.5,mid=0.4"], "negative mirror leg"),
    (["--low-step", "0"], "low step 0.0 must lie above 0"),
    (["--low-step", "0.4"], "low step 0.4 must lie above 0 and under the park ratio"),
    (["--low-step", "nan"], "low step nan is not a number"),
    (["--modes", "low=100,mid=110,full=101"], "no enable is on or off in low mode alone"),
    (["--gate-resistance", "x"], "--gate-resistance: value 'x' is not a resistance"),
    (["--gate-resistance", "0"], "--gate-resistance: value '0' must be positive"),
    (["--gate-resistance", "10"], "under the end resistance"),
    (["--load-shunt", "x"], "--load-shunt: value 'x' is not a resistance"),
    (["--load-shunt", "-3k"], "--load-shunt: value '-3k'"),
    (["--load-shunt", "10"], "under the end resistance"),
    (["--pin-admittance", "1.08"], "--pin-admittance '1.08' is not G+jB in mS"),
    (["--pin-admittance", "1.08+18j"], "is not G+jB in mS"),
    (["--pin-admittance", "1.08+j18x"], "is not G+jB in mS"),
    (["--pin-admittance", "-1.08+j18"], "has no positive, finite conductance"),
    (["--pin-admittance", "0+j18"], "has no positive, finite conductance"),
    # 1 / (19.9 mS) is 50.25 ohm, just over the source's 50 ohm
    (["--pin-admittance", "19.9+j0"], "not under the source"),
    (["--input-units", "0"], "input units 0 must be a whole number from 1 to 8"),
    (["--input-units", "9"], "input units 9 must be a whole number from 1 to 8"),
])
def test_bad_input_writes_nothing(tmp_path, words, message):
    result, build = run(tmp_path, *words)
    assert result.exit_code == 1, result.output
    assert message in result.output
    assert written(build) == []


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drive")
    result, build = run(folder, "--modes", MODES)
    assert result.exit_code == 0, result.output
    return build


def subckt(text, name):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ends"))
    return lines[start], [line for line in lines[start + 1:end] if line and not line.startswith("*")]


def part(spice):
    """Model and sizes of a device as the netlist writes it, in the flattened spelling."""
    model, *words = spice.split()
    return model, tuple(sorted((key, value_text(value)) for key, _, value in (word.partition("=") for word in words)))


def placed(text, spice):
    """Nets of every device of the tile drawn as spice, by its instance path."""
    return {device.path: device.nets for device in flatten(text) if (device.model, device.parameters) == part(spice)}


def ohms(device):
    from ascstack.design.bias import rppd_ohms

    values = dict(device.parameters)
    return rppd_ohms(float(values["w"]), float(values["l"]))


def test_ports_include_the_load_side_of_the_series_capacitors(built):
    text = (built / "spice" / "drive.spice").read_text()
    header, _ = subckt(text, "drive")
    assert header.split()[2:] == tile.PORTS
    assert {"LOADP", "LOADN", "OUTP", "OUTN"} <= set(header.split())
    series = [device for device in flatten(text) if device.path.endswith(".xcout")]
    assert sorted((*device.nets, device.model) for device in series) == \
        [("outn", "loadn", "cap_cmim"), ("outp", "loadp", "cap_cmim")]


def test_enables_reach_only_their_dividers(built):
    _, body = subckt((built / "spice" / "drive.spice").read_text(), "drive")
    for weight in (1, 2, 4):
        users = [line.split()[0] for line in body if f"EN{weight}" in line.split()]
        assert users == [f"xdiv{weight}"]


def test_every_device_is_a_kit_device_at_rated_length_and_no_m(built):
    text = (built / "spice" / "drive.spice").read_text()
    own = set(re.findall(r"^\.subckt (\S+)", text, re.M))
    kinds = set()
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            assert not words or words[0].startswith(("*", ".")), line
            continue
        model = next(word for word in words[1:] if "=" not in word and word == words[-1] or
                     (word in own or word.startswith(("sg13_", "rppd", "cap_cmim"))))
        kinds.add(model)
        assert not any(word.lower().startswith("m=") for word in words), line
        values = dict(word.split("=") for word in words if "=" in word)
        if model == "sg13_hv_nmos":
            assert float(values["l"].rstrip("u")) >= 0.6, line
        if model == "sg13_hv_pmos":
            assert float(values["l"].rstrip("u")) >= 0.5, line
    assert kinds - own == {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim"}


def test_array_holds_seven_units_per_side(built):
    text = (built / "spice" / "drive.spice").read_text()
    _, body = subckt(text, "core_drive_array")
    cs = [line.split() for line in body if line.startswith("Xcs")]
    cg = [line.split() for line in body if line.startswith("Xcg")]
    assert len(cs) == 56 and all("w=10u" in words for words in cs)
    assert len(cg) == 56 and all("w=14u" in words for words in cg)
    gates = [words[2] for words in cg]
    assert (gates.count("CG1"), gates.count("CG2"), gates.count("CG4")) == (8, 16, 32)
    _, side = subckt(text, "drive_side")
    assert sum(line.split()[-1] == "core_drive_array" for line in side) == 1
    _, top = subckt(text, "drive")
    assert sorted(line.split()[0] for line in top if line.split()[-1] == "drive_side") == ["xside_n", "xside_p"]


def test_op_bench_steps_every_mode_with_alter(built):
    deck = (built / "benches" / "drive_op.sp").read_text()
    assert "reset" not in deck and "alterparam" not in deck
    blocks = deck.split("* mode ")[1:]
    settings = {}
    for block in blocks:
        name = block.split()[0]
        settings[name] = {int(weight): value for weight, value in
                          re.findall(r"^alter Ven(\d) dc = (\S+)", block, re.M)}
    on = "$vsupply"
    assert settings == {"low": {4: on, 2: "0", 1: on}, "mid": {4: on, 2: on, 1: "0"},
                        "full": {4: on, 2: on, 1: on}}


def ngspice_at_typical(deck, netlist, folder):
    """Run a bench as signoff would at the typical corner, on the schematic."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    shutil.copy(f"{root}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    models = f"{root}/ihp-sg13g2/libs.tech/ngspice/models"
    lines = deck.read_text().splitlines()
    head = [lines[0], f".lib {models}/cornerMOShv.lib mos_tt", f".lib {models}/cornerRES.lib res_typ",
            f".lib {models}/cornerCAP.lib cap_typ", ".temp 27", ".param vdd=3.3",
            f".include {netlist.parent / 'bench_parts.spice'}", f".include {netlist}"]
    (folder / "run.sp").write_text("\n".join(head + lines[1:]) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=300, env={**os.environ, "PDK_ROOT": root, "PDK": "ihp-sg13g2"})
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert figures, result.stdout[-2000:]
    return {name: float(value) for name, value in figures.items()}


def test_enables_move_between_modes_and_parked_cells_are_off(built, tmp_path):
    figures = ngspice_at_typical(built / "benches" / "drive_op.sp", built / "spice" / "drive.spice", tmp_path)
    codes = {"low": "101", "mid": "110", "full": "111"}
    for name, code in codes.items():
        for weight, bit in zip((4, 2, 1), code):
            assert figures[f"{name}_en{weight}_v"] == pytest.approx(3.3 if bit == "1" else 0.0, abs=1e-6)
    assert figures["full_cs_ma"] > figures["mid_cs_ma"] > figures["low_cs_ma"] > 10
    assert figures["parked_fraction"] < 0.01
    assert figures["full_parked_fraction"] == 0


# Design options of the large-signal study

def test_drain_load_resizes_the_output_match(tmp_path):
    from ascstack.design.bias import square_cmim

    result, build = run(tmp_path, "--drain-load", "58", "--cg-bypass", "0.75p")
    assert result.exit_code == 0, result.output
    netlist = (build / "spice" / "drive.spice").read_text()
    parts = (build / "spice" / "bench_parts.spice").read_text()
    sized = match.output_match(r_load=50 * 3000 / 3050, r_drain=58)
    assert placed(netlist, square_cmim(sized.c_series).spice)["xdut.xside_p.xcout"] == ("outp", "loadp")
    assert sized.shunt_inductor.subckt() in parts
    bypass = square_cmim(0.75e-12)
    assert bypass.farads == pytest.approx(0.75e-12, rel=0.01)
    bypasses = placed(netlist, bypass.spice)
    assert len(bypasses) == 6 and all(nets[1] == "vss" for nets in bypasses.values())


# the large-signal study's point (51 ohm, 0.5 pF, two replica fingers, low share 0.84) with the input
# stage study's load shunt, the input as it was, and the crossings study's trim, low step and on step
def test_defaults_are_the_studies_point(tmp_path):
    _, plain = run(tmp_path / "plain")
    _, given = run(tmp_path / "given", "--drain-load", "51", "--cg-bypass", "0.5p", "--replica-fingers", "2",
                   "--low-step", "0.22", "--on-step", "0.07", "--shares", "low=0.84,mid=0.88",
                   "--load-shunt", "3k", "--gate-resistance", "1k", "--input-units", "2", "--full-trim", "1.5k")
    assert (plain / "spice" / "drive.spice").read_text() == (given / "spice" / "drive.spice").read_text()
    assert (plain / "spice" / "bench_parts.spice").read_text() == (given / "spice" / "bench_parts.spice").read_text()
    assert placed((plain / "spice" / "drive.spice").read_text(), "cap_cmim w=18.205u l=18.205u")[
        "xdut.xside_p.xcg4_bypass"] == ("xdut.cg4_p", "vss")


@pytest.mark.parametrize("farads", [0.0, -1e-12, float("nan")])
def test_square_cmim_refuses_what_cannot_be_drawn(farads):
    from ascstack import DesignError
    from ascstack.design.bias import square_cmim

    with pytest.raises(DesignError, match="cannot be drawn"):
        square_cmim(farads)


def test_replica_fingers_set_the_replica_cs(tmp_path):
    result, build = run(tmp_path, "--replica-fingers", "2")
    assert result.exit_code == 0, result.output
    netlist = (build / "spice" / "drive.spice").read_text()
    assert re.findall(r"^xreplica_cs(\d+) vmid_replica vmid_replica VSS VSS ", netlist, re.M) == ["1", "2"]



def test_shares_set_the_mode_currents(tmp_path):
    result, _ = run(tmp_path, "--shares", "low=0.86")
    assert result.exit_code == 0, result.output
    currents = dict(re.findall(r"^\s+(\w+)\s+\d+\s+CS current per side\s+([\d.]+) mA", result.output, re.M))
    assert float(currents["low"]) / float(currents["full"]) == pytest.approx(0.86, abs=0.005)
    assert float(currents["mid"]) / float(currents["full"]) == pytest.approx(0.88, abs=0.005)


def test_low_mode_levels_come_from_the_ladder_through_its_enable(built):
    _, body = subckt((built / "spice" / "drive.spice").read_text(), "drive")
    nets = {line.split()[0]: line.split()[1:5] for line in body}
    assert [nets[f"xladder{index}"][:2] for index in range(1, 6)] == \
        [["vrep", "von_rest"], ["von_rest", "von_low"], ["von_low", "vpark_rest"], ["vpark_rest", "vpark_low"],
         ["vpark_low", "vmid_replica"]]
    assert nets["xreplica_cg"][:3] == ["vrep", "vrep", "vmid_replica"]
    assert nets["xmirror_replica"][0] == "vrep"
    # EN2 is off in low mode alone, so en2_b is high there and en2_bb in the others
    assert nets["xinv_select"][:2] == ["en2_b", "en2_bb"]
    assert nets["xon_rest"] == ["von", "en2_b", "von_rest", "vrep"]
    assert nets["xon_low"] == ["von", "en2_bb", "von_low", "vrep"]
    assert nets["xpark_rest"] == ["vpark", "en2_bb", "vpark_rest", "VSS"]
    assert nets["xpark_low"] == ["vpark", "en2_b", "vpark_low", "VSS"]
    switches = [line.split() for line in body if line.startswith("xsw")]
    assert len(switches) == 6 and all(words[3:5] == ["von", "vpark"] for words in switches)


def test_an_enable_on_in_low_mode_alone_swaps_the_selects(tmp_path):
    result, build = run(tmp_path, "--modes", "low=101,mid=100,full=110", "--shares", "low=0.9,mid=0.8")
    assert result.exit_code == 0, result.output
    _, body = subckt((build / "spice" / "drive.spice").read_text(), "drive")
    nets = {line.split()[0]: line.split()[1:5] for line in body}
    assert nets["xinv_select"][:2] == ["en1_b", "en1_bb"]
    assert nets["xon_rest"][1] == "en1_bb" and nets["xon_low"][1] == "en1_b"
    assert nets["xpark_rest"][1] == "en1_b" and nets["xpark_low"][1] == "en1_bb"


# Design options of the input stage study

@pytest.mark.parametrize("option, value, resistance, nets", [
    ("--load-shunt", "2.5k", 2500, {"xdut.xside_p.xrload": ("loadp", "vss", "vss"),
                                    "xdut.xside_n.xrload": ("loadn", "vss", "vss")}),
    ("--gate-resistance", "10k", 10e3, {"xdut.xside_p.xrgate": ("xdut.vbias", "xdut.gcs_p", "vss"),
                                        "xdut.xside_n.xrgate": ("xdut.vbias", "xdut.gcs_n", "vss")}),
])
def test_resistor_options_size_both_sides(tmp_path, option, value, resistance, nets):
    result, build = run(tmp_path, option, value)
    assert result.exit_code == 0, result.output
    drawn = [device for device in flatten((build / "spice" / "drive.spice").read_text()) if device.path in nets]
    assert {device.path: device.nets for device in drawn} == nets
    assert all(device.model == "rppd" and ohms(device) == pytest.approx(resistance, rel=0.002) for device in drawn)


def test_load_shunt_keeps_the_drain_load(tmp_path):
    from ascstack.design import match

    result, build = run(tmp_path, "--load-shunt", "2.5k")
    assert result.exit_code == 0, result.output
    # the output match takes the shunt across the load, so the drain keeps its 51 ohm
    sized = match.output_match(r_load=50 * 2500 / 2550, r_drain=51)
    assert sized.drain_impedance().real == pytest.approx(51, rel=0.01)
    assert placed((build / "spice" / "drive.spice").read_text(), sized.series_cmim.spice)[
        "xdut.xside_p.xcout"] == ("outp", "loadp")


def test_default_load_shunt_is_3_kohm(built):
    devices = flatten((built / "spice" / "drive.spice").read_text())
    shunts = [device for device in devices if device.path.endswith(".xrload")]
    assert len(shunts) == 2 and all(ohms(device) == pytest.approx(3000, rel=0.002) for device in shunts)


@pytest.mark.parametrize("units", [1, 4, 8])
def test_input_units_repeat_the_coupling_capacitor(tmp_path, units):
    result, build = run(tmp_path, "--input-units", str(units))
    assert result.exit_code == 0, result.output
    devices = flatten((build / "spice" / "drive.spice").read_text())
    for side in ("p", "n"):
        coupling = [device for device in devices if device.path.startswith(f"xdut.xside_{side}.xcin")]
        assert len(coupling) == units
        assert all((device.model, device.parameters) == part("cap_cmim w=25.800u l=25.800u")
                   and device.nets == (f"in{side}", f"xdut.gcs_{side}") for device in coupling)


def test_pin_admittance_resizes_the_input_match(tmp_path):
    from ascstack.design import match

    _, plain = run(tmp_path / "plain")
    result, given = run(tmp_path / "given", "--pin-admittance", "1.0798+j18.0779")
    assert result.exit_code == 0, result.output
    parts = (given / "spice" / "bench_parts.spice").read_text()
    sized = match.input_match(complex(1.0798e-3, 18.0779e-3))
    assert sized.shunt_inductor.subckt() in parts and sized.series_inductor.subckt() in parts
    assert parts != (plain / "spice" / "bench_parts.spice").read_text()
    # the tile itself does not change
    assert (given / "spice" / "drive.spice").read_text() == (plain / "spice" / "drive.spice").read_text()


def test_pin_admittance_takes_a_negative_susceptance():
    assert match.parse_admittance("0.9-j1.5") == pytest.approx(complex(0.9e-3, -1.5e-3))
    assert match.parse_admittance(" 1e0 + j 14 ") == pytest.approx(complex(1e-3, 14e-3))


def test_load_shunt_none_draws_none(tmp_path):
    _, plain = run(tmp_path / "plain")
    result, given = run(tmp_path / "given", "--load-shunt", "none")
    assert result.exit_code == 0, result.output
    assert "xrload" not in (given / "spice" / "drive.spice").read_text()
    assert "xrload" in (plain / "spice" / "drive.spice").read_text()
    # without the shunt the output match is sized for the bare 50 ohm load
    from ascstack.design import match
    assert placed((given / "spice" / "drive.spice").read_text(), match.output_match(r_drain=51).series_cmim.spice)[
        "xdut.xside_p.xcout"] == ("outp", "loadp")
