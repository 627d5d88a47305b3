import csv
import json
import math
import re
from pathlib import Path

import pytest

from ascstack.sim import rawfile, stress
from test_sp_bench import header, ngspice

CASES = Path(__file__).parent / "cases" / "stress"
FREQUENCY = 2.45e9
OMEGA = 2 * math.pi * FREQUENCY
MODES = {"low": "101", "full": "111"}
WEIGHTS = [4, 2, 1]
HV_MODELS = {"sg13g2_hv_nmos_psp": {"device": "sg13_hv_nmos", "rated_length_um": 0.6},
             "sg13g2_hv_pmos_psp": {"device": "sg13_hv_pmos", "rated_length_um": 0.5}}
PROBES = ["@n.xdut.xc9.nsg13_hv_nmos[ids]", "@n.xdut.xc10.nsg13_hv_nmos[ids]"]

# 50 points per period put a tone's crest halfway between two samples
POINTS = 50
PERIODS, SETTLE = 4, 2

# sweep gains per level: 1 dB under the 10 dB small-signal gain is reached
# a third of the way from the 0 dBm level to the 4 dBm level
LEVELS = [-20, -10, 0, 4]
GAINS = [10, 10, 9.5, 8]
SWEEP_PIN_DBM = 4 / 3

# resting value and tone amplitude of every net, all tones in phase
NETS = {"vdd": (3.3, 0), "outp": (3.3, 1.0), "outn": (3.3, -1.0), "xdut.cg2_p": (0.3, 0), "xdut.cg2_n": (0.5, 0),
        "xdut.d_a": (1.2, 0.4), "xdut.g_a": (0.8, 0), "xdut.s_a": (0.1, 0), "xdut.b_a": (0, 0),
        "xdut.d_b": (1.0, 0.3), "xdut.g_b": (0.7, 0), "xdut.s_b": (0.2, 0),
        "xdut.d_p": (2.0, 0.2), "xdut.g_p": (2.5, 0)}
TERMINALS = {"xa": {"drain": "xdut.d_a", "gate": "xdut.g_a", "source": "xdut.s_a", "bulk": "xdut.b_a"},
             "xb": {"drain": "xdut.d_b", "gate": "xdut.g_b", "source": "xdut.s_b", "bulk": "0"}}


# Run folders

