import json
import math
import re
import shutil
import struct
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from ascstack.block import drive as tile
from ascstack.sim import pcomp
from ascstack.sim.balun import BALUN
from helpers import drive_build

CASES = Path(__file__).resolve().parent / "cases" / "pcomp"
VDD = 3.3
A1 = 4.0
COMPRESSION = 1 - 10 ** (-1 / 20)

PLAN = dict(frequency=2.45e9, periods=6, settle=2, points_per_period=48,
            levels_dbm=[-30, -24, -12, -6, -3, 0], source_ohms=100.0, load_ohms=100.0,
            modes={"full": "111", "low": "101"}, weights=[4, 2, 1], span=["full", "low"])
DENSE = [-60, -54, -2.5, -2.25, -2, -1.75, -1.5, -1.25, -1, -0.75]
SPREAD = [-40, -34, -8, -7, -6, -5, -4, -3, -2, -1]
COLUMNS = [("time", "time"), ("v(drive)", "voltage"), ("v(loadp)", "voltage"), ("v(loadn)", "voltage"),
           ("v(vdd)", "voltage"), ("i(vsup)", "current"), ("v(en1)", "voltage"), ("v(en2)", "voltage"),
           ("v(en4)", "voltage")]


# Cubic by hand

def squared_swing(dbm):
    """x^2 of the input pair: x = Vs / 2 across the matched 100 ohm, and Pavail = Vs^2 / 800."""
    return 200 * 1e-3 * 10 ** (dbm / 10)


def cubic_gain(dbm, a1, a3):
    """Gain (dB) of y = a1 x - a3 x^3 from the available power to the 100 ohm load, which sees y / 2."""
    return 20 * math.log10(a1 / 2 * (1 - 0.75 * a3 / a1 * squared_swing(dbm)))


def cubic_point(a1, a3):
    """Available power (dBm) and output power (dBm) at 1 dB of compression."""
    swing = COMPRESSION / 0.75 * a1 / a3
    pin = 10 * math.log10((2 * math.sqrt(swing)) ** 2 / 800 * 1e3)
    return pin, pin + 20 * math.log10(a1 / 2) - 1


def a3_for(compression_db, levels, a1=A1):
    """a3 that compresses the last level by compression_db against the first."""
    ratio = 10 ** (compression_db / 20)
    low, high = squared_swing(levels[0]), squared_swing(levels[-1])
    return (ratio - 1) / (ratio * high - low) * a1 / 0.75


def interpolated_pin(levels, gains):
    """First crossing of 1 dB below the first level's gain, linear in between, as the post step takes it."""
    target = gains[0] - 1
    for index in range(1, len(levels)):
        if gains[index] <= target:
            fraction = (target - gains[index - 1]) / (gains[index] - gains[index - 1])
            return levels[index - 1] + fraction * (levels[index] - levels[index - 1])
    raise AssertionError("no crossing")


# Synthetic run folders

def cubic(a3, a1=A1):
    return lambda level, x: a1 * x - a3 * x ** 3


def losses(drops_db, a1=A1):
    """A linear output whose gain drops by drops_db[n] at level n."""
    return lambda level, x: a1 * 10 ** (-drops_db[level] / 20) * x


def waveform(plan, code, shape, supply_amps=0.03, quiescent_amps=None, source_db=0.0, imbalance=0.0):
    """Columns of one mode's sweep, stepped as the deck's PWL: each level ramps in over its first period."""
    period = 1 / plan["frequency"]
    per_level = plan["periods"] * plan["points_per_period"]
    count = len(plan["levels_dbm"]) * per_level + 1
    index = np.arange(count)
    time = index * period / plan["points_per_period"]

    level = np.maximum(index - 1, 0) // per_level
    inside = index - level * per_level
    amplitudes = np.array([tile.available_amplitude(dbm, plan["source_ohms"]) for dbm in plan["levels_dbm"]])
    before = np.concatenate([[0.0], amplitudes[:-1]])[level]
    ramp = np.minimum(inside / plan["points_per_period"], 1.0)
    source = (before + (amplitudes[level] - before) * ramp) * np.sin(2 * math.pi * plan["frequency"] * time)

    x = source / 2
    y = np.empty(count)
    for number in range(len(plan["levels_dbm"])):
        chosen = level == number
        y[chosen] = shape(number, x[chosen])
    drive = source * 10 ** (source_db / 20)

    current = np.full(count, float(supply_amps))
    if quiescent_amps is not None:
        current[0] = quiescent_amps
    bits = dict(zip(plan["weights"], code))
    return {"time": time, "v(drive)": drive, "v(loadp)": y / 4 * (1 + imbalance),
            "v(loadn)": -y / 4 * (1 - imbalance), "v(vdd)": np.full(count, VDD), "i(vsup)": -current,
            **{f"v(en{weight})": np.full(count, VDD if bits[weight] == "1" else 0.0) for weight in (1, 2, 4)}}


