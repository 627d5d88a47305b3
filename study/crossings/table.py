"""Every row of the specification at every corner of the crossings study's case folders."""

import csv
import math
import sys
import tomllib
from pathlib import Path

SIGNOFF = Path(__file__).resolve().parents[2] / "signoff"
SPECIFICATIONS = ("drive.limits.toml", "drive.toml")
COLUMNS = ("bench", "figure", "corner", "runs", "count", "least", "mean", "greatest")
MODES = ("low", "mid", "full")
# the two nets of each peak column of a stress_peaks csv
NETS = {"vgs_peak_v": ("gate", "source"), "vgd_peak_v": ("gate", "drain"), "vgb_peak_v": ("gate", "bulk"),
        "vds_peak_v": ("drain", "source"), "vdb_peak_v": ("drain", "bulk"), "vsb_peak_v": ("source", "bulk")}
HEADER = ("Row", "Figure", "Limit", "Value", "Margin", "Worst")


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        value = math.nan
    if not math.isfinite(value):
        sys.exit(f"table: {where}: {text!r} is no number")
    return value


def read_rows(signoff):
    """The rows held at each corner, and the rows left out with the reason."""
    specs, benches = [], set()
    for name in SPECIFICATIONS:
        path = Path(signoff) / name
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            sys.exit(f"table: {path} cannot be read: {error}")
        specs += data.get("spec", [])
        benches |= {bench["name"] for bench in data.get("bench", [])}

    rows, left_out = [], []
    for spec in specs:
        bench, _, figure = spec["figure"].partition(".")
        if "samples" in spec:
            left_out.append(f"{spec['name']} ({spec['samples']} mismatch samples)")
        elif bench not in benches or not figure:
            left_out.append(f"{spec['name']} ({spec['figure']} is no figure of a simulated bench)")
        else:
            rows.append(spec)
    return rows, left_out