def write_raw(path, vectors):
    names = list(vectors)
    kinds = {name: "time" if name == "time" else "current" if name.startswith("i(") else "voltage" for name in names}
    lines = ["Title: stress post test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(vectors['time'])}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kinds[name]}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, time in enumerate(vectors["time"]):
        lines.append(f" {point}\t{time:.16e}")
        lines += [f"\t{vectors[name][point]:.16e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def amplitude(dbm):
    return math.sqrt(8 * 100 * 1e-3 * 10 ** (dbm / 10))


def enables(code, count):
    return {f"v(en{weight})": [3.3 if bit == "1" else 0.0] * count for weight, bit in zip(WEIGHTS, code)}


def write_sweep(path, code):
    period = 1 / FREQUENCY
    times = [index * period / POINTS for index in range(len(LEVELS) * PERIODS * POINTS + 1)]
    drive, load = [], []
    for time in times:
        level = min(int(time / (PERIODS * period) + 1e-9), len(LEVELS) - 1)
        output = math.sqrt(2 * 100 * 1e-3 * 10 ** ((LEVELS[level] + GAINS[level]) / 10))
        drive.append(amplitude(LEVELS[level]) * math.sin(OMEGA * time))
        load.append(0.5 * output * math.sin(OMEGA * time))
    write_raw(path, {"time": times, "v(drive)": drive, "v(loadp)": load, "v(loadn)": [-value for value in load],
                     "v(vdd)": [3.3] * len(times), "i(vsup)": [-0.01] * len(times), **enables(code, len(times))})


def write_transient(path, mode, nets, code, drive_db, drop, short):
    period = 1 / FREQUENCY
    times = [index * period / POINTS for index in range(PERIODS * POINTS + 1 - short)]
    vectors = {"time": times,
               "v(drive)": [amplitude(SWEEP_PIN_DBM + drive_db) * math.sin(OMEGA * time) for time in times],
               **enables(code, len(times))}
    for net, (offset, tone) in nets.items():
        vectors[f"v({net})"] = [offset + tone * math.sin(OMEGA * time) for time in times]
    if mode == "low":
        vectors[f"i({PROBES[0]})"] = [1e-6 + 0.5e-6 * math.sin(OMEGA * time) for time in times]
        vectors[f"i({PROBES[1]})"] = [2.5e-6] * len(times)
    write_raw(path, {name: values for name, values in vectors.items() if name not in drop})


def bench(folder, changes=None, codes=None, drive_db=0.0, drop=(), short=0, listing=None):
    """A run folder of the stress bench with its plan. changes[mode] overrides
    NETS in that mode, codes[mode] the enables that its transient holds."""
    sweep = dict(frequency=FREQUENCY, periods=PERIODS, settle=SETTLE, points_per_period=POINTS,
                 levels_dbm=LEVELS, source_ohms=100.0, load_ohms=100.0, modes=MODES, weights=WEIGHTS,
                 span=["full", "low"])
    plan = dict(periods=PERIODS, settle=SETTLE, points_per_period=POINTS, rest_limit=0.010, frequency=FREQUENCY,
                modes=MODES, weights=WEIGHTS, top="xdut", supply="vdd", drains=["outp", "outn"],
                parked_gates={"low": [["xdut.cg2_p", "outp"], ["xdut.cg2_n", "outn"]], "full": []},
                parked_probes={"low": PROBES, "full": []}, hv_models=HV_MODELS, sweep=sweep)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "plan.json").write_text(json.dumps(plan, indent=2))
    (folder / "stress_listing.txt").write_text((CASES / "listing.txt").read_text() if listing is None else listing)
    for mode, code in MODES.items():
        write_sweep(folder / f"stress_{mode}_sweep.raw", code)
        nets = {**NETS, **(changes or {}).get(mode, {})}
        write_transient(folder / f"stress_{mode}.raw", mode, nets, (codes or {}).get(mode, code), drive_db,
                        drop, short)
    return folder


def everywhere(nets):
    return {mode: nets for mode in MODES}


def apart(low_net, high_net, volts):
    """Nets whose difference peaks at exactly volts, half of it from a tone."""
    offset = NETS[low_net][0] if low_net in NETS else 0.0
    return {low_net: (offset, 0), high_net: (offset + volts - 0.5, 0.5)}


def listing_with(old, new):
    text = (CASES / "listing.txt").read_text()
    assert old in text
    return text.replace(old, new, 1)


# Outcomes

def measured(folder, capsys):
    code = stress.main(["--plan", str(folder / "plan.json"), "--dir", str(folder)])
    out, err = capsys.readouterr()
    assert code == 0, err
    figures, texts = {}, []
    for line in out.splitlines():
        if line.startswith("stress: "):
            assert " = " not in line
            texts.append(line)
            continue
        found = re.fullmatch(r"(\w+) = (-?\d+\.\d{6})", line)
        assert found, line
        figures[found.group(1)] = float(found.group(2))
    return figures, texts


def refused(folder, capsys):
    code = stress.main(["--plan", str(folder / "plan.json"), "--dir", str(folder)])
    out, err = capsys.readouterr()
    assert code == 1
    assert out == ""
    assert err.startswith("stress: error: ") and "crashed" not in err, err
    assert not (folder / stress.TABLE_FILE).exists()
    return err


def text(texts, figure):
    return next(line for line in texts if line.startswith(f"stress: {figure} "))


# Whole runs

def test_clean_run_figures_and_table(tmp_path, capsys):
    folder = bench(tmp_path)
    figures, texts = measured(folder, capsys)

    assert figures["least_length_um"] == 0.55
    assert figures["length_margin_um"] == 0
    for mode in MODES:
        assert figures[f"{mode}_rest_outp_v"] == figures[f"{mode}_rest_outn_v"] == 3.3
        assert figures[f"{mode}_drive_dbm"] == pytest.approx(SWEEP_PIN_DBM, abs=1e-5)
        assert figures[f"{mode}_sweep_pin_dbm"] == pytest.approx(SWEEP_PIN_DBM, abs=1e-5)

    assert figures["low_parked_vgd_peak_v"] == pytest.approx(4.0, abs=1e-4)
    assert "gate xdut.cg2_p" in text(texts, "low_parked_vgd_peak_v")
    assert figures["low_parked_ua"] == pytest.approx(3.5, abs=1e-6)
    assert "full_parked_vgd_peak_v" not in figures and "full_parked_ua" not in figures
    assert any(line.startswith("stress: full parks no cell") for line in texts)

    assert figures["vgs_peak_v"] == pytest.approx(0.8, abs=1e-4)
    assert "at xdut.xp (gate xdut.g_p, source vdd)" in text(texts, "vgs_peak_v")
    assert figures["vds_peak_v"] == pytest.approx(1.5, abs=1e-4)
    assert figures["vdb_peak_v"] == pytest.approx(1.6, abs=1e-4)
    assert text(texts, "vdb_peak_v").endswith("at xdut.xa (drain xdut.d_a, bulk xdut.b_a), low mode")
    assert figures["vsb_peak_v"] == pytest.approx(0.2, abs=1e-4)
    assert "at xdut.xb (source xdut.s_b, bulk 0)" in text(texts, "vsb_peak_v")

    with (folder / stress.TABLE_FILE).open() as stream:
        rows = list(csv.DictReader(stream))
    assert [(row["mode"], row["device"]) for row in rows] == \
        [(mode, device) for mode in MODES for device in ("xdut.xa", "xdut.xb", "xdut.xp")]
    first = rows[0]
    assert (first["kind"], first["drain"], first["bulk"], first["l_um"]) == ("nmos", "xdut.d_a", "xdut.b_a", "0.6")
    assert float(first["vds_peak_v"]) == pytest.approx(1.5, abs=1e-4)
    assert rows[2]["kind"] == "pmos"



@pytest.mark.parametrize("changes, least, shortest, margin, tightest", [
    ({}, 0.55, "xdut.xp", 0.0, "xdut.xa"),
    ({"l=    6.000000000000000e-07": "l=    7.000000000000000e-07"}, 0.55, "xdut.xp", 0.05, "xdut.xp"),
    ({"l=    5.500000000000000e-07": "l=    6.500000000000000e-07"}, 0.6, "xdut.xa", 0.0, "xdut.xa"),
])
def test_least_length_and_margin(tmp_path, capsys, changes, least, shortest, margin, tightest):
    listing = (CASES / "listing.txt").read_text()
    for old, new in changes.items():
        listing = listing.replace(old, new, 1)
    figures, texts = measured(bench(tmp_path, listing=listing), capsys)
    assert figures["least_length_um"] == pytest.approx(least, abs=1e-9)
    assert figures["length_margin_um"] == pytest.approx(margin, abs=1e-9)
    line = next(line for line in texts if "hv devices under xdut" in line)
    assert f"the shortest {shortest} at" in line and f"the least margin {tightest} at" in line

@pytest.mark.parametrize("volts", [3.29, 3.31])
@pytest.mark.parametrize("pair", ["gs", "gd", "gb", "ds"])
def test_peak_just_either_side_of_3v3(tmp_path, capsys, pair, volts):
    high, low = (TERMINALS["xa"][terminal] for terminal in stress.PAIRS[pair])
    figures, texts = measured(bench(tmp_path, everywhere(apart(low, high, volts))), capsys)
    for name in (f"v{pair}_peak_v", f"low_v{pair}_peak_v", f"full_v{pair}_peak_v"):
        assert figures[name] == pytest.approx(volts, abs=2e-4)
        assert (figures[name] > 3.3) == (volts > 3.3)
        assert " at xdut.xa (" in text(texts, name)


@pytest.mark.parametrize("first, second, device", [(2.5, 2.6, "xdut.xb"), (2.6, 2.5, "xdut.xa")])
def test_greatest_across_devices(tmp_path, capsys, first, second, device):
    nets = {**apart("xdut.s_a", "xdut.d_a", first), **apart("xdut.s_b", "xdut.d_b", second)}
    figures, texts = measured(bench(tmp_path, everywhere(nets)), capsys)
    assert figures["vds_peak_v"] == figures["full_vds_peak_v"] == pytest.approx(2.6, abs=1e-3)
    assert f" at {device} (drain" in text(texts, "vds_peak_v")


@pytest.mark.parametrize("low, full, mode", [(2.5, 2.6, "full"), (2.6, 2.5, "low")])
def test_greatest_across_modes(tmp_path, capsys, low, full, mode):
    changes = {"low": apart("xdut.s_a", "xdut.d_a", low), "full": apart("xdut.s_a", "xdut.d_a", full)}
    figures, texts = measured(bench(tmp_path, changes), capsys)
    assert figures["low_vds_peak_v"] == pytest.approx(low, abs=1e-3)
    assert figures["full_vds_peak_v"] == pytest.approx(full, abs=1e-3)
    assert figures["vds_peak_v"] == pytest.approx(2.6, abs=1e-3)
    assert text(texts, "vds_peak_v").endswith(f", {mode} mode")


def test_pmos_gate_above_its_source_counts(tmp_path, capsys):
    figures, texts = measured(bench(tmp_path, everywhere({"xdut.g_p": (3.3 + 1.5, 1.0)})), capsys)
    assert figures["vgs_peak_v"] == pytest.approx(2.5, abs=1e-3)
    assert " at xdut.xp (gate xdut.g_p, source vdd)" in text(texts, "vgs_peak_v")


@pytest.mark.parametrize("levels, gate", [((0.3, 0.5), "xdut.cg2_p"), ((0.5, 0.3), "xdut.cg2_n")])
def test_parked_gate_greatest_in_both_orders(tmp_path, capsys, levels, gate):
    nets = {"xdut.cg2_p": (levels[0], 0), "xdut.cg2_n": (levels[1], 0)}
    figures, texts = measured(bench(tmp_path, everywhere(nets)), capsys)
    assert figures["low_parked_vgd_peak_v"] == pytest.approx(4.0, abs=1e-3)
    assert f"between gate {gate} and" in text(texts, "low_parked_vgd_peak_v")


@pytest.mark.parametrize("drain, millivolts", [("outp", 9.5), ("outn", -9.5)])
def test_drain_resting_just_inside_10mv(tmp_path, capsys, drain, millivolts):
    changes = {"full": {drain: (3.3 + millivolts / 1e3, NETS[drain][1])}}
    figures, _ = measured(bench(tmp_path, changes), capsys)
    assert figures[f"full_rest_{drain}_v"] == pytest.approx(3.3 + millivolts / 1e3, abs=1e-6)


@pytest.mark.parametrize("drain, millivolts", [("outp", 10.5), ("outn", -10.5)])
def test_drain_resting_just_past_10mv_fails(tmp_path, capsys, drain, millivolts):
    changes = {"full": {drain: (3.3 + millivolts / 1e3, NETS[drain][1])}}
    error = refused(bench(tmp_path, changes), capsys)
    assert "mode full" in error and f"drain {drain}" in error


def test_drive_just_inside_the_sweep(tmp_path, capsys):
    figures, _ = measured(bench(tmp_path, drive_db=0.04), capsys)
    assert figures["low_drive_dbm"] - figures["low_sweep_pin_dbm"] == pytest.approx(0.04, abs=1e-4)


@pytest.mark.parametrize("drive_db", [0.06, -0.06])
def test_drive_just_past_the_sweep_fails(tmp_path, capsys, drive_db):
    assert "0.05 dB apart" in refused(bench(tmp_path, drive_db=drive_db), capsys)


def test_enables_off_the_mode_fail(tmp_path, capsys):
    error = refused(bench(tmp_path, codes={"low": "111"}), capsys)
    assert "mode low" in error and "enables read 111" in error


# Inputs that must fail

@pytest.mark.parametrize("old, new", [
    ("xdut.g_b xdut.s_b 0", "xdut.g_b 0"),
    ("l=    1.000000000000000e-06", ""),
    ("l=    1.000000000000000e-06", "l=    1.00000000000O000e-06"),
    ("0 xdut.xb:sg13g2_hv_nmos_psp", "0"),
], ids=["missing net", "no length", "garbled length", "no model"])
def test_garbled_device_line_fails(tmp_path, capsys, old, new):
    error = refused(bench(tmp_path, listing=listing_with(old, new)), capsys)
    assert "stress_listing.txt:7:" in error


def test_unrated_mos_fails(tmp_path, capsys):
    line = ("   262 : n.xdut.xq.nsg13_lv_nmos xdut.d_a xdut.g_a 0 0 xdut.xq:sg13g2_lv_nmos_psp "
            "w=    1.000000000000000e-06     l=    1.300000000000000e-07\n")
    error = refused(bench(tmp_path, listing=listing_with(" 35335 : .end", line + " 35335 : .end")), capsys)
    assert "xdut.xq" in error and "sg13g2_lv_nmos_psp" in error


@pytest.mark.parametrize("old, new, device", [
    ("l=    6.000000000000000e-07", "l=    5.900000000000000e-07", "xdut.xa"),
    ("l=    5.500000000000000e-07", "l=    4.900000000000000e-07", "xdut.xp"),
])
def test_device_under_rated_length_fails(tmp_path, capsys, old, new, device):
    error = refused(bench(tmp_path, listing=listing_with(old, new)), capsys)
    assert f"{device} (" in error and "under its rated" in error


def test_no_hv_device_fails(tmp_path, capsys):
    text = "\n".join(line for line in (CASES / "listing.txt").read_text().splitlines() if "hv_" not in line)
    assert "no device of the hv models" in refused(bench(tmp_path, listing=text + "\n"), capsys)


def test_listing_cut_short_fails(tmp_path, capsys):
    assert "no .end line" in refused(bench(tmp_path, listing=listing_with(" 35335 : .end", "")), capsys)


def test_missing_listing_fails(tmp_path, capsys):
    folder = bench(tmp_path)
    (folder / "stress_listing.txt").unlink()
    assert "listing" in refused(folder, capsys)


def test_net_without_waveform_fails(tmp_path, capsys):
    error = refused(bench(tmp_path, drop=("v(xdut.s_b)",)), capsys)
    assert "xdut.xb" in error and "v(xdut.s_b)" in error


def test_missing_parked_probe_fails(tmp_path, capsys):
    error = refused(bench(tmp_path, drop=(f"i({PROBES[1]})",)), capsys)
    assert "mode low" in error and PROBES[1] in error


@pytest.mark.parametrize("name", ["stress_full.raw", "stress_full_sweep.raw"])
def test_missing_mode_file_fails(tmp_path, capsys, name):
    folder = bench(tmp_path)
    (folder / name).unlink()
    error = refused(folder, capsys)
    assert "mode full" in error and name in error


def test_garbled_waveform_fails(tmp_path, capsys):
    folder = bench(tmp_path)
    path = folder / "stress_low.raw"
    path.write_text(path.read_text()[:-2000])
    assert "mode low" in refused(folder, capsys)


def test_transient_short_of_its_periods_fails(tmp_path, capsys):
    assert "before the window ends" in refused(bench(tmp_path, short=1), capsys)


def test_plan_without_hv_models_fails(tmp_path, capsys):
    folder = bench(tmp_path)
    plan = json.loads((folder / "plan.json").read_text())
    del plan["hv_models"]
    (folder / "plan.json").write_text(json.dumps(plan))
    assert "lacks hv_models" in refused(folder, capsys)



def test_plan_that_is_not_json_fails(tmp_path, capsys):
    folder = bench(tmp_path)
    (folder / "plan.json").write_text("{periods: 16")
    assert "is not JSON" in refused(folder, capsys)


def test_plan_whose_sweep_has_other_modes_fails(tmp_path, capsys):
    folder = bench(tmp_path)
    plan = json.loads((folder / "plan.json").read_text())
    plan["sweep"]["modes"] = {"low": "101", "mid": "110", "full": "111"}
    (folder / "plan.json").write_text(json.dumps(plan))
    assert "is not the sweep's" in refused(folder, capsys)

def test_no_run_folder_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    folder = bench(tmp_path)
    assert stress.main(["--plan", str(folder / "plan.json")]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "SIGNOFF_DIR" in err


def test_crash_is_an_error(tmp_path, capsys, monkeypatch):
    def broken(*_):
        raise ZeroDivisionError("division by zero")

    monkeypatch.setattr(stress, "terminal_peaks", broken)
    assert stress.main(["--plan", str(bench(tmp_path) / "plan.json"), "--dir", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert out == "" and err.startswith("stress: error: crashed (ZeroDivisionError")


# Peak refinement

def test_peak_of_a_coarse_tone_is_refined():
    period = 1 / FREQUENCY
    times = [index * period / 20 for index in range(41)]
    values = [1.7 * math.sin(OMEGA * time + 0.15) for time in times]
    greatest = max(abs(value) for value in values)
    found = stress.peak(times, values, None, 0, times[-1])
    assert greatest < 1.69 and found == pytest.approx(1.7, abs=2e-3) and found >= greatest


def test_peak_never_reads_under_its_greatest_sample():
    times = [0, 1, 2, 3, 4]
    assert stress.peak(times, [0, 1, 3, 3, 0], [0] * 5, 0, 4) >= 3
    assert stress.peak(times, [2, 2, 2, 2, 2], None, 0, 4) == 2


def test_peak_takes_samples_inside_the_window_only():
    times = [0, 1, 2, 3, 4, 5]
    assert stress.peak(times, [9, 0, 1, 2, 1, 0], None, 1, 5) == pytest.approx(2.0, abs=1e-12)
    with pytest.raises(stress.StressError):
        stress.peak(times, [9, 0, 1, 2, 1, 0], None, 1.2, 1.8)


# Hand calculation through ngspice

def test_peaks_of_one_nmos_through_ngspice(tmp_path):
    # The kit lines of header() at typ, without the tile's netlists, which this deck does not use.
    kit = [line for line in header(tmp_path) if not line.startswith(".include")]
    deck = (CASES / "one_nmos.sp").read_text().splitlines()
    ngspice(tmp_path, "\n".join([deck[0], *kit, *deck[1:]]) + "\n")

    plan = {"top": "xdut", "hv_models": HV_MODELS, "frequency": FREQUENCY, "periods": 16, "settle": 8}
    devices = stress.read_devices(plan, tmp_path / "stress_listing.txt")
    assert devices == [stress.Device("xdut.xm1", "nmos", "drain", "gate", "source", "0", 0.6, 0.6)]
    plot = rawfile.read(tmp_path / "stress_full.raw")
    found = stress.terminal_peaks(plot, devices, *stress.window(plan, plot["time"]))["xdut.xm1"]

    # gate 1.2 V, source 0.3 V, bulk 0 V, drain 1.8 V + 1.2 V sin
    expected = {"gs": 0.9, "gd": abs(1.2 - (1.8 + 1.2)), "gb": 1.2, "ds": 1.8 + 1.2 - 0.3, "db": 3.0, "sb": 0.3}
    for pair, volts in expected.items():
        assert found[pair] == pytest.approx(volts, abs=5e-3), pair