def raw_text(columns):
    names = [(name, kind) for name, kind in COLUMNS if name in columns]
    count = len(columns["time"])
    lines = ["Title: * pcomp test sweep", "Date: today", "Command: ngspice-45", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {count}",
             "Variables:"]
    lines += [f"\t{number}\t{name}\t{kind}" for number, (name, kind) in enumerate(names)]
    lines.append("Values:")
    table = np.column_stack([columns[name] for name, _ in names])
    for point, row in enumerate(table):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


def sweep(folder, shapes, plan=None, **options):
    """Plan and waveform files of one run folder; shapes and options are given per mode."""
    plan = dict(PLAN if plan is None else plan)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "plan.json").write_text(json.dumps(plan))
    for mode, code in plan["modes"].items():
        chosen = {key: value[mode] for key, value in options.items() if mode in value}
        columns = waveform(plan, code, shapes[mode], **chosen)
        (folder / f"pcomp_{mode}.raw").write_text(raw_text(columns))
    return folder / "plan.json"


def post(capsys, plan_path, folder):
    code = pcomp.main(["--plan", str(plan_path), "--dir", str(folder)])
    out, err = capsys.readouterr()
    found = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.M)}
    return code, found, out, err


def fails(capsys, plan_path, folder, words):
    code, found, out, err = post(capsys, plan_path, folder)
    assert code == 1
    assert found == {} and not re.search(r"^\w+ = ", out, re.M)
    assert words in err, err
    return err


def with_levels(levels, **changes):
    return dict(PLAN, levels_dbm=levels, **changes)


# Edge of 1 dB

def test_just_past_one_db_is_interpolated(capsys, tmp_path):
    a3 = a3_for(1.02, PLAN["levels_dbm"])
    plan_path = sweep(tmp_path, {"full": cubic(a3), "low": cubic(a3)})
    code, found, _, err = post(capsys, plan_path, tmp_path)
    assert code == 0, err

    gains = [cubic_gain(dbm, A1, a3) for dbm in PLAN["levels_dbm"]]
    assert gains[0] - gains[-1] == pytest.approx(1.02, abs=1e-9)
    pin = interpolated_pin(PLAN["levels_dbm"], gains)
    assert -3 < pin < 0
    assert found["full_ocp1db_pin_dbm"] == pytest.approx(pin, abs=1e-5)
    assert found["full_ocp1db_dbm"] == pytest.approx(pin + gains[0] - 1, abs=1e-5)
    assert found["full_gain_db"] == pytest.approx(gains[0], abs=1e-5)


def test_just_short_of_one_db_fails(capsys, tmp_path):
    a3 = a3_for(0.98, PLAN["levels_dbm"])
    plan_path = sweep(tmp_path, {"full": cubic(a3), "low": cubic(2 * a3)})
    err = fails(capsys, plan_path, tmp_path, "no level reaches 1 dB")
    assert "mode full" in err and "0.9800 dB" in err


# Interpolation against the closed form

