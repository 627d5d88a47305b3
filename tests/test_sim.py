import csv
import dataclasses
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest
from click.testing import CliRunner

from ascstack.block import drive as tile
from ascstack.cli import main
from ascstack.design import bias
from ascstack.sim import runner
from helpers import drive_build

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sim"
LIMITS = ROOT / "signoff" / "drive.limits.toml"
KIT_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


def sim(*arguments):
    return CliRunner().invoke(main, ["sim", "drive", *map(str, arguments)])


def results(out):
    with open(out / "results.csv", newline="") as handle:
        return list(csv.DictReader(handle))


def figures_by_run(out):
    found = {}
    with open(out / "runs.csv", newline="") as handle:
        for row in csv.DictReader(handle):
            found.setdefault((row["bench"], row["corner"], int(row["sample"])), {})[row["figure"]] = float(row["value"])
    return found


def locked_corners():
    return {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}


# Refusals

REFUSED = [
    (["--bench", "op", "--corners", "nocorner"], "unknown corner nocorner"),
    (["--bench", "nobench"], "unknown bench 'nobench'"),
    (["--bench", "sp,nostress"], "unknown bench 'nostress'"),
    (["--bench", "op", "--mc", "0"], "--mc 0"),
    (["--bench", "op", "--mc", "-3"], "--mc -3"),
    (["--bench", "op", "--jobs", "0"], "--jobs 0"),
    (["--bench", "op", "--jobs", "-1"], "--jobs -1"),
    (["--bench", "op", "--kit", "nokit"], "unknown kit 'nokit'"),
    (["--bench", "op,op"], "names op twice"),
    (["--bench", "op,,sp"], "empty name"),
    (["--bench", "op", "--corners", "typ,typ"], "names typ twice"),
    (["--bench", "op", "--corners", "slow,fast", "--mc", "2"], "typical corner typ"),
    (["--bench", "op", "--extracted", "tests/cases/sim/nosuch.spice"], "is not a file"),
]


@pytest.mark.parametrize("arguments, message", REFUSED)
def test_refusal_writes_nothing(tmp_path, arguments, message):
    build, out = tmp_path / "build", tmp_path / "out"
    result = sim(*arguments, "--build", build, "--out", out)
    assert result.exit_code == 1, result.output
    assert message in result.output
    assert not build.exists() and not out.exists()


