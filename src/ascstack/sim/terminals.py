"""Greatest DC terminal voltage of the tile's hv devices over the modes of an op bench.

The netlist that the run simulated is flattened from the tile's instance down to
every sg13_hv_nmos and sg13_hv_pmos, with each net named as ngspice names it
(xdut.xarrp.mid). Each device's |Vgs|, |Vgd|, |Vgb| and |Vds| is then read from
the node voltages that the deck wrote after each mode's op. The module uses the
standard library only, because signoff's post step runs it with a bare python3.
"""

import re
import sys
from collections import Counter, namedtuple
from pathlib import Path

from ascstack.sim import poststep, rawfile

HV_CELLS = ("sg13_hv_nmos", "sg13_hv_pmos")
GROUND = ("0", "gnd")
TERMINALS = ("drain", "gate", "source", "bulk")
PAIRS = {
    "vgs": ("gate", "source"),
    "vgd": ("gate", "drain"),
    "vgb": ("gate", "bulk"),
    "vds": ("drain", "source"),
}
MODE_NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
VOLTAGE_FILE = "terminals_{mode}.raw"

BENCH_LINES = """\
The deck writes one ASCII rawfile per mode, straight after that mode's op and
before any let, so that the file holds the simulator's own vectors only:

  set filetype=ascii
  op
  write terminals_low.raw
  alter Ven2 dc = 0
  op
  write terminals_mid.raw

and the bench entry runs, from the project's root:

  post = "PYTHONPATH=src python3 -m ascstack.sim.terminals --top Xdut --modes low,mid"
"""

Instance = namedtuple("Instance", "name nets cell where")
Device = namedtuple("Device", "path cell nets")
Peak = namedtuple("Peak", "value mode device first second")


class TerminalError(RuntimeError):
    pass


class Subckt:
    def __init__(self, name, ports, where):
        self.name = name
        self.ports = ports
        self.where = where
        self.instances = []


# Netlist text

def _strip_comment(line):
    line = line.split(";", 1)[0].split("//", 1)[0]
    return re.split(r"(?:^|\s)\$", line, maxsplit=1)[0]