def test_ocp1db_matches_closed_form(capsys, tmp_path):
    """With u = 0.75 a3/a1 x^2, which grows as 10^(P/10), the gain is
    G + 20 log10(1 - u), so g' = -2u/(1-u) and g'' = -0.2 ln10 u/(1-u)^2 per dB.
    Linear interpolation over h dB misses g by at most h^2/8 max|g''|, which
    moves the input level by that over min|g'|. The first level's own
    compression c0 shifts the reference and adds c0/min|g'|, and c0 again
    to OCP1dB."""
    a3 = 4.2
    plan = with_levels(DENSE)
    plan_path = sweep(tmp_path, {"full": cubic(a3), "low": cubic(a3)}, plan)
    code, found, _, err = post(capsys, plan_path, tmp_path)
    assert code == 0, err

    pin, ocp = cubic_point(A1, a3)
    above = next(index for index, dbm in enumerate(DENSE) if dbm > pin)
    lower, upper = DENSE[above - 1], DENSE[above]
    u_lower, u_upper = (0.75 * a3 / A1 * squared_swing(dbm) for dbm in (lower, upper))
    slope = 2 * u_lower / (1 - u_lower)
    curvature = 0.2 * math.log(10) * u_upper / (1 - u_upper) ** 2
    reference = 20 * math.log10(A1 / 2) - cubic_gain(DENSE[0], A1, a3)
    pin_error = ((upper - lower) ** 2 / 8 * curvature + reference) / slope
    assert pin_error < 0.01

    assert found["full_ocp1db_pin_dbm"] == pytest.approx(pin, abs=pin_error)
    assert found["full_ocp1db_dbm"] == pytest.approx(ocp, abs=pin_error + reference)
    assert found["full_gain_db"] == pytest.approx(20 * math.log10(A1 / 2), abs=1e-5)


# Picks in both orders

@pytest.mark.parametrize("listed", [["full", "low"], ["low", "full"]])
@pytest.mark.parametrize("earlier", ["full", "low"])
def test_span_is_full_minus_low(capsys, tmp_path, listed, earlier):
    modes = {mode: PLAN["modes"][mode] for mode in listed}
    plan = with_levels(SPREAD, modes=modes)
    a3 = {mode: 8.4 if mode == earlier else 4.2 for mode in modes}
    plan_path = sweep(tmp_path, {mode: cubic(a3[mode]) for mode in modes}, plan)
    code, found, _, err = post(capsys, plan_path, tmp_path)
    assert code == 0, err

    full, low = found["full_ocp1db_dbm"], found["low_ocp1db_dbm"]
    assert found["ocp1db_full_dbm"] == full
    assert found["ocp1db_span_db"] == pytest.approx(full - low, abs=2e-6)
    expected = cubic_point(A1, a3["full"])[1] - cubic_point(A1, a3["low"])[1]
    assert abs(expected) == pytest.approx(10 * math.log10(2))
    assert found["ocp1db_span_db"] == pytest.approx(expected, abs=0.05)


def test_first_crossing_is_taken(capsys, tmp_path):
    drops = [0, 0, 0.4, 1.3, 0.6, 1.8]
    plan_path = sweep(tmp_path, {"full": losses(drops), "low": losses(drops)})
    code, found, _, err = post(capsys, plan_path, tmp_path)
    assert code == 0, err

    levels = PLAN["levels_dbm"]
    pin = levels[2] + (levels[3] - levels[2]) * (1 - 0.4) / (1.3 - 0.4)
    gain = 20 * math.log10(A1 / 2)
    assert found["full_ocp1db_pin_dbm"] == pytest.approx(pin, abs=1e-5)
    assert found["full_ocp1db_dbm"] == pytest.approx(pin + gain - 1, abs=1e-5)


# Small-signal reference

@pytest.mark.parametrize("step", [0.11, -0.11])
def test_unsettled_small_signal_fails(capsys, tmp_path, step):
    drops = [0, step, 0.5, 1.5, 2, 2.5]
    plan_path = sweep(tmp_path, {"full": losses(drops), "low": losses(drops)})
    err = fails(capsys, plan_path, tmp_path, "differ by more than 0.1 dB")
    assert "mode full" in err


