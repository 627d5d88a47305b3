"""PNG plots and Touchstone copies of the sp bench's run folders."""

import math
import re
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator

from ascstack.sim import pcomp, sparams
from ascstack.sim.sparams import SparamError

Z0 = 100.0
SPOT = 2.45e9
SWEEP_FILE = re.compile(r"^sp_([A-Za-z][A-Za-z0-9_]*)\.s2p$")
PLAIN_NAME = re.compile(r"^[A-Za-z0-9][A-Za-z0-9_.-]*$")

# one line style per parameter, one colour per mode
PARAMETERS = (("S21", (1, 0), "-"), ("S11", (0, 0), "--"), ("S22", (1, 1), ":"))


class PlotError(SparamError):
    pass


# Run folders

def _plain(name, what):
    if not PLAIN_NAME.match(str(name)):
        raise PlotError(f"{what} '{name}' cannot name a file")
    return str(name)


def _modes_in(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"run folder {folder} is missing")
    names = (path.name for path in folder.iterdir())
    found = sorted(match.group(1) for match in map(SWEEP_FILE.match, names) if match)
    if not found:
        raise PlotError(f"run folder {folder} holds no sp_<mode>.s2p file")
    return found


def read_sweeps(folder, modes=None, z0=Z0):
    """Each mode's sweep of one run folder as {mode: TwoPort}, in the order of modes.

    Every mode must share one frequency grid, because the modes are drawn and
    compared point by point.
    """
    folder = Path(folder)
    if modes is None:
        modes = _modes_in(folder)
    elif not folder.is_dir():
        raise PlotError(f"run folder {folder} is missing")
    modes = list(modes)
    if not modes:
        raise PlotError(f"no modes asked of {folder}")

    sweeps = {}
    for mode in modes:
        path = folder / f"sp_{mode}.s2p"
        if not path.is_file():
            raise PlotError(f"run folder {folder} has no sweep of mode {mode} ({path.name})")
        sweeps[mode] = sparams.read_touchstone(path, z0=z0)

    first, grid = modes[0], sweeps[modes[0]].frequency
    for mode in modes[1:]:
        frequency = sweeps[mode].frequency
        if frequency.shape != grid.shape or not np.allclose(frequency, grid, rtol=1e-9, atol=0):
            raise PlotError(f"run folder {folder}: modes {first} and {mode} were swept on different frequencies")
    return sweeps


def _modes_of_corners(folders_by_corner, modes):
    if modes is not None:
        return list(modes)
    found = []
    for folder in folders_by_corner.values():
        for mode in _modes_in(folder):
            if mode not in found:
                found.append(mode)
    return found


# S-parameters and mu

def _spot(source, frequency, values):
    try:
        return sparams.at_frequency(frequency, values, SPOT)
    except SparamError as error:
        raise PlotError(f"{source}: {error}") from None


