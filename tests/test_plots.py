import math
from pathlib import Path

import numpy as np
import pytest
import skrf
from matplotlib.figure import Figure

from ascstack.sim import plots, sparams
from ascstack.sim.sparams import SparamError

GRID = np.array([0.5e9, 1e9, 2e9, 2.45e9, 3e9, 6e9])
GAINS = {"low": 3.0, "mid": 4.0, "full": 5.0}
PNG = b"\x89PNG\r\n\x1a\n"


# Inputs

def known_two_port(frequency, gain):
    ghz = np.asarray(frequency) / 1e9
    s = np.zeros((len(ghz), 2, 2), complex)
    s[:, 0, 0] = 0.5 * np.exp(-1j * ghz)
    s[:, 1, 0] = gain / (1 + 1j * ghz / 2)
    s[:, 0, 1] = 0.02 * np.exp(1j * ghz)
    s[:, 1, 1] = 0.4 - 0.05j * ghz
    return s


def write_s2p(path, frequency, s, resistance=100):
    # the layout of ngspice's wrs2p, seven significant digits
    lines = ["!2-port S-parameter file", f"# Hz S RI R {resistance}"]
    for hertz, matrix in zip(frequency, s):
        entries = (matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1])
        lines.append(f" {hertz:e}" + "".join(f"  {z.real:e}  {z.imag:e}" for z in entries))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def run_folder(folder, modes=GAINS, frequency=GRID, scale=1.0):
    for mode in modes:
        write_s2p(folder / f"sp_{mode}.s2p", frequency, known_two_port(frequency, scale * GAINS[mode]))
    return folder


@pytest.fixture
def corners(tmp_path):
    return {"typ": run_folder(tmp_path / "typ"), "slow": run_folder(tmp_path / "slow", scale=0.8)}


@pytest.fixture
def saved(monkeypatch):
    figures = {}
    savefig = Figure.savefig

    def record(figure, path, *args, **kwargs):
        figures[Path(path).name] = figure
        return savefig(figure, path, *args, **kwargs)

    monkeypatch.setattr(Figure, "savefig", record)
    return figures


def lines_by_label(axes):
    return {line.get_label(): line for line in axes.get_lines() if not line.get_label().startswith("_")}


def note(axes, gid):
    texts = [text.get_text() for text in axes.texts if text.get_gid() == gid]
    assert len(texts) == 1
    return texts[0].splitlines()


# S-parameter plots

def test_one_png_per_corner(corners, tmp_path):
    out = tmp_path / "plots"
    written = plots.plot_sparams(corners, out)
    assert written == [out / "sp_typ.png", out / "sp_slow.png"]
    for path in written:
        assert path.read_bytes()[:8] == PNG


@pytest.mark.parametrize("modes", [("low", "full"), ("full", "low")])
def test_curves_are_the_sweeps_of_their_modes(corners, tmp_path, saved, modes):
    plots.plot_sparams(corners, tmp_path / "plots", modes=modes)
    for corner, folder in corners.items():
        figure = saved[f"sp_{corner}.png"]
        gain, stability = figure.axes
        gain_lines, mu_lines = lines_by_label(gain), lines_by_label(stability)
        assert set(gain_lines) == {f"{mode} {name}" for mode in modes for name in ("S21", "S11", "S22")}
        assert set(mu_lines) == set(modes)
        for mode in modes:
            s = sparams.read_touchstone(folder / f"sp_{mode}.s2p").s
            curve = gain_lines[f"{mode} S21"]
            assert np.allclose(curve.get_xdata(), GRID / 1e9)
            assert np.allclose(curve.get_ydata(), sparams.s21_db(s), rtol=1e-12, atol=0)
            assert np.allclose(gain_lines[f"{mode} S11"].get_ydata(), 20 * np.log10(abs(s[:, 0, 0])))
            assert np.allclose(gain_lines[f"{mode} S22"].get_ydata(), 20 * np.log10(abs(s[:, 1, 1])))
            assert np.allclose(mu_lines[mode].get_ydata(), sparams.mu(s), rtol=1e-12, atol=0)
        # the modes differ, so a curve under the wrong label would not pass the checks above
        first, second = (gain_lines[f"{mode} S21"].get_ydata() for mode in modes)
        assert np.all(abs(first - second) > 1)
        for axes in figure.axes:
            assert corner in axes.get_title()
            assert ", ".join(modes) in axes.get_title()


