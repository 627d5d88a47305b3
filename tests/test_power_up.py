import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from click.testing import CliRunner

from ascstack.block import drive
from ascstack.cli import main as ascstack_main
from ascstack.design import bias

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = Path("src/ascstack/templates/drive.spice.j2")
FAULT = ROOT / "tests" / "faults" / "startup_removed.patch"
STARTUP_LINE = "xstart VDD vp vn VSS drive_startup"
STARTUP_PROBE = "@n.xdut.xstart.xms_load.nsg13_hv_pmos"

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnum]?)$", re.IGNORECASE)


def value(text):
    match = NUMBER.match(text)
    assert match, f"not a SPICE number: {text}"
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def render(build):
    result = CliRunner().invoke(ascstack_main, ["block", "drive", "--build", str(build)])
    assert result.exit_code == 0, result.output
    assert "drive_power_up.sp" in result.output
    return (build / "benches" / "drive_power_up.sp").read_text(), (build / "spice" / "drive.spice").read_text()


def reference_ua(deck):
    found = re.findall(r"^let i_ref_ua = (\S+)$", deck, re.MULTILINE)
    assert len(found) == 1
    return float(found[0])


def control(deck):
    return deck.split(".control", 1)[1].split(".endc", 1)[0]


# netlist hierarchy
def subcircuits(netlist):
    """Nets and instances of each subcircuit, as {name: (nets, {instance: model})}, lower case."""
    cells, current = {}, None
    for line in netlist.lower().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = words[1]
            cells[current] = (set(words[2:]), {})
        elif words[0] == ".ends":
            current = None
        elif current and not words[0].startswith("."):
            terms = [word for word in words[1:] if "=" not in word]
            nets, instances = cells[current]
            nets.update(terms[:-1])
            instances[words[0]] = terms[-1]
    return cells


def walk(cells, path):
    """Subcircuit reached through the instances of path below xdut, or None."""
    cell = "drive"
    for instance in path:
        cell = cells.get(cell, (set(), {}))[1].get(instance)
        if cell not in cells:
            return None
    return cell


def missing_probes(deck, netlist):
    """Every v(xdut...) net and @n.xdut... device of the deck that the netlist lacks."""
    cells = subcircuits(netlist)
    missing = []
    for probe in set(re.findall(r"v\((xdut\.[\w.]+)\)", deck.lower())):
        *path, net = probe.split(".")[1:]
        cell = walk(cells, path)
        if cell is None or net not in cells[cell][0]:
            missing.append(f"v({probe})")
    for probe in set(re.findall(r"@n\.(xdut\.[\w.]+)\[", deck.lower())):
        *path, device, model = probe.split(".")[1:]
        cell = walk(cells, path)
        if cell is None or cells[cell][1].get(device) is None or model != "n" + cells[cell][1][device]:
            missing.append(f"@n.{probe}")
    return sorted(missing)


# deck structure
def test_both_cases_in_one_run(tmp_path):
    deck, _ = render(tmp_path)
    assert deck.startswith("* ")
    script = control(deck)
    runs = re.findall(r"^tran\s+(\S+)\s+(\S+)\s*$", script, re.MULTILINE)
    stops = [value(stop) for _, stop in runs]
    assert len(stops) == 2
    assert math.isclose(stops[0], drive.RAMP_EDGE + drive.SETTLE) and math.isclose(stops[1], drive.SETTLE)
    live = script.index("\nop\n")
    ramp, held = script.index("tran "), script.rindex("tran ")
    assert script.index("alterparam held = 1") < live < script.index("alterparam held = 0") < ramp
    switch = script.index("alterparam held = 1", ramp)
    assert ramp < switch < script.index("reset", switch) < held
    assert len(re.findall(r"^tran", script, re.MULTILINE)) == 2
    assert re.search(r"^\.param held = 0$", deck, re.MULTILINE)
    for name in ("live_ua", "ramp_end_ua", "held_end_ua", "ramp_t90_us", "held_t90_us", "startup_end_ua",
                 "power_up_ratio", "power_up_sizing_ratio"):
        assert f'"{name} = $' in script, name


def test_held_case_forces_the_dead_state(tmp_path):
    deck, _ = render(tmp_path)
    forced = re.findall(r"^\.ic (.*)$", deck, re.MULTILINE)
    assert len(forced) == 1
    pairs = re.findall(r"v\(([\w.]+)\)=(\{[^}]*\}|\S+)", forced[0])
    assert sorted(pairs) == [("xdut.vn", "0"), ("xdut.vp", "{held * vdd}"), ("xdut.xref.src", "0")]