def sparam_figure(corner, sweeps, source="sweeps"):
    """One corner's figure: S21, S11 and S22 in dB above mu, every mode on both panels."""
    figure = Figure(figsize=(9, 8), layout="constrained")
    FigureCanvasAgg(figure)
    gain, stability = figure.subplots(2, 1, sharex=True, height_ratios=(3, 2))
    colours = [f"C{index}" for index in range(len(sweeps))]

    gain_notes = [f"S21 at {SPOT / 1e9:g} GHz"]
    mu_notes = [f"{'mu':6}{'least':>8}{'GHz':>7}{f'at {SPOT / 1e9:g} GHz':>13}"]
    for colour, (mode, sweep) in zip(colours, sweeps.items()):
        ghz = sweep.frequency / 1e9
        with np.errstate(divide="ignore"):
            for name, (row, column), style in PARAMETERS:
                decibels = 20 * np.log10(abs(sweep.s[:, row, column]))
                gain.plot(ghz, decibels, style, color=colour, label=f"{mode} {name}")

        s21 = sparams.s21_db(sweep.s)
        s21_spot = _spot(source, sweep.frequency, s21)
        gain.plot([SPOT / 1e9], [s21_spot], "o", color=colour)
        gain_notes.append(f"{mode:6}{s21_spot:7.2f} dB")

        mu = sparams.mu(sweep.s)
        stability.plot(ghz, mu, "-", color=colour, label=mode)
        mu_spot = _spot(source, sweep.frequency, mu)
        stability.plot([SPOT / 1e9], [mu_spot], "o", color=colour)
        lowest = sparams.least(mu, sweep.frequency)
        mu_notes.append(f"{mode:6}{lowest.value:8.4f}{lowest.frequency / 1e9:7.2f}{mu_spot:13.4f}")

    # the 2.45 GHz line marks the carrier, not a limit
    for axes in (gain, stability):
        axes.axvline(SPOT / 1e9, color="0.6", linewidth=0.8, linestyle="-.")
        axes.grid(True, alpha=0.3)
    box = dict(boxstyle="round", facecolor="white", alpha=0.85)
    gain.text(0.99, 0.97, "\n".join(gain_notes), transform=gain.transAxes, ha="right", va="top",
              family="monospace", fontsize=8, bbox=box, gid="s21_spot")
    stability.text(0.99, 0.95, "\n".join(mu_notes), transform=stability.transAxes, ha="right", va="top",
                   family="monospace", fontsize=8, bbox=box, gid="mu_least")

    gain.set_ylabel("magnitude (dB)")
    gain.legend(ncol=len(sweeps), fontsize=8, loc="lower left")
    stability.set_ylabel("mu")
    stability.set_xlabel("frequency (GHz)")
    stability.legend(fontsize=8, loc="upper left")
    gain.set_title(f"sp, corner {corner}, modes {', '.join(sweeps)}: |S21|, |S11|, |S22|")
    stability.set_title(f"Edwards-Sinsky mu, corner {corner}, modes {', '.join(sweeps)}")
    return figure


def plot_sparams(folders_by_corner, out_dir, modes=None, z0=Z0):
    """One PNG per corner, sp_<corner>.png, from the sp_<mode>.s2p files of its run folder.

    Without modes, every mode found in any folder must be in every folder.
    Every folder is read before a file is written, so a bad folder leaves no plots.
    """
    if not folders_by_corner:
        raise PlotError("no run folders to plot")
    modes = _modes_of_corners(folders_by_corner, modes)
    read = {}
    for corner, folder in folders_by_corner.items():
        _plain(corner, "corner")
        read[corner] = (folder, read_sweeps(folder, modes, z0))

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for corner, (folder, sweeps) in read.items():
        figure = sparam_figure(corner, sweeps, folder)
        path = out_dir / f"sp_{corner}.png"
        figure.savefig(path, dpi=120)
        written.append(path)
    return written


# Mismatch spread

def plot_spread_histogram(values, path, label="S21 spread (dB)"):
    """Histogram of one figure over the mismatch samples, one value per sample."""
    try:
        values = np.asarray(values, float)
    except (TypeError, ValueError):
        raise PlotError(f"{label}: the sample values are not numbers") from None
    if values.ndim != 1:
        raise PlotError(f"{label}: sample values of shape {values.shape}, one value per sample expected")
    if values.size == 0:
        raise PlotError(f"{label}: no sample values")
    bad = np.flatnonzero(~np.isfinite(values))
    if bad.size:
        raise PlotError(f"{label}: sample {bad[0] + 1} is {values[bad[0]]}")

    figure = Figure(figsize=(7, 4.5), layout="constrained")
    FigureCanvasAgg(figure)
    axes = figure.subplots()
    # a single value or equal values would leave numpy no width for the bins
    if values.min() == values.max():
        bins = 1
    else:
        bins = min(max(int(math.sqrt(values.size)), 5), 40)
    axes.hist(values, bins=bins, color="C0", edgecolor="white")
    axes.set_xlabel(label)
    axes.set_ylabel("samples")
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_title(f"{label}: {values.size} samples, least {values.min():.4f}, greatest {values.max():.4f}")
    axes.grid(True, alpha=0.3)

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    return path


# Touchstone copies

def write_touchstone(folder, out_dir, prefix="drive_typ", modes=None, z0=Z0):
    """Every mode's sweep of a run folder written again by scikit-rf as <prefix>_<mode>.s2p.

    The files are read with z0 held first, so each copy carries the bench's
    reference impedance in its option line.
    """
    _plain(prefix, "prefix")
    sweeps = read_sweeps(folder, modes, z0)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for mode, sweep in sweeps.items():
        name = f"{prefix}_{mode}"
        sparams.to_network(sweep, name=name).write_touchstone(filename=f"{name}.s2p", dir=out_dir)
        path = out_dir / f"{name}.s2p"
        if not path.is_file():
            raise PlotError(f"scikit-rf wrote no {path}")
        written.append(path)
    return written