def test_refusal_without_ngspice(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    result = sim("--bench", "op", "--build", tmp_path / "build", "--out", tmp_path / "out")
    assert result.exit_code == 1
    assert "ngspice is not on PATH" in result.output
    assert not (tmp_path / "build").exists()


def test_refusal_without_plots_module(tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "ascstack.sim.plots", None)
    result = sim("--bench", "sp", "--build", tmp_path / "build", "--out", tmp_path / "out")
    assert result.exit_code == 1
    assert "ascstack.sim.plots" in result.output
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("case, message", [
    ("garbled", "drive.limits.toml: Illegal character"),
    ("unknown_key", "has hbt, which ascstack sim does not apply"),
    ("bad_process", "process 'typical'"),
    ("bad_res", "res 'high'"),
    ("no_vdd", "vdd '3.3' is not a number"),
    ("wrong_kit", "kit is 'nokit'"),
    ("no_corner", "no [[corner]] entries"),
    ("twice", "corner typ is defined twice"),
])
def test_limits_file_that_cannot_be_read_is_refused(tmp_path, monkeypatch, case, message):
    (tmp_path / "signoff").mkdir()
    shutil.copy(CASES / f"{case}.limits.toml", tmp_path / "signoff" / "drive.limits.toml")
    monkeypatch.chdir(tmp_path)
    result = sim("--bench", "op", "--build", tmp_path / "build", "--out", tmp_path / "out")
    assert result.exit_code == 1
    assert message in result.output
    assert not (tmp_path / "build").exists()


def test_missing_limits_file_is_refused(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    result = sim("--bench", "op", "--build", tmp_path / "build")
    assert result.exit_code == 1
    assert "signoff/drive.limits.toml is missing" in result.output
    assert not (tmp_path / "build").exists()


# Corners and decks

def test_corners_are_the_locked_ones():
    corners = runner.read_corners(LIMITS)
    assert list(corners) == list(locked_corners())
    for name, entry in locked_corners().items():
        corner = corners[name]
        assert (corner.process, corner.vdd, corner.temp) == (entry["process"], entry["vdd"], entry["temp"])
        assert (corner.res, corner.cap) == (entry.get("res", "typ"), entry.get("cap", "typ"))
    assert runner.typical_corner(corners).name == "typ"


def test_sections_come_from_the_kit():
    runner.check_sections(KIT_ROOT, list(runner.read_corners(LIMITS).values()), 2)
    with pytest.raises(runner.SimError, match="cornerRES.lib has no section res_nosuch"):
        runner.check_sections(KIT_ROOT, [runner.Corner("odd", "ss", 3.0, 85, res="nosuch")], 0)


def test_header_of_a_sample_and_a_nominal_run():
    corners = runner.read_corners(LIMITS)
    nominal = runner.header(KIT_ROOT, corners["slow"], 0)
    sample = runner.header(KIT_ROOT, corners["typ"], 7)
    assert not any("seed" in line or "_mismatch" in line for line in nominal)
    assert ".option seed=7" in sample
    assert sum(line.endswith("_mismatch") for line in sample) == 4
    assert nominal[-2:] == [".temp 85", ".param vdd=3"]


def test_figures_each_bench_must_print(tmp_path):
    array, sized = tile.plan("1,2,4", "low=101,mid=110,full=111")
    tile.render(array, sized, tmp_path)
    tile.render_benches(array, sized, tmp_path)
    deck = {name: (tmp_path / "benches" / bench.deck).read_text() for name, bench in runner.BENCHES.items()}

    sp = runner.required_figures(runner.BENCHES["sp"], deck["sp"], False)
    for name in ("s21_min_db", "s21_spread_db", "mu_min"):
        assert name in sp
    for mode in sized.modes:
        for name in ("s21_db", "s11_db", "s22_db", "mu_min", "mu_ghz", "en1_v"):
            assert f"{mode}_{name}" in sp

    power_up = runner.required_figures(runner.BENCHES["power_up"], deck["power_up"], False)
    assert "ramp_startup_ids" not in power_up and "held_startup_ids" not in power_up
    assert {"ramp_end_ua", "held_end_ua", "ramp_t90_us", "power_up_ratio", "startup_end_ua"} <= set(power_up)
    extracted = runner.required_figures(runner.BENCHES["power_up"], deck["power_up"], True)
    assert "startup_end_ua" not in extracted and "power_up_ratio" in extracted

    op = runner.required_figures(runner.BENCHES["op"], deck["op"], False)
    assert op[-1] == "parked_fraction" and "full_von_v" in op
    assert runner.required_figures(runner.BENCHES["admittance"], deck["admittance"], False) == [
        "drain_g_ms", "drain_b_ms", "pin_g_ms", "pin_b_ms"]


def test_a_deck_that_prints_nothing_is_refused():
    with pytest.raises(runner.SimError, match="prints no figure"):
        runner.required_figures(runner.BENCHES["sp"], "* title\n.control\nop\n.endc\n.end\n", False)


# Log reading

def test_error_lines_and_failed_measures(tmp_path):
    log = tmp_path / "run.err"
    log.write_text("Note: Starting dynamic gmin stepping\n"
                   "Warning: singular matrix:  check node xdut.xcinp1.1\n"
                   "Error: measure  ramp_startup_ids  find(AT) : out of interval\n"
                   " meas tran held_startup_ids find @n.x[ids] at=20u failed!\n")
    assert runner._errors(log, ("ramp_startup_ids", "held_startup_ids")) == []
    assert len(runner._errors(log, ("ramp_startup_ids",))) == 1
    assert len(runner._errors(log, ())) == 2

    log.write_text("Warning: 'rload_p loadp' is not a valid resistor instance line, ignored!\n"
                   "Error: RHS \"nosuch * 1e3\" invalid\n"
                   "doAnalyses: iteration limit reached; run simulation(s) aborted\n")
    assert len(runner._errors(log, ())) == 3


def case_task(tmp_path, deck, required=("top_v",), may_fail=(), timeout=60, post=()):
    folder = tmp_path / "runs" / "case" / "typ"
    folder.mkdir(parents=True)
    shutil.copy(CASES / deck, folder / "run.sp")
    return runner.Task("case", "typ", 0, str(folder), {}, tuple(post), tuple(required),
                       ("extra_v",) if post else (), tuple(may_fail), timeout)


def test_case_deck_gives_its_figures(tmp_path):
    need_ngspice()
    run = runner.execute(case_task(tmp_path, "figures.sp", ("top_v", "middle_v")))
    assert run.figures == {"top_v": 1.0, "middle_v": 0.5}


def test_missing_figure_fails_and_names_the_run(tmp_path):
    need_ngspice()
    task = case_task(tmp_path, "figures.sp", ("top_v", "bottom_v"))
    with pytest.raises(runner.SimError, match=re.escape(task.folder) + ".*no figure bottom_v"):
        runner.execute(task)


def test_unparsed_line_fails_and_names_the_run(tmp_path):
    need_ngspice()
    task = case_task(tmp_path, "unparsed.sp")
    with pytest.raises(runner.SimError, match=re.escape(task.folder) + ".*top_v: '1.2.3' is not a number"):
        runner.execute(task)


def test_time_out_fails_and_names_the_run(tmp_path):
    need_ngspice()
    task = case_task(tmp_path, "endless.sp", timeout=2)
    with pytest.raises(runner.SimError, match=re.escape(task.folder) + ": ngspice timed out after 2 s"):
        runner.execute(task)


def test_failed_measure_fails_unless_the_bench_expects_it(tmp_path):
    need_ngspice()
    task = case_task(tmp_path / "strict", "measure.sp")
    with pytest.raises(runner.SimError, match=re.escape(task.folder) + ".*late_v"):
        runner.execute(task)
    assert runner.execute(case_task(tmp_path / "tolerant", "measure.sp", may_fail=("late_v",))).figures == {
        "top_v": 1.0}


def test_failed_post_step_names_the_run(tmp_path):
    need_ngspice()
    post = (sys.executable, "-c", "import sys; print('extra_v = 1'); sys.exit(3)")
    task = case_task(tmp_path, "figures.sp", post=post)
    with pytest.raises(runner.SimError, match=re.escape(task.folder) + ": the post step exited with 3"):
        runner.execute(task)

    post = (sys.executable, "-c", "print('other_v = 1')")
    task = case_task(tmp_path / "quiet", "figures.sp", post=post)
    with pytest.raises(runner.SimError, match=re.escape(task.folder) + ".*no figure extra_v"):
        runner.execute(task)


# Results

def test_summary_is_the_same_in_either_order():
    def runs(values):
        made = [runner.Run("op", "typ", 0, Path("typ"), {"a_v": 2.0})]
        made += [runner.Run("op", "typ", index, Path(f"s{index}"), {"a_v": value})
                 for index, value in enumerate(values, 1)]
        return made

    for values in ([1.0, 3.0, 5.0], [5.0, 3.0, 1.0], [3.0, 5.0, 1.0]):
        nominal, samples = runner.summarise(runs(values), ["op"], ["typ"])
        assert (nominal["runs"], nominal["count"], nominal["least"], nominal["greatest"]) == ("nominal", 1, 2.0, 2.0)
        assert samples["runs"] == "mismatch 1-3" and samples["count"] == 3
        assert (samples["least"], samples["mean"], samples["greatest"]) == (1.0, 3.0, 5.0)


def test_summary_counts_a_figure_some_runs_lack():
    made = [runner.Run("power_up", "typ", index, Path(str(index)), figures)
            for index, figures in ((1, {"a_v": 1.0, "b_v": 4.0}), (2, {"a_v": 2.0}))]
    rows = runner.summarise(made, ["power_up"], ["typ"])
    assert [(row["figure"], row["count"], row["least"]) for row in rows] == [("a_v", 2, 1.0), ("b_v", 1, 4.0)]


def test_default_jobs_are_the_cores_present():
    expected = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count()
    assert runner.default_jobs() == expected


# Whole runs

@pytest.fixture(scope="module")
def op_runs(tmp_path_factory):
    """The op bench at every corner with two samples, once on one job and twice on two."""
    need_ngspice()
    base = tmp_path_factory.mktemp("sim_op")
    outs = []
    for index, jobs in enumerate((1, 2, 2)):
        out = base / f"out{index}"
        result = sim("--bench", "op", "--corners", "typ,slow,fast", "--mc", 2, "--jobs", jobs,
                     "--build", base / "build", "--out", out)
        assert result.exit_code == 0, result.output
        outs.append(out)
    return outs


def test_jobs_and_repeats_give_equal_figures(op_runs):
    one, two, again = (figures_by_run(out) for out in op_runs)
    assert set(one) == {("op", corner, 0) for corner in ("typ", "slow", "fast")} | {
        ("op", "typ", 1), ("op", "typ", 2)}
    assert one == two == again
    assert results(op_runs[0]) == results(op_runs[1]) == results(op_runs[2])


def test_samples_draw_their_own_mismatch(op_runs):
    found = figures_by_run(op_runs[0])
    nominal, first, second = (found[("op", "typ", sample)] for sample in (0, 1, 2))
    assert first["full_cs_ma"] != second["full_cs_ma"]
    assert first["full_cs_ma"] != nominal["full_cs_ma"]


def test_results_table_rows(op_runs):
    rows = results(op_runs[0])
    keys = [(row["figure"], row["corner"], row["runs"]) for row in rows]
    assert len(keys) == len(set(keys))
    assert ("full_von_v", "typ", "mismatch 1-2") in keys
    assert ("dc_terminal_max", "fast", "nominal") in keys
    for row in rows:
        assert int(row["count"]) == (1 if row["runs"] == "nominal" else 2)
        assert float(row["least"]) <= float(row["mean"]) <= float(row["greatest"])


def lib_lines(deck):
    return [line.split()[1:] for line in deck.splitlines() if line.startswith(".lib ")]


def check_run_folders(out, bench, expected):
    corners = locked_corners()
    folders = sorted(path for path in (out / "runs" / bench).iterdir())
    assert sorted(folder.name for folder in folders) == sorted(expected)
    for folder in folders:
        name, _, sample = folder.name.partition("_sample_")
        sample = int(sample or 0)
        entry = corners[name]
        suffix = "_mismatch" if sample else ""
        models = KIT_ROOT / "libs.tech/ngspice/models"
        deck = (folder / "run.sp").read_text()
        assert lib_lines(deck) == [
            [str(models / "cornerMOShv.lib"), f"mos_{entry['process']}{suffix}"],
            [str(models / "cornerMOSlv.lib"), f"mos_{entry['process']}{suffix}"],
            [str(models / "cornerRES.lib"), f"res_{entry.get('res', 'typ')}{suffix}"],
            [str(models / "cornerCAP.lib"), f"cap_{entry.get('cap', 'typ')}{suffix}"]]
        assert re.findall(r"^\.option seed=(\d+)$", deck, re.M) == ([str(sample)] if sample else [])
        assert [float(value) for value in re.findall(r"^\.temp (\S+)$", deck, re.M)] == [entry["temp"]]
        assert [float(value) for value in re.findall(r"^\.param vdd=(\S+)$", deck, re.M)] == [entry["vdd"]]
        assert (folder / ".spiceinit").read_text() == (KIT_ROOT / "libs.tech/ngspice/.spiceinit").read_text()


def test_each_op_deck_names_its_own_corner(op_runs):
    check_run_folders(op_runs[0], "op", ["typ", "slow", "fast", "typ_sample_1", "typ_sample_2"])


def test_on_level_and_current_move_in_the_corners_own_order(op_runs):
    # The on level follows the replica's mid node, so it rises with a slow
    # device and falls with a fast one (2.49, 2.34 and 2.20 V). With the MOS
    # sections left at tt it moves by 2 mV at most, so the step must be 50 mV.
    # The CS current falls at slow and rises at fast (21.5, 22.2, 23.3 mA),
    # and turns round when only the rppd sections are left at typ.
    found = figures_by_run(op_runs[0])
    corners = locked_corners()
    typ, slow, fast = (found[("op", name, 0)] for name in ("typ", "slow", "fast"))
    for name, figures in (("typ", typ), ("slow", slow), ("fast", fast)):
        assert figures["full_en1_v"] == pytest.approx(corners[name]["vdd"], abs=1e-3)
    assert slow["full_von_v"] - typ["full_von_v"] > 0.05
    assert typ["full_von_v"] - fast["full_von_v"] > 0.05
    assert slow["full_cs_ma"] < typ["full_cs_ma"] < fast["full_cs_ma"]


@pytest.fixture(scope="module")
def power_up_runs(tmp_path_factory):
    need_ngspice()
    base = tmp_path_factory.mktemp("sim_power_up")
    result = sim("--bench", "power_up", "--corners", "typ,slow", "--build", base / "build", "--out", base / "out")
    assert result.exit_code == 0, result.output
    return base / "out"


def test_each_power_up_deck_names_its_own_corner(power_up_runs):
    check_run_folders(power_up_runs, "power_up", ["typ", "slow"])


def rsh_rppd(section):
    text = (KIT_ROOT / "libs.tech/ngspice/models/cornerRES.lib").read_text()
    body = re.search(rf"^\.LIB {section}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I).group(1)
    return float(re.search(r"\.param\s+rsh_rppd\s*=\s*(\S+)", body).group(1))


def reference_ohms(corner):
    """The reference's rppd at a corner, from the sheet resistance and the model's temperature terms."""
    drawn = bias.Bias.ref_resistor
    dt = corner.temp - tile.RPPD_TNOM
    body = rsh_rppd(f"res_{corner.res}") * drawn.l / (drawn.w + tile.RPPD_DW)
    ends = 2 * tile.RPPD_END / drawn.w
    return body * (1 + tile.RPPD_TC1 * dt + tile.RPPD_TC2 * dt ** 2) + ends * (1 + tile.RPPD_TC1_END * dt)


def fitted_k(corner, folder):
    """k' of a 10u/1u sg13_hv_nmos at the corner, by the square-law fit that gave KN at tt (study/startup)."""
    folder.mkdir(parents=True)
    shutil.copy(KIT_ROOT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    deck = ["* square-law fit", *runner.header(KIT_ROOT, corner, 0),
            "vdn dn 0 1.5", "vgn gn 0 0", "xmn dn gn 0 0 sg13_hv_nmos w=10u l=1u",
            ".control", "set num_threads=1", "dc vgn 0 1.6 0.01", "let root = sqrt(-i(vdn))",
            "meas dc r1 find root at=1.0", "meas dc r2 find root at=1.2", "let slope = (r2 - r1) / 0.2",
            "let kp = 2 * slope * slope / 10", 'echo "kp = $&kp"', ".endc", ".end"]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                            env={**os.environ, "PDK_ROOT": str(KIT_ROOT.parent), "PDK": "ihp-sg13g2"})
    # not an assert, so that a broken fit cannot pass for the listed miss below
    if result.returncode != 0:
        raise RuntimeError(f"the fit in {folder} failed: {result.stderr[-500:]}")
    return float(re.search(r"^kp = (\S+)$", result.stdout, re.M).group(1))


def predicted_ratio(tmp_path):
    corners = runner.read_corners(LIMITS)
    typ, slow = corners["typ"], corners["slow"]
    return (fitted_k(typ, tmp_path / "typ") / fitted_k(slow, tmp_path / "slow")
            * (reference_ohms(typ) / reference_ohms(slow)) ** 2)


def test_fit_at_typ_is_the_sizing_value(tmp_path):
    need_ngspice()
    typ = runner.read_corners(LIMITS)["typ"]
    assert fitted_k(typ, tmp_path / "typ") == pytest.approx(bias.KN, rel=1e-3)
    drawn = bias.Bias.ref_resistor
    assert reference_ohms(typ) == pytest.approx(bias.rppd_ohms(drawn.w, drawn.l), rel=1e-9)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="the square law with k' fitted at each corner predicts 1.13 from typ to "
                                       "slow, and the runs give 1.002, 11 % under it")
def test_reference_current_moves_as_the_bias_sizing_predicts(power_up_runs, tmp_path):
    # I = 2 / (k' (W/L) R^2) (1 - 1/sqrt(K))^2, so slow over typ is
    # k'(typ) R(typ)^2 / (k'(slow) R(slow)^2)
    found = figures_by_run(power_up_runs)
    measured = found[("power_up", "slow", 0)]["ramp_end_ua"] / found[("power_up", "typ", 0)]["ramp_end_ua"]
    predicted = predicted_ratio(tmp_path)
    assert (measured > 1) == (predicted > 1)
    assert measured == pytest.approx(predicted, rel=0.10)


# Failing runs

def test_netlist_without_the_cell_fails_and_names_the_run(tmp_path):
    need_ngspice()
    out = tmp_path / "out"
    # results of an earlier command, which the failed one must not leave standing
    (out / "plots").mkdir(parents=True)
    (out / "results.csv").write_text("bench,figure\n")
    result = sim("--bench", "op", "--corners", "typ", "--extracted", CASES / "no_drive.spice",
                 "--build", tmp_path / "build", "--out", out)
    assert result.exit_code == 1
    assert f"run {out.resolve() / 'runs' / 'op' / 'typ'}: ngspice exited with 1" in result.output
    assert "unknown subckt" in result.output
    assert not (out / "results.csv").exists() and not (out / "plots").exists()


@pytest.mark.parametrize("where, said", [("subcircuit", "exited with 1"), ("top", "reported")])
def test_broken_netlist_line_fails_and_names_the_run(tmp_path, where, said):
    # Inside a subcircuit the short line stops ngspice. At the top level it
    # is dropped with a warning, and ngspice still exits 0.
    need_ngspice()
    array, sized = tile.plan("1,2,4", "low=101,mid=110,full=111")
    netlist = tile.render(array, sized, tmp_path / "source").read_text()
    if where == "subcircuit":
        line = re.search(r"^xrs src VSS VSS rppd .*$", netlist, re.M).group(0)
        netlist = netlist.replace(line, "Rbroken src")
    else:
        netlist += "Rbroken vdd\n"
    broken = tmp_path / "broken.spice"
    broken.write_text(netlist)
    out = tmp_path / "out"
    result = sim("--bench", "op", "--corners", "typ", "--extracted", broken,
                 "--build", tmp_path / "build", "--out", out)
    assert result.exit_code == 1
    assert f"run {out.resolve() / 'runs' / 'op' / 'typ'}: ngspice {said}" in result.output
    assert "rbroken" in result.output
    assert not (out / "results.csv").exists()


def test_missing_post_figure_fails_through_the_command(tmp_path, monkeypatch):
    need_ngspice()
    op = runner.BENCHES["op"]
    monkeypatch.setitem(runner.BENCHES, "op", dataclasses.replace(op, post_figures=op.post_figures + ("dc_nosuch_max",)))
    out = tmp_path / "out"
    result = sim("--bench", "op", "--corners", "typ,slow", "--jobs", 1, "--build", tmp_path / "build", "--out", out)
    assert result.exit_code == 1
    assert "no figure dc_nosuch_max" in result.output
    assert str(out.resolve() / "runs" / "op") in result.output


# Plots

class Recorder:
    def __init__(self, fail=False):
        self.calls, self.fail = [], fail

    def plot_sparams(self, folders_by_corner, out_dir, modes=None):
        if self.fail:
            raise runner.sparams.SparamError("run folder holds no sp_<mode>.s2p file")
        self.calls.append(("sparams", dict(folders_by_corner), Path(out_dir)))
        return [Path(out_dir) / f"sp_{corner}.png" for corner in folders_by_corner]

    def plot_spread_histogram(self, values, path):
        self.calls.append(("histogram", list(values), Path(path)))
        return Path(path)

    def write_touchstone(self, folder, out_dir, modes=None):
        self.calls.append(("touchstone", Path(folder), Path(out_dir)))
        return [Path(out_dir) / "drive_typ_full.s2p"]

    def plot_compression(self, folders_by_corner, out_dir, modes=None):
        self.calls.append(("compression", dict(folders_by_corner), Path(out_dir), modes))
        return [Path(out_dir) / f"pcomp_{corner}.png" for corner in folders_by_corner]

    def plot_stress_waveforms(self, folder, path, corner, nets, mode="full", window=None):
        self.calls.append(("stress", Path(folder), Path(path), corner, dict(nets), mode, window))
        return Path(path)


def sp_runs():
    made = [runner.Run("sp", corner, 0, Path(f"runs/sp/{corner}"), {"s21_spread_db": 1.5}) for corner in ("typ", "slow")]
    made += [runner.Run("sp", "typ", sample, Path(f"runs/sp/typ_sample_{sample}"), {"s21_spread_db": value})
             for sample, value in ((1, 1.6), (2, 1.4))]
    return made + [runner.Run("op", "typ", 0, Path("runs/op/typ"), {"s21_spread_db": 9.0})]


def test_plots_get_the_nominal_folders_and_the_sample_spreads(tmp_path):
    recorder = Recorder()
    typical = runner.read_corners(LIMITS)["typ"]
    files, notes = runner.write_plots(recorder, sp_runs(), tmp_path, typical)
    assert notes == []
    assert recorder.calls == [
        ("sparams", {"typ": Path("runs/sp/typ"), "slow": Path("runs/sp/slow")}, tmp_path / "plots"),
        ("histogram", [1.6, 1.4], tmp_path / "plots" / "sp_s21_spread_mismatch.png"),
        ("touchstone", Path("runs/sp/typ"), tmp_path / "touchstone")]
    assert len(files) == 4


def test_plots_without_the_typical_corner_say_so(tmp_path):
    recorder = Recorder()
    slow_only = [run for run in sp_runs() if run.corner == "slow"]
    files, notes = runner.write_plots(recorder, slow_only, tmp_path, None)
    assert [call[0] for call in recorder.calls] == ["sparams"]
    assert "no Touchstone files" in notes[0]


def test_a_plot_that_fails_ends_the_command(tmp_path):
    with pytest.raises(runner.SimError, match="plots: SparamError: run folder holds no"):
        runner.write_plots(Recorder(fail=True), sp_runs(), tmp_path, None)


def test_plots_module_without_a_function_is_refused(monkeypatch):
    import types
    monkeypatch.setitem(sys.modules, "ascstack.sim.plots", types.SimpleNamespace(plot_sparams=print))
    with pytest.raises(runner.SimError, match="has no plot_spread_histogram, write_touchstone, plot_compression"):
        runner.load_plots()


def test_sp_runs_write_plots_and_touchstone(tmp_path):
    need_ngspice()
    out = tmp_path / "out"
    result = sim("--bench", "sp", "--corners", "typ,slow", "--mc", 2, "--build", tmp_path / "build", "--out", out)
    assert result.exit_code == 0, result.output
    assert sorted(path.name for path in (out / "plots").iterdir()) == [
        "sp_s21_spread_mismatch.png", "sp_slow.png", "sp_typ.png"]
    assert sorted(path.name for path in (out / "touchstone").iterdir()) == [
        "drive_typ_full.s2p", "drive_typ_low.s2p", "drive_typ_mid.s2p"]
    rows = {(row["figure"], row["corner"], row["runs"]): row for row in results(out)}
    assert rows[("s21_spread_db", "typ", "mismatch 1-2")]["count"] == "2"
    assert float(rows[("s21_min_db", "slow", "nominal")]["least"]) < float(rows[("s21_min_db", "typ", "nominal")]["least"])


# Compression and stress plots

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return drive_build(tmp_path_factory, "sim_plots")


def test_compression_plots_get_the_nominal_folders(tmp_path):
    made = [runner.Run("pcomp", corner, 0, Path(f"runs/pcomp/{corner}"), {}) for corner in ("typ", "slow")]
    made += [runner.Run("pcomp", "typ", 1, Path("runs/pcomp/typ_sample_1"), {}),
             runner.Run("op", "fast", 0, Path("runs/op/fast"), {})]
    recorder = Recorder()
    files, notes = runner.write_plots(recorder, made, tmp_path, None)
    assert recorder.calls == [("compression", {"typ": Path("runs/pcomp/typ"), "slow": Path("runs/pcomp/slow")},
                               tmp_path / "plots", ("full", "mid", "low"))]
    assert files == [tmp_path / "plots" / "pcomp_typ.png", tmp_path / "plots" / "pcomp_slow.png"]
    assert notes == []


def stress_runs(tmp_path, corners=("typ", "slow"), tables=("typ", "slow")):
    made = []
    for corner in corners:
        folder = tmp_path / "runs" / "stress" / corner
        folder.mkdir(parents=True)
        if corner in tables:
            (folder / "stress_peaks.csv").write_text(f"device,mode,vgs_peak_v\nxcs1,full,{len(made) + 2.5}\n")
        made.append(runner.Run("stress", corner, 0, folder, {}))
    sample = tmp_path / "runs" / "stress" / "typ_sample_1"
    sample.mkdir(parents=True)
    # the command has written results.csv to out by the time it plots
    (tmp_path / "out").mkdir()
    return made + [runner.Run("stress", "typ", 1, sample, {})]


def test_stress_plots_take_the_nets_and_window_of_the_plan(tmp_path, built):
    plan = json.loads((built / "benches" / "drive_stress.json").read_text())
    period = 1 / plan["frequency"]
    out = tmp_path / "out"
    recorder = Recorder()
    made = stress_runs(tmp_path)
    files, _ = runner.write_plots(recorder, made, out, None, built)

    nets = {"drain": "outp", "mid node": "xdut.mid_p", "CG4 gate": "xdut.cg4_p", "CG2 gate": "xdut.cg2_p",
            "CG1 gate": "xdut.cg1_p"}
    window = pytest.approx(((plan["periods"] - 3) * period, plan["periods"] * period), rel=1e-12)
    assert recorder.calls == [
        ("stress", made[0].folder, out / "plots" / "stress_typ_full_p.png", "typ", nets, "full", window),
        ("stress", made[1].folder, out / "plots" / "stress_slow_full_p.png", "slow", nets, "full", window)]
    assert files == [out / "plots" / "stress_typ_full_p.png", out / "stress_peaks_typ.csv",
                     out / "plots" / "stress_slow_full_p.png", out / "stress_peaks_slow.csv"]
    for run in made[:2]:
        assert (out / f"stress_peaks_{run.corner}.csv").read_text() == (run.folder / "stress_peaks.csv").read_text()
    assert sorted(path.name for path in out.glob("stress_peaks_*")) == ["stress_peaks_slow.csv", "stress_peaks_typ.csv"]


def test_stress_run_without_its_peak_table_fails(tmp_path, built):
    made = stress_runs(tmp_path, tables=("typ",))
    with pytest.raises(runner.SimError, match=r"^plots: .*slow/stress_peaks\.csv"):
        runner.write_plots(Recorder(), made, tmp_path / "out", None, built)


def test_stress_plots_without_the_plan_fail(tmp_path):
    with pytest.raises(runner.SimError, match=r"^plots: .*drive_stress\.json"):
        runner.write_plots(Recorder(), stress_runs(tmp_path), tmp_path / "out", None, tmp_path / "nobuild")


def test_stress_run_without_its_peak_table_leaves_no_table(tmp_path, built):
    made = stress_runs(tmp_path, tables=("typ",))
    with pytest.raises(runner.SimError):
        runner.write_plots(Recorder(), made, tmp_path / "out", None, built)
    assert not (tmp_path / "out" / "stress_peaks_typ.csv").exists()


def test_plan_clears_the_peak_tables_of_an_earlier_command(tmp_path, built):
    out = tmp_path / "out"
    out.mkdir()
    (out / "stress_peaks_slow.csv").write_text("device,mode,vgs_peak_v\nxcs1,full,2.5\n")
    corners = runner.read_corners(LIMITS)
    runner.plan([runner.BENCHES["stress"]], [corners["typ"]], 0, corners["typ"], built, out,
                built / "spice" / "drive.spice", KIT_ROOT, ["low", "mid", "full"])
    assert not (out / "stress_peaks_slow.csv").exists()


# Post steps

def test_op_post_step_is_the_terminals_command(tmp_path):
    folder, netlist = tmp_path / "runs" / "op" / "typ", tmp_path / "drive.spice"
    command = runner.post_command(runner.BENCHES["op"], folder, tmp_path / "build", netlist, ["low", "mid", "full"])
    assert command == (sys.executable, "-m", "ascstack.sim.terminals", "--top", "Xdut", "--modes", "low,mid,full",
                       "--dir", str(folder), "--deck", "run.sp", "--cells", str(netlist))


@pytest.mark.parametrize("bench, module, plan", [("pcomp", "ascstack.sim.pcomp", "drive_pcomp.json"),
                                                 ("stress", "ascstack.sim.stress", "drive_stress.json")])
def test_post_step_reads_its_plan(tmp_path, built, bench, module, plan):
    folder = tmp_path / "runs" / bench / "slow"
    command = runner.post_command(runner.BENCHES[bench], folder, built, tmp_path / "drive.spice", ["low", "full"])
    assert command == (sys.executable, "-m", module, "--plan", str(built / "benches" / plan), "--dir", str(folder))
    assert (built / "benches" / plan).is_file()


@pytest.mark.parametrize("bench", ["sp", "power_up", "admittance"])
def test_bench_without_a_post_step_has_no_command(tmp_path, bench):
    assert runner.post_command(runner.BENCHES[bench], tmp_path, tmp_path, tmp_path / "drive.spice", ["full"]) == ()


def test_pcomp_deck_prints_nothing_and_its_post_step_does(built):
    deck = (built / "benches" / "drive_pcomp.sp").read_text()
    bench = runner.BENCHES["pcomp"]
    assert runner.deck_figures(deck) == []
    assert runner.required_figures(bench, deck, False) == []
    assert runner.required_figures(bench, deck, True) == []
    with pytest.raises(runner.SimError, match="bench pcomp prints no figure"):
        runner.required_figures(dataclasses.replace(bench, post_figures=()), deck, False)


def test_stress_deck_must_echo_each_modes_drive_target(built):
    deck = (built / "benches" / "drive_stress.sp").read_text()
    expected = [f"{mode}_drive_target_dbm" for mode in ("low", "mid", "full")]
    assert runner.required_figures(runner.BENCHES["stress"], deck, False) == expected
    assert runner.required_figures(runner.BENCHES["stress"], deck, True) == expected