@pytest.mark.parametrize("step", [0.09, -0.09])
def test_small_signal_within_tolerance_passes(capsys, tmp_path, step):
    drops = [0, step, 0.5, 1.5, 2, 2.5]
    plan_path = sweep(tmp_path, {"full": losses(drops), "low": losses(drops)})
    code, found, _, err = post(capsys, plan_path, tmp_path)
    assert code == 0, err
    assert found["full_gain_db"] == pytest.approx(20 * math.log10(A1 / 2), abs=1e-5)


# Broken runs

def good_run(folder):
    return sweep(folder, {"full": cubic(4.2), "low": cubic(8.4)}, with_levels(SPREAD))


def low_text(folder):
    return (folder / "pcomp_low.raw").read_text()


def missing_level(folder):
    plan = with_levels(SPREAD)
    columns = waveform(plan, "101", cubic(8.4))
    keep = (len(SPREAD) - 1) * plan["periods"] * plan["points_per_period"] + 1
    (folder / "pcomp_low.raw").write_text(raw_text({name: values[:keep] for name, values in columns.items()}))


def garbled_value(folder):
    # point 100's v(loadn), as ngspice spaces the points with a blank line
    lines = low_text(folder).splitlines()
    lines[lines.index("Values:") + 1 + 10 * 100 + 3] = "\t1.25e-3.5"
    (folder / "pcomp_low.raw").write_text("\n".join(lines) + "\n")


def truncated(folder):
    lines = low_text(folder).splitlines()
    (folder / "pcomp_low.raw").write_text("\n".join(lines[:-25]) + "\n")


def without_loadn(folder):
    columns = waveform(with_levels(SPREAD), "101", cubic(8.4))
    del columns["v(loadn)"]
    (folder / "pcomp_low.raw").write_text(raw_text(columns))


def sides_alike(folder):
    columns = waveform(with_levels(SPREAD), "101", cubic(8.4))
    columns["v(loadn)"] = columns["v(loadp)"]
    (folder / "pcomp_low.raw").write_text(raw_text(columns))


def one_side_open(folder):
    columns = waveform(with_levels(SPREAD), "101", cubic(8.4))
    columns["v(loadn)"] = np.zeros_like(columns["v(loadn)"])
    (folder / "pcomp_low.raw").write_text(raw_text(columns))


def wrong_code(folder):
    columns = waveform(with_levels(SPREAD), "111", cubic(8.4))
    (folder / "pcomp_low.raw").write_text(raw_text(columns))


def binary(folder):
    columns = waveform(with_levels(SPREAD), "101", cubic(8.4))
    header = raw_text({name: values[:1] for name, values in columns.items()}).split("Values:")[0]
    header = header.replace("No. Points: 1", f"No. Points: {len(columns['time'])}")
    table = np.column_stack([columns[name] for name, _ in COLUMNS])
    payload = b"".join(struct.pack(f"<{len(row)}d", *row) for row in table)
    (folder / "pcomp_low.raw").write_bytes(header.encode() + b"Binary:\n" + payload)


@pytest.mark.parametrize("damage, words", [
    (missing_level, "before level 9 (-1 dBm) ends"),
    (garbled_value, "value of v(loadn) is not a number"),
    (truncated, "of the 2881 points that its header gives"),
    (without_loadn, "no vector v(loadn)"),
    (sides_alike, "no output across v(loadp) and v(loadn)"),
    (one_side_open, "not in antiphase"),
    (lambda folder: (folder / "pcomp_low.raw").unlink(), "pcomp_low.raw is missing"),
    (wrong_code, "enables read 111"),
    (binary, "is a binary rawfile"),
    (lambda folder: (folder / "pcomp_low.raw").write_text(""), "pcomp_low.raw is empty"),
], ids=["missing_level", "garbled_value", "truncated", "no_loadn", "sides_alike", "one_side_open",
        "no_file", "wrong_code", "binary", "empty"])
def test_broken_waveform_fails(capsys, tmp_path, damage, words):
    plan_path = good_run(tmp_path)
    code, _, _, err = post(capsys, plan_path, tmp_path)
    assert code == 0, err

    damage(tmp_path)
    err = fails(capsys, plan_path, tmp_path, words)
    assert "mode low" in err
    assert not (tmp_path / pcomp.TABLE_FILE).exists()