def test_ramp_edge_is_slow(tmp_path):
    deck, _ = render(tmp_path)
    sources = re.findall(r"^(V\w+) (\w+) 0 pwl\(0 \{held \* vdd\} (\S+) \{vdd\}\)$", deck, re.MULTILINE)
    assert sorted(name for name, _, _ in sources) == ["Ven1", "Ven2", "Ven4", "Vsup"]
    for name, _, edge in sources:
        assert value(edge) >= 10e-6 * (1 - 1e-9), name
    assert len(re.findall(r"^V\w+ ", deck, re.MULTILINE)) == len(sources)


def test_reference_current_comes_from_the_sizing(tmp_path, monkeypatch):
    deck, _ = render(tmp_path / "sized")
    assert math.isclose(reference_ua(deck), bias.I_REF * 1e6)

    template = (ROOT / "src/ascstack/templates/bench_power_up.sp.j2").read_text()
    assert f"{bias.I_REF * 1e6:g}" not in template

    monkeypatch.setattr(drive, "I_REF", 50e-6)
    deck, _ = render(tmp_path / "moved")
    assert math.isclose(reference_ua(deck), 50)


def test_bench_resistor_is_the_drawn_one(tmp_path):
    deck, netlist = render(tmp_path)
    drawn = re.search(r"^xrs src VSS VSS rppd w=(\S+) l=(\S+)$", netlist, re.MULTILINE)
    body = re.search(r"^\.param rs_body = \{rsh_rppd \* (\S+) / \((\S+) \+ (\S+)\)\}$", deck, re.MULTILINE)
    ends = re.search(r"^\.param rs_ends = \{2 \* (\S+) / (\S+)\}$", deck, re.MULTILINE)
    width, length = (value(text) for text in drawn.groups())
    assert math.isclose(value(body.group(1)), length)
    assert math.isclose(value(body.group(2)), width) and math.isclose(value(ends.group(2)), width)
    assert math.isclose(value(body.group(3)), bias.RPPD_DW)
    assert math.isclose(value(ends.group(1)), bias.RPPD_END)


def test_every_probe_is_in_the_netlist(tmp_path):
    deck, netlist = render(tmp_path)
    probes = set(re.findall(r"v\((xdut\.[\w.]+)\)", deck)) | set(re.findall(r"(@n\.xdut\.[\w.]+)\[", deck))
    assert {"xdut.vp", "xdut.vn", "xdut.xref.src", STARTUP_PROBE} <= probes
    assert missing_probes(deck, netlist) == []


def test_probe_check_finds_missing_nets(tmp_path):
    deck, netlist = render(tmp_path)
    assert missing_probes("v(xdut.xref.nowhere)", netlist) == ["v(xdut.xref.nowhere)"]
    assert missing_probes("v(xdut.xnone.src)", netlist) == ["v(xdut.xnone.src)"]
    assert missing_probes("@n.xdut.xstart.xms_load.nsg13_hv_nmos[ids]", netlist) == \
        ["@n.xdut.xstart.xms_load.nsg13_hv_nmos"]
    assert missing_probes(deck, netlist.replace(STARTUP_LINE, "")) == [STARTUP_PROBE]


# planted fault
def apply_fault(folder):
    return subprocess.run(["patch", "-p1", "--forward", "--input", str(FAULT)], cwd=folder,
                          capture_output=True, text=True)


def test_fault_removes_only_the_startup(tmp_path):
    original = (ROOT / TEMPLATE).read_text().splitlines()
    copy = tmp_path / TEMPLATE
    copy.parent.mkdir(parents=True)
    shutil.copy(ROOT / TEMPLATE, copy)

    result = apply_fault(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not list(tmp_path.rglob("*.rej")) and not list(tmp_path.rglob("*.orig"))

    patched = copy.read_text().splitlines()
    assert original.count(STARTUP_LINE) == 1
    assert [line for line in original if line != STARTUP_LINE] == patched
    assert any(line.startswith(".subckt drive_startup ") for line in patched)


def test_fault_patch_says_it_is_a_test_bug():
    assert FAULT.read_text().splitlines()[0].startswith("Deliberate test bug")


def test_faulted_tile_loses_only_the_startup_probe(tmp_path):
    clean_deck, clean_netlist = render(tmp_path / "clean")
    shutil.copytree(ROOT / "src", tmp_path / "copy" / "src")
    assert apply_fault(tmp_path / "copy").returncode == 0

    build = tmp_path / "faulted"
    environment = dict(os.environ, PYTHONPATH=str(tmp_path / "copy" / "src"))
    result = subprocess.run([sys.executable, "-c", "from ascstack.cli import main; main()",
                             "block", "drive", "--build", str(build)],
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 0, result.stderr
    deck = (build / "benches" / "drive_power_up.sp").read_text()
    netlist = (build / "spice" / "drive.spice").read_text()

    assert STARTUP_LINE not in netlist
    assert [line for line in clean_netlist.splitlines() if line != STARTUP_LINE] == netlist.splitlines()
    assert deck == clean_deck
    assert missing_probes(deck, netlist) == [STARTUP_PROBE]