# Compression

LEVEL_COLUMNS = pcomp.TABLE_COLUMNS


def read_levels(folder, modes=None):
    """The pcomp post step's pcomp_levels.csv of a run folder, as {mode: {column: array}}."""
    path = Path(folder) / pcomp.TABLE_FILE
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    rows = path.read_text().splitlines()
    if not rows or tuple(rows[0].split(",")) != LEVEL_COLUMNS:
        raise PlotError(f"{path}: header is not {','.join(LEVEL_COLUMNS)}")
    found = {}
    for number, line in enumerate(rows[1:], 2):
        fields = line.split(",")
        if len(fields) != len(LEVEL_COLUMNS):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, {len(LEVEL_COLUMNS)} expected")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise PlotError(f"{path}:{number}: a value is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}:{number}: a value is not finite")
        found.setdefault(fields[0], []).append(values)
    if not found:
        raise PlotError(f"{path} holds no level")
    missing = [mode for mode in modes or () if mode not in found]
    if missing:
        raise PlotError(f"{path} holds no level of mode {', '.join(missing)}")
    picked = modes or list(found)
    return {mode: {name: np.array([row[index] for row in found[mode]])
                   for index, name in enumerate(LEVEL_COLUMNS[1:])} for mode in picked}


def compression_figure(corner, levels):
    """Gain, PAE and supply power against output power, one colour per mode."""
    figure = Figure(figsize=(8, 9), layout="constrained")
    FigureCanvasAgg(figure)
    panels = figure.subplots(3, 1, sharex=True)
    for index, (mode, sweep) in enumerate(levels.items()):
        for axes, column in zip(panels, ("gain_db", "pae_pct", "pdc_mw")):
            axes.plot(sweep["pout_dbm"], sweep[column], "o-", color=f"C{index}", markersize=3, label=mode)
    for axes, label in zip(panels, ("gain (dB)", "PAE (%)", "supply power (mW)")):
        axes.set_ylabel(label)
        axes.grid(True, alpha=0.3)
    panels[0].legend(fontsize=8)
    panels[-1].set_xlabel("output power into 100 ohm differential (dBm)")
    panels[0].set_title(f"pcomp, corner {corner}: stepped 2.45 GHz tone, modes {', '.join(levels)}")
    return figure


def plot_compression(folders_by_corner, out_dir, modes=None):
    """One PNG per corner, pcomp_<corner>.png, from the levels that the post step wrote."""
    if not folders_by_corner:
        raise PlotError("no run folders to plot")
    read = {_plain(corner, "corner"): read_levels(folder, modes) for corner, folder in folders_by_corner.items()}
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for corner, levels in read.items():
        path = out_dir / f"pcomp_{corner}.png"
        compression_figure(corner, levels).savefig(path, dpi=120)
        written.append(path)
    return written


# Stress

def plot_stress_waveforms(folder, path, corner, nets, mode="full", window=None):
    """Node waveforms of one mode's exact-drive transient (stress_<mode>.raw), in ns against V.

    nets maps a label to a net name as the raw names it, e.g. {"drain": "outp"}.
    """
    from ascstack.sim import rawfile

    try:
        plot = rawfile.read(Path(folder) / f"stress_{mode}.raw")
        time = np.array(plot["time"])
        waves = {label: np.array(plot[f"v({net})"]) for label, net in nets.items()}
    except rawfile.RawError as error:
        raise PlotError(str(error)) from None
    shown = np.ones(time.size, bool) if window is None else (time >= window[0]) & (time <= window[1])
    if not shown.any():
        raise PlotError(f"{Path(folder) / f'stress_{mode}.raw'}: no sample inside the window "
                        f"{window[0]:g} to {window[1]:g} s")

    figure = Figure(figsize=(9, 5), layout="constrained")
    FigureCanvasAgg(figure)
    axes = figure.subplots()
    for index, (label, wave) in enumerate(waves.items()):
        axes.plot(time[shown] * 1e9, wave[shown], color=f"C{index}", label=f"{label} ({nets[label]})")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("node voltage (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"stress, corner {corner}, {mode} mode at its OCP1dB drive")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    return path
