"""The input stage study's table printer."""

import importlib.util
import math
from pathlib import Path

import pytest

STUDY = Path(__file__).resolve().parents[1] / "study" / "input_stage"


@pytest.fixture(scope="module")
def table():
    spec = importlib.util.spec_from_file_location("study_input_table", STUDY / "table.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_results(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["bench,figure,corner,runs,count,least,mean,greatest"]
    lines += [f"sp,{figure},{corner},{runs},1,{least},{mean},{greatest}"
              for runs, corner, figure, least, mean, greatest in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def sp_rows(corner, s21, mu, runs="nominal"):
    rows = []
    for mode, gain, least in zip(("full", "mid", "low"), s21, mu):
        rows += [(runs, corner, f"{mode}_s21_db", gain, gain, gain),
                 (runs, corner, f"{mode}_mu_min", least, least, least),
                 (runs, corner, f"{mode}_mu_ghz", 0.1, 0.1, 0.1)]
    rows += [(runs, corner, "full_s11_db", -20, -20, -20),
             (runs, corner, "mu_min", min(mu), min(mu), min(mu))]
    return rows


def test_pin_prints_what_the_option_takes(table, tmp_path):
    path = write_results(tmp_path / "results.csv", [("nominal", "typ", "pin_g_ms", 1.08, 1.0798, 1.08),
                                                     ("nominal", "typ", "pin_b_ms", 18, 18.0779, 18)])
    assert table.pin(path) == "1.0798+j18.0779"
    path = write_results(tmp_path / "negative.csv", [("nominal", "typ", "pin_g_ms", 1, 1, 1),
                                                      ("nominal", "typ", "pin_b_ms", -2, -2.5, -2)])
    assert table.pin(path) == "1.0000-j2.5000"


@pytest.mark.parametrize("rows, message", [
    ([("nominal", "typ", "pin_g_ms", 1, 1, 1)], "no pin_b_ms at typ"),
    ([("nominal", "slow", "pin_g_ms", 1, 1, 1), ("nominal", "slow", "pin_b_ms", 1, 1, 1)], "no pin_g_ms at typ"),
    ([("nominal", "typ", "pin_g_ms", 0, 0, 0), ("nominal", "typ", "pin_b_ms", 1, 1, 1)], "no positive conductance"),
    ([("nominal", "typ", "pin_g_ms", "nan", "nan", "nan"), ("nominal", "typ", "pin_b_ms", 1, 1, 1)],
     "no positive conductance"),
    ([("nominal", "typ", "pin_g_ms", "x", "x", "x")], "is not a figure row"),
    ([], "holds no figure"),
])
def test_pin_refuses_missing_or_garbled_results(table, tmp_path, rows, message):
    path = write_results(tmp_path / "results.csv", rows)
    with pytest.raises(table.TableError, match=message):
        table.pin(path)


def test_pin_refuses_a_missing_file(table, tmp_path):
    with pytest.raises(table.TableError, match="is missing"):
        table.pin(tmp_path / "results.csv")


@pytest.mark.parametrize("mu, mode", [((1.03, 1.05, 1.04), "full"), ((1.05, 1.04, 1.03), "low"),
                                      ((1.05, 1.03, 1.04), "mid"), ((1.04, 1.04, 1.04), "full")])
def test_least_mu_takes_the_least_mode(table, tmp_path, mu, mode):
    values = table.read_results(write_results(tmp_path / "results.csv", sp_rows("typ", (15, 14, 13), mu)))
    least, found, _ = table.least_mu(values, "nominal", "typ")
    assert (least, found) == (min(mu), mode)


def test_rows_take_the_gain_over_the_reference(table, tmp_path):
    for name, s21 in (("base", (14.0, 13.0, 12.0)), ("wider", (15.5, 14.25, 12.5))):
        write_results(tmp_path / name / "sp" / "sim" / "results.csv", sp_rows("typ", s21, (1.002, 1.003, 1.004)))
    (tmp_path / "wider" / "match.txt").write_text("   * - input network loss, source to pin\n     - 3.39 dB\n")
    rows = {row[0]: row for row in table.rows(tmp_path, "base")}
    assert rows["wider"][3] == 3.39 and math.isnan(rows["base"][3])
    assert rows["wider"][7:10] == [1.5, 1.25, 0.5]
    assert rows["base"][7:10] == [0, 0, 0]
    with pytest.raises(table.TableError, match="reference case other"):
        table.rows(tmp_path, "other")


def test_rows_refuse_a_case_without_results(table, tmp_path):
    (tmp_path / "empty" / "sp").mkdir(parents=True)
    with pytest.raises(table.TableError, match="results.csv is missing"):
        table.rows(tmp_path)
    with pytest.raises(table.TableError, match="no case folder"):
        table.rows(tmp_path / "nothing")


@pytest.mark.parametrize("text, message", [
    ("   * - input network loss, source to pin\n", "has no value in dB"),
    ("   * - input network loss, source to pin\n     - x dB\n", "has no value in dB"),
    ("   * - output network loss, drain to load\n     - 0.53 dB\n", "has no input network loss"),
])
def test_input_loss_refuses_a_garbled_match_table(table, tmp_path, text, message):
    path = tmp_path / "match.txt"
    path.write_text(text)
    with pytest.raises(table.TableError, match=message):
        table.input_loss(path)


def write_touchstone(path, points):
    """points: (GHz, s11, s21, s12, s22) as complex numbers, in RI format."""
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["# GHz S RI R 50"]
    for ghz, *s in points:
        lines.append(f"{ghz} " + " ".join(f"{value.real} {value.imag}" for value in s))
    path.write_text("\n".join(lines) + "\n")


def lossy(ghz, s22):
    # with S12 = 0, mu is 1 / |S22|
    return (ghz, complex(0.5, 0), complex(5, 0), 0j, complex(s22, 0))


def test_band_mu_takes_the_least_at_or_above_the_floor(table, tmp_path):
    folder = tmp_path / "case" / "sp" / "sim" / "runs" / "sp" / "typ"
    write_touchstone(folder / "sp_full.s2p", [lossy(0.1, 0.99), lossy(1.0, 0.9), lossy(2.0, 0.95)])
    write_touchstone(folder / "sp_mid.s2p", [lossy(0.1, 0.99), lossy(1.0, 0.8), lossy(2.0, 0.94)])
    write_touchstone(folder / "sp_low.s2p", [lossy(0.1, 0.99), lossy(1.0, 0.8), lossy(2.0, 0.8)])
    line = table.band_mu(tmp_path, "case", 1.0)
    assert line == [f"case | typ | {1 / 0.95:.4f} | full | 2"]
    line = table.band_mu(tmp_path, "case", 0.1)
    assert line == [f"case | typ | {1 / 0.99:.4f} | full | 0.1"]


def test_band_mu_refuses_a_missing_mode_and_a_garbled_file(table, tmp_path):
    folder = tmp_path / "case" / "sp" / "sim" / "runs" / "sp" / "typ"
    write_touchstone(folder / "sp_full.s2p", [lossy(0.1, 0.99)])
    with pytest.raises(table.TableError, match="sp_mid.s2p is missing"):
        table.band_mu(tmp_path, "case", 0.1)
    (folder / "sp_mid.s2p").write_text("# GHz S RI R 50\n0.1 x\n")
    with pytest.raises(table.TableError, match="sp_mid.s2p is no two-port Touchstone file"):
        table.band_mu(tmp_path, "case", 0.1)
    with pytest.raises(table.TableError, match="no point at 5 GHz"):
        table.band_mu(tmp_path, "case", 5)
    with pytest.raises(table.TableError, match="holds no sp run"):
        table.band_mu(tmp_path, "other", 0.1)


def test_samples_refuse_results_without_samples(table, tmp_path):
    write_results(tmp_path / "case" / "sp" / "sim" / "results.csv", sp_rows("typ", (15, 14, 13), (1.03,) * 3))
    with pytest.raises(table.TableError, match="holds no mismatch samples"):
        table.samples(tmp_path, "case")
    write_results(tmp_path / "case" / "sp" / "sim" / "results.csv",
                  sp_rows("typ", (15, 14, 13), (1.03, 1.04, 1.05), runs="mismatch 1-40"))
    lines = table.samples(tmp_path, "case")
    assert "mismatch 1-40 | mu_min | 1.0300 | 1.0300 | 1.0300" in lines


def test_main_fails_on_a_bad_command(table, capsys):
    assert table.main(["nothing"]) == 1
    assert "usage" in capsys.readouterr().err
    assert table.main(["band", "x", "one", "case"]) == 1


def test_band_mu_takes_the_least_mode_in_the_other_order(table, tmp_path):
    folder = tmp_path / "case" / "sp" / "sim" / "runs" / "sp" / "slow"
    write_touchstone(folder / "sp_full.s2p", [lossy(1.0, 0.8), lossy(2.0, 0.8)])
    write_touchstone(folder / "sp_mid.s2p", [lossy(1.0, 0.94), lossy(2.0, 0.8)])
    write_touchstone(folder / "sp_low.s2p", [lossy(1.0, 0.95), lossy(2.0, 0.9)])
    assert table.band_mu(tmp_path, "case", 1.0) == [f"case | slow | {1 / 0.95:.4f} | low | 1"]