def _logical_lines(path, title):
    path = Path(path)
    if not path.is_file():
        raise TerminalError(f"netlist {path} is missing")
    lines = []
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if title and number == 1:
            continue
        line = _strip_comment(raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise TerminalError(f"{path}:{number}: continuation line with no statement before it")
            lines[-1][1] += " " + line[1:]
            continue
        lines.append([number, line])
    if not lines:
        raise TerminalError(f"netlist {path} is empty")
    return lines


def _tokens(text, where):
    tokens, word, depth, quoted = [], "", 0, False
    for char in text:
        if quoted:
            word += char
            quoted = char != "'"
            continue
        if char == "'":
            quoted = True
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth < 0:
                raise TerminalError(f"{where}: unbalanced braces")
        elif char.isspace() and depth == 0:
            if word:
                tokens.append(word)
                word = ""
            continue
        word += char
    if quoted or depth:
        raise TerminalError(f"{where}: unbalanced quote or brace")
    if word:
        tokens.append(word)

    # parameters written as "w = 1u"
    joined = []
    for token in tokens:
        if joined and (token.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += token
        else:
            joined.append(token)
    return joined


def _positional(tokens, where, what):
    names, in_parameters = [], False
    for token in tokens:
        if token.lower() == "params:" or "=" in token:
            in_parameters = True
        elif in_parameters:
            raise TerminalError(f"{where}: '{token}' follows the parameters of {what}")
        else:
            names.append(token.lower())
    return names


def read_netlist(path, title, subckts, globals_):
    """Adds the file's subcircuits to subckts and returns its top-level instances."""
    top, current, control = [], None, False
    for number, line in _logical_lines(path, title):
        where = f"{path}:{number}"
        word = line.split()[0].lower()

        if control:
            control = word != ".endc"
            continue
        if word == ".control":
            control = True
        elif word == ".end":
            break
        elif word == ".subckt":
            if current is not None:
                raise TerminalError(f"{where}: .subckt inside .subckt {current.name}, which is not supported")
            names = _positional(_tokens(line, where)[1:], where, "a .subckt line")
            if not names:
                raise TerminalError(f"{where}: .subckt line names no subcircuit")
            if names[0] in HV_CELLS:
                raise TerminalError(f"{where}: defines {names[0]}, the kit's own device")
            if names[0] in subckts:
                raise TerminalError(f"{where}: .subckt {names[0]} is defined again (first at {subckts[names[0]].where})")
            current = Subckt(names[0], names[1:], where)
            subckts[current.name] = current
        elif word == ".ends":
            if current is None:
                raise TerminalError(f"{where}: .ends with no .subckt open")
            closing = line.split()[1:2]
            if closing and closing[0].lower() != current.name:
                raise TerminalError(f"{where}: .ends {closing[0]} closes .subckt {current.name}")
            current = None
        elif word in (".if", ".elseif", ".else", ".endif"):
            raise TerminalError(f"{where}: {word} blocks are not supported, so both branches would be read")
        elif word == ".global":
            globals_.update(name.lower() for name in line.split()[1:])
        elif word.startswith("."):
            continue
        elif word.startswith("x"):
            tokens = _tokens(line, where)
            names = _positional(tokens[1:], where, f"instance {tokens[0]}")
            if not names:
                raise TerminalError(f"{where}: instance {tokens[0]} names no subcircuit")
            instance = Instance(tokens[0].lower(), names[:-1], names[-1], where)
            (current.instances if current is not None else top).append(instance)
        elif not word[0].isalpha():
            raise TerminalError(f"{where}: cannot parse '{line}'")

    if control:
        raise TerminalError(f"{path}: .control has no .endc")
    if current is not None:
        raise TerminalError(f"{current.where}: .subckt {current.name} has no .ends")
    return top


# Flattening

def flatten(top_name, deck, cells):
    """Every hv device under the deck's instance top_name, with ngspice's net names."""
    subckts, globals_ = {}, set()
    read_netlist(cells, False, subckts, globals_)
    top_level = read_netlist(deck, True, subckts, globals_)

    found = [instance for instance in top_level if instance.name == top_name.lower()]
    if not found:
        raise TerminalError(f"no top-level instance {top_name} in {deck}")
    if len(found) > 1:
        raise TerminalError(f"instance {top_name} appears {len(found)} times in {deck}")
    top = found[0]
    if top.cell not in subckts:
        raise TerminalError(f"{top.where}: {top.name} is an instance of {top.cell}, which neither netlist defines")

    devices, leaves = [], Counter()

    def net_name(net, prefix, ports):
        if net in GROUND:
            return "0"
        if net in globals_:
            return net
        if net in ports:
            return ports[net]
        return f"{prefix}.{net}"

    def walk(instance, nets, path, stack):
        subckt = subckts[instance.cell]
        if len(nets) != len(subckt.ports):
            raise TerminalError(
                f"{instance.where}: {instance.name} gives {len(nets)} nets to {subckt.name}, "
                f"which has {len(subckt.ports)} ports")
        if subckt.name in stack:
            raise TerminalError(f"{instance.where}: {subckt.name} instantiates itself")
        ports = dict(zip(subckt.ports, nets))
        for child in subckt.instances:
            child_path = f"{path}.{child.name}"
            child_nets = [net_name(net, path, ports) for net in child.nets]
            if child.cell in HV_CELLS:
                if len(child_nets) != 4:
                    raise TerminalError(f"{child.where}: {child.cell} {child.name} has {len(child_nets)} nets, not 4")
                devices.append(Device(child_path, child.cell, child_nets))
            elif child.cell in subckts:
                walk(child, child_nets, child_path, stack + [subckt.name])
            else:
                leaves[child.cell] += 1

    top_nets = ["0" if net in GROUND else net for net in top.nets]
    walk(top, top_nets, top.name, [])
    if not devices:
        raise TerminalError(f"no {' or '.join(HV_CELLS)} under {top.name}")
    return devices, leaves


# Node voltages

def read_voltages(path):
    """Node voltages of an ASCII rawfile of one operating point, by ngspice's net name."""
    try:
        plot = rawfile.read(path)
    except rawfile.RawError as error:
        raise TerminalError(str(error)) from None
    if plot.name.lower() != "operating point":
        raise TerminalError(f"{path}: holds a {plot.name} plot, not an operating point")
    points = {len(vector) for vector in plot.vectors.values()}
    if points != {1}:
        raise TerminalError(f"{path}: holds {max(points)} points, not one operating point")

    voltages = {}
    for name, vector in plot.vectors.items():
        if plot.kinds[name] != "voltage":
            continue
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        if name in voltages:
            raise TerminalError(f"{path}: {name} appears twice")
        voltages[name] = vector[0]
    return voltages


# Measurement

def measure(devices, voltages, files):
    """Greatest |V| of each pair kind, as a Peak, over every device and mode."""
    peaks = dict.fromkeys(PAIRS)
    for mode, levels in voltages.items():
        for device in devices:
            level = {}
            for terminal, net in zip(TERMINALS, device.nets):
                if net == "0":
                    level[terminal] = 0.0
                elif net in levels:
                    level[terminal] = levels[net]
                else:
                    raise TerminalError(
                        f"{files[mode]}: no voltage for net {net}, the {terminal} of {device.path}")
            for kind, (first, second) in PAIRS.items():
                value = abs(level[first] - level[second])
                if peaks[kind] is None or value > peaks[kind].value:
                    peaks[kind] = Peak(value, mode, device,
                                       (first, level[first]), (second, level[second]))
    return peaks


def _terminal(device, terminal, level):
    net = device.nets[TERMINALS.index(terminal)]
    return f"{terminal} {net} {level:.6f} V"


def run(top, modes, directory, deck, cells):
    directory = Path(directory)
    devices, leaves = flatten(top, directory / deck, directory / cells)

    files = {mode: directory / VOLTAGE_FILE.format(mode=mode) for mode in modes}
    voltages = {mode: read_voltages(files[mode]) for mode in modes}

    # A mode whose op failed can leave the previous plot current, so write
    # repeats the last mode's file. Enable codes always differ, so equal files
    # mean the deck went wrong.
    for index, mode in enumerate(modes):
        for other in modes[index + 1:]:
            if voltages[mode] == voltages[other]:
                raise TerminalError(
                    f"modes {mode} and {other} hold the same node voltages; did each mode's op run?")

    peaks = measure(devices, voltages, files)
    worst_kind = max(PAIRS, key=lambda kind: peaks[kind].value)
    worst = peaks[worst_kind]

    # Printed to 1 uV, the simulator's default node-voltage tolerance, so that
    # float noise cannot tip a figure over its limit.
    lines = [f"dc_terminal_max = {worst.value:.6f}"]
    lines += [f"dc_{kind}_max = {peaks[kind].value:.6f}" for kind in PAIRS]
    lines.append(f"terminals: {len(devices)} hv devices under {top.lower()}, modes {', '.join(modes)}")
    lines.append(
        f"terminals: greatest |{worst_kind[0].upper()}{worst_kind[1:]}| {worst.value:.6f} V "
        f"at {worst.device.path} ({worst.device.cell}) in mode {worst.mode}, "
        f"{_terminal(worst.device, *worst.first)} against {_terminal(worst.device, *worst.second)}")
    if leaves:
        listed = ", ".join(f"{cell} ({count})" for cell, count in sorted(leaves.items()))
        lines.append(f"terminals: cells not defined in the netlists, so not descended: {listed}")
    return lines


def _modes(text):
    modes = [mode.strip() for mode in text.split(",")]
    for mode in modes:
        if not MODE_NAME.match(mode):
            raise TerminalError(f"mode name '{mode}' must start with a letter and hold only letters, digits and _")
    if len(set(modes)) != len(modes):
        raise TerminalError(f"--modes {text} names a mode twice")
    return modes


def main(argv=None):
    parser = poststep.parser(
        TerminalError, prog="python3 -m ascstack.sim.terminals",
        description="Greatest DC |Vgs|, |Vgd|, |Vgb| and |Vds| of every hv device under the "
                    "tile's instance, over the modes of an op bench.",
        epilog=BENCH_LINES)
    parser.add_argument("--top", required=True, help="the tile's instance in the deck, for example Xdut")
    parser.add_argument("--modes", required=True, help="modes that the deck wrote, for example low,mid,full")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--deck", default="run.sp", help="deck, in the run folder (default: run.sp)")
    parser.add_argument("--cells", default="cells.spice",
                        help="cells netlist, in the run folder (default: cells.spice)")

    def work():
        args = parser.parse_args(argv)
        directory = poststep.run_folder(args.dir, TerminalError)
        return run(args.top, _modes(args.modes), directory, args.deck, args.cells)

    return poststep.finish("terminals", TerminalError, work)


if __name__ == "__main__":
    sys.exit(main())
