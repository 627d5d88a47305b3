"""Peak terminal voltages of the drive's hv devices at each mode's OCP1dB drive, from the stress bench.

The module uses the standard library only, because signoff's post step runs
it with a bare python3.
"""

import bisect
import csv
import math
import re
import sys
from collections import namedtuple
from pathlib import Path

from ascstack.sim import pcomp, poststep, rawfile

LISTING_FILE = "stress_listing.txt"
WAVEFORM_FILE = "stress_{mode}.raw"
SWEEP_FILE = "stress_{mode}_sweep.raw"
TABLE_FILE = "stress_peaks.csv"

KINDS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
PAIRS = {"gs": ("gate", "source"), "gd": ("gate", "drain"), "gb": ("gate", "bulk"),
         "ds": ("drain", "source"), "db": ("drain", "bulk"), "sb": ("source", "bulk")}
MODE_PAIRS = ("gs", "gd", "gb", "ds")
TABLE_COLUMNS = ("mode", "device", "kind", "drain", "gate", "source", "bulk", "l_um",
                 *(f"v{pair}_peak_v" for pair in PAIRS))

DRIVE_TOLERANCE_DB = 0.05

BENCH_LINES = """\
The deck writes ngspice's expanded listing first, then per mode the stepped
sweep and one transient at the sweep's OCP1dB drive with every vector:

  listing e > stress_listing.txt
  ...
  write stress_low_sweep.raw v(drive) v(loadp) v(loadn) v(vdd) i(Vsup) v(en4) v(en2) v(en1)
  ...
  write stress_low.raw

and signoff's post step runs, from the project's root:

  PYTHONPATH=src python3 -m ascstack.sim.stress --plan build/benches/drive_stress.json
"""

LISTING_LINE = re.compile(r"^\s*\d+\s*:\s*(\S+)\s*(.*)$")
PARAMETER = re.compile(r"([A-Za-z_]\w*)\s*=\s*([^\s=]+)")
HV_SUFFIX = re.compile(r"\.nsg13_hv_[np]mos$")

Device = namedtuple("Device", "name kind drain gate source bulk l_um rated_um")
Peak = namedtuple("Peak", "volts mode device")


class StressError(RuntimeError):
    pass


# Plan

def read_plan(path):
    plan = poststep.read_json(path, StressError)

    def refuse(why):
        return StressError(f"plan {path}: {why}")

    for key in ("frequency", "periods", "settle", "rest_limit", "modes", "weights", "top", "supply", "drains",
                "parked_gates", "parked_probes", "hv_models", "sweep"):
        if key not in plan:
            raise refuse(f"lacks {key}")
    for key in ("frequency", "rest_limit"):
        if not poststep.number(plan[key]) or plan[key] <= 0:
            raise refuse(f"{key} {plan[key]!r} is not a positive number")
    for key in ("periods", "settle"):
        if not isinstance(plan[key], int) or isinstance(plan[key], bool):
            raise refuse(f"{key} {plan[key]!r} is not a whole number")
    if not 0 <= plan["settle"] < plan["periods"]:
        raise refuse(f"settle {plan['settle']} leaves no whole period of the {plan['periods']}")
    for key in ("top", "supply"):
        if not isinstance(plan[key], str) or not plan[key]:
            raise refuse(f"{key} {plan[key]!r} is not a name")
    if not isinstance(plan["drains"], list) or not plan["drains"] \
            or not all(isinstance(drain, str) and drain for drain in plan["drains"]):
        raise refuse(f"drains {plan['drains']!r} must list net names")

    sweep = pcomp.check_plan(plan["sweep"], f"plan {path}: sweep", StressError)
    for key in ("modes", "weights", "frequency"):
        if sweep[key] != plan[key]:
            raise refuse(f"{key} {plan[key]!r} is not the sweep's {sweep[key]!r}")

    models = plan["hv_models"]
    if not isinstance(models, dict) or not models:
        raise refuse("hv_models must name the kit's hv model cards")
    for model, entry in models.items():
        if not isinstance(entry, dict) or entry.get("device") not in KINDS \
                or not poststep.number(entry.get("rated_length_um")) or entry["rated_length_um"] <= 0:
            raise refuse(f"hv model {model}: {entry!r} needs a device of {', '.join(KINDS)} and a "
                         "positive rated_length_um")
    plan["hv_models"] = {model.lower(): entry for model, entry in models.items()}

    for key, size in (("parked_gates", 2), ("parked_probes", None)):
        table = plan[key]
        if not isinstance(table, dict) or set(table) != set(plan["modes"]):
            raise refuse(f"{key} must have an entry for exactly the modes {', '.join(plan['modes'])}")
        for mode, entries in table.items():
            if not isinstance(entries, list) or not all(_names(entry, size) for entry in entries):
                raise refuse(f"{key} of {mode}: {entries!r} is not a list of "
                             f"{'[gate, drain] pairs' if size else 'vector names'}")
    for mode in plan["modes"]:
        if bool(plan["parked_gates"][mode]) != bool(plan["parked_probes"][mode]):
            raise refuse(f"mode {mode} must probe the currents of the cells it parks, and only those")
    return plan


