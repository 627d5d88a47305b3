#!/usr/bin/env python3
"""Peak |Vgs|, |Vgd|, |Vgb|, |Vds| of every hv device from the node dumps written by bench.inc.

Usage: stress.py FOLDER [FOLDER ...]   (run folders of the start-up decks)
"""
import glob
import os
import sys

RATING = 3.3
NODES = ["vdd", "vp", "vn", "src", "x", "y"]

# drain, gate, source, bulk
DEVICES = {
    "xref.xmp_r": ("vp", "vp", "vdd", "vdd"),
    "xref.xmp_d": ("vn", "vp", "vdd", "vdd"),
    "xref.xmn_d": ("vn", "vn", "0", "0"),
    "xref.xmn_w": ("vp", "vn", "src", "0"),
    "xstart.xms_load": ("x", "vn", "vdd", "vdd"),
    "xstart.xms_drop": ("x", "x", "y", "0"),
    "xstart.xms_sense": ("y", "vn", "0", "0"),
    "xstart.xms_kick": ("vp", "x", "vn", "0"),
}


def read_dump(path):
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            row = dict(zip(NODES, (float(v) for v in fields[1::2])))
            row["0"] = 0.0
            row["time"] = float(fields[0])
            rows.append(row)
    return rows


def stress(row, d, g, s, b):
    return {
        "vgs": abs(row[g] - row[s]),
        "vgd": abs(row[g] - row[d]),
        "vgb": abs(row[g] - row[b]),
        "vds": abs(row[d] - row[s]),
    }


def report(label, rows, timed):
    for name, terminals in DEVICES.items():
        worst = {"vgs": 0.0, "vgd": 0.0, "vgb": 0.0, "vds": 0.0}
        over = 0.0
        for index, row in enumerate(rows):
            now = stress(row, *terminals)
            for kind, value in now.items():
                worst[kind] = max(worst[kind], value)
            if timed and index and max(now.values()) > RATING:
                over += row["time"] - rows[index - 1]["time"]
        kind = max(worst, key=worst.get)
        flag = "OVER" if worst[kind] > RATING else "ok"
        line = f"STRESS {label} {name} peak_{kind}={worst[kind]:.3f}V {flag}"
        if timed and over:
            line += f" time_over={over * 1e9:.1f}ns"
        print(line)


for folder in sys.argv[1:]:
    deck = os.path.basename(folder.rstrip("/"))
    ops = []
    for path in sorted(glob.glob(os.path.join(folder, "op3v6_*.txt"))):
        ops += read_dump(path)
    report(f"{deck} op3.6V", ops, timed=False)
    report(f"{deck} ramp", read_dump(os.path.join(folder, "ramp_nodes.txt")), timed=True)
    report(f"{deck} held", read_dump(os.path.join(folder, "held_nodes.txt")), timed=True)
