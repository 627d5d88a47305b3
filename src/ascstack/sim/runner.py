"""ngspice runs of the drive benches over the locked corners and mismatch samples."""

import csv
import importlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass, field
from pathlib import Path

from ascstack import KIT
from ascstack.sim import sparams

# the plots list the modes from the highest current down
PLOT_MODES = ("full", "mid", "low")

LIMITS = Path("signoff/drive.limits.toml")
RUN_TIMEOUT = 600
MODELS = "libs.tech/ngspice/models"
SPICEINIT = "libs.tech/ngspice/.spiceinit"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RES_CAP = ("typ", "bcs", "wcs")
CORNER_KEYS = {"name", "process", "vdd", "temp", "res", "cap"}

# top instance of the benches
TOP = "Xdut"

# figure lines of a rendered deck
ECHOED = re.compile(r'^\s*echo\s+"([A-Za-z_]\w*)\s*=\s*\$', re.M)
PRINTED = re.compile(r"^\s*print\s+([A-Za-z_]\w*)\s*$", re.M)
MEASURED = re.compile(r"^\s*meas\s+\w+\s+([A-Za-z_]\w*)\s", re.M)

# ngspice carries on after many errors and drops a malformed element line
# with a warning only, still exiting 0
ERROR_LINE = re.compile(r"^\s*error\b", re.I)
IGNORED_LINE = re.compile(r"is not a valid .* line, ignored", re.I)
FAILED_MEASURE = re.compile(r"^\s*(?:error:\s*measure\s+(\w+)|meas\s+\w+\s+(\w+)\s.*failed!)", re.I)
ABORTED = re.compile(r"simulation\(s\) aborted|simulation interrupted|no simulations run", re.I)


class SimError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bench:
    name: str
    deck: str
    # module of the post step and the figures that it must print
    post: str = ""
    post_figures: tuple = ()
    # the plan that the post step reads, under build/benches
    plan: str = ""
    # measures that fail on a tile without the probed device, as in signoff's may_fail
    may_fail: tuple = ()
    # printed only when those measures succeed, which needs the schematic's device names
    schematic_only: tuple = ()


BENCHES = {
    "op": Bench("op", "drive_op.sp", post="ascstack.sim.terminals",
                post_figures=("dc_terminal_max", "dc_vgs_max", "dc_vgd_max", "dc_vgb_max", "dc_vds_max")),
    "power_up": Bench("power_up", "drive_power_up.sp", may_fail=("ramp_startup_ids", "held_startup_ids"),
                      schematic_only=("startup_end_ua",)),
    "sp": Bench("sp", "drive_sp.sp"),
    "admittance": Bench("admittance", "drive_admittance.sp"),
    "pcomp": Bench("pcomp", "drive_pcomp.sp", post="ascstack.sim.pcomp", plan="drive_pcomp.json",
                   post_figures=("ocp1db_full_dbm", "ocp1db_span_db", "pae_full_pct", "dc_saving_pct")),
    "stress": Bench("stress", "drive_stress.sp", post="ascstack.sim.stress", plan="drive_stress.json",
                    post_figures=("vgs_peak_v", "vgd_peak_v", "vgb_peak_v", "vds_peak_v")),
}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    @property
    def typical(self):
        return self.process == "tt" and self.res == "typ" and self.cap == "typ"

    def describe(self):
        return f"{self.process}, res {self.res}, cap {self.cap}, {self.vdd:g} V, {self.temp:g} C"


@dataclass(frozen=True)
class Task:
    bench: str
    corner: str
    sample: int
    folder: str
    environment: dict
    post: tuple = ()
    required: tuple = ()
    post_required: tuple = ()
    may_fail: tuple = ()
    timeout: float = RUN_TIMEOUT


@dataclass
class Run:
    bench: str
    corner: str
    sample: int
    folder: Path
    figures: dict = field(default_factory=dict)

    @property
    def nominal(self):
        return self.sample == 0


# Requests

def split_list(text, option):
    names = [name.strip() for name in text.split(",")]
    if not text.strip() or any(not name for name in names):
        raise SimError(f"{option} '{text}' has an empty name")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise SimError(f"{option} names {', '.join(repeated)} twice")
    return names


def parse_benches(text):
    names = split_list(text, "--bench")
    for name in names:
        if name not in BENCHES:
            raise SimError(f"unknown bench '{name}'; the built benches are {', '.join(BENCHES)}")
    return [BENCHES[name] for name in names]


