import json
import re
import shlex
import sys
from collections import Counter, defaultdict, namedtuple
from pathlib import Path

import pytest
from click.testing import CliRunner

from ascstack.cli import main

FIXTURE = Path(__file__).resolve().parent / "cases" / "drive_flat_devices.txt"
SOURCE = "85f88e6"
TOP = "xdut"
SIDE_MODELS = {"sg13_hv_nmos", "rppd", "cap_cmim"}

# option sets that the fixture holds, each as block drive takes it
CASES = (
    "",
    "--load-shunt none --full-trim none",
    "--modes low=001,mid=011,full=111 --input-units 3 --cg-bypass 0.75p",
    "--full-trim 2.2k --load-shunt 2.5k --gate-resistance 2k --replica-fingers 3",
)

Device = namedtuple("Device", "path model parameters nets")


class FlatError(ValueError):
    pass


# Netlist flattening

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt])?$")
SCALE = dict(a=1e-18, f=1e-15, p=1e-12, n=1e-9, u=1e-6, m=1e-3, k=1e3, meg=1e6, g=1e9, t=1e12)


def value_text(text):
    """A parameter value in one spelling, so that 10u and 10.000u compare equal."""
    match = NUMBER.match(text.lower())
    if not match:
        return text.lower()
    return f"{float(match.group(1)) * SCALE.get(match.group(2), 1):.9g}"


def read_subcircuits(text):
    subckts, current = {}, None
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise FlatError(f"line {number}: continuation with no statement before it")
            lines[-1][1] += " " + line[1:]
            continue
        lines.append([number, line])

    for number, line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise FlatError(f"line {number}: .subckt inside .subckt {current}")
            if len(words) < 2 or words[1] in subckts:
                raise FlatError(f"line {number}: .subckt with no name or defined twice")
            current = words[1]
            subckts[current] = (words[2:], [])
        elif words[0] == ".ends":
            if current is None:
                raise FlatError(f"line {number}: .ends with no .subckt open")
            current = None
        elif words[0].startswith("x"):
            if current is None:
                raise FlatError(f"line {number}: instance {words[0]} outside any subcircuit")
            positional = [word for word in words[1:] if "=" not in word]
            parameters = [word for word in words[1:] if "=" in word]
            if len(positional) < 2 or words[1:len(positional) + 1] != positional:
                raise FlatError(f"line {number}: cannot read instance {words[0]}")
            pairs = tuple(sorted((key, value_text(value)) for key, _, value in
                                 (word.partition("=") for word in parameters)))
            subckts[current][1].append((words[0], positional[:-1], positional[-1], pairs, number))
        else:
            raise FlatError(f"line {number}: cannot read '{line}'")
    if current is not None:
        raise FlatError(f".subckt {current} has no .ends")
    return subckts


def flatten(text, top="drive"):
    """Every leaf device under the top cell, as instance xdut of it, with ngspice's net names."""
    subckts = read_subcircuits(text)
    if top not in subckts:
        raise FlatError(f"no .subckt {top}")
    devices = []

    def walk(cell, nets, path, stack):
        ports, instances = subckts[cell]
        if len(nets) != len(ports):
            raise FlatError(f"{path} gives {len(nets)} nets to {cell}, which has {len(ports)} ports")
        if cell in stack:
            raise FlatError(f"{cell} instantiates itself")
        named = dict(zip(ports, nets))
        for name, child_nets, child_cell, parameters, number in instances:
            outer = [named.get(net, f"{path}.{net}") for net in child_nets]
            if child_cell in subckts:
                if parameters:
                    raise FlatError(f"line {number}: {name} passes parameters to {child_cell}")
                walk(child_cell, outer, f"{path}.{name}", stack + [cell])
            else:
                devices.append(Device(f"{path}.{name}", child_cell, parameters, tuple(outer)))

    walk(top, subckts[top][0], TOP, [])
    if not devices:
        raise FlatError(f"no device under {top}")
    return devices


# Fixture text

