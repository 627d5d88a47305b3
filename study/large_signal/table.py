"""One row per drain load, CG bypass and corner from the sim results that run.sh leaves."""

import csv
import math
import re
import sys
from pathlib import Path

FIGURES = (("ocp1db_full_dbm", "OCP1dB full"), ("ocp1db_span_db", "span"), ("full_gain_db", "gain full"),
           ("low_gain_db", "gain low"), ("vds_peak_v", "Vds"), ("vgd_peak_v", "Vgd"), ("vgb_peak_v", "Vgb"),
           ("vgs_peak_v", "Vgs"), ("low_parked_ua", "parked low (uA)"))
# printed as well where the sp bench ran
SP_FIGURES = (("s21_min_db", "S21 min"), ("s21_spread_db", "spread"), ("mu_min", "mu"))
FOLDER = re.compile(r"^r(\d+(?:\.\d+)?)_c(\S+)$")


def main(root):
    rows = []
    for folder in sorted(Path(root).iterdir()):
        match = FOLDER.match(folder.name)
        if not match or not folder.is_dir():
            continue
        results = folder / "sim" / "results.csv"
        if not results.is_file():
            sys.exit(f"table: {results} is missing")
        values = {}
        with open(results, newline="") as handle:
            for row in csv.DictReader(handle):
                if row["runs"] == "nominal":
                    values[(row["corner"], row["figure"])] = float(row["mean"])
        corners = [corner for corner in ("typ", "slow", "fast") if any(key[0] == corner for key in values)]
        if not corners:
            sys.exit(f"table: {results} holds no nominal run")
        for corner in corners:
            missing = [name for name, _ in FIGURES if (corner, name) not in values]
            if missing:
                sys.exit(f"table: {results} has no {', '.join(missing)} at {corner}")
            sp = [values.get((corner, name), math.nan) for name, _ in SP_FIGURES]
            rows.append((float(match.group(1)), match.group(2), corner,
                         *(values[(corner, name)] for name, _ in FIGURES), *sp))
    if not rows:
        sys.exit(f"table: no run folder under {root}")

    header = ("load", "case", "corner", *(label for _, label in FIGURES + SP_FIGURES))
    print(" | ".join(header))
    for row in sorted(rows, key=lambda row: (-row[0], row[1], row[2])):
        print(" | ".join([f"{row[0]:g}", row[1], row[2],
                          *("-" if math.isnan(value) else f"{value:.3f}" for value in row[3:])]))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/study/large_signal")
