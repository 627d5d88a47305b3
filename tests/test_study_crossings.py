"""The crossings study's specification table."""

import importlib.util
from pathlib import Path

import pytest

STUDY = Path(__file__).resolve().parents[1] / "study" / "crossings"
LIMITS = """
[[spec]]
name = "ocp1db_full"
figure = "pcomp.ocp1db_full_dbm"
min = 12
unit = "dBm"

[[spec]]
name = "s21_min"
figure = "sp.s21_min_db"
min = 10
unit = "dB"

[[spec]]
name = "s21_spread"
figure = "sp.s21_spread_db"
max = 2
unit = "dB"

[[spec]]
name = "s21_spread_mismatch"
figure = "sp.s21_spread_db"
max = 2
unit = "dB"
samples = 40

[[spec]]
name = "stress_vgd"
figure = "stress.vgd_peak_v"
max = 3.3
unit = "V"

[[spec]]
name = "area"
figure = "drive.area_um2"
max = 30000
unit = "um2"
"""
PROJECT = """
[[bench]]
name = "op"

[[bench]]
name = "sp"

[[bench]]
name = "pcomp"

[[bench]]
name = "stress"

[[bench]]
name = "power_up"

[[spec]]
name = "parked_fraction"
figure = "op.parked_fraction"
max = 0.01

[[spec]]
name = "power_up"
figure = "power_up.power_up_ratio"
min = 0.95
max = 1.05
"""
PEAKS = ("mode,device,kind,drain,gate,source,bulk,l_um,"
         "vgs_peak_v,vgd_peak_v,vgb_peak_v,vds_peak_v,vdb_peak_v,vsb_peak_v")