def read_corners(path=LIMITS):
    """Every [[corner]] of the limits file by name, in the file's order. Of the rest only the kit is read."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"{path} is missing; ascstack sim reads its corners from there, "
                       "so it runs from the project's root")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SimError(f"{path}: {error}") from None
    if table.get("kit") != KIT:
        raise SimError(f"{path}: kit is {table.get('kit')!r}, ascstack simulates {KIT} only")
    entries = table.get("corner")
    if not isinstance(entries, list) or not entries:
        raise SimError(f"{path} has no [[corner]] entries")

    corners = {}
    for index, entry in enumerate(entries, 1):
        corner = parse_corner(entry, f"{path}: corner {index}")
        if corner.name in corners:
            raise SimError(f"{path}: corner {index}: corner {corner.name} is defined twice")
        corners[corner.name] = corner
    return corners


def parse_corner(entry, where):
    if not isinstance(entry, dict):
        raise SimError(f"{where} is not a table")
    unknown = sorted(set(entry) - CORNER_KEYS)
    if unknown:
        raise SimError(f"{where} has {', '.join(unknown)}, which ascstack sim does not apply")
    name = entry.get("name")
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", name):
        raise SimError(f"{where}: name {name!r} cannot name a run folder")
    process = entry.get("process")
    if process not in PROCESSES:
        raise SimError(f"{where} ({name}): process {process!r} is none of {', '.join(PROCESSES)}")
    values = {}
    for key in ("vdd", "temp"):
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SimError(f"{where} ({name}): {key} {value!r} is not a number")
        values[key] = float(value)
    if values["vdd"] <= 0:
        raise SimError(f"{where} ({name}): vdd {values['vdd']:g} is not positive")
    for key in ("res", "cap"):
        if entry.get(key, "typ") not in RES_CAP:
            raise SimError(f"{where} ({name}): {key} {entry[key]!r} is none of {', '.join(RES_CAP)}")
    return Corner(name, process, values["vdd"], values["temp"], entry.get("res", "typ"), entry.get("cap", "typ"))


def with_crossings(corners, entries):
    """The locked corners followed by the crossings of the operating range, each by its own name."""
    every = dict(corners)
    for index, entry in enumerate(entries, 1):
        crossing = parse_corner(entry, f"crossing {index}")
        if crossing.name in every:
            raise SimError(f"crossing {crossing.name} has the name of a corner that is already defined")
        every[crossing.name] = crossing
    return every


def pick_corners(text, corners):
    if text is None:
        return list(corners.values())
    names = split_list(text, "--corners")
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise SimError(f"unknown corner {', '.join(unknown)}; the known corners and crossings are "
                       f"{', '.join(corners)}")
    return [corners[name] for name in names]


def typical_corner(corners, required=True):
    typical = [corner for corner in corners.values() if corner.typical]
    if len(typical) != 1:
        if not required:
            return None
        raise SimError(f"the limits file has {len(typical)} corners at tt, res typ and cap typ, "
                       "so the mismatch samples have no single typical corner")
    return typical[0]


# Kit

def kit_root(kit):
    if kit != KIT:
        raise SimError(f"unknown kit '{kit}'; ascstack simulates {KIT} only")
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit
    if not (root / SPICEINIT).is_file():
        raise SimError(f"the kit's {root / SPICEINIT} is missing (PDK_ROOT is {root.parent})")
    return root


def lib_sections(root):
    """Sections of each corner library of the kit, by file name."""
    found = {}
    for name in ("cornerMOShv.lib", "cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib"):
        path = root / MODELS / name
        if not path.is_file():
            raise SimError(f"the kit's {path} is missing")
        found[name] = set(re.findall(r"^\s*\.lib\s+(\S+)\s*$", path.read_text(errors="replace"), re.M | re.I))
    return found


def corner_libs(root, corner, sample):
    suffix = "_mismatch" if sample else ""
    models = root / MODELS
    return [(models / "cornerMOShv.lib", f"mos_{corner.process}{suffix}"),
            (models / "cornerMOSlv.lib", f"mos_{corner.process}{suffix}"),
            (models / "cornerRES.lib", f"res_{corner.res}{suffix}"),
            (models / "cornerCAP.lib", f"cap_{corner.cap}{suffix}")]


def check_sections(root, corners, samples):
    available = lib_sections(root)
    draws = [0] + ([1] if samples else [])
    for corner in corners:
        for sample in draws if corner.typical else [0]:
            for path, section in corner_libs(root, corner, sample):
                if section.lower() not in {name.lower() for name in available[path.name]}:
                    raise SimError(f"corner {corner.name}: the kit's {path.name} has no section {section}")


# Decks

def header(root, corner, sample):
    lines = [f"* corner {corner.name}: {corner.describe()}"
             + (f", mismatch sample {sample}" if sample else ", no mismatch")]
    lines += [f".lib {path} {section}" for path, section in corner_libs(root, corner, sample)]
    if sample:
        lines.append(f".option seed={sample}")
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return lines


def compose(bench_text, root, corner, sample, parts, netlist):
    title, _, body = bench_text.partition("\n")
    if not title.strip() or not body.strip():
        raise SimError("the bench deck has no title line or no body")
    includes = [f'.include "{parts}"', f'.include "{netlist}"']
    return "\n".join([title, *header(root, corner, sample), *includes, body.rstrip("\n")]) + "\n"


def deck_figures(text):
    """Figure names that a deck prints, in the order that it prints them."""
    found = []
    for pattern in (ECHOED, PRINTED, MEASURED):
        found += [(match.start(), match.group(1)) for match in pattern.finditer(text)]
    names = []
    for _, name in sorted(found):
        if name not in names:
            names.append(name)
    return names


def required_figures(bench, text, extracted):
    skipped = set(bench.may_fail) | (set(bench.schematic_only) if extracted else set())
    names = [name for name in deck_figures(text) if name not in skipped]
    if not names and not bench.post_figures:
        raise SimError(f"bench {bench.name} prints no figure")
    return names


def post_command(bench, run_folder, build, netlist, modes):
    if not bench.post:
        return ()
    if bench.post == "ascstack.sim.terminals":
        return (sys.executable, "-m", bench.post, "--top", TOP, "--modes", ",".join(modes),
                "--dir", str(run_folder), "--deck", "run.sp", "--cells", str(netlist))
    return (sys.executable, "-m", bench.post, "--plan", str(build / "benches" / bench.plan),
            "--dir", str(run_folder))


def folder_name(corner, sample):
    return f"{corner.name}_sample_{sample}" if sample else corner.name


def plan(benches, corners, samples, typical, build, out, netlist, root, modes, extracted=False):
    """Write one folder per run under out/runs and return the tasks, nominal runs first."""
    build, out = Path(build).resolve(), Path(out).resolve()
    parts = build / "spice" / "bench_parts.spice"
    netlist = Path(netlist).resolve()
    environment = {"PDK_ROOT": str(root.parent), "PDK": root.name}

    # results of an earlier command must not outlive a failed one
    for name in ("results.csv", "runs.csv"):
        (out / name).unlink(missing_ok=True)
    for name in ("plots", "touchstone"):
        if (out / name).exists():
            shutil.rmtree(out / name)
    for table in out.glob("stress_peaks_*.csv"):
        table.unlink()

    tasks = []
    for bench in benches:
        text = (build / "benches" / bench.deck).read_text()
        required = required_figures(bench, text, extracted)
        runs = [(corner, 0) for corner in corners]
        if samples:
            runs += [(typical, sample) for sample in range(1, samples + 1)]

        folder = out / "runs" / bench.name
        if folder.exists():
            shutil.rmtree(folder)
        for corner, sample in runs:
            run_folder = folder / folder_name(corner, sample)
            run_folder.mkdir(parents=True)
            shutil.copy(root / SPICEINIT, run_folder / ".spiceinit")
            (run_folder / "run.sp").write_text(compose(text, root, corner, sample, parts, netlist))
            post = post_command(bench, run_folder, build, netlist, modes)
            tasks.append(Task(bench.name, corner.name, sample, str(run_folder), environment, post,
                              tuple(required), bench.post_figures, bench.may_fail))
    return tasks


# One run

def _tail(path, count=3):
    lines = [line.strip() for line in Path(path).read_text(errors="replace").splitlines() if line.strip()]
    return "; ".join(lines[-count:]) or "no output"


def _errors(path, may_fail):
    found = []
    for number, line in enumerate(Path(path).read_text(errors="replace").splitlines(), 1):
        measure = FAILED_MEASURE.match(line)
        if measure and (measure.group(1) or measure.group(2)) in may_fail:
            continue
        if measure or ERROR_LINE.match(line) or IGNORED_LINE.search(line) or ABORTED.search(line):
            found.append(f"{Path(path).name}:{number}: {line.strip()}")
    return found


def _call(command, folder, log, errors, environment, timeout, what):
    with open(folder / log, "w") as stdout, open(folder / errors, "w") as stderr:
        try:
            result = subprocess.run(command, cwd=folder, stdout=stdout, stderr=stderr,
                                    env={**os.environ, **environment}, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SimError(f"run {folder}: {what} timed out after {timeout:g} s") from None
        except OSError as error:
            raise SimError(f"run {folder}: {what} could not start ({error})") from None
    return result.returncode


def execute(task):
    """One task's deck and post step, and its figures. Any fault raises SimError naming the folder."""
    folder = Path(task.folder)
    try:
        # ngspice's stdout is block-buffered into the log, so its stderr goes to a
        # file of its own to keep an error message from splitting a figure line
        code = _call(["ngspice", "-b", "run.sp"], folder, "run.log", "run.err", task.environment,
                     task.timeout, "ngspice")
        errors = _errors(folder / "run.err", task.may_fail) + _errors(folder / "run.log", task.may_fail)
        if code != 0:
            detail = "; ".join(errors[:3]) or _tail(folder / "run.err")
            raise SimError(f"run {folder}: ngspice exited with {code} ({detail})")
        if errors:
            raise SimError(f"run {folder}: ngspice reported {'; '.join(errors[:3])}")
        figures = sparams.read_log(folder / "run.log", task.required)

        if task.post:
            code = _call(list(task.post), folder, "post.log", "post.err", task.environment, task.timeout,
                         "the post step")
            if code != 0:
                raise SimError(f"run {folder}: the post step exited with {code} ({_tail(folder / 'post.err')})")
            extra = sparams.read_log(folder / "post.log", task.post_required)
            repeated = sorted(set(extra) & set(figures))
            if repeated:
                raise SimError(f"run {folder}: the post step prints {', '.join(repeated)} again")
            figures.update(extra)
    except sparams.SparamError as error:
        raise SimError(f"run {folder}: {error}") from None
    except SimError:
        raise
    except Exception as error:
        raise SimError(f"run {folder}: crashed ({type(error).__name__}: {error})") from None
    return Run(task.bench, task.corner, task.sample, folder, figures)