def _names(entry, size):
    if size is None:
        return isinstance(entry, str) and bool(entry)
    return isinstance(entry, list) and len(entry) == size and all(isinstance(net, str) and net for net in entry)


# Listing

def read_devices(plan, path):
    """The hv devices under the plan's top cell, from ngspice's expanded listing at path."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"listing {path} is missing")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise StressError(f"listing {path} is not text") from None

    models, top = plan["hv_models"], plan["top"].lower() + "."
    devices, ended = [], False
    for number, line in enumerate(lines, 1):
        found = LISTING_LINE.match(line)
        if not found:
            continue
        instance, rest = found.group(1).lower(), found.group(2)
        if instance == ".end":
            ended = True
        if instance[0] not in "mn":
            continue

        def garbled(why):
            return StressError(f"{path}:{number}: {why} ('{line.strip()[:160]}')")

        # model: the last field before the first parameter
        fields = rest.split()
        before = next((index for index, field in enumerate(fields) if "=" in field), len(fields))
        model = fields[before - 1].rsplit(":", 1)[-1].lower() if before else ""
        name = HV_SUFFIX.sub("", instance[2:] if instance[1:2] == "." else instance)
        if model not in models:
            if name.startswith(top) and ("nmos" in model or "pmos" in model):
                raise StressError(f"{path}:{number}: {name} is a MOS of model {model}, which the plan rates "
                                  f"no length or voltage for (hv models {', '.join(models)})")
            if HV_SUFFIX.search(instance):
                raise garbled(f"an hv device without one of the hv models {', '.join(models)} in its model field")
            continue

        nets = fields[:before - 1]
        if len(nets) != 4:
            raise garbled(f"{len(nets)} nets before the model, not drain, gate, source and bulk")
        parameters = dict((key.lower(), value) for key, value in PARAMETER.findall(" ".join(fields[before:])))
        if "l" not in parameters:
            raise garbled("no l=")
        try:
            length = float(parameters["l"])
        except ValueError:
            raise garbled(f"l= {parameters['l']} does not read as a number") from None
        if not math.isfinite(length) or length <= 0:
            raise garbled(f"l= {parameters['l']} is not a length")
        if not name.startswith(top):
            continue
        entry = models[model]
        devices.append(Device(name, KINDS[entry["device"]], *nets, round(length * 1e6, 6),
                              entry["rated_length_um"]))
    if not ended:
        raise StressError(f"listing {path} has no .end line; was it cut short?")
    if not devices:
        raise StressError(f"listing {path} holds no device of the hv models {', '.join(models)} "
                          f"under {plan['top']}")
    return devices


# Waveforms

def peak(times, first, second, start, stop):
    """Greatest |first - second| over [start, stop], refined by a parabola
    through the greatest sample and its neighbours. None stands for ground."""
    low = bisect.bisect_left(times, start)
    high = bisect.bisect_right(times, stop)
    if high <= low:
        raise StressError(f"no sample between {start:g} s and {stop:g} s")
    ground = [0.0] * len(times)
    first = ground if first is None else first
    second = ground if second is None else second

    def difference(index):
        return abs(first[index] - second[index])

    best = max(range(low, high), key=difference)
    greatest = difference(best)
    if best == 0 or best == len(times) - 1:
        return greatest

    # parabola on three unevenly spaced points, from divided differences. A
    # greater neighbour outside the window would put the vertex past the window.
    before, after = difference(best - 1), difference(best + 1)
    early, late = times[best] - times[best - 1], times[best + 1] - times[best]
    if early <= 0 or late <= 0 or before > greatest or after > greatest:
        return greatest
    slope_before, slope_after = (greatest - before) / early, (after - greatest) / late
    curvature = (slope_after - slope_before) / (early + late)
    if curvature >= 0:
        return greatest
    slope = slope_before + curvature * early
    return max(greatest, greatest - slope * slope / (4 * curvature))


def window(plan, times):
    """Start and stop of the whole periods that follow the settling ones."""
    period = 1 / plan["frequency"]
    start, stop = plan["settle"] * period, plan["periods"] * period
    pcomp.check_time(times, StressError)
    if times[-1] < stop:
        if stop - times[-1] > pcomp.END_TOLERANCE * period:
            raise StressError(f"the waveform ends at {times[-1] * 1e9:.4f} ns, before the window ends at "
                              f"{stop * 1e9:.4f} ns")
        stop = times[-1]
    return start, stop


def net_peak(plot, owner, first, second, start, stop):
    """Peak |v(first) - v(second)| over [start, stop]; net 0 is ground, and
    a net without a waveform is an error that names owner."""
    traces = []
    for net in (first, second):
        if net == "0":
            traces.append(None)
        elif f"v({net})" in plot:
            traces.append(plot[f"v({net})"])
        else:
            raise StressError(f"{owner} has no waveform v({net}) for its net {net}")
    return peak(plot["time"], *traces, start, stop)


def terminal_peaks(plot, devices, start, stop):
    """The six terminal-pair peaks of every device over [start, stop], by device name."""
    found = {}

    # the array's cells share their nets, so each pair of nets is taken once
    def between(device, first, second):
        key = tuple(sorted((first, second)))
        if key not in found:
            found[key] = net_peak(plot, device.name, first, second, start, stop)
        return found[key]

    return {device.name: {pair: between(device, getattr(device, one), getattr(device, other))
                          for pair, (one, other) in PAIRS.items()}
            for device in devices}


def measure_mode(plan, mode, devices, path):
    """Resting drains, the drive's available power, the parked cells and each
    device's six peaks, from one mode's transient."""
    plot = rawfile.read(path)
    times = plot["time"]
    start, stop = window(plan, times)

    # enables at the operating point, EN4 first for weights 4 2 1
    supply = plot[f"v({plan['supply']})"][0]
    code = "".join("1" if plot[f"v(en{weight})"][0] > supply / 2 else "0" for weight in plan["weights"])
    if code != plan["modes"][mode]:
        order = " ".join(f"EN{weight}" for weight in plan["weights"])
        raise StressError(f"enables read {code} ({order}) at t = 0, but the plan's code for {mode} is "
                          f"{plan['modes'][mode]}; did the mode change?")

    rests = {}
    for drain in plan["drains"]:
        rests[drain] = plot[f"v({drain})"][0]
        if abs(rests[drain] - supply) > plan["rest_limit"]:
            raise StressError(f"drain {drain} rests at {rests[drain]:.6f} V, {1e3 * (rests[drain] - supply):+.2f} mV "
                              f"from {plan['supply']} at {supply:.6f} V, past the {1e3 * plan['rest_limit']:g} mV "
                              "that the raised feeds must hold")

    omega = 2 * math.pi * plan["frequency"]
    amplitude = abs(pcomp.fundamental(times, plot["v(drive)"], start, stop, omega))
    if amplitude == 0:
        raise StressError("v(drive) holds no tone; did the sweep reach 1 dB of compression?")
    drive_dbm = pcomp.dbm(pcomp.available_power(amplitude, plan["sweep"]["source_ohms"]))

    peaks = terminal_peaks(plot, devices, start, stop)

    parked = None
    if plan["parked_gates"][mode]:
        gates = [(net_peak(plot, f"parked gate {gate}", gate, drain, start, stop), gate, drain)
                 for gate, drain in plan["parked_gates"][mode]]
        total = [0.0] * len(times)
        for probe in plan["parked_probes"][mode]:
            total = [running + value for running, value in zip(total, plot[f"i({probe})"])]
        parked = (max(gates, key=lambda entry: entry[0]), pcomp.mean(times, total, start, stop) * 1e6)
    return rests, drive_dbm, peaks, parked


def sweep_pin_dbm(plan, mode, path):
    """Available input power (dBm) at the OCP1dB that the mode's stepped sweep finds."""
    levels, quiescent = pcomp.measure_mode(plan["sweep"], mode, path)
    return pcomp.compress(levels, quiescent).pin_dbm