@pytest.mark.parametrize("modes", [("low", "full"), ("full", "low")])
def test_notes_give_s21_at_the_carrier_and_least_mu(corners, tmp_path, saved, modes):
    plots.plot_sparams({"typ": corners["typ"]}, tmp_path / "plots", modes=modes)
    gain, stability = saved["sp_typ.png"].axes
    s21_rows, mu_rows = note(gain, "s21_spot")[1:], note(stability, "mu_least")[1:]
    assert [row.split()[0] for row in s21_rows] == list(modes)
    assert [row.split()[0] for row in mu_rows] == list(modes)
    for mode, s21_row, mu_row in zip(modes, s21_rows, mu_rows):
        s = known_two_port(GRID, GAINS[mode])
        spot = list(GRID).index(2.45e9)
        assert float(s21_row.split()[1]) == pytest.approx(sparams.s21_db(s)[spot], abs=0.006)
        mu = sparams.mu(s)
        least, at_ghz, at_spot = map(float, mu_row.split()[1:])
        assert least == pytest.approx(mu.min(), abs=6e-5)
        assert at_ghz == pytest.approx(GRID[np.argmin(mu)] / 1e9, abs=0.006)
        assert at_spot == pytest.approx(mu[spot], abs=6e-5)


def test_markers_sit_on_the_carrier(corners, tmp_path, saved):
    plots.plot_sparams({"typ": corners["typ"]}, tmp_path / "plots", modes=("mid",))
    gain, _ = saved["sp_typ.png"].axes
    s21 = sparams.s21_db(known_two_port(GRID, GAINS["mid"]))
    points = [line for line in gain.get_lines() if line.get_marker() == "o"]
    assert len(points) == 1
    assert points[0].get_xdata()[0] == pytest.approx(2.45)
    assert points[0].get_ydata()[0] == pytest.approx(s21[3], abs=1e-5)


def test_modes_are_found_in_the_folders(corners, tmp_path, saved):
    plots.plot_sparams(corners, tmp_path / "plots")
    gain, _ = saved["sp_typ.png"].axes
    assert {label.split()[0] for label in lines_by_label(gain)} == set(GAINS)


def test_missing_folder_fails(tmp_path):
    folder = tmp_path / "gone"
    with pytest.raises(SparamError, match=str(folder)):
        plots.plot_sparams({"typ": folder}, tmp_path / "plots")


def test_folder_without_sweeps_fails(tmp_path):
    folder = tmp_path / "typ"
    folder.mkdir()
    (folder / "run.log").write_text("")
    with pytest.raises(SparamError, match=f"{folder} holds no"):
        plots.plot_sparams({"typ": folder}, tmp_path / "plots")


@pytest.mark.parametrize("text, message", [
    ("", "no option line"),
    ("# Hz S RI R 100\n", "no data rows"),
    ("# Hz S RI R 100\n 2.45e9 0.1 0.2 0.3 0.4 0.5 0.6 0.7\n", "8 fields"),
    ("# Hz S RI R 100\n 2.45e9 0.1 0.2 0.3 O.4 0.5 0.6 0.7 0.8\n", "not a number"),
    ("# Hz S RI R 50\n 2.45e9 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8\n", "50 ohm"),
])
def test_empty_or_garbled_file_fails(corners, tmp_path, text, message):
    path = corners["slow"] / "sp_mid.s2p"
    path.write_text(text)
    with pytest.raises(SparamError, match=message) as raised:
        plots.plot_sparams(corners, tmp_path / "plots")
    assert str(path) in str(raised.value)
    assert not (tmp_path / "plots").exists()


