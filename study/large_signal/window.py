"""The stack's window edges read from a stress run folder, one side (P), every mode.

Prints, per mode at its OCP1dB drive: the drain's fundamental amplitude (Vsw)
and peak, the mid node at the drain's crest and trough, the CS gate's crest,
the on CG gate's crest and the parked gate's crest.
"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))

from ascstack.sim import pcomp, rawfile  # noqa: E402

FREQUENCY = 2.45e9
PERIODS, SETTLE = 16, 8


def at_extremes(folder, mode):
    plot = rawfile.read(Path(folder) / f"stress_{mode}.raw")
    time = plot["time"]
    period = 1 / FREQUENCY
    start, stop = SETTLE * period, PERIODS * period
    picked = [index for index, moment in enumerate(time) if start <= moment <= stop]
    drain = plot["v(outp)"]
    crest = max(picked, key=lambda index: drain[index])
    trough = min(picked, key=lambda index: drain[index])
    swing = abs(pcomp.fundamental(time, drain, start, stop, 2 * math.pi * FREQUENCY))
    gates = {weight: max(plot[f"v(xdut.cg{weight}_p)"][index] for index in picked) for weight in (1, 2, 4)}
    return dict(vdd=plot["v(vdd)"][0], swing=swing, drain_crest=drain[crest], drain_trough=drain[trough],
                mid_at_crest=plot["v(xdut.mid_p)"][crest], mid_at_trough=plot["v(xdut.mid_p)"][trough],
                cs_gate_crest=max(plot["v(xdut.gcs_p)"][index] for index in picked), gates=gates)


def main(folders):
    print("folder | mode | VDD | Vsw | drain crest | mid at crest | drain trough | mid at trough | "
          "CS gate crest | CG4 gate crest | CG2 gate crest | CG1 gate crest")
    for folder in folders:
        for mode in ("full", "mid", "low"):
            edge = at_extremes(folder, mode)
            print(" | ".join([folder, mode] + [f"{edge[key]:.3f}" for key in
                             ("vdd", "swing", "drain_crest", "mid_at_crest", "drain_trough", "mid_at_trough",
                              "cs_gate_crest")] + [f"{edge['gates'][weight]:.3f}" for weight in (4, 2, 1)]))


if __name__ == "__main__":
    main(sys.argv[1:])