# Run

def _describe(device, pair):
    one, other = PAIRS[pair]
    return f"{device.name} ({one} {getattr(device, one)}, {other} {getattr(device, other)})"


def run(plan_path, directory):
    plan = read_plan(plan_path)
    directory = Path(directory)
    if not directory.is_dir():
        raise StressError(f"run folder {directory} is missing")
    table = directory / TABLE_FILE
    table.unlink(missing_ok=True)

    devices = read_devices(plan, directory / LISTING_FILE)
    shortest = min(devices, key=lambda device: device.l_um)
    tightest = min(devices, key=lambda device: device.l_um - device.rated_um)
    margin = round(tightest.l_um - tightest.rated_um, 6)
    if margin < 0:
        raise StressError(f"{tightest.name} ({tightest.kind}) is drawn at l = {tightest.l_um:g} um, under its "
                          f"rated {tightest.rated_um:g} um")
    lines = [f"least_length_um = {shortest.l_um:.6f}", f"length_margin_um = {margin:.6f}",
             f"stress: {len(devices)} hv devices under {plan['top']}, the shortest {shortest.name} at "
             f"{shortest.l_um:g} um, the least margin {tightest.name} at {tightest.l_um:g} um against "
             f"{tightest.rated_um:g} um"]

    overall, rows = {}, []
    for mode in plan["modes"]:
        path = directory / WAVEFORM_FILE.format(mode=mode)
        sweep_path = directory / SWEEP_FILE.format(mode=mode)
        try:
            rests, drive_dbm, peaks, parked = measure_mode(plan, mode, devices, path)
        except rawfile.RawError as error:
            raise StressError(f"mode {mode}: {error}") from None
        except StressError as error:
            raise StressError(f"mode {mode}, {path}: {error}") from None
        try:
            found_dbm = sweep_pin_dbm(plan, mode, sweep_path)
        except rawfile.RawError as error:
            raise StressError(f"mode {mode}: {error}") from None
        except pcomp.PcompError as error:
            raise StressError(f"mode {mode}, {sweep_path}: {error}") from None
        if abs(drive_dbm - found_dbm) > DRIVE_TOLERANCE_DB:
            raise StressError(f"mode {mode}: the transient is driven at {drive_dbm:.4f} dBm available, but the "
                              f"sweep puts OCP1dB at {found_dbm:.4f} dBm, more than {DRIVE_TOLERANCE_DB} dB apart")

        lines += [f"{mode}_rest_{drain}_v = {volts:.6f}" for drain, volts in rests.items()]
        lines += [f"{mode}_drive_dbm = {drive_dbm:.6f}", f"{mode}_sweep_pin_dbm = {found_dbm:.6f}"]
        if parked:
            (volts, gate, drain), microamps = parked
            lines += [f"{mode}_parked_vgd_peak_v = {volts:.6f}",
                      f"stress: {mode}_parked_vgd_peak_v {volts:.4f} V between gate {gate} and drain {drain}",
                      f"{mode}_parked_ua = {microamps:.6f}"]
        else:
            lines.append(f"stress: {mode} parks no cell and has no parked figures")

        for device in devices:
            values = peaks[device.name]
            rows.append([mode, device.name, device.kind, device.drain, device.gate, device.source, device.bulk,
                         f"{device.l_um:g}", *(f"{values[pair]:.6f}" for pair in PAIRS)])
            for pair, volts in values.items():
                for key in (mode, None):
                    if (key, pair) not in overall or volts > overall[key, pair].volts:
                        overall[key, pair] = Peak(volts, mode, device)
        for pair in MODE_PAIRS:
            found = overall[mode, pair]
            lines += [f"{mode}_v{pair}_peak_v = {found.volts:.6f}",
                      f"stress: {mode}_v{pair}_peak_v {found.volts:.4f} V at {_describe(found.device, pair)}"]

    for pair in PAIRS:
        found = overall[None, pair]
        lines += [f"v{pair}_peak_v = {found.volts:.6f}",
                  f"stress: v{pair}_peak_v {found.volts:.4f} V at {_describe(found.device, pair)}, "
                  f"{found.mode} mode"]

    with table.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(TABLE_COLUMNS)
        writer.writerows(rows)
    lines.append(f"stress: peaks of {len(devices)} devices in {len(plan['modes'])} modes written to {table}")
    return lines


def main(argv=None):
    parser = poststep.parser(
        StressError, prog="python3 -m ascstack.sim.stress",
        description="Peak terminal voltages of the drive's hv devices at each mode's OCP1dB drive, and "
                    "their drawn lengths, from the stress bench's listing and waveform files.",
        epilog=BENCH_LINES)
    parser.add_argument("--plan", required=True, help="the bench's plan, build/benches/drive_stress.json")
    parser.add_argument("--dir", help="run folder holding stress_listing.txt and the stress_<mode> waveforms "
                                      "(default: $SIGNOFF_DIR)")

    def work():
        args = parser.parse_args(argv)
        return run(args.plan, poststep.run_folder(args.dir, StressError))

    return poststep.finish("stress", StressError, work)


if __name__ == "__main__":
    sys.exit(main())