def device_line(device):
    words = [device.model, *(f"{key}={value}" for key, value in device.parameters), ":", *device.nets]
    return " ".join(words)


def case_text(devices):
    counted = Counter(device_line(device) for device in devices)
    return [f"{count} {line}" for line, count in sorted(counted.items())]


def read_fixture(path):
    """The cases of the fixture, each a list of devices without their paths."""
    if not Path(path).is_file():
        raise FlatError(f"fixture {path} is missing")
    return parse_fixture(Path(path).read_text())


def parse_fixture(text):
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# ") or SOURCE not in lines[0]:
        raise FlatError(f"the fixture's first line does not name commit {SOURCE}")
    cases, current = {}, None
    for number, line in enumerate(lines[1:], 2):
        if line.startswith("[case]"):
            current = line[len("[case]"):].strip()
            if current in cases:
                raise FlatError(f"line {number}: case '{current}' given twice")
            cases[current] = []
            continue
        match = re.fullmatch(r"(\d+) (\S+)((?: \S+=\S+)*) : (\S+(?: \S+)*)", line)
        if current is None or not match or int(match.group(1)) < 1:
            raise FlatError(f"line {number}: cannot read '{line}'")
        parameters = tuple(tuple(word.split("=", 1)) for word in match.group(3).split())
        device = Device(None, match.group(2), parameters, tuple(match.group(4).split()))
        cases[current] += [device] * int(match.group(1))
    if not cases or not all(cases.values()):
        raise FlatError("the fixture holds no case or an empty one")
    return cases


# Comparison

def refine(lists, kept):
    """Colour of every net of each device list, refined jointly from the
    devices that touch it, so that a net has the same colour in both lists
    only if it sits in the same place of the circuit. Nets in kept hold their
    own name throughout, so a difference stays near the devices it touches."""
    colours = [{net: ("kept", net) if net in kept else ("free",) for device in devices for net in device.nets}
               for devices in lists]
    classes = None
    while True:
        table, refined = {}, []
        for devices, colour in zip(lists, colours):
            touches = defaultdict(list)
            for device in devices:
                signature = (device.model, device.parameters, tuple(colour[net] for net in device.nets))
                for pin, net in enumerate(device.nets):
                    touches[net].append((signature, pin))
            refined.append({net: colour[net] if net in kept else
                            ("free", table.setdefault((colour[net], tuple(sorted(touches[net]))), len(table)))
                            for net in colour})
        colours = refined
        if len(table) == classes:
            return colours
        classes = len(table)


def differences(found, expected, kept):
    """Devices of found and of expected that are left over once the nets
    outside kept are paired up by their place in the circuit. Both empty
    means that the two lists hold the same devices on the same nets."""
    # Nets of one name in both lists are held to it as well. That keeps a
    # report near the planted change and can only fail a renamed net, never
    # pass a wrong one.
    names = [{net for device in devices for net in device.nets} for devices in (found, expected)]
    anchored = set(kept) | (names[0] & names[1])

    found_colours, expected_colours = refine([found, expected], anchored)
    members = defaultdict(lambda: ([], []))
    for side, colours in enumerate((found_colours, expected_colours)):
        for net, colour in colours.items():
            if net not in anchored:
                members[colour][side].append(net)

    # Nets of one colour are paired in name order. Where a colour holds more
    # than one net a wrong pairing shows as a difference, never as a match.
    renamed = {}
    for ours, theirs in members.values():
        for index, net in enumerate(sorted(theirs)):
            renamed[net] = sorted(ours)[index] if index < len(ours) else f"?{net}"

    def key(device, names):
        return device.model, device.parameters, tuple(names.get(net, net) for net in device.nets)

    ours = Counter(key(device, {}) for device in found)
    theirs = Counter(key(device, renamed) for device in expected)
    return sorted((ours - theirs).elements()), sorted((theirs - ours).elements())


# Rendering

def render(build, words):
    result = CliRunner().invoke(main, ["block", "drive", *shlex.split(words), "--build", str(build)])
    if result.exit_code != 0:
        raise FlatError(f"block drive {words} failed: {result.output}")
    return (Path(build) / "spice" / "drive.spice").read_text()