@pytest.mark.parametrize("modes", [None, ("low", "mid", "full")])
def test_mode_missing_in_one_corner_fails(corners, tmp_path, modes):
    (corners["slow"] / "sp_mid.s2p").unlink()
    with pytest.raises(SparamError, match=f"{corners['slow']} has no sweep of mode mid"):
        plots.plot_sparams(corners, tmp_path / "plots", modes=modes)
    assert not (tmp_path / "plots").exists()


@pytest.mark.parametrize("grid", [GRID[:-1], np.append(GRID[:-1], 7e9)])
def test_unequal_frequency_grids_fail(tmp_path, grid):
    folder = run_folder(tmp_path / "typ", modes=("low", "mid"))
    write_s2p(folder / "sp_full.s2p", grid, known_two_port(grid, GAINS["full"]))
    with pytest.raises(SparamError, match=f"{folder}: modes full and low were swept on different"):
        plots.plot_sparams({"typ": folder}, tmp_path / "plots")


def test_sweep_without_the_carrier_fails(tmp_path):
    grid = np.array([1e9, 2e9, 3e9])
    folder = run_folder(tmp_path / "typ", modes=("low",), frequency=grid)
    with pytest.raises(SparamError, match=f"{folder}.*no point at 2.45e"):
        plots.plot_sparams({"typ": folder}, tmp_path / "plots")


@pytest.mark.parametrize("folders", [{}, {"../typ": "x"}])
def test_no_corners_or_bad_corner_name_fails(tmp_path, folders):
    if folders:
        folders = {corner: run_folder(tmp_path / "typ") for corner in folders}
    with pytest.raises(SparamError):
        plots.plot_sparams(folders, tmp_path / "plots")


# Mismatch histogram

@pytest.mark.parametrize("values", [[1.52, 1.49, 1.61, 1.55], [1.55, 1.61, 1.49, 1.52]])
def test_histogram_reports_count_least_and_greatest(tmp_path, saved, values):
    path = plots.plot_spread_histogram(values, tmp_path / "spread.png", label="S21 spread (dB)")
    assert path.read_bytes()[:8] == PNG
    axes = saved["spread.png"].axes[0]
    title = axes.get_title()
    assert "4 samples" in title and "least 1.4900" in title and "greatest 1.6100" in title
    assert sum(patch.get_height() for patch in axes.patches) == 4
    assert axes.get_xlabel() == "S21 spread (dB)"


def test_histogram_of_equal_values(tmp_path, saved):
    plots.plot_spread_histogram([1.5, 1.5], tmp_path / "spread.png")
    axes = saved["spread.png"].axes[0]
    assert [patch.get_height() for patch in axes.patches] == [2]


@pytest.mark.parametrize("values, message", [
    ([], "no sample values"),
    ([1.5, math.nan, 1.6], "sample 2 is nan"),
    ([1.5, math.inf], "sample 2 is inf"),
    ([[1.5, 1.6]], "shape"),
    (["1.5", "wide"], "not numbers"),
])
def test_histogram_of_no_or_bad_values_fails(tmp_path, values, message):
    with pytest.raises(SparamError, match=message):
        plots.plot_spread_histogram(values, tmp_path / "spread.png")
    assert not (tmp_path / "spread.png").exists()


# Touchstone copies

