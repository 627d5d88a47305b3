"""The large-signal study's window reading and results table."""

import importlib.util
import math
from pathlib import Path

import pytest

from test_stress import write_raw

STUDY = Path(__file__).resolve().parents[1] / "study" / "large_signal"
FREQUENCY = 2.45e9
POINTS = 96


def load(name):
    spec = importlib.util.spec_from_file_location(f"study_{name}", STUDY / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_mode(folder, mode, swing, mid_swing):
    """Drain at 3.3 V plus swing, mid node at 1.0 V plus mid_swing in phase, CS gate at 1.2 V
    against them, and the CG gates flat."""
    omega = 2 * math.pi * FREQUENCY
    times = [index / (FREQUENCY * POINTS) for index in range(16 * POINTS + 1)]
    wave = [math.sin(omega * time) for time in times]
    vectors = {"time": times, "v(vdd)": [3.3] * len(times),
               "v(outp)": [3.3 + swing * value for value in wave],
               "v(xdut.mid_p)": [1.0 + mid_swing * value for value in wave],
               "v(xdut.gcs_p)": [1.2 - 0.3 * value for value in wave]}
    vectors.update({f"v(xdut.cg{weight}_p)": [2.0 + 0.1 * weight] * len(times) for weight in (1, 2, 4)})
    write_raw(Path(folder) / f"stress_{mode}.raw", vectors)


def test_window_reads_swing_and_the_mid_node_at_each_extreme(tmp_path):
    window = load("window")
    write_mode(tmp_path, "full", 1.6, 0.4)
    edge = window.at_extremes(tmp_path, "full")
    assert edge["swing"] == pytest.approx(1.6, rel=1e-4)
    assert edge["drain_crest"] == pytest.approx(4.9, abs=1e-3)
    assert edge["mid_at_crest"] == pytest.approx(1.4, abs=1e-3)
    assert edge["drain_trough"] == pytest.approx(1.7, abs=1e-3)
    assert edge["mid_at_trough"] == pytest.approx(0.6, abs=1e-3)
    assert edge["cs_gate_crest"] == pytest.approx(1.5, abs=1e-3)
    assert edge["gates"] == pytest.approx({1: 2.1, 2: 2.2, 4: 2.4})


def test_window_without_the_mode_fails(tmp_path):
    window = load("window")
    with pytest.raises(Exception, match="stress_low.raw is missing"):
        window.at_extremes(tmp_path, "low")


def write_results(folder, corners, figures):
    lines = ["bench,figure,corner,runs,count,least,mean,greatest"]
    for corner in corners:
        for name, value in figures.items():
            lines.append(f"pcomp,{name},{corner},nominal,1,{value},{value},{value}")
    (folder / "sim").mkdir(parents=True)
    (folder / "sim" / "results.csv").write_text("\n".join(lines) + "\n")


def test_table_prints_each_case_and_corner(tmp_path, capsys):
    table = load("table")
    figures = {name: 1.0 for name, _ in table.FIGURES}
    write_results(tmp_path / "r51_c1p", ("slow", "fast"), dict(figures, vds_peak_v=3.4))
    write_results(tmp_path / "r47_c0.5p", ("typ",), dict(figures, vds_peak_v=3.2))
    table.main(tmp_path)
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("load | case | corner")
    assert [line.split(" | ")[:3] for line in lines[1:]] == [["51", "1p", "fast"], ["51", "1p", "slow"],
                                                             ["47", "0.5p", "typ"]]
    assert lines[1].split(" | ")[7] == "3.400" and lines[3].split(" | ")[7] == "3.200"


@pytest.mark.parametrize("damage, words", [
    (lambda folder: (folder / "r51_c1p" / "sim" / "results.csv").unlink(), "is missing"),
    (lambda folder: None, "has no ocp1db_span_db"),
])
def test_table_refuses_a_missing_case_or_figure(tmp_path, damage, words):
    table = load("table")
    figures = {name: 1.0 for name, _ in table.FIGURES if name != "ocp1db_span_db"}
    write_results(tmp_path / "r51_c1p", ("slow",), figures)
    damage(tmp_path)
    with pytest.raises(SystemExit, match=words):
        table.main(tmp_path)
