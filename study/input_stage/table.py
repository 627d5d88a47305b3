"""Pin admittance of a case, and one row per case and corner from the sim results that run.sh leaves."""

import csv
import math
import re
import sys
from pathlib import Path

MODES = ("full", "mid", "low")
CORNERS = ("typ", "slow", "fast")
LOSS = re.compile(r"^\s*\*\s+- input network loss, source to pin\s*$")


class TableError(RuntimeError):
    pass


def read_results(path):
    """{(runs, corner, figure): (least, mean, greatest)} of a results.csv."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    values = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                values[(row["runs"], row["corner"], row["figure"])] = tuple(
                    float(row[key]) for key in ("least", "mean", "greatest"))
            except (KeyError, TypeError, ValueError):
                raise TableError(f"{path}: row {row} is not a figure row") from None
    if not values:
        raise TableError(f"{path} holds no figure")
    return values


def figure(values, runs, corner, name, path=""):
    key = (runs, corner, name)
    if key not in values:
        raise TableError(f"{path} has no {name} at {corner} ({runs})")
    return values[key]


def pin(path):
    """The typical corner's pin admittance as G+jB in mS, as --pin-admittance takes it."""
    values = read_results(path)
    conductance = figure(values, "nominal", "typ", "pin_g_ms", path)[1]
    susceptance = figure(values, "nominal", "typ", "pin_b_ms", path)[1]
    if not all(math.isfinite(value) for value in (conductance, susceptance)) or conductance <= 0:
        raise TableError(f"{path}: pin admittance {conductance} + j{susceptance} mS has no positive conductance")
    sign = "+" if susceptance >= 0 else "-"
    return f"{conductance:.4f}{sign}j{abs(susceptance):.4f}"


def least_mu(values, runs, corner, path=""):
    """Least mu over the modes, with its mode and frequency; the earlier mode of MODES wins a tie."""
    best = None
    for mode in MODES:
        mu = figure(values, runs, corner, f"{mode}_mu_min", path)[0]
        ghz = figure(values, runs, corner, f"{mode}_mu_ghz", path)
        if best is None or mu < best[0]:
            best = (mu, mode, ghz)
    return best