def test_copies_read_back_as_the_input(corners, tmp_path):
    out = tmp_path / "touchstone"
    written = plots.write_touchstone(corners["typ"], out, modes=("low", "mid", "full"))
    assert written == [out / f"drive_typ_{mode}.s2p" for mode in ("low", "mid", "full")]
    for mode, path in zip(("low", "mid", "full"), written):
        source = sparams.read_touchstone(corners["typ"] / f"sp_{mode}.s2p")
        copy = sparams.read_touchstone(path, z0=100)
        assert np.array_equal(copy.frequency, source.frequency)
        assert np.allclose(copy.s, source.s, rtol=1e-12, atol=0)
        # the input holds seven significant digits of the known two-port
        assert np.allclose(copy.s, known_two_port(GRID, GAINS[mode]), rtol=1e-6, atol=0)
        network = skrf.Network(str(path))
        assert np.allclose(network.z0, 100)
        assert np.allclose(network.s, source.s, rtol=1e-12, atol=0)
        assert "skrf" in path.read_text().splitlines()[0]


def test_copies_take_the_prefix(corners, tmp_path):
    written = plots.write_touchstone(corners["slow"], tmp_path, prefix="drive_slow")
    assert sorted(path.name for path in written) == ["drive_slow_full.s2p", "drive_slow_low.s2p",
                                                     "drive_slow_mid.s2p"]


def test_copy_of_a_bad_folder_fails(corners, tmp_path):
    (corners["typ"] / "sp_low.s2p").write_text("# Hz S RI R 100\n 1e9 0.1 0.2\n")
    with pytest.raises(SparamError, match=str(corners["typ"] / "sp_low.s2p")):
        plots.write_touchstone(corners["typ"], tmp_path / "touchstone")
    (corners["slow"] / "sp_full.s2p").unlink()
    with pytest.raises(SparamError, match="has no sweep of mode full"):
        plots.write_touchstone(corners["slow"], tmp_path / "touchstone", modes=("low", "full"))
    with pytest.raises(SparamError, match="missing"):
        plots.write_touchstone(tmp_path / "gone", tmp_path / "touchstone")
    assert not (tmp_path / "touchstone").exists()


def test_copy_of_unequal_grids_or_bad_prefix_fails(tmp_path):
    folder = run_folder(tmp_path / "typ", modes=("low",))
    write_s2p(folder / "sp_mid.s2p", GRID[1:], known_two_port(GRID[1:], GAINS["mid"]))
    with pytest.raises(SparamError, match="different frequencies"):
        plots.write_touchstone(folder, tmp_path / "touchstone")
    with pytest.raises(SparamError, match="prefix"):
        plots.write_touchstone(folder, tmp_path / "touchstone", prefix="../drive")


# Compression levels

LEVEL_HEADER = "mode,level_dbm,pin_dbm,pout_dbm,gain_db,pdc_mw,pae_pct"

# level, pin, pout, gain, pdc, pae of each mode, the modes apart in every column
LEVELS = {
    "low": [(-30, -30.2, -18.1, 12.1, 55.0, 0.03), (-6, -6.1, 4.9, 11.0, 58.5, 4.7), (0, -0.1, 9.0, 9.1, 63.0, 11.9)],
    "full": [(-30, -30.1, -16.0, 14.1, 74.0, 0.05), (-6, -6.0, 7.6, 13.6, 76.0, 6.8), (0, 0.0, 12.2, 12.2, 81.5, 19.6)],
}


def write_levels(folder, rows=None, header=LEVEL_HEADER):
    if rows is None:
        rows = [(mode, *level) for mode, levels in LEVELS.items() for level in levels]
    folder.mkdir(parents=True, exist_ok=True)
    lines = [header, *(",".join(map(str, row)) for row in rows)]
    # the post step writes through csv.writer, which ends each row with CR LF
    path = folder / "pcomp_levels.csv"
    path.write_text("".join(f"{line}\r\n" for line in lines), newline="")
    return path


def columns_of(mode):
    names = ("level_dbm", "pin_dbm", "pout_dbm", "gain_db", "pdc_mw", "pae_pct")
    return {name: np.array([level[index] for level in LEVELS[mode]]) for index, name in enumerate(names)}


