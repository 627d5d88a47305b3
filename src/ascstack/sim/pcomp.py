"""Gain, OCP1dB, PAE and supply power of the drive over its modes, from the pcomp bench's waveforms.

Every signal's fundamental is taken by DFT over the last whole periods of each
level of the stepped tone. The module uses the standard library only, because
signoff's post step runs it with a bare python3.
"""

import bisect
import cmath
import csv
import math
import re
import sys
from collections import namedtuple
from pathlib import Path

from ascstack.sim import poststep, rawfile

WAVEFORM_FILE = "pcomp_{mode}.raw"
TABLE_FILE = "pcomp_levels.csv"
TABLE_COLUMNS = ("mode", "level_dbm", "pin_dbm", "pout_dbm", "gain_db", "pdc_mw", "pae_pct")
MODE_NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")

COMPRESSION_DB = 1.0
SOURCE_TOLERANCE_DB = 0.05
SMALL_SIGNAL_TOLERANCE_DB = 0.1
ANTIPHASE_LIMIT = 0.1

# A waveform that stops this close to the end of the last level, in periods,
# still covers it. ngspice writes the stop time rounded to 7 digits.
END_TOLERANCE = 1e-3

BENCH_LINES = """\
The deck runs one transient per mode from the quiescent operating point and
writes an ASCII rawfile for each:

  set filetype=ascii
  tran ...
  write pcomp_low.raw v(drive) v(loadp) v(loadn) v(vdd) i(Vsup) v(en1) v(en2) v(en4)

and signoff's post step runs, from the project's root:

  PYTHONPATH=src python3 -m ascstack.sim.pcomp --plan build/benches/drive_pcomp.json
"""

Level = namedtuple("Level", "dbm pin_dbm pout_dbm gain_db pdc_mw")
Compression = namedtuple("Compression", "gain_db ocp1db_dbm pin_dbm pae_pct pdc_mw quiescent_mw")


class PcompError(RuntimeError):
    pass


# Plan

def read_plan(path):
    return check_plan(poststep.read_json(path, PcompError), f"plan {path}", PcompError)


def check_plan(plan, where, error=PcompError):
    """plan, refused with error(where: why) unless it holds a sweep that the deck can run."""

    def refuse(why):
        return error(f"{where}: {why}")

    if not isinstance(plan, dict):
        raise refuse("is not a JSON object")
    for key in ("frequency", "periods", "settle", "levels_dbm", "source_ohms", "load_ohms", "modes",
                "weights", "span"):
        if key not in plan:
            raise refuse(f"lacks {key}")
    for key in ("frequency", "source_ohms", "load_ohms"):
        if not poststep.number(plan[key]) or plan[key] <= 0:
            raise refuse(f"{key} {plan[key]!r} is not a positive number")
    for key in ("periods", "settle"):
        if not isinstance(plan[key], int) or isinstance(plan[key], bool):
            raise refuse(f"{key} {plan[key]!r} is not a whole number")
    # the deck ramps each level in over its first period
    if not 1 <= plan["settle"] < plan["periods"]:
        raise refuse(f"settle {plan['settle']} must drop the ramp period and leave a whole period of the "
                     f"{plan['periods']} in a level")

    levels = plan["levels_dbm"]
    if not isinstance(levels, list) or len(levels) < 2 or not all(poststep.number(level) for level in levels):
        raise refuse("levels_dbm must list two levels or more, in dBm")
    if any(upper <= lower for lower, upper in zip(levels, levels[1:])):
        raise refuse(f"levels_dbm {levels} do not rise")

    weights = plan["weights"]
    if not isinstance(weights, list) or not weights \
            or not all(isinstance(weight, int) and not isinstance(weight, bool) for weight in weights) \
            or len(set(weights)) != len(weights):
        raise refuse(f"weights {weights!r} must list distinct whole numbers")
    modes = plan["modes"]
    if not isinstance(modes, dict) or not modes:
        raise refuse("modes must name each mode's enable code")
    for name, code in modes.items():
        if not MODE_NAME.match(name):
            raise refuse(f"mode name '{name}' must start with a letter and hold only letters, digits and _")
        if not isinstance(code, str) or len(code) != len(weights) or set(code) - {"0", "1"}:
            raise refuse(f"mode {name} has code {code!r}, not {len(weights)} bits")
    span = plan["span"]
    if not isinstance(span, list) or len(span) != 2 or span[0] == span[1] \
            or not all(name in modes for name in span):
        raise refuse(f"span {span!r} must name two of the modes {', '.join(modes)}")
    return plan


# Waveforms