def probed_nets(build):
    """Nets of the tile that a bench deck or a bench record names."""
    folder = Path(build) / "benches"
    texts = [path.read_text().lower() for path in sorted(folder.glob("*.sp"))]
    texts += [json.dumps(json.loads(path.read_text())).lower() for path in sorted(folder.glob("*.json"))]
    nets = set()
    for text in texts:
        nets |= set(re.findall(rf"v\(({TOP}\.[\w.]+)\)", text))
        nets |= {name for name in re.findall(rf"\"({TOP}\.[\w.]+)\"", text) if not name.startswith("@")}
    return nets


def probed_devices(build):
    folder = Path(build) / "benches"
    texts = [path.read_text().lower() for path in sorted(folder.glob("*.sp")) + sorted(folder.glob("*.json"))]
    return {probe for text in texts for probe in re.findall(rf"@n\.({TOP}\.[\w.]+)\[", text)}


def kept_nets(text, build):
    ports = read_subcircuits(text)["drive"][0]
    sides = {f"{TOP}.{net}_{side}" for net in ("mid", "cg1", "cg2", "cg4", "gcs") for side in ("p", "n")}
    return set(ports) | sides | probed_nets(build)


@pytest.fixture(scope="module")
def fixture_cases():
    return read_fixture(FIXTURE)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hierarchy")
    found = {}
    for index, words in enumerate(CASES):
        build = folder / f"case{index}"
        found[words] = (render(build, words), build)
    return found


# Against the flat schematic

def test_fixture_holds_every_case(fixture_cases):
    assert list(fixture_cases) == list(CASES)


@pytest.mark.parametrize("words", CASES)
def test_hierarchy_holds_the_flat_devices(built, fixture_cases, words):
    text, build = built[words]
    extra, missing = differences(flatten(text), fixture_cases[words], kept_nets(text, build))
    assert (extra, missing) == ([], [])


def test_probed_nets_keep_their_names(built):
    text, build = built[""]
    nets = {net for device in flatten(text) for net in device.nets}
    probed = probed_nets(build)
    assert {f"{TOP}.mid_p", f"{TOP}.mid_n", f"{TOP}.cg1_p", f"{TOP}.cg2_n"} <= probed
    assert kept_nets(text, build) <= nets


def test_probed_devices_are_in_the_netlist(built):
    text, build = built[""]
    paths = {f"{device.path}.n{device.model}" for device in flatten(text)}
    probes = probed_devices(build)
    assert any(".xside_p.xarray.xcs1." in probe for probe in probes)
    assert any(".xside_n.xarray.xcg" in probe for probe in probes)
    assert probes and not probes - paths


@pytest.mark.parametrize("words", CASES)
def test_side_holds_only_its_own_devices(built, words):
    text, _ = built[words]
    devices = flatten(text)
    for side in ("p", "n"):
        held = [device for device in devices if device.path.startswith(f"{TOP}.xside_{side}.")]
        assert {device.model for device in held} <= SIDE_MODELS
        assert sum(device.path.startswith(f"{TOP}.xside_{side}.xarray.") for device in held) == 112
        assert not [device for device in held if ".xsw" in device.path]
    switches = [device for device in devices if re.match(rf"{TOP}\.xsw\d[pn]\.", device.path)]
    assert len(switches) == 12


def test_cells_in_another_order_give_the_same_devices(tmp_path, built):
    text, build = built[""]
    reordered = render(tmp_path / "reordered", "--cells 4,2,1")
    assert differences(flatten(reordered), flatten(text), kept_nets(text, build)) == ([], [])


# The check itself

def test_missing_fixture_fails(tmp_path):
    with pytest.raises(FlatError, match="is missing"):
        read_fixture(tmp_path / "none.txt")