def test_levels_come_back_per_mode_in_file_order(tmp_path):
    write_levels(tmp_path)
    levels = plots.read_levels(tmp_path)
    assert list(levels) == ["low", "full"]
    for mode in ("low", "full"):
        expected = columns_of(mode)
        assert list(levels[mode]) == list(expected)
        for name, values in expected.items():
            assert np.array_equal(levels[mode][name], values)


def test_interleaved_rows_keep_their_order_within_a_mode(tmp_path):
    rows = [("full", *LEVELS["full"][0]), ("low", *LEVELS["low"][0]), ("full", *LEVELS["full"][1]),
            ("low", *LEVELS["low"][1])]
    write_levels(tmp_path, rows)
    levels = plots.read_levels(tmp_path)
    assert list(levels) == ["full", "low"]
    assert np.array_equal(levels["full"]["pout_dbm"], columns_of("full")["pout_dbm"][:2])
    assert np.array_equal(levels["low"]["pout_dbm"], columns_of("low")["pout_dbm"][:2])


@pytest.mark.parametrize("modes", [("full", "low"), ("low", "full"), ("full",)])
def test_asked_modes_come_back_in_the_asked_order(tmp_path, modes):
    write_levels(tmp_path)
    levels = plots.read_levels(tmp_path, modes)
    assert list(levels) == list(modes)
    for mode in modes:
        assert np.array_equal(levels[mode]["gain_db"], columns_of(mode)["gain_db"])


GOOD_ROW = "low,-30,-30.2,-18.1,12.1,55.0,0.03"


@pytest.mark.parametrize("text, modes, message", [
    (None, None, "is missing"),
    ("", None, "header is not"),
    ("mode,level_dbm,pin_dbm,pout_dbm,gain_db,pdc_mw\r\n" + GOOD_ROW[:-5] + "\r\n", None, "header is not"),
    ("mode, level_dbm, pin_dbm, pout_dbm, gain_db, pdc_mw, pae_pct\r\n" + GOOD_ROW + "\r\n", None, "header is not"),
    (LEVEL_HEADER + "\r\n" + GOOD_ROW + "\r\nlow,-6,-6.1,4.9,11.0,58.5\r\n", None, ":3: 6 fields, 7 expected"),
    (LEVEL_HEADER + "\r\n" + GOOD_ROW + ",1\r\n", None, ":2: 8 fields, 7 expected"),
    (LEVEL_HEADER + "\r\nlow,-30,-30.2,-18.1,l2.1,55.0,0.03\r\n", None, ":2: a value is not a number"),
    (LEVEL_HEADER + "\r\nlow,-30,-30.2,,12.1,55.0,0.03\r\n", None, ":2: a value is not a number"),
    (LEVEL_HEADER + "\r\n", None, "holds no level"),
    (LEVEL_HEADER + "\r\n" + GOOD_ROW + "\r\n", ("full", "low"), "holds no level of mode full"),
])
def test_missing_or_garbled_levels_fail_naming_the_file(tmp_path, text, modes, message):
    path = tmp_path / "pcomp_levels.csv"
    if text is not None:
        path.write_text(text, newline="")
    with pytest.raises(plots.PlotError, match=message) as raised:
        plots.read_levels(tmp_path, modes)
    assert str(path) in str(raised.value)


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_level_that_is_not_finite_fails(tmp_path, value):
    write_levels(tmp_path, [("low", -30, -30.2, -18.1, 12.1, 55.0, value)])
    with pytest.raises(plots.PlotError, match=":2:"):
        plots.read_levels(tmp_path)


# Compression plots

@pytest.fixture
def level_corners(tmp_path):
    write_levels(tmp_path / "typ")
    slow = [(mode, level, pin, pout - 1, gain - 1, pdc, pae / 2)
            for mode, levels in LEVELS.items() for level, pin, pout, gain, pdc, pae in levels]
    write_levels(tmp_path / "slow", slow)
    return {"typ": tmp_path / "typ", "slow": tmp_path / "slow"}