def read_case(folder):
    """The results.csv of a case folder and {(corner, bench, figure): value} of its nominal runs,
    None where the run gave no value."""
    folder = Path(folder)
    if not folder.is_dir():
        sys.exit(f"table: {folder} is no folder")
    results = folder / "sim" / "results.csv"
    if not results.is_file():
        sys.exit(f"table: {results} is missing")

    values = {}
    try:
        with open(results, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = [name for name in COLUMNS if name not in (reader.fieldnames or ())]
            if missing:
                sys.exit(f"table: {results} has no column {', '.join(missing)}")
            for row in reader:
                if row["runs"] != "nominal":
                    continue
                key = (row["corner"], row["bench"], row["figure"])
                if key in values:
                    sys.exit(f"table: {results} gives {key[1]}.{key[2]} at {key[0]} twice")
                # a figure the run did not give is written with count 0 and no value
                empty = row["count"] == "0" and row["least"] == ""
                values[key] = None if empty else number(row["least"], f"{results} line {reader.line_num}")
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        sys.exit(f"table: {results} cannot be read: {error}")
    if not values:
        sys.exit(f"table: {results} holds no nominal run")
    return results, values


def read_peaks(path):
    if not path.is_file():
        sys.exit(f"table: {path} is missing")
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = [name for name in ("mode", "device", "drain", "gate", "source", "bulk", *NETS)
                       if name not in (reader.fieldnames or ())]
            if missing:
                sys.exit(f"table: {path} has no column {', '.join(missing)}")
            devices = []
            for row in reader:
                where = f"{path} line {reader.line_num}"
                devices.append({**row, **{name: number(row[name], where) for name in NETS}})
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        sys.exit(f"table: {path} cannot be read: {error}")
    if not devices:
        sys.exit(f"table: {path} holds no device")
    return devices


def worst(spec, corner, figures, devices):
    """Where the row's value comes from: the mode, or the device with its mode and nets."""
    bench, _, figure = spec["figure"].partition(".")

    def by_mode(suffix):
        found = {mode: figures.get((corner, bench, f"{mode}_{suffix}")) for mode in MODES}
        return {mode: value for mode, value in found.items() if value is not None}

    if figure == "s21_min_db":
        gains = by_mode("s21_db")
        return min(gains, key=gains.get) if gains else ""
    if figure == "s21_spread_db":
        gains = by_mode("s21_db")
        return f"{max(gains, key=gains.get)} - {min(gains, key=gains.get)}" if gains else ""
    if figure == "mu_min":
        mu = by_mode("mu_min")
        return min(mu, key=mu.get) if mu else ""
    if figure == "ocp1db_full_dbm":
        return "full"
    if figure == "ocp1db_span_db":
        return "full - low"
    if figure == "parked_fraction":
        fractions = by_mode("parked_fraction")
        return max(fractions, key=fractions.get) if fractions else ""
    if bench == "stress" and figure in NETS:
        device = max(devices(), key=lambda row: row[figure])
        one, other = NETS[figure]
        return f"{device['mode']}, {device['device']} ({one} {device[one]}, {other} {device[other]})"
    return ""


def with_unit(text, unit):
    return f"{text} {unit}" if unit else text


def corner_table(corner, rows, figures, sources):
    """The cells of every row at the corner, the misses and the rows without a value."""
    peaks = {}

    def devices(results):
        path = results.parent / f"stress_peaks_{corner}.csv"
        if path not in peaks:
            peaks[path] = read_peaks(path)
        return peaks[path]

    lines, misses, empty = [HEADER], [], []
    for spec in rows:
        bench, _, figure = spec["figure"].partition(".")
        unit = spec.get("unit", "")
        name = f"{spec['name']} (stretch)" if spec.get("stretch") else spec["name"]
        if "min" in spec and "max" in spec:
            limit = with_unit(f"{spec['min']:g} to {spec['max']:g}", unit)
        elif "min" in spec:
            limit = with_unit(f"min {spec['min']:g}", unit)
        else:
            limit = with_unit(f"max {spec['max']:g}", unit)

        key = (corner, bench, figure)
        value = figures.get(key)
        if value is None:
            empty.append(name)
            lines.append((name, spec["figure"], limit, "no value" if key in figures else "not run", "", ""))
            continue
        margins = []
        if "min" in spec:
            margins.append(value - spec["min"])
        if "max" in spec:
            margins.append(spec["max"] - value)
        margin = min(margins)
        if margin < 0:
            misses.append(name)
        place = worst(spec, corner, figures, lambda: devices(sources[key]))
        lines.append((name, spec["figure"], limit, with_unit(f"{value:#.4g}", unit),
                      with_unit(f"{margin:.3f}", unit), place))
    return lines, misses, empty


def main(folders, signoff=SIGNOFF):
    if not folders:
        sys.exit("usage: python3 study/crossings/table.py CASE_FOLDER [CASE_FOLDER ...]")
    rows, left_out = read_rows(signoff)

    # merge the folders per corner
    figures, sources, corners = {}, {}, []
    for folder in folders:
        results, values = read_case(folder)
        for key, value in values.items():
            corner, bench, figure = key
            if key in figures:
                sys.exit(f"table: {bench}.{figure} at {corner} is given by both "
                         f"{sources[(corner, bench, figure)]} and {results}")
            figures[key] = value
            sources[key] = results
            if corner not in corners:
                corners.append(corner)

    print(f"Printed by python3 study/crossings/table.py {' '.join(map(str, folders))}")
    for corner in corners:
        lines, misses, empty = corner_table(corner, rows, figures, sources)
        title = f"{corner}: misses {', '.join(misses)}" if misses else f"{corner}: no miss"
        if empty:
            title += f"; without a value: {', '.join(empty)}"
        print()
        print(f".. list-table:: {title}")
        print("   :header-rows: 1")
        print()
        for cells in lines:
            for index, cell in enumerate(cells):
                print(f"   {'*' if index == 0 else ' '} - {cell}".rstrip())
        print()
        if left_out:
            print(f"Left out: {', '.join(left_out)}.")

        # operating point under the table
        notes = []
        on_level = figures.get((corner, "op", "full_von_v"))
        headroom = figures.get((corner, "op", "low_cs_headroom_v"))
        if on_level is not None:
            notes.append(f"full-mode on level {on_level:#.4g} V")
        if headroom is not None:
            notes.append(f"low-mode CS headroom {headroom:#.4g} V")
        if notes:
            print()
            print(f"At {corner}: {', '.join(notes)}.")


if __name__ == "__main__":
    main(sys.argv[1:])