def input_loss(path):
    """The input network loss that python -m ascstack.design.match printed into match.txt."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        if LOSS.match(line):
            found = re.fullmatch(r"\s*- ([-\d.]+) dB\s*", lines[index + 1]) if index + 1 < len(lines) else None
            if not found:
                raise TableError(f"{path}: the input network loss has no value in dB")
            return float(found.group(1))
    raise TableError(f"{path} has no input network loss")


def rows(root, reference=None):
    """One row per case folder and corner, with the S21 gain over the reference case where given."""
    root = Path(root)
    cases = sorted(folder for folder in root.iterdir() if (folder / "sp").is_dir()) if root.is_dir() else []
    if not cases:
        raise TableError(f"no case folder under {root}")
    loaded = {case.name: read_results(case / "sp" / "sim" / "results.csv") for case in cases}
    if reference is not None and reference not in loaded:
        raise TableError(f"reference case {reference} is not under {root}")
    table = []
    for case in cases:
        path = case / "sp" / "sim" / "results.csv"
        values = loaded[case.name]
        match = case / "match.txt"
        loss = input_loss(match) if match.is_file() else math.nan
        pin_text = pin(case / "admittance" / "sim" / "results.csv") if (case / "admittance").is_dir() else "-"
        for corner in CORNERS:
            if not any(key[1] == corner and key[0] == "nominal" for key in values):
                continue
            s21 = [figure(values, "nominal", corner, f"{mode}_s21_db", path)[1] for mode in MODES]
            gains = [math.nan] * len(MODES)
            if reference is not None:
                base = loaded[reference]
                gains = [value - figure(base, "nominal", corner, f"{mode}_s21_db", root / reference)[1]
                         for mode, value in zip(MODES, s21)]
            s11 = figure(values, "nominal", corner, "full_s11_db", path)[1]
            mu, mode, ghz = least_mu(values, "nominal", corner, path)
            table.append([case.name, corner, pin_text, loss, *s21, *gains, s11, mu, mode, ghz[1]])
    return table


def samples(root, case):
    """Least, mean and greatest of S21 per mode and of the least mu over the mismatch samples."""
    path = Path(root) / case / "sp" / "sim" / "results.csv"
    values = read_results(path)
    labels = sorted({key[0] for key in values if key[0].startswith("mismatch")})
    if not labels:
        raise TableError(f"{path} holds no mismatch samples")
    lines = []
    for label in labels:
        for name in [f"{mode}_s21_db" for mode in MODES] + [f"{mode}_mu_min" for mode in MODES] + ["mu_min"]:
            least, mean, greatest = figure(values, label, "typ", name, path)
            lines.append(f"{label} | {name} | {least:.4f} | {mean:.4f} | {greatest:.4f}")
    return lines


def mu_sweep(path):
    """Frequencies (Hz) and Edwards-Sinsky mu of a Touchstone file."""
    import numpy
    from ascstack.sim import sparams

    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    try:
        two_port = sparams.read_touchstone(path)
    except sparams.SparamError as error:
        raise TableError(f"{path} is no two-port Touchstone file: {error}") from None
    mu = sparams.mu(two_port.s)
    if not numpy.all(numpy.isfinite(mu)):
        raise TableError(f"{path} gives a mu that is not finite")
    return two_port.frequency, mu


def band_mu(root, case, floor_ghz):
    """Least mu over the modes at floor_ghz and above, per corner, with its mode and frequency."""
    lines = []
    for corner in CORNERS:
        folder = Path(root) / case / "sp" / "sim" / "runs" / "sp" / corner
        if not folder.is_dir():
            continue
        best = None
        for mode in MODES:
            frequency, mu = mu_sweep(folder / f"sp_{mode}.s2p")
            inside = frequency >= floor_ghz * 1e9 - 1
            if not inside.any():
                raise TableError(f"{folder} has no point at {floor_ghz:g} GHz or above")
            index = int(mu[inside].argmin())
            found = (float(mu[inside][index]), mode, float(frequency[inside][index]) / 1e9)
            if best is None or found[0] < best[0]:
                best = found
        lines.append(f"{case} | {corner} | {best[0]:.4f} | {best[1]} | {best[2]:g}")
    if not lines:
        raise TableError(f"{Path(root) / case} holds no sp run")
    return lines


def _number(value, form):
    return "-" if isinstance(value, float) and math.isnan(value) else format(value, form)


def main(argv):
    try:
        if len(argv) == 2 and argv[0] == "pin":
            print(pin(argv[1]))
        elif len(argv) == 3 and argv[0] == "samples":
            print("runs | figure | least | mean | greatest")
            print("\n".join(samples(argv[1], argv[2])))
        elif len(argv) >= 4 and argv[0] == "band":
            try:
                floor = float(argv[2])
            except ValueError:
                raise TableError(f"band: {argv[2]} is not a frequency in GHz") from None
            print(f"case | corner | mu least from {floor:g} GHz | mode | at (GHz)")
            for case in argv[3:]:
                print("\n".join(band_mu(argv[1], case, floor)))
        elif len(argv) in (2, 3) and argv[0] == "table":
            header = ["case", "corner", "pin (mS)", "input loss (dB)", *(f"S21 {mode}" for mode in MODES),
                      *(f"gain {mode}" for mode in MODES), "S11 full", "mu least", "mode", "at (GHz)"]
            print(" | ".join(header))
            for row in rows(argv[1], argv[2] if len(argv) == 3 else None):
                print(" | ".join([row[0], row[1], row[2], _number(row[3], ".2f"),
                                  *(_number(value, ".3f") for value in row[4:11]), _number(row[11], ".4f"),
                                  row[12], _number(row[13], "g")]))
        else:
            raise TableError("usage: table.py pin RESULTS | table ROOT [REFERENCE] | samples ROOT CASE | band ROOT GHZ CASE...")
    except TableError as error:
        print(f"table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