@pytest.mark.parametrize("text, words", [(None, "is missing"), ("{\"frequency\": 2.45e9,", "is not JSON")])
def test_broken_plan_fails(capsys, tmp_path, text, words):
    good_run(tmp_path)
    plan_path = tmp_path / "broken.json"
    if text is not None:
        plan_path.write_text(text)
    fails(capsys, plan_path, tmp_path, f"plan {plan_path} {words}")


@pytest.mark.parametrize("key, value, words", [("settle", 0, "settle 0 must drop the ramp period"),
                                               ("weights", [True, 2, 1], "weights [True, 2, 1]")])
def test_plan_out_of_shape_fails(capsys, tmp_path, key, value, words):
    plan_path = good_run(tmp_path)
    plan = json.loads(plan_path.read_text())
    plan[key] = value
    plan_path.write_text(json.dumps(plan))
    fails(capsys, plan_path, tmp_path, words)


def test_no_run_folder_fails(capsys, monkeypatch, tmp_path):
    plan_path = good_run(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = pcomp.main(["--plan", str(plan_path)])
    out, err = capsys.readouterr()
    assert code == 1 and out == ""
    assert "SIGNOFF_DIR is not set and --dir is not given" in err


def test_run_folder_from_signoff(capsys, monkeypatch, tmp_path):
    plan_path = good_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pcomp.main(["--plan", str(plan_path)]) == 0
    assert "ocp1db_span_db = " in capsys.readouterr().out


# Limits of the waveform checks

@pytest.mark.parametrize("offset_db, passes", [(0.04, True), (-0.04, True), (0.06, False), (-0.06, False)])
def test_source_off_plan(capsys, tmp_path, offset_db, passes):
    plan_path = sweep(tmp_path, {"full": cubic(4.2), "low": cubic(8.4)}, with_levels(SPREAD),
                      source_db={"low": offset_db})
    if passes:
        assert post(capsys, plan_path, tmp_path)[0] == 0
    else:
        fails(capsys, plan_path, tmp_path, "off the plan by more than 0.05 dB")


@pytest.mark.parametrize("imbalance, passes", [(0.09, True), (-0.09, True), (0.11, False), (-0.11, False)])
def test_antiphase_limit(capsys, tmp_path, imbalance, passes):
    plan_path = sweep(tmp_path, {"full": cubic(4.2), "low": cubic(8.4)}, with_levels(SPREAD),
                      imbalance={"low": imbalance})
    if passes:
        assert post(capsys, plan_path, tmp_path)[0] == 0
    else:
        fails(capsys, plan_path, tmp_path, "not in antiphase")


@pytest.mark.parametrize("short_periods, passes", [(0.0005, True), (0.002, False)])
def test_end_tolerance(capsys, tmp_path, short_periods, passes):
    plan = with_levels(SPREAD)
    plan_path = sweep(tmp_path, {"full": cubic(4.2), "low": cubic(8.4)}, plan)
    columns = waveform(plan, "101", cubic(8.4))
    columns["time"][-1] -= short_periods / plan["frequency"]
    (tmp_path / "pcomp_low.raw").write_text(raw_text(columns))
    if passes:
        assert post(capsys, plan_path, tmp_path)[0] == 0
    else:
        fails(capsys, plan_path, tmp_path, "the waveform ends at")


# Supply power

def test_supply_power_and_pae(capsys, tmp_path):
    a3 = 4.2
    plan_path = sweep(tmp_path, {"full": cubic(a3), "low": cubic(a3)}, with_levels(DENSE),
                      supply_amps={"full": 0.030, "low": 0.010})
    code, found, _, err = post(capsys, plan_path, tmp_path)
    assert code == 0, err

    assert found["full_pdc_quiescent_mw"] == pytest.approx(99.0, abs=1e-6)
    assert found["full_pdc_ocp1db_mw"] == pytest.approx(99.0, abs=1e-6)
    assert found["low_pdc_quiescent_mw"] == pytest.approx(33.0, abs=1e-6)
    pin, ocp = cubic_point(A1, a3)
    pae = 100 * (10 ** (ocp / 10) - 10 ** (pin / 10)) / 99.0
    assert found["pae_full_pct"] == pytest.approx(pae, rel=1e-3)
    assert found["full_pae_pct"] == found["pae_full_pct"]


@pytest.mark.parametrize("full_amps, low_amps", [(0.030, 0.010), (0.010, 0.030)])
def test_dc_saving_reads_the_operating_point(capsys, tmp_path, full_amps, low_amps):
    # Under drive both modes draw 50 mA, so only t = 0 tells them apart.
    plan_path = sweep(tmp_path, {"full": cubic(4.2), "low": cubic(8.4)}, with_levels(SPREAD),
                      supply_amps={"full": 0.05, "low": 0.05},
                      quiescent_amps={"full": full_amps, "low": low_amps})
    code, found, _, err = post(capsys, plan_path, tmp_path)
    assert code == 0, err

    assert found["full_pdc_quiescent_mw"] == pytest.approx(VDD * full_amps * 1e3, abs=1e-6)
    assert found["low_pdc_quiescent_mw"] == pytest.approx(VDD * low_amps * 1e3, abs=1e-6)
    assert found["full_pdc_ocp1db_mw"] == pytest.approx(165.0, abs=1e-6)
    assert found["dc_saving_pct"] == pytest.approx(100 * (full_amps - low_amps) / full_amps, abs=1e-6)


@pytest.mark.parametrize("amps", [0.0, -0.030])
def test_supply_without_power_fails(capsys, tmp_path, amps):
    plan_path = sweep(tmp_path, {"full": cubic(4.2), "low": cubic(8.4)}, with_levels(SPREAD),
                      supply_amps={"full": amps})
    err = fails(capsys, plan_path, tmp_path, "supply")
    assert "mode full" in err


# Rendered bench

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return drive_build(tmp_path_factory, "pcomp")


def test_bench_follows_its_plan(built):
    plan = json.loads((built / "benches" / "drive_pcomp.json").read_text())
    deck = (built / "benches" / "drive_pcomp.sp").read_text()
    period = 1 / plan["frequency"]
    assert pcomp.read_plan(built / "benches" / "drive_pcomp.json") == plan

    corners = re.search(r"^Vamp amp 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    pairs = [(float(time), float(value)) for time, value in zip(corners[::2], corners[1::2])]
    assert pairs[0] == (0, 0) and len(pairs) == 1 + 2 * len(plan["levels_dbm"])
    for number, dbm in enumerate(plan["levels_dbm"]):
        amplitude = tile.available_amplitude(dbm, plan["source_ohms"])
        (ramped, first), (ended, last) = pairs[1 + 2 * number: 3 + 2 * number]
        assert first == last == pytest.approx(amplitude, rel=1e-6)
        assert ramped == pytest.approx((number * plan["periods"] + 1) * period, rel=1e-6)
        assert ended == pytest.approx((number + 1) * plan["periods"] * period, rel=1e-6)

    omega = float(re.search(r"^Bdrive drive 0 V = v\(amp\) \* sin\((\S+) \* time\)$", deck, re.M).group(1))
    assert omega == pytest.approx(2 * math.pi * plan["frequency"], rel=1e-9)
    assert re.search(rf"^Rsource drive port1 {plan['source_ohms']}$", deck, re.M)
    assert re.search(rf"^Rload port2 0 {plan['load_ohms']}$", deck, re.M)

    runs = re.findall(r"^tran (\S+) (\S+) 0 (\S+)$", deck, re.M)
    assert len(runs) == len(plan["modes"])
    for step, stop, ceiling in runs:
        assert float(stop) == pytest.approx(len(plan["levels_dbm"]) * plan["periods"] * period, rel=1e-6)
        assert float(step) == float(ceiling) == pytest.approx(period / plan["points_per_period"], rel=1e-4)

    vectors = "v(drive) v(loadp) v(loadn) v(vdd) i(Vsup) v(en1) v(en2) v(en4)"
    blocks = re.split(r"^\* mode ", deck, flags=re.M)[1:]
    assert [block.split()[0] for block in blocks] == list(plan["modes"])
    assert re.findall(r"^write (\S+)", deck, re.M) == [f"pcomp_{mode}.raw" for mode in plan["modes"]]
    for block, (mode, code) in zip(blocks, plan["modes"].items()):
        assert f"\nwrite pcomp_{mode}.raw {vectors}\n" in block
        alters = dict(re.findall(r"^alter Ven(\d) dc = (\S+)$", block, re.M))
        assert alters == {str(weight): "$vsupply" if bit == "1" else "0"
                          for weight, bit in zip(plan["weights"], code)}
    assert "reset" not in deck


# Hand calculation through ngspice

def test_cubic_stand_in_through_ngspice(capsys, tmp_path):
    """The source's open-circuit amplitude Vs drives a matched 100 ohm pair,
    so x = v(inp) - v(inn) has amplitude X = Vs / 2 and Pavail = (2 X)^2 / 800.
    The fundamental of y is a1 X - 0.75 a3 X^3, and the 100 ohm load behind
    100 ohm sees half of it, so Pout = (Y/2)^2 / 200 and the small-signal gain
    Y^2 / Vs^2 is 20 log10(a1 / 2). The gain is 1 dB down where
    0.75 a3 X^2 / a1 = 1 - 10^(-1/20), which gives X_1dB^2, and then
    OCP1dB = Pavail(X_1dB) + 20 log10(a1 / 2) - 1."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    case = CASES / "cubic_drive.spice"
    found = re.search(r"^\.param (.*)$", case.read_text(), re.M).group(1)
    values = {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", found)}

    series, open_ = SimpleNamespace(name="stand_series"), SimpleNamespace(name="stand_open")
    parts = SimpleNamespace(input_series=series, input_shunt=open_, choke=open_, output_shunt=open_)
    array = SimpleNamespace(weights=[1, 2, 4])
    modes = {"full": (1, 2, 4), "low": (1, 4)}
    bench = dict(weights=[1, 2, 4], order=[4, 2, 1], codes=tile.codes(array, modes), inductors=parts, zip=zip)
    plan = dict(tile.PCOMP, periods=8, settle=3, levels_dbm=[-30, -24, -6, -5, -4, -3, -2, -1])
    deck = tile.render_pcomp(array, SimpleNamespace(modes=modes), tmp_path, bench, plan).read_text().splitlines()
    text = "\n".join([deck[0], f".param vdd={VDD}", BALUN, f".include {case}", *deck[1:]]) + "\n"
    assert "set num_threads=1" in text
    (tmp_path / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]

    code, found, _, err = post(capsys, tmp_path / "benches" / "drive_pcomp.json", tmp_path)
    assert code == 0, err
    gain = 20 * math.log10(values["a1"] / 2)
    for mode in ("full", "low"):
        pin, ocp = cubic_point(values["a1"], values[f"a3_{mode}"])
        assert found[f"{mode}_gain_db"] == pytest.approx(gain, abs=0.1)
        assert found[f"{mode}_ocp1db_pin_dbm"] == pytest.approx(pin, abs=0.1)
        assert found[f"{mode}_ocp1db_dbm"] == pytest.approx(ocp, abs=0.1)

    # 0.1 dB on both powers moves the PAE by about 2.3 %
    full_mw = VDD * (values["idle"] + values["bias"]) * 1e3
    low_mw = VDD * values["idle"] * 1e3
    pin, ocp = cubic_point(values["a1"], values["a3_full"])
    assert found["full_pdc_quiescent_mw"] == pytest.approx(full_mw, rel=1e-6)
    assert found["low_pdc_quiescent_mw"] == pytest.approx(low_mw, rel=1e-6)
    assert found["pae_full_pct"] == pytest.approx(100 * (10 ** (ocp / 10) - 10 ** (pin / 10)) / full_mw, rel=0.03)
    assert found["dc_saving_pct"] == pytest.approx(100 * (full_mw - low_mw) / full_mw, rel=1e-6)