# Pool

def default_jobs():
    if hasattr(os, "sched_getaffinity"):
        return len(os.sched_getaffinity(0))
    return os.cpu_count() or 1


def run_all(tasks, jobs, advance=lambda: None):
    """Every task on a pool of jobs workers. The first failure cancels the runs not yet
    started, and every failure is then reported together."""
    runs, failures, cancelled = [], [], 0
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(tasks)))) as pool:
        futures = {pool.submit(execute, task): task for task in tasks}
        for future in as_completed(futures):
            if future.cancelled():
                cancelled += 1
                continue
            try:
                runs.append(future.result())
            except SimError as error:
                failures.append(str(error))
            except BrokenProcessPool as error:
                failures.append(f"run {futures[future].folder}: the worker died ({error})")
            if failures:
                for other in futures:
                    other.cancel()
            advance()
    if failures:
        note = f"\n{cancelled} runs were not started" if cancelled else ""
        raise SimError("\n".join(failures) + note)
    order = {task.folder: index for index, task in enumerate(tasks)}
    return sorted(runs, key=lambda run: order[str(run.folder)])


# Results

def summarise(runs, benches, corners):
    """One row per bench, figure, corner and set of runs: the nominal run alone, or the mismatch samples."""
    rows = []
    for bench in benches:
        mine = [run for run in runs if run.bench == bench]
        names = []
        for run in mine:
            names += [name for name in run.figures if name not in names]
        for name in names:
            for corner in corners:
                for nominal in (True, False):
                    picked = [run for run in mine if run.corner == corner and run.nominal == nominal]
                    if not picked:
                        continue
                    values = [run.figures[name] for run in picked if name in run.figures]
                    samples = [run.sample for run in picked]
                    label = "nominal" if nominal else f"mismatch {min(samples)}-{max(samples)}"
                    row = dict(bench=bench, figure=name, corner=corner, runs=label, count=len(values),
                               least=None, mean=None, greatest=None)
                    if values:
                        row.update(least=min(values), mean=sum(values) / len(values), greatest=max(values))
                    rows.append(row)
    return rows