@pytest.mark.parametrize("change", [
    lambda text: "",
    lambda text: text.split("\n", 1)[1],
    lambda text: text.replace(" : ", " ", 1),
    lambda text: text.replace("[case]", "[cas]", 1),
    lambda text: re.sub(r"^\d+ (?=sg13)", "0 ", text, count=1, flags=re.M),
    lambda text: text.split("\n", 1)[0] + "\n[case]\n",
])
def test_garbled_fixture_fails(change):
    with pytest.raises(FlatError):
        parse_fixture(change(FIXTURE.read_text()))


def test_planted_width_in_the_fixture_is_caught(built):
    text, build = built[""]
    fixture = FIXTURE.read_text()

    # one of the 56 CS fingers of side P
    line = f"56 sg13_hv_nmos l=6e-07 ng=1 w=1e-05 : {TOP}.mid_p {TOP}.gcs_p vss vss"
    planted = fixture.replace(line, line.replace("56 ", "55 ", 1) + "\n" + line.replace("56 ", "1 ", 1)
                              .replace("w=1e-05", "w=9e-06"), 1)
    assert planted != fixture and parse_fixture(planted)["--load-shunt none --full-trim none"] == \
        parse_fixture(fixture)["--load-shunt none --full-trim none"]
    cases = parse_fixture(planted)
    extra, missing = differences(flatten(text), cases[""], kept_nets(text, build))
    assert len(extra) == 1 and len(missing) == 1 and missing[0][1] == (("l", "6e-07"), ("ng", "1"), ("w", "9e-06"))


@pytest.mark.parametrize("old, new", [
    ("Xcs7 MID GCS S B sg13_hv_nmos w=10u", "Xcs7 MID GCS S B sg13_hv_nmos w=9u"),
    ("xrtrim trim VBIAS VSS", "xrtrim trim GCS VSS"),
    ("xsw2n cg2_n en2_b", "xsw2n cg2_n en1_b"),
    ("xside_n INN OUTN LOADN cg1_n cg2_n", "xside_n INN OUTN LOADN cg2_n cg1_n"),
    ("mid_p gcs_p vbias", "mid_q gcs_p vbias"),
])
def test_planted_difference_in_the_netlist_is_caught(built, fixture_cases, old, new):
    text, build = built[""]
    assert text.count(old) == 1
    extra, missing = differences(flatten(text.replace(old, new)), fixture_cases[""], kept_nets(text, build))
    assert extra and missing


def test_equal_lists_in_another_order_match():
    devices = [Device("a", "rppd", (("w", "1e-06"),), ("x", "y")),
               Device("b", "rppd", (("w", "2e-06"),), ("y", "z"))]
    assert differences(devices, devices[::-1], {"x", "z"}) == ([], [])
    renamed = [device._replace(nets=tuple("q" if net == "y" else net for net in device.nets)) for device in devices]
    assert differences(devices, renamed, {"x", "z"}) == ([], [])
    assert differences(devices, renamed, {"x", "y", "z"}) != ([], [])


@pytest.mark.parametrize("text, message", [
    (".subckt drive a\nxa a b rppd w=1u\n", "has no .ends"),
    (".subckt drive a\nra a b 1k\n.ends\n", "cannot read"),
    (".subckt drive a\nxa a b cell\n.ends\n.subckt cell p\nxb p q rppd\n.ends\n", "gives 2 nets to cell"),
    (".subckt other a\n.ends\n", "no .subckt drive"),
    (".subckt drive a\n.ends\n", "no device under drive"),
])
def test_netlist_that_cannot_be_read_fails(text, message):
    with pytest.raises(FlatError, match=message):
        flatten(text)


# Fixture writer: run from a checkout of the flat schematic's commit, with
# that checkout's src first on the path.
if __name__ == "__main__":
    import tempfile

    with tempfile.TemporaryDirectory() as folder:
        out = [f"# flat devices of commit {SOURCE}, written by PYTHONPATH=src python test_drive_hierarchy.py "
               "run in a checkout of that commit"]
        for index, words in enumerate(CASES):
            out += [f"[case] {words}".rstrip(), *case_text(flatten(render(Path(folder) / f"case{index}", words)))]
    sys.stdout.write("\n".join(out) + "\n")
