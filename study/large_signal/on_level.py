"""Attempt 5: a per-mode on level, emulated before the ladder is drawn.

The tile is built with the given design options, and a copy of its netlist
has low mode's CG on level and park level lowered by a fixed step through two
behavioural sources, which are ideal and exist only in this study. The copy
runs through `ascstack sim drive --extracted`, so the benches are the
project's own.

Usage (from the project's root):
    python3 study/large_signal/on_level.py NAME STEP JOBS -- OPTIONS...
where OPTIONS are those of `ascstack block drive`, and the low mode is the
one that a single enable, low in that mode alone, picks out. CORNERS in the
environment replaces the default slow,fast.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path("build/study/large_signal")
ASCSTACK = ".venv/bin/ascstack"
SWITCH = re.compile(r"^(xsw\d[pn] cg\d_[pn] en\d_b) von vpark (VSS drive_cg_switch)$", re.M)


def low_enable(codes):
    """The enable that is low in low mode and high in every other mode, as EN4 EN2 EN1."""
    order = (4, 2, 1)
    found = [weight for index, weight in enumerate(order)
             if codes["low"][index] == "0" and all(code[index] == "1" for name, code in codes.items() if name != "low")]
    if len(found) != 1:
        sys.exit(f"on_level: no single enable picks out low mode in {codes}")
    return found[0]


def emulate(netlist, step, weight):
    text = netlist.read_text()
    switched, count = SWITCH.subn(r"\1 von_mode vpark_mode \2", text)
    if count != 6:
        sys.exit(f"on_level: {netlist} has {count} CG switches, 6 expected")
    sources = (f"* study only: low mode's on and park levels {step} V lower, ideal\n"
               f"Bon_mode von_mode VSS V = v(von) - {step} * u(0.5 * v(VDD) - v(EN{weight}))\n"
               f"Bpark_mode vpark_mode VSS V = v(vpark) - {step} * u(0.5 * v(VDD) - v(EN{weight}))\n"
               ".ends drive\n")
    switched, count = re.subn(r"^\.ends drive\n", sources, switched, flags=re.M)
    if count != 1:
        sys.exit(f"on_level: {netlist} has {count} '.ends drive' lines")
    copy = netlist.with_name("drive_on_level.spice")
    copy.write_text(switched)
    return copy


def main(arguments):
    if len(arguments) < 4 or arguments[3] != "--":
        sys.exit(__doc__)
    name, step, jobs, options = arguments[0], float(arguments[1]), arguments[2], arguments[4:]
    build = ROOT / name
    made = subprocess.run([ASCSTACK, "block", "drive", *options, "--build", str(build)], capture_output=True, text=True)
    if made.returncode:
        sys.exit(made.stdout + made.stderr)
    codes = dict(re.findall(r"^\s+(\w+)\s+([01]{3})\s+CS current", made.stdout, re.M))
    copy = emulate(build / "spice" / "drive.spice", step, low_enable(codes))

    log = ROOT / f"{name}.log"
    with open(log, "w") as handle:
        ran = subprocess.run([ASCSTACK, "sim", "drive", "--bench", "pcomp,stress,sp",
                              "--corners", os.environ.get("CORNERS", "slow,fast"),
                              "--jobs", jobs, *options, "--extracted", str(copy), "--build", str(build),
                              "--out", str(build / "sim")], stdout=handle, stderr=subprocess.STDOUT)
    if ran.returncode:
        sys.exit(f"on_level: {name} failed, see {log}")
    print(name)


if __name__ == "__main__":
    main(sys.argv[1:])