COLUMNS = ("bench", "figure", "corner", "runs", "count", "least", "mean", "greatest")


def write_csv(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: ("" if row[key] is None else row[key]) for key in COLUMNS})
    return path


def write_run_figures(runs, path):
    """Every figure of every run, sample 0 being the nominal run."""
    path = Path(path)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("bench", "corner", "sample", "folder", "figure", "value"))
        for run in runs:
            for name, value in run.figures.items():
                writer.writerow((run.bench, run.corner, run.sample, run.folder, name, value))
    return path


def table_lines(rows):
    def number(value):
        return "-" if value is None else f"{value:.6g}"

    cells = [COLUMNS] + [(row["bench"], row["figure"], row["corner"], row["runs"], str(row["count"]),
                          number(row["least"]), number(row["mean"]), number(row["greatest"])) for row in rows]
    widths = [max(len(line[index]) for line in cells) for index in range(len(COLUMNS))]
    lines = []
    for line in cells:
        text = [f"{value:<{width}}" if index < 4 else f"{value:>{width}}"
                for index, (value, width) in enumerate(zip(line, widths))]
        lines.append("  ".join(text).rstrip())
    return lines


# Plots

PLOT_FUNCTIONS = ("plot_sparams", "plot_spread_histogram", "write_touchstone", "plot_compression",
                  "plot_stress_waveforms")