def _at(times, values, time):
    index = bisect.bisect_left(times, time)
    if index == 0:
        return values[0]
    if index == len(times):
        return values[-1]
    earlier, later = times[index - 1], times[index]
    if later == earlier:
        return values[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (time - earlier) / (later - earlier)


def _window(times, values, start, stop):
    """Time points and values from start to stop, with both ends interpolated."""
    first = bisect.bisect_right(times, start)
    last = bisect.bisect_left(times, stop)
    return ([start] + times[first:last] + [stop],
            [_at(times, values, start)] + values[first:last] + [_at(times, values, stop)])


def fundamental(times, values, start, stop, omega):
    """Complex amplitude (peak) at omega over [start, stop], by DFT over whole periods.

    The product of the waveform and exp(-j omega t) is integrated by the
    trapezoid rule. Unlike the exact integral of the linearly interpolated
    waveform, which reads a tone 0.012 dB low at 48 points per period, this
    takes a tone's amplitude exactly on a uniform grid.
    """
    times, values = _window(times, values, start, stop)
    total = 0j
    previous = values[0] * cmath.exp(-1j * omega * times[0])
    for index in range(1, len(times)):
        current = values[index] * cmath.exp(-1j * omega * times[index])
        total += (times[index] - times[index - 1]) * (previous + current)
        previous = current
    return total / (stop - start)


def mean(times, values, start, stop):
    times, values = _window(times, values, start, stop)
    total = sum((times[index] - times[index - 1]) * (values[index] + values[index - 1])
                for index in range(1, len(times)))
    return total / (2 * (stop - start))


def available_power(amplitude, source_ohms):
    """Available power (W) of a source whose open-circuit voltage has this peak amplitude."""
    return amplitude ** 2 / (8 * source_ohms)


def delivered_power(amplitude, load_ohms):
    """Power (W) into load_ohms across which the peak differential amplitude is amplitude."""
    return amplitude ** 2 / (2 * load_ohms)


def dbm(watts):
    return 10 * math.log10(watts * 1e3)


# One mode

def check_time(times, error=PcompError):
    if times[0] != 0:
        raise error(f"starts at t = {times[0]:g} s, not at the operating point t = 0")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise error("time does not rise")


def measure_mode(plan, mode, path):
    """Each level's Level and the quiescent supply power (mW) of one mode's waveform file."""
    plot = rawfile.read(path)
    times = plot["time"]
    drive, load_p, load_n = plot["v(drive)"], plot["v(loadp)"], plot["v(loadn)"]
    supply = [volts * -amps for volts, amps in zip(plot["v(vdd)"], plot["i(vsup)"])]

    if supply[0] <= 0:
        raise PcompError(f"the supply delivers {supply[0] * 1e3:.4g} mW at the operating point; "
                         "is i(vsup) read with the wrong sign?")
    check_time(times)

    # enables at the operating point, EN4 first for weights 4 2 1
    half = plot["v(vdd)"][0] / 2
    code = "".join("1" if plot[f"v(en{weight})"][0] > half else "0" for weight in plan["weights"])
    if code != plan["modes"][mode]:
        order = " ".join(f"EN{weight}" for weight in plan["weights"])
        raise PcompError(f"enables read {code} ({order}) at t = 0, but the plan's code for {mode} is "
                         f"{plan['modes'][mode]}; did the mode change?")

    period = 1 / plan["frequency"]
    omega = 2 * math.pi * plan["frequency"]
    levels = []
    for number, level_dbm in enumerate(plan["levels_dbm"]):
        where = f"level {number} ({level_dbm:g} dBm)"
        stop = (number + 1) * plan["periods"] * period
        start = stop - (plan["periods"] - plan["settle"]) * period
        if stop > times[-1]:
            if stop - times[-1] > END_TOLERANCE * period:
                raise PcompError(f"the waveform ends at {times[-1] * 1e9:.4f} ns, before {where} "
                                 f"ends at {stop * 1e9:.4f} ns")
            stop = times[-1]

        source = abs(fundamental(times, drive, start, stop, omega))
        if source == 0:
            raise PcompError(f"{where}: v(drive) holds no tone")
        pin_dbm = dbm(available_power(source, plan["source_ohms"]))
        if abs(pin_dbm - level_dbm) > SOURCE_TOLERANCE_DB:
            raise PcompError(f"{where}: the source has {pin_dbm:.4f} dBm available, off the plan by more "
                             f"than {SOURCE_TOLERANCE_DB} dB")

        side_p = fundamental(times, load_p, start, stop, omega)
        side_n = fundamental(times, load_n, start, stop, omega)
        difference = side_p - side_n
        if difference == 0:
            raise PcompError(f"{where}: no output across v(loadp) and v(loadn)")
        if abs(side_p + side_n) > ANTIPHASE_LIMIT * abs(difference):
            raise PcompError(f"{where}: v(loadp) and v(loadn) are not in antiphase (|sum| "
                             f"{abs(side_p + side_n):.4g} V against |difference| {abs(difference):.4g} V); "
                             "is a side swapped or missing?")
        pout_dbm = dbm(delivered_power(abs(difference), plan["load_ohms"]))

        pdc_mw = mean(times, supply, start, stop) * 1e3
        if pdc_mw <= 0:
            raise PcompError(f"{where}: the supply delivers {pdc_mw:.4g} mW")
        levels.append(Level(level_dbm, pin_dbm, pout_dbm, pout_dbm - pin_dbm, pdc_mw))
    return levels, supply[0] * 1e3


def compress(levels, quiescent_mw):
    """Small-signal gain, OCP1dB and the PAE there, from one mode's levels."""
    gain = levels[0].gain_db
    if abs(levels[1].gain_db - gain) > SMALL_SIGNAL_TOLERANCE_DB:
        raise PcompError(f"the gains of the two lowest levels, {gain:.4f} dB and {levels[1].gain_db:.4f} dB, "
                         f"differ by more than {SMALL_SIGNAL_TOLERANCE_DB} dB, so neither is small-signal")

    # first level at or past 1 dB of compression, against the one before it
    target = gain - COMPRESSION_DB
    for below, level in zip(levels, levels[1:]):
        if level.gain_db <= target:
            break
    else:
        least = min(level.gain_db for level in levels)
        raise PcompError(f"no level reaches {COMPRESSION_DB:g} dB of compression (at most "
                         f"{gain - least:.4f} dB, at {levels[-1].dbm:g} dBm for the last level)")

    fraction = (target - below.gain_db) / (level.gain_db - below.gain_db)
    pin_dbm = below.pin_dbm + fraction * (level.pin_dbm - below.pin_dbm)
    ocp1db_dbm = pin_dbm + target
    pdc_mw = below.pdc_mw + fraction * (level.pdc_mw - below.pdc_mw)
    pae = 100 * (10 ** (ocp1db_dbm / 10) - 10 ** (pin_dbm / 10)) / pdc_mw
    return Compression(gain, ocp1db_dbm, pin_dbm, pae, pdc_mw, quiescent_mw)


def _pae(level):
    return 100 * (10 ** (level.pout_dbm / 10) - 10 ** (level.pin_dbm / 10)) / level.pdc_mw


# Run

def run(plan_path, directory):
    plan = read_plan(plan_path)
    directory = Path(directory)
    if not directory.is_dir():
        raise PcompError(f"run folder {directory} is missing")
    table = directory / TABLE_FILE
    table.unlink(missing_ok=True)

    sweeps, results = {}, {}
    for mode in plan["modes"]:
        path = directory / WAVEFORM_FILE.format(mode=mode)
        try:
            sweeps[mode], quiescent = measure_mode(plan, mode, path)
            results[mode] = compress(sweeps[mode], quiescent)
        except rawfile.RawError as error:
            raise PcompError(f"mode {mode}: {error}") from None
        except PcompError as error:
            raise PcompError(f"mode {mode}, {path}: {error}") from None

    top, bottom = plan["span"]
    figures = []
    for mode, result in results.items():
        figures += [(f"{mode}_gain_db", result.gain_db), (f"{mode}_ocp1db_dbm", result.ocp1db_dbm),
                    (f"{mode}_ocp1db_pin_dbm", result.pin_dbm), (f"{mode}_pae_pct", result.pae_pct),
                    (f"{mode}_pdc_quiescent_mw", result.quiescent_mw), (f"{mode}_pdc_ocp1db_mw", result.pdc_mw)]
    figures += [("ocp1db_full_dbm", results[top].ocp1db_dbm),
                ("ocp1db_span_db", results[top].ocp1db_dbm - results[bottom].ocp1db_dbm),
                ("pae_full_pct", results[top].pae_pct),
                ("dc_saving_pct",
                 100 * (results[top].quiescent_mw - results[bottom].quiescent_mw) / results[top].quiescent_mw)]

    rows = [(mode, level.dbm, level.pin_dbm, level.pout_dbm, level.gain_db, level.pdc_mw, _pae(level))
            for mode, levels in sweeps.items() for level in levels]
    with table.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(TABLE_COLUMNS)
        writer.writerows([row[0], f"{row[1]:g}", *(f"{value:.6f}" for value in row[2:])] for row in rows)

    lines = [f"{name} = {value:.6f}" for name, value in figures]
    lines += [f"pcomp: {mode} at {level:g} dBm: Pavail {pin:.3f} dBm, Pout {pout:.3f} dBm, gain {gain:.3f} dB, "
              f"supply {pdc:.3f} mW, PAE {pae:.2f} %" for mode, level, pin, pout, gain, pdc, pae in rows]
    lines += [f"pcomp: {mode} OCP1dB {result.ocp1db_dbm:.3f} dBm at {result.pin_dbm:.3f} dBm available, "
              f"small-signal gain {result.gain_db:.3f} dB" for mode, result in results.items()]
    lines.append(f"pcomp: span is {top} minus {bottom}; levels written to {table}")
    return lines


def main(argv=None):
    parser = poststep.parser(
        PcompError, prog="python3 -m ascstack.sim.pcomp",
        description="Gain, OCP1dB, PAE and supply power of the drive over its modes, from the "
                    "pcomp bench's waveform files.",
        epilog=BENCH_LINES)
    parser.add_argument("--plan", required=True, help="the bench's plan, build/benches/drive_pcomp.json")
    parser.add_argument("--dir", help="run folder holding pcomp_<mode>.raw (default: $SIGNOFF_DIR)")

    def work():
        args = parser.parse_args(argv)
        return run(args.plan, poststep.run_folder(args.dir, PcompError))

    return poststep.finish("pcomp", PcompError, work)


if __name__ == "__main__":
    sys.exit(main())