@pytest.fixture(scope="module")
def table():
    spec = importlib.util.spec_from_file_location("study_crossings_table", STUDY / "table.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def signoff(tmp_path):
    folder = tmp_path / "signoff"
    folder.mkdir()
    (folder / "drive.limits.toml").write_text(LIMITS)
    (folder / "drive.toml").write_text(PROJECT)
    return folder


def write_results(folder, figures, corner="typ"):
    """figures: {"BENCH.NAME": value} at the corner, as nominal rows."""
    lines = ["bench,figure,corner,runs,count,least,mean,greatest"]
    for key, value in figures.items():
        bench, name = key.split(".")
        lines.append(f"{bench},{name},{corner},nominal,1,{value},{value},{value}")
    (folder / "sim").mkdir(parents=True, exist_ok=True)
    (folder / "sim" / "results.csv").write_text("\n".join(lines) + "\n")
    return folder


def write_peaks(folder, devices, corner="typ"):
    """devices: (mode, device, vgd peak) in file order."""
    lines = [PEAKS] + [f"{mode},{device},nmos,{device}_d,{device}_g,0,0,0.6,1.0,{vgd},1.0,1.0,1.0,0.5"
                       for mode, device, vgd in devices]
    (folder / "sim" / f"stress_peaks_{corner}.csv").write_text("\n".join(lines) + "\n")


def printed(table, signoff, capsys, *folders):
    """{corner: (title, {row: cells})} of the printed tables."""
    table.main([str(folder) for folder in folders], signoff)
    tables, corner = {}, None
    for line in capsys.readouterr().out.splitlines():
        if line.startswith(".. list-table:: "):
            title = line.removeprefix(".. list-table:: ")
            corner = title.split(":")[0]
            tables[corner] = (title, {})
        elif line.startswith("   * - ") and corner:
            cells = [line.removeprefix("   * - ")]
            tables[corner][1][cells[0]] = cells
        elif line.startswith("     -") and corner:
            cells.append(line.removeprefix("     -").strip())
    return tables


@pytest.mark.parametrize("key, value, margin, miss", [
    ("pcomp.ocp1db_full_dbm", 11.999, "-0.001 dBm", True),
    ("pcomp.ocp1db_full_dbm", 12.001, "0.001 dBm", False),
    ("sp.s21_spread_db", 2.001, "-0.001 dB", True),
    ("sp.s21_spread_db", 1.999, "0.001 dB", False),
])
def test_a_row_just_past_its_limit_misses(table, signoff, tmp_path, capsys, key, value, margin, miss):
    write_results(tmp_path / "case", {key: value})
    title, rows = printed(table, signoff, capsys, tmp_path / "case")["typ"]
    name = "ocp1db_full" if key.startswith("pcomp") else "s21_spread"
    assert rows[name][4] == margin
    assert (name in title) is miss


@pytest.mark.parametrize("low, mid, mode", [(11.0, 12.0, "low"), (12.0, 11.0, "mid")])
def test_s21_names_the_least_mode(table, signoff, tmp_path, capsys, low, mid, mode):
    write_results(tmp_path / "case", {"sp.low_s21_db": low, "sp.mid_s21_db": mid, "sp.full_s21_db": 13.0,
                                      "sp.s21_min_db": 11.0, "sp.s21_spread_db": 2.0})
    _, rows = printed(table, signoff, capsys, tmp_path / "case")["typ"]
    assert rows["s21_min"][5] == mode
    assert rows["s21_spread"][5] == f"full - {mode}"


@pytest.mark.parametrize("devices", [
    [("full", "xbig", 3.1), ("low", "xsmall", 2.0), ("mid", "xtie", 3.1)],
    [("low", "xsmall", 2.0), ("mid", "xother", 2.5), ("full", "xbig", 3.1)],
])
def test_stress_names_the_device_of_the_greatest_peak(table, signoff, tmp_path, capsys, devices):
    write_results(tmp_path / "case", {"stress.vgd_peak_v": 3.1})
    write_peaks(tmp_path / "case", devices)
    _, rows = printed(table, signoff, capsys, tmp_path / "case")["typ"]
    assert rows["stress_vgd"][5] == "full, xbig (gate xbig_g, drain xbig_d)"


@pytest.mark.parametrize("low, full, mode", [(1e-3, 2e-3, "full"), (2e-3, 1e-3, "low")])
def test_parked_fraction_names_the_greatest_mode(table, signoff, tmp_path, capsys, low, full, mode):
    write_results(tmp_path / "case", {"op.low_parked_fraction": low, "op.full_parked_fraction": full,
                                      "op.parked_fraction": 2e-3})
    _, rows = printed(table, signoff, capsys, tmp_path / "case")["typ"]
    assert rows["parked_fraction"][5] == mode


def test_two_folders_merge_at_one_corner(table, signoff, tmp_path, capsys):
    write_results(tmp_path / "all", {"sp.s21_min_db": 12.0, "op.full_von_v": 2.486})
    write_results(tmp_path / "power_up_typ", {"power_up.power_up_ratio": 0.97})
    folders = [str(tmp_path / "all"), str(tmp_path / "power_up_typ")]
    table.main(folders, signoff)
    out = capsys.readouterr().out
    assert out.splitlines()[0] == f"Printed by python3 study/crossings/table.py {' '.join(folders)}"
    assert "At typ: full-mode on level 2.486 V." in out
    assert "Left out: s21_spread_mismatch (40 mismatch samples), area (drive.area_um2" in out
    rows = printed(table, signoff, capsys, tmp_path / "all", tmp_path / "power_up_typ")["typ"][1]
    assert rows["s21_min"][3:5] == ["12.00 dB", "2.000 dB"]
    assert rows["power_up"][3:5] == ["0.9700", "0.020"]


def test_a_row_without_its_figure_is_not_run(table, signoff, tmp_path, capsys):
    write_results(tmp_path / "case", {"sp.s21_min_db": 12.0})
    write_results(tmp_path / "slow", {"sp.s21_spread_db": 1.0}, corner="slow")
    tables = printed(table, signoff, capsys, tmp_path / "case", tmp_path / "slow")
    assert tables["typ"][1]["s21_spread"][3:] == ["not run", "", ""]
    assert tables["slow"][1]["s21_min"][3] == "not run"
    assert tables["slow"][1]["power_up"][3] == "not run"
    assert tables["slow"][0] == "slow: no miss; without a value: ocp1db_full, s21_min, stress_vgd, " \
                                "parked_fraction, power_up"


def garble(path, old, new):
    path.write_text(path.read_text().replace(old, new))


@pytest.mark.parametrize("damage, words", [
    (lambda case: write_results(case.parent / "again", {"sp.s21_min_db": 11.0}),
     r"sp.s21_min_db at typ is given by both .*case/sim/results.csv and .*again/sim/results.csv"),
    (lambda case: (case / "sim" / "results.csv").unlink(), r"case/sim/results.csv is missing"),
    (lambda case: garble(case / "sim" / "results.csv", ",12.0,", ",abc,"),
     r"results.csv line 2: 'abc' is no number"),
    (lambda case: garble(case / "sim" / "stress_peaks_typ.csv", "3.1", "x"),
     r"stress_peaks_typ.csv line 2: 'x' is no number"),
    (lambda case: (case / "sim" / "stress_peaks_typ.csv").unlink(), r"stress_peaks_typ.csv is missing"),
])
def test_a_damaged_case_fails_naming_its_file(table, signoff, tmp_path, damage, words):
    case = write_results(tmp_path / "case", {"sp.s21_min_db": 12.0, "stress.vgd_peak_v": 3.1})
    write_peaks(case, [("full", "xbig", 3.1)])
    (tmp_path / "again").mkdir()
    write_results(tmp_path / "again", {"op.parked_fraction": 0.0})
    damage(case)
    with pytest.raises(SystemExit, match=words):
        table.main([str(case), str(tmp_path / "again")], signoff)


def test_an_unknown_folder_fails(table, signoff, tmp_path):
    with pytest.raises(SystemExit, match="nocase is no folder"):
        table.main([str(tmp_path / "nocase")], signoff)