def test_one_compression_png_per_corner(level_corners, tmp_path):
    out = tmp_path / "plots"
    written = plots.plot_compression(level_corners, out, modes=("full", "low"))
    assert written == [out / "pcomp_typ.png", out / "pcomp_slow.png"]
    assert sorted(path.name for path in out.iterdir()) == ["pcomp_slow.png", "pcomp_typ.png"]
    for path in written:
        assert path.read_bytes()[:8] == PNG


@pytest.mark.parametrize("modes", [("full", "low"), ("low", "full")])
def test_compression_panels_hold_each_modes_levels(level_corners, tmp_path, saved, modes):
    plots.plot_compression(level_corners, tmp_path / "plots", modes=modes)
    for corner, folder in level_corners.items():
        levels = plots.read_levels(folder, modes)
        figure = saved[f"pcomp_{corner}.png"]
        assert len(figure.axes) == 3
        for axes, column in zip(figure.axes, ("gain_db", "pae_pct", "pdc_mw")):
            assert [line.get_label() for line in axes.lines] == list(modes)
            for line, mode in zip(axes.lines, modes):
                expected = np.column_stack([levels[mode]["pout_dbm"], levels[mode][column]])
                assert np.array_equal(line.get_xydata(), expected)
        assert corner in figure.axes[0].get_title()


def test_compression_figure_draws_the_levels_given(tmp_path):
    write_levels(tmp_path)
    levels = plots.read_levels(tmp_path)
    gain, pae, supply = plots.compression_figure("typ", levels).axes
    assert np.array_equal(gain.lines[1].get_xydata(), np.column_stack([columns_of("full")["pout_dbm"],
                                                                       columns_of("full")["gain_db"]]))
    assert np.array_equal(pae.lines[0].get_ydata(), columns_of("low")["pae_pct"])
    assert np.array_equal(supply.lines[0].get_ydata(), columns_of("low")["pdc_mw"])


@pytest.mark.parametrize("corner", ["../typ", "typ/slow", "", " typ"])
def test_compression_corner_that_cannot_name_a_file_is_refused(level_corners, tmp_path, corner):
    with pytest.raises(plots.PlotError, match="cannot name a file"):
        plots.plot_compression({corner: level_corners["typ"]}, tmp_path / "plots")
    assert not (tmp_path / "plots").exists()


def test_compression_of_a_bad_corner_writes_nothing(level_corners, tmp_path):
    (level_corners["slow"] / "pcomp_levels.csv").unlink()
    with pytest.raises(plots.PlotError, match=str(level_corners["slow"] / "pcomp_levels.csv")):
        plots.plot_compression(level_corners, tmp_path / "plots")
    with pytest.raises(plots.PlotError, match="no run folders"):
        plots.plot_compression({}, tmp_path / "plots")
    assert not (tmp_path / "plots").exists()


# Stress waveforms

PERIOD = 1 / 2.45e9
STRESS_POINTS = 8
STRESS_NETS = {"drain": "outp", "mid node": "xdut.mid_p", "CG4 gate": "xdut.cg4_p"}