PLOTTED = ("sp", "pcomp", "stress")

# the waveforms of one side at full-mode OCP1dB, over the last periods
STRESS_PLOT_PERIODS = 3


def load_plots():
    try:
        plots = importlib.import_module("ascstack.sim.plots")
    except ImportError as error:
        raise SimError(f"the plots need ascstack.sim.plots, which cannot be imported ({error})") from None
    missing = [name for name in PLOT_FUNCTIONS if not callable(getattr(plots, name, None))]
    if missing:
        raise SimError(f"ascstack.sim.plots has no {', '.join(missing)}")
    return plots


def write_plots(plots, runs, out, typical, build="build"):
    """PNGs of the nominal runs of each plotted bench, the histogram of the S21 spread over the
    mismatch samples, the Touchstone files of the typical corner and the stress bench's peak tables.
    Returns the files and the notes."""
    out = Path(out)
    written, notes = [], []

    def nominal(bench):
        return {run.corner: run.folder for run in runs if run.bench == bench and run.nominal}

    try:
        sp = nominal("sp")
        if sp:
            written += list(plots.plot_sparams(sp, out / "plots", modes=PLOT_MODES))
            spreads = [run.figures["s21_spread_db"] for run in runs if run.bench == "sp" and not run.nominal]
            if spreads:
                written.append(plots.plot_spread_histogram(spreads, out / "plots" / "sp_s21_spread_mismatch.png"))
            if typical is not None and typical.name in sp:
                written += list(plots.write_touchstone(sp[typical.name], out / "touchstone", modes=PLOT_MODES))
            else:
                notes.append("the typical corner was not run, so no Touchstone files are written")

        pcomp = nominal("pcomp")
        if pcomp:
            written += list(plots.plot_compression(pcomp, out / "plots", modes=PLOT_MODES))

        stress = nominal("stress")
        if stress:
            plan = json.loads((Path(build) / "benches" / BENCHES["stress"].plan).read_text())
            period = 1 / plan["frequency"]
            window = ((plan["periods"] - STRESS_PLOT_PERIODS) * period, plan["periods"] * period)
            top = plan["top"]
            nets = {"drain": plan["drains"][0], "mid node": plan["mids"][0]}
            nets.update({f"CG{weight} gate": f"{top}.cg{weight}_p" for weight in plan["weights"]})
            for folder in stress.values():
                if not (Path(folder) / "stress_peaks.csv").is_file():
                    raise SimError(f"{Path(folder) / 'stress_peaks.csv'} is missing")
            for corner, folder in stress.items():
                written.append(plots.plot_stress_waveforms(folder, out / "plots" / f"stress_{corner}_full_p.png",
                                                           corner, nets, "full", window))
                table = out / f"stress_peaks_{corner}.csv"
                shutil.copy(Path(folder) / "stress_peaks.csv", table)
                written.append(table)
    except Exception as error:
        raise SimError(f"plots: {type(error).__name__}: {error}") from None
    return written, notes