def write_stress_raw(path, periods=4, nets=("outp", "xdut.mid_p", "xdut.cg4_p")):
    """A transient in ngspice's ASCII layout: each net a tone around its own level."""
    time = np.arange(periods * STRESS_POINTS + 1) * PERIOD / STRESS_POINTS
    vectors = {"time": time}
    for index, net in enumerate(nets):
        vectors[f"v({net})"] = 3.3 - index + (0.5 + index) * np.sin(2 * np.pi * time / PERIOD)
    names = list(vectors)
    lines = ["Title: stress plot test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {time.size}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(time.size):
        lines.append(f" {point}\t{time[point]:.16e}")
        lines += [f"\t{vectors[name][point]:.16e}" for name in names[1:]]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return vectors


def test_stress_waveforms_are_the_raw_nets(tmp_path, saved):
    vectors = write_stress_raw(tmp_path / "typ" / "stress_full.raw")
    path = plots.plot_stress_waveforms(tmp_path / "typ", tmp_path / "plots" / "stress_typ_full_p.png", "typ",
                                       STRESS_NETS)
    assert path == tmp_path / "plots" / "stress_typ_full_p.png"
    assert path.read_bytes()[:8] == PNG
    axes = saved["stress_typ_full_p.png"].axes[0]
    assert [line.get_label() for line in axes.lines] == [f"{label} ({net})" for label, net in STRESS_NETS.items()]
    for line, net in zip(axes.lines, STRESS_NETS.values()):
        assert np.allclose(line.get_xdata(), vectors["time"] * 1e9, rtol=1e-15, atol=0)
        assert np.array_equal(line.get_ydata(), vectors[f"v({net})"])
    assert "typ" in axes.get_title()


def test_stress_mode_picks_its_own_file(tmp_path, saved):
    write_stress_raw(tmp_path / "stress_full.raw")
    low = write_stress_raw(tmp_path / "stress_low.raw", periods=2)
    plots.plot_stress_waveforms(tmp_path, tmp_path / "low.png", "typ", {"drain": "outp"}, mode="low")
    assert len(saved["low.png"].axes[0].lines[0].get_xdata()) == low["time"].size


@pytest.mark.parametrize("first, last", [(8, 24), (0, 32), (30, 32)])
def test_stress_window_keeps_the_samples_inside_it(tmp_path, saved, first, last):
    time = write_stress_raw(tmp_path / "stress_full.raw")["time"]
    plots.plot_stress_waveforms(tmp_path, tmp_path / "on.png", "typ", STRESS_NETS, window=(time[first], time[last]))
    assert np.array_equal(saved["on.png"].axes[0].lines[0].get_xdata(), time[first:last + 1] * 1e9)

    # a window just inside either sample leaves both out
    window = (np.nextafter(time[first], np.inf), np.nextafter(time[last], -np.inf))
    plots.plot_stress_waveforms(tmp_path, tmp_path / "in.png", "typ", STRESS_NETS, window=window)
    assert np.array_equal(saved["in.png"].axes[0].lines[0].get_xdata(), time[first + 1:last] * 1e9)


def test_stress_window_past_the_transient_fails(tmp_path):
    time = write_stress_raw(tmp_path / "stress_full.raw")["time"]
    with pytest.raises(plots.PlotError, match="window"):
        plots.plot_stress_waveforms(tmp_path, tmp_path / "late.png", "typ", STRESS_NETS,
                                    window=(time[-1] + PERIOD, time[-1] + 2 * PERIOD))


def test_stress_net_missing_from_the_raw_fails(tmp_path):
    raw = tmp_path / "stress_full.raw"
    write_stress_raw(raw, nets=("outp", "xdut.mid_p"))
    with pytest.raises(plots.PlotError, match=r"no vector v\(xdut\.cg4_p\)") as raised:
        plots.plot_stress_waveforms(tmp_path, tmp_path / "plots" / "stress.png", "typ", STRESS_NETS)
    assert str(raw) in str(raised.value)
    assert not (tmp_path / "plots").exists()


def test_stress_raw_missing_or_cut_short_fails(tmp_path):
    raw = tmp_path / "stress_full.raw"
    with pytest.raises(plots.PlotError, match=f"{raw} is missing"):
        plots.plot_stress_waveforms(tmp_path, tmp_path / "plots" / "stress.png", "typ", STRESS_NETS)
    write_stress_raw(raw)
    raw.write_text("\n".join(raw.read_text().splitlines()[:-3]) + "\n")
    with pytest.raises(plots.PlotError, match=f"{raw}: holds 32 of the 33 points"):
        plots.plot_stress_waveforms(tmp_path, tmp_path / "plots" / "stress.png", "typ", STRESS_NETS)
    assert not (tmp_path / "plots").exists()
